one fine code step, from {fine_prev} to {fine} at 1 us, read 1.6 to 2 us after it
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.param tkick=2n
.param tstep=1u tedge=100p tskew=10p
vsrc src 0 {vcore}

* bits of the code before and after; skewed by 10 ps as in the trim bench
.param pbit0={floor(fine_prev/1)-2*floor(fine_prev/2)} pbit1={floor(fine_prev/2)-2*floor(fine_prev/4)}
.param pbit2={floor(fine_prev/4)-2*floor(fine_prev/8)} pbit3={floor(fine_prev/8)-2*floor(fine_prev/16)}
.param pbit4={floor(fine_prev/16)-2*floor(fine_prev/32)} pbit5={floor(fine_prev/32)-2*floor(fine_prev/64)}
.param pbit6={floor(fine_prev/64)-2*floor(fine_prev/128)} pbit7={floor(fine_prev/128)-2*floor(fine_prev/256)}
.param pbit8={floor(fine_prev/256)-2*floor(fine_prev/512)}
.param nbit0={floor(fine/1)-2*floor(fine/2)} nbit1={floor(fine/2)-2*floor(fine/4)}
.param nbit2={floor(fine/4)-2*floor(fine/8)} nbit3={floor(fine/8)-2*floor(fine/16)}
.param nbit4={floor(fine/16)-2*floor(fine/32)} nbit5={floor(fine/32)-2*floor(fine/64)}
.param nbit6={floor(fine/64)-2*floor(fine/128)} nbit7={floor(fine/128)-2*floor(fine/256)}
.param nbit8={floor(fine/256)-2*floor(fine/512)}
vfine0 fine_src0 0 pwl(0 {vdd*pbit0} {tstep+0*tskew} {vdd*pbit0} {tstep+0*tskew+tedge} {vdd*nbit0})
vfine1 fine_src1 0 pwl(0 {vdd*pbit1} {tstep+1*tskew} {vdd*pbit1} {tstep+1*tskew+tedge} {vdd*nbit1})
vfine2 fine_src2 0 pwl(0 {vdd*pbit2} {tstep+2*tskew} {vdd*pbit2} {tstep+2*tskew+tedge} {vdd*nbit2})
vfine3 fine_src3 0 pwl(0 {vdd*pbit3} {tstep+3*tskew} {vdd*pbit3} {tstep+3*tskew+tedge} {vdd*nbit3})
vfine4 fine_src4 0 pwl(0 {vdd*pbit4} {tstep+4*tskew} {vdd*pbit4} {tstep+4*tskew+tedge} {vdd*nbit4})
vfine5 fine_src5 0 pwl(0 {vdd*pbit5} {tstep+5*tskew} {vdd*pbit5} {tstep+5*tskew+tedge} {vdd*nbit5})
vfine6 fine_src6 0 pwl(0 {vdd*pbit6} {tstep+6*tskew} {vdd*pbit6} {tstep+6*tskew+tedge} {vdd*nbit6})
vfine7 fine_src7 0 pwl(0 {vdd*pbit7} {tstep+7*tskew} {vdd*pbit7} {tstep+7*tskew+tedge} {vdd*nbit7})
vfine8 fine_src8 0 pwl(0 {vdd*pbit8} {tstep+8*tskew} {vdd*pbit8} {tstep+8*tskew+tedge} {vdd*nbit8})
rfine0 fine_src0 fine_in0 1k
rfine1 fine_src1 fine_in1 1k
rfine2 fine_src2 fine_in2 1k
rfine3 fine_src3 fine_in3 1k
rfine4 fine_src4 fine_in4 1k
rfine5 fine_src5 fine_in5 1k
rfine6 fine_src6 fine_in6 1k
rfine7 fine_src7 fine_in7 1k
rfine8 fine_src8 fine_in8 1k

* 140 whole cycles from 2.6 us, and the 140 from 2.2 us for the drift
.control
option klu
save v(outp) v(outn)
tran 40p 3u 0 40p
let vdiff = v(outp)-v(outn)
meas tran ta when vdiff=0 rise=1 from=2.6u
meas tran tb when vdiff=0 rise=141 from=2.6u
meas tran tc when vdiff=0 rise=1 from=2.2u
meas tran td when vdiff=0 rise=141 from=2.2u
let f_mhz = 140/(tb-ta)/1e6
let drift_khz = (140/(tb-ta)-140/(td-tc))/1e3
print f_mhz drift_khz
.endc
.end
