import dataclasses
import math

import numpy as np
import pytest

from grainclk import model

WORDS = [(10, 0x0000), (14, 0x8000), (19, 0xFFFF)]


def nominal_loop(n=19, fraction=0xF000):
    n_total = n + fraction / model.MODULUS
    return model.Loop(model.KVCO_REL * n_total * model.F_REF, n * model.PUMP_UNIT, n_total)


def geometric_mean_loop(f_ref):
    """Pole 16 times the zero, gain set by hand so that crossover sits at 4 times the zero."""
    resistance, c1 = 8.4e3, 37.8e-12
    c2 = c1 / 15
    kvco, n_total = 450e6, 20.0
    zero = 1 / (resistance * c1)
    crossover = 4 * zero
    icp = crossover ** 2 * (c1 + c2) * n_total / (4 * kvco)
    return model.Loop(kvco, icp, n_total, resistance, c1, c2, f_ref), crossover / (2 * math.pi)


# CROSSOVER AND MARGIN

def test_crossover_with_pole_and_zero_far_away():
    icp, resistance, kvco, n_total = 100e-6, 10e3, 500e6, 20.0
    expected = icp * resistance * kvco / (2 * math.pi * n_total)
    continuous = model.Loop(kvco, icp, n_total, resistance, c1=1e-6, c2=1e-16)
    sampled = model.Loop(kvco, icp, n_total, resistance, c1=1e-6, c2=1e-16, f_ref=1e12)
    assert continuous.crossover(sampled=False)[0] == pytest.approx(expected, rel=0.01)
    assert sampled.crossover()[0] == pytest.approx(expected, rel=0.01)


def test_margin_at_geometric_mean_less_half_period():
    loop, crossover = geometric_mean_loop(50e6)
    frequency, margin = loop.crossover(sampled=False)
    ideal = math.degrees(math.atan(4) - math.atan(0.25))
    assert ideal == pytest.approx(61.93, abs=0.01)
    assert frequency == pytest.approx(crossover, rel=1e-3)
    assert margin == pytest.approx(ideal - 180 * crossover / 50e6, abs=0.05)


def test_sampled_margin_approaches_continuous():
    fast, crossover = geometric_mean_loop(5e9)
    ideal = math.degrees(math.atan(4) - math.atan(0.25))
    assert fast.crossover()[1] == pytest.approx(ideal, abs=0.05)

    # The exact sampled loop loses far less than half a period of delay.
    loop, _ = geometric_mean_loop(50e6)
    sampled = loop.crossover()[1]
    assert loop.crossover(sampled=False)[1] < sampled < ideal
    assert ideal - sampled < 3


@pytest.mark.parametrize("field", ["kvco", "icp", "n_total", "resistance", "c1", "c2", "f_ref"])
@pytest.mark.parametrize("value", [math.nan, 0.0, -1.0, math.inf])
def test_loop_rejects_garbled_parameters(field, value):
    parameters = {"kvco": 450e6, "icp": 95e-6, "n_total": 20.0}
    parameters[field] = value
    with pytest.raises(ValueError):
        model.Loop(**parameters)


@pytest.mark.parametrize("delay", [math.nan, -1e-12, 20e-9, math.inf])
def test_loop_rejects_a_delay_outside_the_period(delay):
    with pytest.raises(ValueError):
        model.Loop(450e6, 95e-6, 20.0, delay=delay)


# LOOP DELAY

def test_delay_lowers_the_margin_by_its_phase_at_crossover():
    delay = 4.5e-9
    plain = nominal_loop()
    late = dataclasses.replace(plain, delay=delay)

    # The continuous loop keeps its crossover and loses exactly omega_c T_d.
    frequency, margin = plain.crossover(sampled=False)
    late_frequency, late_margin = late.crossover(sampled=False)
    assert late_frequency == pytest.approx(frequency, rel=1e-9)
    assert margin - late_margin == pytest.approx(math.degrees(2 * math.pi * frequency * delay), abs=1e-6)

    # The sampled loop loses most of it. Part of the delay falls inside the
    # sampling lag that the exact loop already holds.
    frequency, margin = plain.crossover()
    lost = margin - late.crossover()[1]
    expected = math.degrees(2 * math.pi * frequency * delay)
    assert expected == pytest.approx(4.26, abs=0.01)
    assert 0.5 * expected < lost < expected


def test_sampled_delay_is_the_aliased_continuous_delay():
    """Charge kicks at the edges make the sampled gain the sum of the continuous
    gain, delay included, over every image of the reference."""
    delay = 4.5e-9
    loop = dataclasses.replace(nominal_loop(), delay=delay)
    frequency = 2.7e6
    images = frequency + model.F_REF * np.arange(-100000, 100001)
    s = 2j * math.pi * images
    continuous = loop.icp * loop.impedance(s) * loop.kvco / (s * loop.n_total) * np.exp(-s * delay)
    assert loop.open_loop(frequency) == pytest.approx(continuous.sum(), rel=1e-6)


def test_zero_delay_leaves_the_loop_unchanged():
    loop = nominal_loop()
    assert loop.delay == 0
    explicit = dataclasses.replace(loop, delay=0.0)
    assert np.array_equal(loop.phase_step(2e-9, 50), explicit.phase_step(2e-9, 50))
    assert loop.crossover() == explicit.crossover()


def test_word_loop_carries_the_delay():
    bands = model.Bands(model.nominal_band_table())
    _, _, loop = model.word_loop(bands, 14, 0x8000, delay=4e-9)
    assert loop.delay == 4e-9


# STEP RESPONSE

def test_phase_step_agrees_with_linear_model():
    loop = nominal_loop()
    for step in (50e-12, 2e-9):
        pulses = loop.phase_step(step, 100)
        linear = loop.linear_step(step, 100)
        assert model.agreement_pct(pulses, linear) < 2
        assert abs(pulses[-1]) < 0.01 * step
    assert loop.settling_time(2e-9, 20e-12) < 2e-6


@pytest.mark.parametrize("delay", [4.5e-9, 5e-9])
def test_phase_step_with_delay_agrees_with_linear_model(delay):
    loop = dataclasses.replace(nominal_loop(), delay=delay)
    for step in (50e-12, 2e-9):
        pulses = loop.phase_step(step, 100)
        assert model.agreement_pct(pulses, loop.linear_step(step, 100)) < 2
        assert pulses[0] == -step


def test_agreement_known_values():
    measured = np.sin(np.linspace(0, 3, 50))
    assert model.agreement_pct(measured, measured) == 0
    assert model.agreement_pct(1.1 * measured, measured) == pytest.approx(10)
    assert model.agreement_pct(measured, 1.1 * measured) == pytest.approx(100 * 0.1 / 1.1)


@pytest.mark.parametrize("model_errors, measured_errors", [
    (np.zeros(10), np.ones(9)),
    (np.ones(3), np.ones(3)),
    (np.full(10, math.nan), np.ones(10)),
])
def test_agreement_rejects_garbled_responses(model_errors, measured_errors):
    with pytest.raises(ValueError):
        model.agreement_pct(model_errors, measured_errors)


# BANDS AND WORDS

def test_word_sweep_nominal_bands():
    table = model.nominal_band_table()
    bands = model.Bands(table)
    result = model.word_sweep(table, words=WORDS)
    for row in result["words"]:
        target = (row["n"] + row["fraction"] / model.MODULUS) * model.F_REF
        nearest = min(table, key=lambda band: abs(math.log(bands.frequency(band, 0.85) / target)))
        assert row["band"] == nearest
        assert bands.frequency(row["band"], row["vctrl"]) == pytest.approx(target, rel=1e-6)
        assert row["in_window"]
        assert row["kvco_rel"] == pytest.approx(0.45, rel=0.01)
        assert row["noise_crossing_mhz"] == pytest.approx(10 ** (8 / 20), rel=1e-6)

    # Icp = N x 5 uA and Kvco proportional to f, so the bandwidth follows N.
    expected = 10 * model.PUMP_UNIT * model.RESISTANCE * 0.45 * model.F_REF / (2 * math.pi) / 1e6
    assert result["bw_min_mhz"] == pytest.approx(expected, rel=0.05)
    assert 1.7 < result["bw_max_mhz"] / result["bw_min_mhz"] < 1.9
    assert 55 < result["pm_min_deg"] < 65
    assert result["pm_min_half_period_deg"] < result["pm_min_deg"]
    assert result["words_outside_window"] == 0


def test_word_sweep_picks_worst_in_both_orders():
    table = model.nominal_band_table()
    steep = model.nominal_band_table(kvco_rel=0.6)
    table[14] = steep[14]
    forward = model.word_sweep(table, words=[(10, 0), (19, 0xF000)])
    backward = model.word_sweep(table, words=[(19, 0xF000), (10, 0)])
    for key in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert forward[key] == backward[key]
    rows = {row["n"]: row for row in forward["words"]}
    assert rows[19]["band"] == 14
    assert forward["pm_min_deg"] == rows[19]["pm_deg"] < rows[10]["pm_deg"]
    assert forward["bw_max_mhz"] == rows[19]["crossover_mhz"]


def test_word_outside_every_band_is_flagged():
    table = model.nominal_band_table(high=0.8e9)
    result = model.word_sweep(table, words=[(10, 0), (19, 0xFFFF)])
    assert result["words_outside_window"] == 1
    assert not result["words"][1]["in_window"]


def garbled_tables():
    good = model.nominal_band_table(bands=4)
    missing = dict(good)
    del missing[2]
    nan = dict(good)
    nan[1] = [(0.5, 6e8), (0.85, math.nan)]
    falling = dict(good)
    falling[0] = [(0.5, 7e8), (0.85, 6e8)]
    single = dict(good)
    single[3] = [(0.85, 9e8)]
    named = {"0": good[0]}
    return {"empty": {}, "missing band": missing, "nan": nan, "falling": falling, "single point": single,
            "named band": named, "not a table": [good[0]]}


@pytest.mark.parametrize("name", sorted(garbled_tables()))
def test_garbled_band_table_fails(name):
    with pytest.raises(ValueError):
        model.word_sweep(garbled_tables()[name], words=WORDS)


@pytest.mark.parametrize("word", [(9, 0), (20, 0), (14, 65536), (14, -1), (14.5, 0), (math.nan, 0)])
def test_word_out_of_range_fails(word):
    with pytest.raises(ValueError):
        model.word_loop(model.Bands(model.nominal_band_table()), *word)


# NOISE

def test_noise_crossing_moves_with_ring_level():
    assert model.noise_crossing(20) == pytest.approx(10 ** (8 / 20) * 1e6, rel=1e-6)
    assert model.noise_crossing(12) == pytest.approx(model.noise_crossing(20), rel=1e-6)
    assert model.noise_crossing(20, ring_dbc=-93 + 20 * math.log10(2)) == pytest.approx(2 * 10 ** (8 / 20) * 1e6)


def test_free_ring_jitter_known_answer():
    loop = model.Loop(450e6, 1e-12, 20.0)
    result = model.jitter(loop, reference_dbc=-300, temperature=-273.15)
    variance = 2 * 10 ** (-9.3) * 1e12 * (1 / 10e3 - 1 / 25e6)
    assert result["ring_ps"] == pytest.approx(1e12 * math.sqrt(variance) / (2 * math.pi * 1e9), rel=0.01)
    assert result["jitter_ps"] == pytest.approx(result["ring_ps"], rel=1e-3)


def test_reference_floor_inside_a_wide_loop_known_answer():
    loop = model.Loop(1e12, 1e-3, 20.0, c2=1e-18, f_ref=1e12)
    result = model.jitter(loop, ring_dbc=-300, temperature=-273.15, sampled=False)
    variance = 2 * 10 ** (-10.1) * (25e6 - 10e3)
    assert result["reference_ps"] == pytest.approx(1e12 * math.sqrt(variance) / (2 * math.pi * loop.f_out), rel=0.01)


def test_ring_noise_6db_up_doubles_jitter():
    loop = nominal_loop()
    quiet = model.jitter(loop, reference_dbc=-160)
    loud = model.jitter(loop, ring_dbc=-93 + 20 * math.log10(2), reference_dbc=-160)
    assert loud["ring_ps"] == pytest.approx(2 * quiet["ring_ps"], rel=1e-6)
    assert loud["jitter_ps"] == pytest.approx(2 * quiet["jitter_ps"], rel=0.02)
    assert loud["reference_ps"] == quiet["reference_ps"]


def test_jitter_by_source_near_budget():
    result = model.jitter(nominal_loop(19, 0xFFFF))
    assert result["ring_ps"] == pytest.approx(4.5, rel=0.15)
    assert result["reference_ps"] == pytest.approx(4.5, rel=0.15)
    assert 0.3 < result["resistor_ps"] < 1.0
    assert result["jitter_ps"] ** 2 == pytest.approx(
        result["ring_ps"] ** 2 + result["reference_ps"] ** 2 + result["resistor_ps"] ** 2)
    assert result["total_dbc"].shape == result["frequency"].shape


def test_jitter_rejects_garbled_levels():
    with pytest.raises(ValueError):
        model.jitter(nominal_loop(), ring_dbc=math.nan)
    with pytest.raises(ValueError):
        model.jitter(nominal_loop(), start=25e6, stop=10e3)


# HOP SETTLING

def test_hop_settling_grows_when_bandwidth_halves():
    loop = nominal_loop()
    slow = model.Loop(loop.kvco, loop.icp / 2, loop.n_total, loop.resistance, 2 * loop.c1, 2 * loop.c2)
    assert slow.crossover()[0] == pytest.approx(loop.crossover()[0] / 2, rel=0.05)
    fast_time = model.hop_settle(loop)
    assert 0.5e-6 < fast_time < 3e-6
    assert model.hop_settle(slow) / fast_time == pytest.approx(2, rel=0.2)


def test_hop_that_never_settles_fails():
    with pytest.raises(ValueError):
        model.hop_settle(nominal_loop(), periods=20)
    with pytest.raises(ValueError):
        model.hop_settle(nominal_loop(), hop=0.0)


# FRACTIONAL SPUR

def test_spur_of_known_sine():
    loop = nominal_loop()
    count, line, amplitude = 1000, 2, 2e-12
    errors = amplitude * np.sin(2 * math.pi * line * np.arange(count) / count)
    level, offset = model.spur(loop, errors)
    assert offset == pytest.approx(100e3)
    assert level == pytest.approx(20 * math.log10(2 * math.pi * loop.f_out * amplitude / 2), abs=0.2)

    # Far above the bandwidth the loop filters the tone.
    errors = amplitude * np.sin(2 * math.pi * 400 * np.arange(count) / count)
    high, offset = model.spur(loop, errors)
    assert offset == pytest.approx(20e6)
    assert high < level - 10


def test_spur_at_half_the_reference():
    loop = nominal_loop()
    errors = 2e-12 * (-1.0) ** np.arange(64)
    level, offset = model.spur(loop, errors)
    assert offset == pytest.approx(25e6)
    assert level == pytest.approx(20 * math.log10(2 * math.pi * loop.f_out * 1e-12 * abs(loop.closed_loop(25e6))))


def test_spur_of_windowed_sine():
    loop = nominal_loop()
    errors = 2e-12 * np.sin(2 * math.pi * 16.37 * np.arange(8000) / 8000)
    level, offset = model.spur(loop, errors, periodic=False)
    assert offset == pytest.approx(102.3e3, abs=7e3)
    assert level == pytest.approx(20 * math.log10(2 * math.pi * loop.f_out * 1e-12), abs=0.3)


def test_gain_error_sawtooth_spur():
    n, fraction = 19, 0x0100
    loop = nominal_loop(n, fraction)
    period = model.MODULUS // fraction
    for gain_error in (0.03, -0.01):
        level, offset = model.fractional_spur(loop, n, fraction, model.Dtc(gain_error=gain_error))
        sawtooth = abs(gain_error) * math.pi / (period * math.sin(math.pi / period))
        assert offset == pytest.approx(model.F_REF / period)
        assert level == pytest.approx(20 * math.log10(sawtooth), abs=0.5)


def test_coarse_inl_sets_spur():
    loop = nominal_loop(14, 0x0800)
    taps = np.arange(32)
    quiet = model.fractional_spur(loop, 14, 0x0800)[0]
    shifted = model.fractional_spur(loop, 14, 0x0800, model.Dtc(coarse_inl=np.full(32, 5e-12)))[0]
    bowed = model.fractional_spur(loop, 14, 0x0800, model.Dtc(coarse_inl=4e-12 * np.sin(math.pi * taps / 16)))[0]
    assert shifted == pytest.approx(quiet, abs=1e-6)
    assert bowed > quiet + 6


def test_errors_take_each_code_from_the_tables():
    n, fraction, cycles = 17, 0x028F, 4096
    dtc = model.Dtc(fine_step=6.55e-12, fine_per_coarse=17.2)
    period_out = 1 / ((n + fraction / model.MODULUS) * model.F_REF)
    code = model.residues(fraction, cycles) * period_out / dtc.fine_step
    tap = np.minimum(np.floor(code / dtc.fine_per_coarse), 31).astype(int)
    fine = np.minimum(np.floor(code - tap * dtc.fine_per_coarse + 0.5), 63).astype(int)
    coarse_inl, fine_inl = np.zeros(32), np.zeros(64)
    coarse_inl[5], fine_inl[9] = 7e-12, -2e-12
    marked = dataclasses.replace(dtc, coarse_inl=coarse_inl, fine_inl=fine_inl)
    change = model.dtc_errors(n, fraction, marked, cycles) - model.dtc_errors(n, fraction, dtc, cycles)
    assert np.any(tap == 5) and np.any(fine == 9)
    assert change == pytest.approx(7e-12 * (tap == 5) - 2e-12 * (fine == 9), abs=1e-20)


def test_spur_sweep_worst_in_both_orders():
    table = model.nominal_band_table()
    dtc = model.Dtc(gain_error=0.01)
    words = [(19, 0x0100), (10, 0x8000)]
    forward = model.spur_sweep(table, dtc, words=words)
    backward = model.spur_sweep(table, dtc, words=words[::-1])
    assert forward == backward
    assert forward["word"] == (19, 0x0100)


def test_half_way_code_rounds_up():
    n, fraction = 10, 0x8000
    period_out = 1 / ((n + fraction / model.MODULUS) * model.F_REF)
    dtc = model.Dtc(fine_step=period_out / 67, fine_per_coarse=33.0)
    errors = model.dtc_errors(n, fraction, dtc, 64) / dtc.fine_step
    # r = 1/2 asks for 33.5 steps: tap 1 and a fine part of exactly half a step.
    assert errors == pytest.approx(np.tile([0.0, 0.5], 32), abs=1e-9)
    # Error feedback would alternate +0.5 and -0.5 and bring this mean to 0.
    assert np.mean(errors) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("n, fraction, fine_step, fine_per_coarse", [
    (10, 0xF000, 1.8e-12, 39.0),
    (10, 655, 1.8e-12, 38.6),
    (19, 655, 3e-12, 33.0),
    (19, 0xF000, 3e-12, 33.3),
    (19, 0xFFFF, 5e-12, 30.0),
    (14, 0x8000 + 655, 5e-12, 29.7),
])
def test_rounding_error_steps_by_one_fine_step_at_most(n, fraction, fine_step, fine_per_coarse):
    dtc = model.Dtc(fine_step=fine_step, fine_per_coarse=fine_per_coarse)
    errors = model.dtc_errors(n, fraction, dtc, 4096) / fine_step
    assert np.max(np.abs(errors)) <= 0.5 + 1e-9
    assert np.max(np.abs(np.diff(errors))) <= 1 + 1e-9


def test_integer_word_has_no_spur():
    assert model.fractional_spur(nominal_loop(14, 0), 14, 0)[0] == -math.inf


@pytest.mark.parametrize("options", [
    {"coarse_inl": np.zeros(31)},
    {"fine_inl": np.full(64, math.nan)},
    {"fine_inl": np.zeros(16)},
    {"gain_error": math.nan},
    {"fine_step": 0.0},
    {"fine_per_coarse": 63.5},
])
def test_garbled_dtc_fails(options):
    with pytest.raises(ValueError):
        model.Dtc(**options)


def test_garbled_error_sequence_fails():
    with pytest.raises(ValueError):
        model.spur(nominal_loop(), [1e-12, math.nan, 0.0, 1e-12])
    with pytest.raises(ValueError):
        model.spur(nominal_loop(), [1e-12, 0.0])


def clamp_errors(code, fine_per_coarse=20.0):
    """Error in fine steps of the edge at r = 1/2 whose code is `code` fine steps."""
    n, fraction = 10, 0x8000
    period_out = 1 / ((n + fraction / model.MODULUS) * model.F_REF)
    dtc = model.Dtc(fine_step=period_out / (2 * code), fine_per_coarse=fine_per_coarse)
    return model.dtc_errors(n, fraction, dtc, 2)[1] / dtc.fine_step


def test_code_past_the_last_tap_holds_tap_31():
    # 32 taps and 10.3 steps: tap 31 and the 30.3 steps left, rounded.
    assert clamp_errors(32 * 20 + 10.3) == pytest.approx(-0.3, abs=1e-9)
    # 31 taps and 70 steps: the fine count clamps at 63.
    assert clamp_errors(31 * 20 + 70) == pytest.approx(-7.0, abs=1e-9)
    assert clamp_errors(31 * 20 + 62.6) == pytest.approx(0.4, abs=1e-9)


def test_dtc_shorter_than_the_period_still_gives_a_spur():
    n, fraction = 10, 0xF000
    loop = nominal_loop(n, fraction)
    period_out = 1 / loop.f_out
    short = model.Dtc(fine_step=1.5e-12, fine_per_coarse=33.0)
    reach = short.fine_step * (31 * short.fine_per_coarse + 63)
    assert reach < 0.9375 * period_out

    errors = model.dtc_errors(n, fraction, short, 16)
    residue = model.residues(fraction, 16)
    held = residue * period_out > reach + short.fine_step
    assert np.any(held)
    assert errors[held] == pytest.approx(reach - residue[held] * period_out, rel=1e-9)
    assert np.max(np.abs(errors[~held])) <= short.fine_step

    level, offset = model.fractional_spur(loop, n, fraction, short)
    assert math.isfinite(level) and offset > 0
    assert level > model.fractional_spur(loop, n, fraction, model.Dtc(fine_step=2e-12))[0] + 10


# DTC GAIN CALIBRATION

def fine_step_for(gain):
    """Fine step (s) whose true gain is `gain` fine steps per reference period."""
    return 1 / (model.F_REF * gain)


def test_gears_shift_down_to_the_last():
    loop = nominal_loop()
    result = model.dtc_lms(loop, 0xF000, fine_step_for(6000))
    trace = result["trace"] * 6000
    # Steps of the gain, in fine steps, early in the acquisition and after the bound
    early = np.max(np.abs(np.diff(trace[:model.LMS_WINDOW])))
    late = np.max(np.abs(np.diff(trace[-model.LMS_TAIL:])))
    assert 1 < early <= 8 * 1.5
    assert late <= 2 ** -6 * 1.5
    bound = (model.ACQUISITION_WINDOWS + model.TRIM_WINDOWS + 9 * model.GEAR_WINDOWS) * model.LMS_WINDOW
    assert 0 < result["lms_settle_us"] <= bound / model.F_REF * 1e6


def test_single_gear_is_settled_from_the_start():
    result = model.dtc_lms(nominal_loop(), 0xF000, fine_step_for(6000), steps=(0.5,), cycles=4096)
    assert result["lms_settle_us"] == 0


@pytest.mark.parametrize("steps", [(), (1.0, 0.0), (math.nan,), (-1.0,)])
def test_garbled_gears_fail(steps):
    with pytest.raises(ValueError):
        model.dtc_lms(nominal_loop(), 0xF000, 3e-12, steps=steps)


@pytest.mark.parametrize("gains", [(4200, 10500), (10500, 4200)])
def test_lms_converges_from_both_far_ends(gains):
    loop = nominal_loop()
    for gain in gains:
        result = model.dtc_lms(loop, 0xF000, fine_step_for(gain))
        assert result["dtc_gain_true"] == pytest.approx(gain)
        assert result["dtc_gain_error_before_pct"] == pytest.approx(100 * (model.GAIN_START / gain - 1))
        assert abs(result["dtc_gain_error_after_pct"]) < 0.1
        assert 0 < result["lms_settle_us"] < 15360 / model.F_REF * 1e6
        assert not result["at_limit"]


def test_lms_outside_its_register_ends_at_the_limit():
    loop = nominal_loop()
    result = model.dtc_lms(loop, 0xF000, fine_step_for(2000))
    assert result["at_limit"]
    assert result["trace"][-1] == pytest.approx(model.GAIN_LIMITS[0] / 2000 - 1)
    assert result["lms_settle_us"] == math.inf


@pytest.mark.parametrize("start", [1.02, 0.98])
def test_near_integer_word_needs_the_replica(start):
    loop = nominal_loop(19, 655)
    assert 655 / model.MODULUS * model.F_REF == pytest.approx(500e3, rel=0.01)
    gain = 6500
    options = {"gain_start": start * gain, "steps": (0.4,), "cycles": 20000}
    without = model.dtc_lms(loop, 655, fine_step_for(gain), replica=False, **options)
    with_replica = model.dtc_lms(loop, 655, fine_step_for(gain), **options)
    before = 100 * (start - 1)
    assert abs(without["dtc_gain_error_after_pct"]) > abs(before)
    assert math.copysign(1, without["dtc_gain_error_after_pct"]) == math.copysign(1, before)
    assert abs(with_replica["dtc_gain_error_after_pct"]) < 0.5 * abs(before)


def test_lms_repeats_with_its_seed():
    loop = nominal_loop()
    first = model.dtc_lms(loop, 0xF000, 3e-12, cycles=2000)
    again = model.dtc_lms(loop, 0xF000, 3e-12, cycles=2000)
    other = model.dtc_lms(loop, 0xF000, 3e-12, cycles=2000, seed=2)
    assert np.array_equal(first["trace"], again["trace"])
    assert not np.array_equal(first["trace"], other["trace"])


def test_lms_rejects_garbled_inputs():
    with pytest.raises(ValueError):
        model.dtc_lms(nominal_loop(), 0xF000, 3e-12, gain_start=math.nan)
    with pytest.raises(ValueError):
        model.dtc_lms(nominal_loop(), 0xF000, 3e-12, gain_start=model.GAIN_LIMITS[1] + 1)
    with pytest.raises(ValueError):
        model.dtc_lms(nominal_loop(), 0xF000, 0.0)
    with pytest.raises(ValueError):
        model.dtc_lms(nominal_loop(), 0, 3e-12)


# START-UP AND BAND DECISION

def test_settle_time_of_a_known_ramp():
    errors = np.concatenate([np.arange(10) * 1e-12, np.full(20, 9e-12)])
    # 1 ps a period at 50 MHz is 50 ppm, 3 ps is 150 ppm.
    assert model.settle_time(errors) == 0.0
    assert model.settle_time(3 * errors) == pytest.approx(9 / model.F_REF)
    with pytest.raises(ValueError):
        model.settle_time(3 * np.arange(30) * 1e-12)
    with pytest.raises(ValueError):
        model.settle_time([0.0, math.nan, 0.0, 0.0])


def test_lock_windows_known_counts():
    window = model.LOCK_WINDOW
    quiet = np.zeros(8 * window + 1)
    assert model.lock_detect_time(quiet) == pytest.approx(4 * window / model.F_REF)

    # An error under half a period moves no edge across a window boundary.
    late = np.full(8 * window + 1, 0.4 / model.F_REF)
    assert model.lock_detect_time(late) == pytest.approx(4 * window / model.F_REF)

    # A slip of more than a period inside the first window costs it a count.
    slipped = quiet.copy()
    slipped[40:] = 1.2 / model.F_REF
    assert model.lock_detect_time(slipped) == pytest.approx(5 * window / model.F_REF)

    drifting = np.arange(8 * window + 1) * 0.02 / model.F_REF
    with pytest.raises(ValueError):
        model.lock_detect_time(drifting)


def test_lock_windows_after_a_delay():
    window = model.LOCK_WINDOW
    quiet = np.zeros(8 * window + 1)
    assert model.lock_detect_time(quiet, delay=1) == pytest.approx((1 + 4 * window) / model.F_REF)
    # The slip that cost the first window above now falls in the second.
    slipped = quiet.copy()
    slipped[window + 10:] = 1.2 / model.F_REF
    assert model.lock_detect_time(slipped, delay=1) == pytest.approx((1 + 6 * window) / model.F_REF)


# SEQUENCER CYCLE COUNTS

def test_timing_counts_come_from_the_rtl_package():
    text = model.TIMING_PACKAGE.read_text()
    for name, value in model.TIMING.items():
        assert f"localparam int {name} =" in text
        assert isinstance(value, int) and value > 0
    assert model.SETTLE_CYCLES == model.TIMING["SETTLE_CYCLES"] == 100
    assert model.PRESET_CYCLES == 32
    assert (model.SEARCH_STEPS, model.BAND_SETTLE_CYCLES, model.SEARCH_CYCLES) == (4, 16, 128)
    assert (model.LOCK_WINDOW, model.LOCK_WINDOWS) == (64, 4)
    assert model.TIMING["CHOOSE_CYCLES"] == model.TIMING["FREQUENCY_CYCLES"] == model.TIMING["COUNT_BITS"]


def test_timing_package_expressions(tmp_path):
    package = tmp_path / "timing.sv"
    package.write_text("package timing;\n"
                       "  localparam int STEPS = 4;                  // a comment\n"
                       "  localparam int CYCLES = 131_072;\n"
                       "  localparam int SPLIT = CYCLES / (STEPS * 3) + (1 << STEPS) - 2;\n"
                       "  localparam logic [3:0] CODE = 4'd3;\n"
                       "endpackage\n")
    assert model.timing_counts(package) == {"STEPS": 4, "CYCLES": 131072, "SPLIT": 131072 // 12 + 14}

    package.write_text("localparam int LATE = EARLY + 1;\nlocalparam int EARLY = 1;\n")
    with pytest.raises(ValueError):
        model.timing_counts(package)
    package.write_text("localparam int SIZED = 4'd3;\n")
    with pytest.raises(ValueError):
        model.timing_counts(package)
    package.write_text("package empty;\nendpackage\n")
    with pytest.raises(ValueError):
        model.timing_counts(package)


def test_search_and_band_change_cycles():
    # Four trials of 16 settling and 128 counting cycles, nine cycles each for
    # the choice and the band frequency, sixteen for each hop window edge.
    assert model.search_cycles() == 4 * (16 + 128) + 9 + 9 + 2 * 16 == 626
    assert model.search_cycles(5) == model.search_cycles() + 144
    assert model.search_time() == pytest.approx(12.52e-6)
    assert model.band_change_cycles() == 1 + 32 + 626


def test_lock_time_adds_the_sequence():
    bands = model.Bands(model.nominal_band_table())
    # The loop acquires at once here, so the detector needs its four windows.
    expected = 100 + 32 + 626 + 1 + 4 * 64 + 1
    assert model.lock_cycles(bands, 19, 0xF000) == expected == 1016
    assert model.lock_time(bands, 19, 0xF000) == pytest.approx(expected / model.F_REF)
    assert model.lock_time(bands, 19, 0xF000) == pytest.approx(20.32e-6)


def test_every_trial_fast_adds_a_search_step():
    # Band 0 runs above 500 MHz at 0.85 V, so every trial at N = 10 runs fast
    # and search counts band 0 in one more step.
    fast = model.nominal_band_table(low=0.52e9, high=1.2e9)
    bands = model.Bands(fast)
    assert model.search_steps(bands, 500e6) == 5
    assert model.search_steps(bands, 600e6) == 4
    assert model.lock_cycles(bands, 10, 0) >= 100 + 32 + model.search_cycles(5) + 2 + 4 * 64


def test_acquisition_from_the_preset_settles():
    bands = model.Bands(model.nominal_band_table())
    band, vctrl, loop = model.word_loop(bands, 14, 0x8000)
    errors = model.acquire(loop, model.VCTRL_SEARCH - vctrl)
    assert errors[0] == 0.0
    assert 0 < model.settle_time(errors) < 3e-6
    # A larger offset takes longer.
    assert model.settle_time(model.acquire(loop, 0.1)) > model.settle_time(model.acquire(loop, 0.01))


def two_band_table(spacing):
    """Two bands at 0.85 V of 500 MHz and 500 MHz x spacing, Kvco/f 0.45 per volt."""
    return {band: [(v, 500e6 * spacing ** band * math.exp(0.45 * (v - 0.85))) for v in (0.5, 0.85, 1.2)]
            for band in range(2)}


def test_hop_keeps_the_band_inside_the_window():
    bands = model.Bands(two_band_table(1.5))
    start = (10, 0)
    inside = model.word_ratio(10 * (1 + model.HOP_WINDOW_UP - 0.002))
    outside = model.word_ratio(10 * (1 + model.HOP_WINDOW_UP + 0.002))
    time, kept = model.hop(bands, start, inside)
    assert kept and time < 3e-6
    time, kept = model.hop(bands, start, outside)
    assert not kept
    assert time > model.band_change_cycles() / model.F_REF > model.search_time()


def test_hop_window_on_each_side():
    stored = 800e6
    assert model.keeps_band(stored, stored * (1 + model.HOP_WINDOW_UP - 1e-4))
    assert not model.keeps_band(stored, stored * (1 + model.HOP_WINDOW_UP + 1e-4))
    assert model.keeps_band(stored, stored * (1 - model.HOP_WINDOW_DOWN + 1e-4))
    assert not model.keeps_band(stored, stored * (1 - model.HOP_WINDOW_DOWN - 1e-4))
    # 13% above is kept, 13% below is not.
    assert model.keeps_band(stored, stored * 0.885)
    assert model.keeps_band(stored, stored * 1.13) and not model.keeps_band(stored, stored * 0.87)


def test_hop_windows_inside_the_band_reach():
    # Kvco/f of 0.376 per volt, the lowest of any corner, still reaches past both windows.
    reach_up = math.exp(0.376 * 0.35) - 1
    reach_down = 1 - math.exp(-0.376 * 0.35)
    assert model.HOP_WINDOW_UP < reach_up and model.HOP_WINDOW_DOWN < reach_down


def test_hop_across_a_wide_band_step_keeps_the_band():
    # Bands 13 and 14 of the ss band table, 810.6 and 968.1 MHz at 0.85 V. A
    # 3% hop from 875 MHz lands 11.2% above band 13 and stays in it.
    table = {0: [(0.5, 693.6e6), (0.85, 810.6e6), (1.2, 936.8e6)],
             1: [(0.5, 832.2e6), (0.85, 968.1e6), (1.2, 1114.0e6)]}
    bands = model.Bands(table)
    time, kept = model.hop(bands, (17, 0x8000), (18, 1638))
    assert kept and time < 3e-6
    # 16% above band 13 lies past its reach, so search runs again.
    time, kept = model.hop(bands, (17, 0x8000), model.word_ratio(810.6e6 * 1.16 / 50e6))
    assert not kept and time > model.band_change_cycles() / model.F_REF


def test_hop_sweep_worst_in_both_orders():
    table = model.nominal_band_table()
    words = [(10, 0x4000), (19, 0x4000)]
    forward = model.hop_sweep(table, words=words)
    backward = model.hop_sweep(table, words=words[::-1])
    assert forward == backward
    assert forward["word"] == (19, 0x4000)
    assert forward["hop_settle_us"] > model.hop_sweep(table, words=words[:1])["hop_settle_us"] > 0
    assert forward["band_searches"] == 0


def test_hop_sweep_holds_both_ends_of_the_range():
    hops = model.end_hops()
    assert ((10, 0), model.word_ratio(10.3)) in hops
    assert ((19, 0xFFFF), model.word_ratio((19 + 0xFFFF / 65536) * 0.97)) in hops
    assert all(start[0] in model.N_RANGE and end[0] in model.N_RANGE for start, end in hops)

    # Bands 20% apart leave words near the ends far from their band, so a 3% hop
    # there reruns band search and shows in the figure.
    wide = model.nominal_band_table(bands=5, low=0.45e9, high=1.1e9)
    result = model.hop_sweep(wide)
    assert result["band_searches"] > 0
    assert result["hop_settle_us"] > model.band_change_cycles() / model.F_REF * 1e6


def test_band_change_costs_search_and_acquisition():
    table = model.nominal_band_table()
    release_us = model.band_change_cycles() / model.F_REF * 1e6
    assert release_us == pytest.approx(13.18)
    result = model.band_change_sweep(table, words=[(10, 0), (19, 0)])
    assert release_us < result["hop_band_change_us"] < release_us + 3
    assert result["word"] in {(10, 0), (19, 0)}
    assert result["to"] != result["word"]
    # A word in the middle of the range leaves its band for either end.
    middle = model.band_change_sweep(model.nominal_band_table(), words=[(14, 0x8000)])
    assert middle["hop_band_change_us"] > release_us


# MODEL CALL

def test_word_figures_at_typical_parameters():
    figures = model.word_figures(19, 0xF000)
    assert set(figures) == {"lock_time_us", "jitter_ps"}
    assert figures["lock_time_us"] == pytest.approx(20.32, abs=0.01)
    # The model bench's noise runs at tt gave 11.19 ps at this word with the same levels.
    assert figures["jitter_ps"] == pytest.approx(11.19, rel=0.01)
    assert model.word_figures(10, 0)["jitter_ps"] != figures["jitter_ps"]


@pytest.mark.parametrize("word", [(9, 0), (20, 0), (14, 65536), (14, -1)])
def test_word_figures_out_of_range_fails(word):
    with pytest.raises(ValueError):
        model.word_figures(*word)


def test_command_line_prints_both_figures(capsys):
    assert model.main(["19", "0xF000"]) == 0
    hexadecimal = capsys.readouterr().out
    assert model.main(["19", "61440"]) == 0
    assert capsys.readouterr().out == hexadecimal
    figures = dict(line.split(" = ") for line in hexadecimal.splitlines())
    assert set(figures) == {"lock_time_us", "jitter_ps"}
    assert float(figures["jitter_ps"]) == pytest.approx(model.word_figures(19, 0xF000)["jitter_ps"], rel=1e-5)


@pytest.mark.parametrize("argv", [["20", "0"], ["9", "0"], ["14", "0x10000"], ["14", "-1"], ["14", "half"], ["14"]])
def test_command_line_refuses_a_word_out_of_range(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(argv)
    assert stop.value.code != 0
    assert "error" in capsys.readouterr().err


def test_command_line_lock_cycles(capsys):
    assert model.main(["lock-cycles", "--n-int", "19", "--f-frac", "0xF000"]) == 0
    assert capsys.readouterr().out == "lock_time_cycles_model = 1016\n"
    assert model.main(["lock-cycles", "--f-frac", "61440", "--n-int", "19"]) == 0
    assert capsys.readouterr().out == "lock_time_cycles_model = 1016\n"
    assert model.main(["lock-cycles", "--n-int", "14", "--f-frac", "0x8000"]) == 0
    cycles = int(capsys.readouterr().out.split(" = ")[1])
    assert cycles == model.lock_cycles(model.Bands(model.nominal_band_table()), 14, 0x8000)


@pytest.mark.parametrize("argv", [["--n-int", "20", "--f-frac", "0"], ["--n-int", "14", "--f-frac", "0x10000"],
                                  ["--n-int", "14"], ["--n-int", "ten", "--f-frac", "0"], ["19", "0xF000"]])
def test_command_line_lock_cycles_refuses(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(["lock-cycles", *argv])
    assert stop.value.code != 0
    assert "error" in capsys.readouterr().err


# FIGURES

def test_model_figures_on_nominal_bands():
    figures = model.model_figures(model.nominal_band_table())
    assert 1 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 4
    assert figures["pm_min_deg"] > 50
    assert figures["jitter_ps"] < 15
    assert figures["hop_settle_us"] < 3
    assert figures["hop_band_change_us"] > model.band_change_cycles() / model.F_REF * 1e6
    assert figures["lock_time_us"] == pytest.approx(20.32, abs=0.01)
    assert figures["spur_dbc"] < -35
    assert figures["spur_word_n"] in model.N_RANGE and 0 < figures["spur_word_f"] < model.MODULUS
    assert 0 < figures["spur_offset_mhz"] <= 25
    # The default DTC's 3 ps step makes the true gain 6,667 against the start of 6,500.
    assert figures["dtc_gain_error_before_pct"] == pytest.approx(100 * (6500 / 6666.67 - 1), abs=0.01)
    assert abs(figures["dtc_gain_error_after_pct"]) < 0.5
    assert 0 < figures["lms_settle_us"] < 15360 / model.F_REF * 1e6
