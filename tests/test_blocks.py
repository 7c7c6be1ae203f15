import pytest

from grainclk import blocks
from grainclk.blocks import Corner, SimulationError


@pytest.fixture
def corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, tmp_path / "run")


def test_ring_points_run_the_ring_deck_once_each(corner, monkeypatch):
    decks = {}

    def run(name, text):
        decks[name] = text.splitlines()
        return {"span": 5e-9 * (1 + len(decks))}

    monkeypatch.setattr(corner, "run", run)
    frequencies = blocks.oscillator_frequencies(corner, [(7, 0.85), (12, 0.5234567891)], "ring")
    assert frequencies == pytest.approx([0.5e9, 1e9 / 3])
    lines = blocks.RING_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    assert sorted(decks) == ["ring_0", "ring_1"]
    assert decks["ring_0"][4] == ".param band=7 vc=0.85"
    assert decks["ring_1"][4] == ".param band=12 vc=0.5234567891"
    assert decks["ring_1"][5:-1] == body


def test_ring_point_without_span_fails(corner, monkeypatch):
    monkeypatch.setattr(corner, "run", lambda name, text: {})
    with pytest.raises(SimulationError, match="no frequency"):
        blocks.oscillator_frequencies(corner, [(3, 0.85)])


class Finished:
    def __init__(self, stdout, stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def run_with_output(monkeypatch, tmp_path, stdout, stderr):
    from grainclk import blocks
    monkeypatch.setattr(blocks.subprocess, "run", lambda *args, **kwargs: Finished(stdout, stderr))
    return blocks.ngspice(tmp_path / "deck.sp", tmp_path, tmp_path / "deck.log")


def test_singular_matrix_rescued_by_gmin_stepping(monkeypatch, tmp_path):
    stderr = ("Warning: singular matrix:  check node xdtc.xmux1_4.y\n\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert run_with_output(monkeypatch, tmp_path, "bias_vp = 0.5\n", stderr) == {"bias_vp": 0.5}


def test_singular_matrix_without_convergence_fails(monkeypatch, tmp_path):
    stderr = "Warning: singular matrix:  check node x1.y\nNote: Starting dynamic gmin stepping\n"
    with pytest.raises(SimulationError, match="singular matrix"):
        run_with_output(monkeypatch, tmp_path, "bias_vp = 0.5\n", stderr)


def test_timestep_too_small_fails(monkeypatch, tmp_path):
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_with_output(monkeypatch, tmp_path, "", "Error: Timestep too small\n")
