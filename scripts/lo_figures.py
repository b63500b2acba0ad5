import sys

import numpy as np

from wavetools import Parser, WaveError, cycles, frequency, last_window, maximum, \
    mean_peak, positive, read_wrdata, run_cli, time_mean


def ac_amplitude(t, v, rising):
    """Half the peak-to-peak of v per cycle between rising crossings, averaged."""
    amps = []
    for a, b in zip(rising[:-1], rising[1:]):
        hi, lo = maximum(t, v, a, b), maximum(t, -v, a, b)
        if hi is None or lo is None:
            raise WaveError("a cycle of the output holds no sample")
        amps.append((hi[1] + lo[1]) / 2)
    return float(np.mean(amps))


def lo_figures(t, p, n, tp, tn, power, width):
    """Return the list of (name, value) figures."""
    t0, t1 = last_window(t, width)
    d = p - n
    r = cycles(t, d, t0, t1, "differential output")
    out = mean_peak(t, d, r)
    tank = tp - tn
    tank_pk = mean_peak(t, tank, cycles(t, tank, t0, t1, "tank"))
    ap, an = ac_amplitude(t, p, r), ac_amplitude(t, n, r)
    if ap + an <= 0:
        raise WaveError("single-ended outputs have no AC amplitude")
    pw = time_mean(t, power, r[0], r[-1])
    if pw <= 0:
        raise WaveError(f"mean power {pw:g} W is not positive")
    return [("out_mvpk", out * 1e3),
            ("freq_mhz", frequency(r) * 1e-6),
            ("tank_mvpk", tank_pk * 1e3),
            ("imbalance_pct", 100 * abs(ap - an) / ((ap + an) / 2)),
            ("power_mw", pw * 1e3)]


def figures(argv):
    a = Parser(prog="lo_figures.py", description="Steady-state LO output figures.")
    a.add_argument("--file", required=True, help="wrdata file with a time column")
    a.add_argument("--diff-p", required=True, help="positive output column")
    a.add_argument("--diff-n", required=True, help="negative output column")
    a.add_argument("--tank-p", required=True, help="positive tank column")
    a.add_argument("--tank-n", required=True, help="negative tank column")
    a.add_argument("--power", required=True, help="total power column, W, positive")
    a.add_argument("--window-ns", type=positive, default=200.0,
                   help="last part of the record to measure (default 200)")
    o = a.parse_args(argv)
    cols = [o.diff_p, o.diff_n, o.tank_p, o.tank_n, o.power]
    w = read_wrdata(o.file, cols)
    return lo_figures(w["time"], *(w[c] for c in cols), o.window_ns * 1e-9)


if __name__ == "__main__":
    sys.exit(run_cli(figures))
