"""The closed loop on transistors at one corner, with the fractional datapath
cosimulated in Icarus, and the figures of its lock."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model
from .blocks import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "grainclk_frac.vvp"
F_REF = 50e6
T_REF = 1 / F_REF
UNIT_CURRENT = 5e-6
BRIDGE_EDGE = 80e-12

# FRACTIONAL DATAPATH IN THE LOOP

def bits(value, width):
    """MSB first, as d_cosim takes a vector port."""
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# The Icarus shim passes no output until the datapath has seen a clock edge, and
# none at all if reset ends first. A bench-only pulse on the fb clock input while
# reset is asserted starts it; reset dominates, so the datapath state is unchanged.
START_KICK = [
    "vkick kick 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)",
    ".model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)",
    "abridge_in [fb refbuf rst_n sign kick] [fb_raw_d refbuf_d rst_n_d sign_d kick_d] to_logic",
    ".model start_or d_or(rise_delay=1p fall_delay=1p)",
    "astart [fb_raw_d kick_d] fb_d start_or",
]


def cosim_lines(n_int, f_frac, gain, k_ratio, frac_en=True):
    gain_code = int(round(gain * 64))
    k_code = int(round(k_ratio * 64))
    if not (0 <= gain_code < 2 ** 16 and 0 <= k_code < 2 ** 10):
        raise ValueError(f"gain {gain} or K {k_ratio} out of the datapath's range")
    static = [int(frac_en), *bits(n_int, 5), *bits(f_frac, 16), *bits(gain_code, 16), *bits(k_code, 10)]
    names = ["one" if bit else "zero" for bit in static]
    inputs = ["fb_d", "refbuf_d", "rst_n_d", *names, "sign_d"]
    ratio = [f"ratio{k}" for k in reversed(range(5))]
    coarse = [f"coarse{k}" for k in reversed(range(5))]
    fine = [f"fine{k}" for k in reversed(range(15))]
    residue = [f"residue{k}" for k in reversed(range(16))]
    outputs = [*ratio, *coarse, *fine, "sign_captured", *residue]
    analog = [f"p{k}" for k in reversed(range(5))] + [f"c{k}" for k in reversed(range(5))] + [f"f{k}" for k in reversed(range(15))]
    return "\n".join([
        *START_KICK,
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        "aone one logic_one",
        "azero zero logic_zero",
        f'.model frac_logic d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=0.4n',
        "afrac [" + " ".join(inputs) + "]",
        "+ [" + " ".join(outputs) + "] frac_logic",
        f".model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
        "abridge_out [" + " ".join(ratio + coarse + fine) + "]",
        "+ [" + " ".join(analog) + "] to_analog",
    ])


def static_sources(band, pump_code, pump_on, trim=32):
    """Band, trim and preset are held; the pump code steps from 0 to N at pump_on."""
    lines = []
    for name, value, width in (("b", band, 4), ("cp", pump_code, 5), ("t", trim, 6)):
        for bit in range(width):
            high = (value >> bit) & 1
            if name == "cp" and high:
                lines.append(f"v{name}{bit} {name}{bit} 0 pwl(0 0 {pump_on:.12g} 0 {pump_on + 50e-12:.12g} {{vdd}})")
            else:
                lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if high else '0'}")
    lines.append("vpreset preset 0 0")
    return "\n".join(lines)


# The first two divided edges after reset are not the accumulator's: the
# period ending at edge 1 is the one the divider held before reset, and edge 1
# carries the residue of reset. The pump is therefore held off (code 0) until
# after the second reference edge, and the run starts at the third from the
# preset filter voltages with the phase error it was given.
PUMP_ON_EDGE = 2
START = 70e-9

# Supply, reference through its source resistance, reset and held controls.
STIMULUS = """
vsup vdda 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {ref_start} 150p 150p {ref_high} {t_ref})
rref ref_src ref_in 200
vrst rst_n 0 pwl(0 0 3n 0 3.1n {{vdd}})
{static}
"""


LOOP = STIMULUS + """
x1 vdda 0 ref_in clk_out refbuf fb sign p0 p1 p2 p3 p4 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 t0 t1 t2 t3 t4 t5 b0 b1 b2 b3
+ cp0 cp1 cp2 cp3 cp4 preset grainclk
cload clk_out 0 200f
{cosim}
.ic v(x1.vctrl)={vctrl} v(x1.xlf.nz)={vc1}
.control
set num_threads=1
{xtrtol}
option noinit
option klu
tran 20p {stop} 0 20p
wrdata {wave} v(ref_in) v(fb) v(clk_out) v(x1.vctrl) v(x1.div) v(x1.div_clk) v(p4) v(p3) v(p2) v(p1) v(p0) v(x1.xlf.nz) i(vsup)
rusage
.endc
"""

WAVES = ["ref_in", "fb", "clk_out", "vctrl", "div", "div_clk", "p4", "p3", "p2", "p1", "p0", "vc1", "supply"]


def loop_deck(corner, preset, stop, ref_start, pump_on, wave, xtrtol=False):
    band, vctrl, gain, k_ratio, n_int, f_frac = (preset[k] for k in ("band", "vctrl", "gain", "k_ratio", "n_int", "f_frac"))
    body = LOOP.format(
        ref_start=ref_start, ref_high=T_REF / 2 - 150e-12, t_ref=T_REF,
        static=static_sources(band, n_int, pump_on), cosim=cosim_lines(n_int, f_frac, gain, k_ratio),
        vctrl=vctrl, vc1=preset.get("vc1", vctrl), xtrtol="set xtrtol=7" if xtrtol else "", stop=stop, wave=wave)
    return corner.deck(f"grainclk loop, N={n_int} F=0x{f_frac:04X}", body, extra=[ROOT / "spice" / "grainclk.sp"])


def check_cosim_log(corner, name):
    text = (corner.workdir / f"{name}.log").read_text()
    for bad in ("Unable to open", "mismatched XSPICE", "0 inputs"):
        if bad in text:
            raise SimulationError(f"d_cosim did not start the datapath ({bad}), see {name}.log")


def run_loop(corner, preset, stop, ref_start, pump_on, name):
    wave = corner.workdir / f"{name}.wrdata"
    if wave.exists():
        wave.unlink()
    corner.run(name, loop_deck(corner, preset, stop, ref_start, pump_on, wave.name))
    check_cosim_log(corner, name)
    time, values = measure.read_wrdata(wave, len(WAVES))
    return time, dict(zip(WAVES, values))


# SETTLING RUN WITH A BEHAVIOURAL RING AND DIVIDER

SETTLE_VVP = ROOT / "build" / "rtl" / "loop_digital.vvp"

SETTLE = STIMULUS + """
xbias vdda 0 ib_vco ib_cp ib_dtc vpre biasgen
xvcol ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xpfd vdda 0 ref_in fb up upb dn dnb refbuf pfd
xcp vdda 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 preset ib_cp vpre vctrl chargepump
xlf vctrl 0 loopfilter
xdtc vdda 0 div fb c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 ib_dtc dtc
xbb vdda 0 refbuf fb t0 t1 t2 t3 t4 t5 sign bbpd
cw_vctrl vctrl 0 20f
cw_div div 0 10f
cw_fb fb 0 20f
cw_refbuf refbuf 0 20f
.model ring_fit d_osc(cntl_array=[{volts}] freq_array=[{freqs}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
aring vctrl ring_d ring_fit
{start}
.model logic_one d_pullup
.model logic_zero d_pulldown
aone one logic_one
azero zero logic_zero
.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.4n
adigital [ring_d fb_d refbuf_d rst_n_d {static_bits} sign_d]
+ [div_d {code_bits}] loop_logic
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise={edge} t_fall={edge})
abridge_out [div_d {code_bits}] [div {code_nets}] to_analog
.ic v(vctrl)={vctrl} v(xlf.nz)={vc1}
.control
set num_threads=1
option noinit
option klu
* reltol 1e-4 keeps the fitted ring's phase and the DTC edges within a
* picosecond of a 10 ps-step run, at a sixth of its time points.
option reltol=1e-4
tran 20p {stop} 0 200p
wrdata {wave} v(ref_in) v(fb) v(vctrl) v(div) v(xlf.nz) i(vsup)
rusage
.endc
"""

SETTLE_WAVES = ["ref_in", "fb", "vctrl", "div", "vc1", "supply"]


def settle_deck(corner, preset, table, stop, ref_start, pump_on, wave):
    gain_code = int(round(preset["gain"] * 64))
    k_code = int(round(preset["k_ratio"] * 64))
    static = [1, *bits(preset["n_int"], 5), *bits(preset["f_frac"], 16), *bits(gain_code, 16), *bits(k_code, 10)]
    coarse = [f"coarse{k}" for k in reversed(range(5))]
    fine = [f"fine{k}" for k in reversed(range(15))]
    nets = [f"c{k}" for k in reversed(range(5))] + [f"f{k}" for k in reversed(range(15))]
    body = SETTLE.format(
        ref_start=ref_start, ref_high=T_REF / 2 - 150e-12, t_ref=T_REF,
        static=static_sources(preset["band"], preset["n_int"], pump_on),
        volts=" ".join(f"{v:.4f}" for v, _ in table), freqs=" ".join(f"{f:.6e}" for _, f in table),
        start="\n".join(START_KICK), vvp=SETTLE_VVP,
        static_bits=" ".join("one" if bit else "zero" for bit in static),
        code_bits=" ".join(coarse + fine), code_nets=" ".join(nets), edge=BRIDGE_EDGE,
        vctrl=preset["vctrl"], vc1=preset.get("vc1", preset["vctrl"]), stop=stop, wave=wave)
    return corner.deck(f"grainclk settling run, behavioural ring and divider, N={preset['n_int']} F=0x{preset['f_frac']:04X}", body)


def run_settle(corner, preset, table, stop, ref_start, pump_on, name):
    wave = corner.workdir / f"{name}.wrdata"
    if wave.exists():
        wave.unlink()
    corner.run(name, settle_deck(corner, preset, table, stop, ref_start, pump_on, wave.name))
    check_cosim_log(corner, name)
    time, values = measure.read_wrdata(wave, len(SETTLE_WAVES))
    return time, dict(zip(SETTLE_WAVES, values))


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
    n_total = n_int + f_frac / 65536
    target = n_total * F_REF
    band, vctrl, kvco = blocks.preset_for(corner, target)
    fine, coarse = blocks.dtc_steps(corner)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "n_int": n_int, "f_frac": f_frac, "n_total": n_total,
            "gain": (1 / target) / fine, "k_ratio": coarse / fine, "fine_s": fine, "coarse_s": coarse}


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


def model_agreement(preset, n_int, errors, reference, time, waves, start=PUMP_ON_EDGE + 2, compare=40):
    """Model against the run from the second edge after the step, by when the
    pump's DAC has come up from code 0 (its bias nodes take about 40 ns). The
    model starts from the error and the filter voltages measured there, less
    their settled values."""
    loop_model = model.Loop(kvco=preset["kvco"], icp=n_int * UNIT_CURRENT, n_total=preset["n_total"])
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
    figures["model_error_pct"], predicted = model_agreement(preset, args.n_int, errors, reference, t, waves)
    return figures, (t, waves, errors, reference, predicted)


def two_runs(corner, preset, args):
    """Settling with a fitted ring and divider, then ten cycles on transistors alone from lock."""
    table = blocks.oscillator_table(corner, preset["band"])
    t, waves = run_settle(corner, preset, table, START, 1.0, 1.0, "settle_start")
    ref_start, pump_on = start_times(t, waves, corner.vdd, START, args.phase_error)
    stop = ref_start + (args.periods + 0.5) * T_REF
    t, waves = run_settle(corner, preset, table, stop, ref_start, pump_on, "settle")
    figures, errors, reference = settled_figures(t, waves, corner.vdd, table, preset["n_total"])
    figures["model_error_pct"], predicted = model_agreement(preset, args.n_int, errors, reference, t, waves)
    shown = (t, waves, errors, reference, predicted)

    # Ten cycles on transistors, started from the settled filter state, 100 ps
    # from the settled phase so that every correction has a sign to show.
    last = t >= reference[-2]
    locked = dict(preset, vctrl=float(np.mean(waves["vctrl"][last])), vc1=float(np.mean(waves["vc1"][last])))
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
    for key in ("band", "vctrl", "gain", "k_ratio"):
        print_figure(f"preset_{key}", preset[key])

    result = whole_loop(corner, preset, args) if args.whole or args.trial else two_runs(corner, preset, args)
    if result is None:
        return 0
    figures, shown = result
    for name, value in figures.items():
        print_figure(name, value)
    if args.plot:
        plot_lock(args.plot, shown[0], shown[1], *shown[2:], preset)
    return 0


def plot_lock(path, time, waves, errors, reference, predicted, preset):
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
    top.set_title(f"N={preset['n_int']} F=0x{preset['f_frac']:04X}, band {preset['band']}")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
