import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wavetools import WaveError, crossings, half_cycle_peaks, read_wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]


def find(root, bench, pattern, name):
    hits = sorted(glob.glob(os.path.join(root, "spec", bench, pattern, name)))
    if not hits:
        raise WaveError(f"no {name} under {root}/spec/{bench}/{pattern}")
    return hits[0]


def trim_plot(root, out, netlist):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner in CORNERS:
        path = find(root, "trim", f"{corner}_vcore_0.15", "trim.csv")
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        ax.plot(data[:, 0], data[:, 1], ".-", ms=3, lw=0.8, label=corner)
    ax.axhspan(402, 405, color="0.85", label="402 to 405 MHz")
    ax.set_xlabel("code")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Trim at a 150 mV core rail, {netlist}")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def windowed_frequency(t, v, t_from, cycles=10):
    rising = crossings(t, v)[0]
    rising = rising[rising >= t_from]
    if len(rising) <= cycles:
        raise WaveError("too few cycles for a frequency against time")
    starts = np.arange(0, len(rising) - cycles, cycles)
    ends = starts + cycles
    return (rising[starts] + rising[ends]) / 2, cycles / (rising[ends] - rising[starts])


def startup_plot(root, out, netlist):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.2), dpi=110, sharex=True)
    for corner in CORNERS:
        path = find(root, "startup", f"{corner}_code_32*", "startup.txt")
        wave = read_wrdata(path, ["vdiff"])
        times, peaks = half_cycle_peaks(wave["time"], wave["vdiff"])
        top.plot(times * 1e6, peaks * 1e3, lw=1, label=corner)

        path = find(root, "fsettle_rail", f"{corner}_code_32*", "fsettle_rail.txt")
        wave = read_wrdata(path, ["vdiff"])
        times, freq = windowed_frequency(wave["time"], wave["vdiff"], 15e-9)
        keep = times <= 2e-6
        bottom.plot(times[keep] * 1e6, freq[keep] / 1e6, lw=1, label=corner)
    top.set_ylabel("tank envelope (mV peak diff)")
    top.set_title(f"Start-up after a 150 mV step, code 32, {netlist}")
    top.grid(alpha=0.3)
    top.legend(fontsize=8, loc="lower right")
    bottom.set_xlabel("time (us), step at 5 ns")
    bottom.set_ylabel("frequency (MHz), 10-cycle windows")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def model_plot(root, out, netlist):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.2), dpi=110, sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        trim = np.loadtxt(find(root, "trim", f"{corner}_vcore_0.15", "trim.csv"),
                          delimiter=",", skiprows=1)
        top.plot(trim[:, 0], trim[:, 1], lw=0.8, color=colour, alpha=0.5)
        table = np.genfromtxt(find(root, "model", f"{corner}*", "model_frequency.csv"),
                              delimiter=",", names=True)
        if table.size != 3:
            raise WaveError(f"model_frequency.csv at {corner} holds {table.size} codes, not 3")
        top.plot(table["code"], table["transistors_mhz"], "o", ms=5, mfc="none", color=colour)
        top.plot(table["code"], table["icarus_mhz"], "x", ms=6, color=colour, label=corner)
        worst = np.maximum(np.abs(table["icarus_error_pct"]), np.abs(table["verilator_error_pct"]))
        bottom.plot(table["code"], worst, "x-", color=colour, label=corner)
    top.set_ylabel("frequency (MHz)")
    top.set_title(f"Model (x) against transistors (o, trim bench line), {netlist}",
                  fontsize=9)
    top.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.axhline(1.0, color="0.5", ls="--", lw=0.8)
    bottom.set_ylim(0, 1.1)
    bottom.set_xlabel("code, 150 mV core rail")
    bottom.set_ylabel("model error (%)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder.")
    parser.add_argument("--run", required=True, help="out folder of signoff run or sim")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--netlist", required=True, choices=["schematic", "extracted core"],
                        help="what the run simulated, for the titles")
    args = parser.parse_args(argv)
    try:
        trim_plot(args.run, os.path.join(args.out, "trim.png"), args.netlist)
        startup_plot(args.run, os.path.join(args.out, "startup.png"), args.netlist)
        model_plot(args.run, os.path.join(args.out, "model.png"), args.netlist)
    except WaveError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
