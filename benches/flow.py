"""Command bench `flow`: span_ctrl through the stock OpenROAD flow on sky130hd, lanes hardened as a block."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
VARIANT = "base"
TOP = "span_ctrl"
BLOCK = "span_lane_unit"
CORNERS = ("slow", "fast")
# clk and rx_clk; clk2x is 4 ns
LONGEST_PERIOD_NS = 8.0


class FlowError(Exception):
    """A report or metric of the flow is missing, can't be read or shows no constraint."""


class Run:
    """The logs and results of one design in a flow's work folder."""

    def __init__(self, work, nickname, design):
        self.design = design
        self.logs = Path(work) / "logs" / PLATFORM / nickname / VARIANT
        self.reports = Path(work) / "reports" / PLATFORM / nickname / VARIANT
        self.results = Path(work) / "results" / PLATFORM / nickname / VARIANT

    @classmethod
    def top(cls, work):
        return cls(work, TOP, TOP)

    @classmethod
    def block(cls, work):
        return cls(work, f"{TOP}_{BLOCK}", BLOCK)

    def metrics(self, step):
        return read_metrics(self.logs / f"{step}.json")

    def corner_slack(self):
        return read_corner_slack(self.reports / "6_corner_slack.rpt")

    def final_sdc(self):
        path = self.results / "6_final.sdc"
        if not path.is_file():
            raise FlowError(f"no final SDC at {path}")
        return path.read_text()


# metrics

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file at {path}")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    try:
        number = float(value)
    except ValueError as error:
        raise FlowError(f"metric {key} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise FlowError(f"metric {key} is not finite: {value!r}")
    return number


def count(metrics, key):
    number = metric(metrics, key)
    if number != int(number) or number < 0:
        raise FlowError(f"metric {key} is no count: {number}")
    return int(number)


def route_violations(metrics):
    """Design-rule errors and nets still breaking the antenna rule after detailed routing."""
    return count(metrics, "detailedroute__route__drc_errors") + \
        count(metrics, "detailedroute__antenna__violating__nets")


# slack at each corner

def read_corner_slack(path):
    """{(check, corner): ns} from the lines 'setup slow -0.1234' that flow/corner_slack.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no corner slack report at {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in ("setup", "hold"):
            raise FlowError(f"line {number} of {path} can't be read: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise FlowError(f"line {number} of {path} has a garbled slack: {line.strip()}") from error
        if not math.isfinite(value):
            raise FlowError(f"line {number} of {path} has no finite slack: {line.strip()}")
        # OpenSTA gives about 1e30 where nothing is constrained. A badly failing path may be
        # far negative, so only a slack beyond the longest period is refused.
        if value > LONGEST_PERIOD_NS:
            raise FlowError(f"line {number} of {path} has a slack beyond the {LONGEST_PERIOD_NS:g} ns "
                            f"period, so the corner is unconstrained: {line.strip()}")
        slack[(words[0], words[1])] = value
    return slack


def worst_slack(slack, check):
    """Worst setup or hold slack over the slow and fast corners, in ns."""
    values = []
    for corner in CORNERS:
        if (check, corner) not in slack:
            raise FlowError(f"no {check} slack at the {corner} corner")
        values.append(slack[(check, corner)])
    return min(values)


# derate

DERATE = re.compile(r"^\s*set_timing_derate\s+(.*)$")


def derate_pct(sdc):
    """Smallest early or late derate of an SDC's cells and nets, in percent."""
    found = {}
    for number, line in enumerate(sdc.splitlines(), 1):
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        if len(sides) != 1:
            raise FlowError(f"line {number} of the SDC gives no single side: {line.strip()}")
        values = [word for word in words if not word.startswith("-") and not word.startswith("[")]
        if len(values) != 1:
            raise FlowError(f"line {number} of the SDC gives no single derate: {line.strip()}")
        if "[" in match.group(1):
            raise FlowError(f"line {number} of the SDC derates named objects only: {line.strip()}")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FlowError(f"line {number} of the SDC has a garbled derate: {line.strip()}") from error
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        for kind in kinds or ("cell_delay", "net_delay"):
            found[(sides[0], kind)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in found:
                raise FlowError(f"the SDC sets no {side} derate on {kind.replace('_', ' ')}s")
            value = found[(side, kind)]
            margins.append(100 * (1 - value) if side == "early" else 100 * (value - 1))
    return min(margins)


# figures

def figures(work):
    block = Run.block(work)
    top = Run.top(work)
    block_route = block.metrics("5_2_route")
    top_route = top.metrics("5_2_route")
    block_final = block.metrics("6_report")
    top_final = top.metrics("6_report")
    block_slack = block.corner_slack()
    top_slack = top.corner_slack()
    return {
        "route_violations": route_violations(block_route) + route_violations(top_route),
        "setup_slack_ns": min(worst_slack(block_slack, "setup"), worst_slack(top_slack, "setup")),
        "hold_slack_ns": min(worst_slack(block_slack, "hold"), worst_slack(top_slack, "hold")),
        "derate_pct": min(derate_pct(block.final_sdc()), derate_pct(top.final_sdc())),
        "block_cells": count(block_final, "finish__design__instance__count__stdcell"),
        "top_cells": count(top_final, "finish__design__instance__count__stdcell"),
        "block_area_um2": metric(block_final, "finish__design__die__area"),
        "top_area_um2": metric(top_final, "finish__design__die__area"),
    }


def worst_paths(work):
    """The final report's worst setup and hold paths of block and top, for the log."""
    for run in (Run.block(work), Run.top(work)):
        path = run.reports / "6_finish.rpt"
        if not path.is_file():
            raise FlowError(f"no final report at {path}")
        lines = path.read_text().splitlines()
        for title in ("report_checks -path_delay max", "report_checks -path_delay min"):
            starts = [index for index, line in enumerate(lines) if line.strip() == f"finish {title}"]
            if not starts:
                raise FlowError(f"{path} holds no '{title}' section")
            print(f"== {run.design}, {title}")
            for line in lines[starts[0] + 2:]:
                if line.startswith("====="):
                    break
                print(line)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set")
        return 2
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set")
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"

    # Results of an earlier run would pass for this one's, so the folder starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    environment = dict(os.environ, FLOW_WORK=str(work))
    start = time.monotonic()
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, check=False).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        print(f"flow/run.sh ended with status {status}; see {work / 'run.log'}")
        return 1

    try:
        results = figures(work)
        worst_paths(work)
    except FlowError as error:
        print(error)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
