"""Tests of model/: known answers for the loop (design review R4), the noise series, the discriminator and the
erf fit; garbled or missing simulation output must fail."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from benches.measure import Unmeasurable, integrate, pulse  # noqa: E402
from model import decks, disc, loop, noise, scurve, spice  # noqa: E402
from model.run import twoport  # noqa: E402

DT = 1e-9
FREQ = np.logspace(2, 9, 561)


def ideal_pulse(r, tau_f=200e-9, cf=10e-15, n=16384):
    """The ideal second-order loop (one Rf || Cf section, no output conductance, a transconductance large
    enough that the loop's other terms vanish) with tau_r = r tau_f, and its response to 1 fC at 1 us."""
    rf, gm = tau_f / cf, 1e3
    c = math.sqrt(r * tau_f * gm * cf)             # Ct = CL, so that Ct CL / (gm Cf) = r tau_f
    amplifier, feedback = loop.ideal_twoports(FREQ, gm, c, c, rf, cf)
    current = loop.trapezoid(n, DT, 1e-6, 1e-15, rise=0.05e-9, flat=0.1e-9, fall=0.05e-9)
    v = loop.response(amplifier + feedback, current, DT)
    gain, peaking, _ = pulse(np.arange(n) * DT, v, 1e-6, 1e-15)
    return gain * 1e-3 / 1e-15 * cf, peaking * 1e-9 / tau_f      # peak in Q/Cf, peaking time in tau_f


# ---- loop (R4)

def test_r4_r_one_peaks_at_0546_q_over_cf_at_121_tau_f():
    peak, at = ideal_pulse(1.0)
    assert peak == pytest.approx(0.546, abs=0.002)
    assert at == pytest.approx(1.21, abs=0.01)


def test_r4_r_quarter_is_the_crrc_peak_2_over_e():
    peak, at = ideal_pulse(0.25)
    assert peak == pytest.approx(2 / math.e, rel=0.002)
    assert at == pytest.approx(0.5, abs=0.005)


def test_r4_a_crrc_formula_would_miss_r_one_by_a_third():
    # The CR-RC (1 + s tau_r)(1 + s tau_f) at r = 1 peaks at 1/e Q/Cf: the loop's own transfer is 48 % above it.
    peak, _ = ideal_pulse(1.0)
    assert peak / (1 / math.e) == pytest.approx(1.484, abs=0.01)


def test_parameters_of_the_ideal_loop():
    figures = loop.parameters(*loop.ideal_twoports(FREQ, 2e-3, 1.9e-12, 1.3e-12, 20e6, 11e-15, gout=1e-7))
    assert figures["gm"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["ct"] == pytest.approx(1.9e-12, rel=1e-4)
    assert figures["cl"] == pytest.approx(1.3e-12, rel=1e-4)
    assert figures["rf"] == pytest.approx(20e6, rel=1e-4)
    assert figures["cf"] == pytest.approx(11e-15, rel=1e-4)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(2e-3 / 1e-7), abs=1e-3)
    assert figures["r"] == pytest.approx(1.9e-12 * 1.3e-12 / (2e-3 * 11e-15) / (20e6 * 11e-15), rel=1e-4)


def test_twoport_rejects_mismatched_or_garbled_parameters():
    with pytest.raises(ValueError):
        loop.TwoPort(FREQ, FREQ, FREQ, FREQ, FREQ[:-1])
    with pytest.raises(ValueError):
        loop.TwoPort(FREQ[::-1], FREQ, FREQ, FREQ, FREQ)
    bad = np.ones_like(FREQ)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        loop.TwoPort(FREQ, bad, bad, bad, bad)
    with pytest.raises(ValueError):
        loop.TwoPort(FREQ, *([np.ones_like(FREQ)] * 4)).at([2e9])


# ---- noise

def test_band_powers_hold_the_trapezoid_integral():
    freq = np.logspace(2, 9, 141)
    density = 1e-7 / np.sqrt(1 + (freq / 1e6) ** 2) + 3e-8 * np.sqrt(1e4 / freq)
    powers = noise.band_powers(freq, density, 1 << 16, 0.5e-9)        # Nyquist 1 GHz: the whole band
    assert powers.sum() == pytest.approx(integrate(freq, density), rel=1e-9)
    assert noise.total_power(freq, density) == pytest.approx(integrate(freq, density), rel=1e-12)
    below = noise.band_powers(freq, density, 4096, 1e-9)             # Nyquist 500 MHz
    assert below.sum() == pytest.approx(noise.total_power(freq, density, 500e6), rel=1e-9)


def test_white_band_gives_its_rms():
    # 20 nV/rtHz from 1 to 51 MHz: 20e-9 * sqrt(50e6) = 141.4 uV rms.
    freq = np.array([0.999e6, 1e6, 51e6, 51.001e6])
    density = np.array([0, 20e-9, 20e-9, 0])
    powers = noise.band_powers(freq, density, 4096, DT)
    assert math.sqrt(powers.sum()) == pytest.approx(141.4e-6, rel=1e-3)
    records = noise.series(powers, 4096, 400, np.random.default_rng(1))
    assert records.std() == pytest.approx(141.4e-6, rel=0.01)
    # The band's power sits in its bins: nothing below 1 MHz.
    spectrum = np.abs(np.fft.rfft(records, axis=-1)) ** 2
    assert spectrum[:, 1:4].sum() < 1e-6 * spectrum.sum()


def test_series_is_seeded_and_rejects_a_wrong_bin_count():
    powers = np.ones(513) * 1e-12
    a = noise.series(powers, 1024, 3, np.random.default_rng(7))
    b = noise.series(powers, 1024, 3, np.random.default_rng(7))
    assert np.array_equal(a, b)
    with pytest.raises(ValueError):
        noise.series(powers[:-1], 1024, 3, np.random.default_rng(7))


def test_slow_white_noise_through_a_known_pulse_gives_width_rms_over_gain():
    # White noise from 100 Hz to 20 kHz is a constant offset over a 4 us record (it all falls in bin 0),
    # so an instantaneous discriminator fires when peak + offset > v_trip: width = rms / (peak per charge).
    n, rms = 4096, 1e-3
    freq = np.array([100.0, 20e3])
    density = np.full(2, rms / math.sqrt(20e3 - 100))
    powers = noise.band_powers(freq, density, n, DT)
    t = np.arange(n) * DT
    x = np.clip((t - 1e-6) / 200e-9, 0, None)
    unit = 50e-3 / 1e-15 * x * np.exp(1 - x)          # 50 mV/fC, peak at 200 ns
    d = disc.Disc(tau=0.0, v_trip=0.05, v_fall=0.045, delay=0.0, spread=0.0)
    charges = np.linspace(1e-15 - 3 * 0.02e-15, 1e-15 + 3 * 0.02e-15, 25)    # sigma = 1 mV / 50 mV/fC
    rng = np.random.default_rng(3)
    hits = []
    for q in charges:
        y = q * unit[800:2100] + noise.series(powers, n, 400, rng)[:, 800:2100]
        hits.append(int(disc.count(y, d, DT, 200, 1240)[0].sum()))
    fit = scurve.erf_fit(charges, hits, 400)
    assert fit.sigma == pytest.approx(0.02e-15, rel=0.06)
    assert fit.mid == pytest.approx(1e-15, abs=0.005e-15)


# ---- discriminator

def test_lowpass_of_a_step_is_one_minus_exp():
    x = np.zeros(2000)
    x[100:] = 1.0
    y = disc.lowpass(x, DT, 50e-9)
    assert y[100 + 50] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert y[100 + 200] == pytest.approx(1 - math.exp(-4), abs=0.01)
    assert y[50] == pytest.approx(0, abs=1e-9)                       # nothing wraps from the end
    assert np.array_equal(disc.lowpass(x, DT, 0), x)


def test_count_fires_inside_the_window_only_and_flags_high_at_opening():
    d = disc.Disc(tau=0.0, v_trip=0.05, v_fall=0.04, delay=20e-9, spread=0.0)
    y = np.zeros((4, 1000))
    y[0, 300:400] = 0.06          # inside the window (opens at 200, closes at 800)
    y[1, 850:900] = 0.06          # after it
    y[2, 300:400] = 0.045         # between v_fall and v_trip: never rises
    y[3, 150:250] = 0.06          # rises before the window opens (decision at 170 + 20 ns delay): high at opening
    hits, high = disc.count(y, d, DT, 200, 800)
    assert hits.tolist() == [True, False, False, False]
    assert high.tolist() == [False, False, False, True]
    # Hysteresis: a row that dips below v_trip but stays above v_fall does not rise twice, and counts once.
    z = np.zeros((1, 1000))
    z[0, 300:320] = 0.06
    z[0, 320:340] = 0.045
    z[0, 340:360] = 0.06
    assert disc.count(z, d, DT, 200, 800)[0].tolist() == [True]


def synthetic_transient(truth, charges, spacing=3e-6, first=2e-6, vdd=1.8):
    """v(out) of CR-RC pulses (50 mV/fC, 200 ns) and the hit that a known Disc makes of it."""
    t = np.arange(0, first + spacing * len(charges), DT)
    out = np.full_like(t, 0.65)
    for k, q in enumerate(charges):
        x = np.clip((t - first - k * spacing) / 200e-9, 0, None)
        out += q * 50e-3 / 1e-15 * x * np.exp(1 - x)
    y = disc.lowpass(out - 0.65, DT, truth.tau)
    state, hit = False, np.zeros_like(t)
    for k in range(t.size):
        state = y[k] > (truth.v_fall if state else truth.v_trip)
        hit[k] = vdd if state else 0.0
    lag = int(round(truth.delay / DT))
    hit = np.concatenate([np.zeros(lag), hit[:t.size - lag]])
    return t, out, hit, [first + k * spacing for k in range(len(charges))]


def test_fit_recovers_a_known_discriminator():
    truth = disc.Disc(tau=30e-9, v_trip=0.055, v_fall=0.048, delay=25e-9, spread=0.0)
    charges = [1.0e-15, 1.05e-15, 1.1e-15, 1.15e-15, 1.2e-15, 1.3e-15, 1.6e-15, 2e-15]
    t, out, hit, starts = synthetic_transient(truth, charges)
    fitted = disc.fit(t, out, hit, starts, 3e-6, 1.8, baseline_from=1.5e-6)
    assert fitted.tau == pytest.approx(30e-9, abs=4e-9)
    assert fitted.v_trip == pytest.approx(0.055, abs=0.001)
    assert fitted.delay == pytest.approx(25e-9, abs=4e-9)
    assert fitted.v_trip - fitted.v_fall == pytest.approx(0.007, abs=0.002)


def test_fit_needs_pulses_on_both_sides_of_the_threshold():
    truth = disc.Disc(tau=30e-9, v_trip=0.055, v_fall=0.048, delay=25e-9, spread=0.0)
    t, out, hit, starts = synthetic_transient(truth, [1.3e-15, 1.6e-15, 2e-15])     # every pulse fires
    with pytest.raises(disc.Unfit):
        disc.fit(t, out, hit, starts, 3e-6, 1.8, baseline_from=1.5e-6)
    hit[int(2e-6 / DT) - 5:int(2e-6 / DT) + 5] = 1.8                                    # hit high at a pulse
    with pytest.raises(disc.Unfit):
        disc.fit(t, out, hit, starts, 3e-6, 1.8, baseline_from=1.5e-6)


# ---- erf fit

def expected_counts(charges, mid, sigma, n):
    return np.round(n * scurve.phi((np.asarray(charges) - mid) / sigma)).astype(int)


@pytest.mark.parametrize("mid, sigma", [(8000.0, 150.0), (500.0, 300.0)])
def test_erf_fit_recovers_mid_and_width_in_either_charge_order(mid, sigma):
    charges = mid + np.linspace(-3, 3, 25) * sigma
    counts = expected_counts(charges, mid, sigma, 100000)
    for order in (slice(None), slice(None, None, -1)):
        fit = scurve.erf_fit(charges[order], counts[order], 100000)
        assert fit.mid == pytest.approx(mid, abs=0.002 * sigma)
        assert fit.sigma == pytest.approx(sigma, rel=0.002)


def test_erf_fit_of_binomial_counts_within_its_error():
    rng = np.random.default_rng(11)
    charges = 7600 + np.linspace(-3, 3, 25) * 170
    counts = rng.binomial(500, scurve.phi((charges - 7600) / 170))
    fit = scurve.erf_fit(charges, counts, 500)
    assert fit.sigma_error / fit.sigma == pytest.approx(0.015, abs=0.005)       # a few % at most, as planned
    assert abs(fit.sigma - 170) < 3 * fit.sigma_error
    assert abs(fit.mid - 7600) < 3 * fit.mid_error
    assert not abs(fit.sigma - 340) < 0.1 * 340 and not abs(fit.sigma - 85) < 0.1 * 85     # factor 2 is caught


def test_erf_fit_rejects_counts_without_tails_or_garbled_counts():
    charges = np.linspace(0, 10, 11)
    with pytest.raises(scurve.Unfitted):
        scurve.erf_fit(charges, np.full(11, 250), 500)          # flat: no S-curve
    with pytest.raises(scurve.Unfitted):
        scurve.erf_fit(charges, np.arange(11) * 60, 500)         # more hits than injections
    with pytest.raises(scurve.Unfitted):
        scurve.erf_fit(charges[:3], [0, 250, 500], 500)          # too few steps


# ---- decks and simulation output

def test_top_level_drops_the_listed_cells_and_keeps_the_wire_loads():
    text = decks.top_level()
    assert ".subckt channel" in text
    for cell in decks.CELLS:
        assert not any(line.startswith(".include") and f"{cell}.spice" in line for line in text.splitlines())
    assert f".include {os.path.join(ROOT, 'cells', 'wireloads.spice')}" in text


def test_views_name_extracted_and_schematic_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* csa, extracted by Magic\n.subckt csa a\n.ends\n* disc\n"
                       ".subckt disc a\n.ends\n")
    assert decks.views(str(netlist)) == "extracted: csa; schematic: disc"
    netlist.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        decks.views(str(netlist))


def test_fill_raises_on_a_field_without_value():
    assert decks.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(KeyError):
        decks.fill("a @X@ @Y@", {"X": 1})


def test_failure_lines_are_found():
    assert spice.failures("Note: all fine\nCircuit: x\n") == []
    assert spice.failures("Error: -8760.29 out of range for sqrt\n") == ["Error: -8760.29 out of range for sqrt"]
    assert spice.failures("doAnalyses: TRAN:  Timestep too small\n")


def test_run_fails_on_a_missing_output_and_on_an_error(tmp_path):
    deck = tmp_path / "quiet.spice"
    deck.write_text("quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    spice.run(str(deck))
    with pytest.raises(spice.SimulationFailed):
        spice.run(str(deck), ["never.dat"])
    broken = tmp_path / "broken.spice"
    broken.write_text("broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationFailed):
        spice.run(str(broken))


def test_garbled_or_missing_twoport_data_fails(tmp_path):
    good = "frequency y11_re y11_im y21_re y21_im\n1e2 1 2 3 4\n1e3 1 2 3 4\n"
    (tmp_path / "a.dat").write_text(good)
    (tmp_path / "b.dat").write_text("frequency y12_re y12_im y22_re y22_im\n1e2 1 2 3\n1e3 1 2 3 4\n")
    with pytest.raises(Unmeasurable):
        twoport(str(tmp_path), "a.dat", "b.dat")
    with pytest.raises(Unmeasurable):
        twoport(str(tmp_path), "a.dat", "missing.dat")


def test_command_exits_non_zero_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.run"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stdout
