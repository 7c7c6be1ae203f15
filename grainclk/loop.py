"""The closed loop on transistors at one corner, with the fractional datapath
cosimulated in Icarus, and the figures of its lock."""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, model_bench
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
SETTLE_DECK = ROOT / "benches" / "loop_settle.sp"
SETTLE_VVP = ROOT / "build" / "rtl" / "loop_digital.vvp"
GAIN_BITS = 17
K_BITS = 12
TRIM_MIDDLE = 32

LOOP_WAVES = ["ref_in", "fb", "clk_out", "vctrl", "div", "div_clk", "p4", "p3", "p2", "p1", "p0", "vc1", "supply"]
SETTLE_WAVES = ["ref_in", "fb", "vctrl", "div", "vc1", "supply"]


def word_codes(gain, k_ratio):
    """Gain (11.6) and K (6.6) as the datapath's integer codes."""
    gain_code = int(round(gain * 64))
    k_code = int(round(k_ratio * 64))
    if not (0 <= gain_code < 2 ** GAIN_BITS and 0 <= k_code < 2 ** K_BITS):
        raise ValueError(f"gain {gain} or K {k_ratio} out of the datapath's range")
    return gain_code, k_code


def setup_lines(corner, preset, stop, ref_start, pump_on):
    gain_code, k_code = word_codes(preset["gain"], preset["k_ratio"])
    values = {
        "vdd": corner.vdd, "t_ref": T_REF, "ref_start": ref_start, "pump_on": pump_on, "stop": stop,
        "frac_en": 1, "n_int": preset["n_int"], "f_frac": preset["f_frac"], "gain_code": gain_code,
        "k_code": k_code, "band": preset["band"], "trim": TRIM_MIDDLE,
        "vctrl": preset["vctrl"], "vc1": preset.get("vc1", preset["vctrl"]),
        **preset["ring_state"], **preset["bias"],
    }
    return include_lines(corner) + [f".param {name}={value:.12g}" for name, value in values.items()]


def include_lines(corner):
    return [f".include {Path(corner.header).resolve()}", f".include {Path(corner.netlist).resolve()}"]


def ring_model_line(table):
    volts = " ".join(f"{v:.4f}" for v, _ in table)
    freqs = " ".join(f"{f:.6e}" for _, f in table)
    return (f".model ring_fit d_osc(cntl_array=[{volts}] freq_array=[{freqs}] duty_cycle=0.5 "
            "init_phase=0 rise_delay=1p fall_delay=1p)")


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


def run_deck(corner, deck, name, setup, ring=None):
    """Run one deck in its own folder under the corner's; return the folder and its figures."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_setup.inc").write_text("\n".join(setup) + "\n")
    if ring is not None:
        (folder / "loop_ring.inc").write_text(ring + "\n")
    for image in (VVP, SETTLE_VVP):
        link(folder, image)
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


def run_loop(corner, preset, stop, ref_start, pump_on, name):
    folder, _ = run_deck(corner, LOOP_DECK, name, setup_lines(corner, preset, stop, ref_start, pump_on))
    return read_waves(folder, LOOP_WAVES)


def run_settle(corner, preset, table, stop, ref_start, pump_on, name):
    folder, _ = run_deck(corner, SETTLE_DECK, name, setup_lines(corner, preset, stop, ref_start, pump_on),
                         ring=ring_model_line(table))
    return read_waves(folder, SETTLE_WAVES)


# RING AT THE PRESET

RING_DECK = ROOT / "benches" / "ring_check.sp"
RING_RUN = 2e-6
RING_WINDOW = 100e-9
RING_PERIODS = 40
PLATES = [f"plate{bit}{stage}" for bit in range(4) for stage in range(3)]
RING_NODES = ["gf", "vp", "vn", "sv", "sa", "sb", "sc", "sq", "out", "ring1", "ring2", "tp0", "tp1", "tp2",
              "tn0", "tn1", "tn2", "g1", "n1", "n2", "n4", "clk", "div_clk"]


def ring_check(corner, band, vctrl, name):
    """Ring frequency (Hz) and the levels of its bias, nodes and band-bank
    plates, read over the last 100 ns of a 2 us run of the ring alone."""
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


def bias_point(corner, vctrl, name):
    """Bias, pump and DTC bias nodes at their own operating point, pump at code 0."""
    setup = include_lines(corner) + [f".param vdd={corner.vdd:.12g}", f".param vctrl={vctrl:.12g}"]
    _, figures = run_deck(corner, BIAS_DECK, name, setup)
    try:
        return {f"bias_{node}": figures[f"bias_{node}"] for node in BIAS_NODES}
    except KeyError as error:
        raise SimulationError(f"the bias point {name} printed no {error.args[0]}") from None


# The first two divided edges after reset are not the accumulator's: the
# period ending at edge 1 is the one the divider held before reset, and edge 1
# carries the residue of reset. The pump is therefore held off (code 0) until
# after the second reference edge, and the run starts at the third from the
# preset filter voltages with the phase error it was given.
PUMP_ON_EDGE = 2
START = 70e-9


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
        "power_mw": power * 1e3,
    }, errors, reference


def window_mean(time, value, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise measure.MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


# PRESET

def loop_preset(corner, n_int, f_frac):
    """Band, vctrl and ring state for the target, the DTC gain and ratio, and
    the pump unit and filter that the comparison model is built from.

    The band search's vctrl is read from the ring's first edges, before the
    open plates of its band bank have been pumped to their working level, so it
    is corrected by 2 us check runs: once by the band search's Kvco, then by
    the secant through the two check runs. A third check run measures what is
    left (preset_error_ppm) and gives the ring state that the loop starts from.
    """
    n_total = n_int + f_frac / 65536
    target = n_total * F_REF
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        steps = pool.submit(blocks.dtc_steps, corner)
        band, vctrl, kvco = blocks.preset_for(corner, target)
        first, _ = ring_check(corner, band, vctrl, "ring_check_first")
        pump = pool.submit(model_bench.pump_currents, corner, n_int)
        loop_filter = pool.submit(model_bench.filter_measured, corner)
        corrected = vctrl + (target - first) / kvco
        second, _ = ring_check(corner, band, corrected, "ring_check_second")
        slope = (second - first) / (corrected - vctrl) if corrected != vctrl else 0.0
        if not slope > 0:
            raise measure.MeasureError(f"the check runs at {vctrl:.5f} and {corrected:.5f} V give no Kvco ({slope:.4g} Hz/V)")
        vctrl = corrected + (target - second) / slope
        settled, ring_state = ring_check(corner, band, vctrl, "ring_check")
        bias = pool.submit(bias_point, corner, vctrl, "bias_point")
        fine, coarse = steps.result()
        unit = model_bench.pump_unit(*pump.result(), code=n_int)
        resistance, c1, c2 = loop_filter.result()
        bias = bias.result()
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "kvco_secant": slope, "n_int": n_int, "f_frac": f_frac,
            "n_total": n_total, "ring_state": ring_state, "bias": bias, "ring_hz": settled,
            "first_error_ppm": (first / target - 1) * 1e6, "second_error_ppm": (second / target - 1) * 1e6,
            "preset_error_ppm": (settled / target - 1) * 1e6,
            "gain": (1 / target) / fine, "k_ratio": coarse / fine, "fine_s": fine, "coarse_s": coarse,
            "pump_unit": unit, "filter": (resistance, c1, c2)}


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def start_times(time, waves, vdd, window, phase_error):
    """First reference edge and pump turn-on from a run with the pump off.

    The reference is placed so that the detector error at the first feedback
    edge that the accumulator governs is the phase error asked for. The pump
    turns on 5 ns after the reference edge before it, once that edge's detector
    pulses are over, because its DAC mirrors take several nanoseconds to come
    up from code 0.
    """
    edges = measure.crossings(time, waves["fb"], vdd / 2)
    if edges.size <= PUMP_ON_EDGE:
        raise measure.MeasureError(f"{edges.size} feedback edges in the first {window * 1e9:.0f} ns")
    first_governed = float(edges[PUMP_ON_EDGE]) - phase_error
    return first_governed - PUMP_ON_EDGE * T_REF - 75e-12, first_governed - T_REF + 5e-9


def settled_figures(time, waves, vdd, table, n_total, settled=16):
    """Lock figures of the settling run, whose ring is the fitted f(vctrl)."""
    half = vdd / 2
    reference = measure.crossings(time, waves["ref_in"], half)
    feedback = measure.crossings(time, waves["fb"], half)
    if reference.size < settled + 2:
        raise measure.MeasureError(f"only {reference.size} reference edges")
    errors = measure.pair_edges(reference, feedback)
    volts, freqs = np.array(table).T
    frequency = np.interp(waves["vctrl"], volts, freqs)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    last = reference[-(settled + 1):]
    cycles = np.diff(np.interp(last, time, phase))
    return {
        "freq_error_ppm": float(np.max(np.abs(cycles / n_total - 1)) * 1e6),
        "freq_error_mean_ppm": float(abs(cycles.sum() / (n_total * cycles.size) - 1) * 1e6),
        "phase_error_ps": float(np.max(np.abs(errors[-settled:])) * 1e12),
    }, errors, reference


def comparison_model(preset, kvco):
    """Phase-domain loop from the pump unit, filter and Kvco measured at the corner."""
    resistance, c1, c2 = preset["filter"]
    return model.Loop(kvco=kvco, icp=preset["n_int"] * preset["pump_unit"], n_total=preset["n_total"],
                      resistance=resistance, c1=c1, c2=c2)


def model_agreement(loop_model, errors, reference, time, waves, start=PUMP_ON_EDGE + 2, compare=40):
    """Model against the run from the second edge after the step, by when the
    pump's DAC has come up from code 0 (its bias nodes take about 40 ns). The
    model starts from the error and the filter voltages measured there, less
    their settled values."""
    edge = reference[start]
    settled = time >= reference[-2]
    state = [window_mean(time, waves[name], edge - 1.5e-9, edge - 0.5e-9) - float(np.mean(waves[name][settled]))
             for name in ("vc1", "vctrl")]
    measured = errors[start:]
    predicted = loop_model.phase_step(-measured[0], measured.size, filter_state=state)
    count = min(measured.size, compare)
    shown = np.concatenate([np.full(start, np.nan), predicted])
    return model.agreement_pct(predicted[:count], measured[:count]), shown


def whole_loop(corner, preset, args):
    """Every block on transistors from the phase error to the settled window."""
    t, waves = run_loop(corner, preset, START, 1.0, 1.0, "loop_start")
    ref_start, pump_on = start_times(t, waves, corner.vdd, START, args.phase_error)
    if args.trial:
        import time as clock
        began = clock.time()
        t, waves = run_loop(corner, preset, ref_start + args.trial, ref_start, pump_on, "loop_trial")
        print_figure("trial_wall_s", clock.time() - began)
        print_figure("trial_points", t.size)
        return None
    stop = ref_start + (args.periods + 0.5) * T_REF
    t, waves = run_loop(corner, preset, stop, ref_start, pump_on, "loop")
    figures, errors, reference = lock_figures(t, waves, corner.vdd, preset["n_total"])
    loop_model = comparison_model(preset, preset["kvco"])
    figures["model_error_pct"], predicted = model_agreement(loop_model, errors, reference, t, waves)
    figures.update(model_values(loop_model, preset))
    return figures, (t, waves, errors, reference, predicted)


def model_values(loop_model, preset):
    return {"model_pump_unit_ua": preset["pump_unit"] * 1e6, "model_filter_r_kohm": loop_model.resistance / 1e3,
            "model_filter_c1_pf": loop_model.c1 * 1e12, "model_filter_c2_pf": loop_model.c2 * 1e12,
            "model_kvco_mhz_per_v": loop_model.kvco / 1e6}


def fitted_gain(table, vctrl):
    """Gain (Hz/V) of the fitted ring at vctrl: d_osc interpolates its table
    linearly, so this is the slope of the segment that holds vctrl."""
    volts, freqs = np.array(table).T
    index = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, volts.size - 2))
    return float((freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index]))


def two_runs(corner, preset, args):
    """Settling with a fitted ring and divider, then ten cycles on transistors alone from lock."""
    # The table is read from 40 ns runs, before the band bank's open plates
    # settle, so it is scaled to the 2 us check run at the preset.
    table = blocks.oscillator_table(corner, preset["band"])
    volts, freqs = np.array(table).T
    scale = preset["ring_hz"] / float(np.interp(preset["vctrl"], volts, freqs))
    table = [(volt, freq * scale) for volt, freq in table]
    t, waves = run_settle(corner, preset, table, START, 1.0, 1.0, "settle_start")
    ref_start, pump_on = start_times(t, waves, corner.vdd, START, args.phase_error)
    stop = ref_start + (args.periods + 0.5) * T_REF
    t, waves = run_settle(corner, preset, table, stop, ref_start, pump_on, "settle")
    figures, errors, reference = settled_figures(t, waves, corner.vdd, table, preset["n_total"])
    loop_model = comparison_model(preset, fitted_gain(table, preset["vctrl"]))
    figures["model_error_pct"], predicted = model_agreement(loop_model, errors, reference, t, waves)
    figures.update(model_values(loop_model, preset))
    shown = (t, waves, errors, reference, predicted)

    # Ten cycles on transistors, started from the settled filter state, 100 ps
    # from the settled phase so that every correction has a sign to show.
    last = t >= reference[-2]
    locked = dict(preset, vctrl=float(np.mean(waves["vctrl"][last])), vc1=float(np.mean(waves["vc1"][last])))
    locked["bias"] = bias_point(corner, locked["vctrl"], "bias_point_locked")
    static = float(np.mean(errors[-16:]))
    t, waves = run_loop(corner, locked, START, 1.0, 1.0, "cycles_start")
    ref_start, pump_on = start_times(t, waves, corner.vdd, START, static + args.nudge)
    stop = ref_start + (args.cycles + PUMP_ON_EDGE + 0.5) * T_REF
    t, waves = run_loop(corner, locked, stop, ref_start, pump_on, "cycles")
    cycle_figures, cycle_errors, _ = lock_figures(t, waves, corner.vdd, preset["n_total"],
                                                  settled=args.cycles, counted=args.cycles, static=static)
    for key in ("count_errors", "counted_periods", "sign_errors", "power_mw"):
        figures[key] = cycle_figures[key]
    figures["cycles_phase_error_ps"] = cycle_figures["phase_error_ps"]
    figures["cycles_freq_error_ppm"] = cycle_figures["freq_error_ppm"]
    return figures, shown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n-int", type=int, default=19)
    parser.add_argument("--f-frac", type=lambda text: int(text, 0), default=0xF000)
    parser.add_argument("--phase-error", type=float, default=2e-9, help="initial detector error, s (feedback late)")
    parser.add_argument("--periods", type=int, default=75, help="reference periods after the first reference edge")
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles of the transistor run started in lock")
    parser.add_argument("--nudge", type=float, default=100e-12, help="phase step of the ten-cycle run from the settled phase, s")
    parser.add_argument("--whole", action="store_true", help="every block on transistors for the whole settling")
    parser.add_argument("--trial", type=float, default=0.0, help="run the whole loop only this long (s) to cost it")
    parser.add_argument("--plot", type=Path, default=os.environ.get("GRAINCLK_PLOT") or None)
    args = parser.parse_args(argv)
    for path in (VVP, SETTLE_VVP):
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make rtl")

    corner = Corner.from_environment()
    preset = loop_preset(corner, args.n_int, args.f_frac)
    for key in ("band", "vctrl", "kvco", "kvco_secant", "gain", "k_ratio", "first_error_ppm", "second_error_ppm"):
        print_figure(f"preset_{key}", preset[key])
    print_figure("preset_ring_gf", preset["ring_state"]["ring_gf"])
    print_figure("preset_error_ppm", preset["preset_error_ppm"])

    result = whole_loop(corner, preset, args) if args.whole or args.trial else two_runs(corner, preset, args)
    if result is None:
        return 0
    figures, shown = result
    for name, value in figures.items():
        print_figure(name, value)
    if args.plot:
        run = "whole transistor loop" if args.whole else "settling run, fitted ring and divider"
        plot_lock(args.plot, shown[0], shown[1], *shown[2:], preset, f"{run}, {os.environ.get('SIGNOFF_CORNER', '')}")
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
