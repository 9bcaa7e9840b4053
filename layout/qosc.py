"""Draws the quadrature source: the core, regulator, bias and buffers joined by straps."""


import gdstk

import bias
import ldo
import lobuf
import tio_core
from devices import label, rect, snap, via_stack, write_gds

# BUS TAPS
# The integrator outputs leave the core's output bus on met1, which the core
# leaves free under its bus and its vgm decoupling. Every tap runs the whole
# height of the bus, so each crosses the same tracks and shields, and only its
# via tells it apart.
TRACK_Y = {"ip": -49.5, "qp": -51.5, "in": -53.5, "qn": -55.5}
SHIELD_Y = (-48.5, -50.5, -52.5, -54.5, -56.5)
BUS_TOP = -48.35
TAP = 0.4
SHIELD = 0.34
VIA = 0.15
VIA_SPACE = 0.17


def ports(cell):
    """Each label of a cell with the box of the metal under it: name -> (layer, box)."""
    flat = cell.copy(cell.name + "_flat").flatten()
    metals = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}
    found = {}
    for text in cell.labels:
        layer = metals[text.layer]
        for polygon in flat.polygons:
            if polygon.layer == text.layer and polygon.datatype == 20 and polygon.contain(text.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found[text.text] = (layer, (x0, y0, x1, y1))
                break
        else:
            raise ValueError(f"{cell.name}: label {text.text} sits on no {layer}")
    return found


def shift(box, dx, dy):
    x0, y0, x1, y1 = box
    return (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


def place(top, cell, pins, dx, dy):
    """Add a reference to cell at (dx, dy) and return its pins moved there."""
    top.add(gdstk.Reference(cell, (dx, dy)))
    moved = {}
    for net, entry in pins.items():
        entries = entry if isinstance(entry, list) else [entry]
        moved[net] = [(layer, shift(box, dx, dy)) for layer, box in entries]
    return moved


def via1(top, x, y, count=1):
    """count via cuts stacked in y, centred on (x, y), inside metal already drawn on met1 and met2."""
    height = count * VIA + (count - 1) * VIA_SPACE
    for index in range(count):
        base = y - height / 2 + index * (VIA + VIA_SPACE)
        rect(top, "via", (x - VIA / 2, base, x + VIA / 2, base + VIA))


def bus_taps(top, xs, bottom, shield_bottom):
    """met1 taps from the core's bus down to y = bottom at the given x of each net,
    with vss shields between and beside them down to shield_bottom."""
    for net, x in xs.items():
        rect(top, "met1", (x - TAP / 2, bottom, x + TAP / 2, BUS_TOP))
        via1(top, x, TRACK_Y[net], count=2)
    order = sorted(xs.values())
    pitch = order[1] - order[0]
    shields = [order[0] - pitch / 2] + [(a + b) / 2 for a, b in zip(order, order[1:])] + [order[-1] + pitch / 2]
    for x in shields:
        rect(top, "met1", (x - SHIELD / 2, shield_bottom, x + SHIELD / 2, BUS_TOP))
        for y in SHIELD_Y:
            via1(top, x, y)
    return shields


# PLACEMENT
# The regulator stands right of the core with its bottom on the core's, so its
# met4 vgm pin meets the core's met4 vgm arm. The buffers hang under the core
# with their inputs under the bus taps, and the bias sits right of the
# buffers, under the regulator.
CORE_TO_LDO = 3.0
CORE_TO_LOBUF = 3.0
LOBUF_TO_BIAS = 16.0
WIRE = 0.5
LANE = 1.0              # pitch of the straps in a channel
POWER = 3.0             # width of the vdd and vss straps
TOP_MARGIN = 3.0        # core top to the straps above it

# Core metal that the straps meet, in the core's own coordinates
CORE_VGM_ARM = (72.9, -79.44, 88.17, -76.44)       # met4, from the decoupling sheet
ARM_OVERLAP = 3.87                                  # the vgm strap's reach over the arm's end
CORE_VGM_STUB = (84.27, -36.255, 88.27, -35.455)   # met2, the labelled vgm pin
CORE_VDD_RAIL = (-62.1, 76.585, 62.1, 77.185)      # met3
CORE_VSS_PLATE = (-73.54, -95.68, 73.54, -58.2)    # met3, the decoupling's bottom plate


def first(pins, net, layer=None):
    """The first box of a net, or its first box on a layer."""
    for found, box in pins[net]:
        if layer is None or found == layer:
            return box
    raise KeyError(f"no {layer} box of {net}")


def centre_x(box):
    return (box[0] + box[2]) / 2


def centre_y(box):
    return (box[1] + box[3]) / 2


def land(top, layer_from, layer_to, x, y, half=WIRE / 2):
    """A via stack between two metals over a square of side 2 half at (x, y)."""
    order = ["met1", "met2", "met3", "met4"]
    low, high = sorted((layer_from, layer_to), key=order.index)
    via_stack(top, low, high, (x - half, y - half, x + half, y + half))


def column(top, x, y0, y1, layer="met3"):
    return rect(top, layer, (x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2))


def row(top, y, x0, x1, layer="met2"):
    return rect(top, layer, (min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2))


def dogleg(top, start, column_x, end):
    """met2 from start to a met3 column at column_x, up or down it, met2 on to end;
    start and end are (x, y) on met2."""
    row(top, start[1], start[0], column_x)
    column(top, column_x, start[1], end[1])
    land(top, "met2", "met3", column_x, start[1])
    land(top, "met2", "met3", column_x, end[1])
    row(top, end[1], column_x, end[0])


def draw(name="qosc"):
    top = gdstk.Cell(name)
    core = tio_core.draw()
    core_pins = {net: [entry] for net, entry in ports(core).items()}
    top.add(gdstk.Reference(core))
    (_, core_bottom), (core_right, core_top) = core.bounding_box()

    ldo_cell, ldo_pins = ldo.draw()
    regulator = place(top, ldo_cell, ldo_pins, snap(core_right + CORE_TO_LDO), snap(core_bottom))
    ldo_right = core_right + CORE_TO_LDO + ldo_cell.bounding_box()[1][0]

    buffer_cell, buffer_pins = lobuf.draw()
    buffer_box = buffer_cell.bounding_box()
    buffer_y = snap(core_bottom - CORE_TO_LOBUF - buffer_box[1][1])
    buffers = place(top, buffer_cell, buffer_pins, 0, buffer_y)
    buffer_right = buffer_box[1][0]
    buffer_top = buffer_y + buffer_box[1][1]
    bottom = buffer_y

    bias_cell, bias_pins = bias.draw()
    bias_box = bias_cell.bounding_box()
    bias_x = snap(buffer_right + LOBUF_TO_BIAS)
    bias_y = snap(first(buffers, "vdd")[1])
    biasing = place(top, bias_cell, bias_pins, bias_x, bias_y)
    bias_top = bias_y + bias_box[1][1]
    right = ldo_right + 2 * POWER

    # BUS TAPS
    taps = {net: centre_x(first(buffers, net)) for net in ("ip", "in", "qp", "qn")}
    pin_bottom = min(first(buffers, net)[1] for net in taps)
    bus_taps(top, taps, pin_bottom, buffer_top)
    for net, x in taps.items():
        via1(top, x, centre_y(first(buffers, net)), count=2)

    # VGM
    # Force through the core's met4 arm into its decoupling sheet, which feeds
    # both transconductors alike. Sense on its own met2 line at the vgm pin.
    pin = first(regulator, "vgm")
    rect(top, "met4", (CORE_VGM_ARM[2] - ARM_OVERLAP, pin[1], pin[2], pin[3]))
    pin = first(regulator, "vsense")
    sense_x = core_right + 0.58
    row(top, centre_y(pin), sense_x, pin[2] - WIRE / 2)
    column(top, sense_x, centre_y(pin), centre_y(CORE_VGM_STUB), layer="met2")
    rect(top, "met2", (CORE_VGM_STUB[2] - 0.1, CORE_VGM_STUB[1], sense_x, CORE_VGM_STUB[3]))

    # ENABLE
    # enc leaves the bias on its left, climbs the gap beside the core and
    # comes down onto the core's en pin from above.
    route_y = snap(core_top + TOP_MARGIN)
    enable_x = snap(core_right + 1.73)
    pin = first(biasing, "enc")
    row(top, centre_y(pin), enable_x, pin[2])
    land(top, "met2", "met3", enable_x, centre_y(pin))
    column(top, enable_x, centre_y(pin), route_y)
    pin = first(core_pins, "en")
    row(top, route_y, centre_x(pin), enable_x, layer="met3")
    column(top, centre_x(pin), route_y, centre_y(pin))
    land(top, "met2", "met3", centre_x(pin), centre_y(pin))

    # HI
    # The core's vss bar runs just above its en and hi pins, so hi climbs on
    # met3 and then met4 over the enc route.
    top_edge = snap(route_y + 3 + POWER)
    pin = first(core_pins, "hi")
    land(top, "met2", "met3", centre_x(pin), centre_y(pin))
    column(top, centre_x(pin), centre_y(pin), route_y - 1.5)
    land(top, "met3", "met4", centre_x(pin), route_y - 1.5)
    hi_pin = column(top, centre_x(pin), route_y - 1.5, top_edge - WIRE / 2, layer="met4")
    hi_pin = (hi_pin[0], top_edge - 1.0, hi_pin[2], top_edge)

    # VDD
    # One met4 strap on the regulator's vdd column serves every block: up over
    # the core to its vdd rail, and down past the bias to the buffers' rail.
    strap = first(regulator, "vdd")
    vdd_x = (strap[0], strap[2])
    vdd_y = (snap(route_y + 1.5), snap(route_y + 1.5 + POWER))
    rail = CORE_VDD_RAIL
    drop = (rail[2] - 12.0, rail[2] - 12.0 + POWER)
    via_stack(top, "met3", "met4", (drop[0] - 4.0, rail[1], drop[1] + 4.0, rail[3]))
    rect(top, "met4", (drop[0], rail[1], drop[1], vdd_y[1]))
    rect(top, "met4", (drop[0], vdd_y[0], vdd_x[1], vdd_y[1]))
    rect(top, "met4", (vdd_x[0], strap[3] - 1.0, vdd_x[1], vdd_y[1]))
    rail = first(buffers, "vdd")
    supply_y = (rail[1], rail[1] + 0.9)
    vdd_column = rect(top, "met4", (vdd_x[0], supply_y[0], vdd_x[1], strap[1] + 1.0))
    rect(top, "met4", (rail[2] - 2.2, supply_y[0], vdd_x[1], supply_y[1]))
    via_stack(top, "met3", "met4", (rail[2] - 2.2, rail[1], rail[2] - 0.2, rail[3]))
    rail = first(biasing, "vdd")
    via_stack(top, "met2", "met4", (bias_x + 2.5, rail[1], bias_x + 4.5, rail[3]))

    # VSS
    # The core's decoupling plate meets a met3 strap along its bottom edge, and
    # met4 drops take it to both vss rails of the buffers. A met4 strap on the
    # buffers' bottom rail runs to the vss column right of the regulator, which
    # also takes the regulator's and the bias' vss rails.
    plate = CORE_VSS_PLATE
    rect(top, "met3", (plate[0], plate[1] - 2.0, plate[2], plate[1] + 0.18))
    bottom_rail, inner_rail = sorted((box for _, box in buffers["vss"]), key=lambda box: box[1])
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (plate[2] - 3.5), sign * (plate[2] - 0.5)))
        via_stack(top, "met3", "met4", (x0, plate[1] - 2.0, x1, plate[1] - 0.7))
        rect(top, "met4", (x0, bottom_rail[1], x1, plate[1] - 0.7))
        for rail in (inner_rail, bottom_rail):
            via_stack(top, "met3", "met4", (x0, rail[1], x1, rail[3]))
    vss_x = (right - POWER, right)
    rail = first(regulator, "vss")
    vss_column = rect(top, "met4", (vss_x[0], bottom_rail[1], vss_x[1], rail[3]))
    rect(top, "met4", (-(plate[2] - 3.5), bottom_rail[1], right, bottom_rail[3]))
    rect(top, "met2", (rail[2] - 0.5, rail[1], right, rail[3]))
    via_stack(top, "met2", "met4", (vss_x[0], rail[1], vss_x[1], rail[3]))
    rail = first(biasing, "vss")
    rect(top, "met2", (rail[2] - 0.5, rail[1], right, rail[3]))
    via_stack(top, "met2", "met4", (vss_x[0], rail[1], vss_x[1], rail[3]))

    # BUFFERS TO BIAS
    lanes = {"ibuf": buffer_right + 2.0, "pd": buffer_right + 4.0, "pdb": buffer_right + 6.0}
    for net, x in lanes.items():
        start, end = first(buffers, net), first(biasing, net, "met2")
        dogleg(top, (start[0] + WIRE / 2, centre_y(start)), x, (end[2] - WIRE / 2, centre_y(end)))

    # BIAS TO REGULATOR
    # The regulator's pins are the ends of met3 risers, which the columns overlap.
    for k, net in enumerate(("pd", "pdb", "vbn", "ildo")):
        y = snap(core_bottom - 2.3 - k * LANE)
        start, end = first(biasing, net, "met3"), first(regulator, net)
        column(top, centre_x(start), bias_top - WIRE / 2, y)
        land(top, "met2", "met3", centre_x(start), y)
        row(top, y, centre_x(start), centre_x(end))
        land(top, "met2", "met3", centre_x(end), y)
        column(top, centre_x(end), y, centre_y(end))

    # PORTS
    pins = {"hi": ("met4", hi_pin), "vdd": ("met4", vdd_column), "vss": ("met4", vss_column)}
    pin = first(regulator, "vctrl")
    pins["vctrl"] = ("met2", rect(top, "met2", (pin[0], pin[1], right, pin[3])))
    for net in ("pd", "en", "iref"):
        pin = min((box for layer, box in biasing[net] if layer == "met3"), key=lambda box: box[1])
        pins[net] = ("met3", rect(top, "met3", (pin[0], bottom, pin[2], pin[3])))
    for net in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        pins[net] = ("met2", first(buffers, net))
    for net, (layer, box) in pins.items():
        label(top, layer, net, box)
    return top


def main():
    write_gds(draw, "qosc")


if __name__ == "__main__":
    main()
