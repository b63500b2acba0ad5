minimum start-up supply of the core at the source, fine control from the deck
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_code.spi
.param tkick=2n
vsrc src 0 {vcore}

* reference tank alone, for its loss at the operating frequency
xtank_ref tref_p tref_n 0 tank
itank_ref tref_n tref_p dc 0 ac 1

* differential test current across the drains
itest outn outp dc 0 ac 1

.include benches/vmin_sweep.spi
.end
