"""Write .nodeset lines for the channel's nodes, from ngspice logs of the channel bench at five corners.

    python3 benches/nodeset.py TT SS_COLD FF_HOT TT_COLD TT_HOT > benches/nodeset.spice
    python3 benches/nodeset.py --blocks TT SS_COLD FF_HOT TT_COLD TT_HOT > benches/nodeset_blocks.spice
    python3 benches/nodeset.py --bias TT SS_COLD FF_HOT TT_COLD TT_HOT > benches/nodeset_bias.spice
    python3 benches/nodeset.py --replicas TT SS_COLD FF_HOT TT_COLD TT_HOT > benches/nodeset_replicas.spice
    (`make nodesets` runs the channel bench at the three CI corners and at tt, 1.8 V, -40 and 85 C
    (benches/nodesets.toml), nominal devices, and writes all four)

Each argument is a run.log; its temperature is read from the `.temp` line of the run.sp beside it. Reads the
"Initial Transient Solution" table of each run and keeps the nets that survive a block's extraction: the
channel's ports, the nets between its blocks (xch.NET), each block's own nets (xch.BLOCK.NET: signoff's
extracted netlist keeps the schematic's names for them, as the drawn CSA's n1 and n2 and the feedback's
n1..n7) and every node of the bias block, which is not drawn. Nets inside a drawn block's devices or subcells
are renamed by the extraction (x1/n becomes x1_n) and are left out, and so are branch currents and the
internal nodes of the kit's behavioural resistor bodies (rbody_*).

Each start follows the supply and the temperature, from the corner's parameters vdd and temp_c:
    V = P(vdd) + k * (temp_c - T(vdd))
P is the parabola in vdd through the three CI corners' operating points, T the parabola through their
temperatures, and k the node's slope in temperature between the two runs at tt and 1.8 V. At each CI corner
temp_c = T(vdd), so the start is that corner's own operating point; at a crossing whose temperature is not the
CI corners' at its supply (ff at -40 C and 1.98 V) the slope carries it there (doc/failures.md). The nets of
the digital supply (hit, sel_lo, the injector's gate drive, the discriminator's hb) are fitted as a share of
vddd and written times {vddd}, and the discriminator's gain stage on VDDD (c, one V_SG under it, and o) as a
distance under vddd written {vddd-(...)}, so they follow the digital supply where a crossing moves it apart.
With --blocks the names lose their xch. prefix (benches that wire the blocks themselves: loop); with --bias
only the bias block's nodes and its outputs are kept (benches that place the bias block alone); with
--replicas the discriminator's own nodes are written for the supply bench's two discriminators xfire and xidle,
at rest as the channel's is (their operating point with VDDD over VDDA needs them: doc/failures.md).
"""

import os
import re
import sys

PORTS = {"in", "out", "hit", "vth", "vhi", "vlo", "sel_lo"}
BIAS_OUTPUTS = {"vbp", "vcasp", "vcasn", "vbd"}
REPLICAS = ("xfire", "xidle")
TYPICAL = 1.8


def table(log):
    """{node: voltage} from a log's Initial Transient Solution table, with its supplies vdda and vddd."""
    parts = log.split("Initial Transient Solution", 1)
    if len(parts) != 2:
        raise SystemExit("nodeset.py: a log has no Initial Transient Solution table")
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^(\S+)\s+(-?[\d.]+(?:e[-+]?\d+)?)\s*$", parts[1].split("\n\n\n")[0])}
    for supply in ("vdda", "vddd"):
        if supply not in found:
            raise SystemExit(f"nodeset.py: a table has no supply node {supply}")
    return found


def kept(name, mode):
    """The name a node gets in the output, or None where it is left out."""
    if "#" in name or "rbody_" in name or not (name in PORTS or name.startswith("xch.")):
        return None
    inside = name.split(".")[1:-1]
    if len(inside) > 1 and inside[0] != "xbias":
        return None
    if mode == "channel":
        return name
    if name in PORTS:
        return name if mode == "blocks" and name == "in" else None
    short = name.removeprefix("xch.")
    if mode == "bias" and not (short.startswith("xbias.") or short in BIAS_OUTPUTS):
        return None
    if mode == "replicas" and not short.startswith("xdisc."):
        return None
    return short


def reference(name):
    """How a net follows the supplies: "share" of vddd (hit, sel_lo, the injector's gate drive but not its far
    plate, the disc's hb), "under" vddd (the disc's PMOS mirror on VDDD, c, and its output o), or "vdd"."""
    if name in ("hit", "sel_lo", "xch.xdisc.hb") or (name.startswith("xch.xinj.") and name != "xch.xinj.fp"):
        return "share"
    return "under" if name in ("xch.xdisc.c", "xch.xdisc.o") else "vdd"


# reference: (the value fitted, from the node's voltage and vddd; how the fit is written)
FITTED = {"share": (lambda v, vddd: v / vddd, "vddd*({})"),
          "under": (lambda v, vddd: vddd - v, "vddd-({})"),
          "vdd": (lambda v, vddd: v, "{}")}


def parabola(points):
    """Coefficients (c0, c1, c2) of c0 + c1*x + c2*x^2 through three (x, y) points with distinct x."""
    (x0, y0), (x1, y1), (x2, y2) = points
    d01, d02 = (y1 - y0) / (x1 - x0), (y2 - y0) / (x2 - x0)
    c2 = (d02 - d01) / (x2 - x1)
    c1 = d01 - c2 * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0 * x0
    return c0, c1, c2


def poly(c, x):
    return f"{c[0]:.6g}{c[1]:+.6g}*{x}{c[2]:+.6g}*{x}*{x}"


def nodesets(runs, mode="channel"):
    """runs: five (log, temperature in C): tt, ss_cold, ff_hot, then tt at TYPICAL volts cold and hot."""
    if len(runs) != 5:
        raise SystemExit("nodeset.py: five runs are needed (tt, ss_cold, ff_hot, tt cold, tt hot)")
    tables = [table(log) for log, _ in runs]
    temps = [temp for _, temp in runs]
    supplies = [t["vdda"] for t in tables]
    if len(set(supplies[:3])) != 3:
        raise SystemExit(f"nodeset.py: the three CI runs need three supplies, found {supplies[:3]}")
    if any(abs(v - TYPICAL) > 1e-6 for v in (supplies[0], supplies[3], supplies[4])) or temps[3] == temps[4]:
        raise SystemExit(f"nodeset.py: tt and the two temperature runs need {TYPICAL} V and two temperatures, "
                         f"found {supplies[0]}, {supplies[3]}, {supplies[4]} V at {temps[3]} and {temps[4]} C")
    if any(abs(t["vddd"] - t["vdda"]) > 1e-6 for t in tables):
        raise SystemExit("nodeset.py: the runs to fit need vddd = vdd")
    x = f"(vdd-{TYPICAL:g})"
    ci = list(zip((v - TYPICAL for v in supplies[:3]), temps[:3]))
    temperature = poly(parabola(ci), x)
    lines = []
    for name in tables[0]:
        short = kept(name, mode)
        if short is None or any(name not in t for t in tables[1:]):
            continue
        of, form = FITTED[reference(name)]
        value = [of(t[name], t["vddd"]) for t in tables]
        fit = parabola([(v - TYPICAL, y) for v, y in zip(supplies[:3], value[:3])])
        slope = (value[4] - value[3]) / (temps[4] - temps[3])
        body = f"{poly(fit, x)}{slope:+.6g}*(temp_c-({temperature}))"
        targets = [f"{r}.{short.split('.', 1)[1]}" for r in REPLICAS] if mode == "replicas" else [short]
        lines += [f".nodeset v({target})={{{form.format(body)}}}" for target in targets]
    if not lines:
        raise SystemExit("nodeset.py: no channel node found in the tables")
    return lines


def temperature_of(log_path):
    """The .temp of the run.sp beside a run.log."""
    deck = os.path.join(os.path.dirname(log_path), "run.sp")
    with open(deck) as stream:
        found = re.findall(r"(?m)^\.temp\s+(-?[\d.]+)\s*$", stream.read())
    if len(found) != 1:
        raise SystemExit(f"nodeset.py: {deck} has no single .temp line")
    return float(found[0])


if __name__ == "__main__":
    args = sys.argv[1:]
    mode = {"--blocks": "blocks", "--bias": "bias", "--replicas": "replicas"}.get(args[0] if args else "", "channel")
    logs = args[1:] if mode != "channel" else args
    if len(logs) != 5:
        raise SystemExit(__doc__)
    runs = []
    for path in logs:
        with open(path) as stream:
            runs.append((stream.read(), temperature_of(path)))
    found = nodesets(runs, mode)
    print("* Starting points for the benches' operating points. Generated by benches/nodeset.py"
          + ("" if mode == "channel" else f" --{mode}") + " from the")
    print("* nominal runs of benches/channel.spice at tt, ss_cold, ff_hot and at tt, 1.8 V, -40 and 85 C;")
    print("* `make nodesets` regenerates it.")
    print("\n".join(found))
