import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("synth_figures", ROOT / "flow" / "synth_figures.py")
synth_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(synth_figures)

CASES = Path(__file__).parent / "cases"


def test_modules_count_cells_flops_and_gates():
    found = synth_figures.modules((CASES / "synth_stat_two_modules.txt").read_text())
    word = found["grainclk_word$grainclk_ctrl.word"]
    assert word == {"cells": 12, "area": pytest.approx(180.194), "flops": 4, "gates": 1}
    assert found["grainclk_sync$grainclk_ctrl.frac_en_sync"]["flops"] == 2


def test_instance_names():
    assert synth_figures.instance("grainclk_word$grainclk_ctrl.word") == "word"
    assert synth_figures.instance("grainclk_ctrl") == "(whole)"


def test_module_without_area_fails():
    text = (CASES / "synth_stat_two_modules.txt").read_text()
    cut = text[: text.index("Chip area")]
    with pytest.raises(synth_figures.ReportError):
        synth_figures.modules(cut)


def test_power_totals_in_order():
    text = ("Total                  1.00e-03   2.00e-03   1.0e-09   3.00e-03 100.0%\n"
            "Total                  0.50e-03   0.20e-03   1.0e-09   0.70e-03 100.0%\n")
    assert synth_figures.power_totals(text) == pytest.approx([3.0, 0.7])


def test_figure_must_appear_once():
    with pytest.raises(synth_figures.ReportError):
        synth_figures.figure("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n", "setup_slack_ns")
    assert synth_figures.figure("setup_slack_ns = -0.25\n", "setup_slack_ns") == -0.25
