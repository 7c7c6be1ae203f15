import math
import re

import numpy as np
import pytest

from grainclk import model, model_bench
from grainclk.blocks import Corner, SimulationError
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


# DTC INL

def dtc_delays(coarse, fine, zero=1.5e-9):
    """Delay of every tap at fine 0 and every fine code at tap 0, from the tap
    delays after tap 0 and the fine delays after code 0 (s)."""
    delays = {(tap, 0): zero + float(coarse[tap] - coarse[0]) for tap in range(32)}
    delays.update({(0, code): zero + float(fine[code] - fine[0]) for code in range(64)})
    return delays


def straight(step=3e-12, coarse_step=100e-12):
    return coarse_step * np.arange(32), step * np.arange(64)


def test_dtc_line_reads_every_tap_as_measured():
    coarse, fine = straight()
    # even and odd taps alternate, as through the extracted tree
    coarse = coarse + 10e-12 * (np.arange(32) % 2)
    line = model_bench.dtc_line(dtc_delays(coarse, fine))
    taps = np.arange(32)
    slope, offset = np.polyfit(taps, coarse, 1)
    assert line["coarse_step"] == pytest.approx(slope, rel=1e-9)
    assert line["coarse_inl"] == pytest.approx(coarse - (offset + slope * taps), abs=1e-18)
    assert np.all(np.abs(np.diff(line["coarse_inl"])) > 9e-12)
    assert line["coarse_dnl"] == pytest.approx(10e-12 * (1 + 1 / 31), rel=1e-9)
    assert line["fine_step"] == pytest.approx(3e-12)
    assert np.max(np.abs(line["fine_inl"])) < 1e-18


def test_dtc_line_known_fine_inl_and_dnl():
    coarse, _ = straight()
    codes = np.arange(64)
    fine = 3e-12 * codes - 1e-15 * codes ** 2
    fine[32:] += 1e-12
    line = model_bench.dtc_line(dtc_delays(coarse, fine))
    slope, offset = np.polyfit(codes, fine, 1)
    assert line["fine_step"] == pytest.approx(slope, rel=1e-9)
    assert line["fine_per_coarse"] == pytest.approx(100e-12 / slope)
    assert line["fine_inl"] == pytest.approx(fine - (offset + slope * codes), abs=1e-18)
    steps = np.diff(fine)
    assert line["fine_dnl"] == pytest.approx(np.max(np.abs(steps - (fine[63] - fine[0]) / 63)), rel=1e-9)
    assert line["fine_dnl"] > 0.9e-12
    assert line["fine_falls"] == 0
    assert line["fine_step_min"] == pytest.approx(steps.min())


def test_dtc_line_straight_dtc_has_no_inl():
    line = model_bench.dtc_line(dtc_delays(*straight()))
    for name in ("coarse_inl", "fine_inl"):
        assert np.max(np.abs(line[name])) < 1e-18
    assert line["coarse_dnl"] < 1e-18 and line["fine_dnl"] < 1e-18


def test_dtc_line_falling_fine_code_is_a_figure():
    coarse, fine = straight()
    fine[20] = fine[18]
    line = model_bench.dtc_line(dtc_delays(coarse, fine))
    assert line["fine_falls"] == 1
    assert line["fine_step_min"] == pytest.approx(-3e-12)
    assert line["fine_inl"][20] - line["fine_inl"][19] == pytest.approx(-3e-12 - line["fine_step"])
    assert model.Dtc(line["fine_step"], line["fine_per_coarse"], line["coarse_inl"], line["fine_inl"])


def test_dtc_line_garbled_inputs_fail():
    coarse, fine = straight()
    delays = dtc_delays(coarse, fine)
    for code in ((0, 40), (31, 0)):
        missing = dict(delays)
        del missing[code]
        with pytest.raises(MeasureError, match="no delay"):
            model_bench.dtc_line(missing)
    with pytest.raises(MeasureError):
        model_bench.dtc_line(delays | {(0, 4): math.nan})
    with pytest.raises(MeasureError):
        model_bench.dtc_line(delays | {(7, 0): math.inf})
    with pytest.raises(MeasureError, match="tap 8"):
        model_bench.dtc_line(delays | {(8, 0): delays[(6, 0)]})
    with pytest.raises(MeasureError, match="make no DTC"):
        model_bench.dtc_line(dtc_delays(coarse, fine * 40))


def test_dtc_inl_codes_walk_each_table_from_code_zero():
    fine, taps = model_bench.DTC_INL_CODES
    assert fine == [(0, code) for code in range(64)] + [(0, 0)]
    assert taps == [(tap, 0) for tap in range(32)] + [(0, 0)]
    assert max(len(fine), len(taps)) <= model_bench.DTC_SLOTS


def test_dtc_table_checks_code_zero_and_keeps_first_readings():
    first, second = model_bench.DTC_INL_CODES
    delays = dtc_delays(*straight())
    one = [delays[code] for code in first]
    two = [delays[code] for code in second]
    one[-1] += 0.4e-12
    two[-1] -= 0.7e-12
    table, history = model_bench.dtc_table([(first, one), (second, two)])
    assert table == pytest.approx(delays)
    assert history == pytest.approx(-0.7e-12)

    with pytest.raises(MeasureError, match="disagree on code 0"):
        model_bench.dtc_table([(first, one), (second, [two[0] + 0.2e-12, *two[1:]])])
    with pytest.raises(MeasureError):
        model_bench.dtc_table([(first, one[:-1])])
    with pytest.raises(MeasureError, match="starts at"):
        model_bench.dtc_table([(second[1:], two[1:])])


def test_dtc_op_codes_read_every_code_once():
    fine, taps = model_bench.DTC_OP_CODES
    assert fine == [(0, code) for code in range(64)]
    assert taps == [(tap, 0) for tap in range(32)]
    delays = dtc_delays(*straight())
    table, history = model_bench.dtc_table([(fine, [delays[code] for code in fine]),
                                            (taps, [delays[code] for code in taps])])
    assert table == pytest.approx(delays)
    assert history == 0


def test_alternating_taps_raise_the_spur():
    table = model.nominal_band_table()
    options = model_bench.loop_options(model.PUMP_UNIT, NOMINAL_FILTER)
    coarse, fine = straight(6.55e-12, 112.7e-12)
    words = [(17, 0x028F)]
    levels = []
    for swing in (0.0, 30e-12):
        line = model_bench.dtc_line(dtc_delays(coarse + swing * (np.arange(32) % 2), fine))
        dtc = model.Dtc(line["fine_step"], line["fine_per_coarse"], line["coarse_inl"], line["fine_inl"])
        levels.append(model.spur_sweep(table, dtc, words=words, **options)["spur_dbc"])
    assert levels[1] > levels[0] + 10


# LOOP DELAY

def test_loop_delay_is_the_mid_code_and_the_divider():
    delays = {(0, 0): 1.5e-9, (16, 0): 2.7e-9}
    assert model_bench.loop_delay(delays) == pytest.approx(2.7e-9 + model_bench.DIVIDER_DELAY)
    assert model_bench.loop_delay(delays, divider_delay=0.0) == pytest.approx(2.7e-9)
    with pytest.raises(MeasureError):
        model_bench.loop_delay({(0, 0): 1.5e-9})


# MODEL

NOMINAL_FILTER = (model.RESISTANCE, model.C1, model.C2)


def test_loop_figures_hold_the_delay():
    table = model.nominal_band_table()
    plain = model_bench.loop_figures(table, model_bench.loop_options(model.PUMP_UNIT, NOMINAL_FILTER))
    late = model_bench.loop_figures(table, model_bench.loop_options(model.PUMP_UNIT, NOMINAL_FILTER, 4.5e-9))
    sweep = model.word_sweep(table)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert plain[name] == pytest.approx(sweep[name])
    assert plain["hop_settle_us"] == pytest.approx(model.hop_sweep(table)["hop_settle_us"])
    assert plain["lock_time_us"] == pytest.approx(20.32, abs=0.01)
    assert "noise_crossing_mhz" not in plain and "jitter_ps" not in plain
    assert 1.5 < plain["pm_min_deg"] - late["pm_min_deg"] < 5
    assert all(np.isfinite(value) for value in late.values())


# WHOLE BENCH

def short_line_delays(codes):
    """Delays of a DTC of 50 ps taps and 1.8 ps fine steps, which reaches 1.66 ns of
    the 2 ns that N = 10 asks for."""
    every = dtc_delays(*straight(1.8e-12, 50e-12), zero=1.54e-9)
    return np.array([every[code] for code in codes])


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's main with every simulation replaced by known block figures."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, tmp_path / "run")
    points, frequencies = flat_table()
    monkeypatch.setattr(model_bench.Corner, "from_environment", classmethod(lambda cls: corner))
    monkeypatch.setattr(model_bench, "dtc_inl_run", lambda corner, codes, name, deck: short_line_delays(codes))
    monkeypatch.setattr(model_bench, "bands_measured", lambda corner: model_bench.band_table(points, frequencies))
    monkeypatch.setattr(model_bench, "pump_currents", lambda corner: (96e-6, 94e-6))
    monkeypatch.setattr(model_bench, "filter_measured", lambda corner: NOMINAL_FILTER)
    noise_figures = {name: 1.0 for name in model_bench.NOISE_FIGURES}
    monkeypatch.setattr(model_bench.noise, "model_figures", lambda corner, table, unit, filter_rc, delay=0.0: noise_figures)
    return monkeypatch


def printed(text):
    """Figures in the order printed."""
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


ROWS_BEFORE_SPUR = ("loop_delay_ns", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "hop_settle_us", "lock_time_us",
                    "dtc_gain_error_before_pct", "dtc_gain_error_after_pct", "jitter_ps", "noise_crossing_mhz")


def test_bench_prints_a_spur_for_a_line_shorter_than_the_period(bench, capsys):
    assert model_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    names = list(figures)
    for name in ROWS_BEFORE_SPUR:
        assert names.index(name) < names.index("spur_dbc")
    assert figures["loop_delay_ns"] == pytest.approx(1.54 + 16 * 0.05 + model_bench.DIVIDER_DELAY * 1e9, abs=1e-3)
    assert figures["dtc_coarse_step_ps"] == pytest.approx(50.0)
    assert figures["dtc_fine_step_ps"] == pytest.approx(1.8)
    assert figures["dtc_dnl_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dtc_history_ps"] == 0
    # The edges held at the last code set the worst spur, at N = 10.
    assert figures["spur_word_n"] == 10
    assert figures["spur_dbc"] > -35


def test_spur_failure_loses_no_other_row(bench, capsys):
    def fail(*args, **kwargs):
        raise ValueError("no spur here")

    bench.setattr(model_bench.model, "spur_figures", fail)
    with pytest.raises(MeasureError, match="spur_dbc"):
        model_bench.main()
    captured = capsys.readouterr()
    names = printed(captured.out)
    assert set(ROWS_BEFORE_SPUR) <= set(names)
    assert "spur_dbc" not in names
    assert "no spur here" in captured.err


def test_noise_failure_loses_only_its_rows(bench, capsys):
    def fail(*args, **kwargs):
        raise SimulationError("the ring deck failed")

    bench.setattr(model_bench.noise, "model_figures", fail)
    with pytest.raises(MeasureError, match="jitter_ps"):
        model_bench.main()
    names = printed(capsys.readouterr().out)
    assert {"bw_min_mhz", "pm_min_deg", "dtc_gain_error_after_pct", "spur_dbc"} <= set(names)
    assert "jitter_ps" not in names and "noise_crossing_mhz" not in names


# BENCH DECKS

@pytest.fixture
def corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, tmp_path / "run")


def bench_body(path):
    lines = path.read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def test_pump_deck_sets_only_parameters(corner):
    lines = model_bench.pump_deck(corner, code=19, vctrl=0.85).splitlines()
    assert lines[:5] == ["* pump current at code 19, vctrl 0.85 V", f".include {corner.header}",
                         f".include {corner.netlist}", ".param vdd=1.8", ".param code=19 vctrl=0.85"]
    assert lines[5:-1] == bench_body(model_bench.PUMP_DECK)
    assert lines[-1] == ".end"


def test_filter_deck_sets_only_parameters(corner):
    lines = model_bench.filter_deck(corner).splitlines()
    assert lines[4] == ".param vctrl=0.85 f0=1000 f1=500000 f2=100000000"
    assert lines[5:-1] == bench_body(model_bench.FILTER_DECK)


def test_dtc_codes_deck_sets_only_parameters(corner):
    codes = model_bench.DTC_INL_CODES[1]
    lines = model_bench.dtc_codes_deck(corner, codes).splitlines()
    slots = model_bench.DTC_SLOTS
    padded = [*codes, *[codes[-1]] * (slots - len(codes))]
    assert lines[4] == f".param codes={len(codes)}"
    assert lines[5:5 + slots] == [f".param tap{k}={tap} fine{k}={fine}" for k, (tap, fine) in enumerate(padded, 1)]
    assert lines[5 + slots:-1] == bench_body(model_bench.DTC_CODES_DECK)
    for wrong in ([], [(0, 0)] * (slots + 1)):
        with pytest.raises(ValueError):
            model_bench.dtc_codes_deck(corner, wrong)


def test_dtc_codes_deck_presents_each_code_the_period_before_it_is_read():
    text = model_bench.DTC_CODES_DECK.read_text()
    slots = model_bench.DTC_SLOTS
    # Code k is read on the input edge of period 9 + k, which rises 2.9 ns into it.
    assert "let start = 2e-9 + (9 + k)*20e-9" in text
    assert "let stop = 202.5e-9 + codes*20e-9" in text
    for name, weight in [*((f"c{b}", 1 << b) for b in range(5)), *((f"f{b}", 1 << b) for b in range(6))]:
        param = "tap" if name.startswith("c") else "fine"
        source = re.search(rf"^v{name} {name}next 0 pwl\((.*?)\)$", text, re.M | re.S).group(1)
        # From 2.75 ns into period 8 + k, before that period's input edge, so the
        # register takes code k after out rises and the DTC loads it in that period.
        assert source.startswith(f"\n+ 0 {{vdd*bit({param}1,{weight})}} ")
        for slot in range(2, slots + 1):
            assert f"{20 * (8 + slot) + 2.75:g}n {{vdd*bit({param}{slot},{weight})}}" in source
        assert f"{param}{slots + 1}," not in source


def test_dtc_op_deck_sets_only_control_vectors(corner):
    codes = model_bench.DTC_OP_CODES[1]
    lines = model_bench.dtc_op_deck(corner, codes).splitlines()
    assert lines[4] == f".csparam codes={len(codes)}"
    assert lines[5:5 + len(codes)] == [f".csparam tap{k}={tap} fine{k}={fine}" for k, (tap, fine) in enumerate(codes, 1)]
    assert lines[5 + len(codes):-1] == bench_body(model_bench.DTC_OP_DECK)
    with pytest.raises(ValueError):
        model_bench.dtc_op_deck(corner, [])


def test_dtc_op_deck_reads_each_code_from_its_own_operating_point():
    text = model_bench.DTC_OP_DECK.read_text()
    loop = text[text.index("while k <= codes"):text.index(".endc")]
    # One transient a code, from the operating point (no uic), stopped once out
    # has crossed half the supply after the single rising input edge.
    assert re.search(r"^\s*tran \S+ \S+ 0 \S+$", loop, re.M)
    assert "uic" not in text
    assert "stop when v(out) > $&half" in loop
    assert "meas tran d$slot trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1" in loop
    assert "pulse(0 {vdd} 0.5n 30p 30p 100n 200n)" in text
    # Every code pin is a source that the loop sets from the code's bits.
    for name in [*(f"c{b}" for b in range(5)), *(f"f{b}" for b in range(6))]:
        assert re.search(rf"^v{name} {name} 0 0$", text, re.M)
    assert "while b < 5" in loop and "alter vc$&b dc = $&level" in loop
    assert "while b < 6" in loop and "alter vf$&b dc = $&level" in loop
    # The DTC starts idle, as in the periodic deck.
    for line in (line for line in model_bench.DTC_CODES_DECK.read_text().splitlines() if line.startswith(".ic")):
        assert line in text


def test_logged_dtc_runs_read_both_deck_forms(tmp_path, corner):
    periodic = tmp_path / "periodic"
    periodic.mkdir()
    for index, (codes, op_codes) in enumerate(zip(model_bench.DTC_INL_CODES, model_bench.DTC_OP_CODES), 1):
        (periodic / f"model_dtc_codes{index}.sp").write_text(model_bench.dtc_codes_deck(corner, codes))
        (periodic / f"model_dtc_codes{index}.log").write_text(
            "\n".join(f"d{k}                  =  {1e-9 + k * 1e-12:e} targ=  1e-07" for k in range(1, len(codes) + 1)))
        (corner.workdir / f"model_dtc_codes{index}.sp").write_text(model_bench.dtc_op_deck(corner, op_codes))
        (corner.workdir / f"model_dtc_codes{index}.log").write_text(
            "\n".join(f"d{k} = {2e-9 + k * 1e-12:e}" for k in range(1, len(op_codes) + 1)))

    periodic_runs = model_bench.logged_dtc_runs(periodic)
    assert [codes for codes, _ in periodic_runs] == list(model_bench.DTC_INL_CODES)
    assert periodic_runs[1][1][-1] == pytest.approx(1e-9 + 33e-12)
    op_runs = model_bench.logged_dtc_runs(corner.workdir)
    assert [codes for codes, _ in op_runs] == list(model_bench.DTC_OP_CODES)
    assert op_runs[0][1][63] == pytest.approx(2e-9 + 64e-12)


def test_model_from_logs_needs_no_simulation(tmp_path, corner, capsys):
    """--from-logs refits the model from a run folder's logs, the DTC's from another."""
    points, frequencies = flat_table()
    folder = tmp_path / "logs"
    folder.mkdir()
    (folder / "model_bands.log").write_text("\n".join(
        f"f_b{band:02d}_v{round(vctrl * 1000):04d}_mhz = {frequency / 1e6:.9g}"
        for (band, vctrl), frequency in zip(points, frequencies)))
    (folder / "model_pump.log").write_text("pump_up = 9.6e-05\npump_down = 9.4e-05\n")
    (folder / "model_filter.log").write_text("\n".join(
        f"y{k}_{part} = {getattr(admittance(frequency, *NOMINAL_FILTER), part):.12g}"
        for k, frequency in enumerate(model_bench.FILTER_FREQUENCIES) for part in ("real", "imag")))
    for index, codes in enumerate(model_bench.DTC_OP_CODES, 1):
        (corner.workdir / f"model_dtc_codes{index}.sp").write_text(model_bench.dtc_op_deck(corner, codes))
        (corner.workdir / f"model_dtc_codes{index}.log").write_text(
            "\n".join(f"d{k} = {delay:.12e}" for k, delay in enumerate(short_line_delays(codes), 1)))

    assert model_bench.main(["--from-logs", str(folder), "--dtc-logs", str(corner.workdir)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["dtc_coarse_step_ps"] == pytest.approx(50.0)
    assert figures["filter_r_kohm"] == pytest.approx(NOMINAL_FILTER[0] / 1e3, rel=1e-3)
    assert "spur_dbc" in figures
    assert "jitter_ps" not in figures and "dtc_history_ps" not in figures
    with pytest.raises(SystemExit):
        model_bench.main(["--dtc-logs", str(corner.workdir)])


def test_bench_reads_the_operating_point_form_on_request(bench, capsys):
    used = []

    def run(corner, codes, name, deck):
        used.append((name, codes, deck))
        return short_line_delays(codes)

    bench.setattr(model_bench, "dtc_inl_run", run)
    assert model_bench.main(["--dtc-from-op"]) == 0
    assert sorted(used, key=lambda job: job[0]) == [
        (f"model_dtc_codes{index}", codes, model_bench.dtc_op_deck)
        for index, codes in enumerate(model_bench.DTC_OP_CODES, 1)]
    figures = printed(capsys.readouterr().out)
    assert "dtc_history_ps" not in figures and "spur_dbc" in figures
