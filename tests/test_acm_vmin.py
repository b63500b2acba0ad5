import functools
import math
from pathlib import Path

import numpy as np
import pytest
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "acm_vmin.py"
run = functools.partial(waves.run, SCRIPT)
HEADER = ["vsrc", "vdrain", "vgate", "id", "gm", "gmbs", "gds", "fres", "gres", "k", "gtank"]

# Machado, Radin, Schneider and Galup-Montoro, "A 20 uW, 50 mV, Fully-Integrated
# Cross-Coupled Oscillator for On-Body IoT Applications", section II: with n = 1 and
# lossless inductors the pair needs g_ms/g_md >= 1 + n = 2 (eq. 5), and the supply
# limit phi_t ln(1 + n) of eq. 9 is around 18 mV at room temperature.
N_REF = 1.0
RATIO_REF = 2.0
VDD_REF_MV = 18.0


def phi_t(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def pair_rows(g_ms, g_md, i_d, n, k, g_p):
    """Columns of a pair side whose drain sees the losses g_p per side."""
    gm = (g_ms - g_md) / n
    return {"id": i_d, "gm": gm, "gmbs": (n - 1) * gm, "gds": g_md,
            "gres": (g_p + g_md - k * gm) / 2, "k": k + 0 * gm}


def weak_inversion(vdrain, temp_c, n, k, g_p, i_f=100e-6):
    """A pair in weak inversion: g_ms / g_md = exp(V_DS / phi_t)."""
    i_r = i_f * np.exp(-vdrain / phi_t(temp_c))
    return pair_rows(i_f / phi_t(temp_c) + 0 * vdrain, i_r / phi_t(temp_c), i_f - i_r, n, k, g_p)


def acm_device(i_r, temp_c, n, k, g_p, i_s=40e-6, i_f=5.0):
    """An ACM pair over moderate inversion; returns (V_DS, columns)."""
    a, b = np.sqrt(1 + i_f) - 1, np.sqrt(1 + i_r) - 1
    vdrain = phi_t(temp_c) * (a - b + np.log(a / b))
    scale = 2 * i_s / phi_t(temp_c)
    return vdrain, pair_rows(scale * a + 0 * b, scale * b, i_s * (i_f - i_r), n, k, g_p)


def table(path, vdrain, cols, drop_ohm=0.0, vsrc=None):
    """Write a sweep table as benches/acm.sp writes it, scale column first."""
    full = {"vsrc": vdrain + drop_ohm * 2 * cols["id"] if vsrc is None else vsrc,
            "vdrain": vdrain, "vgate": 0.02 + 0 * vdrain,
            "fres": 3.7e8 + 0 * vdrain, "gtank": 2.46e-4 + 0 * vdrain}
    full.update(cols)
    return waves.write(path, {name: full[name] for name in HEADER})


def log(path, vmin_mv):
    """A deck log with the lines that the vmin sweep and the meas statements print."""
    path.write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "sweep_f             =  3.628900e+08\n"
        f"vmin_mv = {vmin_mv}\n"
        "fres_mhz = 373.44\n"
        "growth = 37.964\n")
    return path


def args(tab, logfile, temp_c=27.0, nostrap=None):
    out = ["--table", tab, "--log", logfile, "--temp-c", temp_c]
    return out + (["--nostrap", nostrap] if nostrap else [])


def test_reference_minimum_supply(tmp_path):
    vdrain = np.arange(0.005, 0.060, 0.001)
    cols = weak_inversion(vdrain, 27, N_REF, 1.0, 0.0)
    v_star = phi_t(27) * math.log(RATIO_REF)
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols),
                        log(tmp_path / "run.log", v_star * 1e3)))
    assert r.returncode == 0, r.stderr
    assert figs["acm_vmin_mv"] == pytest.approx(VDD_REF_MV, abs=0.5)
    assert figs["acm_vmin_mv"] == pytest.approx(v_star * 1e3, abs=0.01)     # 17.93 mV
    assert figs["acm_n"] == pytest.approx(N_REF, abs=1e-6)
    assert math.exp(figs["sim_ratio_mv"] / (phi_t(27) * 1e3)) == pytest.approx(RATIO_REF,
                                                                               rel=1e-3)
    assert figs["acm_diff_mv"] == pytest.approx(0, abs=0.01)
    assert figs["inversion_mv"] == pytest.approx(0, abs=0.01)
    assert figs["gm_id_norm"] == pytest.approx(1, abs=1e-6)
    assert figs["acm_all_region_mv"] == pytest.approx(v_star * 1e3, abs=0.01)


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
def test_thermal_voltage_in_kelvin(tmp_path, temp_c):
    vdrain = np.arange(0.005, 0.060, 0.001)
    cols = weak_inversion(vdrain, temp_c, N_REF, 1.0, 0.0)
    v_star = phi_t(temp_c) * math.log(RATIO_REF)       # 16.32 and 20.50 mV
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols),
                        log(tmp_path / "run.log", 40.0), temp_c=temp_c))
    assert r.returncode == 0, r.stderr
    assert figs["acm_vmin_mv"] == pytest.approx(v_star * 1e3, abs=0.01)


@pytest.mark.parametrize("n, k, ratio", [(1.0, 0.5, 3.0), (1.5, 1.0, 2.5), (1.2, 0.6, 3.0)])
def test_slope_factor_and_coupling_ratio(tmp_path, n, k, ratio):
    vdrain = np.arange(0.005, 0.060, 0.001)
    cols = weak_inversion(vdrain, 27, n, k, 0.0)
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols),
                        log(tmp_path / "run.log", 40.0)))
    assert r.returncode == 0, r.stderr
    assert ratio == pytest.approx(1 + n / k)
    assert figs["acm_vmin_mv"] == pytest.approx(phi_t(27) * math.log(ratio) * 1e3, abs=0.01)
    assert figs["acm_n"] == pytest.approx(n, rel=1e-6)
    assert figs["acm_k"] == pytest.approx(k, rel=1e-6)


def test_losses_and_drop(tmp_path):
    n, k, i_f = 1.2, 0.9, 100e-6
    g_ms = i_f / phi_t(27)
    g_p = 0.25 * g_ms
    vdrain = np.arange(0.005, 0.080, 0.001)
    cols = weak_inversion(vdrain, 27, n, k, g_p, i_f)
    # the bound meets V_DS where (1 + n/k) / (1 - (n/k) G_P / g_ms) = exp(V/phi_t), here 3.5
    v_star = phi_t(27) * math.log(3.5)
    drop = 12.0 * 2 * (i_f - i_f / 3.5)
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols, drop_ohm=12.0),
                        log(tmp_path / "run.log", (v_star + drop) * 1e3)))
    assert r.returncode == 0, r.stderr
    assert figs["acm_vmin_mv"] == pytest.approx(v_star * 1e3, abs=0.02)     # 32.40 mV
    assert figs["acm_src_mv"] == pytest.approx((v_star + drop) * 1e3, abs=0.02)
    assert figs["acm_gp_ms"] == pytest.approx(g_p * 1e3, rel=1e-6)
    assert figs["acm_gmd_ms"] == pytest.approx(g_ms / 3.5 * 1e3, rel=1e-3)
    assert figs["acm_gtank_ms"] == pytest.approx(0.492, rel=1e-6)
    assert figs["drop_mv"] == pytest.approx(drop * 1e3, abs=0.02)
    assert figs["sim_vdrain_mv"] == pytest.approx(v_star * 1e3, abs=0.02)
    assert figs["acm_diff_mv"] == pytest.approx(drop * 1e3, abs=0.02)
    assert figs["bound_rise_mv"] == pytest.approx(0, abs=0.02)


def test_moderate_inversion(tmp_path):
    n, k, g_p, i_s, i_f = 1.2, 0.92, 0.6e-3, 40e-6, 5.0
    vdrain, cols = acm_device(np.geomspace(4.99, 0.005, 300), 27, n, k, g_p, i_s, i_f)
    # the pair starts where k gm = g_md + G_P, which fixes g_md and so i_r
    scale = 2 * i_s / phi_t(27)
    a = math.sqrt(1 + i_f) - 1
    b = (k * scale * a / n - g_p) / (1 + k / n) / scale
    start = phi_t(27) * (a - b + math.log(a / b))
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols),
                        log(tmp_path / "run.log", start * 1e3)))
    assert r.returncode == 0, r.stderr
    assert figs["acm_all_region_mv"] == pytest.approx(start * 1e3, abs=0.05)
    assert figs["sim_vdrain_mv"] == pytest.approx(start * 1e3, abs=0.01)
    assert figs["gm_id_norm"] == pytest.approx(2 / (a + b + 2), rel=1e-3)
    assert figs["sim_bound_mv"] == pytest.approx(figs["sim_ratio_mv"], abs=0.02)
    assert figs["acm_vmin_mv"] < start * 1e3 - 5
    assert figs["inversion_mv"] > 5
    assert figs["acm_diff_mv"] == pytest.approx(start * 1e3 - figs["acm_vmin_mv"], abs=1e-6)
    parts = figs["drop_mv"] + figs["inversion_mv"] + figs["bound_rise_mv"]
    assert parts == pytest.approx(figs["acm_diff_mv"], abs=1e-6)


def two_rises(path, first_slope, second_slope):
    """A sweep whose V_DS - bound rises through zero at 40.5 and again at 60.5 mV."""
    vdrain = np.arange(0.030, 0.0705, 0.001)
    f = np.where(vdrain < 0.0505, first_slope * (vdrain - 0.0405),
                 second_slope * (vdrain - 0.0605))
    g_md = 1e-3 + 0 * vdrain
    # n = k = 1, so G_P / g_md = exp(bound / phi_t) - 2
    g_p = g_md * (np.exp((vdrain - f) / phi_t(27)) - 2)
    cols = pair_rows(2 * g_md, g_md, 0 * vdrain, 1.0, 1.0, g_p)
    cols["id"] = phi_t(27) * cols["gm"]
    return table(path, vdrain, cols)


@pytest.mark.parametrize("first, second", [(0.2, 3.0), (3.0, 0.2)])
def test_first_rise_is_taken(tmp_path, first, second):
    tab = two_rises(tmp_path / "t.txt", first, second)
    r, figs = run(*args(tab, log(tmp_path / "run.log", 55.0)))
    assert r.returncode == 0, r.stderr
    assert figs["acm_vmin_mv"] == pytest.approx(40.5, abs=0.01)


def test_strap_figure_sign(tmp_path):
    vdrain = np.arange(0.005, 0.080, 0.001)
    with_strap = table(tmp_path / "a.txt", vdrain, weak_inversion(vdrain, 27, 1.2, 0.9, 0.6e-3))
    without = table(tmp_path / "b.txt", vdrain, weak_inversion(vdrain, 27, 1.2, 0.9, 0.5e-3))
    logfile = log(tmp_path / "run.log", 50.0)
    r, figs = run(*args(with_strap, logfile, nostrap=without))
    assert r.returncode == 0, r.stderr
    assert figs["strap_mv"] > 0.5
    assert figs["acm_nostrap_mv"] == pytest.approx(figs["acm_vmin_mv"] - figs["strap_mv"],
                                                   abs=1e-6)
    r, swapped = run(*args(without, logfile, nostrap=with_strap))
    assert r.returncode == 0, r.stderr
    assert swapped["strap_mv"] == pytest.approx(-figs["strap_mv"], abs=1e-6)
    assert figs["acm_nostrap_src_mv"] == pytest.approx(figs["acm_nostrap_mv"], abs=1e-6)
    assert swapped["acm_vmin_mv"] == pytest.approx(figs["acm_nostrap_mv"], abs=1e-6)


def good_files(tmp_path):
    vdrain = np.arange(0.005, 0.080, 0.001)
    tab = table(tmp_path / "t.txt", vdrain, weak_inversion(vdrain, 27, 1.2, 0.9, 0.6e-3))
    return tab, log(tmp_path / "run.log", 50.0)


def edit_table(path, column, row, value):
    lines = path.read_text().splitlines()
    fields = lines[1 + row].split()
    fields[HEADER.index(column)] = value
    lines[1 + row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


TABLE_FAULTS = {
    "garbled": ("gm", 5, "1.0e-0x3", "non-numeric"),
    "nan": ("gds", 7, "nan", "NaN"),
    "repeated_rail": ("vsrc", 3, "{prev}", "rise"),
    "gate_not_read": ("k", 10, "0", "gate nets"),
    "k_above_one": ("k", 10, "1.2", "whole drain swing"),
    "negative_gds": ("gds", 4, "-1e-3", "gds is not positive"),
    "negative_losses": ("gres", 20, "-5e-3", "negative"),
    "beyond_weak_inversion": ("id", 6, "1e-9", "weak-inversion limit"),
}


@pytest.mark.parametrize("fault", sorted(TABLE_FAULTS))
def test_bad_table_fails(tmp_path, fault):
    tab, logfile = good_files(tmp_path)
    column, row, value, says = TABLE_FAULTS[fault]
    if value == "{prev}":
        value = tab.read_text().splitlines()[row].split()[0]
    edit_table(tab, column, row, value)
    r, figs = run(*args(tab, logfile))
    assert r.returncode != 0
    assert figs == {}
    assert says in r.stderr


def test_missing_column_fails(tmp_path):
    tab, logfile = good_files(tmp_path)
    tab.write_text(tab.read_text().replace(" k ", " kk ", 1))
    r, figs = run(*args(tab, logfile))
    assert r.returncode != 0 and figs == {}
    assert "no column 'k'" in r.stderr


def test_short_row_fails(tmp_path):
    tab, logfile = good_files(tmp_path)
    lines = tab.read_text().splitlines()
    lines[9] = " ".join(lines[9].split()[:-1])
    tab.write_text("\n".join(lines) + "\n")
    r, figs = run(*args(tab, logfile))
    assert r.returncode != 0 and figs == {}


@pytest.mark.parametrize("text, says", [
    ("", "0 lines"),
    ("vmin_mv = 50.0\nvmin_mv = 51.0\n", "2 lines"),
    ("vmin_mv = 5O.0\n", "not a number"),
    ("vmin_mv = -3\n", "not a positive number"),
    ("vmin: no start-up up to the end of the sweep\nvmin_mv = 150\n", "lower bound"),
    ("vmin_mv = 95.0\n", "not the simulated"),
])
def test_bad_log_fails(tmp_path, text, says):
    tab, _ = good_files(tmp_path)
    logfile = tmp_path / "run.log"
    logfile.write_text("Doing analysis at TEMP = 27.000000\n" + text)
    r, figs = run(*args(tab, logfile))
    assert r.returncode != 0 and figs == {}
    assert says in r.stderr


def test_missing_files_fail(tmp_path):
    tab, logfile = good_files(tmp_path)
    for a in [args(tmp_path / "none.txt", logfile), args(tab, tmp_path / "none.log"),
              args(tab, logfile, nostrap=tmp_path / "none.txt")]:
        r, figs = run(*a)
        assert r.returncode != 0 and figs == {}
        assert "cannot read" in r.stderr


@pytest.mark.parametrize("temp", ["$SIGNOFF_TEMP", "-300", "nan"])
def test_bad_temperature_fails(tmp_path, temp):
    tab, logfile = good_files(tmp_path)
    r, figs = run(*args(tab, logfile, temp_c=temp))
    assert r.returncode != 0 and figs == {}


def test_sweep_must_bracket_the_bound(tmp_path):
    vdrain = np.arange(0.030, 0.080, 0.001)
    cols = weak_inversion(vdrain, 27, N_REF, 1.0, 0.0)
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols), log(tmp_path / "run.log", 50)))
    assert r.returncode != 0 and figs == {}
    assert "already met at the first row" in r.stderr
    vdrain = np.arange(0.005, 0.015, 0.001)
    cols = weak_inversion(vdrain, 27, N_REF, 1.0, 0.0)
    r, figs = run(*args(table(tmp_path / "t.txt", vdrain, cols), log(tmp_path / "run.log", 10)))
    assert r.returncode != 0 and figs == {}
    assert "not met up to" in r.stderr
