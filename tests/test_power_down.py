import math

import pytest

import make_cases
from qosc.measure import MeasureError, power_down, read_events, read_wave
from test_measure import assert_refused, parse_figures, run_cli

NAMES = ("vi", "vq", "vgm", "ipin")


@pytest.fixture
def write_power_down(tmp_path):
    def write(folder="run", **settings):
        make_cases.write_power_down(tmp_path / folder, make_cases.power_down(**settings))
        return tmp_path / folder

    return write


def measure(folder):
    return power_down(read_wave(folder / "wave.txt", NAMES), read_events(folder / "events.txt"), 30)


# KNOWN ANSWERS

def test_figures_of_a_known_sequence(write_power_down):
    out = measure(write_power_down(pd_current=0.8e-6, en_low_current=4.5e-3, wake_tau=0.1e-6,
                                   restart_freq=1.003, restart_amp_i=1.01, restart_amp_q=1.01))
    assert out["freq_mhz"] == pytest.approx(300.0, rel=1e-4)
    assert out["amp_mv"] == pytest.approx(400.0, rel=1e-3)
    assert out["pd_current_ua"] == pytest.approx(0.8, rel=1e-6)
    assert out["en_low_current_ma"] == pytest.approx(4.5, rel=1e-6)
    assert out["wake_time_us"] == pytest.approx(0.1 * math.log(100), rel=5e-3)
    assert out["mode_freq_err_pct"] == pytest.approx(0.3, abs=0.01)
    assert out["mode_amp_err_pct"] == pytest.approx(1.0, abs=0.05)


def test_wake_time_follows_the_time_constant(write_power_down):
    short = measure(write_power_down("short", wake_tau=0.05e-6))["wake_time_us"]
    long = measure(write_power_down("long", wake_tau=0.1e-6))["wake_time_us"]
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_slower_and_faster_restart_read_alike(write_power_down):
    slow = measure(write_power_down("slow", restart_freq=0.996))
    fast = measure(write_power_down("fast", restart_freq=1.004))
    assert slow["mode_freq_err_pct"] == pytest.approx(0.4, abs=0.01)
    assert fast["mode_freq_err_pct"] == pytest.approx(0.4, abs=0.01)


def test_amplitude_error_is_the_worse_output_in_either_order(write_power_down):
    on_i = measure(write_power_down("on_i", restart_amp_i=0.97, restart_amp_q=1.01))
    on_q = measure(write_power_down("on_q", restart_amp_i=1.01, restart_amp_q=0.97))
    assert on_i["mode_amp_err_pct"] == pytest.approx(3.0, abs=0.05)
    assert on_q["mode_amp_err_pct"] == pytest.approx(3.0, abs=0.05)


def test_misuse_restarts_from_pd_and_has_no_en_low_current(write_power_down):
    out = measure(write_power_down(misuse=True, restart_freq=1.002))
    assert "en_low_current_ma" not in out
    assert out["mode_freq_err_pct"] == pytest.approx(0.2, abs=0.01)


def test_slow_source_in_a_stretched_sequence(write_power_down):
    # sf, -40 C runs near 206 MHz from the typical start point
    folder = write_power_down(freq=206e6, stretch=300 / 206, restart_freq=1.002, pd_current=0.35e-6)
    out = measure(folder)
    assert out["freq_mhz"] == pytest.approx(206.0, rel=1e-4)
    assert out["pd_current_ua"] == pytest.approx(0.35, rel=1e-6)
    assert out["wake_time_us"] == pytest.approx(0.1 * math.log(100), rel=5e-3)
    assert out["mode_freq_err_pct"] == pytest.approx(0.2, abs=0.01)
    assert read_events(folder / "events.txt")["pd_rise"] == pytest.approx(0.30005e-6 + 0.13e-6 * (300 / 206 - 1))


# REFUSALS

def test_refuses_a_slow_source_in_the_300_mhz_sequence(write_power_down):
    with pytest.raises(MeasureError, match="rising crossings of I after enable, 32 needed for 30 cycles"):
        measure(write_power_down(freq=206e6))


def test_refuses_vgm_that_has_not_woken(write_power_down):
    with pytest.raises(MeasureError, match="not settled"):
        measure(write_power_down(wake_tau=0.5e-6))


def test_refuses_a_source_that_does_not_restart(write_power_down):
    with pytest.raises(MeasureError, match="no oscillation|rising crossings"):
        measure(write_power_down(restart_amp_i=1e-4, restart_amp_q=1e-4))


@pytest.mark.parametrize("text, message", [
    ("", "missing event"),
    ("enable 2e-8 pd_rise 3e-7\n", "missing event"),
    ("enable 2e-8 pd_rise\n", "pair up"),
    ("enable 2e-8 enable 3e-8\n", "twice"),
    ("enable abc\n", "non-numeric"),
    ("enable nan\n", "NaN"),
])
def test_refuses_garbled_events(tmp_path, text, message):
    (tmp_path / "events.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_events(tmp_path / "events.txt")


def test_refuses_events_out_of_order(write_power_down):
    folder = write_power_down()
    events = read_events(folder / "events.txt")
    events["pd_fall"], events["en_fall"] = events["en_fall"], events["pd_fall"]
    with pytest.raises(MeasureError, match="out of order"):
        power_down(read_wave(folder / "wave.txt", NAMES), events, 30)


# COMMAND LINE

def test_cli_prints_figures(write_power_down):
    result = run_cli("pdown", write_power_down(pd_current=2e-6))
    assert result.returncode == 0, result.stderr
    out = parse_figures(result.stdout)
    assert list(out) == ["freq_mhz", "amp_mv", "pd_current_ua", "wake_time_us", "en_low_current_ma",
                         "mode_freq_err_pct", "mode_amp_err_pct", "vgm_drift_mv"]
    assert out["pd_current_ua"] == pytest.approx(2.0, rel=1e-5)


def test_cli_refuses_missing_current_and_events(write_power_down):
    folder = write_power_down()
    wave_file = folder / "wave.txt"
    lines = wave_file.read_text().splitlines()
    wave_file.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert_refused(run_cli("pdown", folder))

    folder = write_power_down("no_events")
    (folder / "events.txt").unlink()
    assert_refused(run_cli("pdown", folder))
