import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from wavetools import Parser, WaveError, read_wrdata, run_cli

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
COLUMNS = ["vdrain", "id", "gm", "gmbs", "gds", "fres", "gres", "k", "gtank"]
NO_START = "vmin: no start-up"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def celsius(text):
    """argparse type: a temperature above absolute zero."""
    try:
        t = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a temperature: '{text}'") from None
    if not math.isfinite(t) or t <= -273.15:
        raise argparse.ArgumentTypeError(f"not a temperature: '{text}'")
    return t


def acm_bound(n, k, g_md, g_p, phi_t):
    """phi_t ln[1 + (n/k)(1 + G_P/g_md)], the start-up bound on the pair's V_DS.

    Equation (8) of Machado, Radin, Schneider and Galup-Montoro, "A 20 uW, 50 mV,
    Fully-Integrated Cross-Coupled Oscillator for On-Body IoT Applications", section II,
    with the gate coupling ratio k. Equation (7) adds the moderate-inversion term.
    """
    return phi_t * np.log(1 + n / k * (1 + g_p / g_md))


def terms(path, phi_t):
    """Relation terms of each sweep row of one table, checked."""
    w = read_wrdata(path, COLUMNS, scale="vsrc")
    vsrc = w["vsrc"]
    if np.any(np.diff(vsrc) <= 0):
        raise WaveError(f"{path}: column 'vsrc' must rise at every row")

    def where(bad):
        return f"{path}: at vsrc = {vsrc[np.flatnonzero(bad)[0]] * 1e3:g} mV"

    for name in ["gm", "gds", "id", "fres"]:
        if np.any(w[name] <= 0):
            raise WaveError(f"{where(w[name] <= 0)}, {name} is not positive")
    k = w["k"]
    if np.any(k <= 0):
        raise WaveError(f"{where(k <= 0)}, k = {k[k <= 0][0]:g}: the gates do not follow"
                        " the opposite drains, or the gate nets were not read")
    if np.any(k > 1):
        raise WaveError(f"{where(k > 1)}, k = {k[k > 1][0]:g}: a coupling capacitor"
                        " cannot pass more than the whole drain swing")

    # the pair's own conductance per side, g_md - k gm, comes off the measured drain loss
    # rounding of a lossless case is let through as zero
    pair = w["gds"] + k * w["gm"]
    g_p = 2 * w["gres"] - w["gds"] + k * w["gm"]
    bad = g_p < -1e-6 * pair
    if np.any(bad):
        raise WaveError(f"{where(bad)}, the losses less the pair are negative"
                        f" ({g_p[bad][0] * 1e3:g} mS)")
    g_p = np.maximum(g_p, 0)

    n = 1 + w["gmbs"] / w["gm"]
    g_ms = w["gm"] + w["gmbs"] + w["gds"]
    gm_id = n * phi_t * w["gm"] / w["id"]
    if np.any(gm_id > 1 + 1e-6):
        raise WaveError(f"{where(gm_id > 1 + 1e-6)}, n phi_t gm / I_D ="
                        f" {gm_id[gm_id > 1 + 1e-6][0]:g}, above the weak-inversion limit of 1")

    # phi_t / 2 I_S from I_D, g_ms and g_md, zero in weak inversion
    scale = np.maximum(2 / gm_id - 2, 0) / (g_ms + w["gds"])
    bound = acm_bound(n, k, w["gds"], g_p, phi_t)
    return {
        "vsrc": vsrc,
        "vdrain": w["vdrain"],
        "n": n,
        "k": k,
        "g_md": w["gds"],
        "g_p": g_p,
        "g_tank": 2 * w["gtank"],
        "bound": bound,
        "all_region": bound + phi_t * scale * n / k * (w["gds"] + g_p),
        "ratio_v": phi_t * np.log(g_ms / w["gds"]),
        "gm_id": gm_id,
    }


def first_rise(x, f, what):
    """Fractional row where f first goes from below zero to zero or above."""
    if f[0] >= 0:
        raise WaveError(f"{what} is already met at the first row ({x[0] * 1e3:g} mV);"
                        " start the sweep lower")
    up = np.flatnonzero((f[:-1] < 0) & (f[1:] >= 0))
    if not up.size:
        raise WaveError(f"{what} is not met up to {x[-1] * 1e3:g} mV")
    i = int(up[0])
    return i + f[i] / (f[i] - f[i + 1])


def at(row, values):
    """values at a fractional row, linear between rows."""
    i = min(int(row), len(values) - 2)
    return float(values[i] + (row - i) * (values[i + 1] - values[i]))


def solve(t, bound="bound"):
    """The smallest drain voltage that meets the bound evaluated at that voltage.

    Each row holds the operating point of one rail step, so V_DS - bound(V_DS) is
    known on the sweep; its first rise through zero is taken, linear between rows.
    """
    return first_rise(t["vsrc"], t["vdrain"] - t[bound], f"the ACM {bound.replace('_', ' ')}")


def simulated_vmin(path):
    """The minimum supply that the included vmin sweep echoed into the deck's log."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise WaveError(f"cannot read {path}: {exc.strerror or exc}") from None
    if NO_START in text:
        raise WaveError(f"{path}: the vmin sweep found no start-up, so its figure is only"
                        " a lower bound")
    found = re.findall(r"^vmin_mv = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise WaveError(f"{path}: {len(found)} lines 'vmin_mv = number', need exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveError(f"{path}: vmin_mv is not a number: '{found[0]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise WaveError(f"{path}: vmin_mv = {found[0]} is not a positive number")
    return value * 1e-3


def figures(argv):
    p = Parser(prog="acm_vmin.py",
               description="ACM estimate of the minimum supply against the simulated one.")
    p.add_argument("--table", required=True, help="rail sweep written by benches/acm.sp")
    p.add_argument("--nostrap", help="the same sweep with the straps shorted")
    p.add_argument("--log", required=True, help="ngspice log holding the vmin sweep's vmin_mv")
    p.add_argument("--temp-c", required=True, type=celsius, help="simulation temperature")
    a = p.parse_args(argv)

    phi_t = thermal_voltage(a.temp_c)
    t = terms(a.table, phi_t)
    row = solve(t)
    acm = at(row, t["vdrain"])
    all_region = at(solve(t, "all_region"), t["vdrain"])

    # drop and inversion level where the simulated pair starts
    sim = simulated_vmin(a.log)
    if not t["vsrc"][0] <= sim <= t["vsrc"][-1]:
        raise WaveError(f"{a.table}: the sweep spans {t['vsrc'][0] * 1e3:g} to"
                        f" {t['vsrc'][-1] * 1e3:g} mV, not the simulated {sim * 1e3:g} mV")
    sim_row = float(np.interp(sim, t["vsrc"], np.arange(len(t["vsrc"]))))
    sim_drain = at(sim_row, t["vdrain"])
    sim_bound = at(sim_row, t["bound"])

    out = [("acm_vmin_mv", acm * 1e3),
           ("acm_src_mv", at(row, t["vsrc"]) * 1e3),
           ("sim_vmin_mv", sim * 1e3),
           ("acm_diff_mv", (sim - acm) * 1e3),
           ("drop_mv", (sim - sim_drain) * 1e3),
           ("sim_vdrain_mv", sim_drain * 1e3),
           ("sim_ratio_mv", at(sim_row, t["ratio_v"]) * 1e3),
           ("sim_bound_mv", sim_bound * 1e3),
           ("inversion_mv", (sim_drain - sim_bound) * 1e3),
           ("bound_rise_mv", (sim_bound - acm) * 1e3),
           ("gm_id_norm", at(sim_row, t["gm_id"])),
           ("acm_n", at(row, t["n"])),
           ("acm_k", at(row, t["k"])),
           ("acm_gmd_ms", at(row, t["g_md"]) * 1e3),
           ("acm_gp_ms", at(row, t["g_p"]) * 1e3),
           ("acm_gtank_ms", at(row, t["g_tank"]) * 1e3),
           ("acm_all_region_mv", all_region * 1e3)]

    if a.nostrap:
        bare = terms(a.nostrap, phi_t)
        bare_row = solve(bare)
        acm_bare = at(bare_row, bare["vdrain"])
        out += [("acm_nostrap_mv", acm_bare * 1e3),
                ("acm_nostrap_src_mv", at(bare_row, bare["vsrc"]) * 1e3),
                ("strap_mv", (acm - acm_bare) * 1e3)]
    return out


if __name__ == "__main__":
    sys.exit(run_cli(figures))
