import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

L = 100e-9
TAU_NS = 150.0
DEFICIT = 0.05


def params():
    """Round numbers with answers by hand: no swing capacitance, G_net(A) linear."""
    return {"corner": "test", "l_tank": L, "g_tank": 0.5e-3, "c_buf": 50e-15, "g_buf": 0.0,
            "c_fixed": 100e-15, "a_seed": 0.5e-3, "gate_deficit": DEFICIT,
            "tau_gate_ns": TAU_NS, "swing_rail_low": 0.1, "swing_rail_high": 0.15,
            "swing_code_low": 32.0,
            "c_bit_on": [10e-15 * 2 ** b for b in range(6)],
            "c_bit_off": [2e-15 * 2 ** b for b in range(6)], "g_bit": [0.0] * 6,
            "rail": [0.05, 0.1, 0.15, 0.2], "c_pair": [1.0e-12, 0.9e-12, 0.8e-12, 0.7e-12],
            "g_pair": [0.0, -1.0e-3, -1.5e-3, -2.0e-3],
            "swing": [0.0, 0.1, 0.2, 0.3],
            "c_swing_low": [0.0] * 4, "g_swing_low": [0.0, 1e-3, 2e-3, 3e-3],
            "c_swing_high0": [0.0] * 4, "g_swing_high0": [0.0, 0.5e-3, 1e-3, 1.5e-3],
            "c_swing_high63": [0.0] * 4, "g_swing_high63": [0.0, 0.5e-3, 1e-3, 1.5e-3],
            "buffer_gain": [2.0, 2.0, 2.5, 2.5]}


def f_mhz(c_ff):
    return 1e-6 / (2 * math.pi * math.sqrt(L * c_ff * 1e-15))


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    fit.write_params(folder / "gentle_tank_params.svh", params(), "tests/test_model_sv.py")
    build = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-o", str(folder / "probe.vvp"),
                            str(ROOT / "tests/cases/model_probe_tb.sv"),
                            str(ROOT / "model/gentle_tank_model.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "probe.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    out = {}
    for m in re.finditer(r"^probe (\w+) freq_mhz=(\S+) amp_mv=(\S+) lo_mv=(\S+) running=(\d)"
                         r" started=(\S+)$", run.stdout, re.M):
        out[m[1]] = {"freq": float(m[2]), "amp": float(m[3]), "lo": float(m[4]),
                     "running": int(m[5]), "started": float(m[6])}
    assert set(out) == {"below", "early", "settled", "code63", "code16", "code0", "disabled"}
    return out


def test_no_start_below_the_minimum_supply(probe):
    assert probe["below"] == {"freq": 0.0, "amp": 0.0, "lo": 0.0, "running": 0, "started": -1.0}


def test_frequency_from_l_and_the_capacitance_of_each_code(probe):
    # fixed 100, buffer 50 and pair 800 fF at 150 mV, bits 10 fF on and 2 fF off a unit
    assert probe["settled"]["freq"] == pytest.approx(f_mhz(100 + 50 + 800 + 320 + 62), rel=1e-6)
    assert probe["code63"]["freq"] == pytest.approx(f_mhz(950 + 630), rel=1e-6)
    assert probe["code16"]["freq"] == pytest.approx(f_mhz(950 + 160 + 94), rel=1e-6)
    assert probe["code0"]["freq"] == pytest.approx(f_mhz(950 + 126), rel=1e-6)


def test_settled_amplitude_where_the_net_conductance_crosses_zero(probe):
    # G_net = 0.5 - 1.5 + 5 A mS, zero at 0.2 V a side, 400 mV differential
    assert probe["settled"]["amp"] == pytest.approx(400.0, rel=1e-6)
    assert probe["settled"]["lo"] == pytest.approx(1000.0, rel=1e-6)
    assert probe["settled"]["running"] == 1


def test_growth_rate_from_g_net_over_2c(probe):
    sigma = 1.0e-3 / (2 * 1332e-15)
    ratio = (0.2 / 0.5e-3) ** 2
    t10 = math.log((ratio - 1) / 99) / (2 * sigma) * 1e9
    assert probe["settled"]["started"] - 200.0 == pytest.approx(t10, abs=1.6)


def test_frequency_settles_with_the_gate_bias_time_constant(probe):
    ratio = probe["early"]["freq"] / probe["settled"]["freq"]
    expected = [1 - DEFICIT * math.exp(-t / TAU_NS) for t in (99.0, 100.0)]
    assert min(expected) - 1e-5 <= ratio <= max(expected) + 1e-5


def test_en_low_stops_the_oscillator(probe):
    assert probe["disabled"]["freq"] == 0.0
    assert probe["disabled"]["running"] == 0
    assert 0.0 < probe["disabled"]["amp"] < probe["code0"]["amp"]
