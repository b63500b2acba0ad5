Design review
=============

The plan was reviewed against the specification before design work began. The reviewers worked concrete cases through it by hand from the kit's model cards. A second set of cases was raised later from the plan and the specification. Each case that held is listed below with the run that now covers it. The figures are schematic figures from the ``signoff run`` of revision 55b9b33 (the vmin, trim and startup benches), except R1, which comes from ``make device-op``.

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
     - Gates cross-coupled through 8 pF MIM capacitors and biased from a native replica. vg is 5.7 mV at ff_hot, 15.6 mV at tt and 45.8 mV at ss_cold.
     - vdd_min, codes 0, 32 and 63 at every corner (69.8 mV worst, ff_hot); function_corners at 100 mV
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
     - A kind-analog configuration of xco_core comes with the layout.
     - on the pending list until the core is drawn
   * - R6
     - A missing via in a met4/met5 sandwich changes no connectivity.
     - minor
     - The layout fault will open the via stack from one drain finger group to its strap.
     - on the pending list until the core is drawn
   * - R7
     - An initial condition without ``uic`` holds 1 mV across an inductor and rings at 8 mV.
     - minor
     - The start-up bench starts from the operating point with the rail at 0 V and sets the 1 mV imbalance with a 0.1 ns differential charge pulse at the end of the 10 ns rise, so no initial condition is held.
     - startup at every corner
   * - R8
     - 64 separate trim transients take about 19 minutes a corner.
     - minor
     - One transient a corner, stepping the code. The step is 200 ns, not 80 ns, because the frequency settles with the gate bias after each code change.
     - trim, about 2.5 minutes a corner
   * - R9
     - A pair sized at tt misses ss_cold at code 63.
     - serious
     - Sized at ff_hot and ss_cold, code 63.
     - vdd_min at ss_cold, code 63 (48.4 mV)
   * - S1
     - A diode-connected replica carries no current at 0 V, so any replica current lifts vg at ff_hot and the start rises above 80 mV.
     - serious
     - The replica's gate is taken from a divider (about 72k over 36k) from its drain, so the replica stays saturated as vg nears 0 V. Its 20 uA feed into 60 um sets 0.33 uA/um.
     - vdd_min at ff_hot and ss_cold, which also print vg_mv
