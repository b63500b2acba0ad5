#!/usr/bin/env python3
"""tank_ctrl through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import cpu_record

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "tank_ctrl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NO_SLACK = 1e20


class FlowError(Exception):
    pass


def last_count(text, pattern, what):
    """Last integer that a pattern with one group finds; absent is an error."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the flow's report")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Detailed-routing DRC violations, the larger of the log's last count and the report's entries."""
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(logged, listed)


def antenna_violations(route_log):
    """Nets and pins that break the antenna rule in the flow's last check_antennas."""
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    return nets, pins


def corner_slacks(sta_log, corner):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner {corner} {kind}_slack_ns = (\S+)$", sta_log, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} {kind} slacks at the {corner} corner in the timing log")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack at the {corner} corner is {found[0]!r}") from None
        if not abs(value) < NO_SLACK:
            raise FlowError(f"{kind} slack at the {corner} corner is {found[0]}: nothing is timed")
        slacks[kind] = value
    return slacks


def worst(slacks_by_corner, kind):
    return min(slacks[kind] for slacks in slacks_by_corner.values())


def cell_count(verilog):
    cells = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", verilog, re.M)
    if not cells:
        raise FlowError("no kit cells in the final netlist")
    return len(cells)


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}")
    return Path(log).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "ctrl_flow"))
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = Path(args.work).resolve()
    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow at {flow_home}")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # stock flow
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={args.threads}"], work / "flow.log")
        results = work / "results" / "sky130hd" / "tank_ctrl" / "base"
        reports = work / "reports" / "sky130hd" / "tank_ctrl" / "base"
        logs = work / "logs" / "sky130hd" / "tank_ctrl" / "base"
        for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
                       reports / "5_route_drc.rpt", logs / "5_2_route.log"):
            if not needed.is_file():
                raise FlowError(f"the flow left no {needed}")

        # routed design, one corner loaded at a time
        slacks = {}
        for corner, liberty in LIBERTY.items():
            env = dict(os.environ,
                       CTRL_CORNER=corner,
                       CTRL_LIB=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
                       CTRL_ODB=str(results / "6_final.odb"),
                       CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_SDC=str(DESIGN / "constraint.sdc"))
            log = run(["openroad", "-exit", "-no_init", "-threads", "1", str(DESIGN / "final_sta.tcl")],
                      work / f"sta_{corner}.log", env)
            slacks[corner] = corner_slacks(log, corner)

        route_log = (logs / "5_2_route.log").read_text()
        drc = route_violations(route_log, (reports / "5_route_drc.rpt").read_text())
        antenna_nets, antenna_pins = antenna_violations(route_log)
        cells = cell_count((results / "6_final.v").read_text())
    except (OSError, FlowError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    for corner, values in slacks.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {drc + antenna_nets}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu_record.write()
    sys.exit(status)
