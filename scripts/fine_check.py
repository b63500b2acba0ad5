import re
import sys
from concurrent.futures import ThreadPoolExecutor

from runs import ROOT, RunError, bench_entry, figures, fresh, main, number, quoted, \
    revision, runs, signoff_sim

# coarse code with the largest fine steps, and the one with the smallest range
CASES = [("ss_cold", 0), ("ff_hot", 63)]
# steps from k to k + 1: the carries of the segments and of the two halves, the first and
# the last code, and a step inside the binary cells
STEPS = [0, 31, 63, 127, 191, 254, 255, 256, 319, 383, 447, 510]
TOLERANCE = 0.20
OUT = "build/fine_check"
DOC = ROOT / "doc" / "fine_check.md"
HELD_DECK = "benches/fine_held.sp"
LOAD_DECK = "benches/fine_load.sp"
LOAD_CORNERS = ["tt", "ss_cold", "ff_hot"]
LOAD_CODES = [0, 255, 256, 511]
LOAD_LIMITS = (20.0, 10.0)
# drawn wiring of a varactor a side, outp to vx and to vss: the extracted core less that of
# revision 4af48d8, before the varactors were drawn
WIRE_FF = 2.73

# the long bench doubles every plateau
LONG = {"tfirst": ("0.6u", "1.2u"), "tstep": ("0.2u", "0.4u"), "stop": ("2.0u", "3.8u")}
LONG_PLATEAUS = [(0, 1100, 1200), (64, 1500, 1600), (128, 1900, 2000), (192, 2300, 2400),
                 (256, 2700, 2800), (511, 3700, 3800)]


def long_deck():
    entry = bench_entry("fine_step")
    text = (ROOT / entry["deck"]).read_text()
    for pattern, new in [(r"tfirst=0\.6u", "tfirst=1.2u"), (r"tstep=0\.2u", "tstep=0.4u"),
                         (r"^tran 80p 2\.0u 0 80p$", "tran 80p 3.8u 0 80p")]:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise RunError(f"{entry['deck']} has {count} matches of {pattern}, expected 1")
    (ROOT / OUT / "fine_step_long.sp").write_text(text)
    post = re.sub(r" --plateau \S+", "", entry["post"])
    post += "".join(f" --plateau {c}:{a}:{b}" for c, a, b in LONG_PLATEAUS)
    return post


def write_config(folder):
    post = long_deck()
    lines = ['include = "signoff/gentle_tank.toml"', "",
             "[[bench]]", 'name = "fine_held"', f'deck = "{HELD_DECK}"', "",
             "[[bench]]", 'name = "fine_load"', f'deck = "{LOAD_DECK}"', "",
             "[[bench]]", 'name = "fine_step_long"', f'deck = "{OUT}/fine_step_long.sp"',
             f"post = {quoted(post)}"]
    config = folder / "check.toml"
    config.write_text("\n".join(lines) + "\n")
    return config.relative_to(ROOT)


def one_run(out, bench, corner):
    found = [f for c, _, _, f in runs(out, bench, [corner]) if c == corner]
    if len(found) != 1:
        raise RunError(f"{len(found)} runs of {bench} at {corner} under {out}")
    return found[0]


def bench_codes(out, bench, corner):
    """code -> MHz from a fine-step run's csv, and its printed figures."""
    folder = one_run(out, bench, corner)
    path = folder / "fine_steps.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows = path.read_text().split()[1:]
    codes = {int(r.split(",")[0]): float(r.split(",")[3]) for r in rows}
    return codes, figures(folder)


def held_codes(out, corner):
    """fine code -> (MHz, drift kHz) of the held records."""
    found = {}
    for c, params, _, folder in runs(out, "fine_held", [corner]):
        if c != corner:
            continue
        figs = figures(folder, "run.log")
        if "f_mhz" in figs and "drift_khz" in figs:
            found[int(number(params, "fine"))] = (figs["f_mhz"], figs["drift_khz"])
    return found


def load_rows(out):
    """(corner, code, worst C in fF with the wire estimate, worst G in uS, result)."""
    rows = []
    for corner in LOAD_CORNERS:
        found = {}
        for c, params, _, folder in runs(out, "fine_load", [corner]):
            figs = figures(folder, "run.log")
            if c == corner and all(k in figs for k in ("c_p_ff", "c_n_ff", "g_p_us", "g_n_us")):
                found[int(number(params, "fine"))] = figs
        for code in LOAD_CODES:
            figs = found.get(code)
            if figs is None:
                rows.append((corner, code, None, None, "missing"))
                continue
            c = max(figs["c_p_ff"], figs["c_n_ff"]) + WIRE_FF
            g = max(figs["g_p_us"], figs["g_n_us"])
            ok = c <= LOAD_LIMITS[0] and g <= LOAD_LIMITS[1]
            rows.append((corner, code, c, g, "within" if ok else "over"))
    return rows


def cell(x, digits=3):
    return "missing" if x is None else f"{x:.{digits}f}"


def step_rows(bench, held):
    rows = []
    for k in STEPS:
        b = (bench[k] - bench[k + 1]) * 1e3
        h = (held[k][0] - held[k + 1][0]) * 1e3 if k in held and k + 1 in held else None
        if h is None:
            rows.append((k, b, None, None, "missing"))
            continue
        ratio = (b - h) / h if h else float("inf")
        rows.append((k, b, h, 100 * ratio, "agrees" if abs(ratio) <= TOLERANCE else "misses"))
    return rows


def write_doc(results, sections, loads):
    entry = bench_entry("fine_step")
    lines = [
        "# Fine-step bench against settled records", "",
        f"Generated by `make fine-check` (scripts/fine_check.py) on {revision()}."
        " Edit the script, not this file.", "",
        f"The fine-step bench (`{entry['deck']}`, read by scripts/fine_steps.py) takes vg and"
        " vx of the whole circuit at every fine code from one dc sweep, and the frequency on"
        " six plateaus of one transient at an 80 ps step: code 0, the lower half every 64"
        " codes, mid-range and full scale. The frequency at every code is then the"
        " mid-range value plus a term in vg, linear through mid-range and full scale, and a"
        " term in vx, monotone through the lower half's plateaus. Here each code of the"
        f" steps below is also held from the operating point (`{HELD_DECK}`, 40 ps step),"
        " and its frequency read over the 140 cycles from 0.8 us. A step is the fall in"
        " frequency from the code to the next. The bench's step must agree with the held"
        f" records' within {TOLERANCE:.0%} of the latter.", ""]
    for corner, code, rows, plateaus, range_row in sections:
        lines += [f"## {corner}, coarse code {code}", "",
                  "| Step from code | Bench (kHz) | Held records (kHz) | Difference (%) | Result |",
                  "|---|---|---|---|---|"]
        lines += [f"| {k} | {cell(b)} | {cell(h)} | {cell(d, 1)} | {r} |" for k, b, h, d, r in rows]
        b, h = range_row
        lines += ["", f"Range, code 0 to 511: bench {cell(b, 4)} MHz, held records {cell(h, 4)} MHz.",
                  "", "Plateaus of the bench, of the bench with every plateau twice as long"
                  " (`fine_step_long`), and the held record of the same code. The drift is the"
                  " second half of the bench's 100 ns window less its first half, and that of"
                  " a held record its 140 cycles from 0.8 us less those from 0.4 us.", "",
                  "| Code | Bench (MHz) | Bench drift (kHz) | Long bench (MHz) | Held (MHz)"
                  " | Held drift (kHz) |", "|---|---|---|---|---|---|"]
        lines += [f"| {c} | {cell(a, 4)} | {cell(da, 1)} | {cell(l, 4)} | {cell(h, 4)} | {cell(dh, 1)} |"
                  for c, a, da, l, h, dh in plateaus]
        lines.append("")
    lines += ["## Load on the tank", "",
              f"The varactors' admittance at each tank pin (`{LOAD_DECK}`), small-signal at"
              " 403 MHz in the whole circuit at its operating point, coarse code 32, with the"
              f" {WIRE_FF:g} fF a side of drawn wiring that the core's extraction adds. The limits"
              f" are {LOAD_LIMITS[0]:g} fF and {LOAD_LIMITS[1] / 1000:g} mS a side. In the running"
              " swing the varactors' capacitance differs from this small-signal value; the"
              " datasheet gives the settled frequency with and without the block.", "",
              "| Corner | Fine code | Capacitance a side (fF) | Conductance a side (uS) | Result |",
              "|---|---|---|---|---|"]
    lines += [f"| {c} | {k} | {cell(cf, 2)} | {cell(g, 3)} | {r} |" for c, k, cf, g, r in loads]
    lines += ["", "## Runs", "",
              f"The readings come from the `signoff sim` calls below, whose printed lines are kept"
              f" in {OUT}/*.log. signoff sim exits non-zero when a row misses, so a call's"
              " status is not the result of this check; a run that gave no reading is.", "",
              "| Call | Exit status |", "|---|---|"]
    lines += [f"| `{command}` | {status} |" for command, status, _ in results]
    DOC.write_text("\n".join(lines) + "\n")


def body():
    folder = fresh(OUT)
    config = write_config(folder)
    held = sorted({k for s in STEPS for k in (s, s + 1)} | {0, 64, 128, 192, 256, 511})
    jobs = []
    for corner, code in CASES:
        tag = f"{corner}_{code}"
        jobs.append(((config, ["fine_step", "fine_step_long"], f"{OUT}/bench_{tag}", [corner]),
                     {"at": [f"code={code}", "vcore=0.15"], "jobs": 1,
                      "log": f"{OUT}/bench_{tag}.log"}))
        jobs.append(((config, ["fine_held"], f"{OUT}/held_{tag}", [corner]),
                     {"at": [f"code={code}", "vcore=0.15", f"fine={','.join(map(str, held))}"],
                      "jobs": 1, "log": f"{OUT}/held_{tag}.log"}))
    jobs.append(((config, ["fine_load"], f"{OUT}/load", LOAD_CORNERS),
                 {"at": ["code=32", "vcore=0.15", f"fine={','.join(map(str, LOAD_CODES))}"],
                  "jobs": 1, "log": f"{OUT}/load.log"}))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda j: signoff_sim(*j[0], **j[1]), jobs))

    sections, misses = [], 0
    for corner, code in CASES:
        tag = f"{corner}_{code}"
        bench, figs = bench_codes(f"{OUT}/bench_{tag}", "fine_step", corner)
        _, long_figs = bench_codes(f"{OUT}/bench_{tag}", "fine_step_long", corner)
        hold = held_codes(f"{OUT}/held_{tag}", corner)
        rows = step_rows(bench, hold)
        misses += sum(r[4] != "agrees" for r in rows)
        held_range = hold[0][0] - hold[511][0] if 0 in hold and 511 in hold else None
        plateaus = [(c, figs.get(f"f{c}_mhz"), figs.get(f"drift{c}_khz"),
                     long_figs.get(f"f{c}_mhz"), hold.get(c, (None, None))[0],
                     hold.get(c, (None, None))[1]) for c, _, _ in LONG_PLATEAUS]
        sections.append((corner, code, rows, plateaus, (figs.get("fine_range_mhz"), held_range)))
    loads = load_rows(f"{OUT}/load")
    write_doc(results, sections, loads)
    over = sum(r[4] != "within" for r in loads)
    print(f"wrote {DOC.relative_to(ROOT)}: {misses} steps miss or are missing,"
          f" {over} loads over the limits or missing")
    return 1 if misses or over else 0


if __name__ == "__main__":
    sys.exit(main(body))
