import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import cpu_record
import model_fit as fit
from fine_steps import step_figures
from wavetools import WaveError, cycles, fmt, frequency, last_window, read_wrdata

ROOT = Path.cwd()
CODES = (0, 32, 63)
RAILS = (0.05, 0.075, 0.10, 0.125, 0.15, 0.175, 0.20)
RAIL_LOW = 0.10
CODE_LOW = 32
F_REF = 403.5e6
SWEEP = "ac lin 57 330meg 470meg"
JOBS = 3

# the drive sits 6 % below the small-signal resonance, near where the settled
# oscillation runs; the fitted capacitance moves by about 0.06 % per 1 % of drive frequency
DRIVE_RATIO = 0.94
DRIVE_LEVELS = (0.04, 0.08, 0.12, 0.15, 0.17, 0.19, 0.21, 0.23)
DRIVE_FIRST_NS = 120.0
DRIVE_STEP_NS = 80.0
DRIVE_WINDOW_NS = 50.0
HOLD_LEVEL = 0.165
HOLD_END_NS = 450.0
SETTLE_WINDOW_CYCLES = 10
RAIL_REF_NS = 10.0

# the benches' 1 mV differential kick, half a side
A_SEED = 0.5e-3

# fine control: dc samples every 16 codes and at the top of each half, and drives held at
# the settled amplitude from the operating point of each plateau code of the fine_step bench
FINE_MID = fit.FINE_MID
FINE_TOP = fit.FINE_TOP
FINE_SAMPLES = (*range(0, FINE_MID, 16), FINE_MID - 1, *range(FINE_MID, FINE_TOP, 16), FINE_TOP)
FINE_PLATEAUS = (0, 64, 128, 192, FINE_MID, FINE_TOP)
FINE_DRIVE_NS = 170.0
FINE_WINDOW_NS = 50.0
FINE_DWELL_NS = 30.0

TRAN_STOP_US = 1.5
TRAN_WINDOW_NS = 200.0
SETTLE_NS = 4000.0

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """A simulation, compile or reading that failed."""


def deck_head(title, env, params):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return lines


def rail_label(rail, fine=FINE_MID):
    label = f"r{round(rail * 1000):03d}"
    return label if fine == FINE_MID else f"f{fine:03d}_{label}"


def ac_deck(env, vcore, mim_sizes):
    rails = sorted(set(RAILS) | {vcore})
    runs = [(rail_label(r, f), 0, r, f) for f in (FINE_MID, 0, FINE_TOP) for r in rails]
    runs += [(f"bit{b}", 1 << b, vcore, FINE_MID) for b in range(fit.BITS)]
    runs += [("c63", 63, vcore, FINE_MID), ("low", CODE_LOW, RAIL_LOW, FINE_MID)]
    lines = deck_head("model fit, small-signal admittances of the blocks", env,
                      {"code": 0, "rail": vcore, "fine": FINE_MID})
    lines += [f".include {ROOT / 'benches/model_core.spi'}",
              f".include {ROOT / 'benches/fine_code.spi'}",
              "vsrc src 0 {rail}",
              "itest outn outp dc 0 ac 1", "",
              "* lone kit capacitors of the bank's sizes"]
    for k, (w, l) in enumerate(mim_sizes):
        lines += [f"vmim{k} mim{k}_s 0 dc 0 ac 1", f"rmim{k} mim{k}_s mim{k} 1",
                  f"xmim{k} mim{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for label, code, rail, fine in runs:
        lines += [f"alterparam code = {code}", f"alterparam rail = {rail}",
                  f"alterparam fine = {fine}", "reset", SWEEP,
                  "let vd = v(outp)-v(outn)",
                  "let ycore = (i(vsense_cp)-i(vsense_cn))/vd",
                  "let ytank = (i(vsense_tp)-i(vsense_tn))/vd",
                  "let ybuf = (i(vsense_bp)-i(vsense_bn))/vd",
                  "let core_r = real(ycore)", "let core_i = imag(ycore)",
                  "let tank_r = real(ytank)", "let tank_i = imag(ytank)",
                  "let buf_r = real(ybuf)", "let buf_i = imag(ybuf)",
                  f"wrdata ac_{label}.txt core_r core_i tank_r tank_i buf_r buf_i"]
        if label == "c63":
            for k in range(len(mim_sizes)):
                lines += [f"let ymim = -i(vmim{k})/v(mim{k})",
                          "let mim_r = real(ymim)", "let mim_i = imag(ymim)",
                          f"wrdata mim{k}.txt mim_r mim_i"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [label for label, _, _, _ in runs]


def dc_deck(env, vcore):
    """vg and vx of the fixture at the sampled fine codes, one dc sweep."""
    pairs = ", ".join(f"{k},{c}" for k, c in enumerate(FINE_SAMPLES))
    lines = deck_head("model fit, fine control's gate bias and varactor bias", env,
                      {"code": 0, "rail": vcore})
    lines += [f".include {ROOT / 'benches/model_core.spi'}",
              "vsrc src 0 {rail}", "",
              "* the sweep steps an index, mapped to the sampled codes; each pin's 1.8 V level is",
              "* a bit of that code, through 1k as from a logic cell",
              "vindex index 0 dc 0",
              f"bcode fcode 0 v = pwl(v(index), {pairs})"]
    for b in range(9):
        lo, hi = 2 ** b, 2 ** (b + 1)
        lines.append(f"bfine{b} fine_src{b} 0 v = {{vdd}}*(floor(v(fcode)/{lo}+{0.5 / lo:g})"
                     f"-2*floor(v(fcode)/{hi}+{0.5 / hi:g}))")
    lines += [f"rfine{b} fine_src{b} fine_in{b} 1k" for b in range(9)]
    lines += ["", ".control",
              "* a fine step moves vg by about 30 uV, so the tolerances resolve well under 1 uV;",
              "* every point falls back to gmin stepping through lo_bias's pmos reference",
              "option reltol=1e-5 vntol=1e-9 abstol=1e-14 rshunt=1e12",
              f"dc vindex 0 {len(FINE_SAMPLES) - 1} 1",
              "let code = v(fcode)", "let gate = v(vg)", "let varactor = v(vx)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata fine_dc.txt code gate varactor",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_fine_dc(path):
    """Fine code, vg and vx of the dc sweep, one row for each sampled code in order."""
    w = read_wrdata(path, ["code", "gate", "varactor"], scale="v-sweep")
    if len(w["code"]) != len(FINE_SAMPLES) or np.any(np.abs(w["code"] - FINE_SAMPLES) > 1e-6):
        raise BenchError(f"{path}: the dc sweep does not hold the fine codes {FINE_SAMPLES[0]}"
                         f" to {FINE_SAMPLES[-1]} as sampled")
    return w["gate"], w["varactor"]


def drive_schedule(rail, settle):
    """Drive amplitude a side: pwl points and (level, window start, window end) in ns."""
    scale = rail / 0.15
    if settle:
        points = [(0, 0), (15, 0), (30, HOLD_LEVEL * scale), (HOLD_END_NS, HOLD_LEVEL * scale)]
        return points, [], HOLD_END_NS
    points = [(0, 0), (5, 0), (30, DRIVE_LEVELS[0] * scale)]
    windows, t = [], DRIVE_FIRST_NS
    windows.append((DRIVE_LEVELS[0] * scale, t - DRIVE_WINDOW_NS, t))
    for level in DRIVE_LEVELS[1:]:
        points += [(t, points[-1][1]), (t + 10, level * scale)]
        t += DRIVE_STEP_NS
        windows.append((level * scale, t - DRIVE_WINDOW_NS, t))
    points.append((t, points[-1][1]))
    return points, windows, t


def fine_schedule(rail):
    """Drive held at the settled amplitude from the operating point, one window at the end."""
    level = HOLD_LEVEL * rail / 0.15
    points = [(0, 0), (5, 0), (30, level), (FINE_DRIVE_NS, level)]
    return points, [(level, FINE_DRIVE_NS - FINE_WINDOW_NS, FINE_DRIVE_NS)], FINE_DRIVE_NS


def drive_deck(env, label, code, rail, fdrive, schedule, rail_step=False, fine=FINE_MID):
    points, windows, stop = schedule
    pwl = " ".join(f"{t:g}n {v:.6g}" for t, v in points)
    source = "vsrc src 0 pwl(0 0 5n 0 15n {rail})" if rail_step else "vsrc src 0 {rail}"
    lines = deck_head(f"model fit, core driven at code {code}, fine code {fine}", env,
                      {"code": code, "rail": rail, "fine": fine})
    lines += [f".include {ROOT / 'benches/model_core.spi'}",
              f".include {ROOT / 'benches/fine_code.spi'}", source, "",
              "* differential drive, floating so that the drains keep their own common mode",
              f"vamp amp 0 pwl({pwl})",
              f"bdrive dp dn v = 2*v(amp)*sin(2*pi*{fdrive:.6e}*time)",
              "rdp dp dp_r 5", "rdn dn dn_r 5", "rref dn 0 1meg",
              "cdp dp_r outp 100p", "cdn dn_r outn 100p", "",
              ".control",
              "save v(outp) v(outn) i(vsense_cp) i(vsense_cn) v(lo_p) v(lo_n)",
              "option klu", f"tran 40p {stop + 1:g}n 0 40p",
              "let vp = v(outp)", "let vn = v(outn)",
              "let ip = i(vsense_cp)", "let in = i(vsense_cn)",
              "let lop = v(lo_p)", "let lon = v(lo_n)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata drive_{label}.txt vp vn ip in lop lon",
              ".endc", ".end", ""]
    return "\n".join(lines), windows


def tran_deck(env, code, stop_us):
    lines = deck_head(f"model comparison, whole circuit at code {code}", env, {"code": code})
    lines += [f".include {ROOT / 'cells/gentle_tank.spice'}",
              f".include {ROOT / 'benches/common.spi'}",
              f".include {ROOT / 'benches/static_code.spi'}",
              f".include {ROOT / 'benches/fine_mid.spi'}",
              ".param tkick=15n",
              "vsrc src 0 pwl(0 0 5n 0 15n {vcore})", "",
              ".control", "save v(outp) v(outn)", "option klu",
              f"tran 40p {stop_us:g}u 0 40p",
              "let vdiff = v(outp)-v(outn)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata tran_c{code}.txt vdiff",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(folder, name, text):
    """Write and run one deck in folder; raise BenchError when it fails."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {deck.name} (status {done.returncode})"
                         + (f": {bad[0].strip()}" if bad else "") + f", see {log}")
    return log


def drive_results(path, f, windows):
    """Amplitude a side, core admittance a side and buffer gain in each window."""
    w = read_wrdata(path, ["vp", "vn", "ip", "in", "lop", "lon"])
    t = w["time"]
    out = []
    for _, t0, t1 in windows:
        ph = {k: fit.phasor(t, w[k], f, t0 * 1e-9, t1 * 1e-9)
              for k in ("vp", "vn", "ip", "in", "lop", "lon")}
        y = fit.side_admittance(ph["vp"], ph["vn"], ph["ip"], ph["in"])
        vd = abs(ph["vp"] - ph["vn"])
        out.append({"amplitude": vd / 2, "c": float(fit.capacitance(y, f)),
                    "g": float(np.real(y)), "gain": abs(ph["lop"] - ph["lon"]) / vd,
                    "t": t1 * 1e-9})
    return out


def settle_windows(f, stop_ns):
    """Back-to-back windows of whole cycles from the end of the drive's ramp."""
    width = SETTLE_WINDOW_CYCLES / f * 1e9
    windows, t = [], 40.0
    while t + width <= stop_ns + 1e-6:
        windows.append((HOLD_LEVEL, t, t + width))
        t += width
    return windows


def fit_parameters(folder, env, vcore, units, unit_index, plate_index, plates, runs, fdrive):
    ac = {label: fit.read_ac(folder / f"ac_{label}.txt") for label in runs["ac"]}
    base = f"r{round(vcore * 1000):03d}"
    p = {"corner": env["corner"]}

    # tank and buffer at the reference frequency
    tank = fit.at_frequency(ac[base]["frequency"], ac[base]["tank"], F_REF)
    buffer = fit.at_frequency(ac[base]["frequency"], ac[base]["buffer"], F_REF)
    p["l_tank"] = float(fit.inductance(tank, F_REF))
    p["g_tank"] = float(np.real(tank))
    p["c_buf"] = float(fit.capacitance(buffer, F_REF))
    p["g_buf"] = float(np.real(buffer))

    def core_at(label, f=F_REF):
        return fit.at_frequency(ac[label]["frequency"], ac[label]["core"], f)

    # bank: kit unit cells give the on branch, the core's step gives the off one
    mim = [fit.read_mim(folder / f"mim{k}.txt") for k in range(len(runs["mim"]))]
    c_mim = [float(fit.capacitance(fit.at_frequency(fr, y, F_REF), F_REF)) for fr, y in mim]
    code0 = core_at(base)
    p["c_bit_on"], p["c_bit_off"], p["g_bit"] = [], [], []
    for b in range(fit.BITS):
        step = core_at(f"bit{b}") - code0
        on = units[b] * c_mim[unit_index]
        p["c_bit_on"].append(on)
        p["c_bit_off"].append(on - float(fit.capacitance(step, F_REF)))
        p["g_bit"].append(float(np.real(step)))
    p["c_fixed"] = sum(c_mim[plate_index[k]] for k in range(len(plates)))

    # pair, coupling network and wiring against the rail, code 0
    rails = sorted(r for r in set(RAILS) | {vcore})
    p["rail"] = rails
    p["c_pair"], p["g_pair"] = [], []
    for r in rails:
        y = core_at(f"r{round(r * 1000):03d}")
        p["c_pair"].append(float(fit.capacitance(y, F_REF)) - p["c_fixed"] - sum(p["c_bit_off"]))
        p["g_pair"].append(float(np.real(y)))

    # large-signal excess over the small-signal core at the same code and frequency
    p["swing"] = list(fit.SWING_GRID)
    p["swing_rail_low"], p["swing_rail_high"], p["swing_code_low"] = RAIL_LOW, vcore, float(CODE_LOW)
    for key, label in (("low", "low"), ("high0", base), ("high63", "c63")):
        steps = runs["drive"][key]
        ss = core_at(label, fdrive[key])
        c_ss, g_ss = float(fit.capacitance(ss, fdrive[key])), float(np.real(ss))
        amps = [s["amplitude"] for s in steps]
        p[f"c_swing_{key}"] = list(fit.swing_table(amps, [s["c"] - c_ss for s in steps]))
        p[f"g_swing_{key}"] = list(fit.swing_table(amps, [s["g"] - g_ss for s in steps]))
    steps = runs["drive"]["high0"]
    p["buffer_gain"] = list(np.interp(p["swing"], [s["amplitude"] for s in steps],
                                      [s["gain"] for s in steps]))

    # gate bias after the rail step, against the settled drive at the same amplitude
    settled_c = np.interp([s["amplitude"] for s in runs["settle"]],
                          [s["amplitude"] for s in steps], [s["c"] for s in steps])
    deficits = [1 - np.sqrt(c / s["c"]) for c, s in zip(settled_c, runs["settle"])]
    times = [s["t"] for s in runs["settle"]]
    p["gate_deficit"], tau = fit.gate_settling(times, deficits, RAIL_REF_NS * 1e-9)
    p["tau_gate_ns"] = tau * 1e9
    p["a_seed"] = A_SEED
    p.update(fine_parameters(runs["fine_dc"], runs["fine_drive"],
                             {f: [core_at(rail_label(r, f)) for r in rails]
                              for f in (0, FINE_MID, FINE_TOP)}))
    p["drive_mhz"] = {k: v * 1e-6 for k, v in fdrive.items()}
    p["settle_deficit"] = [[t, d] for t, d in zip(times, deficits)]
    fit.check_params(p)
    return p


def fine_parameters(dc, drives, ac):
    """The fine control's shares and offsets.

    dc is (vg, vx) at the sampled codes, drives the driven core at each plateau code
    ({code: {"c", "g", "amplitude"}}), and ac the core's small-signal admittance at
    fine codes 0, FINE_MID and FINE_TOP against the rail table.
    """
    vg, vx = fit.fine_codes(FINE_SAMPLES, *dc)
    c = {k: r["c"] for k, r in drives.items()}
    g = {k: r["g"] for k, r in drives.items()}
    top, bottom, c_top, c_bottom = fit.fine_shares(vg, vx, c)
    g_top = g[FINE_TOP] - g[FINE_MID]
    q = {"fine_top": list(top), "fine_bottom": list(bottom),
         "fine_swing": drives[FINE_MID]["amplitude"],
         "c_fine_top_swing": c_top, "c_fine_bottom_swing": c_bottom,
         "g_fine_top_swing": g_top, "g_fine_bottom_swing": g[0] - g[FINE_MID] - top[0] * g_top}

    # small-signal offsets against the rail, the gate-bias share taken out of code 0 as above
    mid, high, low = (np.array(ac[k]) for k in (FINE_MID, FINE_TOP, 0))
    y_top = high - mid
    y_bottom = low - mid - top[0] * y_top
    q["c_fine_top"] = list(fit.capacitance(y_top, F_REF))
    q["g_fine_top"] = list(np.real(y_top))
    q["c_fine_bottom"] = list(fit.capacitance(y_bottom, F_REF))
    q["g_fine_bottom"] = list(np.real(y_bottom))
    q["fine_dc"] = [[k, a, b] for k, a, b in zip(FINE_SAMPLES, *dc)]
    q["fine_drive"] = {str(k): [r["c"], r["g"], r["amplitude"]] for k, r in sorted(drives.items())}
    return q


def model_vmin(p, code, fine=FINE_MID):
    bits = sum(p["g_bit"][b] for b in range(fit.BITS) if code >> b & 1)
    top, bottom = p["fine_top"][fine], p["fine_bottom"][fine]
    g = [p["g_tank"] + p["g_buf"] + gp + bits + top * g_top + bottom * g_bottom
         for gp, g_top, g_bottom in zip(p["g_pair"], p["g_fine_top"], p["g_fine_bottom"])]
    return fit.first_zero(p["rail"], g, rising=False)


def run_models(folder, vcore):
    """Settled model in Icarus and Verilator at fine mid-range, and its fine sweep.

    Returns ({simulator: {code: readings}}, {simulator: {code: MHz at every fine code}}).
    """
    sources = [str(ROOT / "model/gentle_tank_model_tb.sv"), str(ROOT / "model/gentle_tank_model.sv")]
    include = [f"-I{folder}", f"-I{ROOT / 'model'}"]
    top = "gentle_tank_model_tb"
    steps = {
        "icarus": [["iverilog", "-g2012", *include, f"-P{top}.VCORE={vcore}",
                    f"-P{top}.SETTLE_NS={SETTLE_NS}", f"-P{top}.DWELL_NS={FINE_DWELL_NS}",
                    "-o", "model_tb.vvp", *sources],
                   ["vvp", "-n", "model_tb.vvp"]],
        # the model runs for microseconds, so an unoptimised build saves a third of its time
        "verilator": [["verilator", "--binary", "--timing", "--build-jobs", "1", "-CFLAGS", "-O0",
                       *include,
                       f"-GVCORE={vcore}", f"-GSETTLE_NS={SETTLE_NS}", f"-GDWELL_NS={FINE_DWELL_NS}",
                       "--top-module", top,
                       "--Mdir", "verilator", "-o", "model_tb", *sources],
                      [str(folder / "verilator/model_tb")]],
    }
    shutil.rmtree(folder / "verilator", ignore_errors=True)
    result, fine = {}, {}
    for simulator, (build, run) in steps.items():
        log = folder / f"model_{simulator}.log"
        with open(log, "w") as fh:
            for cmd in (build, run):
                fh.write("+ " + " ".join(cmd) + "\n")
                fh.flush()
                done = subprocess.run(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
                if done.returncode:
                    raise BenchError(f"{simulator}: '{cmd[0]}' failed"
                                     f" (status {done.returncode}), see {log}")
        text = log.read_text()
        result[simulator] = read_model_log(text)
        fine[simulator] = read_fine_log(text)
    return result, fine


def read_model_log(text):
    """Frequencies from the testbench's report lines; every code once, running."""
    pattern = re.compile(r"^model code=(\d+) freq_mhz=(\S+) amp_mv=(\S+) lo_mv=(\S+)"
                         r" running=(\d) startup_ns=(\S+)$", re.M)
    found = {}
    for m in pattern.finditer(text):
        code = int(m[1])
        if code in found:
            raise BenchError(f"model code {code} reported twice")
        try:
            values = [float(x) for x in m.groups()[1:]]
        except ValueError:
            raise BenchError(f"unreadable model line: {m[0]}") from None
        if not all(np.isfinite(values)) or values[0] <= 0 or m[5] != "1":
            raise BenchError(f"model not running at code {code}: {m[0]}")
        found[code] = {"freq": values[0], "amp": values[1], "lo": values[2], "startup": values[4]}
    missing = [c for c in CODES if c not in found]
    if missing:
        raise BenchError(f"no model line for code {missing[0]}")
    return found


def read_fine_log(text):
    """The fine sweep from the testbench's report lines: {code: MHz at every fine code}."""
    pattern = re.compile(r"^model_fine code=(\d+) fine=(\d+) freq_mhz=(\S+)$", re.M)
    found = {c: {} for c in CODES}
    for m in pattern.finditer(text):
        code, fine = int(m[1]), int(m[2])
        if code not in found or fine > FINE_TOP:
            raise BenchError(f"fine sweep line out of range: {m[0]}")
        if fine in found[code]:
            raise BenchError(f"fine code {fine} at code {code} reported twice")
        try:
            value = float(m[3])
        except ValueError:
            raise BenchError(f"unreadable fine sweep line: {m[0]}") from None
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"model not running in the fine sweep: {m[0]}")
        found[code][fine] = value
    for code, sweep in found.items():
        if len(sweep) != FINE_TOP + 1:
            missing = min(set(range(FINE_TOP + 1)) - set(sweep))
            raise BenchError(f"no fine sweep line for fine code {missing} at code {code}")
    return {code: np.array([sweep[k] for k in range(FINE_TOP + 1)]) for code, sweep in found.items()}


def fine_figures(fine):
    """Model fine range and steps at each code, as the fine_step bench defines them, the
    worst over the codes, the shift from mid-range at each plateau code, and the largest
    difference between the simulators."""
    out, worst = [], {"range": [], "max": [], "min": []}
    first = fine["icarus"]
    for c in CODES:
        f = dict(step_figures(first[c] * 1e6))
        out += [(f"model_fine_range_c{c}_mhz", f["fine_range_mhz"]),
                (f"model_fine_step_max_c{c}_khz", f["fine_step_max_khz"]),
                (f"model_fine_step_max_code_c{c}", f["fine_step_max_code"]),
                (f"model_fine_step_min_c{c}_khz", f["fine_step_min_khz"]),
                (f"model_fine_step_min_code_c{c}", f["fine_step_min_code"])]
        out += [(f"model_fine_shift{k}_c{c}_khz", 1e3 * (first[c][k] - first[c][FINE_MID]))
                for k in FINE_PLATEAUS if k != FINE_MID]
        worst["range"].append(f["fine_range_mhz"])
        worst["max"].append(f["fine_step_max_khz"])
        worst["min"].append(f["fine_step_min_khz"])
    spread = max(float(np.max(np.abs(sweep[c] - first[c]))) for sweep in fine.values() for c in CODES)
    out = [("model_fine_range_mhz", min(worst["range"])),
           ("model_fine_step_max_khz", max(worst["max"])),
           ("model_fine_step_min_khz", min(worst["min"])),
           ("model_fine_simulators_hz", 1e6 * spread)] + out
    return out


def tran_frequency(path, window_ns, before_ns=0.0):
    """Frequency over the last window of a record, or over the window before_ns earlier."""
    w = read_wrdata(path, ["vdiff"])
    t0, t1 = last_window(w["time"], (window_ns + before_ns) * 1e-9)
    t1 = t0 + window_ns * 1e-9
    return frequency(cycles(w["time"], w["vdiff"], t0, t1, "tank"))


def tran_readings(folder):
    """Final and previous window frequency of each comparison record, in MHz."""
    out = {}
    for c in CODES:
        path = folder / f"tran_c{c}.txt"
        out[c] = (tran_frequency(path, TRAN_WINDOW_NS) * 1e-6,
                  tran_frequency(path, TRAN_WINDOW_NS, TRAN_WINDOW_NS) * 1e-6)
    return out


def tran_only(folder, env, stop_us, jobs=JOBS):
    """The comparison records alone, for longer runs outside CI."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with ThreadPoolExecutor(jobs) as pool:
        runs = [pool.submit(ngspice, folder, f"model_tran_c{c}", tran_deck(env, c, stop_us))
                for c in CODES]
        for run in runs:
            run.result()
    return tran_readings(folder)


def drift_figures(readings):
    out = []
    for c in CODES:
        final, previous = readings[c]
        out += [(f"freq_prev_c{c}_mhz", previous),
                (f"drift_c{c}_ppm", 1e6 * (final - previous) / previous)]
    return out


def errors(models, tran):
    """Signed error in % of each simulator and code, and the worst magnitude."""
    table = {sim: {c: 100 * (models[sim][c]["freq"] - tran[c]) / tran[c] for c in CODES}
             for sim in models}
    worst = max(abs(e) for per in table.values() for e in per.values())
    return table, worst


def bench(folder, env, vcore, stop_us, jobs=JOBS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    netlist = Path(env["netlist"]).read_text()
    units, unit_size, plates = fit.bank_units(netlist)
    sizes = sorted({unit_size, *plates})
    unit_index = sizes.index(unit_size)
    plate_index = [sizes.index(s) for s in plates]

    with ThreadPoolExecutor(jobs) as pool:
        deck, labels = ac_deck(env, vcore, sizes)
        ac_job = pool.submit(ngspice, folder, "model_ac", deck)
        dc_job = pool.submit(ngspice, folder, "model_fine_dc", dc_deck(env, vcore))
        tran_jobs = {c: pool.submit(ngspice, folder, f"model_tran_c{c}", tran_deck(env, c, stop_us))
                     for c in CODES[:2]}
        ac_job.result()

        # drive frequencies from the small-signal resonance of each fixture
        base = rail_label(vcore)
        fdrive = {key: DRIVE_RATIO * fit.resonance(fit.read_ac(folder / f"ac_{label}.txt"))
                  for key, label in (("high0", base), ("high63", "c63"), ("low", "low"))}
        specs = {"settle": (0, vcore, fdrive["high0"], drive_schedule(vcore, True), True, FINE_MID),
                 "high0": (0, vcore, fdrive["high0"], drive_schedule(vcore, False), False, FINE_MID),
                 "high63": (63, vcore, fdrive["high63"], drive_schedule(vcore, False), False, FINE_MID),
                 "low": (CODE_LOW, RAIL_LOW, fdrive["low"], drive_schedule(RAIL_LOW, False), False,
                         FINE_MID)}
        for k in FINE_PLATEAUS:
            specs[f"fine{k:03d}"] = (0, vcore, fdrive["high0"], fine_schedule(vcore), False, k)
        drive_jobs, windows = {}, {}
        for key, (code, rail, f, schedule, rail_step, fine) in specs.items():
            deck, windows[key] = drive_deck(env, key, code, rail, f, schedule, rail_step, fine)
            drive_jobs[key] = pool.submit(ngspice, folder, f"model_drive_{key}", deck)
        tran_jobs[CODES[2]] = pool.submit(ngspice, folder, f"model_tran_c{CODES[2]}",
                                          tran_deck(env, CODES[2], stop_us))
        for job in [dc_job, *drive_jobs.values()]:
            job.result()
        windows["settle"] = settle_windows(fdrive["high0"], HOLD_END_NS)
        runs = {"ac": labels, "mim": sizes,
                "drive": {k: drive_results(folder / f"drive_{k}.txt", fdrive[k], windows[k])
                          for k in ("high0", "high63", "low")},
                "settle": drive_results(folder / "drive_settle.txt", fdrive["high0"], windows["settle"]),
                "fine_dc": read_fine_dc(folder / "fine_dc.txt"),
                "fine_drive": {k: drive_results(folder / f"drive_fine{k:03d}.txt", fdrive["high0"],
                                                windows[f"fine{k:03d}"])[0] for k in FINE_PLATEAUS}}
        p = fit_parameters(folder, env, vcore, units, unit_index, plate_index, plates, runs, fdrive)
        (folder / "model_fit.json").write_text(json.dumps(p, indent=1) + "\n")
        fit.write_params(folder / "gentle_tank_params.svh", p,
                         f"scripts/model_bench.py at corner {env['corner']} in {folder}")
        models, fine = run_models(folder, vcore)
        for job in tran_jobs.values():
            job.result()
    return p, models, fine, tran_readings(folder)


def figures(p, models, fine, tran):
    table, worst = errors(models, tran)
    out = [("freq_error_pct", worst)] + fine_figures(fine)
    for c in CODES:
        out += [(f"freq_tran_c{c}_mhz", tran[c]),
                (f"freq_icarus_c{c}_mhz", models["icarus"][c]["freq"]),
                (f"freq_verilator_c{c}_mhz", models["verilator"][c]["freq"]),
                (f"error_icarus_c{c}_pct", table["icarus"][c]),
                (f"error_verilator_c{c}_pct", table["verilator"][c]),
                (f"amp_model_c{c}_mv", models["icarus"][c]["amp"]),
                (f"lo_model_c{c}_mv", models["icarus"][c]["lo"])]
    out += [("l_tank_nh", p["l_tank"] * 1e9), ("g_tank_ms", p["g_tank"] * 1e3),
            ("c_buf_ff", p["c_buf"] * 1e15), ("c_fixed_ff", p["c_fixed"] * 1e15),
            ("tau_gate_ns", p["tau_gate_ns"]), ("gate_deficit_pct", 100 * p["gate_deficit"]),
            ("model_vmin_c0_mv", 1e3 * model_vmin(p, 0)), ("model_vmin_c63_mv", 1e3 * model_vmin(p, 63)),
            ("model_vmin_c63_f0_mv", 1e3 * model_vmin(p, 63, 0)),
            ("model_vmin_c63_f511_mv", 1e3 * model_vmin(p, 63, FINE_TOP))]
    return out, table


def write_csv(path, models, tran, table):
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["code", "transistors_mhz", "icarus_mhz", "verilator_mhz",
                      "icarus_error_pct", "verilator_error_pct"])
        for c in CODES:
            out.writerow([c, fmt(tran[c]), fmt(models["icarus"][c]["freq"]),
                          fmt(models["verilator"][c]["freq"]), fmt(table["icarus"][c]),
                          fmt(table["verilator"][c])])


def environment():
    need = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
            "corner": "SIGNOFF_CORNER", "vcore": "SIGNOFF_VCORE"}
    missing = [v for v in need.values() if not os.environ.get(v)]
    if missing:
        raise BenchError(f"{missing[0]} is not set; run under signoff")
    env = {k: os.environ[v] for k, v in need.items()}
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{need[key]} names no file: {env[key]}")
    return env


def main(argv=None):
    a = argparse.ArgumentParser(prog="model_bench.py",
                                description="Fits the model at a corner and compares it with transistors.")
    a.add_argument("--stop-us", type=float, default=TRAN_STOP_US,
                   help=f"length of the whole-circuit records (default {TRAN_STOP_US:g})")
    a.add_argument("--tran-only", action="store_true",
                   help="run the whole-circuit records alone, without fit or model")
    a.add_argument("--jobs", type=int, default=JOBS,
                   help=f"simulations at once (default {JOBS})")
    o = a.parse_args(argv)
    try:
        env = environment()
        vcore = float(env["vcore"])
        folder = Path(env["dir"])
        if o.tran_only:
            readings = tran_only(folder, env, o.stop_us, o.jobs)
            out = [(f"freq_tran_c{c}_mhz", readings[c][0]) for c in CODES]
            out += drift_figures(readings)
        else:
            p, models, fine, readings = bench(folder, env, vcore, o.stop_us, o.jobs)
            tran = {c: readings[c][0] for c in CODES}
            out, table = figures(p, models, fine, tran)
            out += drift_figures(readings)
        for name, value in out:
            if not np.isfinite(value):
                raise BenchError(f"figure {name} is not finite")
        if not o.tran_only:
            write_csv(folder / "model_frequency.csv", models, tran, table)
    except (BenchError, WaveError, OSError, ValueError) as exc:
        print(f"model_bench.py: error: {exc}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {fmt(value)}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_record.write()
    sys.exit(status)
