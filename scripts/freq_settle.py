import sys

import numpy as np

from wavetools import MIN_CYCLES, Parser, WaveError, crossings, frequency, inside, \
    last_window, positive, read_wrdata, run_cli


def final_frequency(rising, t0, t1, band):
    """Frequency over [t0, t1]; its two halves must agree within a quarter band."""
    r = inside(rising, t0, t1)
    width = (t1 - t0) * 1e9
    if len(r) < 2 * (MIN_CYCLES + 1):
        raise WaveError(f"no oscillation: {len(r)} rising zero crossings in the last"
                        f" {width:g} ns")
    middle = (t0 + t1) / 2
    first, second = r[r <= middle], r[r >= middle]
    if min(len(first), len(second)) < MIN_CYCLES + 1:
        raise WaveError(f"no oscillation: crossings of the last {width:g} ns"
                        " are not spread over it")
    final = frequency(r)
    drift = abs(frequency(second) - frequency(first)) / final
    if drift > band / 4:
        raise WaveError(f"final frequency not flat: the halves of the last {width:g} ns"
                        f" differ by {drift * 1e6:.3g} ppm, limit {band / 4 * 1e6:g} ppm")
    return final


def settle(t, v, t_step, final_width, window, band):
    """Return (settle time in s from t_step, final frequency in Hz).

    The frequency is taken over windows of whole cycles after t_step, and the
    settle time is the end of the last window outside the band.
    """
    t0, t1 = last_window(t, final_width)
    if t_step >= t0:
        raise WaveError(f"step at {t_step * 1e9:g} ns is inside the final"
                        f" {final_width * 1e9:g} ns")
    rising = crossings(t, v)[0]
    final = final_frequency(rising, t0, t1, band)

    n = max(MIN_CYCLES, int(round(window * final)))
    r = rising[rising >= t_step]
    starts = np.arange(0, len(r) - n, n)
    f = n / (r[starts + n] - r[starts])
    out = np.flatnonzero(np.abs(f - final) > band * final)
    end = r[starts[out[-1]] + n] if out.size else r[0]
    return end - t_step, final


def figures(argv):
    p = Parser(prog="freq_settle.py", description="Frequency settling time and final frequency.")
    p.add_argument("--file", required=True, help="wrdata file with a time column")
    p.add_argument("--column", required=True, help="signal column, e.g. vdiff")
    p.add_argument("--t-step-ns", required=True, type=float,
                   help="time of the rail step or the en edge")
    p.add_argument("--final-ns", type=positive, default=1000.0,
                   help="last part of the record that gives the final value (default 1000)")
    p.add_argument("--window-ns", type=positive, default=25.0,
                   help="length of each frequency window, whole cycles (default 25)")
    p.add_argument("--band-pct", type=positive, default=0.1,
                   help="settling band, +/- percent of final (default 0.1)")
    a = p.parse_args(argv)
    w = read_wrdata(a.file, [a.column])
    ts, final = settle(w["time"], w[a.column], a.t_step_ns * 1e-9, a.final_ns * 1e-9,
                       a.window_ns * 1e-9, a.band_pct / 100)
    return [("settle_us", ts * 1e6), ("final_mhz", final * 1e-6)]


if __name__ == "__main__":
    sys.exit(run_cli(figures))
