supply currents with en low, core rail at 150 mV
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_mid.spi
.param tkick=15n
vsrc src 0 pwl(0 0 5n 0 15n {vcore})

.control
save v(outp) v(outn) v(lo_div) v(src) v(vdd) i(vsrc) i(vvdd)
alter ven dc = 0
* nothing oscillates with en low, so a long step serves
option klu
option bypass=1
tran 200p 1u 0 200p
meas tran ivdd avg i(vvdd) from=0.5u to=1u
meas tran isrc avg i(vsrc) from=0.5u to=1u
meas tran tank_pp pp v(outp) from=0.5u to=1u
meas tran div_max max v(lo_div) from=0.5u to=1u
* the 10 uA reference keeps flowing into iref, to vss through the disable switch
let disabled_vdd_ua = -ivdd*1e6 - 10
let disabled_core_na = -isrc*1e9
let disabled_tank_mv = tank_pp*1e3
let disabled_div_mv = abs(div_max)*1e3
print disabled_vdd_ua disabled_core_na disabled_tank_mv disabled_div_mv
.endc
.end
