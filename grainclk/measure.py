"""Edge, period, phase and power measurements on simulated waveforms."""

import math

import numpy as np
import scipy.signal


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# WAVEFORM FILES

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` signals into (time, [values...]).

    wrdata writes a time column before every signal. Every row must be whole and
    numeric, time must rise, and every time column must agree.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time column {k} differs")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


# EDGES

def crossings(time, value, threshold, edge="rise"):
    """Times at which value crosses threshold, by linear interpolation."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = value >= threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(time, value, threshold):
    """High time over period for every whole cycle, rise to rise."""
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    duty = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        duty.append((inside[0] - start) / (stop - start))
    return np.array(duty)


def period_jitter_rms(edges):
    return float(np.std(periods(edges)))


def time_interval_error(edges):
    """Edge times less the best straight line through them."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError("fewer than three edges")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


# LOOP FIGURES

def pair_edges(reference, feedback):
    """Detector error of every reference edge: feedback edge less reference edge.

    Each reference edge is paired with the nearest feedback edge, so a positive
    error means the feedback edge is late.
    """
    reference = np.asarray(reference, float)
    feedback = np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(feedback, reference)
    below = np.clip(index - 1, 0, feedback.size - 1)
    above = np.clip(index, 0, feedback.size - 1)
    pick = np.where(np.abs(feedback[below] - reference) <= np.abs(feedback[above] - reference), below, above)
    return feedback[pick] - reference


def cycles_per_period(out_edges, reference):
    """Output cycles within each reference period, with fractions interpolated."""
    out_edges = np.asarray(out_edges, float)
    reference = np.asarray(reference, float)
    if out_edges.size < 2 or reference.size < 2:
        raise MeasureError("too few edges")
    if reference[0] < out_edges[0] or reference[-1] > out_edges[-1]:
        raise MeasureError("reference periods reach beyond the output edges")
    phase = np.interp(reference, out_edges, np.arange(out_edges.size))
    return np.diff(phase)


def frequency_error_ppm(out_edges, reference, ratio):
    """Largest error of the output frequency averaged over each reference period."""
    cycles = cycles_per_period(out_edges, reference)
    return float(np.max(np.abs(cycles / ratio - 1.0)) * 1e6)


def count_errors(out_edges, reference, expected):
    """Reference periods whose whole output cycle count differs from the expected one."""
    reference = np.asarray(reference, float)
    expected = np.asarray(expected)
    if expected.size != reference.size - 1:
        raise MeasureError(f"{expected.size} expected counts for {reference.size - 1} periods")
    out_edges = np.asarray(out_edges, float)
    counts = np.array([np.count_nonzero((out_edges >= a) & (out_edges < b)) for a, b in zip(reference[:-1], reference[1:])])
    return int(np.count_nonzero(counts != expected))


def sign_errors(errors, corrections, floor):
    """Detector errors beyond floor whose correction does not oppose them.

    errors are feedback-less-reference times; corrections are the net charge the
    pump delivered for each (positive raises the oscillator frequency).
    """
    errors = np.asarray(errors, float)
    corrections = np.asarray(corrections, float)
    if errors.shape != corrections.shape:
        raise MeasureError("errors and corrections differ in length")
    big = np.abs(errors) > floor
    # A late feedback edge (positive error) needs a faster oscillator (positive charge).
    return int(np.count_nonzero(big & (np.sign(errors) != np.sign(corrections))))


def spur_dbc(edge_error, out_frequency, sample_rate):
    """Largest tone of a sampled edge-time error, as a sideband level in dBc.

    edge_error holds the output edge displacement in seconds, one sample a
    reference period. A sinusoidal phase of peak p radians gives sidebands of
    20 log10(p / 2).

    The record is weighted by a flat-top window, whose peak reads within 0.01 dB
    of the tone wherever it falls between two bins. A Hann window reads a tone
    half-way between bins 1.4 dB low, on the side that passes a limit.
    """
    edge_error = np.asarray(edge_error, float)
    if edge_error.ndim != 1 or edge_error.size < 16:
        raise MeasureError("fewer than 16 samples")
    if not np.all(np.isfinite(edge_error)):
        raise MeasureError("an edge error is not a number")
    phase = 2 * math.pi * out_frequency * (edge_error - np.mean(edge_error))
    window = scipy.signal.windows.flattop(phase.size, sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / np.sum(window)
    spectrum[0] = 0
    peak = float(np.max(spectrum))
    if peak <= 0:
        return -math.inf
    return 20 * math.log10(peak / 2)


def average_power(time, current, voltage):
    """Mean supply power over the whole record, current drawn from the supply."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two points or more")
    return float(np.trapezoid(current * voltage, time) / (time[-1] - time[0]))


# WORST OVER CORNERS

def worst(values, direction):
    """The worst of named figures: direction 'max' picks the largest, 'min' the smallest.

    Returns (name, value). Every value must be a finite number.
    """
    if not values:
        raise MeasureError("no values")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a finite number")
    if direction == "max":
        return max(values.items(), key=lambda item: item[1])
    if direction == "min":
        return min(values.items(), key=lambda item: item[1])
    raise MeasureError(f"direction must be max or min, not {direction}")
