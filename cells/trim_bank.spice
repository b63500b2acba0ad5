.subckt trim_bank out code0 code1 code2 code3 code4 code5 vss
* fixed part, one plate sized after extraction to centre the band, less what the
* fine control's varactors and their wiring add at mid-range
xcf1 out vss sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10 mult=1 m=1

* binary branches of 1.66 x 1.66 um unit cells, about 5.3 fF effective each
xc0 out b0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=1 m=1
xc1 out b1 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=2 m=2
xc2 out b2 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=4 m=4
xc3 out b3 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=8 m=8
xc4 out b4 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=16 m=16
xc5 out b5 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 mult=32 m=32

* switches scale with their bit: 1.5 um a unit keeps code 63 under 0.06 mS
xs0 b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=1 m=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1 b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=2 m=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2 b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=4 m=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3 b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 m=8
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4 b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=16 m=16
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xs5 b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=32 m=32
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends trim_bank
