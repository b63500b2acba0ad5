import sys

import numpy as np

from wavetools import Parser, WaveError, cycles, fmt, frequency, read_wrdata, run_cli

CODES = 512
MID = 256


def read_dc(path):
    """Code, vg and vx of the dc sweep, one row for each code 0..511 in order."""
    w = read_wrdata(path, ["code", "vg", "vx"], scale="v-sweep")
    code = w["code"]
    if len(code) != CODES:
        raise WaveError(f"{path}: {len(code)} codes, expected {CODES}")
    if np.any(np.abs(code - np.arange(CODES)) > 1e-6):
        raise WaveError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return w["vg"], w["vx"]


def plateau(text):
    """CODE:START_NS:END_NS."""
    try:
        code, start, end = text.split(":")
        code, start, end = int(code), float(start), float(end)
    except ValueError:
        raise WaveError(f"plateau '{text}' is not CODE:START_NS:END_NS") from None
    if not 0 <= code < CODES or not 0 <= start < end:
        raise WaveError(f"plateau '{text}' is out of range")
    return code, start * 1e-9, end * 1e-9


def plateau_frequencies(t, v, plateaus):
    """{code: (frequency in the window, second half less first half of it)} in Hz."""
    out = {}
    for code, t0, t1 in plateaus:
        if code in out:
            raise WaveError(f"code {code} has two plateaus")
        if t1 > t[-1] * (1 + 1e-9):
            raise WaveError(f"record ends at {t[-1] * 1e9:g} ns, before the window of"
                            f" code {code} ends at {t1 * 1e9:g} ns")
        middle = (t0 + t1) / 2
        final = frequency(cycles(t, v, t0, t1, f"code {code}"))
        drift = (frequency(cycles(t, v, middle, t1, f"code {code}, second half"))
                 - frequency(cycles(t, v, t0, middle, f"code {code}, first half")))
        out[code] = (final, drift)
    return out


def pchip(x, y, xq):
    """Monotone piecewise cubic through (x, y), x increasing (Fritsch and Carlson)."""
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    m[0], m[-1] = d[0], d[-1]
    k = np.clip(np.searchsorted(x, xq, side="right") - 1, 0, len(x) - 2)
    s = (xq - x[k]) / h[k]
    return (y[k] * (2 * s ** 3 - 3 * s ** 2 + 1) + h[k] * m[k] * (s ** 3 - 2 * s ** 2 + s)
            + y[k + 1] * (-2 * s ** 3 + 3 * s ** 2) + h[k] * m[k + 1] * (s ** 3 - s ** 2))


def code_frequencies(vg, vx, f):
    """Frequency at every code from vg and vx of the dc sweep and the plateau frequencies.

    The upper half moves vg alone and the lower half vx alone, so the frequency is
    taken as the mid-range value plus a term in vg, linear through mid-range and full
    scale, and a term in vx, monotone through the lower half's plateaus.
    """
    top = CODES - 1
    lower = sorted(c for c in f if c < MID)
    if MID not in f or top not in f or len(lower) < 2 or lower[0] != 0:
        raise WaveError(f"plateaus must include codes 0, {MID} and {top} and another"
                        f" code below {MID}")
    if any(c not in (MID, top) and c >= MID for c in f):
        raise WaveError(f"plateaus above {MID} other than {top} are not used")
    if vg[top] - vg[MID] <= 0:
        raise WaveError("vg does not rise from mid-range to full scale")
    slope = (f[top] - f[MID]) / (vg[top] - vg[MID])
    x = [vx[MID]] + [vx[c] for c in reversed(lower)]
    y = [f[MID]] + [f[c] - slope * (vg[c] - vg[MID]) for c in reversed(lower)]
    if np.any(np.diff(x) <= 0):
        raise WaveError("vx of the plateaus does not rise as the code falls")
    varactor = pchip(np.array(x), np.array(y), np.clip(vx, x[0], x[-1])) - f[MID]
    return f[MID] + slope * (vg - vg[MID]) + varactor


def step_figures(fc):
    """Figures from the frequency fc (Hz) at every code; a step is a fall."""
    fall = fc[:-1] - fc[1:]
    k_max = int(np.argmax(np.abs(fall)))
    k_min = int(np.argmin(fall))
    return [("fine_range_mhz", (fc[0] - fc[-1]) * 1e-6),
            ("fine_lower_mhz", (fc[0] - fc[MID]) * 1e-6),
            ("fine_upper_mhz", (fc[MID] - fc[-1]) * 1e-6),
            ("fine_step_max_khz", abs(fall[k_max]) * 1e-3),
            ("fine_step_max_code", k_max),
            ("fine_step_min_khz", fall[k_min] * 1e-3),
            ("fine_step_min_code", k_min)]


def dnl_figures(vg, vx):
    """Differential nonlinearity of each half in units of its own mean step.

    The lower half's steps are the falls of vx (its current through one resistor), the
    upper half's the rises of vg.
    """
    out = []
    for half, steps in (("low", vx[:MID - 1] - vx[1:MID]), ("up", vg[MID + 1:] - vg[MID:-1])):
        mean = np.mean(steps)
        if mean <= 0:
            raise WaveError(f"the {half} half does not move on average")
        dnl = steps / mean - 1
        first = 0 if half == "low" else MID
        out += [(f"dnl_{half}_min_lsb", np.min(dnl)), (f"dnl_{half}_min_code", first + int(np.argmin(dnl))),
                (f"dnl_{half}_max_lsb", np.max(dnl)), (f"dnl_{half}_max_code", first + int(np.argmax(dnl)))]
    return out


def figures(argv):
    p = Parser(prog="fine_steps.py", description="Fine control steps from a dc sweep"
               " and settled plateaus.")
    p.add_argument("--dc", required=True, help="wrdata of the dc sweep: code, vg, vx")
    p.add_argument("--dnl", action="store_true",
                   help="print each half's differential nonlinearity from the dc sweep alone")
    p.add_argument("--tran", help="wrdata of the plateaus, time column")
    p.add_argument("--column", help="signal column, e.g. vdiff")
    p.add_argument("--plateau", action="append", default=[], type=str,
                   help="CODE:START_NS:END_NS of a measuring window, once for each plateau")
    p.add_argument("--csv", help="write code,vg_mv,vx_mv,freq_mhz lines to this file")
    a = p.parse_args(argv)
    vg, vx = read_dc(a.dc)
    if a.dnl:
        return dnl_figures(vg, vx)
    if not a.tran or not a.column:
        raise WaveError("--tran and --column are needed without --dnl")
    w = read_wrdata(a.tran, [a.column])
    found = plateau_frequencies(w["time"], w[a.column], [plateau(s) for s in a.plateau])
    fc = code_frequencies(vg, vx, {c: final for c, (final, _) in found.items()})
    out = step_figures(fc)
    for c, (final, drift) in sorted(found.items()):
        out += [(f"f{c}_mhz", final * 1e-6), (f"drift{c}_khz", drift * 1e-3)]
    if a.csv:
        lines = ["code,vg_mv,vx_mv,freq_mhz"] + [
            f"{k},{fmt(vg[k] * 1e3)},{fmt(vx[k] * 1e3)},{fmt(fc[k] * 1e-6)}"
            for k in range(CODES)]
        try:
            with open(a.csv, "w") as fh:
                fh.write("\n".join(lines) + "\n")
        except OSError as exc:
            raise WaveError(f"cannot write {a.csv}: {exc.strerror or exc}") from None
    return out


if __name__ == "__main__":
    sys.exit(run_cli(figures))
