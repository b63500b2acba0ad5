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


def ac_deck(env, vcore, mim_sizes):
    runs = [(f"r{round(r * 1000):03d}", 0, r) for r in sorted(set(RAILS) | {vcore})]
    runs += [(f"bit{b}", 1 << b, vcore) for b in range(fit.BITS)]
    runs += [("c63", 63, vcore), ("low", CODE_LOW, RAIL_LOW)]
    lines = deck_head("model fit, small-signal admittances of the blocks", env,
                      {"code": 0, "rail": vcore})
    lines += [f".include {ROOT / 'benches/model_core.spi'}",
              "vsrc src 0 {rail}",
              "itest outn outp dc 0 ac 1", "",
              "* lone kit capacitors of the bank's sizes"]
    for k, (w, l) in enumerate(mim_sizes):
        lines += [f"vmim{k} mim{k}_s 0 dc 0 ac 1", f"rmim{k} mim{k}_s mim{k} 1",
                  f"xmim{k} mim{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for label, code, rail in runs:
        lines += [f"alterparam code = {code}", f"alterparam rail = {rail}", "reset", SWEEP,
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
    return "\n".join(lines), [label for label, _, _ in runs]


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


def drive_deck(env, label, code, rail, fdrive, settle):
    points, windows, stop = drive_schedule(rail, settle)
    pwl = " ".join(f"{t:g}n {v:.6g}" for t, v in points)
    source = "vsrc src 0 pwl(0 0 5n 0 15n {rail})" if settle else "vsrc src 0 {rail}"
    lines = deck_head(f"model fit, core driven at code {code}", env, {"code": code, "rail": rail})
    lines += [f".include {ROOT / 'benches/model_core.spi'}", source, "",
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
    p["drive_mhz"] = {k: v * 1e-6 for k, v in fdrive.items()}
    p["settle_deficit"] = [[t, d] for t, d in zip(times, deficits)]
    fit.check_params(p)
    return p


def model_vmin(p, code):
    bits = sum(p["g_bit"][b] for b in range(fit.BITS) if code >> b & 1)
    g = [p["g_tank"] + p["g_buf"] + gp + bits for gp in p["g_pair"]]
    return fit.first_zero(p["rail"], g, rising=False)


def run_models(folder, vcore):
    """Settled model frequencies in Icarus and Verilator: {simulator: {code: MHz}}."""
    sources = [str(ROOT / "model/gentle_tank_model_tb.sv"), str(ROOT / "model/gentle_tank_model.sv")]
    include = [f"-I{folder}", f"-I{ROOT / 'model'}"]
    top = "gentle_tank_model_tb"
    steps = {
        "icarus": [["iverilog", "-g2012", *include, f"-P{top}.VCORE={vcore}",
                    f"-P{top}.SETTLE_NS={SETTLE_NS}", "-o", "model_tb.vvp", *sources],
                   ["vvp", "-n", "model_tb.vvp"]],
        # the model runs for microseconds, so an unoptimised build saves a third of its time
        "verilator": [["verilator", "--binary", "--timing", "--build-jobs", "1", "-CFLAGS", "-O0",
                       *include,
                       f"-GVCORE={vcore}", f"-GSETTLE_NS={SETTLE_NS}", "--top-module", top,
                       "--Mdir", "verilator", "-o", "model_tb", *sources],
                      [str(folder / "verilator/model_tb")]],
    }
    shutil.rmtree(folder / "verilator", ignore_errors=True)
    result = {}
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
        result[simulator] = read_model_log(log.read_text())
    return result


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
        tran_jobs = {c: pool.submit(ngspice, folder, f"model_tran_c{c}", tran_deck(env, c, stop_us))
                     for c in CODES[:2]}
        ac_job.result()

        # drive frequencies from the small-signal resonance of each fixture
        base = f"r{round(vcore * 1000):03d}"
        fdrive = {key: DRIVE_RATIO * fit.resonance(fit.read_ac(folder / f"ac_{label}.txt"))
                  for key, label in (("high0", base), ("high63", "c63"), ("low", "low"))}
        specs = {"settle": (0, vcore, fdrive["high0"], True),
                 "high0": (0, vcore, fdrive["high0"], False),
                 "high63": (63, vcore, fdrive["high63"], False),
                 "low": (CODE_LOW, RAIL_LOW, fdrive["low"], False)}
        drive_jobs, windows = {}, {}
        for key, (code, rail, f, settle) in specs.items():
            deck, windows[key] = drive_deck(env, key, code, rail, f, settle)
            drive_jobs[key] = pool.submit(ngspice, folder, f"model_drive_{key}", deck)
        tran_jobs[CODES[2]] = pool.submit(ngspice, folder, f"model_tran_c{CODES[2]}",
                                          tran_deck(env, CODES[2], stop_us))
        for job in drive_jobs.values():
            job.result()
        windows["settle"] = settle_windows(fdrive["high0"], HOLD_END_NS)
        runs = {"ac": labels, "mim": sizes,
                "drive": {k: drive_results(folder / f"drive_{k}.txt", fdrive[k], windows[k])
                          for k in ("high0", "high63", "low")},
                "settle": drive_results(folder / "drive_settle.txt", fdrive["high0"], windows["settle"])}
        p = fit_parameters(folder, env, vcore, units, unit_index, plate_index, plates, runs, fdrive)
        (folder / "model_fit.json").write_text(json.dumps(p, indent=1) + "\n")
        fit.write_params(folder / "gentle_tank_params.svh", p,
                         f"scripts/model_bench.py at corner {env['corner']} in {folder}")
        models = run_models(folder, vcore)
        for job in tran_jobs.values():
            job.result()
    return p, models, tran_readings(folder)


def figures(p, models, tran):
    table, worst = errors(models, tran)
    out = [("freq_error_pct", worst)]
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
            ("model_vmin_c0_mv", 1e3 * model_vmin(p, 0)), ("model_vmin_c63_mv", 1e3 * model_vmin(p, 63))]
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
            p, models, readings = bench(folder, env, vcore, o.stop_us, o.jobs)
            tran = {c: readings[c][0] for c in CODES}
            out, table = figures(p, models, tran)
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
