import re
import subprocess
import sys

import numpy as np


def grid(t_end, lo, hi, seed):
    """Non-uniform time steps between lo and hi, from 0 to t_end."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(lo, hi, int(t_end / lo) + 10))])
    return np.append(t[t < t_end], t_end)


def write(path, cols):
    """A wrdata file with a header of names."""
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<16}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack([cols[n] for n in names]), fmt="%.12e")
    return path


def run(script, *args):
    """Run a script; return the process and its figures, every line parsed."""
    r = subprocess.run([sys.executable, str(script), *map(str, args)],
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert m, f"bad output line {line!r}"
        figs[m[1]] = float(m[2])
    return r, figs


def square(t, rises, falls, level=0.9, edge=20e-12):
    """+level from each rise to the next fall, -level otherwise, with linear edges."""
    events = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    knots, values, state = [t[0]], [-level], -level
    for x, sign in events:
        knots += [x - edge / 2, x + edge / 2]
        values += [state, sign * level]
        state = sign * level
    knots.append(t[-1])
    values.append(state)
    return np.interp(t, knots, values)
