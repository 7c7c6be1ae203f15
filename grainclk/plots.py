"""Plots for the documents, drawn from recorded signoff sim run folders."""

import argparse
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from . import loop, measure, model_bench

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
DPI = 80
TUNING_TICKS = (200, 300, 500, 700, 1000, 1500, 2000)


class PlotError(RuntimeError):
    """A run folder or log that a plot needs is missing or unreadable."""


def run_folder(run, bench, corner):
    """The folder of one bench at one corner inside a signoff sim run folder."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: record it with "
                        f"signoff sim signoff/grainclk.toml {bench} --corner {corner} --out {run}")
    return folder


def read_figures(path):
    """Every `name = value` line of a log."""
    if not Path(path).is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def vdd_of(corner):
    match = re.search(r"_(\d)v(\d\d)$", corner)
    if not match:
        raise PlotError(f"no supply in the corner name {corner}")
    return int(match.group(1)) + int(match.group(2)) / 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# TUNING CURVES

def oscillator_table(run, corner):
    """Band table of a recorded oscillator bench run."""
    folder = run_folder(run, "oscillator", corner)
    logs = sorted(folder.glob("*.log"))
    figures = {}
    for log in logs:
        figures.update(read_figures(log))
    try:
        return model_bench.bench_band_table(figures)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None


def plot_tuning(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.4), sharey=True)
    for axis, (corner, run) in zip(np.atleast_1d(axes), runs.items()):
        table = oscillator_table(run, corner)
        for band in sorted(table):
            volts, freqs = np.array(table[band]).T
            axis.plot(volts, freqs / 1e6, "o-", ms=2, lw=0.8, color=f"C{band % 10}")
        axis.axhspan(500, 1000, color="0.9", zorder=0)
        axis.set_yscale("log")
        axis.set_yticks(TUNING_TICKS, [str(tick) for tick in TUNING_TICKS])
        axis.minorticks_off()
        axis.set_xlabel("vctrl (V)")
        axis.set_title(f"{corner}\nrun {Path(run).name}", fontsize=8)
    np.atleast_1d(axes)[0].set_ylabel("clk_out (MHz)")
    figure.suptitle("Tuning curves of the 16 bands, schematic (oscillator bench); shaded, 0.5 to 1.0 GHz", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# LOCK TRANSIENT

def command_options(folder):
    """N and F of a recorded loop run, from its command line."""
    command = folder / "command.log.cmd"
    if not command.is_file():
        raise PlotError(f"{command} is missing")
    # The command runs through bash -c, so its own words are split once more.
    tokens = [token for word in shlex.split(command.read_text()) for token in shlex.split(word)]
    options = {"--n-int": "19", "--f-frac": "0xF000"}
    for index, token in enumerate(tokens[:-1]):
        if token in options:
            options[token] = tokens[index + 1]
    return int(options["--n-int"], 0), int(options["--f-frac"], 0)


def plot_lock(run, path, corner="tt_27C_1v80"):
    folder = run_folder(run, "loop_whole", corner)
    figures = read_figures(folder / "command.log")
    n_int, f_frac = command_options(folder)
    wave = folder / "loop" / "loop.wrdata"
    if not wave.is_file():
        raise PlotError(f"{wave} is missing")
    try:
        # the comparison model takes the pump, filter and Kvco the run measured at its corner
        preset = {"band": int(figures["preset_band"]), "kvco_secant": figures["model_kvco_mhz_per_v"] * 1e6,
                  "n_int": n_int, "f_frac": f_frac, "n_total": n_int + f_frac / 65536,
                  "pump_unit_locked": figures["model_pump_unit_ua"] * 1e-6,
                  "filter": (figures["model_filter_r_kohm"] * 1e3, figures["model_filter_c1_pf"] * 1e-12,
                             figures["model_filter_c2_pf"] * 1e-12),
                  "vctrl_load": figures["model_vctrl_load_ff"] * 1e-15}
        static = figures["static_offset_ps"] * 1e-12
        delay = figures["loop_delay_ns"] * 1e-9
    except KeyError as error:
        raise PlotError(f"{folder / 'command.log'} has no {error.args[0]}") from None
    time, waves = loop.read_waves(folder / "loop", loop.LOOP_WAVES)
    _, errors, reference = loop.lock_figures(time, waves, vdd_of(corner), preset["n_total"], static=static)
    loop_model = loop.comparison_model(preset, delay)
    _, predicted, _ = loop.model_agreement(loop_model, errors, reference, time, waves)
    label = f"loop_whole bench at {corner}, every block on transistors (schematic), against the model"
    loop.plot_lock(path, time, waves, errors, reference, predicted, preset, label)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--oscillator", nargs=3, metavar="RUN", type=Path,
                        default=[ROOT / "build" / "signoff" / f"oscillator-{corner[:2]}" for corner in CORNERS],
                        help="oscillator bench run folders at tt, ss and ff")
    parser.add_argument("--lock", type=Path, default=ROOT / "build" / "signoff" / "loop_whole-tt-19-0xF000",
                        help="loop_whole run folder at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    plot_tuning(dict(zip(CORNERS, args.oscillator)), args.out / "tuning_curves.png")
    plot_lock(args.lock, args.out / "lock_transient.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
