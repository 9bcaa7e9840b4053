import sys
from pathlib import Path

import numpy as np


def time_axis(t_stop, step, seed):
    # Steps vary from 0.3 to 1.7 times the mean, as a simulator's own time steps do.
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(t_stop / (0.3 * step)) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < t_stop]


def oscillator(freq=75e6, phase_deg=90.0, amp_i=0.3, amp_q=0.3, cycles=40, t_enable=20e-9,
               points=150, seed=1, startup_tau_cycles=None, chirp=0.0, growth=0.0,
               offset=0.0, vgm=0.9, vgm_slope=0.0, ivdd=2e-3):
    period = 1.0 / freq
    t = time_axis(t_enable + (cycles + 0.3) * period, period / points, seed)
    tau = np.clip(t - t_enable, 0.0, None)
    running = t >= t_enable

    # phase and envelope after enable
    length = cycles * period
    angle = 2 * np.pi * freq * (tau + 0.5 * chirp * tau**2 / length)
    envelope = 1.0 + growth * tau / length
    if startup_tau_cycles is not None:
        envelope = envelope * (1.0 - np.exp(-tau / (startup_tau_cycles * period)))
    lag = np.radians(phase_deg)

    # clamped before enable
    vi = np.where(running, -amp_i * envelope * np.cos(angle), -amp_i) + offset
    vq = np.where(running, -amp_q * envelope * np.cos(angle - lag), 0.0) - offset
    columns = {
        "vi": vi,
        "vq": vq,
        "vgm": vgm + vgm_slope * t,
        "ivdd": ivdd * (1.0 + 0.1 * np.sin(2 * angle)),
    }
    return {"time": t, "columns": columns, "enable": t_enable}


POWER_DOWN_EVENTS = dict(enable=20.05e-9, pd_rise=0.30005e-6, en_fall=0.50005e-6, pd_fall=1.30005e-6,
                         en_rise=3.30005e-6)


def power_down(freq=300e6, amp=0.4, restart_freq=1.0, restart_amp_i=1.0, restart_amp_q=1.0,
               vgm=1.0, wake_tau=0.1e-6, run_current=4e-3, pd_current=0.5e-6, en_low_current=5e-3,
               misuse=False, points=60, seed=5, stretch=1.0):
    """Fresh start, power-down, wake and restart, as the pdown bench records them.

    stretch lengthens both oscillating stretches as the bench does for a source
    below 300 MHz, and moves every later event by as much.
    """
    shift = 0.13e-6 * (stretch - 1.0)
    events = {name: time + (shift if name != "enable" else 0.0) for name, time in POWER_DOWN_EVENTS.items()}
    t_end = events["en_rise"] + 0.15e-6 + 36 * stretch / 300e6
    t = time_axis(t_end, 1 / (freq * points), seed)
    restart = events["pd_fall"] if misuse else events["en_rise"]

    # two stretches of oscillation, each starting at its own enable
    first = (t >= events["enable"]) & (t < events["pd_rise"])
    second = t >= restart
    angle_first = 2 * np.pi * freq * (t - events["enable"])
    angle_second = 2 * np.pi * freq * restart_freq * (t - restart)
    vi = np.where(first, -amp * np.cos(angle_first), 0.0)
    vq = np.where(first, -amp * np.cos(angle_first - np.pi / 2), 0.0)
    vi = np.where(second, -amp * restart_amp_i * np.cos(angle_second), vi)
    vq = np.where(second, -amp * restart_amp_q * np.cos(angle_second - np.pi / 2), vq)

    # vgm falls to zero in power-down and comes back exponentially
    waking = np.clip(t - events["pd_fall"], 0.0, None)
    powered = (t < events["pd_rise"]) | (t >= events["pd_fall"])
    supply = np.where(t < events["pd_rise"], vgm, vgm * (1.0 - np.exp(-waking / wake_tau)))
    supply = np.where(powered, supply, 0.0)

    current = np.full_like(t, run_current)
    current = np.where((t >= events["pd_rise"]) & (t < events["pd_fall"]), pd_current, current)
    if not misuse:
        current = np.where((t >= events["pd_fall"]) & (t < events["en_rise"]), en_low_current, current)
    columns = {"vi": vi, "vq": vq, "vgm": supply, "ipin": current}
    events["misuse"] = 1 if misuse else 0
    return {"time": t, "columns": columns, "events": events}


def write_power_down(folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_wave(folder / "wave.txt", case["time"], case["columns"])
    # Same layout as the deck's echo: names and values on one line
    text = " ".join(f"{name} {value:.6E}" for name, value in case["events"].items())
    (folder / "events.txt").write_text(text + "\n")


COSIM_LOADS = ((5, 170e-9), (22, 230e-9), (39, 290e-9), (56, 350e-9))
COSIM_STOP = 410e-9


def phase_shifter(freq=292.7e6, amp_i=0.74, amp_ps=0.35, loads=COSIM_LOADS, stop=COSIM_STOP, offset_deg=-0.4,
                  errors_deg=None, gains=None, carried=None, drift_deg=0.0, vgm=1.0, mixer_errors_deg=None,
                  rf_freq=300e6, if_gain=0.02, points=100, seed=6):
    """I, the phase shifter's output and the measuring mixers' IFs through a schedule of codes, as the cosim
    bench records them.

    Each code's output lags I by code * 5.625 deg plus the offset and its own
    error, from 1 ns after its load edge. carried replaces the codes that the
    output follows, while the schedule keeps the loaded ones. The mixer on ps
    lags the output's fundamental by the code's mixer error, and each mixer's
    IF is its conductance, an odd function of its LO, times an RF tone at
    rf_freq, with LO feedthrough.
    """
    t = time_axis(stop, 1.0 / (freq * points), seed)
    t = np.append(t[t < stop - 0.1 / (freq * points)], stop)
    codes = [code for code, _ in loads] if carried is None else list(carried)
    errors = [0.0] * len(loads) if errors_deg is None else list(errors_deg)
    mixer_errors = [0.0] * len(loads) if mixer_errors_deg is None else list(mixer_errors_deg)
    gains = [1.0] * len(loads) if gains is None else list(gains)

    # reset code 0 until the first load
    lag = np.full_like(t, np.radians(offset_deg))
    mixer_lag = lag.copy()
    amplitude = np.full_like(t, amp_ps)
    starts = [load + 1e-9 for _, load in loads]
    ends = starts[1:] + [np.inf]
    for code, error, mixer_error, gain, begin, end in zip(codes, errors, mixer_errors, gains, starts, ends):
        inside = (t >= begin) & (t < end)
        ramp = drift_deg * (t[inside] - begin) / (stop - starts[-1])
        lag[inside] = np.radians(code * 5.625 + offset_deg + error + ramp)
        mixer_lag[inside] = lag[inside] + np.radians(mixer_error)
        amplitude[inside] = gain * amp_ps

    angle = 2 * np.pi * freq * t
    rf = 2 * np.pi * rf_freq * t
    columns = {"vi": amp_i * np.cos(angle), "vps": amplitude * np.cos(angle - lag), "vgm": vgm + 0 * t}
    for pair, lo_lag in (("ps", mixer_lag), ("lo", 0.0)):
        phase = np.cos(angle - lo_lag)
        conductance = phase + 0.3 * phase**3
        columns[f"if_{pair}_i"] = if_gain * (conductance * np.sin(rf) + 0.5 * phase)
        columns[f"if_{pair}_q"] = if_gain * (-conductance * np.cos(rf) + 0.5 * phase)
    return {"time": t, "columns": columns, "loads": loads, "stop": stop}


def write_phase_shifter(folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_wave(folder / "wave.txt", case["time"], case["columns"])
    # Same layout as the deck's echo lines
    lines = [f"load {code} {time:.6E}" for code, time in case["loads"]] + [f"stop {case['stop']:.6E}"]
    (folder / "schedule.txt").write_text("\n".join(lines) + "\n")


def write_wave(path, time, columns):
    # Same layout as ngspice 45 wrdata with wr_singlescale and wr_vecnames
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def write_case(folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_wave(folder / "wave.txt", case["time"], case["columns"])
    (folder / "enable.txt").write_text(f"{case['enable']:.6E}\n")


CASES = {
    "quad_90": dict(phase_deg=90.0),
    "quad_87": dict(phase_deg=87.0, offset=0.01),
    "quad_swapped_93": dict(phase_deg=-87.0),
    "imbalance_103": dict(amp_i=1.00, amp_q=1.03),
    "imbalance_103_swapped": dict(amp_i=1.03, amp_q=1.00),
    "sine_123": dict(freq=123.4e6, amp_i=0.321, amp_q=0.321, seed=2),
    "quad_300": dict(freq=300e6, seed=3),
    "tune_startup": dict(freq=40e6, cycles=90, startup_tau_cycles=4.0, vgm_slope=2e4, seed=4),
    "chirp": dict(chirp=0.02),
    "growing": dict(growth=0.1),
    "flat": dict(amp_i=2e-4, amp_q=2e-4),
}


def main(argv):
    if len(argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    for name, settings in CASES.items():
        write_case(folder / name, oscillator(**settings))
    write_power_down(folder / "pdown", power_down())
    write_phase_shifter(folder / "cosim", phase_shifter())
    (folder / "README.md").write_text(
        "These waveforms are generated by tests/cases/make_cases.py. Edit the generator, not the files.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
