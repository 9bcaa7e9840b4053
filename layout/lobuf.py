"""Draws the four PMOS source followers with their current sources and power-down switches."""


import gdstk

from devices import label, mos, rect, snap, tap_row, via_stack, write_gds

NETS = ["ip", "in", "qp", "qn"]
ORDER = [0, 1, 2, 3, 3, 2, 1, 0]   # common centroid, one half of a net in each slot

# BUS ORDER
# Tracks from bottom to top. Any order crosses every pair of nets equally
# often. qn, whose halves sit in the middle, is lowest on both buses, so its
# gate risers stop below the input pin stubs. On the output bus no follower
# stub then runs beside an output stub of another net. A lower gate track
# carries more capacitance at the same length, so I and Q alternate there.
OUT_ORDER = ["qn", "qp", "in", "ip"]
GATE_ORDER = ["qn", "ip", "in", "qp"]

# DEVICES
# Each follower and each current source is split into two halves of the
# schematic's finger width. Dummies at the row ends have every terminal on
# one net, so LVS drops them.
FOLLOWER = ("pfet", 15, 0.35, 3, True)
SOURCE = ("pfet", 50, 1, 10, True)
SOURCE_DUMMY = ("pfet", 10, 1, 2, True)
DIODE = ("pfet", 20, 1, 4, True)
PULLUP = ("pfet", 1, 0.15, 1, False)
PULLDOWN = ("nfet", 1, 0.15, 1, False)

FOLLOWER_PITCH = 7.0
SOURCE_PITCH = 15.0
HALF_WIDTH = 76.0          # the cell runs from -HALF_WIDTH to HALF_WIDTH

# WIRES
RAIL = 1.2
STUB = 0.8                 # lo stubs, each carries a follower's 500 uA
RISER = 0.4                # follower gate risers
LINE = 0.5                 # ibuf, pd and pdb lines on met1
PIN = 0.5                  # input pins
PIN_SHIELD = 0.3
PIN_GAP = 0.35
GATE_TRACK = 0.4
OUT_TRACK = 0.6
SHIELD = 0.4
OUT_GAP = 0.4
GATE_GAP = 1.0
PIN_LENGTH = 1.0

ROUTES = {}               # metal length of each signal route, filled by draw


def place(top, dev, x, y):
    """Place a device cell; return its pins moved to (x, y)."""
    cell, pins = dev
    top.add(gdstk.Reference(cell, (x, y)))
    return {name: (layer, move(box, x, y)) for name, (layer, box) in pins.items()}


def move(box, dx, dy):
    x0, y0, x1, y1 = box
    return (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def rail(top, name, x0, x1, y0, y1, keep_out, tap=None, span=None):
    """A supply rail on met1 and met3 joined by via stacks clear of keep_out; tap adds a tap row over span."""
    rect(top, "met1", (x0, y0, x1, y1))
    rect(top, "met3", (x0, y0, x1, y1))
    if tap:
        t0, t1 = span if span else (x0 + 0.3, x1 - 0.3)
        strip, _ = tap_row(f"lobuf_{name}_tap", tap, t1 - t0)
        top.add(gdstk.Reference(strip, (t0, snap((y0 + y1) / 2 - 0.21))))
    x = x0 + 0.5
    for _ in range(int((x1 - x0) / 0.5)):
        if x + 1.0 > x1 - 0.5:
            break
        if all(x + 1.0 + 0.5 <= k0 or x - 0.5 >= k1 for k0, k1 in keep_out):
            via_stack(top, "met1", "met3", (x, y0, x + 1.0, y1))
            x += 5.0
        else:
            x += 0.5


def bus(y0, nets, track, gap):
    """y spans of a shielded bus from y0 up: shield, track, shield, ... shield."""
    tracks, shields = {}, []
    y = y0
    for net in nets:
        shields.append((y, y + SHIELD))
        y += SHIELD + gap
        tracks[net] = (y, y + track)
        y += track + gap
    shields.append((y, y + SHIELD))
    return tracks, shields


def draw(name="lobuf"):
    """The buffer cell and its pins, (layer, box) in the cell's coordinates."""
    top = gdstk.Cell(name)
    follower = mos("lobuf_follower", *FOLLOWER)
    source = mos("lobuf_source", *SOURCE)
    source_dummy = mos("lobuf_source_dummy", *SOURCE_DUMMY)
    diode = mos("lobuf_diode", *DIODE)
    pullup = mos("lobuf_pullup", *PULLUP)
    pulldown = mos("lobuf_pulldown", *PULLDOWN)
    left, right = -HALF_WIDTH, HALF_WIDTH
    pins = {}

    # X PLAN
    # Current-source halves sit at the source pitch around x = 0 with their
    # diffusion centred on their slot, followers likewise at their own pitch.
    # Each output stub drops in a gap between source slots, so it passes over
    # no drain of another net.
    source_length = source[1]["diff"][1][2]
    follower_length = follower[1]["diff"][1][2]
    source_x = [snap((k - 3.5) * SOURCE_PITCH - source_length / 2) for k in range(-1, 9)]
    follower_x = [snap((k - 3.5) * FOLLOWER_PITCH - follower_length / 2) for k in range(-1, 9)]
    gap = [snap((source_x[k] + source[1]["g"][1][2] + source_x[k + 1]) / 2) for k in range(1, 8)]
    out_pin_x = {net: gap[slot] for net, slot in zip(NETS, (0, 2, 4, 6))}

    # Y PLAN, FROM THE BOTTOM EDGE
    bottom_rail = (PIN_LENGTH + 0.2, PIN_LENGTH + 0.2 + RAIL)
    pulldown_y = snap(bottom_rail[1] + 0.3)
    landing = (pulldown_y + 1.7, pulldown_y + 2.2)
    pd_line = (pulldown_y + 2.6, pulldown_y + 2.6 + LINE)
    vdd_rail = (snap(pd_line[1] + 0.5), snap(pd_line[1] + 0.5 + RAIL))
    source_y = snap(vdd_rail[1] + 0.25)
    drain_top = source_y + source[1]["d"][1][3]
    ibuf_line = (snap(drain_top + 0.45), snap(drain_top + 0.45 + LINE))
    out_tracks, out_shields = bus(snap(ibuf_line[1] + 0.6), OUT_ORDER, OUT_TRACK, OUT_GAP)
    follower_y = snap(out_shields[-1][1] + 0.6 + 1.12)
    top_rail = (snap(follower_y + 6.0), snap(follower_y + 6.0 + RAIL))
    gate_tracks, gate_shields = bus(snap(top_rail[1] + 0.6), GATE_ORDER, GATE_TRACK, GATE_GAP)
    top_edge = snap(gate_shields[-1][1] + 0.6 + PIN_LENGTH)

    # CURRENT SOURCES AND DUMMIES
    well = [None, None]
    lo_stubs = {net: [] for net in NETS}
    for k in range(10):
        if k in (0, 9):
            dx = 0 if k == 9 else source_length - source_dummy[1]["diff"][1][2]
            placed = place(top, source_dummy, source_x[k] + dx, source_y)
            _, d = placed["d"]
            _, g = placed["g"]
            _, s = placed["s"]
            rect(top, "met1", (s[0], s[1], g[2], d[3]))
            continue
        net = NETS[ORDER[k - 1]]
        placed = place(top, source, source_x[k], source_y)
        g = placed["g"][1]
        rect(top, "met1", (g[0], g[1], g[2], ibuf_line[1]))
        d = placed["d"][1]
        middle = snap(source_x[k] + source_length / 2)
        box = (middle - STUB / 2, d[1], middle + STUB / 2, d[3])
        via_stack(top, "met1", "met2", box)
        lo_stubs[net].append((middle, centre(box)[1]))

    # diode on the left, pullup on the right, both in the sources' well
    diode_x = snap(source_x[0] + source_length - source_dummy[1]["diff"][1][2] - 1.5 - diode[1]["g"][1][2])
    placed = place(top, diode, diode_x, source_y)
    g, d = placed["g"][1], placed["d"][1]
    rect(top, "met1", (g[0], g[1], g[2], ibuf_line[1]))
    rect(top, "met1", (d[0], d[1], d[2], ibuf_line[1]))
    well[0] = diode_x - 0.4
    pullup_x = snap(source_x[9] + source_dummy[1]["g"][1][2] + 1.5)
    placed = place(top, pullup, pullup_x, source_y)
    g, d = placed["g"][1], placed["d"][1]
    rect(top, "met1", (d[0], d[1], d[2], ibuf_line[1]))
    pdb_line = (snap(g[1] - 0.1), snap(g[1] - 0.1 + LINE))
    rect(top, "met1", (g[0], pdb_line[0], right, pdb_line[1]))
    well[1] = pullup_x + pullup[1]["diff"][1][2] + 0.4
    rect(top, "met1", (diode_x, ibuf_line[0], right, ibuf_line[1]))
    rect(top, "nwell", (well[0], vdd_rail[0] + 0.1, well[1], source_y + source[1]["diff"][1][3] + 0.3))

    # FOLLOWERS
    # Each half has its own n-well with an n-tap under its source strap.
    gate_risers = {net: [] for net in NETS}
    tap, _ = tap_row("lobuf_follower_tap", "ntap", follower_length)
    for k in range(10):
        x = follower_x[k]
        placed = place(top, follower, x, follower_y)
        top.add(gdstk.Reference(tap, (x, follower_y - 0.82)))
        rect(top, "nwell", (x - 0.3, follower_y - 1.12, x + follower_length + 0.3, follower_y + 5.3))
        rect(top, "met1", (x, follower_y - 0.82, x + follower_length, placed["s"][1][3]))
        d, g = placed["d"][1], placed["g"][1]
        rect(top, "met1", (d[0], d[1], d[2], top_rail[0]))
        if k in (0, 9):
            rect(top, "met1", (x, follower_y - 0.82, g[2], d[3]))
            continue
        net = NETS[ORDER[k - 1]]
        box = (g[0], g[1] + 0.3, g[2], g[3] + 0.37)
        rect(top, "met1", (g[0], g[1], g[2], box[3]))
        via_stack(top, "met1", "met2", box)
        gate_risers[net].append((snap((g[0] + g[2]) / 2), centre(box)[1]))
        middle = snap(x + follower_length / 2)
        box = (middle - STUB / 2, follower_y - 0.8, middle + STUB / 2, follower_y - 0.2)
        via_stack(top, "met1", "met2", box)
        lo_stubs[net].append((middle, centre(box)[1]))

    # PULLDOWNS
    # One under each output stub, drain landing on the stub.
    pd_risers = []
    for net in NETS:
        x = snap(out_pin_x[net] - 0.46)
        placed = place(top, pulldown, x, pulldown_y)
        d, g = placed["d"][1], placed["g"][1]
        rect(top, "met1", (d[0], d[1], d[2], landing[1]))
        via_stack(top, "met1", "met2", (x + 0.2, landing[0], x + 0.72, landing[1]))
        rect(top, "met1", (g[0], g[1], g[2], pd_line[1]))
        pd_risers.append(g[0])
    rect(top, "met1", (min(pd_risers), pd_line[0], right, pd_line[1]))

    # OUTPUT BUS
    # Each net's follower and source stubs meet on its own met3 track, and its
    # pin stub drops from the track to the bottom edge. The two stub pairs of a
    # net add up to the same length on every track, so only the pin stub
    # differs, and each track is shortened by what its pin stub adds. Every lo
    # route (four stubs, track and pin stub, along their centre lines) is then
    # 149.355 um long to the grid, on tracks of 106.8 (ip) to 112.2 um (qn).
    out_len = {}
    for net in NETS:
        low, high = out_tracks[net]
        level = (low + high) / 2
        stubs = sum(abs(y - level) for _, y in lo_stubs[net])
        out_len[net] = stubs + level
    base = max(out_len.values())
    reach = max(abs(x) for stubs in lo_stubs.values() for x, _ in stubs) + STUB / 2 + 0.5
    route = {}
    for net in NETS:
        low, high = out_tracks[net]
        half = snap(reach + (base - out_len[net]) / 2)
        rect(top, "met3", (-half, low, half, high))
        for x, y in lo_stubs[net]:
            rect(top, "met2", (x - STUB / 2, min(y, low), x + STUB / 2, max(y, high)))
            via_stack(top, "met2", "met3", (x - STUB / 2, low, x + STUB / 2, high))
        x = out_pin_x[net]
        stub = (x - STUB / 2, 0, x + STUB / 2, high)
        rect(top, "met2", stub)
        via_stack(top, "met2", "met3", (stub[0], low, stub[2], high))
        pins["lo_" + net] = ("met2", (stub[0], 0, stub[2], PIN_LENGTH))
        route["lo_" + net] = out_len[net] + 2 * half
    strap_x = (right - 3.0, right - 2.0)
    for low, high in out_shields:
        rect(top, "met3", (-strap_x[1], low, strap_x[1], high))

    # GATE BUS
    # The same balance on the inputs, where the pin stub runs up from the
    # track and both risers down from it. Every input route (pin stub, track
    # and two risers) is 77.9 um long to the grid, on tracks of 50.4 (qp) to
    # 58.8 um (qn). main() prints every route.
    pin_centre = snap(sum(x for x, _ in gate_risers[NETS[ORDER[3]]]) / 2)
    in_pin_x = {net: snap(pin_centre + (i - 1.5) * (PIN + PIN_SHIELD + 2 * PIN_GAP)) for i, net in enumerate(NETS)}
    gate_len = {}
    for net in NETS:
        low, high = gate_tracks[net]
        level = (low + high) / 2
        gate_len[net] = sum(level - y for _, y in gate_risers[net]) + top_edge - level
    base = max(gate_len.values())
    risers = [x for points in gate_risers.values() for x, _ in points]
    reach = max(abs(x - pin_centre) for x in risers) + RISER / 2 + 0.5
    for net in NETS:
        low, high = gate_tracks[net]
        half = snap(reach + (base - gate_len[net]) / 2)
        rect(top, "met3", (pin_centre - half, low, pin_centre + half, high))
        for x, y in gate_risers[net]:
            rect(top, "met2", (x - RISER / 2, y - 0.2, x + RISER / 2, high))
            via_stack(top, "met2", "met3", (x - 0.25, low, x + 0.25, high))
        x = in_pin_x[net]
        stub = (x - PIN / 2, low, x + PIN / 2, top_edge)
        rect(top, "met2", stub)
        via_stack(top, "met2", "met3", (stub[0], low, stub[2], high))
        pins[net] = ("met2", (stub[0], top_edge - PIN_LENGTH, stub[2], top_edge))
        route[net] = gate_len[net] + 2 * half
    shield_reach = reach + (base - min(gate_len.values())) / 2 + 1.5
    for low, high in gate_shields:
        rect(top, "met3", (pin_centre - shield_reach, low, pin_centre + shield_reach, high))
    # pin shields run down through the bus beside the pin stubs; the outer two
    # stop above the lowest track, where the risers of its middle halves land
    for i in range(5):
        x = snap(pin_centre + (i - 2) * (PIN + PIN_SHIELD + 2 * PIN_GAP))
        reached = gate_shields[1:] if i in (0, 4) else gate_shields
        rect(top, "met2", (x - PIN_SHIELD / 2, reached[0][0], x + PIN_SHIELD / 2, top_edge))
        for low, high in reached:
            via_stack(top, "met2", "met3", (x - 0.25, low, x + 0.25, high))

    # gate-bus shields drop to the top rail at both ends
    drops = []
    for sign in (1, -1):
        x = pin_centre + sign * (shield_reach - 0.5)
        drop = (x - 0.5, top_rail[0], x + 0.5, gate_shields[-1][1])
        rect(top, "met2", drop)
        via_stack(top, "met1", "met3", (drop[0], top_rail[0], drop[2], top_rail[1]))
        for low, high in gate_shields:
            via_stack(top, "met2", "met3", (drop[0], low, drop[2], high))
        drops.append((drop[0], drop[2]))

    # RAILS
    # Both vss rails and the output-bus shields meet on a met2 strap at each end.
    ends = [(-strap_x[1], -strap_x[0]), (strap_x[0], strap_x[1])]
    for x0, x1 in ends:
        rect(top, "met2", (x0, bottom_rail[0], x1, top_rail[1]))
        for low, high in out_shields + [bottom_rail, top_rail]:
            via_stack(top, "met2", "met3", (x0, low, x1, high))
        for low, high in (bottom_rail, top_rail):
            via_stack(top, "met1", "met2", (x0, low, x1, high))
    out_stubs = [(x - STUB / 2, x + STUB / 2) for x in out_pin_x.values()]
    gate_stubs = [(x - RISER / 2, x + RISER / 2) for points in gate_risers.values() for x, _ in points]
    rail(top, "bottom", left, right, *bottom_rail, out_stubs + ends, tap="ptap")
    rail(top, "vdd", left, right, *vdd_rail, out_stubs + ends, tap="ntap", span=(well[0] + 0.5, well[1] - 0.5))
    rail(top, "top", left, right, *top_rail, gate_stubs + ends + drops, tap="ptap")
    pins["vss"] = [("met3", (left, bottom_rail[0], right, bottom_rail[1])),
                   ("met3", (left, top_rail[0], right, top_rail[1]))]
    pins["vdd"] = ("met3", (left, vdd_rail[0], right, vdd_rail[1]))

    # RIGHT-EDGE PINS
    for net, (low, high) in (("ibuf", ibuf_line), ("pd", pd_line), ("pdb", pdb_line)):
        box = (right - 1.0, low, right, high)
        via_stack(top, "met1", "met2", box)
        pins[net] = ("met2", box)

    for net, entries in pins.items():
        for layer, box in entries if isinstance(entries, list) else [entries]:
            label(top, layer, net, box)
    ROUTES.update(route)
    return top, pins


def main():
    write_gds(draw, "lobuf")
    for net, length in ROUTES.items():
        print(f"  route {net}: {length:.3f} um")


if __name__ == "__main__":
    main()
