"""Tests of benches/crossings.py: the temperature factor of the kit's xhigh_po body and the scaled copies."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402


def test_tc_factor_known_values():
    assert crossings.tc_factor(25, 2000) == pytest.approx(1.0)
    # tc1 = -2.47e-3 /K at 2000 ohm/sq: +16.1 % linear and +1.14 % square at -40 C
    assert crossings.tc_factor(-40, 2000) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)
    assert crossings.tc_factor(-40, 2300) > crossings.tc_factor(-40, 1700) > 1 > crossings.tc_factor(85, 1700)
    assert crossings.tc_factor(85, 1700) == pytest.approx(0.87052, abs=1e-5)


def test_scale_lengths_scales_effective_length_of_xhigh_only():
    text = ("xr1 in n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=340 mult=1\n"
            "xr2 a b VSS sky130_fd_pr__res_high_po_0p35 l=10 mult=1\n"
            "xc1 n1 in sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mult=1\n")
    scaled = crossings.scale_lengths(text, 2.0).splitlines()
    assert scaled[0].endswith(f"l={(340 - 0.0592) * 2 + 0.0592:.4f} mult=1")
    assert scaled[1:] == text.splitlines()[1:]
    assert crossings.scale_lengths(text, 1.0).splitlines()[0].endswith("l=340.0000 mult=1")


def test_table_gives_least_and_greatest_of_several_values_at_one_corner_in_either_order():
    rows = [{"row": "startup_time", "unit": "us", "where": "ss_hot_low", "value": v} for v in ("7.9", "57.5", "11")]
    rows.append({"row": "startup_time", "unit": "us", "where": "ff_rchigh", "value": "11"})
    for order in (rows, rows[::-1]):
        lines = crossings.table(order, ["ss_hot_low", "ff_cold_high", "ff_rchigh"])
        assert lines[2] == "| startup_time | us | 7.9..57.5 |  | 11 |"
