steady-state output, power and frequency of the whole circuit
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/ctrl_code.spi
.param tkick=70n
vsrc src 0 pwl(0 0 5n 0 15n {vcore})

.control
save v(lo_p) v(lo_n) v(lo_div) v(outp) v(outn) v(src) v(vdd) i(vsrc) i(vvdd)
* no row reads the frequency here, so the step is 80 ps (doc/solver_check.md)
option klu
option bypass=1
tran 80p 1.4u 0 80p
let ptot = -v(vdd)*i(vvdd) - v(src)*i(vsrc)
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let outp = v(outp)
let outn = v(outn)
let div = v(lo_div) - v(vdd)/2
set wr_singlescale
set wr_vecnames
wrdata lo.txt lo_p lo_n outp outn ptot div
.endc
.end
