"""Flow bench: micora_ctrl through the stock OpenROAD flow on sky130hd, timed by OpenSTA at each corner."""

import json
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from micora.benches import cpu_seconds
from micora.errors import MeasurementError, SimulationError
from micora.flow import design_rule_violations, route_violations, worst_over_corners, worst_slacks

ROOT = os.getcwd()
CONFIG = os.path.join(ROOT, "bench/flow/config.mk")
SDC = os.path.join(ROOT, "bench/flow/constraint.sdc")
STA_SCRIPT = os.path.join(ROOT, "bench/flow/sta.tcl")
CORES = 2

# the Liberty of config.mk's CORNERS
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def environment():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise SimulationError(f"missing tool: {tool}")
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    if not os.path.isfile(os.path.join(os.environ["FLOW_HOME"], "Makefile")):
        raise MeasurementError("no Makefile under FLOW_HOME")
    return os.environ["SIGNOFF_DIR"], os.environ["FLOW_HOME"], os.environ["PDK_ROOT"]


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    with open(log, errors="replace") as text:
        return text.read()


def main():
    folder, flow_home, pdk_root = environment()
    work = os.path.join(folder, "orfs")
    os.makedirs(work, exist_ok=True)

    # the flow, with its work folder under the run's own
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"MICORA_ROOT={ROOT}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}"], os.path.join(folder, "flow.log"), work)
    results = os.path.join(work, "results/sky130hd/micora_ctrl/base")
    logs = os.path.join(work, "logs/sky130hd/micora_ctrl/base")

    # detailed route
    route_log = os.path.join(logs, "5_2_route.log")
    if not os.path.isfile(route_log):
        raise MeasurementError(f"missing {route_log}")
    with open(route_log, errors="replace") as text:
        violations = route_violations(text.read())
    with open(os.path.join(logs, "5_2_route.json")) as metrics:
        recorded = json.load(metrics).get("detailedroute__route__drc_errors")
    if recorded != violations:
        raise MeasurementError(f"the route log gives {violations} violations, its metrics {recorded}")

    # OpenSTA on the routed result, one corner at a time
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise MeasurementError(f"the flow left no {name}")
    setup, hold, rules = {}, {}, {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, STA_RESULTS=results, STA_SDC=SDC,
                   STA_LIBERTY=os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib", liberty))
        text = run(["openroad", "-no_init", "-exit", STA_SCRIPT], os.path.join(folder, f"sta_{corner}.log"),
                   folder, env)
        setup[corner], hold[corner] = worst_slacks(text)
        rules[corner] = design_rule_violations(text)

    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"setup_slack_ns = {worst_over_corners(setup, list(LIBERTY)):.3f}")
    print(f"hold_slack_ns = {worst_over_corners(hold, list(LIBERTY)):.3f}")
    print(f"route_violations = {violations}")
    print(f"design_rule_violations = {max(rules.values())}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
