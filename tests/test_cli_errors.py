import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
F = 403e6
COLS = ["time", "vdiff", "lo_p", "lo_n", "outp", "outn", "ptot", "div", "ip", "in"]


def steady(t, flat=False):
    s = np.zeros_like(t) if flat else np.sin(2 * math.pi * F * t)
    c = np.zeros_like(t) if flat else np.cos(2 * math.pi * F * t)
    div = 0.9 * np.sign(np.sin(2 * math.pi * F / 4 * t - 0.3))
    return {"time": t, "vdiff": 0.3 * s, "lo_p": 0.9 + 0.2 * s, "lo_n": 0.9 - 0.2 * s,
            "outp": 0.8 + 0.15 * s, "outn": 0.8 - 0.15 * s, "ptot": 1e-3 + 0 * s,
            "div": div, "ip": 5e-15 * 0.2 * 2 * math.pi * F * c,
            "in": -5e-15 * 0.2 * 2 * math.pi * F * c}


def text(cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    rows = [" ".join(f"{x:.12e}" for x in row) for row in data]
    return [" " + " ".join(names)] + rows


def tran_lines(flat=False):
    rng = np.random.default_rng(6)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(10e-12, 40e-12, 40000))])
    return text(steady(t[t <= 700e-9], flat))


def noise_lines():
    f = np.logspace(6, 10, 41)
    return text({"frequency": f, "inoise_spectrum": 2e-11 * (f / 1e8) ** -0.5})


def corrupt(lines, how):
    lines = list(lines)
    mid = len(lines) // 2
    fields = lines[mid].split()
    if how == "garbled":
        fields[1] = "1.0e-0x3"
    elif how == "short":
        fields = fields[:-1]
    elif how == "nan":
        fields[1:3] = ["nan", "-nan"][:len(fields) - 1]
    elif how == "few":
        return lines[:2]
    lines[mid] = " ".join(fields)
    return lines


def command(name, tran, noise):
    """CLI of each script; the column of `vdiff`-like signals named first."""
    return {
        "settle": ["settle.py", "--file", tran, "--column", "vdiff", "--t-step-ns", 0,
                   "--final-ns", 200],
        "fsettle": ["freq_settle.py", "--file", tran, "--column", "vdiff", "--t-step-ns", 0,
                    "--final-ns", 200, "--window-ns", 25],
        "lo": ["lo_figures.py", "--file", tran, "--diff-p", "lo_p", "--diff-n", "lo_n",
               "--tank-p", "outp", "--tank-n", "outn", "--power", "ptot",
               "--window-ns", 200, "--div", "div", "--ratio", 4, "--sensitivity-mv", 200],
        "divider": ["divider_figures.py", "--file", tran, "--lo-p", "lo_p", "--lo-n", "lo_n",
                    "--i-p", "ip", "--i-n", "in", "--tank", "vdiff", "--div", "div",
                    "--ratio", 4, "--sensitivity-mv", 200, "--window-ns", 100],
        "trim": ["trim_figures.py", "--file", tran, "--column", "vdiff", "--first-ns", 100,
                 "--step-ns", 100, "--window-ns", 50, "--codes", 4],
        "pn": ["phase_noise.py", "--noise", noise, "--column", "inoise_spectrum",
               "--tran", tran, "--tran-column", "vdiff", "--window-ns", 200,
               "--rp-ohm", 4060, "--q", 7.7, "--offset-hz", 200e3],
    }[name]


def run(cmd):
    return subprocess.run([sys.executable, str(SCRIPTS / cmd[0]), *map(str, cmd[1:])],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("cli")
    return d, tran_lines(), noise_lines()


NAMES = ["settle", "fsettle", "lo", "divider", "trim", "pn"]


def put(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name", NAMES)
def test_valid_input_passes(base, name):
    d, tran, noise = base
    r = run(command(name, put(d / "t.txt", tran), put(d / "n.txt", noise)))
    assert r.returncode == 0, r.stderr
    assert r.stderr == "" and len(r.stdout.splitlines()) >= 2


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("how, message", [
    ("missing file", "cannot read"),
    ("missing column", "no column 'vdiff'"),
    ("garbled", "non-numeric field '1.0e-0x3'"),
    ("short", "fields, the header has"),
    ("nan", "is NaN"),
    ("few", "need at least"),
    ("flat", ""),
])
def test_bad_transient_fails(base, tmp_path, name, how, message):
    _, tran, noise = base
    if how == "flat":
        tran = tran_lines(flat=True)
    elif how == "missing column":
        tran = [tran[0].replace("vdiff", "vdif").replace("lo_p", "lo_q")] + tran[1:]
    elif how != "missing file":
        tran = corrupt(tran, how)
    t = tmp_path / "t.txt" if how == "missing file" else put(tmp_path / "t.txt", tran)
    r = run(command(name, t, put(tmp_path / "n.txt", noise)))
    assert r.returncode != 0
    assert r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1 and "error" in r.stderr
    if name in ("lo", "divider") and how == "missing column":
        message = "no column 'lo_p'"
    assert message in r.stderr


@pytest.mark.parametrize("how, message", [("garbled", "non-numeric"), ("nan", "is NaN"),
                                          ("short", "fields"), ("few", "need at least")])
def test_bad_noise_file_fails(base, tmp_path, how, message):
    _, tran, noise = base
    r = run(command("pn", put(tmp_path / "t.txt", tran),
                    put(tmp_path / "n.txt", corrupt(noise, how))))
    assert r.returncode != 0 and r.stdout == "" and message in r.stderr


@pytest.mark.parametrize("name", NAMES)
def test_usage_error_is_one_line(base, name):
    d, tran, noise = base
    cmd = command(name, put(d / "t.txt", tran), put(d / "n.txt", noise))
    r = run(cmd[:3])
    assert r.returncode != 0 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1
