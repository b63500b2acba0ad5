* lo_buffer: LO buffer between the tank and the mixer, SKY130 (sky130A)
*
* AC-coupled, source-degenerated, resistor-loaded nMOS differential pair
* on the 1.8 V rail. It reads the tank nodes outp/outn (DC at the core
* rail, about 2 kOhm source impedance at 403 MHz) and drives the mixer LO
* input (100 fF per side, outside this cell).
*
* Ports
*   inp, inn     tank nodes (inputs, AC coupled)
*   lo_p, lo_n   buffer outputs; lo_p - lo_n is in phase with inp - inn
*   vcm          input common mode from lo_bias (no DC current)
*   tailp, tailn pair sources; the two tail sinks are in lo_bias
*   vdd, vss     1.8 V rail and ground
*
* Operating point (tail sinks 150 uA each from lo_bias):
*   gates at vcm (about 1.08 V), sources 0.25 V (ss_cold) to 0.38 V
*   (ff_hot), load drop 0.42 V (tt), 0.48 V (ss_cold), 0.37 V (ff_hot).
* Units: the kit sets scale 1e-6, so w, l in um, ad/as in um^2, pd/ps in um.
* Both halves use identical devices; no instance uses m or mult.

.subckt lo_buffer inp inn lo_p lo_n vcm tailp tailn vdd vss

* Coupling capacitors, top plate (c0) on the tank node.
* 17 x 17 um, about 590 fF: with about 33 fF at the gate this passes
* 0.95 of the tank swing and shows about 31 fF to the tank node.
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* Gate bias resistors from vcm, about 200 kOhm (177k to 221k over corners).
* Through the coupling cap they load the tank node with about
* 0.9^2 / 200k = 4.5 uS, under the 10 uS allowance at the low-R corner.
xrbp vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbn vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=200

* Input pair. Minimum length for the lowest Vgs (source headroom for the
* cascode sinks) and fT; 16 um in 4 fingers of 4 um: gm about 2 mS at
* 150 uA. Wider adds gate and Miller capacitance and tank loss for little
* gain, because the 100 fF load pole sets the gain at 403 MHz.
* The gp device drives lo_n so that lo_p follows inp.
xm1 lo_n gp tailp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 lo_p gn tailn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Degeneration between the split tails, about 150 ohm (75 ohm per side):
* carries no DC, so it costs no headroom; gm*Rs about 0.15 keeps most
* of the gain and widens the linear input range.
xrd tailp tailn vss sky130_fd_pr__res_high_po w=5 l=1

* Load resistors, about 2.8 kOhm (3.2k at ss_cold, 2.4k at ff_hot):
* 150 uA gives a 0.48 V drop at ss_cold (limit 0.5 V, output common
* mode 1.14 V). 2 um wide for matching between the two sides.
xrlp vdd lo_p vss sky130_fd_pr__res_high_po w=2 l=16.25
xrln vdd lo_n vss sky130_fd_pr__res_high_po w=2 l=16.25

.ends lo_buffer
