#!/usr/bin/env python3
"""gm/ID and delay tables of the core's devices from kit sweeps, one deck per corner."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qosc.corners import corners  # noqa: E402

CORNERS = corners()

# DEVICES
# name: (model, channel type, L um, sweep end in V, vds in V)
DEVICES = {
    "nfet_lvt_l035": ("sky130_fd_pr__nfet_01v8_lvt", "n", 0.35, 1.35, 0.675),
    "pfet_lvt_l035": ("sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 1.35, 0.675),
    "pfet_lvt_l1": ("sky130_fd_pr__pfet_01v8_lvt", "p", 1.0, 1.8, 0.9),
    "nfet_l015": ("sky130_fd_pr__nfet_01v8", "n", 0.15, 1.8, 0.9),
}
WIDTH = 5.0
STEP = 0.025
PARAMS = ("gm", "gds", "cgg", "id", "vth")

# Unit inverter of the transconductor and one bank switch
INVERTER_WN, INVERTER_WP = 16.0, 20.0
SWITCH_W = 1.0


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def probe(instance, model, names):
    return " ".join(f"@m.{instance}.m{model}[{name}]" for name in names)


def deck(corner, folder):
    section, vdd, temp = CORNERS[corner]
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"sizing sweeps at {corner}", f".lib {lib} {section}", f".temp {temp}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # GM/ID SWEEPS
    for name, (model, kind, length, end, vds) in DEVICES.items():
        sign = 1 if kind == "n" else -1
        lines += [f"vd_{name} d_{name} 0 {sign * vds}", f"vg_{name} g_{name} 0 0",
                  f"x{name} d_{name} g_{name} 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}"]
        vectors = probe(f"x{name}", model, PARAMS)
        control += [f"save {vectors}", f"dc vg_{name} 0 {sign * end} {sign * STEP}",
                    f"wrdata {folder}/{name}.raw.txt {vectors}", "destroy all"]

    # UNIT INVERTER AT ITS TRIP POINT
    # Gate joined to drain, so the node sits at the trip voltage for every supply.
    lines += ["vinv sup 0 0.5",
              f"xinvn trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w={INVERTER_WN} l=0.35 {junctions(INVERTER_WN)}",
              f"xinvp trip trip sup sup sky130_fd_pr__pfet_01v8_lvt w={INVERTER_WP} l=0.35 {junctions(INVERTER_WP)}"]
    nvec = probe("xinvn", "sky130_fd_pr__nfet_01v8_lvt", ("gm", "gds", "cgg", "cdd", "capbd", "id"))
    pvec = probe("xinvp", "sky130_fd_pr__pfet_01v8_lvt", ("gm", "gds", "cgg", "cdd", "capbd"))
    control += [f"save v(trip) {nvec} {pvec}", "dc vinv 0.4 1.35 0.05",
                f"wrdata {folder}/inverter.raw.txt v(trip) {nvec} {pvec}", "destroy all"]

    # BANK SWITCH ON RESISTANCE
    lines += [f"vsw_g swg 0 {vdd}", "vsw_d swd 0 0.01",
              f"xsw swd swg 0 0 sky130_fd_pr__nfet_01v8 w={SWITCH_W} l=0.15 {junctions(SWITCH_W)}"]
    control += ["save all", "op", f"let ron = 0.01 / abs(i(vsw_d)) * {SWITCH_W}", f"echo \"switch_ron_ohm_um = $&ron\" > {folder}/switch.txt"]

    return "\n".join(lines + control + [".endc", ".end", ""])


def read_columns(path, count):
    rows = path.read_text().split("\n")[1:]
    data = np.array([[float(word) for word in row.split()] for row in rows if row.strip()])
    if data.ndim != 2 or data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise SystemExit(f"tables: {path} is not a table of {count} values per row")
    return data


def device_table(folder, name):
    model, kind, length, end, vds = DEVICES[name]
    data = read_columns(folder / f"{name}.raw.txt", len(PARAMS))
    vgs, gm, gds, cgg, drain, vth = np.abs(data.T)
    on = drain > 1e-12
    gm_id = np.where(on, gm / np.where(on, drain, 1), 0)
    ft = gm / (2 * math.pi * cgg) / 1e9
    header = "vgs_v,vds_v,id_ua_per_um,gm_id_per_v,gm_us_per_um,gds_us_per_um,cgg_ff_per_um,ft_ghz,vth_v"
    rows = [f"{v:.4f},{vds},{i / WIDTH * 1e6:.5g},{g:.4g},{m / WIDTH * 1e6:.5g},{d / WIDTH * 1e6:.5g},"
            f"{c / WIDTH * 1e15:.5g},{f:.5g},{t:.4f}"
            for v, i, g, m, d, c, f, t in zip(vgs, drain, gm_id, gm, gds, cgg, ft, vth)]
    (folder / f"{name}.csv").write_text("\n".join([header] + rows) + "\n")
    return float(np.median(vth[-5:]))


def inverter_table(folder):
    data = read_columns(folder / "inverter.raw.txt", 12)
    supply, trip, gmn, gdsn, cggn, cddn, cbdn, current, gmp, gdsp, cggp, cddp, cbdp = np.abs(data.T)
    cddn, cddp = cddn + cbdn, cddp + cbdp
    gm = gmn + gmp
    load = cggn + cggp + cddn + cddp
    fself = gm / (2 * math.pi * load) / 1e9
    header = "vgm_v,trip_v,current_ua,gm_us,gds_us,c_gate_ff,c_drain_ff,f_self_ghz"
    rows = [f"{s:.3f},{t:.4f},{i * 1e6:.5g},{g * 1e6:.5g},{(a + b) * 1e6:.4g},{(c + d) * 1e15:.4g},"
            f"{(e + h) * 1e15:.4g},{f:.4g}"
            for s, t, i, g, a, b, c, d, e, h, f in zip(supply, trip, current, gm, gdsn, gdsp, cggn, cggp, cddn, cddp, fself)]
    (folder / "inverter.csv").write_text("\n".join([header] + rows) + "\n")
    return supply, fself


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    folder = Path(args.out, args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "sweeps.spice").write_text(deck(args.corner, folder))
    run = subprocess.run(["ngspice", "-b", str(folder / "sweeps.spice")], capture_output=True, text=True)
    (folder / "sweeps.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise SystemExit(f"tables: ngspice failed at {args.corner}, see {folder / 'sweeps.log'}")

    thresholds = {name: device_table(folder, name) for name in DEVICES}
    supply, fself = inverter_table(folder)
    switch = (folder / "switch.txt").read_text().split("=")[1].strip()
    summary = [f"corner {args.corner}",
               *(f"vth {name} = {value:.3f} V (model vth at the top of the sweep)" for name, value in thresholds.items()),
               f"threshold sum at L 0.35 = {thresholds['nfet_lvt_l035'] + thresholds['pfet_lvt_l035']:.3f} V",
               f"unit inverter self-loaded frequency = {np.interp(0.5, supply, fself):.3g} GHz at vgm 0.5 V, "
               f"{np.interp(1.35, supply, fself):.3g} GHz at vgm 1.35 V",
               f"switch on resistance = {float(switch):.4g} ohm um (nfet_01v8, L 0.15, gate at vdd)"]
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    sys.exit(main())
