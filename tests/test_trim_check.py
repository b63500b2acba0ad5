import math
import sys
from pathlib import Path

import numpy as np
import pytest
import waves

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_check  # noqa: E402
from runs import RunError  # noqa: E402

F = 400.4e6


def test_truncate_drops_the_last_window_only(tmp_path):
    t = np.arange(0, 1001) * 1e-9
    waves.write(tmp_path / "a.txt", {"time": t, "v": t * 2})
    trim_check.truncate(tmp_path / "a.txt", tmp_path / "b.txt", 200e-9)
    rows = (tmp_path / "b.txt").read_text().splitlines()
    assert rows[0].split() == ["time", "v"]
    assert len(rows) == 1 + 801
    assert float(rows[-1].split()[0]) == pytest.approx(800e-9)


def test_truncate_copies_a_file_of_frequency_and_refuses_a_short_one(tmp_path):
    waves.write(tmp_path / "n.txt", {"frequency": np.array([1.0, 2.0, 3.0]), "x": np.ones(3)})
    trim_check.truncate(tmp_path / "n.txt", tmp_path / "m.txt", 1.0)
    assert (tmp_path / "m.txt").read_text() == (tmp_path / "n.txt").read_text()
    waves.write(tmp_path / "a.txt", {"time": np.array([0, 1e-9, 2e-9]), "v": np.zeros(3)})
    with pytest.raises(RunError, match="shorter"):
        trim_check.truncate(tmp_path / "a.txt", tmp_path / "b.txt", 1.5e-9)


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "post.log").write_text(text)
    return folder


def startup_runs(tmp_path, short, long):
    params = {"code": "0", "vcore": "0.15"}
    return ([("ss_cold", params, None, run_folder(tmp_path, "s", short))],
            [("ss_cold", params, None, run_folder(tmp_path, "l", long))])


def test_settling_rows_agree_within_their_tolerances(tmp_path):
    short, long = startup_runs(tmp_path, "settle_us = 0.2049\nfinal_mvpk = 312.6\n",
                               "settle_us = 0.2049\nfinal_mvpk = 312.46\n")
    rows = trim_check.steady_rows("startup", short, long)
    assert [(r[3], r[10]) for r in rows] == [("settle_us", "agrees"), ("final_mvpk", "agrees")]
    assert rows[1][9] == pytest.approx(100 * (312.6 - 312.46) / 312.46)
    assert rows[0][6] is None and rows[0][7] is None


@pytest.mark.parametrize("short_settle", ["0.2249", "0.1849"])
def test_a_settling_time_that_differs_either_way_misses(tmp_path, short_settle):
    short, long = startup_runs(tmp_path, f"settle_us = {short_settle}\nfinal_mvpk = 312.46\n",
                               "settle_us = 0.2049\nfinal_mvpk = 312.46\n")
    rows = trim_check.steady_rows("startup", short, long)
    assert [r[10] for r in rows] == ["misses", "agrees"]


def test_a_missing_long_record_gives_no_reading(tmp_path):
    short, _ = startup_runs(tmp_path, "settle_us = 0.2\nfinal_mvpk = 312\n", "")
    rows = trim_check.steady_rows("startup", short, [])
    assert [r[10] for r in rows] == ["no reading", "no reading"]
    assert trim_check.steady_rows("startup", [], [])[0][-1] == "no reading"


def lo_record(folder, late_gain):
    """A 1.4 us lo record whose output amplitude is late_gain times larger in its last 200 ns."""
    t = waves.grid(1.4e-6, 5e-12, 25e-12, seed=5)
    w = 2 * math.pi * F
    gain = np.where(t > 1.2e-6, late_gain, 1.0)
    s, st = np.sin(w * t), np.sin(w * t + 0.7)
    rises = (np.arange(0, F * t[-1], 4) + 0.3) / F
    cols = {"time": t, "lo_p": 0.9 + 0.3 * gain * s, "lo_n": 0.9 - 0.3 * gain * s,
            "outp": 0.8 + 0.15 * st, "outn": 0.8 - 0.15 * st,
            "ptot": 0.6e-3 + 0.1e-3 * np.sin(2 * w * t),
            "div": waves.square(t, rises, rises + 2 / F)}
    waves.write(folder / "lo.txt", cols)


@pytest.mark.parametrize("late_gain, verdict", [(1.0, "agrees"), (1.02, "misses"),
                                                (0.98, "misses")])
def test_lo_rows_read_the_window_before_and_catch_a_drift(tmp_path, late_gain, verdict):
    params = {"code": "32", "vcore": "0.15"}
    short = tmp_path / "short"
    short.mkdir()
    lo_record(short, late_gain)
    _, figs = waves.run(ROOT / "scripts" / "lo_figures.py", "--file", short / "lo.txt",
                        "--diff-p", "lo_p", "--diff-n", "lo_n", "--tank-p", "outp",
                        "--tank-n", "outn", "--power", "ptot", "--window-ns", 200,
                        "--div", "div", "--ratio", 4, "--sensitivity-mv", 200)
    (short / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
    earlier = trim_check.earlier_figures("lo", short, 200.0)
    long = run_folder(tmp_path, "long", (short / "post.log").read_text())
    rows = trim_check.steady_rows("lo", [("ss_cold", params, None, short)],
                                  [("ss_cold", params, None, long)])
    out = {r[3]: r for r in rows}
    assert out["out_mvpk"][6] == pytest.approx(earlier["out_mvpk"])
    assert earlier["out_mvpk"] == pytest.approx(600, abs=0.1)
    assert out["out_mvpk"][7] == pytest.approx(100 * (late_gain - 1), abs=0.05)
    assert out["out_mvpk"][10] == verdict
    assert out["freq_mhz"][10] == "agrees"
    assert out["freq_mhz"][5] == pytest.approx(F * 1e-6, abs=1e-3)
