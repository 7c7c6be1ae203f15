import json
from pathlib import Path

import pytest

from grainclk import flops

CASES = Path(__file__).parent / "cases"


def gated_netlist():
    # tests/cases/flops_gated.sv through Yosys: four flops on the falling edge
    # of a, three behind a clock gate on ~a, one on b
    return json.loads((CASES / "flops_gated_netlist.json").read_text())


def test_counts_by_clock_net():
    assert flops.clock_groups(gated_netlist(), "top") == [("a", 4), ("u.g", 3), ("b", 1)]


def test_order_follows_counts_whichever_comes_first():
    netlist = gated_netlist()
    cells = netlist["modules"]["top"]["cells"]
    first = dict(reversed(list(cells.items())))
    netlist["modules"]["top"]["cells"] = first
    assert flops.clock_groups(netlist, "top") == [("a", 4), ("u.g", 3), ("b", 1)]


def test_gated_net_takes_its_shortest_name():
    assert flops.net_name(["u.cg.gated_clk", "u.g"]) == "u.g"
    assert flops.net_name(["u.g", "u.cg.gated_clk"]) == "u.g"


def test_monitor_counts_every_clock():
    text = flops.monitor(flops.clock_groups(gated_netlist(), "top"))
    assert "always @(posedge dut.u.g) if (clock_counting) clock_edges[1]++;" in text
    assert "int clock_flops[CLOCK_NETS] = '{4, 3, 1};" in text


def test_missing_module_fails():
    with pytest.raises(flops.NetlistError):
        flops.clock_groups(gated_netlist(), "grainclk_ctrl")


def test_multi_bit_cell_fails():
    netlist = gated_netlist()
    netlist["modules"]["top"]["cells"]["wide"] = {"type": "$adff", "connections": {"CLK": [2]}}
    with pytest.raises(flops.NetlistError):
        flops.clock_groups(netlist, "top")


def test_truncated_file_fails(tmp_path):
    text = (CASES / "flops_gated_netlist.json").read_text()
    path = tmp_path / "cut.json"
    path.write_text(text[: len(text) // 2])
    assert flops.main([str(path), "--top", "top"]) == 1
