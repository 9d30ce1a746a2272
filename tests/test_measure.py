"""Tests of benches/measure.py: signals with known answers, worst picks in both orders, garbled inputs."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import Unmeasurable  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
MEASURE = os.path.join(HERE, "..", "benches", "measure.py")


def crrc(t, t0, tau, height, base=0.5):
    """base + height * (x e^(1-x)) with x = (t - t0)/tau: peaks at t0 + tau with the given height."""
    x = np.clip((t - t0) / tau, 0, None)
    return base + height * x * np.exp(1 - x)


def test_pulse_known_crrc():
    t = np.linspace(0, 6e-6, 6001)
    v = crrc(t, 2e-6, 180e-9, 0.12)
    gain, peaking, undershoot = measure.pulse(t, v, 2e-6, 2e-15)
    assert gain == pytest.approx(60.0, rel=1e-3)          # 0.12 V / 2 fC
    assert peaking == pytest.approx(180.0, abs=0.5)        # ns
    assert undershoot == pytest.approx(0.0, abs=1e-9)


def test_pulse_charge_scales_gain_and_start_time_moves_peaking():
    t = np.linspace(0, 7e-6, 7001)
    v = crrc(t, 2e-6, 180e-9, 0.12)
    assert measure.pulse(t, v, 2e-6, 4e-15)[0] == pytest.approx(30.0, rel=1e-3)
    # A start taken 100 ns late reads 100 ns less: the peaking time runs from the pulse's start.
    assert measure.pulse(t, v, 2.1e-6, 2e-15)[1] == pytest.approx(80.0, abs=0.5)


def test_pulse_undershoot_known():
    t = np.linspace(0, 6e-6, 6001)
    v = crrc(t, 2e-6, 180e-9, 0.1) - 0.01 * np.exp(-((t - 5.5e-6) / 200e-9) ** 2)
    assert measure.pulse(t, v, 2e-6, 1e-15)[2] == pytest.approx(10.0, rel=0.01)


def test_pulse_negative_going_output_fails():
    t = np.linspace(0, 6e-6, 6001)
    v = 1.0 - (crrc(t, 2e-6, 180e-9, 0.1) - 0.5)
    with pytest.raises(Unmeasurable):
        measure.pulse(t, v, 2e-6, 1e-15)


def test_pulse_short_record_fails():
    t = np.linspace(0, 2.5e-6, 100)
    with pytest.raises(Unmeasurable):
        measure.pulse(t, crrc(t, 2e-6, 180e-9, 0.1), 2e-6, 1e-15)


def test_inl_straight_line_is_zero_and_known_bow():
    q = [0.5, 1, 2, 4, 6, 8]
    assert measure.inl(q, [0.06 * x + 0.001 for x in q]) == pytest.approx(0, abs=1e-9)
    heights = [0.06 * x for x in q]
    heights[3] += 0.0048                                  # 1% of 0.48 V at 8 fC, before the fit shares it out
    got = measure.inl(q, heights)
    slope, offset = np.polyfit(q, heights, 1)
    expected = max(abs(h - (slope * x + offset)) for x, h in zip(q, heights)) / (slope * 8 + offset) * 100
    assert got == pytest.approx(expected, rel=1e-9)
    assert 0.5 < got < 1.0


def test_inl_worst_in_either_order():
    q = [0.5, 1, 2, 4, 6, 8]
    heights = [0.06 * x for x in q]
    heights[1] += 0.002
    heights[4] -= 0.004
    forward = measure.inl(q, heights)
    backward = measure.inl(q[::-1], heights[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_inl_needs_points():
    with pytest.raises(Unmeasurable):
        measure.inl([1, 2], [0.1, 0.2])
    with pytest.raises(Unmeasurable):
        measure.inl([1, 2, 4], [0.3, 0.2, 0.1])


def test_enc_white_noise_known():
    f = np.linspace(100, 1e9, 100001)
    density = np.full_like(f, 1e-8)                       # 10 nV/rtHz over ~1 GHz: 316 uV rms
    rms = 1e-8 * math.sqrt(1e9 - 100)
    expected = rms / (60e-3 / 1e-15) / 1.602176634e-19
    assert measure.enc(f, density, 60.0) == pytest.approx(expected, rel=1e-6)
    assert measure.enc(f, density, 30.0) == pytest.approx(2 * expected, rel=1e-6)


def test_enc_garbled_fails():
    with pytest.raises(Unmeasurable):
        measure.enc([1e3, 1e2], [1e-8, 1e-8], 60)
    with pytest.raises(Unmeasurable):
        measure.enc([1e2, 1e3], [1e-8, 1e-8], 0)


def test_contributors_group_totals_not_parts():
    f = np.array([1e2, 1e3, 1e4])
    table = {
        "frequency": f,
        "onoise_spectrum": np.full(3, math.sqrt(1.0)),
        "onoise.m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8": np.full(3, math.sqrt(0.7)),
        "onoise.m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8.1overf": np.full(3, math.sqrt(0.5)),
        "onoise_r.xch.xfb.xr1.x0.rrbody_2": np.full(3, math.sqrt(0.2)),
        "onoise_r.xch.xfb.xr1.x0.rrbody_2_thermal": np.full(3, math.sqrt(0.2)),
        "onoise_d.xdet.dleak": np.full(3, math.sqrt(0.1)),
    }
    devices, blocks = measure.contributors(table)
    assert devices["xcsa.xmin"] == pytest.approx(0.7)
    assert devices["xfb.xr1"] == pytest.approx(0.2)
    assert devices["xdet.dleak"] == pytest.approx(0.1)
    assert list(blocks) == ["xcsa", "xfb", "xdet"]


def test_loop_gain_middlebrook_known():
    f = np.logspace(2, 9, 200)
    s = 2j * np.pi * f
    gain = 1e4 / (1 + s / (2 * np.pi * 1e3))              # the driver's open-circuit gain G
    z_a, z_b = 1e5 / (1 + s * 1e5 * 1e-12), 1e6 + 0 * s    # driver output and load impedances
    truth = gain * z_b / (z_a + z_b)
    tv = gain + z_a / z_b
    ti = (1 + gain) * z_b / z_a
    assert np.allclose(measure.loop_gain(tv, ti), truth, rtol=1e-9)


def test_phase_margin_two_poles_known():
    f = np.logspace(2, 10, 4001)
    s = 2j * np.pi * f
    p1, p2, a0 = 2 * np.pi * 1e3, 2 * np.pi * 10e6, 1e4
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    # The exact crossing: |T(w)| = 1, solved on a fine grid.
    w = np.logspace(6, 9, 2_000_001) * 2 * np.pi
    mag = a0 / np.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2))
    wc = w[np.argmin(abs(mag - 1))]
    pm_true = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))
    pm, ugf = measure.phase_margin(f, t)
    assert pm == pytest.approx(pm_true, abs=0.2)
    assert ugf == pytest.approx(wc / 2 / np.pi, rel=0.01)
    # The other sign (positive feedback at DC) is refused rather than read as a margin.
    with pytest.raises(Unmeasurable):
        measure.phase_margin(f, -t)


def test_phase_margin_no_crossing_fails():
    f = np.logspace(2, 4, 50)
    with pytest.raises(Unmeasurable):
        measure.phase_margin(f, 1e4 / (1 + 2j * np.pi * f / 1e9))


def test_mean_power_known():
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 1.8)
    i = np.where(t < 5e-6, 1e-3, 100e-6)
    watts, amperes = measure.mean_power(t, v, i, 5e-6, 10e-6)
    assert amperes == pytest.approx(100e-6, rel=0.01)
    assert watts == pytest.approx(0.18e-3, rel=0.01)
    with pytest.raises(Unmeasurable):
        measure.mean_power(t, v, i, 5e-6, 20e-6)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(Unmeasurable):
        measure.read_table(str(tmp_path / "none.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(out)\n0 0.5\n1e-9 nan\n")
    with pytest.raises(Unmeasurable):
        measure.read_table(str(bad))
    short = tmp_path / "short.dat"
    short.write_text("time v(out)\n0 0.5\n1e-9\n")
    with pytest.raises(Unmeasurable):
        measure.read_table(str(short))


def test_read_pairs_garbled(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("t0 = 2e-6\ncharge = \n")
    with pytest.raises(Unmeasurable):
        measure.read_pairs(str(bad))


def test_command_fails_on_missing_data(tmp_path):
    done = subprocess.run([sys.executable, MEASURE, "pulse"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "Error:" in done.stdout
    assert "gain_mv_fc" not in done.stdout


def test_command_pulse_end_to_end(tmp_path):
    t = np.linspace(0, 6e-6, 3001)
    with open(tmp_path / "pulse.dat", "w") as stream:
        stream.write(" time v(out)\n")
        for x, y in zip(t, crrc(t, 2e-6, 150e-9, 0.09)):
            stream.write(f" {x:.8e} {y:.8e}\n")
    (tmp_path / "pulse.txt").write_text("t0 = 2e-6\ncharge = 2e-15\n")
    done = subprocess.run([sys.executable, MEASURE, "pulse"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(values["gain_mv_fc"]) == pytest.approx(45.0, rel=2e-3)
    assert float(values["peaking_ns"]) == pytest.approx(150.0, abs=1)


def test_miscounts_known_and_unfinished():
    t = np.linspace(0, 80e-6, 8001)
    count = np.where(t < 26e-6, 0, np.where(t < 49e-6, 3, 4))
    done = np.where((t > 24e-6) & (t < 26e-6) | (t > 48e-6) & (t < 50e-6), 1, 0)
    total, read = measure.miscounts(t, count, done, [(25.3e-6, 0), (49.5e-6, 4)], 4)
    assert (total, read) == (0, [0, 4])
    total, read = measure.miscounts(t, count, done, [(25.3e-6, 1), (49.5e-6, 4)], 4)
    assert total == 1
    # Unequal misses in both orders give the same sum.
    assert measure.miscounts(t, count, done, [(49.5e-6, 2), (25.3e-6, 1)], 4)[0] == 3
    assert measure.miscounts(t, count, done, [(25.3e-6, 1), (49.5e-6, 2)], 4)[0] == 3
    # Not done at the check time: every injection of the case is a miss.
    assert measure.miscounts(t, count, done, [(30e-6, 3)], 4)[0] == 4


def test_miscounts_garbled_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(Unmeasurable):
        measure.miscounts(t, np.full_like(t, 1.5), np.ones_like(t), [(5e-6, 1)], 4)
    with pytest.raises(Unmeasurable):
        measure.miscounts(t, np.ones_like(t), np.ones_like(t), [(20e-6, 1)], 4)


def _injections(heights):
    t = np.linspace(0, 40e-6, 40001)
    sel = np.zeros_like(t)
    out = np.full_like(t, 0.5)
    for edge, height in zip([5e-6, 15e-6, 25e-6], heights):
        sel[(t >= edge) & (t < edge + 1e-6)] = 1.8
        out += crrc(t, edge, 180e-9, height, base=0) * (t < edge + 5e-6)
    return t, out, sel


def test_peak_spread_known_in_both_orders():
    assert measure.peak_spread(*_injections([0.10, 0.102, 0.097]), 0, 40e-6) == pytest.approx(3.0, rel=0.02)
    assert measure.peak_spread(*_injections([0.10, 0.097, 0.102]), 0, 40e-6) == pytest.approx(3.0, rel=0.02)
    assert measure.peak_spread(*_injections([0.10, 0.10, 0.10]), 0, 40e-6) == pytest.approx(0.0, abs=0.05)
    with pytest.raises(Unmeasurable):
        measure.peak_spread(*_injections([0.10, 0.10, 0.10]), 0, 10e-6)


def test_fired_both_ways_and_garbled():
    t = np.linspace(0, 10e-6, 1001)
    hit = np.where((t > 8.1e-6) & (t < 8.4e-6), 1.8, 0.0)
    assert measure.fired(t, hit, 7.9e-6, 10e-6, 1.8) is True
    assert measure.fired(t, hit, 1.9e-6, 4e-6, 1.8) is False
    # A logic level of 3.3 V puts the decision at 1.65 V: a 1.8 V pulse still fires, a 1.2 V one does not.
    assert measure.fired(t, hit * (1.2 / 1.8), 7.9e-6, 10e-6, 3.3) is False
    with pytest.raises(Unmeasurable):
        measure.fired(t, np.full_like(t, 1.8), 7.9e-6, 10e-6, 1.8)
    with pytest.raises(Unmeasurable):
        measure.fired(t, hit, 20e-6, 30e-6, 1.8)


def _bump(t, at, charge, width=0.2e-9):
    """A Gaussian current pulse at `at` that carries `charge` coulombs."""
    return charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - at) / width) ** 2)


def _injector_runs(crowbar_active, crowbar_return):
    """Port currents (time, into_hi, out_of_lo) of the step run and of the two same-level runs: 2.8 fC moves
    the far plate at each edge; the opening gate's own feedthrough (+0.3 fC at vhi, -0.4 fC at vlo, as a
    bipolar pair of pulses) is the same in the step run and in the run at its level."""
    t = np.linspace(0, 240e-9, 24001)
    t_active, t_return = 10e-9, 120e-9
    feed_hi = _bump(t, t_active + 0.3e-9, 0.5e-15) - _bump(t, t_active + 0.6e-9, 0.2e-15)
    feed_lo = _bump(t, t_return + 0.3e-9, -0.6e-15) + _bump(t, t_return + 0.6e-9, 0.2e-15)
    cross_a = _bump(t, t_active + 0.8e-9, crowbar_active)
    cross_r = _bump(t, t_return + 0.8e-9, crowbar_return)
    plate_a = _bump(t, t_active + 1.2e-9, 2.8e-15, 0.4e-9)
    plate_r = _bump(t, t_return + 1.2e-9, 2.8e-15, 0.4e-9)
    step = (t, feed_hi + cross_a + plate_r + cross_r, plate_a + cross_a + feed_lo + cross_r)
    same_hi = (t, feed_hi, np.zeros_like(t))
    same_lo = (t, np.zeros_like(t), feed_lo)
    return step, same_hi, same_lo, t_active, t_return


def test_injector_edges_known_crowbar_and_far_plate():
    found = measure.injector_edges(*_injector_runs(0.05e-15, 0.02e-15))
    assert found["crowbar_active_fc"] == pytest.approx(0.05, rel=1e-3)
    assert found["crowbar_return_fc"] == pytest.approx(0.02, rel=1e-3)
    # Far plate: out into vlo less in from vhi (2.85 - 0.35) at the active edge; in from vhi less out into
    # vlo (2.82 - (-0.38)) at the return edge.
    assert found["farplate_active_fc"] == pytest.approx(2.5, rel=1e-3)
    assert found["farplate_return_fc"] == pytest.approx(3.2, rel=1e-3)
    clean = measure.injector_edges(*_injector_runs(0.0, 0.0))
    assert clean["crowbar_active_fc"] == pytest.approx(0.0, abs=1e-9)
    assert clean["crowbar_return_fc"] == pytest.approx(0.0, abs=1e-9)


def test_injector_edges_sign_of_each_port():
    step, same_hi, same_lo, t_active, t_return = _injector_runs(0.05e-15, 0.02e-15)
    # vhi's current read the other way round (out of the block) turns the active edge's crowbar negative.
    swapped = (step[0], -step[1], step[2])
    found = measure.injector_edges(swapped, same_hi, same_lo, t_active, t_return)
    assert found["crowbar_active_fc"] < -0.5
    # The reference taken for the step run (and the other way round) reads the crowbar with its sign turned.
    found = measure.injector_edges(same_hi, step, same_lo, t_active, t_return)
    assert found["crowbar_active_fc"] == pytest.approx(-0.05, rel=1e-3)


def test_injector_edges_missing_or_garbled_fails():
    step, same_hi, same_lo, t_active, t_return = _injector_runs(0.05e-15, 0.02e-15)
    short = tuple(x[:12001] for x in same_lo)                # ends at 120 ns, before the return edge's window
    with pytest.raises(Unmeasurable):
        measure.injector_edges(step, same_hi, short, t_active, t_return)
    broken = (step[0], step[1].copy(), step[2])
    broken[1][5000] = np.nan
    with pytest.raises(Unmeasurable):
        measure.injector_edges(broken, same_hi, same_lo, t_active, t_return)
    with pytest.raises(Unmeasurable):
        measure.injector_edges((step[0], step[1][:-1], step[2]), same_hi, same_lo, t_active, t_return)


def test_charge_error_known_and_sign():
    t = np.linspace(0, 3e-6, 30001)
    q = 2e-15
    # 2 % more than expected at the active edge, exact at the return edge.
    current = -_bump(t, 1e-6 + 2e-9, 1.02 * q, 1e-9) + _bump(t, 2e-6 + 2e-9, q, 1e-9)
    assert measure.charge_error(t, current, 1e-6, 2e-6, q) == pytest.approx(2.0, rel=1e-3)
    # Half the charge reads 50 %; the sign turned over reads 200 % and more.
    assert measure.charge_error(t, current / 2, 1e-6, 2e-6, q) == pytest.approx(50.0, rel=1e-3)
    assert measure.charge_error(t, -current, 1e-6, 2e-6, q) == pytest.approx(202.0, rel=1e-3)


def test_charge_error_missing_or_garbled_fails():
    t = np.linspace(0, 3e-6, 30001)
    current = -_bump(t, 1e-6 + 2e-9, 2e-15, 1e-9) + _bump(t, 2e-6 + 2e-9, 2e-15, 1e-9)
    with pytest.raises(Unmeasurable):
        measure.charge_error(t[:15000], current[:15000], 1e-6, 2e-6, 2e-15)   # the return edge is cut off
    with pytest.raises(Unmeasurable):
        measure.charge_error(t, current, 1e-6, 2e-6, 0.0)
    broken = current.copy()
    broken[10000] = np.inf
    with pytest.raises(Unmeasurable):
        measure.charge_error(t, broken, 1e-6, 2e-6, 2e-15)


def test_edge_charge_repeated_time_and_falling_axis():
    t = np.linspace(0, 300e-9, 3001)
    current = _bump(t, 100e-9, 1e-15, 1e-9)
    # A point repeated at one time (as wrdata prints two steps closer than its digits) changes nothing.
    # (Compared in fC: pytest.approx keeps an absolute tolerance of 1e-12 beside rel.)
    repeated_t = np.insert(t, 1001, t[1001])
    repeated_i = np.insert(current, 1001, current[1001])
    assert measure.edge_charge(t, current, 100e-9) * 1e15 == pytest.approx(1.0, rel=1e-5)
    assert measure.edge_charge(repeated_t, repeated_i, 100e-9) * 1e15 == pytest.approx(1.0, rel=1e-5)
    assert measure.edge_charge(t, 2 * current, 100e-9) * 1e15 == pytest.approx(2.0, rel=1e-5)
    with pytest.raises(Unmeasurable):
        measure.edge_charge(t[::-1], current[::-1], 100e-9)


def test_contributors_rank_equal_shares_by_name_in_any_order():
    f = np.array([1e2, 1e3, 1e4])
    spectra = {"onoise.m.xch.xcsa.xmin2.m": 0.25, "onoise.m.xch.xcsa.xmin1.m": 0.25, "onoise.m.xch.xcsa.xmld.m": 0.5}
    for order in (list(spectra), list(reversed(spectra))):
        table = {"frequency": f, "onoise_spectrum": np.full(3, 1.0)}
        table.update({name: np.full(3, math.sqrt(spectra[name])) for name in order})
        devices, _ = measure.contributors(table)
        assert list(devices) == ["xcsa.xmld", "xcsa.xmin1", "xcsa.xmin2"]


# ---- linearity_full: deviations from the 0.5..8 fC line over a grid that runs past it, and the reach

GRID = [0.25, 0.5, 1, 2, 4, 6, 8, 10, 12, 14]


def compressed(q, gain=0.05, knee=9.0, depth=0.04):
    """gain * q in V up to the knee, then falling short of the line by depth * gain * (q - knee)**2."""
    q = np.asarray(q, float)
    return gain * q - depth * gain * np.clip(q - knee, 0, None) ** 2


def test_line_deviations_known_line_and_compression():
    dev = measure.line_deviations(GRID, compressed(GRID), 0.5, 8)
    # 0.5..8 is a straight line through zero, 0.4 V at 8 fC: beyond the knee the shortfall over 0.4 V
    expected = [-0.04 * 0.05 * max(q - 9, 0) ** 2 / 0.4 * 100 for q in GRID]
    assert dev == pytest.approx(expected, abs=1e-9)
    assert dev[-3:] == pytest.approx([-0.5, -4.5, -12.5], abs=1e-9)   # 10, 12, 14 fC: below the line, not above
    assert measure.line_deviations(GRID, 2 * compressed(GRID), 0.5, 8) == pytest.approx(expected, abs=1e-9)


def test_line_deviations_max_inside_is_inl_and_sign_follows_the_point():
    heights = list(0.06 * np.array(GRID))
    heights[3] += 0.0024                                  # 2 fC, above the line
    dev = measure.line_deviations(GRID, heights, 0.5, 8)
    inside = [k for k, q in enumerate(GRID) if 0.5 <= q <= 8]
    assert max(abs(dev[k]) for k in inside) == pytest.approx(measure.inl([GRID[k] for k in inside],
                                                                          [heights[k] for k in inside]), rel=1e-12)
    assert dev[3] > 0.3 and all(dev[k] < dev[3] for k in range(len(GRID)) if k != 3)


def test_line_deviations_needs_its_range_on_the_grid():
    with pytest.raises(Unmeasurable):
        measure.line_deviations([0.25, 1, 2, 4, 6, 8], compressed([0.25, 1, 2, 4, 6, 8]), 0.5, 8)   # no 0.5
    with pytest.raises(Unmeasurable):
        measure.line_deviations(GRID, compressed(GRID)[:-1], 0.5, 8)
    with pytest.raises(Unmeasurable):
        measure.line_deviations(GRID, -compressed(GRID), 0.5, 8)                  # falls with the charge


def test_linear_reach_known_in_either_order():
    dev = [0.1, -0.2, 0.0, 1.5, -2.5, -8.0]
    q = [0.5, 1, 4, 8, 10, 12]
    assert measure.linear_reach(q, dev, 2.0) == 8
    assert measure.linear_reach(q[::-1], dev[::-1], 2.0) == 8
    assert measure.linear_reach(q, dev, 3.0) == 10
    assert measure.linear_reach(q, [0.1, -2.5, 0.0, 0.1, 0.1, 0.1], 2.0) == 0.5   # the first miss ends it
    assert measure.linear_reach(q, [0.0] * 6, 2.0) == 12


def test_linear_reach_garbled_fails():
    with pytest.raises(Unmeasurable):
        measure.linear_reach([0.5, 1], [3.0, 0.0], 2.0)          # the lowest point is already off
    with pytest.raises(Unmeasurable):
        measure.linear_reach([0.5, 1, 2], [0.0, 0.0], 2.0)
    with pytest.raises(Unmeasurable):
        measure.linear_reach([], [], 2.0)
    assert measure.linear_reach([0.5, 1, 2], [0.0, float("nan"), 0.0], 2.0) == 0.5   # a point that is not a number ends it


def write_grid(folder, grid, heights, t0=2e-6):
    t = np.linspace(0, 6e-6, 3001)
    lines = [f"t0 = {t0:g}"]
    for q, h in zip(grid, heights):
        with open(folder / f"lin_{q:g}.dat", "w") as stream:
            stream.write(" time v(out)\n")
            for x, y in zip(t, crrc(t, t0, 180e-9, h)):
                stream.write(f" {x:.8e} {y:.8e}\n")
        lines.append(f"charge_fc = {q:g}")
    (folder / "linearity_full.txt").write_text("\n".join(lines) + "\n")


def test_command_linearity_full_end_to_end(tmp_path):
    write_grid(tmp_path, GRID, compressed(GRID))
    done = subprocess.run([sys.executable, MEASURE, "linearity_full"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, check=True)
    pairs = [line.split(" = ") for line in done.stdout.splitlines() if " = " in line]
    named = lambda name: [float(value) for key, value in pairs if key == name]
    assert named("charge_fc") == GRID
    assert named("height_mv") == pytest.approx(list(compressed(GRID) * 1e3), rel=1e-3)   # mV, not V or uV
    assert named("dev_pct")[-3:] == pytest.approx([-0.5, -4.5, -12.5], abs=0.02)
    assert named("inl_pct")[0] == pytest.approx(0, abs=0.02)
    assert named("reach_fc") == [10.0]                    # 12 fC is 4.5 % below the line
    assert named("grid_top_fc") == [14.0]
    assert named("inl_grid_pct")[0] > 2


def test_command_linearity_full_missing_waveform_fails(tmp_path):
    write_grid(tmp_path, GRID, compressed(GRID))
    os.remove(tmp_path / "lin_12.dat")
    done = subprocess.run([sys.executable, MEASURE, "linearity_full"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 1 and "Error:" in done.stdout and "reach_fc" not in done.stdout


def bump(t, at, height, width=50e-9):
    return height * np.exp(-((t - at) / width) ** 2)


SUPPLY_EDGES = [3e-6, 5e-6]


def test_excursions_known_in_both_orders():
    t = np.linspace(0, 7e-6, 7001)
    # A start-up tail before t_base is not part of the baseline.
    v = 0.65 + 0.2 * (t < 1e-6) + bump(t, 3.3e-6, -3e-3) + bump(t, 5.4e-6, 2e-3)
    baseline, found = measure.excursions(t, v, 2e-6, SUPPLY_EDGES, 7e-6)
    assert baseline == pytest.approx(0.65, abs=1e-9)
    assert found == pytest.approx([-3e-3, 2e-3], abs=2e-6)
    # The other order: the worst window is the second one.
    v = 0.65 + bump(t, 3.3e-6, 2e-3) + bump(t, 5.4e-6, -3e-3)
    assert measure.excursions(t, v, 2e-6, SUPPLY_EDGES, 7e-6)[1] == pytest.approx([2e-3, -3e-3], abs=2e-6)


def test_excursions_baseline_taken_before_the_edges():
    t = np.linspace(0, 7e-6, 7001)
    # A step that stays: read against the baseline ahead of the first edge, not against its own window.
    v = 0.65 + 1e-3 * (t >= 3e-6)
    assert measure.excursions(t, v, 2e-6, SUPPLY_EDGES, 7e-6)[1] == pytest.approx([1e-3, 1e-3], abs=1e-9)


def test_excursions_garbled_fails():
    t = np.linspace(0, 7e-6, 7001)
    v = np.full_like(t, 0.65)
    for t_base, edges, t_end in ((2e-6, [5e-6, 3e-6], 7e-6), (2e-6, [], 7e-6), (2e-6, SUPPLY_EDGES, 8e-6),
                                 (3.5e-6, SUPPLY_EDGES, 7e-6)):
        with pytest.raises(Unmeasurable):
            measure.excursions(t, v, t_base, edges, t_end)
    v[4000] = np.nan
    with pytest.raises(Unmeasurable):
        measure.excursions(t, v, 2e-6, SUPPLY_EDGES, 7e-6)


def write_supply(folder, rails=("vdda", "vssa", "vddd", "vssd"), t_end=7e-6, nodes=("px", "pad", "src")):
    t = np.linspace(0, 7e-6, 3501)
    # Static levels (V): VDDA 1.8 at the source, 1.795 at the pad, 1.78 at the port; VSSA 0.004 at the pad,
    # 0.012 at the port; VDDD 1.8 at source, pad and port; VSSD 0.001 at the pad and at the port.
    columns = {"v(out)": 0.65 + bump(t, 3.2e-6, 1.5e-3) + bump(t, 5.3e-6, -2.5e-3),
               "v(px_vdda)": 1.78 + bump(t, 3.01e-6, -4e-3, 2e-9), "v(px_vssa)": 0.012 + bump(t, 5.01e-6, 3e-3, 2e-9),
               "v(px_vddd)": 1.8 - bump(t, 3.2e-6, 0.2), "v(px_vssd)": 0.001 + bump(t, 5.2e-6, 0.1),
               "v(pad_vdda)": 1.795 + bump(t, 3.01e-6, -1e-3, 2e-9), "v(pad_vssa)": 0.004 + bump(t, 5.01e-6, 1e-3, 2e-9),
               "v(pad_vddd)": np.full_like(t, 1.8), "v(pad_vssd)": np.full_like(t, 0.001),
               "v(src_vdda)": np.full_like(t, 1.8), "v(src_vddd)": np.full_like(t, 1.8)}
    names = ["v(out)"] + [f"v({node}_{rail})" for node in nodes for rail in rails if f"v({node}_{rail})" in columns]
    with open(folder / "supply.dat", "w") as stream:
        stream.write(" time " + " ".join(names) + "\n")
        for k, x in enumerate(t):
            stream.write(f" {x:.10e} " + " ".join(f"{columns[name][k]:.10e}" for name in names) + "\n")
    (folder / "supply.txt").write_text(f"t_base = 2e-6\nedge = 3e-6\nedge = 5e-6\nt_end = {t_end:g}\n")


def run_supply(folder):
    return subprocess.run([sys.executable, MEASURE, "supply"], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_command_supply_end_to_end(tmp_path):
    write_supply(tmp_path)
    done = run_supply(tmp_path)
    assert done.returncode == 0, done.stdout
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(values["excursion_mv"]) == pytest.approx(2.5, abs=0.01)      # mV, the larger of the two
    assert float(values["bounce_vdda_mv"]) == pytest.approx(4.0, abs=0.05)
    assert float(values["bounce_vssa_mv"]) == pytest.approx(3.0, abs=0.05)
    assert float(values["bounce_vddd_mv"]) == pytest.approx(200, abs=0.5)
    assert float(values["bounce_vssd_mv"]) == pytest.approx(100, abs=0.5)
    assert float(values["vdda_port_v"]) == pytest.approx(1.768, abs=1e-6)
    assert float(values["vssa_port_mv"]) == pytest.approx(12.0, abs=1e-3)
    # Each rail's static drop split at the pad; a supply's and a return's both positive when they cost supply.
    assert float(values["vdda_pads_mv"]) == pytest.approx(5.0, abs=1e-3)
    assert float(values["vdda_column_mv"]) == pytest.approx(15.0, abs=1e-3)
    assert float(values["vssa_pads_mv"]) == pytest.approx(4.0, abs=1e-3)
    assert float(values["vssa_column_mv"]) == pytest.approx(8.0, abs=1e-3)
    assert float(values["vssd_pads_mv"]) == pytest.approx(1.0, abs=1e-3)
    assert float(values["vssd_column_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(values["vddd_pads_mv"]) == pytest.approx(0.0, abs=1e-3)


def test_grid_parts_signs_of_a_supply_and_a_return():
    # A supply falls from source through pad to port; a return rises from the bench ground.
    assert measure.grid_parts(1.8, 1.795, 1.78, supply=True) == pytest.approx((5e-3, 15e-3), abs=1e-12)
    assert measure.grid_parts(0.0, 0.004, 0.012, supply=False) == pytest.approx((4e-3, 8e-3), abs=1e-12)
    # A pad that sits beyond the port reads as a negative column part, not as its size.
    assert measure.grid_parts(0.0, 0.012, 0.004, supply=False) == pytest.approx((12e-3, -8e-3), abs=1e-12)


def test_command_supply_missing_or_garbled_fails(tmp_path):
    write_supply(tmp_path, rails=("vdda", "vssa", "vddd"))
    done = run_supply(tmp_path)
    assert done.returncode == 1 and "Error:" in done.stdout and "excursion_mv" not in done.stdout
    write_supply(tmp_path, nodes=("px", "src"))          # no pad levels: no split, so the run fails
    done = run_supply(tmp_path)
    assert done.returncode == 1 and "Error:" in done.stdout and "_column_mv" not in done.stdout
    write_supply(tmp_path, nodes=("px", "pad"))          # no source levels of the supplies
    done = run_supply(tmp_path)
    assert done.returncode == 1 and "Error:" in done.stdout and "_pads_mv" not in done.stdout
    write_supply(tmp_path, t_end=9e-6)
    done = run_supply(tmp_path)
    assert done.returncode == 1 and "excursion_mv" not in done.stdout
    write_supply(tmp_path)
    os.remove(tmp_path / "supply.txt")
    done = run_supply(tmp_path)
    assert done.returncode == 1 and "excursion_mv" not in done.stdout
