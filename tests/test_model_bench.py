import math

import numpy as np
import pytest

from grainclk import model, model_bench
from grainclk.measure import MeasureError


def flat_table(bands=16):
    """Band b at (500 + 40 b) MHz x (1 + 0.4 (v - 0.85)), at each of the bench's three vctrl."""
    points = [(band, vctrl) for band in range(bands) for vctrl in model_bench.BAND_VOLTS]
    return points, [(500e6 + 40e6 * band) * (1 + 0.4 * (vctrl - 0.85)) for band, vctrl in points]


def admittance(frequency, resistance, c1, c2):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)


# BAND TABLE

def test_band_table_known_values():
    points, frequencies = flat_table()
    table = model_bench.band_table(points, frequencies)
    assert sorted(table) == list(range(16))
    assert table[0] == [(0.5, pytest.approx(430e6)), (0.85, pytest.approx(500e6)), (1.2, pytest.approx(570e6))]
    assert table[15][1] == (0.85, pytest.approx(1100e6))
    model.Bands(table)


def test_band_table_sorts_each_band_by_vctrl():
    points, frequencies = flat_table()
    table = model_bench.band_table(points[::-1], frequencies[::-1])
    assert [vctrl for vctrl, _ in table[3]] == [0.5, 0.85, 1.2]


def test_band_table_missing_band():
    points, frequencies = flat_table()
    keep = [k for k, (band, _) in enumerate(points) if band != 7]
    with pytest.raises(MeasureError, match="bands 0 to 15"):
        model_bench.band_table([points[k] for k in keep], [frequencies[k] for k in keep])


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1e6])
def test_band_table_bad_frequency(bad):
    points, frequencies = flat_table()
    frequencies[20] = bad
    with pytest.raises(MeasureError, match="no frequency"):
        model_bench.band_table(points, frequencies)


def test_band_table_falling_band():
    points, frequencies = flat_table()
    frequencies[4] = frequencies[3]
    with pytest.raises(MeasureError, match="band 1 does not rise"):
        model_bench.band_table(points, frequencies)


def test_band_table_from_bench_figures():
    points, frequencies = flat_table()
    figures = {f"f_b{band:02d}_v{round(vctrl * 1000):04d}_mhz": frequency / 1e6
               for (band, vctrl), frequency in zip(points, frequencies)}
    figures.update({"fmin_mhz": 430.0, "kvco_rel_max": 0.45})
    table = model_bench.bench_band_table(figures)
    expected = model_bench.band_table(points, frequencies)
    assert sorted(table) == sorted(expected)
    for band, curve in expected.items():
        assert np.array(table[band]) == pytest.approx(np.array(curve), rel=1e-12)
    assert table[15][2] == (1.2, pytest.approx(1254e6))

    del figures["f_b09_v0850_mhz"]
    with pytest.raises(MeasureError, match="band 9"):
        model_bench.bench_band_table(figures)


def test_band_table_length_mismatch():
    points, frequencies = flat_table()
    with pytest.raises(MeasureError):
        model_bench.band_table(points, frequencies[:-1])


# PUMP UNIT

def test_pump_unit_known_values():
    assert model_bench.pump_unit(96e-6, 94e-6) == pytest.approx(5e-6)


@pytest.mark.parametrize("up, down", [(-95e-6, 95e-6), (95e-6, -95e-6), (math.nan, 95e-6), (0.0, 95e-6)])
def test_pump_unit_wrong_direction(up, down):
    with pytest.raises(MeasureError):
        model_bench.pump_unit(up, down)


def test_pump_unit_mismatch():
    with pytest.raises(MeasureError, match="differ"):
        model_bench.pump_unit(134e-6, 102e-6)


# LOOP FILTER

def test_filter_values_recovers_the_filter():
    frequencies = model_bench.FILTER_FREQUENCIES
    values = (8.7e3, 39.1e-12, 2.6e-12)
    measured = [admittance(frequency, *values) for frequency in frequencies]
    assert model_bench.filter_values(frequencies, measured) == pytest.approx(values, rel=1e-6)


def test_filter_values_rejects_inconsistent_admittance():
    frequencies = model_bench.FILTER_FREQUENCIES
    measured = [admittance(frequency, 8.4e3, 37.8e-12, 2.5e-12) for frequency in frequencies]
    measured[0] *= 1.2
    with pytest.raises(MeasureError, match="low frequency"):
        model_bench.filter_values(frequencies, measured)


def test_filter_values_rejects_nan():
    frequencies = model_bench.FILTER_FREQUENCIES
    with pytest.raises(MeasureError):
        model_bench.filter_values(frequencies, [1j, complex(math.nan, 1), 1j])


# MODEL

def test_model_figures_at_nominal_values():
    table = model.nominal_band_table()
    nominal = (model.RESISTANCE, model.C1, model.C2)
    figures = model_bench.model_figures(table, model.PUMP_UNIT, nominal, 12e-12)
    sweep = model.word_sweep(table)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "noise_crossing_mhz"):
        assert figures[name] == pytest.approx(sweep[name])
    assert figures["hop_settle_us"] == pytest.approx(model.hop_sweep(table)["hop_settle_us"])
    assert figures["dtc_gain_error_before_pct"] == pytest.approx(5.0)
    assert abs(figures["dtc_gain_error_after_pct"]) < 1
    assert not {"spur_dbc", "jitter_ps", "lock_time_us"} & set(figures)
    assert all(np.isfinite(value) for value in figures.values())


# STEERING

def test_steering_sources_are_complementary():
    pulses = [(100e-9, 0.25e-9), (140e-9, 0.75e-9)]
    true = model_bench.steering_source("up", pulses, bar=False).split("pwl(")[1].rstrip(")").split()
    bar = model_bench.steering_source("upb", pulses, bar=True).split("pwl(")[1].rstrip(")").split()
    assert true[0::2] == bar[0::2]
    times = [float(value) for value in true[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    levels = {"0": 0, "{vdd}": 1}
    assert [levels[value] for value in true[1::2]] == [1 - levels[value] for value in bar[1::2]]
    assert [levels[value] for value in true[1::2]] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
