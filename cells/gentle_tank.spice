.subckt gentle_tank vcore vdd vss iref en code0 code1 code2 code3 code4 code5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 lo_p lo_n lo_div outp outn
* outp and outn are the tank nodes, brought out for analysis only
xheader vcore ct en vss core_header
xtank outp outn tank_ct tank
xcore core_p core_n vrep vg vx code0 code1 code2 code3 code4 code5 vss xco_core
xbuffer outp outn lo_p lo_n vcm tailp tailn vdd vss lo_buffer
xbias iref en vrep vcm tailp tailn ifine vdd vss lo_bias
xfine vg vx ifine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss fine_tune
xdivider lo_p lo_n en lo_div vdd vss lo_divider

* met4/met5 strap resistance, kept after extraction
rstrap_ct ct tank_ct 0.1
rstrap_p core_p outp 0.2
rstrap_n core_n outn 0.2

* estimated wire loads of the buffer outputs; the core's own come from its extraction
cwire_lop lo_p vss 10f
cwire_lon lo_n vss 10f
.ends gentle_tank
