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
FINE_SWING = 0.1
PROBES = {"below", "early", "settled", "code63", "code16", "code0", "disabled", "quiet",
          "restarted", "fine511", "fine384", "fine0", "weak256", "weak511"}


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
            "buffer_gain": [2.0, 2.0, 2.5, 2.5],
            "fine_swing": FINE_SWING, "c_fine_top_swing": 10e-15, "g_fine_top_swing": -0.1e-3,
            "c_fine_bottom_swing": -8e-15, "g_fine_bottom_swing": 0.0,
            "c_fine_top": [6e-15] * 4, "g_fine_top": [-0.2e-3] * 4,
            "c_fine_bottom": [-8e-15] * 4, "g_fine_bottom": [0.0] * 4,
            "fine_top": [max(0.0, (k - 256) / 255) for k in range(512)],
            "fine_bottom": [max(0.0, (256 - k) / 256) for k in range(512)]}


def f_mhz(c_ff):
    return 1e-6 / (2 * math.pi * math.sqrt(L * c_ff * 1e-15))


def read_probe(text):
    out = {}
    for m in re.finditer(r"^probe (\w+) freq_mhz=(\S+) amp_mv=(\S+) lo_mv=(\S+) running=(\d)"
                         r" started=(\S+) rises=(\d+) lo_div=(\d)$", text, re.M):
        out[m[1]] = {"freq": float(m[2]), "amp": float(m[3]), "lo": float(m[4]),
                     "running": int(m[5]), "started": float(m[6]), "rises": int(m[7]),
                     "lo_div": int(m[8])}
    windows = re.findall(r"^probe_div edges=(\d+) window_ns=(\S+) first_ns=(\S+) last_ns=(\S+)"
                         r" high_ns=(\S+) freq_mhz=(\S+)$", text, re.M)
    assert set(out) == PROBES
    assert len(windows) == 1
    edges, *rest = windows[0]
    out["window"] = dict(zip(["edges", "window", "first", "last", "high", "freq"],
                             [int(edges)] + [float(x) for x in rest]))
    return out


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    fit.write_params(folder / "gentle_tank_params.svh", params(), "tests/test_model_sv.py")
    sources = [str(ROOT / "tests/cases/model_probe_tb.sv"), str(ROOT / "model/gentle_tank_model.sv")]
    build = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-o", str(folder / "probe.vvp"),
                            *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    icarus = subprocess.run(["vvp", "-n", str(folder / "probe.vvp")], capture_output=True, text=True)
    assert icarus.returncode == 0, icarus.stderr
    build = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1",
                            "-CFLAGS", "-O0", f"-I{folder}", "--top-module", "model_probe_tb",
                            "--Mdir", str(folder / "verilator"), "-o", "probe", *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    verilator = subprocess.run([str(folder / "verilator/probe")], capture_output=True, text=True)
    assert verilator.returncode == 0, verilator.stderr
    return {"icarus": read_probe(icarus.stdout), "verilator": read_probe(verilator.stdout)}


@pytest.fixture(scope="module")
def probe(probes):
    return probes["icarus"]


def test_no_start_below_the_minimum_supply(probe):
    assert probe["below"] == {"freq": 0.0, "amp": 0.0, "lo": 0.0, "running": 0, "started": -1.0,
                              "rises": 0, "lo_div": 0}


def test_icarus_and_verilator_agree(probes):
    assert probes["icarus"] == probes["verilator"]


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


def test_lo_div_stays_low_with_en_low(probe):
    # edges already due may land in the nanosecond after en falls, none after
    assert probe["code0"]["rises"] > 0
    assert probe["quiet"]["rises"] == probe["disabled"]["rises"]
    assert probe["disabled"]["lo_div"] == 0 and probe["quiet"]["lo_div"] == 0
    assert probe["quiet"]["running"] == 0


def test_lo_div_count_in_a_reference_window(probes):
    for simulator, probe in probes.items():
        w = probe["window"]
        assert w["window"] == pytest.approx(2048 / 24e-3, rel=1e-4)
        expected = w["freq"] * 1e-3 * w["window"] / 4
        assert expected > 9000
        assert abs(w["edges"] - expected) < 1.0, simulator


def test_lo_div_period_holds_the_model_frequency_over_thousands_of_edges(probes):
    # rounding each delay to 1 ps would move the mean period by up to 0.5 ps in 4.6 ns
    for simulator, probe in probes.items():
        w = probe["window"]
        period = 4e3 / w["freq"]
        assert (w["last"] - w["first"]) / (w["edges"] - 1) == pytest.approx(period, rel=1e-7), simulator
        assert w["high"] == pytest.approx(period / 2, abs=2e-3), simulator


def test_fine_control_at_the_drive_amplitude(probe):
    # code 32 at 150 mV, 1332 fF at mid-range; G_net = 0.5 - 1.5 + 5 A mS and the
    # fine offsets at their drive values, since the amplitude is above FINE_SWING
    assert probe["restarted"]["freq"] == pytest.approx(f_mhz(1332), rel=1e-6)
    assert probe["fine511"]["freq"] == pytest.approx(f_mhz(1342), rel=1e-6)
    assert probe["fine511"]["amp"] == pytest.approx(440.0, rel=1e-6)
    share = 128 / 255
    assert probe["fine384"]["freq"] == pytest.approx(f_mhz(1332 + 10 * share), rel=1e-6)
    assert probe["fine384"]["amp"] == pytest.approx(400.0 + 40.0 * share, rel=1e-6)
    assert probe["fine0"]["freq"] == pytest.approx(f_mhz(1324), rel=1e-6)
    assert probe["fine0"]["amp"] == pytest.approx(400.0, rel=1e-6)


def test_fine_control_small_signal_offset_moves_the_minimum_supply(probe):
    # at 70 mV, mid-range: G_net(0) = 0.5 - 0.4 mS, no start; full scale adds -0.2 mS
    # small-signal, going to -0.1 mS at FINE_SWING: G_net = -0.1 + 1 A + 10 A mS
    assert probe["weak256"]["running"] == 0 and probe["weak256"]["freq"] == 0.0
    assert probe["weak511"]["running"] == 1
    assert probe["weak511"]["amp"] == pytest.approx(2e3 * 0.1 / 11, rel=1e-6)
