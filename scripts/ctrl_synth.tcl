yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(CTRL_NETLIST)

read_slang rtl/tank_ctrl.sv --top tank_ctrl
read_liberty -lib $liberty
synth -top tank_ctrl -flatten

# probes and low-power cells are kept out, as in the stock flow
set avoid {-dont_use *probe* -dont_use *lpflow*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
