"""Phase noise by source at 1 GHz from a model bench run's phase_noise.json."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (("ring", "ring"), ("reference", "reference path"), ("resistor", "filter resistor"), ("total", "total"))


def find_record(run):
    """phase_noise.json in a run folder, or the file itself."""
    run = Path(run)
    if run.is_file():
        return run
    found = sorted(run.rglob("phase_noise.json"))
    if len(found) != 1:
        raise FileNotFoundError(f"{run} holds {len(found)} phase_noise.json files, not one")
    return found[0]


def plot(record_path, output):
    record = json.loads(Path(record_path).read_text())
    frequency = record["frequency_hz"]
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for key, label in SOURCES:
        style = {"linewidth": 3, "color": "0.6", "zorder": 1} if key == "total" else {"linewidth": 1.4, "zorder": 2}
        axes.semilogx(frequency, record["curves_dbc"][key], label=label, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    run = Path(record["run"])
    if run.is_relative_to(ROOT):
        run = run.relative_to(ROOT)
    axes.set_title(f"Phase noise at {record['n_total'] * 50:.1f} MHz, an estimate from device noise and\n"
                   f"sensitivities on the schematic, run {run}", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m grainclk.noise_plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    plot(find_record(argv[1]), argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
