"""The model's own ngspice decks: the templates in model/decks/, filled in and written into the run folder.

Each deck starts with signoff's header of the corner ($SIGNOFF_HEADER: models, temperature, supply, seed) and
the cells of this bench ($SIGNOFF_NETLIST: the extracted netlist of a drawn block, the schematic of the
others). Whole-channel decks place the project's top level, cells/channel.spice, as written here into
top.spice with the .include of each listed cell left out (the netlist brings them) and its other includes
(the wire loads) by their path; the detector, the tester's levels and the starting points come from
benches/, as benches/dut.spice places them.
"""

import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
CELLS = ("bias", "csa", "feedback", "injector", "disc")
FIELD = re.compile(r"@([A-Z_]+)@")


def top_level(root=ROOT, cells=CELLS):
    """cells/channel.spice with the includes of the listed cells dropped and the others made absolute."""
    lines = []
    with open(os.path.join(root, "cells", "channel.spice")) as stream:
        for line in stream:
            found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not found:
                lines.append(line.rstrip("\n"))
                continue
            name = found.group(1).strip("\"'")
            if os.path.splitext(os.path.basename(name))[0] in cells:
                lines.append(f"* {name}: from the netlist of this corner")
            else:
                lines.append(f".include {os.path.join(root, 'cells', name)}")
    return "\n".join(lines) + "\n"


def fill(text, fields):
    """The template with each @NAME@ replaced by fields[NAME]; a field left without a value raises."""
    missing = sorted(set(FIELD.findall(text)) - set(fields))
    if missing:
        raise KeyError(f"deck fields without a value: {', '.join(missing)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)


def write(name, folder, header, netlist, **extra):
    """Fill model/decks/NAME.spice for this run and write it as FOLDER/model_NAME.spice; returns its path."""
    top = os.path.join(folder, "top.spice")
    with open(top, "w") as stream:
        stream.write("* The channel's top level (cells/channel.spice), its cells from this corner's netlist\n")
        stream.write(top_level())
    fields = {"HEADER": header, "NETLIST": netlist, "TOP": top, "BENCHES": os.path.join(ROOT, "benches"),
              "WIRELOADS": os.path.join(ROOT, "cells", "wireloads.spice")}
    fields.update(extra)
    with open(os.path.join(TEMPLATES, name + ".spice")) as stream:
        text = fill(stream.read(), fields)
    path = os.path.join(folder, f"model_{name}.spice")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def views(netlist):
    """Which blocks the netlist holds extracted and which as schematic, in words, from the comment line that
    heads each cell ("* csa, extracted by Magic" or "* bias")."""
    extracted, schematic = [], []
    with open(netlist) as stream:
        for line in stream:
            found = re.match(r"\*\s*(\w+)(,\s*extracted.*)?\s*$", line)
            if found and found.group(1) in CELLS:
                (extracted if found.group(2) else schematic).append(found.group(1))
    if not extracted and not schematic:
        raise ValueError(f"{netlist}: no cell of {', '.join(CELLS)} named in its comments")
    return f"extracted: {', '.join(extracted) or 'none'}; schematic: {', '.join(schematic) or 'none'}"
