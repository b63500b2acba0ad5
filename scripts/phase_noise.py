import math
import sys

import numpy as np

from wavetools import Parser, WaveError, cycles, frequency, last_window, mean_peak, \
    positive, read_wrdata, run_cli


def noise_at(f, i_n, f0):
    """i_n at f0 by linear interpolation of log(i_n) against log(f)."""
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise WaveError("noise frequencies must be positive and increasing")
    if np.any(i_n <= 0):
        raise WaveError("noise density must be positive")
    if not f[0] <= f0 <= f[-1]:
        raise WaveError(f"f0 = {f0 * 1e-6:g} MHz is outside the noise sweep"
                        f" {f[0] * 1e-6:g}..{f[-1] * 1e-6:g} MHz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(i_n))))


def phase_noise(f0, amp, i_n, rp, q, df):
    """L(df) in dBc/Hz."""
    z = rp * f0 / (2 * q * df)
    return 10 * math.log10(i_n ** 2 * z ** 2 / amp ** 2)


def offset_name(df):
    """pn_200k_dbc for 200e3; a fractional kHz value uses p for the point."""
    return f"pn_{df / 1e3:g}k_dbc".replace(".", "p")


def figures(argv):
    p = Parser(prog="phase_noise.py", description="Leeson-form phase-noise estimate.")
    p.add_argument("--noise", required=True, help="wrdata .noise file (frequency scale)")
    p.add_argument("--column", required=True, help="noise density column, A/sqrt(Hz)")
    p.add_argument("--tran", required=True, help="wrdata transient file (time scale)")
    p.add_argument("--tran-column", required=True, help="differential tank column")
    p.add_argument("--window-ns", type=positive, default=200.0,
                   help="last part of the transient to measure (default 200)")
    p.add_argument("--rp-ohm", type=positive, required=True, help="tank parallel resistance")
    p.add_argument("--q", type=positive, required=True, help="tank quality factor")
    p.add_argument("--offset-hz", type=positive, default=200e3, help="offset (default 200e3)")
    a = p.parse_args(argv)
    w = read_wrdata(a.tran, [a.tran_column])
    nz = read_wrdata(a.noise, [a.column], scale="frequency")
    t, v = w["time"], w[a.tran_column]
    t0, t1 = last_window(t, a.window_ns * 1e-9)
    r = cycles(t, v, t0, t1, a.tran_column)
    f0, amp = frequency(r), mean_peak(t, v, r)
    i_n = noise_at(nz["frequency"], nz[a.column], f0)
    return [(offset_name(a.offset_hz), phase_noise(f0, amp, i_n, a.rp_ohm, a.q, a.offset_hz)),
            ("f0_mhz", f0 * 1e-6),
            ("amp_mvpk", amp * 1e3),
            ("in_pa_rthz", i_n * 1e12)]


if __name__ == "__main__":
    sys.exit(run_cli(figures))
