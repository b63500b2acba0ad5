one code step, code-1 to code, held long after it
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/fine_mid.spi
.param tkick=15n
.param tstep=2u tedge=100p tskew=10p
vsrc src 0 pwl(0 0 5n 0 15n {vcore})

* bits of code-1 and of code
.param prev={code-1}
.param a0={floor(prev/1)-2*floor(prev/2)} a1={floor(prev/2)-2*floor(prev/4)}
.param a2={floor(prev/4)-2*floor(prev/8)} a3={floor(prev/8)-2*floor(prev/16)}
.param a4={floor(prev/16)-2*floor(prev/32)} a5={floor(prev/32)-2*floor(prev/64)}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* code-1 from the start, code from tstep, through 1k; bits skewed as in the trim bench
ven en_src 0 {vdd}
ren en_src en_in 1k
vcode0 code_src0 0 pwl(0 {vdd*a0} {tstep+0*tskew} {vdd*a0} {tstep+0*tskew+tedge} {vdd*b0})
vcode1 code_src1 0 pwl(0 {vdd*a1} {tstep+1*tskew} {vdd*a1} {tstep+1*tskew+tedge} {vdd*b1})
vcode2 code_src2 0 pwl(0 {vdd*a2} {tstep+2*tskew} {vdd*a2} {tstep+2*tskew+tedge} {vdd*b2})
vcode3 code_src3 0 pwl(0 {vdd*a3} {tstep+3*tskew} {vdd*a3} {tstep+3*tskew+tedge} {vdd*b3})
vcode4 code_src4 0 pwl(0 {vdd*a4} {tstep+4*tskew} {vdd*a4} {tstep+4*tskew+tedge} {vdd*b4})
vcode5 code_src5 0 pwl(0 {vdd*a5} {tstep+5*tskew} {vdd*a5} {tstep+5*tskew+tedge} {vdd*b5})
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k

.control
save v(outp) v(outn)
option klu
tran 40p 8u 0 40p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata code_step.txt vdiff
.endc
.end
