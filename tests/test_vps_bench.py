import math

import numpy as np
import pytest

from qosc import vps_bench
from qosc.model_bench import BenchError
from qosc.vps_bench import AXIS_CODES, code_phase, fit, flatness_db, parse_table, transistor_figures
from qosc.vps_measure import STEP_DEG, phase_errors

FREQ = 300e6


def sine(time, amplitude, lag_deg, freq=FREQ):
    return amplitude * np.sin(2 * np.pi * freq * time - math.radians(lag_deg))


def table_text(weights):
    lines = []
    for code, (w_i, w_q) in enumerate(weights):
        i_sel = "0" * (32 - abs(w_i)) + "1" * abs(w_i)
        q_sel = "0" * (32 - abs(w_q)) + "1" * abs(w_q)
        lines.append(f"code {code} {i_sel} {q_sel} {int(w_i < 0)} {int(w_q < 0)}")
    return "\n".join(lines) + "\n"


def ideal_weights():
    return [(round(32 * math.cos(math.radians(code * STEP_DEG))), round(32 * math.sin(math.radians(code * STEP_DEG))))
            for code in range(64)]


# PHASE OF ONE CODE

@pytest.mark.parametrize("lag", [0.0, 30.0, -45.0, 120.0])
def test_code_phase_known_lag(lag):
    time = np.linspace(0, 10 / FREQ, 2001)
    phase, amplitude, _ = code_phase(time, sine(time, 0.2, lag), sine(time, 0.15, 0.0), FREQ, 2 / FREQ, 10 / FREQ)
    assert phase == pytest.approx(lag, abs=0.01)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_code_phase_sign_and_scale():
    time = np.linspace(0, 10 / FREQ, 2001)
    lagging = code_phase(time, sine(time, 0.1, 20.0), sine(time, 0.1, 0.0), FREQ, 0, 10 / FREQ)
    leading = code_phase(time, sine(time, 0.2, -20.0), sine(time, 0.1, 0.0), FREQ, 0, 10 / FREQ)
    assert lagging[0] == pytest.approx(-leading[0], abs=0.01)
    assert leading[1] == pytest.approx(2 * lagging[1], rel=1e-3)


def test_code_phase_refuses_silence():
    time = np.linspace(0, 10 / FREQ, 2001)
    with pytest.raises(BenchError):
        code_phase(time, 0 * time, sine(time, 0.1, 0.0), FREQ, 0, 10 / FREQ)


# ERRORS AND FLATNESS

def test_errors_remove_the_mean_offset():
    phases = {code: code * STEP_DEG + 7.5 for code in range(0, 64, 4)}
    phases[8] += 1.2
    found, offset = phase_errors(phases)
    assert offset == pytest.approx(7.5 + 1.2 / 16, abs=1e-4)
    assert max(abs(value) for value in found.values()) == pytest.approx(1.2 * 15 / 16, abs=1e-4)


def test_errors_across_the_wrap():
    phases = {63: 63 * STEP_DEG - 360 + 0.5, 0: -0.5, 1: STEP_DEG}
    found, offset = phase_errors(phases)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert found[63] == pytest.approx(0.5, abs=1e-9)


def test_errors_catch_one_code_off_by_one():
    phases = {code: code * STEP_DEG for code in range(0, 64, 8)}
    phases[24] = 25 * STEP_DEG
    found, _ = phase_errors(phases)
    assert max(abs(value) for value in found.values()) > 0.8 * STEP_DEG


@pytest.mark.parametrize("order", [1, -1])
def test_flatness_either_order(order):
    amplitudes = dict(enumerate([0.2, 0.1, 0.2, 0.2][::order]))
    mean = np.mean(list(amplitudes.values()))
    assert flatness_db(amplitudes) == pytest.approx(abs(20 * math.log10(0.1 / mean)), abs=1e-9)


# CODE TABLE

def test_table_weights_and_signs():
    table = parse_table(table_text(ideal_weights()))
    assert (table[0]["w_i"], table[0]["w_q"]) == (32, 0)
    assert (table[16]["w_i"], table[16]["w_q"]) == (0, 32)
    assert (table[40]["w_i"], table[40]["w_q"]) == (-23, -23)
    assert table[2]["isel"][0] == 1 and table[2]["isel"][31] == 0


@pytest.mark.parametrize("damage", ["drop", "garble", "repeat"])
def test_table_refuses_damage(damage):
    lines = table_text(ideal_weights()).splitlines()
    if damage == "drop":
        lines = lines[:-1]
    elif damage == "garble":
        lines[5] = lines[5].replace("1", "x", 1)
    else:
        lines[5] = lines[4]
    with pytest.raises(BenchError):
        parse_table("\n".join(lines))


# FIT

def test_fit_reads_gain_and_phase():
    table = parse_table(table_text(ideal_weights()))
    omega = 2 * math.pi * FREQ
    units = {"i_pos": (0.04, 1e-11), "q_pos": (0.05, -2e-11), "i_neg": (0.03, 0.0), "q_neg": (0.02, 3e-11)}
    measured = {}
    for name, code in AXIS_CODES.items():
        gain, tau = units[name]
        weight = table[code][f"w_{name[0]}"]
        # Q lags I by 90 deg, so the Q unit's output over I carries -j
        measured[code] = {"ratio": weight * gain * (1 + 1j * omega * tau) * (1 if name[0] == "i" else -1j)}
    parameters = fit(measured, table, FREQ)
    for name, (gain, tau) in units.items():
        assert parameters[f"g_{name}"] == pytest.approx(gain, rel=1e-9)
        assert parameters[f"tau_{name}"] == pytest.approx(tau, abs=1e-15)


# TRANSISTOR RECORD

def test_transistor_figures_settling_and_capacitance():
    codes = 16
    settle, cycles = 20e-9, 4
    segment = settle + cycles / FREQ
    starts = [30e-9 + index * segment for index in range(codes)]
    time = np.arange(0, starts[-1] + segment, 1 / (FREQ * 100))
    lag = np.zeros_like(time)
    for index, start in enumerate(starts):
        inside = time >= start
        # each code steps by 10 deg and settles with an 8 ns time constant
        lag[inside] = index * 10 - 10 * np.exp(-(time[inside] - start) / 8e-9) * (index > 0)
    capacitance = 170e-15
    vip = sine(time, 0.075, 0.0)
    wave = {"time": time, "vi": sine(time, 0.15, 0.0), "vps": 0.2 * np.sin(2 * np.pi * FREQ * time - np.radians(lag)),
            "vip": vip, "iin": capacitance * np.gradient(vip, time), "idd": np.full_like(time, 2e-3),
            "vcm": np.full_like(time, 1.5)}
    # the mixers' IF: cos and sin of the lag, with LO feedthrough at twice the frequency
    ripple = 0.01 * np.sin(4 * np.pi * FREQ * time)
    wave["ifi"] = 0.02 * np.cos(np.radians(lag)) + ripple
    wave["ifq"] = 0.02 * np.sin(np.radians(lag)) + ripple
    measured, settle_error, operating = transistor_figures(wave, list(range(codes)), starts, segment, FREQ)
    # the mean of what is left of the step over the first and the last cycle
    period = 1 / FREQ
    left = [10 * 8e-9 / period * (math.exp(-a / 8e-9) - math.exp(-(a + period) / 8e-9))
            for a in (settle, segment - period)]
    assert settle_error == pytest.approx(left[0] - left[1], rel=0.05)
    assert all(value["cap"] == pytest.approx(capacitance, rel=0.01) for value in measured.values())
    # the last code's mean lag over its window, 150 deg less what is left of its step, for both measures
    remaining = 10 * 8e-9 / (segment - settle) * (math.exp(-settle / 8e-9) - math.exp(-segment / 8e-9))
    assert measured[codes - 1]["mixer"] == pytest.approx(150 - remaining, abs=0.05)
    assert measured[codes - 1]["phase"] == pytest.approx(150 - remaining, abs=0.05)
    assert operating["power"] == pytest.approx(2e-3)
    assert operating["drive"] == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("flag, freq, expected", [
    ("1.0", "300.0", vps_bench.OCTANTS), ("1", "300", vps_bench.OCTANTS), ("0.0", "300.0", vps_bench.ALL_CODES),
    ("0", "400", vps_bench.OCTANTS)])
def test_settings_reads_the_octant_flag_as_signoff_passes_it(monkeypatch, tmp_path, flag, freq, expected):
    monkeypatch.setenv("SIGNOFF_FREQ_MHZ", freq)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_OCTANTS", flag)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vps_bench.settings()[3] == expected


@pytest.mark.parametrize("flag", ["2", "yes", "0.5", ""])
def test_settings_refuses_an_unknown_octant_flag(monkeypatch, tmp_path, flag):
    monkeypatch.setenv("SIGNOFF_FREQ_MHZ", "300")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_OCTANTS", flag)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vps_bench.BenchError, match="SIGNOFF_OCTANTS"):
        vps_bench.settings()
