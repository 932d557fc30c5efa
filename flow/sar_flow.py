#!/usr/bin/env python3
"""Routes the SAR logic through the stock ORFS flow and prints its sign-off figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
RUN = ROOT / "build" / "flow"
STAGE = ("ihp-sg13g2", "sar_logic", "base")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def read_figures(text, names, source="the timing report"):
    """Each of names exactly once as 'name = number', finite and within 1 ms."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} is out of range: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"missing from {source}: " + ", ".join(missing))
    return found


def route_violations(metrics):
    """Violations left after the last detailed-routing iteration, from its metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} missing from the routing metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is not a count: {value!r}")
    return value


def worst_over_corners(slacks):
    """The smallest setup and hold slack over the corners' figures."""
    if not slacks:
        raise FlowError("no corner was timed")
    return {name: min(corner[name] for corner in slacks.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log.relative_to(ROOT)}")


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # Fresh run folder, so that no stage is taken from an older run
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(RUN / part, ignore_errors=True)
    RUN.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk",
         f"WORK_HOME={RUN}", f"NUM_CORES={CORES}", "finish"], RUN / "flow.log", env)

    results = RUN.joinpath("results", *STAGE)
    platform = Path(flow_home, "platforms", "ihp-sg13g2", "lib")
    slacks = {}
    for corner, lib in CORNERS.items():
        corner_env = dict(env, RESULTS_DIR=str(results), CORNER_LIB=str(platform / lib),
                          SAR_SDC=str(FLOW / "sar_logic.sdc"))
        log = RUN / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, corner_env)
        slacks[corner] = read_figures(log.read_text(), ("setup_slack_ns", "hold_slack_ns"))
        print(f"{corner} corner: setup {slacks[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {slacks[corner]['hold_slack_ns']:.3f} ns")

    metrics_file = RUN.joinpath("logs", *STAGE, "5_2_route.json")
    if not metrics_file.is_file():
        raise FlowError(f"no routing metrics in {metrics_file.relative_to(ROOT)}")
    violations = route_violations(json.loads(metrics_file.read_text()))

    # The logic bench and reset test on the routed netlist with the kit's cell models. The
    # make target exits non-zero on a failure, which the figures then show, so only a run that
    # leaves no figures is an error here.
    log = RUN / "gls.log"
    with open(log, "w") as out:
        subprocess.run(["make", "-s", "--no-print-directory", "sar-flow-gls"], cwd=ROOT, env=env,
                       stdout=out, stderr=subprocess.STDOUT)
    routed = read_figures(log.read_text(), ("failures", "unknown_outputs"), "the routed logic's benches")

    worst = worst_over_corners(slacks)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"routed_failures = {routed['failures']:.0f}")
    print(f"routed_unknown_outputs = {routed['unknown_outputs']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
