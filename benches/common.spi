* device under test with its supplies, reference current and mixer load
xdut vcore vdd vss iref en code0 code1 code2 code3 code4 code5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 lo_p lo_n lo_div outp outn gentle_tank

* core rail through its 10 ohm source
rsrc src vcore 10

vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref 10u

* mixer input
cmix_p lo_p vss 100f
cmix_n lo_n vss 100f

* counter clock buffer of tank_ctrl and about 150 um of wire, on the logic rail
xdivload lo_div vss vss vlogic vlogic lo_div_load sky130_fd_sc_hd__clkbuf_1
cwire_div lo_div vss 20f

* code and enable through kit buffers on their own rail, kept out of the power figure
vlogic vlogic 0 {vdd}
xdrv_en en_in vss vss vlogic vlogic en sky130_fd_sc_hd__buf_2
xdrv0 code_in0 vss vss vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xdrv1 code_in1 vss vss vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xdrv2 code_in2 vss vss vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xdrv3 code_in3 vss vss vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xdrv4 code_in4 vss vss vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xdrv5 code_in5 vss vss vlogic vlogic code5 sky130_fd_sc_hd__buf_2

* fine code through kit buffers too; its sources come from fine_mid.spi or fine_code.spi
xdrvf0 fine_in0 vss vss vlogic vlogic fine0 sky130_fd_sc_hd__buf_2
xdrvf1 fine_in1 vss vss vlogic vlogic fine1 sky130_fd_sc_hd__buf_2
xdrvf2 fine_in2 vss vss vlogic vlogic fine2 sky130_fd_sc_hd__buf_2
xdrvf3 fine_in3 vss vss vlogic vlogic fine3 sky130_fd_sc_hd__buf_2
xdrvf4 fine_in4 vss vss vlogic vlogic fine4 sky130_fd_sc_hd__buf_2
xdrvf5 fine_in5 vss vss vlogic vlogic fine5 sky130_fd_sc_hd__buf_2
xdrvf6 fine_in6 vss vss vlogic vlogic fine6 sky130_fd_sc_hd__buf_2
xdrvf7 fine_in7 vss vss vlogic vlogic fine7 sky130_fd_sc_hd__buf_2
xdrvf8 fine_in8 vss vss vlogic vlogic fine8 sky130_fd_sc_hd__buf_2

* 1 mV differential kick, 7.5 uA for 0.1 ns into about 1.5 pF a side
ikick outn outp pulse(0 7.5u {tkick} 10p 10p 0.1n 1)
