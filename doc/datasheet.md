# gentle-tank datasheet

## Design

gentle-tank is a 402 to 405 MHz local oscillator for a MICS implant transceiver on SKY130. The core is a tail-less cross-coupled pair of native devices (nfet_03v3_nvt, L = 0.65 um, 260 um wide in 26 fingers) with grounded sources, fed at the centre tap of a lumped tank of 104 nH a side with a parallel loss of 2.03 kOhm a side (Q = 7.7). The core rail is 100 to 200 mV through 10 Ohm, and it reaches the centre tap through a 400 um nfet_01v8_lvt header with 18 pF of MIM decoupling (ten 30 x 30 um cells).

The pair starts where its net negative conductance first exceeds the tank, switch and bias losses. In the notation of Machado, Radin, Schneider and Galup-Montoro, section II, this is VDD >= phi_t ln[1 + (n / k)(1 + G_P / g_md)], with k the gate coupling ratio. The gates are therefore not tied to the drains. Each gate is cross-coupled to the opposite drain through an 8 pF MIM capacitor (nine 21 um plates, k near 0.9) and biased through about 10 kOhm of res_high_po from vg. vg comes from a native replica at a fifth of the pair's width, fed 30 uA from lo_bias, whose gate is taken from a divider of about 7k over 3.5k from its drain so that it stays saturated. The replica holds the pair near the same inversion level at every corner, and the low resistances let the gates recover from the charge that a rail step couples onto them with a time constant of about 80 ns.

Each drain carries a trim bank of one fixed 4.95 um MIM plate and six binary-weighted branches of 1.66 um unit MIM cells, each branch switched to vss by nfet_01v8 devices of 1.5 um a unit. Code 0 is the highest frequency and code 63 the lowest. The open branches' bottom plates have no DC path.

The tank drives an AC-coupled nfet_01v8 differential pair on the 1.8 V rail through 590 fF coupling capacitors, with split 150 uA tails, a 150 Ohm degeneration resistor between the sources and 2.8 kOhm res_high_po loads. lo_bias derives the tails from the 10 uA reference through cascoded nMOS mirrors, the replica feed through a cascoded pMOS mirror and the buffer input common mode from a divider. With en low the header opens, the mirrors are off and vrep and vcm are pulled to vss.

## Layout

The core (xco_core: the pair, the replica, the coupling capacitors, the gate resistors, the divider, the vg decoupling and both banks) is drawn by `layout/xco_core.tcl` with Magic's device generators, 322.15 x 81.85 um. The pair and the replica are interdigitated in one common-centroid row of 31 ten-micron units with a dummy at each end. The coupling capacitors stand beside the pair in two arrays of nine 21 um plates, the drain straps outside them, and the banks, mirrored about the pair's axis, at the two ends. The gate resistors, the divider and the vg decoupling sit above the pair. The drains and the tank ports run on straps of met4 and met5 in parallel, 6 um wide and 71.8 um long (11.97 squares on each metal, about 0.2 Ohm), which stays in the top level as rstrap_p and rstrap_n. The code bits run on a met3 bus under the core.

In each bank the three small bits sit side by side in the row next to the switches, and bits 3 to 5 fill seven rows around a common centroid. The bit lines run in the gaps between columns, and vss shields in met1 and met3 lie between and above the rows, 3 um apart, because bottom plates of different bits that face each other couple a few fF, which makes a branch's open capacitance depend on the other bits and breaks the steps at the carries. `signoff/xco_core.toml` runs DRC, LVS and a capacitance-only extraction of the core, and every row of `signoff/gentle_tank.toml` simulates that extraction.

![Layout](layout.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vcore | in | 100 to 200 mV through 10 Ohm | core rail |
| vdd, vss | in | 1.8 V within 10 %, 0 V | buffer, bias, switches |
| iref | in | 10 uA into the pin | bias reference |
| code0 to code5 | in | 1.8 V CMOS | trim, code 63 is the lowest frequency |
| en | in | 1.8 V CMOS | header, bias and buffer |
| lo_p, lo_n | out | at least 200 mV peak differential | mixer input, 100 fF a side |
| outp, outn | analysis | tank nodes | left open in use |

## Performance

The figures below come from the `signoff run signoff/gentle_tank.toml` that `.ci/run` made on a clean clone of revision 5197f94. Every run simulates the extracted core (xco_core, capacitance only) with the schematic netlists of the header, the tank model, the buffer, the bias and the kit's code drivers. signoff labels such rows "on the schematic", because those blocks have no layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Minimum start-up supply (mV) | worst of codes 0, 32, 63 | 53.7 | 52.0 | 71.2 | at most 75 |
| Sigma of the minimum supply (mV) | 30 mismatch samples, code 32 | 0.14 | | | at most 4 |
| Start-up time (us) | 150 mV step, worst code | 0.018 | 0.210 | 0.059 | at most 1 |
| Frequency settling after the rail step (us) | 150 mV, within 0.1 %, worst code | 0.66 | 0.79 | 0.52 | at most 2 (own row) |
| Frequency settling after en (us) | 150 mV present, within 0.1 %, worst code | 0.63 | 0.72 | 0.48 | at most 2 (own row) |
| In-band frequency (MHz) | 150 mV, code nearest 403.5 MHz | 403.45 (code 28) | 403.28 (code 28) | 403.20 (code 24) | 402 to 405 |
| Frequency at code 0 (MHz) | 150 mV | 427.10 | 432.39 | 419.41 | at least 424 at tt |
| Frequency at code 32 (MHz) | 150 mV, settled | 400.42 | 399.61 | 398.39 | |
| Frequency at code 63 (MHz) | 150 mV | 379.53 | 374.82 | 381.34 | at most 382 at tt |
| Largest step (MHz) | 150 mV | 1.14 | 1.35 | 0.97 | at most 1.5 |
| Smallest fall (MHz) | 150 mV | 0.56 | 0.68 | 0.46 | at least 0 |
| Buffer output (mV peak diff) | 150 mV, worst code | 714 | 760 | 661 | at least 200 |
| Buffer output (mV peak diff) | 100 mV, worst of codes 0 and 63 (and 32 at tt) | 566 | 579 | 500 | at least 200 |
| Tank swing (mV peak diff) | 150 mV, code 32 | 331 | 312 | 350 | |
| Total power (mW) | 150 mV, code 32 | 0.658 | | | at most 1.3 |
| Phase noise at 200 kHz (dBc/Hz) | 200 mV, code 32, estimate | -102.1 | | | -100 (stretch) |
| Output imbalance (%) | 30 mismatch samples, code 32 | 1.21 worst | | | 2 (stretch) |

The frequency at code 32 is the final value of the frequency-settling bench, over the last 1 us of a 3 us record, and the lo bench agrees with it within 0.005 MHz. The frequency-settling times are the project's own rows, at codes 0, 32 and 63. The figures of the two rows with mismatch samples vary the extracted core instance by instance (see Mismatch).

![Trim](trim.png)

![Start-up](startup.png)

## Crossings

`make crossings` runs the vmin, trim and lo benches at the crossings of the specification's ranges, on the extracted core (doc/crossings_extracted.md, at revision e7dc22b, whose only uncommitted file was the record of `make trim-check`). The crossings are ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot_1v62 (ff, 1.62 V, 70 C, low), ss_cold_rclow (ss, 1.62 V, 0 C, low), ff_hot_rchigh (ff, 1.98 V, 70 C, high), and tt_cold and tt_hot (tt, 1.8 V, 0 and 70 C, typical). Every crossing keeps a code in band, and every row that the specification sets at every corner holds there. The minimum supply is the worst of codes 0, 32 and 63, and the buffer output the worst of codes 0 and 63 at 150 mV.

| Crossing | Code 0 (MHz) | Code 63 (MHz) | In band (MHz, code) | Largest step (MHz) | Minimum supply (mV) | Buffer output (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 432.39 | 374.82 | 403.28 (28) | 1.35 | 52.0 | 760 |
| ff_hot_1v62 | 419.33 | 381.31 | 403.82 (23) | 0.97 | 71.3 | 660 |
| ss_cold_rclow | 442.03 | 402.60 | 403.65 (61) | 1.01 | 54.4 | 633 |
| ff_hot_rchigh | 412.10 | 356.50 | 403.28 (8) | 1.28 | 70.3 | 779 |
| tt_cold | 430.30 | 382.33 | 403.19 (32) | 1.14 | 49.9 | 709 |
| tt_hot | 421.22 | 374.45 | 403.26 (21) | 1.14 | 64.2 | 723 |

The tightest ends of the band are code 63 with ss devices and resistors and capacitors low (402.60 MHz, 2.4 MHz below the band's top) and code 0 with ff devices and resistors and capacitors high (412.10 MHz, 10.1 MHz above its bottom).

## Mismatch

`make trim-mismatch` runs the trim bench at tt and 150 mV on the extracted core, once without mismatch and in 14 fixed-seed samples (doc/trim_mismatch.md, revision fd4854a for the circuit). The largest step was 1.136 MHz without mismatch and at most 1.178 MHz in the samples, and the smallest fall at least 0.557 MHz, so every sample stays monotonic and within 1.5 MHz. In the extraction every unit cell, plate and transistor finger of the core is an instance of its own with its own draw, so the units of a bank vary against each other, and so do the fingers of the pair. Outside the core, the header's decoupling is one instance with ten copies (m), which share one draw, and each multi-finger device of the buffer and the bias draws once as a whole. The extraction's wiring capacitance and the tank model do not vary, and no sample varies process, supply or temperature.

## Measurement methods

The minimum start-up supply is measured at the source, ahead of the 10 Ohm resistor and the header. The vmin bench steps the source from 40 mV in 1 mV steps to 100 mV and in 10 mV steps to 150 mV. At each step it runs an operating point and an AC analysis of the differential admittance at the drains, finds the frequency where its imaginary part is zero and reads the real part there. The minimum supply is the linear interpolation to zero of that real part between the last positive and the first negative step. A transient 3 mV above it, kicked with 1 mV, must then grow by at least a factor of 2 in 600 ns, a row of the project's own (vdd_min_confirm). When no step starts, the bench reports the end of the sweep, a lower bound.

The start-up bench starts from the operating point with the rail at 0 V, so the bias is settled, ramps the rail to 150 mV in 10 ns and sets a 1 mV differential imbalance with a 0.1 ns charge pulse at the end of the ramp. The envelope is the set of half-cycle peaks of the tank's differential voltage, and the settling time is the last time it leaves a 10 % band around its mean over the last 200 ns, counted from the start of the ramp.

The frequency-settling benches run 3 us, one from the same rail step and one from en rising with the rail present. The final frequency is taken over the last 1 us, whose two halves must agree within 250 ppm. The frequency is then read in windows of whole cycles, 25 ns long, from the step on, and the settling time is the end of the last window outside 0.1 % of the final value.

The trim bench runs one transient a corner. Code 0 runs for 2 us, then the code counts up every 200 ns through kit buffers (sky130_fd_sc_hd__buf_2), and the frequency of each code is taken from the rising zero crossings in the last 50 ns of its step. `make trim-check` compares these readings with records that hold one code for 4.2 us (doc/trim_check.md).

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A .noise analysis at the 200 mV operating point gives the equivalent noise current density across the tank, i_n. The transient gives the frequency f0 and the differential amplitude V. The estimate is L(df) = 10 log10(i_n^2 |Z|^2 / V^2) with |Z| = R_p f0 / (2 Q df), R_p = 4.06 kOhm differential and Q = 7.7. It uses the noise of the oscillator at rest, not its cyclostationary noise.

Power is the mean of the vdd and core source powers, including the 10 uA reference, over whole output cycles in the last 200 ns of a 1.6 us transient. The code and enable drivers are on a rail of their own and are not counted.

## Limitations

- The open branches keep the charge that their switches push onto the bottom plates as they open, until leakage restores it. A code reached by a step that opens many branches therefore reads low until then: code 32 after code 31 reads 0.20 MHz low at ss_cold and 0.18 MHz at ff_hot against code 32 held from start-up (doc/trim_check.md). Pull-up devices and slower code edges did not remove it (doc/failures.md), and it is listed in `signoff/pending`.
- The buffer tails are 150 uA a side, not the 250 uA of the plan, because more current gave no more gain into the 100 fF load. The tail cascode has 0.23 V at ss_cold, below the plan's 0.35 V.
- The extraction is of capacitance only, and the straps' resistance is the top level's 0.2 Ohm a side. The tank is a lumped model of the project's own, because the kit has no inductor.

## Not built yet

The real-number model, the control logic (tank_ctrl), the script that evaluates the minimum-supply relation from operating points, and the planted faults in the model and the logic are not built yet. Their rows stand in `signoff/pending`.
