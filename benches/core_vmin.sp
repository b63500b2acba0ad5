minimum start-up supply of the core alone, with the tank model
.include cells/tank.spice
.param tkick=2n
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

.subckt core_fixture vcore vdd vss code0 code1 code2 code3 code4 code5 outp outn
xtank outp outn vcore tank
xcore outp outn vrep vg vx code0 code1 code2 code3 code4 code5 vss xco_core

* replica feed, about 30 uA as lo_bias gives it
rfeed vdd vrep 57k

* varactor bias as fine code 256 leaves it: no current, fine_tune's resistor and decoupling
xrx vx vss vss sky130_fd_pr__res_high_po w=0.35 l=270
xcx vx vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends core_fixture

xdut vcore vdd vss code0 code1 code2 code3 code4 code5 outp outn core_fixture

* rail through its 10 ohm source, code pins through 1k
vsrc src 0 {vcore}
rsrc src vcore 10
vvdd vdd 0 {vdd}
vvss vss 0 0
vcode0 code_src0 0 {vdd*bit0}
vcode1 code_src1 0 {vdd*bit1}
vcode2 code_src2 0 {vdd*bit2}
vcode3 code_src3 0 {vdd*bit3}
vcode4 code_src4 0 {vdd*bit4}
vcode5 code_src5 0 {vdd*bit5}
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k
rcode4 code_src4 code4 1k
rcode5 code_src5 code5 1k

* reference tank alone, for its loss at the operating frequency
xtank_ref tref_p tref_n 0 tank
itank_ref tref_n tref_p dc 0 ac 1

* differential test current across the drains, and the start-up kick
itest outn outp dc 0 ac 1
ikick outn outp pulse(0 7.5u {tkick} 10p 10p 0.1n 1)

.include benches/vmin_sweep.spi
.end
