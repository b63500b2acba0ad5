# gentle-tank datasheet

## Design

gentle-tank is a 402 to 405 MHz local oscillator for a MICS implant transceiver on SKY130. The core is a tail-less cross-coupled pair of native devices (nfet_03v3_nvt, L = 0.65 um, 260 um wide in 26 fingers) with grounded sources, fed at the centre tap of a lumped tank of 104 nH a side with a parallel loss of 2.03 kOhm a side (Q = 7.7). The core rail is 100 to 200 mV through 10 Ohm, and it reaches the centre tap through a 400 um nfet_01v8_lvt header with 18 pF of MIM decoupling (ten 30 x 30 um cells).

The pair starts where its net negative conductance first exceeds the tank, switch and bias losses. In the notation of Machado, Radin, Schneider and Galup-Montoro ("A 20 uW, 50 mV, Fully-Integrated Cross-Coupled Oscillator for On-Body IoT Applications", section II) this is VDD >= phi_t ln[1 + (n / k)(1 + G_P / g_md)], with k the gate coupling ratio. The gates are therefore not tied to the drains. Each gate is cross-coupled to the opposite drain through an 8 pF MIM capacitor (nine 21 um plates, k near 0.92) and biased through about 10 kOhm of res_high_po from vg. vg comes from a native replica 60 um wide against the pair's 260 um, fed 30 uA from lo_bias, whose gate is taken from a divider of about 7k over 3.5k from its drain so that it stays saturated. The replica holds the pair near the same inversion level at every corner, and the low resistances let the gates recover from the charge that a rail step couples onto them. The model's fit gives a recovery time constant of 136 ns at tt (model/gentle_tank_params.svh, TAU_GATE_NS), longer than the 80 ns product of the gate resistors and coupling capacitors.

Each drain carries a trim bank of one fixed 4.10 um MIM plate and six binary-weighted branches of 1.66 um unit MIM cells, each branch switched to vss by nfet_01v8 devices of 1.5 um a unit. Code 0 is the highest frequency and code 63 the lowest. The open branches' bottom plates have no DC path. The fixed plate was 4.95 um before the fine control's varactors joined the tank nodes, and was cut by what they add at mid-range.

The tank drives an AC-coupled nfet_01v8 differential pair on the 1.8 V rail through 590 fF coupling capacitors, with split 150 uA tails, a 150 Ohm degeneration resistor between the sources and 2.8 kOhm res_high_po loads. lo_bias derives the tails from the 10 uA reference through cascoded nMOS mirrors, the replica feed through a cascoded pMOS mirror and the buffer input common mode from a divider. With en low the header opens, the mirrors are off and vrep and vcm are pulled to vss.

lo_divider (`cells/lo_divider.spice`, 34 devices) turns the buffer outputs into a 1.8 V clock and divides it by 4 into lo_div for tank_ctrl's counter. N = 4 keeps the counter between 90 and 113 MHz, which sky130_fd_sc_hd closes at the slow corner, while a count of the 16,384-cycle reference window still resolves 5.86 kHz of LO. The input is a pair of 1 um nfet_01v8 devices on the buffer's output common mode (1.14 to 1.61 V over the corners), with a 0.42 x 3 um tail in triode from en. Their diode loads are mirrored into one push-pull node, sq, so that sq swings from rail to rail and both inputs see the same load of about 1.3 fF. The source mirror is 2:1 and the sink mirror 1.2:1, so that with no LO sq rests above the clock inverter's threshold. An inverter drives clk into two true-single-phase-clock flops, which with the output inverter form a Johnson counter. lo_div therefore changes on a single clk edge, and its duty cycle is 50 % whatever the duty of clk. With en low the tail is off, sq is pulled to vdd, clk rests low and both flop outputs are pulled high, so every node is static, lo_div is low and the divider draws only leakage.

## Fine control

The fine control (`cells/fine_tune.spice`) moves the frequency between the trim codes in 511 steps, from nine 1.8 V pins, fine0 to fine8, for the frequency lock. Code 0 is the highest frequency and code 511 the lowest, as for the trim code. The upper half of the code (fine8 high) sources a current into vg, the pair's gate bias, which raises the pair's inversion level and its capacitance. The lower half biases a native varactor on each tank node (nfet_03v3_nvt, 9 um by 0.5 um, gate on the tank, channel on vx, drawn in the core), which is inverted with vx at 0 and depletes as vx rises towards 0.9 V. The current into vg cannot make a lower half of its own, because vg sits 2 to 50 mV above vss, where no current sink works, and the replica, which runs in triode at ff_hot, holds vg near a third of its drain voltage whatever its feed (doc/failures.md). At code 255 the block neither draws from nor injects into the core, and at 256 it adds one unit of current to vg, so mid-range keeps the pair's bias within 0.03 mV of the core without the block.

Both halves come from one converter of 256 units of 13 nA. Every unit is a 2 um by 8 um pfet_01v8 in weak inversion, copied from a 5 uA leg of lo_bias into a diode of 384 units, because the kit's model moves the threshold with the drawn width and cells of different widths do not keep their ratios. Three segments of 64 units follow a 2-bit thermometer of fine7 and fine6, and six binary cells of 1 to 32 units follow fine0 to fine5. Each cell steers its current either to dac_on, when its bit or segment is set, or to dac_off, so no cell node floats and the reference never sees the code. In the upper half dac_on feeds vg through an nMOS switch and dac_off goes to vss. In the lower half dac_on goes to vss and dac_off feeds vx through a transmission gate, and a 270 kOhm res_high_po holds vx to vss with 9 fF of MIM decoupling beside the 25 fF that the drawn vx wiring has to vss. vx therefore falls from about 0.9 V at code 0 to 0 at code 255, while the current into vg rises from one unit at 256 to 256 units (3.3 uA) at 511.

| Code | fine8 | Current into vg | vx |
|---|---|---|---|
| 0 | 0 | 0 | 255 units through 270 kOhm, about 0.9 V |
| 1 to 254 | 0 | 0 | 255 less the code, in units |
| 255 | 0 | 0 | 0 |
| 256 | 1 | 1 unit | 0 |
| 257 to 511 | 1 | 1 unit more than the code less 256 | 0 |

With en low the lo_bias leg is off, so the converter carries nothing, and vx and the current into vg are zero. The decoder is static CMOS on vdd. The block adds 15 uW at tt (the 5 uA leg and 3.3 uA of cells, which flow at every code), and its 49 devices and the nine kit drivers of its pins make a transient of the whole circuit about 55 % slower (doc/failures.md). The varactors are part of xco_core (`cells/xco_core.spice`), which takes vx as a port, and are drawn with it (see Layout). The converter and the decoder are a schematic, to be drawn beside lo_bias (`signoff/pending`).

| fine_tune port | Direction | Use |
|---|---|---|
| fine0 to fine8 | in | fine code from the kit's buffers, 1.8 V CMOS |
| ifine | in | 5 uA from lo_bias, zero with en low |
| vg | out | current into the pair's gate bias, upper half |
| vx | out | varactor bias to xco_core, lower half |
| vdd, vss | supply | 1.8 V, 0 V |

| lo_divider port | Direction | Use |
|---|---|---|
| lo_p, lo_n | in | buffer outputs, beside the mixer's 100 fF |
| en | in | enable, lo_div low and every node static with en low |
| lo_div | out | LO / 4, 1.8 V CMOS, into tank_ctrl's clock buffer |
| vdd, vss | supply | 1.8 V, 0 V |

## Control logic

tank_ctrl (`rtl/tank_ctrl.sv`) runs from the 24 MHz reference. It registers code_in on code_load, so all six switches move on one clock edge, raises en one cycle after enable, and raises ready 48 cycles (2.0 us) after en. enable low drops en and ready at once, through a gate after the registers, and clears the timer. The code register keeps its value while enable is low and resets to 32. ready is a start-up timer, as for a crystal oscillator, and is valid when the core rail is above the minimum supply. It is not an amplitude detector, because such a detector would load the tank.

| Register | Width | Reset | Function |
|---|---|---|---|
| code | 6 | 32 | trim code, loaded from code_in on code_load |
| en_q | 1 | 0 | enable delayed by one cycle |
| count | 6 | 0 | cycles since en, up to 47 |
| ready_q | 1 | 0 | set when count reaches 47 |

The logic is synthesised with Yosys onto sky130_fd_sc_hd cells (41 cells) for the analog benches, and placed and routed by the PDK's stock OpenROAD flow on sky130hd (`scripts/ctrl_flow.py`, `flow/tank_ctrl/`) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 5 % derate, 8 ns input and output delays and 0.25 ns of clock uncertainty.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vcore | in | 100 to 200 mV through 10 Ohm | core rail |
| vdd, vss | in | 1.8 V within 10 %, 0 V | buffer, bias, switches |
| iref | in | 10 uA into the pin | bias reference |
| code0 to code5 | in | 1.8 V CMOS | trim, code 63 is the lowest frequency |
| fine0 to fine8 | in | 1.8 V CMOS | fine control, code 511 is the lowest frequency, 256 is mid-range |
| en | in | 1.8 V CMOS | header, bias and buffer |
| lo_p, lo_n | out | at least 200 mV peak differential | mixer input, 100 fF a side |
| lo_div | out | 1.8 V CMOS, LO / 4, low with en low | tank_ctrl's counter |
| outp, outn | analysis | tank nodes | left open in use |

| tank_ctrl port | Direction | Use |
|---|---|---|
| clk | in | 24 MHz reference |
| rst_n | in | asynchronous reset, active low |
| enable | in | starts the oscillator |
| code_in[5:0], code_load | in | new trim code, taken at the next clock edge while code_load is high |
| code[5:0], en | out | to the oscillator's code and en pins through the PDK's buffers |
| ready | out | high 48 cycles after en |

## Real-number model

`model/gentle_tank_model.sv` maps the core rail, the code, the fine code and en to the frequency, the tank amplitude, the buffer output and a running flag, with the start-up envelope after the rail or en rises, and gives lo_div, the frequency divided by 4, as a clock. It runs in Icarus and Verilator alike, evaluated every 1 ns. The frequency is 1/(2 pi sqrt(L C)), with C the sum of the fixed plate, each bit's capacitance on or off, the pair's capacitance against the rail, the fine control's offset, the buffer input and a large-signal term against the amplitude. The envelope grows at -G_net/2C from the 1 mV kick and settles where the net conductance at the amplitude crosses zero, and the model does not start where the small-signal net conductance is positive. After the rail step or en the frequency starts low by the gate-bias deficit and recovers with the gate time constant. `model/README.md` gives the equations and parameters in full.

The command bench `model` (`scripts/model_bench.py`) fits the parameters at each corner from runs of the blocks alone, wired in a fixture of their own (`benches/model_core.spi`): AC runs of the tank, the buffer input, one MIM unit, the bank at code 0 and each single bit, and the core against the rail from 50 to 200 mV, and transients with the drains driven by a sine in eight amplitude steps. The fine control's vg and vx come from a dc sweep of the fixture over the fine code, and its offsets from AC at fine codes 0, 256 and 511 and from transients driven at the settled amplitude at six fine codes. It then runs the model in Icarus and in Verilator, and compares the settled model frequency with 1.5 us transients of the whole circuit through the top level (`cells/gentle_tank.spice`) at codes 0, 32 and 63 with the fine code at 256. It also sweeps the model's fine code and prints its fine range and steps beside the fine_step bench's rows. Only the fixture runs fit, and only the top-level runs compare, so a fault in the top level's wiring moves the comparison and not the model.

## Layout

The core (xco_core: the pair, the replica, the coupling capacitors, the gate resistors, the divider, the vg decoupling, both banks and the fine control's two varactors) is drawn by `layout/xco_core.tcl` with Magic's device generators, 322.15 x 81.85 um. The pair and the replica are interdigitated in one common-centroid row of 31 ten-micron units with a dummy at each end. The coupling capacitors stand beside the pair in two arrays of nine 21 um plates, the drain straps outside them, and the banks, mirrored about the pair's axis, at the two ends. The gate resistors, the divider and the vg decoupling sit above the pair. The drains and the tank ports run on straps of met4 and met5 in parallel, 6 um wide and 71.8 um long (11.97 squares on each metal, about 0.2 Ohm), which stays in the top level as rstrap_p and rstrap_n. The code bits run on a met3 bus under the core.

Each varactor (`layout/varactor.tcl`) sits above its bank, next to the drain strap, in a ring tap of its own that is tied to the bank's top vss shield on met1. Its two gate contacts are joined on met1 and climb to a met4 stub that ends 0.5 um inside the strap, whose edge is 3.1 um from the gate contacts. The right varactor is the mirror image of the left. vx leaves each varactor on met2 and runs along the top edge of the core, under both straps, to the vx port in the middle. The varactors fit in the space above the banks, so the core keeps its size. Against the extraction of revision 4af48d8, before they were drawn, the extraction adds 2.73 fF of wiring to each tank node (2.25 fF to vx and 0.48 fF to vss, equal on both sides), and vx carries 25 fF to vss, most of it on the 234 um of track (`signoff run signoff/xco_core.toml`).

In each bank the three small bits sit side by side in the row next to the switches, and bits 3 to 5 fill seven rows around a common centroid. The bit lines run in the gaps between columns, and vss shields in met1 and met3 lie between and above the rows, 3 um apart, because bottom plates of different bits that face each other couple a few fF, which makes a branch's open capacitance depend on the other bits and breaks the steps at the carries. `signoff/xco_core.toml` runs DRC, LVS and a capacitance-only extraction of the core, and every row of `signoff/gentle_tank.toml` simulates that extraction.

![Layout](layout.png)

## Performance

The figures below come from the `signoff run signoff/gentle_tank.toml` that `.ci/run` made on a clean clone of revision fb69749 with an empty HOME (SIGNOFF PASS for both configurations, see CPU time below), unless a row names another run. Every transistor run simulates the extracted core (xco_core with the fine control's varactors, capacitance only) with the schematic netlists of the header, the tank model, the buffer, the bias, the fine control's converter, the divider and the PDK's code drivers. signoff labels such rows "on the schematic", because those blocks have no layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The fine control is at mid-range (256) in every bench but its own. The Source column names what was simulated: the extracted core with the other blocks as schematics, the model, or the logic.

| Figure | Condition | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Minimum start-up supply (mV) | worst of codes 0, 32, 63 | 53.7 | 52.0 | 71.2 | at most 75 | extracted core |
| Sigma of the minimum supply (mV) | 30 mismatch samples, code 32 | 0.15 | | | at most 4 | extracted core |
| Start-up time (us) | 150 mV step, worst code | 0.018 | 0.208 | 0.058 | at most 1 | extracted core |
| Frequency settling after the rail step (us) | 150 mV, within 0.1 %, worst code | 0.66 | 0.77 | 0.49 | at most 2 (own row) | extracted core |
| Frequency settling after en (us) | 150 mV present, within 0.1 %, worst code | 0.63 | 0.72 | 0.49 | at most 2 (own row) | extracted core |
| In-band frequency (MHz) | 150 mV, code nearest 403.5 MHz | 403.40 (code 28) | 403.54 (code 28) | 403.55 (code 23) | 402 to 405 | extracted core |
| Frequency at code 0 (MHz) | 150 mV | 427.07 | 432.74 | 419.06 | at least 424 at tt | extracted core |
| Frequency at code 32 (MHz) | 150 mV, 1.5 us record | 400.37 | 399.86 | 398.07 | | extracted core |
| Frequency at code 63 (MHz) | 150 mV | 379.48 | 375.01 | 381.05 | at most 382 at tt | extracted core |
| Largest step (MHz) | 150 mV | 1.14 | 1.34 | 0.97 | at most 1.5 | extracted core |
| Smallest fall (MHz) | 150 mV | 0.57 | 0.68 | 0.46 | at least 0 | extracted core |
| Buffer output (mV peak diff) | 150 mV, worst code | 716 | 764 | 661 | at least 200 | extracted core, with tank_ctrl |
| Buffer output (mV peak diff) | 100 mV, worst of codes 0 and 63 (and 32 at tt) | 566 | 578 | 499 | at least 200 | extracted core, with tank_ctrl |
| Tank swing (mV peak diff) | 150 mV, code 32 | 332 | 313 | 349 | | extracted core, with tank_ctrl |
| Total power (mW) | 150 mV, code 32 | 0.754 | | | at most 1.3 | extracted core, with tank_ctrl |
| Model frequency error (%) | 150 mV, worst of codes 0, 32, 63 | 0.24 | 0.32 | 0.24 | at most 1 | model against extracted core |
| Phase noise at 200 kHz (dBc/Hz) | 200 mV, code 32, estimate | -102.1 | -104.0 | -99.2 | -100 at tt (stretch) | extracted core |
| Output imbalance (%) | 30 mismatch samples, code 32, lo bench | 1.20 worst | | | 2 (stretch), pending | extracted core, with tank_ctrl |
| Supply current with en low (uA) | from vdd, beyond the 10 uA reference | 0.0022 | 0.0007 | 0.138 | at most 1 (own row) | extracted core |
| Core rail current with en low (nA) | 150 mV | 0.20 | 0.005 | 6.7 | at most 100 (own row) | extracted core |

The buffer output, tank swing, power and imbalance come from the lo bench, whose code and en come from tank_ctrl's gate-level netlist. The specification's imbalance row reads a bench of its own, named imbalance, which is not built yet, so CI runs neither that row nor the lo bench's 30 mismatch samples, and the row stands in `signoff/pending` with the lo bench's figure above as its best. The frequency at codes 0 and 63 comes from the trim bench, and at code 32 from the model bench's comparison runs. The phase noise at ss_cold and ff_hot comes from `make pnoise-corners` at revision 4c00e66, whose circuit and pnoise bench are those of fb69749, and its tt figure equals CI's. The stretch row gives phase noise at tt alone, and ff_hot misses -100 dBc/Hz by 0.8 dB, because its noise current density is 10.1 pA/sqrt(Hz) against 6.8 at tt. The figures of the two rows with mismatch samples vary the extracted core instance by instance (see Mismatch). Trapezoidal integration reads a frequency low by about (2 pi f h)^2 / 12, which is 850 ppm at the 40 ps step of the trim and model benches. The lo and frequency-settling benches run at 80 ps and read 0.25 % below the same runs at 40 ps (doc/solver_check.md), which no row of theirs sees.

### Fine control

The fine-step bench runs at codes 0, 32 and 63 at 150 mV. The minimum supply with the fine control at either end comes from the vmin_fine bench, which is the vmin bench with the fine pins held at 0 or 511. The model's figures come from the model bench, fitted from block runs of the fixture at each corner and never from the whole circuit.

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Fine range (MHz) | codes 0 / 32 / 63 | 3.60 / 3.24 / 2.98 | 3.98 / 3.47 / 3.12 | 2.66 / 2.37 / 2.17 | at least 2.0 (own row) |
| Largest fine step (kHz) | worst of codes 0, 32, 63 | 9.16 | 12.62 | 7.81 | at most 20 (own row) |
| Smallest fine step (kHz) | worst of codes 0, 32, 63 | 1.26 | 0.36 | 1.48 | at least 0 (own row) |
| Minimum supply, fine 0 / 511 (mV) | worst of codes 0 and 63 | 53.7 / 54.3 | 52.0 / 50.8 | 71.2 / 74.2 | at most 75 (own row) |
| Model's fine range (MHz) | smallest of codes 0, 32, 63 | 2.98 | 2.88 | 2.29 | |
| Model's largest fine step (kHz) | worst of codes 0, 32, 63 | 9.64 | 12.64 | 8.27 | |
| Model's smallest fine step (kHz) | worst of codes 0, 32, 63 | 1.58 | 0.45 | 1.61 | |

The largest steps fall between codes 96 and 160 of the lower half, at code 255 and at code 510, and the smallest at code 20 or 21, and at ff_hot at code 231. With the fine code stepped across its largest carries (255 to 256 both ways, 127 to 128) at ss_cold and ff_hot, the frequency 1.6 us after the step is within 1.2 kHz of the same code held from start-up (doc/fine_memory.md, revision fe6d037), so no node keeps a memory of the fine code. The plateaus of the fine-step bench drift by up to 20 kHz over their 100 ns windows. The comparison of the bench's steps with held codes and doubled plateaus (`make fine-check`) and the step linearity under mismatch (`make fine-mismatch`) were not run on this revision.

### Divider

The figures below come from the CI run of revision fb69749. The lo bench runs the extracted core with tank_ctrl. The divider bench runs lo_bias, lo_buffer and the divider alone, with the tank nodes driven through 1 kOhm a side by a differential sine of 180 mV peak that grows from nothing over 40 ns, which is below the smallest tank swing of the lo bench at a 100 mV rail (183 mV, ss_cold, code 63). lo_div drives a sky130_fd_sc_hd__clkbuf_1 and 20 fF of wire in every bench.

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| lo_div edges missing or extra | whole circuit, codes 0 and 63, 100 and 150 mV | 0 | 0 | 0 | 0 (own row) |
| lo_div duty cycle (%) | whole circuit, codes 0 and 63, 100 and 150 mV | 50.91 to 51.03 | 51.33 to 51.54 | 50.70 to 50.75 | 40 to 60 (own row) |
| lo_div edges missing or extra | divider bench, 360 and 450 MHz | 0 | 0 | 0 | 0 (own row) |
| lo_div duty cycle (%) | divider bench, 360 and 450 MHz | 50.81 to 51.02 | 51.21 to 51.51 | 50.58 to 50.72 | 40 to 60 (own row) |
| Input capacitance a side (fF) | divider bench, larger side, 360 and 450 MHz | 1.23 | 1.13 | 1.33 | at most 15 (own row) |
| Buffer output at the divider (mV peak diff) | divider bench, 360 / 450 MHz | 531 / 491 | 580 / 530 | 477 / 447 | |
| Divider power (mW) | 150 mV, code 32 | 0.083 | | | at most 0.15 (own row) |
| lo_div with en low (mV) | 150 mV | 0.0012 | 0.0008 | 0.043 | at most 100 (own row) |
| Supply current with en low (uA) | from vdd, beyond the 10 uA reference | 0.0022 | 0.0007 | 0.138 | at most 1 (own row) |

The edge count runs from the first LO cycle whose amplitude exceeds 200 mV peak differential, the smallest buffer output that the specification allows, to the end of the record. From there every interval between rising lo_div edges must span 4 LO cycles, to the nearest cycle. The first lo_div edge must follow within 5 cycles and the end of the record must lie within 4.5 cycles of the last edge (`scripts/lo_figures.py`). In the lo bench the check starts 0.13 to 0.28 us into the record and covers 419 to 530 LO cycles. With a steady drive at 450 MHz in runs of the divider bench outside the project, lo_div gave an edge every 4 LO cycles down to 105 mV peak differential at ss_cold, 77 mV at tt and 71 mV at ff_hot, and none or a wrong ratio at 82, 61 and 57 mV. The input capacitance is the fundamental of the current into each input pin over the LO's fundamental voltage there, over whole cycles of the last 100 ns. The duty cycle is that of the period farthest from 50 % in the last 200 ns (lo bench) or 100 ns (divider bench). At ss_cold, code 0 and 150 mV it read 51.463 and 51.465 % in the two halves of the lo bench's final window at revision 366c9ad (40 ps step), and 51.461 % in the last 200 ns of a 3.2 us record of the same run outside CI, which has no slip over its 1284 LO cycles.

With the divider's second flop clocked from sq instead of clk (the planted fault divider_wrong_phase), the second flop samples the first half a cycle after it and lo_div comes out at LO / 2, except at ss_cold and 450 MHz, where sq's slow edges make it divide by 5. The divider bench then counts 24 to 59 slips, at every corner and frequency.

### Power of each block

At tt, 150 mV, code 32 (`benches/power_blocks.sp`, stretch rows against the plan's budgets):

| Block | Power (mW) | Budget in the plan (mW) |
|---|---|---|
| core, from the 150 mV source through 10 Ohm and the header | 0.031 | 0.08 |
| buffer, from vdd | 0.537 | 0.90 |
| bias, from vdd, with the 10 uA reference and the 30 uA replica feed | 0.090 | 0.08 |
| total | 0.658 | 1.06 |

The bias is 0.010 mW over its budget because the replica feed was raised from 20 to 30 uA to keep vg's level at ss_cold after the gate resistors were cut (doc/design_review.rst, R10). The total agrees with the lo bench's power row (0.658 mW).

With the divider (revision 366c9ad, signoff sim runs), the same bench gives 0.083 mW for the divider from vdd against its limit of 0.15 mW, the other blocks within 0.001 mW of the table, and a total of 0.741 mW, which agrees with the lo bench's power row (0.741 mW).

### Model against transistors

Settled frequency at 150 mV, MHz. Icarus and Verilator give the same model figures to the last printed digit.

| Corner | Code 0 model / transistors | Code 32 | Code 63 | Worst error (%) |
|---|---|---|---|---|
| tt | 427.70 / 427.10 | 401.39 / 400.42 | 379.98 / 379.54 | 0.24 |
| ss_cold | 433.19 / 432.39 | 400.89 / 399.61 | 375.56 / 374.81 | 0.32 |
| ff_hot | 420.36 / 419.41 | 399.35 / 398.39 | 381.63 / 381.34 | 0.24 |

The model reads high at every corner and code, because it is fitted with a sinusoidal drive, and the harmonics of the free-running oscillator lower its frequency a little. With code bits 4 and 5 swapped in the top level (the planted fault model_code_bits_swapped), the transistors move at code 32 and the error reaches 2.19 to 3.36 %, so the row fails as it must.

### Control logic

| Figure | Value | Limit |
|---|---|---|
| failed checks of the self-checking bench, Icarus and Verilator | 0 of 12461 each | 0 |
| outputs unknown after reset, Icarus | 0 | 0 |
| setup slack, slow / fast (ns) | 23.72 / 24.80 | at least 0 |
| hold slack, slow / fast (ns) | 0.291 / 0.103 | at least 0 |
| routing and antenna violations | 0 | 0 |
| cells after routing, with the clock tree and buffers | 74 | |

With the ready counter one bit short (the planted fault ready_counter_short), the bench reports 818 failed checks.

![Trim](trim.png)

![Start-up](startup.png)

![Model](model.png)

## Against the reference oscillator

The reference is a conventional cross-coupled pair of zero-VT devices in a 130 nm RF process (180 um / 0.42 um, gates tied to the drains) on a 104 nH, Q 7.7 integrated inductor, which started at 50 mV and ran at about 20 uW there and 118 uW at 200 mV, with -111 dBc/Hz at 200 kHz at 200 mV (section III of the reference). This version keeps the tank and the relation, and changes the following.

| Item | Reference | This version | Effect |
|---|---|---|---|
| device | zero-VT at minimum length, gates on the drains | nfet_03v3_nvt at 0.65 um, gates through 8 pF and biased from a replica | the PDK's native device is a depletion device at 0.5 um and only slightly enhancement at 0.65 um, so gates on the drains left it in moderate inversion at ff_hot, where no width started it below 90 mV (doc/design_review.rst, R1 and R2). k near 0.92 enters the relation |
| trim | none | 6-bit MIM bank on each drain, 382 to 424 MHz at typical | switch loss at code 63 and the bank's edge capacitance, which moves a unit cell by about +23 / -20 % at the cap corners |
| buffer and bias | a voltage buffer for measurement | AC-coupled degenerated pair on 1.8 V into 100 fF, cascoded mirrors from 10 uA, native replica feed | the buffer's input loads the tank with about 30 fF and 23 uS a side |
| wiring loss | met sandwich of the top two metals | met4/met5 straps, 0.2 Ohm a side, kept in the top level; extraction for capacitance | the drawn straps raise the simulated minimum supply by 0.10 to 0.15 mV over none, and 3 Ohm a side would add about 2 mV (doc/strap_vmin.md) |
| rail | 50 mV at the pair | 100 to 200 mV through 10 Ohm and a header, measured at the source | the source resistor and the header carry the pair's current |

The relation predicts a start at 25.8, 26.1 and 27.2 mV at the pair's drains (tt, ss_cold, ff_hot, code 63, bench acm), against a simulated minimum supply of 53.7, 52.0 and 71.2 mV at the source, so the simulation is higher by 27.9, 25.9 and 44.0 mV. Most of the difference is the inversion level. The relation takes g_ms/g_md as e^(V_DS/phi_t), as in weak inversion, while the pair sits in moderate inversion, with n phi_t gm/I_D of 0.58, 0.63 and 0.47 at the simulated start, which accounts for 22.9, 20.0 and 36.2 mV. The drop across the 10 Ohm source, the header and the straps adds 2.4, 1.4 and 6.4 mV, largest at ff_hot, where the pair draws the most current, and g_md falling as V_DS rises adds the rest (2.6, 4.6 and 1.3 mV). Equation (7) of the reference, which keeps the moderate-inversion term, gives 47.9, 46.6 and 60.6 mV. Without the strap resistance the estimate falls by less than 0.1 mV. Every figure of this paragraph is printed by the acm bench of the CI run above.

## Crossings

`make crossings` runs the vmin, trim and lo benches at the crossings of the specification's ranges, on the extracted core (doc/crossings_extracted.md, at revision e7dc22b, with the lo bench's code from static sources). The crossings are ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot_1v62 (ff, 1.62 V, 70 C, low), ss_cold_rclow (ss, 1.62 V, 0 C, low), ff_hot_rchigh (ff, 1.98 V, 70 C, high), and tt_cold and tt_hot (tt, 1.8 V, 0 and 70 C, typical). Every crossing keeps a code in band, and every row that the specification sets at every corner holds there. The minimum supply is the worst of codes 0, 32 and 63, and the buffer output the worst of codes 0 and 63 at 150 mV.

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

## CPU time of CI

`.ci/run` on a clean clone of revision fb69749 with an empty HOME took 18,020 s of CPU time (user plus system, children included) and 3,239 s of wall time on 8 cores, against the budget of 11,500 s. The budget is not met. The steps are timed by `.ci/run` itself. The benches are split by `make bench-time RUNS="build/signoff/gentle_tank build/signoff/xco_core"` on that clone. It gives the model and logic benches' own processor time, and for every ngspice run its wall time from its run.log.cmd to its run.log. The model bench runs three ngspice processes at once in each of its three corners, so the machine carried more runs than cores during part of the run, and the wall times of the ngspice runs (18,242 s) exceed the processor time left to them in the step (17,743 s less 4,242 s of the model and logic benches, 13,501 s). The last column scales those wall times by that ratio, 0.74, and takes the model and logic benches as measured.

| Step or bench | Runs | Budget, CPU s | Measured, s | CPU, s |
|---|---|---|---|---|
| unit tests | | | 211 CPU | 211 |
| drawing, logic netlist | | | 18 CPU | 18 |
| xco_core: DRC, LVS, extraction, core_vmin, its fault | 3 | | 43 CPU | 43 |
| ctrl_flow, ctrl_sim | 2 | | 116 CPU | 116 |
| subtotal of the steps that are not transistor benches | | 900 | | 388 |
| lo, with the 30 imbalance samples | 46 | 3,400 | 5,225 wall | 3,867 |
| trim | 3 | 2,100 | 5,326 wall | 3,942 |
| fsettle_rail, fsettle_en | 18 | 1,300 | 2,195 wall | 1,625 |
| vmin, with the 30 sigma samples | 39 | 1,400 | 1,342 wall | 993 |
| startup, acm, disabled, power_blocks, pnoise | 17 | | 1,043 wall | 772 |
| model | 3 | | 2,161 CPU | 2,161 |
| subtotal of startup, model, acm, disabled, power, pnoise | 20 | 1,100 | | 2,933 |
| faults (cc_own_drain, divider_wrong_phase, model_code_bits_swapped, ready_counter_short) | 19 | 500 | 423 wall, 1,965 CPU | 2,278 |
| divider, fine_step, vmin_fine | 27 | 800 | 2,686 wall | 1,988 |
| installs, the shell and signoff's own tools | | | | 6 |
| total | | 11,500 | | 18,020 |

The model bench (720 s a corner) and its fault (642 s a corner) stand for 4,087 s of the measured seconds, trim for 1,775 s a corner, and the fine-step bench for 240 s a run, two thirds of it the dc sweep of 512 codes, in which every point falls back to gmin stepping.

The levers and what they moved:

| Lever | Benches | Effect |
|---|---|---|
| KLU for every transient deck, never for .noise | all transients | in place before the fine control and the divider |
| Record lengths from flat final windows (lo 1.4 us, start-up 1.2 us, frequency settling 2 us with a 600 ns final window, trim's first code 1.6 us, model comparisons 1.5 us) | lo, startup, fsettle, trim, model | shown in doc/trim_check.md and doc/model_check.md |
| Searched vmin sweep (8 mV then halving) and an 80 ps confirming transient | vmin, vmin_fine, acm | in place before the fine control and the divider |
| Device bypass | lo, startup, fsettle, vmin, pnoise, power_blocks, disabled, fine_step | 15 to 17 % (pnoise, 40 ps both), 35 to 37 % with the fine-step bench's 80 ps (doc/solver_check.md) |
| 80 ps maximum step where no row reads an absolute frequency | lo, fsettle, power_blocks | 44 to 59 % with bypass against 40 ps without (doc/solver_check.md) |
| Device bypass rejected | trim, model | moved the trim frequencies by up to 0.18 MHz (doc/failures.md) |
| Saving only the nodes a measure reads | all transients | every deck saves only its measured nodes |

Between the CI run of revision 51e9694, which first carried the fine control and the divider (22,580 s of CPU, 3,136 s of wall time), and this one, bypass and the 80 ps steps took 4,560 s off. The fine control and the divider make every whole-circuit transient about twice as slow as before them (doc/failures.md), and the fine-step, vmin_fine and divider benches and the divider's fault take 2,056 s. Within the budget, the remaining room would have to come from the trim bench, which keeps a 40 ps step and no bypass for its absolute frequencies, and from the model bench and its fault, which run the same fit at every corner.

## Measurement methods

The methods below are those of the benches as they are now. The figures of this datasheet come from the CI runs that each names, whose start-up, frequency-settling, lo, trim and model records were longer (2, 3, 1.6, 14.8 and 1.6 us), with a 25 ps step in the confirming transient of vmin and the default sparse solver. `doc/trim_check.md` and `doc/model_check.md` compare the present records with longer ones.

The minimum start-up supply is measured at the source, ahead of the 10 Ohm resistor and the header. The vmin bench searches a grid of source voltages, 1 mV apart from 40 to 100 mV and 10 mV apart to 150 mV. At each point it runs an operating point and an AC analysis of the differential admittance at the drains, finds the frequency where its imaginary part is zero and reads the real part there. The AC analysis runs on a 10 MHz grid from 250 to 600 MHz and then on the 1 MHz grid over 10 MHz around the zero it found. Because the real part falls as the rail rises, the first grid point where it is negative is found by steps of eight points and then by halving, and the minimum supply is the linear interpolation to zero of the real part between that point and the one below. A transient 3 mV above it, kicked with 1 mV, must then grow by at least a factor of 2 in 600 ns, a row of the project's own (vdd_min_confirm). When no grid point starts, the bench reports the end of the grid, a lower bound.

The start-up bench starts from the operating point with the rail at 0 V, so the bias is settled, ramps the rail to 150 mV in 10 ns and sets a 1 mV differential imbalance with a 0.1 ns charge pulse at the end of the ramp. The envelope is the set of half-cycle peaks of the tank's differential voltage, and the settling time is the last time it leaves a 10 % band around its mean over the last 200 ns of 1.2 us, counted from the start of the ramp.

The frequency-settling benches run 2 us, one from the same rail step and one from en rising with the rail present. The final frequency is taken over the last 600 ns, whose two halves must agree within 250 ppm. The frequency is then read in windows of whole cycles, 25 ns long, from the step on, and the settling time is the end of the last window outside 0.1 % of the final value.

The lo bench drives code and en through tank_ctrl. The 24 MHz clock comes from a source with 1 ns edges through a sky130_fd_sc_hd__clkbuf_2, reset is released at 5 ns, the code is loaded at the first clock edge and enable is taken at the second, so en rises at about 62 ns and the 1 mV kick follows at 70 ns. The gate-level netlist of tank_ctrl runs with the PDK's Verilog models of its cells in Icarus, inside ngspice through d_cosim, and its outputs reach the pins through the same sky130_fd_sc_hd__buf_2 drivers as in the other benches. The same netlist as 41 cells of transistors gives the same figures within 0.01 mV and 0.01 MHz at tt, codes 0 and 63 (`make lo-logic-cells`, run on the sources of revision 692260e), but makes each run five to six times slower (doc/failures.md). Amplitude and frequency are read over whole cycles in the last 200 ns of 1.4 us.

The trim bench runs one transient a corner. Code 0 runs for 1.6 us, then the code counts up every 200 ns through the PDK's buffers, and the frequency of each code is taken from the rising zero crossings in the last 50 ns of its step. `make trim-check` compares these readings with records that hold one code for 4.2 us (doc/trim_check.md).

Every transient that reads a frequency steps at most 40 ps, and those that read none (the confirming transient of vmin, start-up, and the disabled currents, where nothing oscillates) at most 80 or 200 ps. Transients use the KLU solver, and the .noise analysis of the phase-noise bench keeps the default sparse solver, which KLU breaks.

The fine-step bench (`benches/fine_step.sp`, read by `scripts/fine_steps.py`) cannot hold a settled transient at each of the 512 codes. It takes vg and vx at every code from one dc sweep of the whole circuit, in which a voltage stands for the code and behavioural sources set each pin's 1.8 V level ahead of the 1k and the kit driver, at reltol 1e-5 and vntol 1e-9 (about 0.3 uV at vg, where a code moves vg by about 30 uV), with a 1e12 Ohm shunt on every node. One transient then starts from the operating point with the rail up, holds code 0 to 0.6 us, codes 64, 128, 192 and 256 for 200 ns each and code 511 for 600 ns, at an 80 ps step with KLU, and reads each plateau's frequency over its last 100 ns. The upper half moves vg alone and the lower half vx alone, so the frequency at every code is the mid-range value plus a term linear in vg through codes 256 and 511 and a monotone cubic in vx through the lower plateaus. A step is the fall in frequency from a code to the next. The bench also prints each plateau's drift, the second half of its window less the first. `make fine-check` compares its steps with records that hold each code of the largest carries from the operating point (doc/fine_check.md).

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A .noise analysis at the 200 mV operating point gives the equivalent noise current density across the tank, i_n. The transient gives the frequency f0 and the differential amplitude V. The estimate is L(df) = 10 log10(i_n^2 |Z|^2 / V^2) with |Z| = R_p f0 / (2 Q df), R_p = 4.06 kOhm differential and Q = 7.7. It uses the noise of the oscillator at rest, not its cyclostationary noise.

Power is the mean of the vdd and core source powers, including the 10 uA reference, over the last 200 ns of the lo bench's 1.4 us transient (the block power bench runs 1.6 us). The code and enable drivers and tank_ctrl are on a rail of their own and are not counted. The power of each block comes from a bench of its own (`benches/power_blocks.sp`) that wires the blocks as the top level does, with separate supplies for the buffer, the bias and the divider, and its total agrees with the lo bench's power. The disabled currents come from a 1 us transient with en low and the rail at 150 mV, averaged over its second half. The 10 uA reference keeps flowing into iref and to vss through the disable switch, and is taken out of the vdd figure.

The ACM estimate (`scripts/acm_vmin.py`, bench `acm`) reads n = 1 + gmbs/gm, g_md and the drain current of one pair finger placed at the pair's own drain and gate voltages and scaled by the 26 fingers, because the extraction renumbers the pair's devices. k is the in-phase gate swing over the opposite drain's swing, and G_P the drain loss with the pair's own conductance taken out, both from the AC run where the admittance's imaginary part is zero. The rail is stepped from 20 to 100 mV in 1 mV steps, and the estimate is the first drain voltage that meets the bound evaluated at itself. The same bench runs the vmin sweep, so the estimate and the simulated minimum supply come from one run.

## Limitations

- The open branches keep the charge that their switches push onto the bottom plates as they open, until leakage restores it. A code reached by a step that opens many branches therefore reads low until then: code 32 after code 31 reads 0.198 MHz low at ss_cold and 0.221 MHz low at ff_hot in the trim bench against code 32 held from start-up, and a record stepped once from code 31 still reads 0.201 and 0.122 MHz low 4 us after the step (doc/trim_check.md, revision 7c67d7f). Pull-up devices and slower code edges did not remove it (doc/failures.md), and it is listed in `signoff/pending`. The model leaves it out.
- A trim code keeps the frequency in band only at the core rail and temperature at which it was chosen. With the code held, the frequency leaves the band within the 100 to 200 mV rail range (it falls below 402 MHz at 100 mV at tt) and within 0 to 70 C, so the code must be chosen again when either moves. The frequency lock that will do this is not built yet. At tt the code nearest 403.5 MHz is 28 at 27 C (Performance), and 32 at 0 C and 21 at 70 C (Crossings).
- The buffer tails are 150 uA a side, not the 250 uA of the plan, because more current gave no more gain into the 100 fF load. The tail cascode has 0.23 V at ss_cold, below the plan's 0.35 V.
- The extraction is of capacitance only, and the straps' resistance is the top level's 0.2 Ohm a side. The tank is a lumped model of the project's own, because the PDK has no inductor.
- The divider's flops are dynamic. With en high and no LO, as while the core rail is below the minimum supply, clk rests low and q1 and q2 hold whatever level leakage gives them (1.08 V at ss_cold, 1.72 V at tt and 1.98 V at ff_hot in 5 us runs of the divider bench without drive, outside the project), lo_div stays low, and the divider draws 15 to 64 uA, mostly in its comparator. These runs had no mismatch.
- With no LO, lo_p equals lo_n and the divider's comparator rests with sq only about 0.3 V above the clock inverter's threshold at tt (1.13 V). In one of the vmin bench's 30 mismatch samples at tt it rested on the threshold (0.85 V) at revision 51e9694, with clk and both flops mid-rail, so the divider's rest state is not defined under mismatch, and the whole circuit's operating point fell back to ngspice's transient op there (doc/failures.md). No run of the CI run of revision fb69749 fell back. A larger built-in offset of the comparator, well below the 200 mV of the div rows, is the fix and is not yet made.
- ready is a timer. It rises 2 us after en whether or not the core oscillates, which it does whenever the rail is above the minimum supply.
