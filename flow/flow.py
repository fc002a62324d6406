#!/usr/bin/env python3
"""Harden allrail_chopctl with the stock OpenROAD flow and print its figures as 'name = number'."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
WORK = ROOT / "build" / "flow"
STAGES = "ihp-sg13g2/allrail_chopctl/base"
LIBERTY = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# one corner a session, as sign-off times it, so that no clock latency of the other corner mixes in
STA = """read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
puts "checks begin"
check_setup -verbose
puts "checks end"
puts "figure setup [sta::worst_slack_cmd max]"
puts "figure hold [sta::worst_slack_cmd min]"
exit
"""


class Failed(Exception):
    pass


def metric(path, key):
    try:
        value = float(json.loads(path.read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Failed(f"{key} unread from {path}: {error}") from None
    if not math.isfinite(value) or value < 0:
        raise Failed(f"{key} in {path} is {value}")
    return value


def slacks(corner, liberty):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=LIBERTY / liberty, results=WORK / "results" / STAGES))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                          capture_output=True, text=True)
    (WORK / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^figure (\w+) (\S+)$", done.stdout))
    if done.returncode or "[ERROR" in done.stdout or set(found) != {"setup", "hold"}:
        raise Failed(f"timing at the {corner} corner did not run; see {WORK}/sta_{corner}.log")
    checks = re.search(r"(?s)^checks begin\n(.*)^checks end$", done.stdout, re.M)
    if not checks or checks[1].strip():
        raise Failed(f"check_setup at the {corner} corner found unconstrained or looped paths; see {WORK}/sta_{corner}.log")
    values = {}
    for check, text in found.items():
        seconds = float(text)
        # an unconstrained design reports a slack of 1e30
        if not math.isfinite(seconds) or abs(seconds) > 1:
            raise Failed(f"{check} slack at the {corner} corner is {text}: nothing was timed")
        values[check] = seconds * 1e9
    return values


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        status = subprocess.run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                                 f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={WORK}", "NUM_CORES=2"],
                                stdout=log, stderr=subprocess.STDOUT, env=os.environ | {"PDK_ROOT": str(PDK_ROOT)}).returncode
    seconds = time.monotonic() - start

    errors = sum(line.startswith(("[ERROR", "ERROR:", "Error:")) for path in (WORK / "logs" / STAGES).glob("*.log")
                 for line in path.read_text(errors="replace").splitlines())
    failures = errors + (status != 0)
    print(f"flow_failures = {failures}")
    if failures:
        raise Failed(f"the flow exited with {status} and logged {errors} errors; see {WORK}/make.log")

    logs = WORK / "logs" / STAGES
    figures = {}
    for corner, liberty in CORNERS.items():
        for check, value in slacks(corner, liberty).items():
            figures[f"{check}_slack_{corner}_ns"] = value
    figures["setup_slack_ns"] = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    figures["hold_slack_ns"] = min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"])
    figures["route_violations"] = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    figures["antenna_nets"] = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    figures["antenna_pins"] = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__pins")
    figures["area_um2"] = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
    figures["instances"] = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    figures["die_area_um2"] = metric(logs / "6_report.json", "finish__design__die__area")
    figures["flow_time_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
