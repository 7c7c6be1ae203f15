"""Model figures of the loop at one corner, from the band table, pump current, loop
filter and DTC fine step measured at that corner.

spur_dbc, jitter_ps and lock_time_us are not printed yet. The spur needs the DTC INL of
the extracted layout, the jitter needs block noise runs that are not built, and lock
time has no model yet."""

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
START_ERROR = 0.05


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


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

# The pump is pulsed rather than held in DC. With up held on, the down side draws
# its whole current from the dump node, which the follower feeds with 10 uA at
# most, so dump collapses and the replica sets the up side 30% high. Each current
# is the charge of a 0.75 ns pulse less that of a 0.25 ns pulse, which also
# cancels the charge that the switches inject.
PUMP = """
vsup vdda 0 {{vdd}}
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtcload ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP CODE AND HELD VCTRL
{code}
vpreset preset 0 0
vhold vctrl 0 {vctrl}

* STEERING
{steering}
xcp vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump

.control
set num_threads=1
tran 10p {stop} 0 100p
{measures}
let pump_up = (up_wide - up_narrow)/{extra}
let pump_down = (down_narrow - down_wide)/{extra}
echo "pump_up = $&pump_up"
echo "pump_down = $&pump_down"
.endc
"""

PUMP_SETTLE = 100e-9            # s before the first pulse
PUMP_SLOT = 40e-9               # s, so the dump node recovers between pulses
PUMP_WIDTHS = (0.25e-9, 0.75e-9)
PUMP_EDGE = 40e-12


def pump_deck(corner, code=PUMP_CODE, vctrl=PUMP_VCTRL):
    narrow, wide = PUMP_WIDTHS
    starts = [PUMP_SETTLE + k * PUMP_SLOT for k in range(4)]

    # up narrow, up wide, down narrow, down wide
    steering = []
    for side, slots in (("up", starts[:2]), ("dn", starts[2:])):
        pulses = list(zip(slots, (narrow, wide)))
        steering.append(steering_source(side, pulses, bar=False))
        steering.append(steering_source(side + "b", pulses, bar=True))

    measures = []
    names = ["up_narrow", "up_wide", "down_narrow", "down_wide"]
    for name, start in zip(names, starts):
        measures.append(f"meas tran {name} integ i(vhold) from={start - 2e-9:.4g} to={start - 2e-9 + PUMP_SLOT:.4g}")

    bits = "\n".join(f"vcp{bit} cp{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(5))
    body = PUMP.format(code=bits, vctrl=vctrl, steering="\n".join(steering), measures="\n".join(measures),
                       stop=f"{starts[-1] + PUMP_SLOT:.4g}", extra=f"{wide - narrow:.4g}")
    return corner.deck(f"pump current at code {code}, vctrl {vctrl} V", body)


def steering_source(node, pulses, bar):
    """PWL of steering pulses. A true input rises for each pulse, a bar input falls."""
    rest, active = ("{vdd}", "0") if bar else ("0", "{vdd}")
    points = [f"0 {rest}"]
    for start, width in pulses:
        end = start + width
        points.append(f"{start:.5g} {rest} {start + PUMP_EDGE:.5g} {active} {end:.5g} {active} {end + PUMP_EDGE:.5g} {rest}")
    return f"v{node} {node} 0 pwl({' '.join(points)})"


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

FILTER = """
vin vctrl 0 dc {vctrl} ac 1
xlf vctrl 0 loopfilter
.control
set num_threads=1
{runs}
.endc
"""

# Below the zero, near it and far above the pole.
FILTER_FREQUENCIES = (1e3, 0.5e6, 100e6)


def filter_deck(corner, vctrl=PUMP_VCTRL):
    runs = []
    for index, frequency in enumerate(FILTER_FREQUENCIES):
        runs.append(f"ac lin 1 {frequency:g} {frequency:g}\nlet y = -i(vin)\nlet y_real = real(y)\nlet y_imag = imag(y)\n"
                    f"echo \"y{index}_real = $&y_real\"\necho \"y{index}_imag = $&y_imag\"")
    return corner.deck("loop filter admittance", FILTER.format(vctrl=vctrl, runs="\n".join(runs)))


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


# MODEL

def model_figures(table, unit, filter_rc, fine_step):
    """Figures of the model for one corner's measurements."""
    resistance, c1, c2 = filter_rc
    options = {"pump_unit": unit, "resistance": resistance, "c1": c1, "c2": c2}
    sweep = model.word_sweep(table, **options)
    hop = model.hop_sweep(table, **options)
    _, _, loop = model.word_loop(model.Bands(table), *model.LMS_WORD, **options)
    lms = model.dtc_lms(loop, model.LMS_WORD[1], START_ERROR, fine_step=fine_step)
    return {
        "bw_min_mhz": sweep["bw_min_mhz"],
        "bw_max_mhz": sweep["bw_max_mhz"],
        "pm_min_deg": sweep["pm_min_deg"],
        "noise_crossing_mhz": sweep["noise_crossing_mhz"],
        "hop_settle_us": hop["hop_settle_us"],
        "dtc_gain_error_before_pct": lms["dtc_gain_error_before_pct"],
        "dtc_gain_error_after_pct": lms["dtc_gain_error_after_pct"],
        "pm_min_half_period_deg": sweep["pm_min_half_period_deg"],
        "words_outside_window": sweep["words_outside_window"],
    }


def main():
    corner = Corner.from_environment()

    # The DTC and band runs take most of the time, so they run side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        delay_job = pool.submit(blocks.dtc_steps, corner)
        band_job = pool.submit(bands_measured, corner)
        pump_job = pool.submit(pump_currents, corner)
        filter_job = pool.submit(filter_measured, corner)
        fine_step, _ = delay_job.result()
        table = band_job.result()
        up, down = pump_job.result()
        filter_rc = filter_job.result()

    unit = pump_unit(up, down)
    figures = model_figures(table, unit, filter_rc, fine_step)
    figures.update({
        "pump_unit_ua": unit * 1e6,
        "pump_mismatch_pct": 200 * (up - down) / (up + down),
        "filter_r_kohm": filter_rc[0] / 1e3,
        "filter_c1_pf": filter_rc[1] * 1e12,
        "filter_c2_pf": filter_rc[2] * 1e12,
        "dtc_fine_step_ps": fine_step * 1e12,
    })

    # NOISE
    # Jitter and noise crossing from device noise and the ring's sensitivity at this corner.
    figures.update(noise.model_figures(corner, table, unit, filter_rc))

    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
