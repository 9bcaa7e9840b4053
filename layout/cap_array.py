import itertools
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import cut_array, mos, rect, tap_row, via_stack  # noqa: E402

N_FIXED = 2                 # units from each output to vss, as in cap_bank
N_SWITCHED = 16             # units from each output to its switched bottom node

NETS = ("ip", "in", "qp", "qn")
BUS_ORDER = ("ip", "qp", "in", "qn")        # bus tracks, nearest the array first

# UNIT AND PITCH
UNIT = 7.0                  # capm side, the schematic's w and l
PLATE = 0.14                # met3 around capm
GAP_X = 3.6                 # channel between columns: a vss track, a bottom-node track, 1.34 um clear of capm
GAP_Y = 1.6                 # plates of different bottom nodes keep 1.34 um from the next capm
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y

# channel coordinates, from the right edge of the capm on the left
VSS_TRACK = (0.3, 1.2)
BOT_TRACK = (GAP_X - 1.2, GAP_X - 0.3)     # a 1.8 um track halves its resistance but adds 24 fF per node
VSS_LINE = (GAP_X / 2 - 0.5, GAP_X / 2 + 0.5)   # met4
PLATE_SHIELD = (GAP_X / 2 - 0.3, GAP_X / 2)   # met3 between the plates of neighbouring columns
VSS_TAB_END = PLATE_SHIELD[1]
BOT_TAB_START = GAP_X - 1.4
TAB_HALF = 1.5              # tab half height

# met4 over a column, from the capm's left edge
STRIPE = (0.4, 2.0)         # top-plate stripe of the column's own net
DUMMY_VIAS = (3.7, UNIT)    # via3 window of a dummy in a net's column
DUMMY_PAD = (3.4, UNIT + GAP_X / 2 + 0.5)   # met4 from such a dummy to the channel's vss line
VIA3_PITCH = 1.0
VIA3 = 0.2
VIA3_MARGIN = 0.35          # via3 centre window inside capm

# BUSES
BUS_TRACK = 0.6
BUS_PITCH = 2.0
BUS_SHIELD = 0.3
BUS_OVERHANG = 2.0
BUS_CLEAR = 2.0             # array's last capm edge to the first shield's centre
BOT_BUS_TRACK = 1.5         # met3, carries the switch current
BOT_BUS_SHIELD = 0.4
BOT_BUS_SPACE = 1.0
BOT_BUS_CLEAR = 1.6         # capm edge to the first met3 shield


# ARRANGEMENT

def _zero_sets(values, size):
    return [frozenset(c) for c in itertools.combinations(values, size) if sum(c) == 0]


def _partitions(values, size, limit):
    """Exact covers of values by four zero-sum sets, at most limit of them."""
    sets = _zero_sets(values, size)
    found = []

    def cover(left, chosen):
        if len(found) >= limit:
            return
        if not left:
            found.append(tuple(chosen))
            return
        first = min(left)
        for s in sets:
            if first in s and s <= left:
                cover(left - s, chosen + [s])

    cover(frozenset(values), [])
    return found


_COUNTS = {}


def _column_counts(columns, count, most):
    """Units per column, summing to count with a zero first moment, spread as evenly as possible."""
    key = (tuple(columns), count, most)
    if key not in _COUNTS:
        best = None
        if count != 1:
            for counts in itertools.product(range(min(count, most) + 1), repeat=len(columns)):
                if sum(counts) != count or sum(n * x for n, x in zip(counts, columns)) != 0:
                    continue
                rank = (max(counts), -sum(1 for n in counts if n))
                if best is None or rank < best[0]:
                    best = (rank, counts)
        _COUNTS[key] = None if best is None else best[1]
    return _COUNTS[key]


def _balanced_rows(columns, rows, outer, taken):
    """A row for each unit (given by its column) with the rows summing to zero and no
    position used twice; innermost rows first, or outermost. None if there is none."""
    heights = sorted({abs(r) for r in rows if r}, reverse=outer)
    units = sorted(columns)
    placed = []
    if len(units) % 2:
        if 0 not in rows:
            return None
        for index, x in enumerate(units):
            if (x, 0) not in taken:
                placed.append((x, 0))
                del units[index]
                break
        else:
            return None
    for a, b in zip(units[0::2], units[1::2]):
        for h in heights:
            if (a, h) not in taken and (b, -h) not in taken and (a, h) not in placed and (b, -h) not in placed:
                placed += [(a, h), (b, -h)]
                break
        else:
            return None
    return placed


def arrangement(fixed=N_FIXED, switched=N_SWITCHED, limit=2000):
    """Place every unit of the four bank halves on the grid.

    Every inner column belongs to one net, so its top plates share one met4
    stripe. Each net owns the same number of full columns whose x positions
    sum to zero. Its fixed units, and any spare units (drawn as dummies), are
    placed with a zero first moment in x and y, so the switched units, the
    rest of its columns, have one too. Coordinates are in doubled pitch units.
    """
    total = fixed + switched
    candidates = []
    for per_net in range(2, 7):
        for integer in (True, False):
            first_rows = math.ceil(total / per_net)
            for height in range(max(first_rows, 3), first_rows + 5):
                columns = 4 * per_net + (1 if integer else 0) + 2
                aspect = abs(math.log((columns * PITCH_X) / ((height + 2) * PITCH_Y + 30)))
                candidates.append((per_net * height - total, round(aspect, 1), per_net, integer, height))
    for spare, aspect, per_net, integer, height in sorted(candidates):
        if integer:
            values = [2 * k for k in range(-2 * per_net, 2 * per_net + 1) if k]
        else:
            values = [2 * k + 1 for k in range(-2 * per_net, 2 * per_net)]
        rows = [2 * j - (height - 1) for j in range(height)]
        best = None
        for partition in _partitions(values, per_net, limit):
            if _fill({net: part for net, part in zip(NETS, partition)}, rows, fixed, spare) is None:
                continue
            for nets in itertools.permutations(NETS):
                plan = _fill(dict(zip(nets, partition)), rows, fixed, spare)
                score = _score(plan)
                if best is None or score < best[0]:
                    best = (score, plan)
        if best is not None:
            _check(best[1], fixed, switched)
            return best[1]
    raise ValueError(f"no common-centroid arrangement for {fixed} fixed and {switched} switched units")


def _fill(owners, rows, fixed, spare):
    units = {}
    for net, columns in owners.items():
        columns = sorted(columns)
        fixed_counts = _column_counts(columns, fixed, len(rows))
        spare_counts = _column_counts(columns, spare, len(rows)) if spare else [0] * len(columns)
        if fixed_counts is None or spare_counts is None:
            return None
        fixed_units = [x for x, n in zip(columns, fixed_counts) for _ in range(n)]
        spare_units = [x for x, n in zip(columns, spare_counts) for _ in range(n)]
        inner = _balanced_rows(fixed_units, rows, False, set())
        if inner is None:
            return None
        outer = _balanced_rows(spare_units, rows, True, set(inner))
        if outer is None:
            return None
        for x in columns:
            for y in rows:
                kind = "fixed" if (x, y) in inner else "dummy" if (x, y) in outer else "switched"
                units[(x, y)] = (kind, net if kind != "dummy" else None)
    columns = sorted({x for x, _ in units})
    edge = max(abs(x) for x in columns) + 2
    return {"owners": owners, "units": units, "rows": rows, "columns": columns,
            "edge": edge, "spare": spare}


def _check(plan, fixed, switched):
    """Every net's fixed and switched parts have their centroid at the array's centre."""
    for net in NETS:
        for part, count in (("fixed", fixed), ("switched", switched)):
            places = [p for p, (kind, owner) in plan["units"].items() if owner == net and kind == part]
            if len(places) != count or sum(x for x, _ in places) or sum(y for _, y in places):
                raise ValueError(f"{net} {part}: {len(places)} units off the centre")


def _score(plan):
    owner = {x: net for net, cols in plan["owners"].items() for x in cols}
    edge = plan["edge"]
    step = 2
    neighbours = {net: [] for net in NETS}
    for x, net in owner.items():
        for side in (-step, step):
            neighbours[net].append(owner.get(x + side, "dummy") if abs(x + side) < edge else "dummy")
    dummy_sides = [neighbours[n].count("dummy") for n in NETS]

    def adjacent(a, b):
        return neighbours[a].count(b)

    cross = (abs(adjacent("ip", "qp") - adjacent("ip", "qn")) + abs(adjacent("in", "qp") - adjacent("in", "qn"))
             + abs(adjacent("ip", "qp") - adjacent("in", "qp")) + abs(adjacent("ip", "qn") - adjacent("in", "qn")))
    moments = [sum(x * x for x in plan["owners"][n]) for n in NETS]
    plan["stats"] = {"dummy_sides": dummy_sides, "cross": cross, "moments": moments}
    return (max(dummy_sides) - min(dummy_sides), cross, max(moments) - min(moments))


# DRAWING HELPERS

def _box(cell, layer, x0, y0, x1, y1):
    return rect(cell, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _cuts(cell, layer, box, along_x, margin_across=0.05, margin_along=0.1, size=0.2, space=0.2):
    """One row of cuts along a narrow strap, kept margin_along from its ends."""
    x0, y0, x1, y1 = box
    if along_x:
        length, centre = x1 - x0 - 2 * margin_along, (y0 + y1) / 2
    else:
        length, centre = y1 - y0 - 2 * margin_along, (x0 + x1) / 2
    count = int(math.floor((length + space) / (size + space) + 1e-6))
    if count < 1:
        raise ValueError(f"no room for {layer} in {box}")
    start = ((x0 + x1) if along_x else (y0 + y1)) / 2 - (count * (size + space) - space) / 2
    for i in range(count):
        a = start + i * (size + space)
        if along_x:
            rect(cell, layer, (a, centre - size / 2, a + size, centre + size / 2))
        else:
            rect(cell, layer, (centre - size / 2, a, centre + size / 2, a + size))


def _via2_pad(cell, box):
    """via2 array between met2 and met3 over box (both metals drawn)."""
    rect(cell, "met2", box)
    rect(cell, "met3", box)
    cut_array(cell, "via2", 0.2, 0.2, box, 0.09)


def _via3_pad(cell, box):
    rect(cell, "met3", box)
    rect(cell, "met4", box)
    cut_array(cell, "via3", 0.2, 0.2, box, 0.09)


def _top_plate_vias(cell, x0, x1, y0, y1):
    """via3 from capm to met4 at 1.0 um pitch inside the window."""
    nx = int(math.floor((x1 - x0 - VIA3) / VIA3_PITCH + 1e-6)) + 1
    ny = int(math.floor((y1 - y0 - VIA3) / VIA3_PITCH + 1e-6)) + 1
    left = (x0 + x1) / 2 - ((nx - 1) * VIA3_PITCH + VIA3) / 2
    bottom = (y0 + y1) / 2 - ((ny - 1) * VIA3_PITCH + VIA3) / 2
    for i in range(nx):
        for j in range(ny):
            x = left + i * VIA3_PITCH
            y = bottom + j * VIA3_PITCH
            rect(cell, "via3", (x, y, x + VIA3, y + VIA3))


# MIM UNIT

def mim_unit(cell, cx, cy, top, bottom):
    """One unit centred at (cx, cy): capm, its met3 plate, via3 under the column's
    stripe (top "stripe") or under a dummy's vss pad ("pad"), and a met3 tab to the
    bottom-node track on the left (bottom "bot") or to the vss track on the right ("vss")."""
    half = UNIT / 2
    rect(cell, "capm", (cx - half, cy - half, cx + half, cy + half))
    rect(cell, "met3", (cx - half - PLATE, cy - half - PLATE, cx + half + PLATE, cy + half + PLATE))
    left = cx - half
    window = STRIPE if top == "stripe" else DUMMY_VIAS
    _top_plate_vias(cell, max(left + window[0], left) + VIA3_MARGIN, min(left + window[1], left + UNIT) - VIA3_MARGIN,
                    cy - half + VIA3_MARGIN, cy + half - VIA3_MARGIN)
    if bottom == "bot":
        channel = left - GAP_X
        _box(cell, "met3", channel + BOT_TAB_START, cy - TAB_HALF, left, cy + TAB_HALF)
        _via2_pad(cell, (channel + BOT_TRACK[0], cy - TAB_HALF, channel + BOT_TRACK[1], cy + TAB_HALF))
    else:
        channel = cx + half
        _box(cell, "met3", channel, cy - TAB_HALF, channel + VSS_TAB_END, cy + TAB_HALF)
        _via2_pad(cell, (channel + VSS_TRACK[0], cy - TAB_HALF, channel + VSS_TRACK[1], cy + TAB_HALF))


# ARRAY

def _geometry(plan):
    inner = plan["columns"]
    step = 2
    ring = max(abs(x) for x in inner) + step
    columns = list(range(-ring, ring + 1, step))
    rows = plan["rows"]
    top_row = max(rows) + step
    all_rows = [-top_row] + rows + [top_row]
    owner = {x: net for net, cols in plan["owners"].items() for x in cols}
    return columns, all_rows, owner


def draw_array(name="cap_array", fixed=N_FIXED, switched=N_SWITCHED, plan=None):
    """Units, channel tracks, met4 stripes and both buses; returns cell, pins and the plan."""
    plan = plan or arrangement(fixed, switched)
    cell = gdstk.Cell(name)
    columns, rows, owner = _geometry(plan)
    half = UNIT / 2
    xs = {c: c / 2 * PITCH_X for c in columns}
    ys = {r: r / 2 * PITCH_Y for r in rows}
    left_edge = xs[columns[0]] - half - GAP_X
    right_edge = xs[columns[-1]] + half + GAP_X
    y_low = ys[rows[0]] - half            # bottom ring capm edge
    y_high = ys[rows[-1]] + half          # top ring capm edge
    inner_low = ys[rows[1]] - half

    # units
    for c in columns:
        for r in rows:
            kind, net = plan["units"].get((c, r), ("dummy", None))
            if kind == "switched":
                mim_unit(cell, xs[c], ys[r], "stripe", "bot")
            elif kind == "fixed":
                mim_unit(cell, xs[c], ys[r], "stripe", "vss")
            else:
                mim_unit(cell, xs[c], ys[r], "stripe" if c not in owner else "pad", "vss")

    # bottom bus, met2: shields on even slots, tracks on odd ones
    bus_x = (left_edge - BUS_OVERHANG, right_edge + BUS_OVERHANG)
    def slot(k):
        return y_low - BUS_CLEAR - k * BUS_PITCH / 2

    shields = []
    for k in range(0, 9, 2):
        shields.append(_box(cell, "met2", bus_x[0], slot(k) - BUS_SHIELD / 2, bus_x[1], slot(k) + BUS_SHIELD / 2))
    tracks = {}
    for index, net in enumerate(BUS_ORDER):
        k = 2 * index + 1
        tracks[net] = _box(cell, "met2", bus_x[0], slot(k) - BUS_TRACK / 2, bus_x[1], slot(k) + BUS_TRACK / 2)
    bus_bottom = slot(8) - BUS_SHIELD / 2 - 0.3

    # top bus for the bottom nodes, met3
    y = y_high + BOT_BUS_CLEAR
    top_shields = []
    bot_tracks = {}
    for index in range(9):
        if index % 2 == 0:
            top_shields.append(_box(cell, "met3", bus_x[0], y, bus_x[1], y + BOT_BUS_SHIELD))
            y += BOT_BUS_SHIELD + BOT_BUS_SPACE
        else:
            net = BUS_ORDER[index // 2]
            bot_tracks[net] = _box(cell, "met3", bus_x[0], y, bus_x[1], y + BOT_BUS_TRACK)
            y += BOT_BUS_TRACK + BOT_BUS_SPACE
    top_bus_top = top_shields[-1][3]

    # channel tracks and met4 of each column
    for c in columns:
        x0 = xs[c] - half
        net = owner.get(c)
        # vss track in the right channel, from the bottom bus to the last top shield
        vx = (x0 + UNIT + VSS_TRACK[0], x0 + UNIT + VSS_TRACK[1])
        _box(cell, "met2", vx[0], shields[0][1], vx[1], top_bus_top)
        for s in top_shields:
            _via2_pad(cell, (vx[0], s[1], vx[1], s[3]))
        # bottom-node track in the left channel
        bx = (x0 - GAP_X + BOT_TRACK[0], x0 - GAP_X + BOT_TRACK[1])
        _box(cell, "met2", bx[0], inner_low, bx[1], top_bus_top)
        if net is None:
            for s in top_shields:
                _via2_pad(cell, (bx[0], s[1], bx[1], s[3]))
        else:
            t = bot_tracks[net]
            _via2_pad(cell, (bx[0], t[1], bx[1], t[3]))
        # top-plate stripe down over the bottom bus
        sx = (x0 + STRIPE[0], x0 + STRIPE[1])
        _box(cell, "met4", sx[0], bus_bottom, sx[1], ys[rows[-2 if net else -1]] + half)
        if net is None:
            for s in shields:
                _via3_pad(cell, (sx[0], s[1] - 0.05, sx[1], s[3] + 0.05))
                _cuts(cell, "via2", (sx[0], s[1], sx[1], s[3]), along_x=True)
        else:
            t = tracks[net]
            _via3_pad(cell, (sx[0], t[1], sx[1], t[3]))
            cut_array(cell, "via2", 0.2, 0.2, (sx[0], t[1], sx[1], t[3]), 0.09)
        # met3 shield between this column's plates and the next one's, held by the vss tabs
        sh = (x0 + UNIT + PLATE_SHIELD[0], x0 + UNIT + PLATE_SHIELD[1])
        _box(cell, "met3", sh[0], y_low, sh[1], top_shields[0][3])

        # vss line in the right channel, and pads to it from the column's own dummies
        lx = (x0 + UNIT + VSS_LINE[0], x0 + UNIT + VSS_LINE[1])
        _box(cell, "met4", lx[0], bus_bottom, lx[1], top_bus_top)
        for s in shields:
            _via3_pad(cell, (lx[0], s[1] - 0.05, lx[1], s[3] + 0.05))
            _cuts(cell, "via2", (lx[0], s[1], lx[1], s[3]), along_x=True)
        for s in top_shields:
            _cuts(cell, "via3", (lx[0], s[1], lx[1], s[3]), along_x=True, margin_across=0.1)
        if net is not None:
            for r in rows:
                if plan["units"].get((c, r), ("dummy", None))[0] == "dummy":
                    rect(cell, "met4", (x0 + DUMMY_PAD[0], ys[r] - half, x0 + DUMMY_PAD[1], ys[r] + half))

    pins = {net: ("met2", tracks[net]) for net in NETS}
    pins.update({"bot_" + net: ("met3", bot_tracks[net]) for net in NETS})
    pins["vss"] = ("met2", shields[0])
    pins["vss_top"] = ("met3", top_shields[-1])
    frame = (bus_x[0], bus_bottom, bus_x[1], top_bus_top)
    return cell, pins, plan, frame


# SWITCHES

SWITCH_LIFT = 1.5           # top bus to the switch's diffusion
TAP_GAP = 0.40              # switch diffusion to its p-tap
GATE_LIFT = 0.8             # switch cell top to the transmission gate's diffusion
TG_N_X = 3.0
TG_P_X = 5.0
RAIL = 0.6
RAIL_PITCH = 1.2
BLOCK_SHIFT = 1.1           # block origin left of the column's capm; keeps the gate riser off the next bottom track


def switch_columns(plan):
    """One column per net for its switch, chosen so the four sit symmetrically about the centre."""
    best = None
    for choice in itertools.product(*(sorted(plan["owners"][net], key=abs) for net in NETS)):
        if len(set(choice)) < 4:
            continue
        ordered = sorted(choice)
        asymmetry = sum(abs(ordered[i] + ordered[3 - i]) for i in range(2))
        gaps = sum(1 for a, b in zip(ordered, ordered[1:]) if b - a < 2)
        key = (asymmetry, gaps, sum(abs(x) for x in choice))
        if best is None or key < best[0]:
            best = (key, dict(zip(NETS, choice)))
    return best[1]


def _switch_block(cell, devices, net, x0, base, top_bus_top, stripe_top, rails):
    """Switch, transmission gate and their wiring above the column whose capm starts at x0."""
    bx = x0 - BLOCK_SHIFT
    by = base
    switch, tg_n, tg_p = devices
    cell.add(gdstk.Reference(switch[0], (bx, by)))
    sw = {k: _shift(v[1], bx, by) for k, v in switch[1].items()}
    ty = sw["d"][3] + GATE_LIFT
    cell.add(gdstk.Reference(tg_n[0], (bx + TG_N_X, ty)))
    cell.add(gdstk.Reference(tg_p[0], (bx + TG_P_X, ty)))
    tn = {k: _shift(v[1], bx + TG_N_X, ty) for k, v in tg_n[1].items()}
    tp = {k: _shift(v[1], bx + TG_P_X, ty) for k, v in tg_p[1].items()}

    # bottom node: the column's own track carried up, then to the three drains
    track = (x0 - GAP_X + BOT_TRACK[0], x0 - GAP_X + BOT_TRACK[1])
    rect(cell, "met2", (track[0], top_bus_top - 0.1, track[1], tp["d"][3]))
    for strap in (sw["d"], tn["d"], tp["d"]):
        box = rect(cell, "met1", (track[0], strap[1], strap[2], strap[3]))
        cut_array(cell, "via", 0.15, 0.17, (track[0], box[1], track[1], box[3]), 0.085)

    # output side: the stripe comes down to met1 at the gate's sources
    stripe = (x0 + STRIPE[0], x0 + STRIPE[1])
    low = min(tn["s"][1], tp["s"][1])
    stack = (stripe[0] + 0.1, low, tn["s"][2], low + 1.2)
    via_stack(cell, "met1", "met4", stack)
    rect(cell, "met4", (stripe[0], stripe_top - 1.0, stripe[1], stack[3]))
    rect(cell, "met1", (stack[0], low, tp["s"][2], tp["s"][3]))

    # gates and the well tie, on met2 risers to the met3 rails
    well_tap = tap_row(f"{cell.name}_ntap_{net}", "ntap", 1.0)
    tap_x = tp["diff"][0]
    tap_y = tp["d"][3] + 0.5
    cell.add(gdstk.Reference(well_tap[0], (tap_x, tap_y)))
    rail = _shift(well_tap[1]["rail"][1], tap_x, tap_y)
    rect(cell, "nwell", (tp["diff"][0] - 0.2, tp["diff"][1] - 0.2, max(tp["diff"][2], rail[2]) + 0.2, rail[3] + 0.2))
    risers = [
        ("vdd", (rail[0], rail[1], rail[0] + 0.4, rail[3])),
        ("hid", tn["g"]),
        ("hib", tp["g"]),
        ("hib", sw["g"]),
    ]
    for name, pad in risers:
        cut_array(cell, "via", 0.15, 0.17, pad, 0.085)
        top = rails[name]
        riser = rect(cell, "met2", (pad[0], pad[1], pad[2], top[3]))
        _cuts(cell, "via2", (riser[0], top[1], riser[2], top[3]), along_x=False, margin_across=0.07)

    # substrate tie under the switch, joined to the source strap and the top bus's last shield
    tap = tap_row(f"{cell.name}_ptap_{net}", "ptap", sw["diff"][2] - sw["diff"][0])
    tap_y = sw["diff"][1] - TAP_GAP - 0.42
    cell.add(gdstk.Reference(tap[0], (sw["diff"][0], tap_y)))
    rect(cell, "met1", (sw["s"][0], tap_y, sw["s"][2], sw["s"][3]))
    via_stack(cell, "met1", "met3", (bx + 4.5, top_bus_top - BOT_BUS_SHIELD, bx + 6.5, tap_y + 0.42))


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw(name="cap_array", fixed=N_FIXED, switched=N_SWITCHED):
    """The whole array cell: units, buses, switches and transmission gates.

    Returns the cell and its connection points, name -> (layer, box), with the
    origin at the centre of the unit grid: ip, in, qp, qn (met2 bus tracks),
    vss (met2, the bus shield nearest the array), vss_top (met3, the top bus's
    last shield), hib, hid, vdd (met3 rails above the switches) and the bottom
    nodes bot_ip ... bot_qn (met3, internal)."""
    cell, pins, plan, frame = draw_array(name, fixed, switched)
    columns = switch_columns(plan)
    top_bus_top = frame[3]
    base = top_bus_top + SWITCH_LIFT

    # sizes as in cap_bank: 100 um switch in 20 fingers, 1 um and 2 um gate
    devices = (mos(f"{name}_switch", "nfet", 100, 0.15, 20),
               mos(f"{name}_tg_n", "nfet", 1, 0.15, 1),
               mos(f"{name}_tg_p", "pfet", 2, 0.15, 1))
    ty = base + devices[0][1]["d"][1][3] + GATE_LIFT
    first = ty + devices[2][1]["d"][1][3] + 0.5 + 0.42 + 1.2
    rails = {}
    for index, rail_name in enumerate(("vdd", "hid", "hib")):
        y = first + index * RAIL_PITCH
        rails[rail_name] = rect(cell, "met3", (frame[0], y, frame[2], y + RAIL))
    stripe_top = max(plan["rows"]) / 2 * PITCH_Y + UNIT / 2
    for net, column in columns.items():
        x0 = column / 2 * PITCH_X - UNIT / 2
        _switch_block(cell, devices, net, x0, base, top_bus_top, stripe_top, rails)
    for rail_name, box in rails.items():
        pins[rail_name] = ("met3", box)
    return cell, pins


# VGM DECOUPLING

DECAP = 35.2                # cap_mim_m3_1 w and l of tio_core's xdec plates
DECAP_COUNT = 4
DECAP_SPACE = 2.0           # capm to capm over the shared met3 plate
DECAP_LEDGE = 2.0           # met3 beyond the plates on the bottom side, for the vss connection


def draw_decoupling(name="vgm_decap", columns=2):
    """Four vgm-to-vss plates on one met3 bottom plate under one met4 sheet; columns plates a row.

    Returns the cell and its pins: vgm on met4 over the plates, vss on the
    met3 ledge along the bottom edge."""
    cell = gdstk.Cell(name)
    rows = math.ceil(DECAP_COUNT / columns)
    pitch = DECAP + DECAP_SPACE
    width = columns * pitch - DECAP_SPACE
    height = rows * pitch - DECAP_SPACE
    for index in range(DECAP_COUNT):
        x = (index % columns) * pitch
        y = (index // columns) * pitch
        rect(cell, "capm", (x, y, x + DECAP, y + DECAP))
        _top_plate_vias(cell, x + VIA3_MARGIN, x + DECAP - VIA3_MARGIN, y + VIA3_MARGIN, y + DECAP - VIA3_MARGIN)
    plate = rect(cell, "met3", (-PLATE, -PLATE - DECAP_LEDGE, width + PLATE, height + PLATE))
    sheet = rect(cell, "met4", (0, 0, width, height))
    ledge = (plate[0], plate[1], plate[2], -PLATE)
    return cell, {"vgm": ("met4", sheet), "vss": ("met3", ledge)}


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_array.gds"
    library = gdstk.Library()
    for cell, _ in (draw(), draw_decoupling()):
        library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
