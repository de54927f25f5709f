#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STAGES = Path("ihp-sg13g2") / "frivga_ctrl" / "base"
CHECKS = {"setup": "max", "hold": "min"}
CORNERS = ("slow", "fast")

TIMING_TCL = """\
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {%s} {
    puts "== $check $corner"
    report_checks -corner $corner -path_delay $path_delay -digits 4
  }
}
""" % " ".join(f"{check} {delay}" for check, delay in CHECKS.items())


class ReportError(Exception):
    pass


def read_slacks(text):
    parts = re.split(r"^== (\w+) (\w+)\s*$", text, flags=re.M)
    slacks = {}
    for check, corner, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if not re.search(rf"^Corner: {corner}\s*$", body, re.M):
            raise ReportError(f"{check} at {corner} reports another corner")
        found = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", body, re.M)
        if len(found) != 1:
            raise ReportError(f"{check} at {corner}: {len(found)} slack lines")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{check} at {corner}: slack '{found[0]}'") from None
        if not math.isfinite(value):
            raise ReportError(f"{check} at {corner}: slack {found[0]}")
        slacks[check, corner] = value
    missing = [f"{c} at {k}" for c in CHECKS for k in CORNERS if (c, k) not in slacks]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def read_violations(report, log):
    counted = len(re.findall(r"^violation type:", report, re.M))
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not logged:
        raise ReportError("the route log gives no violation count")
    if int(logged[-1]) != counted:
        raise ReportError(f"the route log gives {logged[-1]} violations, its report {counted}")
    return counted


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def make(work, cores, *targets):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    # abc hangs with TERM unset or a long TMPDIR
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp", TERM="xterm")
    with open(work / "make.log", "a") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise ReportError(f"make {' '.join(targets) or 'all'} failed, see {work / 'make.log'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "flow" / "run")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    work = args.dir.resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        sys.exit(f"{work} is in the source tree, use a folder under build/")
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "make.log").unlink(missing_ok=True)

    try:
        make(work, args.cores)
        (work / "timing.tcl").write_text(TIMING_TCL)
        make(work, args.cores, "run", f"RUN_SCRIPT={work / 'timing.tcl'}", "RUN_LOG_NAME_STEM=timing")
        logs = work / "logs" / STAGES
        slacks = read_slacks(read_text(logs / "timing.log"))
        violations = read_violations(read_text(work / "reports" / STAGES / "5_route_drc.rpt"),
                                     read_text(logs / "5_2_route.log"))
    except ReportError as error:
        sys.exit(f"run_flow: {error}")

    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
