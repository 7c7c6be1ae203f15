import numpy as np
import pytest

from grainclk import loop, measure, rtl

VDD = 1.8


def square(time, edges, width):
    """1.8 V pulses of the given width starting at each edge, 20 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - width) / 20e-12, 0, 1)
    return VDD * np.clip(value, 0, 1)


def locked_waves(n_int=19, f_frac=0xF000, error=30e-12, periods=14, ratio_offset=0, step=5e-12):
    """An ideal locked loop: every output cycle equal, divider periods as the accumulator asks."""
    n_total = n_int + f_frac / 65536
    t_out = loop.T_REF / n_total
    time = np.arange(0, (periods + 1) * loop.T_REF, step)
    reference = np.arange(1, periods + 1) * loop.T_REF - 5e-9
    output = np.arange(0, (periods + 1) * n_total + 2) * t_out
    accumulator, count, divided, ratios = 0, 0, [], []
    while count < output.size - 32:
        accumulator += f_frac
        ratio = n_int + accumulator // 65536
        accumulator %= 65536
        count += ratio
        divided.append(output[count])
        ratios.append(ratio)
    divided = np.array(divided) - 5e-9
    waves = {
        "ref_in": square(time, reference, loop.T_REF / 2),
        "fb": square(time, reference + error, 4e-9),
        "clk_out": square(time, output, t_out / 2),
        "div_clk": square(time, output - 5e-9, t_out / 2),
        "div": square(time, divided, 4e-9),
        "vctrl": np.full_like(time, 0.8),
        "supply": np.full_like(time, -2e-3),
    }
    # The bus holds the ratio of the period after next from 3 ns after each divided edge.
    bus = np.full_like(time, n_int, dtype=float)
    for k, edge in enumerate(divided):
        if k + 2 < len(ratios):
            bus[time >= edge + 3e-9] = ratios[k + 2] + ratio_offset
    for bit, name in zip((16, 8, 4, 2, 1), ("p4", "p3", "p2", "p1", "p0")):
        waves[name] = VDD * ((bus.astype(int) // bit) % 2)
    return time, waves, n_total


def test_locked_loop_figures():
    time, waves, n_total = locked_waves()
    figures, errors, _ = loop.lock_figures(time, waves, VDD, n_total, settled=10, counted=8)
    assert figures["freq_error_ppm"] < 20
    assert figures["phase_error_ps"] == pytest.approx(30, abs=1)
    assert figures["count_errors"] == 0
    assert figures["loop_power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_wrong_ratio_on_the_bus_is_counted():
    time, waves, n_total = locked_waves(ratio_offset=1)
    figures, _, _ = loop.lock_figures(time, waves, VDD, n_total, settled=10, counted=8)
    assert figures["count_errors"] == figures["counted_periods"]


def test_phase_error_sign_follows_the_feedback():
    time, waves, n_total = locked_waves(error=-70e-12)
    _, errors, _ = loop.lock_figures(time, waves, VDD, n_total, settled=10, counted=8)
    assert np.median(errors) == pytest.approx(-70e-12, abs=2e-12)


def test_too_short_a_record_fails():
    time, waves, n_total = locked_waves(periods=6)
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(time, waves, VDD, n_total)


def pumped(time, waves, reference, errors, static, gain):
    """vctrl stepping after each detector event by gain times its distance from the static error."""
    vctrl = np.full_like(time, 0.8)
    for edge, error in zip(reference, errors):
        vctrl += gain * (error - static) * (time > edge + max(error, 0) + 1e-9)
    waves["vctrl"] = vctrl


@pytest.mark.parametrize("static", [-40e-12, 40e-12])
def test_pump_signs_against_the_static_error(static):
    time, waves, n_total = locked_waves(error=static + 60e-12)
    reference = measure.crossings(time, waves["ref_in"], VDD / 2)
    errors = np.full(reference.size, static + 60e-12)
    pumped(time, waves, reference, errors, static, 1e7)
    figures, _, _ = loop.lock_figures(time, waves, VDD, n_total, settled=10, counted=8, static=static)
    assert figures["sign_errors"] == 0
    pumped(time, waves, reference, errors, static, -1e7)
    figures, _, _ = loop.lock_figures(time, waves, VDD, n_total, settled=10, counted=8, static=static)
    assert figures["sign_errors"] == 8


def test_static_offset_at_the_nearest_code():
    offsets = [-10e-12, -20e-12, -30e-12, 30e-12, 20e-12, 10e-12]
    assert loop.static_offset(offsets, 19, 0.85) == pytest.approx(20e-12)
    assert loop.static_offset(offsets, 18, 1.025) == pytest.approx(25e-12)
    assert loop.static_offset(offsets, 11, 0.5) == pytest.approx(-10e-12)


def test_start_window_holds_the_first_governed_edge():
    # Seen at N = 10, F = 0xE000 on transistors: divided edges at 17.4 and
    # 74.4 ns, 31 output cycles apart, before the word's own ratio.
    for n_total in (10.875, 10.99, 19.9375):
        window = loop.start_window(n_total)
        t_out = 1 / (n_total * loop.F_REF)
        assert window > 74.4e-9 + (n_total + 1) * t_out + 2e-9
        assert window > 5e-9 + (loop.GOVERNED_EDGE + 1) * (n_total + 1) * t_out


def test_logic_power_needs_the_present_rtl(tmp_path):
    path = tmp_path / "logic_power.txt"
    assert loop.logic_power_mw(path) is None
    path.write_text("# made by make flow\nrtl_digest = 0000\npower_mw = 0.8\n")
    assert loop.logic_power_mw(path) is None
    path.write_text(f"# made by make flow\nrtl_digest = {rtl.digest()}\npower_mw = 0.8\n")
    assert loop.logic_power_mw(path) == pytest.approx(0.8)
