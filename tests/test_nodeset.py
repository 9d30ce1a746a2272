"""Tests of benches/nodeset.py: the fit in supply and temperature, which nodes are kept, bad logs."""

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


def log(vdd, node, hit=0.0, vddd=None):
    vddd = vdd if vddd is None else vddd
    return (f"junk\nInitial Transient Solution\n------\n\nNode Voltage\nvdda {vdd}\nvddd {vddd}\n"
            f"xch.xbias.n1 {node}\nxch.xcsa.n1 0.2\nxch.xcsa.x3.d 0.1\nout 0.66\nhit {hit}\n"
            f"xch.xinj.fp 1.0\nvvdda#branch -1e-4\n\n\n")


# The CI corners (1.8 V 27 C, 1.62 V -40 C, 1.98 V 85 C) and tt at 1.8 V, -40 and 85 C.
# The node n1 falls 2 mV a degree at tt; hit sits at the digital rail.
RUNS = [(log(1.8, 0.60, 1.8), 27), (log(1.62, 0.75, 1.62), -40), (log(1.98, 0.45, 1.98), 85),
        (log(1.8, 0.734, 1.8), -40), (log(1.8, 0.484, 1.8), 85)]


def value(line, **params):
    return eval(line.split("=", 1)[1].strip("{}"), dict(params))


def test_exact_at_each_ci_corner_and_follows_temperature_at_one_supply():
    lines = nodeset.nodesets(RUNS)
    names = [line.split("v(")[1].split(")")[0] for line in lines]
    assert names == ["xch.xbias.n1", "xch.xcsa.n1", "out", "hit", "xch.xinj.fp"]   # no device-internal net
    n1 = lines[0]
    for vdd, temp, expected in ((1.8, 27, 0.60), (1.62, -40, 0.75), (1.98, 85, 0.45)):
        assert value(n1, vdd=vdd, vddd=vdd, temp_c=temp) == pytest.approx(expected, abs=1e-5)
    # ff at -40 C and 1.98 V: 1.98 V's fit (0.45 at 85 C) moved by -2 mV/C over 125 C
    assert value(n1, vdd=1.98, vddd=1.98, temp_c=-40) == pytest.approx(0.45 + 0.25, abs=1e-5)
    assert value(n1, vdd=1.62, vddd=1.62, temp_c=85) == pytest.approx(0.75 - 0.25, abs=1e-5)


def test_digital_nets_follow_vddd_and_analog_ones_do_not():
    hit, fp = nodeset.nodesets(RUNS)[3], nodeset.nodesets(RUNS)[4]
    assert value(hit, vdd=1.62, vddd=1.98, temp_c=-40) == pytest.approx(1.98, abs=1e-5)
    assert value(hit, vdd=1.98, vddd=1.62, temp_c=85) == pytest.approx(1.62, abs=1e-5)
    assert value(fp, vdd=1.62, vddd=1.98, temp_c=-40) == pytest.approx(1.0, abs=1e-5)


def test_modes_keep_their_nets():
    assert [line.split("v(")[1].split(")")[0] for line in nodeset.nodesets(RUNS, "bias")] == ["xbias.n1"]
    assert [line.split("v(")[1].split(")")[0] for line in nodeset.nodesets(RUNS, "blocks")] == \
        ["xbias.n1", "xcsa.n1", "xinj.fp"]


def test_resistor_body_nodes_and_branches_left_out():
    def one(vdd):
        return ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
                f"vdda {vdd}\nvddd {vdd}\nxch.xbias.n1 0.635636\nxch.xbias.xrb.x0.rbody_3 0\nout 0.65\n"
                "vvdda#branch -1e-4\n")
    runs = [(one(1.8), 27), (one(1.62), -40), (one(1.98), 85), (one(1.8), -40), (one(1.8), 85)]
    assert [line.split("v(")[1].split(")")[0] for line in nodeset.nodesets(runs)] == ["xch.xbias.n1", "out"]


def test_bad_runs_fail():
    with pytest.raises(SystemExit):                      # a log with no table
        nodeset.nodesets([("no table here", 27)] + RUNS[1:])
    with pytest.raises(SystemExit):                      # a table with no supply
        nodeset.nodesets([("Initial Transient Solution\nvdda 1.8\n", 27)] + RUNS[1:])
    with pytest.raises(SystemExit):                      # two CI runs at one supply
        nodeset.nodesets([RUNS[0], (log(1.8, 0.55), -40)] + RUNS[2:])
    with pytest.raises(SystemExit):                      # the temperature runs at one temperature
        nodeset.nodesets(RUNS[:4] + [(log(1.8, 0.484), -40)])
    with pytest.raises(SystemExit):                      # a temperature run off the typical supply
        nodeset.nodesets(RUNS[:4] + [(log(1.62, 0.484), 85)])
    with pytest.raises(SystemExit):                      # supplies apart in a run to fit
        nodeset.nodesets(RUNS[:4] + [(log(1.8, 0.484, vddd=1.62), 85)])
    with pytest.raises(SystemExit):                      # four runs
        nodeset.nodesets(RUNS[:4])


def test_temperature_read_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp -40\n.param vdd=1.62\n")
    assert nodeset.temperature_of(str(tmp_path / "run.log")) == -40
    (tmp_path / "run.sp").write_text("* run, no temperature\n")
    with pytest.raises(SystemExit):
        nodeset.temperature_of(str(tmp_path / "run.log"))


def disc_log(vdd, c):
    return (f"Initial Transient Solution\n------\n\nNode Voltage\nvdda {vdd}\nvddd {vdd}\nxch.xbias.n1 0.6\n"
            f"xch.xdisc.nb 0.7\nxch.xdisc.c {c}\nxch.xdisc.hb {vdd}\nhit 0\n\n\n")


# The discriminator's c sits a V_SG under VDDD: 1.40 V at 1.8 V, 1.38 at 1.62 V, 1.42 at 1.98 V; 1.45 V at
# -40 C and 1.35 at 85 C at 1.8 V.
DISC_RUNS = [(disc_log(1.8, 0.40), 27), (disc_log(1.62, 0.24), -40), (disc_log(1.98, 0.56), 85),
             (disc_log(1.8, 0.35), -40), (disc_log(1.8, 0.45), 85)]


def test_the_discriminators_gain_stage_follows_vddd_from_under_it():
    c = [line for line in nodeset.nodesets(DISC_RUNS) if "xdisc.c)" in line][0]
    assert c.startswith(".nodeset v(xch.xdisc.c)={vddd-(")
    for vdd, temp, expected in ((1.8, 27, 0.40), (1.62, -40, 0.24), (1.98, 85, 0.56)):
        assert value(c, vdd=vdd, vddd=vdd, temp_c=temp) == pytest.approx(expected, abs=1e-5)
    # VDDD 1.98 V over VDDA 1.62 V at -40 C: 1.62 V's V_SG (1.38 V) under 1.98 V
    assert value(c, vdd=1.62, vddd=1.98, temp_c=-40) == pytest.approx(0.60, abs=1e-5)
    assert value(c, vdd=1.98, vddd=1.62, temp_c=85) == pytest.approx(0.20, abs=1e-5)
    # 1.8 V at 85 C: 0.1 V over the 125 C from -40 C, 58 C of it above 27 C
    assert value(c, vdd=1.8, vddd=1.8, temp_c=85) == pytest.approx(0.40 + 58 * 0.1 / 125, abs=1e-5)


def test_replicas_get_the_discriminators_nodes_under_both_names():
    lines = nodeset.nodesets(DISC_RUNS, "replicas")
    names = [line.split("v(")[1].split(")")[0] for line in lines]
    assert names == ["xfire.nb", "xidle.nb", "xfire.c", "xidle.c", "xfire.hb", "xidle.hb"]
    assert value(lines[3], vdd=1.62, vddd=1.98, temp_c=-40) == pytest.approx(0.60, abs=1e-5)
    assert value(lines[4], vdd=1.62, vddd=1.98, temp_c=-40) == pytest.approx(1.98, abs=1e-5)
    assert value(lines[0], vdd=1.8, vddd=1.8, temp_c=27) == pytest.approx(0.7, abs=1e-5)
