"""Draws the quadrature source: the core, regulator, bias and buffers joined by straps."""

import argparse
import os

import gdstk

import tio_core
from devices import label, rect, snap, via_stack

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


def bus_taps(top, xs, bottom):
    """met1 taps from the core's bus down to y = bottom at the given x of each net,
    with vss shields between and beside them."""
    for net, x in xs.items():
        rect(top, "met1", (x - TAP / 2, bottom, x + TAP / 2, BUS_TOP))
        via1(top, x, TRACK_Y[net], count=2)
    order = sorted(xs.values())
    pitch = order[1] - order[0]
    shields = [order[0] - pitch / 2] + [(a + b) / 2 for a, b in zip(order, order[1:])] + [order[-1] + pitch / 2]
    for x in shields:
        rect(top, "met1", (x - SHIELD / 2, bottom, x + SHIELD / 2, BUS_TOP))
        for y in SHIELD_Y:
            via1(top, x, y)
    return shields
