import math
import os
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import ROOT
from qosc.measure import MeasureError
from qosc.vps_measure import cosim_figures, mixer_lag_difference, mixer_phase, read_schedule
from test_measure import assert_refused, drop_column, parse_figures, replace_field, truncate_mid_line

CODES = [code for code, _ in make_cases.COSIM_LOADS]


@pytest.fixture
def write_cosim(tmp_path):
    def write(folder="run", **settings):
        make_cases.write_phase_shifter(tmp_path / folder, make_cases.phase_shifter(**settings))
        return tmp_path / folder

    return write


def measure(folder, cycles=8):
    return cosim_figures(folder, cycles, 20e-9)


def run_cli(folder, *options):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["OPENBLAS_NUM_THREADS"] = "1"
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "qosc.vps_measure", "cosim", *options],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def residual_peak(errors):
    # peak error after the circular mean is removed, as the measurement defines it
    offset = np.angle(np.mean(np.exp(1j * np.radians(errors))))
    return max(abs(math.degrees(np.angle(np.exp(1j * (np.radians(error) - offset))))) for error in errors)


# KNOWN ANSWERS

def test_phase_of_each_code_lags_i(write_cosim):
    out = measure(write_cosim(offset_deg=-0.4))
    for code in CODES:
        assert out[f"code{code}_phase_deg"] == pytest.approx((code * 5.625 - 0.4) % 360, abs=0.01)
        assert out[f"code{code}_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert out["cosim_phase_offset_deg"] == pytest.approx(-0.4, abs=0.01)
    assert out["cosim_phase_err_deg"] < 0.01
    assert out["cosim_freq_mhz"] == pytest.approx(292.7, rel=1e-5)


def test_errors_less_their_mean(write_cosim):
    out = measure(write_cosim(offset_deg=3.0, errors_deg=(0.3, -0.2, 0.1, -0.2)))
    for code, error in zip(CODES, (0.3, -0.2, 0.1, -0.2)):
        assert out[f"code{code}_err_deg"] == pytest.approx(error, abs=0.01)
    assert out["cosim_phase_offset_deg"] == pytest.approx(3.0, abs=0.01)
    assert out["cosim_phase_err_deg"] == pytest.approx(0.3, abs=0.01)


def test_amplitude_is_the_smallest_fundamental(write_cosim):
    out = measure(write_cosim(amp_ps=0.35, gains=(1.0, 1.0, 0.5, 1.0)))
    assert out["code39_amp_mv"] == pytest.approx(175.0, rel=1e-3)
    assert out["code5_amp_mv"] == pytest.approx(350.0, rel=1e-3)
    assert out["cosim_amp_min_mv"] == pytest.approx(175.0, rel=1e-3)


def test_inverted_output_reads_half_a_turn(write_cosim):
    out = measure(write_cosim(offset_deg=180.0))
    assert abs(out["cosim_phase_offset_deg"]) == pytest.approx(180.0, abs=0.01)
    assert out["code5_phase_deg"] == pytest.approx(208.125, abs=0.01)
    assert out["cosim_phase_err_deg"] < 0.01


def test_wrong_q_sign_in_one_quadrant(write_cosim):
    # code 22 carried as if Q were inverted: (-s, -c) lies at -123.75 deg
    out = measure(write_cosim(carried=(5, -22, 39, 56)))
    errors = (0.0, -2 * 22 * 5.625, 0.0, 0.0)
    assert out["cosim_phase_err_deg"] == pytest.approx(residual_peak(errors), abs=0.01)
    assert out["cosim_phase_err_deg"] > 90.0


def test_code_off_by_one(write_cosim):
    out = measure(write_cosim(carried=(5, 23, 39, 56)))
    assert out["cosim_phase_err_deg"] == pytest.approx(residual_peak((0.0, 5.625, 0.0, 0.0)), abs=0.01)
    assert out["code22_err_deg"] == pytest.approx(0.75 * 5.625, abs=0.01)


def test_lead_is_not_lag(write_cosim):
    # every code leading I by code * 5.625 deg instead of lagging it
    out = measure(write_cosim(carried=[-code for code in CODES]))
    assert out["cosim_phase_err_deg"] > 60.0


# SCHEDULE

def test_reads_schedule_as_the_deck_writes_it(tmp_path):
    (tmp_path / "schedule.txt").write_text(
        "load 5 1.7E-07\nload 22 2.3E-07\nload 39 2.9E-07\nload 56 3.5E-07\nstop 4.1E-07\n")
    loads, stop = read_schedule(tmp_path / "schedule.txt")
    assert loads == [(5, pytest.approx(170e-9)), (22, pytest.approx(230e-9)), (39, pytest.approx(290e-9)),
                     (56, pytest.approx(350e-9))]
    assert stop == pytest.approx(410e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no load line"),
    ("load 5 1.7E-07\nload 22 2.3E-07\n", "no stop line"),
    ("load 5.5 1.7E-07\nstop 4.1E-07\n", "not an integer"),
    ("load 64 1.7E-07\nstop 4.1E-07\n", "not an integer"),
    ("load -1 1.7E-07\nstop 4.1E-07\n", "not an integer"),
    ("load 5 2.3E-07\nload 22 1.7E-07\nstop 4.1E-07\n", "do not increase"),
    ("load 5 1.7E-07\nstop 1.0E-07\n", "do not increase"),
    ("load 5 1.7E-07\nload 5 2.3E-07\nstop 4.1E-07\n", "loaded twice"),
    ("load 5 1.7E-07\nstop 4.1E-07\nload 22 4.5E-07\n", "after the stop"),
    ("5 1.7E-07\nstop 4.1E-07\n", "expected"),
    ("load 5 1.7E-0x\nstop 4.1E-07\n", "non-numeric"),
    ("load 5 nan\nstop 4.1E-07\n", "NaN"),
])
def test_refuses_bad_schedule(tmp_path, text, message):
    (tmp_path / "schedule.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_schedule(tmp_path / "schedule.txt")


# REFUSALS

def cut_rows(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) * 95 // 100])


def drop_vps(text):
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index("vps")
    return "".join(" ".join(row[:index] + row[index + 1:]) + "\n" for row in rows)


DAMAGE = {
    "truncated mid-line": (truncate_mid_line, "truncated"),
    "rows cut before the stop": (cut_rows, "before the run's stop time"),
    "non-numeric": (replace_field("1.2x3e-01"), "non-numeric"),
    "nan": (replace_field("nan"), "NaN"),
    "missing vps": (drop_vps, "missing column vps"),
    "empty": (lambda text: "", "empty"),
}


@pytest.mark.parametrize("kind", DAMAGE)
def test_refuses_damaged_wave(write_cosim, kind):
    damage, message = DAMAGE[kind]
    folder = write_cosim()
    wave_file = folder / "wave.txt"
    wave_file.write_text(damage(wave_file.read_text()))
    with pytest.raises(MeasureError, match=message):
        measure(folder)


def test_refuses_missing_files(write_cosim, tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure(tmp_path / "nothing")
    folder = write_cosim()
    (folder / "schedule.txt").unlink()
    with pytest.raises(MeasureError, match="no schedule file"):
        measure(folder)


def test_refuses_too_few_cycles(write_cosim):
    folder = write_cosim()
    measure(folder, cycles=9)
    with pytest.raises(MeasureError, match="code 5, window 190 to 230 ns: too few cycles"):
        measure(folder, cycles=11)


def test_refuses_loads_too_close(write_cosim):
    loads = ((5, 170e-9), (22, 200e-9), (39, 290e-9), (56, 350e-9))
    with pytest.raises(MeasureError, match="code 5, .*too few cycles"):
        measure(write_cosim(loads=loads))


def test_refuses_phase_still_moving(write_cosim):
    measure(write_cosim("steady", drift_deg=0.1))
    with pytest.raises(MeasureError, match="phase still moves"):
        measure(write_cosim("moving", drift_deg=2.0))


def test_refuses_silent_output(write_cosim):
    with pytest.raises(MeasureError, match="no signal"):
        measure(write_cosim(amp_ps=2e-4))


# COMMAND LINE

def test_cli_prints_figures(write_cosim):
    result = run_cli(write_cosim(errors_deg=(0.3, -0.2, 0.1, -0.2)))
    assert result.returncode == 0, result.stderr
    out = parse_figures(result.stdout)
    per_code = [f"code{code}_{name}" for code in CODES
                for name in ("phase_deg", "err_deg", "amp_mv", "mixer_deg", "mixer_err_deg")]
    assert list(out) == per_code + ["cosim_freq_mhz", "cosim_phase_offset_deg", "cosim_phase_err_deg",
                                    "cosim_mixer_offset_deg", "cosim_mixer_phase_err_deg", "cosim_amp_min_mv",
                                    "cosim_vgm_drift_mv"]
    assert out["cosim_phase_err_deg"] == pytest.approx(0.3, abs=0.01)
    assert out["cosim_amp_min_mv"] == pytest.approx(350.0, rel=1e-3)


@pytest.mark.parametrize("kind", ["truncated mid-line", "rows cut before the stop", "non-numeric", "missing vps"])
def test_cli_refuses_damaged_wave(write_cosim, kind):
    folder = write_cosim()
    wave_file = folder / "wave.txt"
    wave_file.write_text(DAMAGE[kind][0](wave_file.read_text()))
    assert_refused(run_cli(folder))


def test_cli_refuses_missing_files_and_options(write_cosim, tmp_path):
    assert_refused(run_cli(None))
    assert_refused(run_cli(tmp_path / "nothing"))
    folder = write_cosim()
    assert_refused(run_cli(folder, "--cycles", "1"))
    assert_refused(run_cli(folder, "--cycles", "11"))
    (folder / "schedule.txt").write_text("load 5 1.7E-07\n")
    assert_refused(run_cli(folder))


# PHASE THROUGH THE MIXER

MIXER_FREQ = 300e6


def mixer_ifs(lag_deg, cycles=4, points=200):
    """IF of two mixers whose conductance follows an LO lagging I by lag_deg, with RF in phase with I and 90 deg behind it."""
    time = np.arange(cycles * points + 1) / (MIXER_FREQ * points)
    omega = 2 * np.pi * MIXER_FREQ * time
    conductance = np.sin(omega - np.radians(lag_deg)) + 0.3 * np.sin(3 * (omega - np.radians(lag_deg)))
    return time, conductance * np.sin(omega), conductance * -np.cos(omega)


@pytest.mark.parametrize("lag_deg", [0.0, 30.0, 87.0, 90.0, 200.0, 333.0])
def test_mixer_phase_known_lags(lag_deg):
    time, if_i, if_q = mixer_ifs(lag_deg)
    lag, magnitude = mixer_phase(time, if_i, if_q, time[0], time[-1])
    assert (lag - lag_deg + 180) % 360 - 180 == pytest.approx(0, abs=1e-3)
    assert magnitude == pytest.approx(0.5, rel=1e-3)


def test_mixer_phase_flips_with_the_tones():
    # I and Q tones exchanged: the mixer then reads 90 deg less the lag
    time, if_i, if_q = mixer_ifs(30.0)
    lag, _ = mixer_phase(time, if_q, if_i, time[0], time[-1])
    assert lag == pytest.approx(60.0, abs=1e-3)
    time, if_i, if_q = mixer_ifs(-30.0)
    lag, _ = mixer_phase(time, if_i, if_q, time[0], time[-1])
    assert lag == pytest.approx(330.0, abs=1e-3)


def test_mixer_phase_refuses_no_if_and_empty_window():
    time, if_i, if_q = mixer_ifs(30.0)
    with pytest.raises(MeasureError, match="no IF"):
        mixer_phase(time, 0 * if_i, 0 * if_q, time[0], time[-1])
    with pytest.raises(MeasureError, match="empty window"):
        mixer_phase(time, if_i, if_q, time[-1], time[0])


# PHASE THROUGH THE MIXER IN THE WHOLE CIRCUIT

def test_mixer_errors_of_each_code(write_cosim):
    out = measure(write_cosim(offset_deg=-0.4, mixer_errors_deg=(0.5, -0.3, 0.1, -0.3)))
    for code, error in zip(CODES, (0.5, -0.3, 0.1, -0.3)):
        assert out[f"code{code}_mixer_deg"] == pytest.approx((code * 5.625 - 0.4 + error) % 360, abs=0.02)
        assert out[f"code{code}_mixer_err_deg"] == pytest.approx(error, abs=0.02)
        assert out[f"code{code}_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert out["cosim_mixer_offset_deg"] == pytest.approx(-0.4, abs=0.02)
    assert out["cosim_mixer_phase_err_deg"] == pytest.approx(0.5, abs=0.02)
    assert out["cosim_phase_err_deg"] < 0.01


def test_mixer_worst_in_either_order(write_cosim):
    out = measure(write_cosim(mixer_errors_deg=(-0.3, 0.1, -0.3, 0.5)))
    assert out["cosim_mixer_phase_err_deg"] == pytest.approx(0.5, abs=0.02)
    assert out["code56_mixer_err_deg"] == pytest.approx(0.5, abs=0.02)
    out = measure(write_cosim("reversed", mixer_errors_deg=(0.5, -0.3, 0.1, -0.3)))
    assert out["code5_mixer_err_deg"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("rf_mhz", [260.0, 300.0, 330.0])
def test_mixer_lag_with_the_tone_off_the_lo(write_cosim, rf_mhz):
    # a plain mean over the same cycles is off by up to 0.8 deg at 300 MHz and 3.8 deg at 260 MHz
    out = measure(write_cosim(rf_freq=rf_mhz * 1e6, mixer_errors_deg=(0.2, 0.0, -0.2, 0.0)))
    assert out["code5_mixer_err_deg"] == pytest.approx(0.2, abs=0.02)
    assert out["code39_mixer_err_deg"] == pytest.approx(-0.2, abs=0.02)
    assert out["cosim_mixer_phase_err_deg"] == pytest.approx(0.2, abs=0.02)


def test_mixer_wrong_q_sign_in_one_quadrant(write_cosim):
    out = measure(write_cosim(carried=(5, -22, 39, 56)))
    assert out["cosim_mixer_phase_err_deg"] == pytest.approx(out["cosim_phase_err_deg"], abs=0.02)
    assert out["cosim_mixer_phase_err_deg"] > 90.0


def swap_columns(first, second):
    def damage(text):
        rows = [line.split() for line in text.splitlines()]
        a, b = rows[0].index(first), rows[0].index(second)
        for row in rows[1:]:
            row[a], row[b] = row[b], row[a]
        return "".join(" ".join(row) + "\n" for row in rows)
    return damage


def test_mixer_lead_is_not_lag(write_cosim):
    # the ps tones exchanged turn each lag x into 90 deg less x
    folder = write_cosim()
    wave_file = folder / "wave.txt"
    wave_file.write_text(swap_columns("if_ps_i", "if_ps_q")(wave_file.read_text()))
    out = measure(folder)
    assert out["cosim_phase_err_deg"] < 0.01
    assert out["cosim_mixer_phase_err_deg"] > 60.0


def test_mixer_lag_difference_known_answer():
    case = make_cases.phase_shifter(offset_deg=10.0, loads=((0, 20e-9),), stop=100e-9)
    time, columns = case["time"], case["columns"]
    t0, t1 = 40e-9, 40e-9 + 8 / 292.7e6
    assert mixer_lag_difference(time, columns, t0, t1) == pytest.approx(10.0, abs=0.02)
    flipped = {**columns, "if_lo_i": columns["if_ps_i"], "if_lo_q": columns["if_ps_q"],
               "if_ps_i": columns["if_lo_i"], "if_ps_q": columns["if_lo_q"]}
    assert mixer_lag_difference(time, flipped, t0, t1) == pytest.approx(350.0, abs=0.02)


def test_mixer_lag_difference_refuses_no_if_and_empty_window():
    case = make_cases.phase_shifter(loads=((0, 20e-9),), stop=100e-9)
    time, columns = case["time"], case["columns"]
    t0, t1 = 40e-9, 40e-9 + 8 / 292.7e6
    with pytest.raises(MeasureError, match="no IF from the lo mixers"):
        mixer_lag_difference(time, {**columns, "if_lo_i": 0 * time, "if_lo_q": 0 * time}, t0, t1)
    with pytest.raises(MeasureError, match="no IF from the ps mixers"):
        mixer_lag_difference(time, {**columns, "if_ps_i": 0 * time, "if_ps_q": 0 * time}, t0, t1)
    with pytest.raises(MeasureError, match="empty window"):
        mixer_lag_difference(time, columns, t1, t0)


@pytest.mark.parametrize("name", ["if_ps_i", "if_ps_q", "if_lo_i", "if_lo_q"])
def test_refuses_missing_if(write_cosim, name):
    folder = write_cosim()
    wave_file = folder / "wave.txt"
    wave_file.write_text(drop_column(name)(wave_file.read_text()))
    with pytest.raises(MeasureError, match=f"missing column {name}"):
        measure(folder)
    assert_refused(run_cli(folder))


def test_refuses_garbled_if(write_cosim):
    folder = write_cosim()
    wave_file = folder / "wave.txt"
    lines = wave_file.read_text().splitlines(keepends=True)
    fields = lines[len(lines) // 2].split()
    fields[lines[0].split().index("if_lo_q")] = "4.1x2e-02"
    lines[len(lines) // 2] = " ".join(fields) + "\n"
    wave_file.write_text("".join(lines))
    with pytest.raises(MeasureError, match="non-numeric"):
        measure(folder)


def test_refuses_silent_mixer(write_cosim):
    with pytest.raises(MeasureError, match="code 5, .*no IF from the ps mixers"):
        measure(write_cosim(if_gain=1e-5))
