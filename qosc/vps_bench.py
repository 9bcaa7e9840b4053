import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from qosc.measure import MeasureError, environment_number, mean, read_wave, tone, wrap_degrees
from qosc.model_bench import BenchError, ngspice, transistor_header
from qosc.vps_measure import CODES, STEP_DEG, mixer_phase, phase_errors

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "vps.osdi"
SOURCE = ROOT / "model" / "vps.va"

# Transistor codes: the octants and the codes beside each sign change of an
# axis (I changes sign at 16 and 48, Q at 0 and 32). The four axis codes are
# the model's fit; the other codes are its comparison. The band ends and the
# mismatch samples run the octants alone.
OCTANTS = [0, 8, 16, 24, 32, 40, 48, 56]
BESIDE_SIGN_CHANGES = [1, 15, 17, 31, 33, 47, 49, 63]
AXIS_CODES = {"i_pos": 0, "q_pos": 16, "i_neg": 32, "q_neg": 48}
ALL_CODES = sorted(OCTANTS + BESIDE_SIGN_CHANGES)
BAND_ENDS_MHZ = (50, 400)

# Drive: differential peak amplitude behind about the followers' output
# resistance, at the followers' common mode, with the mixer's gates on each
# lo node. The amplitude rises over RAMP_S so that the coupling capacitors
# start charged to their mean. The rows run at the source's least (150 mV)
# and greatest (1 V) amplitude through the parameter drive_mv.
DRIVE_V = 0.150
DRIVE_CM_V = 1.1
SOURCE_OHM = 200
RAMP_S = 20e-9
FIRST_CODE_S = 30e-9
SETTLE_S = 20e-9
CYCLES = {50: 2, 75: 2, 300: 4, 400: 4}
POINTS_PER_CYCLE = 50

# RF tones of the measuring mixers: 100 mV about their 0.45 V channel level,
# one in phase with I and one 90 deg behind it
RF_CM_V = 0.45
RF_PEAK_V = 0.1
RF_OHM = 50

# Selects: the logic's outputs with real edges behind a gate's output resistance
EDGE_S = 0.1e-9
SELECT_OHM = 1000


# CODE TABLE
# The selects and signs come from the logic itself, simulated in Icarus.

def code_table(folder):
    vvp = folder / "phase_ctrl_table.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "phase_ctrl.sv"),
                               str(ROOT / "tb" / "phase_ctrl_table.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp failed: {run.stderr.strip()}")
    return parse_table(run.stdout)


def parse_table(text):
    """Selects and signs of every code, with the signed unit counts w_i and w_q."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        if (len(words) != 6 or not words[1].isdigit() or len(words[2]) != 32 or len(words[3]) != 32
                or len(words[4]) != 1 or len(words[5]) != 1 or any(set(word) - {"0", "1"} for word in words[2:])):
            raise BenchError(f"code table: unreadable line {line!r}")
        code = int(words[1])
        if code in table:
            raise BenchError(f"code table: code {code} given twice")
        i_sel = [int(bit) for bit in reversed(words[2])]
        q_sel = [int(bit) for bit in reversed(words[3])]
        i_neg, q_neg = int(words[4]), int(words[5])
        table[code] = {"isel": i_sel, "qsel": q_sel, "i_neg": i_neg, "q_neg": q_neg,
                       "w_i": sum(i_sel) * (-1 if i_neg else 1), "w_q": sum(q_sel) * (-1 if q_neg else 1)}
    if sorted(table) != list(range(CODES)):
        raise BenchError(f"code table: {len(table)} codes of {CODES}")
    return table


# TRANSISTORS

def select_sources(table, codes, starts, vdd):
    lines = []
    names = [f"isel{k}" for k in range(32)] + [f"qsel{k}" for k in range(32)] + ["i_neg", "q_neg"]
    for name in names:
        if name.startswith("isel"):
            levels = [table[code]["isel"][int(name[4:])] for code in codes]
        elif name.startswith("qsel"):
            levels = [table[code]["qsel"][int(name[4:])] for code in codes]
        else:
            levels = [table[code][name] for code in codes]
        points = [f"0 {levels[0] * vdd}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            if after != before:
                points.append(f"{start:.6g} {before * vdd} {start + EDGE_S:.6g} {after * vdd}")
        lines.append(f"v{name} {name}_drive 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_drive {name} {SELECT_OHM}")
    return "\n".join(lines) + "\n"


def transistor_run(folder, table, codes, freq, vdd, drive):
    period = 1 / freq
    cycles = CYCLES[round(freq / 1e6)]
    segment = SETTLE_S + cycles * period
    starts = [FIRST_CODE_S + index * segment for index in range(len(codes))]
    stop = starts[-1] + segment
    step = period / POINTS_PER_CYCLE
    ramp = f"(time < {RAMP_S} ? 0.5 * (1 - cos(pi * time / {RAMP_S})) : 1)"
    selects = " ".join([f"isel{k}" for k in range(32)] + [f"qsel{k}" for k in range(32)])
    deck = folder / "transistors.sp"
    deck.write_text(f"""* phase shifter on transistors at {freq / 1e6:g} MHz through {len(codes)} codes
{transistor_header(folder)}vvdd vdd 0 {vdd}
vvdd_d vdd_d 0 {vdd}
vpd pd 0 0
iiref vdd iref_ps 20u

* QUADRATURE DRIVE
* Q lags I, so the output lags I by the code's phase.
bip sip 0 v = {DRIVE_CM_V} + {drive / 2} * {ramp} * sin(2 * pi * {freq} * time)
bin sin 0 v = {DRIVE_CM_V} - {drive / 2} * {ramp} * sin(2 * pi * {freq} * time)
bqp sqp 0 v = {DRIVE_CM_V} - {drive / 2} * {ramp} * cos(2 * pi * {freq} * time)
bqn sqn 0 v = {DRIVE_CM_V} + {drive / 2} * {ramp} * cos(2 * pi * {freq} * time)
rip sip lo_ip {SOURCE_OHM}
rin sin lo_in {SOURCE_OHM}
rqp sqp lo_qp {SOURCE_OHM}
rqn sqn lo_qn {SOURCE_OHM}
xlo lo_ip lo_in lo_qp lo_qn 0 mixer_gates
vsense lo_ip lo_ip_pin 0

* SELECTS
{select_sources(table, codes, starts, vdd)}
.options klu
xdut vdd vdd_d 0 iref_ps pd lo_ip_pin lo_in lo_qp lo_qn ps_p ps_n i_neg q_neg {selects} vps

* MIXER LOAD
* The mixer's four switches on ps, as two single-balanced mixers whose RF
* tones lie in phase with I and 90 deg behind it
brfi rfi_src 0 v = {RF_CM_V} + {RF_PEAK_V} * sin(2 * pi * {freq} * time)
brfq rfq_src 0 v = {RF_CM_V} - {RF_PEAK_V} * cos(2 * pi * {freq} * time)
rrfi rfi_src rf_i {RF_OHM}
rrfq rfq_src rf_q {RF_OHM}
xmixi ps_p ps_n rf_i if_ip if_in 0 mixer_if
xmixq ps_p ps_n rf_q if_qp if_qn 0 mixer_if
cwp ps_p 0 20f
cwn ps_n 0 20f

.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let vps = v(ps_p) - v(ps_n)
let vi = v(lo_ip) - v(lo_in)
let iin = i(vsense)
let idd = -i(vvdd)
let vip = v(lo_ip)
let vcm = (v(ps_p) + v(ps_n)) / 2
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
wrdata transistors.txt vps vi vip vcm iin idd ifi ifq
.endc
.end
""")
    ngspice(deck, folder)
    try:
        wave = read_wave(folder / "transistors.txt", ("vps", "vi", "vip", "vcm", "iin", "idd", "ifi", "ifq"))
    except MeasureError as error:
        raise BenchError(str(error))
    if wave["time"][-1] < stop * 0.999:
        raise BenchError(f"transistors: the run ends at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave, starts, segment


def code_phase(time, output, reference, freq, t0, t1):
    """Output lag behind I in degrees, output amplitude, and the output as a complex tone against I."""
    reference = tone(time, reference, freq, t0, t1)
    output = tone(time, output, freq, t0, t1)
    if abs(reference) < 1e-3 or abs(output) < 1e-3:
        raise BenchError(f"no signal between {t0:.4g} and {t1:.4g} s")
    ratio = output / reference
    return -math.degrees(math.atan2(ratio.imag, ratio.real)), abs(output), ratio


def transistor_figures(wave, codes, starts, segment, freq):
    period = 1 / freq
    measured = {}
    settle_error = 0.0
    for code, start in zip(codes, starts):
        final = code_phase(wave["time"], wave["vps"], wave["vi"], freq, start + SETTLE_S, start + segment)
        early = code_phase(wave["time"], wave["vps"], wave["vi"], freq, start + SETTLE_S, start + SETTLE_S + period)
        last = code_phase(wave["time"], wave["vps"], wave["vi"], freq, start + segment - period, start + segment)
        settle_error = max(settle_error, abs(wrap_degrees(early[0] - last[0])))
        vin = tone(wave["time"], wave["vip"], freq, start + SETTLE_S, start + segment)
        current = tone(wave["time"], wave["iin"], freq, start + SETTLE_S, start + segment)
        try:
            mixer = mixer_phase(wave["time"], wave["ifi"], wave["ifq"], start + SETTLE_S, start + segment)
        except MeasureError as error:
            raise BenchError(f"code {code}: {error}")
        measured[code] = {"phase": final[0], "amp": final[1], "ratio": final[2], "mixer": mixer[0],
                          "cap": (current / vin).imag / (2 * math.pi * freq)}
    window = (starts[-1] + SETTLE_S, starts[-1] + segment)
    operating = {"power": mean(wave["time"], wave["idd"], *window),
                 "drive": abs(tone(wave["time"], wave["vi"], freq, *window)),
                 "vcm": mean(wave["time"], wave["vcm"], *window)}
    return measured, settle_error, operating


def flatness_db(amplitudes):
    average = float(np.mean(list(amplitudes.values())))
    return max(abs(20 * math.log10(amplitude / average)) for amplitude in amplitudes.values())


# MODEL
# The gain and phase of one unit, per axis and sign, from the axis codes:
# g (1 + j w tau) is the output for one unit over the axis input.

def fit(measured, table, freq):
    parameters = {}
    omega = 2 * math.pi * freq
    for name, code in AXIS_CODES.items():
        axis = name[0]
        weight = table[code][f"w_{axis}"]
        other = table[code]["w_q" if axis == "i" else "w_i"]
        if other != 0 or abs(weight) != 32:
            raise BenchError(f"fit: code {code} is not a single full axis ({table[code]['w_i']}, {table[code]['w_q']})")
        # Q lags I by 90 deg in the drive, so the Q unit is read against Q
        unit = measured[code]["ratio"] / weight * (1 if axis == "i" else 1j)
        parameters[f"g_{name}"] = unit.real
        parameters[f"tau_{name}"] = unit.imag / unit.real / omega
    return parameters


def model_run(folder, table, parameters, freq, drive, vcm):
    period = 1 / freq
    cycles = 4
    start = 2 * period
    step = period / POINTS_PER_CYCLE
    card = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    instances = "\n".join(f"nm{code} ip in qp qn p{code} n{code} code{code}\n"
                          f".model code{code} vps_model w_i={table[code]['w_i']} w_q={table[code]['w_q']} {card} "
                          f"vcm={vcm}" for code in range(CODES))
    outputs = " ".join(f"o{code}" for code in range(CODES))
    lets = "\n".join(f"let o{code} = v(p{code}) - v(n{code})" for code in range(CODES))
    deck = folder / "model.sp"
    deck.write_text(f"""* phase shifter model at {freq / 1e6:g} MHz, every code
vip ip 0 sin(0 {drive / 2:.6g} {freq})
vin in 0 sin(0 {-drive / 2:.6g} {freq})
vqp qp 0 sin(0 {-drive / 2:.6g} {freq} 0 0 90)
vqn qn 0 sin(0 {drive / 2:.6g} {freq} 0 0 90)
{instances}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
tran {step:.6g} {start + cycles * period:.6g} 0 {step:.6g}
let vi = v(ip) - v(in)
{lets}
wrdata model.txt vi {outputs}
.endc
.end
""")
    ngspice(deck, folder)
    names = ["vi"] + [f"o{code}" for code in range(CODES)]
    try:
        wave = read_wave(folder / "model.txt", names)
    except MeasureError as error:
        raise BenchError(str(error))
    phases, amplitudes = {}, {}
    for code in range(CODES):
        phases[code], amplitudes[code], _ = code_phase(wave["time"], wave[f"o{code}"], wave["vi"], freq,
                                                       start, start + cycles * period)
    return phases, amplitudes


# MAIN

def settings():
    try:
        freq_mhz = environment_number("SIGNOFF_FREQ_MHZ")
        vdd = environment_number("SIGNOFF_VDD")
    except MeasureError as error:
        raise BenchError(str(error))
    if round(freq_mhz) not in CYCLES or freq_mhz != round(freq_mhz):
        raise BenchError(f"SIGNOFF_FREQ_MHZ must be one of {sorted(CYCLES)}, not {freq_mhz:g}")
    drive = DRIVE_V
    if "SIGNOFF_DRIVE_MV" in os.environ:
        try:
            drive = environment_number("SIGNOFF_DRIVE_MV") / 1e3
        except MeasureError as error:
            raise BenchError(str(error))
        if not 0 < drive < 2:
            raise BenchError(f"SIGNOFF_DRIVE_MV must lie between 0 and 2000, not {1e3 * drive:g}")
    octants = round(freq_mhz) in BAND_ENDS_MHZ
    if "SIGNOFF_OCTANTS" in os.environ:
        # signoff passes an at value as a float, so 1.0 stands for 1
        flag = os.environ["SIGNOFF_OCTANTS"].strip()
        if flag not in ("0", "1", "0.0", "1.0"):
            raise BenchError(f"SIGNOFF_OCTANTS must be 0 or 1, not {flag!r}")
        octants = octants or flag.startswith("1")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set or not a folder")
    return freq_mhz * 1e6, vdd, drive, OCTANTS if octants else ALL_CODES, Path(folder)


def main():
    try:
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI} is missing or older than {SOURCE} (make model)")
        freq, vdd, drive, codes, folder = settings()
        table = code_table(folder)
        wave, starts, segment = transistor_run(folder, table, codes, freq, vdd, drive)
        measured, settle_error, operating = transistor_figures(wave, codes, starts, segment, freq)
        parameters = fit(measured, table, freq)
        phases, amplitudes = model_run(folder, table, parameters, freq, operating["drive"], operating["vcm"])
    except BenchError as error:
        print(f"qosc.vps_bench: error: {error}", file=sys.stderr)
        return 1

    transistor_errors, offset = phase_errors({code: value["phase"] for code, value in measured.items()})
    mixer_errors, mixer_offset = phase_errors({code: value["mixer"] for code, value in measured.items()})
    transistor_amps = {code: value["amp"] for code, value in measured.items()}
    model_errors, _ = phase_errors(phases)
    compared = [code for code in codes if code not in AXIS_CODES.values()]
    agreement = max(abs(wrap_degrees(phases[code] - measured[code]["phase"])) for code in compared)

    # Per-code record for the datasheet's plot
    with open(folder / "codes.txt", "w") as handle:
        handle.write("code model_lag_deg model_err_deg model_amp_mv transistor\n")
        for code in range(CODES):
            handle.write(f"{code} {phases[code]:.5f} {model_errors[code]:.5f} {1e3 * amplitudes[code]:.4f} "
                         f"{int(code in measured)}\n")
    with open(folder / "transistor_codes.txt", "w") as handle:
        handle.write("code lag_deg err_deg amp_mv mixer_lag_deg mixer_err_deg\n")
        for code in codes:
            handle.write(f"{code} {measured[code]['phase']:.5f} {transistor_errors[code]:.5f} "
                         f"{1e3 * measured[code]['amp']:.4f} {measured[code]['mixer']:.5f} "
                         f"{mixer_errors[code]:.5f}\n")

    for code in codes:
        print(f"vps: code {code:2d} lag {measured[code]['phase']:8.3f} deg, error {transistor_errors[code]:7.3f} deg, "
              f"mixer {mixer_errors[code]:7.3f} deg, amplitude {1e3 * measured[code]['amp']:7.2f} mV, "
              f"model {phases[code]:8.3f} deg {1e3 * amplitudes[code]:7.2f} mV")
    print(f"phase_err_deg = {max(abs(e) for e in transistor_errors.values()):.4g}")
    print(f"offset_deg = {offset:.4g}")
    print(f"mixer_err_deg = {max(abs(e) for e in mixer_errors.values()):.4g}")
    print(f"mixer_offset_deg = {mixer_offset:.4g}")
    print(f"amp_dev_db = {flatness_db(transistor_amps):.4g}")
    print(f"amp_min_mv = {1e3 * min(transistor_amps.values()):.5g}")
    print(f"settle_err_deg = {settle_error:.4g}")
    print(f"power_mw = {1e3 * operating['power'] * vdd:.4g}")
    print(f"drive_mv = {1e3 * operating['drive']:.5g}")
    print(f"codes = {len(codes)}")
    print(f"input_cap_ff = {1e15 * max(value['cap'] for value in measured.values()):.4g}")
    print(f"model_phase_err_deg = {max(abs(e) for e in model_errors.values()):.4g}")
    print(f"model_amp_dev_db = {flatness_db(amplitudes):.4g}")
    print(f"model_amp_min_mv = {1e3 * min(amplitudes.values()):.5g}")
    print(f"model_agree_deg = {agreement:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
