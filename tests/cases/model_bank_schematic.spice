* schematic bank and core, as in cells/
.subckt xco_core outp outn vrep vg vx code0 code1 code2 code3 code4 code5 vss
xpair outp outn vrep vg vss xco_pair
xbankp outp code0 code1 code2 code3 code4 code5 vss trim_bank
xbankn outn code0 code1 code2 code3 code4 code5 vss trim_bank
xvarp vx outp vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xvarn vx outn vx vss sky130_fd_pr__nfet_03v3_nvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
.ends xco_core

.subckt trim_bank out code0 code1 code2 code3 code4 code5 vss
xcf1 out vss sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 mult=1 m=1
xc0 out b0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=1 m=1
xc1 out b1 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=2 m=2
xc2 out b2 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=4 m=4
xc3 out b3 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=8 m=8
xc4 out b4 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=16 m=16
xc5 out b5 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=32 m=32
xs0 b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=1 m=1
.ends trim_bank

.subckt xco_pair outp outn vrep vg vss
xcc1 gp outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mult=9 m=9
.ends xco_pair
