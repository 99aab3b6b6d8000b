#!/usr/bin/env python3
# Results tables for the README, the datasheet and the crossings record

import argparse
import csv
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROWS = [
    ("dc_gain", "Open-loop DC gain at 0.9 V (dB)", "at least 66", "min"),
    ("dc_gain_pos", "Open-loop DC gain at +60 mV (dB)", "at least 66", "min"),
    ("dc_gain_neg", "Open-loop DC gain at -60 mV (dB)", "at least 66", "min"),
    ("gain_error", "Closed-loop gain error (%)", "at most 1.2", "max"),
    ("gain_error_samples", "Gain error, worst of 40 mismatch samples (%)", "at most 1.2", "max"),
    ("phase_margin", "Phase margin (deg)", "at least 60", "min"),
    ("peaking", "Closed-loop peaking (dB)", "at most 0.5", "max"),
    ("settle", "Settling to 1 mV after EN, ±60 mV (ns)", "at most 2000", "max"),
    ("settle_1us", "Settling, stretch (ns)", "at most 1000", "max"),
    ("wake_excursion", "Wake excursion against the reference source, 1 and 5 pF (mV)", "at most 50", "max"),
    ("run_absent", "RUN with no reference, 1 and 5 pF (V)", "at most 0.2", "max"),
    ("run_time", "EN to RUN, 8 to 12 uA, 1 and 5 pF (ns)", "at most 400", "max"),
    ("run_cut", "Reference cut to RUN low (ns)", "at most 2000", "max"),
    ("sink_current", "Bench sink's current at the IBIAS pin, error (%)", "at most 1", "max"),
    ("offset_sigma", "Offset sigma, 40 mismatch samples (mV)", "at most 1.5", "max"),
    ("offset_spread", "Offset, mean plus and minus three sigma (mV)", "at most 4.5", "abs"),
    ("supply_on", "Supply current on, VDD and VREF pins (uA)", "at most 300", "max"),
    ("supply_off", "Supply-pin current in power-down (nA)", "at most 200", "max"),
    ("psrr_1mhz", "Supply rejection at 1 MHz, input-referred, 1 pF line at 10 uA (dB)", "at least 40", "min"),
    ("function", "Sampled gain error, whole channel (%)", "at most 1.2", "max"),
    ("restart_strobe", "Wake to strobe after a seen dropout (ns)", "at least 2000", "min"),
    ("hold_step", "Held sample against OUT at the hold edge (mV)", "at most 1", "max"),
    ("weak_reference_strobes", "Strobes with the reference absent or at 2 uA", "at most 0", "max"),
    ("weak_reference_fault", "Wakes ending in fault, reference absent or at 2 uA", "at least 1", "min"),
    ("closed_loop_q", "Closed-loop pole Q with Rz, pole-zero fit", "at most 0.82", "max"),
    ("model_agreement", "Model against transistors, wake settling (%)", "at most 15", "max"),
    ("model_run_settle", "Model against transistors, settling from RUN (%)", "at most 15", "max"),
    ("model_final", "Model against transistors, final value (mV)", "at most 1", "max"),
    ("model_offset", "Systematic offset taken by the model (mV)", "at most 0.5", "max"),
    ("logic_bench", "Sequencer testbench failures", "at most 0", "max"),
    ("logic_reset", "Unknown sequencer outputs after reset", "at most 0", "max"),
    ("flow_period", "Sequencer clock period signed off (ns)", "at most 20", "max"),
    ("flow_setup", "Worst setup slack, slow and fast, 5 % derate (ns)", "at least 0", "min"),
    ("flow_hold", "Worst hold slack, slow and fast, 5 % derate (ns)", "at least 0", "min"),
    ("flow_drc", "Violations after detailed routing", "at most 0", "max"),
    ("noise", "Input noise at 10 kHz, stretch (nV/rtHz)", "at most 30", "max"),
]


def read_values(path, corners, values):
    print(f"reading {path}", file=sys.stderr)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = re.split(r"[ ,]", record["where"])[0]
            if corner not in corners:
                continue
            values.setdefault((record["row"], corner), []).append(float(record["value"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="*", default=["build/signoff/velsense/spec/values.csv"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--rows", help="names of the rows to print, in table order")
    parser.add_argument("--rst", action="store_true", help="an RST list-table instead of Markdown")
    args = parser.parse_args()
    corners = args.corners.split(",")
    values = {}
    for path in args.values:
        read_values(path, corners, values)
    wanted = args.rows.split(",") if args.rows else None
    seen = {corner for _, corner in values}
    missing = [corner for corner in corners if corner not in seen]
    if missing:
        sys.exit(f"no value at corner {', '.join(missing)}")
    rows = [row for row in ROWS if wanted is None or row[0] in wanted]
    if wanted and len(rows) != len(wanted):
        sys.exit("unknown row in --rows")

    # Take the worst value at each corner
    table = []
    for name, words, limit, worst in rows:
        cells = []
        for corner in corners:
            found = values.get((name, corner))
            if worst == "abs":
                found = [abs(value) for value in found] if found else found
            cells.append(f"{(min if worst == 'min' else max)(found):.4g}" if found else "")
        if not any(cells):
            if wanted:
                sys.exit(f"row {name} has no value")
            continue
        table.append([words, limit] + cells)

    header = ["Row", "Limit"] + corners
    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + table:
            print("   * - " + line[0])
            for cell in line[1:]:
                print("     - " + cell)
    else:
        print("| " + " | ".join(header) + " |")
        print("|---|---|" + "---|" * len(corners))
        for line in table:
            print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()
