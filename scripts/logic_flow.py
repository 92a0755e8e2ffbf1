# ----------------------------------------------------------------------------
# logic_flow.py: stock ORFS flow, slack and route violations
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "bawosc_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "bawosc_seq" / "base"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def parse_slack(text):
    """Setup and hold slack printed by flow/sta.tcl."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        match = re.findall(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.MULTILINE)
        if len(match) != 1:
            raise FlowError(f"{name}: expected one line, found {len(match)}")
        found[name] = float(match[0])
    return found


def worst(corners):
    """Smallest slack of each kind over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min(slack[name] for slack in corners.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def count_violations(text):
    """Violations in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unparsed route report line: {line[:60]}")
    return count


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")


def flow_environment(environ, root):
    """The caller's environment for the flow, without the settings of a make above it.

    A parallel make above hands its job server and -j down through MAKEFLAGS,
    and the flow's make then races its own floorplan steps.
    """
    env = {name: value for name, value in environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return dict(env, PROJECT_ROOT=str(root), TMPDIR="/tmp")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("logic_flow: FLOW_HOME is not set", file=sys.stderr)
        return 2
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = flow_environment(os.environ, ROOT)

    try:
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
             f"WORK_HOME={WORK}", "NUM_CORES=2"], WORK / "flow.log", env)

        corners = {}
        for corner, library in CORNERS.items():
            corner_env = dict(env, FLOW_RESULTS=str(RESULTS),
                              CORNER_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/{library}")
            log = WORK / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], log, corner_env)
            corners[corner] = parse_slack(log.read_text())

        report = REPORTS / "5_route_drc.rpt"
        if not (RESULTS / "6_final.odb").exists() or not report.exists():
            raise FlowError("the flow left no routed database or route report")
        violations = count_violations(report.read_text())
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"setup_slack_{corner}_ns = {slack['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold_slack_ns']:.4f}")
    for name, value in worst(corners).items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
