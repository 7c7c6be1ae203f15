import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "grainclk.sp"
LOGIC = ROOT / "rtl" / "grainclk_ctrl.sv"
DATASHEET = ROOT / "doc" / "datasheet.md"

TABLE_HEADER = "| Logic port | Direction at the logic | Analog top cell port | Block and pin |"
CHIP_PORTS = {"vdda", "vssa", "ref_in", "clk_out"}
REGISTER_PORTS = {"rst_n", "reg_we", "reg_addr", "reg_wdata", "reg_rdata", "locked", "lock_lost"}


# READERS

def spice_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's pins and its instances as (name, nodes, cell)."""
    cells = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            cells[current]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def cell_pins(name):
    cells = subcircuits((ROOT / "spice" / f"{name}.sp").read_text())
    if name not in cells:
        raise ValueError(f"spice/{name}.sp defines no subcircuit {name}")
    return cells[name]["pins"]


def logic_ports(text):
    """grainclk_ctrl's ports as name: (direction, width)."""
    header = re.search(r"module\s+grainclk_ctrl\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no module grainclk_ctrl")
    ports = {}
    for direction, msb, lsb, name in re.findall(
            r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header.group(1)):
        ports[name] = (direction, int(msb) - int(lsb) + 1 if msb else 1)
    return ports


def connection_rows(text):
    """The datasheet's table of logic ports and analog top cell ports."""
    lines = text.splitlines()
    if TABLE_HEADER not in lines:
        raise ValueError("the datasheet has no table of logic and analog connections")
    start = lines.index(TABLE_HEADER) + 2
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 4:
            raise ValueError(f"garbled row: {line}")
        match = re.fullmatch(r"(\w+)(?:\[(\d+):(\d+)\])?", cells[0])
        if not match:
            raise ValueError(f"garbled logic port: {cells[0]}")
        name, msb, lsb = match.groups()
        width = int(msb) - int(lsb) + 1 if msb else 1
        analog = [port.strip() for port in cells[2].split(",")]
        block = cells[3].split(",")[0].strip()
        rows.append({"logic": name, "width": width, "direction": cells[1], "analog": analog, "block": block})
    if not rows:
        raise ValueError("the table of logic and analog connections is empty")
    return rows


# CHECK

def wiring_faults(top_text, logic_text, datasheet_text):
    """Every way in which the logic, the table and the analog top cell disagree."""
    top = subcircuits(top_text).get("grainclk")
    if top is None:
        return ["spice/grainclk.sp has no subcircuit grainclk"]
    ports = top["pins"]
    logic = logic_ports(logic_text)
    rows = connection_rows(datasheet_text)
    faults = []

    listed = [port for row in rows for port in row["analog"]]
    for port in sorted(set(ports) - CHIP_PORTS - set(listed)):
        faults.append(f"top cell port {port} is driven by no logic port")
    for port in sorted({port for port in listed if listed.count(port) > 1}):
        faults.append(f"top cell port {port} is listed more than once")
    for name in sorted(set(logic) - REGISTER_PORTS - {row["logic"] for row in rows}):
        faults.append(f"logic port {name} reaches no top cell port")

    for row in rows:
        name = row["logic"]
        if name not in logic:
            faults.append(f"{name} is not a port of grainclk_ctrl")
            continue
        direction, width = logic[name]
        if direction != row["direction"]:
            faults.append(f"{name} is an {direction} of grainclk_ctrl, listed as {row['direction']}")
        if width != row["width"] or width != len(row["analog"]):
            faults.append(f"{name} is {width} bits wide, listed with {row['width']} and {len(row['analog'])} ports")
        for port in row["analog"]:
            if port not in ports:
                faults.append(f"{port} ({name}) is not a port of the top cell")
            elif not any(port in nodes and cell == row["block"] for _, nodes, cell in top["instances"]):
                faults.append(f"top cell port {port} ({name}) reaches no {row['block']}")
    return faults


def pin_net(top_text, cell, pin):
    """The net of the top cell on one pin of its only instance of cell."""
    top = subcircuits(top_text)["grainclk"]
    instances = [nodes for _, nodes, name in top["instances"] if name == cell]
    assert len(instances) == 1, f"{len(instances)} instances of {cell} in the top cell"
    return instances[0][cell_pins(cell).index(pin)]


def logic_driver(datasheet_text, net):
    """The logic port and bit that the table puts on a top cell port."""
    for row in connection_rows(datasheet_text):
        if net in row["analog"]:
            bit = row["width"] - 1 - row["analog"].index(net)
            return row["logic"], bit, row["direction"]
    return None


# TESTS

@pytest.fixture(scope="module")
def sources():
    return TOP.read_text(), LOGIC.read_text(), DATASHEET.read_text()


def test_logic_table_and_top_cell_agree(sources):
    assert wiring_faults(*sources) == []


def test_tile_gate_is_driven_by_the_logic(sources):
    top, _, datasheet = sources
    net = pin_net(top, "clkbuf", "gate_en")
    assert net in subcircuits(top)["grainclk"]["pins"] and net not in CHIP_PORTS
    assert logic_driver(datasheet, net) == ("clk_gate_en", 0, "output")


def test_pump_code_comes_from_the_logic_in_bit_order(sources):
    top, logic, datasheet = sources
    assert logic_ports(logic)["pump_code"] == ("output", 5)
    for bit in range(5):
        net = pin_net(top, "chargepump", f"cp{bit}")
        assert logic_driver(datasheet, net) == ("pump_code", bit, "output")


def test_pump_code_is_zero_while_the_pump_is_off(sources):
    logic = sources[1]
    assignment = re.search(r"assign\s+pump_code\s*=\s*(.*?);", logic, re.S)
    assert assignment and re.fullmatch(r"pump_en\s*\?\s*word_n\s*:\s*5'd0", assignment.group(1).strip())


# THE CHECK ON KNOWN FAULTS

PLANTED = [
    ("top", "div_clk gate_en clkbuf", "div_clk vdda clkbuf", "top cell port gate_en (clk_gate_en) reaches no clkbuf"),
    ("logic", "output logic [4:0]  pump_code,", "", "pump_code is not a port of grainclk_ctrl"),
    ("logic", "output logic        clk_gate_en", "output logic        pump_en,\n    output logic        clk_gate_en",
     "logic port pump_en reaches no top cell port"),
    ("datasheet", "| b3, b2, b1, b0 |", "| b2, b1, b0 |", "band is 4 bits wide, listed with 4 and 3 ports"),
]


@pytest.mark.parametrize("source, old, new, fault", PLANTED, ids=["gate tied high", "no pump code",
                                                                  "dangling output", "narrow bus"])
def test_planted_wiring_fault_is_found(sources, source, old, new, fault):
    texts = dict(zip(("top", "logic", "datasheet"), sources))
    planted = texts[source].replace(old, new)
    assert planted != texts[source]
    texts[source] = planted
    assert fault in wiring_faults(texts["top"], texts["logic"], texts["datasheet"])


def test_swapped_pump_bits_fail(sources):
    top, logic, datasheet = sources
    swapped = datasheet.replace("cp4, cp3, cp2, cp1, cp0", "cp0, cp1, cp2, cp3, cp4")
    assert swapped != datasheet
    with pytest.raises(AssertionError):
        test_pump_code_comes_from_the_logic_in_bit_order((top, logic, swapped))


def test_missing_or_garbled_table_fails(sources):
    top, logic, datasheet = sources
    with pytest.raises(ValueError, match="no table"):
        wiring_faults(top, logic, datasheet.replace(TABLE_HEADER, "| Port | Direction |"))
    garbled = datasheet.replace("| clk_gate_en | output | gate_en | clkbuf, output gate |", "| clk_gate_en | output |")
    assert garbled != datasheet
    with pytest.raises(ValueError, match="garbled"):
        wiring_faults(top, logic, garbled)
