trim sweep, every code in one transient
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/fine_mid.spi
.param tkick=15n
.param tfirst=1.6u tcode=200n tedge=100p tskew=10p
vsrc src 0 pwl(0 0 5n 0 15n {vcore})

* binary count from code 0 at tfirst, one code every tcode, through 1k
* bits skewed by 10 ps, because coincident edges stall the time step
ven en_src 0 {vdd}
ren en_src en_in 1k
vcode0 code_src0 0 pulse(0 {vdd} {tfirst+1*tcode+0*tskew} {tedge} {tedge} {tcode-tedge} {2*tcode})
vcode1 code_src1 0 pulse(0 {vdd} {tfirst+2*tcode+1*tskew} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vcode2 code_src2 0 pulse(0 {vdd} {tfirst+4*tcode+2*tskew} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vcode3 code_src3 0 pulse(0 {vdd} {tfirst+8*tcode+3*tskew} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vcode4 code_src4 0 pulse(0 {vdd} {tfirst+16*tcode+4*tskew} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vcode5 code_src5 0 pwl(0 0 {tfirst+32*tcode+5*tskew} 0 {tfirst+32*tcode+5*tskew+tedge} {vdd})
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k

.control
save v(outp) v(outn)
* no device bypass here: it moved the trim frequencies by up to 0.18 MHz (doc/failures.md)
option klu
tran 40p 14.4u 0 40p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim.txt vdiff
.endc
.end
