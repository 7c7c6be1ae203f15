"""Model figures of the loop at one corner, from the band table, pump current, loop
filter and DTC steps and INL measured at that corner on the netlist the
configuration gives."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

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

DTC_CODES_DECK = ROOT / "benches" / "dtc_codes.sp"
DTC_OP_DECK = ROOT / "benches" / "dtc_codes_op.sp"
TAPS = 32
FINE_CODES = 64
DTC_SLOTS = 65
CODE_ZERO = (0, 0)


def dtc_inl_codes(repeat_zero=True):
    """Codes of the two DTC runs, each read in turn after the warm-up.

    The first run walks the fine code up from 0 at tap 0, the second the taps at
    fine 0. Both start at code 0, so they can be checked against each other, and
    each table is one walk from that shared start. A code's delay moves with the
    codes before it, so neither table is split over two runs. Code 0 read again
    at the end of each run shows how far. The operating-point deck has no
    history and reads code 0 only once.
    """
    last = [CODE_ZERO] if repeat_zero else []
    first = [CODE_ZERO, *((0, fine) for fine in range(1, FINE_CODES)), *last]
    second = [CODE_ZERO, *((tap, 0) for tap in range(1, TAPS)), *last]
    return first, second


DTC_INL_CODES = dtc_inl_codes()
DTC_OP_CODES = dtc_inl_codes(repeat_zero=False)


def dtc_codes_deck(corner, codes):
    """The DTC deck for these codes. Slots past the last code repeat it and are never reached."""
    if not 0 < len(codes) <= DTC_SLOTS:
        raise ValueError(f"the DTC deck reads 1 to {DTC_SLOTS} codes, not {len(codes)}")
    lines = DTC_CODES_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    slots = [*codes, *[codes[-1]] * (DTC_SLOTS - len(codes))]
    settings = [f".param codes={len(codes)}",
                *(f".param tap{index}={tap} fine{index}={fine}" for index, (tap, fine) in enumerate(slots, 1))]
    return corner.deck("DTC delay of every tap and fine code", "\n".join([*settings, *body]))


def dtc_op_deck(corner, codes):
    """The operating-point DTC deck for these codes, handed to its control section as vectors."""
    if not codes:
        raise ValueError("the DTC deck needs at least one code")
    lines = DTC_OP_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    settings = [f".csparam codes={len(codes)}",
                *(f".csparam tap{index}={tap} fine{index}={fine}" for index, (tap, fine) in enumerate(codes, 1))]
    return corner.deck("DTC delay of every tap and fine code from its operating point", "\n".join([*settings, *body]))


def dtc_inl_run(corner, codes, name, deck=dtc_codes_deck):
    """Delay (s) from in to out of each code in turn."""
    figures = corner.run(name, deck(corner, codes))
    try:
        return np.array([figures[f"d{index}"] for index in range(1, len(codes) + 1)])
    except KeyError as error:
        raise SimulationError(f"the DTC deck printed no {error.args[0]}") from None


def dtc_table(runs, tolerance=0.1e-12):
    """Delay (s) of each code from runs of (codes, delays), and the largest
    difference between two readings of one code.

    Every run reads code 0 first on the same period, so the runs must agree there.
    Where a code is read again the first reading is kept.
    """
    table, starts, history = {}, [], 0.0
    for codes, delays in runs:
        delays = np.asarray(delays, float)
        if len(codes) != delays.size:
            raise measure.MeasureError(f"{delays.size} delays for {len(codes)} codes")
        if codes[0] != CODE_ZERO:
            raise measure.MeasureError(f"a DTC run starts at {codes[0]}, not at code 0")
        starts.append(delays[0])
        table.setdefault(CODE_ZERO, float(delays[0]))
        for code, delay in zip(codes[1:], delays[1:]):
            if code in table and abs(delay - table[code]) > abs(history):
                history = float(delay - table[code])
            table.setdefault(code, float(delay))
    if max(starts) - min(starts) > tolerance:
        raise measure.MeasureError(f"the DTC runs disagree on code 0: {min(starts):.6g} and {max(starts):.6g} s")
    return table, history


def dtc_line(delays):
    """Steps, ratio K, INL and DNL of the DTC from the delay of every tap at fine 0
    and every fine code at tap 0.

    Each table is taken against its own least-squares line, as LMS learns the gain
    and K. A fine code that does not delay more than the one below it is reported,
    not refused, so that the spur is still taken from the table as measured.
    """
    missing = [code for code in [*((tap, 0) for tap in range(TAPS)), *((0, fine) for fine in range(FINE_CODES))]
               if code not in delays]
    if missing:
        raise measure.MeasureError(f"no delay for {len(missing)} codes, the first {missing[0]}")
    coarse = np.array([delays[(tap, 0)] for tap in range(TAPS)], float)
    fine = np.array([delays[(0, code)] for code in range(FINE_CODES)], float) - delays[CODE_ZERO]
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))) or np.any(coarse <= 0):
        raise measure.MeasureError("a DTC delay is not a positive number")
    coarse_steps, fine_steps = np.diff(coarse), np.diff(fine)
    if np.any(coarse_steps <= 0):
        raise measure.MeasureError(f"the tap delays must rise along the line, not at tap {int(np.argmin(coarse_steps)) + 1}")

    taps, codes = np.arange(TAPS), np.arange(FINE_CODES)
    coarse_step, coarse_offset = np.polyfit(taps, coarse, 1)
    fine_step, fine_offset = np.polyfit(codes, fine, 1)
    if not 0 < fine_step < coarse_step:
        raise measure.MeasureError(f"fine step {fine_step:.3g} s and coarse step {coarse_step:.3g} s make no DTC")
    coarse_dnl = float(np.max(np.abs(coarse_steps - coarse_steps.mean())))
    fine_dnl = float(np.max(np.abs(fine_steps - fine_steps.mean())))
    return {
        "fine_step": float(fine_step),
        "coarse_step": float(coarse_step),
        "fine_per_coarse": float(coarse_step / fine_step),
        "coarse_inl": coarse - (coarse_offset + coarse_step * taps),
        "fine_inl": fine - (fine_offset + fine_step * codes),
        "coarse_dnl": coarse_dnl,
        "fine_dnl": fine_dnl,
        "fine_step_min": float(fine_steps.min()),
        "fine_falls": int(np.sum(fine_steps <= 0)),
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


def model_report(runs, table, up, down, filter_rc, corner=None):
    """Print the block, loop, calibration, noise and spur figures. Without a
    corner the noise runs are left out."""
    delays, history = dtc_table(runs)
    line = dtc_line(delays)
    if line["fine_falls"]:
        print(f"model: {line['fine_falls']} fine codes delay no more than the code below, "
              f"the smallest step is {line['fine_step_min'] * 1e12:.2f} ps", file=sys.stderr, flush=True)
    dtc = model.Dtc(line["fine_step"], line["fine_per_coarse"], line["coarse_inl"], line["fine_inl"])
    unit = pump_unit(up, down)
    delay = loop_delay(delays)
    options = loop_options(unit, filter_rc, delay)
    report = Report()

    # BLOCKS
    block_figures = {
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
        "dtc_dnl_ps": max(line["coarse_dnl"], line["fine_dnl"]) * 1e12,
        "dtc_coarse_dnl_ps": line["coarse_dnl"] * 1e12,
        "dtc_fine_dnl_ps": line["fine_dnl"] * 1e12,
        "dtc_fine_step_min_ps": line["fine_step_min"] * 1e12,
        "dtc_fine_falls": line["fine_falls"],
        "dtc_mid_delay_ns": delays[DTC_MID_CODE] * 1e9,
        "loop_delay_ns": delay * 1e9,
    }
    if any(len(set(codes)) < len(codes) for codes, _ in runs):
        block_figures["dtc_history_ps"] = history * 1e12
    report.print(block_figures)

    # LOOP AND CALIBRATION
    # The spur comes last, so a failure there costs no other figure.
    report.group(LOOP_FIGURES, lambda: loop_figures(table, options))
    calibration = report.group(CALIBRATION_FIGURES, lambda: model.calibration_figures(table, dtc, **options))

    # NOISE
    # Jitter and noise crossing from device noise and the ring's sensitivity at this corner.
    if corner is not None:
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


# MODEL FROM LOGS

CODE_SETTING = re.compile(r"\btap(\d+)=(\d+) fine\1=(\d+)")
CODE_COUNT = re.compile(r"\bcodes=(\d+)")


def logged_figures(path):
    """Figures that a deck printed, read back from its log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = blocks.FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def logged_dtc_runs(folder):
    """(codes, delays) of the two DTC runs of a run folder, from their decks and logs.

    Periodic decks list 65 slots, of which only the first `codes` are read.
    """
    runs = []
    for index in range(1, len(DTC_INL_CODES) + 1):
        deck = (folder / f"model_dtc_codes{index}.sp").read_text()
        count = int(CODE_COUNT.search(deck).group(1))
        codes = [(int(tap), int(fine)) for _, tap, fine in CODE_SETTING.findall(deck)][:count]
        figures = logged_figures(folder / f"model_dtc_codes{index}.log")
        try:
            runs.append((codes, [figures[f"d{slot}"] for slot in range(1, count + 1)]))
        except KeyError as error:
            raise measure.MeasureError(f"{folder} logs no DTC delay {error.args[0]}") from None
    return runs


def report_from_logs(folder, dtc_folder=None):
    """The model's figures but noise from the logs of an earlier run folder, with
    the DTC delays of dtc_folder where given."""
    folder = Path(folder)
    table = bench_band_table(logged_figures(folder / "model_bands.log"))
    pump = logged_figures(folder / "model_pump.log")
    admittances = logged_figures(folder / "model_filter.log")
    try:
        up, down = pump["pump_up"], pump["pump_down"]
        filter_rc = filter_values(FILTER_FREQUENCIES, [complex(admittances[f"y{k}_real"], admittances[f"y{k}_imag"])
                                                       for k in range(len(FILTER_FREQUENCIES))])
    except KeyError as error:
        raise measure.MeasureError(f"{folder} logs no {error.args[0]}") from None
    runs = logged_dtc_runs(Path(dtc_folder or folder))
    return model_report(runs, table, up, down, filter_rc)


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m grainclk.model_bench",
                                     description="Model figures of the loop at the corner that signoff sets.")
    parser.add_argument("--from-logs", metavar="FOLDER",
                        help="run no simulation and take the block figures from this run folder's logs")
    parser.add_argument("--dtc-logs", metavar="FOLDER", help="with --from-logs, the DTC delays from this folder")
    parser.add_argument("--dtc-from-op", action="store_true",
                        help="read each DTC code from its own operating point (benches/dtc_codes_op.sp), a trial form")
    args = parser.parse_args(list(argv))
    if args.from_logs:
        return report_from_logs(args.from_logs, args.dtc_logs)
    if args.dtc_logs:
        parser.error("--dtc-logs needs --from-logs")

    corner = Corner.from_environment()

    # The two DTC runs take most of the time, so they run side by side.
    dtc_codes, deck = (DTC_OP_CODES, dtc_op_deck) if args.dtc_from_op else (DTC_INL_CODES, dtc_codes_deck)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        inl_jobs = [pool.submit(dtc_inl_run, corner, codes, f"model_dtc_codes{index}", deck)
                    for index, codes in enumerate(dtc_codes, 1)]
        band_job = pool.submit(bands_measured, corner)
        pump_job = pool.submit(pump_currents, corner)
        filter_job = pool.submit(filter_measured, corner)
        runs = [(codes, job.result()) for codes, job in zip(dtc_codes, inl_jobs)]
        table = band_job.result()
        up, down = pump_job.result()
        filter_rc = filter_job.result()

    return model_report(runs, table, up, down, filter_rc, corner)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
