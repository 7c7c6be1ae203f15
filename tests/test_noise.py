import math
from pathlib import Path

import numpy as np
import pytest

from grainclk import noise

CASES = Path(__file__).parent / "cases"


def db(value):
    return 10 * math.log10(value)


# RING, WHITE SOURCES

def test_white_sine_isf_gives_textbook_level():
    # Gamma = sin, q_max 100 fC, 1e-22 A^2/Hz: Gamma_rms^2 i^2 / (2 q_max^2 (2 pi df)^2) = -101.98 dBc/Hz at 1 MHz
    charge = 100e-15
    gamma = np.sin(2 * math.pi * np.arange(16) / 16)
    level = noise.white_phase_noise([gamma / charge], [np.full(16, 1e-22)], 1e6)
    assert db(level) == pytest.approx(-101.98, abs=0.01)


def test_white_level_falls_20_db_a_decade():
    gamma = np.full((1, 16), 1e12)
    density = np.full((1, 16), 1e-22)
    assert db(noise.white_phase_noise(gamma, density, 1e5)) - db(noise.white_phase_noise(gamma, density, 1e6)) \
        == pytest.approx(20, abs=1e-9)


def test_noise_present_half_the_cycle_halves_the_level():
    gamma = np.full((1, 16), 1e13)
    full = noise.white_phase_noise(gamma, np.full((1, 16), 1e-22), 1e6)
    half = noise.white_phase_noise(gamma, np.r_[np.full(8, 1e-22), np.zeros(8)][None, :], 1e6)
    assert half / full == pytest.approx(0.5)


def test_nodes_add_in_power():
    gamma = np.full((1, 16), 1e13)
    one = noise.white_phase_noise(gamma, np.full((1, 16), 1e-22), 1e6)
    three = noise.white_phase_noise(np.repeat(gamma, 3, axis=0), np.full((3, 16), 1e-22), 1e6)
    assert three / one == pytest.approx(3)


def test_white_level_refuses_negative_density():
    with pytest.raises(noise.NoiseError):
        noise.white_phase_noise(np.ones((1, 4)), [[1e-22, -1e-22, 1e-22, 1e-22]], 1e6)


# RING, SLOW SOURCES

def test_constant_source_is_gamma_dc():
    # Gamma_dc 0.2 of q_max 100 fC, 1e-20 A^2/Hz at 10 kHz: 0.04 1e-20 / (2 1e-26 (2 pi 1e4)^2)
    sensitivity = np.full((1, 16), 0.2 / 100e-15)
    level = noise.slow_phase_noise(sensitivity, np.full((1, 1, 16), 1e-20), 1e4)
    assert level == pytest.approx(0.04 * 1e-20 / (2 * 1e-26 * (2 * math.pi * 1e4) ** 2))


def test_slow_source_on_two_nodes_adds_in_amplitude():
    sensitivity = np.full((2, 16), 1e12)
    one = noise.slow_phase_noise(sensitivity[:1], np.full((1, 1, 16), 1e-20), 1e4)
    both = noise.slow_phase_noise(sensitivity, np.full((1, 2, 16), 1e-20), 1e4)
    apart = noise.slow_phase_noise(sensitivity, np.stack([np.r_[[np.full(16, 1e-20)], [np.zeros(16)]],
                                                          np.r_[[np.zeros(16)], [np.full(16, 1e-20)]]]), 1e4)
    assert both / one == pytest.approx(4)
    assert apart / one == pytest.approx(2)


def test_corner_of_known_parts():
    offsets = np.array([1e3, 1e4, 1e5, 1e6])
    white, slow = 1e2 / offsets ** 2, 3e8 / offsets ** 3
    assert noise.corner_frequency(offsets, white, slow) == pytest.approx(3e6)


def test_corner_needs_the_offset():
    with pytest.raises(noise.NoiseError):
        noise.corner_frequency([1e3, 1e4], [1.0, 0.01], [1.0, 0.001])


# IMPULSE SENSITIVITY

def synthetic_runs(shifts, period=1e-9, edges=200):
    """Rising edges of a ring kicked at kick_times, each kick moving later edges by its shift."""
    times = noise.kick_times(period)
    flat = times.ravel()
    base = 15e-9 + 0.37e-9 + period * np.arange(edges)
    total = np.array([sum(shift for time, shift in zip(flat, shifts.ravel()) if time < edge) for edge in base])
    return base + total, base - total, times


def test_isf_recovers_known_steps_and_phases():
    period = 1e-9
    shifts = -np.linspace(0.1e-12, 0.5e-12, 48).reshape(3, 16)
    plus, minus, times = synthetic_runs(shifts, period)
    charges = np.array([1e-15, 2e-15, 1e-15])
    result = noise.isf_from_edges(plus, minus, times, charges)
    for node, (phases, sensitivity) in enumerate(result):
        expected_phase = np.mod(times[node] - 15.37e-9, period) / period
        order = np.argsort(expected_phase)
        assert phases == pytest.approx(expected_phase[order], abs=1e-6)
        assert sensitivity == pytest.approx(-2 * math.pi * shifts[node][order] / period / charges[node], rel=1e-6)


def test_isf_sign_follows_the_runs():
    shifts = np.full((3, 16), -0.2e-12)
    plus, minus, times = synthetic_runs(shifts)
    forward = noise.isf_from_edges(plus, minus, times, np.full(3, 1e-15))
    backward = noise.isf_from_edges(minus, plus, times, np.full(3, 1e-15))
    assert np.all(forward[0][1] > 0)
    assert backward[0][1] == pytest.approx(-forward[0][1])


def test_isf_needs_edges_after_the_last_kick():
    plus, minus, times = synthetic_runs(np.full((3, 16), -0.2e-12))
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plus[:150], minus[:150], times, np.full(3, 1e-15))


def test_isf_refuses_unequal_runs():
    plus, minus, times = synthetic_runs(np.full((3, 16), -0.2e-12))
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plus, minus[:-1], times, np.full(3, 1e-15))


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.6])
    values = np.array([1.0, 3.0])
    assert noise.periodic_interpolate(phases, values, [0.35, 0.85, 1.1]) == pytest.approx([2.0, 2.0, 1.0])


# REFERENCE PATH

def test_edge_jitter_known_values():
    # 1e-22 A^2/Hz over 180 ps on 10 fF leaves 9.49 mV, which at 1e10 V/s is 0.949 ps
    assert noise.edge_jitter(1e-22, 10e-15, 1e10, 1.8) == pytest.approx(0.9487e-12, rel=1e-3)


def test_edge_jitter_refuses_a_flat_edge():
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-22, 10e-15, 0.0, 1.8)


def test_sampled_jitter_level():
    assert noise.sampled_noise_dbc(1e-12, 1e9, 50e6) == pytest.approx(-121.03, abs=0.01)


def test_pump_level():
    # 1e-22 A^2/Hz for 1 ns in 20 ns, Icp 100 uA, N 20
    assert noise.pump_noise_dbc(1e-22, 1e-9, 100e-6, 20, 50e6) == pytest.approx(-114.04, abs=0.01)


def test_pump_level_scales_with_on_time():
    short = noise.pump_noise_dbc(1e-22, 0.25e-9, 100e-6, 20, 50e6)
    long = noise.pump_noise_dbc(1e-22, 1e-9, 100e-6, 20, 50e6)
    assert long - short == pytest.approx(db(4))


def test_mean_taps_of_a_full_period():
    # 1 ns over 100 ps taps: residues spread evenly over taps 1 to 10
    assert noise.mean_taps(20, 100e-12, 50e6) == pytest.approx(5.5, abs=0.01)


# NOISE FILES

def test_raw_file_devices_and_total():
    plots = noise.read_noise_raw(CASES / "noise_two_plots.txt")
    assert len(plots) == 2
    frequency, total, devices = noise.device_densities(plots[0])
    assert frequency == pytest.approx([1e3, 1e9])
    assert sorted(devices) == ["onoise.m.xa.m1", "onoise_r.xb.rbody"]
    assert devices["onoise.m.xa.m1"][0] == pytest.approx(4e-11 ** 2 + 1e-12 ** 2)
    assert total == pytest.approx(devices["onoise.m.xa.m1"] + devices["onoise_r.xb.rbody"])


def test_truncated_raw_file_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(CASES / "noise_truncated.txt")


def test_devices_that_miss_the_total_fail():
    plot = noise.read_noise_raw(CASES / "noise_two_plots.txt")[1]
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 1.5
    with pytest.raises(noise.NoiseError):
        noise.device_densities(plot)


def test_undefined_density_fails():
    plot = noise.read_noise_raw(CASES / "noise_two_plots.txt")[0]
    plot["onoise.m.xa.m1"] = np.array([np.nan, 1e-12])
    with pytest.raises(noise.NoiseError):
        noise.device_densities(plot)


# PLOT

def test_plot_needs_one_record(tmp_path):
    from grainclk import noise_plot

    with pytest.raises(FileNotFoundError):
        noise_plot.find_record(tmp_path)


def test_dtc_node_names_follow_a_flat_netlist(tmp_path):
    deck = "xh_a7 xdtc.xtap7.a s_a7 p_a7 hold\nxh_y1 xdtc.xmux1_3.y s_y1 p_y1 hold\nxh_b7 xdtc.b7 s_b7 p_b7 hold\n"
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt dtc vdda vssa in out\nX1 xtap0_a b0 vssa vssa nfet\n.ends\n")
    hierarchical = tmp_path / "schematic.spice"
    hierarchical.write_text(".subckt dtc vdda vssa in out\nxtap0 vdda vssa t0 b0 dtc_tap\n.ends\n")
    assert noise.dtc_node_names(deck, flat) == (
        "xh_a7 xdtc.xtap7_a s_a7 p_a7 hold\nxh_y1 xdtc.xmux1_3_y s_y1 p_y1 hold\nxh_b7 xdtc.b7 s_b7 p_b7 hold\n")
    assert noise.dtc_node_names(deck, hierarchical) == deck


def test_dtc_node_names_refuse_a_netlist_without_the_dtc(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt pfd a b\n.ends\n")
    with pytest.raises(noise.SimulationError):
        noise.dtc_node_names("x", other)
