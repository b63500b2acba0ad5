import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from fine_steps import pchip
from wavetools import WaveError, read_wrdata

BITS = 6
FINE_CODES = 512
FINE_MID = 256
FINE_TOP = FINE_CODES - 1
MIN_CYCLES = 4
POINTS_PER_CYCLE = 64
SWING_GRID = tuple(round(0.02 * k, 2) for k in range(16))
DEFICIT_FLOOR = 2e-4


class FitError(WaveError):
    """Block results that cannot give a model parameter."""


def whole_cycles(t0, t1, f):
    """Start of the last whole number of cycles of frequency f inside [t0, t1]."""
    n = math.floor((t1 - t0) * f + 1e-9)
    if n < MIN_CYCLES:
        raise FitError(f"window of {(t1 - t0) * 1e9:g} ns holds {n} cycles at"
                       f" {f * 1e-6:g} MHz, need {MIN_CYCLES}")
    return t1 - n / f


def phasor(t, x, f, t0, t1):
    """Complex peak amplitude of the component of x(t) at f, over whole cycles ending at t1."""
    slack = 1e-12
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise FitError(f"window {t0 * 1e9:g} to {t1 * 1e9:g} ns lies outside the record")
    t1 = min(t1, t[-1])
    start = whole_cycles(t0, t1, f)
    n = round((t1 - start) * f) * POINTS_PER_CYCLE
    ts = np.linspace(start, t1, n + 1)
    xs = np.interp(ts, t, x)
    return 2 * np.trapezoid(xs * np.exp(-2j * np.pi * f * ts), ts) / (t1 - start)


def side_admittance(vp, vn, ip, i_n):
    """Admittance a side of a differential port from phasors or complex arrays."""
    vd = np.asarray(vp) - np.asarray(vn)
    if np.any(np.abs(vd) == 0):
        raise FitError("no differential voltage across the port")
    return (np.asarray(ip) - np.asarray(i_n)) / vd


def capacitance(y, f):
    return np.imag(y) / (2 * np.pi * f)


def inductance(y, f):
    b = np.imag(y)
    if np.any(b >= 0):
        raise FitError("the tank is not inductive at the fit frequency")
    return -1 / (2 * np.pi * f * b)


def at_frequency(freq, y, f):
    """Complex y(freq) interpolated at f, inside the sweep only."""
    if not freq[0] <= f <= freq[-1]:
        raise FitError(f"{f * 1e-6:g} MHz lies outside the sweep"
                       f" {freq[0] * 1e-6:g} to {freq[-1] * 1e-6:g} MHz")
    return np.interp(f, freq, np.real(y)) + 1j * np.interp(f, freq, np.imag(y))


def first_zero(x, y, rising):
    """x where y first crosses zero upwards (rising) or downwards, interpolated."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    for k in range(1, len(x)):
        a, b = y[k - 1], y[k]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return x[k - 1] + (x[k] - x[k - 1]) * a / (a - b)
    raise FitError("no zero crossing in the table")


def read_ac(path):
    """An AC fit file: frequency and the real and imaginary part of each block."""
    names = ["core_r", "core_i", "tank_r", "tank_i", "buf_r", "buf_i"]
    w = read_wrdata(path, names, scale="frequency")
    return {"frequency": w["frequency"],
            "core": w["core_r"] + 1j * w["core_i"],
            "tank": w["tank_r"] + 1j * w["tank_i"],
            "buffer": w["buf_r"] + 1j * w["buf_i"]}


def read_mim(path):
    w = read_wrdata(path, ["mim_r", "mim_i"], scale="frequency")
    return w["frequency"], w["mim_r"] + 1j * w["mim_i"]


def resonance(ac):
    """Small-signal resonance of tank, core and buffer together."""
    total = ac["core"] + ac["tank"] + ac["buffer"]
    return first_zero(ac["frequency"], np.imag(total), rising=True)


def bank_units(netlist):
    """Unit cells a bit and the fixed plates on one drain, from the cells' netlist.

    Reads the extracted core (drain outp, bit nodes xbankp_bN) or the schematic
    bank (subcircuit trim_bank, nodes out and bN).  Returns (units, unit_size,
    plates): units[b] is the number of unit cells of bit b, unit_size (w, l) in
    um, and plates the list of (w, l) of the fixed plates.
    """
    mim = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)
    scope, units, sizes, plates = None, [0] * BITS, set(), []
    extracted = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1].lower()
            extracted |= scope == "xco_core" and "xbankp_b5" in netlist
            continue
        if words and words[0].lower() == ".ends":
            scope = None
            continue
        m = mim.match(line.strip())
        if not m:
            continue
        a, b = m[1].lower(), m[2].lower()
        keys = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", m[3]))
        w, l = float(keys["w"]), float(keys["l"])
        # m is the copy count; mult repeats it for the kit's mismatch scaling
        copies = int(float(keys.get("m", keys.get("mult", 1))))
        if extracted and scope == "xco_core":
            drain, pattern = "outp", r"xbankp_b(\d)"
        elif not extracted and scope == "trim_bank":
            drain, pattern = "out", r"b(\d)"
        else:
            continue
        if drain not in (a, b):
            continue
        other = b if a == drain else a
        bit = re.fullmatch(pattern, other)
        if bit:
            units[int(bit[1])] += copies
            sizes.add((w, l))
        elif other == "vss":
            plates += [(w, l)] * copies
    if len(sizes) != 1 or any(n == 0 for n in units):
        raise FitError(f"bank not found in the netlist: units {units}, unit sizes {sorted(sizes)}")
    if not plates:
        raise FitError("no fixed plate found on the drain")
    return units, sizes.pop(), plates


def swing_table(amplitudes, values, grid=SWING_GRID, at_zero=0.0):
    """Values against the amplitude a side, on the model's grid.

    The table starts from at_zero at zero amplitude, is linear between the
    measured points and extends its last segment beyond them.
    """
    a = np.asarray(amplitudes, float)
    v = np.asarray(values, float)
    if len(a) < 2 or np.any(np.diff(a) <= 0) or a[0] <= 0:
        raise FitError("drive amplitudes must rise from above zero, at least two of them")
    a = np.concatenate([[0.0], a])
    v = np.concatenate([[at_zero], v])
    g = np.asarray(grid, float)
    out = np.interp(g, a, v)
    beyond = g > a[-1]
    slope = (v[-1] - v[-2]) / (a[-1] - a[-2])
    out[beyond] = v[-1] + slope * (g[beyond] - a[-1])
    return out


def gate_settling(times, deficits, t_ref):
    """Exponential fit of the frequency deficit after the rail step.

    Returns (deficit at t_ref, time constant), from the points above
    DEFICIT_FLOOR, by a straight line through their logarithms.
    """
    t = np.asarray(times, float)
    d = np.asarray(deficits, float)
    keep = d > DEFICIT_FLOOR
    if keep.sum() < 3:
        raise FitError(f"{keep.sum()} points of the frequency deficit above"
                       f" {DEFICIT_FLOOR:g}, need 3")
    slope, offset = np.polyfit(t[keep], np.log(d[keep]), 1)
    if slope >= 0:
        raise FitError("the frequency deficit does not decay after the rail step")
    return float(np.exp(offset + slope * t_ref)), float(-1 / slope)


def fine_codes(codes, vg, vx):
    """vg and vx at every fine code, linear between the sampled codes."""
    codes = np.asarray(codes, float)
    if len(codes) < 3 or np.any(np.diff(codes) <= 0):
        raise FitError("fine codes of the dc sweep must rise, at least three of them")
    if codes[0] != 0 or codes[-1] != FINE_TOP or FINE_MID not in codes:
        raise FitError(f"the dc sweep must hold fine codes 0, {FINE_MID} and {FINE_TOP}")
    every = np.arange(FINE_CODES)
    return np.interp(every, codes, vg), np.interp(every, codes, vx)


def fine_shares(vg, vx, c):
    """Gate-bias and varactor shares of every fine code from vg, vx and the driven core.

    vg and vx hold every code; c maps each driven code to the core's capacitance at
    the drive, and must hold 0, FINE_MID, FINE_TOP and another code below FINE_MID.
    The gate-bias share is linear in vg, 0 at mid-range and 1 at full scale. The
    varactor share follows the capacitance that is left once the gate-bias share is
    taken out, monotone in vx through the driven codes below mid-range, 0 at
    mid-range and 1 at code 0. Returns (top, bottom, c_top, c_bottom), the two
    shares and the capacitance that each share scales.
    """
    vg, vx = np.asarray(vg, float), np.asarray(vx, float)
    if len(vg) != FINE_CODES or len(vx) != FINE_CODES:
        raise FitError(f"vg and vx need {FINE_CODES} codes")
    lower = sorted(k for k in c if k < FINE_MID)
    if FINE_MID not in c or FINE_TOP not in c or len(lower) < 2 or lower[0] != 0:
        raise FitError(f"driven codes must include 0, {FINE_MID}, {FINE_TOP} and another"
                       f" code below {FINE_MID}")
    if not vg[FINE_TOP] > vg[FINE_MID]:
        raise FitError("vg does not rise from mid-range to full scale")
    top = (vg - vg[FINE_MID]) / (vg[FINE_TOP] - vg[FINE_MID])
    c_top = c[FINE_TOP] - c[FINE_MID]
    x = [vx[FINE_MID]] + [vx[k] for k in reversed(lower)]
    y = [0.0] + [c[k] - c[FINE_MID] - top[k] * c_top for k in reversed(lower)]
    if np.any(np.diff(x) <= 0):
        raise FitError("vx of the driven codes does not rise as the code falls")
    c_bottom = y[-1]
    if not c_bottom < 0:
        raise FitError(f"the varactors add {-c_bottom:g} F from code 0 to mid-range,"
                       " where they must add capacitance")
    bottom = pchip(np.array(x), np.array(y), np.clip(vx, x[0], x[-1])) / c_bottom
    return top, bottom, float(c_top), float(c_bottom)


def sv_real(x):
    return f"{x:.6e}"


def sv_array(values):
    return "'{" + ", ".join(sv_real(v) for v in values) + "}"


def write_params(path, p, source):
    """The model's include file from a parameter dict."""
    scalars = [("L_TANK", "l_tank"), ("G_TANK", "g_tank"), ("C_BUF", "c_buf"),
               ("G_BUF", "g_buf"), ("C_FIXED", "c_fixed"), ("A_SEED", "a_seed"),
               ("GATE_DEFICIT", "gate_deficit"), ("TAU_GATE_NS", "tau_gate_ns"),
               ("SWING_RAIL_LOW", "swing_rail_low"), ("SWING_RAIL_HIGH", "swing_rail_high"),
               ("SWING_CODE_LOW", "swing_code_low"), ("FINE_SWING", "fine_swing"),
               ("C_FINE_TOP_SWING", "c_fine_top_swing"), ("G_FINE_TOP_SWING", "g_fine_top_swing"),
               ("C_FINE_BOTTOM_SWING", "c_fine_bottom_swing"),
               ("G_FINE_BOTTOM_SWING", "g_fine_bottom_swing")]
    arrays = ["c_bit_on", "c_bit_off", "g_bit", "rail", "c_pair", "g_pair", "swing",
              "c_swing_low", "g_swing_low", "c_swing_high0", "g_swing_high0",
              "c_swing_high63", "g_swing_high63", "buffer_gain",
              "c_fine_top", "g_fine_top", "c_fine_bottom", "g_fine_bottom",
              "fine_top", "fine_bottom"]
    sizes = {"c_bit_on": "6", "c_bit_off": "6", "g_bit": "6", "rail": "RAIL_POINTS",
             "c_pair": "RAIL_POINTS", "g_pair": "RAIL_POINTS", "c_fine_top": "RAIL_POINTS",
             "g_fine_top": "RAIL_POINTS", "c_fine_bottom": "RAIL_POINTS",
             "g_fine_bottom": "RAIL_POINTS", "fine_top": "FINE_CODES", "fine_bottom": "FINE_CODES"}
    lines = ["// generated by " + source.replace("\n", "\n// ") + "; do not edit",
             f"// corner {p['corner']}, SI units, every value a side of the differential tank", ""]
    for name, key in scalars:
        lines.append(f"localparam real {name} = {sv_real(p[key])};")
    lines += [f"localparam int RAIL_POINTS = {len(p['rail'])};",
              f"localparam int SWING_POINTS = {len(p['swing'])};",
              f"localparam int FINE_CODES = {FINE_CODES};", ""]
    for key in arrays:
        lines.append(f"real {key} [{sizes.get(key, 'SWING_POINTS')}];")
    lines += ["", "initial begin"]
    for key in arrays:
        lines.append(f"  {key} = {sv_array(p[key])};")
    lines += ["end", ""]
    Path(path).write_text("\n".join(lines))


def check_params(p):
    """Physical signs and sizes of a parameter set; raises FitError."""
    n = len(p["rail"])
    if n < 2 or any(len(p[k]) != n for k in ("c_pair", "g_pair", "c_fine_top", "g_fine_top",
                                              "c_fine_bottom", "g_fine_bottom")):
        raise FitError("rail table lengths differ")
    for key in ("fine_top", "fine_bottom"):
        if len(p[key]) != FINE_CODES:
            raise FitError(f"{key} has {len(p[key])} entries, the fine code {FINE_CODES}")
    shares = [(FINE_MID, 0.0, 0.0), (FINE_TOP, 1.0, 0.0), (0, None, 1.0)]
    for code, top, bottom in shares:
        if top is not None and abs(p["fine_top"][code] - top) > 1e-9:
            raise FitError(f"fine_top at code {code} is {p['fine_top'][code]:g}, not {top:g}")
        if abs(p["fine_bottom"][code] - bottom) > 1e-9:
            raise FitError(f"fine_bottom at code {code} is {p['fine_bottom'][code]:g}, not {bottom:g}")
    if not p["c_fine_top_swing"] > 0 > p["c_fine_bottom_swing"]:
        raise FitError("the fine control must add capacitance towards full scale and"
                       " take it away towards code 0")
    if any(len(p[k]) != BITS for k in ("c_bit_on", "c_bit_off", "g_bit")):
        raise FitError("bit tables need six entries")
    m = len(p["swing"])
    for key in ("c_swing_low", "g_swing_low", "c_swing_high0", "g_swing_high0",
                "c_swing_high63", "g_swing_high63", "buffer_gain"):
        if len(p[key]) != m:
            raise FitError(f"{key} has {len(p[key])} entries, the swing grid {m}")
    for key in ("l_tank", "g_tank", "c_buf", "c_fixed", "a_seed", "tau_gate_ns", "fine_swing"):
        if not p[key] > 0:
            raise FitError(f"{key} = {p[key]:g} must be positive")
    for b in range(BITS):
        if not 0 < p["c_bit_off"][b] < p["c_bit_on"][b]:
            raise FitError(f"bit {b}: off capacitance {p['c_bit_off'][b]:g} F"
                           f" not between 0 and on {p['c_bit_on'][b]:g} F")
    for v in list(p.values()):
        values = v if isinstance(v, list) else [v]
        if any(isinstance(x, float) and not math.isfinite(x) for x in values):
            raise FitError("a parameter is not finite")


def main(argv=None):
    a = argparse.ArgumentParser(prog="model_fit.py",
                                description="Writes the model's include file from a fit.")
    a.add_argument("--fit", required=True, help="model_fit.json of a model bench run")
    a.add_argument("--out", required=True, help="include file to write")
    o = a.parse_args(argv)
    try:
        p = json.loads(Path(o.fit).read_text())
        check_params(p)
    except (OSError, ValueError, KeyError, FitError) as exc:
        print(f"model_fit.py: error: {o.fit}: {exc}", file=sys.stderr)
        return 1
    write_params(o.out, p, f"scripts/model_fit.py --fit {o.fit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
