.subckt lo_divider lo_p lo_n en lo_div vdd vss
* lo_div = lo_p / 4. N = 4 keeps tank_ctrl's counter near 100 MHz (90 to 113 MHz),
* which sky130_fd_sc_hd closes at the slow corner; N = 2 would put it at 225 MHz,
* and N = 8 would need a window twice as long for the same count resolution

* input pair, on the buffer's 1.14 to 1.61 V common mode
* 1 um keeps each input near 1.3 fF; the drains sit on diodes, so Miller load is small
xm1 da lo_p tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 db lo_n tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail in triode from en, about 7 uA at ss_cold to 20 uA at ff_hot; off with en
xm0 tail en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode loads, each mirrored into sq: lo_p high sources, lo_n high sinks
xm3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 dn db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the sink mirror is 0.3 um long so that it keeps its ratio at sq's drain voltage;
* at 0.15 um its channel-length modulation cancelled the offset below
xm6 dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* push-pull output. The source mirror is 2:1 and the sink 1.2:1 on purpose, so that
* with no LO sq rests above the clock inverter's threshold and clk stays low. A
* balanced sq would sit at mid-rail and make the flop loop below a ring oscillator.
xm5 sq da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 sq dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* sq high with en low, so clk rests low
xm9 sq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock
xmc1 clk sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2 clk sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* johnson counter of two tspc flops, each q = not d at the rising clk edge, and the
* output inverter as the loop's third inversion: q1 q2 go 11 10 00 01
* l = 0.3 slows the flops' edges, which the transient otherwise resolves in short steps;
* the loop still closes at 450 MHz at ss_cold

* first flop, d from lo_div
xa1 a1 lo_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa3 x1 lo_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa5 y1 x1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6 b1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7 q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa8 q1 clk c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9 c1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second flop, d from the first
xb1 a2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2 x2 clk a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3 x2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb5 y2 x2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6 b2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7 q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb8 q2 clk c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9 c2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset with en low: clk is low, so q1 and q2 are the only floating nodes; held
* high, they leave every node static and lo_div low
xa10 q1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10 q2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, into the counter's clock buffer and its wire
xo1 lo_div q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2 lo_div q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lo_divider
