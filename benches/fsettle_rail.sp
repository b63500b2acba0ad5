frequency settling after a core rail step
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
option klu
tran 40p 2u 0 40p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata fsettle_rail.txt vdiff
.endc
.end
