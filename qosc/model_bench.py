import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from qosc.measure import MeasureError, environment_number, quadrature, read_wave, tone
from qosc.records import SWEEP_COLUMNS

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
TERMS = [(i, degree - i) for degree in (1, 3, 5, 7) for i in range(degree, -1, -1)]
NAMES = [f"p{i}{j}" for i, j in TERMS]
TRAJECTORY_SWING = 0.85
TRAJECTORY_CYCLES = 14
TRAJECTORY_MEASURED = 8

# The fit is worst in deep weak inversion (ss_cold at the bottom of the
# control range, where the current is exponential in the swing); a worse one
# means a broken sweep.
MAX_FIT_ERROR = 0.15

# Runs
MODEL_CYCLES = 30
TRANSISTOR_CYCLES = 20
TRANSISTOR_SETTLE = 0.15e-6
T_ENABLE = 20.05e-9


class BenchError(Exception):
    pass


class ModelMiss(BenchError):
    """The model ran but gave no steady oscillation."""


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
xdut vdd 0 iref vctrl en hi 0 lo_ip lo_in lo_qp lo_qn qosc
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
# output current over the whole swing.

def core_deck(folder, corner, vgm, title, control):
    return f"""* {title}
{transistor_header(folder)}vvdd vdd 0 {corner['vdd']}
vvss vss 0 0
iiref vdd iref 20u
vvgm vgm 0 {vgm}
ven en 0 {corner['vdd']}
vhi hi 0 {corner['hi'] * corner['vdd']}
vvi ip in dc 0 ac 1 sin(0 0 1e6 0 0 90)
vvq qp qn dc 0 sin(0 0 1e6 0 0 0)
xcore vgm vss vdd en hi ip in qp qn tio_core
xbias vdd vss iref vbn ildo ibuf vss vdd pdb enc bias
xbuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn vss pdb lobuf
xload lo_ip lo_in lo_qp lo_qn vss mixer_load
{wire_loads()}.control
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def integrator(folder, corner, vgm_points):
    runs = []
    for index, vgm in enumerate(vgm_points, start=1):
        span = GRID_SPAN * vgm
        step = GRID_STEP * vgm
        runs.append(f"""alter vvgm dc = {vgm}
dc vvq {-span} {span + step / 2} {step} vvi {-span} {span + step / 2} {step}
let isink = -2 * i(vvi)
let vin = v(qp) - v(qn)
let vout = v(ip) - v(in)
wrdata integrator_{index}.txt vin vout isink
destroy all
""")
        for hi in (0, 1):
            freq = CENTRE_MHZ[hi] * 1e6
            runs.append(f"""alter vhi dc = {hi * corner['vdd']}
op
ac lin 1 {freq} {freq}
let cap = -imag(2 * i(vvi)) / (2 * pi * {freq})
echo "small_signal_cap {index} {hi} $&cap"
destroy all
""")
        runs.append(f"alter vhi dc = {corner['hi'] * corner['vdd']}\n")
    deck = folder / "integrator.sp"
    deck.write_text(core_deck(folder, corner, vgm_points[0], "integrator: output current against input and output",
                              "".join(runs)))
    log = ngspice(deck, folder)

    small_signal = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "small_signal_cap":
            small_signal[int(words[1]), int(words[2])] = float(words[3])
    parameters = {name: [] for name in ["i_peak"] + NAMES}
    worst_fit = 0.0
    for index, vgm in enumerate(vgm_points, start=1):
        table = read_table(folder / f"integrator_{index}.txt", ["vin", "vout", "isink"])
        coefficients, peak, error = fit(table["vin"] / vgm, table["vout"] / vgm, table["isink"])
        worst_fit = max(worst_fit, error)
        parameters["i_peak"].append(peak)
        for name, value in zip(NAMES, coefficients):
            parameters[name].append(value / peak)
    if worst_fit > MAX_FIT_ERROR:
        raise BenchError(f"integrator: fit error {100 * worst_fit:.2g} % of full scale, limit {100 * MAX_FIT_ERROR:.2g} %")
    for hi in (0, 1):
        values = [small_signal.get((index, hi), 0.0) for index in range(1, len(vgm_points) + 1)]
        if not all(value > 0 for value in values):
            raise BenchError(f"integrator: no positive small-signal capacitance with hi {hi}: {values}")
        parameters["c_high" if hi else "c_low"] = values
    return parameters, worst_fit


# NODE CAPACITANCE
# The capacitance that sets the frequency is the one seen along the
# oscillation's own path. I and Q are driven in quadrature at a swing of
# TRAJECTORY_SWING vgm, near the frequency the fitted current gives, and the
# fundamental of the current that the fitted DC characteristic does not
# account for is read as the node capacitance. The AC capacitance at rest
# reads several percent off, because the input devices' channels and the
# junctions under the node change across the cycle. Only the range being run
# is read this way; the other range keeps its value at rest, which no run of
# this corner uses.

def static_current(parameters, index, x, y):
    peak = parameters["i_peak"][index]
    return peak * sum(parameters[name][index] * x ** i * y ** j for name, (i, j) in zip(NAMES, TERMS))


def capacitance(folder, corner, vgm_points, parameters):
    runs, plans = [], []
    hi = corner["hi"]
    name = "c_high" if hi else "c_low"
    for index, vgm in enumerate(vgm_points, start=1):
        amplitude = TRAJECTORY_SWING * vgm
        freq = 1e6 * estimate_mhz(vgm, vgm_points, parameters, hi)
        period = 1 / freq
        record = f"trajectory_{index}_{hi}.txt"
        plans.append((index, vgm, freq, record))
        runs.append(f"""alter vvgm dc = {vgm}
alter @vvi[sin] = [ 0 {amplitude:.6g} {freq:.6g} 0 0 90 ]
alter @vvq[sin] = [ 0 {amplitude:.6g} {freq:.6g} 0 0 0 ]
tran {period / 100:.6g} {TRAJECTORY_CYCLES * period:.6g} 0 {period / 100:.6g}
let vin = v(qp) - v(qn)
let vout = v(ip) - v(in)
let idelivered = 2 * i(vvi)
wrdata {record} vin vout idelivered
destroy all
""")
    deck = folder / "capacitance.sp"
    deck.write_text(core_deck(folder, corner, vgm_points[0], "capacitance: I and Q driven in quadrature",
                              "".join(runs)))
    ngspice(deck, folder)

    values = {name: []}
    for index, vgm, freq, record in plans:
        wave = read_table(folder / record, ["time", "vin", "vout", "idelivered"])
        t = wave["time"]
        t1 = TRAJECTORY_CYCLES / freq
        t0 = t1 - TRAJECTORY_MEASURED / freq
        rest = wave["idelivered"] + static_current(parameters, index - 1, wave["vin"] / vgm, wave["vout"] / vgm)
        admittance = tone(t, rest, freq, t0, t1) / tone(t, wave["vout"], freq, t0, t1)
        cap = -admittance.imag / (2 * math.pi * freq)
        if not cap > 0:
            raise BenchError(f"capacitance: {cap:.3g} F at vgm {vgm:.3f} V, hi {hi}")
        values[name].append(cap)
        print(f"model: node capacitance at vgm {vgm:.3f} V, hi {hi}: {1e12 * cap:.4g} pF on the path, "
              f"{1e12 * parameters[name][index - 1]:.4g} pF at rest")
    return values


def fit(x, y, current):
    inside = x ** 2 + y ** 2 <= FIT_RADIUS ** 2 + 1e-9
    if inside.sum() < 3 * len(TERMS):
        raise BenchError(f"integrator: {inside.sum()} points inside the fitted disc")
    basis = np.stack([x ** i * y ** j for i, j in TERMS], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis[inside], current[inside], rcond=None)
    residual = basis[inside] @ coefficients - current[inside]
    peak = np.abs(current[inside]).max()
    if peak <= 0:
        raise BenchError("integrator: no output current")
    return coefficients, float(peak), float(np.abs(residual).max() / peak)


# MODEL RUNS

def model_card(path, corner, vgm_table, vgm_points, parameters):
    def points(name, values):
        return " ".join(f"{name}_{index}={value:.8g}" for index, value in enumerate(values, start=1))

    lines = [f".model regulator qosc_regulator vctrl_bottom={VCTRL_BOTTOM} vctrl_top={VCTRL_TOP}",
             f"+ {points('vgm', vgm_table)}",
             f".model integrator nauta_integrator vdd={corner['vdd']} swing={FIT_RADIUS}",
             f"+ vgm_1={vgm_points[0]:.8g} vgm_6={vgm_points[-1]:.8g}"]
    for name in ["i_peak"] + NAMES + ["c_low", "c_high"]:
        lines.append(f"+ {points(name, parameters[name])}")
    path.write_text("\n".join(lines) + "\n")


def estimate_mhz(vgm, vgm_points, parameters, hi):
    # Peak current into the node capacitance over a swing of vgm
    peak = math.exp(np.interp(vgm, vgm_points, np.log(parameters["i_peak"])))
    cap = np.interp(vgm, vgm_points, parameters["c_high" if hi else "c_low"])
    return peak / (2 * math.pi * cap * vgm) / 1e6


def run_model(folder, corner, card, vctrl, guess_mhz, name):
    # The loop starts from I at 0.3 V. The run is sized from an estimate that
    # can be far off in weak inversion, so a run too short for the measured
    # cycles is repeated four times longer, up to three times.
    period = 1e-6 / guess_mhz
    for attempt in range(4):
        tstop = (2 * MODEL_CYCLES + 60) * period * 2
        tstep = period / 100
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
        if name.startswith("sweep"):
            record.unlink()
        try:
            result = quadrature(wave["time"], wave["v(vi)"], wave["v(vq)"], MODEL_CYCLES)
            return result["freq"] / 1e6, float(wave["v(vgm)"][-1])
        except MeasureError as error:
            failure = str(error)
            if not failure.startswith("no steady oscillation"):
                break
            period *= 4
    raise ModelMiss(f"model at vctrl {vctrl:.4f} V: {failure}")


def sweep(folder, corner, card, vgm_table, vgm_points, parameters):
    # A point where the model gives no steady oscillation is kept in the
    # record without a frequency, and the bench goes on.
    rows = []
    count = int(round((VCTRL_TOP - VCTRL_BOTTOM) / SWEEP_STEP)) + 1
    for index, vctrl in enumerate(np.linspace(VCTRL_BOTTOM, VCTRL_TOP, count)):
        vgm = float(np.interp(vctrl, np.linspace(VCTRL_BOTTOM, VCTRL_TOP, TABLE_POINTS), vgm_table))
        estimate = estimate_mhz(vgm, vgm_points, parameters, corner["hi"])
        try:
            freq, vgm = run_model(folder, corner, card, vctrl, estimate, f"sweep_{index:02d}")
        except ModelMiss as miss:
            print(f"model: sweep point missed, {miss}")
            freq = math.nan
        rows.append((float(vctrl), vgm, freq))
    vctrl = np.array([row[0] for row in rows])
    freq = np.array([row[2] for row in rows])
    kvco = np.gradient(freq, vctrl)
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SWEEP_COLUMNS)
        for (v, vgm, f), k in zip(rows, kvco):
            writer.writerow([corner["name"], "high" if corner["hi"] else "low", f"{v:.4f}", f"{vgm:.4f}",
                             "" if math.isnan(f) else f"{f:.4f}", "" if math.isnan(k) else f"{k:.3f}", "model"])
    return vctrl, freq, kvco


def kvco_spread(vctrl, freq):
    low, high = KVCO_BAND_MHZ
    known = ~np.isnan(freq)
    vctrl, freq = vctrl[known], freq[known]
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 4:
        raise BenchError(f"model sweep has {inside.sum()} points between {low} and {high} MHz")
    segments = np.diff(freq) / np.diff(vctrl)
    middle = 0.5 * (freq[1:] + freq[:-1])
    band = segments[(middle >= low) & (middle <= high)]
    mean = band.mean()
    return 100.0 * np.abs(band - mean).max() / mean


def centre_vctrl(vctrl, freq, target):
    known = ~np.isnan(freq)
    vctrl, freq = vctrl[known], freq[known]
    if len(freq) < 2:
        raise BenchError("fewer than two sweep points oscillate")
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
    tstop = T_ENABLE + TRANSISTOR_SETTLE + (TRANSISTOR_CYCLES + 6) * period
    tstep = period / 100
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
xdut vdd 0 iref vctrl en hi 0 lo_ip lo_in lo_qp lo_qn qosc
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
        parameters.update(capacitance(folder, corner, vgm_points, parameters))
        card = folder / "model_card.spice"
        model_card(card, corner, vgm_table, vgm_points, parameters)
        print(f"model: vgm {vgm_table[0]:.3f} to {vgm_table[-1]:.3f} V over the control range, "
              f"fit error {100 * fit_error:.2f} % of full scale")

        vctrl, freq, kvco = sweep(folder, corner, card, vgm_table, vgm_points, parameters)
        if math.isnan(freq[-1]):
            raise BenchError("the model does not oscillate at the top of the control range")
        target = CENTRE_MHZ[corner["hi"]]
        centre = centre_vctrl(vctrl, freq, target)
        if centre is None:
            # Out of range: compare at the top, so that the top row still reads.
            print(f"model: {target:g} MHz lies above the top of the control range, compared at vctrl {VCTRL_TOP} V")
            centre = VCTRL_TOP
        vgm = float(np.interp(centre, np.linspace(VCTRL_BOTTOM, VCTRL_TOP, TABLE_POINTS), vgm_table))
        model_mhz, _ = run_model(folder, corner, card, centre,
                                 estimate_mhz(vgm, vgm_points, parameters, corner["hi"]), "centre")
        transistor_mhz = run_transistors(folder, corner, centre, model_mhz)
    except BenchError as error:
        print(f"qosc.model_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"centre_vctrl_v = {centre:.5g}")
    print(f"model_freq_mhz = {model_mhz:.6g}")
    print(f"transistor_freq_mhz = {transistor_mhz:.6g}")
    print(f"freq_err_pct = {100 * abs(model_mhz / transistor_mhz - 1):.4g}")
    print(f"top_freq_mhz = {freq[-1]:.6g}")
    if not math.isnan(freq[0]):
        print(f"bottom_freq_mhz = {freq[0]:.6g}")
    print(f"fit_err_pct = {100 * fit_error:.4g}")
    if corner["hi"] == 1:
        # A model that does not span the band leaves the spread unmeasured,
        # which signoff prints; the figures above still stand.
        try:
            print(f"kvco_spread_pct = {kvco_spread(vctrl, freq):.4g}")
        except BenchError as error:
            print(f"model: no tuning gain spread, {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
