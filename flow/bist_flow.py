#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "igurin_bist"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")
    return Path(home)


def work_home():
    return Path(os.environ.get("BIST_FLOW_WORK", ROOT / "build" / "bist" / "flow")).resolve()


def stage_dirs(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def run_flow(home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"PLATFORM={PLATFORM}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    # the flow is a build of its own: a calling make's flags (-j, --output-sync) break the order of its steps
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["NUM_CORES"] = str(CORES)
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow did not finish in {FLOW_TIMEOUT} s, see {work / 'make.log'}")
    if result.returncode != 0:
        raise FlowError(f"flow failed ({result.returncode}), see {work / 'make.log'}")
    print(f"flow finished in {time.monotonic() - start:.0f} s", file=sys.stderr)


# detailed route count
def route_violations(logs):
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"missing detailed route metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable detailed route metrics {path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no detailed route violation count in {path}")
    return count


# static timing, one corner at a time
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 -digits 4 > {reports}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > {reports}/hold_{corner}.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > {reports}/drv_{corner}.rpt
puts "corner_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "corner_time_unit [sta::unit_scale_abbrev_suffix time]"
"""


def parse_sta(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"corner_(setup_slack|hold_slack|time_unit) (\S+)", line.strip())
        if match:
            if match.group(1) in values:
                raise FlowError(f"repeated {match.group(1)} in timing output")
            values[match.group(1)] = match.group(2)
    if values.get("time_unit") != "ns":
        raise FlowError(f"timing unit is {values.get('time_unit')!r}, not ns")
    slacks = {}
    for name in ("setup_slack", "hold_slack"):
        try:
            slack = float(values[name])
        except (KeyError, ValueError):
            raise FlowError(f"no {name} in timing output")
        # no path gives an infinite slack
        if not abs(slack) < 1e3:
            raise FlowError(f"{name} of {slack} means no constrained path")
        slacks[name] = slack
    return slacks


def time_corner(work, dirs, corner):
    results = dirs["results"]
    files = {
        "liberty": flow_home() / "platforms" / PLATFORM / "lib" / CORNERS[corner],
        "odb": results / "6_final.odb",
        "sdc": FLOW_DIR / "constraint.sdc",
        "spef": results / "6_final.spef",
    }
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    reports = work / "sta"
    reports.mkdir(exist_ok=True)
    script = reports / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(corner=corner, reports=reports, **files))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(script)]
    try:
        result = subprocess.run(command, cwd=reports, capture_output=True, text=True,
                                timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing of the {corner} corner did not finish in {STA_TIMEOUT} s")
    (reports / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad failed on the {corner} corner, see {reports / f'sta_{corner}.log'}")
    return parse_sta(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="run the self-test logic through the flow and time it")
    parser.add_argument("--report-only", action="store_true",
                        help="time the results of the last run without running the flow")
    args = parser.parse_args()

    try:
        home = flow_home()
        work = work_home()
        if not args.report_only:
            run_flow(home, work)
        dirs = stage_dirs(work)
        figures = {"route_violations": route_violations(dirs["logs"])}
        for corner in CORNERS:
            slacks = time_corner(work, dirs, corner)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup_slack"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold_slack"]
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures.pop('route_violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
