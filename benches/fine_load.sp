fine control's varactor load on each tank node, small-signal at 403 MHz in the whole circuit
* the blocks are wired as in cells/gentle_tank.spice
.include benches/static_code.spi
.include benches/fine_code.spi

xheader vcore ct en vss core_header
xtank outp outn tank_ct tank
xcore core_p core_n vrep vg vx code0 code1 code2 code3 code4 code5 vss xco_core
xbuffer outp outn lo_p lo_n vcm tailp tailn vdd vss lo_buffer
xbias iref en vrep vcm tailp tailn ifine vdd vss lo_bias
xfine vg vx ifine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss fine_tune

* The varactors are drawn inside the core, whose extraction is flat, so a copy of each,
* sized as in cells/xco_core.spice, reads the device's admittance at the circuit's
* operating point behind a 0 V sense source. The copies draw no DC current, so they leave
* that point as it is; the drawn wiring comes from the extraction.
xprobe_p vx fine_p vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xprobe_n vx fine_n vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
vsense_p core_p fine_p 0
vsense_n core_n fine_n 0
rstrap_ct ct tank_ct 0.1
rstrap_p core_p outp 0.2
rstrap_n core_n outn 0.2
cwire_lop lo_p vss 10f
cwire_lon lo_n vss 10f

* supplies, reference, mixer load and drivers as in benches/common.spi
rsrc src vcore 10
vsrc src 0 {vcore}
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref 10u
cmix_p lo_p vss 100f
cmix_n lo_n vss 100f
vlogic vlogic 0 {vdd}
xdrv_en en_in vss vss vlogic vlogic en sky130_fd_sc_hd__buf_2
xdrv0 code_in0 vss vss vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xdrv1 code_in1 vss vss vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xdrv2 code_in2 vss vss vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xdrv3 code_in3 vss vss vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xdrv4 code_in4 vss vss vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xdrv5 code_in5 vss vss vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xdrvf0 fine_in0 vss vss vlogic vlogic fine0 sky130_fd_sc_hd__buf_2
xdrvf1 fine_in1 vss vss vlogic vlogic fine1 sky130_fd_sc_hd__buf_2
xdrvf2 fine_in2 vss vss vlogic vlogic fine2 sky130_fd_sc_hd__buf_2
xdrvf3 fine_in3 vss vss vlogic vlogic fine3 sky130_fd_sc_hd__buf_2
xdrvf4 fine_in4 vss vss vlogic vlogic fine4 sky130_fd_sc_hd__buf_2
xdrvf5 fine_in5 vss vss vlogic vlogic fine5 sky130_fd_sc_hd__buf_2
xdrvf6 fine_in6 vss vss vlogic vlogic fine6 sky130_fd_sc_hd__buf_2
xdrvf7 fine_in7 vss vss vlogic vlogic fine7 sky130_fd_sc_hd__buf_2
xdrvf8 fine_in8 vss vss vlogic vlogic fine8 sky130_fd_sc_hd__buf_2

* differential test current across the tank
itest outn outp dc 0 ac 1

.control
op
let vx_mv = v(vx)*1000
print vx_mv
ac lin 1 403meg 403meg
let yp = i(vsense_p)/v(core_p)
let yn = i(vsense_n)/v(core_n)
let c_p_ff = imag(yp)/(2*pi*403e6)*1e15
let c_n_ff = imag(yn)/(2*pi*403e6)*1e15
let g_p_us = real(yp)*1e6
let g_n_us = real(yn)*1e6
print c_p_ff c_n_ff g_p_us g_n_us
.endc
.end
