import math
import os
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import ROOT
from qosc.measure import MeasureError, read_wave
from qosc.model_bench import BenchError
from qosc.vps_pdown import COLUMNS, FREQ, busiest_code, schedule, supplies, wake_figures, write_deck

PERIOD = 1 / FREQ
EVENTS = {"reference_end": 100e-9, "pd_rise": 101e-9, "pd_fall": 300 * PERIOD}
WAKE = 0.5e-6
WINDOW = 0.2e-6


def record(reference_lag=40.0, wake_lag=40.0, reference_amp=0.3, wake_amp=0.3, settle_tau=None,
           settle_deg=0.0, reference_slope=0.0, pd_currents=(1e-6, 2e-6, 0.5e-6), current_slope=0.0,
           events=EVENTS, wake=WAKE, seed=3):
    """A settled code, power-down and wake as the bench records them, the wake at its own lag and amplitude."""
    t = make_cases.time_axis(events["pd_fall"] + wake + PERIOD, PERIOD / 60, seed)
    down = (t >= events["pd_rise"]) & (t < events["pd_fall"])
    after = t >= events["pd_fall"]

    # lag and amplitude of each stretch, with a wake that may still be settling
    lag = np.where(after, wake_lag, reference_lag + reference_slope * (t - events["reference_end"]) / 1e-6)
    amp = np.where(after, wake_amp, reference_amp)
    if settle_tau is not None:
        lag = lag + np.where(after, settle_deg * np.exp(-(t - events["pd_fall"]) / settle_tau), 0.0)
    amp = np.where(down, 0.0, amp)
    radians = np.radians(lag)
    vps = amp * np.sin(2 * np.pi * FREQ * t - radians)

    # the mixers' IF averages are cos and sin of the lag, with ripple at twice the drive
    ripple = 0.01 * np.sin(4 * np.pi * FREQ * t) * (amp > 0)
    gain = 0.02 * (amp > 0)
    idd, iddd, iref = pd_currents
    drift = 1 + current_slope * (t - events["pd_rise"]) / 1e-6
    return t, {
        "vps": vps,
        "psp": np.where(down, 1e-4, 1.3 + vps / 2),
        "psn": np.where(down, 1e-4, 1.3 - vps / 2),
        "ifi": gain * np.cos(radians) + ripple,
        "ifq": gain * np.sin(radians) + ripple,
        "idd": np.where(down, idd * drift, 2e-3),
        "iddd": np.where(down, iddd, 1e-7),
        "iref": np.where(down, iref, 20e-6),
        "vb": np.where(down, 2e-6, 1.18),
        "vbn": np.where(down, 1e-6, 0.74),
        "vgp": np.where(down, 0.0, 1.18),
    }


def measure(tmp_path, events=EVENTS, **settings):
    t, columns = record(events=events, **settings)
    make_cases.write_wave(tmp_path / "pdown.txt", t, columns)
    return wake_figures(read_wave(tmp_path / "pdown.txt", COLUMNS), events, wake=WAKE, window=WINDOW)


# KNOWN ANSWERS

def test_a_settled_wake_reads_zero(tmp_path):
    out = measure(tmp_path)
    assert out["wake_phase_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert out["wake_amp_err_db"] == pytest.approx(0.0, abs=2e-3)
    assert out["reference_lag_deg"] == pytest.approx(40.0, abs=0.01)
    assert out["reference_amp_mv"] == pytest.approx(300.0, rel=1e-3)


def test_power_down_current_is_the_three_together(tmp_path):
    out = measure(tmp_path, pd_currents=(1e-6, 2e-6, 0.5e-6))
    assert out["pd_current_ua"] == pytest.approx(3.5, rel=1e-6)
    assert out["pd_vdd_ua"] == pytest.approx(1.0, rel=1e-6)
    assert out["pd_vdd_d_ua"] == pytest.approx(2.0, rel=1e-6)
    assert out["pd_iref_ua"] == pytest.approx(0.5, rel=1e-6)
    assert out["pd_ps_high_mv"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_phase_error_either_way(tmp_path, shift):
    out = measure(tmp_path, wake_lag=40.0 + shift)
    assert out["wake_phase_err_deg"] == pytest.approx(0.4, abs=2e-3)
    assert out["wake_lag_deg"] == pytest.approx(40.0 + shift, abs=0.01)


@pytest.mark.parametrize("ratio", [0.95, 1 / 0.95])
def test_amplitude_error_either_way(tmp_path, ratio):
    out = measure(tmp_path, wake_amp=0.3 * ratio)
    assert out["wake_amp_err_db"] == pytest.approx(20 * math.log10(1 / 0.95), abs=1e-3)
    assert out["wake_amp_mv"] == pytest.approx(300 * ratio, rel=1e-3)


def test_phase_error_across_the_wrap(tmp_path):
    out = measure(tmp_path, reference_lag=359.8, wake_lag=0.1)
    assert out["wake_phase_err_deg"] == pytest.approx(0.3, abs=2e-3)


def test_a_wake_still_settling_reads_its_window_mean(tmp_path):
    tau = 0.1e-6
    out = measure(tmp_path, settle_tau=tau, settle_deg=100.0)
    # the lag's mean over the eight cycles that end at the limit
    span = 8 * PERIOD
    expected = 100.0 * tau / span * (math.exp(-(WAKE - span) / tau) - math.exp(-WAKE / tau))
    assert out["wake_phase_err_deg"] == pytest.approx(expected, rel=0.02)
    assert expected > 0.5


# REFUSALS

def test_refuses_a_reference_still_moving(tmp_path):
    with pytest.raises(MeasureError, match="reference is not settled"):
        measure(tmp_path, reference_slope=20.0)


def test_refuses_a_current_still_settling(tmp_path):
    with pytest.raises(MeasureError, match="current is not settled"):
        measure(tmp_path, current_slope=-2.0)


def test_refuses_a_phase_shifter_that_does_not_wake(tmp_path):
    with pytest.raises(MeasureError, match="no IF|no signal"):
        measure(tmp_path, wake_amp=0.0)


def test_refuses_a_record_that_stops_before_the_wake_window(tmp_path):
    t, columns = record()
    keep = t < EVENTS["pd_fall"] + WAKE / 2
    make_cases.write_wave(tmp_path / "pdown.txt", t[keep], {name: value[keep] for name, value in columns.items()})
    with pytest.raises(MeasureError, match="before the wake window"):
        wake_figures(read_wave(tmp_path / "pdown.txt", COLUMNS), EVENTS, wake=WAKE, window=WINDOW)


def test_refuses_events_out_of_order(tmp_path):
    swapped = dict(EVENTS, pd_rise=EVENTS["reference_end"] - 1e-9)
    with pytest.raises(MeasureError, match="no room"):
        measure(tmp_path, events=swapped)


def test_refuses_a_missing_column(tmp_path):
    t, columns = record()
    del columns["iddd"]
    make_cases.write_wave(tmp_path / "pdown.txt", t, columns)
    with pytest.raises(MeasureError, match="missing column iddd"):
        read_wave(tmp_path / "pdown.txt", COLUMNS)


def test_refuses_a_garbled_value(tmp_path):
    t, columns = record()
    make_cases.write_wave(tmp_path / "pdown.txt", t, columns)
    lines = (tmp_path / "pdown.txt").read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[6] = "1.0e-0x6"
    lines[len(lines) // 2] = " ".join(fields)
    (tmp_path / "pdown.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_wave(tmp_path / "pdown.txt", COLUMNS)


# CODE AND SCHEDULE

def entry(selects, i_neg, q_neg):
    return {"isel": [1] * selects + [0] * (32 - selects), "qsel": [1] * selects + [0] * (32 - selects),
            "i_neg": i_neg, "q_neg": q_neg}


@pytest.mark.parametrize("order", [1, -1])
def test_busiest_code_counts_selects_and_signs_in_either_order(order):
    entries = [entry(20, 0, 0), entry(22, 1, 1), entry(22, 1, 0), entry(21, 1, 1)]
    table = dict(zip([3, 9, 5, 7][::order], entries[::order]))
    assert busiest_code(table) == 9


def test_busiest_code_takes_the_lowest_of_equals():
    table = {12: entry(22, 1, 1), 4: entry(22, 1, 1), 8: entry(10, 0, 0)}
    assert busiest_code(table) == 4


def test_schedule_on_whole_cycles():
    events = schedule()
    assert events["reference_end"] < events["pd_rise"] < events["pd_fall"] < events["drive_return"]
    for name in ("pd_fall", "drive_return"):
        cycles = events[name] * FREQ
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert events["drive_return"] - events["pd_fall"] == pytest.approx(5e-6 - events["reference_end"])


# SUPPLIES AND DECK

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    return monkeypatch


def test_vdd_d_follows_vdd_unless_given(corner):
    corner.setenv("SIGNOFF_VDD", "1.8")
    assert supplies() == (1.8, 1.8)
    corner.setenv("SIGNOFF_VDD_D", "1.62")
    assert supplies() == (1.8, 1.62)


@pytest.mark.parametrize("settings", [{}, {"SIGNOFF_VDD": "1,8"}, {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_D": "nan"},
                                      {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_D": "18"}])
def test_supplies_refuse_missing_or_garbled(corner, settings):
    for name, value in settings.items():
        corner.setenv(name, value)
    with pytest.raises(BenchError):
        supplies()


@pytest.mark.parametrize("vdd, vdd_d", [(1.98, 1.62), (1.62, 1.98)])
def test_deck_puts_selects_on_vdd_d_and_pd_on_vdd(corner, tmp_path, vdd, vdd_d):
    table = {38: entry(22, 1, 1)}
    table[38]["qsel"] = [1] * 23 + [0] * 9
    deck, _ = write_deck(tmp_path, table, 38, vdd, vdd_d)
    lines = deck.read_text().splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sources["vvdd"].split()[-1] == str(vdd)
    assert sources["vvdd_d"].split()[-1] == str(vdd_d)
    assert sources["vmirror"].split()[-1] == str(vdd)
    assert f"{vdd} " in sources["vpd"] and f"{vdd_d}" not in sources["vpd"]
    assert sources["visel21"].endswith(f"pwl(0 {vdd_d})")
    assert sources["visel22"].endswith("pwl(0 0.0)")
    assert sources["vqsel22"].endswith(f"pwl(0 {vdd_d})")
    assert sources["vi_neg"].endswith(f"pwl(0 {vdd_d})")
    dut = next(line for line in lines if line.startswith("xdut"))
    assert dut.split()[1:6] == ["vdd", "vdd_d", "0", "iref_ps", "pd"]


# COMMAND LINE

def test_command_fails_without_its_corner(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "qosc.vps_pdown"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr
    assert " = " not in result.stdout
