import argparse
import re
import sys
from pathlib import Path

FLOP = re.compile(r"sky130_fd_sc_hd__(?:s?e?df|dfb|dfr|dfs|dfx)\w*$")
CELLS = re.compile(r"^\s*(\d+)\s+(\S+)\s+cells$")
CELL_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(sky130_fd_sc_hd__\w+)$")
GATE = re.compile(r"sky130_fd_sc_hd__dlclkp\w*$")


class ReportError(ValueError):
    pass


def modules(text):
    """Cells, area, flip-flops and clock gates of each module in a Yosys stat report."""
    found = {}
    parts = re.split(r"^=== (\S+) ===$", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        cells = area = None
        flops = gates = 0
        for line in body.splitlines():
            match = CELLS.match(line)
            if match:
                cells = int(match.group(1))
            match = CELL_LINE.match(line)
            if match:
                if FLOP.match(match.group(3)):
                    flops += int(match.group(1))
                if GATE.match(match.group(3)):
                    gates += int(match.group(1))
            match = re.match(r"^\s*Chip area for module '\\?(\S+)': ([0-9.]+)", line)
            if match:
                area = float(match.group(2))
        if cells is None or area is None:
            raise ReportError(f"module {name} has no cell count or area")
        found[name] = {"cells": cells, "area": area, "flops": flops, "gates": gates}
    if not found:
        raise ReportError("no module in the report")
    return found


def instance(name):
    """Instance path of a module that Yosys uniquified as module$top.path."""
    return name.split("$", 1)[1].split(".", 1)[1] if "$" in name and "." in name else "(whole)"


def figure(text, name):
    found = re.findall(rf"^{name} = (-?[0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{name} not found once")
    return float(found[0])


def power_totals(text):
    """Total power in mW of each report_power in the log, in order."""
    totals = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            totals.append(float(fields[4]) * 1e3)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path)
    args = parser.parse_args(argv)
    work = args.work
    try:
        whole = modules((work / "grainclk_ctrl_stat.txt").read_text())["grainclk_ctrl"]
        parts = modules((work / "module_stat.txt").read_text())
        slack = {corner: (figure((work / f"sta_{corner}.log").read_text(), "setup_slack_ns"),
                          figure((work / f"sta_{corner}.log").read_text(), "hold_slack_ns"))
                 for corner in ("slow", "fast")}
        power = power_totals((work / "sta_typical.log").read_text())
    except (OSError, ReportError) as error:
        print(f"synthesis figures: {error}", file=sys.stderr)
        return 1
    if not power:
        print("synthesis figures: no power report", file=sys.stderr)
        return 1

    print("| Instance | Module | Cells | Area (um2) | Flip-flops | Clock gates |")
    print("|---|---|---|---|---|---|")
    for name, part in sorted(parts.items(), key=lambda item: instance(item[0])):
        module = name.split("$")[0]
        print(f"| {instance(name)} | {module} | {part['cells']} | {part['area']:.0f} | {part['flops']} "
              f"| {part['gates']} |")
    print(f"synth_cells = {whole['cells']}")
    print(f"synth_area_um2 = {whole['area']:.0f}")
    print(f"synth_flops = {whole['flops']}")
    for corner, (setup, hold) in slack.items():
        print(f"synth_setup_slack_{corner}_ns = {setup:.4f}")
        print(f"synth_hold_slack_{corner}_ns = {hold:.4f}")
    print(f"synth_power_default_mw = {power[0]:.4f}")
    if len(power) > 1:
        print(f"synth_power_locked_mw = {power[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
