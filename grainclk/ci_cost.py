"""Start and end of every run of a sign-off, from its run folders.

A run folder is one bench at one corner (or one mismatch sample) under spec/.
Its start is the first file written in it and its end the last, in minutes
from the first file of the whole sign-off. Every run is one ngspice thread at
a time, except where a command bench runs decks side by side, so its wall
minutes stand for its core-minutes on a machine with a core for each slot.
"""

import argparse
import sys
from pathlib import Path


class CostError(RuntimeError):
    """The sign-off folder holds no runs."""


def run_folders(spec):
    """Every run folder, spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N."""
    return [run for bench in sorted(path for path in spec.iterdir() if path.is_dir())
            for run in sorted(path for path in bench.iterdir() if path.is_dir())]


def folder_cost(folder):
    files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not files:
        return None
    times = [path.stat().st_mtime for path in files]
    return min(times), max(times)


def costs(root):
    """Rows (run, start, end) of every configuration under root, by start."""
    rows = []
    for spec in sorted(Path(root).glob("*/spec")):
        for folder in run_folders(spec):
            cost = folder_cost(folder)
            if cost:
                rows.append((f"{spec.parent.name}/{folder.relative_to(spec)}", *cost))
    if not rows:
        raise CostError(f"no run folders under {root}/*/spec")
    rows.sort(key=lambda row: row[1])
    return rows


def table(rows):
    origin = rows[0][1]
    lines = ["| Run | Start (min) | End (min) | Wall (min) |", "|---|---|---|---|"]
    for name, start, end in rows:
        lines.append(f"| {name} | {(start - origin) / 60:.1f} | {(end - origin) / 60:.1f} | {(end - start) / 60:.1f} |")
    last = max(row[2] for row in rows)
    lines.append("")
    lines.append(f"Last file {(last - origin) / 60:.1f} minutes after the first; "
                 f"{sum(row[2] - row[1] for row in rows) / 60:.0f} run-minutes in all.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, nargs="?", default=Path("build/signoff"),
                        help="folder holding one folder a configuration, each with its spec/")
    args = parser.parse_args(argv)
    print(table(costs(args.root)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CostError, OSError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        sys.exit(1)
