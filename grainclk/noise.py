"""Phase noise of the ring and the reference-path floor, from device noise at held
bias points and from the ring's impulse sensitivity, combined as in Hajimiri's model.

ngspice has no periodic noise analysis, so every figure here is an estimate: the
devices' noise is taken at bias points held where the running circuit had them,
and the ring's sensitivity from small charge kicks in a transient.
"""

import concurrent.futures
import json
import math
import re
from pathlib import Path

import numpy as np

from . import model
from .blocks import SimulationError
from .measure import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

INSTANTS = 16
RING_NODES = 3
KICKS_PER_NODE = 16
KICK_FRACTION = 0.005           # kick charge over the node's swing charge
KICK_START = 20e-9              # as the ring_isf deck
KICK_SPACING = 12.0625          # periods, as the ring_isf deck
KICK_CENTRE = 3e-12             # middle of the 6 ps triangle after its delay
NOISE_DECADES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10])
PUMP_DECADES = NOISE_DECADES[:7]
FLOOR_OFFSET = 1e6              # the reference floor is read at this offset

PFD_UP_NODES = ("refmid", "refbuf", "qbup", "qup", "upb")
PFD_DOWN_NODES = ("fbmid", "fbbuf", "qbdn", "tgdn", "dn")
DIVIDER_NODES = ("outb", "dout")
DTC_FIXED_NODES = ("xb", "fine", "det", "t0", "lm7", "l7", "y1", "x1", "y2", "x2", "y3", "x3", "y4", "x4", "y5",
                   "root", "dtcout")
DTC_TAP_NODES = (("a0", "b0"), ("a7", "b7"))
DTC_TAP = 7                     # the tap the dtc_noise deck selects


class NoiseError(MeasureError):
    """Noise results that cannot give the figure asked of them."""


# NOISE FILES

def read_noise_raw(path):
    """Every plot of an ASCII raw file as {vector name: values}.

    Each plot must hold as many numbers as its header promises.
    """
    text = Path(path).read_text()
    chunks = text.split("Title:")[1:]
    if not chunks:
        raise NoiseError(f"{path}: no plot")
    plots = []
    for number, chunk in enumerate(chunks, 1):
        if "Values:\n" not in chunk:
            raise NoiseError(f"{path}: plot {number} has no values")
        head, values = chunk.split("Values:\n", 1)
        names = re.findall(r"^\t\d+\t(\S+)", head, re.M)
        points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
        if not names or points is None:
            raise NoiseError(f"{path}: plot {number} has no variables or no point count")
        try:
            numbers = np.array(values.split(), float)
        except ValueError as error:
            raise NoiseError(f"{path}: plot {number}: {error}") from None
        count = int(points.group(1))
        if numbers.size != count * (len(names) + 1):
            raise NoiseError(f"{path}: plot {number} holds {numbers.size} numbers, not {count * (len(names) + 1)}")
        table = numbers.reshape(count, len(names) + 1)[:, 1:]
        plots.append({name: table[:, index] for index, name in enumerate(names)})
    return plots


def device_densities(plot, tolerance=0.02):
    """Frequency, total output density and each device's density (A^2/Hz) of one plot.

    A device's vector is the one that its generators' vectors extend by '.' or
    '_'. The devices must add up to the total, and no density may be negative or
    not a number (the kit's g5v0d10v5 devices give negative thermal noise when
    fully on).
    """
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise NoiseError("the plot holds no frequency or no onoise_spectrum")
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    generators = set()
    for name in names:
        for cut in (name.rfind("."), name.rfind("_")):
            if cut > 0 and name[:cut] in plot:
                generators.add(name)
    devices = {name: plot[name] ** 2 for name in names if name not in generators}
    total = plot["onoise_spectrum"] ** 2
    for name, values in list(devices.items()) + [("onoise_spectrum", total)]:
        if not np.all(np.isfinite(values)) or np.any(plot.get(name, values) < 0):
            raise NoiseError(f"{name} holds a negative or undefined density")
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=tolerance, atol=0):
        raise NoiseError("the devices' densities do not add up to the total")
    return plot["frequency"], total, devices


def check_frequencies(frequency, expected=NOISE_DECADES):
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-6):
        raise NoiseError(f"noise at {frequency}, not at {expected}")


# IMPULSE SENSITIVITY

def kick_times(period, start=KICK_START, spacing=KICK_SPACING, nodes=RING_NODES, kicks=KICKS_PER_NODE):
    """Centre of every kick (s), by node, as the ring_isf deck places them."""
    return np.array([[start + (4 * node + node / 48) * period + kick * spacing * period + KICK_CENTRE
                      for kick in range(kicks)] for node in range(nodes)])


def isf_from_edges(edges_plus, edges_minus, times, charges, settle=2.2, guard=0.1):
    """Phase (fraction of a period after a rising edge) and sensitivity (rad/C) of every kick.

    edges_plus and edges_minus are the rising edges of the runs with positive and
    negative kicks. Half their difference is the shift that the positive kicks
    caused. A kick's step is the settled shift over the edges from `settle`
    periods after it to just before the next kick, less the same before it.
    An earlier edge is a phase advance.
    """
    edges_plus = np.asarray(edges_plus, float)
    edges_minus = np.asarray(edges_minus, float)
    times = np.asarray(times, float)
    charges = np.asarray(charges, float)
    if edges_plus.size < 8 or edges_plus.shape != edges_minus.shape:
        raise NoiseError("the two kicked runs must give the same number of edges, eight or more")
    if np.any(np.abs(edges_plus - edges_minus) > 0.25 * np.median(np.diff(edges_plus))):
        raise NoiseError("the kicked runs drift apart by more than a quarter period")
    if times.ndim != 2 or charges.shape != (times.shape[0],) or np.any(charges <= 0):
        raise NoiseError("every node needs kick times and a positive charge")
    edges = (edges_plus + edges_minus) / 2
    shift = (edges_plus - edges_minus) / 2
    period = float(np.median(np.diff(edges)))

    order = np.argsort(times, axis=None)
    flat = times.ravel()[order]
    nodes = np.repeat(np.arange(times.shape[0]), times.shape[1])[order]
    if flat[0] - 3 * period < edges[0] or flat[-1] + (settle + 0.5) * period > edges[-1]:
        raise NoiseError("the edges do not cover every kick with settled periods around it")

    bounds = np.concatenate([[edges[0] - 1], flat, [edges[-1] + 1]])
    settled = []
    for k in range(flat.size + 1):
        low = bounds[k] + (settle * period if k > 0 else 0)
        window = (edges > low) & (edges < bounds[k + 1] - guard * period)
        if not np.any(window):
            raise NoiseError(f"no settled edge between kick {k} and the next")
        settled.append(float(np.mean(shift[window])))
    steps = np.diff(settled)

    phases = [[] for _ in range(times.shape[0])]
    sensitivity = [[] for _ in range(times.shape[0])]
    for time, node, step in zip(flat, nodes, steps):
        before = edges[edges <= time][-1]
        phases[node].append((time - before) / period)
        sensitivity[node].append(-2 * math.pi * step / period / charges[node])
    result = []
    for node in range(times.shape[0]):
        index = np.argsort(phases[node])
        result.append((np.array(phases[node])[index], np.array(sensitivity[node])[index]))
    return result


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a function of phase with period 1."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 2 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseError("phases must rise within one period")
    return np.interp(np.mod(at, 1.0), np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]]),
                     np.concatenate([[values[-1]], values, [values[0]]]))


# RING PHASE NOISE

def white_phase_noise(sensitivity, density, offset):
    """Single-sideband phase noise (1/Hz) from white cyclostationary sources.

    sensitivity[node][k] is the phase shift per unit charge (rad/C) and
    density[node][k] the noise current into the node (A^2/Hz), both at the k-th
    of equally spaced instants. This is Gamma_rms^2 i^2/df / (2 q_max^2 (2 pi df)^2)
    with Gamma / q_max the sensitivity and the mean over the cycle taken inside.
    """
    sensitivity = np.asarray(sensitivity, float)
    density = np.asarray(density, float)
    if sensitivity.shape != density.shape or sensitivity.ndim != 2:
        raise NoiseError("sensitivity and density must both be nodes by instants")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    offset = np.asarray(offset, float)
    return float(np.sum(np.mean(sensitivity ** 2 * density, axis=1))) / (2 * (2 * math.pi * offset) ** 2)


def slow_phase_noise(sensitivity, density, offset):
    """Single-sideband phase noise (1/Hz) of slow device noise at the offset.

    density[device][node][k] is a device's excess density at the offset (A^2/Hz)
    into each node at each instant. A slow source moves every instant together,
    so its sensitivity is the mean over the cycle of the sensitivity times the
    source's share of current, Gamma_dc for a constant source. Each device's
    shares are taken to add in phase over the instants and nodes, which is the
    high side of the estimate, and devices add in power.
    """
    sensitivity = np.abs(np.asarray(sensitivity, float))
    density = np.asarray(density, float)
    if density.ndim != 3 or density.shape[1:] != sensitivity.shape:
        raise NoiseError("slow densities must be devices by nodes by instants")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    gain = np.sum(np.mean(sensitivity * np.sqrt(density), axis=2), axis=1)
    return float(np.sum(gain ** 2)) / (2 * (2 * math.pi * offset) ** 2)


def corner_frequency(offsets, white, slow, at=1e6):
    """Offset (Hz) of the 1/f^3 corner, for a slow part taken as 1/f^3.

    white and slow are the two parts at each offset. The corner is matched at
    the offset `at`, next to the loop's crossover, where the ring's noise counts
    most. The slow part falls a little slower than 1/f^3, so the corner read at
    lower offsets is lower.
    """
    offsets = np.asarray(offsets, float)
    white = np.asarray(white, float)
    slow = np.asarray(slow, float)
    if np.any(white <= 0) or np.any(slow < 0):
        raise NoiseError("the white part must be positive and the slow part not negative")
    index = np.nonzero(np.isclose(offsets, at))[0]
    if index.size != 1:
        raise NoiseError(f"no offset at {at} Hz")
    return float(at * slow[index[0]] / white[index[0]])


def ring_noise(figures, plots, isf, supply):
    """Ring figures from the ring_noise deck's figures and raw plots and the ISF runs.

    isf is the result of isf_from_edges. Returns the white level and the 1/f^3
    corner that the model takes, with the figures behind them.
    """
    period = figures["period"]
    f0 = 1 / period
    if len(plots) != INSTANTS * RING_NODES:
        raise NoiseError(f"{len(plots)} noise plots, not {INSTANTS * RING_NODES}")

    phases = np.arange(INSTANTS) / INSTANTS
    sensitivity = np.array([periodic_interpolate(*isf[node], phases) for node in range(RING_NODES)])
    capacitance = np.array([[figures[f"c_{k}_{node}"] for k in range(INSTANTS)] for node in range(RING_NODES)])
    if np.any(capacitance <= 0):
        raise NoiseError("a held ring node has no positive capacitance")

    white = np.zeros((RING_NODES, INSTANTS))
    slow = {}
    carrier = int(np.argmin(np.abs(np.log(NOISE_DECADES / f0))))
    for index, plot in enumerate(plots):
        k, node = divmod(index, RING_NODES)
        frequency, total, devices = device_densities(plot)
        check_frequencies(frequency)
        white[node, k] = total[carrier]
        for device, values in devices.items():
            slow.setdefault(device, np.zeros((RING_NODES, INSTANTS, frequency.size)))
            slow[device][node, k] = np.clip(values - values[carrier], 0, None)
    names = sorted(slow)
    excess = np.array([slow[name] for name in names])

    offsets = NOISE_DECADES[:4]
    white_level = np.array([white_phase_noise(sensitivity, white, offset) for offset in offsets])
    slow_level = np.array([slow_phase_noise(sensitivity, excess[..., index], offset)
                           for index, offset in enumerate(offsets)])
    corner = corner_frequency(offsets, white_level, slow_level)

    charge = capacitance.mean(axis=1) * supply
    gamma = sensitivity * charge[:, None]
    carrier_db = 20 * math.log10(f0 / 1e9)
    at_1mhz = list(offsets).index(1e6)
    return {
        "frequency_hz": f0,
        "ring_white_dbc": 10 * math.log10(white_level[at_1mhz]) - carrier_db,
        "ring_dbc_1mhz": 10 * math.log10(white_level[at_1mhz] + slow_level[at_1mhz]) - carrier_db,
        "ring_corner_hz": corner,
        "gamma_rms": [float(np.sqrt(np.mean(row ** 2))) for row in gamma],
        "gamma_dc": [float(np.mean(row)) for row in gamma],
        "swing_charge_c": [float(value) for value in charge],
        "offsets_hz": offsets,
        "white_per_hz": white_level,
        "slow_per_hz": slow_level,
        "slow_leaders": leading_devices(names, excess[..., at_1mhz], sensitivity),
    }


def leading_devices(names, excess, sensitivity, count=4):
    """The devices whose slow noise adds most to the ring's phase noise."""
    gain = np.sum(np.mean(np.abs(sensitivity) * np.sqrt(excess), axis=2), axis=1) ** 2
    order = np.argsort(gain)[::-1][:count]
    share = gain / gain.sum() if gain.sum() > 0 else gain
    return [(names[index], float(share[index])) for index in order]


# REFERENCE PATH

def edge_jitter(density, capacitance, slope, supply):
    """RMS time error (s) of one edge from the noise current into its node.

    The current is integrated on the node's capacitance over the edge, taken as
    supply / slope, and the voltage it leaves is divided by the slope.
    """
    for name, value in (("density", density), ("capacitance", capacitance), ("slope", slope), ("supply", supply)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the edge's {name} is {value}")
    duration = supply / slope
    voltage = math.sqrt(density * duration / 2) / capacitance
    return voltage / slope


def sampled_noise_dbc(jitter, f_out, f_ref):
    """Single-sideband phase noise (dBc/Hz) at f_out of white edge jitter once a reference period."""
    if jitter <= 0 or f_out <= 0 or f_ref <= 0:
        raise NoiseError("jitter and frequencies must be positive")
    return 10 * math.log10((2 * math.pi * f_out * jitter) ** 2 / f_ref)


def pump_noise_dbc(density, on_time, icp, n_total, f_ref):
    """In-band phase noise (dBc/Hz) at the output from the pump's noise current.

    The pump is on for on_time every reference period, so its noise reaches the
    filter with that duty. Referred to the detector input through Icp / 2 pi and
    multiplied by N^2 in band.
    """
    for name, value in (("density", density), ("on_time", on_time), ("icp", icp), ("n_total", n_total)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the pump's {name} is {value}")
    duty = on_time * f_ref
    phase = density * duty * (2 * math.pi / icp) ** 2
    return 10 * math.log10(n_total ** 2 * phase / 2)


def reference_noise(ref_figures, dtc_figures, icp, n_total, f_ref, dtc_taps, supply):
    """Reference-path floor (dBc/Hz at the output) and its parts."""
    def jitter(figures, node):
        try:
            return edge_jitter(figures[f"edge_noise_{node}"] ** 2, figures[f"edge_c_{node}"],
                               figures[f"slope_{node}"], supply)
        except KeyError as error:
            raise NoiseError(f"no figure {error.args[0]}") from None

    parts = {
        "detector_up": math.sqrt(sum(jitter(ref_figures, node) ** 2 for node in PFD_UP_NODES)),
        "detector_down": math.sqrt(sum(jitter(ref_figures, node) ** 2 for node in PFD_DOWN_NODES)),
        "divider": math.sqrt(sum(jitter(ref_figures, node) ** 2 for node in DIVIDER_NODES)),
    }
    fixed = sum(jitter(dtc_figures, node) ** 2 for node in DTC_FIXED_NODES)
    tap = np.mean([sum(jitter(dtc_figures, node) ** 2 for node in pair) for pair in DTC_TAP_NODES])
    parts["dtc"] = math.sqrt(fixed + dtc_taps * tap)
    edges = math.sqrt(sum(value ** 2 for value in parts.values()))

    f_out = n_total * f_ref
    density = float(np.interp(math.log10(FLOOR_OFFSET), np.log10(PUMP_DECADES),
                              [ref_figures[f"pump_noise_{k}"] ** 2 for k in range(PUMP_DECADES.size)]))
    pump = pump_noise_dbc(density, ref_figures["on_time"], icp, n_total, f_ref)
    edge_level = sampled_noise_dbc(edges, f_out, f_ref)
    floor = 10 * math.log10(10 ** (pump / 10) + 10 ** (edge_level / 10))
    return {
        "reference_floor_dbc": floor,
        "pump_dbc": pump,
        "edges_dbc": edge_level,
        "edge_jitter_fs": {name: value * 1e15 for name, value in parts.items()},
        "pump_on_ns": ref_figures["on_time"] * 1e9,
    }


# RUNS

def deck_text(corner, name, title, parameters):
    """A bench deck under the corner's header and cells, with its parameters."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    values = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in parameters.items())
    return corner.deck(title, "\n".join([f".param {values}", *body]), extra=[BENCHES / "hold.inc"])


def dtc_node_names(text, netlist):
    """The deck's DTC nodes under the names of the netlist in use.

    The deck names nodes inside the DTC's subcircuits hierarchically
    (xdtc.xtap7.lm). An extracted DTC is flat, and there the same node is
    xdtc.xtap7_lm, so a deck left unchanged would hold nodes that do not exist.
    """
    cells = Path(netlist).read_text()
    flat = re.search(r"^\.subckt dtc\b.*?^\.ends", cells, re.M | re.S)
    if flat is None:
        raise SimulationError(f"{netlist} holds no dtc subcircuit")
    if not re.search(r"\bxtap0_a\b", flat.group(0)):
        return text
    return re.sub(r"\bxdtc\.(x\w+)\.(\w+)", r"xdtc.\1_\2", text)


def run_ring(corner, band, vctrl):
    """ring_noise, then ring_isf with kicks sized from the held capacitances."""
    raw = corner.workdir / "ring_noise.raw"
    raw.unlink(missing_ok=True)
    figures = corner.run("noise_ring", deck_text(corner, "ring_noise", "ring noise at its bias points",
                                                 {"band": band, "vctrl": vctrl}))
    for key in ["period", "period_early"] + [f"c_{k}_{node}" for k in range(INSTANTS) for node in range(RING_NODES)]:
        if key not in figures:
            raise SimulationError(f"the ring_noise deck printed no {key}")
    # The period is read twice, so a ring that is still settling is refused.
    if abs(figures["period_early"] / figures["period"] - 1) > 5e-3:
        raise NoiseError(f"the ring period moved from {figures['period_early']:.5g} s to {figures['period']:.5g} s")
    plots = read_noise_raw(raw)

    capacitance = [np.mean([figures[f"c_{k}_{node}"] for k in range(INSTANTS)]) for node in range(RING_NODES)]
    charges = [KICK_FRACTION * value * corner.vdd for value in capacitance]
    parameters = {"band": band, "vctrl": vctrl, "period": figures["period"]}
    parameters.update({f"charge{node}": charge for node, charge in enumerate(charges)})
    for name in ("isf_plus.txt", "isf_minus.txt"):
        (corner.workdir / name).unlink(missing_ok=True)
    corner.run("noise_isf", deck_text(corner, "ring_isf", "ring impulse sensitivity", parameters))
    edges = []
    for name in ("isf_plus.txt", "isf_minus.txt"):
        time, (value,) = read_wrdata(corner.workdir / name, 1)
        edges.append(crossings(time, value, corner.vdd / 2))
    count = min(edges[0].size, edges[1].size)
    isf = isf_from_edges(edges[0][:count], edges[1][:count], kick_times(figures["period"]), charges)
    return figures, plots, isf


def mean_taps(n_total, coarse_step, f_ref, residues=4096):
    """Mean number of coarse taps an edge runs through over the residues of a word."""
    period = 1 / (n_total * f_ref)
    residue = (np.arange(residues) + 0.5) / residues
    return float(np.mean(np.floor(residue * period / coarse_step) + 1))


def header_temperature(header):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.M)
    if match is None:
        raise NoiseError(f"{header} sets no temperature")
    return float(match.group(1))


# MODEL FIGURES

def model_figures(corner, table, unit, filter_rc, f_ref=50e6, delay=0.0):
    """Jitter and noise crossing from device noise at this corner, for the model bench.

    The ring is run at the band and vctrl of the jitter word. Its level is used for
    every band, and the reference floor, referred to the detector input, for every
    word. The curves are written to phase_noise.json in the run folder.
    """
    resistance, c1, c2 = filter_rc
    options = {"pump_unit": unit, "resistance": resistance, "c1": c1, "c2": c2, "delay": delay}
    band, vctrl, loop = model.word_loop(model.Bands(table), *model.JITTER_WORD, **options)
    code = model.JITTER_WORD[0]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(run_ring, corner, band, vctrl)
        dtc_deck = dtc_node_names(deck_text(corner, "dtc_noise", "DTC edge noise", {}), corner.netlist)
        dtc_job = pool.submit(corner.run, "noise_dtc", dtc_deck)
        ref_job = pool.submit(corner.run, "noise_ref", deck_text(corner, "ref_noise", "pump and edge noise",
                                                                  {"code": code, "vctrl": vctrl}))
        ring_figures, plots, isf = ring_job.result()
        ref_figures, dtc_figures = ref_job.result(), dtc_job.result()
    if "tap_delay" not in dtc_figures:
        raise SimulationError("the dtc_noise deck printed no tap_delay")
    ring = ring_noise(ring_figures, plots, isf, corner.vdd)
    reference = reference_noise(ref_figures, dtc_figures, code * unit, loop.n_total, f_ref,
                                mean_taps(loop.n_total, dtc_figures["tap_delay"], f_ref), corner.vdd)
    temperature = header_temperature(corner.header)
    filter_ohm = np.mean([4 * BOLTZMANN * (temperature + 273.15) / ref_figures[f"filter_noise_{k}"] ** 2
                          for k in range(PUMP_DECADES.size)])

    reference_input = reference["reference_floor_dbc"] - 20 * math.log10(loop.n_total)
    levels = {"ring_dbc": ring["ring_white_dbc"], "reference_dbc": reference_input,
              "ring_corner": ring["ring_corner_hz"]}
    result = model.jitter(loop, temperature=temperature, **levels)
    sweep = model.word_sweep(table, **levels, **options)

    curves = {name: [float(value) for value in result[f"{name}_dbc"]]
              for name in ("ring", "reference", "resistor", "total")}
    record = {
        "run": str(corner.workdir),
        "band": band, "vctrl": vctrl, "n_total": loop.n_total,
        "frequency_hz": [float(value) for value in result["frequency"]],
        "curves_dbc": curves,
        "ring": {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in ring.items()},
        "reference": reference,
        "isf": [[phase.tolist(), value.tolist()] for phase, value in isf],
    }
    (corner.workdir / "phase_noise.json").write_text(json.dumps(record, indent=1))

    return {
        "jitter_ps": result["jitter_ps"],
        "jitter_ring_ps": result["ring_ps"],
        "jitter_reference_ps": result["reference_ps"],
        "jitter_resistor_ps": result["resistor_ps"],
        "ring_dbc_1mhz": ring["ring_dbc_1mhz"],
        "ring_corner_khz": ring["ring_corner_hz"] / 1e3,
        "reference_floor_dbc": reference["reference_floor_dbc"],
        "pump_floor_dbc": reference["pump_dbc"],
        "edge_floor_dbc": reference["edges_dbc"],
        "filter_noise_kohm": filter_ohm / 1e3,
        "noise_crossing_mhz": sweep["noise_crossing_mhz"],
    }
