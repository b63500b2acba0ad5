# gentle-tank

gentle-tank is a 402 to 405 MHz local oscillator for the MICS transceiver of a medical implant, on SKY130. A tail-less cross-coupled pair of native devices (nfet_03v3_nvt) runs from a core rail of 100 to 200 mV fed at the centre tap of a lumped tank, after the ultra-low-voltage oscillator of Machado, Radin, Schneider and Galup-Montoro ("A 20 uW, 50 mV, Fully-Integrated Cross-Coupled Oscillator for On-Body IoT Applications", section II). The gates are cross-coupled through MIM capacitors and biased from a native replica, so the pair keeps its inversion level over the corners. A 6-bit MIM bank on each drain trims the frequency, and a 9-bit fine control between the trim codes, for the frequency lock, moves the pair's gate bias in the upper half of its code and a native varactor on each drain in the lower half. An AC-coupled buffer on the 1.8 V rail drives the mixer, a divider turns the buffer output into lo_div, a 1.8 V clock at a quarter of the LO for the frequency lock's counter, and a small control block (tank_ctrl) loads the code and sequences the enable. A real-number SystemVerilog model of the whole LO serves longer system runs.

```
 vcore --10R--[core_header]-- ct ---------+
                   en                      |
                                  +-----[tank]-----+          code[5:0]
                                  |   104n   104n  |              |
                                outp              outn    [trim_bank], [varactor] x2
                                  |    Cc  X  Cc   |              |
                                  +---[xco_pair]---+--------------+    = xco_core (drawn)
                                  |      vrep (replica feed)
                             [lo_buffer] <---- [lo_bias] <---- iref 10 uA
                                  |      |         | 5 uA
                                lo_p    lo_n   [fine_tune] <---- fine[8:0]
                                  |      |     vg (upper half), vx to the core's varactors (lower half)
                                  |      |
                                 [lo_divider] --> lo_div (LO / 4)

 clk 24 MHz, rst_n, enable, code_in[5:0], code_load --> [tank_ctrl] --> code[5:0], en, ready
```

## Results

All figures are from the `signoff run signoff/gentle_tank.toml` that `.ci/run` made on a clean clone of revision fb69749 with an empty HOME (SIGNOFF PASS for both configurations). Every transistor row simulates the drawn core, with the fine control's varactors, from its capacitance-only extraction, with the schematics of the header, the tank model, the buffer, the bias, the fine control's converter, the divider and the PDK's code drivers, which are not drawn. The lo bench, which gives the buffer output, the power, the imbalance and lo_div, drives code and en through tank_ctrl's gate-level netlist. Worst corner of tt, ss_cold and ff_hot unless a corner is named. The datasheet (`doc/datasheet.md`) gives every corner, the crossings of the ranges and the bank under mismatch.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Minimum start-up supply | at most 75 mV | 71.2 mV | ff_hot, code 63 | extracted core |
| Sigma of the minimum supply | at most 4 mV | 0.15 mV | tt, code 32, 30 samples | extracted core |
| Start-up to 10 % of final | at most 1 us | 0.208 us | ss_cold, code 0 | extracted core |
| Frequency within 0.1 % after the rail step (own row) | at most 2 us | 0.77 us | ss_cold, code 32 | extracted core |
| Frequency within 0.1 % after en (own row) | at most 2 us | 0.72 us | ss_cold, code 0 | extracted core |
| In-band frequency at 150 mV | 402 to 405 MHz | 403.40 to 403.55 MHz | all corners, each code only at the rail and temperature where it was chosen | extracted core |
| Frequency at code 0 | at least 424 MHz | 427.07 MHz | tt | extracted core |
| Frequency at code 63 | at most 382 MHz | 379.48 MHz | tt | extracted core |
| Largest trim step | at most 1.5 MHz | 1.34 MHz | ss_cold | extracted core |
| Smallest trim fall | at least 0 MHz | 0.46 MHz | ff_hot | extracted core |
| Buffer output at 150 mV | at least 200 mV | 661 mV | ff_hot, code 0 | extracted core, with tank_ctrl |
| Whole circuit at 100 mV, code 32 | at least 200 mV | 573 mV | tt | extracted core, with tank_ctrl |
| Whole circuit at 100 mV, codes 0 and 63 | at least 200 mV | 499 mV | ff_hot, code 0 | extracted core, with tank_ctrl |
| Total power | at most 1.3 mW | 0.754 mW | tt, code 32 | extracted core, with tank_ctrl |
| Model frequency against transistors | at most 1 % | 0.32 % | ss_cold | model against extracted core |
| Logic bench, failed checks | 0 | 0 | Icarus and Verilator | RTL with the model |
| Reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 23.72 ns | slow | routed logic |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.103 ns | fast | routed logic |
| Routing and antenna violations | 0 | 0 | | routed logic |
| Supply current with en low, beyond the reference (own row) | at most 1 uA | 0.138 uA | ff_hot | extracted core |
| Core rail current with en low (own row) | at most 100 nA | 6.7 nA | ff_hot | extracted core |
| Phase noise at 200 kHz (stretch) | -100 dBc/Hz | -102.1 dBc/Hz, estimate | tt, 200 mV | extracted core |
| Output imbalance under mismatch (stretch, pending) | 2 % | 1.20 % | tt, 30 samples, lo bench | extracted core, with tank_ctrl |
| lo_div edges missing or extra, whole circuit (own row) | 0 | 0 | all corners, codes 0 and 63, 100 and 150 mV | extracted core, with tank_ctrl |
| lo_div duty cycle, whole circuit (own row) | 40 to 60 % | 51.54 % | ss_cold, code 0, 150 mV | extracted core, with tank_ctrl |
| lo_div edges missing or extra, divider behind the bias and buffer (own row) | 0 | 0 | all corners, 360 and 450 MHz | schematic |
| lo_div duty cycle, divider behind the bias and buffer (own row) | 40 to 60 % | 51.51 % | ss_cold, 450 MHz | schematic |
| Divider input capacitance a side (own row) | at most 15 fF | 1.33 fF | ff_hot, 450 MHz | schematic |
| Divider power (own row) | at most 0.15 mW | 0.083 mW | tt, code 32 | extracted core |
| lo_div with en low (own row) | at most 100 mV | 0.043 mV | ff_hot | extracted core |
| Fine range (own row) | at least 2.0 MHz | 2.17 MHz | ff_hot, code 63 | extracted core |
| Largest fine step (own row) | at most 20 kHz | 12.62 kHz | ss_cold, code 0 | extracted core |
| Smallest fine step (own row) | at least 0 kHz | 0.36 kHz | ss_cold, code 63 | extracted core |
| Minimum supply, fine control at either end (own row) | at most 75 mV | 74.2 mV | ff_hot, code 63, fine 511 | extracted core |

signoff prints the transistor rows as met "on the schematic", because the blocks other than the core have no layout (see `signoff/pending`). `signoff run signoff/xco_core.toml` signs the drawn core off (DRC, LVS, extraction, the core's own minimum supply with the tank model, and the open-via fault, which LVS catches). The planted faults in the circuit (coupling capacitor on its own drain), the top level (code bits 4 and 5 swapped), the logic (ready counter one bit short), the divider (second stage clocked from the wrong phase) and the layout (drain vias left out) are each caught by their row. `signoff/pending` keeps the open branches' memory of the previous code, which three attempts did not remove, the imbalance row, which reads a bench of its own that is not built yet, the fine control's converter and decoder, which are not drawn yet (its varactors are drawn in the core), CI's CPU time, which is over its budget, and a note on the labels that signoff prints.

## Commands

| Command | What it does |
|---|---|
| `make sim` | simulates the whole LO at typical, code 32, and prints frequency, amplitude and power, drawing the core and building tank_ctrl's netlist first where they are missing or older than their sources |
| `make test` | runs the unit tests, draws the core, builds tank_ctrl's gate-level netlist, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make device-op` | prints the native device's operating point at VGS = VDS for two lengths at three corners |
| `make layout` | draws xco_core in Magic into `build/layout` and prints the drain straps' squares |
| `make layout-png` | redraws `doc/layout.png` from the layout |
| `make ctrl-netlist` | synthesises tank_ctrl onto sky130_fd_sc_hd cells into `build/logic` (Verilog, SPICE and the Icarus image that the lo bench runs) and reruns its bench on the netlist |
| `make ctrl-sim`, `make ctrl-flow` | run tank_ctrl's benches, and its OpenROAD flow with the timing at the slow and fast corners |
| `make model-params` | fits the model at tt and rewrites `model/gentle_tank_params.svh` |
| `make acm` | runs the ACM estimate beside the simulated minimum supply at the three corners |
| `make plots` | redraws the datasheet's trim, start-up and model plots from the run folder of a `signoff run` (`RUN=...`) |
| `make crossings` | runs vmin, trim and lo at the crossings of the specification's ranges and writes `doc/crossings_extracted.md` |
| `make trim-check` | compares the trim bench with settled records, and the lo, pnoise, start-up and frequency-settling benches with longer records, and writes `doc/trim_check.md` |
| `make trim-mismatch` | runs the trim bench in 14 fixed-seed mismatch samples at tt and writes `doc/trim_mismatch.md` |
| `make model-check` | checks the model bench's comparison records against flatness and 4 us records and writes `doc/model_check.md` |
| `make strap-vmin` | runs vmin at code 63 with the drain straps at 0 to 3 Ohm and writes `doc/strap_vmin.md` |
| `make lo-logic-cells` | runs the lo bench at tt with tank_ctrl as kit-cell transistors beside the usual run |
| `make fine-check` | compares the fine-step bench with held codes and doubled plateaus at ss_cold and ff_hot, measures the fine control's load on the tank, and writes `doc/fine_check.md` |
| `make fine-memory` | steps the fine code across its largest carries against the code held from start-up at ss_cold and ff_hot and writes `doc/fine_memory.md` |
| `make fine-mismatch` | runs the fine control's dc sweep in fixed-seed mismatch samples at tt and writes `doc/fine_mismatch.md` |
| `make solver-check` | runs the benches with device bypass and longer steps against copies at the reference settings, at ss_cold and ff_hot, and writes `doc/solver_check.md` |
| `make pnoise-corners` | runs the phase-noise estimate at the three corners |
| `make bench-time` | lists the seconds of each bench, fault and tool in the run folders of `make test` (or `RUNS="folder ..."`) |

`.ci/run` installs what the tests use and runs the steps of `make test` one at a time. It prints the processor time (user plus system, children included) and the wall time of each step and of the whole run, because CI must fit 11,500 s of processor time, the 120 minutes of a machine with 2 cores. `make bench-time` then splits the signoff runs by bench. Each ngspice run has one thread and signoff runs no more of them than it has cores, so a deck run's wall time, from its `run.log.cmd` to its `run.log`, is its processor time. The model and logic benches run simulations side by side and leave their own processor time in `cpu_seconds.txt`.

The make targets that simulate draw the core and build the logic's netlist when these are missing or older than their sources, so they run from a fresh clone. `make crossings`, `trim-check`, `trim-mismatch`, `model-check`, `strap-vmin`, `lo-logic-cells`, `fine-check`, `fine-memory`, `fine-mismatch`, `solver-check` and `pnoise-corners` take longer than CI and are run by hand, and their records are kept in `doc/` or named in the datasheet. The checks of settled records and of the solver (`make trim-check`, `make model-check`, `make solver-check`) take `JOBS=N` to cap the simulations that run at once.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which names every figure not yet met and every part not yet built. The benches run in ngspice with the sky130A PDK under `$PDK_ROOT`, and the core is drawn with Magic's device generators (signoff runs DRC, LVS and extraction through Magic, Netgen and KLayout). tank_ctrl and the model run in Icarus Verilog and Verilator, the logic is synthesised by Yosys and placed and routed by OpenROAD's stock flow under `$FLOW_HOME`, and the lo bench runs the logic inside ngspice through d_cosim. The measurement scripts use Python 3 with numpy, their tests use pytest, and `scripts/plots.py` uses matplotlib.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `gentle_tank.spice` |
| `layout/` | Magic Tcl of the drawn core: the pair, the trim bank, the fine control's varactor and xco_core, which places them |
| `rtl/` | tank_ctrl in SystemVerilog |
| `model/` | the real-number model, its typical parameters and its own description |
| `flow/` | the OpenROAD configuration and constraints of tank_ctrl |
| `benches/` | ngspice decks (vmin, startup, frequency settling, lo, trim, pnoise, ACM, block power, disabled current, the model's fixture) and tank_ctrl's testbenches |
| `scripts/` | measurement scripts run after the decks, the model and logic benches, the flow script and the datasheet plots |
| `signoff/` | the sign-off configurations (the whole LO, and the drawn core of kind analog), the copy of the locked limits and the pending list |
| `tests/` | unit tests of the scripts, test inputs, and the planted faults |
| `doc/` | datasheet, design review record, design failures and the records of the longer runs |
