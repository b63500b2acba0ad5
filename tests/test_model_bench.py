import functools
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import waves

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
from wavetools import WaveError  # noqa: E402

grid = functools.partial(waves.grid, seed=11)

LOG = """+ vvp -n model_tb.vvp
model code=0 freq_mhz=427.699039 amp_mv=342.1675 lo_mv=761.8292 running=1 startup_ns=16.0
model code=32 freq_mhz=401.394676 amp_mv=338.8141 lo_mv=758.5783 running=1 startup_ns=16.0
model code=63 freq_mhz=379.977276 amp_mv=335.7372 lo_mv=755.5221 running=1 startup_ns=17.0
"""


def test_read_model_log_known_lines():
    found = bench.read_model_log(LOG)
    assert found[0]["freq"] == 427.699039
    assert found[32]["amp"] == 338.8141
    assert found[63]["lo"] == 755.5221


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("model code=32", "model code=31"), "code 32"),
    (lambda s: s + s.splitlines()[1] + "\n", "twice"),
    (lambda s: s.replace("running=1 startup_ns=17.0", "running=0 startup_ns=-1.0"), "not running"),
    (lambda s: s.replace("freq_mhz=401.394676", "freq_mhz=0.000000"), "not running"),
    (lambda s: s.replace("freq_mhz=401.394676", "freq_mhz=4O1.39"), "unreadable"),
    (lambda s: "", "code 0"),
])
def test_read_model_log_refuses_missing_or_garbled_lines(edit, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_model_log(edit(LOG))


def models(icarus, verilator):
    return {"icarus": {c: {"freq": f} for c, f in zip(bench.CODES, icarus)},
            "verilator": {c: {"freq": f} for c, f in zip(bench.CODES, verilator)}}


@pytest.mark.parametrize("icarus, verilator, worst", [
    ((404.0, 400.0, 380.0), (400.0, 398.0, 381.9), 1.0),
    ((400.0, 398.0, 381.9), (404.0, 400.0, 380.0), 1.0),
    ((396.0, 400.0, 380.0), (400.0, 400.0, 380.0), 1.0),
    ((400.0, 400.0, 380.0), (400.0, 400.0, 383.8), 1.0),
])
def test_errors_pick_the_worst_magnitude_of_either_simulator(icarus, verilator, worst):
    tran = {0: 400.0, 32: 400.0, 63: 380.0}
    table, found = bench.errors(models(icarus, verilator), tran)
    assert found == pytest.approx(worst)
    assert table["icarus"][0] == pytest.approx(100 * (icarus[0] - 400.0) / 400.0)


def test_tran_frequency_from_the_final_window(tmp_path):
    f = 400.1234e6
    t = grid(1.6e-6, 5e-12, 40e-12)
    # start-up at another frequency, outside the last 200 ns
    early = t < 1.2e-6
    v = np.where(early, 0.3 * np.sin(2 * math.pi * 380e6 * t), 0.34 * np.sin(2 * math.pi * f * t))
    path = waves.write(tmp_path / "tran.txt", {"time": t, "vdiff": v})
    assert bench.tran_frequency(path, 200) == pytest.approx(f, rel=2e-6)


def test_tran_readings_final_and_previous_window(tmp_path):
    t = grid(1.6e-6, 5e-12, 40e-12)
    # 401 MHz up to 1.4 us, 400 MHz in the last 200 ns, phase continuous
    f = np.where(t < 1.4e-6, 401e6, 400e6)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(f[1:] * np.diff(t))])
    for c in bench.CODES:
        waves.write(tmp_path / f"tran_c{c}.txt", {"time": t, "vdiff": 0.3 * np.sin(phase)})
    out = bench.tran_readings(tmp_path)
    assert out[32][0] == pytest.approx(400.0, rel=5e-6)
    assert out[32][1] == pytest.approx(401.0, rel=5e-6)
    drift = dict(bench.drift_figures(out))
    assert drift["drift_c0_ppm"] == pytest.approx(1e6 * (400.0 - 401.0) / 401.0, rel=1e-3)


def test_tran_frequency_refuses_a_short_or_flat_record(tmp_path):
    t = grid(150e-9, 5e-12, 40e-12)
    path = waves.write(tmp_path / "short.txt", {"time": t, "vdiff": np.sin(2 * math.pi * 4e8 * t)})
    with pytest.raises(WaveError, match="shorter"):
        bench.tran_frequency(path, 200)
    t = grid(400e-9, 5e-12, 40e-12)
    path = waves.write(tmp_path / "flat.txt", {"time": t, "vdiff": 1e-3 + 0 * t})
    with pytest.raises(WaveError, match="crossings"):
        bench.tran_frequency(path, 200)


def test_drive_results_known_core_and_buffer(tmp_path):
    f = 426e6
    w = 2 * math.pi * f
    t = grid(300e-9, 5e-12, 30e-12)
    a = np.where(t < 150e-9, 0.1, 0.2)
    s, c = np.sin(w * t), np.cos(w * t)
    g_core, c_core = -0.5e-3, 1.3e-12
    cols = {"time": t, "vp": 0.15 + a * s, "vn": 0.15 - a * s,
            "ip": a * (g_core * s + c_core * w * c), "in": -a * (g_core * s + c_core * w * c),
            "lop": 1.2 + 2.2 * a * s, "lon": 1.2 - 2.2 * a * s}
    path = waves.write(tmp_path / "drive.txt", cols)
    out = bench.drive_results(path, f, [(0.1, 100, 150), (0.2, 250, 300)])
    assert [r["amplitude"] for r in out] == pytest.approx([0.1, 0.2], rel=1e-3)
    for r in out:
        assert r["g"] == pytest.approx(g_core, rel=1e-3)
        assert r["c"] == pytest.approx(c_core, rel=1e-3)
        assert r["gain"] == pytest.approx(2.2, rel=1e-3)


def test_drive_results_missing_column_fails(tmp_path):
    t = grid(100e-9, 5e-12, 30e-12)
    path = waves.write(tmp_path / "drive.txt", {"time": t, "vp": 0 * t, "vn": 0 * t})
    with pytest.raises(WaveError, match="no column"):
        bench.drive_results(path, 4e8, [(0.1, 40, 90)])


def test_drive_schedule_windows_follow_their_steps():
    points, windows, stop = bench.drive_schedule(0.15, settle=False)
    levels = [level for level, _, _ in windows]
    assert levels == pytest.approx(list(bench.DRIVE_LEVELS))
    assert stop == windows[-1][2]
    for level, t0, t1 in windows:
        # the level is reached before the window opens and held to its end
        reached = [t for t, v in points if abs(v - level) < 1e-12]
        assert min(reached) <= t0 and max(reached) >= t1
    low = bench.drive_schedule(0.10, settle=False)[1]
    assert low[-1][0] == pytest.approx(bench.DRIVE_LEVELS[-1] * 0.10 / 0.15)


def test_model_vmin_known_crossing():
    p = {"g_tank": 0.5e-3, "g_buf": 0.0, "g_bit": [0.0] * 5 + [0.2e-3],
         "rail": [0.05, 0.1, 0.15], "g_pair": [0.0, -1.0e-3, -2.0e-3],
         "g_fine_top": [-0.2e-3] * 3, "g_fine_bottom": [0.1e-3] * 3,
         "fine_top": [0.0] * 511 + [1.0], "fine_bottom": [1.0] + [0.0] * 511}
    assert bench.model_vmin(p, 0) == pytest.approx(0.075)
    assert bench.model_vmin(p, 32) == pytest.approx(0.085)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VCORE"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_main_fails_on_a_missing_header(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VCORE", "0.15")
    assert bench.main([]) == 1
    assert "names no file" in capsys.readouterr().err


def fine_log(shift=0.0):
    """A fine sweep that falls 5 kHz a code, 9 kHz from 149 to 150 and 2 kHz from 20 to 21."""
    lines = []
    for c in bench.CODES:
        steps = np.full(511, 5e-3)
        steps[149], steps[20] = 9e-3, 2e-3
        f = 400.0 + c * 0.1 + shift - np.concatenate([[0.0], np.cumsum(steps)])
        lines += [f"model_fine code={c} fine={k} freq_mhz={f[k]:.9f}" for k in range(512)]
    return "\n".join(lines) + "\n"


def test_read_fine_log_known_sweep():
    found = bench.read_fine_log(LOG + fine_log())
    assert set(found) == set(bench.CODES)
    assert found[32][0] == pytest.approx(403.2)
    assert found[32][150] - found[32][149] == pytest.approx(-9e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("model_fine code=32 fine=300 ", "model_fine code=32 fine=299 "), "twice"),
    (lambda s: "\n".join(line for line in s.splitlines() if "code=63 fine=7 " not in line),
     "fine code 7 at code 63"),
    (lambda s: s.replace("model_fine code=0 fine=5 freq_mhz=", "model_fine code=0 fine=5 freq_mhz=-"),
     "not running"),
    (lambda s: s.replace("code=0 fine=9 freq_mhz=399.955000000", "code=0 fine=9 freq_mhz=399.9x"),
     "unreadable"),
    (lambda s: s + "model_fine code=31 fine=0 freq_mhz=400.0\n", "out of range"),
    (lambda s: s + "model_fine code=0 fine=512 freq_mhz=400.0\n", "out of range"),
    (lambda s: "", "fine code 0 at code 0"),
])
def test_read_fine_log_refuses_missing_or_garbled_lines(edit, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_fine_log(edit(fine_log()))


def test_fine_figures_follow_the_fine_step_definitions():
    sweep = bench.read_fine_log(fine_log())
    out = dict(bench.fine_figures({"icarus": sweep, "verilator": sweep}))
    assert out["model_fine_range_c32_mhz"] == pytest.approx(509 * 5e-3 + 9e-3 + 2e-3)
    assert out["model_fine_step_max_c0_khz"] == pytest.approx(9.0)
    assert out["model_fine_step_max_code_c0"] == 149
    assert out["model_fine_step_min_c63_khz"] == pytest.approx(2.0)
    assert out["model_fine_step_min_code_c63"] == 20
    assert out["model_fine_shift0_c32_khz"] == pytest.approx(1e3 * (254 * 5e-3 + 9e-3 + 2e-3))
    assert out["model_fine_shift511_c0_khz"] == pytest.approx(-1e3 * 255 * 5e-3)
    assert out["model_fine_simulators_hz"] == 0.0


@pytest.mark.parametrize("worst", bench.CODES)
def test_fine_figures_take_the_worst_code_in_any_place(worst):
    sweep = bench.read_fine_log(fine_log())
    # one code with a narrower range, a larger and a smaller step
    sweep[worst] = sweep[worst].copy()
    sweep[worst][400] += 0.3
    sweep[worst][511] += 0.1
    out = dict(bench.fine_figures({"icarus": sweep, "verilator": sweep}))
    other = [c for c in bench.CODES if c != worst][0]
    assert out["model_fine_range_mhz"] == pytest.approx(out[f"model_fine_range_c{other}_mhz"] - 0.1)
    assert out["model_fine_step_max_khz"] == pytest.approx(305.0)
    assert out["model_fine_step_min_khz"] == pytest.approx(-295.0)
    assert out[f"model_fine_step_max_code_c{worst}"] == 400


def test_fine_figures_report_the_simulators_apart():
    first = bench.read_fine_log(fine_log())
    second = bench.read_fine_log(fine_log(shift=2e-6))
    out = dict(bench.fine_figures({"icarus": first, "verilator": second}))
    assert out["model_fine_simulators_hz"] == pytest.approx(2.0, rel=1e-3)


def test_fine_parameters_known_shares_and_offsets():
    code = np.arange(512)
    vg = np.where(code < 256, 20e-3, 20e-3 + 30e-6 * (code - 255))
    vx = np.where(code < 256, 0.9 * (255 - code) / 255, 0.0)
    samples = list(bench.FINE_SAMPLES)
    dc = (vg[samples], vx[samples])
    top = (vg - vg[256]) / (vg[511] - vg[256])
    drives = {k: {"c": 1.47e-12 + 11e-15 * top[k] - 9e-15 * vx[k] / 0.9,
                  "g": -598e-6 - 57e-6 * top[k] - 1e-6 * vx[k] / 0.9, "amplitude": 0.165}
              for k in bench.FINE_PLATEAUS}
    w = 2 * math.pi * bench.F_REF
    rails = 3
    mid = [(-2.0e-3 + 1j * w * 1.32e-12)] * rails
    high = [m + (-0.26e-3 + 1j * w * 8.4e-15) for m in mid]
    low = [m + (-0.26e-3 + 1j * w * 8.4e-15) * top[0] + (-1e-6 - 1j * w * 8.5e-15) for m in mid]
    q = bench.fine_parameters(dc, drives, {256: mid, 511: high, 0: low})
    assert q["fine_swing"] == 0.165
    assert q["c_fine_top_swing"] == pytest.approx(11e-15, rel=1e-6)
    assert q["c_fine_bottom_swing"] == pytest.approx(-9e-15, rel=1e-6)
    assert q["g_fine_top_swing"] == pytest.approx(-57e-6, rel=1e-6)
    assert q["g_fine_bottom_swing"] == pytest.approx(-1e-6, rel=1e-6)
    assert q["c_fine_top"] == pytest.approx([8.4e-15] * rails, rel=1e-6)
    assert q["g_fine_top"] == pytest.approx([-0.26e-3] * rails, rel=1e-6)
    assert q["c_fine_bottom"] == pytest.approx([-8.5e-15] * rails, rel=1e-6)
    assert q["g_fine_bottom"] == pytest.approx([-1e-6] * rails, rel=1e-6)
    assert q["fine_top"][511] == 1.0 and q["fine_bottom"][0] == pytest.approx(1.0)


def test_dc_deck_visits_every_sampled_code_with_its_bits():
    deck = bench.dc_deck({"header": "h.spice", "netlist": "n.spice"}, 0.15)
    pwl = re.search(r"^bcode fcode 0 v = pwl\(v\(index\), (.*)\)$", deck, re.M)[1]
    pairs = [tuple(int(x) for x in pair.split(",")) for pair in pwl.split(", ")]
    assert pairs == list(enumerate(bench.FINE_SAMPLES))
    assert bench.FINE_SAMPLES[:2] == (0, 16) and bench.FINE_SAMPLES[-2:] == (496, 511)
    assert 255 in bench.FINE_SAMPLES and 256 in bench.FINE_SAMPLES
    assert f"dc vindex 0 {len(pairs) - 1} 1" in deck
    bits = re.findall(r"^bfine(\d) fine_src\d 0 v = \{vdd\}\*\(floor\(v\(fcode\)/(\d+)\+(\S+?)\)"
                      r"-2\*floor\(v\(fcode\)/(\d+)\+(\S+?)\)\)$", deck, re.M)
    assert [int(b[0]) for b in bits] == list(range(9))
    for b, lo, lo_half, hi, hi_half in bits:
        for code in bench.FINE_SAMPLES:
            level = (math.floor(code / int(lo) + float(lo_half))
                     - 2 * math.floor(code / int(hi) + float(hi_half)))
            assert level == (code >> int(b)) & 1, (b, code)


def test_read_fine_dc_needs_the_sampled_codes(tmp_path):
    codes = np.array(bench.FINE_SAMPLES, float)
    cols = {"v-sweep": np.arange(len(codes), dtype=float), "code": codes,
            "gate": 20e-3 + 0 * codes, "varactor": 0.5 + 0 * codes}
    vg, vx = bench.read_fine_dc(waves.write(tmp_path / "good.txt", cols))
    assert len(vg) == len(codes) and vx[0] == 0.5
    cols["code"] = codes + (codes == 255)
    with pytest.raises(bench.BenchError, match="fine codes"):
        bench.read_fine_dc(waves.write(tmp_path / "bad.txt", cols))
    with pytest.raises(WaveError, match="no column"):
        bench.read_fine_dc(waves.write(tmp_path / "short.txt", {"v-sweep": codes, "code": codes}))


def test_model_vmin_moves_with_the_fine_control():
    p = {"g_tank": 0.5e-3, "g_buf": 0.0, "g_bit": [0.0] * 6,
         "rail": [0.05, 0.1, 0.15], "g_pair": [0.0, -1.0e-3, -2.0e-3],
         "g_fine_top": [-0.2e-3] * 3, "g_fine_bottom": [0.1e-3] * 3,
         "fine_top": [0.0] * 511 + [1.0], "fine_bottom": [1.0] + [0.0] * 511}
    assert bench.model_vmin(p, 0) == pytest.approx(0.075)
    assert bench.model_vmin(p, 0, 511) == pytest.approx(0.065)
    assert bench.model_vmin(p, 0, 0) == pytest.approx(0.080)
