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
from lo_figures import ac_amplitude, divider_slips, duty_worst  # noqa: E402

F = 403.2e6
W = 2 * math.pi * F
P0 = 1.1e-3


def divided(t, ratio=4, duty=0.5, delay=0.3):
    """Divider output: rising edges every `ratio` LO cycles, `delay` cycles late."""
    rises = (np.arange(0, F * t[-1], ratio) + delay) / F
    return waves.square(t, rises, rises + duty * ratio / F)


def lo_case(tmp_path, ap, an, t_end=700e-9, sign=1):
    t = grid(t_end, 5e-12, 25e-12)
    s = np.sin(W * t)
    st = np.sin(W * t + 0.7)
    # start-up power outside the last 300 ns, ripple at F and 2F inside
    ptot = (P0 + 0.9e-3 * np.sin(W * t + 1.0) + 0.3e-3 * np.sin(2 * W * t)
            + np.where(t < t_end - 300e-9, 2e-3, 0.0))
    cols = {"time": t, "lo_p": 0.9 + ap * s, "lo_n": 0.85 - an * s,
            "outp": 0.8 + 0.40 * st, "outn": 0.8 - 0.38 * st, "ptot": sign * ptot,
            "div": divided(t)}
    return write(tmp_path / "lo.txt", cols)


ARGS = ["--diff-p", "lo_p", "--diff-n", "lo_n", "--tank-p", "outp", "--tank-n", "outn",
        "--power", "ptot", "--window-ns", 200, "--div", "div", "--ratio", 4,
        "--sensitivity-mv", 200]


@pytest.mark.parametrize("ap, an", [(0.30, 0.27), (0.27, 0.30)])
def test_lo_figures_known_answers(tmp_path, ap, an):
    r, figs = run("--file", lo_case(tmp_path, ap, an), *ARGS)
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["out_mvpk", "freq_mhz", "tank_mvpk", "imbalance_pct", "power_mw",
                          "div_slips", "div_duty_pct", "div_start_us", "div_cycles"]
    assert figs["out_mvpk"] == pytest.approx((ap + an) * 1e3, abs=0.05)
    assert figs["freq_mhz"] == pytest.approx(F * 1e-6, abs=1e-3)
    assert figs["tank_mvpk"] == pytest.approx(780, abs=0.05)
    assert figs["imbalance_pct"] == pytest.approx(100 * 0.03 / 0.285, abs=0.01)
    # whole-cycle time average removes the ripple; window and sample means do not
    assert figs["power_mw"] == pytest.approx(P0 * 1e3, rel=2e-4)
    assert figs["div_slips"] == 0
    assert figs["div_duty_pct"] == pytest.approx(50, abs=0.05)
    # steady amplitude: the check starts at the first rising crossing of the LO,
    # which the 50 mV offset between lo_p and lo_n moves early
    first = (1 - math.asin(0.05 / (ap + an)) / (2 * math.pi)) / F
    assert figs["div_start_us"] == pytest.approx(first * 1e6, abs=1e-7)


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


# divider: an LO that grows over 100 ns, and a divider output built from its cycles
GROW = 100e-9
SENS = 0.2


def growing(t_end=600e-9):
    t = grid(t_end, 5e-12, 25e-12)
    return t, 0.5 * np.clip(t / GROW, 0, 1) * np.sin(W * t)


def first_checked():
    """Start of the first LO cycle whose half peak to peak exceeds SENS."""
    k = 0
    while True:
        a, b = k / F, (k + 1) / F
        peak = 0.5 * min(1, (a + 0.75 / F) / GROW)
        trough = 0.5 * min(1, (a + 0.25 / F) / GROW)
        if (peak + trough) / 2 > SENS:
            return a
        k += 1


def edges(t_end, ratio=4, delay=0.3, first=0):
    return (np.arange(first, F * t_end - delay, ratio) + delay) / F


def test_clean_divider_has_no_slips():
    t, d = growing()
    rises = edges(t[-1])
    slips, start, span = divider_slips(t, d, waves.square(t, rises, rises + 2 / F), 4, SENS)
    assert slips == 0
    assert start == pytest.approx(first_checked(), abs=1e-12)
    assert span == pytest.approx(F * (t[-1] - start), abs=1)


def test_chatter_below_the_sensitivity_is_not_counted():
    t, d = growing()
    start = first_checked()
    # an edge every LO cycle while the LO is small, then a clean divider
    early = np.arange(0, F * start - 2) / F + 0.3 / F
    rises = np.concatenate([early, edges(t[-1], first=4 * math.ceil(F * start / 4))])
    falls = rises + 0.4 / F
    assert divider_slips(t, d, waves.square(t, rises, falls), 4, SENS)[0] == 0
    # the same record checked from a lower sensitivity sees the chatter
    assert divider_slips(t, d, waves.square(t, rises, falls), 4, 0.02)[0] > 5


@pytest.mark.parametrize("drop", [20, 45])
def test_missing_edge_counts_one(drop):
    t, d = growing()
    rises = np.delete(edges(t[-1]), drop)
    assert divider_slips(t, d, waves.square(t, rises, rises + 2 / F), 4, SENS)[0] == 1


def test_extra_edge_counts_two():
    t, d = growing()
    rises = edges(t[-1])
    glitch = rises[40] + 1.5 / F
    rises = np.sort(np.append(rises, glitch))
    falls = np.where(rises == glitch, glitch + 0.2 / F, rises + 2 / F)
    falls[np.flatnonzero(rises == glitch)[0] - 1] = glitch - 0.3 / F
    assert divider_slips(t, d, waves.square(t, rises, falls), 4, SENS)[0] == 2


def test_divide_by_two_fails_every_interval():
    t, d = growing()
    rises = edges(t[-1], ratio=2)
    slips, start, span = divider_slips(t, d, waves.square(t, rises, rises + 1 / F), 4, SENS)
    assert slips == pytest.approx(span / 2, abs=3)


def test_output_that_stops_fails_at_the_end():
    t, d = growing()
    rises = edges(t[-1])
    rises = rises[rises < t[-1] - 30 / F]
    assert divider_slips(t, d, waves.square(t, rises, rises + 2 / F), 4, SENS)[0] == 1


def test_output_that_starts_late_fails_at_the_start():
    t, d = growing()
    rises = edges(t[-1])
    rises = rises[rises > first_checked() + 9 / F]
    assert divider_slips(t, d, waves.square(t, rises, rises + 2 / F), 4, SENS)[0] == 1


def test_no_output_counts_every_expected_edge():
    t, d = growing()
    slips, start, span = divider_slips(t, d, np.full_like(t, -0.9), 4, SENS)
    assert slips == math.floor(span / 4) and slips > 40


def test_lo_below_the_sensitivity_fails(tmp_path):
    t = grid(600e-9, 5e-12, 25e-12)
    d = 0.15 * np.sin(W * t)
    cols = {"time": t, "lo_p": 0.9 + d / 2, "lo_n": 0.9 - d / 2, "outp": 0.8 + d,
            "outn": 0.8 - d, "ptot": P0 + 0 * t, "div": divided(t)}
    r, _ = run("--file", write(tmp_path / "lo.txt", cols), *ARGS)
    assert r.returncode != 0 and r.stdout == "" and "sensitivity" in r.stderr


@pytest.mark.parametrize("first, second", [(0.44, 0.57), (0.57, 0.44)])
def test_duty_picks_the_period_farthest_from_half(first, second):
    t = grid(200e-9, 5e-12, 25e-12)
    rises = np.arange(10e-9, 200e-9, 10e-9)
    duty = np.full(len(rises), 0.5)
    duty[[6, 14]] = first, second
    # a worse period before the window is left out
    duty[1] = 0.3
    falls = rises + duty * 10e-9
    assert duty_worst(t, waves.square(t, rises, falls), 45e-9, 195e-9) == \
        pytest.approx(0.57, abs=1e-3)
