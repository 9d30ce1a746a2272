"""The command bench `model`: the channel's .noise spectrum through its loop and discriminator into the
tester's S-curve, at the corner that signoff sets. Run from the project's root as `python3 -m model.run`, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set (signoff sets them); prints every figure as
`name = number` and exits non-zero when a simulation or a measurement fails.

1. The whole channel (model/decks/channel.spice): operating point, .noise at `out`, a noise-free 1 fC pulse.
   enc_e = the spectrum's rms over the transistors' peak gain, as benches/noise.spice and measure.py take it.
2. The amplifier's and the feedback's two-ports in AC at that operating point (open_loop.spice,
   feedback.spice); the closed loop (model/loop.py) gives the model's 1 fC pulse: gain_model_mv_fc against
   the transistors' gain_tran_mv_fc.
3. The discriminator on the transistors (disc.spice): vth 60 mV over the baseline (about 1 fC, as the
   channel bench sets it), or the parameter vth_mv when signoff sets one (`signoff sim signoff/channel.toml
   model --at vth_mv=26,60,105,157`: SIGNOFF_VTH_MV, mV over the baseline), printed as vth_over_mv; pulses
   around the threshold; model/disc.py fits its low-pass, trip point and delay.
4. S-curve: STEPS charges over +-3 sigma around the noise-free firing charge, INJECTIONS injections each,
   the model's pulse plus a fresh seeded noise record through the disc; the erf fit gives mid_e and width_e,
   and width_error_pct = |width_e / enc_e - 1| * 100.
The leakage term of the threshold dispersion, leak_e_per_na, is Rf (the loop's DC transimpedance) over the
transistors' gain: electrons of threshold a nA of leakage (R10); the mismatch term is the dispersion bench's.
"""

import math
import os
import sys
import time

import numpy as np

from benches.measure import Unmeasurable, column, enc, one, pulse, read_pairs, read_table
from model import decks, disc, loop, noise, scurve, spice

Q_E = 1.602176634e-19
DT = 1e-9                  # the model's time step (the transistor transients' 1 ns)
RECORD = 16384             # samples a record: 16.4 us, noise bins 61 kHz apart
T_INJECT = 1e-6            # the injection's time in a model record
VTH_OVER = 0.060           # V: the threshold over the baseline, about 1 fC (as the channel bench sets it),
                           # unless signoff sets the parameter vth_mv (threshold())
FRACTIONS = (0.9, 0.96, 1.0, 1.04, 1.08, 1.12, 1.16, 1.22, 1.35, 1.6, 2.0)   # disc pulses, of the threshold / gain
SPACING = 3e-6             # s between the disc pulses (the response and its undershoot settle in ~1.5 us)
FIRST = 2e-6               # s, the first disc pulse; the baseline is taken over the 0.5 us before it
WINDOW = 1.04e-6           # s: the sequencer's shortest HIGH (1 us) and its synchroniser's two 20 ns cycles
AHEAD = 200e-9             # s of each record run through the disc before the window opens
STEPS = 25                 # charge steps over +-3 sigma
INJECTIONS = 500           # injections a step: the width's statistical error ~1.5 %
SEED = 20251225            # the noise generator's fixed seed


def need(name):
    value = os.environ.get(name)
    if not value:
        raise Unmeasurable(f"{name} is not set: run through signoff (signoff sim signoff/channel.toml model)")
    return value


def threshold():
    """The threshold over the baseline in V: the parameter vth_mv (mV) where signoff sets it (`--at vth_mv=...`
    gives SIGNOFF_VTH_MV), else VTH_OVER."""
    value = os.environ.get("SIGNOFF_VTH_MV")
    if not value:
        return VTH_OVER
    try:
        millivolts = float(value)
    except ValueError:
        raise Unmeasurable(f"SIGNOFF_VTH_MV = {value!r} is not a number of mV") from None
    if not (math.isfinite(millivolts) and millivolts > 0):
        raise Unmeasurable(f"SIGNOFF_VTH_MV = {value!r}: the threshold must lie above the baseline")
    return millivolts * 1e-3


def say(name, value, digits=6):
    if not math.isfinite(value):
        raise Unmeasurable(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def twoport(folder, first, second):
    """A two-port from the two AC runs of a deck: y11, y21 in FIRST.dat and y12, y22 in SECOND.dat."""
    a, b = read_table(os.path.join(folder, first)), read_table(os.path.join(folder, second))
    freq = column(a, "frequency")
    if freq.shape != column(b, "frequency").shape or np.any(freq != b["frequency"]):
        raise Unmeasurable(f"{first} and {second} are not on the same frequencies")
    part = lambda table, name: column(table, name + "_re") + 1j * column(table, name + "_im")
    return loop.TwoPort(freq, part(a, "y11"), part(b, "y12"), part(a, "y21"), part(b, "y22"))


def main():
    started = time.time()
    folder, header, netlist = need("SIGNOFF_DIR"), need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
    os.makedirs(folder, exist_ok=True)
    where = lambda name: os.path.join(folder, name)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vth_over = threshold()
    print(f"model at {corner}: figures named _tran, enc_e and the operating point from the transistors "
          f"({decks.views(netlist)}); the loop's figures from AC runs of its blocks; gain_model, the disc's fit, "
          "mid_e and width_e from the Python model (model/)")
    say("vth_over_mv", vth_over * 1e3)

    # 1. The whole channel: operating point, .noise spectrum, 1 fC pulse on the transistors.
    spice.run(decks.write("channel", folder, header, netlist), ["op.txt", "noise.dat", "pulse.dat", "pulse.txt"])
    op = read_pairs(where("op.txt"))
    vin, vout, vdd, vddd, ileak = one(op, "vin"), one(op, "vout"), one(op, "vdd"), one(op, "vddd"), one(op, "ileak_na")
    if abs(ileak - 1) > 0.02 or one(op, "hit") > vddd / 2 or not (0.2 < vin < vdd - 0.3 and 0.2 < vout < vdd - 0.3):
        raise Unmeasurable(f"channel: operating point out of place (in {vin:g} V, out {vout:g} V, hit "
                           f"{one(op, 'hit'):g} V, leakage {ileak:g} nA)")
    spectrum = read_table(where("noise.dat"))
    freq, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    waveform = read_table(where("pulse.dat"))
    t_tran, v_tran = column(waveform, "time"), column(waveform, "v(out)")
    timing = read_pairs(where("pulse.txt"))
    gain_tran, peaking_tran, _ = pulse(t_tran, v_tran, one(timing, "t0"), one(timing, "charge"))
    enc_e = enc(freq, density, gain_tran)
    say("ileak_na", ileak)
    say("vin_op_v", vin)
    say("vout_op_v", vout)

    # 2. The blocks' two-ports at that operating point, and the closed loop.
    fields = {"VIN": f"{vin:.9g}", "VOUT": f"{vout:.9g}"}
    spice.run(decks.write("open_loop", folder, header, netlist, **fields), ["open_op.txt", "open_in.dat", "open_out.dat"])
    spice.run(decks.write("feedback", folder, header, netlist, **fields), ["feedback_op.txt", "feedback_in.dat", "feedback_out.dat"])
    held = one(read_pairs(where("open_op.txt")), "iout_ua")
    if abs(held) > 1:
        raise Unmeasurable(f"open loop: the source holding `out` carries {held:g} uA: not the channel's operating point")
    amplifier, feedback = twoport(folder, "open_in.dat", "open_out.dat"), twoport(folder, "feedback_in.dat", "feedback_out.dat")
    figures = loop.parameters(amplifier, feedback)
    say("gm_ms", figures["gm"] * 1e3)
    say("a0_db", figures["a0_db"])
    say("ct_pf", figures["ct"] * 1e12)
    say("cl_pf", figures["cl"] * 1e12)
    say("rf_mohm", figures["rf"] * 1e-6)
    say("cf_ff", figures["cf"] * 1e15)
    say("tau_r_ns", figures["tau_r"] * 1e9)
    say("tau_f_ns", figures["tau_f"] * 1e9)
    say("r", figures["r"])
    closed = amplifier + feedback
    t_model = np.arange(RECORD) * DT
    v_model = loop.response(closed, loop.trapezoid(RECORD, DT, T_INJECT, 1e-15), DT)
    gain_model, peaking_model, undershoot_model = pulse(t_model, v_model, T_INJECT, 1e-15)
    say("gain_model_mv_fc", gain_model)
    say("gain_tran_mv_fc", gain_tran)
    say("gain_error_pct", abs(gain_model / gain_tran - 1) * 100)
    say("peaking_model_ns", peaking_model)
    say("peaking_tran_ns", peaking_tran)
    say("undershoot_model_pct", undershoot_model)
    # The leakage term of the threshold dispersion (design review R10): a pixel's leakage lifts its baseline by
    # the loop's DC transimpedance (Rf) a nA, which is this many electrons of threshold at one vth.
    say("leak_e_per_na", figures["rf"] * 1e-9 / (gain_tran * 1e12 * Q_E))

    # 3. The discriminator, fitted to the transistors' own firing.
    q_nom = vth_over / (gain_tran * 1e12)
    starts = [FIRST + k * SPACING for k in range(len(FRACTIONS))]
    sources = "\n".join(f"ip{k} in 0 dc 0 pulse(0 {fraction * q_nom / 5e-9:.6g} {start:.6g} 0.5n 0.5n 4.5n 1)"
                        for k, (fraction, start) in enumerate(zip(FRACTIONS, starts)))
    with open(where("pulses.txt"), "w") as stream:
        for fraction, start in zip(FRACTIONS, starts):
            stream.write(f"t = {start:.6g}\ncharge = {fraction * q_nom:.6g}\n")
    stop = starts[-1] + SPACING
    spice.run(decks.write("disc", folder, header, netlist, VTH=f"{vout + vth_over:.9g}", VTH_MV=f"{vth_over * 1e3:g}",
                          SPACING_US=f"{SPACING * 1e6:g}", TSTOP_US=f"{stop * 1e6:g}", PULSES=sources), ["disc.dat"])
    table = read_table(where("disc.dat"))
    fitted = disc.fit(column(table, "time"), column(table, "v(out)"), column(table, "v(hit)"), starts, SPACING, vddd,
                      baseline_from=FIRST - 0.5e-6, dt=DT)
    say("disc_tau_ns", fitted.tau * 1e9)
    say("disc_trip_mv", fitted.v_trip * 1e3)
    say("disc_hyst_mv", (fitted.v_trip - fitted.v_fall) * 1e3)
    say("disc_delay_ns", fitted.delay * 1e9)
    say("disc_fit_spread_ns", fitted.spread * 1e9)
    # The transistors' noise-free firing charge: their own 1 fC pulse through the disc's low-pass.
    grid = np.arange(t_tran[0], t_tran[-1], DT)
    before = (grid >= one(timing, "t0") - 200e-9) & (grid < one(timing, "t0"))
    unit_tran = np.interp(grid, t_tran, v_tran)
    unit_tran = disc.lowpass(unit_tran - unit_tran[before].mean(), DT, fitted.tau) / one(timing, "charge")
    say("fire_tran_e", fitted.v_trip / unit_tran.max() / Q_E)

    # 4. The S-curve.
    unit = disc.lowpass(v_model - v_model[int(round((T_INJECT - 200e-9) / DT)):int(round(T_INJECT / DT))].mean(),
                        DT, fitted.tau) / 1e-15
    bins = np.fft.rfftfreq(RECORD, DT)
    transfer = disc.transfer(bins, DT, fitted.tau)
    powers = noise.band_powers(freq, density, RECORD, DT)
    kept = powers.sum() / noise.total_power(freq, density)
    sigma_v = math.sqrt(float(np.sum(powers * np.abs(transfer) ** 2)))
    say("noise_rms_uv", math.sqrt(noise.total_power(freq, density)) * 1e6)
    say("noise_kept_pct", kept * 100)
    say("noise_disc_rms_uv", sigma_v * 1e6)
    center, spread = fitted.v_trip / unit.max(), sigma_v / unit.max()
    charges = center + np.linspace(-3, 3, STEPS) * spread
    first, last = int(round((T_INJECT - AHEAD) / DT)), int(round((T_INJECT + WINDOW) / DT)) + 1
    rng = np.random.default_rng(SEED)
    hits, opened = [], 0
    for charge in charges:
        records = noise.series(powers, RECORD, INJECTIONS, rng, transfer)[:, first:last]
        counted, high = disc.count(charge * unit[first:last] + records, fitted, DT, AHEAD / DT, (AHEAD + WINDOW) / DT)
        hits.append(int(counted.sum()))
        opened += int(high.sum())
    scurve.write_points(where("scurve.txt"), charges / Q_E, hits, INJECTIONS)
    fit = scurve.erf_fit(charges, hits, INJECTIONS)
    print(f"S-curve: {STEPS} steps of {INJECTIONS} injections, {charges[0] / Q_E:.0f}..{charges[-1] / Q_E:.0f} e-, "
          f"seed {SEED}; hits {hits[0]} .. {hits[-1]} (scurve.txt)")
    print("noise: the output noise of this time-invariant circuit is ngspice's .noise spectrum at out "
          "(transistors are silent in transient), drawn by the model as a seeded Gaussian series")
    say("open_hits", opened)
    say("enc_e", enc_e)
    say("mid_e", fit.mid / Q_E)
    say("width_e", fit.sigma / Q_E)
    say("width_stat_pct", fit.sigma_error / fit.sigma * 100)
    say("width_error_pct", abs(fit.sigma / Q_E / enc_e - 1) * 100)
    print(f"model run time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, Unmeasurable, disc.Unfit, scurve.Unfitted, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
