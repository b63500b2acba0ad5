.subckt lo_bias iref en vrep vcm tailp tailn ifine vdd vss
* enable inverter
xmi1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos reference, low-voltage cascode biased by a resistor in the reference path
* about 15k puts the cascode gate 0.15 V above nb, so the mirror sits at Vds 0.12 to 0.14 V
xrr iref nb vss sky130_fd_pr__res_high_po w=0.35 l=15
xmr2 nb iref xr vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmr1 xr nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* buffer tails, 30 fingers of the reference's 5 um: 150 uA each, within 1% down to 0.2 V
xmtp2 tailp iref xtp vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtp1 xtp nb vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtn2 tailn iref xtn vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtn1 xtn nb vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* 5 uA sink for the pmos reference
xmq2 pa iref xq vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmq1 xq nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fine control reference, 5 uA; a narrower leg does not hold its ratio to the 5 um
* fingers of the reference over the corners
xmf2 ifine iref xf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmf1 xf nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos reference, resistor-biased cascode; about 40k sets pa 0.2 V below pb
xrp pb pa vss sky130_fd_pr__res_high_po w=0.35 l=40
xmp2 pb pa yp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1 yp pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica feed, 6 x 5 uA; the replica's divider takes up to 9 uA of it at ss_cold
xmo2 vrep pa yo vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32
xmo1 yo pb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32

* buffer common mode, about 5 uA
* vcm = 0.3 vdd + 0.7 Vd; the diode is highest at ss_cold where vdd is lowest,
* so the 145:64 ratio holds vcm within 1.07 to 1.09 V over the corners
xms5 vt en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvt vt vcm vss sky130_fd_pr__res_high_po w=0.35 l=145
xrvb vcm nd vss sky130_fd_pr__res_high_po w=0.35 l=64
xmda nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable: mirrors and replica feed off, vrep and vcm to vss
* the reference current keeps a path to vss through xms1
xms1 iref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 vrep en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lo_bias
