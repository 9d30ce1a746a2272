"""Tests of benches/nodeset.py: the parabola through three operating points, which nodes are kept, bad logs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import nodeset  # noqa: E402


def test_parabola_through_three_points_in_any_order():
    points = [(0.0, 0.6), (-0.18, 0.55), (0.18, 0.7)]
    for order in (points, points[::-1], points[1:] + points[:1]):
        c0, c1, c2 = nodeset.parabola(order)
        for x, y in points:
            assert c0 + c1 * x + c2 * x * x == pytest.approx(y, abs=1e-12)
    assert nodeset.parabola([(0, 1), (1, 3), (2, 5)]) == pytest.approx((1, 2, 0), abs=1e-12)


def log(vdd, node):
    return f"junk\nInitial Transient Solution\n------\n\nNode Voltage\nvdda {vdd}\nvddd {vdd}\nxch.xbias.n1 {node}\nxch.xcsa.n1 0.2\nxch.xcsa.x3.d 0.1\nout 0.66\nvvdd#branch -1e-4\n\n\n"


def test_nodesets_exact_at_each_supply_and_filtered():
    lines = nodeset.nodesets([log(1.8, 0.6), log(1.62, 0.55), log(1.98, 0.7)])
    names = [line.split("v(")[1].split(")")[0] for line in lines]
    assert names == ["xch.xbias.n1", "xch.xcsa.n1", "out"]       # no device-internal net, no branch current
    expression = lines[0].split("=", 1)[1].strip("{}")
    for vdd, expected in ((1.8, 0.6), (1.62, 0.55), (1.98, 0.7)):
        assert eval(expression, {"vdd": vdd}) == pytest.approx(expected, abs=1e-5)
    assert [line.split("v(")[1].split(")")[0] for line in nodeset.nodesets(
        [log(1.8, 0.6), log(1.62, 0.55), log(1.98, 0.7)], "bias")] == ["xbias.n1"]


def test_resistor_body_nodes_and_branches_left_out():
    def one(vdd):
        return ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
                f"vdda {vdd}\nxch.xbias.n1 0.635636\nxch.xbias.xrb.x0.rbody_3 0\nout 0.65\nvvdd#branch -1e-4\n")
    lines = nodeset.nodesets([one(1.8), one(1.62), one(1.98)])
    assert [line.split("v(")[1].split(")")[0] for line in lines] == ["xch.xbias.n1", "out"]


def test_missing_table_or_equal_supplies_fail():
    with pytest.raises(SystemExit):
        nodeset.nodesets(["no table here", log(1.62, 0.5), log(1.98, 0.7)])
    with pytest.raises(SystemExit):
        nodeset.nodesets(["Initial Transient Solution\nvdda 1.8\n", log(1.62, 0.5), log(1.98, 0.7)])
    with pytest.raises(SystemExit):                                  # the supply's name before VDDA and VDDD
        nodeset.nodesets([log(1.8, 0.6).replace("vdda", "vdd"), log(1.62, 0.55), log(1.98, 0.7)])
    with pytest.raises(SystemExit):
        nodeset.nodesets([log(1.8, 0.6), log(1.8, 0.55), log(1.98, 0.7)])
