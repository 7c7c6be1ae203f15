"""The closed loop on transistors at one corner, with the fractional datapath
cosimulated in Icarus, and the figures of its lock."""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, model_bench, rtl
from .blocks import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "grainclk_frac.vvp"
F_REF = 50e6
T_REF = 1 / F_REF

# DECKS
# The loop decks under benches/ are plain ngspice. Each run writes their
# parameters and includes into loop_setup.inc in the run folder, and links the
# Icarus images there, because d_cosim names its image relative to that folder.

LOOP_DECK = ROOT / "benches" / "loop.sp"
DETECTOR_DECK = ROOT / "benches" / "detector.sp"
LOGIC_POWER = ROOT / "flow" / "logic_power.txt"
GAIN_BITS = 17
K_BITS = 12
RECIPROCAL_BITS = 8
RECIPROCAL_NUMERATOR = 2 ** 18 - 1
RECIPROCAL_K_MIN = 16 * 64
TRIM_MIDDLE = 32

LOOP_WAVES = ["ref_in", "fb", "clk_out", "vctrl", "div", "div_clk", "p4", "p3", "p2", "p1", "p0", "vc1", "supply"]


def word_codes(gain, k_ratio):
    """Gain (11.6) and K (6.6) as the datapath's integer codes."""
    gain_code = int(round(gain * 64))
    k_code = int(round(k_ratio * 64))
    if not (0 <= gain_code < 2 ** GAIN_BITS and 0 <= k_code < 2 ** K_BITS):
        raise ValueError(f"gain {gain} or K {k_ratio} out of the datapath's range")
    return gain_code, k_code


def reciprocal_code(k_code):
    """The reciprocal of a K code as grainclk_reciprocal forms it: floor((2^18 - 1) / K), and the
    largest eight-bit value below K = 16.0, where the quotient would not fit."""
    if k_code < RECIPROCAL_K_MIN:
        return 2 ** RECIPROCAL_BITS - 1
    return RECIPROCAL_NUMERATOR // k_code


def setup_lines(corner, preset, stop, timing, pump_code, bias, phase_step=0.0):
    gain_code, k_code = word_codes(preset["gain"], preset["k_ratio"])
    values = {
        "vdd": corner.vdd, "t_ref": T_REF, "stop": stop, "rest_edges": REST_PERIODS, "phase_step": phase_step,
        **timing, "pump_code": pump_code,
        "frac_en": 1, "n_int": preset["n_int"], "f_frac": preset["f_frac"], "gain_code": gain_code,
        "k_code": k_code, "reciprocal_code": reciprocal_code(k_code), "band": preset["band"], "trim": TRIM_MIDDLE,
        "vctrl": preset["vctrl"], "vc1": preset.get("vc1", preset["vctrl"]),
        **preset["ring_state"], **bias,
    }
    return include_lines(corner) + [f".param {name}={value:.12g}" for name, value in values.items()]


def include_lines(corner):
    return [f".include {Path(corner.header).resolve()}", f".include {Path(corner.netlist).resolve()}"]


def link(folder, target):
    path = folder / target.name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)


def check_cosim_log(log):
    text = log.read_text()
    for bad in ("Unable to open", "mismatched XSPICE", "0 inputs"):
        if bad in text:
            raise SimulationError(f"d_cosim did not start the datapath ({bad}), see {log}")


def run_deck(corner, deck, name, setup):
    """Run one deck in its own folder under the corner's; return the folder and its figures."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_setup.inc").write_text("\n".join(setup) + "\n")
    link(folder, VVP)
    wave = folder / "loop.wrdata"
    if wave.exists():
        wave.unlink()
    log = folder / "run.log"
    figures = blocks.ngspice(deck, folder, log)
    check_cosim_log(log)
    return folder, figures


def read_waves(folder, waves):
    time, values = measure.read_wrdata(folder / "loop.wrdata", len(waves))
    return time, dict(zip(waves, values))


def run_loop(corner, preset, stop, timing, pump_code, bias, name, phase_step=0.0):
    setup = setup_lines(corner, preset, stop, timing, pump_code, bias, phase_step)
    folder, _ = run_deck(corner, LOOP_DECK, name, setup)
    return read_waves(folder, LOOP_WAVES)


# RING AT THE PRESET

RING_DECK = ROOT / "benches" / "ring_check.sp"
RING_RUN = 200e-9
RING_WINDOW = 100e-9
RING_PERIODS = 40

# The secant's two check runs sit 5 mV apart about the band search's vctrl.
# 5 mV moves the ring by 0.2 % to 0.3 %, a hundred times a check run's
# repeatability, where the band search's own error (tens of microvolts) gave a
# quotient of noise. The secant must lie within a factor KVCO_BOUND of the band
# search's 40 mV Kvco, or that bound is taken.
SECANT_SPAN = 5e-3
KVCO_BOUND = 2.0
PRESET_TOLERANCE = 300e-6
PRESET_CORRECTIONS = 2
CONTROL_WINDOW = (0.5, 1.2)
PLATES = [f"plate{bit}{stage}" for bit in range(4) for stage in range(3)]
RING_NODES = ["gf", "vp", "vn", "sv", "sa", "sb", "sc", "sq", "out", "ring1", "ring2", "tp0", "tp1", "tp2",
              "tn0", "tn1", "tn2", "g1", "n1", "n2", "n4", "clk", "div_clk"]


def ring_check(corner, band, vctrl, name):
    """Ring frequency (Hz) and the levels of its bias, nodes and band-bank
    plates, read over the last 100 ns of a 200 ns run of the ring alone."""
    values = {"vdd": corner.vdd, "band": band, "vctrl": vctrl, "stop": RING_RUN, "window": RING_WINDOW}
    setup = include_lines(corner) + [f".param {key}={value:.12g}" for key, value in values.items()]
    _, figures = run_deck(corner, RING_DECK, name, setup)
    try:
        span = figures["ring_span"]
        state = {f"ring_{node}": figures[f"ring_{node}"] for node in RING_NODES}
        state.update({plate: figures[f"ring_{plate}"] for plate in PLATES})
    except KeyError as error:
        raise SimulationError(f"the ring check {name} printed no {error.args[0]}") from None
    if span <= 0:
        raise SimulationError(f"the ring check {name} gave no frequency")
    return RING_PERIODS / span, state


BIAS_DECK = ROOT / "benches" / "loop_bias.sp"
BIAS_NODES = ["pg", "vg", "o1", "da", "tail", "vr", "n1", "n2", "vref", "n4", "n5", "n6", "n8", "n9", "n10", "n11",
              "n12", "n13", "n14", "ib_vco", "ib_cp", "ib_dtc", "vpre", "dtc_vbp"] + [
    f"cp_{node}" for node in ("vbn sr s0 vbpc vbpr spr xn d0 d1 d2 d3 d4 sn sd dnl xp sp su upl "
                              "rxn rsn rxp rsp vbp vrep da ta dump db tb presetb").split()]


def bias_point(corner, vctrl, code, name):
    """Bias, pump and DTC bias nodes at their own operating point, the pump
    idle at its code."""
    setup = include_lines(corner) + [f".param vdd={corner.vdd:.12g}", f".param vctrl={vctrl:.12g}",
                                     f".param code={code}"]
    _, figures = run_deck(corner, BIAS_DECK, name, setup)
    try:
        return {f"bias_{node}": figures[f"bias_{node}"] for node in BIAS_NODES}
    except KeyError as error:
        raise SimulationError(f"the bias point {name} printed no {error.args[0]}") from None


# The first two divided edges after reset are not the accumulator's: the
# period ending at edge 1 is the one the divider held before reset, and edge 1
# carries the residue of reset. The reference's first two edges are placed on
# them, and the loop rests at the detector's own offset from the first edge
# on, with the pump at code N from its own operating point. Twelve periods
# from the first governed edge the reference steps, and the comparison model
# takes its end point from the last eight periods before the step.
GOVERNED_EDGE = 2
REST_PERIODS = 12
REST_AVERAGED = 8

# The reference source starts its 150 ps ramp at its delay, so ref_in crosses
# half supply 75 ps later.
REF_CROSSING = 75e-12
STEP_EDGE = GOVERNED_EDGE + REST_PERIODS


# Before the datapath has driven the ratio bus the divider may count up to its
# longest ratio, so the first two divided periods can each be 31 output cycles
# (at N = 10, F = 0xE000 the second was 31).
DIVIDER_LONGEST = 31
DTC_RANGE = 4e-9


def start_window(n_total):
    """Run length that holds the first feedback edges of the word: reset, two
    divided periods of up to the divider's longest ratio, two of the word's
    ratio and a DTC range."""
    cycles = 2 * DIVIDER_LONGEST + GOVERNED_EDGE * (n_total + 2)
    return 5e-9 + cycles / (n_total * F_REF) + DTC_RANGE


# LOCK FIGURES

def ratio_bus(time, waves, vdd, at):
    """Divider ratio on the p bus at the given times."""
    value = np.zeros(len(at))
    for bit, name in zip((16, 8, 4, 2, 1), ("p4", "p3", "p2", "p1", "p0")):
        value += bit * (np.interp(at, time, waves[name]) > vdd / 2)
    return value.astype(int)


def lock_figures(time, waves, vdd, n_total, settled=16, counted=10, static=0.0):
    half = vdd / 2
    reference = measure.crossings(time, waves["ref_in"], half)
    feedback = measure.crossings(time, waves["fb"], half)
    output = measure.crossings(time, waves["clk_out"], half)
    divided = measure.crossings(time, waves["div"], half)
    clock = measure.crossings(time, waves["div_clk"], half)
    if reference.size < settled + 2:
        raise measure.MeasureError(f"only {reference.size} reference edges")
    errors = measure.pair_edges(reference, feedback)

    # Settled window: the last whole reference periods inside the output record.
    last = reference[-(settled + 1):]
    cycles = measure.cycles_per_period(output, last)
    frequency_error = np.abs(cycles / n_total - 1) * 1e6

    # Divider periods: cycles counted against the ratio that the divider took
    # from the bus at the edge before the period began.
    window = divided[divided > reference[-(counted + 2)] - T_REF / 2]
    taken, starts, stops = window[:-2], window[1:-1], window[2:]
    asked = ratio_bus(time, waves, vdd, taken)
    held = np.interp(stops, clock, np.arange(clock.size)) - np.interp(starts, clock, np.arange(clock.size))
    count_errors = int(np.count_nonzero(np.abs(held - asked) > 0.5))

    # Pump action: vctrl averaged over one output period before and after each
    # detector event. The locked loop rests at its static phase error, where
    # the net charge is zero, so the sign is judged against the distance from it.
    signs = []
    for edge, error in zip(reference[-counted:], errors[-counted:]):
        earlier, later = edge + min(error, 0), edge + max(error, 0)
        before = window_mean(time, waves["vctrl"], earlier - 1.5e-9, earlier - 0.5e-9)
        after = window_mean(time, waves["vctrl"], later + 2e-9, later + 3e-9)
        signs.append(after - before)
    sign_errors = measure.sign_errors(errors[-counted:] - static, np.array(signs), 20e-12)

    # Loop delay: from the ring clock edge that ends the divider's count to
    # the detector's fb edge, through the retimer and the DTC.
    delays = []
    for edge in feedback[feedback > last[0]]:
        ended = divided[divided < edge]
        if ended.size and clock[clock < ended[-1]].size:
            delays.append(edge - clock[clock < ended[-1]][-1])
    if not delays:
        raise measure.MeasureError("no divider edge before the settled feedback edges")

    last_time = last[-1]
    first_time = last[0]
    mask = (time >= first_time) & (time <= last_time)
    power = measure.average_power(time[mask], -waves["supply"][mask], vdd)
    return {
        "freq_error_ppm": float(frequency_error.max()),
        "freq_error_mean_ppm": float(abs(cycles.sum() / (n_total * cycles.size) - 1) * 1e6),
        "phase_error_ps": float(np.max(np.abs(errors[-settled:])) * 1e12),
        "count_errors": count_errors,
        "counted_periods": int(asked.size),
        "sign_errors": sign_errors,
        "loop_delay_ns": float(np.mean(delays)) * 1e9,
        "loop_power_mw": power * 1e3,
    }, errors, reference


def window_mean(time, value, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise measure.MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


# PRESET

def loop_preset(corner, n_int, f_frac, ring_only=False):
    """Band, vctrl and ring state for the target, the DTC gain and ratio, and
    the pump unit, filter and vctrl load that the comparison model is built from.

    The band search interpolates between table points, so its vctrl is
    corrected by 200 ns check runs of the ring alone. Two check runs
    SECANT_SPAN apart give the ring's gain, a third at the corrected vctrl
    measures what is left (preset_error_ppm) and gives the ring state that the
    loop starts from. Up to PRESET_CORRECTIONS more follow while that is over
    PRESET_TOLERANCE. The open band plates are tied to their ring nodes, so the
    ring has settled within its first cycles and 200 ns gave the same period as
    2 us at every corner.
    """
    n_total = n_int + f_frac / 65536
    target = n_total * F_REF
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        if not ring_only:
            steps = pool.submit(blocks.dtc_steps, corner)
            detector = pool.submit(detector_offsets, corner)
        band, searched, kvco = blocks.preset_for(corner, target, CONTROL_WINDOW)

        # SECANT
        low = pool.submit(ring_check, corner, band, searched - SECANT_SPAN / 2, "ring_check_low")
        high, _ = ring_check(corner, band, searched + SECANT_SPAN / 2, "ring_check_high")
        low, _ = low.result()
        secant = (high - low) / SECANT_SPAN
        slope = min(max(secant, kvco / KVCO_BOUND), kvco * KVCO_BOUND)
        vctrl = searched + (target - (low + high) / 2) / slope

        # SETTLED CHECK
        settled, ring_state = ring_check(corner, band, vctrl, "ring_check")
        corrections = 0
        while abs(settled / target - 1) > PRESET_TOLERANCE and corrections < PRESET_CORRECTIONS:
            corrections += 1
            vctrl += (target - settled) / slope
            if not CONTROL_WINDOW[0] <= vctrl <= CONTROL_WINDOW[1]:
                raise measure.MeasureError(f"band {band} needs vctrl {vctrl:.4f} V for {target / 1e6:.3f} MHz, "
                                           f"outside the control window")
            settled, ring_state = ring_check(corner, band, vctrl, f"ring_check_{corrections + 1}")
        preset = {"band": band, "vctrl": vctrl, "vctrl_search": searched, "kvco": kvco, "kvco_secant": slope,
                  "kvco_bounded": int(slope != secant), "corrections": corrections,
                  "n_int": n_int, "f_frac": f_frac, "n_total": n_total, "ring_state": ring_state,
                  "ring_hz": settled, "low_error_ppm": (low / target - 1) * 1e6,
                  "high_error_ppm": (high / target - 1) * 1e6, "preset_error_ppm": (settled / target - 1) * 1e6}
        if ring_only:
            return preset

        # BLOCKS AT THE PRESET
        pump = pool.submit(model_bench.pump_currents, corner, n_int)
        locked_pump = pool.submit(pump_at, corner, n_int, vctrl)
        loop_filter = pool.submit(model_bench.filter_measured, corner)
        bias = bias_point(corner, vctrl, n_int, "bias_point")
        bias_start = bias_point(corner, vctrl, 0, "bias_start")
        load = vctrl_load(corner, band, n_int, vctrl)
        fine, coarse = steps.result()
        unit = model_bench.pump_unit(*pump.result(), code=n_int)
        resistance, c1, c2 = loop_filter.result()
        locked_unit = model_bench.pump_unit(*locked_pump.result(), code=n_int)
        static = static_offset(detector.result(), n_int, vctrl)
    preset.update({"bias": bias, "bias_start": bias_start, "gain": (1 / target) / fine, "k_ratio": coarse / fine, "fine_s": fine,
                   "coarse_s": coarse, "pump_unit": unit, "pump_unit_locked": locked_unit, "static": static,
                   "filter": (resistance, c1, c2), "vctrl_load": load})
    return preset


VCTRL_LOAD_DECK = ROOT / "benches" / "vctrl_load.sp"


def vctrl_load(corner, band, code, vctrl):
    """Capacitance (F) on vctrl beside the filter: the ring's input, the idle
    pump and the wire, at the preset."""
    values = {"vdd": corner.vdd, "band": band, "n_int": code, "vctrl": vctrl}
    setup = include_lines(corner) + [f".param {key}={value:.12g}" for key, value in values.items()]
    _, figures = run_deck(corner, VCTRL_LOAD_DECK, "vctrl_load", setup)
    load = figures.get("vctrl_load")
    if load is None or not 0 < load < 10e-12:
        raise SimulationError(f"the vctrl load deck gave {load} F")
    return load


def pump_at(corner, code, vctrl):
    """Up and down current of the pump at its code and the locked vctrl."""
    figures = corner.run("loop_pump", model_bench.pump_deck(corner, code, vctrl))
    try:
        return figures["pump_up"], figures["pump_down"]
    except KeyError as error:
        raise SimulationError(f"the pump deck printed no {error.args[0]}") from None


# Settings of the detector bench, in its order: pump code and held vctrl.
DETECTOR_SETTINGS = ((10, 0.5), (10, 0.85), (10, 1.2), (19, 1.2), (19, 0.85), (19, 0.5))


def detector_offsets(corner):
    """Static phase error (s, fb minus ref) of the detector bench at each setting."""
    lines = DETECTOR_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    figures = corner.run("loop_detector", corner.deck("detector offsets", "\n".join(body)))
    try:
        return [figures[f"zero_ps_{index}"] * 1e-12 for index in range(len(DETECTOR_SETTINGS))]
    except KeyError as error:
        raise SimulationError(f"the detector deck printed no {error.args[0]}") from None


def static_offset(offsets, code, vctrl):
    """Offset at the detector setting nearest the word's code, interpolated in vctrl."""
    nearest = min({setting_code for setting_code, _ in DETECTOR_SETTINGS}, key=lambda value: abs(value - code))
    points = sorted((volts, offset) for (setting_code, volts), offset in zip(DETECTOR_SETTINGS, offsets)
                    if setting_code == nearest)
    volts, values = np.array(points).T
    return float(np.interp(vctrl, volts, values))


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# The start run has no reference edge at all, which these times put past its end.
NO_REFERENCE = {"early0": 1.0, "early1": 1.1, "ref_start": 1.2}


def start_times(time, waves, vdd, window, offset):
    """Reference edges from a run with the pump at code 0 and no reference.

    The reference is placed so that the detector sees its own static offset
    at the first two feedback edges and at the first that the accumulator
    governs, where its periodic edges begin.
    """
    edges = measure.crossings(time, waves["fb"], vdd / 2)
    if edges.size <= GOVERNED_EDGE:
        raise measure.MeasureError(f"{edges.size} feedback edges in the first {window * 1e9:.0f} ns")
    placed = edges[:GOVERNED_EDGE + 1] - offset - REF_CROSSING
    if placed[0] < 1e-9:
        raise measure.MeasureError(f"the first feedback edge at {edges[0] * 1e9:.2f} ns leaves no room for a reference edge")
    return {"early0": float(placed[0]), "early1": float(placed[1]), "ref_start": float(placed[2])}


def comparison_model(preset, delay=0.0):
    """Phase-domain loop from the pump current at the locked vctrl, the filter
    measured at the corner with the vctrl load beside C2, and the ring's gain
    from the preset's secant."""
    resistance, c1, c2 = preset["filter"]
    return model.Loop(kvco=preset["kvco_secant"], icp=preset["n_int"] * preset["pump_unit_locked"],
                      n_total=preset["n_total"], resistance=resistance, c1=c1, c2=c2 + preset["vctrl_load"],
                      delay=delay)


def rest_state(errors, reference, time, waves, start=STEP_EDGE, averaged=REST_AVERAGED):
    """Detector error and the C1 and vctrl voltages averaged over the last
    rest periods before the step, the state the loop returns to."""
    rest_from, edge = reference[start - averaged], reference[start]
    error = float(np.mean(errors[start - averaged:start]))
    voltages = [window_mean(time, waves[name], rest_from, edge) for name in ("vc1", "vctrl")]
    return error, voltages


def model_agreement(loop_model, errors, reference, time, waves, start=STEP_EDGE, compare=40):
    """Model against the run from the step edge on. A phase step leaves the
    loop's end state where it rested before the step, so the model's error is
    taken from the rest's mean error, and it starts from the filter voltages at
    the step edge less their means over the rest."""
    edge = reference[start]
    rest_error, rest_voltages = rest_state(errors, reference, time, waves, start)
    state = [window_mean(time, waves[name], edge - 1.5e-9, edge - 0.5e-9) - rest
             for name, rest in zip(("vc1", "vctrl"), rest_voltages)]
    measured = errors[start:]
    predicted = rest_error + loop_model.phase_step(-(measured[0] - rest_error), measured.size, filter_state=state)
    count = min(measured.size, compare)
    shown = np.concatenate([np.full(start, np.nan), predicted])
    return model.agreement_pct(predicted[:count], measured[:count]), shown, rest_error


def logic_power_mw(path=LOGIC_POWER):
    """The routed logic's power, or None when the file is missing or names other RTL."""
    if not path.is_file():
        return None
    fields = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line and not line.startswith("#"))
    if fields.get("rtl_digest") != rtl.digest():
        return None
    return float(fields["power_mw"])


def whole_loop(corner, preset, args):
    """Every block on transistors from the start through the step to the settled window."""
    window = start_window(preset["n_total"])
    t, waves = run_loop(corner, preset, window, NO_REFERENCE, 0, preset["bias_start"], "loop_start")
    timing = start_times(t, waves, corner.vdd, window, preset["static"])
    if args.trial:
        import time as clock
        began = clock.time()
        t, waves = run_loop(corner, preset, timing["ref_start"] + args.trial, timing, preset["n_int"],
                            preset["bias"], "loop_trial", args.phase_error)
        print_figure("trial_wall_s", clock.time() - began)
        print_figure("trial_points", t.size)
        return None
    stop = timing["ref_start"] + (REST_PERIODS + args.periods + 0.5) * T_REF
    t, waves = run_loop(corner, preset, stop, timing, preset["n_int"], preset["bias"], "loop", args.phase_error)
    # The pump's sign is judged against the loop's own rest before the step,
    # where its net charge is zero. The detector deck's static offset misses
    # what the fractional pattern and the DTC's edge do to that point (23 ps at
    # ss_125C_1v71), and its count is printed beside.
    deck, errors, reference = lock_figures(t, waves, corner.vdd, preset["n_total"], static=preset["static"])
    rest_error, _ = rest_state(errors, reference, t, waves)
    figures, errors, reference = lock_figures(t, waves, corner.vdd, preset["n_total"], static=rest_error)
    figures["sign_errors_deck_offset"] = deck["sign_errors"]
    rest = errors[:STEP_EDGE]
    figures["rest_error_min_ps"] = float(rest.min()) * 1e12
    figures["rest_error_max_ps"] = float(rest.max()) * 1e12
    figures["step_error_ps"] = float(errors[STEP_EDGE]) * 1e12
    loop_model = comparison_model(preset, figures["loop_delay_ns"] * 1e-9)
    figures["model_error_pct"], predicted, _ = model_agreement(loop_model, errors, reference, t, waves)
    figures["rest_error_ps"] = rest_error * 1e12
    figures.update(model_values(loop_model, preset))
    logic = logic_power_mw()
    if logic is not None:
        figures["logic_power_mw"] = logic
        figures["power_mw"] = figures["loop_power_mw"] + logic
    return figures, (t, waves, errors, reference, predicted)


def model_values(loop_model, preset):
    return {"model_pump_unit_ua": preset["pump_unit_locked"] * 1e6,
            "model_filter_r_kohm": loop_model.resistance / 1e3,
            "model_filter_c1_pf": loop_model.c1 * 1e12, "model_filter_c2_pf": loop_model.c2 * 1e12,
            "model_kvco_mhz_per_v": loop_model.kvco / 1e6, "model_vctrl_load_ff": preset["vctrl_load"] * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n-int", type=int, default=19)
    parser.add_argument("--f-frac", type=lambda text: int(text, 0), default=0xF000)
    parser.add_argument("--phase-error", type=float, default=0.5e-9, help="reference phase step, s (feedback late)")
    parser.add_argument("--periods", type=int, default=60, help="reference periods from the step edge on")
    parser.add_argument("--stop-after", choices=("preset", "loop"), default="loop",
                        help="preset: the ring's preset alone, for a sweep of words")
    parser.add_argument("--trial", type=float, default=0.0, help="run the whole loop only this long (s) to cost it")
    parser.add_argument("--plot", type=Path, default=os.environ.get("GRAINCLK_PLOT") or None)
    args = parser.parse_args(argv)
    if not VVP.is_file():
        raise SimulationError(f"{VVP} is missing: run make rtl")

    corner = Corner.from_environment()
    preset = loop_preset(corner, args.n_int, args.f_frac, ring_only=args.stop_after == "preset")
    for key in ("band", "vctrl_search", "vctrl", "kvco", "kvco_secant", "kvco_bounded", "corrections",
                "low_error_ppm", "high_error_ppm"):
        print_figure(f"preset_{key}", preset[key])
    print_figure("preset_ring_gf", preset["ring_state"]["ring_gf"])
    print_figure("preset_error_ppm", preset["preset_error_ppm"])
    if args.stop_after == "preset":
        return 0
    for key in ("gain", "k_ratio"):
        print_figure(f"preset_{key}", preset[key])
    print_figure("pump_unit_ua", preset["pump_unit"] * 1e6)
    print_figure("pump_unit_locked_ua", preset["pump_unit_locked"] * 1e6)
    print_figure("static_offset_ps", preset["static"] * 1e12)
    print_figure("vctrl_load_ff", preset["vctrl_load"] * 1e15)

    result = whole_loop(corner, preset, args)
    if result is None:
        return 0
    figures, shown = result
    for name, value in figures.items():
        print_figure(name, value)
    if args.plot:
        plot_lock(args.plot, shown[0], shown[1], *shown[2:], preset,
                  f"loop_whole bench at {os.environ.get('SIGNOFF_CORNER', '')}, every block on transistors (schematic), against the model")
    return 0


def plot_lock(path, time, waves, errors, reference, predicted, preset, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time * 1e9, waves["vctrl"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e9, errors * 1e12, "o-", ms=3, label="transistors")
    bottom.plot(reference * 1e9, predicted * 1e12, "--", label="model")
    bottom.axvline(reference[STEP_EDGE] * 1e9, color="0.6", lw=0.8, ls=":")
    bottom.set_ylabel("detector error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend()
    top.set_title(f"{run}\nN={preset['n_int']}, F=0x{preset['f_frac']:04X}, band {preset['band']}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
