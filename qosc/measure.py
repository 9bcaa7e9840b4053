import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

QUAD_TARGET_MHZ = {0: 75.0, 1: 300.0}
BAND_END_SCALE = {-1.0: 2 / 3, 0.0: 1.0, 1.0: 4 / 3}     # bottom, centre and top of each range
MIN_ROWS = 10
MIN_AMPLITUDE_V = 1e-3
STARTUP_FRACTION = 0.9
WAKE_BAND = 0.01
POWER_DOWN_WINDOW_S = 0.2e-6
SETTLE_S = 0.15e-6
EDGE_GUARD_S = 1e-9
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


# FILES

def number(token, where):
    if NUMBER.fullmatch(token) and math.isfinite(float(token)):
        return float(token)
    if NOT_FINITE.fullmatch(token) or NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: NaN or infinite value {token!r}")
    raise MeasureError(f"{where}: non-numeric field {token!r}")


def read_wave(path, names=("vi", "vq", "vgm")):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path}: empty waveform file")

    # A file cut off while written can end in a shortened number that still parses.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line has no end")
    lines = text.rstrip().splitlines()

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (has {' '.join(header)})")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} fields, expected {len(header)}")
        rows.append([number(token, f"{path}:{line_number}") for token in tokens])
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")

    wave = {"time": time}
    for name in names:
        wave[name] = data[:, header.index(name)]
    return wave


def read_enable(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no enable time file")
    tokens = path.read_text().split()
    if len(tokens) != 1:
        raise MeasureError(f"{path}: expected a single number, found {len(tokens)} fields")
    return number(tokens[0], path)


EVENTS = ("enable", "pd_rise", "en_fall", "pd_fall", "en_rise", "misuse")


def read_events(path, names=EVENTS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no events file")
    tokens = path.read_text().split()
    if len(tokens) % 2:
        raise MeasureError(f"{path}: names and values do not pair up")
    events = {}
    for name, value in zip(tokens[::2], tokens[1::2]):
        if name in events:
            raise MeasureError(f"{path}: event {name} given twice")
        events[name] = number(value, f"{path}: {name}")
    missing = [name for name in names if name not in events]
    if missing:
        raise MeasureError(f"{path}: missing event {', '.join(missing)}")
    return events


# WAVEFORM ARITHMETIC

def rising_crossings(t, v):
    below = v[:-1] < 0
    above = v[1:] >= 0
    k = np.nonzero(below & above)[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_window(t, v, cycles, start=None, stop=None):
    crossings = rising_crossings(t, v)
    if start is not None:
        crossings = crossings[crossings > start]
    if stop is not None:
        crossings = crossings[crossings < stop]
    if len(crossings) < cycles + 2:
        raise MeasureError(
            f"no steady oscillation: {len(crossings)} rising crossings of I after enable, "
            f"{cycles + 2} needed for {cycles} cycles")
    return crossings[-1 - cycles], crossings[-1]


def clip(t, v, t0, t1):
    inside = (t > t0) & (t < t1)
    span = np.concatenate(([t0], t[inside], [t1]))
    return span, np.interp(span, t, v)


def integral(t, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def tone(t, v, freq, t0=None, t1=None):
    """Complex peak amplitude of the fundamental, a * exp(j phase) for a * cos(w t + phase)."""
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    span, values = clip(t, v, t0, t1)
    rotation = np.exp(-2j * np.pi * freq * (span - t0))
    return 2 * integral(span, values * rotation) / (t1 - t0)


def mean(t, v, t0, t1):
    span, values = clip(t, v, t0, t1)
    return integral(span, values) / (t1 - t0)


def drift(t, v, t0, t1, cycles):
    """Change of the cycle mean from the first to the last cycle of the window.

    vgm carries a ripple at twice the oscillation frequency from the inverters'
    crossover current, so the peak-to-peak swing would report ripple as drift.
    """
    period = (t1 - t0) / cycles
    return abs(mean(t, v, t1 - period, t1) - mean(t, v, t0, t0 + period))


def wrap_degrees(angle):
    return 180.0 - (180.0 - angle) % 360.0


def imbalance_pct(amp_i, amp_q):
    return 100.0 * (max(amp_i, amp_q) / min(amp_i, amp_q) - 1.0)


def drift_pct(first, second):
    return 100.0 * abs(second / first - 1.0)


# MEASUREMENTS

def quadrature(t, vi, vq, cycles, start=None, max_freq_drift_pct=0.2, max_amp_drift_pct=1.0,
               stop=None):
    t0, t1 = cycle_window(t, vi, cycles, start, stop)
    freq = cycles / (t1 - t0)
    tone_i = tone(t, vi, freq, t0, t1)
    tone_q = tone(t, vq, freq, t0, t1)
    amp_i, amp_q = abs(tone_i), abs(tone_q)
    if min(amp_i, amp_q) < MIN_AMPLITUDE_V:
        raise MeasureError(
            f"no oscillation: fundamental of I {1e3 * amp_i:.3g} mV, of Q {1e3 * amp_q:.3g} mV")

    # halves of the window
    crossings = rising_crossings(t, vi)
    crossings = crossings[(crossings >= t0) & (crossings <= t1)]
    half = cycles // 2
    first = (crossings[0], crossings[half])
    second = (crossings[-1 - half], crossings[-1])
    freq_first = half / (first[1] - first[0])
    freq_second = half / (second[1] - second[0])
    freq_drift = drift_pct(freq_first, freq_second)
    if freq_drift > max_freq_drift_pct:
        raise MeasureError(
            f"frequency still drifts: {freq_drift:.3g} % between window halves, "
            f"limit {max_freq_drift_pct} %")
    for name, v in (("I", vi), ("Q", vq)):
        amp_first = abs(tone(t, v, freq_first, *first))
        amp_second = abs(tone(t, v, freq_second, *second))
        amp_drift = drift_pct(amp_first, amp_second)
        if amp_drift > max_amp_drift_pct:
            raise MeasureError(
                f"amplitude of {name} still drifts: {amp_drift:.3g} % between window halves, "
                f"limit {max_amp_drift_pct} %")

    phase = wrap_degrees(math.degrees(np.angle(tone_i) - np.angle(tone_q)))
    return {
        "t0": t0,
        "t1": t1,
        "freq": freq,
        "amp_i": amp_i,
        "amp_q": amp_q,
        "phase_deg": phase,
    }


def startup_cycles(t, v, t_enable, freq, amplitude, t_end=None, fraction=STARTUP_FRACTION):
    # The envelope is the fundamental of each period from enable, placed at the period's
    # centre. Peaks would read low on a clipped output and never reach the threshold.
    t_end = t[-1] if t_end is None else t_end
    period = 1.0 / freq
    count = int((t_end - t_enable) / period)
    if count < 2:
        raise MeasureError("fewer than two whole cycles between enable and the end of the window")
    starts = t_enable + period * np.arange(count)
    envelope = np.array([abs(tone(t, v, freq, start, start + period)) for start in starts])
    threshold = fraction * amplitude

    low = np.nonzero(envelope < threshold)[0]
    if len(low) == 0:
        return 0.0
    k = low[-1]
    if k == count - 1:
        raise MeasureError("envelope is still below the start-up threshold at the end of the record")
    share = (threshold - envelope[k]) / (envelope[k + 1] - envelope[k])
    return k + 0.5 + share


def settling_time(t, v, t_from, t_to, band, window):
    """Time from t_from until v stays within band (a fraction) of its mean over the last window before t_to."""
    final = mean(t, v, t_to - window, t_to)
    middle = t_to - window / 2
    change = abs(mean(t, v, middle, t_to) - mean(t, v, t_to - window, middle))
    if change > band / 4 * abs(final):
        raise MeasureError(f"not settled: {change:.3g} of change over the final window before {t_to:g} s")
    inside = (t >= t_from) & (t <= t_to)
    outside = np.nonzero(inside & (np.abs(v - final) > band * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = t[outside[-1]]
    if last >= t_to - window:
        raise MeasureError(
            f"not settled within {band:.0%} of {final:.4g} before {t_to:g} s (last outside at {last:g} s)")
    return last - t_from


def power_down(wave, events, cycles, window=POWER_DOWN_WINDOW_S, settle=SETTLE_S,
               max_freq_drift_pct=0.2, max_amp_drift_pct=1.0):
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    order = [events[name] for name in ("enable", "pd_rise", "en_fall", "pd_fall", "en_rise")]
    if any(later <= earlier for earlier, later in zip(order, order[1:])) or order[-1] >= t[-1]:
        raise MeasureError(f"events out of order or past the record: {order}")
    misuse = events["misuse"] != 0
    if events["pd_fall"] - events["pd_rise"] < window or events["en_rise"] - events["pd_fall"] < 2 * window:
        raise MeasureError("power-down or wake stretch shorter than its measuring windows")

    # fresh start, before pd rises
    fresh = quadrature(t, vi, vq, cycles, events["enable"] + settle, max_freq_drift_pct, max_amp_drift_pct,
                       stop=events["pd_rise"])
    out = {"freq_mhz": fresh["freq"] / 1e6, "amp_mv": 1e3 * min(fresh["amp_i"], fresh["amp_q"])}

    # current drawn at the end of power-down
    # Windows end a little before the next edge, which the interpolation would reach.
    pd_end = events["pd_fall"] - EDGE_GUARD_S
    wake_end = events["en_rise"] - EDGE_GUARD_S
    out["pd_current_ua"] = 1e6 * mean(t, wave["ipin"], pd_end - window, pd_end)

    # wake, and the current with en low once vgm has settled
    out["wake_time_us"] = 1e6 * settling_time(t, wave["vgm"], events["pd_fall"], wake_end, WAKE_BAND, window)
    if not misuse:
        out["en_low_current_ma"] = 1e3 * mean(t, wave["ipin"], wake_end - window, wake_end)

    # restart, against the fresh start
    restart_from = events["pd_fall"] if misuse else events["en_rise"]
    again = quadrature(t, vi, vq, cycles, restart_from + settle, max_freq_drift_pct, max_amp_drift_pct)
    out["mode_freq_err_pct"] = 100.0 * abs(again["freq"] / fresh["freq"] - 1.0)
    out["mode_amp_err_pct"] = max(drift_pct(fresh[name], again[name]) for name in ("amp_i", "amp_q"))
    out["vgm_drift_mv"] = 1e3 * max(drift(t, wave["vgm"], result["t0"], result["t1"], cycles)
                                    for result in (fresh, again))
    return out


# COMMAND LINE

def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    return number(text.strip(), name)


def quad_target_mhz():
    hi = environment_number("SIGNOFF_HI")
    if hi not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_HI must be 0 or 1, not {os.environ['SIGNOFF_HI']}")
    band_end = environment_number("SIGNOFF_BAND_END") if "SIGNOFF_BAND_END" in os.environ else 0.0
    if band_end not in BAND_END_SCALE:
        raise MeasureError(f"SIGNOFF_BAND_END must be -1, 0 or 1, not {os.environ['SIGNOFF_BAND_END']}")
    return QUAD_TARGET_MHZ[int(hi)] * BAND_END_SCALE[band_end]


def figures(bench, folder, cycles, max_freq_drift_pct, max_amp_drift_pct):
    folder = Path(folder)
    names = ("vi", "vq", "vgm", "ivdd") if bench == "tune" else ("vi", "vq", "vgm")
    if bench == "quad":
        target = quad_target_mhz()
    else:
        vdd = environment_number("SIGNOFF_VDD")
        if vdd <= 0:
            raise MeasureError(f"SIGNOFF_VDD must be positive, not {vdd}")

    wave = read_wave(folder / "wave.txt", names)
    t_enable = read_enable(folder / "enable.txt")
    t = wave["time"]
    if not t[0] <= t_enable < t[-1]:
        raise MeasureError(f"enable time {t_enable:g} s is outside the record")

    result = quadrature(t, wave["vi"], wave["vq"], cycles, t_enable,
                        max_freq_drift_pct, max_amp_drift_pct)
    t0, t1, freq = result["t0"], result["t1"], result["freq"]
    amp_i, amp_q = result["amp_i"], result["amp_q"]

    out = {"freq_mhz": freq / 1e6}
    if bench == "quad":
        out["freq_err_pct"] = 100.0 * abs(freq / 1e6 / target - 1.0)
        out["phase_deg"] = result["phase_deg"]
        out["phase_err_deg"] = abs(result["phase_deg"] - 90.0)
    out["amp_mv"] = 1e3 * min(amp_i, amp_q)
    out["amp_imb_pct"] = imbalance_pct(amp_i, amp_q)
    out["vgm_drift_mv"] = 1e3 * drift(t, wave["vgm"], t0, t1, cycles)
    if bench == "tune":
        out["startup_cycles"] = max(
            startup_cycles(t, wave["vi"], t_enable, freq, amp_i, t1),
            startup_cycles(t, wave["vq"], t_enable, freq, amp_q, t1))
        current = mean(t, wave["ivdd"], t0, t1)
        if current <= 0:
            raise MeasureError(f"mean ivdd is {current:.3g} A, it must be positive when drawn")
        out["power_mw"] = 1e3 * vdd * current
    return out


def power_down_figures(folder, cycles, max_freq_drift_pct, max_amp_drift_pct):
    folder = Path(folder)
    wave = read_wave(folder / "wave.txt", ("vi", "vq", "vgm", "ipin"))
    events = read_events(folder / "events.txt")
    return power_down(wave, events, cycles, max_freq_drift_pct=max_freq_drift_pct,
                      max_amp_drift_pct=max_amp_drift_pct)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qosc.measure")
    parser.add_argument("bench", choices=("quad", "tune", "pdown"))
    parser.add_argument("--cycles", type=int, help="cycles measured (20 for quad, 60 for tune, 30 for pdown)")
    parser.add_argument("--max-freq-drift-pct", type=float, default=0.2)
    parser.add_argument("--max-amp-drift-pct", type=float, default=1.0)
    args = parser.parse_args(argv)
    cycles = {"quad": 20, "tune": 60, "pdown": 30}[args.bench] if args.cycles is None else args.cycles

    try:
        if cycles < 2:
            raise MeasureError(f"--cycles must be at least 2, not {cycles}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        if args.bench == "pdown":
            out = power_down_figures(folder, cycles, args.max_freq_drift_pct, args.max_amp_drift_pct)
        else:
            out = figures(args.bench, folder, cycles, args.max_freq_drift_pct, args.max_amp_drift_pct)
    except MeasureError as error:
        print(f"qosc.measure {args.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
