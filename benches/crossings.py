"""The crossings of the specification's ranges that CI leaves out (architecture: corners); writes doc/crossings.md.

    python3 benches/crossings.py [-j CORES]        (`make crossings`)
    python3 benches/crossings.py --report          the record from the runs already in build/crossings, without
                                                   simulating; a section whose run is not there is written as not run

Runs each block's benches (rcheck for the feedback, pulse, loop and noise for the CSA, inject for the injector,
disc for the discriminator, startup, startup_slow and precharge for the bias and the pre-charge switch), the
linearity and threshold benches, the whole channel (the channel bench with the sequencer, and the model) and the supply
bench, through `signoff sim`, so that every row judged at every corner is measured at every crossing, at:
  - the corners of benches/crossings.toml (the channel's configuration plus seven crossings of process, supply,
    temperature and passives and two with the analog and digital supplies apart), on the views that
    signoff/channel.toml names (extracted where a block is drawn);
  - the two CI extremes, ss_cold and ff_hot, with the res_xhigh_po temperature coefficient that ngspice drops
    (design review R7), on schematics: copies of cells/ and benches/ in build/crossings/ with every xhigh_po
    body scaled by R(T)/R(25 C) from the kit's model (tc1 = -1.47e-3 - 5e-7*rs /K, tc2 = 2.7e-6 /K^2, rs the
    corner's sheet resistance), the benches' read-out copies of Rb included.
signoff judges every row; this script only runs it and writes its row lines and per-corner values into
doc/crossings.md, misses and failed runs included (signoff names each failed run in its row lines). It exits
non-zero when a signoff sim exits non-zero (after writing the record) or leaves no values at all.
"""

import csv
import datetime
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCHES = ["rcheck", "pulse", "loop", "noise", "inject", "linearity", "threshold", "disc", "startup", "startup_slow",
           "channel", "model", "precharge", "supply"]
CROSSINGS = ["ss_hot_low", "ff_cold_high", "ff_hot_low", "ss_cold_rclow", "ff_rchigh", "ss_hot_low_rclow",
             "ff_hot_low_rclow", "ss_cold_vddd_high", "ff_hot_vddd_low"]
# name: (CI corner it copies, temperature in C, sheet resistance of its res corner in ohm/sq)
TC_CORNERS = {"ss_cold_tc": ("ss_cold", -40.0, 2300.0), "ff_hot_tc": ("ff_hot", 85.0, 1700.0)}
XHIGH = re.compile(r"(sky130_fd_pr__res_xhigh_po_0p35\b[^\n]*?\bl=)([0-9.]+)")
LEFF_OFFSET = 0.0592  # um: the kit's leff = l - 0.0592 for res_xhigh_po


def tc_factor(temp, sheet):
    """R(temp) / R(25 C) of the kit's xhigh_po body."""
    tc1, tc2, dt = -1.47e-3 - 5e-7 * sheet, 2.7e-6, temp - 25.0
    return 1 + tc1 * dt + tc2 * dt * dt


def scale_lengths(text, factor):
    """Every res_xhigh_po_0p35 instance with its effective length (l - 0.0592 um) scaled by factor."""
    return XHIGH.sub(lambda m: f"{m.group(1)}{(float(m.group(2)) - LEFF_OFFSET) * factor + LEFF_OFFSET:.4f}", text)


def tc_config(name, corner, temp, sheet):
    """Writes build/crossings/NAME/ (scaled cells and benches) and its configuration; returns the latter's path."""
    folder = os.path.join("build", "crossings", name)
    shutil.rmtree(folder, ignore_errors=True)
    factor = tc_factor(temp, sheet)
    for part in ("cells", "benches"):
        os.makedirs(os.path.join(folder, part))
        for entry in sorted(os.listdir(part)):
            source = os.path.join(part, entry)
            if os.path.isfile(source):
                with open(source) as stream:
                    text = stream.read()
                with open(os.path.join(folder, part, entry), "w") as stream:
                    stream.write(scale_lengths(text, factor) if entry.endswith(".spice") else text)
    with open("signoff/channel.toml") as stream:
        config = stream.read()
    config = config.replace('"cells/{cell}.spice"', f'"{folder}/cells/{{cell}}.spice"')
    config = re.sub(r'deck = "benches/', f'deck = "{folder}/benches/', config)
    with open("signoff/channel.limits.toml") as stream:
        locked = stream.read()
    block = re.search(r'\[\[corner\]\]\nname = "%s"\n(.*?)(?=\n\n)' % corner, locked, re.S)
    if not block:
        raise SystemExit(f"crossings.py: no corner {corner} in signoff/channel.limits.toml")
    config += f'\n# R(T)/R(25 C) = {factor:.4f} on every xhigh_po (benches/crossings.py)\n[[corner]]\nname = "{name}"\n{block.group(1)}\n'
    path = os.path.join(folder, "crossings.toml")
    with open(path, "w") as stream:
        stream.write(config)
    return path, factor


def simulate(config, corners, out, cores, schematic=False, report=False):
    """One signoff sim of every bench at the given corners: (its row lines, its figure lines, values.csv rows,
    its exit code); with report, the same read from an earlier run's files, or None where there are none."""
    values_path = os.path.join(out, "spec", "values.csv")
    if report:
        if not os.path.exists(out + ".log"):
            return None
        with open(out + ".log") as stream:
            log = stream.read()
        code = 0
    else:
        command = ["signoff", "sim", config, *BENCHES, "--corner", ",".join(corners), "--samples", "0",
                   "-j", str(cores), "--out", out] + (["--schematic"] if schematic else [])
        print("$ " + " ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        log, code = done.stdout + done.stderr, done.returncode
        with open(out + ".log", "w") as stream:
            stream.write(log)
    rows = [line for line in log.splitlines() if line.startswith("row ")]
    figures = [line for line in log.splitlines() if re.match(r"^\w+ [\w,]+: ", line)]
    if not os.path.exists(values_path):
        if report:                                   # the log outlived its run folder: its lines alone
            stamp = datetime.datetime.fromtimestamp(os.path.getmtime(out + ".log")).strftime("%Y-%m-%d %H:%M")
            return rows, figures, None, 0, stamp
        print(log[-3000:])
        raise SystemExit(f"crossings.py: signoff sim left no values (exit {code}); its output is in {out}.log")
    with open(values_path) as stream:
        values = list(csv.DictReader(stream))
    if not values:
        raise SystemExit(f"crossings.py: {values_path} holds no value")
    return rows, figures, values, code, None


def table(values, corners):
    """Markdown: one line a row, one column a corner; where a bench prints several values of a row at one
    corner (levels, ramps), least..greatest."""
    by_row = {}
    for value in values:
        by_row.setdefault((value["row"], value["unit"]), {}).setdefault(value["where"], []).append(float(value["value"]))

    def cell(numbers):
        low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
        return low if low == high else f"{low}..{high}"

    lines = ["| row | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for (row, unit), where in by_row.items():
        lines.append(f"| {row} | {unit} | " + " | ".join(cell(where[c]) if c in where else "" for c in corners) + " |")
    return lines


def main(argv):
    cores = int(argv[argv.index("-j") + 1]) if "-j" in argv else 4
    report = "--report" in argv
    os.chdir(ROOT)
    os.makedirs("build/crossings", exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff", "layout"],
                           capture_output=True, text=True).stdout.strip()
    # The commit of the runs: written when they are made, read back by --report.
    stamp_path = "build/crossings/commit.txt"
    if report:
        made = open(stamp_path).read().strip() if os.path.exists(stamp_path) else "a commit not recorded"
    else:
        made = commit + (" with uncommitted changes in cells, benches, signoff or layout" if dirty else "")
        with open(stamp_path, "w") as stream:
            stream.write(made + "\n")
    sections = []
    run = simulate("benches/crossings.toml", CROSSINGS, "build/crossings/corners", cores, report=report)
    sections.append(("Crossings of process, supplies, temperature and passives",
                     "The views that signoff/channel.toml names (extracted where a block is drawn).", CROSSINGS, run))
    for name, (corner, temp, sheet) in TC_CORNERS.items():
        # --report simulates nothing, so it writes no scaled copies: the factor alone names the section.
        config, factor = (None, tc_factor(temp, sheet)) if report else tc_config(name, corner, temp, sheet)
        run = simulate(config, [name], f"build/crossings/{name}.run", cores, schematic=True, report=report)
        sections.append((f"{corner} with the xhigh_po temperature coefficient ({name})",
                         f"Schematics; every xhigh_po body, Rf and Rb and the benches' read-out copies included, scaled "
                         f"by R({temp:g} C)/R(25 C) = {factor:.4f} (rs = {sheet:g} ohm/sq).", [name], run))
    codes = [run[3] for *_, run in sections if run]
    text = ["# Crossings", "",
            "Generated by `make crossings` (benches/crossings.py), which runs `signoff sim` on the benches below and",
            "copies signoff's own row lines and values here; nothing in this file is judged by the script."
            + (" Written with `--report` from the runs in build/crossings." if report else ""),
            (f"Written on {datetime.date.today().isoformat()} at commit {commit}, from runs made at {made}; each section "
             "gives its run's date."
             if report else f"Run on {datetime.date.today().isoformat()} from commit {commit}"
             + (" with uncommitted changes in cells, benches, signoff or layout." if dirty else ".")),
            f"Benches: {', '.join(BENCHES)}. Corners: benches/crossings.toml; the temperature-coefficient runs are",
            "described in benches/crossings.py.", ""]
    for title, view, corners, run in sections:
        if run is None:
            text += [f"## {title}", "", view, "", "Not run: this record was written with `--report` before these runs were made.", ""]
            continue
        rows, figures, values, _, stamp = run
        text += [f"## {title}", "", view, ""]
        if values is None:
            text += [f"From the log of a run written {stamp} (build/crossings), whose run folder was emptied by a later",
                     "run that did not finish: signoff's own lines only, no table."]
        else:
            text += table(values, corners)
        text += ["", "signoff's row lines (a run that failed is named there and has no value in the table):", "", "```"]
        text += rows + ["```", "", "Every figure the benches printed:", "", "```"] + figures + ["```", ""]
    with open("doc/crossings.md", "w") as stream:
        stream.write("\n".join(text))
    print("wrote doc/crossings.md")
    if any(codes):
        raise SystemExit(f"crossings.py: a signoff sim exited non-zero ({codes}); see build/crossings/*.log")


if __name__ == "__main__":
    main(sys.argv)
