import sys

import numpy as np

from lo_figures import divider_figures, ratio_type
from wavetools import Parser, WaveError, cycles, frequency, last_window, mean_peak, \
    positive, read_wrdata, run_cli


def fundamental(t, x, rising):
    """Complex peak amplitude of x at the frequency of the whole cycles in `rising`."""
    t0, t1 = rising[0], rising[-1]
    f = frequency(rising)
    n = 64 * (len(rising) - 1)
    ts = np.linspace(t0, t1, n + 1)
    xs = np.interp(ts, t, x)
    return 2 * np.trapezoid(xs * np.exp(-2j * np.pi * f * ts), ts) / (t1 - t0)


def input_capacitance(t, v, i, rising):
    """Capacitance at the fundamental, Im(I / V) / w, with i flowing into the pin."""
    vf = fundamental(t, v, rising)
    if abs(vf) == 0:
        raise WaveError("no LO voltage at the input")
    return float(np.imag(fundamental(t, i, rising) / vf) / (2 * np.pi * frequency(rising)))


def figures(argv):
    a = Parser(prog="divider_figures.py", description="Divider figures behind the buffer.")
    a.add_argument("--file", required=True, help="wrdata file with a time column")
    a.add_argument("--lo-p", required=True, help="positive LO column")
    a.add_argument("--lo-n", required=True, help="negative LO column")
    a.add_argument("--i-p", required=True, help="current into the divider's lo_p pin, A")
    a.add_argument("--i-n", required=True, help="current into the divider's lo_n pin, A")
    a.add_argument("--tank", required=True, help="differential drive at the buffer input")
    a.add_argument("--div", required=True, help="divider output column, less half the rail")
    a.add_argument("--ratio", required=True, type=ratio_type, help="division ratio")
    a.add_argument("--sensitivity-mv", required=True, type=positive,
                   help="LO amplitude, peak differential, from which the divider is checked")
    a.add_argument("--window-ns", type=positive, default=100.0,
                   help="last part of the record for duty, amplitude and capacitance"
                        " (default 100)")
    o = a.parse_args(argv)
    cols = [o.lo_p, o.lo_n, o.i_p, o.i_n, o.tank, o.div]
    w = read_wrdata(o.file, cols)
    t, d = w["time"], w[o.lo_p] - w[o.lo_n]
    width = o.window_ns * 1e-9
    t0, t1 = last_window(t, width)
    rising = cycles(t, d, t0, t1, "LO")
    cin = [input_capacitance(t, w[o.lo_p], w[o.i_p], rising),
           input_capacitance(t, w[o.lo_n], w[o.i_n], rising)]
    tank = w[o.tank]
    out = divider_figures(t, d, w[o.div], o.ratio, o.sensitivity_mv * 1e-3, width)
    return out + [("cin_ff", max(cin) * 1e15),
                  ("lo_mvpk", mean_peak(t, d, rising) * 1e3),
                  ("tank_mvpk", mean_peak(t, tank, cycles(t, tank, t0, t1, "drive")) * 1e3),
                  ("freq_mhz", frequency(rising) * 1e-6)]


if __name__ == "__main__":
    sys.exit(run_cli(figures))
