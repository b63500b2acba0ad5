import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

# written by a command bench that runs simulations side by side, whose wall time understates them
CPU_FILE = "cpu_seconds.txt"
NESTED = re.compile(r"\bsignoff run\b")


class TimeError(Exception):
    """A run folder that cannot give its times."""


def cpu_seconds(path):
    text = path.read_text().strip()
    try:
        value = float(text)
    except ValueError:
        raise TimeError(f"{path}: '{text[:40]}' is not a number of seconds") from None
    if not math.isfinite(value) or value < 0:
        raise TimeError(f"{path}: {text} is not a number of seconds")
    return value


def tool_seconds(command):
    """Seconds of one tool run, from its .cmd file (written at the start) to its log's last write."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TimeError(f"{log} is missing, so its run never ended")
    if log.name == "command.log" and (log.parent / CPU_FILE).is_file():
        return cpu_seconds(log.parent / CPU_FILE), "cpu"
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{log} is older than {command.name}")
    return seconds, "wall"


def place(relative):
    """(fault or None, bench or tool group, run folder or None) of a log inside a run folder."""
    parts = relative.parts[:-1]
    fault = None
    if len(parts) >= 2 and parts[0] == "faults":
        fault, parts = parts[1], parts[2:]
        if parts[:1] == ("run",):
            parts = parts[1:]
    if len(parts) >= 3 and parts[0] == "spec":
        return fault, parts[1], parts[2]
    return fault, "other tools", None


def collect(run):
    """{(fault, group): {"runs": set, "seconds": float, "kinds": set}} of one signoff run folder."""
    run = Path(run)
    if not run.is_dir():
        raise TimeError(f"{run} is not a folder")
    table = defaultdict(lambda: {"runs": set(), "seconds": 0.0, "kinds": set()})
    for command in sorted(run.rglob("*.cmd")):
        if NESTED.search(command.read_text(errors="replace")):
            continue
        seconds, kind = tool_seconds(command)
        fault, group, folder = place(command.relative_to(run))
        entry = table[(fault, group)]
        entry["seconds"] += seconds
        entry["kinds"].add(kind)
        if folder:
            entry["runs"].add(folder)
    if not any(entry["runs"] for entry in table.values()):
        raise TimeError(f"{run} holds no bench run")
    return table


def rows(run):
    """(group label, runs, seconds, seconds a run, kind) of one run folder, benches first."""
    table = collect(run)

    def order(key):
        fault, group = key
        return (fault is not None, fault or "", group == "other tools", group)

    out = []
    for key in sorted(table, key=order):
        fault, group = key
        entry = table[key]
        label = group if fault is None else f"fault {fault}: {group}"
        runs = len(entry["runs"])
        each = entry["seconds"] / runs if runs else None
        out.append((label, runs, entry["seconds"], each, "+".join(sorted(entry["kinds"]))))
    return out


def report(runs):
    lines = []
    total = 0.0
    for run in runs:
        found = rows(run)
        lines += [f"## {Path(run).name}", "",
                  "| Bench | Runs | Seconds | Seconds a run | Time |", "|---|---|---|---|---|"]
        for label, count, seconds, each, kind in found:
            each = "" if each is None else f"{each:.1f}"
            lines.append(f"| {label} | {count or ''} | {seconds:.0f} | {each} | {kind} |")
        subtotal = sum(r[2] for r in found)
        total += subtotal
        lines += [f"| all of {Path(run).name} | {sum(r[1] for r in found)} | {subtotal:.0f} | | |", ""]
    if len(runs) > 1:
        lines += [f"All runs: {total:.0f} s.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_time.py",
                                     description="Seconds of each bench of signoff run folders.")
    parser.add_argument("runs", nargs="+", help="run folders, e.g. build/signoff/gentle_tank")
    args = parser.parse_args(argv)
    try:
        text = report(args.runs)
    except (TimeError, OSError) as exc:
        print(f"bench_time.py: error: {exc}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
