#!/usr/bin/env python3
# Printed figures of a sign-off run, worst at each corner

import argparse
import pathlib
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)(\s|$)")


def read_figures(folder, bench):
    """Collect {(figure, corner): [values]} from the runs of one bench without mismatch."""
    runs = sorted((folder / bench).glob("*"))
    if not runs:
        sys.exit(f"no runs of {bench} under {folder}")
    figures = {}
    samples = [run for run in runs if "_sample_" in run.name]
    runs = [run for run in runs if run not in samples]
    for run in runs:
        corner = next((name for name in sorted(CORNERS, key=len, reverse=True)
                       if run.name == name or run.name.startswith(name + "_")), None)
        if corner is None:
            sys.exit(f"unknown corner in run folder {run.name}")
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if not path.exists():
                continue
            for line in path.read_text().splitlines():
                match = LINE.match(line.strip())
                if match:
                    try:
                        value = float(match.group(2))
                    except ValueError:
                        sys.exit(f"{path}: unreadable value in {line!r}")
                    figures.setdefault((match.group(1), corner), []).append(value)
    print(f"read {len(runs)} runs of {bench}, left out {len(samples)} mismatch samples", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+", help="NAME:WORST:WORDS, WORST is max, min or absmax")
    parser.add_argument("--folder", default="build/signoff/velsense/spec")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    figures = read_figures(folder, args.bench)

    # Pick the worst value at each corner
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Figure")
    for corner in CORNERS:
        print(f"     - {corner}")
    for spec in args.figures:
        name, worst, words = spec.split(":", 2)
        pick = {"max": max, "min": min, "absmax": lambda values: max(values, key=abs)}.get(worst)
        if pick is None:
            sys.exit(f"unknown worst {worst!r} in {spec!r}")
        cells = []
        for corner in CORNERS:
            values = figures.get((name, corner))
            if not values:
                sys.exit(f"no value of {name} at {corner}")
            cells.append(f"{pick(values):.4g}")
        print(f"   * - {words}")
        for cell in cells:
            print(f"     - {cell}")


if __name__ == "__main__":
    main()
