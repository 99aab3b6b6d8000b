#!/usr/bin/env python3
# Results table for the README

import csv
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROWS = [
    ("dc_gain", "Open-loop DC gain at 0.9 V", "at least 66 dB", "min"),
    ("gain_error", "Closed-loop gain error (%)", "at most 1.2", "max"),
    ("phase_margin", "Phase margin (deg)", "at least 60", "min"),
    ("peaking", "Closed-loop peaking (dB)", "at most 0.5", "max"),
    ("settle", "Settling to 1 mV after EN, ±60 mV (ns)", "at most 2000", "max"),
    ("settle_1us", "Settling, stretch (ns)", "at most 1000", "max"),
    ("offset_sigma", "Offset sigma, 40 mismatch samples (mV)", "at most 1.5", "max"),
    ("supply_on", "Supply current on (uA)", "at most 300", "max"),
    ("supply_off", "Supply-pin current in power-down (nA)", "at most 200", "max"),
    ("function", "Sampled gain error, whole channel (%)", "at most 1.2", "max"),
    ("noise", "Input noise at 10 kHz, stretch (nV/rtHz)", "at most 30", "max"),
]


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/velsense/spec/values.csv"
    print(f"reading {path}", file=sys.stderr)
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = re.split(r"[ ,]", record["where"])[0]
            if corner not in CORNERS:
                sys.exit(f"unknown corner in {record['where']!r}")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, words, limit, worst in ROWS:
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            cells.append(f"{(min if worst == 'min' else max)(found):.4g}" if found else "")
        if not any(cells):
            sys.exit(f"row {name} has no value in {path}")
        print(f"| {words} | {limit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
