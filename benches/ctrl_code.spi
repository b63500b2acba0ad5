* code and enable from the gate-level tank_ctrl, clocked at 24 MHz
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* clock, first rising edge at 20.5 ns, through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 19.833n 41.667n)
rclk clk_src clk_in 1k
xclk clk_in vss vss vlogic vlogic clk sky130_fd_sc_hd__clkbuf_2

* reset released at 5 ns, code loaded at the first edge, enable seen at the second
* (62.2 ns), so en rises there and the kick follows it
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
rrst rst_src rst_n 1k
vload load_src 0 pwl(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
rload load_src code_load 1k
venable enable_src 0 pwl(0 0 40n 0 41n {vdd})
renable enable_src enable 1k

* code bits from the deck's code
vcode0 code_src0 0 {vdd*bit0}
vcode1 code_src1 0 {vdd*bit1}
vcode2 code_src2 0 {vdd*bit2}
vcode3 code_src3 0 {vdd*bit3}
vcode4 code_src4 0 {vdd*bit4}
vcode5 code_src5 0 {vdd*bit5}
rcode0 code_src0 load_code0 1k
rcode1 code_src1 load_code1 1k
rcode2 code_src2 load_code2 1k
rcode3 code_src3 load_code3 1k
rcode4 code_src4 load_code4 1k
rcode5 code_src5 load_code5 1k

* tank_ctrl's gate-level netlist of kit cells, run by Icarus inside ngspice
* The kit's cells as transistors made one lo run six times slower (doc/failures.md), so the
* logic runs as events; its outputs still reach the pins through the kit buffers of common.spi.
aload [clk rst_n enable load_code5 load_code4 load_code3 load_code2 load_code1 load_code0 code_load]
+ [dclk drst_n denable dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 dcode_load]
+ logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
actrl [dclk drst_n denable dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 dcode_load]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 den dready] null tank_ctrl_gates
.model tank_ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tank_ctrl.vvp"] delay=1p
adrive [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 den dready]
+ [ctrl_code5 ctrl_code4 ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_en ready] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* a cell's output resistance into the kit buffers
rctrl0 ctrl_code0 code_in0 1k
rctrl1 ctrl_code1 code_in1 1k
rctrl2 ctrl_code2 code_in2 1k
rctrl3 ctrl_code3 code_in3 1k
rctrl4 ctrl_code4 code_in4 1k
rctrl5 ctrl_code5 code_in5 1k
rctrl_en ctrl_en en_in 1k
rready ready vss 1meg

* fine control held at mid-range
.include benches/fine_mid.spi
