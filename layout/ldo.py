"""Draws the regulator: folded-cascode amplifier, pass device, Miller capacitor and divider."""


import gdstk

from devices import label, mos, rect, snap, tap_row, via_stack, write_gds
from gm_pair import place
from passives import mim, resistor

GAP = 1.0               # diffusion end to the next unit, past the gate pad
TAP_SPACE = 0.4         # diffusion to tap
TAP = 0.42
TRACK = 0.4             # met2 tracks, met1 stubs and met3 risers
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.7    # row pins to the first track
WELL_SPACE = 1.4        # n-wells of different nets
RISER_PITCH = 1.0
TAP_CLEAR = 0.5         # track to a tap row inside a channel

_cells = {}


# DEVICES

def unit(name, kind, w, l, nf, lvt=False):
    """One cell per device size."""
    if name not in _cells:
        _cells[name] = mos(name, kind, w, l, nf, lvt)
    return _cells[name]


def dummy(name, kind, w, l, nf, lvt=False):
    """A unit with drain, gate and source joined on met1, so LVS drops it."""
    if name not in _cells:
        cell, pins = mos(name, kind, w, l, nf, lvt)
        d, g, s = pins["d"][1], pins["g"][1], pins["s"][1]
        rect(cell, "met1", (s[0], s[1] - 0.1, d[0] + 0.3, d[3]))
        rect(cell, "met1", (d[0], g[1], g[2], g[3]))
        _cells[name] = (cell, pins)
    return _cells[name]


def tap(kind, length):
    """One tap row cell per kind and length."""
    name = f"ldo_{kind}_{round(length * 1000)}"
    if name not in _cells:
        _cells[name] = tap_row(name, kind, length)
    return _cells[name][0]


# WIRING
# met1 runs vertical from a pin into its channel, met2 horizontal along a
# track, met3 vertical between tracks. Each row has tracks of its own in the
# channel it faces, so stubs from the rows above and below never meet.

class Wiring:
    def __init__(self, top):
        self.top = top
        self.tracks = {}
        self.taps = {}

    def channel(self, keys, bottom):
        """Tracks bottom to top from y = bottom, a key ending in "tap" being a tap row; returns the channel's top."""
        y = snap(bottom + CHANNEL_MARGIN)
        for key in keys:
            if key.endswith("tap"):
                y = snap(y - TRACK_PITCH + TRACK + TAP_CLEAR)
                self.taps[key] = y
                y = snap(y + TAP + TAP_CLEAR)
            else:
                self.tracks[key] = [y, None, None]
                y = snap(y + TRACK_PITCH)
        return snap(y - TRACK_PITCH + TRACK + CHANNEL_MARGIN)

    def reach(self, key, x0, x1):
        track = self.tracks[key]
        track[1] = x0 if track[1] is None else min(track[1], x0)
        track[2] = x1 if track[2] is None else max(track[2], x1)

    def y(self, key):
        return self.tracks[key][0]

    def riser(self, x, keys, extra=()):
        """met3 at x through the tracks of keys, with a via on each; extra adds y spans to cover."""
        ys = [self.y(key) for key in keys]
        low = min(ys + [a for a, _ in extra])
        high = max([y + TRACK for y in ys] + [b for _, b in extra])
        rect(self.top, "met3", (x, low, x + TRACK, high))
        for key in keys:
            y = self.y(key)
            via_stack(self.top, "met2", "met3", (x, y, x + TRACK, y + TRACK))
            self.reach(key, x, x + TRACK)

    def finish(self):
        for y, x0, x1 in self.tracks.values():
            if x0 is not None:
                rect(self.top, "met2", (x0, y, x1, y + TRACK))


# ROWS

def row(top, units, x, y, flip):
    """Units left to right from x, diffusion from y upward (or downward, flipped); returns their pins."""
    placed = []
    for device in units:
        placed.append(place(top, device, x, y, flip))
        x = snap(x + device[1]["diff"][1][2] + GAP)
    return placed


def rail(top, kind, placed, x0, x1, y, flip):
    """Tap rail beside a row on its source side, joined to every source strap; returns the rail."""
    cell = tap(kind, x1 - x0)
    y_tap = snap(y - TAP_SPACE - TAP) if not flip else snap(y + TAP_SPACE)
    top.add(gdstk.Reference(cell, (x0, y_tap)))
    box = (x0, y_tap, x1, y_tap + TAP)
    join(top, placed, box)
    return box


def join(top, placed, box):
    """Every source strap of a row onto a rail."""
    for pins in placed:
        s = pins["s"][1]
        rect(top, "met1", (s[0], min(s[1], box[1]), s[2], max(s[3], box[3])))


def extent(device):
    """Lowest and highest y of a unit's pins, unflipped."""
    boxes = [box for _, box in device[1].values()]
    return min(b[1] for b in boxes), max(b[3] for b in boxes)


def span(units, flip):
    """How far a row reaches below and above its y."""
    low = min(extent(u)[0] for u in units)
    high = max(extent(u)[1] for u in units)
    return (-high, -low) if flip else (low, high)


def row_width(units):
    return snap(sum(u[1]["diff"][1][2] for u in units) + GAP * (len(units) - 1))


def drain_stub(wiring, pins, key):
    """Stub from the left end of a drain strap; on a single column the via hangs to the left."""
    d = pins["d"][1]
    x1 = min(d[0] + TRACK, d[2])
    y = wiring.y(key)
    middle = (d[1] + d[3]) / 2
    rect(wiring.top, "met1", (d[0], min(middle, y), x1, max(middle, y + TRACK)))
    via_stack(wiring.top, "met1", "met2", (x1 - TRACK, y, x1, y + TRACK))
    wiring.reach(key, x1 - TRACK, x1)


def gate_stub(wiring, pins, key):
    """Stub from a gate pad; the via hangs to the right."""
    g = pins["g"][1]
    y = wiring.y(key)
    middle = (g[1] + g[3]) / 2
    rect(wiring.top, "met1", (g[0], min(middle, y), g[2], max(middle, y + TRACK)))
    via_stack(wiring.top, "met1", "met2", (g[0], y, g[0] + TRACK, y + TRACK))
    wiring.reach(key, g[0], g[0] + TRACK)


def source_stub(wiring, pins, key):
    """Stub from the left end of a source strap; the via hangs to the right."""
    s = pins["s"][1]
    y = wiring.y(key)
    middle = (s[1] + s[3]) / 2
    rect(wiring.top, "met1", (s[0], min(middle, y), min(s[0] + TRACK, s[2]), max(middle, y + TRACK)))
    via_stack(wiring.top, "met1", "met2", (s[0], y, s[0] + TRACK, y + TRACK))
    wiring.reach(key, s[0], s[0] + TRACK)


def to_rail(top, pins, box):
    """Source strap straight to a rail on met1."""
    s = pins["s"][1]
    x1 = min(s[0] + TRACK, s[2])
    rect(top, "met1", (s[0], min(s[1], box[1]), x1, max(s[3], box[3])))


# FLOOR PLAN
# The pass device, the Miller capacitor and the resistors sit in the left
# column, next to the core's vgm; the amplifier rows are stacked in the right
# column with the met3 risers in a band on their right.
X_AMPLIFIER = 62.0      # left edge of the amplifier column
AMPLIFIER_WIDTH = 54.0
BAND_GAP = 1.5
Y_BOTTOM_RAIL = 2.0
VDD_STRAP = 3.0
X_PASS, Y_PASS = 2.0, 5.0
X_CC, Y_CC = 2.0, 26.0
X_RZERO, Y_RZERO = 25.0, 90.0
X_DIVIDER, Y_DIVIDER = 3.0, 96.5

# PASS DEVICE
PASS_W, PASS_L, PASS_NF = 400, 0.18, 40

RISERS = ["foldl", "foldr", "snkref", "vcn", "vcp", "mirror", "pgate", "cascl", "cascr",
          "tail", "fb", "vctrl", "ildo", "pdb", "vbn", "pd", "vss"]


def draw(name="ldo"):
    """The regulator cell and its pins."""
    top = gdstk.Cell(name)
    wiring = Wiring(top)
    pins = {}

    # DEVICES
    sink = unit("ldo_sink", "nfet", 14.25, 6, 1)
    sink_dummy = dummy("ldo_sink_dummy", "nfet", 14.25, 6, 1)
    casn = unit("ldo_casn", "nfet", 10, 1, 1)
    casn_dummy = dummy("ldo_casn_dummy", "nfet", 10, 1, 1)
    snkref = unit("ldo_snkref", "nfet", 7.5, 6, 1)
    vcn = unit("ldo_vcn", "nfet", 0.6, 1, 1)
    vcpsnk = unit("ldo_vcpsnk", "nfet", 5, 2, 1)
    minload = unit("ldo_minload", "nfet", 50, 2, 10)
    pdvgm = unit("ldo_pdvgm", "nfet", 4, 0.15, 1)
    pair = unit("ldo_in", "pfet", 80, 1, 8, True)
    pair_dummy = dummy("ldo_in_dummy", "pfet", 20, 1, 2, True)
    tail = unit("ldo_tail", "pfet", 225, 1, 15, True)
    pbias = unit("ldo_pbias", "pfet", 30, 1, 3, True)
    source = unit("ldo_source", "pfet", 15, 1, 2, True)
    vcp = unit("ldo_vcp", "pfet", 1.75, 0.5, 1, True)
    pdildo = unit("ldo_pdildo", "pfet", 1, 0.15, 1)
    pdgate = unit("ldo_pdgate", "pfet", 2, 0.15, 1)
    casp = unit("ldo_casp", "pfet", 20, 1, 2, True)
    casp_dummy = dummy("ldo_casp_dummy", "pfet", 20, 1, 2, True)
    load = unit("ldo_load", "pfet", 10, 0.5, 1, True)
    load_dummy = dummy("ldo_load_dummy", "pfet", 10, 0.5, 1, True)

    # ROW CONTENTS
    # l and r are the two halves of a matched pair, d a dummy. The input pair
    # is four rows (ABBA, BAAB, BAAB, ABBA), so its halves share one centroid.
    # The sinks are two rows, one the other's complement; their centroids
    # meet in x and lie 0.2 of a row pitch apart in y.
    def pick(order, left, right, spare):
        return [{"d": spare, "l": left, "r": right}[tag] for tag in order]

    s1_order, s2_order = "dlrrlrd", "drllrld"
    cn_order = "dlrrld"
    p1_order, p2_order, p3_order, p4_order = "dlrrld", "drllrd", "drllrd", "dlrrld"
    casp_order = "dlrrllrrld"
    load_order = "dlrrllrd"
    s1 = pick(s1_order, sink, sink, sink_dummy)
    s2 = pick(s2_order, sink, sink, sink_dummy)
    cn = pick(cn_order, casn, casn, casn_dummy) + [snkref, vcn, vcpsnk, minload, pdvgm]
    p1 = pick(p1_order, pair, pair, pair_dummy)
    p2 = pick(p2_order, pair, pair, pair_dummy)
    p3 = pick(p3_order, pair, pair, pair_dummy)
    p4 = pick(p4_order, pair, pair, pair_dummy)
    pb = [tail, pbias, source, source, vcp, pdildo, pdgate]
    cp = pick(casp_order, casp, casp, casp_dummy)
    ld = pick(load_order, load, load, load_dummy)

    centre = X_AMPLIFIER + AMPLIFIER_WIDTH / 2

    def start(units):
        return snap(centre - row_width(units) / 2)

    # ROWS, BOTTOM TO TOP
    y = snap(Y_BOTTOM_RAIL + TAP + TAP_SPACE)
    s1_pins = row(top, s1, start(s1), y, False)
    rails = {"vss0": rail(top, "ptap", s1_pins, start(s1) - 0.5, start(s1) + row_width(s1) + 0.5, y, False)}
    c1 = wiring.channel(["s1_foldl", "s1_foldr", "s1_snkref", "s2_snkref", "s2_foldr", "s2_foldl"],
                        y + span(s1, False)[1])
    y = snap(c1 - span(s2, True)[0])
    s2_pins = row(top, s2, start(s2), y, True)
    rails["vss1"] = rail(top, "ptap", s2_pins, start(s2) - 0.5, start(s2) + row_width(s2) + 0.5, y, True)
    c2 = wiring.channel(["c2_foldl", "c2_foldr"], rails["vss1"][3])
    y = snap(c2 - span(cn, False)[0])
    cn_pins = row(top, cn, start(cn), y, False)
    c3 = wiring.channel(["cn_vgm", "cn_pd", "cn_vbn", "cn_vcp", "cn_snkref", "cn_vcn", "cn_pgate", "cn_mirror"],
                        y + span(cn, False)[1])
    y = snap(c3 + 0.3 + TAP + TAP_SPACE)
    p1_pins = row(top, p1, start(p1), y, False)
    rails["tail0"] = rail(top, "ntap", p1_pins, start(p1) - 0.5, start(p1) + row_width(p1) + 0.5, y, False)
    cpair = wiring.channel(["p1_foldl", "p1_foldr", "p1_fb", "p1_vctrl", "cp1_tap", "p2_vctrl", "p2_fb", "p2_foldr", "p2_foldl"],
                           y + span(p1, False)[1])
    y = snap(cpair - span(p2, True)[0])
    p2_pins = row(top, p2, start(p2), y, True)
    rails["tail1"] = rail(top, "ntap", p2_pins, start(p2) - 0.5, start(p2) + row_width(p2) + 0.5, y, True)
    y = snap(rails["tail1"][3] + TAP_SPACE)
    p3_pins = row(top, p3, start(p3), y, False)
    join(top, p3_pins, rails["tail1"])
    cpair = wiring.channel(["p3_foldl", "p3_foldr", "p3_fb", "p3_vctrl", "cp2_tap", "p4_vctrl", "p4_fb", "p4_foldr", "p4_foldl"],
                           y + span(p3, False)[1])
    y = snap(cpair - span(p4, True)[0])
    p4_pins = row(top, p4, start(p4), y, True)
    rails["tail2"] = rail(top, "ntap", p4_pins, start(p4) - 0.5, start(p4) + row_width(p4) + 0.5, y, True)
    y = snap(rails["tail2"][3] + 0.25 + WELL_SPACE + 0.25 + TAP + TAP_SPACE)
    pb_pins = row(top, pb, start(pb), y, False)
    rails["vdd0"] = rail(top, "ntap", pb_pins, start(cp) - 0.5, start(cp) + row_width(cp) + 0.5, y, False)
    cb = wiring.channel(["pb_tail", "pb_ildo", "pb_snkref", "pb_vcn", "pb_vcp", "pb_pdb", "pb_pgate", "cb_tap",
                         "casp_vcp", "casp_pgate", "casp_mirror"], y + span(pb, False)[1])
    y = snap(cb - span(cp, True)[0])
    cp_pins = row(top, cp, start(cp), y, True)
    cl = wiring.channel(["casp_cascl", "casp_cascr", "load_cascl", "load_cascr", "load_mirror"],
                        y + span(cp, True)[1])
    y = snap(cl - span(ld, True)[0])
    ld_pins = row(top, ld, start(ld), y, True)
    rails["vdd1"] = rail(top, "ntap", ld_pins, start(cp) - 0.5, start(cp) + row_width(cp) + 0.5, y, True)
    height = snap(rails["vdd1"][3] + 1.0)

    # WELLS
    pfets = [pins for group in (pb_pins, cp_pins, ld_pins) for pins in group]
    x0 = min(min(rails["vdd0"][0], rails["vdd1"][0]), min(p["diff"][1][0] for p in pfets) - 0.6)
    x1 = max(max(rails["vdd0"][2], rails["vdd1"][2]), max(p["g"][1][2] for p in pfets) + 0.6)
    rect(top, "nwell", (x0, rails["vdd0"][1] - 0.25, x1, rails["vdd1"][3] + 0.25))
    rect(top, "nwell", (rails["tail0"][0] - 0.3, rails["tail0"][1] - 0.25, rails["tail0"][2] + 0.3, rails["tail2"][3] + 0.25))

    # SINKS
    for row_pins, order, prefix in ((s1_pins, s1_order, "s1"), (s2_pins, s2_order, "s2")):
        for p, tag in zip(row_pins, order):
            if tag != "d":
                drain_stub(wiring, p, f"{prefix}_fold{tag}")
                gate_stub(wiring, p, f"{prefix}_snkref")

    # NMOS CASCODES AND REFERENCES
    for p, tag in zip(cn_pins, cn_order):
        if tag == "d":
            to_rail(top, p, rails["vss1"])
            continue
        drain_stub(wiring, p, "cn_mirror" if tag == "l" else "cn_pgate")
        gate_stub(wiring, p, "cn_vcn")
        source_stub(wiring, p, f"c2_fold{tag}")
    p_snkref, p_vcn, p_vcpsnk, p_minload, p_pdvgm = cn_pins[len(cn_order):]
    for p, drain, gate in ((p_snkref, "snkref", "snkref"), (p_vcn, "vcn", "vcn"), (p_vcpsnk, "vcp", "vbn"),
                           (p_minload, "vgm", "vbn"), (p_pdvgm, "vgm", "pd")):
        drain_stub(wiring, p, "cn_" + drain)
        gate_stub(wiring, p, "cn_" + gate)
        to_rail(top, p, rails["vss1"])

    # INPUT PAIR
    for row_pins, order, prefix in ((p1_pins, p1_order, "p1"), (p2_pins, p2_order, "p2"),
                                    (p3_pins, p3_order, "p3"), (p4_pins, p4_order, "p4")):
        for p, tag in zip(row_pins, order):
            if tag != "d":
                drain_stub(wiring, p, f"{prefix}_fold{tag}")
                gate_stub(wiring, p, f"{prefix}_fb" if tag == "l" else f"{prefix}_vctrl")

    # PMOS SOURCES
    p_tail, p_pbias, p_snksrc, p_vcnsrc, p_vcp, p_pdildo, p_pdgate = pb_pins
    for p, drain, gate in ((p_tail, "tail", "ildo"), (p_pbias, "ildo", "ildo"), (p_snksrc, "snkref", "ildo"),
                           (p_vcnsrc, "vcn", "ildo"), (p_vcp, "vcp", "vcp"), (p_pdildo, "ildo", "pdb"),
                           (p_pdgate, "pgate", "pdb")):
        drain_stub(wiring, p, "pb_" + drain)
        gate_stub(wiring, p, "pb_" + gate)

    # PMOS CASCODES AND LOADS
    for p, tag in zip(cp_pins, casp_order):
        if tag == "d":
            to_rail(top, p, rails["vdd1"])
            continue
        drain_stub(wiring, p, "casp_mirror" if tag == "l" else "casp_pgate")
        gate_stub(wiring, p, "casp_vcp")
        source_stub(wiring, p, f"casp_casc{tag}")
    for p, tag in zip(ld_pins, load_order):
        if tag != "d":
            drain_stub(wiring, p, f"load_casc{tag}")
            gate_stub(wiring, p, "load_mirror")

    # PASS DEVICE
    pass_pins = pass_device(top, X_PASS, Y_PASS)
    gate = pass_pins["g"][1]
    rect(top, "met1", (gate[0], gate[1] - 0.05, gate[0] + 1.25, gate[3] + 0.07))
    via = (snap(gate[0] + 0.85), snap(gate[1] - 0.05), snap(gate[0] + 1.25), snap(gate[1] + 0.35))
    via_stack(top, "met1", "met2", via)
    gate_wire = (via[0], via[1], via[3])

    # MILLER CAPACITOR
    cc, cc_pins = mim("ldo_cc", 55, 55)
    top.add(gdstk.Reference(cc, (X_CC, Y_CC)))
    plate = shift(cc_pins["bottom"][1], X_CC, Y_CC)
    bar = pass_pins["vgm_bar"]
    rect(top, "met3", (bar[0], bar[1], bar[2], plate[1]))
    tab_y = wiring.y("cn_vgm")
    rect(top, "met3", (plate[2] - 0.2, tab_y - 0.6, snap(plate[2] + 2.6), tab_y + 1.0))
    via_stack(top, "met2", "met3", (snap(plate[2] + 2.0), tab_y, snap(plate[2] + 2.4), tab_y + TRACK))
    wiring.reach("cn_vgm", snap(plate[2] + 2.0), snap(plate[2] + 2.4))
    plate_top = shift(cc_pins["top"][1], X_CC, Y_CC)

    # ZERO RESISTOR
    rzero, rzero_pins = resistor("ldo_rzero", 2, 6.5)
    top.add(gdstk.Reference(rzero, (X_RZERO, Y_RZERO)))
    head = shift(rzero_pins["a0"][1], X_RZERO, Y_RZERO)
    via_stack(top, "met1", "met4", head)
    rect(top, "met4", (head[0], plate_top[3] - 1.0, head[2], head[3]))
    head = shift(rzero_pins["b0"][1], X_RZERO, Y_RZERO)
    zero_wire = (head[0], snap(head[1] + 0.6), snap(head[1] + 1.0))
    via_stack(top, "met1", "met2", (head[0], head[1] + 0.3, head[2], head[1] + 1.3))

    # DIVIDER
    # Units from left to right: dummy, top leg, bottom leg, bottom leg, top
    # leg, dummy; each leg is two units in series.
    divider, divider_pins = resistor("ldo_divider", 2, 7.1, count=6)
    top.add(gdstk.Reference(divider, (X_DIVIDER, Y_DIVIDER)))
    heads = {key: shift(box, X_DIVIDER, Y_DIVIDER) for key, (_, box) in divider_pins.items()}
    ptap_y = snap(heads["a0"][1] - 1.9 - TAP)
    ptap_x = (snap(heads["a0"][0] - 0.5), snap(heads["a5"][2] + 0.5))
    top.add(gdstk.Reference(tap("ptap", ptap_x[1] - ptap_x[0]), (ptap_x[0], ptap_y)))
    for index in (0, 5):
        a, b = heads[f"a{index}"], heads[f"b{index}"]
        rect(top, "met1", (a[0], ptap_y, a[2], b[3]))
    a = heads["a3"]
    rect(top, "met1", (a[0], ptap_y, a[2], a[3]))
    b2, b3 = heads["b2"], heads["b3"]
    rect(top, "met1", (b2[0], b2[1], b3[2], b2[1] + 1.0))
    for key in ("b1", "b4", "a1", "a2", "a4"):
        box = heads[key]
        via_stack(top, "met1", "met2", (box[0], box[1] + 0.5, box[2], box[1] + 1.5))
    b1, b4 = heads["b1"], heads["b4"]
    rect(top, "met2", (b1[0], b1[1] + 0.5, b4[2], b1[1] + 1.5))
    a1, a2 = heads["a1"], heads["a2"]
    vsense = rect(top, "met2", (0, a1[1] + 0.5, a1[2], a1[1] + 1.5))
    fb_wire = (a2[0], snap(a2[1] + 0.5), snap(a2[1] + 0.9))
    rect(top, "met2", (a2[0], a2[1] + 0.5, heads["a4"][2], a2[1] + 1.5))
    vss_wire = (snap(ptap_x[1] - 1.0), snap(ptap_y + 0.01), snap(ptap_y + TAP - 0.01))
    via_stack(top, "met1", "met2", (ptap_x[1] - 1.0, ptap_y, ptap_x[1], ptap_y + TAP))

    # RISERS
    band = {net: snap(X_AMPLIFIER + AMPLIFIER_WIDTH + BAND_GAP + index * RISER_PITCH) for index, net in enumerate(RISERS)}
    edge = snap(band[RISERS[-1]] + 1.5)
    right = snap(edge + VDD_STRAP)
    pairs = ("p1", "p2", "p3", "p4")
    wiring.riser(band["foldl"], ["s1_foldl", "s2_foldl", "c2_foldl"] + [f"{p}_foldl" for p in pairs])
    wiring.riser(band["foldr"], ["s1_foldr", "s2_foldr", "c2_foldr"] + [f"{p}_foldr" for p in pairs])
    wiring.riser(band["snkref"], ["s1_snkref", "s2_snkref", "cn_snkref", "pb_snkref"])
    wiring.riser(band["vcn"], ["cn_vcn", "pb_vcn"])
    wiring.riser(band["vcp"], ["cn_vcp", "pb_vcp", "casp_vcp"])
    wiring.riser(band["mirror"], ["cn_mirror", "casp_mirror", "load_mirror"])
    wiring.riser(band["cascl"], ["casp_cascl", "load_cascl"])
    wiring.riser(band["cascr"], ["casp_cascr", "load_cascr"])
    wiring.riser(band["vctrl"], [f"{p}_vctrl" for p in pairs])
    wiring.reach("p2_vctrl", band["vctrl"], right)
    vctrl = rect(top, "met2", (snap(right - 1.0), snap(wiring.y("p2_vctrl") - 0.2), right, snap(wiring.y("p2_vctrl") + 0.6)))

    # wires from the left column land on their risers
    for net, keys, wire in (("pgate", ["cn_pgate", "pb_pgate", "casp_pgate"], gate_wire),
                            ("pgate", [], zero_wire), ("fb", [f"{p}_fb" for p in pairs], fb_wire),
                            ("vss", [], vss_wire)):
        x = band[net]
        rect(top, "met2", (wire[0], wire[1], x + TRACK, wire[2]))
        via_stack(top, "met2", "met3", (x, wire[1], x + TRACK, wire[1] + TRACK))
        wiring.riser(x, keys, extra=[(wire[1], wire[1] + TRACK)])

    # taps inside the pair's and the PMOS channel
    for key, net, row_pins in (("cp1_tap", "tail", p1_pins), ("cp2_tap", "tail", p3_pins), ("cb_tap", "vdd", cp_pins)):
        y = wiring.taps[key]
        x0 = snap(min(p["diff"][1][0] for p in row_pins) - 0.3)
        x1 = snap(max(p["diff"][1][2] for p in row_pins) + 0.3)
        top.add(gdstk.Reference(tap("ntap", x1 - x0), (x0, y)))
        rails[key] = (x0, y, x1, snap(y + TAP))

    # rails onto their risers
    for net, names in (("tail", ("tail0", "tail1", "tail2", "cp1_tap", "cp2_tap")), ("vss", ("vss0", "vss1"))):
        x = band[net]
        for key in names:
            box = rails[key]
            rect(top, "met1", (box[2] - 0.5, box[1], x + TRACK, box[3]))
            via_stack(top, "met1", "met3", (x, box[1], x + TRACK, box[3]))
    x = band["tail"]
    wiring.riser(x, ["pb_tail"], extra=[(rails["tail0"][1], rails["tail0"][3])])
    x = band["vss"]
    rect(top, "met3", (x, rails["vss0"][1], x + TRACK, vss_wire[2]))

    # bottom pins
    for net, key in (("ildo", "pb_ildo"), ("pdb", "pb_pdb"), ("vbn", "cn_vbn"), ("pd", "cn_pd")):
        x = band[net]
        pad = rect(top, "met2", (snap(x - 0.2), 0, snap(x + TRACK + 0.2), 1.0))
        via_stack(top, "met2", "met3", (x, 0.3, x + TRACK, 0.7))
        wiring.riser(x, [key], extra=[(0, 1.0)])
        pins[net] = ("met2", pad)

    # VSS RAIL
    box = rails["vss0"]
    vss = rect(top, "met2", (box[0], box[1] - 0.6, right, box[3]))
    via_stack(top, "met1", "met2", (box[0], box[1], box[2], box[3]))

    # VDD STRAPS
    # One met4 sheet runs from the pass device's vdd bar under the amplifier
    # to the strap on the right edge; it stops 1 um short of the vgm sheet.
    bar = pass_pins["vdd_bar"]
    strap = rect(top, "met4", (edge, bar[1], right, height))
    rect(top, "met4", (bar[0], bar[1], edge, snap(pass_pins["vgm_sheet"][1] - 1.0)))
    for key in ("vdd0", "vdd1", "cb_tap"):
        box = rails[key]
        rect(top, "met1", (box[2] - 0.5, box[1], right, box[3]))
        via_stack(top, "met1", "met4", (edge + 0.5, box[1], right - 0.5, box[3]))

    wiring.finish()

    # PINS
    vgm = (0, pass_pins["vgm_sheet"][1], 1.0, pass_pins["vgm_sheet"][3])
    pins.update({"vgm": ("met4", vgm), "vsense": ("met2", (0, vsense[1], 1.0, vsense[3])),
                 "vctrl": ("met2", vctrl), "vdd": ("met4", (edge, strap[1], right, strap[3])),
                 "vss": ("met2", vss)})
    for net, (layer, box) in pins.items():
        label(top, layer, net, box)
    return top, pins


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def pass_device(top, x, y):
    """The pass pfet with its drains combed up on met2 to the vgm bar and its sources down to the vdd bar,
    both bars stacked to met4; returns its pins with the bars and the vgm sheet."""
    device = unit("ldo_pass", "pfet", PASS_W, PASS_L, PASS_NF)
    pins = place(top, device, x, y, False)
    finger = PASS_W / PASS_NF
    pitch = PASS_L + 0.29
    diff = pins["diff"][1]
    rail(top, "ntap", [pins], diff[0] - 0.3, diff[2] + 0.3, y, False)
    vgm_bar = (snap(x + 0.1), snap(y + finger + 1.0), snap(diff[2] - 0.4), snap(y + finger + 3.0))
    vdd_bar = (snap(x - 0.1), snap(y - 3.2), snap(diff[2] + 0.1), snap(y - 1.0))
    count = int((finger - 0.52 + 0.17) / 0.32)
    first = snap(y + finger / 2 - (count * 0.32 - 0.17) / 2)
    for index in range(PASS_NF + 1):
        centre = snap(x + 0.145 + index * pitch)
        for k in range(count):
            v = first + k * 0.32
            rect(top, "via", (centre - 0.075, v, centre + 0.075, v + 0.15))
        if index % 2:
            rect(top, "met2", (centre - 0.13, y + 0.175, centre + 0.13, vgm_bar[1] + 0.1))
        else:
            rect(top, "met2", (centre - 0.13, vdd_bar[3] - 0.1, centre + 0.13, y + finger - 0.175))
    via_stack(top, "met2", "met4", vgm_bar)
    via_stack(top, "met2", "met4", vdd_bar)
    sheet = rect(top, "met4", (0, snap(y + finger), vgm_bar[2], snap(y + finger + 10.0)))
    pins.update({"vgm_bar": vgm_bar, "vdd_bar": vdd_bar, "vgm_sheet": sheet})
    return pins


def main():
    write_gds(draw, "ldo")


if __name__ == "__main__":
    main()
