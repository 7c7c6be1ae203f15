"""Write the table of results in the README and the datasheet from a sign-off run's spec/table.md.

    python3 -m grainclk.results build/signoff/grainclk

The table lists every row of the locked limits in their order, with the worst
figure and its corner as signoff printed them, and the run each figure came
from: a block bench on transistors, the whole transistor loop, the model
fitted to block runs, the RTL or the logic's flow.
"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "grainclk.toml"
LIMITS = ROOT / "signoff" / "grainclk.limits.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- results: written by python3 -m grainclk.results; do not edit by hand -->"
END = "<!-- end of results -->"

SOURCES = {
    "oscillator": "oscillator bench, transistors",
    "detector": "detector bench, transistors",
    "clock": "clock bench, transistors",
    "divide": "divide bench, transistors",
    "delay": "delay bench, transistors",
    "sampler": "sampler bench, transistors",
    "model": "model fitted to block runs at the corner",
    "loop_whole": "loop_whole bench, every block on transistors",
    "logic": "logic bench, RTL in Icarus around a behavioural loop",
    "flow": "flow bench, OpenROAD on sky130hd",
    "dtc": "LVS of the drawn DTC",
}
NO_CORNERS = ("logic", "flow")


class ResultsError(Exception):
    pass


def read_table(path):
    """Rows of signoff's table.md, keyed by their description."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run the sign-off first")
    rows = {}
    lines = path.read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultsError(f"{path}: cannot read the line {line!r}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def netlists(path):
    """The netlist each row's figures came from (schematic or extracted)."""
    kinds = {}
    if not path.is_file():
        return kinds
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) >= 5:
            kinds.setdefault(fields[0], set()).add(fields[4])
    return kinds


def drawn_benches(config=CONFIG):
    """Each bench that holds a drawn cell, with the names of those cells.

    signoff labels a row by the schematic as soon as one of its bench's cells is
    a schematic, so the drawn cells are named from the configuration.
    """
    settings = tomllib.loads(config.read_text())
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    benches = {}
    for bench in settings.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        held = sorted(drawn.intersection(cells))
        if held:
            benches[bench["name"]] = held
    return benches


def source(spec, kinds, drawn=None):
    bench = spec["figure"].split(".")[0]
    text = SOURCES.get(bench, f"{bench} bench")
    netlist = kinds.get(spec["name"])
    held = (drawn or {}).get(bench)
    if held:
        text += f" ({', '.join(held)} extracted, every other block from its schematic)"
    elif bench not in ("model",) + NO_CORNERS and netlist:
        text += " (" + " and ".join(sorted(netlist)) + ")"
    return text


def worst(row, bench):
    if not row["Worst"]:
        return ""
    where = f" ({row['Where']})" if row["Where"] and bench not in NO_CORNERS else ""
    unit = f" {row['Unit']}" if row["Unit"] else ""
    return f"{row['Worst']}{unit}{where}"


def table(run):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    rows = read_table(run / "spec" / "table.md")
    kinds = netlists(run / "spec" / "values.csv")
    drawn = drawn_benches()
    lines = ["| Row | Limit | Worst (where) | Run and source | Status |", "|---|---|---|---|---|"]
    for spec in specs:
        row = rows.get(spec["about"])
        if row is None:
            raise ResultsError(f"row {spec['name']} is not in {run / 'spec' / 'table.md'}")
        unit = f" {row['Unit']}" if row["Unit"] and row["Limit"] != "no limit" else ""
        bench = spec["figure"].split(".")[0]
        lines.append(f"| {spec['name']} | {row['Limit']}{unit} | {worst(row, bench)} | {source(spec, kinds, drawn)} "
                     f"| {row['Status']} |")
    return "\n".join(lines)


def write_readme(text, readme=README):
    content = readme.read_text()
    if BEGIN not in content or END not in content:
        raise ResultsError(f"{readme} has no results markers")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "grainclk",
                        help="folder of a whole sign-off run")
    parser.add_argument("--print", action="store_true", help="print the table instead of writing the documents")
    args = parser.parse_args(argv)
    text = table(args.run)
    if args.print:
        print(text)
    else:
        for document in (README, DATASHEET):
            write_readme(text, document)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
