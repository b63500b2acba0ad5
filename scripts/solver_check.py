import argparse
import re
import sys
import time

from runs import JOBS, ROOT, RunError, bench_entry, figures, fresh, main, quoted, revision, \
    runs, signoff_sim

CORNERS = ["ss_cold", "ff_hot"]
OUT = "build/solver_check"
DOC = ROOT / "doc" / "solver_check.md"
REFERENCE_STEP = "40p"
BYPASS = re.compile(r"^option bypass=1\n", re.M)
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.M)

# each bench at its slowest point, with the figures compared and how closely each must agree;
# a frequency read at a longer step is low by about (2 pi f h)^2 / 12, and no row reads these
# frequencies or the start-up growth (at least 2) closely, so they are listed, not judged
CASES = {
    "lo": (["code=63", "vcore=0.1,0.15"],
           [("out_mvpk", "rel", 1.0), ("tank_mvpk", "rel", 1.0), ("power_mw", "rel", 1.0),
            ("imbalance_pct", "abs", 0.1), ("div_slips", "abs", 0.0),
            ("div_duty_pct", "abs", 1.0), ("freq_mhz", "listed", None)]),
    "startup": (["code=63"], [("settle_us", "abs", 0.02), ("final_mvpk", "rel", 1.0)]),
    "fsettle_rail": (["code=63"], [("settle_us", "abs", 0.05), ("final_mhz", "listed", None)]),
    "fsettle_en": (["code=0"], [("settle_us", "abs", 0.05), ("final_mhz", "listed", None)]),
    "vmin": (["code=63"], [("vmin_mv", "abs", 0.01), ("growth", "listed", None)]),
    "pnoise": (["code=32", "vcore=0.2"], [("pn_200k_dbc", "abs", 0.1), ("amp_mvpk", "rel", 1.0),
                                          ("f0_mhz", "listed", None)]),
    "power_blocks": (["code=32"], [(f"power_{block}_mw", "rel", 1.0)
                                   for block in ("core", "buffer", "bias", "divider")]),
    "fine_step": (["code=63"], [("fine_range_mhz", "abs", 0.05), ("fine_step_max_khz", "abs", 1.0),
                                ("fine_step_min_khz", "abs", 0.5)]),
}


def reference_deck(text, stop=None):
    """The deck as it ran before the levers: no device bypass, a 40 ps step."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise RunError(f"a compared deck must hold exactly one tran line, not {len(found)}")
    text = BYPASS.sub("", text)
    return TRAN.sub(lambda m: f"tran {REFERENCE_STEP} {stop or m[2]} {m[3]} {REFERENCE_STEP}{m[5]}",
                    text)


def levers(text):
    step = TRAN.search(text)
    used = [f"step {step[4]}" if step else "no tran line"]
    if BYPASS.search(text):
        used.append("bypass")
    return ", ".join(used)


def deck_text(name):
    """The deck a bench runs, with the files it includes that hold its control block."""
    entry = bench_entry(name)
    text = (ROOT / entry["deck"]).read_text()
    if not TRAN.search(text):
        for include in re.findall(r"^\.include (benches/\S+)$", text, re.M):
            inner = (ROOT / include).read_text()
            if TRAN.search(inner):
                return entry, text.replace(f".include {include}\n", inner)
    return entry, text


def write_config(folder):
    lines = ['include = "signoff/gentle_tank.toml"']
    used = {}
    for name in CASES:
        entry, text = deck_text(name)
        used[name] = levers(text)
        variants = {f"{name}_ref": reference_deck(text)}
        post = entry.get("post")
        for bench, deck in variants.items():
            path = folder / f"{bench}.sp"
            path.write_text(deck)
            lines += ["", "[[bench]]", f'name = "{bench}"',
                      f'deck = "{path.relative_to(ROOT)}"']
            if post:
                lines.append(f"post = {quoted(post)}")
            for key in ("as_printed",):
                if key in entry:
                    lines.append(f"{key} = {entry[key]!r}".replace("'", '"'))
    config = folder / "check.toml"
    config.write_text("\n".join(lines) + "\n")
    return config.relative_to(ROOT), used


def cpu_seconds(folder):
    command, log = folder / "run.log.cmd", folder / "run.log"
    if not command.is_file() or not log.is_file():
        return None
    return log.stat().st_mtime - command.stat().st_mtime


def readings(out, bench, corner):
    found = {}
    for run_corner, params, _, folder in runs(out, bench, [corner]):
        if run_corner != corner:
            continue
        # a bench without a row of its own runs at the corner's rail
        point = {"vcore": "0.15", **params}
        label = ", ".join(f"{k}={float(point[k]):g}" for k in ("code", "vcore", "flo")
                          if k in point)
        values = {**figures(folder, "run.log"), **figures(folder)}
        found[label] = (values, cpu_seconds(folder))
    return found


def verdict(kind, limit, new, ref):
    if new is None or ref is None:
        return "missing"
    if kind == "listed":
        return "listed"
    if kind == "rel":
        diff = abs(new - ref) / abs(ref) * 100 if ref else abs(new - ref)
    else:
        diff = abs(new - ref)
    return "agrees" if diff <= limit + 1e-12 else "differs"


def compare():
    rows, cpu = [], []
    for name, (_, checks) in CASES.items():
        out = f"{OUT}/{name}"
        new_bench, ref_bench = name, f"{name}_ref"
        for corner in CORNERS:
            new = readings(out, new_bench, corner)
            ref = readings(out, ref_bench, corner)
            for label in sorted(set(new) | set(ref)):
                new_values, new_cpu = new.get(label, ({}, None))
                ref_values, ref_cpu = ref.get(label, ({}, None))
                cpu.append((name, corner, label, ref_cpu, new_cpu))
                for figure, kind, limit in checks:
                    a, b = new_values.get(figure), ref_values.get(figure)
                    rows.append((name, corner, label, figure, b, a, kind, limit,
                                 verdict(kind, limit, a, b)))
    return rows, cpu


def cell(x, digits=4):
    return "no value" if x is None else f"{x:.{digits}g}"


def tolerance(kind, limit):
    if kind == "listed":
        return "not judged"
    return f"{limit:g} %" if kind == "rel" else f"{limit:g}"


def write_doc(results, used, rows, cpu, wall, report=False):
    lines = ["# Solver levers against the reference settings", "",
             f"Made by `make solver-check` (`scripts/solver_check.py`) from {revision()}, "
             + ("rewritten from the run folders of the check before (`--report`). " if report
                else f"in {wall:.0f} s of wall time. ")
             + "Each bench of the table ran as committed and as a "
             f"copy with the reference settings (no device bypass, a {REFERENCE_STEP} maximum "
             "step), at ss_cold and ff_hot, at its slowest code. "
             "Seconds are each run's wall time, one ngspice thread a run, taken from its "
             "run.log.cmd to its run.log, so they stand for its processor time only where the "
             "machine was not shared.", "",
             "| Bench | Levers as committed |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in used.items()]
    lines += ["", "| Bench | Corner | Point | Figure | Reference | Committed | Tolerance | Verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for name, corner, label, figure, ref, new, kind, limit, result in rows:
        lines.append(f"| {name} | {corner} | {label or '-'} | {figure} | {cell(ref)} | "
                     f"{cell(new)} | {tolerance(kind, limit)} | {result} |")
    lines += ["", "| Bench | Corner | Point | Reference, s | Committed, s | Saved |",
              "|---|---|---|---|---|---|"]
    for name, corner, label, ref, new in cpu:
        saved = f"{(1 - new / ref) * 100:.0f} %" if ref and new is not None else "-"
        lines.append(f"| {name} | {corner} | {label or '-'} | {cell(ref, 4)} | {cell(new, 4)} |"
                     f" {saved} |")
    lines += ["", "| Call | Exit status |", "|---|---|"]
    lines += [f"| `{command}` | {status} |" for command, status, _ in results]
    DOC.write_text("\n".join(lines) + "\n")


def body():
    parser = argparse.ArgumentParser(prog="solver_check.py")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores of each signoff sim call")
    parser.add_argument("--report", action="store_true",
                        help="rewrite the record from the run folders of the last check")
    args = parser.parse_args()
    start = time.time()
    if args.report:
        folder = ROOT / OUT
        if not (folder / "check.toml").is_file():
            raise RunError(f"{OUT} holds no earlier check to report")
    else:
        folder = fresh(OUT)
    config, used = write_config(folder)
    results = []
    for name, (at, _) in CASES.items():
        benches = [name, f"{name}_ref"]
        if args.report:
            command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(CORNERS),
                       "--out", f"{OUT}/{name}", "-j", str(args.jobs), "--samples", "0"]
            command += [part for item in at for part in ("--at", item)]
            results.append((" ".join(command), "not kept by the earlier run", ""))
            continue
        results.append(signoff_sim(config, benches, f"{OUT}/{name}", CORNERS, at=at,
                                   jobs=args.jobs, log=f"{OUT}/{name}.log"))
    rows, cpu = compare()
    write_doc(results, used, rows, cpu, time.time() - start, args.report)
    misses = [r for r in rows if r[-1] in ("differs", "missing")]
    print(f"wrote {DOC.relative_to(ROOT)}: {len(misses)} of {len(rows)} readings differ or are"
          " missing")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(body))
