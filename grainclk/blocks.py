"""Block measurements that the loop run needs at its corner: the band and vctrl
preset for the target frequency, and the DTC's steps."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, read_wrdata

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SimulationError(RuntimeError):
    """ngspice failed or printed no figures."""


class Corner:
    """The kit header, cell netlist and supply of one signoff corner."""

    def __init__(self, header, netlist, vdd, workdir):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.workdir = Path(workdir)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set: run through signoff") from None

    def deck(self, title, body, extra=()):
        includes = [f".include {self.header}", f".include {self.netlist}", *(f".include {path}" for path in extra)]
        return "\n".join([f"* {title}", *includes, f".param vdd={self.vdd}", body, ".end", ""])

    def run(self, name, text):
        """Run one deck in batch mode; return its figures. Any ngspice error fails."""
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        return ngspice(path, self.workdir, self.workdir / f"{name}.log")


def ngspice(deck, folder, log):
    """Run a deck in batch mode in folder and return the figures it printed.

    Any ngspice error fails, and so does a non-zero exit.
    """
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} in {folder} (exit {result.returncode}), see {log}")
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.search(r"\b(Error|error:|Fatal|aborted|Timestep too small)\b", line):
            raise SimulationError(f"{deck} in {folder}: {line.strip()}")
        # A singular first matrix of an operating point is only a warning when
        # gmin or source stepping then converges; anything else voids the run.
        if re.search(r"\bsingular matrix\b", line) and not any(
                re.search(r"(gmin|source) stepping completed", later, re.I) for later in lines[index + 1:]):
            raise SimulationError(f"{deck} in {folder}: {line.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


# OSCILLATOR PRESET

RING_DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_point.sp"


def oscillator_frequencies(corner, points, name="preset_oscillator"):
    """Ring frequency at clk_out (Hz) for each (band, vctrl) point, one run a point."""
    lines = RING_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    result = []
    for index, (band, vctrl) in enumerate(points):
        settings = f".param band={int(band)} vc={float(vctrl)!r}"
        text = corner.deck("ring frequency for the loop preset", "\n".join([settings, *body]))
        span = corner.run(f"{name}_{index}", text).get("span")
        if span is None or span <= 0:
            raise SimulationError(f"no frequency for point {points[index]}")
        result.append(5 / span)
    return result


def preset_for(corner, target, window=(0.5, 1.2), name="preset_oscillator"):
    """Band and vctrl that put the ring on target, and Kvco there (Hz/V)."""
    centre = sum(window) / 2
    # Bands rise with their code, so a binary search at mid-window finds the
    # band whose centre lies nearest the target.
    low_band, high_band = 0, 15
    while high_band - low_band > 1:
        middle = (low_band + high_band) // 2
        (f_middle,) = oscillator_frequencies(corner, [(middle, centre)], f"{name}_scan{middle}")
        if f_middle < target:
            low_band = middle
        else:
            high_band = middle
    ends = oscillator_frequencies(corner, [(low_band, centre), (high_band, centre)], name + "_pair")
    band = low_band if abs(math.log(ends[0] / target)) <= abs(math.log(ends[1] / target)) else high_band
    low, high = window
    edges = oscillator_frequencies(corner, [(band, low), (band, centre), (band, high)], name + "_band")
    if not edges[0] <= target <= edges[2]:
        raise MeasureError(f"band {band} spans {edges[0]/1e6:.1f} to {edges[2]/1e6:.1f} MHz, not {target/1e6:.3f}")
    # Interpolate log frequency through the three points, then refine once.
    volts = np.array([low, centre, high])
    logs = np.log(edges)
    fit = np.polyfit(volts, logs, 2)
    roots = np.roots(fit - np.array([0, 0, math.log(target)]))
    vctrl = float(min((r.real for r in roots if abs(r.imag) < 1e-9 and low <= r.real <= high), key=lambda r: abs(r - centre)))
    near = oscillator_frequencies(corner, [(band, vctrl - 0.02), (band, vctrl + 0.02)], name + "_fine")
    kvco = (near[1] - near[0]) / 0.04
    vctrl += (target - (near[0] + near[1]) / 2) / kvco
    return band, vctrl, kvco


# DTC STEPS

DTC_DECK = Path(__file__).resolve().parent.parent / "benches" / "dtc_steps.sp"

# Taps 0 and 31 at fine 0 give the coarse step, fine 0 and 63 at tap 15 the fine step.
DTC_POINTS = [("c0", 0, 0), ("c31", 31, 0), ("c15f0", 15, 0), ("c15f63", 15, 63)]


def dtc_steps(corner):
    """Mean fine and coarse step of the DTC (s), each code read on the second
    pulse after it was loaded."""
    lines = DTC_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    codes = " ".join(f"tap{index}={tap} fine{index}={fine}" for index, (_, tap, fine) in enumerate(DTC_POINTS, 1))
    text = corner.deck("DTC steps for the loop preset", "\n".join([f".param {codes}", *body]))
    figures = corner.run("preset_dtc", text)
    try:
        delay = {name: figures[f"d{index}"] for index, (name, _, _) in enumerate(DTC_POINTS, 1)}
    except KeyError as error:
        raise SimulationError(f"no DTC delay {error.args[0]}") from None
    coarse = (delay["c31"] - delay["c0"]) / 31
    fine = (delay["c15f63"] - delay["c15f0"]) / 63
    if not (0 < fine < coarse):
        raise MeasureError(f"fine step {fine:.3g} s and coarse step {coarse:.3g} s make no DTC")
    return fine, coarse


def oscillator_table(corner, band, volts=tuple(np.round(np.arange(0.3, 1.41, 0.1), 2))):
    """Frequency against vctrl of one band, for the fitted ring of the settling run."""
    freqs = oscillator_frequencies(corner, [(band, v) for v in volts], "ring_table")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"band {band} is not monotonic in vctrl: {freqs}")
    return list(zip(volts, freqs))
