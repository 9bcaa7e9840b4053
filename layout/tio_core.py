"""Draws the two-integrator core: transconductors, capacitor array, inverters and vgm decoupling."""

import math

import gdstk

import cap_array
import gm_pair
from devices import label, rect, snap, via_stack, write_gds

# PLACEMENT
# The array's unit grid is centred on the origin. Integrator I sits on its
# left and integrator Q is the same cell mirrored about x = 0, so their
# outputs see the same wiring. Each transconductor rests on the top shield
# of the output bus, and its bottom vss rail merges with that shield.
GM_GAP = 2.0            # transconductor's right edge to the array's bus overhang
LANE_MARGIN = 0.6       # bus extension past the last jumper column
VGM_STUB = 4.0          # vgm rail extended outward for its riser
RISER = 3.0             # vgm risers: 14 via2 on the stub carry the clamped core's 3.4 mA a side at 90 C
DECAP_GAP = 1.55        # bus bottom to the decoupling's vss ledge
INVERTER_GAP = 3.0      # top rail of the array to the inverters' bottom
SWITCH_CROSSING = 1.2   # hid riser changes from met3 to met2 here, above the hib rail

# I's transconductor to the bus tracks; Q's is mirrored and crossed
JUMPERS = {
    "i": {"outp": "ip", "outn": "in", "inp": "qp", "inn": "qn"},
    "q": {"outp": "qp", "outn": "qn", "inp": "in", "inn": "ip"},
}


def shift(box, dx, dy, mirror=False):
    """Move a box; mirror first reflects it about x = 0."""
    x0, y0, x1, y1 = box
    if mirror:
        x0, x1 = -x1, -x0
    return (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


def draw(name="tio_core"):
    """The core cell with every port labelled on metal."""
    top = gdstk.Cell(name)
    array, array_pins = cap_array.draw()
    gm, gm_pins = gm_pair.draw_gm("gm_nauta", "clamp_p", "clamp_n")
    inverters, inverter_pins = gm_pair.draw_inverters()
    decap, decap_pins = cap_array.draw_decoupling(columns=4)
    top.add(gdstk.Reference(array))
    tracks = {net: array_pins[net][1] for net in ("ip", "in", "qp", "qn")}
    shield_top = array_pins["vss"][1]

    # TRANSCONDUCTORS
    gm_box = gm.bounding_box()
    gm_x = snap(tracks["ip"][0] - GM_GAP - gm_box[1][0])
    gm_y = snap(shield_top[1] - gm_pins["vss_bottom"][1][1])
    top.add(gdstk.Reference(gm, (gm_x, gm_y)))
    top.add(gdstk.Reference(gm, (-gm_x, gm_y), rotation=math.pi, x_reflection=True))
    placed = {}
    for side, sign in (("i", 1), ("q", -1)):
        placed[side] = {pin: shift(box, sign * gm_x, gm_y, mirror=sign < 0) for pin, (_, box) in gm_pins.items()}

    # BUS EXTENSION
    # Tracks and shields reach under the last jumper column on both sides.
    reach = min(placed["i"][pin][0] for pin in JUMPERS["i"]) - LANE_MARGIN
    pitch = tracks["ip"][1] - tracks["qp"][1]
    shields = [(shield_top[1] - k * pitch, shield_top[3] - k * pitch) for k in range(5)]
    for sign in (1, -1):
        edge = sign * tracks["ip"][0]
        for low, high in [(box[1], box[3]) for box in tracks.values()] + shields:
            rect(top, "met2", (min(sign * reach, edge), low, max(sign * reach, edge), high))

    # JUMPERS
    for side in ("i", "q"):
        for pin, net in JUMPERS[side].items():
            pad = placed[side][pin]
            track = tracks[net]
            rect(top, "met3", (pad[0], track[1], pad[2], pad[3]))
            via_stack(top, "met2", "met3", pad)
            via_stack(top, "met2", "met3", (pad[0], track[1], pad[2], track[3]))

    # CLAMP GATES
    # I's clamp on ip is the enable clamp; the other three gates sit on vss.
    for side in ("i", "q"):
        pad = placed[side]["clamp_n"]
        rail = placed[side]["vss_bottom"]
        rect(top, "met2", (pad[0], rail[3] - 0.3, pad[2], pad[3]))
    pad = placed["q"]["clamp_p"]
    rect(top, "met2", (pad[0], pad[1], pad[2], placed["q"]["vss_top"][1] + 0.3))

    # VSS STRAPS AND VGM RISERS
    # Each transconductor's two vss rails meet through a met3 strap at its
    # outer end, and vgm leaves its rail outward to the decoupling.
    decap_box = decap.bounding_box()
    decap_top = snap(shields[-1][0] - DECAP_GAP)
    decap_y = snap(decap_top + decap_box[0][1])
    decap_x = snap(-(decap_box[0][0] + decap_box[1][0]) / 2)
    top.add(gdstk.Reference(decap, (decap_x, decap_y), x_reflection=True))
    sheet = shift(decap_pins["vgm"][1], decap_x, 0)
    sheet = (sheet[0], decap_y - sheet[3], sheet[2], decap_y - sheet[1])
    ledge = decap_pins["vss"][1]
    ledge = (ledge[0] + decap_x, decap_y - ledge[3], ledge[2] + decap_x, decap_y - ledge[1])
    vss_straps = {}
    for side, sign in (("i", 1), ("q", -1)):
        low, high = placed[side]["vss_bottom"], placed[side]["vss_top"]
        outer = low[0] if sign > 0 else low[2]
        strap = (outer, low[1], outer + sign * 0.6, high[3])
        strap = (min(strap[0], strap[2]), strap[1], max(strap[0], strap[2]), strap[3])
        vss_straps[side] = strap
        rect(top, "met3", strap)
        for rail in (low, high):
            via_stack(top, "met2", "met3", (strap[0], rail[1], strap[2], rail[3]))

        vgm = placed[side]["vgm"]
        stub = (outer - sign * VGM_STUB, vgm[1], outer, vgm[3])
        stub = (min(stub[0], stub[2]), stub[1], max(stub[0], stub[2]), stub[3])
        rect(top, "met2", stub)
        riser_x = outer - sign * (VGM_STUB - 0.1)
        riser = (min(riser_x, riser_x + sign * RISER), max(riser_x, riser_x + sign * RISER))
        centre = (sheet[1] + sheet[3]) / 2
        rect(top, "met3", (riser[0], centre - RISER / 2, riser[1], vgm[3]))
        via_stack(top, "met2", "met3", (riser[0], vgm[1], riser[1], vgm[3]))
        landing = (riser[0], centre - RISER / 2, riser[1], centre + RISER / 2)
        via_stack(top, "met3", "met4", landing)
        if sign > 0:
            rect(top, "met4", (landing[0], landing[1], sheet[0] + 0.5, landing[3]))
        else:
            rect(top, "met4", (sheet[2] - 0.5, landing[1], landing[2], landing[3]))

        # decoupling ledge up to the bottom shield, beside the array
        column = sign * (tracks["ip"][0] - 0.5)
        drop = (min(column, column - sign * 1.2), ledge[1], max(column, column - sign * 1.2), shields[-1][1])
        rect(top, "met3", drop)
        via_stack(top, "met2", "met3", (drop[0], shields[-1][0] - 0.1, drop[2], shields[-1][1] + 0.1))
    label(top, "met2", "vgm", stub)

    # INVERTERS
    inverter_box = inverters.bounding_box()
    rails = {key: array_pins[key][1] for key in ("vdd", "hid", "hib")}
    inverter_x = snap(-(inverter_box[0][0] + inverter_box[1][0]) / 2)
    inverter_y = snap(rails["hib"][3] + INVERTER_GAP - inverter_box[0][1])
    top.add(gdstk.Reference(inverters, (inverter_x, inverter_y)))
    pins = {pin: shift(box, inverter_x, inverter_y) for pin, (_, box) in inverter_pins.items()}
    bottom = inverter_y + inverter_box[0][1]

    # hib drops on met3 onto the top rail
    pad = pins["hib"]
    via_stack(top, "met2", "met3", pad)
    rect(top, "met3", (pad[0], rails["hib"][1], pad[2], pad[3]))

    # hid passes under the hib rail on met2
    pad = pins["hid"]
    via_stack(top, "met2", "met3", pad)
    turn = (pad[0], rails["hib"][3] + SWITCH_CROSSING, pad[2], rails["hib"][3] + SWITCH_CROSSING + 0.6)
    rect(top, "met3", (pad[0], turn[1], pad[2], pad[3]))
    via_stack(top, "met2", "met3", turn)
    rect(top, "met2", (pad[0], rails["hid"][1], pad[2], turn[3]))
    via_stack(top, "met2", "met3", (pad[0], rails["hid"][1], pad[2], rails["hid"][3]))

    # vdd leaves the inverters' met2 rail downward to the array's lowest rail
    rail = pins["vdd"]
    drop = (rail[0], rails["vdd"][1], rail[0] + 0.5, rail[3])
    rect(top, "met2", drop)
    via_stack(top, "met2", "met3", (drop[0], rails["vdd"][1], drop[2], rails["vdd"][3]))
    label(top, "met3", "vdd", rails["vdd"])

    # vss of the inverters runs over to I's vss strap
    rail = pins["vss"]
    strap = vss_straps["i"]
    via_stack(top, "met2", "met3", (rail[0], rail[1], rail[0] + 1.0, rail[3]))
    rect(top, "met3", (strap[0], rail[1], rail[0] + 1.0, rail[3]))
    rect(top, "met3", (strap[0], strap[1], strap[2], rail[3]))

    # enb runs left above the array and down onto I's enable clamp
    pad = pins["enb"]
    clamp = placed["i"]["clamp_p"]
    via_stack(top, "met2", "met3", pad)
    level = (pad[1], pad[3])
    rect(top, "met3", (clamp[0], level[0], pad[2], level[1]))
    rect(top, "met3", (clamp[0], clamp[1], clamp[2], level[1]))
    via_stack(top, "met2", "met3", clamp)

    # PORTS
    label(top, "met2", "en", pins["en"])
    label(top, "met2", "hi", pins["hi"])
    label(top, "met2", "vss", shield_top)
    for net, box in tracks.items():
        label(top, "met2", net, box)
    return top


def main():
    write_gds(draw, "tio_core")


if __name__ == "__main__":
    main()
