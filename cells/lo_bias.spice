* lo_bias: bias for the LO buffer and the core replica, SKY130 (sky130A)
*
* From a 10 uA reference current into iref it makes
*   - two cascoded nMOS tail sinks of 150 uA at tailp and tailn,
*   - a cascoded pMOS source of 20 uA into vrep (drain of the native
*     replica device in the core, 0 to 0.4 V),
*   - the buffer input common mode vcm, 1.05 to 1.10 V at the three
*     corners (it feeds only the buffer gate resistors).
* en (1.8 V CMOS) high = on. With en low the mirror gates go to vss,
* the pMOS gates to vdd, vrep and vcm to vss; the cell then draws no
* current from vdd (the reference current into iref is sunk to vss).
*
* Ports
*   iref         reference current input, 10 uA into the pin
*   en           enable, high = on
*   vrep         20 uA output to the core replica
*   vcm          buffer input common mode
*   tailp, tailn buffer tail sinks
*   vdd, vss     1.8 V rail and ground
*
* Current from vdd besides the tails: 10 uA reference, 5 uA pMOS
* reference, 20 uA vrep, about 5 uA vcm divider: about 40 uA.
* Units: the kit sets scale 1e-6, so w, l in um, ad/as in um^2, pd/ps in um.
* No instance uses m or mult; ratios are set by fingers of one width.

.subckt lo_bias iref en vrep vcm tailp tailn vdd vss

* Enable inverter, minimum size: drives only switch gates.
xmi1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- nMOS reference: self-biased low-voltage cascode ----------------
* iref is the cascode gate node; 10 uA through this resistor (about
* 15 kOhm) sets the cascode gate 0.15 V above the mirror gate nb, so the
* mirror devices sit at Vds 0.12 to 0.14 V, above their 0.06 V Vdsat.
xrr iref nb vss sky130_fd_pr__res_high_po w=0.35 l=15
* Reference pair, 2 fingers of 5 um x 0.3 um (5 uA per finger, weak to
* moderate inversion for a low Vdsat); L = 0.3 for matching and output
* resistance without too much gate capacitance.
xmr2 nb iref xr vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmr1 xr nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Tail sinks, 30 fingers of the same 5 um x 0.3 um: 150 uA each.
* They stay within 1 % of their current down to 0.2 V across the sink;
* the buffer sources sit at 0.25 V or more (ss_cold).
xmtp2 tailp iref xtp vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtp1 xtp nb vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtn2 tailn iref xtn vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xmtn1 xtn nb vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* Sink for the pMOS reference, one finger: 5 uA.
xmq2 pa iref xq vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmq1 xq nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- pMOS reference and vrep source: self-biased cascode ------------
* 5 uA through this resistor (about 40 kOhm) puts the cascode gate pa
* 0.2 V below the mirror gate pb.
xrp pb pa vss sky130_fd_pr__res_high_po w=0.35 l=40
* Reference pair, 16 um x 0.5 um: Vsg low enough that pa stays 0.35 V
* or more above vss at ss_cold (headroom for the 5 uA nMOS sink).
xmp2 pb pa yp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1 yp pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vrep source, 4 fingers of the reference width: 4 x 5 uA = 20 uA. The
* cascode holds the current within 0.2 % from vrep 0.1 V to 0.3 V.
xmo2 vrep pa yo vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmo1 yo pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* --- vcm divider ----------------------------------------------------
* vdd - switch - 145k - vcm - 64k - diode - vss, about 5 uA.
* vcm = 0.3 vdd + 0.7 Vd: the diode voltage Vd is highest at ss_cold
* where vdd is lowest, and lowest at ff_hot where vdd is highest; the
* 145:64 ratio balances the two, so vcm stays within 1.07 to 1.09 V over
* the three corners (it moves 0.3 V per volt of vdd at a fixed corner).
xms5 vt en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvt vt vcm vss sky130_fd_pr__res_high_po w=0.35 l=145
xrvb vcm nd vss sky130_fd_pr__res_high_po w=0.35 l=64
* Diode, two narrow minimum-length devices (0.42 x 0.15) in parallel:
* at this width Vd falls from ss_cold to ff_hot by the amount the
* divider needs; two separate devices halve the mismatch variance of Vd.
xmda nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- enable switches (on when en is low) ---------------------------
* Mirror gates to vss: tails and the pMOS reference sink off; the
* reference current into iref flows to vss through xms1.
xms1 iref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pMOS mirror gate to vdd (pa follows through xrp): vrep source off.
xms3 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vrep to vss.
xms4 vrep en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcm to vss (the divider is cut at the top by xms5).
xms6 vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lo_bias
