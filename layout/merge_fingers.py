"""Writes each block's Magic extraction with the parallel fingers of every transistor merged (make merged).

Magic gives every finger its own instance, so the drawn regulator and buffers
hold about 400 transistors for the schematic's 30. Fingers on the same four
nets with the same model and length become one instance with their widths,
junction areas and perimeters summed and nf counting them. The kit's mismatch
scales with the whole device's area, so one merged device draws the spread of
its fingers' mean. Capacitors, resistors and every wiring capacitance are kept
as Magic wrote them, so each MIM unit keeps its own mismatch.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"([-+0-9.eE]+)(meg|[fpnumkg])?", re.IGNORECASE)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"'{word}' is not a parameter")
        key, value = word.split("=", 1)
        found[key.lower()] = number(value)
    return found


def merge(text):
    """The netlist with parallel fingers merged, and the count of instances before and after."""
    groups, order, lines = {}, [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not line[:1].upper() == "X" or not MOS.fullmatch(fields[5]):
            lines.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        values = parameters(fields[6:])
        if "l" not in values or "w" not in values:
            raise ValueError(f"no w or l in '{line}'")
        key = (model, gate, body, values["l"], *sorted((drain, source)))
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, body), "values": dict.fromkeys(SUMMED, 0.0), "nf": 0}
            order.append(key)
            lines.append(key)
        group = groups[key]
        for name in SUMMED:
            group["values"][name] += values.get(name, 0.0)
        group["nf"] += int(values.get("nf", 1))
    count = sum(groups[key]["nf"] for key in order)
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        group = groups[line]
        drain, gate, source, body = group["nets"]
        summed = " ".join(f"{name}={group['values'][name]:.6g}" for name in SUMMED)
        out.append(f"XM{len(out)} {drain} {gate} {source} {body} {line[0]} {summed} l={line[3]:g} nf={group['nf']}")
    return "\n".join(out) + "\n", count, len(order)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/merged")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        source = ROOT / args.extracted / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"merge_fingers: {source} is missing (signoff extract first)")
        text, before, after = merge(source.read_text())
        header = f"* {cell}, extracted by Magic"
        if not text.startswith(header):
            raise SystemExit(f"merge_fingers: {source} does not start with '{header}'")
        text = text.replace(header, f"{header}\n* parallel fingers merged by layout/merge_fingers.py", 1)
        (out / f"{cell}.spice").write_text(text)
        print(f"{cell}: {before} transistor fingers into {after} instances")


if __name__ == "__main__":
    sys.exit(main())
