#!/usr/bin/env python3
"""Common-mode kick of the running core at one corner and one vgm."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qosc.corners import corners  # noqa: E402

CORNERS = corners()

DECK = """common-mode kick of the core at {corner}, vgm {vgm} V
.lib {lib} {section}
.temp {temp}
.include {root}/cells/tio_core.spice
vdd vdd 0 {vdd}
vgm vgm 0 {vgm}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})
vhi hi 0 {hi}
xcore vgm 0 vdd en hi ip in qp qn tio_core

* KICK
* 200 uA for 2 ns into all four outputs at once, a pure common-mode step
ikip 0 ip pulse(0 200u {tkick} 100p 100p 2n 1)
ikin 0 in pulse(0 200u {tkick} 100p 100p 2n 1)
ikqp 0 qp pulse(0 200u {tkick} 100p 100p 2n 1)
ikqn 0 qn pulse(0 200u {tkick} 100p 100p 2n 1)

.control
set num_threads=1
tran 20p {tstop}
let cmi = (v(ip) + v(in)) / 2
let cmq = (v(qp) + v(qn)) / 2
let di = v(ip) - v(in)
meas tran cm_before avg cmi from={tpre} to={tkick}
meas tran cm_peak max cmi from={tkick} to={tafter}
meas tran cm_after avg cmi from={tlate} to={tstop}
meas tran amp_before max di from={tpre} to={tkick}
meas tran amp_after max di from={tlate} to={tstop}
let kick_mv = 1e3 * (cm_peak - cm_before)
let residue_mv = 1e3 * abs(cm_after - cm_before)
echo "kick_mv = $&kick_mv"
echo "residue_mv = $&residue_mv"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--vgm", type=float, default=1.35)
    parser.add_argument("--hi", type=int, default=1, choices=(0, 1))
    parser.add_argument("--period-ns", type=float, default=4.0, help="rough period, sizes the run")
    parser.add_argument("--out", default="build/review")
    args = parser.parse_args(argv)
    section, vdd, temp = CORNERS[args.corner]
    period = args.period_ns * 1e-9
    tkick = 5e-9 + 60 * period
    times = dict(tpre=tkick - 20 * period, tkick=tkick, tafter=tkick + 5 * period,
                 tlate=tkick + 40 * period, tstop=tkick + 60 * period)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"cm_kick_{args.corner}_{args.vgm}_{args.hi}.spice"
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck.write_text(DECK.format(corner=args.corner, vgm=args.vgm, lib=lib, section=section, temp=temp,
                                root=ROOT, vdd=vdd, hi=args.hi * vdd,
                                **{key: f"{value:.6g}" for key, value in times.items()}))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(log)
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("cm_before", "cm_peak", "cm_after", "amp_before",
                                                                 "amp_after", "kick_mv", "residue_mv"):
            figures[words[0]] = float(words[2])
    if run.returncode != 0 or len(figures) != 7:
        print(f"cm_kick: run failed or incomplete, see {deck.with_suffix('.log')}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.corner} vgm {args.vgm} hi {args.hi}: {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
