.subckt lo_buffer inp inn lo_p lo_n vcm tailp tailn vdd vss
* coupling, about 590 fF against 33 fF of gate: passes 0.95 of the swing, 31 fF on the tank
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* gate bias, about 200k, so each tank node sees about 4.5 uS through the coupling cap
xrbp vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbn vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=200

* input pair, 16 um as 4 fingers, gm about 2 mS at 150 uA
* wider adds gate and Miller load for no gain, since the 100 fF load pole sets the gain
* gp drives lo_n so that lo_p follows inp
xm1 lo_n gp tailp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 lo_p gn tailn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* degeneration between the split tails, about 150 ohm, no DC through it
xrd tailp tailn vss sky130_fd_pr__res_high_po w=5 l=1

* loads, about 2.8k: 150 uA drops 0.48 V at ss_cold; 2 um wide to match
xrlp vdd lo_p vss sky130_fd_pr__res_high_po w=2 l=16.25
xrln vdd lo_n vss sky130_fd_pr__res_high_po w=2 l=16.25
.ends lo_buffer
