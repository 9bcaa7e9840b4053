"""Poly resistors and MIM capacitors for the SKY130 leaves, drawn with gdstk."""

import math

import gdstk

from devices import MCON, MCON_PITCH, rect, snap

# RES_HIGH_PO
# The body is poly under the poly-resistor marker (66/13). Each head is poly
# beyond the body with 0.19 um by 2.0 um slot contacts starting right at the
# body's end, as the kit's own cells draw it, so Magic measures l from the
# marker alone. PSDM, RPM and NPC cover body and heads.
POLYRES = (66, 13)
RPM = (86, 20)
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_EDGE = 0.265          # poly beyond the outer slots, across the body
HEAD = 2.08                # poly beyond the body, slot plus 0.08 um
LI_HEAD = (-0.08, 2.08)    # li1 over the head, from the body's end
M1_HEAD = (-0.025, 2.02)
M1_INSET = 0.02
PSDM_OVER_POLY = 0.11
RPM_OVER_POLY = 0.20
NPC_OVER_POLY = 0.095
ROW_SPACE = 0.5           # poly between neighbouring bodies of a row

# CAP_MIM_M3_1
PLATE = 0.14               # met3 around capm
VIA3 = 0.2
VIA3_PITCH = 1.0
VIA3_MARGIN = 0.35


def _marker(cell, layer, box):
    layer_number, datatype = layer
    x0, y0, x1, y1 = (snap(v) for v in box)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def _head(cell, x, w, y, sign):
    """Slot contacts, li1, mcons and met1 of one head on the body centred at x; y is the body's end,
    sign points outward."""
    count = int(math.floor((w - 2 * SLOT_EDGE + SLOT_SPACE) / (SLOT + SLOT_SPACE) + 1e-6))
    if count < 1:
        raise ValueError(f"res_high_po w {w} leaves no room for a contact")
    left = x - (count * (SLOT + SLOT_SPACE) - SLOT_SPACE) / 2
    far = y + sign * SLOT_LENGTH
    for i in range(count):
        slot = left + i * (SLOT + SLOT_SPACE)
        rect(cell, "licon1", (slot, min(y, far), slot + SLOT, max(y, far)))
    li_near, li_far = y + sign * LI_HEAD[0], y + sign * LI_HEAD[1]
    li = rect(cell, "li1", (x - w / 2, min(li_near, li_far), x + w / 2, max(li_near, li_far)))

    columns = int(math.floor((w - 2 * 0.08 + MCON_PITCH - MCON) / MCON_PITCH + 1e-6))
    rows = int(math.floor((li[3] - li[1] - 2 * 0.09 + MCON_PITCH - MCON) / MCON_PITCH + 1e-6))
    x_first = snap(x - (columns * MCON_PITCH - (MCON_PITCH - MCON)) / 2)
    y_first = snap((li[1] + li[3]) / 2 - (rows * MCON_PITCH - (MCON_PITCH - MCON)) / 2)
    for i in range(columns):
        for j in range(rows):
            left_edge, bottom_edge = x_first + i * MCON_PITCH, y_first + j * MCON_PITCH
            rect(cell, "mcon", (left_edge, bottom_edge, left_edge + MCON, bottom_edge + MCON))
    m1_near, m1_far = y + sign * M1_HEAD[0], y + sign * M1_HEAD[1]
    return rect(cell, "met1", (x - w / 2 + M1_INSET, min(m1_near, m1_far), x + w / 2 - M1_INSET, max(m1_near, m1_far)))


def resistor(name, w, l, count=1, space=ROW_SPACE):
    """A row of count equal sky130_fd_pr__res_high_po of width w and body length l (um), bodies along
    y from 0 to l, space apart, the first centred on x = 0; returns the cell and met1 pins "a0",
    "b0", "a1", ... ("a" at the bottom head, "b" at the top one).

    One implant and marker set covers the row, because separate sets side by side
    break the NPC, PSDM or RPM spacing rules. Rows drawn apart need 0.84 um between
    their RPM edges (rpm.2)."""
    cell = gdstk.Cell(name)
    pins = {}
    for index in range(count):
        x = index * (w + space)
        rect(cell, "poly", (x - w / 2, -HEAD, x + w / 2, l + HEAD))
        _marker(cell, POLYRES, (x - w / 2, 0, x + w / 2, l))
        for pin, y, sign in (("a", 0, -1), ("b", l, 1)):
            pins[f"{pin}{index}"] = ("met1", _head(cell, x, w, y, sign))
    x0, y0, x1, y1 = (-w / 2, -HEAD, (count - 1) * (w + space) + w / 2, l + HEAD)
    rect(cell, "psdm", (x0 - PSDM_OVER_POLY, y0 - PSDM_OVER_POLY, x1 + PSDM_OVER_POLY, y1 + PSDM_OVER_POLY))
    _marker(cell, RPM, (x0 - RPM_OVER_POLY, y0 - RPM_OVER_POLY, x1 + RPM_OVER_POLY, y1 + RPM_OVER_POLY))
    rect(cell, "npc", (x0 - NPC_OVER_POLY, y0 - NPC_OVER_POLY, x1 + NPC_OVER_POLY, y1 + NPC_OVER_POLY))
    return cell, pins


def mim(name, w, l):
    """One sky130_fd_pr__cap_mim_m3_1 of w by l (um) with its lower left corner at the origin;
    returns the cell and pins "top" (met4 over capm) and "bottom" (met3 plate)."""
    cell = gdstk.Cell(name)
    rect(cell, "capm", (0, 0, w, l))
    bottom = rect(cell, "met3", (-PLATE, -PLATE, w + PLATE, l + PLATE))
    top = rect(cell, "met4", (0, 0, w, l))
    nx = int(math.floor((w - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH + 1e-6)) + 1
    ny = int(math.floor((l - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH + 1e-6)) + 1
    left = snap(w / 2 - ((nx - 1) * VIA3_PITCH + VIA3) / 2)
    base = snap(l / 2 - ((ny - 1) * VIA3_PITCH + VIA3) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * VIA3_PITCH, base + j * VIA3_PITCH
            rect(cell, "via3", (x, y, x + VIA3, y + VIA3))
    return cell, {"top": ("met4", top), "bottom": ("met3", bottom)}
