import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from qosc.measure import MeasureError, environment_number, quadrature, read_wave

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "qosc.osdi"
SOURCE = ROOT / "model" / "qosc.va"

CENTRE_MHZ = {0: 75.0, 1: 300.0}
VCTRL_BOTTOM = 0.25
VCTRL_TOP = 0.675
TABLE_POINTS = 6
SWEEP_STEP = 0.0125
KVCO_BAND_MHZ = (200.0, 400.0)

# Integrator sweeps and fit: x and y are the differential input and output as
# fractions of vgm, on a square grid, fitted inside a disc a little wider than
# the largest swing. Beyond it the nodes pass the rails and the junctions
# conduct, which no oscillation reaches.
GRID_SPAN = 1.2
GRID_STEP = 0.1
FIT_RADIUS = 1.1
TERMS = [(1, 0), (3, 0), (5, 0), (7, 0), (0, 1), (0, 3), (0, 5), (0, 7), (1, 2), (2, 1)]
NAMES = ["gm", "a3", "a5", "a7", "b1", "b3", "b5", "b7", "c12", "c21"]
MAX_FIT_ERROR = 0.05

# Runs
MODEL_CYCLES = 30
TRANSISTOR_CYCLES = 20
TRANSISTOR_SETTLE = 0.2e-6
T_ENABLE = 20.05e-9


class BenchError(Exception):
    pass


# SIMULATION

def ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    for name in columns:
        if name not in header:
            raise BenchError(f"{path.name}: no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name}:{number}: {len(fields)} fields, expected {len(header)}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: value not finite")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path.name}: no rows")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def transistor_header(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return f".include {header}\n.include {netlist}\n.include {ROOT}/benches/mixer_load.spice\n"


def wire_loads():
    # The inter-block wire loads of qosc, so the core sees the same nodes here
    loads = [line for line in (ROOT / "cells" / "qosc.spice").read_text().splitlines() if line.startswith("cw")]
    if not loads:
        raise BenchError("cells/qosc.spice has no wire loads")
    return "\n".join(loads) + "\n"


# REGULATOR
# The whole circuit at DC with en high: vgm against vctrl at the six table
# points, with the core and buffers as its load.

def regulator(folder, corner):
    step = (VCTRL_TOP - VCTRL_BOTTOM) / (TABLE_POINTS - 1)
    deck = folder / "regulator.sp"
    deck.write_text(f"""* regulator: vgm against vctrl
{transistor_header(folder)}.include {ROOT}/cells/qosc.spice
vvdd vdd 0 {corner['vdd']}
iiref vdd iref 20u
vvctrl vctrl 0 {VCTRL_BOTTOM}
ven en 0 {corner['vdd']}
vhi hi 0 {corner['hi'] * corner['vdd']}
xdut vdd 0 iref vctrl en hi lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load
.control
set wr_singlescale
set wr_vecnames
dc vvctrl {VCTRL_BOTTOM} {VCTRL_TOP + step / 2} {step}
let vgm = v(xdut.vgm)
wrdata regulator.txt vgm
.endc
.end
""")
    ngspice(deck, folder)
    table = read_table(folder / "regulator.txt", ["v-sweep", "vgm"])
    if len(table["vgm"]) != TABLE_POINTS:
        raise BenchError(f"regulator: {len(table['vgm'])} points, expected {TABLE_POINTS}")
    if np.any(np.diff(table["vgm"]) <= 0):
        raise BenchError(f"regulator: vgm does not rise with vctrl: {table['vgm']}")
    return table["vgm"]


# INTEGRATOR
# The core with its buffers and mixer load, vgm forced, each integrator's
# differential output and input forced by floating sources so that the common
# mode settles where the core's own inverters put it. DC sweeps give the
# output current over the whole swing; AC at each range's centre gives the
# node capacitance of both ranges.

def integrator(folder, corner, vgm_points):
    runs = []
    for index, vgm in enumerate(vgm_points, start=1):
        span = GRID_SPAN * vgm
        step = GRID_STEP * vgm
        runs.append(f"""alter vvgm dc = {vgm}
alter vhi dc = {corner['hi'] * corner['vdd']}
dc vvq {-span} {span + step / 2} {step} vvi {-span} {span + step / 2} {step}
let isink = -2 * i(vvi)
let vin = v(qp) - v(qn)
let vout = v(ip) - v(in)
wrdata integrator_{index}.txt vin vout isink
destroy all
alter vhi dc = 0
op
ac lin 1 {CENTRE_MHZ[0]}e6 {CENTRE_MHZ[0]}e6
let cap = -imag(2 * i(vvi)) / (2 * pi * {CENTRE_MHZ[0]}e6)
echo "cap_low {index} $&cap"
destroy all
alter vhi dc = {corner['vdd']}
op
ac lin 1 {CENTRE_MHZ[1]}e6 {CENTRE_MHZ[1]}e6
let cap = -imag(2 * i(vvi)) / (2 * pi * {CENTRE_MHZ[1]}e6)
echo "cap_high {index} $&cap"
destroy all
""")
    deck = folder / "integrator.sp"
    deck.write_text(f"""* integrator: output current against input and output, node capacitance
{transistor_header(folder)}vvdd vdd 0 {corner['vdd']}
vvss vss 0 0
iiref vdd iref 20u
vvgm vgm 0 {vgm_points[0]}
ven en 0 {corner['vdd']}
vhi hi 0 {corner['hi'] * corner['vdd']}
vvi ip in dc 0 ac 1
vvq qp qn dc 0
xcore vgm vss vdd en hi ip in qp qn tio_core
xbias vdd vss iref vbn ildo ibuf bias
xbuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn lobuf
xload lo_ip lo_in lo_qp lo_qn vss mixer_load
{wire_loads()}.control
set wr_singlescale
set wr_vecnames
{''.join(runs)}.endc
.end
""")
    log = ngspice(deck, folder)

    caps = {"cap_low": {}, "cap_high": {}}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in caps:
            caps[words[0]][int(words[1])] = float(words[2])
    parameters = {name: [] for name in NAMES + ["c_low", "c_high"]}
    worst_fit = 0.0
    for index, vgm in enumerate(vgm_points, start=1):
        for name in ("cap_low", "cap_high"):
            if index not in caps[name] or not caps[name][index] > 0:
                raise BenchError(f"integrator: no positive {name} at vgm {vgm:.3f} V")
        parameters["c_low"].append(caps["cap_low"][index])
        parameters["c_high"].append(caps["cap_high"][index])
        table = read_table(folder / f"integrator_{index}.txt", ["vin", "vout", "isink"])
        coefficients, error = fit(table["vin"] / vgm, table["vout"] / vgm, table["isink"])
        worst_fit = max(worst_fit, error)
        if coefficients[0] <= 0:
            raise BenchError(f"integrator: transfer slope {coefficients[0]:.3g} at vgm {vgm:.3f} V is not positive")
        parameters["gm"].append(coefficients[0] / vgm)
        for name, value in zip(NAMES[1:], coefficients[1:]):
            parameters[name].append(value / coefficients[0])
    if worst_fit > MAX_FIT_ERROR:
        raise BenchError(f"integrator: fit error {100 * worst_fit:.2g} % of full scale, limit {100 * MAX_FIT_ERROR:.2g} %")
    return parameters, worst_fit


def fit(x, y, current):
    inside = x ** 2 + y ** 2 <= FIT_RADIUS ** 2 + 1e-9
    if inside.sum() < 3 * len(TERMS):
        raise BenchError(f"integrator: {inside.sum()} points inside the fitted disc")
    basis = np.stack([x ** i * y ** j for i, j in TERMS], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis[inside], current[inside], rcond=None)
    residual = basis[inside] @ coefficients - current[inside]
    scale = np.abs(current[inside]).max()
    if scale <= 0:
        raise BenchError("integrator: no output current")
    return coefficients, float(np.abs(residual).max() / scale)


# MODEL RUNS

def model_card(path, corner, vgm_table, vgm_points, parameters):
    def points(name, values):
        return " ".join(f"{name}_{index}={value:.8g}" for index, value in enumerate(values, start=1))

    lines = [f".model regulator qosc_regulator vctrl_bottom={VCTRL_BOTTOM} vctrl_top={VCTRL_TOP}",
             f"+ {points('vgm', vgm_table)}",
             f".model integrator nauta_integrator vdd={corner['vdd']} swing={FIT_RADIUS}",
             f"+ {points('vgm', vgm_points)}"]
    for name in NAMES + ["c_low", "c_high"]:
        lines.append(f"+ {points(name, parameters[name])}")
    path.write_text("\n".join(lines) + "\n")


def small_signal_mhz(vgm, vgm_points, parameters, hi):
    gm = math.exp(np.interp(vgm, vgm_points, np.log(parameters["gm"])))
    cap = np.interp(vgm, vgm_points, parameters["c_high" if hi else "c_low"])
    return gm / (2 * math.pi * cap) / 1e6


def run_model(folder, corner, card, vctrl, estimate_mhz, name):
    # The loop starts from I at 0.3 V; the run is sized from the small-signal
    # frequency, which the swing can only raise.
    period = 1e-6 / estimate_mhz
    tstop = (2 * MODEL_CYCLES + 60) * period * 2
    tstep = period / 200
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* model run
vvctrl vctrl 0 {vctrl}
vhi hi 0 {corner['hi'] * corner['vdd']}
nregulator vctrl vgm regulator
nintegrator_i vq 0 vi vgm hi integrator
nintegrator_q 0 vi vq vgm hi integrator
.include {card}
.ic v(vi)=0.3 v(vq)=0
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
tran {tstep:.6g} {tstop:.6g} {tstop / 2:.6g} {tstep:.6g}
wrdata {name}.txt v(vi) v(vq) v(vgm)
.endc
.end
""")
    ngspice(deck, folder)
    record = folder / f"{name}.txt"
    wave = read_table(record, ["time", "v(vi)", "v(vq)", "v(vgm)"])
    try:
        result = quadrature(wave["time"], wave["v(vi)"], wave["v(vq)"], MODEL_CYCLES)
    except MeasureError as error:
        raise BenchError(f"model at vctrl {vctrl:.4f} V: {error}")
    if name.startswith("sweep"):
        record.unlink()
    return result["freq"] / 1e6, float(wave["v(vgm)"][-1])


def sweep(folder, corner, card, vgm_table, vgm_points, parameters):
    rows = []
    count = int(round((VCTRL_TOP - VCTRL_BOTTOM) / SWEEP_STEP)) + 1
    for index, vctrl in enumerate(np.linspace(VCTRL_BOTTOM, VCTRL_TOP, count)):
        vgm = np.interp(vctrl, np.linspace(VCTRL_BOTTOM, VCTRL_TOP, TABLE_POINTS), vgm_table)
        estimate = small_signal_mhz(vgm, vgm_points, parameters, corner["hi"])
        freq, vgm_model = run_model(folder, corner, card, vctrl, estimate, f"sweep_{index:02d}")
        rows.append((float(vctrl), vgm_model, freq))
    vctrl = np.array([row[0] for row in rows])
    freq = np.array([row[2] for row in rows])
    kvco = np.gradient(freq, vctrl)
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "range", "vctrl_v", "vgm_v", "freq_mhz", "kvco_mhz_per_v", "source"])
        for (v, vgm, f), k in zip(rows, kvco):
            writer.writerow([corner["name"], "high" if corner["hi"] else "low",
                             f"{v:.4f}", f"{vgm:.4f}", f"{f:.4f}", f"{k:.3f}", "model"])
    return vctrl, freq, kvco


def kvco_spread(vctrl, freq):
    low, high = KVCO_BAND_MHZ
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 4:
        raise BenchError(f"model sweep has {inside.sum()} points between {low} and {high} MHz")
    segments = np.diff(freq) / np.diff(vctrl)
    middle = 0.5 * (freq[1:] + freq[:-1])
    band = segments[(middle >= low) & (middle <= high)]
    mean = band.mean()
    return 100.0 * np.abs(band - mean).max() / mean


def centre_vctrl(vctrl, freq, target):
    if freq[-1] < target:
        return None
    if freq[0] > target:
        return float(vctrl[0])
    log_freq = np.log(freq)
    if np.any(np.diff(log_freq) <= 0):
        raise BenchError("model frequency does not rise with vctrl")
    return float(np.interp(math.log(target), log_freq, vctrl))


# TRANSISTORS
# The whole circuit as the tune bench builds it, at the model's centre vctrl,
# started by en. Its waveform at the mixer gates is kept for the datasheet.

def run_transistors(folder, corner, vctrl, model_mhz):
    period = 1e-6 / model_mhz
    tstop = T_ENABLE + TRANSISTOR_SETTLE + (TRANSISTOR_CYCLES + 12) * period
    tstep = period / 200
    deck = folder / "transistor.sp"
    deck.write_text(f"""* transistors: whole source at the model's centre vctrl
{transistor_header(folder)}.include {ROOT}/cells/qosc.spice
vvdd vdd 0 {corner['vdd']}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vctrl:.6f}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {corner['hi'] * corner['vdd']}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {corner['vdd']})
ren en_src en 200
xdut vdd 0 iref vctrl en hi lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load
.control
set wr_singlescale
set wr_vecnames
tran {tstep:.6g} {tstop:.6g} 0 {tstep:.6g}
let lo_i = v(lo_ip) - v(lo_in)
let lo_q = v(lo_qp) - v(lo_qn)
let en = v(en)
let vgm = v(xdut.vgm)
wrdata transistor_wave.txt lo_i lo_q en vgm
.endc
.end
""")
    ngspice(deck, folder)
    try:
        wave = read_wave(folder / "transistor_wave.txt", ("lo_i", "lo_q", "en", "vgm"))
        result = quadrature(wave["time"], wave["lo_i"], wave["lo_q"], TRANSISTOR_CYCLES,
                            T_ENABLE + TRANSISTOR_SETTLE)
    except MeasureError as error:
        raise BenchError(f"transistors at vctrl {vctrl:.4f} V: {error}")
    return result["freq"] / 1e6


# MAIN

def corner_settings():
    try:
        hi = environment_number("SIGNOFF_HI")
        vdd = environment_number("SIGNOFF_VDD")
    except MeasureError as error:
        raise BenchError(str(error))
    if hi not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_HI must be 0 or 1, not {hi}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set or not a folder")
    return {"name": os.environ.get("SIGNOFF_CORNER", "unknown"), "hi": int(hi), "vdd": vdd}, Path(folder)


def main():
    try:
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI} is missing or older than {SOURCE} (make model)")
        corner, folder = corner_settings()

        vgm_table = regulator(folder, corner)
        vgm_points = np.linspace(vgm_table[0], vgm_table[-1], TABLE_POINTS)
        parameters, fit_error = integrator(folder, corner, vgm_points)
        card = folder / "model_card.spice"
        model_card(card, corner, vgm_table, vgm_points, parameters)
        print(f"model: vgm {vgm_table[0]:.3f} to {vgm_table[-1]:.3f} V over the control range, "
              f"fit error {100 * fit_error:.2f} % of full scale")

        vctrl, freq, kvco = sweep(folder, corner, card, vgm_table, vgm_points, parameters)
        target = CENTRE_MHZ[corner["hi"]]
        centre = centre_vctrl(vctrl, freq, target)
        if centre is None:
            # Out of range: compare at the top, so that the top row still reads.
            print(f"model: {target:g} MHz lies above the top of the control range, compared at vctrl {VCTRL_TOP} V")
            centre = VCTRL_TOP
        vgm = float(np.interp(centre, np.linspace(VCTRL_BOTTOM, VCTRL_TOP, TABLE_POINTS), vgm_table))
        model_mhz, _ = run_model(folder, corner, card, centre,
                                 small_signal_mhz(vgm, vgm_points, parameters, corner["hi"]), "centre")
        transistor_mhz = run_transistors(folder, corner, centre, model_mhz)
    except BenchError as error:
        print(f"qosc.model_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"centre_vctrl_v = {centre:.5g}")
    print(f"model_freq_mhz = {model_mhz:.6g}")
    print(f"transistor_freq_mhz = {transistor_mhz:.6g}")
    print(f"freq_err_pct = {100 * abs(model_mhz / transistor_mhz - 1):.4g}")
    print(f"top_freq_mhz = {freq[-1]:.6g}")
    print(f"bottom_freq_mhz = {freq[0]:.6g}")
    print(f"fit_err_pct = {100 * fit_error:.4g}")
    if corner["hi"] == 1:
        try:
            print(f"kvco_spread_pct = {kvco_spread(vctrl, freq):.4g}")
        except BenchError as error:
            print(f"qosc.model_bench: error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
