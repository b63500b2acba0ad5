import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "lo_figures.py"
grid = functools.partial(waves.grid, seed=3)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
sys.path.insert(0, str(SCRIPT.parent))
from lo_figures import ac_amplitude  # noqa: E402

F = 403.2e6
W = 2 * math.pi * F
P0 = 1.1e-3


def lo_case(tmp_path, ap, an, t_end=700e-9, sign=1):
    t = grid(t_end, 5e-12, 25e-12)
    s = np.sin(W * t)
    st = np.sin(W * t + 0.7)
    # start-up power outside the last 300 ns, ripple at F and 2F inside
    ptot = (P0 + 0.9e-3 * np.sin(W * t + 1.0) + 0.3e-3 * np.sin(2 * W * t)
            + np.where(t < t_end - 300e-9, 2e-3, 0.0))
    cols = {"time": t, "lo_p": 0.9 + ap * s, "lo_n": 0.85 - an * s,
            "outp": 0.8 + 0.40 * st, "outn": 0.8 - 0.38 * st, "ptot": sign * ptot}
    return write(tmp_path / "lo.txt", cols)


ARGS = ["--diff-p", "lo_p", "--diff-n", "lo_n", "--tank-p", "outp", "--tank-n", "outn",
        "--power", "ptot", "--window-ns", 200]


@pytest.mark.parametrize("ap, an", [(0.30, 0.27), (0.27, 0.30)])
def test_lo_figures_known_answers(tmp_path, ap, an):
    r, figs = run("--file", lo_case(tmp_path, ap, an), *ARGS)
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["out_mvpk", "freq_mhz", "tank_mvpk", "imbalance_pct", "power_mw"]
    assert figs["out_mvpk"] == pytest.approx((ap + an) * 1e3, abs=0.05)
    assert figs["freq_mhz"] == pytest.approx(F * 1e-6, abs=1e-3)
    assert figs["tank_mvpk"] == pytest.approx(780, abs=0.05)
    assert figs["imbalance_pct"] == pytest.approx(100 * 0.03 / 0.285, abs=0.01)
    # whole-cycle time average removes the ripple; window and sample means do not
    assert figs["power_mw"] == pytest.approx(P0 * 1e3, rel=2e-4)


def test_balanced_output_has_no_imbalance(tmp_path):
    r, figs = run("--file", lo_case(tmp_path, 0.25, 0.25), *ARGS)
    assert r.returncode == 0, r.stderr
    assert figs["imbalance_pct"] == pytest.approx(0, abs=0.01)
    assert figs["out_mvpk"] == pytest.approx(500, abs=0.05)


def test_window_longer_than_record_fails(tmp_path):
    f = lo_case(tmp_path, 0.3, 0.3, t_end=150e-9)
    r, _ = run("--file", f, *ARGS)
    assert r.returncode != 0 and r.stdout == "" and "shorter than" in r.stderr


def test_negative_power_fails(tmp_path):
    r, _ = run("--file", lo_case(tmp_path, 0.3, 0.3, sign=-1), *ARGS)
    assert r.returncode != 0 and r.stdout == "" and "not positive" in r.stderr


def test_ac_amplitude_ignores_dc():
    t = grid(100e-9, 5e-12, 25e-12)
    v = 0.9 + 0.3 * np.sin(W * t)
    r = np.arange(5, 35) / F    # rising crossings of the sine
    assert ac_amplitude(t, v, r) == pytest.approx(0.3, rel=1e-4)
