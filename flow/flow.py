"""Sequencer OpenROAD flow"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
PLATFORM_PATH = "sky130hd/seq/base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]


def say(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def fail(message):
    say(message)
    return 1


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-40:]) + "\n")
    return done.returncode


def route_violations(metrics_file):
    metrics = json.loads(metrics_file.read_text())
    count = 0
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        if not isinstance(metrics.get(key), int):
            raise ValueError(f"{metrics_file.name} has no {key}")
        count += metrics[key]
    return count


def corner_slacks(log):
    text = log.read_text(errors="replace")
    slacks = {}
    for kind in ["max", "min"]:
        found = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log.name} has no single worst {kind} slack")
        slacks[kind] = float(found[0])
    warnings = re.findall(r"^(Warning|Error).*$", text, re.MULTILINE)
    if warnings:
        raise ValueError(f"{log.name} has {len(warnings)} warnings or errors")
    return slacks


def worst(per_corner):
    if not per_corner:
        raise ValueError("no corner was timed")
    setup = min(slacks["max"] for slacks in per_corner.values())
    hold = min(slacks["min"] for slacks in per_corner.values())
    return setup, hold


def main():
    started = time.monotonic()

    # Check the kit and tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            missing.append(f"${name}")
    if missing:
        return fail(f"missing {', '.join(missing)}")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    liberty_dir = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    # Start from an empty build folder
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)

    # Run the stock flow into build/flow
    # make lvs is left out because it fails as installed.
    say("running the stock flow (synthesis to final report)")
    env = dict(os.environ, COCDOUBLER_ROOT=str(ROOT))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={BUILD}", "NUM_CORES=2", "finish"]
    if run_logged(command, BUILD / "flow.log", env) != 0:
        return fail("the stock flow failed; see build/flow/flow.log")
    results = BUILD / "results" / PLATFORM_PATH
    say(f"stock flow done after {time.monotonic() - started:.0f} s")

    # Count routing violations
    status = 0
    try:
        violations = route_violations(BUILD / "logs" / PLATFORM_PATH / "5_2_route.json")
        print(f"route_violations = {violations}", flush=True)
    except (OSError, ValueError) as error:
        status = fail(f"no routing figure: {error}")

    # Time each corner in its own session
    per_corner = {}
    for corner, liberty in CORNERS.items():
        say(f"timing the routed netlist at the {corner} corner ({liberty})")
        log = BUILD / f"sta_{corner}.log"
        env = dict(os.environ,
                   FLOW_LIBERTY=str(liberty_dir / liberty),
                   FLOW_NETLIST=str(results / "6_final.v"),
                   FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
        for needed in ["FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF"]:
            if not pathlib.Path(env[needed]).is_file():
                return fail(f"{env[needed]} is missing")
        if run_logged(["sta", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], log, env) != 0:
            return fail(f"sta failed at the {corner} corner; see {log}")
        try:
            slacks = corner_slacks(log)
        except (OSError, ValueError) as error:
            return fail(str(error))
        say(f"{corner}: setup {slacks['max']:.3f} ns, hold {slacks['min']:.3f} ns")
        per_corner[corner] = slacks

    # Print the worst of both corners
    setup, hold = worst(per_corner)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    say(f"finished in {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
