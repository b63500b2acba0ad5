# gentle-tank

gentle-tank is a 402 to 405 MHz local oscillator for the MICS transceiver of a medical implant, on SKY130. A tail-less cross-coupled pair of native devices (nfet_03v3_nvt) runs from a core rail of 100 to 200 mV fed at the centre tap of a lumped tank, after the ultra-low-voltage oscillator of Machado, Radin, Schneider and Galup-Montoro ("A 20 uW, 50 mV, Fully-Integrated Cross-Coupled Oscillator for On-Body IoT Applications", section II). The gates are cross-coupled through MIM capacitors and biased from a native replica, so the pair keeps its inversion level over the corners. A 6-bit MIM bank on each drain trims the frequency, and an AC-coupled buffer on the 1.8 V rail drives the mixer.

```
 vcore --10R--[core_header]-- ct ---------+
                   en                      |
                                  +-----[tank]-----+          code[5:0]
                                  |   104n   104n  |              |
                                outp              outn    [trim_bank] x2
                                  |    Cc  X  Cc   |              |
                                  +---[xco_pair]---+--------------+    = xco_core
                                  |      vrep (replica feed)
                             [lo_buffer] <---- [lo_bias] <---- iref 10 uA
                                  |      |
                                lo_p    lo_n   (100 fF each, mixer)
```

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | simulates the whole LO at typical, code 32, and prints frequency, amplitude and power |
| `make test` | runs the unit tests of the measurement scripts, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make device-op` | prints the native device's operating point at VGS = VDS for two lengths at three corners |

`.ci/run` installs what the tests use and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which names every figure not yet met and every part not yet built. The benches run in ngspice with the sky130A PDK under `$PDK_ROOT`. The measurement scripts use Python 3 with numpy, their tests use pytest, and `scripts/plots.py` uses matplotlib.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `gentle_tank.spice` |
| `benches/` | ngspice decks: vmin, startup, lo, trim, pnoise, and the device operating point |
| `scripts/` | measurement scripts run after the decks, and the datasheet plots |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests of the scripts, and the planted faults |
| `doc/` | datasheet, design review record and design failures |
