import sys

import numpy as np

from wavetools import Parser, WaveError, half_cycle_peaks, last_window, positive, \
    read_wrdata, run_cli

MIN_FINAL_PEAKS = 4


def settle(t, v, t_step, final_width, band_pct):
    """Return (settle time in s from t_step, final envelope amplitude)."""
    t0, _ = last_window(t, final_width)
    tp, ap = half_cycle_peaks(t, v)
    last = tp >= t0
    if np.count_nonzero(last) < MIN_FINAL_PEAKS:
        raise WaveError(f"no oscillation: {np.count_nonzero(last)} half-cycle peaks"
                        f" in the last {final_width * 1e9:g} ns")
    final = float(np.mean(ap[last]))
    spread = 100 * (ap[last].max() - ap[last].min()) / final
    if spread > band_pct / 4:
        raise WaveError(f"envelope not steady: it spreads {spread:.3g}% over the last"
                        f" {final_width * 1e9:g} ns, limit {band_pct / 4:g}%")
    out = np.flatnonzero(np.abs(ap - final) > band_pct / 100 * final)
    first = out[-1] + 1 if out.size else 0
    return tp[first] - t_step, final


def figures(argv):
    p = Parser(prog="settle.py", description="Start-up settling time and final amplitude.")
    p.add_argument("--file", required=True, help="wrdata file with a time column")
    p.add_argument("--column", required=True, help="signal column, e.g. vdiff")
    p.add_argument("--t-step-ns", required=True, type=float, help="time of the supply step")
    p.add_argument("--final-ns", type=positive, default=200.0,
                   help="length of the final window (default 200)")
    p.add_argument("--band-pct", type=positive, default=10.0,
                   help="settling band, +/- percent of final (default 10)")
    a = p.parse_args(argv)
    w = read_wrdata(a.file, [a.column])
    ts, final = settle(w["time"], w[a.column], a.t_step_ns * 1e-9, a.final_ns * 1e-9,
                       a.band_pct)
    return [("settle_us", ts * 1e6), ("final_mvpk", final * 1e3)]


if __name__ == "__main__":
    sys.exit(run_cli(figures))
