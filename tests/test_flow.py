"""Tests of flow/reports.py, which reads the stock flow's reports for the seqflow bench.

tests/cases/seqflow_*: excerpts in the flow's formats, written for these tests (paths shortened; the
slow corner's setup path is made to fail so that a negative slack is read)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLACK = (CASES / "seqflow_corner_slack.rpt").read_text()
DRC = (CASES / "seqflow_route_drc.rpt").read_text()
METRICS = (CASES / "seqflow_route_metrics.json").read_text()
SDC = "create_clock -name clk -period 20.0000 [get_ports {clk}]\n" \
      "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_slack_known_figures_worst_of_each_section_in_either_order():
    s = reports.parse_corner_slack(SLACK)
    assert s == {("slow", "max"): -1.3297,   # worst path second, negative
                 ("slow", "min"): 0.9057,    # worst path first
                 ("fast", "max"): 5.2944,
                 ("fast", "min"): 0.0867}


def test_slack_sections_swapped_between_corners_fail():
    swapped = SLACK.replace("=== corner slow min", "=== corner SWAP min") \
                   .replace("=== corner fast min", "=== corner slow min") \
                   .replace("=== corner SWAP min", "=== corner fast min")
    with pytest.raises(reports.FlowReportError, match="holds paths of corner"):
        reports.parse_corner_slack(swapped)


def test_slack_setup_and_hold_swapped_fail():
    swapped = SLACK.replace("=== corner fast max", "=== corner fast XX") \
                   .replace("=== corner fast min", "=== corner fast max") \
                   .replace("=== corner fast XX", "=== corner fast min")
    with pytest.raises(reports.FlowReportError, match="paths of type"):
        reports.parse_corner_slack(swapped)


@pytest.mark.parametrize("broken", [
    "",                                                              # empty report
    SLACK[: SLACK.index("             0.0867   slack (MET)")],       # cut inside the last path
    SLACK.replace("=== corner fast min", "=== corner fast max"),     # a section twice, one missing
    SLACK.split("=== corner fast min")[0],                           # a section missing
    SLACK.replace("0.9057   slack", "0.9O57   slack"),               # garbled number
    SLACK.replace("-1.3297   slack (VIOLATED)", "1.3297   slack (VIOLATED)"),  # sign against verdict
    "No paths found.\n",
])
def test_slack_missing_or_garbled_fails(broken):
    with pytest.raises(reports.FlowReportError):
        reports.parse_corner_slack(broken)


def test_drc_known_count_and_zero():
    assert reports.parse_drc(METRICS, DRC) == 3
    assert reports.parse_drc('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, rpt", [
    (METRICS, ""),                                              # report lost its violations
    (METRICS, DRC + DRC),                                       # report and metric disagree
    ('{"detailedroute__route__drc_errors__iter:0": 65}', DRC),  # final count missing
    ('{"detailedroute__route__drc_errors": "3"}', DRC),         # not a number
    ('{"detailedroute__route__drc_errors": 3', DRC),            # broken JSON
])
def test_drc_missing_or_inconsistent_fails(metrics, rpt):
    with pytest.raises(reports.FlowReportError):
        reports.parse_drc(metrics, rpt)


def test_derate_present_or_fail():
    reports.check_derate(SDC)
    for bad in (SDC.replace("set_timing_derate -late 1.0500\n", ""),
                SDC.replace("-early 0.9500", "-early 0.9000"),
                SDC.replace("-late 1.0500", "-late 0.9500")):
        with pytest.raises(reports.FlowReportError):
            reports.check_derate(bad)


def make_work_home(tmp, skip=None):
    sub = Path("sky130hd") / "tm_sequencer" / "base"
    files = {Path("logs") / sub / "5_2_route.json": METRICS,
             Path("reports") / sub / "5_route_drc.rpt": DRC,
             Path("results") / sub / "6_1_fill.sdc": SDC,
             Path("reports") / sub / "6_corner_slack.rpt": SLACK}
    for rel, text in files.items():
        if rel.name != skip:
            (tmp / rel).parent.mkdir(parents=True, exist_ok=True)
            (tmp / rel).write_text(text)
    return tmp


def run_main(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(work)],
                          capture_output=True, text=True, timeout=60)


def test_main_prints_five_figures_in_order(tmp_path):
    done = run_main(make_work_home(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["violations = 3",
                                        "setup_slack_slow_ns = -1.3297",
                                        "hold_slack_slow_ns = 0.9057",
                                        "setup_slack_fast_ns = 5.2944",
                                        "hold_slack_fast_ns = 0.0867"]


@pytest.mark.parametrize("skip", ["5_2_route.json", "5_route_drc.rpt", "6_1_fill.sdc", "6_corner_slack.rpt"])
def test_main_missing_report_exits_nonzero_and_prints_nothing(tmp_path, skip):
    done = run_main(make_work_home(tmp_path, skip))
    assert done.returncode != 0
    assert done.stdout == ""
    assert skip in done.stderr
