phase noise estimate from the tank noise and Q
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_mid.spi
.param tkick=15n
* dc value for the noise operating point, the ramp for the transient
vsrc src 0 dc {vcore} pwl(0 0 5n 0 15n {vcore})

* noise input: a current across the tank
itest outn outp dc 0 ac 1

.control
* operating point at the running rail, because devices are silent in transient
noise v(outp,outn) itest lin 201 300meg 500meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pnoise_noise.txt inoise_spectrum

* KLU for the transient alone, because it breaks .noise
save v(outp) v(outn)
option klu
option bypass=1
tran 40p 1.6u 0 40p
let vdiff = v(outp)-v(outn)
wrdata pnoise_tran.txt vdiff
.endc
.end
