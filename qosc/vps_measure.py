import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from qosc.measure import (MIN_AMPLITUDE_V, MeasureError, clip, drift_pct, integral, mean, number, read_wave,
                          rising_crossings, tone, wrap_degrees)

STEP_DEG = 5.625
CODES = 64
SETTLE_S = 20e-9
END_TOLERANCE_S = 1e-12
MIN_IF_V = 1e-5
IF_COLUMNS = ("if_ps_i", "if_ps_q", "if_lo_i", "if_lo_q")


# FILES

def read_schedule(path):
    """Codes with their load times, and the stop time of the run, as the deck's echo lines give them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no schedule file")
    loads, stop = [], None
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{line_number}"
        tokens = line.split()
        if not tokens:
            continue
        if stop is not None:
            raise MeasureError(f"{where}: line after the stop time")
        if tokens[0] == "load" and len(tokens) == 3:
            code = number(tokens[1], where)
            if code != int(code) or not 0 <= code < CODES:
                raise MeasureError(f"{where}: code {tokens[1]} is not an integer from 0 to {CODES - 1}")
            loads.append((int(code), number(tokens[2], where)))
        elif tokens[0] == "stop" and len(tokens) == 2:
            stop = number(tokens[1], where)
        else:
            raise MeasureError(f"{where}: expected 'load CODE TIME' or 'stop TIME', found {line.strip()!r}")

    if not loads:
        raise MeasureError(f"{path}: no load line")
    if stop is None:
        raise MeasureError(f"{path}: no stop line, the schedule is cut short")
    codes = [code for code, _ in loads]
    if len(set(codes)) != len(codes):
        raise MeasureError(f"{path}: a code is loaded twice ({' '.join(map(str, codes))})")
    times = [time for _, time in loads] + [stop]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: load and stop times do not increase")
    return loads, stop


# ONE CODE

def code_window(t, vi, vps, cycles, start, stop, max_freq_drift_pct=0.2, max_amp_drift_pct=1.0,
                max_phase_drift_deg=0.2):
    """Phase of vps behind vi and both amplitudes over the last whole cycles of I before stop."""
    crossings = rising_crossings(t, vi)
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if len(crossings) < cycles + 2:
        raise MeasureError(f"too few cycles: {len(crossings)} rising crossings of I in the window, "
                           f"{cycles + 2} needed for {cycles} cycles")
    crossings = crossings[-1 - cycles:]
    t0, t1 = crossings[0], crossings[-1]
    freq = cycles / (t1 - t0)
    tone_i = tone(t, vi, freq, t0, t1)
    tone_ps = tone(t, vps, freq, t0, t1)
    if abs(tone_i) < MIN_AMPLITUDE_V or abs(tone_ps) < MIN_AMPLITUDE_V:
        raise MeasureError(
            f"no signal: fundamental of I {1e3 * abs(tone_i):.3g} mV, of ps {1e3 * abs(tone_ps):.3g} mV")

    # halves of the window
    half = cycles // 2
    halves = [(crossings[0], crossings[half]), (crossings[-1 - half], crossings[-1])]
    freqs = [half / (end - begin) for begin, end in halves]
    freq_drift = drift_pct(*freqs)
    if freq_drift > max_freq_drift_pct:
        raise MeasureError(
            f"frequency still drifts: {freq_drift:.3g} % between window halves, limit {max_freq_drift_pct} %")
    tones = [(tone(t, vi, f, *span), tone(t, vps, f, *span)) for f, span in zip(freqs, halves)]
    for name, index in (("I", 0), ("ps", 1)):
        amp_drift = drift_pct(abs(tones[0][index]), abs(tones[1][index]))
        if amp_drift > max_amp_drift_pct:
            raise MeasureError(
                f"amplitude of {name} still drifts: {amp_drift:.3g} % between window halves, "
                f"limit {max_amp_drift_pct} %")
    lags = [math.degrees(np.angle(tone_i / tone_ps)) for tone_i, tone_ps in tones]
    phase_drift = abs(wrap_degrees(lags[1] - lags[0]))
    if phase_drift > max_phase_drift_deg:
        raise MeasureError(
            f"phase still moves: {phase_drift:.3g} deg between window halves, limit {max_phase_drift_deg} deg")

    return {
        "t0": t0,
        "t1": t1,
        "freq": freq,
        "amp_i": abs(tone_i),
        "amp_ps": abs(tone_ps),
        "phase_deg": math.degrees(np.angle(tone_i / tone_ps)) % 360.0,
    }


# PHASE THROUGH THE MIXER

def mixer_phase(t, if_i, if_q, t0, t1):
    """Lag of the LO behind the RF tone as a passive mixer applies it, and the IF magnitude.

    if_i and if_q are the IF outputs of two mixers on the same LO, fed with RF
    tones at the LO frequency that lie in phase with I and 90 deg behind it.
    Their averages over whole cycles are cos and sin of the lag.
    """
    if not t1 > t0:
        raise MeasureError(f"empty window from {t0:g} to {t1:g} s")
    average_i = mean(t, if_i, t0, t1)
    average_q = mean(t, if_q, t0, t1)
    magnitude = math.hypot(average_i, average_q)
    if not magnitude > MIN_IF_V:
        raise MeasureError(f"no IF between {t0:.4g} and {t1:.4g} s: {1e6 * magnitude:.3g} uV")
    return math.degrees(math.atan2(average_q, average_i)) % 360.0, magnitude


def hann_mean(t, v, t0, t1):
    span, values = clip(t, v, t0, t1)
    weight = 1.0 - np.cos(2 * np.pi * (span - t0) / (t1 - t0))
    return integral(span, values * weight) / (t1 - t0)


def mixer_lag_difference(t, ifs, t0, t1):
    """Lag of ps behind lo_i as the mixer applies it.

    ifs holds the IF outputs of two mixer pairs, one on ps and one on lo_i,
    each fed with the same two RF tones, the second 90 deg behind the first.
    The tones sit off the free-running LO frequency, so both IFs turn at the
    difference and the angle between them is the lag.
    """
    if not t1 > t0:
        raise MeasureError(f"empty window from {t0:g} to {t1:g} s")

    # A plain mean over whole LO cycles keeps the sum products near twice the
    # LO frequency at about (f_rf - f_lo) / 2 f_lo of the IF, up to 0.7 deg
    # at 7.5 MHz apart. A Hann weight over the same cycles removes them.
    phasors = {}
    for pair in ("ps", "lo"):
        phasor = complex(hann_mean(t, ifs[f"if_{pair}_i"], t0, t1), hann_mean(t, ifs[f"if_{pair}_q"], t0, t1))
        if not abs(phasor) > MIN_IF_V:
            raise MeasureError(f"no IF from the {pair} mixers between {t0:.4g} and {t1:.4g} s: "
                               f"{1e6 * abs(phasor):.3g} uV")
        phasors[pair] = phasor
    return math.degrees(np.angle(phasors["ps"] / phasors["lo"])) % 360.0


# ALL CODES

def phase_errors(phases):
    """Errors against code * 5.625 deg, less their circular mean, which the
    input coupling and the phase shifter's own delay set for every code alike."""
    errors = {code: wrap_degrees(phase - code * STEP_DEG) for code, phase in phases.items()}
    offset = math.degrees(np.angle(np.mean([np.exp(1j * math.radians(error)) for error in errors.values()])))
    return {code: wrap_degrees(error - offset) for code, error in errors.items()}, offset


def cosim(wave, loads, stop, cycles, settle=SETTLE_S, **limits):
    t = wave["time"]
    if t[-1] < stop - END_TOLERANCE_S:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the run's stop time {stop:g} s")
    if loads[0][1] + settle <= t[0]:
        raise MeasureError(f"the first load at {loads[0][1]:g} s is before the record starts")

    results = {}
    stops = [time for _, time in loads[1:]] + [stop]
    for (code, load), end in zip(loads, stops):
        try:
            results[code] = code_window(t, wave["vi"], wave["vps"], cycles, load + settle, end, **limits)
            results[code]["mixer_deg"] = mixer_lag_difference(t, wave, results[code]["t0"], results[code]["t1"])
        except MeasureError as error:
            raise MeasureError(f"code {code}, window {1e9 * (load + settle):.4g} to {1e9 * end:.4g} ns: "
                               f"{error}") from None

    residuals, offset = phase_errors({code: result["phase_deg"] for code, result in results.items()})
    mixer_residuals, mixer_offset = phase_errors({code: result["mixer_deg"] for code, result in results.items()})

    out = {}
    for code, result in results.items():
        out[f"code{code}_phase_deg"] = result["phase_deg"]
        out[f"code{code}_err_deg"] = residuals[code]
        out[f"code{code}_amp_mv"] = 1e3 * result["amp_ps"]
        out[f"code{code}_mixer_deg"] = result["mixer_deg"]
        out[f"code{code}_mixer_err_deg"] = mixer_residuals[code]
    out["cosim_freq_mhz"] = np.mean([result["freq"] for result in results.values()]) / 1e6
    out["cosim_phase_offset_deg"] = offset
    out["cosim_phase_err_deg"] = max(abs(residual) for residual in residuals.values())
    out["cosim_mixer_offset_deg"] = mixer_offset
    out["cosim_mixer_phase_err_deg"] = max(abs(residual) for residual in mixer_residuals.values())
    out["cosim_amp_min_mv"] = 1e3 * min(result["amp_ps"] for result in results.values())
    if "vgm" in wave:
        levels = [mean(t, wave["vgm"], result["t0"], result["t1"]) for result in results.values()]
        out["cosim_vgm_drift_mv"] = 1e3 * (max(levels) - min(levels))
    return out


def cosim_figures(folder, cycles, settle, **limits):
    folder = Path(folder)
    wave = read_wave(folder / "wave.txt", ("vi", "vps", "vgm") + IF_COLUMNS)
    loads, stop = read_schedule(folder / "schedule.txt")
    return cosim(wave, loads, stop, cycles, settle, **limits)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qosc.vps_measure")
    parser.add_argument("bench", choices=("cosim",))
    parser.add_argument("--cycles", type=int, default=8, help="cycles measured in each code's window")
    parser.add_argument("--settle-ns", type=float, default=1e9 * SETTLE_S,
                        help="time from each load edge to the start of its window")
    parser.add_argument("--max-freq-drift-pct", type=float, default=0.2)
    parser.add_argument("--max-amp-drift-pct", type=float, default=1.0)
    parser.add_argument("--max-phase-drift-deg", type=float, default=0.2)
    args = parser.parse_args(argv)

    try:
        if args.cycles < 2:
            raise MeasureError(f"--cycles must be at least 2, not {args.cycles}")
        if not args.settle_ns >= 0:
            raise MeasureError(f"--settle-ns must not be negative, not {args.settle_ns}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        out = cosim_figures(folder, args.cycles, 1e-9 * args.settle_ns,
                            max_freq_drift_pct=args.max_freq_drift_pct,
                            max_amp_drift_pct=args.max_amp_drift_pct,
                            max_phase_drift_deg=args.max_phase_drift_deg)
    except MeasureError as error:
        print(f"qosc.vps_measure {args.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
