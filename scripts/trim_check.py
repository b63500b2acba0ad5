import sys
from concurrent.futures import ThreadPoolExecutor

from runs import ROOT, RunError, bench_entry, figures, fresh, lengthen, main, number, \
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

# steady-state figures of lo and pnoise, and how closely each must agree
STEADY = {
    "lo": [("freq_mhz", "MHz", "abs", 0.1), ("out_mvpk", "mV", "rel", 1.0),
           ("tank_mvpk", "mV", "rel", 1.0), ("power_mw", "mW", "rel", 1.0),
           ("imbalance_pct", "%", "abs", 0.1)],
    "pnoise": [("f0_mhz", "MHz", "abs", 0.1), ("amp_mvpk", "mV", "rel", 1.0),
               ("pn_200k_dbc", "dBc/Hz", "abs", 0.1)],
}
STEADY_AT = {"lo": ["code=32", "vcore=0.15,0.1"], "pnoise": ["code=32", "vcore=0.2"]}
STEADY_JOBS = {"lo": 2, "pnoise": 1}


def write_config(folder):
    settle = bench_entry("fsettle_rail")
    lengthen(settle["deck"], f"{OUT}/settled.sp", LONG)
    lines = ['include = "signoff/gentle_tank.toml"', "",
             "[[bench]]", 'name = "settled"', f'deck = "{OUT}/settled.sp"',
             f"post = {quoted(settle['post'])}"]
    lines += ["", "[[bench]]", 'name = "code_step"', f'deck = "{STEP_DECK}"',
              f"post = {quoted(STEP_POST)}"]
    for name in STEADY:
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


def steady_rows(name):
    """Rows of (corner, vcore, figure, unit, short, long, difference, verdict)."""
    out = f"{OUT}/{name}"
    rails = [float(v) for item in STEADY_AT[name] if item.startswith("vcore=")
             for v in item.split("=")[1].split(",")]
    short = {(c, number(p, "vcore")): figures(f) for c, p, _, f in runs(out, name, CORNERS)}
    long = {(c, number(p, "vcore")): figures(f)
            for c, p, _, f in runs(out, f"{name}_long", CORNERS)}
    rows = []
    for key in [(c, v) for c in CORNERS for v in rails]:
        for figure, unit, kind, limit in STEADY[name]:
            a, b = short.get(key, {}).get(figure), long.get(key, {}).get(figure)
            if a is None or b is None:
                rows.append((*key, figure, unit, a, b, None, "no reading"))
                continue
            diff = a - b if kind == "abs" else 100 * (a - b) / b
            ok = abs(diff) <= limit
            rows.append((*key, figure, unit, a, b, diff, "agrees" if ok else "misses"))
    return rows


def cell(x, digits=3):
    return "" if x is None else f"{x:.{digits}f}"


def record_length(deck):
    for line in (ROOT / deck).read_text().splitlines():
        if line.strip().startswith("tran "):
            return line.split()[2].removesuffix("u") + " us"
    raise RunError(f"{deck} has no tran line")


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
        " the frequency of its last 1 us with scripts/freq_settle.py, which fails when the"
        " two halves of that microsecond differ by more than 250 ppm. Every code and every"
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
    lengths = " and ".join(f"{record_length(bench_entry(name)['deck'])} ({name})"
                           for name in STEADY)
    lines += [
        "## Steady-state benches", "",
        f"The lo and pnoise benches read the last 200 ns of their records ({lengths})."
        f" Here each also runs to {LONG[:-1]} us with the same measurement, at code 32."
        " Frequencies and the imbalance must agree within 0.1 (MHz or percentage points),"
        " the phase noise within 0.1 dB, and amplitudes and power within 1 %."
        " The difference is the bench's reading less the long record's, in the figure's unit"
        " or, for amplitudes and power, in percent.", "",
        "| Corner | Core rail (V) | Figure | Unit | Bench record | 4.2 us record | Difference"
        " | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for rows in steady:
        lines += [f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {cell(r[4], 4)} | {cell(r[5], 4)}"
                  f" | {cell(r[6], 4)} | {r[7]} |" for r in rows]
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
    folder = fresh(OUT)
    config = write_config(folder)

    def job(benches, out, at, jobs):
        return ((config, benches, f"{OUT}/{out}", CORNERS),
                {"at": at, "jobs": jobs, "log": f"{OUT}/{out}.log"})

    # at most five simulations at once
    batches = [
        [job(["trim"], "trim", [], 2),
         job(["settled"], "settled", [f"code={','.join(map(str, CODES))}"], 3)],
        [job(["code_step"], "code_step", [f"code={','.join(str(h) for _, h in STEPS)}"], 2),
         *(job([name, f"{name}_long"], name, STEADY_AT[name], STEADY_JOBS[name])
           for name in STEADY)],
    ]
    results = []
    for batch in batches:
        with ThreadPoolExecutor(len(batch)) as pool:
            results += list(pool.map(lambda j: signoff_sim(*j[0], **j[1]), batch))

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
