import argparse
import os
import re
import subprocess
import sys

from runs import JOBS, ROOT, RunError, bench_entry, figures, fresh, lengthen, main, number, \
    quoted, revision, runs, signoff_sim

CORNERS = ["ss_cold", "ff_hot"]
CODES = [0, 1, 31, 32, 62, 63]
STEPS = [(31, 32), (0, 1), (62, 63)]
STEP_DECK = "benches/code_step.sp"
STEP_POST = ("python3 scripts/freq_settle.py --file $SIGNOFF_DIR/code_step.txt --column vdiff"
             " --t-step-ns 2000 --final-ns 1000 --window-ns 25")
TOLERANCE_MHZ = 0.1
LONG = "4.2u"
OUT = "build/trim_check"
DOC = ROOT / "doc" / "trim_check.md"

# figures of the benches with shortened records, and how closely each must agree
STEADY = {
    "lo": [("freq_mhz", "MHz", "abs", 0.1), ("out_mvpk", "mV", "rel", 1.0),
           ("tank_mvpk", "mV", "rel", 1.0), ("power_mw", "mW", "rel", 1.0),
           ("imbalance_pct", "%", "abs", 0.1)],
    "pnoise": [("f0_mhz", "MHz", "abs", 0.1), ("amp_mvpk", "mV", "rel", 1.0),
               ("pn_200k_dbc", "dBc/Hz", "abs", 0.1)],
    "startup": [("settle_us", "us", "abs", 0.01), ("final_mvpk", "mV", "rel", 1.0)],
    "fsettle_rail": [("settle_us", "us", "abs", 0.01), ("final_mhz", "MHz", "abs", 0.1)],
    "fsettle_en": [("settle_us", "us", "abs", 0.01), ("final_mhz", "MHz", "abs", 0.1)],
}
# each at its slowest code; the settled records serve as fsettle_rail's long run
STEADY_AT = {"lo": ["code=32", "vcore=0.15,0.1"], "pnoise": ["code=32", "vcore=0.2"],
             "startup": ["code=0"], "fsettle_rail": ["code=63"], "fsettle_en": ["code=0"]}
LONG_RUNS = {"fsettle_rail": ("settled", "settled")}
# benches whose records are also read over the window before their last one
WINDOW_NS = {"lo": 200.0, "pnoise": 200.0}


def write_config(folder):
    settle = bench_entry("fsettle_rail")
    lengthen(settle["deck"], f"{OUT}/settled.sp", LONG)
    lines = ['include = "signoff/gentle_tank.toml"', "",
             "[[bench]]", 'name = "settled"', f'deck = "{OUT}/settled.sp"',
             f"post = {quoted(settle['post'])}"]
    lines += ["", "[[bench]]", 'name = "code_step"', f'deck = "{STEP_DECK}"',
              f"post = {quoted(STEP_POST)}"]
    for name in STEADY:
        if name in LONG_RUNS:
            continue
        entry = bench_entry(name)
        lengthen(entry["deck"], f"{OUT}/{name}_long.sp", LONG)
        lines += ["", "[[bench]]", f'name = "{name}_long"', f'deck = "{OUT}/{name}_long.sp"',
                  f"post = {quoted(entry['post'])}"]
    config = folder / "check.toml"
    config.write_text("\n".join(lines) + "\n")
    return config.relative_to(ROOT)


def trim_readings(corner):
    """code -> MHz from the trim bench's csv at a corner, or None."""
    found = [f for c, _, _, f in runs(f"{OUT}/trim", "trim", CORNERS) if c == corner]
    if len(found) != 1 or not (found[0] / "trim.csv").is_file():
        return None
    rows = (found[0] / "trim.csv").read_text().split()[1:]
    return {int(code): float(mhz) for code, mhz in (row.split(",") for row in rows)}


def final_readings(bench, corner):
    """code -> final MHz of a bench's single-code records at a corner."""
    out = {}
    for c, params, _, folder in runs(f"{OUT}/{bench}", bench, CORNERS):
        if c == corner and "final_mhz" in figures(folder):
            out[int(number(params, "code"))] = figures(folder)["final_mhz"]
    return out


def step_rows(corner):
    """Rows of (code, stepped once, settled, difference) at one corner."""
    stepped, settled = final_readings("code_step", corner), final_readings("settled", corner)
    rows = []
    for code in [high for _, high in STEPS]:
        a, b = stepped.get(code), settled.get(code)
        rows.append((code, a, b, None if a is None or b is None else a - b))
    return rows


def compare(bench, settled):
    """Rows of (reading, bench, settled, difference, verdict) at one corner."""
    rows = []

    def add(label, a, b):
        if a is None or b is None:
            rows.append((label, a, b, None, "no reading"))
        else:
            ok = abs(a - b) <= TOLERANCE_MHZ
            rows.append((label, a, b, a - b, "agrees" if ok else "misses"))

    bench = bench or {}
    for code in [0, 31, 32, 63]:
        add(f"code {code}", bench.get(code), settled.get(code))
    for low, high in STEPS:
        a = bench[low] - bench[high] if low in bench and high in bench else None
        b = settled[low] - settled[high] if low in settled and high in settled else None
        add(f"step {low} to {high}", a, b)
    return rows


def truncate(source, target, width):
    """Copy a wrdata file of time without the rows of its last `width` seconds."""
    lines = source.read_text().splitlines()
    header = lines[0].split()
    if not header or header[0] != "time":
        target.write_text("\n".join(lines) + "\n")
        return
    rows = [line for line in lines[1:] if line.strip()]
    end = float(rows[-1].split()[0]) - width
    kept = [line for line in rows if float(line.split()[0]) <= end]
    if len(kept) < 2:
        raise RunError(f"{source} is shorter than {width * 1e9:g} ns")
    target.write_text("\n".join([lines[0], *kept]) + "\n")


def earlier_figures(name, folder, width_ns):
    """The bench's post run again on its records without their last window."""
    earlier = folder / "earlier"
    earlier.mkdir(exist_ok=True)
    for path in folder.glob("*.txt"):
        truncate(path, earlier / path.name, width_ns * 1e-9)
    env = os.environ | {"SIGNOFF_DIR": str(earlier)}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench_entry(name)["post"]],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    (earlier / "post.log").write_text(done.stdout + done.stderr)
    return figures(earlier) if done.returncode == 0 else {}


def point(corner, params):
    return corner, number(params, "vcore"), int(number(params, "code"))


def verdict(kind, limit, a, b):
    """(difference, ok) in the figure's unit or in percent."""
    diff = a - b if kind == "abs" else 100 * (a - b) / b
    return diff, abs(diff) <= limit


def steady_rows(name, short_runs=None, long_runs=None):
    """Rows of (corner, vcore, code, figure, unit, short, before, drift, long, difference, verdict).

    before is the short record read over the window before its last one, and drift its
    difference from the last; both drift and difference must lie within the limit.
    """
    out = f"{OUT}/{name}"
    long_out, long_bench = LONG_RUNS.get(name, (name, f"{name}_long"))
    if short_runs is None:
        short_runs = runs(out, name, CORNERS)
    if long_runs is None:
        long_runs = runs(f"{OUT}/{long_out}", long_bench, CORNERS)
    wanted = [item.split("=", 1) for item in STEADY_AT[name]]
    short, before = {}, {}
    for c, p, _, f in short_runs:
        if all(str(number(p, key)) in [str(float(v)) for v in values.split(",")]
               for key, values in wanted):
            short[point(c, p)] = figures(f)
            if name in WINDOW_NS:
                before[point(c, p)] = earlier_figures(name, f, WINDOW_NS[name])
    long = {point(c, p): figures(f) for c, p, _, f in long_runs}
    rows = []
    for key in sorted(short):
        for figure, unit, kind, limit in STEADY[name]:
            a, b = short[key].get(figure), long.get(key, {}).get(figure)
            e = before.get(key, {}).get(figure)
            drift = None
            if name in WINDOW_NS:
                if e is None:
                    rows.append((*key, figure, unit, a, e, None, b, None, "no reading"))
                    continue
                drift, flat = verdict(kind, limit, a, e)
            if a is None or b is None:
                rows.append((*key, figure, unit, a, e, drift, b, None, "no reading"))
                continue
            diff, ok = verdict(kind, limit, a, b)
            ok = ok and (drift is None or flat)
            rows.append((*key, figure, unit, a, e, drift, b, diff, "agrees" if ok else "misses"))
    if not rows:
        rows.append((None, None, None, "", "", None, None, None, None, None, "no reading"))
    return rows


def cell(x, digits=3):
    return "" if x is None else f"{x:.{digits}f}"


def record_length(deck):
    for line in (ROOT / deck).read_text().splitlines():
        if line.strip().startswith("tran "):
            return line.split()[2].removesuffix("u") + " us"
    raise RunError(f"{deck} has no tran line")


def post_option(name, option):
    found = re.search(rf"--{option} (\S+)", bench_entry(name)["post"])
    if not found:
        raise RunError(f"the post of {name} has no --{option}")
    return found[1]


def write_doc(results, corners_rows, steps, steady):
    trim = bench_entry("trim")
    post = trim["post"].split()
    lines = [
        "# Trim bench against settled records", "",
        f"Generated by `make trim-check` (scripts/trim_check.py) on {revision()}."
        " Edit the script, not this file.", "",
        "The trim bench starts once and steps the code through every value in one transient"
        f" (`{trim['deck']}`, read by `{post[1]}` with `{' '.join(post[2:])}`)."
        f" Each settled record holds one code from the rail step for {LONG[:-1]} us and takes"
        f" the frequency of its last {post_option('fsettle_rail', 'final-ns')} ns with"
        " scripts/freq_settle.py, which fails when the two halves of that window differ by"
        " more than 250 ppm. Every code and every"
        " step of the trim bench must agree with the settled records within"
        f" {TOLERANCE_MHZ} MHz. A step is the fall in frequency from the lower code to the"
        " higher.", "",
    ]
    for (corner, rows), (_, stepped) in zip(corners_rows, steps):
        lines += [f"## {corner}", "",
                  "| Reading | Trim bench (MHz) | Settled (MHz) | Difference (MHz) | Result |",
                  "|---|---|---|---|---|"]
        lines += [f"| {r[0]} | {cell(r[1])} | {cell(r[2])} | {cell(r[3])} | {r[4]} |"
                  for r in rows]
        lines += ["", f"Stepped once from the code below (`{STEP_DECK}`), each code read over"
                  " the 5 to 6 us after the step. Where such a record, 4 us after its step,"
                  " matches the trim bench and not the settled record, the difference is the"
                  " circuit's memory of the code before, not the trim bench's settling:", "",
                  "| Code | Stepped once (MHz) | Settled (MHz) | Difference (MHz) |",
                  "|---|---|---|---|"]
        lines += [f"| {r[0]} | {cell(r[1])} | {cell(r[2])} | {cell(r[3])} |" for r in stepped]
        lines.append("")
    lengths = ", ".join(f"{record_length(bench_entry(name)['deck'])} ({name})"
                        for name in STEADY)
    lines += [
        "## Shortened records", "",
        f"The benches below stop their records early ({lengths}). Here each also runs to"
        f" {LONG[:-1]} us with the same measurement, at its slowest code (the settled records"
        " above serve for fsettle_rail). The lo and pnoise benches read the last 200 ns of"
        " their records, and those records are also read over the 200 ns before, to show"
        " that the final window is flat. The start-up and frequency-settling scripts check"
        " their own final windows: settle.py fails when the envelope spreads by more than"
        " 2.5 % over the last 200 ns, and freq_settle.py when the halves of its final window"
        " differ by more than 250 ppm."
        " Frequencies and the imbalance must agree within 0.1 (MHz or percentage points),"
        " the phase noise within 0.1 dB, settling times within 0.01 us, and amplitudes and"
        " power within 1 %. The drift is the last window less the one before, and the"
        " difference is the bench's reading less the long record's, each in the figure's unit"
        " or, for amplitudes and power, in percent. Both must lie within the tolerance.", "",
        "| Bench | Corner | Core rail (V) | Code | Figure | Unit | Bench record | Window before"
        f" | Drift | {LONG[:-1]} us record | Difference | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, rows in zip(STEADY, steady):
        lines += [f"| {name} | {r[0]} | {r[1]} | {r[2]} | {r[3]} | {r[4]} | {cell(r[5], 4)}"
                  f" | {cell(r[6], 4)} | {cell(r[7], 4)} | {cell(r[8], 4)} | {cell(r[9], 4)}"
                  f" | {r[10]} |" for r in rows]
    lines += ["", "## Runs", "",
              "The readings come from the `signoff sim` calls below, whose printed lines are"
              f" kept in {OUT}/*.log. signoff sim also exits non-zero when a row misses, and"
              " `--corner` applies rows that the specification gives at the typical corner"
              " alone (trim_span_high, trim_span_low) to ss_cold and ff_hot too, so a call's"
              " status is not the result of this check. A run that gave no reading is.", "",
              "| Call | Exit status |", "|---|---|"]
    lines += [f"| `{command}` | {status} |" for command, status, _ in results]
    DOC.write_text("\n".join(lines) + "\n")


def body():
    parser = argparse.ArgumentParser(prog="trim_check.py")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores of each signoff sim call")
    jobs = parser.parse_args().jobs
    folder = fresh(OUT)
    config = write_config(folder)

    def call(benches, out, at):
        return signoff_sim(config, benches, f"{OUT}/{out}", CORNERS, at=at, jobs=jobs,
                           log=f"{OUT}/{out}.log")

    results = [call(["trim"], "trim", []),
               call(["settled"], "settled", [f"code={','.join(map(str, CODES))}"]),
               call(["code_step"], "code_step", [f"code={','.join(str(h) for _, h in STEPS)}"])]
    for name in STEADY:
        benches = [name] if name in LONG_RUNS else [name, f"{name}_long"]
        results.append(call(benches, name, STEADY_AT[name]))

    corners_rows = [(c, compare(trim_readings(c), final_readings("settled", c)))
                    for c in CORNERS]
    steps = [(c, step_rows(c)) for c in CORNERS]
    steady = [steady_rows(name) for name in STEADY]
    write_doc(results, corners_rows, steps, steady)
    misses = [r for _, rows in corners_rows for r in rows if r[4] != "agrees"]
    misses += [r for rows in steady for r in rows if r[-1] != "agrees"]
    missing = [r for _, rows in steps for r in rows if r[3] is None]
    print(f"wrote {DOC.relative_to(ROOT)}: {len(misses)} readings miss or are missing,"
          f" {len(missing)} stepped records gave no reading")
    return 1 if misses or missing else 0


if __name__ == "__main__":
    sys.exit(main(body))
