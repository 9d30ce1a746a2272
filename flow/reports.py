"""Figures of the sequencer's routed design from the stock flow's reports (run by flow/seqflow.sh).

    python3 flow/reports.py ORFS_WORK_HOME

prints, as `name = number`:
    violations            the detailed router's DRC count after its last iteration: the flow's route
                          metric, which must equal the violations listed in 5_route_drc.rpt
    setup_slack_slow_ns   worst setup (max) slack at the slow corner, with the derate
    hold_slack_slow_ns    worst hold (min) slack at the slow corner
    setup_slack_fast_ns   the same at the fast corner
    hold_slack_fast_ns
The slacks come from 6_corner_slack.rpt (flow/corner_slack.tcl, run inside the flow's final report).
The SDC that the final report timed with must carry the 5 % derate. Anything missing, unparsed or
inconsistent raises FlowReportError and the script exits non-zero; nothing is printed then.
"""

import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "tm_sequencer"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}


class FlowReportError(Exception):
    pass


_SECTION = re.compile(r"^=== corner (\S+) (max|min)\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
_CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
_PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
_STARTPOINT = re.compile(r"^Startpoint: ", re.M)


def parse_corner_slack(text):
    """Worst slack per (corner, 'max'|'min') from 6_corner_slack.rpt.

    Each section `=== corner C D` holds report_checks paths (one a path group); every path in it
    must name corner C and path type D, and end in one slack line. The worst is the least slack."""
    heads = list(_SECTION.finditer(text))
    if not heads:
        raise FlowReportError("no '=== corner' sections in the slack report")
    if text[: heads[0].start()].strip():
        raise FlowReportError("text before the first '=== corner' section")
    found = {}
    for i, h in enumerate(heads):
        corner, delay = h.group(1), h.group(2)
        key = (corner, delay)
        if key in found:
            raise FlowReportError(f"section corner {corner} {delay} appears twice")
        body = text[h.end(): heads[i + 1].start() if i + 1 < len(heads) else len(text)]
        starts = len(_STARTPOINT.findall(body))
        slacks = [float(m.group(1)) for m in _SLACK.finditer(body)]
        named = _CORNER.findall(body)
        types = _PATH_TYPE.findall(body)
        if starts == 0 or not slacks:
            raise FlowReportError(f"corner {corner} {delay}: no timed path")
        if not (starts == len(slacks) == len(named) == len(types)):
            raise FlowReportError(f"corner {corner} {delay}: {starts} paths, {len(slacks)} slack lines, "
                                  f"{len(named)} corner lines, {len(types)} path types")
        if any(c != corner for c in named):
            raise FlowReportError(f"section corner {corner} {delay} holds paths of corner(s) {sorted(set(named))}")
        if any(t != delay for t in types):
            raise FlowReportError(f"section corner {corner} {delay} holds paths of type(s) {sorted(set(types))}")
        for m in _SLACK.finditer(body):
            v = float(m.group(1))
            if (v < 0 and m.group(2) == "MET") or (v > 0 and m.group(2) == "VIOLATED"):
                raise FlowReportError(f"corner {corner} {delay}: slack {m.group(1)} marked {m.group(2)}")
        found[key] = min(slacks)
    want = {(c, d) for c in CORNERS for d in ("max", "min")}
    if set(found) != want:
        raise FlowReportError(f"slack report has sections {sorted(found)}, wants {sorted(want)}")
    return found


def parse_drc(metrics_text, drc_rpt_text):
    """Routed DRC count: the route metric, checked against the violations listed in the report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as e:
        raise FlowReportError(f"route metrics are not JSON: {e}") from None
    key = "detailedroute__route__drc_errors"
    n = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(n, int) or isinstance(n, bool) or n < 0:
        raise FlowReportError(f"route metrics: no count {key} (got {n!r})")
    listed = len(re.findall(r"^violation type: ", drc_rpt_text, re.M))
    if listed != n:
        raise FlowReportError(f"route metric says {n} DRC violations, the DRC report lists {listed}")
    return n


def check_derate(sdc_text):
    """The flow's written SDC must hold set_timing_derate -early 0.95 and -late 1.05."""
    for side, value in DERATE.items():
        vals = [float(v) for v in re.findall(rf"^set_timing_derate\s+-{side}\s+(\S+)\s*$", sdc_text, re.M)]
        if not vals:
            raise FlowReportError(f"the flow's SDC has no set_timing_derate -{side}")
        if any(abs(v - value) > 1e-6 for v in vals):
            raise FlowReportError(f"the flow's SDC derates -{side} by {vals}, wants {value}")


def figures(work_home):
    """All five figures from one ORFS WORK_HOME, in print order."""
    sub = Path(PLATFORM) / DESIGN / "base"
    work = Path(work_home)

    def read(*parts):
        p = work.joinpath(*parts)
        if not p.is_file():
            raise FlowReportError(f"missing {p}")
        return p.read_text()

    violations = parse_drc(read("logs", sub, "5_2_route.json"), read("reports", sub, "5_route_drc.rpt"))
    check_derate(read("results", sub, "6_1_fill.sdc"))
    slack = parse_corner_slack(read("reports", sub, "6_corner_slack.rpt"))
    return [
        ("violations", violations),
        ("setup_slack_slow_ns", slack[("slow", "max")]),
        ("hold_slack_slow_ns", slack[("slow", "min")]),
        ("setup_slack_fast_ns", slack[("fast", "max")]),
        ("hold_slack_fast_ns", slack[("fast", "min")]),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py ORFS_WORK_HOME", file=sys.stderr)
        return 2
    try:
        figs = figures(argv[1])
    except FlowReportError as e:
        print(f"reports.py: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
