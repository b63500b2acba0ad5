.subckt fine_tune vg vx ifine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss
* The upper half (fine8 high) sources current into the pair's gate bias vg. No current
* sink works at vg (2 to 50 mV), so the lower half biases the core's two varactors
* through vx instead. A unit cell on fine8 adds one unit to vg in the upper half, so that
* 255 to 256 is a step too; at 255 the block neither draws from nor injects into the core.

* reference, 5 uA from lo_bias into 384 units; the 2 um by 8 um unit keeps its 13 nA
* in weak inversion with about 3 % mismatch, and every cell is made of that unit because
* the model moves the threshold with the drawn width
xmref ifine ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=384 m=384

* magnitude cells: three segments of 64 units on fine7 and fine6, binary cells of 1 to 32
xmb0 b0 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmb1 b1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmb2 b2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xmb3 b3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xmb4 b4 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xmb5 b5 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xmt0 t0 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=64 m=64
xmt1 t1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=64 m=64
xmt2 t2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=64 m=64
xmh half ifine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* each cell steers to dac_on when its bit or segment is set, else to dac_off, so no
* cell node floats and the reference never sees a code change; the nmos side passes
* the low dac_on, the pmos side the varactor bias of up to 0.9 V
xab0 b0 fine0 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb0 b0 fine0 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab1 b1 fine1 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb1 b1 fine1 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab2 b2 fine2 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb2 b2 fine2 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab3 b3 fine3 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb3 b3 fine3 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab4 b4 fine4 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb4 b4 fine4 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab5 b5 fine5 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb5 b5 fine5 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat0 t0 seg0 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbt0 t0 seg0 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat1 t1 fine7 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbt1 t1 fine7 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat2 t2 seg2 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbt2 t2 seg2 dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xah half fine8 dac_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbh half fine8 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segments: seg0 = fine7 or fine6, seg1 = fine7, seg2 = fine7 and fine6
xg0p1 g0a fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p2 seg0_b fine6 g0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n1 seg0_b fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n2 seg0_b fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0p seg0 seg0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0n seg0 seg0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p1 seg2_b fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p2 seg2_b fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n1 seg2_b fine7 g2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n2 g2a fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p seg2 seg2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n seg2 seg2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper half: set cells into vg, clear cells to vss
xi8p fine8_b fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8n fine8_b fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_vg dac_on fine8 vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vss dac_off fine8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower half: set cells to vss, clear cells into the varactor bias through a
* transmission gate, which passes up to 0.9 V from the 1.62 V rail
xon_vss dac_on fine8_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vxn dac_off fine8_b vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vxp dac_off fine8 vx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactor bias, about 270k: the 255 units (3.3 uA) at code 0 give 0.9 V, past the varactors'
* knee at every corner; the cap returns their common-mode current and, with the 25 fF of
* vx wiring drawn in the core, keeps the time constant near 20 ns
xrx vx vss vss sky130_fd_pr__res_high_po w=0.35 l=270
xcx vx vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
.ends fine_tune
