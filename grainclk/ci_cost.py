"""Start, end and simulator time of every run of a sign-off, from its run folders.

A run folder is one bench at one corner (and sample) under spec/. Its start is
the first file written in it and its end the last, in minutes from the first
file of the whole sign-off. The simulator minutes add up the "Total elapsed
time" that every ngspice log in the folder reports, one thread each, so they
stand for the run's core-minutes where the runs did not share a core.
"""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.]+)")


class CostError(RuntimeError):
    """The sign-off folder holds no runs."""


def run_folders(spec):
    """Every folder directly holding a run's files: spec/BENCH/CORNER or spec/BENCH/CORNER/SAMPLE."""
    folders = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            samples = [path for path in corner.iterdir() if path.is_dir() and path.name.isdigit()]
            folders.extend(sorted(samples, key=lambda path: int(path.name)) if samples else [corner])
    return folders


def folder_cost(folder):
    files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not files:
        return None
    times = [path.stat().st_mtime for path in files]
    simulated = 0.0
    for log in folder.rglob("*.log"):
        if log.is_file():
            simulated += sum(float(value) for value in ELAPSED.findall(log.read_text(errors="replace")))
    return min(times), max(times), simulated


def costs(root):
    """Rows (run, start, end, simulator seconds) of every configuration under root, by start."""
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
    lines = ["| Run | Start (min) | End (min) | Wall (min) | ngspice (min) |", "|---|---|---|---|---|"]
    for name, start, end, simulated in rows:
        lines.append(f"| {name} | {(start - origin) / 60:.1f} | {(end - origin) / 60:.1f} | "
                     f"{(end - start) / 60:.1f} | {simulated / 60:.1f} |")
    last = max(row[2] for row in rows)
    lines.append("")
    lines.append(f"Last file {(last - origin) / 60:.1f} minutes after the first; ngspice minutes in all "
                 f"{sum(row[3] for row in rows) / 60:.0f}.")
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
