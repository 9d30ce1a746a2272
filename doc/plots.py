"""The datasheet's plots (doc/datasheet.md), from the runs that `signoff sim` leaves in build/signoff/.

    plot_pulse.png   the CSA output for a 2 fC current pulse at tt, ss_cold, ff_hot (pulse bench, transistors)
    plot_noise.png   the output noise density at tt and its largest blocks, with the ENC (noise bench, transistors)
    plot_scurve.png  the S-curves at tt, ss_cold, ff_hot and their erf fits (model bench: the Python model)

`make plots` runs, from the project's root,

    signoff sim signoff/channel.toml pulse noise --corner tt,ss_cold,ff_hot --samples 0
    signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot --samples 0
    python3 doc/plots.py [--sim DIR] [--model DIR] [--out DIR] [pulse] [noise] [scurve]

The figures come from benches/measure.py and model/scurve.py as the benches compute them, and must agree with
what the run's own log printed (post.log, command.log), so that a plot can't show data from another run. The
captions go to stdout and to doc/plots.txt. Any missing or garbled run folder or file stops the script
(exit 1) before it draws anything.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from benches.measure import Unmeasurable, column, contributors, enc, integrate, one, pulse, read_pairs, read_table  # noqa: E402
from model import scurve  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BEFORE = 200e-9            # s: the baseline window ahead of the injection, passed to measure.pulse as well
SHOWN = (-200e-9, 2.5e-6)  # s around the injection on the pulse plot
BLOCKS = 4                 # the noise plot's largest blocks (together 99.9 % of the power at tt)
NAMES = {"xcsa": "CSA", "xfb": "feedback", "xdet": "detector leakage", "xbias": "bias", "xdisc": "disc",
         "xinj": "injector", "xlev": "tester levels"}
# The runs' inputs: a change here that is not committed is named in the captions.
INPUTS = ("cells", "benches", "layout", "model", "rtl", "signoff")


def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise Unmeasurable(f"{folder} is missing: no {bench} run at {corner} in {run}")
    return folder


def agree(found, logged, name, folder):
    """A figure computed here against the one the run's log printed (6 digits)."""
    if abs(found - logged) > 1e-4 * abs(logged):
        raise Unmeasurable(f"{folder}: {name} is {found:.6g} from the data but {logged:.6g} in the run's log: "
                           "the data is not from the run that signoff measured")


def pulse_curve(folder):
    """(time from the injection in ns, output over its baseline in mV, gain in mV/fC, peaking time in ns) of the
    pulse bench's run in one corner folder."""
    timing = read_pairs(os.path.join(folder, "pulse.txt"))
    table = read_table(os.path.join(folder, "pulse.dat"))
    time, volts, t0 = column(table, "time"), column(table, "v(out)"), one(timing, "t0")
    gain, peaking, _ = pulse(time, volts, t0, one(timing, "charge"), before=BEFORE)
    logged = read_pairs(os.path.join(folder, "post.log"))
    agree(gain, one(logged, "gain_mv_fc"), "gain_mv_fc", folder)
    agree(peaking, one(logged, "peaking_ns"), "peaking_ns", folder)
    baseline = np.mean(volts[(time >= t0 - BEFORE) & (time <= t0)])
    shown = (time >= t0 + SHOWN[0]) & (time <= t0 + SHOWN[1])
    return (time[shown] - t0) * 1e9, (volts[shown] - baseline) * 1e3, gain, peaking


def block_spectra(table, count):
    """({block: share of the output noise power}, {block: output noise density in V/rtHz} of the `count`
    largest blocks), summed over their devices as measure.contributors groups them. contributors gives a device's share of a band's power; over a one-point
    band it gives the share at that frequency. Each device is looked up in its own columns (named after it),
    and the block's power so found must be contributors' share of it over the whole band."""
    freq, total = column(table, "frequency"), column(table, "onoise_spectrum")
    devices, shares = contributors(table)
    flat = np.array([0.0, 1.0])
    found = {}
    for block in list(shares)[:count]:
        power = np.zeros_like(freq)
        for device in (key for key in devices if key.split(".")[0] == block):
            named = re.compile(r"\." + re.escape(device) + r"(?=[._]|$)")
            own = {name: table[name] for name in table if name.startswith("onoise") and named.search(name)}
            for k in range(freq.size):
                one_point = {"frequency": flat, "onoise_spectrum": np.full(2, total[k])}
                one_point.update((name, np.full(2, values[k])) for name, values in own.items())
                shares_k, _ = contributors(one_point)
                if list(shares_k) != [device]:
                    raise Unmeasurable(f"noise: the columns named after {device} hold {', '.join(shares_k)}")
                power[k] += shares_k[device] * total[k] ** 2
        band = integrate(freq, np.sqrt(power)) / integrate(freq, total)
        if abs(band - shares[block]) > 1e-6 * shares[block]:
            raise Unmeasurable(f"noise: {block}'s devices add up to {band:.6g} of the power, contributors "
                               f"gives {shares[block]:.6g}")
        found[block] = np.sqrt(power)
    return shares, found


def noise_spectra(folder, count=BLOCKS):
    """(frequency, total density, {block: (share, density)} of the `count` largest blocks, ENC in e-) of the
    noise bench's run in one corner folder."""
    timing = read_pairs(os.path.join(folder, "noise.txt"))
    table = read_table(os.path.join(folder, "noise.dat"))
    waveform = read_table(os.path.join(folder, "noise_pulse.dat"))
    gain, _, _ = pulse(column(waveform, "time"), column(waveform, "v(out)"), one(timing, "t0"), one(timing, "charge"))
    freq, total = column(table, "frequency"), column(table, "onoise_spectrum")
    enc_e = enc(freq, total, gain)
    agree(enc_e, one(read_pairs(os.path.join(folder, "post.log")), "enc_e"), "enc_e", folder)
    shares, spectra = block_spectra(table, count)
    return freq, total, {block: (shares[block], spectra[block]) for block in spectra}, enc_e


def scurve_points(folder):
    """(charges in e-, hits, injections, erf fit in e-, ENC in e-) of the model bench's run in one corner folder:
    scurve.txt (lines 'CHARGE e-: HITS of INJECTIONS', model/run.py) refitted by model/scurve.py."""
    found, injections = scurve.read_points(os.path.join(folder, "scurve.txt"))
    charges, hits = np.array(found, float).T
    trials = np.full(charges.shape, float(injections))
    fit = scurve.erf_fit(charges, hits, trials)
    logged = read_pairs(os.path.join(folder, "command.log"))
    # scurve.txt gives the charges to 0.1 e-: the refit agrees with the run's own fit to well within 1 %.
    for name, value in (("mid_e", fit.mid), ("width_e", fit.sigma)):
        if abs(value - one(logged, name)) > 0.01 * abs(one(logged, name)):
            raise Unmeasurable(f"{folder}: {name} refits to {value:.6g}, the run's log says {one(logged, name):.6g}")
    return charges, hits, trials, fit, one(logged, "enc_e")


def view(run):
    """What the run simulated, from its netlists/: NAME.schematic.spice from the schematic, NAME.spice extracted."""
    folder = os.path.join(run, "netlists")
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    drawn = [name[:-6] for name in names if name.endswith(".spice") and not name.endswith(".schematic.spice")]
    schematic = [name[:-16] for name in names if name.endswith(".schematic.spice")]
    if not drawn + schematic:
        raise Unmeasurable(f"{folder} lists no netlist: can't tell the run's view")
    parts = [f"{', '.join(drawn)} from their extracted layouts"] if drawn else []
    parts += [f"{', '.join(schematic)} from their schematics"] if schematic else []
    return "; ".join(parts)


def commit():
    """The short commit and the inputs that differ from it."""
    git = lambda *args: subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True, check=True).stdout
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = sorted({line[3:].split("/")[0] for line in git("status", "--porcelain", "--", *INPUTS).splitlines()})
    except (OSError, subprocess.CalledProcessError) as error:
        raise Unmeasurable(f"git can't name the commit: {error}") from None
    return head + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")


def caption(png, what, bench, corners, run, source):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "spec", bench)), datetime.timezone.utc)
    return (f"{png}: {what}. {source}; bench {bench} at {', '.join(corners)}; {view(run)}; tree at commit {commit()}; "
            f"run {os.path.relpath(run, ROOT)} of {stamp:%Y-%m-%d %H:%M} UTC.")


def draw_pulse(plt, curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (t_ns, mv, gain, peaking) in curves.items():
        axes.plot(t_ns, mv, label=f"{corner}: {gain:.1f} mV/fC, peak at {peaking:.0f} ns")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set(xlabel="time from the injection (ns)", ylabel="CSA output over its baseline (mV)",
             title="CSA output, 2 fC from the 1 pF detector (1 nA)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_noise(plt, spectra, path):
    freq, total, blocks, enc_e = spectra
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(freq, total, color="black", linewidth=2.5, label="total")
    for block, (share, density) in blocks.items():
        axes.loglog(freq, density, label=f"{NAMES.get(block, block)} ({block}), {share * 100:.1f} %")
    axes.set(xlabel="frequency (Hz)", ylabel="output noise density (V/rtHz)",
             title=f"Output noise at tt: ENC {enc_e:.0f} e- rms (1 pF, 1 nA)")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_scurve(plt, curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (charges, hits, trials, fit, enc_e) in curves.items():
        dots = axes.plot(charges, hits / trials, "o", markersize=3)[0]
        fine = np.linspace(charges.min(), charges.max(), 300)
        axes.plot(fine, scurve.phi((fine - fit.mid) / fit.sigma), color=dots.get_color(),
                  label=f"{corner}: mid {fit.mid:.0f} e-, width {fit.sigma:.0f} e- (ENC {enc_e:.0f})")
    axes.set(xlabel="injected charge (e-)", ylabel="hit fraction",
             title="S-curves of the model at one threshold, with their erf fits", ylim=(-0.03, 1.3),
             yticks=np.linspace(0, 1, 6))
    axes.legend(fontsize="small", loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="The datasheet's plots from signoff's runs.")
    parser.add_argument("plots", nargs="*", help="pulse, noise, scurve (all three if none is named)")
    parser.add_argument("--sim", default=os.path.join(ROOT, "build/signoff/channel.sim.pulse+noise"),
                        help="the run of `signoff sim signoff/channel.toml pulse noise`")
    parser.add_argument("--model", default=os.path.join(ROOT, "build/signoff/channel.sim.model"),
                        help="the run of `signoff sim signoff/channel.toml model`")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    wanted = args.plots or ["pulse", "noise", "scurve"]
    if set(wanted) - {"pulse", "noise", "scurve"}:
        parser.error(f"no plot {', '.join(sorted(set(wanted) - {'pulse', 'noise', 'scurve'}))}")
    # Everything is read and checked before anything is drawn.
    made = []
    if "pulse" in wanted:
        curves = {corner: pulse_curve(corner_folder(args.sim, "pulse", corner)) for corner in CORNERS}
        made.append(("plot_pulse.png", draw_pulse, curves, caption(
            "plot_pulse.png", "CSA output for a 2 fC current pulse, baseline subtracted; legend: peak gain and "
            "peaking time (benches/measure.py)", "pulse", CORNERS, args.sim, "Transistors in ngspice")))
    if "noise" in wanted:
        spectra = noise_spectra(corner_folder(args.sim, "noise", "tt"))
        made.append(("plot_noise.png", draw_noise, spectra, caption(
            "plot_noise.png", f"output noise density and its {BLOCKS} largest blocks with their share of the power "
            "(benches/measure.py contributors), ENC in the title", "noise", ["tt"], args.sim,
            "Transistors in ngspice (.noise)")))
    if "scurve" in wanted:
        curves = {corner: scurve_points(corner_folder(args.model, "model", corner)) for corner in CORNERS}
        made.append(("plot_scurve.png", draw_scurve, curves, caption(
            "plot_scurve.png", "hit fraction against injected charge and the erf fits (model/scurve.py); width "
            "against the ENC of the same corner's .noise", "model", CORNERS, args.model,
            "The Python model (model/): its closed-loop pulse, a seeded noise series with the transistors' .noise "
            "spectrum and the disc fitted to transistor transients")))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lines = ["# Generated by doc/plots.py (make plots) from the runs named below; not edited by hand."]
    for png, draw, data, text in made:
        draw(plt, data, os.path.join(args.out, png))
        print(text)
        lines.append(text)
    with open(os.path.join(args.out, "plots.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (Unmeasurable, scurve.Unfitted, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
