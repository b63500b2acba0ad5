import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "freq_settle.py"
grid = functools.partial(waves.grid, seed=7)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
F, A, TAU, T0 = 400e6, 0.3, 100e-9, 200e-9
WINDOW = 25e-9


def tone(tmp_path, t_end, deviation):
    """Sine whose frequency is F (1 + deviation(t)), phase integrated on a fine grid."""
    t = grid(t_end, 10e-12, 40e-12)
    fine = np.linspace(0, t_end, int(t_end / 2e-12) + 1)
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(fine) * F
                                              * (1 + deviation(fine[1:])))])
    v = A * np.sin(2 * math.pi * np.interp(t, fine, cycles) + 0.2)
    return write(tmp_path / "settle.txt", {"time": t, "vdiff": v, "other": -v})


def exponential(start):
    return lambda t: np.where(t < T0, start, start * np.exp(-(t - T0) / TAU))


def bump(t, at, height, width=40e-9):
    return np.where((t >= at) & (t < at + width), height, 0.0)


def args(path, *extra):
    return ["--file", path, "--column", "vdiff", "--t-step-ns", T0 * 1e9, *extra]


@pytest.mark.parametrize("start", [-0.05, 0.05, -0.02])
@pytest.mark.parametrize("t_step", [T0, 0.0])
def test_settle_time_matches_exponential(tmp_path, start, t_step):
    r, figs = run("--file", tone(tmp_path, 2.5e-6, exponential(start)), "--column", "vdiff",
                  "--t-step-ns", t_step * 1e9)
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["settle_us", "final_mhz"]
    assert figs["final_mhz"] == pytest.approx(F * 1e-6, abs=1e-4)
    # the deviation enters the 0.1 % band tau ln(|start| / 0.001) after T0;
    # the window means bracket that by one window either side
    exact = T0 - t_step + TAU * math.log(abs(start) / 1e-3)
    assert exact - WINDOW - 3e-9 <= figs["settle_us"] * 1e-6 <= exact + WINDOW + 3e-9


def test_band_option(tmp_path):
    path = tone(tmp_path, 2.5e-6, exponential(-0.05))
    r, figs = run(*args(path, "--band-pct", 1))
    assert r.returncode == 0, r.stderr
    exact = TAU * math.log(0.05 / 0.01)
    assert exact - WINDOW - 3e-9 <= figs["settle_us"] * 1e-6 <= exact + WINDOW + 3e-9


@pytest.mark.parametrize("early, late, settled_at", [
    (0.004, -0.0006, 0.6e-6),
    (0.0006, -0.004, 1.2e-6),
    (-0.004, 0.0006, 0.6e-6),
])
def test_last_excursion_out_of_band_counts(tmp_path, early, late, settled_at):
    # settled from the start; a 40 ns excursion at 0.6 us and another at 1.2 us,
    # one outside the 0.1 % band and one inside it
    path = tone(tmp_path, 2.5e-6, lambda t: bump(t, 0.6e-6, early) + bump(t, 1.2e-6, late))
    r, figs = run("--file", path, "--column", "vdiff", "--t-step-ns", 0)
    assert r.returncode == 0, r.stderr
    end = settled_at + 40e-9
    assert end - WINDOW <= figs["settle_us"] * 1e-6 <= end + WINDOW


@pytest.mark.parametrize("t_step", [0.0, 300e-9])
def test_steady_tone_settles_at_its_first_cycle(tmp_path, t_step):
    r, figs = run("--file", tone(tmp_path, 2.0e-6, lambda t: 0 * t), "--column", "vdiff",
                  "--t-step-ns", t_step * 1e9)
    assert r.returncode == 0, r.stderr
    assert 0 <= figs["settle_us"] * 1e-6 <= 1 / F
    assert figs["final_mhz"] == pytest.approx(F * 1e-6, abs=1e-4)


@pytest.mark.parametrize("ramp_ppm, flat", [(300, True), (-300, True), (800, False),
                                            (-800, False)])
def test_final_drift_limit_is_quarter_band(tmp_path, ramp_ppm, flat):
    # frequency ramps by ramp_ppm over the last 1 us, so the halves differ by
    # half of it; the limit is 0.1 % / 4 = 250 ppm
    ramp = lambda t: ramp_ppm * 1e-6 * np.clip((t - 1.5e-6) / 1e-6, 0, None)  # noqa: E731
    r, figs = run("--file", tone(tmp_path, 2.5e-6, ramp), "--column", "vdiff",
                  "--t-step-ns", 0)
    if flat:
        assert r.returncode == 0, r.stderr
        assert figs["final_mhz"] == pytest.approx(F * 1e-6 * (1 + ramp_ppm * 5e-7), abs=2e-4)
    else:
        assert r.returncode != 0 and r.stdout == "" and "not flat" in r.stderr
        assert len(r.stderr.strip().splitlines()) == 1


def test_still_settling_fails(tmp_path):
    r, _ = run(*args(tone(tmp_path, 0.8e-6, exponential(-0.05)), "--final-ns", 500))
    assert r.returncode != 0 and r.stdout == "" and "not flat" in r.stderr


def test_flat_signal_fails(tmp_path):
    t = grid(2e-6, 10e-12, 40e-12)
    path = write(tmp_path / "flat.txt", {"time": t, "vdiff": np.full_like(t, 0.2)})
    r, _ = run(*args(path))
    assert r.returncode != 0 and r.stdout == "" and "no oscillation" in r.stderr


def test_oscillation_that_stops_fails(tmp_path):
    t = grid(2.5e-6, 10e-12, 40e-12)
    v = np.where(t < 1.2e-6, A * np.sin(2 * math.pi * F * t), 0.05)
    path = write(tmp_path / "stops.txt", {"time": t, "vdiff": v})
    r, _ = run(*args(path))
    assert r.returncode != 0 and r.stdout == "" and "no oscillation" in r.stderr


def test_step_inside_final_window_fails(tmp_path):
    path = tone(tmp_path, 2.5e-6, lambda t: 0 * t)
    r, _ = run("--file", path, "--column", "vdiff", "--t-step-ns", 2000)
    assert r.returncode != 0 and r.stdout == "" and "inside the final" in r.stderr


def test_record_shorter_than_final_window_fails(tmp_path):
    path = tone(tmp_path, 0.8e-6, lambda t: 0 * t)
    r, _ = run(*args(path))
    assert r.returncode != 0 and r.stdout == "" and "shorter than" in r.stderr


@pytest.mark.parametrize("body, message", [
    (None, "cannot read"),
    (" time vdiff\n0 0.1\n1e-9 x0.2\n2e-9 0.3\n", "non-numeric field 'x0.2'"),
    (" time vdiff\n0 0.1\n1e-9\n2e-9 0.3\n", "fields, the header has"),
    (" time vdif\n0 0.1\n1e-9 0.2\n", "no column 'vdiff'"),
    (" time vdiff\n0 0.1\n1e-9 nan\n2e-9 0.3\n", "is NaN"),
    ("", "empty"),
])
def test_missing_or_garbled_input_fails(tmp_path, body, message):
    path = tmp_path / "in.txt"
    if body is not None:
        path.write_text(body)
    r, _ = run(*args(path))
    assert r.returncode != 0 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1 and message in r.stderr
