"""doc/linearity.md from the runs of the linearity_full bench (benches/records.toml); the last step of `make linearity`.

    python3 benches/linearity_record.py LOG RUN CORNERS COMMIT [OUT]

LOG is what `signoff sim benches/records.toml linearity_full ... --out RUN` printed, CORNERS the corners it was
asked for (commas between them), COMMIT the short commit it ran from; OUT defaults to doc/linearity.md.

For each corner, signoff's line in LOG says whether the run gave figures or failed (and why). A corner that
failed is written as failed, with signoff's reason. A corner that ran is read from its folder,
RUN/spec/linearity_full/CORNER: post.log (what `benches/measure.py linearity_full` printed: each charge, its
peak height and its deviation from the 0.5..8 fC line; inl_pct, inl_grid_pct, reach_fc), run.sp (the corner's
conditions) and cells.spice (which blocks are extracted). The heights are checked against the printed
deviations and INL with measure.py's own functions, and the printed figures against signoff's line.
signoff judges the row (linearity_grid, benches/records.toml); its row line is copied, nothing is judged here.

A missing or garbled run (no line for a corner, a folder or file missing, a figure that does not parse or does
not agree) writes nothing and exits non-zero. A failed corner is recorded, and then the exit is non-zero too.
"""

import datetime
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from measure import Unmeasurable  # noqa: E402

BENCH = "linearity_full"
ROW = "linearity_grid"
LOW, HIGH, LIMIT = 0.5, 8.0, 2.0      # the linearity row's range (fC) and limit (% of the line's value at 8 fC)
ONE_EACH = ("inl_pct", "inl_grid_pct", "reach_fc", "grid_top_fc")
CHECKED = ("inl_pct", "reach_fc")     # figures compared with signoff's line


def read_log(text, bench, corners):
    """signoff sim's output: ({corner: the text after 'BENCH CORNER: '}, [row lines], its closing 'Not a
    sign-off' line). Every corner asked for must have its line."""
    lines = {}
    for line in text.splitlines():
        match = re.match(r"^%s ([\w]+): (.*)$" % re.escape(bench), line)
        if match:
            if match.group(1) in lines:
                raise Unmeasurable(f"the log has two lines for {bench} at {match.group(1)}")
            lines[match.group(1)] = match.group(2)
    missing = [corner for corner in corners if corner not in lines]
    if missing:
        raise Unmeasurable(f"the log has no line for {bench} at {', '.join(missing)}")
    rows = [line for line in text.splitlines() if line.startswith(f"row {ROW},")]
    if len(rows) != 1:
        raise Unmeasurable(f"the log has {len(rows)} lines for row {ROW}, not one")
    closing = [line for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if len(closing) != 1:
        raise Unmeasurable("the log has no closing 'Not a sign-off.' line: signoff sim did not finish")
    return lines, rows, closing[0]


def logged_figures(rest):
    """{name: value} of a corner's line 'a=1.5, b=0.25..16, ...', the single values only; {} for a failed run."""
    if not re.match(r"^\w+=", rest):
        return {}
    found = {}
    for item in rest.split(", "):
        name, _, value = item.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            continue                  # a range 'a..b' or the closing 'and N more'
    return found


def read_conditions(folder):
    """The corner's conditions from the first line of its deck as signoff wrote it: '* run at tt, 1.8 V, 27 C'."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing")
    with open(path) as stream:
        first = stream.readline().strip()
    if not first.startswith("* run at "):
        raise Unmeasurable(f"{path} does not start with '* run at ...'")
    return first[len("* run at "):]


def read_view(folder):
    """{block: 'extracted by Magic' or 'schematic'} from the headers of the run's cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing")
    view = {}
    with open(path) as stream:
        lines = stream.read().splitlines()
    for header, body in zip(lines, lines[1:]):       # '* csa, extracted by Magic' or '* bias' over '.subckt NAME'
        match = re.match(r"^\* (\w+)(, extracted by (\w+))?\s*$", header)
        if match and body.lower().startswith(f".subckt {match.group(1).lower()} "):
            view[match.group(1)] = f"extracted by {match.group(3)}" if match.group(2) else "schematic"
    if not view:
        raise Unmeasurable(f"{path} names no block")
    return view


def read_corner(folder, logged):
    """A run that gave figures: its points and figures, checked against measure.py's functions and the log."""
    values = measure.read_pairs(os.path.join(folder, "post.log"))
    charges, heights, devs = (np.array(values.get(name, []), float) for name in ("charge_fc", "height_mv", "dev_pct"))
    if charges.size < 3 or not charges.size == heights.size == devs.size:
        raise Unmeasurable(f"{folder}/post.log: charge_fc, height_mv and dev_pct are not one each a point")
    if np.any(np.diff(charges) <= 0):
        raise Unmeasurable(f"{folder}/post.log: the charges do not rise")
    figures = {name: measure.one(values, name) for name in ONE_EACH}
    # The deviations and the two INLs again from the heights, which are printed to six digits (1 uV in 0.5 V,
    # 2e-4 % of the line's value at 8 fC); the reach from the printed deviations.
    inside = (charges >= LOW) & (charges <= HIGH)
    pairs = [(devs, measure.line_deviations(charges, heights, LOW, HIGH)),
             (figures["inl_pct"], measure.inl(charges[inside], heights[inside])),
             (figures["inl_grid_pct"], measure.inl(charges, heights)),
             (figures["reach_fc"], measure.linear_reach(charges, devs, LIMIT)), (figures["grid_top_fc"], charges.max())]
    for printed, computed in pairs:
        if not np.allclose(printed, computed, rtol=1e-4, atol=2e-3):
            raise Unmeasurable(f"{folder}/post.log: the figures do not agree with the heights ({printed} against {computed})")
    for name in CHECKED:
        if name not in logged or not np.isclose(logged[name], figures[name], rtol=1e-4, atol=1e-5):
            raise Unmeasurable(f"{folder}: {name} {figures[name]:g} is not the {logged.get(name)} of signoff's line")
    return {"charges": charges, "heights": heights, "devs": devs, **figures,
            "conditions": read_conditions(folder), "view": read_view(folder)}


def lowest_reach(results):
    """(charge, [corners]) of the lowest reach_fc among the corners that ran; None if none ran."""
    ran = {corner: result["reach_fc"] for corner, result in results.items() if "reach_fc" in result}
    if not ran:
        return None
    lowest = min(ran.values())
    return lowest, [corner for corner in ran if ran[corner] == lowest]


def signed(value, digits=2):
    """+1.25 or -0.50, and +0.00 for what rounds to zero from either side."""
    value = round(float(value), digits)
    return f"{value + 0.0:+.{digits}f}"


def view_words(view):
    extracted = sorted(block for block, how in view.items() if how != "schematic")
    schematic = sorted(block for block, how in view.items() if how == "schematic")
    tools = sorted({how[len("extracted by "):] for block, how in view.items() if how != "schematic"})
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} from their extracted layouts ({', '.join(tools)})")
    if schematic:
        parts.append(f"{', '.join(schematic)} from their schematics")
    return "; ".join(parts)


def render(corners, results, row, closing, commit, dirty, stamp, run):
    ran = [corner for corner in corners if "reach_fc" in results[corner]]
    views = {tuple(sorted(results[corner]["view"].items())) for corner in ran}
    if len(views) > 1:
        raise Unmeasurable("the corners ran on different views: " + "; ".join(str(view) for view in views))
    grids = {tuple(results[corner]["charges"]) for corner in ran}
    if len(grids) > 1:
        raise Unmeasurable("the corners ran on different grids of charges")
    grid = list(grids.pop()) if grids else []
    text = [
        "# Linearity over a dense grid of charges",
        "",
        "Generated by `make linearity` (benches/linearity_record.py) from the runs of `signoff sim benches/records.toml",
        f"linearity_full --corner {','.join(corners)} --samples 0` in {run}; do not edit.",
        f"Run on {stamp} from commit {commit}" + (f", with uncommitted changes in {', '.join(dirty)}." if dirty else "."),
        "Figures from transistor-level ngspice runs (not from the model). View: "
        + (view_words(dict(views.pop())) if views else "none, no corner ran") + f" (signoff: \"{closing.strip()}\").",
        "",
        "The bench (benches/linearity_full.spice) is the linearity bench's measurement on more charges: a 5 ns current",
        "pulse drawn out of `in` at 2 us from the operating point, the peak height of `out` over its baseline",
        "(benches/measure.py `pulse`), the least-squares line with offset through the points from 0.5 to 8 fC.",
        "Deviations are in % of that line's value at 8 fC, as the linearity row takes them. INL 0.5..8 fC is the",
        "row's figure from the grid's points in its range; INL over the grid is the same figure on every point (its",
        "own line, in % of its value at the top of the grid). The reach is the highest charge up to which every",
        "point, from the lowest up, lies within 2 % of the 0.5..8 fC line.",
        "",
        "## Figures",
        "",
        "| corner | conditions | INL 0.5..8 fC (%) | INL over the grid (%) | reach within 2 % (fC) | first point outside |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = results[corner]
        if "reach_fc" not in result:
            text.append(f"| {corner} | {result.get('conditions', '')} | failed: {result['failed']} | | | |")
            continue
        top = "the top of the grid: at least " if result["reach_fc"] == result["grid_top_fc"] else ""
        beyond = np.flatnonzero(result["charges"] > result["reach_fc"])
        outside = (f"{result['charges'][beyond[0]]:g} fC, {signed(result['devs'][beyond[0]])} %" if beyond.size
                   else "none on the grid")
        text.append(f"| {corner} | {result['conditions']} | {result['inl_pct']:.3f} | {result['inl_grid_pct']:.2f} "
                    f"| {top}{result['reach_fc']:g} | {outside} |")
    lowest = lowest_reach(results)
    text += ["", "signoff's row line (limit 2 %, the linearity row's; the row judges inl_pct of every corner that ran):",
             "", "```", row, "```", ""]
    if lowest:
        failed = [corner for corner in corners if corner not in ran]
        text.append(f"Highest charge still within 2 % of the 0.5..8 fC line at every corner that ran: {lowest[0]:g} fC "
                    f"(at {', '.join(lowest[1])})" + (f"; not run to the end at {', '.join(failed)}." if failed else "."))
        text.append("")
    text += ["## Peak heights against charge", "",
             "Peak height over the baseline in mV, and in brackets its deviation from the corner's 0.5..8 fC line in %.", "",
             "| charge (fC) | " + " | ".join(ran) + " |", "|---|" + "---|" * len(ran)]
    for k, charge in enumerate(grid):
        text.append(f"| {charge:g} | " + " | ".join(
            f"{results[c]['heights'][k]:.1f} ({signed(results[c]['devs'][k])})" for c in ran) + " |")
    if not ran:
        text.append("| no corner ran | |")
    return "\n".join(text) + "\n"


def dirty_files():
    """Files under cells, benches, signoff and layout that differ from the commit."""
    done = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff", "layout"],
                          capture_output=True, text=True, cwd=os.path.join(HERE, ".."))
    if done.returncode != 0:
        raise Unmeasurable(f"git status failed: {done.stderr.strip()}")
    return [line[3:] for line in done.stdout.splitlines() if line.strip()]


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit(__doc__.split("\n\n")[1])
    log_path, run, corners, commit = argv[1], argv[2], [c for c in argv[3].split(",") if c], argv[4]
    out = argv[5] if len(argv) == 6 else os.path.normpath(os.path.join(HERE, "..", "doc", "linearity.md"))
    try:
        if not corners or not re.match(r"^[0-9a-f]{7,40}$", commit):
            raise Unmeasurable(f"corners {argv[3]!r} or commit {commit!r} is not usable")
        if not os.path.exists(log_path):
            raise Unmeasurable(f"{log_path} is missing: signoff sim was not run")
        with open(log_path) as stream:
            lines, rows, closing = read_log(stream.read(), BENCH, corners)
        results = {}
        for corner in corners:
            folder = os.path.join(run, "spec", BENCH, corner)
            logged = logged_figures(lines[corner])
            if logged:
                results[corner] = read_corner(folder, logged)
            else:
                results[corner] = {"failed": lines[corner].replace("|", "/")}
                if os.path.exists(os.path.join(folder, "run.sp")):
                    results[corner]["conditions"] = read_conditions(folder)
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(log_path)).strftime("%Y-%m-%d")
        text = render(corners, results, rows[0], closing, commit, dirty_files(), stamp, run)
    except Unmeasurable as error:
        raise SystemExit(f"linearity_record.py: {error}; {out} left as it was") from None
    with open(out + ".tmp", "w") as stream:
        stream.write(text)
    os.replace(out + ".tmp", out)
    print(f"wrote {out}")
    failed = [corner for corner in corners if "failed" in results[corner]]
    if failed:
        raise SystemExit(f"linearity_record.py: no figures at {', '.join(failed)} (recorded as failed in {out})")


if __name__ == "__main__":
    main(sys.argv)
