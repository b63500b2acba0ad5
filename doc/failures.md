# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. The figures of each entry come from `signoff sim` runs of the vmin, startup or trim bench at the time, on the schematic, unless the entry names another run. The figures of the kept design are those of the datasheet.

## Pair capacitance twice its budget

The first pair, 300 um wide with 4 pF coupling capacitors, put the oscillator at 335 MHz at code 32. An AC run without the banks gave 1.0 pF a drain against the 0.45 pF budget, because the native device's gate and overlap capacitance reach the drain twice, through its own Miller path and through the other side's coupling capacitor. The pair width was kept, since start-up at ff_hot needs it, and the fixed plates of the bank were cut to 2 x 5.6 um square a side.

## Coupling ratio of 0.82

With 4 pF coupling capacitors the gate swing was only 0.82 of the drain swing at ff_hot, so the minimum supply at ff_hot was 74 mV. The gate's Miller load and the low cap corner had not been counted. The coupling capacitors were doubled to 8 pF, which brought the ratio near 0.9 and the ff_hot minimum supply to 69.8 mV.

## Replica current too high for ff_hot

With 20 uA into a 30 um replica the pair's gate sat at 11 mV at ff_hot, where the native device is already in moderate inversion at 0 V, and the minimum supply there was 77 mV. The replica was widened to 60 um, which puts the gate at 5.7 mV at ff_hot and 46 mV at ss_cold.

## Gate bias slow after a rail step

The rail step couples through the coupling capacitors onto both gates, which then recover through the gate resistors. With about 36 kOhm the amplitude was still drifting 1.3 us after the step at ss_cold. The gate resistors were cut to about 25 kOhm (0.2 us), which costs about 32 uS a side of tank loss.

## Trim steps not monotonic with 80 ns per code

The stepped-code transient at 80 ns per code gave steps from -0.9 to +2 MHz. A code change moves the pair's gate bias through the same coupling path, and the frequency settles with the gate time constant. Weak pull-ups and pull-downs on the open branches were tried and made it worse, because at 403 MHz their resistance is comparable with a small branch's capacitive reactance, so the low bits never fully open. The pull devices were removed, and the trim bench now holds each code for 200 ns, which gave monotonic steps. The open branches' bottom plates float at DC, which is noted in the datasheet.

## Coincident code edges stall the transient

At 200 ns per code, the falling edge of one code bit and the rising edge of the next fell within rounding of each other at 12.8 us, and ngspice stopped with a time step of 5e-23 s. The bits are now skewed by 10 ps each.

## Frequency settling slow after a rail step

With 25 kOhm gate resistors and a 70k over 35k replica divider, the frequency at code 32 was still 0.25% low (tt) and 0.17% low (ss_cold) 2 us after the rail step, and settled only after about 3 us (6 us records from the start-up bench's circuit, schematic). The step lifts both gates through the coupling capacitors by about 0.9 of the rail. The extra gate charge pulls the replica's drain down into triode, so the replica's loop stops holding vg and the charge drains only through the passive divider, about 16 pF behind 36 kOhm. The gate resistors were cut to about 10 kOhm and the divider to about 7k over 3.5k, so the gates recover with about 80 ns through a vg of about 2 kOhm, and the frequency is within 0.1% about 0.5 us after the step at ss_cold. The divider now takes up to 9 uA at ss_cold, so the replica feed was raised from 20 to 30 uA.

## Band missed at ss devices with capacitors low

With the faster divider alone on a 20 uA feed, vg at ss_cold fell from 46 to 35 mV. The pair then ran at a lower inversion level with less capacitance, and code 63 at ss devices with capacitors low came out at 409.2 MHz, above the band (settled 1.5 us records, schematic). Raising the replica feed to 30 uA restored vg to about 48 mV at ss_cold and brought code 63 there to 403.2 MHz, at the cost of vg rising from 5.7 to about 9 mV at ff_hot and the minimum supply there from 69.8 to 70.8 mV.

## Drawn wiring took the band's room

The first extraction of the drawn core (`signoff run signoff/xco_core.toml`) put about 0.3 pF more on each drain than the 30 fF a side that the schematic estimated: the coupling capacitors' bottom plates (about 95 fF), the drain straps, the gate buses' Miller share (17 fF), outp to outn (12 fF) and the bank's own wiring (about 50 fF). With about 1.5 pF a side in the tank, that moves the whole band down by about 9 %, far more than the room at either end. The pair was narrowed from 300 to 260 um, the two fixed plates of each bank became one 6 um plate, and the estimated wire loads on outp and outn were removed from the top level, so that the extraction alone gives them.

## Trim steps broken by the drawn bank

On the first extracted core the largest trim step at ss_cold was 1.73 MHz (from code 15 to 16) and the smallest 0.49 MHz, against 1.29 and 0.74 MHz on the schematic (`make crossings` on the first drawn bank, kept in the history of doc/crossings_extracted.md). An extraction of one bank alone (a temporary configuration outside the project) gave 10.3 fF between the bottom plates of bits 4 and 5, 5.2 fF between bits 3 and 5, 4.0 fF between bits 1 and 2 and about 2 fF on bit 0's single unit. A coupling between two bottom plates counts only while one of the branches is closed, so each branch's open capacitance changed with the state of the others, and the carries and low codes stepped too far. Most of it came from neighbouring rows of different bits (plates 1.2 um apart and long met1 tracks under them), and from the small bits' tracks running side by side in a shared row. The bank was redrawn with the small bits' units side by side next to the switches, the bit lines in the gaps between columns, and the rows of bits 3 to 5 3 um apart with vss shields in met1 and met3 between them and above the top row. The rows of bit 4 were put at the bottom and the top of those seven rows, because with bit 5 there its edge units carried less load than the other bits' units, so bit 5 switched more capacitance a unit and the step from code 31 to 32 grew. The shields in met3 must keep 1.34 um from every MIM top plate (capm.11), which set the row gap. The largest coupling between bottom plates fell to 1.6 fF (bits 4 and 5), and the largest step at ss_cold to 1.35 MHz (from code 15 to 16, CI run of the whole LO). The shields and longer lines added about 30 fF of open capacitance a bank, and the fixed plate was cut from 6 to 4.95 um (24 fF) to keep the band centred, so the bank's span is 5 % smaller than before.

## Memory of the previous code in the open branches

The trim bench read code 32 at ss_cold 0.34 MHz below a record that holds code 32 from start-up (schematic), and a record stepped once from code 31 and held for 6 us still read the same low value (`make trim-check`). The switches of bits 0 to 4 push charge onto their bottom plates as they open, and those plates have no DC path, so the open branches keep a negative bias and a larger junction capacitance until leakage restores them. On the extracted core the same case reads 397.23 MHz against 397.46 MHz settled.

A pfet_01v8 of W = 0.5 to 4 um and L = 20 um from each bottom plate to vdd, gated by its code bit, was tried to hold the open plates at vdd. An AC run of one bank alone at tt (a plain ngspice deck at 400 MHz, outside the project) gave 323 fF at code 0 against 148 fF without the pull-ups. The devices are on whenever their branch is open, and their gate-to-channel capacitance (about 1.4 pF in all) then ties the open plates to the code lines, which are AC ground, so the open branches never open. W = 0.42 um at L = 20 um also stops the ss model with a negative pclm. The pull-ups were removed, as the earlier weak pull devices had been (above).

Slower code edges were tried next, with an RC of 10 ns and then 100 ns on every code line ahead of the core (code step records at ss_cold, extracted, outside the project). Code 32 after code 31 then read 397.34 and 397.36 MHz, so a slow edge returns most of the channel charge to vss but leaves about 0.1 MHz. That is the size of error that the gate overlap capacitance alone (about 0.4 fF a unit against 7 fF on the plate) gives by estimate. A bias resistance for a 5 fF branch at 403 MHz must be well above 60 kOhm and still carry almost no capacitance, which no device tried here gives. The memory is listed in `signoff/pending`.

## Control logic as transistors slowed the lo bench sixfold

With tank_ctrl's gate-level netlist typed out as kit-cell transistors (41 cells, about 650 devices), one lo run at tt took 329 s against 55 s with static code sources, with the same figures. ngspice's own statistics gave 7600 time points in both runs, but a matrix load time of 37.8 s against 7.3 s, so the cost is the evaluation of the logic's devices at every time point that the 403 MHz tank forces. With 16 lo runs and 30 mismatch samples a landing, CI would have run well past its aim. The lo bench now runs the same gate-level netlist, with the kit's Verilog models of its cells, in Icarus through ngspice's d_cosim, and its outputs still reach the pins through the kit's buffers. One lo run then takes about 70 s. `make lo-logic-cells` reruns the transistor version at tt for comparison.

## Divider loop ran as a ring oscillator

The first divider had equal mirror ratios from its input pair to sq, so with no LO, or a small one, sq sat near mid-rail and so did clk. The two flops and the output inverter form a loop of three inversions, and with clk at mid-rail both flops are partly transparent, so the loop oscillated on its own. In the divider bench at ff_hot the output gave edges every one to three LO cycles while the drive grew (signoff sim runs of the bench during design). Cutting the sink mirror to 1.5:1 against a 2:1 source mirror removed that, but a 5 us run with en high and no drive still showed lo_div toggling at tt and mid-rail flop outputs at ss_cold, because at L = 0.15 um the sink's channel-length modulation at sq's drain voltage made up most of the offset. A 1:1 sink of 0.15 or 0.5 um held sq high, but then the sink was too slow at ss_cold, and a steady drive of 163 mV peak differential at 450 MHz gave no output or divided by 3. A keeper on sq gated by clk let the operating point settle in its low state and needed 163 mV at ss_cold. All six mirror devices at 0.3 um held sq up well, but their larger diode drop took the input pair out of saturation while the buffer's output common mode was still near 1.75 V, about 100 ns after en, and in the lo bench lo_div's first edge came 10 LO cycles after the LO passed 200 mV, one slip at tt and at ss_cold. The kept design has the sink mirror alone at 0.3 um and a 1.2:1 ratio. With no LO, sq rests 0.67 to 0.68 V below vdd and clk within 50 mV of vss at the three corners, and a steady drive divides from 105 mV at ss_cold and 450 MHz.

## Divider bench read an unsettled buffer

With en rising at 5 ns, the buffer's output common mode in the 300 ns divider bench was 1.45 V at tt against 1.38 V in the whole circuit, and 1.49 V against 1.14 V at ss_cold, where the divider then missed its first edges. The buffer's gates are biased from vcm through 200 kOhm behind 590 fF, which settles in about 120 ns after en. The bench now starts with en high from the operating point, and the drive grows from nothing after 15 ns, while the lo bench keeps en from tank_ctrl.

## Divider flops too slow at longer channels

Flops and clock inverter at L = 0.5 um cut the time points that the transient rejects, but at ss_cold the clock reached only 0.8 V at 450 MHz and the divider gave no output, and at 360 MHz it divided by 5 (divider bench during design). The clock inverter went back to 0.15 um and the flops to 0.3 um, which divide correctly at every corner and frequency of the bench.

## Divider cost in every whole-circuit transient

With minimum-length flops and a clkbuf_2 as its load, the first divider made one lo run at tt, code 32, 150 mV take 117 s of CPU against 75.5 s without it, measured one after the other. ngspice's statistics gave 1982 rejected time points against 11, and 28 % more Newton iterations. The flops at 0.3 um and a clkbuf_1 as the counter's clock input (2.1 fF against 2.2 fF, four devices against six) cut the rejected time points to about 770 and the iterations to 22 % more than without the divider. The rest is the 34 devices themselves, each of which the PDK models with internal body nodes (211 more circuit equations), and the iterations of their switching. Flops at 0.5 um saved about 3 % more of a run in 0.6 us runs, and flops with the clock inverter at 0.5 um failed at ss_cold (above).

## Fine control not centred on the gate bias

The first fine control was a current DAC into vg alone, set to today's vg at mid-range by trimming the replica feed. At ff_hot the replica runs in triode with its drain near 24 mV, and the divider holds vg near a third of it. An ideal current into vrep moved vg by only 0.29 mV/uA there, against 2.43 mV/uA into vg (1.27 against 1.9 mV/uA at ss_cold), and 4 uA less feed lowered vg from 8.55 to 7.41 mV only (operating points of the whole circuit with ideal sources at vg and vrep, in a temporary deck outside the project). A DAC can only source current into vg, because no current sink works at 2 to 50 mV, so with the mid-range current taken out of the feed vg could not fall more than about 1 mV below today's at ff_hot. A search over the divider, the feed and the replica width on the replica's curves from ngspice (a script outside the project) centred tt and ss_cold and kept vg at full scale below 17.5 mV at ff_hot (a minimum supply of about 74.3 mV) with at most 2.0 to 2.15 MHz of range at ff_hot, code 63, and needed a divider of about 50k over 5k, which slows the gates' recovery after a rail step. The lower half of the code therefore moves a native varactor a side instead, and the current into vg makes only the upper half, starting from today's bias.

## Fine reference leg off by a factor of two

A 0.5 uA leg of lo_bias, 0.5 um wide against the reference's 5 um fingers, gave 1.11, 0.77 and 0.48 uA at ff_hot, tt and ss_cold (operating points of lo_bias with the fine control, a temporary deck), so the DAC's full scale would have moved with the corner. The narrow devices' thresholds differ from the reference's, and the low-voltage cascode then sets a different drain voltage on the bottom device. The leg is now 5 uA with the reference's finger width and gives 5.10, 5.01 and 4.91 uA, and the DAC's diode takes it into 384 units.

## Fine steps broken by cells of different widths

The first DAC drew each cell as one device, 2 to 128 um wide at L = 8 um. At ff_hot, code 63, the one-unit cell carried 30 nA and the two-unit cell 40 nA against 15.6 and 31 nA (vx steps of the fine-step bench), and every carry stepped the wrong way, by 12 kHz from fine code 447 to 448. The model moves the threshold with the drawn width, which in weak inversion changes the current by tens of percent. Every cell and the reference are now copies of one 2 um by 8 um unit.

## Fine control slowed every transient

With a 3-bit thermometer decoder and complementary switch drives, the fine control had 102 devices, and with the nine kit drivers of its pins a 1.6 us transient of the whole circuit took 128 s against 62 s without them (tt, code 32, 40 ps step with KLU, a temporary deck). A 2-bit thermometer and switches whose type follows the voltage they pass (nMOS to vg and vss, pMOS to the varactor bias) need no complement of any bit, and leave 49 devices. The same transient then takes 96 s.

## Varactor bias too slow for the plateaus

With 100 fF on the varactor bias, its 270 kOhm feed settled in about 40 ns, and at ff_hot, code 63, the frequency of the fine-step bench's lower plateaus still moved by up to 59 kHz from the 100 ns before their windows to the windows. The capacitor is now 4 um square (about 35 fF).

## Dc sweep in gmin stepping

The fine-step bench's dc sweep of 512 codes took about 120 s at ff_hot, because every point fell back to gmin stepping (about 230 iterations a point). The circuit has nodes with no DC path but leakage, such as the inner node of two series devices that are both off. A shunt of 1e12 Ohm on every node, 20 fA at vg, removed the gmin stepping and cut the sweep to about 40 s.

## Drawn vx wiring slowed the varactor bias

With the varactors drawn in the core, vx runs 234 um along the core's top edge on met2 and carries 25 fF to vss in the extraction, beside the 35 fF MIM of the fine control. In the fine-step bench the lower plateaus (codes 64, 128 and 192) then drifted by -10.2 kHz on average over coarse codes 0, 32 and 63 at tt and ff_hot, against -4.0 kHz before the varactors were drawn, and by up to -26 kHz (ff_hot, code 0, plateau 64, against -18 kHz), while the plateaus that hold vx still (0, 256 and 511) stayed near -1.7 kHz (`signoff sim` runs of fine_step at tt and ff_hot on both sources). With its coupling to the tank nodes the wiring adds about 30 fF to vx, which lengthens the time constant of the 270 kOhm feed by about 8 ns. The MIM was cut from 4 to 2 um square (34 to 9 fF), so that vx keeps about the capacitance it had. The same runs then give -4.0 kHz on average and -12.5 kHz at most.

## Fine control's dc sweep too slow for the model bench

A dc sweep of the model's fixture over all 512 fine codes took about 0.25 s of CPU a point, over 100 s a corner, because every point fell back to gmin stepping (ngspice runs of the fixture at tt outside the project). With lo_bias's pmos reference (xmp1, xmp2 and xrp with its 5 uA sink) taken out no point needed gmin stepping, while looser tolerances and more iterations (itl2 up to 1000) changed nothing. The reference was left as it is, because its operating point and transients are sound. The model bench samples every 16 codes and the top of each half instead, linear between the samples. Applied to the fine_step bench's per-code sweep at tt, that sampling moved the fine range by less than 0.1 kHz and the largest and smallest step by at most 0.2 %.

## Vmin sweep failed on a circuit without resonance

With the searched vmin sweep (coarse AC grid, then 1 MHz around the crossing), the planted fault cc_own_drain gave no vdd_min at ff_hot, code 0, instead of a missed row. The faulted core has no zero of Im Y in 250 to 600 MHz at some rails, so `meas ... when ydi=0` failed, the band of the fine sweep was undefined and ngspice divided by zero, and signoff took the failed measure as a run without a value. The sweep now finds the first sign change of Im Y itself, counts a grid without one as a point without start-up, and interpolates Re Y between the two grid points as meas did. The nominal figures are unchanged (53.533, 53.620 and 53.686 mV at tt), and the faulted run gives 150 mV, the end of the sweep.

## Operating points of the whole circuit in the transient fallback

At revision 51e9694, in 2 of the 30 mismatch samples of the vmin bench at tt, code 32, the operating points of the sweep failed Newton, both gmin steppings and source stepping, and ngspice fell back to its transient op. In a run of the whole configuration on a loaded machine one of them ran 212 s and the other did not finish within signoff's 30 minutes, against about 35 to 90 s for the others. Runs of that sample's deck outside the project converged at once when the buffer's and the divider's internal nodes were set near their solution, or without the fine control's varactors. With no LO, lo_p equals lo_n and the divider's comparator rests at sq = 1.13 V at tt, only about 0.3 V above its clock inverter's threshold, and at 0.85 V, on the threshold, in that sample, where clk and both flops sit mid-rail. Every other operating point of the circuit also needs dynamic gmin stepping (0.1 to 0.3 s a point), which the runs traced to lo_bias with the rest of the circuit enabled. With the varactors drawn in the core, no run of the CI run of revision fb69749 fell back, and the vmin bench may now run an hour in case one does. A divider that rests firmly with clk low under mismatch is the fix, and it is not yet made (Limitations in the datasheet).

## CI over its CPU budget with the fine control and the divider

The fine control's 49 devices with its nine kit drivers, and the divider's 34 devices, took a whole-circuit transient from about 12.5 to 26.7 s of CPU over the same 300 ns (lo bench at tt, code 32, runs of the deck outside the project with either block left out: 30 % for the fine control and 23 % for the divider). With the fine-step and vmin_fine benches and the divider bench, CI rose from 13,906 to 22,580 s of CPU. ngspice's device bypass, which skips a device whose terminal voltages have not moved, cut a lo run from 124 to 105 s, and an 80 ps step cut it to 87 s (doc/solver_check.md).

## Device bypass moved the trim frequencies

With ngspice's device bypass in the trim bench, codes 0 to 3 read 0.158 to 0.178 MHz low at ss_cold and 0.063 to 0.076 MHz high at ff_hot against the same deck without it (`make solver-check` started at revision ec32f84, when the trim bench was among its cases, records cut to 2.4 us and read with trim_figures.py's code windows), while the steps between codes moved by at most 0.02 MHz. The trim rows read absolute frequencies, so the trim bench and the model bench's comparison runs keep the default evaluation, and only benches whose rows read amplitude, power, settling, steps or the minimum supply use bypass.
