#!/usr/bin/env python3
"""On resistance of one bank switch, as written in cells/cap_bank.spice."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qosc.corners import corners  # noqa: E402

# the locked corners and one crossing
CORNERS = {**corners(), "ff_cold_low_vdd": ("ff", 1.62, -40)}

DECK = """on resistance of a bank switch at {corner}
.lib {lib} {section}
.temp {temp}
vg g 0 {vdd}
vd d 0 10m
{switch}
.control
set num_threads=1
op
let ron_ohm = 10m / (-i(vd))
echo "ron_ohm = $&ron_ohm"
.endc
.end
"""


def switch_line():
    text = (ROOT / "cells/cap_bank.spice").read_text()
    match = re.search(r"^xsp \S+ \S+ \S+ \S+ (.*)$", text, re.M)
    if not match:
        raise SystemExit("switch_ron: no xsp switch in cells/cap_bank.spice")
    return f"xsw d g 0 0 {match.group(1)}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/review")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    status = 0
    for corner in args.corners:
        section, vdd, temp = CORNERS[corner]
        deck = folder / f"switch_ron_{corner}.spice"
        deck.write_text(DECK.format(corner=corner, lib=lib, section=section, temp=temp, vdd=vdd, switch=switch_line()))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        log = run.stdout + run.stderr
        deck.with_suffix(".log").write_text(log)
        found = re.search(r"^ron_ohm = (\S+)", log, re.M)
        if run.returncode != 0 or not found:
            print(f"switch_ron: run failed at {corner}, see {deck.with_suffix('.log')}", file=sys.stderr)
            status = 1
            continue
        print(f"{corner}: ron_ohm = {float(found.group(1)):.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
