#!/usr/bin/env python3
"""Operating point of the schematic core at one corner and one vgm, device by device."""
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Devices of integrator I on its output ip, by role in gm_nauta
DEVICES = {
    "input_n": "xn1", "input_p": "xp1",
    "diode_n": "xn3", "diode_p": "xp3",
    "cross_n": "xn5", "cross_p": "xp5",
}
PARAMETERS = ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds")

DECK = """core bias at {corner}, vgm {vgm} V
.lib {lib} {process}
.temp {temp}
.include {root}/cells/tio_core.spice
vdd vdd 0 {vdd}
vgm vgm 0 {vgm}
ven en 0 {vdd}
vhi hi 0 {hi}
xcore vgm 0 vdd en hi ip in qp qn tio_core

.control
set num_threads=1
op
print v(ip) v(in) v(qp) v(qn)
{prints}
.endc
.end
"""


def corner_table():
    """Corners of review/crossings.toml and of the locked limits it includes."""
    table = {}
    for path in (ROOT / "signoff" / "qosc.limits.toml", ROOT / "review" / "crossings.toml"):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                table[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"])
    return table


def device_path(instance, polarity):
    return f"@m.xcore.xgmi.{instance}.msky130_fd_pr__{polarity}fet_01v8_lvt"


def main(argv=None):
    corners = corner_table()
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(corners))
    parser.add_argument("--vgm", type=float, default=0.494)
    parser.add_argument("--hi", type=int, default=1, choices=(0, 1))
    parser.add_argument("--out", default="build/review")
    args = parser.parse_args(argv)
    process, vdd, temp = corners[args.corner]

    prints = []
    for role, instance in DEVICES.items():
        path = device_path(instance, role[-1])
        for parameter in PARAMETERS:
            prints.append(f"let {role}_{parameter} = {path}[{parameter}]")
            prints.append(f'echo "{role}.{parameter} = $&{role}_{parameter}"')
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"core_bias_{args.corner}_{args.vgm}_{args.hi}.spice"
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck.write_text(DECK.format(corner=args.corner, vgm=args.vgm, lib=lib, process=process, temp=temp,
                                root=ROOT, vdd=vdd, hi=args.hi * vdd, prints="\n".join(prints)))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(log)

    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    wanted = [f"{role}.{parameter}" for role in DEVICES for parameter in PARAMETERS] + ["v(ip)", "v(in)"]
    missing = [name for name in wanted if name not in values]
    if run.returncode != 0 or missing:
        print(f"core_bias: run failed or incomplete ({', '.join(missing[:4])}), see {deck.with_suffix('.log')}",
              file=sys.stderr)
        return 1

    # The balance below holds only at the symmetric point, which the
    # operating point of a latching core can miss.
    offset = values["v(ip)"] - values["v(in)"]
    if abs(offset) > 1e-3:
        print(f"core_bias: operating point not balanced, ip - in = {1e3 * offset:.3g} mV", file=sys.stderr)
        return 1

    # DIFFERENTIAL BALANCE ON ONE OUTPUT
    # In differential mode the diode pair loads the output with its gm, the
    # cross-coupled pair feeds it -gm, and every device's gds loads it.
    gm = {role: abs(values[f"{role}.gm"]) for role in DEVICES}
    gds = sum(abs(values[f"{role}.gds"]) for role in DEVICES)
    diode = gm["diode_n"] + gm["diode_p"]
    cross = gm["cross_n"] + gm["cross_p"]
    net = diode + gds - cross
    label = f"{args.corner} vgm {args.vgm} hi {args.hi}"
    print(f"{label}: output_cm_v = {values['v(ip)']:.4g}")
    print(f"{label}: output_cm_fraction = {values['v(ip)'] / args.vgm:.4g}")
    for role in DEVICES:
        row = ", ".join(f"{parameter} {values[f'{role}.{parameter}']:.4g}" for parameter in PARAMETERS)
        print(f"{label}: {role}: {row}")
    print(f"{label}: input_gm_us = {1e6 * (gm['input_n'] + gm['input_p']):.4g}")
    print(f"{label}: diode_gm_us = {1e6 * diode:.4g}")
    print(f"{label}: cross_gm_us = {1e6 * cross:.4g}")
    print(f"{label}: gds_sum_us = {1e6 * gds:.4g}")
    print(f"{label}: net_conductance_us = {1e6 * net:.4g}")
    print(f"{label}: excess_over_input = {(cross - diode - gds) / (gm['input_n'] + gm['input_p']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
