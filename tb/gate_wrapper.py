"""Wrap the synthesised netlist of grainclk_ctrl for the logic bench.

The bench reads a few registers inside the design by hierarchical name. In
the flat netlist each register bit is a flip-flop named after its RTL
register, so the wrapper gathers the Q pins of those flops under the names
the bench uses. Every probe is a register of the design, except
sequencer.band_frequency, which the wrapper forms from the two registers it
is the product of, as the RTL does.
"""

import argparse
import re
import sys
from pathlib import Path

RTL_TOP = Path(__file__).resolve().parent.parent / "rtl" / "grainclk_ctrl.sv"


def rtl_ports():
    """The port list of grainclk_ctrl, as the RTL declares it."""
    match = re.search(r"module grainclk_ctrl \((.*?)\n\);", RTL_TOP.read_text(), re.S)
    if not match:
        sys.exit(f"gate_wrapper: no port list of grainclk_ctrl in {RTL_TOP}")
    return match.group(1).strip("\n")

# name in the bench, width, candidate net names in the netlist, bits that
# synthesis may remove as constant zero
PROBES = {
    "top": [
        ("state", 4, ["sequencer.state"], {3}),
        ("word_n", 5, ["regs.word_n"], set()),
        ("lost_event", 1, ["sequencer.lost_event"], set()),
        ("cal_failed_ref", 1, ["cal_failed_sync.out"], set()),
        ("settled_ref", 1, ["settled_sync.out"], set()),
        ("lms_run_fb", 1, ["lms_run_sync.out"], set()),
    ],
    "lms": [
        ("gain", 17, ["lms.gain"], set()),
        ("k_ratio", 12, ["lms.k_ratio"], set()),
    ],
    "sequencer": [
        ("band_count_valid", 1, ["sequencer.band_count_valid"], set()),
        ("step", 2, ["sequencer.step"], set()),
        ("band_count", 10, ["sequencer.band_count"], set()),
        ("search_word", 21, ["sequencer.search_word"], set()),
    ],
}


def flop_names(netlist):
    names = {}
    for match in re.finditer(r"^\s*sky130_fd_sc_hd__df\w+\s+\\(\S+?)\$_\w+\s", netlist, re.M):
        names[match.group(1)] = match.group(0).split("\\", 1)[1].split()[0]
    return names


def bit_reference(names, candidates, width, index, constant_bits, probe):
    for base in candidates:
        wanted = base if width == 1 else f"{base}[{index}]"
        if wanted in names:
            return f"netlist.\\{names[wanted]} .Q"
    if index in constant_bits:
        return "1'b0"
    sys.exit(f"no flip-flop found for {probe}[{index}] among {', '.join(candidates)}")


def gather(names, probe, width, candidates, constant_bits):
    bits = [bit_reference(names, candidates, width, index, constant_bits, probe)
            for index in reversed(range(width))]
    return "{" + ", ".join(bits) + "}" if width > 1 else bits[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output_dir")
    options = parser.parse_args()

    netlist = Path(options.netlist).read_text()
    if not re.search(r"^module grainclk_ctrl\s*\(", netlist, re.M):
        sys.exit(f"no module grainclk_ctrl in {options.netlist}")
    netlist = re.sub(r"^module grainclk_ctrl\s*\(", "module grainclk_ctrl_netlist (", netlist,
                     count=1, flags=re.M)
    names = flop_names(netlist)

    output_dir = Path(options.output_dir)
    output_dir.mkdir(parents=True, exist_ok=True)
    (output_dir / "netlist.v").write_text(netlist)

    lines = ["`timescale 1ns / 1ps", "", "module grainclk_ctrl (", rtl_ports(), ");", "",
             "  grainclk_ctrl_netlist netlist (.*);", ""]
    for probe, width, candidates, constant_bits in PROBES["top"]:
        declared = f"[{width - 1}:0] " if width > 1 else ""
        lines.append(f"  wire {declared}{probe} = "
                     f"{gather(names, probe, width, candidates, constant_bits)};")
    for scope in ("lms", "sequencer"):
        connections = [f".{probe}({gather(names, probe, width, candidates, constant_bits)})"
                       for probe, width, candidates, constant_bits in PROBES[scope]]
        lines.append(f"  gate_probe_{scope} {scope} (")
        lines.append("      " + ",\n      ".join(connections))
        lines.append("  );")
    lines += ["", "endmodule", "",
              "module gate_probe_lms (input logic [16:0] gain, input logic [11:0] k_ratio);",
              "endmodule", "",
              "module gate_probe_sequencer (",
              "    input logic band_count_valid,",
              "    input logic [1:0] step,",
              "    input logic [9:0] band_count,",
              "    input logic [20:0] search_word",
              ");",
              "  logic [30:0] band_product;",
              "  logic [23:0] band_frequency;",
              "  assign band_product = band_count * search_word;",
              "  assign band_frequency = band_product[30:7];",
              "endmodule", ""]
    (output_dir / "grainclk_ctrl_gate.sv").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
