import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_time  # noqa: E402
import cpu_record  # noqa: E402

SPIN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {}: pass\n"


def test_seconds_count_a_child_once_it_has_ended():
    before = cpu_record.seconds()
    subprocess.run([sys.executable, "-c", SPIN.format(0.6)], check=True)
    gained = cpu_record.seconds() - before
    assert 0.6 <= gained < 1.2


def test_seconds_count_this_process_but_not_sleep():
    before = cpu_record.seconds()
    time.sleep(0.3)
    assert cpu_record.seconds() - before < 0.1
    exec(SPIN.format(0.3))
    assert cpu_record.seconds() - before >= 0.3


def test_write_leaves_a_file_that_bench_time_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cpu_record.write()
    value = bench_time.cpu_seconds(tmp_path / cpu_record.FILE)
    assert value == pytest.approx(cpu_record.seconds(), abs=0.5)


def test_write_outside_signoff_leaves_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    cpu_record.write()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    cpu_record.write()
    assert list(tmp_path.iterdir()) == []
