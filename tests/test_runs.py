import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runs  # noqa: E402

DECK = """title
.control
save v(a)
tran 40p 1.6u 0 40p
wrdata a.txt v(a)
.endc
.end
"""


def test_lengthen_sets_only_the_stop_time(tmp_path):
    (tmp_path / "a.sp").write_text(DECK)
    runs.lengthen(tmp_path / "a.sp", tmp_path / "b.sp", "4.2u")
    assert (tmp_path / "b.sp").read_text() == DECK.replace("tran 40p 1.6u", "tran 40p 4.2u")


@pytest.mark.parametrize("text", [DECK.replace("tran 40p 1.6u 0 40p\n", ""),
                                  DECK.replace("tran 40p 1.6u 0 40p", "tran 40p 1u\ntran 40p 2u")])
def test_lengthen_needs_one_tran_line(tmp_path, text):
    (tmp_path / "a.sp").write_text(text)
    with pytest.raises(runs.RunError, match="exactly one tran"):
        runs.lengthen(tmp_path / "a.sp", tmp_path / "b.sp", "4.2u")
    assert not (tmp_path / "b.sp").exists()


def test_figures_reads_name_number_lines(tmp_path):
    (tmp_path / "post.log").write_text("settle_us = 0.75\nnote: no figure\nfinal_mhz = -1.5e2\n"
                                       "bad = x\n")
    assert runs.figures(tmp_path) == {"settle_us": 0.75, "final_mhz": -150.0}
    assert runs.figures(tmp_path / "none") == {}


def test_runs_reads_corner_code_and_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    for name, lines in [("ss_cold_code_32.0", [".param code=32.0", ".option seed=1"]),
                        ("tt_sample_3", [".param MC_MM_SWITCH=1", ".option seed=3"]),
                        ("ss_cold_rclow_code_0.0", [".param code=0.0"])]:
        folder = tmp_path / "out" / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run\n" + "\n".join(lines) + "\n")
    found = runs.runs("out", "trim", ["ss_cold", "ss_cold_rclow", "tt"])
    assert [(c, p.get("code"), s) for c, p, s, _ in found] == [
        ("ss_cold", "32.0", None), ("ss_cold_rclow", "0.0", None), ("tt", None, 3)]
