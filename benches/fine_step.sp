fine control steps: vg and vx at every fine code, frequency on settled plateaus
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.param tkick=2n
* the rail is up in the operating point, so that only the amplitude has to settle
vsrc src 0 {vcore}

* The fine code is a voltage, and each pin's 1.8 V level is taken from it, so that one dc
* sweep visits every code and the transient holds a few of them: code 0, the lower half
* every 64 codes, mid-range, then full scale. The post script's windows are the last
* 100 ns of each plateau.
.param tfirst=0.6u tstep=0.2u
vfcode fcode 0 dc 0 pwl(0 0 {tfirst} 0 {tfirst+1p} 64 {tfirst+tstep} 64 {tfirst+tstep+1p} 128
+ {tfirst+2*tstep} 128 {tfirst+2*tstep+1p} 192 {tfirst+3*tstep} 192 {tfirst+3*tstep+1p} 256
+ {tfirst+4*tstep} 256 {tfirst+4*tstep+1p} 511)
bfine0 fine_src0 0 v = {vdd}*(floor(v(fcode)/1+0.5)-2*floor(v(fcode)/2+0.25))
bfine1 fine_src1 0 v = {vdd}*(floor(v(fcode)/2+0.25)-2*floor(v(fcode)/4+0.125))
bfine2 fine_src2 0 v = {vdd}*(floor(v(fcode)/4+0.125)-2*floor(v(fcode)/8+0.0625))
bfine3 fine_src3 0 v = {vdd}*(floor(v(fcode)/8+0.0625)-2*floor(v(fcode)/16+0.03125))
bfine4 fine_src4 0 v = {vdd}*(floor(v(fcode)/16+0.03125)-2*floor(v(fcode)/32+0.015625))
bfine5 fine_src5 0 v = {vdd}*(floor(v(fcode)/32+0.015625)-2*floor(v(fcode)/64+0.0078125))
bfine6 fine_src6 0 v = {vdd}*(floor(v(fcode)/64+0.0078125)-2*floor(v(fcode)/128+0.00390625))
bfine7 fine_src7 0 v = {vdd}*(floor(v(fcode)/128+0.00390625)-2*floor(v(fcode)/256+0.00195312))
bfine8 fine_src8 0 v = {vdd}*(floor(v(fcode)/256+0.00195312)-2*floor(v(fcode)/512+0.000976562))
rfine0 fine_src0 fine_in0 1k
rfine1 fine_src1 fine_in1 1k
rfine2 fine_src2 fine_in2 1k
rfine3 fine_src3 fine_in3 1k
rfine4 fine_src4 fine_in4 1k
rfine5 fine_src5 fine_in5 1k
rfine6 fine_src6 fine_in6 1k
rfine7 fine_src7 fine_in7 1k
rfine8 fine_src8 fine_in8 1k

.control
* operating points: a step between adjacent codes moves vg by about 40 uV, and these
* tolerances resolve about 0.3 uV at vg; without a shunt on every node (1e12 ohm, 20 fA
* at vg) each point of the sweep falls back to gmin stepping and takes three times longer
option reltol=1e-5 vntol=1e-9 abstol=1e-14 rshunt=1e12
dc vfcode 0 511 1
let vg = v(xdut.vg)
let vx = v(xdut.vx)
let code = v(fcode)
set wr_singlescale
set wr_vecnames
wrdata fine_dc.txt code vg vx
destroy all

* settled plateaus, at the default tolerances with a coarser step and KLU
option reltol=1e-3 vntol=1e-6 abstol=1e-12
option klu
option bypass=1
save v(outp) v(outn)
* full scale holds from 1.4 us, where vg settles with the gates' 100 ns
tran 80p 2.0u 0 80p
let vdiff = v(outp)-v(outn)
wrdata fine_tran.txt vdiff
.endc
.end
