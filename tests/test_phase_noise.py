import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "phase_noise.py"
grid = functools.partial(waves.grid, seed=5)
write = waves.write
run = functools.partial(waves.run, SCRIPT)
F, AMP = 403.2e6, 0.25
RP, Q = 4060.0, 7.7


def density(f):
    """30 pA/rtHz at 100 MHz, falling as 1/sqrt(f): a power law, exact in log-log."""
    return 30e-12 * (f / 1e8) ** -0.5


def files(tmp_path, freqs=(1e6, 1e7, 1e8, 1e9, 1e10)):
    t = grid(400e-9, 10e-12, 40e-12)
    v = np.where(t < 100e-9, 0.5, 1.0) * AMP * np.sin(2 * math.pi * F * t)
    tran = write(tmp_path / "tran.txt", {"time": t, "vdiff": v})
    f = np.array(freqs)
    noise = write(tmp_path / "noise.txt", {"frequency": f, "onoise_spectrum": 1e-3 * density(f),
                                           "inoise_spectrum": density(f)})
    return tran, noise


def args(tran, noise, offset=200e3):
    return ["--noise", noise, "--column", "inoise_spectrum", "--tran", tran,
            "--tran-column", "vdiff", "--window-ns", 200, "--rp-ohm", RP, "--q", Q,
            "--offset-hz", offset]


def test_phase_noise_by_hand(tmp_path):
    r, figs = run(*args(*files(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert list(figs) == ["pn_200k_dbc", "f0_mhz", "amp_mvpk", "in_pa_rthz"]
    i_n = 30e-12 / math.sqrt(F / 1e8)        # 14.94 pA/rtHz
    z = RP * F / (2 * Q * 200e3)             # 531.5 kOhm
    expect = 10 * math.log10(i_n ** 2 * z ** 2 / AMP ** 2)
    assert expect == pytest.approx(-89.96, abs=0.01)    # 7.94 uV/rtHz on 0.25 V
    assert figs["pn_200k_dbc"] == pytest.approx(expect, abs=0.005)
    assert figs["f0_mhz"] == pytest.approx(F * 1e-6, abs=1e-3)
    assert figs["amp_mvpk"] == pytest.approx(AMP * 1e3, abs=0.05)
    assert figs["in_pa_rthz"] == pytest.approx(i_n * 1e12, rel=1e-4)


def test_offset_scales_as_one_over_df_squared(tmp_path):
    tran, noise = files(tmp_path)
    _, near = run(*args(tran, noise))
    r, far = run(*args(tran, noise, offset=1e6))
    assert r.returncode == 0, r.stderr
    assert list(far)[0] == "pn_1000k_dbc"
    assert near["pn_200k_dbc"] - far["pn_1000k_dbc"] == pytest.approx(20 * math.log10(5),
                                                                       abs=1e-3)


def test_f0_outside_noise_sweep_fails(tmp_path):
    r, _ = run(*args(*files(tmp_path, freqs=(1e6, 1e7, 1e8))))
    assert r.returncode != 0 and r.stdout == "" and "outside the noise sweep" in r.stderr


def test_transient_given_as_noise_file_fails(tmp_path):
    tran, _ = files(tmp_path)
    r, _ = run(*args(tran, tran))
    assert r.returncode != 0 and r.stdout == "" and "expected 'frequency'" in r.stderr
