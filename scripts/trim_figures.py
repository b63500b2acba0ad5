import sys

import numpy as np

from wavetools import Parser, WaveError, cycles, fmt, frequency, positive, \
    read_wrdata, run_cli


def code_frequencies(t, v, first, step, width, codes):
    """Frequency (Hz) of each code, from the last `width` of its step."""
    if width > step:
        raise WaveError("window is longer than the step")
    end = first + codes * step
    if end > t[-1] * (1 + 1e-9):
        raise WaveError(f"record ends at {t[-1] * 1e9:g} ns, before the last"
                        f" code ends at {end * 1e9:g} ns")
    freqs = []
    for k in range(codes):
        t1 = first + (k + 1) * step
        freqs.append(frequency(cycles(t, v, t1 - width, t1, f"code {k}")))
    return np.array(freqs)


def trim_figures(f, target):
    """Figures from the per-code frequencies f (Hz)."""
    fall = f[:-1] - f[1:]
    k = int(np.argmin(np.abs(f - target)))
    return [("f0_mhz", f[0] * 1e-6),
            (f"f{len(f) - 1}_mhz", f[-1] * 1e-6),
            ("inband_mhz", f[k] * 1e-6),
            ("inband_code", k),
            ("step_max_mhz", np.max(np.abs(fall)) * 1e-6),
            ("step_min_mhz", np.min(fall) * 1e-6)]


def figures(argv):
    p = Parser(prog="trim_figures.py", description="Trim sweep frequency figures.")
    p.add_argument("--file", required=True, help="wrdata file with a time column")
    p.add_argument("--column", required=True, help="signal column, e.g. vdiff")
    p.add_argument("--first-ns", required=True, type=float, help="start of code 0")
    p.add_argument("--step-ns", type=positive, default=80.0, help="time per code (default 80)")
    p.add_argument("--window-ns", type=positive, default=50.0,
                   help="last part of each step to measure (default 50)")
    p.add_argument("--codes", type=int, default=64, help="number of codes (default 64)")
    p.add_argument("--target-mhz", type=positive, default=403.5,
                   help="in-band target (default 403.5)")
    p.add_argument("--csv", help="write code,freq_mhz lines to this file")
    a = p.parse_args(argv)
    if a.codes < 2:
        raise WaveError("need at least 2 codes")
    w = read_wrdata(a.file, [a.column])
    f = code_frequencies(w["time"], w[a.column], a.first_ns * 1e-9, a.step_ns * 1e-9,
                         a.window_ns * 1e-9, a.codes)
    out = trim_figures(f, a.target_mhz * 1e6)
    if a.csv:
        lines = ["code,freq_mhz"] + [f"{k},{fmt(x * 1e-6)}" for k, x in enumerate(f)]
        try:
            with open(a.csv, "w") as fh:
                fh.write("\n".join(lines) + "\n")
        except OSError as exc:
            raise WaveError(f"cannot write {a.csv}: {exc.strerror or exc}") from None
    return out


if __name__ == "__main__":
    sys.exit(run_cli(figures))
