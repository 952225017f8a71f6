#!/usr/bin/env python3
"""Band search through the stock OpenROAD flow in sg13g2_stdcell, with route and slack figures."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# report parsing

def route_violations(drc_report, route_metrics):
    """Violations left by detailed routing, from its DRC report, checked against the step's metrics."""
    drc_report = pathlib.Path(drc_report)
    route_metrics = pathlib.Path(route_metrics)
    for path in (drc_report, route_metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # one "violation type:" line a marker, each followed by its srcs and bbox lines
    reported = 0
    for line in drc_report.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.startswith("violation type:"):
            reported += 1
        elif text and not text.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unexpected line in {drc_report}: {text}")

    try:
        logged = json.loads(route_metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"no final violation count in {route_metrics}: {error}") from None
    if not isinstance(logged, int) or isinstance(logged, bool):
        raise FlowError(f"violation count in {route_metrics} is not an integer: {logged!r}")
    if logged != reported:
        raise FlowError(f"{route_metrics} counts {logged} violations, {drc_report} lists {reported}")
    return reported


def corner_slack(sta_output):
    """Worst of setup and hold slack from one corner's OpenSTA run, in ns."""
    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", sta_output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one '{name} = ' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{name} is not a number: {found[0]}")
        value = float(found[0])
        # An empty timing graph reports a slack of about 1e30.
        if abs(value) > 1e6:
            raise FlowError(f"{name} is {found[0]}: no constrained path")
        slack[name] = value
    setup_warning = re.search(r"^Warning: There (?:is|are) \d+ .*$", sta_output, re.MULTILINE)
    if setup_warning:
        raise FlowError(f"OpenSTA check_setup: {setup_warning.group(0)}")
    if re.search(r"^Error", sta_output, re.MULTILINE):
        raise FlowError("OpenSTA reported an error")
    return min(slack.values())


# flow and timing runs

def run_flow(work, log):
    environment = dict(os.environ)
    environment.update(
        BAND_SEARCH_ROOT=str(ROOT),
        DESIGN_CONFIG=str(DESIGN_CONFIG),
        WORK_HOME=str(work),
        NUM_CORES="1",
    )
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}")


def run_sta(corner, results, work):
    liberty = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    inputs = {
        "BAND_SEARCH_LIBERTY": liberty,
        "BAND_SEARCH_NETLIST": results / "6_final.v",
        "BAND_SEARCH_SPEF": results / "6_final.spef",
        "BAND_SEARCH_SDC": SDC,
    }
    for name, path in inputs.items():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    environment = dict(os.environ)
    environment.update({name: str(path) for name, path in inputs.items()})
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            cwd=work, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(output)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {result.returncode})")
    return corner_slack(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    base = os.environ.get("SIGNOFF_DIR") or arguments.dir or str(ROOT / "build" / "logic" / "flow")
    work = pathlib.Path(base).resolve() / "search_flow"
    # The flow's Makefile skips steps whose results exist, so every run starts from an empty folder.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    started = time.monotonic()
    try:
        run_flow(work, work / "flow.log")
        elapsed = time.monotonic() - started
        results = work / "results" / "ihp-sg13g2" / "band_search" / "base"
        reports = work / "reports" / "ihp-sg13g2" / "band_search" / "base"
        logs = work / "logs" / "ihp-sg13g2" / "band_search" / "base"
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        slack = {corner: run_sta(corner, results, work) for corner in ("slow", "fast")}
    except FlowError as error:
        print(f"search_flow: {error}", file=sys.stderr)
        return 1

    print(f"flow wall time: {elapsed:.0f} s on one core")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
