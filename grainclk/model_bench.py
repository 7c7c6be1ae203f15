"""Model figures of the loop at one corner, from the band table, pump current, loop
filter and DTC steps and INL measured at that corner on the schematic."""

import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np
import scipy.interpolate

from . import blocks, measure, model, noise
from .blocks import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
BAND_COUNT = 16
BAND_VOLTS = (0.5, 0.85, 1.2)
PUMP_CODE = 19
PUMP_VCTRL = 0.85


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def filled_deck(corner, path, title, **values):
    """A bench deck under the corner's includes, its parameters set on one .param line."""
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    settings = " ".join(f"{name}={value:.12g}" for name, value in values.items())
    return corner.deck(title, "\n".join([f".param {settings}", *body]))


# BAND TABLE

BAND_FIGURE = re.compile(r"^f_b(\d+)_v(\d{4})_mhz$")


def band_table(points, frequencies, bands=BAND_COUNT):
    """Band table in the model's form, {band: [(vctrl, Hz), ...]} with vctrl rising."""
    if len(points) != len(frequencies):
        raise measure.MeasureError(f"{len(points)} band points but {len(frequencies)} frequencies")
    table = {}
    for (band, vctrl), frequency in zip(points, frequencies):
        frequency = float(frequency)
        if not math.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"band {band} at {vctrl} V has no frequency ({frequency})")
        table.setdefault(int(band), []).append((float(vctrl), frequency))
    if sorted(table) != list(range(bands)):
        raise measure.MeasureError(f"the band table must hold bands 0 to {bands - 1}, not {sorted(table)}")
    for band, curve in table.items():
        curve.sort()
        volts, freqs = np.array(curve).T
        if len(curve) != len(BAND_VOLTS) or np.any(np.diff(volts) <= 0):
            raise measure.MeasureError(f"band {band} needs one point at each of {BAND_VOLTS} V, not {volts}")
        if np.any(np.diff(freqs) <= 0):
            raise measure.MeasureError(f"band {band} does not rise with vctrl: {freqs / 1e6} MHz")
    return table


def bench_band_table(figures, bands=BAND_COUNT):
    """Band table from the oscillator bench's f_bNN_vMMMM_mhz figures (vctrl in mV)."""
    points, frequencies = [], []
    for name, value in figures.items():
        match = BAND_FIGURE.match(name)
        if match:
            points.append((int(match.group(1)), int(match.group(2)) / 1000))
            frequencies.append(value * 1e6)
    return band_table(points, frequencies, bands)


def bands_measured(corner, deck=ROOT / "benches" / "oscillator.sp"):
    """Band table of the oscillator bench, run at this corner."""
    lines = deck.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return bench_band_table(corner.run("model_bands", corner.deck("band table", body)))


# PUMP CURRENT

PUMP_DECK = ROOT / "benches" / "pump_unit.sp"


def pump_deck(corner, code=PUMP_CODE, vctrl=PUMP_VCTRL):
    return filled_deck(corner, PUMP_DECK, f"pump current at code {code}, vctrl {vctrl} V", code=code, vctrl=vctrl)


def pump_unit(up, down, code=PUMP_CODE, tolerance=0.2):
    """Unit current (A) from the up and down currents at one code.

    Both must flow the right way, and they must agree within tolerance, or the
    steering or the measurement is wrong.
    """
    up, down = float(up), float(down)
    for name, value in (("up", up), ("down", down)):
        if not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"the {name} current is {value} A, not a positive number")
    if abs(up - down) > tolerance * (up + down) / 2:
        raise measure.MeasureError(f"up {up * 1e6:.2f} uA and down {down * 1e6:.2f} uA differ too much to give a unit")
    return (up + down) / 2 / code


def pump_currents(corner, code=PUMP_CODE):
    figures = corner.run("model_pump", pump_deck(corner, code))
    try:
        return figures["pump_up"], figures["pump_down"]
    except KeyError as error:
        raise SimulationError(f"the pump deck printed no {error.args[0]}") from None


# LOOP FILTER

FILTER_DECK = ROOT / "benches" / "filter_ac.sp"

# Below the zero, near it and far above the pole.
FILTER_FREQUENCIES = (1e3, 0.5e6, 100e6)


def filter_deck(corner, vctrl=PUMP_VCTRL):
    frequencies = {f"f{index}": frequency for index, frequency in enumerate(FILTER_FREQUENCIES)}
    return filled_deck(corner, FILTER_DECK, "loop filter admittance", vctrl=vctrl, **frequencies)


def filter_values(frequencies, admittances, iterations=20):
    """R, C1 and C2 of the filter from its admittance at a low, a middle and a high frequency.

    The admittance is j w C2 + j w C1 / (1 + j w R C1). C2 comes from the high
    frequency, R and C1 from the middle one less C2, and the two are refined in turn.
    """
    if len(frequencies) != 3 or len(admittances) != 3:
        raise measure.MeasureError("the filter fit needs three frequencies")
    omega = 2 * math.pi * np.asarray(frequencies, float)
    admittance = np.asarray(admittances, complex)
    if not (np.all(np.isfinite(admittance)) and np.all(omega > 0) and np.all(np.diff(omega) > 0)):
        raise measure.MeasureError("the filter admittance must be finite at three rising frequencies")

    c2 = admittance[2].imag / omega[2]
    resistance = c1 = math.nan
    for _ in range(iterations):
        series = 1 / (admittance[1] - 1j * omega[1] * c2)
        resistance, c1 = series.real, -1 / (omega[1] * series.imag)
        branch = 1j * omega[2] * c1 / (1 + 1j * omega[2] * resistance * c1)
        c2 = (admittance[2] - branch).imag / omega[2]
    values = (resistance, c1, c2)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"the filter fit gives R={resistance}, C1={c1}, C2={c2}")
    total = admittance[0].imag / omega[0]
    if abs(total / (c1 + c2) - 1) > 0.05:
        raise measure.MeasureError(f"C1 + C2 = {(c1 + c2) * 1e12:.2f} pF disagrees with {total * 1e12:.2f} pF at low frequency")
    return values


def filter_measured(corner):
    figures = corner.run("model_filter", filter_deck(corner))
    try:
        admittances = [complex(figures[f"y{k}_real"], figures[f"y{k}_imag"]) for k in range(len(FILTER_FREQUENCIES))]
    except KeyError as error:
        raise SimulationError(f"the filter deck printed no {error.args[0]}") from None
    return filter_values(FILTER_FREQUENCIES, admittances)


# DTC INL

DTC_INL_DECK = ROOT / "benches" / "dtc_inl.sp"

# Two runs side by side, each of six (tap, fine) codes from code 0, so both read
# the same first delay. The fine codes are spread in powers of two, with 31 and 63
# at the top. Taps 16 and 31 give the selection tree's part of the coarse delay
# beside the tap nodes.
DTC_INL_CODES = (((0, 0), (0, 1), (0, 2), (0, 4), (0, 8), (0, 31)),
                 ((0, 0), (0, 16), (0, 32), (31, 0), (0, 63), (16, 0)))
TAPS = 32
FINE_BITS = 6
FINE_CHECK = 31


def dtc_inl_run(corner, codes, name):
    """Delay (s) of each (tap, fine) code through the DTC, and of every tap node from t0."""
    lines = DTC_INL_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    values = " ".join(f"tap{index}={tap} fine{index}={fine}" for index, (tap, fine) in enumerate(codes, 1))
    figures = corner.run(name, corner.deck("DTC INL", "\n".join([f".param {values}", *body])))
    try:
        delays = {code: figures[f"d{index}"] for index, code in enumerate(codes, 1)}
        taps = np.array([figures[f"t0_b{tap}"] for tap in range(TAPS)])
    except KeyError as error:
        raise SimulationError(f"the DTC INL deck printed no {error.args[0]}") from None
    return delays, taps


def dtc_line(delays, taps):
    """Fine step, coarse step, ratio K and INL tables of the DTC from its measured delays.

    The fine delay of every code is interpolated (PCHIP) through the measured codes
    in the number of units switched. This holds on the schematic, whose units are
    all alike, and it keeps the ramp's bend, which makes the single bits' weights
    add up to more than code 63. Code 31 left out and interpolated again gives the
    check. The coarse delay of a tap is its node's delay plus the tree's part, the
    top select level taken from tap 16 and the four lower levels sharing the rest
    of tap 31's equally. Each table is taken against its own least-squares line, as
    LMS learns the gain and K.
    """
    needed = [(0, 0), (0, 63), (0, FINE_CHECK), (16, 0), (31, 0), *((0, 1 << bit) for bit in range(FINE_BITS))]
    for code in needed:
        if code not in delays:
            raise measure.MeasureError(f"no delay for code {code}")
    taps = np.asarray(taps, float)
    if taps.shape != (TAPS,):
        raise measure.MeasureError(f"{taps.size} tap delays, not {TAPS}")
    values = np.array([*delays.values(), *taps], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a DTC delay is not a positive number")
    if np.any(np.diff(taps) <= 0):
        raise measure.MeasureError("the tap delays must rise along the line")

    # FINE STAGE
    zero = delays[(0, 0)]
    measured = sorted(fine for tap, fine in delays if tap == 0)
    fine_delays = np.array([delays[(0, code)] - zero for code in measured])
    if np.any(np.diff(fine_delays) <= 0):
        raise measure.MeasureError("the fine delays must rise with the code")
    codes = np.arange(1 << FINE_BITS)
    fine = scipy.interpolate.PchipInterpolator(measured, fine_delays)(codes)
    others = [index for index, code in enumerate(measured) if code != FINE_CHECK]
    check = scipy.interpolate.PchipInterpolator(np.array(measured)[others], fine_delays[others])(FINE_CHECK)
    weights = fine_delays[[measured.index(1 << bit) for bit in range(FINE_BITS)]]
    fine_step, fine_offset = np.polyfit(codes, fine, 1)

    # COARSE LINE
    tree_top = delays[(16, 0)] - zero - (taps[16] - taps[0])
    tree_all = delays[(31, 0)] - zero - (taps[31] - taps[0])
    lower = (tree_all - tree_top) / 4
    index = np.arange(TAPS)
    coarse = taps + tree_top * (index >> 4 & 1) + lower * np.array([bin(tap & 15).count("1") for tap in index])
    coarse_step, coarse_offset = np.polyfit(index, coarse, 1)
    if not 0 < fine_step < coarse_step:
        raise measure.MeasureError(f"fine step {fine_step:.3g} s and coarse step {coarse_step:.3g} s make no DTC")
    return {
        "fine_step": float(fine_step),
        "coarse_step": float(coarse_step),
        "fine_per_coarse": float(coarse_step / fine_step),
        "fine_inl": fine - (fine_offset + fine_step * codes),
        "coarse_inl": coarse - (coarse_offset + coarse_step * index),
        # code 63 less the sum of the single bits
        "fine_bow": float(fine_delays[-1] - weights.sum()),
        "fine_check_error": float(delays[(0, FINE_CHECK)] - zero - check),
        "tree_top": float(tree_top),
        "tree_all": float(tree_all),
    }


# LOOP DELAY

# Only the divide bench measures the divider's clock-to-output delay through its
# retimer, and it is too long to run here. Its div_delay_ps at ff_m40C_1v89 (126 ps)
# stands in at every corner. The slower corners were not run, and each 100 ps
# missing costs about 0.1 deg at a 2.7 MHz crossover.
DIVIDER_DELAY = 126e-12
DTC_MID_CODE = (16, 0)


def loop_delay(delays, divider_delay=DIVIDER_DELAY):
    """Delay (s) of a divided edge from the ring to the detector: the divider and the
    DTC at the middle of its line."""
    if DTC_MID_CODE not in delays:
        raise measure.MeasureError(f"no delay for code {DTC_MID_CODE}")
    return delays[DTC_MID_CODE] + divider_delay


# MODEL

LOOP_FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "pm_min_half_period_deg", "words_outside_window",
                "hop_settle_us", "hop_band_change_us", "lock_time_us")
CALIBRATION_FIGURES = ("dtc_gain_error_before_pct", "dtc_gain_error_after_pct", "lms_settle_us")
NOISE_FIGURES = ("jitter_ps", "jitter_ring_ps", "jitter_reference_ps", "jitter_resistor_ps", "ring_dbc_1mhz",
                 "ring_corner_khz", "reference_floor_dbc", "pump_floor_dbc", "edge_floor_dbc", "filter_noise_kohm",
                 "noise_crossing_mhz")
SPUR_FIGURES = ("spur_dbc", "spur_word_n", "spur_word_f", "spur_offset_mhz")
BENCH_ERRORS = (SimulationError, measure.MeasureError, ValueError)


def loop_options(unit, filter_rc, delay=0.0):
    resistance, c1, c2 = filter_rc
    return {"pump_unit": unit, "resistance": resistance, "c1": c1, "c2": c2, "delay": delay}


def loop_figures(table, options):
    """Bandwidth, margin, hop and lock figures of the model. Noise comes from the noise runs."""
    figures = model.loop_figures(table, **options)
    return {name: figures[name] for name in LOOP_FIGURES}


class Report:
    """Figures printed as each group is done, and the names that could not be given."""

    def __init__(self):
        self.missing = []

    def print(self, figures):
        for name, value in figures.items():
            if math.isfinite(value):
                print_figure(name, value)
            else:
                self.missing.append(name)

    def group(self, names, compute):
        """Print what compute returns. If it fails, its names are missing and None is returned."""
        try:
            figures = compute()
        except BENCH_ERRORS as error:
            print(f"model: no {', '.join(names)}: {error}", file=sys.stderr, flush=True)
            self.missing.extend(names)
            return None
        self.print(figures)
        return figures


def main():
    corner = Corner.from_environment()

    # The two DTC runs take most of the time, so they run side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        inl_jobs = [pool.submit(dtc_inl_run, corner, codes, f"model_dtc_inl{index}")
                    for index, codes in enumerate(DTC_INL_CODES, 1)]
        band_job = pool.submit(bands_measured, corner)
        pump_job = pool.submit(pump_currents, corner)
        filter_job = pool.submit(filter_measured, corner)
        (first, taps), (second, _) = (job.result() for job in inl_jobs)
        table = band_job.result()
        up, down = pump_job.result()
        filter_rc = filter_job.result()

    # Both runs read code 0 on the same pulses, so they must agree on it.
    if abs(first[(0, 0)] - second[(0, 0)]) > 0.1e-12:
        raise measure.MeasureError(f"the DTC runs disagree on code 0: {first[(0, 0)]:.6g} and {second[(0, 0)]:.6g} s")
    delays = {**first, **second}
    line = dtc_line(delays, taps)
    dtc = model.Dtc(line["fine_step"], line["fine_per_coarse"], line["coarse_inl"], line["fine_inl"])
    unit = pump_unit(up, down)
    delay = loop_delay(delays)
    options = loop_options(unit, filter_rc, delay)
    report = Report()

    # BLOCKS
    report.print({
        "pump_unit_ua": unit * 1e6,
        "pump_mismatch_pct": 200 * (up - down) / (up + down),
        "filter_r_kohm": filter_rc[0] / 1e3,
        "filter_c1_pf": filter_rc[1] * 1e12,
        "filter_c2_pf": filter_rc[2] * 1e12,
        "dtc_fine_step_ps": line["fine_step"] * 1e12,
        "dtc_coarse_step_ps": line["coarse_step"] * 1e12,
        "dtc_fine_per_coarse": line["fine_per_coarse"],
        "dtc_coarse_inl_ps": float(np.max(np.abs(line["coarse_inl"]))) * 1e12,
        "dtc_fine_inl_ps": float(np.max(np.abs(line["fine_inl"]))) * 1e12,
        "dtc_fine_bow_ps": line["fine_bow"] * 1e12,
        "dtc_fine_check_ps": line["fine_check_error"] * 1e12,
        "dtc_tree_top_ps": line["tree_top"] * 1e12,
        "dtc_tree_all_ps": line["tree_all"] * 1e12,
        "dtc_mid_delay_ns": delays[DTC_MID_CODE] * 1e9,
        "loop_delay_ns": delay * 1e9,
    })

    # LOOP AND CALIBRATION
    # The spur comes last, so a failure there costs no other figure.
    report.group(LOOP_FIGURES, lambda: loop_figures(table, options))
    calibration = report.group(CALIBRATION_FIGURES, lambda: model.calibration_figures(table, dtc, **options))

    # NOISE
    # Jitter and noise crossing from device noise and the ring's sensitivity at this corner.
    report.group(NOISE_FIGURES, lambda: noise.model_figures(corner, table, unit, filter_rc, delay=delay))

    # SPUR
    if calibration is None:
        report.missing.extend(SPUR_FIGURES)
    else:
        learned = model.learned_dtc(dtc, calibration)
        report.group(SPUR_FIGURES, lambda: model.spur_figures(table, learned, **options))

    if report.missing:
        raise measure.MeasureError(f"no finite value for {', '.join(report.missing)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
