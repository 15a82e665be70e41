#!/usr/bin/env python3
# ============================================================================
# run.py  tf_seq through ORFS, slack at slow and fast
# ============================================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent

PLATFORM = "ihp-sg13g2"
DESIGN   = "tf_seq"
THREADS  = 2
LIBERTY  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_CORNER = "slow"

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return metrics[key]


def read_power(report, corner):
    if not report.is_file():
        raise FlowError(f"missing report {report}")
    lines = report.read_text().splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.strip() != f"Corner: {corner}" or not lines[index + 1].startswith("Group"):
            continue
        for row in lines[index + 2:]:
            if row.startswith("Corner:"):
                break
            if row.startswith("Total"):
                return float(row.split()[4])
    raise FlowError(f"{report} has no power table for the {corner} corner")


def main():
    if len(sys.argv) < 2 and "SIGNOFF_DIR" not in os.environ:
        raise FlowError("give a work folder or set SIGNOFF_DIR")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs    = work / "logs" / PLATFORM / DESIGN / "base"
    start   = time.monotonic()

    # Fresh start
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Stock flow through detailed route and the final report
    # Make runs from the work folder, because some steps write into the
    # current folder and $FLOW_HOME must stay untouched.
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log", cwd=work)

    # Sign-off timing, one corner loaded at a time
    figures = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ,
                   TIMING_CORNER=corner,
                   TIMING_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                   TIMING_SDC=str(FLOW_DIR / "constraint.sdc"),
                   TIMING_RESULTS=str(results),
                   TIMING_REPORTS=str(reports))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW_DIR / "timing.tcl")], log, env=env, cwd=work)
        found = dict(match.groups() for line in log.read_text().splitlines()
                     if (match := FIGURE.match(line.strip())))
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if name not in found:
                raise FlowError(f"{log} has no {name}")
            figures[f"{corner}_{name}"] = float(found[name])

    # Route violations and power
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    figures["route_violations"] = int(violations)
    # The metrics file holds finish__power__total once for each corner under
    # one key, so the power comes from the text report, which names them.
    power_w = read_power(reports / "6_finish.rpt", POWER_CORNER)
    figures["power_mw"] = power_w * 1e3

    # Routed block
    final = logs / "6_report.json"
    figures["cells"] = int(read_metric(final, "finish__design__instance__count__stdcell"))
    figures["flip_flops"] = int(read_metric(final, "finish__design__instance__count__class:sequential_cell"))
    figures["cell_area_um2"] = float(read_metric(final, "finish__design__instance__area__stdcell"))
    figures["die_area_um2"] = float(read_metric(final, "finish__design__die__area"))

    # Run time
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    (work / "run_time.txt").write_text(f"wall_s = {wall:.0f}\ncpu_s = {cpu:.0f}\n")
    sys.stderr.write(f"flow wall time {wall:.0f} s, CPU time {cpu:.0f} s\n")

    for name in ("slow_setup_slack_ns", "slow_hold_slack_ns",
                 "fast_setup_slack_ns", "fast_hold_slack_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    for name in ("cells", "flip_flops"):
        print(f"{name} = {figures[name]}")
    for name in ("cell_area_um2", "die_area_um2"):
        print(f"{name} = {figures[name]:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
