import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import ROOT
from qosc.measure import (MeasureError, cycle_window, drift, figures, quad_target_mhz, quadrature, read_enable,
                          read_wave, startup_cycles, tone)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def load(folder, names=("vi", "vq", "vgm", "ivdd")):
    wave = read_wave(folder / "wave.txt", names)
    return wave, read_enable(folder / "enable.txt")


def run_cli(bench, folder, *options, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment, OPENBLAS_NUM_THREADS="1")
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "qosc.measure", bench, *options],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    return {name: float(value) for name, value in FIGURE.findall(stdout)}


def assert_refused(result):
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []
    assert "error" in result.stderr


# PHASE

@pytest.mark.parametrize("name, expected", [("quad_90", 90.0), ("quad_87", 87.0)])
def test_phase(write_case, name, expected):
    wave, t_enable = load(write_case(name))
    result = quadrature(wave["time"], wave["vi"], wave["vq"], 20, t_enable)
    assert result["phase_deg"] == pytest.approx(expected, abs=0.05)


def test_phase_sign_flips_when_swapped(write_case):
    wave, t_enable = load(write_case("quad_90"))
    result = quadrature(wave["time"], wave["vq"], wave["vi"], 20, t_enable)
    assert result["phase_deg"] == pytest.approx(-90.0, abs=0.05)


def test_phase_error_of_swapped_outputs(write_case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HI", "0")
    folder = write_case("quad_90")
    wave_file = folder / "wave.txt"
    lines = wave_file.read_text().splitlines(keepends=True)
    lines[0] = lines[0].replace(" vi ", " xx ").replace(" vq ", " vi ").replace(" xx ", " vq ")
    wave_file.write_text("".join(lines))

    out = figures("quad", folder, 20, 0.2, 1.0)
    assert out["phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert out["phase_err_deg"] == pytest.approx(180.0, abs=0.05)


def test_phase_wraps_near_180(write_case):
    wave, t_enable = load(write_case(phase_deg=179.0))
    assert quadrature(wave["time"], wave["vi"], wave["vq"], 20, t_enable)["phase_deg"] == \
        pytest.approx(179.0, abs=0.05)
    wave, t_enable = load(write_case(phase_deg=181.0, folder="other"))
    assert quadrature(wave["time"], wave["vi"], wave["vq"], 20, t_enable)["phase_deg"] == \
        pytest.approx(-179.0, abs=0.05)


# AMPLITUDE AND FREQUENCY

@pytest.mark.parametrize("name", ["imbalance_103", "imbalance_103_swapped"])
def test_imbalance_either_order(write_case, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HI", "0")
    out = figures("quad", write_case(name), 20, 0.2, 1.0)
    assert out["amp_imb_pct"] == pytest.approx(3.00, abs=0.01)
    assert out["amp_mv"] == pytest.approx(1000.0, abs=0.2)


def test_frequency_and_amplitude(write_case):
    wave, t_enable = load(write_case("sine_123"))
    result = quadrature(wave["time"], wave["vi"], wave["vq"], 20, t_enable)
    assert result["freq"] == pytest.approx(123.4e6, rel=1e-5)
    assert result["amp_i"] == pytest.approx(0.321, abs=5e-5)
    assert result["amp_q"] == pytest.approx(0.321, abs=5e-5)


def test_window_is_whole_cycles_at_the_end(write_case):
    wave, t_enable = load(write_case("quad_90"))
    t0, t1 = cycle_window(wave["time"], wave["vi"], 20, t_enable)
    period = 1 / 75e6
    assert (t1 - t0) / period == pytest.approx(20.0, abs=1e-4)
    assert t1 > wave["time"][-1] - period


def test_tone_on_uneven_steps():
    t = make_cases.time_axis(3e-6, 1e-8, seed=7)
    v = 0.5 * np.cos(2 * np.pi * 1e6 * t - 1.0)
    result = tone(t, v, 1e6, 0.0, 2e-6)
    assert abs(result) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(result) == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("hi, error", [("0", 300.0), ("1", 0.0)])
def test_frequency_error_against_range_target(write_case, monkeypatch, hi, error):
    monkeypatch.setenv("SIGNOFF_HI", hi)
    out = figures("quad", write_case("quad_300"), 20, 0.2, 1.0)
    assert out["freq_mhz"] == pytest.approx(300.0, rel=1e-5)
    assert out["freq_err_pct"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("hi, band_end, target", [
    ("0", "-1", 50.0), ("0", "0", 75.0), ("0", "1.0", 100.0), ("1", "-1.0", 200.0), ("1", "1", 400.0)])
def test_band_end_targets(monkeypatch, hi, band_end, target):
    monkeypatch.setenv("SIGNOFF_HI", hi)
    monkeypatch.setenv("SIGNOFF_BAND_END", band_end)
    assert quad_target_mhz() == pytest.approx(target, rel=1e-12)


def test_frequency_error_against_band_end(write_case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HI", "1")
    monkeypatch.setenv("SIGNOFF_BAND_END", "1.0")
    out = figures("quad", write_case("quad_300"), 20, 0.2, 1.0)
    assert out["freq_err_pct"] == pytest.approx(25.0, abs=1e-3)


def test_band_end_defaults_to_the_centre(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HI", "1")
    monkeypatch.delenv("SIGNOFF_BAND_END", raising=False)
    assert quad_target_mhz() == 300.0


# START-UP, SUPPLY AND POWER

def test_startup_on_exponential_envelope(write_case):
    tau_cycles = 4.0
    wave, t_enable = load(write_case("tune_startup"))
    t = wave["time"]
    result = quadrature(t, wave["vi"], wave["vq"], 60, t_enable)
    cycles = startup_cycles(t, wave["vi"], t_enable, result["freq"], result["amp_i"], result["t1"])
    assert cycles == pytest.approx(tau_cycles * math.log(10), abs=0.1)


def test_startup_already_settled(write_case):
    wave, t_enable = load(write_case("quad_90"))
    t = wave["time"]
    result = quadrature(t, wave["vi"], wave["vq"], 20, t_enable)
    assert startup_cycles(t, wave["vi"], t_enable, result["freq"], result["amp_i"]) == 0.0


def test_tune_figures(write_case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    out = figures("tune", write_case("tune_startup"), 60, 0.2, 1.0)
    window = 60 / 40e6
    assert out["vgm_drift_mv"] == pytest.approx(1e3 * 2e4 * window * 59 / 60, abs=0.01)
    assert out["power_mw"] == pytest.approx(1.8 * 2.0, abs=1e-3)
    assert out["startup_cycles"] == pytest.approx(4.0 * math.log(10), abs=0.1)
    assert out["freq_mhz"] == pytest.approx(40.0, rel=1e-5)
    assert "phase_deg" not in out


# FILE FORMAT

def test_reads_columns_in_any_order(tmp_path):
    t = make_cases.time_axis(1e-6, 1e-8, seed=3)
    columns = {"vgm": 0.9 + 0 * t, "ivdd": 1e-3 + 0 * t, "vq": np.sin(t * 1e7), "vi": np.cos(t * 1e7)}
    make_cases.write_wave(tmp_path / "wave.txt", t, columns)
    wave = read_wave(tmp_path / "wave.txt", ("vi", "vq", "vgm", "ivdd"))
    assert np.allclose(wave["vi"], np.cos(t * 1e7), atol=1e-8)
    assert np.allclose(wave["ivdd"], 1e-3)


def test_reads_ngspice_layout(tmp_path):
    text = (" time            vi              vq              vgm            \n"
            + "".join(f" {k * 1e-9:.8e} -0.00000000e+00  {k * 0.1: .8e}  9.00000000e-01 \n"
                      for k in range(12)))
    (tmp_path / "wave.txt").write_text(text)
    wave = read_wave(tmp_path / "wave.txt")
    assert wave["time"][11] == pytest.approx(11e-9)
    assert wave["vq"][11] == pytest.approx(1.1)


def test_reads_enable_as_ngspice_echo_writes_it(tmp_path):
    (tmp_path / "enable.txt").write_text("1.05617E-08\n")
    assert read_enable(tmp_path / "enable.txt") == pytest.approx(1.05617e-8)


# REFUSALS

def truncate_mid_line(text):
    lines = text.splitlines(keepends=True)
    keep = len(lines) // 2
    return "".join(lines[:keep]) + lines[keep][:40]


def truncate_rows(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) // 3])


def replace_field(token):
    def damage(text):
        lines = text.splitlines(keepends=True)
        fields = lines[len(lines) // 2].split()
        fields[2] = token
        lines[len(lines) // 2] = " ".join(fields) + "\n"
        return "".join(lines)
    return damage


def swap_times(text):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    return "".join(lines)


def repeat_time(text):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle + 1] = lines[middle]
    return "".join(lines)


def drop_column(name):
    def damage(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index(name)
        return "".join(" ".join(row[:index] + row[index + 1:]) + "\n" for row in rows)
    return damage


DAMAGE = {
    "truncated mid-line": (truncate_mid_line, "truncated"),
    "truncated rows": (truncate_rows, "rising crossings"),
    "non-numeric": (replace_field("1.2x3e-01"), "non-numeric"),
    "nan": (replace_field("nan"), "NaN"),
    "inf": (replace_field("-inf"), "NaN or infinite"),
    "underscore": (replace_field("1_0"), "non-numeric"),
    "time reversed": (swap_times, "time does not increase"),
    "time repeated": (repeat_time, "time does not increase"),
    "missing vq": (drop_column("vq"), "missing column vq"),
    "missing vgm": (drop_column("vgm"), "missing column vgm"),
    "empty": (lambda text: "", "empty"),
    "header only": (lambda text: text.splitlines(keepends=True)[0], "rows"),
    "no header": (lambda text: "".join(text.splitlines(keepends=True)[1:]), "name the columns"),
}


def damaged_case(write_case, damage):
    folder = write_case("quad_90")
    wave_file = folder / "wave.txt"
    wave_file.write_text(damage(wave_file.read_text()))
    return folder


def measure_quad(folder):
    wave, t_enable = load(folder, ("vi", "vq", "vgm"))
    return quadrature(wave["time"], wave["vi"], wave["vq"], 20, t_enable)


@pytest.mark.parametrize("kind", DAMAGE)
def test_library_refuses_damaged_file(write_case, kind):
    damage, message = DAMAGE[kind]
    folder = damaged_case(write_case, damage)
    with pytest.raises(MeasureError, match=message):
        measure_quad(folder)


@pytest.mark.parametrize("name, message", [
    ("chirp", "frequency still drifts"),
    ("growing", "amplitude of I still drifts"),
    ("flat", "no oscillation"),
])
def test_library_refuses_unsettled_window(write_case, name, message):
    with pytest.raises(MeasureError, match=message):
        measure_quad(write_case(name))


def test_library_refuses_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_wave(tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="no enable time file"):
        read_enable(tmp_path / "enable.txt")


@pytest.mark.parametrize("text", ["", "ten = 1.0e-08\n", "abc\n", "nan\n", "1_0e-9\n", "1e-8 2e-8\n"])
def test_library_refuses_bad_enable_time(tmp_path, text):
    (tmp_path / "enable.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_enable(tmp_path / "enable.txt")


def test_library_refuses_too_few_cycles(write_case):
    wave, t_enable = load(write_case("quad_90"))
    cycle_window(wave["time"], wave["vi"], 39, t_enable)
    with pytest.raises(MeasureError, match="rising crossings"):
        cycle_window(wave["time"], wave["vi"], 40, t_enable)


# COMMAND LINE

def test_cli_quad_prints_figures(write_case):
    result = run_cli("quad", write_case("quad_87"), SIGNOFF_HI="0")
    assert result.returncode == 0, result.stderr
    out = parse_figures(result.stdout)
    assert list(out) == ["freq_mhz", "freq_err_pct", "phase_deg", "phase_err_deg",
                         "amp_mv", "amp_imb_pct", "vgm_drift_mv"]
    assert out["phase_deg"] == pytest.approx(87.0, abs=0.05)
    assert out["phase_err_deg"] == pytest.approx(3.0, abs=0.05)
    assert out["freq_mhz"] == pytest.approx(75.0, rel=1e-5)


def test_cli_tune_prints_figures(write_case):
    result = run_cli("tune", write_case("tune_startup"), SIGNOFF_VDD="1.8", SIGNOFF_VCTRL="0.45")
    assert result.returncode == 0, result.stderr
    out = parse_figures(result.stdout)
    assert set(out) == {"freq_mhz", "amp_mv", "amp_imb_pct", "vgm_drift_mv",
                        "startup_cycles", "power_mw"}
    assert out["power_mw"] == pytest.approx(3.6, abs=1e-3)


def test_cli_cycles_option(write_case):
    folder = write_case("quad_90")
    assert run_cli("quad", folder, "--cycles", "30", SIGNOFF_HI="0").returncode == 0
    assert_refused(run_cli("quad", folder, "--cycles", "40", SIGNOFF_HI="0"))


def test_cli_drift_limit_options(write_case):
    folder = write_case("chirp")
    assert_refused(run_cli("quad", folder, SIGNOFF_HI="0"))
    assert run_cli("quad", folder, "--max-freq-drift-pct", "2", SIGNOFF_HI="0").returncode == 0


@pytest.mark.parametrize("kind", ["truncated mid-line", "truncated rows", "non-numeric", "nan",
                                  "missing vq", "time reversed"])
def test_cli_refuses_damaged_file(write_case, kind):
    assert_refused(run_cli("quad", damaged_case(write_case, DAMAGE[kind][0]), SIGNOFF_HI="0"))


@pytest.mark.parametrize("name", ["chirp", "growing", "flat"])
def test_cli_refuses_unsettled_window(write_case, name):
    assert_refused(run_cli("quad", write_case(name), SIGNOFF_HI="0"))


def test_cli_refuses_missing_files(write_case, tmp_path):
    assert_refused(run_cli("quad", tmp_path / "nothing", SIGNOFF_HI="0"))
    folder = write_case("quad_90")
    (folder / "enable.txt").unlink()
    assert_refused(run_cli("quad", folder, SIGNOFF_HI="0"))


def test_cli_refuses_missing_column_for_tune(write_case):
    folder = write_case("tune_startup")
    wave_file = folder / "wave.txt"
    wave_file.write_text(drop_column("ivdd")(wave_file.read_text()))
    result = run_cli("tune", folder, SIGNOFF_VDD="1.8")
    assert_refused(result)
    assert "ivdd" in result.stderr


@pytest.mark.parametrize("bench, environment", [
    ("quad", {}),
    ("quad", {"SIGNOFF_HI": "2"}),
    ("quad", {"SIGNOFF_HI": "high"}),
    ("quad", {"SIGNOFF_HI": "0", "SIGNOFF_BAND_END": "2"}),
    ("quad", {"SIGNOFF_HI": "1", "SIGNOFF_BAND_END": "top"}),
    ("tune", {}),
    ("tune", {"SIGNOFF_VDD": "nan"}),
])
def test_cli_refuses_bad_environment(write_case, bench, environment):
    assert_refused(run_cli(bench, write_case("quad_90"), **environment))


def test_cli_refuses_reversed_supply_current(write_case):
    assert_refused(run_cli("tune", write_case("tune_startup", ivdd=-2e-3), SIGNOFF_VDD="1.8"))


def test_cli_refuses_without_run_folder():
    assert_refused(run_cli("quad", None, SIGNOFF_HI="0"))


def test_vgm_ripple_is_not_drift():
    # 5 mV of ripple at twice the oscillation, on an uneven time axis
    freq, cycles = 300e6, 20
    steps = np.random.default_rng(7).uniform(0.3, 1.7, 40 * 200) / (200 * freq)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    vgm = 1.0 + 0.005 * np.sin(2 * np.pi * 2 * freq * t + 0.3)
    t0, t1 = 5 / freq, (5 + cycles) / freq
    assert drift(t, vgm, t0, t1, cycles) < 2e-5


def test_vgm_drift_both_directions():
    freq, cycles = 75e6, 20
    t = np.linspace(0, 40 / freq, 40 * 200 + 1)
    t0, t1 = 10 / freq, (10 + cycles) / freq
    rising = drift(t, 1.0 + 1e4 * t, t0, t1, cycles)
    falling = drift(t, 1.0 - 1e4 * t, t0, t1, cycles)
    assert rising == pytest.approx(1e4 * (t1 - t0) * (cycles - 1) / cycles, rel=1e-6)
    assert falling == pytest.approx(rising, rel=1e-9)
