import os

import pytest

from grainclk import ci_cost


def make_run(root, config, run, start, end):
    folder = root / config / "spec" / run
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "run.log"
    first.write_text("* deck\n")
    last.write_text("figure = 1\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_runs_in_order_of_start_with_their_times(tmp_path, order):
    starts = {"a": 1000.0, "b": 1600.0}
    for name in order:
        make_run(tmp_path, "grainclk", f"{name}/tt_27C_1v80", starts[name], starts[name] + 1800)
    rows = ci_cost.costs(tmp_path)
    assert [row[0] for row in rows] == ["grainclk/a/tt_27C_1v80", "grainclk/b/tt_27C_1v80"]
    text = ci_cost.table(rows)
    assert "| grainclk/b/tt_27C_1v80 | 10.0 | 40.0 | 30.0 |" in text
    assert "Last file 40.0 minutes after the first; 60 run-minutes in all." in text


def test_samples_are_runs_of_their_own(tmp_path):
    make_run(tmp_path, "grainclk", "clock/ss_125C_1v71_sample_10", 0.0, 60.0)
    make_run(tmp_path, "grainclk", "clock/ss_125C_1v71_sample_1", 30.0, 120.0)
    names = [row[0] for row in ci_cost.costs(tmp_path)]
    assert names == ["grainclk/clock/ss_125C_1v71_sample_10", "grainclk/clock/ss_125C_1v71_sample_1"]


def test_no_runs_fails(tmp_path):
    (tmp_path / "grainclk" / "spec").mkdir(parents=True)
    with pytest.raises(ci_cost.CostError):
        ci_cost.costs(tmp_path)
