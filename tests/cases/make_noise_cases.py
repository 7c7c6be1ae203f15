"""Writes noise_two_plots.txt and noise_truncated.txt, ASCII noise plots in ngspice's raw format."""

import math
from pathlib import Path

NAMES = ["frequency", "inoise_spectrum", "onoise.m.xa.m1", "onoise.m.xa.m1.1overf", "onoise.m.xa.m1.id",
         "onoise_r.xb.rbody", "onoise_r.xb.rbody_thermal", "onoise_spectrum"]


def row(frequency, flicker, thermal, resistor):
    device = math.sqrt(flicker ** 2 + thermal ** 2)
    return [frequency, 0.0, device, flicker, thermal, resistor, resistor, math.sqrt(device ** 2 + resistor ** 2)]


def plot(title, rows):
    lines = [f"Title: {title}", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for index, values in enumerate(rows):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def main():
    here = Path(__file__).parent
    first = plot("case a", [row(1e3, 4e-11, 1e-12, 2e-12), row(1e9, 4e-14, 1e-12, 2e-12)])
    second = plot("case b", [row(1e3, 2e-11, 3e-12, 1e-12), row(1e9, 2e-14, 3e-12, 1e-12)])
    (here / "noise_two_plots.txt").write_text(first + second)
    (here / "noise_truncated.txt").write_text(first + second[:-60])


if __name__ == "__main__":
    main()
