"""The MIMs' extraction excess (design review R19) on the loop's gain and peaking, by the textbook loop.

    python3 -m model.mim_scale MIM_LOG MODEL_RUN CORNER [CORNER ...]
    (MIM_LOG: the output of make mim; MODEL_RUN: a model bench's folder, build/signoff/channel.sim.model)

The model bench prints, at each corner, the loop's figures from the extracted core's two-ports (gm, the
amplifier's gain a0, Ct, CL, Rf, Cf) and the transistors' 1 fC pulse. The extraction counts each MIM's plates
twice (make mim); silicon has Cf with its bridges' share less (Cf taken as the eight 8.8 um bridges in series,
so lower by their excess in % at the kit's capacitor corner that the run's header.spice includes), CL less the
22 um device's excess and Ct less Cinj's, in fF. The textbook loop
(model/loop.py, ideal_twoports) gives the 1 fC pulse of each set; the transistors' figures times the ratio are
the silicon's estimate. Nothing is taken from or put into a netlist.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.measure import Unmeasurable, pulse
from model import loop
from model.run import DT, RECORD, T_INJECT

LOOP = ("gm_ms", "a0_db", "ct_pf", "cl_pf", "rf_mohm", "cf_ff", "gain_tran_mv_fc", "peaking_tran_ns")
CAPS = {"nom": "", "high": "cap_high_", "low": "cap_low_"}   # the kit's capacitor corners, as make mim names them
EXCESS = ("mim_22_beside_ff", "mim_2p09_beside_ff", *(f"mim_8p8_{infix}excess_pct" for infix in CAPS.values()))


def figures(text, names):
    """{name: number} for each of names printed once as 'name = number'; missing, repeated or unread is an error."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        if name in names:
            if name in found:
                raise Unmeasurable(f"{name} printed twice")
            try:
                found[name] = float(number)
            except ValueError:
                raise Unmeasurable(f"{name} = {number} is not a number") from None
            if not math.isfinite(found[name]):
                raise Unmeasurable(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise Unmeasurable(f"not printed: {', '.join(missing)}")
    return found


def caps(header):
    """The kit's capacitor corner (nom, high or low) of a run, from the parameter file its header includes."""
    found = set(re.findall(r"parameters_cap_(\w+)\.spice", header))
    if len(found) != 1 or not found <= set(CAPS):
        raise Unmeasurable(f"the header includes capacitor parameters {sorted(found)}, not one of {', '.join(CAPS)}")
    return found.pop()


def textbook_pulse(gm, a0_db, ct, cl, rf, cf):
    """(gain mV/fC, peaking ns) of the textbook loop's 1 fC pulse (SI units in)."""
    amplifier, feedback = loop.ideal_twoports([1.0, 1e9], gm, ct, cl, rf, cf, gout=gm / 10 ** (a0_db / 20))
    t = np.arange(RECORD) * DT
    v = loop.response(amplifier + feedback, loop.trapezoid(RECORD, DT, T_INJECT, 1e-15), DT)
    gain, peaking, _ = pulse(t, v, T_INJECT, 1e-15)
    return gain, peaking


def silicon(run, excess, cap):
    """The loop's figures as extracted and as in silicon (SI units): Cf over (1 + the bridge's excess at the
    capacitor corner cap), CL and Ct less their MIMs' excess."""
    extracted = (run["gm_ms"] * 1e-3, run["a0_db"], run["ct_pf"] * 1e-12, run["cl_pf"] * 1e-12,
                 run["rf_mohm"] * 1e6, run["cf_ff"] * 1e-15)
    gm, a0, ct, cl, rf, cf = extracted
    return extracted, (gm, a0, ct - excess["mim_2p09_beside_ff"] * 1e-15, cl - excess["mim_22_beside_ff"] * 1e-15,
                       rf, cf / (1 + excess[f"mim_8p8_{CAPS[cap]}excess_pct"] / 100))


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    excess = figures(Path(argv[1]).read_text(), EXCESS)
    print(f"mim_scale: the textbook loop's 1 fC pulse from the model bench's figures (extracted core, {argv[2]}), "
          f"and with Cf / (1 + the 8.8 um MIM's excess), CL - {excess['mim_22_beside_ff']:.2f} fF, "
          f"Ct - {excess['mim_2p09_beside_ff']:.2f} fF (make mim); silicon = transistors x the loop's ratio")
    for corner in argv[3:]:
        folder = Path(argv[2]) / "spec/model" / corner
        run = figures((folder / "command.log").read_text(), LOOP)
        cap = caps((folder / "header.spice").read_text())
        extracted, real = silicon(run, excess, cap)
        print(f"{corner}: capacitors {cap}, Cf / {1 + excess[f'mim_8p8_{CAPS[cap]}excess_pct'] / 100:.4f}")
        (g_ext, p_ext), (g_si, p_si) = textbook_pulse(*extracted), textbook_pulse(*real)
        for name, value in (("gain_loop_ext_mv_fc", g_ext), ("gain_loop_si_mv_fc", g_si),
                            ("gain_change_pct", (g_si / g_ext - 1) * 100),
                            ("gain_si_mv_fc", run["gain_tran_mv_fc"] * g_si / g_ext),
                            ("peaking_loop_ext_ns", p_ext), ("peaking_loop_si_ns", p_si),
                            ("peaking_change_pct", (p_si / p_ext - 1) * 100),
                            ("peaking_si_ns", run["peaking_tran_ns"] * p_si / p_ext)):
            print(f"{corner}_{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (Unmeasurable, ValueError, OSError) as error:
        print(f"mim_scale: {error}", file=sys.stderr)
        sys.exit(1)
