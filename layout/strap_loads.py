"""Writes the strap capacitances between blocks into cells/qosc.spice (make strap-loads).

The strap load of a net is its wiring capacitance in the extracted macro less
what the extracted blocks alone already give it. Couplings to any other net
count as load to vss, as the estimates they replace did.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Nets that run between blocks, with the ports of each block on them
NETS = {
    "ip": {"tio_core": ["ip"], "lobuf": ["ip"]},
    "in": {"tio_core": ["in"], "lobuf": ["in"]},
    "qp": {"tio_core": ["qp"], "lobuf": ["qp"]},
    "qn": {"tio_core": ["qn"], "lobuf": ["qn"]},
    "vgm": {"tio_core": ["vgm"], "ldo": ["vgm", "vsense"]},
}
NAMES = {"ip": "cwbip", "in": "cwbin", "qp": "cwbqp", "qn": "cwbqn", "vgm": "cwvgm"}
BEGIN = "* WIRE LOADS BETWEEN BLOCKS"
END = ".ends qosc"


def couplings(path):
    """Every Magic wiring capacitance of an extracted netlist as (net, net, farads)."""
    found = []
    for line in Path(path).read_text().splitlines():
        if line[:2].lower() != "cw":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SystemExit(f"strap_loads: cannot read '{line}' in {path}")
        found.append((fields[1], fields[2], float(fields[3])))
    if not found:
        raise SystemExit(f"strap_loads: {path} holds no wiring capacitance")
    return found


def total(caps, members):
    """Capacitance from the nets in members to every net outside them."""
    return sum(value for a, b, value in caps if (a in members) != (b in members))


def strap_loads(extracted):
    macro = couplings(extracted / "qosc.spice")
    blocks = {block: couplings(extracted / f"{block}.spice") for block in ("tio_core", "ldo", "lobuf")}
    loads = {}
    for net, ports in NETS.items():
        inside = sum(total(blocks[block], set(names)) for block, names in ports.items())
        loads[net] = total(macro, {net}) - inside
        if loads[net] < 0:
            raise SystemExit(f"strap_loads: {net} has {loads[net] * 1e15:.2f} fF less in the macro than in its blocks")
    return loads


def rewrite(loads, run):
    path = ROOT / "cells" / "qosc.spice"
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"strap_loads: {path} lacks its wire-load section")
    lines = [BEGIN, "* Straps of the drawn macro, written by layout/strap_loads.py from", f"* {run}."]
    lines += [f"{NAMES[net]} {net} vss {loads[net] * 1e15:.2f}f" for net in NETS]
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END):]
    path.write_text(head + "\n".join(lines) + "\n\n" + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted macro and blocks")
    parser.add_argument("--write", action="store_true", help="rewrite the wire loads of cells/qosc.spice")
    args = parser.parse_args()
    loads = strap_loads(ROOT / args.extracted)
    for net, value in loads.items():
        print(f"{net}: {value * 1e15:.2f} fF")
    if args.write:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "layout", "cells"], capture_output=True,
                               text=True, cwd=ROOT, check=True).stdout.strip()
        rewrite(loads, f"signoff extract of the macro and its blocks on {commit}{'+changes' if dirty else ''}")


if __name__ == "__main__":
    sys.exit(main())
