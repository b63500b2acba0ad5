import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "divider_figures.py"
grid = functools.partial(waves.grid, seed=7)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
F = 450e6
W = 2 * math.pi * F
A = 0.26          # a side, so 520 mV peak differential
G = 20e-6         # a conductance a side, which must not read as capacitance


def bench_case(tmp_path, cp, cn, t_end=300e-9):
    t = grid(t_end, 5e-12, 20e-12)
    env = np.clip((t - 15e-9) / 40e-9, 0, 1)
    s, c = env * np.sin(W * t), env * np.cos(W * t)
    rises = (np.arange(0, F * t_end - 1, 4) + 0.6) / F
    cols = {"time": t, "lo_p": 1.38 + A * s, "lo_n": 1.38 - A * s,
            "ip": cp * A * W * c + G * A * s, "in": -cn * A * W * c - G * A * s,
            "tank": 0.18 * s, "div": waves.square(t, rises, rises + 2 / F)}
    return write(tmp_path / "divider.txt", cols)


ARGS = ["--lo-p", "lo_p", "--lo-n", "lo_n", "--i-p", "ip", "--i-n", "in", "--tank", "tank",
        "--div", "div", "--ratio", 4, "--sensitivity-mv", 200, "--window-ns", 100]


@pytest.mark.parametrize("cp, cn", [(6e-15, 9e-15), (9e-15, 6e-15)])
def test_known_answers(tmp_path, cp, cn):
    r, figs = run("--file", bench_case(tmp_path, cp, cn), *ARGS)
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["div_slips", "div_duty_pct", "div_start_us", "div_cycles",
                          "cin_ff", "lo_mvpk", "tank_mvpk", "freq_mhz"]
    assert figs["div_slips"] == 0
    assert figs["div_duty_pct"] == pytest.approx(50, abs=0.05)
    assert figs["cin_ff"] == pytest.approx(9, abs=0.05)
    assert figs["lo_mvpk"] == pytest.approx(2 * A * 1e3, abs=0.1)
    assert figs["tank_mvpk"] == pytest.approx(180, abs=0.1)
    assert figs["freq_mhz"] == pytest.approx(F * 1e-6, abs=1e-3)
    # the check starts in the 40 ns growth, where the LO first exceeds 200 mV
    assert 15 + 40 * 0.2 / 0.52 <= figs["div_start_us"] * 1e3 <= 15 + 40 * 0.2 / 0.52 + 2.3


def test_divide_by_two_is_caught(tmp_path):
    f = bench_case(tmp_path, 6e-15, 6e-15)
    text = f.read_text().splitlines()
    cols = dict(zip(text[0].split(), np.loadtxt(text[1:]).T))
    rises = (np.arange(0, F * 300e-9 - 1, 2) + 0.6) / F
    cols["div"] = waves.square(cols["time"], rises, rises + 1 / F)
    r, figs = run("--file", write(tmp_path / "half.txt", cols), *ARGS)
    assert r.returncode == 0, r.stderr
    assert figs["div_slips"] > 40


def test_window_without_lo_fails(tmp_path):
    r, _ = run("--file", bench_case(tmp_path, 6e-15, 6e-15, t_end=60e-9), *ARGS)
    assert r.returncode != 0 and r.stdout == "" and "shorter than" in r.stderr


@pytest.mark.parametrize("ratio", ["1", "9", "four"])
def test_bad_ratio_fails(tmp_path, ratio):
    args = [str(a) for a in ARGS]
    args[args.index("--ratio") + 1] = ratio
    r, _ = run("--file", bench_case(tmp_path, 6e-15, 6e-15), *args)
    assert r.returncode != 0 and r.stdout == "" and "ratio" in r.stderr
