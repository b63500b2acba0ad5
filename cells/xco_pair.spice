.subckt xco_pair outp outn vrep vg vss
* native pair, L = 0.65 um in the bin above 0.6 um, 260 um as 26 fingers of 10 um
* the drawn core adds about 0.3 pF a drain, so the pair is no wider than start-up
* at ff_hot needs; its drain and Miller load is most of the tank's capacitance
xm1 outp gp vss vss sky130_fd_pr__nfet_03v3_nvt w=260 l=0.65 nf=26
+ ad=37.7 as=37.7 pd=267.54 ps=267.54
xm2 outn gn vss vss sky130_fd_pr__nfet_03v3_nvt w=260 l=0.65 nf=26
+ ad=37.7 as=37.7 pd=267.54 ps=267.54

* cross-coupling, 8 pF against about 0.5 pF of gate and Miller load, k near 0.9
* top plate on the gate so that the bottom plate sits on the drain
* nine 21 um plates each, because the generator stops at 30 um
xcc1 gp outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mult=9 m=9
xcc2 gn outp sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mult=9 m=9

* gate bias, about 10k: a rail step lifts both gates through cc, and they recover with
* about 136 ns (the model's fit), within 0.1% of the final frequency in under 1 us
xrg1 gp vg vss sky130_fd_pr__res_high_po w=0.35 l=10
xrg2 gn vg vss sky130_fd_pr__res_high_po w=0.35 l=10

* replica of 60 um against the pair's 260 um, fed 30 uA from lo_bias
* about 0.45 uA/um puts vg near 9 mV at ff_hot, where any positive gate bias costs start-up
* the divider keeps its drain at three times vg, so it stays saturated as vg rises
xm3 vrep vg vss vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.65 nf=6
+ ad=8.7 as=8.7 pd=61.74 ps=61.74

* divider about 7k over 3.5k, so vg sits near 2k and drains the charge that a rail
* step puts on the gates
xrd1 vrep vg vss sky130_fd_pr__res_high_po w=0.35 l=7
xrd2 vg vss vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* vg decoupling
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends xco_pair
