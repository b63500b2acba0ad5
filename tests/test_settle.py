import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "settle.py"
grid = functools.partial(waves.grid, seed=2)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
F, A, TAU, T0 = 403e6, 0.3, 100e-9, 50e-9
HALF = 1 / (2 * F)


def startup(tmp_path, t_end):
    t = grid(t_end, 10e-12, 40e-12)
    x = np.clip(t - T0, 0, None)
    v = A * (1 - np.exp(-x / TAU)) * np.sin(2 * math.pi * F * x)
    # microvolt ripple before the step: envelope points far outside the band
    v = np.where(t < T0, 1e-6 * np.sin(2 * math.pi * 97e6 * t), v)
    return write(tmp_path / "startup.txt", {"time": t, "vdiff": v, "other": -v})


@pytest.mark.parametrize("band", [10, 5])
def test_settle_time_matches_exponential(tmp_path, band):
    f = startup(tmp_path, 1.6e-6)
    r, figs = run("--file", f, "--column", "vdiff", "--t-step-ns", T0 * 1e9,
                  "--band-pct", band)
    assert r.returncode == 0, r.stderr
    assert sorted(figs) == ["final_mvpk", "settle_us"]
    assert figs["final_mvpk"] == pytest.approx(A * 1e3, abs=0.05)
    # the envelope enters the band at tau ln(100/band) after the step; the
    # settle point is the first half-cycle peak at or after that time
    exact = TAU * math.log(100 / band)
    assert exact - 0.02e-9 <= figs["settle_us"] * 1e-6 <= exact + HALF + 0.02e-9


def test_final_window_option(tmp_path):
    f = startup(tmp_path, 1.6e-6)
    r, figs = run("--file", f, "--column", "vdiff", "--t-step-ns", 0, "--final-ns", 500)
    assert r.returncode == 0, r.stderr
    exact = T0 + TAU * math.log(10)
    assert exact - 0.02e-9 <= figs["settle_us"] * 1e-6 <= exact + HALF + 0.02e-9


def test_not_yet_steady_fails(tmp_path):
    f = startup(tmp_path, T0 + 2.5 * TAU)
    r, figs = run("--file", f, "--column", "vdiff", "--t-step-ns", T0 * 1e9)
    assert r.returncode != 0
    assert r.stdout == "" and "not steady" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


def test_flat_signal_fails(tmp_path):
    t = grid(1e-6, 10e-12, 40e-12)
    f = write(tmp_path / "flat.txt", {"time": t, "vdiff": np.full_like(t, 0.2)})
    r, _ = run("--file", f, "--column", "vdiff", "--t-step-ns", 50)
    assert r.returncode != 0 and r.stdout == "" and "no oscillation" in r.stderr


def test_decaying_oscillation_fails(tmp_path):
    t = grid(1e-6, 10e-12, 40e-12)
    v = 0.3 * np.exp(-t / 300e-9) * np.sin(2 * math.pi * F * t)
    f = write(tmp_path / "decay.txt", {"time": t, "vdiff": v})
    r, _ = run("--file", f, "--column", "vdiff", "--t-step-ns", 0)
    assert r.returncode != 0 and r.stdout == "" and "not steady" in r.stderr


@pytest.mark.parametrize("ramp_pct, steady", [(1.5, True), (5.0, False)])
def test_final_spread_limit_is_quarter_band(tmp_path, ramp_pct, steady):
    # envelope ramps by ramp_pct over the last 200 ns; limit is 10 % / 4 = 2.5 %
    t = grid(800e-9, 10e-12, 40e-12)
    env = A * (1 + ramp_pct / 100 * np.clip((t - 600e-9) / 200e-9, 0, None))
    f = write(tmp_path / "ramp.txt", {"time": t, "vdiff": env * np.sin(2 * math.pi * F * t)})
    r, figs = run("--file", f, "--column", "vdiff", "--t-step-ns", 0)
    if steady:
        assert r.returncode == 0, r.stderr
        assert figs["final_mvpk"] == pytest.approx(A * 1e3 * (1 + ramp_pct / 200), abs=0.1)
    else:
        assert r.returncode != 0 and r.stdout == "" and "not steady" in r.stderr
