import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "dt_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 1
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = LIBRARY / "sky130_fd_sc_hd__tt_025C_1v80.lib"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def slacks(log):
    """Worst setup and hold slack over the corners, from report.tcl's lines."""
    found = {}
    for kind, corner, value in re.findall(rf"^slack (setup|hold) (\w+) = {NUMBER}$", log, re.M):
        if (kind, corner) in found:
            raise ValueError(f"{kind} slack at {corner} is printed twice")
        found[(kind, corner)] = float(value)
    missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in found]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")

    # an unconstrained design reports an infinite slack
    if any(abs(value) > 1e5 for value in found.values()):
        raise ValueError("a slack is out of range: nothing was timed")
    return (min(found[("setup", corner)] for corner in CORNERS),
            min(found[("hold", corner)] for corner in CORNERS))


def route_violations(log, report):
    """Violations left after the last detailed-routing iteration, by the log and by the DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("the routing log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M | re.I))
    return max(int(counts[-1]), listed)


def timing_warnings(report):
    """Warnings of OpenSTA's check_setup: an unclocked register, an untimed endpoint, a loop."""
    return len(re.findall(r"^Warning", report, re.M))


def power_uw(report):
    """Total power in uW from OpenSTA's report_power table."""
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", report, re.M)
    if len(rows) != 1:
        raise ValueError("report_power has no single Total row")
    return float(rows[0][3]) * 1e6


def run(command, log_path, env, timeout):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=timeout, cwd=ROOT)
    text = Path(log_path).read_text()
    if result.returncode != 0:
        print(text[-4000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}; log in {log_path}")
    return text


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    for lib in (SLOW_LIB, FAST_LIB, TYPICAL_LIB):
        if not lib.is_file():
            raise FileNotFoundError(f"{lib} is missing")

    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))

    # stock flow, synthesis to the final database
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"],
        work / "flow.log", env, 1200)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_log = (logs / "5_2_route.log").read_text()
    drc_report = (work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt").read_text()

    # routed slack at both corners, and power at the operating clock
    env.update(FLOW_RESULTS=str(results), FLOW_PLATFORM_DIR=str(Path(flow_home, "platforms", PLATFORM)),
               FLOW_SDC=str(FLOW / "dt_logic.sdc"), SLOW_LIB_FILES=str(SLOW_LIB), FAST_LIB_FILES=str(FAST_LIB),
               TYPICAL_LIB_FILES=str(TYPICAL_LIB))
    timing = run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / "report.tcl")],
                 work / "report.log", env, 600)
    power = run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / "power.tcl")],
                work / "power.log", env, 600)

    setup, hold = slacks(timing)
    checks = (results / "check_setup.rpt").read_text()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {route_violations(route_log, drc_report)}")
    print(f"timing_check_warnings = {timing_warnings(checks)}")
    print(f"logic_power_uw = {power_uw(power):.4f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    sys.exit(main())
