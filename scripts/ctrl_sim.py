#!/usr/bin/env python3
"""Self-checking bench of tank_ctrl and the oscillator model in Icarus and Verilator, and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import cpu_record

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tank_ctrl.sv"
BENCH = ROOT / "benches" / "ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "ctrl_reset_tb.sv"
MODEL = ROOT / "model" / "gentle_tank_model.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# fewer checks than this means that the bench stopped early
LEAST_CHECKS = 10000
RESET_SAMPLES = 6


class SimError(Exception):
    pass


def figure(log, name):
    """The one integer that a log prints as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.M)
    if len(found) != 1:
        raise SimError(f"{len(found)} lines of {name} in the log")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimError(f"{name} is {found[0]!r}")
    return int(found[0])


def bench_figures(log, simulator):
    failures = figure(log, "failures")
    checks = figure(log, "checks")
    if checks < LEAST_CHECKS:
        raise SimError(f"{simulator} made {checks} checks, fewer than {LEAST_CHECKS}")
    return failures, checks


def reset_figures(log):
    samples = figure(log, "reset_samples")
    if samples != RESET_SAMPLES:
        raise SimError(f"the reset test sampled {samples} times, not {RESET_SAMPLES}")
    return figure(log, "unknown_outputs")


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise SimError(f"{Path(command[0]).name} failed with {result.returncode}, see {log}")
    return text


def show_failures(log, simulator):
    for line in [line for line in log.splitlines() if line.startswith("FAIL")][:10]:
        print(f"{simulator}: {line}", file=sys.stderr)


def icarus_bench(rtl, work, name="icarus", extra=()):
    run(["iverilog", "-g2012", "-I", str(MODEL.parent), *extra, "-o", f"{name}.vvp",
         str(BENCH), str(rtl), str(MODEL)], work / f"{name}_compile.log", work)
    log = run(["vvp", "-n", f"{name}.vvp"], work / f"{name}.log", work)
    show_failures(log, name)
    return bench_figures(log, name)


def verilator_bench(rtl, work):
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "ctrl_tb",
         "-Mdir", str(build), f"-I{MODEL.parent}", str(BENCH), str(rtl), str(MODEL)],
        work / "verilator_compile.log", work)
    log = run([str(build / "Vctrl_tb")], work / "verilator.log", work)
    show_failures(log, "verilator")
    return bench_figures(log, "verilator")


def reset_test(rtl, work, name="reset", extra=()):
    run(["iverilog", "-g2012", *extra, "-o", f"{name}.vvp", str(RESET_BENCH), str(rtl)],
        work / f"{name}_compile.log", work)
    return reset_figures(run(["vvp", "-n", f"{name}.vvp"], work / f"{name}.log", work))


def kit_models():
    """Zero-delay functional models of the kit's cells, for a gate-level netlist."""
    files = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for needed in files:
        if not needed.is_file():
            raise SimError(f"no {needed}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=", *map(str, files)]


def gate_level(netlist, work):
    """The Icarus bench and reset test on a netlist of kit cells."""
    extra = kit_models()
    failures, checks = icarus_bench(netlist, work, "gate", extra)
    unknown = reset_test(netlist, work, "gate_reset", extra)
    return failures, checks, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "ctrl_sim")))
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--gate", help="run only the Icarus bench and reset test on this gate-level netlist")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    rtl = Path(args.rtl).resolve()
    if args.gate:
        try:
            work.mkdir(parents=True, exist_ok=True)
            failures, checks, unknown = gate_level(Path(args.gate).resolve(), work)
        except (OSError, SimError) as error:
            print(f"ctrl_sim: {error}", file=sys.stderr)
            return 1
        print(f"checks_gate = {checks}")
        print(f"failures_gate = {failures}")
        print(f"unknown_outputs_gate = {unknown}")
        return 1 if failures or unknown else 0

    try:
        for needed in (rtl, BENCH, RESET_BENCH, MODEL):
            if not needed.is_file():
                raise SimError(f"no {needed}")
        work.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(work / "verilator", ignore_errors=True)

        run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", str(rtl)], work / "lint.log", work)
        icarus_failures, icarus_checks = icarus_bench(rtl, work)
        verilator_failures, verilator_checks = verilator_bench(rtl, work)
        unknown = reset_test(rtl, work)
    except (OSError, SimError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    print(f"checks_icarus = {icarus_checks}")
    print(f"checks_verilator = {verilator_checks}")
    print(f"failures_icarus = {icarus_failures}")
    print(f"failures_verilator = {verilator_failures}")
    print(f"failures = {icarus_failures + verilator_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_record.write()
    sys.exit(status)
