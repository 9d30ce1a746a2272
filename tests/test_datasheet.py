"""Tests of doc/datasheet.py, the datasheet's rows table from a signoff run (cases written here)."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, values, items, notes=(), verdict="OPEN"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + values)
    report = {"verdict": verdict, "checks": {"spec": {"items": items, "notes": list(notes)}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return str(tmp_path)


def config(tmp_path, text):
    path = tmp_path / "c.toml"
    path.write_text(text)
    return str(path)


ROWS = """
[[spec]]
name = "gain"
figure = "pulse.gain_mv_fc"
min = 30
unit = "mV/fC"

[[spec]]
name = "spread"
figure = "dispersion.thr_e"
max = 250
unit = "e-"
"""


def test_values_per_corner_and_samples(tmp_path):
    folder = run_folder(tmp_path, (
        "gain,tt,52.4,mV/fC,schematic\ngain,ss_cold,47.6,mV/fC,schematic\ngain,ff_hot,55.3,mV/fC,schematic\n"
        "spread,\"tt, sigma of 30 samples\",198.0,e-,schematic\n"),
        [{"name": "gain", "status": "pass"}, {"name": "spread", "status": "pass"}])
    text = datasheet.table(config(tmp_path, ROWS), folder, "abc1234", "2026-12-25")
    assert "| gain | >= 30 | mV/fC | 52.4 | 47.6 | 55.3 |  | extracted core | met |" in text
    assert "| spread | <= 250 | e- |  |  |  | tt, sigma of 30 samples: 198 | extracted core | met |" in text
    assert "abc1234" in text and "OPEN" in text


def test_several_values_at_one_corner_give_least_and_greatest_in_either_order():
    assert datasheet.span([7.3, 6.1, 7.0]) == "6.1..7.3"
    assert datasheet.span([6.1, 7.3]) == datasheet.span([7.3, 6.1])
    assert datasheet.span([5.0]) == "5"


def test_pending_and_stretch_verdicts_are_the_reports(tmp_path):
    folder = run_folder(tmp_path, "gain,tt,20.0,mV/fC,schematic\n",
                        [{"name": "gain", "status": "fail", "pending": "reason"}],
                        notes=["stretch row spread, missed on the schematic: 300 e-"])
    said = datasheet.verdicts(json.load(open(os.path.join(folder, "report.json"))))
    assert said == {"gain": "not met, pending", "spread": "stretch, missed"}


@pytest.mark.parametrize("values", [
    "gain,tt,fifty,mV/fC,schematic\n",          # not a number
    "gain,tt,52.4\n",                           # short line
    "gain,nowhere,52.4,mV/fC,schematic\n",      # unknown corner
])
def test_garbled_values_fail(tmp_path, values):
    folder = run_folder(tmp_path, values, [{"name": "gain", "status": "pass"}])
    with pytest.raises(datasheet.Unread):
        datasheet.read_values(os.path.join(folder, "spec", "values.csv"))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.Unread):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_a_row_without_a_verdict_fails(tmp_path):
    folder = run_folder(tmp_path, "gain,tt,52.4,mV/fC,schematic\n", [{"name": "gain", "status": "pass"}])
    with pytest.raises(datasheet.Unread):
        datasheet.table(config(tmp_path, ROWS), folder, "abc1234", "2026-12-25")


def test_a_met_row_without_values_fails(tmp_path):
    folder = run_folder(tmp_path, "gain,tt,52.4,mV/fC,schematic\n",
                        [{"name": "gain", "status": "pass"}, {"name": "spread", "status": "pass"}])
    with pytest.raises(datasheet.Unread):
        datasheet.table(config(tmp_path, ROWS), folder, "abc1234", "2026-12-25")


def test_an_unknown_bench_fails(tmp_path):
    folder = run_folder(tmp_path, "x,tt,1.0,V,schematic\n", [{"name": "x", "status": "pass"}])
    rows = '[[spec]]\nname = "x"\nfigure = "newbench.v"\nmax = 1\nunit = "V"\n'
    with pytest.raises(datasheet.Unread):
        datasheet.table(config(tmp_path, rows), folder, "abc1234", "2026-12-25")


def test_writes_between_the_markers_only(tmp_path):
    sheet = tmp_path / "d.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    datasheet.write("new table", str(sheet))
    assert sheet.read_text() == f"head\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\ntail\n"


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "d.md"
    sheet.write_text("no markers here\n")
    with pytest.raises(datasheet.Unread):
        datasheet.write("new table", str(sheet))
    assert sheet.read_text() == "no markers here\n"


def test_values_equal_in_four_figures_are_written_once():
    assert datasheet.span([0.0069181, 0.0069184]) == "0.006918"
