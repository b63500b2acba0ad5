import argparse
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 2
MIN_CYCLES = 2


class WaveError(Exception):
    """An input file or a waveform that cannot give a figure."""


def read_wrdata(path, names, scale="time"):
    """Read the scale column and the named columns of a wrdata file.

    Returns a dict name -> float array, the scale included.  Raises
    WaveError on a missing file, a missing column, a row of the wrong length,
    a non-numeric field, a NaN or infinite value in a returned column, a
    decreasing scale, or fewer than MIN_ROWS rows.
    """
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise WaveError(f"cannot read {path}: {exc.strerror or exc}") from None
    rows = [line.split() for line in text.splitlines()]
    lines = [n + 1 for n, row in enumerate(rows) if row]
    rows = [row for row in rows if row]
    if not rows:
        raise WaveError(f"{path}: empty file")
    header, body = rows[0], rows[1:]
    if header[0] != scale:
        raise WaveError(f"{path}: first column is '{header[0]}', expected '{scale}'"
                        " (write with wr_singlescale and wr_vecnames)")
    for line, row in zip(lines[1:], body):
        if len(row) != len(header):
            raise WaveError(f"{path}: line {line} has {len(row)} fields,"
                            f" the header has {len(header)}")
    if len(body) < MIN_ROWS:
        raise WaveError(f"{path}: {len(body)} data rows, need at least {MIN_ROWS}")
    try:
        data = np.array(body, dtype=float)
    except ValueError:
        for line, row in zip(lines[1:], body):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise WaveError(f"{path}: line {line}: non-numeric field"
                                    f" '{field}'") from None
        raise WaveError(f"{path}: cannot parse the data rows") from None
    out = {}
    for name in [scale] + [n for n in names if n != scale]:
        if name not in header:
            raise WaveError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        col = data[:, header.index(name)]
        bad = np.flatnonzero(~np.isfinite(col))
        if bad.size:
            raise WaveError(f"{path}: line {lines[1 + bad[0]]}: column '{name}'"
                            " is NaN or infinite")
        out[name] = col
    if np.any(np.diff(out[scale]) < 0):
        raise WaveError(f"{path}: column '{scale}' decreases")
    return out


def crossings(t, v):
    """Linearly interpolated zero crossings of v(t): (rising, falling) times.

    A sample equal to zero counts as positive, so crossings alternate.
    """
    pos = v >= 0
    i = np.flatnonzero(pos[:-1] != pos[1:])
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = pos[i + 1]
    return tc[up], tc[~up]


def _vertex(t, y, i):
    """Time and value of the maximum of the parabola through samples i-1..i+1."""
    a, b = t[i - 1] - t[i], t[i + 1] - t[i]
    if a >= 0 or b <= 0:
        return t[i], y[i]
    sa, sb = (y[i - 1] - y[i]) / a, (y[i + 1] - y[i]) / b
    c2 = (sb - sa) / (b - a)
    if c2 >= 0:
        return t[i], y[i]
    c1 = sa - c2 * a
    x = -c1 / (2 * c2)
    return t[i] + x, y[i] - c1 * c1 / (4 * c2)


def maximum(t, y, t0, t1):
    """Time and value of the maximum of y over samples strictly inside (t0, t1).

    The sample maximum is refined by a parabola through its neighbours when
    both lie inside the interval.  Returns None when no sample is inside.
    """
    lo = np.searchsorted(t, t0, side="right")
    hi = np.searchsorted(t, t1, side="left")
    if hi <= lo:
        return None
    i = lo + int(np.argmax(y[lo:hi]))
    if lo < i < hi - 1:
        return _vertex(t, y, i)
    return t[i], y[i]


def half_cycle_peaks(t, v):
    """Peak |v| of every complete half-cycle (between successive crossings).

    Returns (times, peaks) as arrays, in time order.
    """
    rising, falling = crossings(t, v)
    tc = np.sort(np.concatenate([rising, falling]))
    av = np.abs(v)
    found = [maximum(t, av, a, b) for a, b in zip(tc[:-1], tc[1:])]
    found = [p for p in found if p is not None]
    if not found:
        return np.empty(0), np.empty(0)
    tp, ap = np.array(found).T
    return tp, ap


def last_window(t, width):
    """(start, end) of the last `width` seconds of the record."""
    if width <= 0:
        raise WaveError("window must be positive")
    if t[-1] - width < t[0]:
        raise WaveError(f"record of {(t[-1] - t[0]) * 1e9:g} ns is shorter than"
                        f" the {width * 1e9:g} ns window")
    return t[-1] - width, t[-1]


def inside(x, t0, t1):
    """Elements of x with t0 <= x <= t1."""
    return x[(x >= t0) & (x <= t1)]


def cycles(t, v, t0, t1, what="signal"):
    """Rising crossings of v inside [t0, t1]; at least MIN_CYCLES whole cycles."""
    r = inside(crossings(t, v)[0], t0, t1)
    if len(r) < MIN_CYCLES + 1:
        raise WaveError(f"{what}: {len(r)} rising zero crossings between"
                        f" {t0 * 1e9:g} and {t1 * 1e9:g} ns, need {MIN_CYCLES + 1}")
    return r


def frequency(rising):
    """Frequency from rising crossing times: cycles / (last - first)."""
    return (len(rising) - 1) / (rising[-1] - rising[0])


def mean_peak(t, v, rising):
    """Mean half-cycle peak |v| over the whole cycles spanned by `rising`."""
    tp, ap = half_cycle_peaks(t, v)
    sel = (tp >= rising[0]) & (tp <= rising[-1])
    if not np.any(sel):
        raise WaveError("no half-cycle peak inside the measured cycles")
    return float(np.mean(ap[sel]))


def time_mean(t, y, t0, t1):
    """Time average of y over [t0, t1]: trapezoidal integral / (t1 - t0)."""
    ts = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    ys = np.interp(ts, t, y)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (t1 - t0))


def positive(text):
    """argparse type: a finite float > 0."""
    try:
        x = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'") from None
    if not np.isfinite(x) or x <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: '{text}'")
    return x


class Parser(argparse.ArgumentParser):
    """ArgumentParser whose usage errors are one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def fmt(x):
    """Plain decimal, nine significant digits, no exponent."""
    if isinstance(x, (int, np.integer)):
        return str(int(x))
    return np.format_float_positional(float(x), precision=9, unique=False,
                                      fractional=False, trim="-")


def run_cli(figures, argv=None):
    """Run figures(argv) -> [(name, value)], print `name = value` lines.

    Returns the exit status: 0, or 1 after a one-line error on stderr.
    """
    prog = Path(sys.argv[0]).name
    try:
        out = figures(argv)
        for name, value in out:
            if not np.isfinite(value):
                raise WaveError(f"figure {name} is not finite")
    except WaveError as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {fmt(value)}")
    return 0
