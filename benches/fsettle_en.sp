frequency settling after en rises, core rail present
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_mid.spi
.param ten=5n
.param tkick={ten+10n}
vsrc src 0 {vcore}

* en held low from a 10 ohm source, which overrides the 1k pull-up of the
* static enable, then raised with a 100 ps edge into the kit buffer
ven_step en_step 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren_step en_step en_in 10

.control
save v(outp) v(outn)
* the 80 ps step reads every frequency about 0.3 % low, the same at every time,
* so the settling against the final frequency does not see it (doc/solver_check.md)
option klu
option bypass=1
tran 80p 2u 0 80p
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata fsettle_en.txt vdiff
.endc
.end
