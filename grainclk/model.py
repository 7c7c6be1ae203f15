"""Phase-domain model of the grainclk loop.

G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / Ntot, with Z the second-order passive filter
(R in series with C1, C2 across both). Figures come from the exact sampled loop, in
which each detector error delivers its charge Icp * error at the reference edge and the
filter and ring then run for one period. The continuous loop with half a reference
period of delay is kept beside it for comparison.

Random jitter and phase noise are estimates from noise levels and sensitivities,
because ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import argparse
import ast
import dataclasses
import math
import operator
import re
import sys
from pathlib import Path

import numpy as np
import scipy.interpolate
import scipy.optimize
import scipy.signal

from . import rtl

F_REF = 50e6
MODULUS = 65536
N_RANGE = range(10, 20)

PUMP_UNIT = 5e-6                # A per pump code, code = N
RESISTANCE = 8.4e3
C1 = 37.8e-12
C2 = 2.5e-12
VCTRL_SEARCH = 0.85             # band search and preset, V
VCTRL_WINDOW = (0.5, 1.2)       # control window, V
KVCO_REL = 0.45                 # Kvco / f, 1/V

RING_DBC = -93.0                # at 1 MHz offset from a 1 GHz carrier, 1/f^2
REFERENCE_DBC = -101.0 - 20 * math.log10(20)    # referred to the 50 MHz input, -101 dBc/Hz at 1 GHz out
BOLTZMANN = 1.380649e-23


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def _word(n, fraction):
    if int(n) != n or int(n) not in N_RANGE:
        raise ValueError(f"N must be an integer from 10 to 19, not {n}")
    if int(fraction) != fraction or not 0 <= fraction < MODULUS:
        raise ValueError(f"F must be an integer from 0 to 65535, not {fraction}")
    return int(n), int(fraction)


@dataclasses.dataclass
class Loop:
    kvco: float                 # Hz/V at the operating point
    icp: float                  # A
    n_total: float              # N + alpha
    resistance: float = RESISTANCE
    c1: float = C1
    c2: float = C2
    f_ref: float = F_REF
    delay: float = 0.0          # divided edge from the ring to the detector, s

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if field.name != "delay":
                setattr(self, field.name, _positive(field.name, getattr(self, field.name)))
        self.delay = float(self.delay)
        if not 0 <= self.delay < 1 / self.f_ref:
            raise ValueError(f"the loop delay must lie within one reference period, not {self.delay} s")

    @property
    def f_out(self):
        return self.n_total * self.f_ref

    # FREQUENCY DOMAIN

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.resistance * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.resistance * series))

    def open_loop(self, frequency, sampled=True):
        """Loop gain. Sampled, it is the exact per-period loop at the reference rate,
        otherwise the continuous loop with half a reference period of delay. Both hold
        the loop's own delay."""
        if sampled:
            return self._sampled(frequency, closed=False)
        s = 2j * math.pi * np.asarray(frequency, float)
        delay = np.exp(-s * (1 / (2 * self.f_ref) + self.delay))
        return self.icp / (2 * math.pi) * self.impedance(s) * 2 * math.pi * self.kvco / s / self.n_total * delay

    def closed_loop(self, frequency, sampled=True):
        """H, output phase over Ntot times reference phase."""
        if sampled:
            return self._sampled(frequency, closed=True)
        gain = self.open_loop(frequency, sampled)
        return gain / (1 + gain)

    def crossover(self, sampled=True):
        """Unity-gain frequency (Hz) and phase margin (degrees).

        The sampled loop is the default. Half a period of delay, the usual continuous
        stand-in for the detector's sampling, costs 180 fc / f_ref degrees (9 degrees
        at 2.6 MHz), several times what the exact sampled loop loses.
        """
        def excess(log_frequency):
            return math.log(abs(self.open_loop(math.exp(log_frequency), sampled)))

        ceiling = math.log(0.4999 * self.f_ref) if sampled else math.inf
        low, high = math.log(1e6), min(math.log(2e6), ceiling)
        while excess(low) < 0:
            low -= 2
        while excess(high) > 0:
            if high >= ceiling:
                raise ValueError("the loop gain stays above one up to half the reference frequency")
            high = min(high + 2, ceiling)
        frequency = math.exp(scipy.optimize.brentq(excess, low, high, xtol=1e-12))
        margin = 180 + math.degrees(np.angle(self.open_loop(frequency, sampled)))
        return float(frequency), float(margin)

    # SAMPLED LOOP

    def propagate(self, duration):
        """Transition of (v_c1, v_ctrl, advance) over duration, and the state it gains per
        ampere of pump current held that long.

        advance is how much earlier the feedback edge arrives, in seconds. The charge
        on both capacitors is kept while their difference decays with R C1 C2 / (C1 + C2).
        """
        total = self.c1 + self.c2
        rate = total / (self.resistance * self.c1 * self.c2)
        gain = self.kvco / self.f_out
        decay = math.exp(-rate * duration)
        settled = (1 - decay) / rate
        share1, share2 = self.c1 / total, self.c2 / total

        # common charge m = share1 v_c1 + share2 v_ctrl, difference d = v_ctrl - v_c1
        to_common = np.array([share1, share2, 0.0])
        to_difference = np.array([-1.0, 1.0, 0.0])
        transition = np.array([
            to_common - share2 * decay * to_difference,
            to_common + share1 * decay * to_difference,
            [0.0, 0.0, 1.0] + gain * (duration * to_common + share1 * settled * to_difference),
        ])
        difference = settled / self.c2
        drive = np.array([
            duration / total - share2 * difference,
            duration / total + share1 * difference,
            gain * (duration ** 2 / (2 * total) + share1 * (duration - settled) / (rate * self.c2)),
        ])
        return transition, drive

    def discrete(self):
        """Transition over one reference period, and the state jump per second of detector
        error, the pump charge Icp * error being delivered at the edge."""
        transition, _ = self.propagate(1 / self.f_ref)
        kick = np.array([0.0, self.icp / self.c2, 0.0])
        return transition, kick

    def sampled_update(self):
        """Transition over one reference period, and the state gained per second of
        detector error, for the state taken where each divided edge leaves the ring.

        That point lies one loop delay before the reference edge, so the advance in
        the state is what the detector sees at the next edge. The pump charge arrives
        at the edge and then runs for the period less the delay.
        """
        transition, kick = self.discrete()
        rest, _ = self.propagate(1 / self.f_ref - self.delay)
        return transition, rest @ kick

    def _transfer(self, closed):
        """Numerator and denominator in z of the advance over the detector error (open)
        or over a disturbance of it (closed)."""
        transition, drive = self.sampled_update()
        observe = np.array([0.0, 0.0, 1.0])
        matrix = transition - np.outer(drive, observe) if closed else transition
        numerator, denominator = scipy.signal.ss2tf(matrix, drive[:, None], observe[None, :], np.zeros((1, 1)))
        return numerator[0], denominator

    def _sampled(self, frequency, closed):
        numerator, denominator = self._transfer(closed)
        z = np.exp(2j * math.pi * np.asarray(frequency, float) / self.f_ref)
        return np.polyval(numerator, z) / np.polyval(denominator, z)

    def respond(self, disturbance):
        """Detector error and advance (s) for a detector-error disturbance sequence (s).

        A positive disturbance is a feedback edge arriving late. The detector sees
        disturbance less advance, which is the error transfer 1 - H.
        """
        disturbance = np.asarray(disturbance, float)
        advance = scipy.signal.lfilter(*self._transfer(closed=True), disturbance)
        return disturbance - advance, advance

    def linear_step(self, step, periods):
        """Detector error at each reference edge after the reference moves later by step,
        from the linear sampled loop (compare with phase_step)."""
        errors, _ = self.respond(np.full(periods, -float(step)))
        return errors

    def replica_gains(self):
        """Proportional and integral gains of the second-order loop replica.

        C2 is left out, so the replica is the type-II loop a(k+1) = a(k) + kp e(k) + ki sum(e).
        """
        scale = self.kvco * self.icp / self.f_out
        return scale * self.resistance, scale / (self.c1 * self.f_ref)

    # TIME DOMAIN

    def phase_step(self, step, periods, substeps=40, filter_state=(0.0, 0.0)):
        """Detector error (feedback less reference, s) at each reference edge after the
        reference edges move later by `step` seconds, from a settled loop or from the
        given deviations of the C1 and vctrl voltages from their settled values.

        The pump pulse lasts as long as the error, and the filter and ring are stepped
        exactly over each substep with the pump current held. With a loop delay, each
        edge's error is the advance one delay before it, and the substep holding that
        point is split there. The given state is taken one delay before the first edge.
        """
        period = 1 / self.f_ref
        dt = period / substeps
        pieces = [(j * dt, dt) for j in range(substeps)]
        observe_after = substeps - 1
        if self.delay:
            launch = period - self.delay
            j = min(int(launch // dt), substeps - 1)
            head = launch - j * dt
            if head > 0:
                pieces[j:j + 1] = [piece for piece in ((j * dt, head), (launch, dt - head)) if piece[1] > 0]
                observe_after = j
            else:
                observe_after = j - 1
        matrices = {}
        for length in {length for _, length in pieces} | {self.delay}:
            transition, drive = self.propagate(length)
            matrices[length] = (transition.tolist(), drive.tolist())

        state = [float(filter_state[0]), float(filter_state[1]), 0.0]
        observed = state[2]
        if self.delay:
            transition, _ = matrices[self.delay]
            state = [sum(transition[row][col] * state[col] for col in range(3)) for row in range(3)]
        errors = np.empty(periods)
        for k in range(periods):
            error = -step - observed
            errors[k] = error
            direction = math.copysign(self.icp, error)
            for index, (start, length) in enumerate(pieces):
                transition, drive = matrices[length]
                current = direction * min(max((abs(error) - start) / length, 0.0), 1.0)
                state = [
                    transition[row][0] * state[0] + transition[row][1] * state[1]
                    + transition[row][2] * state[2] + drive[row] * current
                    for row in range(3)
                ]
                if index == observe_after:
                    observed = state[2]
        return errors

    def settling_time(self, step, limit, periods=400):
        """Time after which the detector error stays within limit (s)."""
        errors = self.phase_step(step, periods)
        outside = np.nonzero(np.abs(errors) > limit)[0]
        return 0.0 if outside.size == 0 else float((outside[-1] + 1) / self.f_ref)


def agreement_pct(model_errors, measured_errors):
    """RMS difference of two step responses over the RMS of the measured one, in percent."""
    model_errors = np.asarray(model_errors, float)
    measured_errors = np.asarray(measured_errors, float)
    if model_errors.shape != measured_errors.shape or model_errors.size < 4:
        raise ValueError("the step responses must be equal arrays of four samples or more")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ValueError("the step responses must be finite")
    return float(100 * np.sqrt(np.mean((model_errors - measured_errors) ** 2) / np.mean(measured_errors ** 2)))


# BAND TABLE

class Bands:
    """Frequency against vctrl for every band, from the oscillator bench.

    `table` maps band number to (vctrl, frequency in Hz) points. Bands must run from 0
    with none missing, and each needs two or more points with vctrl and frequency rising.
    """

    def __init__(self, table):
        if not isinstance(table, dict) or not table:
            raise ValueError("the band table is empty")
        if any(isinstance(band, bool) or not isinstance(band, (int, np.integer)) for band in table):
            raise ValueError("band numbers must be integers")
        numbers = sorted(table)
        if numbers != list(range(len(numbers))):
            raise ValueError(f"the band table must hold bands 0 to {len(numbers) - 1} with none missing, not {numbers}")
        self.curves = {}
        for band in numbers:
            points = np.asarray(table[band], float)
            if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
                raise ValueError(f"band {band}: two or more (vctrl, frequency) points are needed")
            if not np.all(np.isfinite(points)):
                raise ValueError(f"band {band}: a point is not a number")
            vctrl, frequency = points[:, 0], points[:, 1]
            if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
                raise ValueError(f"band {band}: vctrl and frequency must both rise")
            self.curves[band] = scipy.interpolate.PchipInterpolator(vctrl, frequency, extrapolate=False)

    def frequency(self, band, vctrl):
        curve = self.curves[band]
        low, high = curve.x[0], curve.x[-1]
        if vctrl < low:
            return float(curve(low) + curve(low, 1) * (vctrl - low))
        if vctrl > high:
            return float(curve(high) + curve(high, 1) * (vctrl - high))
        return float(curve(vctrl))

    def kvco(self, band, vctrl):
        curve = self.curves[band]
        return float(curve(min(max(vctrl, curve.x[0]), curve.x[-1]), 1))

    def choose(self, target):
        """Band whose frequency at the search vctrl is nearest the target."""
        return min(self.curves, key=lambda band: abs(math.log(self.frequency(band, VCTRL_SEARCH) / target)))

    def vctrl(self, band, target):
        """Control voltage that gives target in band, extrapolated past the table."""
        curve = self.curves[band]
        low, high = curve.x[0], curve.x[-1]
        if target <= curve(low):
            return float(low + (target - curve(low)) / curve(low, 1))
        if target >= curve(high):
            return float(high + (target - curve(high)) / curve(high, 1))
        return float(scipy.optimize.brentq(lambda v: curve(v) - target, low, high, xtol=1e-9))


def nominal_band_table(bands=16, kvco_rel=KVCO_REL, low=0.47e9, high=1.06e9, points=(0.5, 0.85, 1.2)):
    """Sixteen bands with constant Kvco/f, centres spaced evenly in log frequency at 0.85 V."""
    centres = np.geomspace(low, high, bands)
    return {band: [(v, float(centre * math.exp(kvco_rel * (v - VCTRL_SEARCH)))) for v in points]
            for band, centre in enumerate(centres)}


def word_loop(bands, n, fraction, band=None, pump_unit=PUMP_UNIT, resistance=RESISTANCE, c1=C1, c2=C2, f_ref=F_REF,
              delay=0.0):
    """Band, vctrl and Loop at a word. The band is chosen at the search vctrl unless given."""
    n, fraction = _word(n, fraction)
    n_total = n + fraction / MODULUS
    target = n_total * f_ref
    if band is None:
        band = bands.choose(target)
    vctrl = bands.vctrl(band, target)
    loop = Loop(bands.kvco(band, vctrl), n * pump_unit, n_total, resistance, c1, c2, f_ref, delay)
    return band, vctrl, loop


def word_grid(fractions=None):
    """Every N with F at 16 even steps and 0xFFFF."""
    if fractions is None:
        fractions = [k * 0x1000 for k in range(16)] + [0xFFFF]
    return [(n, fraction) for n in N_RANGE for fraction in fractions]


def _ring_level(ring_dbc, band):
    if not isinstance(ring_dbc, dict):
        return ring_dbc
    if band not in ring_dbc:
        raise ValueError(f"no ring noise level for band {band}")
    return ring_dbc[band]


def word_sweep(band_table, words=None, ring_dbc=RING_DBC, reference_dbc=REFERENCE_DBC, ring_corner=0.0,
               **loop_options):
    """Band, vctrl, Kvco, crossover, margin and noise crossing at every word, with the extremes.

    ring_dbc is one level or a level for each band. Margins are from the sampled loop,
    and from the continuous loop with half a period of delay beside them.
    """
    bands = Bands(band_table)
    rows = []
    for n, fraction in words or word_grid():
        band, vctrl, loop = word_loop(bands, n, fraction, **loop_options)
        level = _ring_level(ring_dbc, band)
        bandwidth, margin = loop.crossover()
        rows.append({
            "n": n, "fraction": fraction, "band": band, "vctrl": vctrl,
            "in_window": VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1],
            "kvco_rel": loop.kvco / loop.f_out,
            "crossover_mhz": bandwidth / 1e6,
            "pm_deg": margin,
            "pm_half_period_deg": loop.crossover(sampled=False)[1],
            "noise_crossing_mhz": noise_crossing(loop.n_total, level, reference_dbc, ring_corner, loop.f_ref) / 1e6,
        })
    return {
        "words": rows,
        "bw_min_mhz": min(row["crossover_mhz"] for row in rows),
        "bw_max_mhz": max(row["crossover_mhz"] for row in rows),
        "pm_min_deg": min(row["pm_deg"] for row in rows),
        "pm_min_half_period_deg": min(row["pm_half_period_deg"] for row in rows),
        "noise_crossing_mhz": min(row["noise_crossing_mhz"] for row in rows),
        "words_outside_window": sum(not row["in_window"] for row in rows),
    }


# NOISE

def ring_noise(offset, carrier, ring_dbc=RING_DBC, ring_corner=0.0):
    """Ring phase noise (dBc/Hz): 1/f^2 from its level at 1 MHz and 1 GHz, 1/f^3 below the corner."""
    offset = np.asarray(offset, float)
    level = ring_dbc + 20 * math.log10(carrier / 1e9) - 20 * np.log10(offset / 1e6)
    return level + 10 * np.log10(1 + ring_corner / offset)


def reference_noise(n_total, reference_dbc=REFERENCE_DBC):
    """Reference-path floor referred to the output (dBc/Hz)."""
    return reference_dbc + 20 * math.log10(n_total)


def noise_crossing(n_total, ring_dbc=RING_DBC, reference_dbc=REFERENCE_DBC, ring_corner=0.0, f_ref=F_REF):
    """Offset (Hz) at which the N^2-scaled reference floor meets the ring's noise."""
    carrier = n_total * f_ref
    floor = reference_noise(n_total, reference_dbc)

    def excess(log_offset):
        return float(ring_noise(math.exp(log_offset), carrier, ring_dbc, ring_corner)) - floor

    low, high = math.log(1e2), math.log(1e10)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("the ring and reference noise do not cross between 100 Hz and 10 GHz")
    return math.exp(scipy.optimize.brentq(excess, low, high, xtol=1e-12))


def jitter(loop, ring_dbc=RING_DBC, reference_dbc=REFERENCE_DBC, ring_corner=0.0, temperature=27.0,
           start=10e3, stop=25e6, points=2001, sampled=True):
    """Integrated random jitter (ps rms) by source and in total, with the curves (dBc/Hz).

    Reference-path noise reaches the output through |H|^2 and ring noise through
    |1 - H|^2. The filter resistor's 4kTR is taken as a voltage source in series with
    R. With the pump an open circuit, it reaches vctrl through C1 / (C1 + C2) over
    (1 + s R C1 C2 / (C1 + C2)). The ring turns that into phase 2 pi Kvco vctrl / s, and
    the loop suppresses it as ring noise, by |1 - H|^2. Levels are measured or budget
    figures, so the result is an estimate.
    """
    for name, value in (("ring_dbc", ring_dbc), ("reference_dbc", reference_dbc), ("temperature", temperature)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be a number, not {value}")
    if not 0 < start < stop or points < 2:
        raise ValueError("the integration band must rise from a positive start")
    frequency = np.geomspace(start, stop, points)
    closed = loop.closed_loop(frequency, sampled)

    # SOURCES, single sideband
    reference = 10 ** (reference_noise(loop.n_total, reference_dbc) / 10) * np.abs(closed) ** 2
    ring = 10 ** (ring_noise(frequency, loop.f_out, ring_dbc, ring_corner) / 10) * np.abs(1 - closed) ** 2
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    divider = loop.c1 / (loop.c1 + loop.c2) / (1 + 2j * math.pi * frequency * loop.resistance * series)
    voltage = 4 * BOLTZMANN * (temperature + 273.15) * loop.resistance
    resistor = voltage * np.abs(divider) ** 2 * (loop.kvco / frequency) ** 2 * np.abs(1 - closed) ** 2 / 2

    curves = {"reference": reference, "ring": ring, "resistor": resistor}
    curves["total"] = reference + ring + resistor
    result = {"frequency": frequency}
    with np.errstate(divide="ignore"):
        levels = {name: 10 * np.log10(curve) for name, curve in curves.items()}
    for name, curve in curves.items():
        variance = 2 * np.trapezoid(curve, frequency)
        result[f"{name}_ps"] = 1e12 * math.sqrt(variance) / (2 * math.pi * loop.f_out)
        result[f"{name}_dbc"] = levels[name]
    result["jitter_ps"] = result.pop("total_ps")
    return result


# HOP SETTLING

def hop_settle(loop, hop=0.03, limit_ppm=100.0, periods=2000):
    """Time (s) for a hop of the division ratio to settle, from the linear sampled loop.

    The frequency error is averaged over each reference period. `loop` is the loop at
    the new word. The result holds when its last period outside the limit is the end.
    """
    if not math.isfinite(hop) or hop == 0:
        raise ValueError("the hop must be a nonzero number")
    period = 1 / loop.f_ref
    # A longer ratio makes every feedback edge a further hop * T late.
    _, advance = loop.respond(hop * period * np.arange(periods + 1))
    error_ppm = 1e6 * np.abs(np.diff(advance) / period - hop) / (1 + hop)
    outside = np.nonzero(error_ppm > limit_ppm)[0]
    if outside.size and outside[-1] >= periods - 1:
        raise ValueError("the hop has not settled by the end of the run")
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) * period)


# SEQUENCER CYCLE COUNTS
# Every count of the start-up and search sequence comes from the RTL's timing
# package, so the lock and band-change times follow the sequencer.

TIMING_PACKAGE = rtl.RTL / "grainclk_timing.sv"
_LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);")
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.FloorDiv: operator.floordiv,
              ast.LShift: operator.lshift, ast.RShift: operator.rshift}


def _count(text, known):
    """Value of a localparam's integer expression: numbers, earlier names, + - * / << >>."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"the timing package holds an expression the model cannot read: {text}")
    # SystemVerilog's / on integers truncates, and its numbers may hold underscores.
    python = re.sub(r"(?<=\d)_(?=\d)", "", text).replace("/", "//")
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise ValueError(f"the timing package holds an expression the model cannot read: {text}") from None
    return value(tree.body)


def timing_counts(path=TIMING_PACKAGE):
    """Every `localparam int` of the timing package, by name."""
    counts = {}
    for line in Path(path).read_text().splitlines():
        match = _LOCALPARAM.match(line)
        if match:
            counts[match.group(1)] = _count(match.group(2).strip(), counts)
    if not counts:
        raise ValueError(f"{path} holds no localparam int")
    return counts


TIMING = timing_counts()
SETTLE_CYCLES = TIMING["SETTLE_CYCLES"]         # bias settling; the vctrl preset completes inside it
PRESET_CYCLES = TIMING["PRESET_CYCLES"]
SEARCH_STEPS = TIMING["SEARCH_STEPS"]           # binary steps of band search
BAND_SETTLE_CYCLES = TIMING["BAND_SETTLE_CYCLES"]
SEARCH_CYCLES = TIMING["SEARCH_CYCLES"]         # reference cycles counted for each step
LOCK_WINDOW = TIMING["LOCK_WINDOW_CYCLES"]
LOCK_WINDOWS = TIMING["EQUAL_WINDOWS"]          # equal windows in a row declare lock
# The sequencer acts on a commit at the edge after its write, starts the lock
# windows a cycle into ACQUIRE and takes the detector's lock a cycle later.
COMMIT_CYCLES = 1
LOCK_START_CYCLES = 1
LOCK_TAKE_CYCLES = 1


# START-UP AND BAND DECISION

# Hop windows above and below the stored band frequency. Each holds the widest
# 3% hop that the ss band table asks for (bands 13 and 14 lie 19.4% apart)
# plus the count's 0.8%, and stays 1.6% or more inside the band's reach on that
# side at every corner (at least 15.1% up and 14.0% down).
HOP_WINDOW_UP = 8847 / 65536            # 13.5%
HOP_WINDOW_DOWN = 7864 / 65536          # 12.0%
SETTLE_PPM = 100.0
ACQUIRE_PERIODS = 400


def search_cycles(steps=SEARCH_STEPS):
    """Band search in reference cycles: each step settles the ring on its band and
    counts, then the choice of band, the band frequency and the two hop window
    edges are formed one bit a cycle."""
    return (steps * (BAND_SETTLE_CYCLES + SEARCH_CYCLES) + TIMING["CHOOSE_CYCLES"] + TIMING["FREQUENCY_CYCLES"]
            + 2 * TIMING["WINDOW_EDGE_CYCLES"])


def search_steps(bands, target):
    """Steps of band search for a target (Hz): one more, for band 0, when every trial runs fast."""
    return SEARCH_STEPS + int(bands.frequency(0, VCTRL_SEARCH) >= target)


def search_time(f_ref=F_REF, steps=SEARCH_STEPS):
    """Band search (s)."""
    return search_cycles(steps) / f_ref


def band_change_cycles(steps=SEARCH_STEPS):
    """Reference cycles from a commit that leaves the band to the release of the loop."""
    return COMMIT_CYCLES + PRESET_CYCLES + search_cycles(steps)


def acquire(loop, offset, periods=ACQUIRE_PERIODS):
    """Detector errors (s) at each reference edge after release from the vctrl preset.

    offset is the preset less the settled vctrl (V), on both filter capacitors. The
    phase starts aligned, as the divider restarts on a reference edge.
    """
    if not math.isfinite(offset):
        raise ValueError(f"the vctrl offset must be a number, not {offset}")
    return loop.phase_step(0.0, periods, filter_state=(offset, offset))


def settle_time(errors, f_ref=F_REF, limit_ppm=SETTLE_PPM):
    """Time (s) after which the frequency error averaged over each reference period
    stays within limit_ppm, from the detector errors at successive reference edges."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise ValueError("the detector errors must be three numbers or more")
    error_ppm = 1e6 * np.abs(np.diff(errors)) * f_ref
    outside = np.nonzero(error_ppm > limit_ppm)[0]
    if outside.size and outside[-1] >= error_ppm.size - 1:
        raise ValueError("the loop has not settled by the end of the run")
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) / f_ref)


def lock_detect_time(errors, f_ref=F_REF, window=LOCK_WINDOW, windows=LOCK_WINDOWS, delay=0):
    """Time (s) from release to the end of the first run of equal-count windows,
    the first of which starts delay reference cycles after release.

    Feedback edge k falls at k T + errors[k]. The windows are counted between
    falling reference edges, half a period clear of the rising ones, so a settled
    error near zero never moves an edge across a window boundary.
    """
    errors = np.asarray(errors, float)
    period = 1 / f_ref
    edges = np.arange(errors.size) * period + errors
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the feedback edges do not rise")
    count = (errors.size - 1 - delay) // window
    bounds = (delay + np.arange(count + 1) * window + 0.5) * period
    counts = np.diff(np.searchsorted(edges, bounds))
    run = 0
    for index, fb_count in enumerate(counts):
        run = run + 1 if fb_count == window else 0
        if run == windows:
            return float(bounds[index + 1] - 0.5 * period)
    raise ValueError(f"no {windows} equal windows in a row within {count} windows")


def lock_cycles(bands, n, fraction, **loop_options):
    """Reference cycles from enable to `locked` at a word, as the sequencer counts
    them: bias settling, preset, band search, then acquisition from the vctrl
    preset until the detector's run of equal windows."""
    band, vctrl, loop = word_loop(bands, n, fraction, **loop_options)
    errors = acquire(loop, VCTRL_SEARCH - vctrl)
    acquisition = lock_detect_time(errors, loop.f_ref, delay=LOCK_START_CYCLES) * loop.f_ref
    return (SETTLE_CYCLES + PRESET_CYCLES + search_cycles(search_steps(bands, loop.n_total * loop.f_ref))
            + int(round(acquisition)) + LOCK_TAKE_CYCLES)


def lock_time(bands, n, fraction, **loop_options):
    """Enable to lock (s) at a word, from lock_cycles."""
    return lock_cycles(bands, n, fraction, **loop_options) / loop_options.get("f_ref", F_REF)


def start_words():
    """Every N at the bottom, middle and top of its fraction, for lock and band-change sweeps."""
    return word_grid([0, 0x8000, MODULUS - 1])


def lock_sweep(band_table, words=None, **loop_options):
    """Worst lock time over words."""
    bands = Bands(band_table)
    worst = {"lock_time_us": 0.0, "word": None}
    for n, fraction in words or start_words():
        time = lock_time(bands, n, fraction, **loop_options) * 1e6
        if time >= worst["lock_time_us"]:
            worst = {"lock_time_us": time, "word": (n, fraction)}
    return worst


def word_ratio(n_total):
    """The word (N, F) nearest a division ratio, or None outside the range."""
    n, fraction = int(n_total), int(round((n_total - int(n_total)) * MODULUS))
    if fraction == MODULUS:
        n, fraction = n + 1, 0
    return (n, fraction) if n in N_RANGE else None


def keeps_band(stored, target):
    """The sequencer's hop decision for a target against the stored band frequency."""
    return stored * (1 - HOP_WINDOW_DOWN) <= target <= stored * (1 + HOP_WINDOW_UP)


def hop(bands, start, end, **loop_options):
    """Settling (s) of a hop between words, with the controller's band decision,
    and whether the band was kept.

    The band in use is the one search chose at the start word, and its frequency at
    the search vctrl is the stored one. A target within HOP_WINDOW_UP above it or
    HOP_WINDOW_DOWN below it keeps the band, and the loop settles linearly to the
    new ratio. Any other goes through preset and band search, then acquires from
    the preset.
    """
    band, _, before = word_loop(bands, *start, **loop_options)
    stored = bands.frequency(band, VCTRL_SEARCH)
    n, fraction = _word(*end)
    target = (n + fraction / MODULUS) * before.f_ref
    if keeps_band(stored, target):
        _, _, after = word_loop(bands, n, fraction, band=band, **loop_options)
        return hop_settle(after, after.n_total / before.n_total - 1, SETTLE_PPM), True
    _, vctrl, after = word_loop(bands, n, fraction, **loop_options)
    errors = acquire(after, VCTRL_SEARCH - vctrl)
    release = band_change_cycles(search_steps(bands, target)) / after.f_ref
    return release + settle_time(errors, after.f_ref), False


def end_hops(size=0.03):
    """Hops of the given size onto and off both ends of the range."""
    low, high = (10, 0), (19, MODULUS - 1)
    inner_low = word_ratio(10 * (1 + size))
    inner_high = word_ratio((19 + (MODULUS - 1) / MODULUS) * (1 - size))
    return [(low, inner_low), (inner_low, low), (high, inner_high), (inner_high, high)]


def hop_sweep(band_table, hop_size=0.03, words=None, **loop_options):
    """Worst settling of hops of hop_size up and down from every word, and onto and
    off both ends of the range, each with the controller's band decision."""
    bands = Bands(band_table)
    pairs = []
    for n, fraction in words or word_grid():
        for sign in (1, -1):
            end = word_ratio((n + fraction / MODULUS) * (1 + sign * hop_size))
            if end is not None:
                pairs.append(((n, fraction), end))
    if words is None:
        pairs += end_hops(hop_size)
    worst = {"hop_settle_us": 0.0, "word": None, "to": None, "band_searches": 0}
    for start, end in pairs:
        time, kept = hop(bands, start, end, **loop_options)
        worst["band_searches"] += not kept
        if time * 1e6 >= worst["hop_settle_us"]:
            worst.update({"hop_settle_us": time * 1e6, "word": start, "to": end})
    return worst


def band_change_sweep(band_table, words=None, **loop_options):
    """Worst settling of hops that leave the band, from every word to both ends of
    the range and to the word 20% away, where in range."""
    bands = Bands(band_table)
    worst = {"hop_band_change_us": 0.0, "word": None, "to": None}
    for n, fraction in words or start_words():
        ratio = n + fraction / MODULUS
        ends = [(10, 0), (19, MODULUS - 1), word_ratio(ratio * 1.2), word_ratio(ratio / 1.2)]
        for end in ends:
            if end is None or end == (n, fraction):
                continue
            time, kept = hop(bands, (n, fraction), end, **loop_options)
            if not kept and time * 1e6 >= worst["hop_band_change_us"]:
                worst = {"hop_band_change_us": time * 1e6, "word": (n, fraction), "to": end}
    return worst


# FRACTIONAL SPUR

TAP_MAX = 31
FINE_MAX = 63


@dataclasses.dataclass
class Dtc:
    """DTC after calibration: the rest of its error against code.

    Both INL tables are in seconds against the ideal line of the learned gain and ratio.
    """
    fine_step: float = 3e-12                    # s
    fine_per_coarse: float = 33.0              # learned ratio K
    coarse_inl: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(32))
    fine_inl: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(64))
    gain_error: float = 0.0                     # learned over true gain, less one

    def __post_init__(self):
        self.fine_step = _positive("fine_step", self.fine_step)
        self.fine_per_coarse = _positive("fine_per_coarse", self.fine_per_coarse)
        self.coarse_inl = np.asarray(self.coarse_inl, float)
        self.fine_inl = np.asarray(self.fine_inl, float)
        if self.coarse_inl.shape != (32,) or self.fine_inl.shape != (64,):
            raise ValueError("the DTC needs 32 coarse and 64 fine INL values")
        if not (np.all(np.isfinite(self.coarse_inl)) and np.all(np.isfinite(self.fine_inl))
                and math.isfinite(self.gain_error)):
            raise ValueError("the DTC's INL and gain error must be numbers")
        if self.fine_per_coarse > 63:
            raise ValueError("the fine range cannot hold one coarse step")


def residues(fraction, cycles):
    """Accumulator residue r(k) in [0, 1) at each reference edge, from zero."""
    return (np.arange(cycles, dtype=np.int64) * int(fraction) % MODULUS) / MODULUS


def dtc_errors(n, fraction, dtc, cycles, f_ref=F_REF):
    """Deterministic detector error (s) of each reference edge, feedback late positive.

    The divided edge is early by r T_out. The DTC is asked for c = r T_out (1 + g) in
    fine steps, split into a coarse tap floor(c / K) and a fine count
    floor(c - K floor(c / K) + 1/2), the nearest step with halves rounded up. No error
    is carried from one edge to the next.

    A code of 32 taps or more takes tap 31 and leaves the rest to the fine count,
    which clamps at 63, as grainclk_frac does. A line shorter than the output period
    therefore stops at its last code and the edges that ask for more arrive early.
    """
    n, fraction = _word(n, fraction)
    period_out = 1 / ((n + fraction / MODULUS) * f_ref)
    residue = residues(fraction, cycles)
    code = residue * period_out * (1 + dtc.gain_error) / dtc.fine_step
    tap = np.minimum(np.floor(code / dtc.fine_per_coarse), TAP_MAX).astype(int)
    fine = np.minimum(np.floor(code - tap * dtc.fine_per_coarse + 0.5), FINE_MAX).astype(int)
    delay = (dtc.fine_step * (tap * dtc.fine_per_coarse + fine)
             + dtc.coarse_inl[tap] + dtc.fine_inl[fine])
    return delay - residue * period_out


def spur(loop, errors, periodic=True):
    """Largest output sideband (dBc) and its offset (Hz) for a detector error sequence (s).

    The sequence passes through the sampled closed loop. A periodic sequence must hold
    whole periods. Any other is windowed with a flat top, so its lines keep their
    height but close lines merge.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise ValueError("the error sequence must be four numbers or more")
    weights = np.ones(errors.size) if periodic else scipy.signal.windows.flattop(errors.size, sym=False)
    spectrum = np.fft.rfft((errors - np.average(errors, weights=weights)) * weights) / weights.sum()
    offsets = np.arange(spectrum.size) * loop.f_ref / errors.size
    lines = 2 * math.pi * loop.f_out * np.abs(loop.closed_loop(offsets[1:]) * spectrum[1:])
    # A line at half the reference frequency has no mirror in the transform.
    if errors.size % 2 == 0:
        lines[-1] /= 2
    best = int(np.argmax(lines))
    level = 20 * math.log10(lines[best]) if lines[best] > 0 else -math.inf
    return level, float(offsets[best + 1])


def fractional_spur(loop, n, fraction, dtc=None, cap=16384):
    """Largest fractional spur (dBc) and its offset at one word.

    The error is taken over as many whole accumulator cycles as fit in cap references,
    or over cap references where one cycle is longer.
    """
    dtc = dtc or Dtc()
    n, fraction = _word(n, fraction)
    if fraction == 0:
        return -math.inf, 0.0
    cycle = MODULUS // math.gcd(fraction, MODULUS)
    periodic = cycle <= cap
    cycles = cycle * (cap // cycle) if periodic else cap
    return spur(loop, dtc_errors(n, fraction, dtc, cycles, loop.f_ref), periodic)


def spur_words():
    """Words for the spur sweep: even steps of F, near-integer words and their mirrors."""
    fractions = sorted({k * 0x1000 for k in range(1, 16)} | {0x0800, 0x8800}
                       | {13, 655, 2600, 5243} | {MODULUS - f for f in (13, 655, 2600, 5243)})
    return [(n, fraction) for n in N_RANGE for fraction in fractions]


def spur_sweep(band_table, dtc=None, words=None, cap=16384, **loop_options):
    """Worst fractional spur over words."""
    bands = Bands(band_table)
    worst = {"spur_dbc": -math.inf, "word": None, "offset_hz": None}
    for n, fraction in words or spur_words():
        _, _, loop = word_loop(bands, n, fraction, **loop_options)
        level, offset = fractional_spur(loop, n, fraction, dtc, cap)
        if level >= worst["spur_dbc"]:
            worst = {"spur_dbc": level, "word": (n, fraction), "offset_hz": offset}
    return worst


# DTC GAIN CALIBRATION

# The gain register G of the logic (grainclk_lms) counts fine steps per reference
# period. It starts at 6,500 and is held within 3,000 to 14,000. Its step is
# 2^(3 - g) fine steps per unit filtered regressor in gear g, from 0 to 9. Each
# gear lasts until the sum of signed regressors over a 256-decision window turns
# against the previous window's, or 16 windows in the acquisition (gear 0) and 4
# after it. A trim phase with G held follows the acquisition; the model's sampler
# has no offset, so it is taken as one window. A G limit sends it back to gear 0.
GAIN_START = 6500
GAIN_LIMITS = (3000, 14000)
LMS_STEPS = tuple(2.0 ** (3 - gear) for gear in range(10))
LMS_WINDOW = 256
ACQUISITION_WINDOWS = 16
GEAR_WINDOWS = 4
TRIM_WINDOWS = 1
LMS_CYCLES = 15360 + 2048       # the logic's bound to the last gear, then the averaged tail
LMS_TAIL = 2048


def dtc_lms(loop, fraction, fine_step, gain_start=GAIN_START, steps=LMS_STEPS, limits=GAIN_LIMITS,
            cycles=LMS_CYCLES, replica=True, replica_loop=None, sampler_noise=2e-12, seed=1):
    """Sign-error LMS of the DTC gain G against the sampled loop, one reference cycle a step.

    fine_step (s) is the DTC's own, so the true gain is one reference period in fine
    steps. The code r G / (N + alpha) is rounded with error feedback, and K is taken
    as learned. The sampler sees the DTC error through the loop's 1 - H, plus
    Gaussian noise of sampler_noise rms, its offset taken as trimmed out. The
    regressor r - 1/2 passes through the second-order replica of 1 - H (from
    replica_loop, the loop itself by default) unless replica is False. The gears
    shift as in the logic, and the settling time is when the last gear is reached.
    """
    fine_step = _positive("fine_step", fine_step)
    gain_true = 1 / (loop.f_ref * fine_step)
    low, high = limits
    if not (math.isfinite(gain_start) and low <= gain_start <= high):
        raise ValueError(f"the starting gain must lie within {low} to {high}, not {gain_start}")
    if int(fraction) != fraction or not 0 < fraction < MODULUS:
        raise ValueError("LMS needs a fractional word")
    if not steps or not all(math.isfinite(step) and step > 0 for step in steps):
        raise ValueError(f"every gear needs a positive step, not {steps}")
    if cycles < 4:
        raise ValueError("LMS needs four cycles or more")
    transition, drive = loop.sampled_update()
    transition = transition.tolist()
    drive = drive.tolist()
    proportional, integral = (replica_loop or loop).replica_gains()
    noise = sampler_noise * np.random.default_rng(seed).standard_normal(cycles)
    residue = residues(fraction, cycles).tolist()
    last = len(steps) - 1

    gain = float(gain_start)
    state = [0.0, 0.0, 0.0]
    rounding = replica_advance = replica_sum = 0.0
    gear, windows, held = 0, 0, 0
    window_sum, previous_sum = 0.0, None
    settled_at = 0 if last == 0 else None
    trace = np.empty(cycles)
    for k in range(cycles):
        # DTC, rounded with error feedback
        wanted = residue[k] * gain / loop.n_total
        code = math.floor(wanted + rounding + 0.5)
        rounding += wanted - code
        error = code * fine_step - residue[k] / loop.f_out - state[2]

        # loop, one period
        state = [transition[row][0] * state[0] + transition[row][1] * state[1] + transition[row][2] * state[2]
                 + drive[row] * error for row in range(3)]

        # regressor and update
        regressor = residue[k] - 0.5
        if replica:
            regressor -= replica_advance
            replica_sum += regressor
            replica_advance += proportional * regressor + integral * replica_sum
        sign = 1.0 if error + noise[k] > 0 else -1.0
        window_sum += sign * regressor
        if not held:
            gain = min(max(gain - steps[gear] * sign * regressor, low), high)
        trace[k] = gain / gain_true - 1

        # gears, judged at each window's end
        if (k + 1) % LMS_WINDOW:
            continue
        if gain in limits and gear:
            gear, windows, previous_sum, settled_at = 0, 0, None, None
        elif held:
            held -= 1
            if not held:
                gear, windows, previous_sum = 1, 0, None
        elif gear < last:
            windows += 1
            turned = previous_sum is not None and window_sum * previous_sum < 0
            if turned or windows >= (ACQUISITION_WINDOWS if gear == 0 else GEAR_WINDOWS):
                if gear == 0 and TRIM_WINDOWS:
                    held = TRIM_WINDOWS
                else:
                    gear, windows = gear + 1, 0
                    if gear == last:
                        settled_at = k + 1
                previous_sum = None
            else:
                previous_sum = window_sum
        window_sum = 0.0

    tail = trace[-min(LMS_TAIL, cycles // 4):]
    return {
        "dtc_gain_true": gain_true,
        "dtc_gain_error_before_pct": 100 * (gain_start / gain_true - 1),
        "dtc_gain_error_after_pct": 100 * float(np.mean(tail)),
        "lms_settle_us": math.inf if settled_at is None else settled_at / loop.f_ref * 1e6,
        "at_limit": gain in limits,
        "trace": trace,
    }


# FIGURES

JITTER_WORD = (19, 0xFFFF)      # 1.0 GHz
LMS_WORD = (19, 0xF000)         # start word of the loop run


def loop_figures(band_table, ring_dbc=RING_DBC, reference_dbc=REFERENCE_DBC, ring_corner=0.0, temperature=27.0,
                 **loop_options):
    """Bandwidth, margin, noise crossing, jitter, hop, band change and lock figures."""
    bands = Bands(band_table)
    sweep = word_sweep(band_table, ring_dbc=ring_dbc, reference_dbc=reference_dbc, ring_corner=ring_corner,
                       **loop_options)
    band, _, loop = word_loop(bands, *JITTER_WORD, **loop_options)
    noise = jitter(loop, _ring_level(ring_dbc, band), reference_dbc, ring_corner, temperature)

    figures = {key: value for key, value in sweep.items() if key != "words"}
    figures.update({
        "jitter_ps": noise["jitter_ps"],
        "jitter_ring_ps": noise["ring_ps"],
        "jitter_reference_ps": noise["reference_ps"],
        "jitter_resistor_ps": noise["resistor_ps"],
        "hop_settle_us": hop_sweep(band_table, **loop_options)["hop_settle_us"],
        "hop_band_change_us": band_change_sweep(band_table, **loop_options)["hop_band_change_us"],
        "lock_time_us": lock_sweep(band_table, **loop_options)["lock_time_us"],
    })
    return figures


def calibration_figures(band_table, dtc=None, gain_start=GAIN_START, **loop_options):
    """Gain errors before and after LMS at the loop run's start word, and its settling time."""
    dtc = dtc or Dtc()
    _, _, loop = word_loop(Bands(band_table), *LMS_WORD, **loop_options)
    calibration = dtc_lms(loop, LMS_WORD[1], dtc.fine_step, gain_start)
    return {name: calibration[name] for name in ("dtc_gain_error_before_pct", "dtc_gain_error_after_pct",
                                                 "lms_settle_us")}


def learned_dtc(dtc, calibration):
    """The DTC with the gain that LMS ended on, and K taken as learned exactly."""
    return dataclasses.replace(dtc, gain_error=calibration["dtc_gain_error_after_pct"] / 100)


def spur_figures(band_table, dtc, **loop_options):
    """Worst fractional spur over the spur words, its word and its offset."""
    spur = spur_sweep(band_table, dtc, **loop_options)
    return {
        "spur_dbc": spur["spur_dbc"],
        "spur_word_n": spur["word"][0],
        "spur_word_f": spur["word"][1],
        "spur_offset_mhz": spur["offset_hz"] / 1e6,
    }


def model_figures(band_table, dtc=None, ring_dbc=RING_DBC, reference_dbc=REFERENCE_DBC, ring_corner=0.0,
                  temperature=27.0, gain_start=GAIN_START, **loop_options):
    """Every model figure of the limits file for one corner's band table and DTC.

    The spur is taken with the gain that the LMS learns from the logic's start, and
    with the DTC's ratio K taken as learned exactly.
    """
    dtc = dtc or Dtc()
    figures = loop_figures(band_table, ring_dbc, reference_dbc, ring_corner, temperature, **loop_options)
    calibration = calibration_figures(band_table, dtc, gain_start, **loop_options)
    figures.update(calibration)
    figures.update(spur_figures(band_table, learned_dtc(dtc, calibration), **loop_options))
    return figures


# TYPICAL PARAMETERS
# Measured by the model bench at tt_27C_1v80 on the schematic (signoff sim
# signoff/grainclk.toml model --corner tt_27C_1v80): the band table from its run of
# the oscillator deck, the pump unit from its pulsed pump deck and the filter from
# its admittance fit, and the noise levels from its noise runs (ring white level
# and 1/f^3 corner, reference-path floor at N = 20), all in one run of the cells as
# committed.
TYPICAL_BANDS = {
    0: ((0.5, 257.944e6), (0.85, 308.337e6), (1.2, 372.309e6)),
    1: ((0.5, 272.271e6), (0.85, 325.465e6), (1.2, 392.643e6)),
    2: ((0.5, 288.278e6), (0.85, 344.495e6), (1.2, 415.332e6)),
    3: ((0.5, 306.205e6), (0.85, 365.765e6), (1.2, 440.733e6)),
    4: ((0.5, 326.821e6), (0.85, 389.898e6), (1.2, 469.883e6)),
    5: ((0.5, 349.967e6), (0.85, 417.299e6), (1.2, 502.673e6)),
    6: ((0.5, 376.703e6), (0.85, 448.84e6), (1.2, 540.457e6)),
    7: ((0.5, 407.726e6), (0.85, 485.747e6), (1.2, 582.832e6)),
    8: ((0.5, 445.606e6), (0.85, 533.946e6), (1.2, 643.946e6)),
    9: ((0.5, 489.586e6), (0.85, 585.884e6), (1.2, 705.555e6)),
    10: ((0.5, 543.182e6), (0.85, 649.271e6), (1.2, 780.905e6)),
    11: ((0.5, 609.483e6), (0.85, 727.334e6), (1.2, 873.177e6)),
    12: ((0.5, 696.949e6), (0.85, 840.459e6), (1.2, 1013.69e6)),
    13: ((0.5, 808.299e6), (0.85, 971.648e6), (1.2, 1167.53e6)),
    14: ((0.5, 961.768e6), (0.85, 1150.69e6), (1.2, 1375.04e6)),
    15: ((0.5, 1180.87e6), (0.85, 1401.24e6), (1.2, 1660.66e6)),
}
TYPICAL_LOOP = {"pump_unit": 5.3823e-6, "resistance": 8.4795e3, "c1": 38.185e-12, "c2": 2.5357e-12}
TYPICAL_RING_DBC = -94.83              # white (1/f^2) level at 1 MHz from 1 GHz
TYPICAL_RING_CORNER = 24.14e6          # 1/f^3 corner, Hz
TYPICAL_REFERENCE_DBC = -113.21 - 20 * math.log10(20.0)     # floor at 1 GHz out, referred to the 50 MHz input


def word_figures(n, fraction, band_table=None, ring_dbc=TYPICAL_RING_DBC, reference_dbc=TYPICAL_REFERENCE_DBC,
                 ring_corner=TYPICAL_RING_CORNER, **loop_options):
    """Lock time (us, reset to lock) and random jitter (ps rms, 10 kHz to 25 MHz) at
    one word, with the typical parameters unless others are given."""
    n, fraction = _word(n, fraction)
    bands = Bands(TYPICAL_BANDS if band_table is None else band_table)
    options = dict(TYPICAL_LOOP, **loop_options)
    band, _, loop = word_loop(bands, n, fraction, **options)
    return {
        "lock_time_us": lock_time(bands, n, fraction, **options) * 1e6,
        "jitter_ps": jitter(loop, _ring_level(ring_dbc, band), reference_dbc, ring_corner)["jitter_ps"],
    }


def lock_cycles_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m grainclk.model lock-cycles",
                                     description="Reference cycles from enable to lock at one word, with the "
                                                 "logic bench's loop: sixteen bands from 0.47 to 1.06 GHz at 0.85 V "
                                                 "and the nominal pump and filter.")
    parser.add_argument("--n-int", required=True, help="integer part N, 10 to 19")
    parser.add_argument("--f-frac", required=True, help="fraction F, 0 to 65535, decimal or 0x hex")
    args = parser.parse_args(argv)
    try:
        n, fraction = int(args.n_int, 0), int(args.f_frac, 0)
    except ValueError:
        parser.error(f"N and F must be integers, not {args.n_int} and {args.f_frac}")
    if n not in N_RANGE:
        parser.error(f"N must be from 10 to 19, not {n}")
    if not 0 <= fraction < MODULUS:
        parser.error(f"F must be from 0 to 65535 (0xFFFF), not {fraction}")
    print(f"lock_time_cycles_model = {lock_cycles(Bands(nominal_band_table()), n, fraction)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["lock-cycles"]:
        return lock_cycles_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m grainclk.model",
                                     description="Lock time and jitter of the model at one word, typical corner. "
                                                 "`lock-cycles --n-int N --f-frac F` prints the lock time in "
                                                 "reference cycles instead.")
    parser.add_argument("n", help="integer part N, 10 to 19")
    parser.add_argument("fraction", metavar="f", help="fraction F, 0 to 65535, decimal or 0x hex")
    args = parser.parse_args(argv)
    try:
        n, fraction = int(args.n, 0), int(args.fraction, 0)
    except ValueError:
        parser.error(f"N and F must be integers, not {args.n} and {args.fraction}")
    if n not in N_RANGE:
        parser.error(f"N must be from 10 to 19, not {n}")
    if not 0 <= fraction < MODULUS:
        parser.error(f"F must be from 0 to 65535 (0xFFFF), not {fraction}")
    for name, value in word_figures(n, fraction).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
