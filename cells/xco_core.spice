.subckt xco_core outp outn vrep vg vx code0 code1 code2 code3 code4 code5 vss
xpair outp outn vrep vg vss xco_pair
xbankp outp code0 code1 code2 code3 code4 code5 vss trim_bank
xbankn outn code0 code1 code2 code3 code4 code5 vss trim_bank

* native varactors, gate on the tank and channel on vx: inverted with vx at 0 (14.5 fF
* small-signal, 17 fF in the running swing), depleted to a third above 0.6 V; L = 0.5 um
* is the native's depletion bin, so that vx = 0 inverts them at every corner
xvarp vx outp vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xvarn vx outn vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
.ends xco_core
