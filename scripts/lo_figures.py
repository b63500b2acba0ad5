import argparse
import math
import sys

import numpy as np

from wavetools import Parser, WaveError, crossings, cycles, frequency, last_window, \
    maximum, mean_peak, positive, read_wrdata, run_cli, time_mean


def ac_amplitude(t, v, rising):
    """Half the peak-to-peak of v per cycle between rising crossings, averaged."""
    amps = []
    for a, b in zip(rising[:-1], rising[1:]):
        hi, lo = maximum(t, v, a, b), maximum(t, -v, a, b)
        if hi is None or lo is None:
            raise WaveError("a cycle of the output holds no sample")
        amps.append((hi[1] + lo[1]) / 2)
    return float(np.mean(amps))


def lo_phase(t, d):
    """Rising crossings of d and the LO phase in cycles at any time (interpolated)."""
    rising = crossings(t, d)[0]
    if len(rising) < 2:
        raise WaveError("the LO has fewer than two rising crossings")
    return rising, lambda x: np.interp(x, rising, np.arange(len(rising), dtype=float))


def divider_slips(t, d, div, ratio, sensitivity):
    """Missing or extra divider edges from the first LO cycle above the sensitivity.

    d is the LO (lo_p - lo_n) and div the divider output less half its rail.
    The check starts at the first LO cycle whose amplitude (half its peak to
    peak) exceeds the sensitivity, and runs to the last rising LO crossing,
    which stands for the end of the record.  After
    that start, every interval between rising div edges must span `ratio` LO
    cycles, to the nearest cycle, so that a drift of the output delay below half
    a cycle is not taken for a slip.  The first div edge must follow the start
    within ratio + 1 cycles (ratio clock edges and an output delay below one
    cycle), and the end must lie within ratio + 0.5 cycles of the last div edge.  Each interval and each end that fails counts one; with no
    div edge after the start, every expected edge counts.
    Returns (slips, start time, LO cycles checked).
    """
    rising, phase = lo_phase(t, d)
    start = None
    for a, b in zip(rising[:-1], rising[1:]):
        hi, lo = maximum(t, d, a, b), maximum(t, -d, a, b)
        if hi is None or lo is None:
            raise WaveError("an LO cycle holds no sample")
        if (hi[1] + lo[1]) / 2 > sensitivity:
            start = a
            break
    if start is None:
        raise WaveError(f"no LO cycle exceeds the {sensitivity * 1e3:g} mV sensitivity")
    end = rising[-1]
    edges = crossings(t, div)[0]
    edges = edges[(edges > start) & (edges <= end)]
    span = float(phase(end) - phase(start))
    if len(edges) == 0:
        return max(1, math.floor(span / ratio)), start, span
    steps = np.rint(np.diff(phase(edges)))
    slips = int(np.count_nonzero(steps != ratio))
    slips += int(phase(edges[0]) - phase(start) > ratio + 1)
    slips += int(phase(end) - phase(edges[-1]) > ratio + 0.5)
    return slips, start, span


def duty_worst(t, div, t0, t1):
    """Duty cycle of the whole div periods in [t0, t1] farthest from 50 %."""
    up, down = crossings(t, div)
    up = up[(up >= t0) & (up <= t1)]
    if len(up) < 2:
        raise WaveError(f"divider output: {len(up)} rising edges between {t0 * 1e9:g}"
                        f" and {t1 * 1e9:g} ns, need 2")
    duties = []
    for a, b in zip(up[:-1], up[1:]):
        fall = down[(down > a) & (down < b)]
        if len(fall) != 1:
            raise WaveError(f"divider output: {len(fall)} falling edges in the period"
                            f" from {a * 1e9:g} ns")
        duties.append((fall[0] - a) / (b - a))
    duties = np.array(duties)
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def divider_figures(t, d, div, ratio, sensitivity, width):
    """Slips over the record and the worst duty of the last window."""
    slips, start, span = divider_slips(t, d, div, ratio, sensitivity)
    t0, t1 = last_window(t, width)
    return [("div_slips", slips),
            ("div_duty_pct", 100 * duty_worst(t, div, t0, t1)),
            ("div_start_us", start * 1e6),
            ("div_cycles", span)]


def ratio_type(text):
    """argparse type: a division ratio from 2 to 8."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: '{text}'") from None
    if not 2 <= n <= 8:
        raise argparse.ArgumentTypeError(f"ratio must be 2 to 8: '{text}'")
    return n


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
    a.add_argument("--div", required=True, help="divider output column, less half the rail")
    a.add_argument("--ratio", required=True, type=ratio_type, help="division ratio")
    a.add_argument("--sensitivity-mv", required=True, type=positive,
                   help="LO amplitude, peak differential, from which the divider is checked")
    o = a.parse_args(argv)
    cols = [o.diff_p, o.diff_n, o.tank_p, o.tank_n, o.power, o.div]
    w = read_wrdata(o.file, cols)
    t = w["time"]
    out = lo_figures(t, *(w[c] for c in cols[:5]), o.window_ns * 1e-9)
    return out + divider_figures(t, w[o.diff_p] - w[o.diff_n], w[o.div], o.ratio,
                                 o.sensitivity_mv * 1e-3, o.window_ns * 1e-9)


if __name__ == "__main__":
    sys.exit(run_cli(figures))
