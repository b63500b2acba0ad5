import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wavetools import WaveError, half_cycle_peaks, read_wrdata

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


def startup_plot(root, out, netlist):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner in CORNERS:
        path = find(root, "startup", f"{corner}_code_32*", "startup.txt")
        wave = read_wrdata(path, ["vdiff"])
        times, peaks = half_cycle_peaks(wave["time"], wave["vdiff"])
        ax.plot(times * 1e6, peaks * 1e3, lw=1, label=corner)
    ax.set_xlabel("time (us), step at 5 ns")
    ax.set_ylabel("tank envelope (mV peak diff)")
    ax.set_title(f"Start-up after a 150 mV step, code 32, {netlist}")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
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
    except WaveError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
