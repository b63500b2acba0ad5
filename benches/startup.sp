start-up after a core rail step
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_mid.spi
.param tstep=5n
.param tkick={tstep+10n}

* 150 mV step with a 10 ns rise, bias settled before it
vsrc src 0 pwl(0 0 {tstep} 0 {tstep+10n} {vcore})

.control
save v(outp) v(outn)
* no frequency is read, so the step is 80 ps
option klu
option bypass=1
tran 80p 1.2u 0 80p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdiff
.endc
.end
