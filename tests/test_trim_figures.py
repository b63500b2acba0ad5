import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trim_figures.py"
grid = functools.partial(waves.grid, seed=4)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
T0, STEP, WIN, CODES = 30e-9, 20e-9, 12e-9, 64
# a 12 ns window holds only ~5 cycles; linear crossing interpolation on
# 10-40 ps steps leaves up to ~2 kHz of error, far below the 0.1 MHz
# differences the tests must resolve
TOL = 5e-3


def code_freqs(big, rise):
    """MHz per code: 0.69 MHz falls, two large falls and two rises placed as given."""
    fall = np.full(CODES - 1, 0.69)
    fall[[10, 50]] = big
    fall[[20, 45]] = rise
    return 425.0 - np.concatenate([[0.0], np.cumsum(fall)])


def chirp(tmp_path, f_mhz):
    """Piecewise-constant frequency: 300 MHz before T0; in step k, f_k + 5 MHz
    for the first STEP - WIN, then f_k; the phase is continuous."""
    edges, freqs = [0.0, T0], [300e6]
    for f in f_mhz * 1e6:
        edges += [edges[-1] + STEP - WIN, edges[-1] + STEP]
        freqs += [f + 5e6, f]
    edges, freqs = np.array(edges), np.array(freqs)
    phase0 = np.concatenate([[0.0], np.cumsum(freqs * np.diff(edges))])
    t = grid(edges[-1], 10e-12, 40e-12)
    seg = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(freqs) - 1)
    v = 0.2 * np.sin(2 * math.pi * (phase0[seg] + freqs[seg] * (t - edges[seg])) + 0.4)
    return write(tmp_path / "trim.txt", {"time": t, "vdiff": v})


ARGS = ["--column", "vdiff", "--first-ns", T0 * 1e9, "--step-ns", STEP * 1e9,
        "--window-ns", WIN * 1e9, "--codes", CODES]


@pytest.mark.parametrize("big, rise", [((1.4, 1.2), (-0.3, -0.1)),
                                       ((1.2, 1.4), (-0.1, -0.3))])
def test_trim_known_frequencies(tmp_path, big, rise):
    f = code_freqs(big, rise)
    csv = tmp_path / "trim.csv"
    r, figs = run("--file", chirp(tmp_path, f), *ARGS, "--csv", csv)
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["f0_mhz", "f63_mhz", "inband_mhz", "inband_code",
                          "step_max_mhz", "step_min_mhz"]
    tol = TOL
    assert figs["f0_mhz"] == pytest.approx(425.0, abs=tol)
    assert figs["f63_mhz"] == pytest.approx(f[63], abs=tol)
    assert figs["step_max_mhz"] == pytest.approx(1.4, abs=tol)
    assert figs["step_min_mhz"] == pytest.approx(-0.3, abs=tol)
    # nearest to 403.5 MHz: code 32 (0.30 MHz off; code 31 is 0.39 MHz off)
    assert np.argmin(np.abs(f - 403.5)) == 32
    assert figs["inband_code"] == 32
    assert figs["inband_mhz"] == pytest.approx(f[32], abs=tol)
    lines = csv.read_text().splitlines()
    assert lines[0] == "code,freq_mhz" and len(lines) == CODES + 1
    got = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    np.testing.assert_array_equal(got[:, 0], np.arange(CODES))
    np.testing.assert_allclose(got[:, 1], f, atol=tol)


def test_target_option(tmp_path):
    f = code_freqs((1.4, 1.2), (-0.3, -0.1))
    r, figs = run("--file", chirp(tmp_path, f), *ARGS, "--target-mhz", 390)
    assert r.returncode == 0, r.stderr
    k = int(np.argmin(np.abs(f - 390)))
    assert k == 52 and figs["inband_code"] == k
    assert figs["inband_mhz"] == pytest.approx(f[k], abs=TOL)


def test_monotonic_sweep_has_positive_step_min(tmp_path):
    f = 425.0 - 0.69 * np.arange(CODES)
    r, figs = run("--file", chirp(tmp_path, f), *ARGS)
    assert r.returncode == 0, r.stderr
    assert figs["step_min_mhz"] == pytest.approx(0.69, abs=TOL)
    assert figs["step_max_mhz"] == pytest.approx(0.69, abs=TOL)


def test_record_shorter_than_sweep_fails(tmp_path):
    f = 425.0 - 0.69 * np.arange(CODES)
    path = chirp(tmp_path, f)
    r, _ = run("--file", path, *ARGS[:-1], CODES + 1)
    assert r.returncode != 0 and r.stdout == "" and "before the last" in r.stderr
    r, _ = run("--file", path, *ARGS[:-3], STEP * 2e9, "--codes", CODES)
    assert r.returncode != 0 and r.stdout == "" and "longer than the step" in r.stderr
