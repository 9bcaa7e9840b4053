import math

import numpy as np
import pytest

from qosc.model_bench import NAMES, TERMS, BenchError, centre_vctrl, fit, kvco_spread, read_table, static_current


def test_kvco_spread_of_a_straight_line_is_zero():
    vctrl = np.linspace(0.25, 0.675, 35)
    freq = 100 + 1000 * (vctrl - 0.25)
    assert kvco_spread(vctrl, freq) == pytest.approx(0, abs=1e-9)


def test_kvco_spread_of_a_known_bend():
    # 800 MHz/V from 200 to 300 MHz, then 1200 MHz/V to 400 MHz. By points the
    # mean gain is about 960 MHz/V, so the spread is about 25 %.
    vctrl = np.arange(0.2, 0.6, 0.0025)
    freq = np.where(vctrl <= 0.375, 200 + 800 * (vctrl - 0.25), 300 + 1200 * (vctrl - 0.375))
    assert 23 < kvco_spread(vctrl, freq) < 27


def test_kvco_spread_needs_the_band():
    vctrl = np.linspace(0.25, 0.675, 35)
    with pytest.raises(BenchError):
        kvco_spread(vctrl, 10 + 100 * vctrl)


def test_kvco_spread_skips_missed_points():
    vctrl = np.linspace(0.25, 0.675, 35)
    freq = 1000 * vctrl - 100
    freq[:3] = math.nan
    assert kvco_spread(vctrl, freq) == pytest.approx(0, abs=1e-9)


def test_centre_on_a_known_curve():
    vctrl = np.linspace(0.25, 0.675, 35)
    freq = 10 * np.exp(8 * (vctrl - 0.25))
    assert centre_vctrl(vctrl, freq, 75.0) == pytest.approx(0.25 + math.log(7.5) / 8, abs=1e-6)


def test_centre_above_the_range_and_with_missed_points():
    vctrl = np.linspace(0.25, 0.675, 35)
    freq = 10 * np.exp(8 * (vctrl - 0.25))
    assert centre_vctrl(vctrl, freq, 1e6) is None
    freq[:5] = math.nan
    assert centre_vctrl(vctrl, freq, 75.0) == pytest.approx(0.25 + math.log(7.5) / 8, abs=1e-6)


def test_centre_refuses_a_falling_curve():
    vctrl = np.linspace(0.25, 0.675, 35)
    freq = 100 + 50 * np.sin(20 * vctrl)
    with pytest.raises(BenchError):
        centre_vctrl(vctrl, freq, 100.0)


def test_fit_recovers_a_known_current():
    grid = np.linspace(-1.2, 1.2, 25)
    x, y = [axis.ravel() for axis in np.meshgrid(grid, grid)]
    truth = {"p10": 1.0, "p01": -0.3, "p30": 0.5, "p12": -0.2, "p03": 0.4, "p70": -0.05}
    current = 1e-3 * sum(truth.get(name, 0.0) * x ** i * y ** j for name, (i, j) in zip(NAMES, TERMS))
    coefficients, peak, error = fit(x, y, current)
    assert error < 1e-9
    parameters = {"i_peak": [peak], **{name: [value / peak] for name, value in zip(NAMES, coefficients)}}
    assert static_current(parameters, 0, 0.5, -0.4) == pytest.approx(
        1e-3 * sum(truth.get(name, 0.0) * 0.5 ** i * (-0.4) ** j for name, (i, j) in zip(NAMES, TERMS)))
    assert coefficients[NAMES.index("p10")] / 1e-3 == pytest.approx(1.0)
    assert coefficients[NAMES.index("p01")] / 1e-3 == pytest.approx(-0.3)


def test_read_table_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time vin\n0 1\n1 2\n")
    assert list(read_table(good, ["vin"])["vin"]) == [1.0, 2.0]
    bad = tmp_path / "bad.txt"
    bad.write_text("time vin\n0 1\n1\n")
    with pytest.raises(BenchError):
        read_table(bad, ["vin"])
    with pytest.raises(BenchError):
        read_table(good, ["vout"])
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt", ["vin"])
    nan = tmp_path / "nan.txt"
    nan.write_text("time vin\n0 nan\n")
    with pytest.raises(BenchError):
        read_table(nan, ["vin"])
