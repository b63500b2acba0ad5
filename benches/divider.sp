lo divider behind the buffer and its bias, tank nodes driven by a growing sine
.param flo=403
* smallest tank swing of the lo bench at a 100 mV rail, 183 mV at ss_cold, code 63
.param tank_mvpk=180
.param tgrow=40e-9
.param wlo={6.283185307179586*flo*1e6}

xbuffer outp outn lo_p lo_n vcm tailp tailn vdd vss lo_buffer
xbias iref en vrep vcm tailp tailn ifine vdd vss lo_bias
xdiv lo_p_div lo_n_div en lo_div vdd vss lo_divider

* input current of the divider a side
vsense_p lo_p lo_p_div 0
vsense_n lo_n lo_n_div 0

* mixer and wire loads as in the top level
cmix_p lo_p vss 100f
cmix_n lo_n vss 100f
cwire_lop lo_p vss 10f
cwire_lon lo_n vss 10f

* fine control's reference leg, fed from vdd here
rfine vdd ifine 10k

* replica feed into a resistor near the replica's drain voltage
xrrep vrep vss vss sky130_fd_pr__res_high_po w=0.35 l=3

* counter clock buffer of tank_ctrl and about 150 um of wire
xload lo_div vss vss vlogic vlogic lo_div_load sky130_fd_sc_hd__clkbuf_1
cwire_div lo_div vss 20f

vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref 10u

* enable through a kit buffer, high from the operating point
vlogic vlogic 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_in 1k
xdrv_en en_in vss vss vlogic vlogic en sky130_fd_sc_hd__buf_2

* tank swing, grown from nothing after en, through 1k a side
vamp amp 0 pwl(0 0 15n 0 {15e-9+tgrow} {tank_mvpk*1e-3})
bdrive_p dp 0 v = {vcore} + 0.5*v(amp)*sin({wlo}*time)
bdrive_n dn 0 v = {vcore} - 0.5*v(amp)*sin({wlo}*time)
rdrive_p dp outp 1k
rdrive_n dn outn 1k

.control
save v(outp) v(outn) v(lo_p) v(lo_n) v(lo_div) v(vdd) i(vsense_p) i(vsense_n) i(vvdd)
tran 20p 300n 0 20p
let tank = v(outp) - v(outn)
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let div = v(lo_div) - v(vdd)/2
let ip = i(vsense_p)
let in = i(vsense_n)
set wr_singlescale
set wr_vecnames
wrdata divider.txt tank lo_p lo_n div ip in
.endc
.end
