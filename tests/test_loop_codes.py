import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from grainclk import loop

ROOT = Path(__file__).resolve().parent.parent


def port_bits(direction):
    """Bits of grainclk_frac's ports of one direction, in declaration order."""
    text = (ROOT / "rtl" / "grainclk_frac.sv").read_text()
    header = text[text.index("module grainclk_frac ("):text.index(");")]
    bits = 0
    for match in re.finditer(rf"{direction}\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", header):
        bits += int(match.group(2)) - int(match.group(3)) + 1 if match.group(1) else 1
    return bits


def cosim_vectors(deck):
    """Input and output nodes of the datapath instance in a deck."""
    text = (ROOT / "benches" / deck).read_text()
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    text = "\n".join(lines).replace("\n+", " ")
    instance = re.search(r"^afrac\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*frac_logic", text, re.MULTILINE)
    assert instance, f"no datapath instance in {deck}"
    return instance.group(1).split(), instance.group(2).split()


def test_word_codes_round_to_the_datapath_formats():
    assert loop.word_codes(334.390625, 33.25) == (21401, 2128)
    with pytest.raises(ValueError):
        loop.word_codes(2048.0, 33.0)
    with pytest.raises(ValueError):
        loop.word_codes(300.0, 64.0)


def test_reciprocal_code_is_the_floor_of_the_divide():
    # the calibration's start K and the reciprocal grainclk_reciprocal resets to
    assert loop.reciprocal_code(33 * 64) == 124
    for k_code in range(16 * 64, 2 ** loop.K_BITS):
        reciprocal = loop.reciprocal_code(k_code)
        assert reciprocal < 2 ** loop.RECIPROCAL_BITS
        assert reciprocal * k_code <= 2 ** 18 - 1 < (reciprocal + 1) * k_code


def test_reciprocal_code_saturates_below_sixteen_steps():
    for k_code in (0, 1, 512, 16 * 64 - 1, 16 * 64):
        assert loop.reciprocal_code(k_code) == 255


def test_setup_holds_the_reciprocal_of_the_preset_k(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "corner.lib", netlist=tmp_path / "cells.sp", vdd=1.8)
    preset = {"gain": 334.390625, "k_ratio": 33.25, "n_int": 19, "f_frac": 0xF000, "band": 7, "vctrl": 0.85,
              "ring_state": {}}
    lines = loop.setup_lines(corner, preset, 1e-6, {}, 19, {})
    assert ".param k_code=2128" in lines
    assert ".param reciprocal_code=123" in lines


@pytest.mark.parametrize("deck", ["loop.sp", "cosim_trial.sp"])
def test_datapath_instance_matches_the_ports(deck):
    inputs, outputs = cosim_vectors(deck)
    assert len(inputs) == port_bits("input")
    assert len(outputs) == port_bits("output")


def test_loop_deck_bridges_every_reciprocal_bit():
    text = (ROOT / "benches" / "loop_datapath.inc").read_text()
    weights = sorted(int(weight) for weight in re.findall(r"bit\(reciprocal_code, (\d+)\)", text))
    assert weights == [2 ** bit for bit in range(loop.RECIPROCAL_BITS)]
    inputs, _ = cosim_vectors("loop.sp")
    assert inputs[-loop.RECIPROCAL_BITS:] == [f"d_r{bit}" for bit in reversed(range(loop.RECIPROCAL_BITS))]
