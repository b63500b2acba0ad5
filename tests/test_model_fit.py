import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import waves

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = 380e6
W = 2 * math.pi * F
grid = functools.partial(waves.grid, seed=5)


def test_phasor_known_amplitude_and_phase():
    t = grid(200e-9, 5e-12, 30e-12)
    x = 0.3 + 0.17 * np.sin(W * t + 0.4) + 0.02 * np.sin(3 * W * t)
    # a window of 37.3 cycles is cut to whole ones, so the offset and harmonic drop out
    p = fit.phasor(t, x, F, 200e-9 - 37.3 / F, 200e-9)
    assert abs(p) == pytest.approx(0.17, rel=5e-4)
    assert np.angle(p) == pytest.approx(0.4 - math.pi / 2, abs=2e-3)


def test_phasor_refuses_short_or_outside_windows():
    t = grid(100e-9, 5e-12, 30e-12)
    x = np.sin(W * t)
    with pytest.raises(fit.FitError, match="cycles"):
        fit.phasor(t, x, F, 95e-9, 100e-9)
    with pytest.raises(fit.FitError, match="outside"):
        fit.phasor(t, x, F, 50e-9, 120e-9)


@pytest.mark.parametrize("g, c", [(-0.6e-3, 1.47e-12), (0.25e-3, 0.9e-12)])
def test_side_admittance_known_conductance_and_capacitance(g, c):
    t = grid(100e-9, 5e-12, 20e-12)
    a = 0.165
    vp = 0.15 + a * np.sin(W * t)
    vn = 0.15 - a * np.sin(W * t)
    # current into each side: G v + C dv/dt of its own swing
    ip = g * a * np.sin(W * t) + c * a * W * np.cos(W * t)
    i_n = -ip
    ph = [fit.phasor(t, x, F, 20e-9, 100e-9) for x in (vp, vn, ip, i_n)]
    y = fit.side_admittance(*ph)
    assert np.real(y) == pytest.approx(g, rel=1e-3)
    assert fit.capacitance(y, F) == pytest.approx(c, rel=1e-3)
    assert abs(ph[0] - ph[1]) / 2 == pytest.approx(a, rel=1e-3)


def test_side_admittance_needs_a_differential_voltage():
    with pytest.raises(fit.FitError):
        fit.side_admittance(0.1 + 0j, 0.1 + 0j, 1e-3 + 0j, -1e-3 + 0j)


def test_inductance_known_answer_and_sign():
    y = 1 / 2030 + 1 / (1j * W * 104e-9)
    assert fit.inductance(y, F) == pytest.approx(104e-9, rel=1e-9)
    with pytest.raises(fit.FitError, match="inductive"):
        fit.inductance(1j * W * 1e-12, F)


def test_at_frequency_interpolates_inside_the_sweep_only():
    freq = np.array([300e6, 400e6, 500e6])
    y = np.array([1 + 2j, 3 + 4j, 5 + 8j])
    assert fit.at_frequency(freq, y, 450e6) == pytest.approx(4 + 6j)
    with pytest.raises(fit.FitError, match="outside"):
        fit.at_frequency(freq, y, 510e6)


@pytest.mark.parametrize("values, rising, expected", [
    ([-3.0, -1.0, 1.0, 3.0], True, 1.5),
    ([3.0, 1.0, -1.0, -3.0], False, 1.5),
    ([-1.0, 3.0, -3.0, 1.0], True, 0.25),
    ([1.0, -3.0, 3.0, -1.0], False, 0.25),
])
def test_first_zero_direction_and_order(values, rising, expected):
    assert fit.first_zero([0, 1, 2, 3], values, rising) == pytest.approx(expected)


def test_first_zero_without_crossing_fails():
    with pytest.raises(fit.FitError):
        fit.first_zero([0, 1, 2], [1.0, 2.0, 3.0], rising=True)


def test_resonance_of_a_known_tank():
    freq = np.linspace(300e6, 500e6, 201)
    w = 2 * np.pi * freq
    ac = {"frequency": freq, "tank": 1 / 2030 + 1 / (1j * w * 104e-9),
          "core": -0.4e-3 + 1j * w * 1.4e-12, "buffer": 1j * w * 0.1e-12}
    f0 = 1 / (2 * math.pi * math.sqrt(104e-9 * 1.5e-12))
    assert fit.resonance(ac) == pytest.approx(f0, rel=1e-4)


def test_bank_units_from_extracted_and_schematic_netlists():
    for name in ("model_bank_extracted.spice", "model_bank_schematic.spice"):
        units, unit, plates = fit.bank_units((CASES / name).read_text())
        assert units == [1, 2, 4, 8, 16, 32], name
        assert unit == (1.66, 1.66)
        assert plates == [(4.95, 4.95)]


def test_bank_units_missing_bit_fails():
    text = (CASES / "model_bank_schematic.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xc3 "))
    with pytest.raises(fit.FitError, match="bank not found"):
        fit.bank_units(text)


def test_swing_table_from_zero_and_beyond():
    table = fit.swing_table([0.1, 0.2], [10.0, 30.0], grid=(0.0, 0.05, 0.15, 0.3))
    assert list(table) == pytest.approx([0.0, 5.0, 20.0, 50.0])


@pytest.mark.parametrize("amps", [[0.2, 0.1], [0.0, 0.1], [0.1]])
def test_swing_table_refuses_bad_amplitudes(amps):
    with pytest.raises(fit.FitError):
        fit.swing_table(amps, [1.0] * len(amps))


def test_gate_settling_known_exponential():
    t = np.arange(40e-9, 450e-9, 25e-9)
    d = 0.05 * np.exp(-(t - 10e-9) / 150e-9)
    d0, tau = fit.gate_settling(t, d, 10e-9)
    assert d0 == pytest.approx(0.05, rel=1e-6)
    assert tau == pytest.approx(150e-9, rel=1e-6)


def test_gate_settling_refuses_growth_and_noise():
    t = np.arange(40e-9, 450e-9, 25e-9)
    with pytest.raises(fit.FitError, match="decay"):
        fit.gate_settling(t, 1e-3 * np.exp(t / 150e-9), 10e-9)
    with pytest.raises(fit.FitError, match="above"):
        fit.gate_settling(t, np.full(len(t), 1e-5), 10e-9)


def params():
    return {"corner": "tt", "l_tank": 104e-9, "g_tank": 0.49e-3, "c_buf": 30e-15,
            "g_buf": 10e-6, "c_fixed": 60e-15, "a_seed": 0.5e-3, "gate_deficit": 0.05,
            "tau_gate_ns": 150.0, "swing_rail_low": 0.1, "swing_rail_high": 0.15,
            "swing_code_low": 32.0, "c_bit_on": [7e-15 * 2 ** b for b in range(6)],
            "c_bit_off": [2e-15 * 2 ** b for b in range(6)], "g_bit": [1e-6] * 6,
            "rail": [0.05, 0.1, 0.15, 0.2], "c_pair": [1e-12] * 4, "g_pair": [-1e-3] * 4,
            "swing": [0.0, 0.1, 0.2], "c_swing_low": [0.0] * 3, "g_swing_low": [0.0, 1e-3, 2e-3],
            "c_swing_high0": [0.0] * 3, "g_swing_high0": [0.0, 1e-3, 2e-3],
            "c_swing_high63": [0.0] * 3, "g_swing_high63": [0.0, 1e-3, 2e-3],
            "buffer_gain": [2.0] * 3, "fine_swing": 0.165,
            "c_fine_top_swing": 11e-15, "g_fine_top_swing": -57e-6,
            "c_fine_bottom_swing": -9e-15, "g_fine_bottom_swing": -0.5e-6,
            "c_fine_top": [8e-15] * 4, "g_fine_top": [-0.2e-3] * 4,
            "c_fine_bottom": [-8e-15] * 4, "g_fine_bottom": [0.0] * 4,
            "fine_top": [(k - 256) / 255 for k in range(512)],
            "fine_bottom": [max(0.0, (256 - k) / 256) for k in range(512)]}


def test_check_params_accepts_a_sound_set_and_names_a_fault():
    fit.check_params(params())
    p = params()
    p["c_bit_off"][3] = p["c_bit_on"][3] * 1.1
    with pytest.raises(fit.FitError, match="bit 3"):
        fit.check_params(p)
    p = params()
    p["g_swing_low"] = [0.0, 1e-3]
    with pytest.raises(fit.FitError, match="g_swing_low"):
        fit.check_params(p)
    p = params()
    p["l_tank"] = -1.0
    with pytest.raises(fit.FitError, match="l_tank"):
        fit.check_params(p)
    p = params()
    p["g_fine_bottom"] = [0.0] * 3
    with pytest.raises(fit.FitError, match="rail table"):
        fit.check_params(p)
    p = params()
    p["fine_top"] = p["fine_top"][:-1]
    with pytest.raises(fit.FitError, match="fine_top has 511"):
        fit.check_params(p)
    p = params()
    p["fine_bottom"] = list(reversed(p["fine_bottom"]))
    with pytest.raises(fit.FitError, match="fine_bottom at code"):
        fit.check_params(p)
    p = params()
    p["c_fine_top_swing"], p["c_fine_bottom_swing"] = p["c_fine_bottom_swing"], p["c_fine_top_swing"]
    with pytest.raises(fit.FitError, match="fine control"):
        fit.check_params(p)


def test_fine_codes_fill_every_code_between_samples():
    codes = [0, 16, 255, 256, 272, 511]
    vg = [20e-3, 20e-3, 20e-3, 20.1e-3, 21.7e-3, 45.6e-3]
    vx = [0.9, 0.844, 0.0035, 0.0, 0.0, 0.0]
    g, x = fit.fine_codes(codes, vg, vx)
    assert len(g) == 512 and len(x) == 512
    assert x[8] == pytest.approx(0.872)
    assert g[264] == pytest.approx(20.9e-3)
    assert g[511] == 45.6e-3 and x[255] == 0.0035


@pytest.mark.parametrize("codes", [[0, 256, 511, 300], [16, 256, 511], [0, 255, 510], [0, 511]])
def test_fine_codes_refuse_unordered_or_short_samples(codes):
    with pytest.raises(fit.FitError):
        fit.fine_codes(codes, [0.0] * len(codes), [0.0] * len(codes))


def fine_inputs():
    """vg linear over the upper half; vx falls from 0.9 V at code 0 to 0 at mid-range."""
    code = np.arange(512)
    vg = np.where(code < 256, 20e-3, 20e-3 + 30e-6 * (code - 255))
    vx = np.where(code < 256, 0.9 * (255 - code) / 255, 0.0)
    # the varactors' capacitance, -C0 at code 0 and 0 at mid-range, linear in vx
    c_mid, c_top, c0 = 1.472e-12, 11e-15, 9e-15
    top = (vg - vg[256]) / (vg[511] - vg[256])
    c = {k: c_mid + top[k] * c_top - c0 * vx[k] / 0.9 for k in (0, 64, 128, 192)}
    c.update({256: c_mid, 511: c_mid + c_top})
    return vg, vx, c, top, c_top, c0


def test_fine_shares_known_gate_bias_and_varactor_parts():
    vg, vx, c, top, c_top, c0 = fine_inputs()
    shares, bottom, found_top, found_bottom = fit.fine_shares(vg, vx, c)
    assert found_top == pytest.approx(c_top, rel=1e-9)
    assert found_bottom == pytest.approx(-c0, rel=1e-9)
    assert shares == pytest.approx(top, abs=1e-12)
    assert shares[255] == pytest.approx(-1 / 255)
    assert bottom[0] == pytest.approx(1.0) and bottom[256] == 0.0 and bottom[511] == 0.0
    # linear in vx, so the monotone cubic gives vx / 0.9 between the driven codes
    assert bottom[100] == pytest.approx(vx[100] / 0.9, rel=1e-9)
    rebuilt = [c[256] + shares[k] * found_top + bottom[k] * found_bottom for k in (0, 64, 128, 192, 511)]
    assert rebuilt == pytest.approx([c[k] for k in (0, 64, 128, 192, 511)], rel=1e-12)


def test_fine_shares_refuse_missing_codes_and_wrong_signs():
    vg, vx, c, *_ = fine_inputs()
    for missing in (0, 256, 511):
        short = {k: v for k, v in c.items() if k != missing}
        with pytest.raises(fit.FitError, match="driven codes"):
            fit.fine_shares(vg, vx, short)
    with pytest.raises(fit.FitError, match="vg does not rise"):
        fit.fine_shares(vg[::-1], vx, c)
    with pytest.raises(fit.FitError, match="vx of the driven codes"):
        fit.fine_shares(vg, vx[::-1], c)
    flipped = dict(c)
    flipped[0] = 2 * c[256] - c[0]
    with pytest.raises(fit.FitError, match="varactors"):
        fit.fine_shares(vg, vx, flipped)
    with pytest.raises(fit.FitError, match="512 codes"):
        fit.fine_shares(vg[:500], vx[:500], c)


def test_main_writes_the_include_and_refuses_a_garbled_fit(tmp_path):
    import json
    good = tmp_path / "fit.json"
    good.write_text(json.dumps(params()))
    out = tmp_path / "p.svh"
    assert fit.main(["--fit", str(good), "--out", str(out)]) == 0
    text = out.read_text()
    assert "generated by scripts/model_fit.py" in text
    assert "localparam real L_TANK = 1.040000e-07;" in text
    assert "rail = '{5.000000e-02, 1.000000e-01, 1.500000e-01, 2.000000e-01};" in text
    assert "localparam real FINE_SWING = 1.650000e-01;" in text
    assert "real fine_top [FINE_CODES];" in text
    assert "localparam int FINE_CODES = 512;" in text
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "l_tank": ')
    assert fit.main(["--fit", str(bad), "--out", str(tmp_path / "q.svh")]) == 1
    assert fit.main(["--fit", str(tmp_path / "none.json"), "--out", str(tmp_path / "r.svh")]) == 1
