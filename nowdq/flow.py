"""The logic's flow bench: nowdq_ctrl through the stock OpenROAD flow, then its routed timing."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from nowdq.spice import ROOT, cpu_seconds

CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def route_violations(route_log):
    """Violations left by the detailed router: the count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", route_log, re.M):
        raise FlowError("the detailed route log does not reach the end of routing")
    return int(counts[-1])


def report_markers(report):
    """Markers in the router's violation report; an empty report has none."""
    return len(re.findall(r"^\s*violation type:", report, re.M))


def timing_figures(text, corner):
    """The read-back's figures at one Liberty corner, each present exactly once."""
    lines = re.findall(r"^timing (\w+) (\S+)\s*$", text, re.M)
    figures = {}
    for name, value in lines:
        if name in figures:
            raise FlowError(f"timing at {corner}: {name} given twice")
        figures[name] = value
    if figures.get("corner") != corner:
        raise FlowError(f"timing at {corner}: the read-back names corner {figures.get('corner')}")
    wanted = ("setup_slack_ns", "hold_slack_ns", "setup_tns_ns", "hold_tns_ns",
              "unconstrained_endpoints", "setup_warnings", "cell_area_um2", "core_area_um2", "cells")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"timing at {corner}: no {', '.join(missing)}")
    values = {}
    for name in wanted:
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise FlowError(f"timing at {corner}: {name} is {figures[name]!r}") from None
    # OpenSTA gives a huge slack where no path is timed
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(values[name]) < 1e3:
            raise FlowError(f"timing at {corner}: {name} is {values[name]}, so no path was timed")
    if values["unconstrained_endpoints"] != 0:
        raise FlowError(f"timing at {corner}: {values['unconstrained_endpoints']:.0f} endpoints are unconstrained")
    if values["setup_warnings"] != 0:
        raise FlowError(f"timing at {corner}: check_setup warns {values['setup_warnings']:.0f} times")
    return values


def run_flow(work):
    """flow/run.sh, its output kept in work/flow.log and its stage lines shown as they come."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    environment = dict(os.environ, FLOW_WORK=str(work / "orfs"))
    with log.open("w") as out:
        process = subprocess.Popen([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if line.startswith(("Running ", "timing ")):
                print(f"flow: {line.rstrip()}", file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        tail = "".join(log.read_text().splitlines(True)[-20:])
        raise FlowError(f"flow/run.sh ended with status {status}; last lines:\n{tail}")
    return work / "orfs"


def read_results(orfs):
    base = ("ihp-sg13g2", "nowdq_ctrl", "base")
    route_log = orfs.joinpath("logs", *base, "5_2_route.log")
    drc_report = orfs.joinpath("reports", *base, "5_route_drc.rpt")
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    violations = route_violations(route_log.read_text())
    markers = report_markers(drc_report.read_text()) if drc_report.is_file() else 0
    if markers != violations:
        raise FlowError(f"the router counts {violations} violations and its report holds {markers}")
    timing = {}
    for corner in CORNERS:
        path = orfs / f"timing_{corner}.log"
        if not path.is_file():
            raise FlowError(f"missing {path}")
        timing[corner] = timing_figures(path.read_text(), corner)
    return violations, timing


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "flow").resolve()
    try:
        orfs = run_flow(folder)
        violations, timing = read_results(orfs)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
        print(f"setup_tns_{corner}_ns = {timing[corner]['setup_tns_ns']:.4f}")
        print(f"hold_tns_{corner}_ns = {timing[corner]['hold_tns_ns']:.4f}")
    print(f"cell_area_um2 = {timing['slow']['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {timing['slow']['core_area_um2']:.0f}")
    print(f"cells = {timing['slow']['cells']:.0f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    print(f"flow bench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
