import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import waves

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wavetools as wt  # noqa: E402
grid = functools.partial(waves.grid, seed=1)
write = waves.write

F = 403e6


def test_read_columns_and_scale(tmp_path):
    t = grid(20e-9, 5e-12, 30e-12)
    p = write(tmp_path / "a.txt", {"time": t, "x": 2 * t, "y": -t})
    w = wt.read_wrdata(p, ["y"])
    assert sorted(w) == ["time", "y"]
    np.testing.assert_allclose(w["time"], t, rtol=1e-11)
    np.testing.assert_allclose(w["y"], -t, rtol=1e-11)


@pytest.mark.parametrize("body, match", [
    ("time a\n0 1\n1 2 3\n", "line 3 has 3 fields"),
    ("time a\n0 1\n1\n", "line 3 has 1 fields"),
    ("time a\n0 1\n1 x2\n", "non-numeric field 'x2'"),
    ("time a\n0 1\n1 nan\n2 3\n", "line 3: column 'a' is NaN"),
    ("time a\n0 1\n1 inf\n", "NaN or infinite"),
    ("time a\n0 1\n", "1 data rows"),
    ("time a\n0 1\n2 1\n1 1\n", "decreases"),
    ("frequency a\n1 1\n2 1\n", "first column is 'frequency'"),
    ("time b\n0 1\n1 1\n", "no column 'a'"),
    ("", "empty"),
])
def test_read_rejects(tmp_path, body, match):
    p = tmp_path / "bad.txt"
    p.write_text(body)
    with pytest.raises(wt.WaveError, match=match):
        wt.read_wrdata(p, ["a"])


def test_read_missing_file(tmp_path):
    with pytest.raises(wt.WaveError, match="cannot read"):
        wt.read_wrdata(tmp_path / "none.txt", ["a"])


def test_crossings_rising_and_falling():
    t = grid(10e-9, 5e-12, 40e-12)
    v = np.sin(2 * math.pi * F * t + 0.3)
    rising, falling = wt.crossings(t, v)
    # sin(phase) rises through 0 at phase = 2 pi k, falls at phase = pi + 2 pi k
    k_r = np.arange(1, len(rising) + 1)
    k_f = np.arange(len(falling))
    np.testing.assert_allclose(rising, (2 * math.pi * k_r - 0.3) / (2 * math.pi * F), atol=2e-14)
    np.testing.assert_allclose(falling, (math.pi * (2 * k_f + 1) - 0.3) / (2 * math.pi * F),
                               atol=2e-14)
    assert wt.frequency(rising) == pytest.approx(F, rel=1e-6)


def test_half_cycle_peaks_follow_envelope():
    t = grid(20e-9, 5e-12, 40e-12)
    env = 0.1 + 0.02 * t / 20e-9
    tp, ap = wt.half_cycle_peaks(t, env * np.sin(2 * math.pi * F * t))
    assert len(tp) == pytest.approx(2 * F * 20e-9, abs=2)
    # peaks sit at quarter cycles, values on the envelope
    phase = (tp * F * 4) % 2
    np.testing.assert_allclose(phase, 1, atol=0.02)
    np.testing.assert_allclose(ap, 0.1 + 0.02 * tp / 20e-9, rtol=2e-4)


def test_time_mean_is_time_weighted():
    # dense samples where y is high: a sample mean would be biased upwards
    t = np.concatenate([np.linspace(0, 1, 11), np.linspace(1.001, 2, 1000)])
    y = np.where(t > 1, 3.0, 1.0)
    assert wt.time_mean(t, y, 0.0, 2.0) == pytest.approx(2.0, abs=2e-3)
    assert wt.time_mean(t, y, 0.25, 0.75) == pytest.approx(1.0)


def test_cycles_needs_crossings():
    t = grid(10e-9, 5e-12, 40e-12)
    with pytest.raises(wt.WaveError, match="rising zero crossings"):
        wt.cycles(t, np.full_like(t, 0.2), 0, 10e-9)
    with pytest.raises(wt.WaveError, match="shorter than"):
        wt.last_window(t, 11e-9)


def test_fmt_plain_decimal():
    assert wt.fmt(1e-9) == "0.000000001"
    assert wt.fmt(-112.345678912) == "-112.345679"
    assert wt.fmt(np.int64(17)) == "17"
