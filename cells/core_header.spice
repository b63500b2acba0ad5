.subckt core_header vcore ct en vss
* 400 um lvt, about 2 ohm at 1.62 V drive, so the 0.6 mA core drops about 1 mV
xm1 ct en vcore vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+ ad=58 as=60 pd=12 ps=22

* decoupling, MIM because no MOS cap inverts at 150 mV
xc1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=10 m=10
.ends core_header
