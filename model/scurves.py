"""The model's S-curves over the threshold range (doc/scurves.md), from a sweep of the model bench.

    python3 -m model.scurves RUN_FOLDER COMMIT CORNERS VTH_MV OUT      (`make scurves`)

RUN_FOLDER is the folder of `signoff sim signoff/channel.toml model --corner CORNERS --samples 0 --at
vth_mv=VTH_MV` (build/signoff/channel.sim.model); CORNERS and VTH_MV are the comma lists given there. Each
corner and threshold must have its run in RUN_FOLDER/spec/model/CORNER_vth_mv_V/: command.log (model/run.py's
output: its first line names the corner and the view, then vth_over_mv and the figures) and, where the model
got that far, scurve.txt (a line a charge step: "Q e-: HITS of N").

A run that finished gives its row of figures and its S-curve's points. A run that stopped on its own
`Error: ...` line (a simulation or a fit that failed at that threshold) is a result too: the record gives its
row as failed, with the reason. A run that is not there, or whose files are garbled (a figure missing, twice
or not a number, vth_over_mv or the corner not those of its folder, an S-curve line not "Q e-: HITS of N")
stops it: exit 1, and OUT is left as it was. OUT is written only when the whole record is made.
"""

import datetime
import math
import os
import re
import sys

from benches.measure import Unmeasurable
from model.scurve import read_points

CONFIG = "signoff/channel.toml"
FIGURES = ("vth_over_mv", "gain_tran_mv_fc", "mid_e", "width_e", "enc_e", "width_stat_pct", "width_error_pct")
PAIR = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
STEPS = re.compile(r"^S-curve: (\d+) steps of (\d+) injections")
FIRST = re.compile(r"^model at (\S+): .*? from the transistors \((.+?)\);")
Q_E = 1.602176634e-19


def numbers(text):
    """Comma list of positive numbers ('24,60,95') as floats, in the given order."""
    try:
        found = [float(part) for part in text.split(",")]
    except ValueError:
        raise Unmeasurable(f"'{text}' is not a comma list of numbers") from None
    if not found or not all(math.isfinite(v) and v > 0 for v in found) or len(set(found)) != len(found):
        raise Unmeasurable(f"'{text}': the thresholds must be positive and each given once")
    return found


def folder_of(run_folder, corner, vth_mv):
    """The run folder of corner and threshold: spec/model/CORNER_vth_mv_V, V as signoff writes it (60.0)."""
    base = os.path.join(run_folder, "spec", "model")
    name = re.compile(re.escape(corner) + r"_vth_mv_([0-9.eE+-]+)$")
    found = []
    for entry in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        match = name.match(entry)
        try:
            if match and abs(float(match.group(1)) - vth_mv) <= 1e-9 * vth_mv:
                found.append(os.path.join(base, entry))
        except ValueError:
            continue
    if len(found) != 1:
        raise Unmeasurable(f"{base}: {len(found)} run folders of {corner} at vth_mv={vth_mv:g} (one expected): "
                           "the sweep did not run there")
    return found[0]


def log_figures(path):
    """command.log: (the corner and the view that its first line names, {name: value} of its 'name = number'
    lines, the S-curve line's (steps, injections) or None, the reason of its 'Error: ...' line or None). A run
    that failed before its first line gives None for the corner and the view."""
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing")
    with open(path) as stream:
        lines = [line.rstrip("\n") for line in stream]
    first = FIRST.match(lines[0]) if lines else None
    figures, steps, error = {}, None, None
    for line in lines[1 if first else 0:]:
        if line.startswith("Error:"):
            error = line[len("Error:"):].strip() or "(no reason given)"
            continue
        found = STEPS.match(line)
        if found:
            steps = (int(found.group(1)), int(found.group(2)))
        if "=" not in line or line.startswith(("S-curve:", "noise:")):
            continue
        found = PAIR.match(line)
        try:
            name, value = found.group(1).lower(), float(found.group(2))
        except (AttributeError, ValueError):
            raise Unmeasurable(f"{path}: '{line.strip()}' is not 'name = number'") from None
        if not math.isfinite(value):
            raise Unmeasurable(f"{path}: {name} is not finite")
        if name in figures:
            raise Unmeasurable(f"{path}: {name} is printed twice")
        figures[name] = value
    if not first and error is None:
        raise Unmeasurable(f"{path}: the first line is not the model's 'model at CORNER: ... (VIEW); ...'")
    return (first.group(1), first.group(2)) if first else (None, None), figures, steps, error


def run(folder, corner, vth_mv):
    """One run's entry: {'vth_mv', 'view', 'error' (None if it finished), the figures, 'points', 'trials'}."""
    log = os.path.join(folder, "command.log")
    (named, view), figures, steps, error = log_figures(log)
    if named is not None and named != corner:
        raise Unmeasurable(f"{log}: a run at {named}, in the folder of {corner}")
    if "vth_over_mv" in figures and abs(figures["vth_over_mv"] - vth_mv) > 1e-5 * vth_mv:
        raise Unmeasurable(f"{log}: vth_over_mv = {figures['vth_over_mv']:g}, in the folder of vth_mv={vth_mv:g}: "
                           "the model did not take the threshold")
    entry = {"vth_mv": vth_mv, "view": view, "error": error, "points": None, "trials": None}
    scurve = os.path.join(folder, "scurve.txt")
    if error is None:
        missing = [name for name in FIGURES if name not in figures]
        if missing or steps is None:
            raise Unmeasurable(f"{log}: neither an Error line nor the figures {', '.join(missing or ['S-curve:'])}: "
                               "the run did not finish")
        if figures["gain_tran_mv_fc"] <= 0 or not 0 < figures["width_e"] < figures["mid_e"] or figures["enc_e"] <= 0:
            raise Unmeasurable(f"{log}: gain_tran_mv_fc, mid_e, width_e and enc_e are no S-curve's")
        if abs(abs(figures["width_e"] / figures["enc_e"] - 1) * 100 - figures["width_error_pct"]) > 0.01:
            raise Unmeasurable(f"{log}: width_error_pct is not |width_e / enc_e - 1| * 100")
        entry["points"], entry["trials"] = read_points(scurve)
        if (len(entry["points"]), entry["trials"]) != steps:
            raise Unmeasurable(f"{scurve}: {len(entry['points'])} steps of {entry['trials']}, where command.log "
                               f"has {steps[0]} of {steps[1]}")
    elif os.path.exists(scurve):          # the counts were made and the fit failed: they are part of the result
        entry["points"], entry["trials"] = read_points(scurve)
    entry.update(figures)
    return entry


def cell(entry, name, form):
    return format(entry[name], form) if name in entry else ""


def record(run_folder, commit, corners, thresholds, date=None):
    """The markdown record of the sweep (see the module's text); raises Unmeasurable on a missing or garbled run."""
    if not corners or len(set(corners)) != len(corners):
        raise Unmeasurable("the corners must be given, each once")
    runs = {corner: [run(folder_of(run_folder, corner, v), corner, v) for v in thresholds] for corner in corners}
    views = sorted({entry["view"] for entries in runs.values() for entry in entries if entry["view"]})
    if date is None:
        stamps = [os.path.getmtime(os.path.join(folder_of(run_folder, c, v), "command.log"))
                  for c in corners for v in thresholds]
        date = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = sum(entry["error"] is not None for entries in runs.values() for entry in entries)
    at = ",".join(f"{v:g}" for v in thresholds)
    command = (f"signoff sim {CONFIG} model --corner {','.join(corners)} --samples 0 --at vth_mv={at}")
    lines = [
        "# The model's S-curves over the threshold range",
        "",
        "Generated by `python3 -m model.scurves` (`make scurves`); do not edit by hand.",
        "Runs, one of the model bench (model/run.py) for each corner and threshold:",
        "",
        f"    {command}",
        "",
        f"at commit {commit}, finished {date}, in {run_folder}.",
        f"{failed} of {len(corners) * len(thresholds)} runs failed. Corners: {', '.join(corners)}.",
        f"View: {'; or '.join(views) or 'not named'} (as each run's command.log names it).",
        "",
        "Each run fits the discriminator to a transistor transient with vth that many mV over the baseline, then",
        "counts charge steps of injections through it (the model's pulse and seeded noise with the .noise",
        "spectrum) and fits an erf: mid_e is the 50 % point, width_e its width, enc_e the ENC from .noise",
        "(transistors), width_error_pct = |width_e / enc_e - 1| x 100 (row model_width: at most 15 %, judged by",
        "signoff at each run). The threshold range (project row threshold_range) is 0.5..3 fC over the",
        "baseline; fC is vth over the corner's transistor gain (gain_tran_mv_fc), mid fC is mid_e in fC.",
        "At 60 mV (model/run.py's default, about 1 fC) a run is CI's model run at that corner. Every run draws",
        "its noise with the model's one seed, so the runs of a corner share their random draws (each filtered by",
        "the discriminator fitted at its threshold): their widths are not independent samples, and width_stat_pct",
        "is one run's statistical error.",
    ]
    for corner in corners:
        lines += ["", f"## {corner}", "",
                  "| vth over baseline (mV) | fC | mid_e | mid fC | width_e | enc_e | width_error_pct | "
                  "width_stat_pct | run |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for entry in runs[corner]:
            fc = f"{entry['vth_mv'] / entry['gain_tran_mv_fc']:.2f}" if "gain_tran_mv_fc" in entry else ""
            mid_fc = f"{entry['mid_e'] * Q_E * 1e15:.2f}" if "mid_e" in entry else ""
            state = "finished" if entry["error"] is None else "failed: " + entry["error"].replace("|", "/")
            lines.append(f"| {entry['vth_mv']:g} | {fc} | {cell(entry, 'mid_e', '.0f')} | {mid_fc} | "
                         f"{cell(entry, 'width_e', '.1f')} | {cell(entry, 'enc_e', '.1f')} | "
                         f"{cell(entry, 'width_error_pct', '.2f')} | {cell(entry, 'width_stat_pct', '.2f')} | "
                         f"{state} |")
        lines += ["", "S-curve points (charge in e-: hits):", ""]
        for entry in runs[corner]:
            if entry["points"] is None:
                lines.append(f"- {entry['vth_mv']:g} mV: none (the run failed before counting)")
            else:
                listed = ", ".join(f"{charge:.0f}: {hits}" for charge, hits in entry["points"])
                lines.append(f"- {entry['vth_mv']:g} mV, of {entry['trials']}: {listed}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    run_folder, commit, corners, thresholds, out = argv[1:]
    try:
        text = record(run_folder, commit, [c for c in corners.split(",") if c], numbers(thresholds))
    except (Unmeasurable, OSError, ValueError) as error:
        print(f"scurves: {error}; {out} left as it was", file=sys.stderr)
        return 1
    with open(out + ".new", "w") as stream:
        stream.write(text)
    os.replace(out + ".new", out)
    print(f"scurves: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
