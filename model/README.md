# gentle_tank_model

`gentle_tank_model` is a real-number SystemVerilog model of the whole LO (`gentle_tank_model.sv`). It maps the core rail, the trim code, the fine code and the enable to the oscillation frequency, the tank amplitude, the buffer output and a running flag, with the start-up envelope after the rail or en rises, and gives the divided clock lo_div. It is evaluated every 1 ns in an `always` loop, so Icarus (`iverilog -g2012`) and Verilator 5 (`--binary --timing`) give the same values. The parameters of a corner come from `gentle_tank_params.svh`, found through the include path.

## Ports

| Port | Type | Direction | Use |
|---|---|---|---|
| vcore | real | in | core rail at the source, V |
| code | logic [5:0] | in | trim code, code 63 is the lowest frequency |
| fine | logic [8:0] | in | fine code, 511 is the lowest frequency and 256 mid-range |
| en | logic | in | enable |
| freq_mhz | real | out | oscillation frequency, 0.0 while not oscillating |
| amp_mv | real | out | tank peak differential amplitude, mV |
| lo_mv | real | out | buffer output peak differential amplitude, mV |
| running | logic | out | 1 while the envelope is above 10 % of its final value |
| lo_div | logic | out | the oscillation divided by DIVIDE, low while running is low |

The parameter DIVIDE (int, default 4) is the ratio of lo_divider.

## Equations

Every quantity is taken a side of the differential tank, with the centre tap as AC ground. The capacitance a side is

    C = C_FIXED + sum over bits (code[b] ? c_bit_on[b] : c_bit_off[b]) + c_pair(vcore) + dC_swing(code, vcore, A)
        + dC_fine(fine, vcore, A) + C_BUF

and the frequency is f = 1 / (2 pi sqrt(L_TANK C)), lowered by the gate-bias deficit d, which is set to GATE_DEFICIT when the rail or en rises and decays with TAU_GATE_NS. A is the amplitude a side.

The net conductance a side is

    G_net(A) = G_TANK + G_BUF + g_pair(vcore) + sum over bits that are on g_bit[b] + dG_swing(code, vcore, A)
               + dG_fine(fine, vcore, A)

The oscillator is sustained while en is high and G_net(0) is negative, so it does not start below the minimum supply, where G_net(0) crosses zero. The envelope follows dA/dt = s A (1 - A^2 / A_f^2), with the small-signal growth rate s = -G_net(0) / 2C and the final amplitude A_f where G_net(A_f) = 0. It starts from A_SEED when the oscillator becomes sustained, and each step uses the exact solution of the equation, so the step stays stable at any growth rate. Without en the tank rings down with its own and the buffer's loss. amp_mv is 2A, and lo_mv is amp_mv times the buffer gain at A.

The swing terms dC_swing and dG_swing are the large-signal excess of the core over its small-signal values. They are tables against A, measured at codes 0 and 63 at the corner's rail (SWING_RAIL_HIGH) and at code 32 at SWING_RAIL_LOW. The code enters through the share of the bank's 63 unit cells that are switched on, between the code 0 and code 63 tables. Between the two rails the tables are interpolated, and outside them the nearer one holds.

## Fine control

The fine terms are offsets against mid-range (fine = 256), where both are zero. The fine code n acts through two shares. The gate-bias share t(n) is the rise of vg from mid-range as a part of its rise to full scale, so it is 0 at 256 and 1 at 511. Below mid-range it is about -0.004, because the unit that fine8 adds to vg is missing there. The varactor share b(n) is 1 at code 0 and 0 from mid-range up, and follows vx through the varactors' capacitance. Each share scales an offset:

    dC_fine(n, v, A) = t(n) [c_fine_top(v) + w(A) (C_FINE_TOP_SWING - c_fine_top(SWING_RAIL_HIGH))]
                     + b(n) [c_fine_bottom(v) + w(A) (C_FINE_BOTTOM_SWING - c_fine_bottom(SWING_RAIL_HIGH))]

    w(A) = min(A / FINE_SWING, 1)

and dG_fine is built in the same way from the conductance tables. At zero amplitude the offsets are the small-signal ones, so the fine code moves the minimum supply and the growth rate as AC of the core does. From FINE_SWING up they are those of the driven core, so the fine code moves the settled frequency and amplitude. A more negative dG_fine raises the settled amplitude, which lowers the frequency further through dC_swing. AC alone would give the gate-bias half too small a capacitance and over four times its conductance (at tt, fine 511 adds 8.4 fF and -264 uS in AC against 10.3 fF and -58 uS at the driven amplitude, model bench at tt on revision 6580766).

A change of the fine code takes effect at the next step.

## lo_div

lo_div is a clock at freq_mhz / DIVIDE. The model accumulates the divided clock's phase in half periods at each step's frequency, and schedules the edges that fall inside the next step as nonblocking assignments, each delayed from the step's start by its own offset. The simulators round each delay to the 1 ps precision of the timescale, but every edge time is taken from the accumulated phase, so the rounding does not add up. The count of lo_div edges over a window is the frequency's integral over it divided by DIVIDE, within one edge, and the mean period over thousands of edges holds the frequency to 1e-7 (`tests/test_model_sv.py`, a 2048-cycle window of a 24 MHz reference in Icarus and Verilator).

lo_div is held low, and its phase cleared, while running is low: with en low, below the minimum supply, and until the envelope reaches 10 % of its final value. Edges that are already scheduled can still land in the nanosecond in which running falls. After running rises, the first rising edge comes half a divided period later.

## Parameters

`scripts/model_bench.py` fits the parameters at each corner from block simulations alone, writes `gentle_tank_params.svh` into the run folder and puts that folder first on the include path. The whole circuit (`cells/gentle_tank.spice`) is simulated only for the comparison, and its frequencies never feed a parameter. The fixture (`benches/model_core.spi`) holds the extracted core with its header, tank model, bias and buffer, each behind 0 V sense sources, the code and en pins driven through kit buffers, and the mixer load.

| Parameter | Fitted from |
|---|---|
| L_TANK, G_TANK | AC, the tank's admittance at 403.5 MHz |
| C_BUF, G_BUF | AC, the buffer's input admittance at 403.5 MHz |
| c_bit_on | AC of one kit unit cell (cap_mim_m3_1), times the bit's units counted in the netlist |
| c_bit_off | c_bit_on less the core's capacitance step from code 0 to the single bit, AC at the corner's rail |
| g_bit | the core's conductance step from code 0 to the single bit |
| C_FIXED | AC of the kit plates that the netlist places from the drain to vss |
| rail, c_pair, g_pair | AC of the core at code 0 with the rail from 50 to 200 mV, less the bank (the pair, its coupling network and the wiring) |
| swing tables, buffer_gain | transients of the same fixture with the drains driven differentially through 5 Ohm and 100 pF at 94 % of the small-signal resonance, in eight amplitude steps, read over whole cycles |
| GATE_DEFICIT, TAU_GATE_NS | the same drive held after a 150 mV rail step, against the settled drive at the same amplitude, fitted by one exponential and taken back to the middle of the rail's rise |
| A_SEED | the benches' 1 mV differential kick |
| fine_top | a dc sweep of the fixture every 16 fine codes and at 255 and 511, vg linear between the samples |
| fine_bottom | vx from the same sweep, and the capacitance of the driven core at fine codes 0, 64, 128, 192 and 256 less its gate-bias share, monotone cubic in vx |
| FINE_SWING, C_FINE_TOP_SWING, G_FINE_TOP_SWING, C_FINE_BOTTOM_SWING, G_FINE_BOTTOM_SWING | transients of the fixture at code 0, driven as above at the settled drive's amplitude (165 mV a side at 150 mV) for 170 ns from the operating point of fine codes 0, 64, 128, 192, 256 and 511, read over the last 50 ns |
| c_fine_top, g_fine_top, c_fine_bottom, g_fine_bottom | AC of the core at code 0 and fine codes 0, 256 and 511 against the rail |

The drive leaves the drains' common mode free, because the second harmonic on it moves the pair's effective conductance by a factor of about 5.

Every point of the fine control's dc sweep falls back to gmin stepping, which lo_bias's pmos reference sets off, at about 0.25 s of CPU a point in the fixture. The sweep therefore samples every 16 codes instead of all 512. On the per-code sweep of the fine_step bench at tt, the sampled tables moved the fine range by less than 0.1 kHz and the largest and smallest step by at most 0.2 %.

The fine control's runs add about 88 s of CPU a corner to the model bench: 66 s for the six drives, 10 s for the dc sweep, 6 s for the AC runs and 7 s for the longer Icarus run (each deck of the tt run on revision 6580766 rerun alone, against the same decks of revision 371f7bd).

After the comparison the testbench (`gentle_tank_model_tb.sv`) sweeps the fine code from 0 to 511 at codes 0, 32 and 63, 30 ns a code. The bench prints the fine range and the largest and smallest step as the fine_step bench defines them, at each code (`model_fine_range_c32_mhz` and so on) and as the worst of the three codes (`model_fine_range_mhz`, `model_fine_step_max_khz`, `model_fine_step_min_khz`, stretch rows without a limit), the shift from mid-range at the fine_step bench's plateau codes (`model_fine_shift0_c32_khz` and so on), the model's minimum supply at code 63 with the fine code at either end, and the largest difference between Icarus and Verilator over the sweep (`model_fine_simulators_hz`).

`model/gentle_tank_params.svh` holds the typical parameters, generated by `make model-params` from a run at tt, so that the logic's benches compile without a fit. Run it again after a change to the circuit.

## Accuracy and limits

`doc/model_check.md` gives the model against the transistors at every corner, from the run that it names. The model reads slightly above the transistors at every corner and code of that run, because the sinusoidal drive carries no harmonics, and harmonics lower the frequency of the free-running oscillator a little.

The model leaves out the open branches' memory of the previous code (doc/trim_check.md), so a code reached by a step reads as if held from start-up. en rising with the rail present is treated like the rail step. The swing tables come from two rails, and amplitudes at other rails are interpolated or held. The model has no mismatch and no noise.

The model's fine control against the transistors, from `signoff sim` runs of the model bench on revision 6580766 and of the fine_step bench, whose sources are unchanged since revision 371f7bd, at 150 mV:

| Corner | Code | Fine range, transistors (MHz) | Model | Largest step, transistors (kHz) | Model | Smallest step, transistors (kHz) | Model |
|---|---|---|---|---|---|---|---|
| tt | 0 | 3.589 | 3.946 | 9.30 | 9.65 | 2.09 | 2.29 |
| tt | 32 | 3.233 | 3.394 | 8.20 | 8.51 | 1.70 | 1.89 |
| tt | 63 | 2.969 | 2.984 | 7.86 | 7.63 | 1.38 | 1.60 |
| ss_cold | 0 | 3.942 | 4.112 | 12.47 | 12.66 | 0.66 | 0.73 |
| ss_cold | 32 | 3.470 | 3.402 | 9.90 | 9.99 | 0.50 | 0.58 |
| ss_cold | 63 | 3.121 | 2.891 | 8.60 | 8.19 | 0.41 | 0.47 |
| ff_hot | 0 | 2.663 | 3.000 | 7.92 | 8.27 | 1.97 | 2.15 |
| ff_hot | 32 | 2.371 | 2.598 | 6.69 | 7.09 | 1.68 | 1.85 |
| ff_hot | 63 | 2.161 | 2.294 | 5.93 | 6.18 | 1.57 | 1.61 |

The lower half (the varactors) reads 3 to 8 % wide at every corner and code. The upper half (vg) reads up to 17 % wide at code 0 (ff_hot) and up to 12 % narrow at code 63 (ss_cold). Its error changes sign from code 0 to code 63, which points at the amplitude term: the fine control's conductance moves the settled amplitude, and the frequency follows through the swing tables, whose slope at the settled amplitude has not been checked against the transistors. The model's fine ranges at 150 mV are 2.29 MHz or more at every corner.

The small-signal offsets carry the fine control's effect on the minimum supply. At ff_hot, code 63, the model bench gives 71.38 mV at fine code 0 and 74.11 mV at 511, and the vmin_fine bench 71.20 and 74.17 mV (`signoff sim` of each bench at ff_hot, code 63, on revision 6580766).

The fine offsets are measured at code 0 and the corner's rail, and hold unchanged at the other codes and, above FINE_SWING, at other rails. Between zero amplitude and FINE_SWING they are interpolated linearly, which no run checks. A fine code takes effect within a nanosecond, where the transistors settle with vx (about 20 ns) and vg (the gates' time constant, about 100 ns). The model's fine steps are smooth within each 16-code sample of the dc sweep, while the transistors' steps vary by a few percent from code to code.
