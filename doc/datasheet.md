# gentle-tank datasheet

## Design

gentle-tank is a 402 to 405 MHz local oscillator for a MICS implant transceiver on SKY130. The core is a tail-less cross-coupled pair of native devices (nfet_03v3_nvt, L = 0.65 um, 300 um wide in 30 fingers) with grounded sources, fed at the centre tap of a lumped tank of 104 nH a side with a parallel loss of 2.03 kOhm a side (Q = 7.7). The core rail is 100 to 200 mV through 10 Ohm, and it reaches the centre tap through a 400 um nfet_01v8_lvt header with 90 pF of MIM decoupling.

The pair starts where its net negative conductance first exceeds the tank, switch and bias losses. In the notation of Machado, Radin, Schneider and Galup-Montoro, section II, this is VDD >= phi_t ln[1 + (n / k)(1 + G_P / g_md)], with k the gate coupling ratio. The gates are therefore not tied to the drains. Each gate is cross-coupled to the opposite drain through an 8 pF MIM capacitor (k near 0.9) and biased through about 25 kOhm of res_high_po from vg. vg comes from a native replica at a fifth of the pair's width, fed 20 uA from lo_bias, whose gate is taken from a 3:1 divider from its drain so that it stays saturated. The replica holds the pair near the same inversion level at every corner, with vg at 5.7 mV at ff_hot, 15.6 mV at tt and 45.8 mV at ss_cold.

Each drain carries a trim bank of two fixed 6.94 um MIM plates and six binary-weighted branches of 1.66 um unit MIM cells, each branch switched to vss by nfet_01v8 devices of 1.5 um a unit. Code 0 is the highest frequency and code 63 the lowest.

The tank drives an AC-coupled nfet_01v8 differential pair on the 1.8 V rail through 590 fF coupling capacitors, with split 150 uA tails, a 150 Ohm degeneration resistor between the sources and 2.8 kOhm res_high_po loads. lo_bias derives the tails from the 10 uA reference through cascoded nMOS mirrors, the replica feed through a cascoded pMOS mirror and the buffer input common mode from a divider (1.07 to 1.09 V in block runs of lo_bias made while sizing it, which are not part of CI). With en low the header opens, the mirrors are off and vrep and vcm are pulled to vss.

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

The figures below come from `signoff run signoff/gentle_tank.toml` at revision 55b9b33, on the schematic netlists with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Nothing in this table comes from an extracted layout or from the model, which are not built yet.

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Minimum start-up supply (mV) | worst of codes 0, 32, 63 | 51.2 | 48.4 | 69.8 | at most 75 |
| Sigma of the minimum supply (mV) | 30 mismatch samples, code 32 | 0.11 | | | at most 4 |
| Start-up time (us) | 150 mV step, worst code | 0.018 | 0.554 | 0.232 | at most 1 |
| In-band frequency (MHz) | 150 mV, code nearest 403.5 MHz | 403.86 (code 28) | 403.85 (code 24) | 403.26 (code 27) | 402 to 405 |
| Frequency at code 0 (MHz) | 150 mV | 428.4 | 429.6 | 422.6 | at least 424 at tt |
| Frequency at code 63 (MHz) | 150 mV | 378.1 | 370.3 | 381.0 | at most 382 at tt |
| Largest step (MHz) | 150 mV | 1.25 | 1.34 | 1.04 | at most 1.5 |
| Smallest fall (MHz) | 150 mV | 0.66 | 0.74 | 0.55 | at least 0 |
| Buffer output (mV peak diff) | 150 mV, worst code | 733 | 790 | 669 | at least 200 |
| Buffer output (mV peak diff) | 100 mV, worst of codes 0 and 63 (and 32 at tt) | 595 | 629 | 504 | at least 200 |
| Total power (mW) | 150 mV, code 32 | 0.643 | | | at most 1.3 |
| Phase noise at 200 kHz (dBc/Hz) | 200 mV, code 32, estimate | -102.6 | | | -100 (stretch) |
| Output imbalance (%) | 30 mismatch samples, code 32 | 1.22 worst | | | 2 (stretch) |

At a 150 mV rail and code 32 the oscillator runs at 399.8 MHz (tt), 395.5 MHz (ss_cold) and 402.0 MHz (ff_hot), and the tank swings about 350 mV peak differential.

![Trim](trim.png)

![Start-up](startup.png)

## Measurement methods

The minimum start-up supply is measured at the source, ahead of the 10 Ohm resistor and the header. The vmin bench steps the source from 40 mV in 1 mV steps to 100 mV and in 10 mV steps to 150 mV. At each step it runs an operating point and an AC analysis of the differential admittance at the drains, finds the frequency where its imaginary part is zero and reads the real part there. The minimum supply is the linear interpolation to zero of that real part between the last positive and the first negative step. A transient 3 mV above it, kicked with 1 mV, must then grow by at least a factor of 2 in 600 ns, a row of the project's own (vdd_min_confirm, 28.7 worst). When no step starts, the bench reports the end of the sweep, a lower bound.

The start-up bench starts from the operating point with the rail at 0 V, so the bias is settled, ramps the rail to 150 mV in 10 ns and sets a 1 mV differential imbalance with a 0.1 ns charge pulse at the end of the ramp. The envelope is the set of half-cycle peaks of the tank's differential voltage, and the settling time is the last time it leaves a 10 % band around its mean over the last 200 ns, counted from the start of the ramp. Most of the settling time at ss_cold and ff_hot is the gate bias recovering from the rail step, which the coupling capacitors pass onto both gates.

The trim bench runs one transient a corner. Code 0 runs for 2 us, then the code counts up every 200 ns through kit buffers (sky130_fd_sc_hd__buf_2), and the frequency of each code is taken from the rising zero crossings in the last 50 ns of its step.

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A .noise analysis at the 200 mV operating point gives the equivalent noise current density across the tank, i_n (6.9 pA/sqrt(Hz) at tt). The transient gives the frequency f0 and the differential amplitude V. The estimate is L(df) = 10 log10(i_n^2 |Z|^2 / V^2) with |Z| = R_p f0 / (2 Q df), R_p = 4.06 kOhm differential and Q = 7.7. It uses the noise of the oscillator at rest, not its cyclostationary noise.

Power is the mean of the vdd and core source powers, including the 10 uA reference, over whole output cycles in the last 200 ns of a 1.2 us transient. The code and enable drivers are on a rail of their own and are not counted.

## Limitations

- The open branches of the trim bank float at DC. Pull-up and pull-down devices were tried and rejected, because at 403 MHz their resistance is comparable with a small branch's reactance (see the design failures).
- A code change disturbs the pair's gate bias, and the frequency settles within about 0.2 us. Codes should be changed while the LO is not in use.
- The buffer tails are 150 uA a side, not the 250 uA of the plan, because more current gave no more gain into the 100 fF load. The tail cascode has 0.23 V at ss_cold, below the plan's 0.35 V, and in block runs made while sizing it (not part of CI) stayed within 1 % of its current down to 0.2 V.
- The pair's drain capacitance is about 1.0 pF a side, against 0.45 pF in the plan, so the fixed part of the bank is small.

## Not built yet

The real-number model, the control logic (tank_ctrl), the drawn and extracted core with its kind-analog configuration, and the planted faults in the model, the layout and the logic are not built yet. Their rows stand in `signoff/pending`. The crossing runs at the extremes of the ranges (slow and cold, fast and hot at low supply) have not been run.
