#!/usr/bin/env python3
# Lane logic through the stock OpenROAD flow

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
BASE = Path("ihp-sg13g2") / "tx_logic" / "base"
LOGS = WORK / "logs" / BASE
REPORTS = WORK / "reports" / BASE
RESULTS = WORK / "results" / BASE


class Missing(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        sys.exit("flow: FLOW_HOME does not point at OpenROAD-flow-scripts/flow")
    return Path(home)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_stage(home, stage, cores):
    log = WORK / f"{stage}.log"
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", stage]
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    cpu_start = child_cpu()
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    print(f"flow: {stage} finished in {time.monotonic() - start:.0f} s wall, {child_cpu() - cpu_start:.0f} s CPU "
          f"(exit {status}, log {log.relative_to(ROOT)})", flush=True)
    if status:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), flush=True)
        sys.exit(f"flow: {stage} failed")


def read_text(path):
    if not path.exists():
        raise Missing(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def read_metric(path, key):
    metrics = json.loads(read_text(path))
    if key not in metrics:
        raise Missing(f"{key} is not in {path.relative_to(ROOT)}")
    return metrics[key]


def corner_slacks():
    text = read_text(REPORTS / "6_corner_slack.rpt")
    slacks = {}
    for section in text.split("==== ")[1:]:
        title, _, body = section.partition("\n")
        found = re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", body, re.MULTILINE)
        if not found:
            raise Missing(f"no slack for {title} in 6_corner_slack.rpt")
        slacks[tuple(title.split())] = min(float(value) for value in found)
    return slacks


def corner_power():
    text = read_text(REPORTS / "6_finish.rpt")
    power = dict(re.findall(r"^Corner: (\w+)\n(?:(?!Corner:).*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text,
                            re.MULTILINE))
    return {corner: 1000 * float(watts) for corner, watts in power.items()}


def derate_pct():
    derates = re.findall(r"^set_timing_derate\s+(.*?)\s+(-?[0-9.]+)\s*$", read_text(RESULTS / "6_final.sdc"),
                         re.MULTILINE)
    early = [float(value) for options, value in derates if "-early" in options]
    late = [float(value) for options, value in derates if "-late" in options]
    if not early or not late:
        raise Missing("6_final.sdc sets no early and late derate")
    return 100 * min(min(1 - value for value in early), min(value - 1 for value in late))


def figures():
    final = LOGS / "6_report.json"
    route = LOGS / "5_2_route.json"
    slacks = corner_slacks()
    lines = {"route_violations": read_metric(route, "detailedroute__route__drc_errors")}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise Missing(f"no {check} slack at {corner} in 6_corner_slack.rpt")
            lines[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    lines["derate_pct"] = derate_pct()
    lines["area_um2"] = read_metric(final, "finish__design__instance__area__stdcell")
    lines["cell_count"] = read_metric(final, "finish__design__instance__count__stdcell")
    power = corner_power()
    for corner in ("slow", "fast"):
        if corner not in power:
            raise Missing(f"no power at {corner} in 6_finish.rpt")
        lines[f"power_{corner}_mw"] = power[corner]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES") or 2),
                        help="threads for each stage (default: NUM_CORES, else 2)")
    arguments = parser.parse_args()

    # Run the stages, which make skips where up to date
    if not arguments.figures_only:
        home = flow_home()
        cores = str(arguments.cores)
        WORK.mkdir(parents=True, exist_ok=True)
        print(f"flow: tx_logic on ihp-sg13g2 with {cores} cores, work in {WORK.relative_to(ROOT)}", flush=True)
        start = time.monotonic()
        for stage in STAGES:
            print(f"flow: running {stage}", flush=True)
            run_stage(home, stage, cores)
        print(f"flow: all stages done in {time.monotonic() - start:.0f} s wall, {child_cpu():.0f} s CPU", flush=True)

    # Figures from the flow's own reports
    try:
        lines = figures()
    except (Missing, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
