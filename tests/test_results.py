import tomllib

import pytest

from grainclk import results

SPECS = tomllib.loads(results.LIMITS.read_text())["spec"]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(run, skip=None):
    lines = []
    values = ["row,where,value,unit,netlist"]
    for spec in SPECS:
        if spec["name"] == skip:
            continue
        lines.append(f"| {spec['about']} | at most 1 | 0.5 | ps | ss_125C_1v71 | 0.1 | 0.5 | met on the schematic |")
        values.append(f"{spec['name']},ss_125C_1v71,0.5,ps,schematic")
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(HEADER + "\n".join(lines) + "\n")
    (run / "spec" / "values.csv").write_text("\n".join(values) + "\n")


def test_every_row_in_the_order_of_the_limits(tmp_path):
    write_run(tmp_path)
    lines = results.table(tmp_path).splitlines()
    assert len(lines) == len(SPECS) + 2
    assert [line.split("|")[1].strip() for line in lines[2:]] == [spec["name"] for spec in SPECS]
    delay = next(line for line in lines if line.startswith("| dtc_fine_step "))
    assert "0.5 ps (ss_125C_1v71)" in delay
    assert "delay bench, transistors (dtc extracted, every other block from its schematic)" in delay
    oscillator = next(line for line in lines if line.startswith("| kvco_low "))
    assert "(schematic)" in oscillator
    logic = next(line for line in lines if line.startswith("| logic_bench "))
    assert "ss_125C_1v71" not in logic
    count = next(line for line in lines if line.startswith("| lock_count "))
    assert "loop_whole bench, every block on transistors" in count


def test_missing_row_fails(tmp_path):
    write_run(tmp_path, skip="jitter")
    with pytest.raises(results.ResultsError, match="jitter"):
        results.table(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="table.md"):
        results.table(tmp_path)


def test_unreadable_line_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "spec" / "table.md", "a") as table:
        table.write("| a row | with too few cells |\n")
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.table(tmp_path)


def test_readme_part_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results.BEGIN}\nold\n{results.END}\n\nAfter.\n")
    results.write_readme("| new |", readme)
    assert readme.read_text() == f"# Title\n\n{results.BEGIN}\n| new |\n{results.END}\n\nAfter.\n"
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError, match="markers"):
        results.write_readme("| new |", readme)


def test_rows_of_a_drawn_cell_name_it(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "dtc"\nlayout = "build/gds/dtc.gds"\n\n[[cell]]\nname = "vco"\n\n'
                      '[[bench]]\nname = "delay"\ncell = ["dtc", "biasgen"]\n\n'
                      '[[bench]]\nname = "oscillator"\ncell = ["vco", "clkbuf", "biasgen"]\n')
    drawn = results.drawn_benches(config)
    assert drawn == {"delay": ["dtc"]}
    delay = results.source({"name": "dtc_range", "figure": "delay.range_ns"}, {"dtc_range": {"schematic"}}, drawn)
    assert delay == "delay bench, transistors (dtc extracted, every other block from its schematic)"
    oscillator = results.source({"name": "output_low", "figure": "oscillator.fmin_mhz"},
                                {"output_low": {"schematic"}}, drawn)
    assert oscillator == "oscillator bench, transistors (schematic)"
