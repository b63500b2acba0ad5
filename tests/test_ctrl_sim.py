import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_sim  # noqa: E402
from ctrl_sim import SimError, bench_figures, figure, reset_figures  # noqa: E402


def edited_rtl(folder, name, old, new):
    """A copy of tank_ctrl with one planted bug, so the case follows the RTL."""
    text = (ROOT / "rtl" / "tank_ctrl.sv").read_text()
    assert text.count(old) == 1, f"{name}: the edited lines are no longer in the RTL"
    path = folder / f"{name}.sv"
    path.write_text(text.replace(old, new))
    return path


def no_code_reset(folder):
    return edited_rtl(folder, "no_code_reset",
                      "    always_ff @(posedge clk or negedge rst_n) begin\n"
                      "        if (!rst_n) begin\n"
                      "            code <= RESET_CODE;\n"
                      "        end else if (code_load) begin\n",
                      "    always_ff @(posedge clk) begin\n"
                      "        if (code_load) begin\n")


def late_drop(folder):
    return edited_rtl(folder, "late_drop",
                      "    assign en    = en_q & enable;\n    assign ready = ready_q & enable;\n",
                      "    assign en    = en_q;\n    assign ready = ready_q;\n")


def test_figure_known_answer():
    assert figure("checks = 12460\nfailures = 3\n", "failures") == 3
    assert figure("failures = 0", "failures") == 0


@pytest.mark.parametrize("log", ["checks = 5\n", "failures = 1\nfailures = 2\n",
                                 "failures = -1\n", "failures = x\n", "failures = 2.5\n",
                                 "failures =\n"])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(SimError):
        figure(log, "failures")


def test_figure_ignores_longer_names():
    assert figure("failures_icarus = 7\nfailures = 1\n", "failures") == 1


def test_bench_that_stopped_early_fails():
    assert bench_figures("checks = 12000\nfailures = 4\n", "icarus") == (4, 12000)
    with pytest.raises(SimError, match="fewer"):
        bench_figures("checks = 300\nfailures = 0\n", "icarus")


def test_reset_test_must_sample_every_point():
    assert reset_figures("reset_samples = 6\nunknown_outputs = 2\n") == 2
    with pytest.raises(SimError, match="sampled 2 times"):
        reset_figures("reset_samples = 2\nunknown_outputs = 0\n")
    with pytest.raises(SimError):
        reset_figures("reset_samples = 6\n")


def test_reset_test_known_answers(tmp_path):
    assert ctrl_sim.reset_test(ctrl_sim.RTL, tmp_path) == 0
    # six code bits unknown at each of the six samples
    assert ctrl_sim.reset_test(no_code_reset(tmp_path), tmp_path) == 36


def test_bench_catches_late_drop(tmp_path):
    failures, checks = ctrl_sim.icarus_bench(late_drop(tmp_path), tmp_path)
    assert checks >= ctrl_sim.LEAST_CHECKS
    assert failures > 0
    log = (tmp_path / "icarus.log").read_text()
    assert "en right after enable fell" in log


def test_missing_rtl_fails(tmp_path):
    assert ctrl_sim.main(["--work", str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1
