import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "fine_steps.py"
grid = functools.partial(waves.grid, seed=7)
write = waves.write
run = functools.partial(waves.run, SCRIPT)

# plateaus: code, start and end of the measuring window in ns; each plateau lasts 200 ns.
# A 100 ns window on a 10 to 40 ps grid reads within about 30 Hz, a 50 ns half within 0.1 kHz.
PLATEAUS = [(0, 100, 200), (64, 300, 400), (128, 500, 600), (192, 700, 800),
            (256, 900, 1000), (511, 1100, 1200)]
VG_UNIT = 0.04e-3
VX_UNIT = 3e-3
F_MID = 400e6
DF_DVX = 1.0e6 / 0.768
DF_DVG = -0.1e6 / 1e-3


def dc_table(lower_bump, upper_bump):
    """vg and vx at every code; one lower and one upper step scaled by the given factors.

    The lower half holds vg one unit below mid-range and vx falls by a unit a code to one
    unit at 255; the upper half holds vx at 0 and vg rises by a unit a code from 256.
    """
    (k_low, s_low), (k_up, s_up) = lower_bump, upper_bump
    dvx = np.full(256, VX_UNIT)
    dvx[k_low] *= s_low
    vx = np.concatenate([np.cumsum(dvx[::-1])[::-1], np.zeros(256)])
    dvg = np.full(255, VG_UNIT)
    dvg[k_up - 256] *= s_up
    vg = np.concatenate([np.zeros(256), VG_UNIT + np.concatenate([[0.0], np.cumsum(dvg)])])
    return vg + 10e-3, vx


def expected(vg, vx):
    return F_MID + DF_DVX * (vx - vx[256]) + DF_DVG * (vg - vg[256])


def write_dc(path, vg, vx):
    code = np.arange(512.0)
    return write(path, {"v-sweep": code, "code": code, "vg": vg, "vx": vx})


def write_tran(path, f_codes, drift=0.0):
    """Each plateau's frequency over its window, `drift` Hz higher in the window's second
    half, and 5 MHz away before the window."""
    edges, freqs = [0.0], []
    for code, start, end in PLATEAUS:
        edges += [start * 1e-9, (start + end) / 2 * 1e-9, end * 1e-9]
        freqs += [f_codes[code] + 5e6, f_codes[code], f_codes[code] + drift]
    edges, freqs = np.array(edges), np.array(freqs)
    phase0 = np.concatenate([[0.0], np.cumsum(freqs * np.diff(edges))])
    t = grid(edges[-1], 10e-12, 40e-12)
    seg = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(freqs) - 1)
    v = 0.3 * np.sin(2 * math.pi * (phase0[seg] + freqs[seg] * (t - edges[seg])) + 0.2)
    return write(path, {"time": t, "vdiff": v})


def args(dc, tran, *extra):
    out = ["--dc", dc, "--tran", tran, "--column", "vdiff", *extra]
    for code, start, end in PLATEAUS:
        out += ["--plateau", f"{code}:{start}:{end}"]
    return out


def falls(f):
    return f[:-1] - f[1:]


@pytest.mark.parametrize("lower, upper", [((100, 2.5), (400, 1.8)), ((100, 1.8), (400, 2.5))])
def test_known_steps(tmp_path, lower, upper):
    vg, vx = dc_table(lower, upper)
    f = expected(vg, vx)
    csv = tmp_path / "steps.csv"
    r, figs = run(*args(write_dc(tmp_path / "dc.txt", vg, vx),
                        write_tran(tmp_path / "tran.txt", f), "--csv", csv))
    assert r.returncode == 0, r.stderr
    fall = falls(f)
    assert figs["fine_range_mhz"] == pytest.approx((f[0] - f[511]) * 1e-6, abs=1e-4)
    assert figs["fine_lower_mhz"] == pytest.approx((f[0] - f[256]) * 1e-6, abs=1e-4)
    assert figs["fine_upper_mhz"] == pytest.approx((f[256] - f[511]) * 1e-6, abs=1e-4)
    # unit steps of 3.9 and 4.0 kHz, 7.9 kHz from 255 to 256, the larger bump about 10 kHz
    worst = lower[0] if lower[1] > upper[1] else upper[0]
    assert figs["fine_step_max_code"] == worst
    assert figs["fine_step_max_khz"] == pytest.approx(fall[worst] * 1e-3, rel=0.01)
    # every unit step of the lower half ties for the smallest, so its code is not checked here
    assert figs["fine_step_min_khz"] == pytest.approx(np.min(fall) * 1e-3, rel=0.01)
    for code, _, _ in PLATEAUS:
        assert figs[f"f{code}_mhz"] == pytest.approx(f[code] * 1e-6, abs=1e-4)
        assert figs[f"drift{code}_khz"] == pytest.approx(0.0, abs=0.2)
    lines = csv.read_text().splitlines()
    assert lines[0] == "code,vg_mv,vx_mv,freq_mhz" and len(lines) == 513
    got = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    np.testing.assert_allclose(got[:, 3], f * 1e-6, atol=2e-5)


@pytest.mark.parametrize("lower, upper", [((40, 0.5), (300, 0.7)), ((40, 0.7), (300, 0.5))])
def test_smallest_step_either_half(tmp_path, lower, upper):
    vg, vx = dc_table(lower, upper)
    f = expected(vg, vx)
    r, figs = run(*args(write_dc(tmp_path / "dc.txt", vg, vx), write_tran(tmp_path / "tran.txt", f)))
    assert r.returncode == 0, r.stderr
    smallest = lower[0] if falls(f)[lower[0]] < falls(f)[upper[0]] else upper[0]
    assert figs["fine_step_min_code"] == smallest
    assert figs["fine_step_min_khz"] == pytest.approx(falls(f)[smallest] * 1e-3, rel=0.01)


def test_rise_is_a_negative_step(tmp_path):
    vg, vx = dc_table((100, 1.0), (300, -1.0))
    f = expected(vg, vx)
    r, figs = run(*args(write_dc(tmp_path / "dc.txt", vg, vx), write_tran(tmp_path / "tran.txt", f)))
    assert r.returncode == 0, r.stderr
    assert figs["fine_step_min_code"] == 300
    assert figs["fine_step_min_khz"] == pytest.approx(-4.0, rel=0.01)


@pytest.mark.parametrize("drift", [20e3, -20e3])
def test_drift_within_the_window(tmp_path, drift):
    vg, vx = dc_table((100, 1.0), (300, 1.0))
    f = expected(vg, vx)
    r, figs = run(*args(write_dc(tmp_path / "dc.txt", vg, vx),
                        write_tran(tmp_path / "tran.txt", f, drift=drift)))
    assert r.returncode == 0, r.stderr
    assert figs["drift0_khz"] == pytest.approx(drift * 1e-3, abs=0.2)
    assert figs["drift511_khz"] == pytest.approx(drift * 1e-3, abs=0.2)
    assert figs["f0_mhz"] == pytest.approx((f[0] + drift / 2) * 1e-6, abs=3e-4)


def failing(tmp_path, dc_text=None, tran=None, plateaus=PLATEAUS):
    vg, vx = dc_table((100, 1.0), (300, 1.0))
    dc = write_dc(tmp_path / "dc.txt", vg, vx)
    if dc_text is not None:
        dc.write_text(dc_text(dc.read_text()))
    tran = tran or write_tran(tmp_path / "tran.txt", expected(vg, vx))
    extra = []
    for code, start, end in plateaus:
        extra += ["--plateau", f"{code}:{start}:{end}"]
    r, figs = run("--dc", dc, "--tran", tran, "--column", "vdiff", *extra)
    assert r.returncode == 1 and not figs
    return r.stderr


def test_missing_dc_fails(tmp_path):
    vg, vx = dc_table((100, 1.0), (300, 1.0))
    tran = write_tran(tmp_path / "tran.txt", expected(vg, vx))
    r, figs = run(*args(tmp_path / "none.txt", tran))
    assert r.returncode == 1 and not figs and "cannot read" in r.stderr


def test_garbled_dc_fails(tmp_path):
    err = failing(tmp_path, dc_text=lambda s: s.replace("e-03", "e-0x", 1))
    assert "non-numeric" in err


def test_short_dc_fails(tmp_path):
    err = failing(tmp_path, dc_text=lambda s: "\n".join(s.splitlines()[:-1]) + "\n")
    assert "511 codes" in err


def test_missing_tran_fails(tmp_path):
    err = failing(tmp_path, tran=tmp_path / "none.txt")
    assert "cannot read" in err


def test_window_past_the_record_fails(tmp_path):
    err = failing(tmp_path, plateaus=PLATEAUS[:-1] + [(511, 1150, 1300)])
    assert "record ends" in err


def test_missing_full_scale_fails(tmp_path):
    err = failing(tmp_path, plateaus=PLATEAUS[:-1])
    assert "must include" in err


def test_garbled_plateau_fails(tmp_path):
    err = failing(tmp_path, plateaus=PLATEAUS[:-1] + [(511, "x", 1200)])
    assert "CODE:START_NS:END_NS" in err


@pytest.mark.parametrize("lower, upper", [((100, 1.6), (400, 0.2)), ((100, 0.2), (400, 1.6))])
def test_dnl_of_each_half(tmp_path, lower, upper):
    vg, vx = dc_table(lower, upper)
    r, figs = run("--dc", write_dc(tmp_path / "dc.txt", vg, vx), "--dnl")
    assert r.returncode == 0, r.stderr
    # the lower half's 255 steps include one scaled by s_low; its mean is (254 + s_low) / 255
    for half, (k, s), first in (("low", lower, 0), ("up", upper, 256)):
        mean = (254 + s) / 255
        big, small = (s / mean - 1, 1 / mean - 1) if s > 1 else (1 / mean - 1, s / mean - 1)
        assert figs[f"dnl_{half}_max_lsb"] == pytest.approx(big, abs=1e-6)
        assert figs[f"dnl_{half}_min_lsb"] == pytest.approx(small, abs=1e-6)
        bumped = "max" if s > 1 else "min"
        assert figs[f"dnl_{half}_{bumped}_code"] == k
        assert first <= figs[f"dnl_{half}_{'min' if s > 1 else 'max'}_code"] < first + 255


def test_tran_needed_without_dnl(tmp_path):
    vg, vx = dc_table((100, 1.0), (300, 1.0))
    r, figs = run("--dc", write_dc(tmp_path / "dc.txt", vg, vx))
    assert r.returncode == 1 and not figs and "--tran" in r.stderr
