one fine code held from the operating point, for comparison with the fine-step bench
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_code.spi
.param tkick=2n
vsrc src 0 {vcore}

* 140 whole cycles from 0.8 us, and the 140 from 0.4 us for the drift
.control
option klu
save v(outp) v(outn)
tran 40p 1.2u 0 40p
let vdiff = v(outp)-v(outn)
meas tran ta when vdiff=0 rise=1 from=0.8u
meas tran tb when vdiff=0 rise=141 from=0.8u
meas tran tc when vdiff=0 rise=1 from=0.4u
meas tran td when vdiff=0 rise=141 from=0.4u
let f_mhz = 140/(tb-ta)/1e6
let drift_khz = (140/(tb-ta)-140/(td-tc))/1e3
print f_mhz drift_khz
.endc
.end
