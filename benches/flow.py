#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$", re.MULTILINE)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def openroad(script, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment})
    text = Path(log).read_text()
    if result.returncode != 0:
        fail(f"{script.name} exited {result.returncode}, see {log}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            fail(f"{script.name} printed {name} = {value!r}, see {log}")
        if not math.isfinite(number) or abs(number) > 1e6:
            fail(f"{script.name} found no path or count for {name} ({value}), see {log}")
        figures[name] = number
    return figures


def need(figures, name, source):
    if name not in figures:
        fail(f"{source} printed no {name}")
    return figures[name]


def route_violations(log):
    # the last count that detailed routing reported
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no detailed-route violation count in {log}")
    return int(counts[-1])


def drc_markers(report):
    if not report.is_file():
        fail(f"missing {report}")
    return len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # FLOW
    start = time.monotonic()
    with open(work / "flow.log", "w") as output:
        result = subprocess.run(["bash", str(FLOW / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        fail(f"flow/run.sh exited {result.returncode}, see {work / 'flow.log'}")

    results = work / "results/sky130hd/daufrac_ctrl/base"
    reports = work / "reports/sky130hd/daufrac_ctrl/base"
    logs = work / "logs/sky130hd/daufrac_ctrl/base"
    for path in [results / "6_final.odb", logs / "5_2_route.log"] + \
                [results / f"6_final_{corner}.spef" for corner in CORNERS]:
        if not path.is_file() or path.stat().st_size == 0:
            fail(f"missing {path}")

    # TIMING, ONE CORNER A SESSION
    slack = {}
    electrical = 0
    for corner, library in CORNERS.items():
        figures = openroad(FLOW / "time_corner.tcl", work / f"timing_{corner}.log", {
            "RESULTS": str(results),
            "LIBERTY": str(LIBERTY / library),
            "SPEF": str(results / f"6_final_{corner}.spef"),
            "SDC": str(FLOW / "daufrac_ctrl.sdc"),
        })
        source = f"timing at {corner}"
        slack[("setup", corner)] = need(figures, "setup_slack_ns", source)
        slack[("hold", corner)] = need(figures, "hold_slack_ns", source)
        for name in ("max_slew_violations", "max_capacitance_violations"):
            electrical += int(need(figures, name, source))

    # ROUTE CHECKS
    checks = openroad(FLOW / "check_route.tcl", work / "check_route.log", {
        "RESULTS": str(results),
        "REPORTS": str(reports),
    })
    drc = drc_markers(reports / "final_drc.rpt")
    routing = route_violations(logs / "5_2_route.log")
    antennas = int(need(checks, "antenna_nets", "check_route.tcl"))

    print(f"setup_slack_ns = {min(slack[('setup', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[('hold', corner)] for corner in CORNERS):.4f}")
    # The router's last count and a fresh check of the final layout should agree, and the larger one counts.
    print(f"violations = {max(drc, routing) + antennas + electrical}")
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{kind}_slack_{corner}_ns = {slack[(kind, corner)]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"electrical_violations = {electrical}")
    print(f"cells = {int(need(checks, 'cells', 'check_route.tcl'))}")
    print(f"core_area_um2 = {need(checks, 'core_area_um2', 'check_route.tcl'):.1f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
