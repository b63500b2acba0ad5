Design review
=============

The plan was reviewed against the specification before design work began. The reviewers worked concrete cases through it by hand from the kit's model cards. A second set of cases was raised later from the plan and the specification. Each case that held is listed below with the run that now covers it. The figures of R2 to R9 and S1 come from the ``signoff run`` that ``.ci/run`` made on a clean clone of revision fb69749, on the extracted core, except R1, which comes from ``make device-op``. R10 to R13 came from a review of the first cut, and their figures come from the runs named in the last column, on the extracted core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At L = 0.5 um the native device is in its short bin, VT about -0.19 V, and gm/gds at 55 mV is below 1, so no width starts the pair near 75 mV.
     - serious
     - L = 0.65 um. ``make device-op`` gives VT -183 / +36 mV (tt), -103 / +90 mV (ss_cold) and -287 / -34 mV (ff_hot) for L = 0.5 / 0.65 um, and gm/gds at VGS = VDS = 55 mV of 0.47 / 1.42 (tt), 0.86 / 2.5 (ss_cold) and 0.25 / 0.70 (ff_hot).
     - ``make device-op``; vdd_min at every corner
   * - R2
     - Gates tied to the drains leave the pair in moderate inversion at ff_hot, and the start stays above 90 mV.
     - serious
     - Gates cross-coupled through 8 pF MIM capacitors and biased from a native replica. At the minimum supply vg is 8.6 mV at ff_hot, 21.7 mV at tt and 49.0 mV at ss_cold.
     - vdd_min, codes 0, 32 and 63 at every corner (71.2 mV worst, ff_hot, code 63); function_corners at 100 mV
   * - R3
     - The MIM edge term moves a 2 um unit by +23 / -20 %, and a bank of units lands code 63 above the band at ff_hot.
     - serious
     - Fixed part as two large plates a side; span designed wider than required.
     - trim_inband, trim_step and trim_monotonic at every corner
   * - R4
     - A series metal resistor as the tank loss shifts the frequency and the loss with code, corner and temperature.
     - serious
     - Parallel loss of 2.03 kOhm a side, no DC resistance.
     - vmin prints tank_g_ms, the reference tank's loss at the operating frequency (0.493 mS)
   * - R5
     - Kind models runs no DRC, LVS or extraction, so a layout fault has nothing to fail.
     - serious
     - ``signoff/xco_core.toml``, of kind analog, lists the drawn core with its schematic and runs DRC, LVS, a capacitance-only extraction and one row on the core alone (core_vdd_min, code 63).
     - ``signoff run signoff/xco_core.toml`` in CI
   * - R6
     - A missing via in a met4/met5 sandwich changes no connectivity.
     - minor
     - The layout fault ``tests/faults/drain_via_open.patch`` leaves out the via stack from one drain finger group to its strap, and LVS must fail.
     - the drain_via_open fault of ``signoff/xco_core.toml``
   * - R7
     - An initial condition without ``uic`` holds 1 mV across an inductor and rings at 8 mV.
     - minor
     - The start-up bench starts from the operating point with the rail at 0 V and sets the 1 mV imbalance with a 0.1 ns differential charge pulse at the end of the 10 ns rise, so no initial condition is held.
     - startup at every corner
   * - R8
     - 64 separate trim transients take about 19 minutes a corner.
     - minor
     - One transient a corner, stepping the code. The step is 200 ns, not 80 ns, because the frequency settles with the gate bias after each code change.
     - trim, one 14.4 us transient a corner, about 20 minutes of CPU time with the fine control and the divider
   * - R9
     - A pair sized at tt misses ss_cold at code 63.
     - serious
     - Sized at ff_hot and ss_cold, code 63.
     - vdd_min at ss_cold, code 63 (52.0 mV)
   * - S1
     - A diode-connected replica carries no current at 0 V, so any replica current lifts vg at ff_hot and the start rises above 80 mV.
     - serious
     - The replica's gate is taken from a divider from its drain, so the replica stays saturated as vg nears 0 V. After R10 the divider is about 7k over 3.5k and the feed 30 uA into 60 um, 0.5 uA/um.
     - vdd_min at ff_hot and ss_cold, which also print vg_mv
   * - R10
     - After the rail step, and after en rises with the rail present, the frequency starts about 5 % low and settles with about 0.6 us, because the step lifts both gates through Cc and vg recovers through the replica divider (70k in parallel with 35k, behind about 16 pF).
     - serious
     - Gate resistors cut to about 10 kOhm, the replica divider to about 7k over 3.5k, and the replica feed raised to 30 uA so that vg keeps its level at ss_cold. The gates now recover with about 80 ns. The minimum supply stays below 75 mV at every corner.
     - freq_settle_rail and freq_settle_en (own rows, at most 2 us), codes 0, 32 and 63 at every corner: worst 0.79 us after the rail step (ss_cold, code 63) and 0.72 us after en (ss_cold, code 0) in the CI run of revision 5197f94
   * - R11
     - The steady-state benches read before the frequency has settled, and the stepped trim bench reads the step from code 31 to 32 at ss_cold as 1.34 MHz against 0.94 MHz between settled records.
     - serious
     - After R10 the lo, pnoise, start-up and frequency-settling benches run 1.4, 1.6, 1.2 and 2 us, and each agrees with a 4.2 us record at ss_cold and ff_hot within 0.1 MHz, 0.1 dB, 0.01 us and 1 % (doc/trim_check.md, revision 7c67d7f). The trim bench agrees with settled records within 0.005 MHz at codes 0, 31 and 63 and at the steps from code 0 to 1 and 62 to 63. It misses at code 32 by 0.198 MHz (ss_cold) and 0.221 MHz (ff_hot), and a record stepped once from code 31 still reads 0.201 MHz low at ss_cold 4 us after the step (0.122 MHz at ff_hot, where leakage is faster), in doc/trim_check.md of revision 7c67d7f. The difference is the open branches' memory of the previous code, not the bench's settling (doc/failures.md). It is listed in ``signoff/pending``.
     - ``make trim-check`` (doc/trim_check.md)
   * - R12
     - The crossings of ff devices with high capacitors and of ss devices with low capacitors leave only a few MHz at the ends of the band, and the drawn wiring moves the band.
     - serious
     - The extraction gives the wiring (about 0.3 pF a drain), so the pair was narrowed to 260 um and the fixed plate cut to one 4.95 um plate a side. On the extracted core, code 63 at ss devices with resistors and capacitors low is 402.60 MHz, 2.4 MHz below the top of the band, with code 61 in band, and code 0 at ff devices with resistors and capacitors high is 412.10 MHz, 10.1 MHz above its bottom. On the schematic before the drawing the same figures were 403.17 and 409.75 MHz.
     - ``make crossings`` (doc/crossings_schematic.md, doc/crossings_extracted.md)
   * - R13
     - The datasheet gave 90 pF of header decoupling (ten 30 x 30 um MIM cells are 18 pF), 402.0 MHz at ff_hot, code 32, and a frequency that settles within about 0.2 us, which no run gave.
     - minor
     - Corrected. Each figure of the datasheet names the run behind it.
     - doc/datasheet.md against the runs it names
   * - R14
     - ``make sim``, the README's command for the main job, failed on a fresh clone, because the target did not draw the core or build the logic's netlist first.
     - serious
     - Every make target that simulates depends on the drawn core and the logic's netlist, which are built when missing or older than their sources.
     - ``make sim`` on a fresh clone of revision 91a07b1 with an empty HOME (exit 0, lo_amplitude 731 mV at tt), and ``.ci/run`` on a fresh clone with an empty HOME, which runs the steps of ``make test``
   * - R15
     - CI took 18,220 s of CPU time on 8 cores, over 150 minutes on a machine of 2 cores.
     - serious
     - ``.ci/run`` prints the CPU time (user plus system) of every step and of the whole run. The transients use KLU, those whose rows read no absolute frequency use device bypass, the benches that read no frequency or only a frequency against its own final value run at 80 ps, and the records are as short as their flat final windows allow (doc/solver_check.md, doc/trim_check.md). On a clean clone of revision fb69749 CI took 18,020 s of CPU time and 3,239 s of wall time on 8 cores, against 22,580 s before bypass and the 80 ps steps. The budget of 11,500 s is not met, because the fine control and the divider made every whole-circuit transient about twice as slow, and it stays in ``signoff/pending``.
     - ``.ci/run`` on a clean clone, its printed CPU time, and the CPU table of the datasheet
   * - R16
     - Documents carried first-cut figures, hand products and records from uncommitted work trees.
     - minor
     - The figures of this table and of the datasheet now come from the runs they name. The replica is 60 of the pair's 260 um, the gate time constant is the model's fitted one, and the memory of code 32 is given as each record reads it.
     - each record's header names a committed revision
   * - R17
     - Phase noise at ff_hot was worse than the stretch row's -100 dBc/Hz, and the datasheet gave typical only.
     - minor
     - The datasheet gives the estimate at every corner. The row stays at typical, where the specification gives it.
     - ``make pnoise-corners`` at revision 4c00e66: -102.1 (tt), -104.0 (ss_cold) and -99.2 dBc/Hz (ff_hot)
   * - L5
     - The CI budget had no line for the steps that are not benches (drawing, DRC, LVS, extraction, synthesis, the flow, the logic and model builds, the unit tests), and every drawn block adds checks and parasitics to every transient.
     - serious
     - Those steps are timed on their own lines by ``.ci/run``, and the datasheet's CPU table gives each step and bench of one CI run against the budget.
     - ``.ci/run``'s printed CPU time against the budget table (388 s for the steps that are not transistor benches, against the 900 s line)
   * - D1
     - With its trim code held, the LO leaves the band at 100 mV, 0 C or 70 C, unstated in the datasheet.
     - minor
     - Stated under Limitations and in the README.
     - Crossings table (0 and 70 C)

One finding was not accepted: that ready rises 2 us after en even over a core that does not oscillate. ready is a start-up timer, as for crystal oscillators, and start-up above the minimum supply is what the vdd_min row guarantees at every corner. An amplitude detector would load the tank. tank_ctrl's bench (ctrl_sim) checks that ready rises exactly 48 cycles after en, and that the real-number model is running and within 0.1 % of its final frequency by then. The datasheet states the limitation.
