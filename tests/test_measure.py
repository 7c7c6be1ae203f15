import math
from pathlib import Path

import numpy as np
import pytest

from grainclk import measure

CASES = Path(__file__).parent / "cases"


def square_wave(frequency, duty, cycles, jitter=0.0, seed=1, points=200):
    """A clock with Gaussian period jitter, sampled finely, 0 to 1.8 V."""
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    lengths = period + jitter * rng.standard_normal(cycles)
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    time = np.linspace(0, starts[-1], cycles * points)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, cycles - 1)
    phase = (time - starts[index]) / lengths[index]
    value = np.where(phase < duty, 1.8, 0.0)
    return time, value, lengths


# FILES

def test_reads_two_signals():
    time, (a, b) = measure.read_wrdata(CASES / "two_signals.wrdata", 2)
    assert time.size == 5
    assert a[2] == pytest.approx(1.8)
    assert b[2] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["truncated.wrdata", "garbled.wrdata", "backwards.wrdata"])
def test_broken_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, 2)


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "two_signals.wrdata", 1)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "absent.wrdata", 2)


# EDGES AND CLOCKS

def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([2.5])


def test_duty_of_known_clock():
    time, value, _ = square_wave(1e9, 0.40, 50)
    duty = measure.duty_cycles(time, value, 0.9)
    assert duty.min() == pytest.approx(0.40, abs=0.01)
    assert duty.max() == pytest.approx(0.40, abs=0.01)


def test_duty_inverted_clock_is_complement():
    time, value, _ = square_wave(1e9, 0.40, 50)
    duty = measure.duty_cycles(time, 1.8 - value, 0.9)
    assert np.mean(duty) == pytest.approx(0.60, abs=0.01)


def test_frequency_and_period_jitter():
    time, value, lengths = square_wave(1e9, 0.5, 400, jitter=2e-12, seed=7)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-3)
    # The sampled record resolves 5 ps, so half of the 2 ps jitter is lost to
    # sampling error unless the comparison uses the lengths themselves.
    assert np.std(lengths) == pytest.approx(2e-12, rel=0.15)
    assert measure.period_jitter_rms(edges) == pytest.approx(np.std(lengths[1:-1]), rel=0.5)
    assert measure.period_jitter_rms(edges) < 4e-12


def test_jitter_twice_is_seen():
    _, _, small = square_wave(1e9, 0.5, 2000, jitter=1e-12, seed=3)
    _, _, large = square_wave(1e9, 0.5, 2000, jitter=2e-12, seed=3)
    edges_small = np.concatenate([[0], np.cumsum(small)])
    edges_large = np.concatenate([[0], np.cumsum(large)])
    ratio = measure.period_jitter_rms(edges_large) / measure.period_jitter_rms(edges_small)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles([0, 1], [0, 0], 0.9)


# LOOP FIGURES

def test_pairing_sign_and_swapped_edges():
    reference = np.arange(10) * 20e-9
    late = reference + 50e-12
    assert measure.pair_edges(reference, late) == pytest.approx(np.full(10, 50e-12))
    # Swapping the two edge lists flips the sign, so a swap cannot pass unseen.
    assert measure.pair_edges(late, reference) == pytest.approx(np.full(10, -50e-12))


def test_frequency_error_per_reference_period():
    reference = np.arange(0, 11) * 20e-9
    ratio = 19.9375
    good = np.arange(0, 230) * (20e-9 / ratio)
    assert measure.frequency_error_ppm(good, reference, ratio) < 1.0
    fast = np.arange(0, 230) * (20e-9 / ratio / (1 + 300e-6))
    assert measure.frequency_error_ppm(fast, reference, ratio) == pytest.approx(300, rel=0.01)


def test_frequency_error_with_swapped_edge_lists_fails_or_is_huge():
    reference = np.arange(0, 11) * 20e-9
    out = np.arange(0, 230) * (20e-9 / 19.9375)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(reference, out, 19.9375)


def test_count_errors():
    reference = np.arange(0, 5) * 20e-9
    out = np.arange(0, 100) * 1e-9
    assert measure.count_errors(out, reference, [20, 20, 20, 20]) == 0
    assert measure.count_errors(out, reference, [20, 21, 20, 19]) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_errors(out, reference, [20, 20])


def test_sign_errors():
    errors = np.array([50e-12, -50e-12, 5e-12, 30e-12])
    right = np.array([1.0, -1.0, -1.0, 1.0])
    assert measure.sign_errors(errors, right, 20e-12) == 0
    # The 5 ps error is under the floor, so its wrong-way correction does not count.
    assert measure.sign_errors(errors, -right, 20e-12) == 3


def test_known_spur_level():
    out_frequency = 1e9
    k = np.arange(4096)
    edge_error = 10e-12 * np.sin(2 * np.pi * 0.0625 * k)
    level = measure.spur_dbc(edge_error, out_frequency, 50e6)
    expected = 20 * math.log10(2 * math.pi * out_frequency * 10e-12 / 2)
    assert level == pytest.approx(expected, abs=0.3)
    doubled = measure.spur_dbc(2 * edge_error, out_frequency, 50e6)
    assert doubled - level == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("bins", [100.5, 100.25, 37.5])
def test_spur_between_bins_reads_its_level(bins):
    out_frequency = 1e9
    k = np.arange(4096)
    edge_error = 10e-12 * np.sin(2 * np.pi * bins * k / k.size + 0.3)
    expected = 20 * math.log10(2 * math.pi * out_frequency * 10e-12 / 2)
    assert measure.spur_dbc(edge_error, out_frequency, 50e6) == pytest.approx(expected, abs=0.05)


def test_spur_of_garbled_record_fails():
    edge_error = np.zeros(64)
    edge_error[5] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edge_error, 1e9, 50e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.zeros(8), 1e9, 50e6)


def test_average_power():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 2e-3)
    assert measure.average_power(time, current, 1.8) == pytest.approx(3.6e-3)


# WORST OVER CORNERS

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_in_both_orders(order):
    values = {"tt": 42.0, "ss": 97.0}
    ordered = {name: values[name] for name in order}
    assert measure.worst(ordered, "max") == ("ss", 97.0)
    assert measure.worst(ordered, "min") == ("tt", 42.0)


def test_worst_refuses_missing_values():
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": 1.0, "ss": float("nan")}, "max")
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")
