# Solver levers against the reference settings

Made by `make solver-check` (`scripts/solver_check.py`) from revision b1f1635, rewritten from the run folders of the check before (`--report`). Each bench of the table ran as committed and as a copy with the reference settings (no device bypass, a 40p maximum step), at ss_cold and ff_hot, at its slowest code. Seconds are each run's wall time, one ngspice thread a run, taken from its run.log.cmd to its run.log, so they stand for its processor time only where the machine was not shared.

| Bench | Levers as committed |
|---|---|
| lo | step 80p, bypass |
| startup | step 80p, bypass |
| fsettle_rail | step 80p, bypass |
| fsettle_en | step 80p, bypass |
| vmin | step 80p, bypass |
| pnoise | step 40p, bypass |
| power_blocks | step 80p, bypass |
| fine_step | step 80p, bypass |

| Bench | Corner | Point | Figure | Reference | Committed | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|
| lo | ss_cold | code=63, vcore=0.1 | out_mvpk | 595.1 | 595.6 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.1 | tank_mvpk | 183.3 | 183.3 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.1 | power_mw | 0.6376 | 0.6377 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.1 | imbalance_pct | 0.03902 | 0.01608 | 0.1 | agrees |
| lo | ss_cold | code=63, vcore=0.1 | div_slips | 0 | 0 | 0 | agrees |
| lo | ss_cold | code=63, vcore=0.1 | div_duty_pct | 51.27 | 51.33 | 1 | agrees |
| lo | ss_cold | code=63, vcore=0.1 | freq_mhz | 374.7 | 373.9 | not judged | listed |
| lo | ss_cold | code=63, vcore=0.15 | out_mvpk | 795.3 | 801.4 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.15 | tank_mvpk | 310 | 310.3 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.15 | power_mw | 0.6527 | 0.6565 | 1 % | agrees |
| lo | ss_cold | code=63, vcore=0.15 | imbalance_pct | 0.0256 | 0.03767 | 0.1 | agrees |
| lo | ss_cold | code=63, vcore=0.15 | div_slips | 0 | 0 | 0 | agrees |
| lo | ss_cold | code=63, vcore=0.15 | div_duty_pct | 51.27 | 51.34 | 1 | agrees |
| lo | ss_cold | code=63, vcore=0.15 | freq_mhz | 375 | 374.1 | not judged | listed |
| lo | ff_hot | code=63, vcore=0.1 | out_mvpk | 507.1 | 506.9 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.1 | tank_mvpk | 193 | 192.9 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.1 | power_mw | 0.8618 | 0.8618 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.1 | imbalance_pct | 0.003224 | 0.01708 | 0.1 | agrees |
| lo | ff_hot | code=63, vcore=0.1 | div_slips | 0 | 0 | 0 | agrees |
| lo | ff_hot | code=63, vcore=0.1 | div_duty_pct | 50.64 | 50.7 | 1 | agrees |
| lo | ff_hot | code=63, vcore=0.1 | freq_mhz | 380.5 | 379.7 | not judged | listed |
| lo | ff_hot | code=63, vcore=0.15 | out_mvpk | 674.9 | 676.9 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.15 | tank_mvpk | 347.2 | 346.9 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.15 | power_mw | 0.8719 | 0.8746 | 1 % | agrees |
| lo | ff_hot | code=63, vcore=0.15 | imbalance_pct | 0.006311 | 0.04298 | 0.1 | agrees |
| lo | ff_hot | code=63, vcore=0.15 | div_slips | 0 | 0 | 0 | agrees |
| lo | ff_hot | code=63, vcore=0.15 | div_duty_pct | 50.64 | 50.71 | 1 | agrees |
| lo | ff_hot | code=63, vcore=0.15 | freq_mhz | 381.1 | 380.3 | not judged | listed |
| startup | ss_cold | code=63, vcore=0.15 | settle_us | 0.2009 | 0.1986 | 0.02 | agrees |
| startup | ss_cold | code=63, vcore=0.15 | final_mvpk | 310.1 | 310.3 | 1 % | agrees |
| startup | ff_hot | code=63, vcore=0.15 | settle_us | 0.05694 | 0.05706 | 0.02 | agrees |
| startup | ff_hot | code=63, vcore=0.15 | final_mvpk | 347.2 | 347 | 1 % | agrees |
| fsettle_rail | ss_cold | code=63, vcore=0.15 | settle_us | 0.7858 | 0.7636 | 0.05 | agrees |
| fsettle_rail | ss_cold | code=63, vcore=0.15 | final_mhz | 375 | 374 | not judged | listed |
| fsettle_rail | ff_hot | code=63, vcore=0.15 | settle_us | 0.5122 | 0.4872 | 0.05 | agrees |
| fsettle_rail | ff_hot | code=63, vcore=0.15 | final_mhz | 381.1 | 380 | not judged | listed |
| fsettle_en | ss_cold | code=0, vcore=0.15 | settle_us | 0.7199 | 0.72 | 0.05 | agrees |
| fsettle_en | ss_cold | code=0, vcore=0.15 | final_mhz | 432.8 | 431.2 | not judged | listed |
| fsettle_en | ff_hot | code=0, vcore=0.15 | settle_us | 0.4809 | 0.4855 | 0.05 | agrees |
| fsettle_en | ff_hot | code=0, vcore=0.15 | final_mhz | 419.1 | 417.7 | not judged | listed |
| vmin | ss_cold | code=63, vcore=0.15 | vmin_mv | 52 | 52 | 0.01 | agrees |
| vmin | ss_cold | code=63, vcore=0.15 | growth | 35.91 | 41.9 | not judged | listed |
| vmin | ff_hot | code=63, vcore=0.15 | vmin_mv | 71.22 | 71.22 | 0.01 | agrees |
| vmin | ff_hot | code=63, vcore=0.15 | growth | 47.34 | 57.21 | not judged | listed |
| pnoise | ss_cold | code=32, vcore=0.2 | pn_200k_dbc | -104 | -104 | 0.1 | agrees |
| pnoise | ss_cold | code=32, vcore=0.2 | amp_mvpk | 437 | 437.6 | 1 % | agrees |
| pnoise | ss_cold | code=32, vcore=0.2 | f0_mhz | 399.9 | 399.6 | not judged | listed |
| pnoise | ff_hot | code=32, vcore=0.2 | pn_200k_dbc | -99.21 | -99.21 | 0.1 | agrees |
| pnoise | ff_hot | code=32, vcore=0.2 | amp_mvpk | 485.2 | 485.2 | 1 % | agrees |
| pnoise | ff_hot | code=32, vcore=0.2 | f0_mhz | 399.3 | 399.3 | not judged | listed |
| power_blocks | ss_cold | code=32, vcore=0.15 | power_core_mw | 0.02594 | 0.02598 | 1 % | agrees |
| power_blocks | ss_cold | code=32, vcore=0.15 | power_buffer_mw | 0.49 | 0.4936 | 1 % | agrees |
| power_blocks | ss_cold | code=32, vcore=0.15 | power_bias_mw | 0.09071 | 0.09128 | 1 % | agrees |
| power_blocks | ss_cold | code=32, vcore=0.15 | power_divider_mw | 0.05248 | 0.05235 | 1 % | agrees |
| power_blocks | ff_hot | code=32, vcore=0.15 | power_core_mw | 0.05053 | 0.05057 | 1 % | agrees |
| power_blocks | ff_hot | code=32, vcore=0.15 | power_buffer_mw | 0.5839 | 0.586 | 1 % | agrees |
| power_blocks | ff_hot | code=32, vcore=0.15 | power_bias_mw | 0.1206 | 0.121 | 1 % | agrees |
| power_blocks | ff_hot | code=32, vcore=0.15 | power_divider_mw | 0.1259 | 0.1259 | 1 % | agrees |
| fine_step | ss_cold | code=63, vcore=0.15 | fine_range_mhz | 3.12 | 3.115 | 0.05 | agrees |
| fine_step | ss_cold | code=63, vcore=0.15 | fine_step_max_khz | 8.596 | 8.64 | 1 | agrees |
| fine_step | ss_cold | code=63, vcore=0.15 | fine_step_min_khz | 0.3809 | 0.3555 | 0.5 | agrees |
| fine_step | ff_hot | code=63, vcore=0.15 | fine_range_mhz | 2.171 | 2.166 | 0.05 | agrees |
| fine_step | ff_hot | code=63, vcore=0.15 | fine_step_max_khz | 6.045 | 5.705 | 1 | agrees |
| fine_step | ff_hot | code=63, vcore=0.15 | fine_step_min_khz | 1.534 | 1.476 | 0.5 | agrees |

| Bench | Corner | Point | Reference, s | Committed, s | Saved |
|---|---|---|---|---|---|
| lo | ss_cold | code=63, vcore=0.1 | 137 | 56.69 | 59 % |
| lo | ss_cold | code=63, vcore=0.15 | 131.3 | 58.65 | 55 % |
| lo | ff_hot | code=63, vcore=0.1 | 152.6 | 72.86 | 52 % |
| lo | ff_hot | code=63, vcore=0.15 | 151.6 | 77.48 | 49 % |
| startup | ss_cold | code=63, vcore=0.15 | 105.5 | 53.94 | 49 % |
| startup | ff_hot | code=63, vcore=0.15 | 106.8 | 51.98 | 51 % |
| fsettle_rail | ss_cold | code=63, vcore=0.15 | 171.2 | 85.34 | 50 % |
| fsettle_rail | ff_hot | code=63, vcore=0.15 | 174.3 | 79.62 | 54 % |
| fsettle_en | ss_cold | code=0, vcore=0.15 | 181 | 98.25 | 46 % |
| fsettle_en | ff_hot | code=0, vcore=0.15 | 182.9 | 88.06 | 52 % |
| vmin | ss_cold | code=63, vcore=0.15 | 50.6 | 25.22 | 50 % |
| vmin | ff_hot | code=63, vcore=0.15 | 59.82 | 33.53 | 44 % |
| pnoise | ss_cold | code=32, vcore=0.2 | 152.2 | 129.5 | 15 % |
| pnoise | ff_hot | code=32, vcore=0.2 | 152.3 | 125.8 | 17 % |
| power_blocks | ss_cold | code=32, vcore=0.15 | 118.8 | 56.7 | 52 % |
| power_blocks | ff_hot | code=32, vcore=0.15 | 120.2 | 58.38 | 51 % |
| fine_step | ss_cold | code=63, vcore=0.15 | 242.5 | 157.4 | 35 % |
| fine_step | ff_hot | code=63, vcore=0.15 | 205.2 | 128.7 | 37 % |

| Call | Exit status |
|---|---|
| `signoff sim build/solver_check/check.toml lo lo_ref --corner ss_cold,ff_hot --out build/solver_check/lo -j 4 --samples 0 --at code=63 --at vcore=0.1,0.15` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml startup startup_ref --corner ss_cold,ff_hot --out build/solver_check/startup -j 4 --samples 0 --at code=63` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml fsettle_rail fsettle_rail_ref --corner ss_cold,ff_hot --out build/solver_check/fsettle_rail -j 4 --samples 0 --at code=63` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml fsettle_en fsettle_en_ref --corner ss_cold,ff_hot --out build/solver_check/fsettle_en -j 4 --samples 0 --at code=0` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml vmin vmin_ref --corner ss_cold,ff_hot --out build/solver_check/vmin -j 4 --samples 0 --at code=63` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml pnoise pnoise_ref --corner ss_cold,ff_hot --out build/solver_check/pnoise -j 4 --samples 0 --at code=32 --at vcore=0.2` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml power_blocks power_blocks_ref --corner ss_cold,ff_hot --out build/solver_check/power_blocks -j 4 --samples 0 --at code=32` | not kept by the earlier run |
| `signoff sim build/solver_check/check.toml fine_step fine_step_ref --corner ss_cold,ff_hot --out build/solver_check/fine_step -j 4 --samples 0 --at code=63` | not kept by the earlier run |
