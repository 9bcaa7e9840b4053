"""Transistors, taps and via stacks for the SKY130 core, drawn with gdstk."""

import argparse
import math
import os

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "li1_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
}

GRID = 0.005

# cut between a metal and the one above it: layer, size, space, enclosure kept by the box
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
}

# DEVICE RULES
LICON = 0.17
LICON_PITCH = 0.34
GATE_TO_LICON = 0.06       # gives the 0.29 um source and drain of the schematic's ad and as
DIFF_OVER_LICON = 0.06
LI_OVER_LICON = 0.08
MCON = 0.17
MCON_PITCH = 0.36
COLUMN_M1 = 0.26           # met1 over a contact column, wide enough for a via
M1_OVER_MCON = 0.06
ENDCAP = 0.13
BAR_GAP = 0.15             # diffusion to gate bar
PAD = 0.33                 # poly and li1 pad around a poly contact
PC_TO_DIFF = 0.25
NPC_OVER_LICON = 0.10
IMPLANT_OVER_DIFF = 0.125
LVTN_OVER_DIFF = 0.18
NWELL_OVER_DIFF = 0.20
NWELL_WIDTH = 0.84
STRAP = 0.40               # met1 source and drain straps
TAP = 0.42


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(value / GRID) * GRID


def rect(cell, layer, box):
    """Add a rectangle (x0, y0, x1, y1) on a named layer and return the box."""
    layer_number, datatype = LAYERS[layer]
    x0, y0, x1, y1 = (snap(v) for v in box)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, box):
    """Put a port label on the pin datatype of a metal at the centre of box."""
    layer_number, datatype = LAYERS[layer + "_pin"]
    x0, y0, x1, y1 = box
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer_number, texttype=datatype))


def cut_array(cell, layer, size, space, box, margin):
    """Fill box with square cuts kept margin inside its edges; return their count."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int(math.floor((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    ny = int(math.floor((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {layer} in {box}")
    left = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
    bottom = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, (x, y, x + size, y + size))
    return nx * ny


def via_stack(cell, bottom, top, box):
    """Draw every metal from bottom to top over box, with the cuts between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], box)
    for index in range(low, high):
        layer, size, space, margin = CUTS[METALS[index]]
        cut_array(cell, layer, size, space, box, margin)


def contact_column(cell, x, y0, y1):
    """Licons, li1, mcons and met1 over diffusion from y0 to y1 centred on x; return the met1 y span."""
    count = int(math.floor((y1 - y0 - 2 * DIFF_OVER_LICON + (LICON_PITCH - LICON)) / LICON_PITCH + 1e-6))
    span = count * LICON_PITCH - (LICON_PITCH - LICON)
    bottom = snap((y0 + y1) / 2 - span / 2)
    for j in range(count):
        y = bottom + j * LICON_PITCH
        rect(cell, "licon1", (x - LICON / 2, y, x + LICON / 2, y + LICON))
    li = rect(cell, "li1", (x - LICON / 2, bottom - LI_OVER_LICON, x + LICON / 2, bottom + span + LI_OVER_LICON))
    mcons = int(math.floor((li[3] - li[1] + MCON_PITCH - MCON) / MCON_PITCH + 1e-6))
    first = snap((li[1] + li[3]) / 2 - (mcons * MCON_PITCH - (MCON_PITCH - MCON)) / 2)
    for j in range(mcons):
        y = first + j * MCON_PITCH
        rect(cell, "mcon", (x - MCON / 2, y, x + MCON / 2, y + MCON))
    return first - M1_OVER_MCON, first + (mcons - 1) * MCON_PITCH + MCON + M1_OVER_MCON


def mos(name, kind, w, l, nf, lvt=False):
    """One multi-finger nfet or pfet (w total, um); returns the cell and met1 pins d (top strap, reaching the gate bar's top), s (bottom strap), g (pad at the gate bar's right end)."""
    cell = gdstk.Cell(name)
    finger = snap(w / nf)
    if abs(finger * nf - w) > 1e-6:
        raise ValueError(f"{name}: w {w} is not nf times a grid width")
    sd = LICON + 2 * GATE_TO_LICON
    pitch = l + sd
    end = GATE_TO_LICON + LICON + DIFF_OVER_LICON
    length = 2 * end + nf * l + (nf - 1) * sd
    diff = rect(cell, "diff", (0, 0, length, finger))

    # gates and their bar
    bar_bottom = finger + BAR_GAP
    bar_top = bar_bottom + PAD
    contact_x = length + PC_TO_DIFF + LICON / 2
    for i in range(nf):
        x = end + i * pitch
        rect(cell, "poly", (x, -ENDCAP, x + l, bar_bottom))
    rect(cell, "poly", (end, bar_bottom, contact_x + LICON / 2 + LI_OVER_LICON, bar_top))
    contact_y = (bar_bottom + bar_top) / 2
    pad = (contact_x - PAD / 2, bar_bottom, contact_x + PAD / 2, bar_top)
    rect(cell, "licon1", (contact_x - LICON / 2, contact_y - LICON / 2, contact_x + LICON / 2, contact_y + LICON / 2))
    rect(cell, "npc", (contact_x - LICON / 2 - NPC_OVER_LICON, contact_y - LICON / 2 - NPC_OVER_LICON,
                       contact_x + LICON / 2 + NPC_OVER_LICON, contact_y + LICON / 2 + NPC_OVER_LICON))
    rect(cell, "li1", pad)
    rect(cell, "mcon", (contact_x - MCON / 2, contact_y - MCON / 2, contact_x + MCON / 2, contact_y + MCON / 2))
    gate = rect(cell, "met1", (contact_x - 0.17, bar_bottom, contact_x + 0.17, bar_top))

    # source and drain columns, even ones are sources
    columns = []
    for i in range(nf + 1):
        x = snap(end - GATE_TO_LICON - LICON / 2 + i * pitch)
        columns.append((x, contact_column(cell, x, 0, finger)))
    sources = columns[0::2]
    drains = columns[1::2]
    drain_bottom = max(span[1] for _, span in sources) + 0.14
    drain_top = max(drain_bottom + STRAP, bar_top)
    source_top = min(span[0] for _, span in drains) - 0.14
    for x, (low, high) in sources:
        rect(cell, "met1", (x - COLUMN_M1 / 2, source_top - STRAP, x + COLUMN_M1 / 2, high))
    for x, (low, high) in drains:
        rect(cell, "met1", (x - COLUMN_M1 / 2, low, x + COLUMN_M1 / 2, drain_top))
    source = rect(cell, "met1", (sources[0][0] - COLUMN_M1 / 2, source_top - STRAP,
                                 sources[-1][0] + COLUMN_M1 / 2, source_top))
    drain = rect(cell, "met1", (drains[0][0] - COLUMN_M1 / 2, drain_bottom,
                                drains[-1][0] + COLUMN_M1 / 2, drain_top))

    # implants and well
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, (-IMPLANT_OVER_DIFF, -IMPLANT_OVER_DIFF, length + IMPLANT_OVER_DIFF, finger + IMPLANT_OVER_DIFF))
    if lvt:
        rect(cell, "lvtn", (-LVTN_OVER_DIFF, -LVTN_OVER_DIFF, length + LVTN_OVER_DIFF, finger + LVTN_OVER_DIFF))
    if kind == "pfet":
        grow_x = max(NWELL_OVER_DIFF, (NWELL_WIDTH - length) / 2)
        grow_y = max(NWELL_OVER_DIFF, (NWELL_WIDTH - finger) / 2)
        rect(cell, "nwell", (-grow_x, -grow_y, length + grow_x, finger + grow_y))
    return cell, {"d": ("met1", drain), "g": ("met1", gate), "s": ("met1", source), "diff": ("diff", diff)}


def tap_row(name, kind, length, height=TAP):
    """A horizontal p-tap (kind "ptap") or n-tap ("ntap") strip with its met1 rail; returns the cell and pin "rail"."""
    cell = gdstk.Cell(name)
    tap = rect(cell, "tap", (0, 0, length, height))
    count = int(math.floor((length - 2 * 0.12 + (LICON_PITCH - LICON)) / LICON_PITCH + 1e-6))
    left = snap(length / 2 - (count * LICON_PITCH - (LICON_PITCH - LICON)) / 2)
    y = snap(height / 2 - LICON / 2)
    for i in range(count):
        x = left + i * LICON_PITCH
        rect(cell, "licon1", (x, y, x + LICON, y + LICON))
    rect(cell, "li1", (0, y, length, y + LICON))
    mcons = int(math.floor((length - 2 * 0.1 + MCON_PITCH - MCON) / MCON_PITCH + 1e-6))
    first = snap(length / 2 - (mcons * MCON_PITCH - (MCON_PITCH - MCON)) / 2)
    for i in range(mcons):
        x = first + i * MCON_PITCH
        rect(cell, "mcon", (x, y, x + MCON, y + MCON))
    rail = rect(cell, "met1", (0, min(0, y - M1_OVER_MCON), length, max(height, y + LICON + M1_OVER_MCON)))
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, implant, (-IMPLANT_OVER_DIFF, -IMPLANT_OVER_DIFF, length + IMPLANT_OVER_DIFF, height + IMPLANT_OVER_DIFF))
    if kind == "ntap":
        grow = max(NWELL_OVER_DIFF, (NWELL_WIDTH - height) / 2)
        rect(cell, "nwell", (-grow, -grow, length + grow, height + grow))
    return cell, {"rail": ("met1", rail), "tap": ("tap", tap)}


def write_gds(draw, name):
    """Command line of a layout script: draw the cell and write it with every cell under it to --out;
    returns the cell and what draw returned beside it."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    args = parser.parse_args()
    drawn = draw()
    cell, rest = (drawn[0], drawn[1:]) if isinstance(drawn, tuple) else (drawn, ())
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.1f} um by {y1 - y0:.1f} um, written to {args.out}")
    return (cell, *rest)
