import functools
import math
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
         "rail": [0.05, 0.1, 0.15], "g_pair": [0.0, -1.0e-3, -2.0e-3]}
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
