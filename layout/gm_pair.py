"""Nauta transconductor with its output clamps, and the enable and range inverters."""

import gdstk

from devices import mos, rect, snap, tap_row, via_stack

GAP = 0.4            # p drain strap to n drain strap
SPACE = 0.6          # gate riser to the next device
RISER = 0.34         # gate riser, as wide as the gate pad
WIRE = 0.4           # met2 and met3 signal wires
BUS_OVER = 0.2       # output bus reaches this far over each drain strap
RAIL = 0.8
LANE_PITCH = 1.0
PIN = 0.6

_devices = {}


def device(name, kind, w, l, nf, lvt):
    """One cell per device size, shared by every copy that uses it."""
    if name not in _devices:
        _devices[name] = mos(name, kind, w, l, nf, lvt)
    return _devices[name]


def tap_cell(name, kind, length):
    """One tap row cell per name."""
    if name not in _devices:
        _devices[name] = tap_row(name, kind, length)
    return _devices[name][0]


def place(top, dev, x, y, flip):
    """Place a device (flip mirrors y); return its pins in top's coordinates."""
    cell, pins = dev
    top.add(gdstk.Reference(cell, (x, y), x_reflection=flip))
    placed = {}
    for name, (layer, (x0, y0, x1, y1)) in pins.items():
        if flip:
            y0, y1 = -y1, -y0
        placed[name] = (layer, (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y)))
    return placed


def flip_box(box, sign):
    """Mirror a box about y = 0 when sign is negative."""
    x0, y0, x1, y1 = box
    return box if sign > 0 else (x0, -y1, x1, -y0)


# TRANSCONDUCTOR

# (role, nfet w, pfet w, fingers), left to right; L 0.35 um lvt throughout
GM_COLUMNS = [("cross", 16.8, 21, 4), ("diode", 5.6, 7, 2), ("input", 16, 20, 4)]
GM_L = 0.35


def draw_gm(name="gm", clamp_gate_p="clamp_p", clamp_gate_n="clamp_n"):
    """gm_nauta and its two output clamps, outp above and outn below the vgm axis; returns the cell and its pins."""
    top = gdstk.Cell(name)
    columns = []
    for role, wn, wp, nf in GM_COLUMNS:
        n = device(f"gm_n_{role}", "nfet", wn, GM_L, nf, True)
        p = device(f"gm_p_{role}", "pfet", wp, GM_L, nf, True)
        columns.append((role, n, p))
    clamp = device("gm_clamp", "nfet", 8, 0.15, 2, False)

    # x plan: device columns, clamp, pin lane
    # Every signal pad has a lane column of its own, ordered by height, so a
    # met3 drop from any pad passes no lower signal wire. A clamp gate named
    # vss is tied to its rail, any other name becomes a pin.
    x = 0.0
    origins = []
    for role, n, p in columns:
        origins.append(x)
        x = snap(x + n[1]["g"][1][2] + SPACE)
    x_clamp = x
    x_lane = snap(x_clamp + clamp[1]["g"][1][2] + 0.8)
    lane = [snap(x_lane + k * LANE_PITCH) for k in range(6)]
    x_left = -0.8
    x_right = snap(lane[-1] + PIN + 0.5)

    # y plan, top half: vgm rail on the axis, p row, gap, n row, vss rail
    vgm_top = RAIL / 2
    gap_low = snap(vgm_top + max(p[1]["d"][1][3] - p[1]["s"][1][1] for _, _, p in columns))
    gap_high = snap(gap_low + GAP)
    bus = (gap_low - BUS_OVER, gap_high + BUS_OVER)
    n_origin = {role: snap(gap_high + n[1]["d"][1][3]) for role, n, _ in columns}
    n_origin["clamp"] = snap(gap_high + clamp[1]["d"][1][3])
    nfets = [(role, n) for role, n, _ in columns] + [("clamp", clamp)]
    vss_low = snap(max(n_origin[role] - n[1]["s"][1][1] for role, n in nfets))
    y_clamp_gate = snap(vss_low - 0.6)
    y_input = snap(y_clamp_gate - 1.0)
    y_jog = snap(vgm_top + 1.0)

    pins = {}
    for sign in (1, -1):
        half = "p" if sign > 0 else "n"
        for (role, n, p), x0 in zip(columns, origins):
            pp = place(top, p, x0, sign * (gap_low - p[1]["d"][1][3]), sign < 0)
            pn = place(top, n, x0, sign * n_origin[role], sign > 0)
            length = n[1]["diff"][1][2]

            # sources to the rails
            s = pp["s"][1]
            rect(top, "met1", (s[0], min(s[1], sign * vgm_top), s[2], max(s[3], sign * vgm_top)))
            s = pn["s"][1]
            rect(top, "met1", (s[0], min(s[1], sign * vss_low), s[2], max(s[3], sign * vss_low)))

            # drains joined across the gap
            block = flip_box((x0, bus[0], x0 + length, bus[1]), sign)
            via_stack(top, "met1", "met2", block)

            # gate riser from the p pad to the n pad
            riser_x = (pn["g"][1][0], pn["g"][1][2])
            low = gap_low - p[1]["d"][1][3] + p[1]["g"][1][1]
            high = n_origin[role] - n[1]["g"][1][1]
            if role == "cross":
                low = y_jog - WIRE / 2
            if role == "input":
                high = y_input + WIRE / 2
            rect(top, "met1", flip_box((riser_x[0], low, riser_x[1], high), sign))

            if role == "diode":
                rect(top, "met1", flip_box((x0 + length, bus[0], riser_x[0], bus[1]), sign))
            if role == "cross":
                # the cross gate reaches the other half's bus on met3; the two
                # drops sit either side of the riser so they never meet
                centre = (riser_x[0] + riser_x[1]) / 2
                drop = snap(centre - sign * 0.6)
                via_stack(top, "met1", "met2", flip_box((riser_x[0], y_jog - WIRE / 2, riser_x[1], y_jog + WIRE / 2), sign))
                rect(top, "met2", flip_box((min(drop, centre) - 0.25, y_jog - WIRE / 2, max(drop, centre) + 0.25, y_jog + WIRE / 2), sign))
                via_stack(top, "met2", "met3", flip_box((drop - 0.25, y_jog - 0.25, drop + 0.25, y_jog + 0.25), sign))
                middle = (bus[0] + bus[1]) / 2
                rect(top, "met3", flip_box((drop - WIRE / 2, -middle - 0.25, drop + WIRE / 2, y_jog + 0.25), sign))
                via_stack(top, "met2", "met3", flip_box((drop - 0.25, -middle - 0.25, drop + 0.25, -middle + 0.25), sign))
            if role == "input":
                column = lane[4] if sign > 0 else lane[1]
                via_stack(top, "met1", "met2", flip_box((riser_x[0], y_input - WIRE / 2, riser_x[1], y_input + WIRE / 2), sign))
                rect(top, "met2", flip_box((riser_x[0], y_input - WIRE / 2, column + PIN, y_input + WIRE / 2), sign))
                pins["in" + half] = ("met2", rect(top, "met2", flip_box((column, y_input - PIN / 2, column + PIN, y_input + PIN / 2), sign)))

        # clamp on the output
        pc = place(top, clamp, x_clamp, sign * n_origin["clamp"], sign > 0)
        s = pc["s"][1]
        rect(top, "met1", (s[0], min(s[1], sign * vss_low), s[2], max(s[3], sign * vss_low)))
        block = flip_box((x_clamp, bus[0], x_clamp + clamp[1]["diff"][1][2], bus[1]), sign)
        via_stack(top, "met1", "met2", block)
        gate_net = clamp_gate_p if sign > 0 else clamp_gate_n
        riser_x = (pc["g"][1][0], pc["g"][1][2])
        rect(top, "met1", flip_box((riser_x[0], gap_high, riser_x[1], y_clamp_gate + WIRE / 2), sign))
        column = lane[5] if sign > 0 else lane[0]
        via_stack(top, "met1", "met2", flip_box((riser_x[0], y_clamp_gate - WIRE / 2, riser_x[1], y_clamp_gate + WIRE / 2), sign))
        rect(top, "met2", flip_box((riser_x[0], y_clamp_gate - WIRE / 2, column + PIN, y_clamp_gate + WIRE / 2), sign))
        pad = rect(top, "met2", flip_box((column, y_clamp_gate - PIN / 2, column + PIN, y_clamp_gate + PIN / 2), sign))
        pins[gate_net] = ("met2", pad)

        # output bus
        column = lane[3] if sign > 0 else lane[2]
        rect(top, "met2", flip_box((0, bus[0], column + PIN, bus[1]), sign))
        pins["out" + half] = ("met2", flip_box((column, bus[0], column + PIN, bus[1]), sign))

        # vss rail with its p-tap
        tap = tap_cell("gm_ptap", "ptap", x_right - x_left)
        top.add(gdstk.Reference(tap, (x_left, sign * (vss_low + RAIL / 2) - 0.21)))
        rail = flip_box((x_left, vss_low, x_right, vss_low + RAIL), sign)
        via_stack(top, "met1", "met2", rail)
        pins["vss_top" if sign > 0 else "vss_bottom"] = ("met1", rail)

    # vgm rail on the axis, one n-well over both p rows
    tap = tap_cell("gm_ntap", "ntap", x_right - x_left)
    top.add(gdstk.Reference(tap, (x_left, -0.21)))
    rail = (x_left, -vgm_top, x_right, vgm_top)
    via_stack(top, "met1", "met2", rail)
    pins["vgm"] = ("met1", rail)
    well = max(gap_low - p[1]["d"][1][3] + p[1]["diff"][1][3] for _, _, p in columns) + 0.3
    rect(top, "nwell", (x_left, -well, x_right, well))
    return top, pins


# ENABLE AND RANGE INVERTERS

# (input, output, nfet w, nf, pfet w, nf), L 0.15 um
INVERTERS = [("en", "enb", 1, 1, 2, 1), ("hi", "hib", 4, 1, 8, 2), ("hib", "hid", 1, 1, 2, 1)]


def draw_inverters(name="tio_inv"):
    """The en and hi inverters on vdd (bottom rail) and vss (top rail); returns the cell and met2 pins."""
    top = gdstk.Cell(name)
    parts = []
    for net_in, net_out, wn, nfn, wp, nfp in INVERTERS:
        n = device(f"inv_n_{wn}_{nfn}", "nfet", wn, 0.15, nfn, False)
        p = device(f"inv_p_{wp}_{nfp}", "pfet", wp, 0.15, nfp, False)
        parts.append((net_in, net_out, n, p))

    vdd_top = RAIL / 2
    gap_low = snap(vdd_top + max(p[1]["d"][1][3] - p[1]["s"][1][1] for *_, p in parts))
    gap_high = snap(gap_low + GAP)
    bus = (gap_low - BUS_OVER, gap_high + BUS_OVER)
    n_origin = [snap(gap_high + n[1]["d"][1][3]) for _, _, n, _ in parts]
    vss_low = snap(max(y - n[1]["s"][1][1] for y, (_, _, n, _) in zip(n_origin, parts)))
    y_pin = snap(vss_low - 0.6)
    y_strap = snap(y_pin - 1.0)

    pins = {}
    x = 0.0
    for (net_in, net_out, n, p), y_n in zip(parts, n_origin):
        length = max(n[1]["diff"][1][2], p[1]["diff"][1][2])
        pp = place(top, p, x + length - p[1]["diff"][1][2], gap_low - p[1]["d"][1][3], False)
        pn = place(top, n, x + length - n[1]["diff"][1][2], y_n, True)
        s = pp["s"][1]
        rect(top, "met1", (s[0], vdd_top, s[2], s[3]))
        s = pn["s"][1]
        rect(top, "met1", (s[0], s[1], s[2], vss_low))

        # output on the drains, input on the gate riser, each with a met2 pad
        block = (x, bus[0], x + length, bus[1])
        via_stack(top, "met1", "met2", block)
        pins[net_out] = ("met2", block)
        y_gate = y_pin if net_in not in pins else y_strap
        riser = (pn["g"][1][0], pp["g"][1][1], pn["g"][1][2], y_gate + WIRE / 2)
        rect(top, "met1", riser)
        if net_in in pins:
            # hib crosses the hi riser on met2 below the hi pad
            previous = pins[net_in][1]
            via_stack(top, "met1", "met2", (riser[0], y_strap - WIRE / 2, riser[2], y_strap + WIRE / 2))
            rect(top, "met2", (previous[0], y_strap - WIRE / 2, riser[2], y_strap + WIRE / 2))
            rect(top, "met2", (previous[0], bus[1] - 0.1, previous[0] + WIRE, y_strap))
        else:
            pad = (riser[0], y_pin - PIN / 2, riser[2], y_pin + PIN / 2)
            via_stack(top, "met1", "met2", pad)
            pins[net_in] = ("met2", pad)
        x = snap(riser[2] + SPACE)

    x_left, x_right = -0.8, snap(x + 0.2)
    tap = tap_cell(f"{name}_ntap", "ntap", x_right - x_left)
    top.add(gdstk.Reference(tap, (x_left, -0.21)))
    rail = (x_left, -vdd_top, x_right, vdd_top)
    via_stack(top, "met1", "met2", rail)
    pins["vdd"] = ("met1", rail)
    tap = tap_cell(f"{name}_ptap", "ptap", x_right - x_left)
    top.add(gdstk.Reference(tap, (x_left, vss_low + RAIL / 2 - 0.21)))
    rail = (x_left, vss_low, x_right, vss_low + RAIL)
    via_stack(top, "met1", "met2", rail)
    pins["vss"] = ("met1", rail)
    well = max(gap_low - p[1]["d"][1][3] + p[1]["diff"][1][3] for *_, p in parts) + 0.3
    rect(top, "nwell", (x_left, -0.8, x_right, well))
    return top, pins
