import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_check  # noqa: E402
import model_runs  # noqa: E402
from runs import RunError  # noqa: E402


def short(**change):
    out = {}
    for c, f in ((0, 427.1), (32, 400.4), (63, 379.5)):
        out[f"freq_tran_c{c}_mhz"] = f
        out[f"freq_prev_c{c}_mhz"] = f * (1 - 20e-6)
        out[f"drift_c{c}_ppm"] = 20.0
    out.update(change)
    return out


def long(**change):
    out = {f"freq_tran_c{c}_mhz": f for c, f in ((0, 427.1), (32, 400.41), (63, 379.5))}
    out.update(change)
    return out


def test_rows_agree_within_the_tolerance():
    table = model_check.rows(short(), long())
    assert [r[6] for r in table] == ["agrees"] * 3
    assert table[1][5] == pytest.approx(1e6 * (400.4 - 400.41) / 400.41)


@pytest.mark.parametrize("drift", [150.0, -150.0])
def test_rows_miss_on_drift_of_either_sign(drift):
    table = model_check.rows(short(drift_c32_ppm=drift), long())
    assert [r[6] for r in table] == ["agrees", "misses", "agrees"]


@pytest.mark.parametrize("f_long", [400.4 * (1 + 150e-6), 400.4 * (1 - 150e-6)])
def test_rows_miss_when_the_long_record_differs_either_way(f_long):
    table = model_check.rows(short(), long(freq_tran_c32_mhz=f_long))
    assert [r[6] for r in table] == ["agrees", "misses", "agrees"]


def test_rows_without_a_reading():
    s = short()
    del s["drift_c63_ppm"]
    table = model_check.rows(s, long())
    assert table[2][6] == "no reading"
    assert model_check.rows({}, {})[0][6] == "no reading"


def test_printed_reads_figures_and_skips_other_lines(tmp_path):
    (tmp_path / "command.log").write_text("+ iverilog\nfreq_error_pct = 0.242789223\n"
                                          "drift_c0_ppm = -3.5e-01\nnote: x = y\n")
    assert model_runs.printed(tmp_path) == {"freq_error_pct": 0.242789223, "drift_c0_ppm": -0.35}
    with pytest.raises(RunError, match="missing"):
        model_runs.printed(tmp_path / "none")


def test_run_folder_needs_exactly_one(tmp_path, monkeypatch):
    monkeypatch.setattr(model_runs, "ROOT", tmp_path)
    (tmp_path / "out/spec/model/tt_vcore_0.15").mkdir(parents=True)
    (tmp_path / "out/spec/model/tt_hot_vcore_0.15").mkdir(parents=True)
    assert model_runs.run_folder("out", "model", "tt").name == "tt_vcore_0.15"
    with pytest.raises(RunError, match="0 run folders"):
        model_runs.run_folder("out", "model", "ff_hot")
