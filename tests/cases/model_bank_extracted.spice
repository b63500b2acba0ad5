* bank of one drain in the form of the extracted core, with lines the count must skip
.subckt xco_core outp outn vrep vg vx code0 code1 code2 code3 code4 code5 vss
X2 outn vss sky130_fd_pr__cap_mim_m3_1 l=4.95 w=4.95
X3 outp vss sky130_fd_pr__cap_mim_m3_1 l=4.95 w=4.95
X10 outp xbankp_b0 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X11 outn xbankn_b0 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X12 outp xbankp_b1 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X13 outn xbankn_b1 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X14 xbankp_b1 outp sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X15 outn xbankn_b1 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X16 outp xbankp_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X17 outn xbankn_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X18 xbankp_b2 outp sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X19 outn xbankn_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X20 outp xbankp_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X21 outn xbankn_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X22 outp xbankp_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X23 outn xbankn_b2 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X24 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X25 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X26 xbankp_b3 outp sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X27 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X28 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X29 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X30 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X31 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X32 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X33 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X34 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X35 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X36 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X37 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X38 outp xbankp_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X39 outn xbankn_b3 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X40 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X41 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X42 xbankp_b4 outp sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X43 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X44 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X45 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X46 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X47 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X48 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X49 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X50 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X51 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X52 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X53 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X54 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X55 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X56 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X57 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X58 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X59 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X60 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X61 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X62 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X63 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X64 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X65 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X66 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X67 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X68 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X69 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X70 outp xbankp_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X71 outn xbankn_b4 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X72 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X73 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X74 xbankp_b5 outp sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X75 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X76 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X77 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X78 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X79 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X80 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X81 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X82 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X83 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X84 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X85 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X86 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X87 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X88 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X89 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X90 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X91 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X92 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X93 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X94 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X95 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X96 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X97 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X98 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X99 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X100 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X101 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X102 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X103 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X104 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X105 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X106 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X107 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X108 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X109 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X110 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X111 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X112 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X113 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X114 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X115 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X116 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X117 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X118 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X119 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X120 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X121 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X122 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X123 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X124 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X125 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X126 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X127 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X128 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X129 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X130 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X131 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X132 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X133 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X134 outp xbankp_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X135 outn xbankn_b5 sky130_fd_pr__cap_mim_m3_1 l=1.66 w=1.66
X136 xpair_gn outp sky130_fd_pr__cap_mim_m3_1 l=21 w=21
X137 vx outp vx vss sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=0 ps=0 w=4.5 l=0.5
X0 xbankp_b5 code5 vss vss sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
.ends
.subckt tank outp outn ct
xc9 outp vss sky130_fd_pr__cap_mim_m3_1 l=4.95 w=4.95
.ends tank
