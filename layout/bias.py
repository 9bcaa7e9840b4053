"""Draws the bias block: the NMOS mirror array, its poly filter and the power-down logic."""

import math

import gdstk

from devices import (COLUMN_M1, ENDCAP, GATE_TO_LICON, LICON, MCON, NPC_OVER_LICON, PAD, PC_TO_DIFF, contact_column,
                     label, mos, rect, snap, tap_row, via_stack, write_gds)
from gm_pair import place
from passives import resistor

RAIL = 0.9
WIRE = 0.4              # met2 tracks
TRACK_PITCH = 0.7
JOG = 0.5               # met3 verticals
TAP_INSET = 0.4         # tap rows stop short of the rail ends, so implants stay inside the outline

# MIRROR ARRAY
# Every mirror device is made of 5 um by 2 um fingers, the schematic's own
# finger. A diffusion island holds two fingers on one source with a drain at
# each end, so neighbouring fingers may belong to different devices. The row
# is symmetric about its centre and each device's second moment is close to
# the row's, so linear gradients cancel for all three. A one-finger island
# with gate, drain and source on vss closes each end.
UNIT_W = 5.0
UNIT_L = 2.0
SD = LICON + 2 * GATE_TO_LICON
ISLAND_GAP = 0.4
ROW_GAP = 0.52                      # bar axis to the row; keeps the dummies' endcaps 0.21 um off the bar
BAR = PAD
FINGERS = ["ibuf", "ibuf", "irefi", "ildo", "ibuf", "ibuf", "ibuf",
           "ibuf", "ibuf", "ibuf", "ildo", "irefi", "ibuf", "ibuf"]
TRACKS = ["irefi", "ildo", "ibuf"]  # drain tracks, outward from the row
TRACK_START = 0.6                   # row's top edge to the first track's centre
RAIL_GAP = 0.5                      # bar axis to the lower rail
ILDO_EXIT = 1.4                     # ildo's riser past the bar contact

# LOGIC
# (p device, n device) columns on one gate, then a lone nfet and a lone pfet;
# each device is (name, w, drain, source) and the gate net follows. L 0.15 um
# throughout.
LOGIC = [
    ("pd", ("xppd", 2, "pdb", "vdd"), ("xnpd", 1, "pdb", "vss")),
    ("en", ("xpen1", 2, "enn", "vdd"), ("xnen1", 2, "enn", "enmid")),
    ("pdb", ("xpen2", 2, "enn", "vdd"), ("xnen2", 2, "enmid", "vss")),
    ("enn", ("xpenc", 2, "enc", "vdd"), ("xnenc", 1, "enc", "vss")),
    ("pd", None, ("xpdvbn", 1, "vbn", "vss")),
    ("pd", ("xsiref", 4, "irefi", "iref"), None),
]
FOLDED = {"xsiref": 2}  # fingers, so the p row is no taller than a 2 um device
LOGIC_TRACKS = ["pd", "pdb", "enc", "enn", "enmid"]   # from the p row up
LEFT_EDGE = ["pd", "pdb", "enc"]                     # tracks that run on to the left edge
LOGIC_L = 0.15
LOGIC_SPACE = 0.6       # gate riser to the next column
LOGIC_CLEAR = 0.3       # metal clearance kept around the channel
RES_GAP = 1.5           # lone nfets to the resistor's marker
LONE_LIFT = 0.15        # keeps the lone pfet's source strap off the vdd rail

LEFT_MARGIN = 3.0       # pin risers and the vss join left of the array
PIN_RISERS = {"pd": 0.9, "pdb": 1.8}
PIN_LENGTH = 0.6

_cells = {}


def device(kind, w, l, nf=1):
    name = f"bias_{kind}_{w:g}_{nf}".replace(".", "p")
    if name not in _cells:
        _cells[name] = mos(name, kind, w, l, nf)
    return _cells[name]


def landing(cell, x, y, top="met2"):
    """Via from met1 up to top, centred on (x, y), on a column as narrow as 0.26 um."""
    via_stack(cell, "met1", "met2", (x - 0.16, y - WIRE / 2, x + 0.16, y + WIRE / 2))
    if top == "met3":
        via_stack(cell, "met2", "met3", (x - JOG / 2, y - WIRE / 2, x + JOG / 2, y + WIRE / 2))


def jog_landing(cell, x, y):
    via_stack(cell, "met2", "met3", (x - JOG / 2, y - WIRE / 2, x + JOG / 2, y + WIRE / 2))


# MIRROR

def islands():
    """Islands left to right as lists of finger nets, dummies included."""
    pairs = [FINGERS[k:k + 2] for k in range(0, len(FINGERS), 2)]
    return [["vss"]] + pairs + [["vss"]]


def draw_mirror(top, x0):
    """The row, bar, tracks and rails from x0; returns the track spans, rails and bar contact."""
    low, high = ROW_GAP, ROW_GAP + UNIT_W
    track_y = {net: high + TRACK_START + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    rail_low = track_y[TRACKS[-1]] + WIRE / 2 + 0.3
    rails = {"top": (rail_low, rail_low + RAIL), "mid": (-RAIL_GAP - RAIL, -RAIL_GAP)}
    span = {}
    x = x0
    first_gate = None
    for island in islands():
        fingers = len(island)
        length = 2 * SD + fingers * UNIT_L + (fingers - 1) * SD
        rect(top, "diff", (x, low, x + length, high))
        columns = [snap(x + SD / 2 + i * (UNIT_L + SD)) for i in range(fingers + 1)]
        dummy = island == ["vss"]

        # gates: active fingers run into the bar, a dummy is contacted upward
        for i, net in enumerate(island):
            gate = x + SD + i * (UNIT_L + SD)
            if not dummy:
                first_gate = gate if first_gate is None else first_gate
                rect(top, "poly", (gate, 0, gate + UNIT_L, high + ENDCAP))
                continue
            centre = gate + UNIT_L / 2
            near, far = high + PC_TO_DIFF, high + PC_TO_DIFF + LICON
            rect(top, "poly", (gate, low - ENDCAP, gate + UNIT_L, far + 0.08))
            contact = (centre - LICON / 2, near, centre + LICON / 2, far)
            rect(top, "licon1", contact)
            rect(top, "npc", (contact[0] - NPC_OVER_LICON, contact[1] - NPC_OVER_LICON,
                              contact[2] + NPC_OVER_LICON, contact[3] + NPC_OVER_LICON))
            column = columns[0]
            rect(top, "li1", (column - LICON / 2 - 0.08, near - 0.08, centre + LICON / 2 + 0.08, far + 0.08))
            rect(top, "li1", (column - LICON / 2, (low + high) / 2, column + LICON / 2, far + 0.08))

        # columns: a dummy's and the middle ones are vss, the ends of an active island are drains
        for i, column in enumerate(columns):
            m1_low, m1_high = contact_column(top, column, low, high)
            net = "vss" if dummy or 0 < i < fingers else island[min(i, fingers - 1)]
            if net == "vss":
                rect(top, "met1", (column - COLUMN_M1 / 2, rails["mid"][1] - 0.1, column + COLUMN_M1 / 2, m1_high))
                continue
            y = track_y[net]
            rect(top, "met1", (column - COLUMN_M1 / 2, m1_low, column + COLUMN_M1 / 2, y))
            landing(top, column, y)
            old = span.get(net, (column, column))
            span[net] = (min(old[0], column), max(old[1], column))
        x = snap(x + length + ISLAND_GAP)
    right = x - ISLAND_GAP
    rect(top, "nsdm", (x0 - 0.125, low - 0.125, right + 0.125, high + 0.125))

    # bar and its contact past the right end
    cx = right + PC_TO_DIFF + LICON / 2
    rect(top, "poly", (first_gate, -BAR / 2, cx + LICON / 2 + 0.08, BAR / 2))
    rect(top, "licon1", (cx - LICON / 2, -LICON / 2, cx + LICON / 2, LICON / 2))
    rect(top, "npc", (cx - LICON / 2 - NPC_OVER_LICON, -LICON / 2 - NPC_OVER_LICON,
                      cx + LICON / 2 + NPC_OVER_LICON, LICON / 2 + NPC_OVER_LICON))
    rect(top, "li1", (cx - PAD / 2, -PAD / 2, cx + PAD / 2, PAD / 2))
    rect(top, "mcon", (cx - MCON / 2, -MCON / 2, cx + MCON / 2, MCON / 2))
    contact = (cx - 0.17, -PAD / 2, cx + 0.17, PAD / 2)
    via_stack(top, "met1", "met2", contact)
    return {"right": right, "span": span, "track_y": track_y, "rails": rails, "bar": contact}


# LOGIC

def draw_logic(top, x0, vss_low):
    """Logic columns hanging under the vss rail at vss_low; returns pin boxes, track ys and the rows' extent."""
    columns = []
    for gate, p, n in LOGIC:
        pc = device("pfet", p[1], LOGIC_L, FOLDED.get(p[0], 1)) if p else None
        nc = device("nfet", n[1], LOGIC_L, FOLDED.get(n[0], 1)) if n else None
        columns.append((gate, p, pc, n, nc))

    # y plan: vss rail, n row, channel, p row, vdd rail
    n_height = max(nc[1]["d"][1][3] - nc[1]["s"][1][1] for *_, nc in columns if nc)
    gap_high = snap(vss_low - LOGIC_CLEAR - n_height)
    track_y = {}
    for k, net in enumerate(reversed(LOGIC_TRACKS)):
        track_y[net] = snap(gap_high - LOGIC_CLEAR - WIRE / 2 - k * TRACK_PITCH)
    gap_low = snap(track_y[LOGIC_TRACKS[0]] - WIRE / 2 - LOGIC_CLEAR)
    p_dev = [pc for *_, pc, _, _ in columns if pc][0]
    p_origin = snap(gap_low - p_dev[1]["d"][1][3])
    vdd_high = snap(p_origin + p_dev[1]["s"][1][1])

    pins = {}
    hooks = {net: [] for net in LOGIC_TRACKS}
    x = x0
    for gate, p, pc, n, nc in columns:
        if nc is None:
            x = lone_pfet(top, x, gate, p, pc, p_origin, track_y, pins, hooks)
            continue
        length = nc[1]["diff"][1][2]
        y_n = snap(gap_high + nc[1]["d"][1][3])
        pn = place(top, nc, x, y_n, True)
        drain, source = n[2:]
        s = pn["s"][1]
        if source == "vss":
            rect(top, "met1", (s[0], s[1], s[2], vss_low + 0.1))
        g = pn["g"][1]
        riser = [g[0], g[1], g[2], g[3]]
        d = pn["d"][1]
        x_drain = (d[0] + d[2]) / 2
        y_drain = (d[1] + d[3]) / 2
        if pc:
            pp = place(top, pc, x, p_origin, False)
            rect(top, "met1", (pp["s"][1][0], vdd_high - 0.1, pp["s"][1][2], pp["s"][1][3]))
            riser[1] = pp["g"][1][1]
            if p[2] == drain:
                # one block joins both drains across the channel
                rect(top, "met1", (x, pp["d"][1][3] - 0.2, x + length, d[1] + 0.2))
                hooks[drain].append((x + length / 2, "met1"))
            else:
                p_drain = pp["d"][1]
                rect(top, "met1", (p_drain[0], p_drain[1], p_drain[2], track_y[p[2]] + WIRE / 2))
                hooks[p[2]].append(((p_drain[0] + p_drain[2]) / 2, "met1"))
                rect(top, "met1", (d[0], track_y[drain] - WIRE / 2, d[2], d[3]))
                hooks[drain].append((x_drain, "met1"))
        else:
            riser[1] = track_y[gate] - WIRE / 2
            landing(top, x_drain, y_drain, "met3")
            pins[drain] = (x_drain, y_drain)
        if source not in ("vss", "vdd"):
            y_source = (s[1] + s[3]) / 2
            x_source = (s[0] + s[2]) / 2
            if source in hooks:
                landing(top, x_source, y_source)
                rect(top, "met2", (x_source - 0.16, track_y[source] - WIRE / 2, x_source + 0.16, y_source))
                hooks[source].append((x_source, "met2"))
            else:
                landing(top, x_source, y_source, "met3")
                pins[source] = (x_source, y_source)
        rect(top, "met1", tuple(riser))
        x_gate = (riser[0] + riser[2]) / 2
        if gate in hooks:
            hooks[gate].append((x_gate, "met1"))
        else:
            y_pad = (pp["g"][1][1] + pp["g"][1][3]) / 2
            landing(top, x_gate, y_pad, "met3")
            pins[gate] = (x_gate, y_pad)
        x = snap(riser[2] + LOGIC_SPACE)

    # channel tracks
    for net, taps in hooks.items():
        y = track_y[net]
        for xt, layer in taps:
            if layer == "met1":
                landing(top, xt, y)
        xs = [xt for xt, _ in taps]
        left = 0 if net in LEFT_EDGE else min(xs) - 0.25
        rect(top, "met2", (left, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2))
    return {"pins": pins, "track_y": track_y, "right": x, "vdd_high": vdd_high, "gap": (gap_low, gap_high),
            "p_top": p_origin + p_dev[1]["diff"][1][3]}


def lone_pfet(top, x, gate, p, pc, p_origin, track_y, pins, hooks):
    """A pfet in the p row, lifted off the vdd rail, with its gate on a channel
    track and both ends brought up to met3; returns the next column's x."""
    pp = place(top, pc, x, p_origin + LONE_LIFT, False)
    g = pp["g"][1]
    riser = (g[0], g[1], g[2], track_y[gate] + WIRE / 2)
    rect(top, "met1", riser)
    hooks[gate].append(((riser[0] + riser[2]) / 2, "met1"))
    for net, strap in zip(p[2:], (pp["d"][1], pp["s"][1])):
        x_strap, y_strap = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        landing(top, x_strap, y_strap, "met3")
        pins[net] = (x_strap, y_strap)
    return snap(riser[2] + LOGIC_SPACE)


def draw(name="bias"):
    """The bias cell and its pins in its own coordinates (lower left corner at the origin)."""
    top = gdstk.Cell(name)
    mirror = draw_mirror(top, LEFT_MARGIN)
    rails = mirror["rails"]
    right = mirror["right"]
    logic = draw_logic(top, LEFT_MARGIN, rails["mid"][0])

    # FILTER RESISTOR
    # Drawn along x below the array, right of the logic: a0 on irefi, b0 on vbn.
    res, res_pins = resistor("bias_rfilt", 1, 10)
    res_box = res.bounding_box()
    res_x = snap(logic["right"] + RES_GAP - res_box[0][1])
    res_y = snap((logic["gap"][0] + logic["gap"][1]) / 2)
    top.add(gdstk.Reference(res, (res_x, res_y), rotation=-math.pi / 2))

    def turned(box):
        x0, y0, x1, y1 = box
        return (snap(res_x + y0), snap(res_y - x1), snap(res_x + y1), snap(res_y - x0))

    head_a, head_b = turned(res_pins["a0"][1]), turned(res_pins["b0"][1])
    res_right = res_x + res_box[1][1]
    x_irefi_res = (head_a[0] + head_a[2]) / 2
    x_vbn = (head_b[0] + head_b[2]) / 2
    for head in (head_a, head_b):
        x = (head[0] + head[2]) / 2
        via_stack(top, "met1", "met3", (x - JOG / 2, head[1] + 0.1, x + JOG / 2, head[3] - 0.1))

    # DRAIN TRACKS
    # ibuf's track runs on to the left edge, ildo's to its riser past the
    # bar contact, and irefi's over the risers from the switch and the resistor.
    track_y = mirror["track_y"]
    x_ildo = snap(right + ILDO_EXIT)
    reach = {"ibuf": [0], "ildo": [x_ildo], "irefi": [logic["pins"]["irefi"][0], x_irefi_res]}
    for net, (low, high) in mirror["span"].items():
        xs = [low, high] + reach[net]
        y = track_y[net]
        rect(top, "met2", (min(xs) - 0.25 if min(xs) > 0 else 0, y - WIRE / 2, max(xs) + JOG / 2, y + WIRE / 2))
    y = track_y["irefi"]
    for x, y_from in (logic["pins"]["irefi"], (x_irefi_res, (head_a[1] + head_a[3]) / 2)):
        rect(top, "met3", (x - JOG / 2, y_from, x + JOG / 2, y + WIRE / 2))
        jog_landing(top, x, y)

    # vbn spine along the bar, from the pulldown to the contact
    x_pull = logic["pins"]["vbn"][0]
    spine = (x_pull - JOG / 2, -WIRE / 2, mirror["bar"][2], WIRE / 2)
    rect(top, "met2", spine)
    for x, y in (logic["pins"]["vbn"], (x_vbn, (head_b[1] + head_b[3]) / 2)):
        rect(top, "met3", (x - JOG / 2, min(y, 0), x + JOG / 2, max(y, 0) + WIRE / 2))
        jog_landing(top, x, 0)

    # RAILS
    cell_right = max(x_ildo + JOG / 2 + 0.5, res_right + 0.5)
    vdd = (0, logic["vdd_high"] - RAIL, cell_right, logic["vdd_high"])
    vss_top = (0, rails["top"][0], cell_right, rails["top"][1])
    vss_mid = (0, rails["mid"][0], cell_right, rails["mid"][1])
    for rail, kind in ((vdd, "ntap"), (vss_top, "ptap"), (vss_mid, "ptap")):
        via_stack(top, "met1", "met2", rail)
        tap, _ = tap_row(f"bias_{kind}", kind, rail[2] - rail[0] - 2 * TAP_INSET)
        top.add(gdstk.Reference(tap, (rail[0] + TAP_INSET, (rail[1] + rail[3]) / 2 - 0.21)))
    rect(top, "met1", (0, vss_mid[1], 0.6, vss_top[3]))
    well_right = logic["right"]
    rect(top, "nwell", (TAP_INSET - 0.21, vdd[1] + 0.19, well_right, logic["p_top"] + LONE_LIFT + 0.3))

    # PINS
    bottom, ceiling = vdd[1], vss_top[3]
    pins = {"vdd": ("met1", vdd), "vss": [("met1", vss_top), ("met1", vss_mid)]}
    risers = {}
    for net, x in PIN_RISERS.items():
        y = logic["track_y"][net]
        jog_landing(top, x, y)
        risers[net] = x
    rect(top, "met3", (risers["pd"] - JOG / 2, bottom, risers["pd"] + JOG / 2, ceiling))
    rect(top, "met3", (risers["pdb"] - JOG / 2, logic["track_y"]["pdb"] - WIRE / 2, risers["pdb"] + JOG / 2, ceiling))

    def side(net, edge, x=None, y=None):
        if edge == "left":
            return ("met2", (0, y - WIRE / 2, PIN_LENGTH, y + WIRE / 2))
        y0, y1 = (ceiling - PIN_LENGTH, ceiling) if edge == "top" else (bottom, bottom + PIN_LENGTH)
        return ("met3", (x - JOG / 2, y0, x + JOG / 2, y1))

    pins["pd"] = [side("pd", "top", risers["pd"]), side("pd", "left", y=logic["track_y"]["pd"]),
                  side("pd", "bottom", risers["pd"])]
    pins["pdb"] = [side("pdb", "top", risers["pdb"]), side("pdb", "left", y=logic["track_y"]["pdb"])]
    pins["enc"] = side("enc", "left", y=logic["track_y"]["enc"])
    pins["ibuf"] = side("ibuf", "left", y=track_y["ibuf"])

    # ildo and vbn leave through the top, iref and en through the bottom
    jog_landing(top, x_ildo, track_y["ildo"])
    rect(top, "met3", (x_ildo - JOG / 2, track_y["ildo"], x_ildo + JOG / 2, ceiling))
    pins["ildo"] = side("ildo", "top", x_ildo)
    rect(top, "met3", (x_vbn - JOG / 2, 0, x_vbn + JOG / 2, ceiling))
    pins["vbn"] = side("vbn", "top", x_vbn)
    for net in ("iref", "en"):
        x, y = logic["pins"][net]
        rect(top, "met3", (x - JOG / 2, bottom, x + JOG / 2, y + WIRE / 2))
        pins[net] = side(net, "bottom", x)

    for net, entries in pins.items():
        for layer, box in entries if isinstance(entries, list) else [entries]:
            label(top, layer, net, box)

    # move the lower left corner to the origin
    (x_min, y_min), _ = top.bounding_box()
    dx, dy = -x_min, -y_min
    for polygon in top.polygons:
        polygon.translate(dx, dy)
    for reference in top.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    for text in top.labels:
        text.origin = (text.origin[0] + dx, text.origin[1] + dy)
    shifted = {}
    for net, entries in pins.items():
        moved = [(layer, (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy)))
                 for layer, b in (entries if isinstance(entries, list) else [entries])]
        shifted[net] = moved if isinstance(entries, list) else moved[0]
    return top, shifted


def main():
    _, pins = write_gds(draw, "bias")
    for net, entries in sorted(pins.items()):
        for layer, box in entries if isinstance(entries, list) else [entries]:
            print(f"  {net:5s} {layer} " + " ".join(f"{value:.3f}" for value in box))


if __name__ == "__main__":
    main()
