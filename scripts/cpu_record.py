import os
import resource
from pathlib import Path

FILE = "cpu_seconds.txt"


def seconds():
    """Processor time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def write():
    """Leave that time in the folder of a signoff run, where scripts/bench_time.py reads it."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and Path(folder).is_dir():
        (Path(folder) / FILE).write_text(f"{seconds():.2f}\n")
