supply power of each block, whole circuit at 150 mV
* the blocks are wired as in cells/gentle_tank.spice, but the buffer, the bias (with the
* fine control) and the divider have supplies of their own so that each can be measured;
* the lo bench's power row measures the same circuit through the top level
.include benches/static_code.spi
.include benches/fine_mid.spi
.param tkick=15n

xheader vcore ct en vss core_header
xtank outp outn tank_ct tank
xcore core_p core_n vrep vg vx code0 code1 code2 code3 code4 code5 vss xco_core
xbuffer outp outn lo_p lo_n vcm tailp tailn vdd_buffer vss lo_buffer
xbias iref en vrep vcm tailp tailn ifine vdd_bias vss lo_bias
xfine vg vx ifine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd_bias vss fine_tune
xdivider lo_p lo_n en lo_div vdd_divider vss lo_divider
rstrap_ct ct tank_ct 0.1
rstrap_p core_p outp 0.2
rstrap_n core_n outn 0.2
cwire_lop lo_p vss 10f
cwire_lon lo_n vss 10f

* supplies, reference and mixer load as in benches/common.spi
rsrc src vcore 10
vsrc src 0 pwl(0 0 5n 0 15n {vcore})
vbuffer vdd_buffer 0 {vdd}
vbias vdd_bias 0 {vdd}
vdivider vdd_divider 0 {vdd}
vvss vss 0 0
iiref vdd_bias iref 10u
cmix_p lo_p vss 100f
cmix_n lo_n vss 100f

* counter clock buffer and wire as in benches/common.spi
xdivload lo_div vss vss vlogic vlogic lo_div_load sky130_fd_sc_hd__clkbuf_1
cwire_div lo_div vss 20f

* code and enable drivers on their own rail
vlogic vlogic 0 {vdd}
xdrv_en en_in vss vss vlogic vlogic en sky130_fd_sc_hd__buf_2
xdrv0 code_in0 vss vss vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xdrv1 code_in1 vss vss vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xdrv2 code_in2 vss vss vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xdrv3 code_in3 vss vss vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xdrv4 code_in4 vss vss vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xdrv5 code_in5 vss vss vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xdrvf0 fine_in0 vss vss vlogic vlogic fine0 sky130_fd_sc_hd__buf_2
xdrvf1 fine_in1 vss vss vlogic vlogic fine1 sky130_fd_sc_hd__buf_2
xdrvf2 fine_in2 vss vss vlogic vlogic fine2 sky130_fd_sc_hd__buf_2
xdrvf3 fine_in3 vss vss vlogic vlogic fine3 sky130_fd_sc_hd__buf_2
xdrvf4 fine_in4 vss vss vlogic vlogic fine4 sky130_fd_sc_hd__buf_2
xdrvf5 fine_in5 vss vss vlogic vlogic fine5 sky130_fd_sc_hd__buf_2
xdrvf6 fine_in6 vss vss vlogic vlogic fine6 sky130_fd_sc_hd__buf_2
xdrvf7 fine_in7 vss vss vlogic vlogic fine7 sky130_fd_sc_hd__buf_2
xdrvf8 fine_in8 vss vss vlogic vlogic fine8 sky130_fd_sc_hd__buf_2
ikick outn outp pulse(0 7.5u {tkick} 10p 10p 0.1n 1)

.control
save v(outp) v(outn) v(src) v(vdd_buffer) v(vdd_bias) v(vdd_divider) i(vsrc) i(vbuffer) i(vbias)
+ i(vdivider)
* power alone is read, so the step is 80 ps (doc/solver_check.md)
option klu
option bypass=1
tran 80p 1.6u 0 80p
let pcore = -v(src)*i(vsrc)
let pbuffer = -v(vdd_buffer)*i(vbuffer)
let pbias = -v(vdd_bias)*i(vbias)
let pdivider = -v(vdd_divider)*i(vdivider)
meas tran pcore_avg avg pcore from=1.4u to=1.6u
meas tran pbuffer_avg avg pbuffer from=1.4u to=1.6u
meas tran pbias_avg avg pbias from=1.4u to=1.6u
meas tran pdivider_avg avg pdivider from=1.4u to=1.6u
let power_core_mw = pcore_avg*1e3
let power_buffer_mw = pbuffer_avg*1e3
let power_bias_mw = pbias_avg*1e3
let power_divider_mw = pdivider_avg*1e3
let power_total_mw = power_core_mw + power_buffer_mw + power_bias_mw + power_divider_mw
print power_core_mw power_buffer_mw power_bias_mw power_divider_mw power_total_mw
.endc
.end
