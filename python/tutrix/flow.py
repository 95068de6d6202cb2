"""Back end through the stock OpenROAD flow to a routed block, with its violations and slack."""
import json
import os
import resource
import shutil
import subprocess
import sys
import time

PLATFORM = "sky130hd"
DESIGN = "tutrix_backend"
CONFIG = "flow/config.mk"
WORK = "build/flow"
CORES = 2

# The flow's `make lvs` stops in KLayout's netlist reader (a pin count mismatch in the platform's
# CDL), so the run ends at finish and LVS is not part of these figures.
TARGET = "finish"

# detailed routing, then its antenna check after the flow's repair
ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("flow: FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # The bench may start under make, whose flags and job server must not reach the flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.abspath(CONFIG)}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", TARGET]
    log = os.path.join(work, "flow.log")
    start = time.monotonic()
    with open(log, "w") as file:
        result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, env=environment)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        with open(log) as file:
            sys.stderr.write("".join(file.readlines()[-40:]))
        sys.exit(f"flow: make {TARGET} failed with exit code {result.returncode}, log in {log}")
    print(f"flow: make {TARGET} took {wall:.0f} s of wall time and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU, log in {log}")
    print("flow: stopped before make lvs, which fails in the flow as installed")


def metrics(work, stage):
    path = os.path.join(work, "logs", PLATFORM, DESIGN, "base", stage + ".json")
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        sys.exit(f"flow: can't read {path}: {error}")


def figure(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        sys.exit(f"flow: no number under {key}")
    return value


def main():
    work = os.path.abspath(WORK)
    run_flow(work)

    route = metrics(work, "5_2_route")
    report = metrics(work, "6_report")
    drc, antenna = (int(figure(route, key)) for key in ROUTE_KEYS)
    setup = figure(report, SETUP_KEY)
    hold = figure(report, HOLD_KEY)

    print(f"flow: {drc} detailed-route violations and {antenna} antenna nets after repair")
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
