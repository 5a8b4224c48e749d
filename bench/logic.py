"""Logic bench: micora_ctrl's self-checking testbench and its reset test, under Icarus."""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from micora.benches import cpu_seconds
from micora.errors import MeasurementError, SimulationError
from micora.logic import bench_summary, reset_summary

RTL = "rtl/micora_ctrl.sv"
TESTBENCH = "bench/logic/micora_ctrl_tb.sv"
RESET_TEST = "bench/logic/micora_ctrl_reset_tb.sv"


def simulate(folder, name, testbench):
    """Compile testbench with the RTL into folder/name.vvp, run it, and return what it printed."""
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    build = subprocess.run(["iverilog", "-g2012", "-o", program, testbench, RTL],
                           capture_output=True, text=True)
    with open(log, "w") as out:
        out.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed on {testbench} (exit {build.returncode}), see {log}")
    run = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as out:
        out.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp failed on {program} (exit {run.returncode}), see {log}")
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"missing tool: {tool}")
    os.makedirs(folder, exist_ok=True)

    checks, failures = bench_summary(simulate(folder, "logic", TESTBENCH))
    bits, unknown = reset_summary(simulate(folder, "reset", RESET_TEST))

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_bits_checked = {bits}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
