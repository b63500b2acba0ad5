import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_time  # noqa: E402

START = 1.8e9


def tool(folder, log, start, seconds, command="ngspice -b run.sp"):
    """A tool run as signoff leaves it: LOG.cmd at the start, LOG at the end."""
    folder.mkdir(parents=True, exist_ok=True)
    cmd, out = folder / f"{log}.cmd", folder / log
    cmd.write_text(f"cd {folder} && {command}\n")
    out.write_text("done\n")
    os.utime(cmd, (START + start, START + start))
    os.utime(out, (START + start + seconds, START + start + seconds))


def by_label(run):
    return {r[0]: r for r in bench_time.rows(run)}


def test_runs_are_summed_by_bench_with_their_posts(tmp_path):
    spec = tmp_path / "spec"
    tool(spec / "lo" / "tt_code_32", "run.log", 0, 60)
    tool(spec / "lo" / "tt_code_32", "post.log", 60, 2, "bash -c python3 scripts/lo_figures.py")
    tool(spec / "lo" / "ss_cold_code_32", "run.log", 5, 90)
    tool(spec / "vmin" / "tt_code_0", "run.log", 0, 12)
    got = by_label(tmp_path)
    assert got["lo"][1:4] == (2, pytest.approx(152), pytest.approx(76))
    assert got["vmin"][1:4] == (1, pytest.approx(12), pytest.approx(12))
    assert [r[0] for r in bench_time.rows(tmp_path)] == ["lo", "vmin"]


def test_faults_are_kept_apart_and_nested_runs_not_counted_twice(tmp_path):
    tool(tmp_path / "spec" / "vmin" / "tt_code_0", "run.log", 0, 10)
    fault = tmp_path / "faults" / "cc_own_drain"
    tool(fault, "run.log", 0, 500, "/opt/signoff/bin/signoff run signoff/x.toml --only =spec")
    tool(fault, "build.log", 0, 7, "bash -eo pipefail -c make layout")
    tool(fault / "run" / "spec" / "vmin" / "ff_hot_code_63", "run.log", 10, 30)
    tool(fault / "run" / "spec" / "vmin" / "tt_code_63", "run.log", 10, 20)
    got = by_label(tmp_path)
    assert got["vmin"][2] == pytest.approx(10)
    assert got["fault cc_own_drain: vmin"][1:3] == (2, pytest.approx(50))
    assert got["fault cc_own_drain: other tools"][1:3] == (0, pytest.approx(7))
    assert sum(r[2] for r in got.values()) == pytest.approx(67)


def test_a_command_bench_gives_its_own_processor_time(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_vcore_0.15"
    tool(folder, "command.log", 0, 100, "bash -c python3 scripts/model_bench.py")
    (folder / "cpu_seconds.txt").write_text("245.5\n")
    tool(tmp_path / "spec" / "trim" / "tt", "run.log", 0, 800)
    got = by_label(tmp_path)
    assert got["model"][2:] == (pytest.approx(245.5), pytest.approx(245.5), "cpu")
    assert got["trim"][2:] == (pytest.approx(800), pytest.approx(800), "wall")


def test_report_gives_each_folder_and_the_total(tmp_path):
    tool(tmp_path / "a" / "spec" / "lo" / "tt", "run.log", 0, 30)
    tool(tmp_path / "b" / "spec" / "core_vmin" / "tt", "run.log", 0, 12)
    text = bench_time.report([tmp_path / "a", tmp_path / "b"])
    assert "| lo | 1 | 30 | 30.0 | wall |" in text
    assert "| all of b | 1 | 12 | | |" in text
    assert "All runs: 42 s." in text


def test_a_run_without_its_log_fails(tmp_path):
    tool(tmp_path / "spec" / "lo" / "tt", "run.log", 0, 30)
    (tmp_path / "spec" / "lo" / "tt" / "run.log").unlink()
    with pytest.raises(bench_time.TimeError, match="never ended"):
        bench_time.rows(tmp_path)


def test_a_log_older_than_its_start_fails(tmp_path):
    tool(tmp_path / "spec" / "lo" / "tt", "run.log", 0, -5)
    with pytest.raises(bench_time.TimeError, match="older"):
        bench_time.rows(tmp_path)


@pytest.mark.parametrize("text", ["", "fast", "-3", "nan"])
def test_a_garbled_processor_time_fails(tmp_path, text):
    folder = tmp_path / "spec" / "model" / "tt"
    tool(folder, "command.log", 0, 100)
    (folder / "cpu_seconds.txt").write_text(text)
    with pytest.raises(bench_time.TimeError, match="not a number"):
        bench_time.rows(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(bench_time.TimeError, match="not a folder"):
        bench_time.rows(tmp_path / "none")
    tool(tmp_path / "cells" / "xco_core", "extract.log", 0, 4)
    with pytest.raises(bench_time.TimeError, match="no bench run"):
        bench_time.rows(tmp_path)
    assert bench_time.main([str(tmp_path)]) == 1
