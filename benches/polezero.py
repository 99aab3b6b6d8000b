#!/usr/bin/env python3
# Loaded open-loop pole-zero fit

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "polezero.sp"
OP_DECK = ROOT / "benches" / "polezero_op.sp"
CHANNEL = ROOT / "spice" / "velsense.spice"
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
OP_NAMES = [
    "gm_m1", "gm_m2", "gm_m3", "gm_m4", "gm_m6", "gm_m7",
    "gds_m2", "gds_m4", "gds_m6", "gds_m7",
    "cgg_m1", "cgg_m2", "cgg_m3", "cgg_m4", "cgg_m6",
    "gate_m6", "cgd_m6", "c_o1", "c_out", "c_mir", "c_vn",
    "cc", "rz", "r_unit", "r_adc", "c_adc", "gm_di", "c_pbias",
]
RESPONSES = {"loop gain T": "polezero_loop.txt", "open loop A": "polezero_open.txt"}
SIMULATION_TIMEOUT_S = 900


class PoleZeroError(Exception):
    pass


def say(message):
    print(f"polezero.py: {message}", flush=True)


# Read a three-column wrdata table: frequency, real part, imaginary part
def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise PoleZeroError(f"no such file: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PoleZeroError(f"empty file: {path}")
    header = lines[0].split()
    if any(NUMBER.match(name) for name in header):
        raise PoleZeroError(f"{path} has no header line (the deck must set wr_vecnames)")
    if len(header) != 3:
        raise PoleZeroError(f"{path} has {len(header)} columns, expected frequency, real and imaginary")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or not all(NUMBER.match(field) for field in fields):
            raise PoleZeroError(f"{path} line {number} is not three numbers: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise PoleZeroError(f"{path} holds {len(rows)} rows, fewer than 10")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PoleZeroError(f"{path} holds a value that is not finite")
    if np.any(table[:, 0] <= 0):
        raise PoleZeroError(f"{path} holds a frequency that is not positive")
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PoleZeroError(f"{path} holds a frequency twice")
    response = table[:, 1] + 1j * table[:, 2]
    if np.any(response == 0):
        raise PoleZeroError(f"{path} holds a zero response")
    say(f"read {len(rows)} rows from {path} ({table[0, 0]:.4g} to {table[-1, 0]:.4g} Hz)")
    return table[:, 0], response


# Fit N/D by Sanathanan-Koerner iteration on relative error
def fit_orders(frequency, response, pole_count, zero_count, iterations=40):
    reference = math.sqrt(frequency[0] * frequency[-1])
    s = 1j * frequency / reference
    numerator_columns = np.stack([s ** k for k in range(zero_count + 1)], axis=1)
    denominator_columns = np.stack([-response * s ** k for k in range(1, pole_count + 1)], axis=1)
    matrix = np.concatenate([numerator_columns, denominator_columns], axis=1)
    previous = np.ones_like(s)
    denominator = None
    for _ in range(iterations):
        weight = 1.0 / (np.abs(previous) * np.abs(response))
        weighted = matrix * weight[:, None]
        target = response * weight
        real_matrix = np.concatenate([weighted.real, weighted.imag])
        real_target = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(real_matrix, axis=0)
        solution = np.linalg.lstsq(real_matrix / scale, real_target, rcond=None)[0] / scale
        numerator = solution[: zero_count + 1]
        new_denominator = np.concatenate([[1.0], solution[zero_count + 1:]])
        previous = np.polyval(new_denominator[::-1], s)
        if denominator is not None and np.allclose(new_denominator, denominator, rtol=1e-12, atol=0):
            denominator = new_denominator
            break
        denominator = new_denominator

    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted / response - 1.0)))
    poles = np.roots(denominator[::-1]) * reference
    zeros = np.roots(numerator[::-1]) * reference if zero_count > 0 else np.array([])
    return {
        "poles": poles, "zeros": zeros, "error": error, "reference": reference,
        "numerator": numerator, "denominator": denominator,
        "dc_gain": float(numerator[0].real),
    }


# Take the lowest order that meets the tolerance, with every pole stable
def fit_response(frequency, response, tolerance, largest_order=16):
    best = None
    for total in range(1, 2 * largest_order + 1):
        for pole_count in range(largest_order, 0, -1):
            zero_count = total - pole_count
            if zero_count < 0 or zero_count > pole_count:
                continue
            fit = fit_orders(frequency, response, pole_count, zero_count)
            if not np.all(np.isfinite(fit["poles"])) or np.any(fit["poles"].real >= 0):
                continue
            if best is None or fit["error"] < best["error"]:
                best = fit
            if fit["error"] <= tolerance:
                return fit
    if best is None:
        raise PoleZeroError("no stable fit was found")
    raise PoleZeroError(f"no fit up to order {largest_order} is within {tolerance * 100:.3g} % "
                        f"(best {best['error'] * 100:.3g} %)")


def evaluate(fit, frequency):
    s = 1j * np.asarray(frequency) / fit["reference"]
    return np.polyval(fit["numerator"][::-1], s) / np.polyval(fit["denominator"][::-1], s)


def sort_roots(roots):
    return sorted(roots, key=lambda root: (abs(root), root.imag))


def format_hz(value):
    value = complex(value)
    if abs(value.imag) < 1e-9 * abs(value):
        return f"{value.real / 1e6:+.4g} MHz"
    return f"{value.real / 1e6:+.4g} +- j{abs(value.imag) / 1e6:.4g} MHz"


def print_roots(fit, limit):
    for kind in ("pole", "zero"):
        for root in sort_roots(fit[kind + "s"]):
            if abs(root) <= limit:
                print(f"{kind} {root.real:+.9e} {root.imag:+.9e} Hz", flush=True)


def fit_file(path, tolerance, limit):
    frequency, response = read_response(path)
    fit = fit_response(frequency, response, tolerance)
    say(f"{Path(path).name}: {len(fit['poles'])} poles and {len(fit['zeros'])} zeros, "
        f"largest error {fit['error'] * 100:.3g} %")
    return frequency, response, fit


# Closed-loop poles are the roots of D + N
# Doublets near the zeros of T give extra pairs, so every pair is listed with its
# step weight |r / p|, and the Q reported is the highest among pairs that carry
# at least a tenth of the step.
def closed_loop_q(fit):
    numerator = np.zeros(len(fit["denominator"]))
    numerator[: len(fit["numerator"])] = fit["numerator"]
    characteristic = (fit["denominator"] + numerator)[::-1]
    derivative = np.polyder(characteristic)
    pairs = []
    for root in np.roots(characteristic):
        if root.imag <= 1e-9 * abs(root):
            continue
        residue = np.polyval(numerator[::-1], root) / np.polyval(derivative, root)
        weight = abs(residue / root) / abs(numerator[0] / characteristic[-1])
        pole = root * fit["reference"]
        pairs.append({"pole": pole, "q": abs(pole) / (-2.0 * pole.real), "weight": weight})
    if not pairs:
        raise PoleZeroError("the fitted closed loop has no complex pole pair")
    pairs.sort(key=lambda pair: abs(pair["pole"]))
    significant = [pair for pair in pairs if pair["weight"] >= 0.1]
    if not significant:
        raise PoleZeroError("no closed-loop pair carries a tenth of the step")
    return pairs, max(significant, key=lambda pair: pair["q"])


def phase_margin(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0 or np.all(magnitude > 1.0):
        raise PoleZeroError("|T| does not cross 1 inside the sweep")
    index = int(np.argmax(magnitude < 1.0))
    low, high = index - 1, index
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(frequency[low]) + fraction * math.log(frequency[high] / frequency[low]))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossing = phase[low] + fraction * (phase[high] - phase[low])
    return 180.0 + math.degrees(at_crossing), crossing


# Read the operating-point values the deck prints
def read_op(folder):
    path = Path(folder) / "polezero_op.txt"
    if not path.is_file():
        raise PoleZeroError(f"no such file: {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and NUMBER.match(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise PoleZeroError(f"{path} lacks {', '.join(missing)}")
    return values


# Hand values in Hz, signed as roots in the s-plane
def hand_values(op, with_rz):
    two_pi = 2.0 * math.pi
    rz = op["rz"] if with_rz else 0.0
    c1 = op["c_o1"]
    miller = op["cc"] + op["cgd_m6"]
    r1 = 1.0 / (op["gds_m2"] + op["gds_m4"])
    r2 = 1.0 / (op["gds_m6"] + op["gds_m7"] + 1.0 / (9.0 * op["r_unit"]))
    values = {}
    values["dominant pole"] = ("pole", -1.0 / (two_pi * r1 * op["gm_m6"] * r2 * miller))

    # Iterate on the ADC capacitance seen through its series resistance at p2
    omega = op["gm_m6"] / (op["c_out"] + op["c_adc"])
    for _ in range(100):
        c2 = op["c_out"] + op["c_adc"] / (1.0 + (omega * op["r_adc"] * op["c_adc"]) ** 2)
        omega = op["gm_m6"] * miller / (c1 * c2 + miller * (c1 + c2))
    values["second pole"] = ("pole", -omega / two_pi)
    values["C2 at the second pole (pF)"] = ("note", c2 * 1e12)
    values["Miller zero"] = ("zero", 1.0 / (two_pi * op["cc"] * (1.0 / op["gm_m6"] - rz)))
    if with_rz:
        values["Rz C_O1 pole"] = ("pole", -1.0 / (two_pi * rz * c1))
    values["load zero"] = ("zero", -1.0 / (two_pi * op["r_adc"] * op["c_adc"]))
    values["mirror pole"] = ("pole", -op["gm_m4"] / (two_pi * op["c_mir"]))
    values["mirror zero"] = ("zero", -2.0 * op["gm_m4"] / (two_pi * op["c_mir"]))
    values["PBIAS pole"] = ("pole", -op["gm_di"] / (two_pi * op["c_pbias"]))
    values["feedback pole (T only)"] = ("pole", -1.0 / (two_pi * (8.0 / 9.0) * op["r_unit"] * op["c_vn"]))
    return values


# Pair hand values and fitted roots, closest pairs first
# Each root of a complex pair can take one hand value, since p2 and 1/(Rz C_O1)
# merge into one pair when they lie close. A pair more than a factor of 2 apart,
# or on opposite sides of the imaginary axis, is left unpaired.
def match_roots(hand, fit, include_feedback, limit):
    candidates = []
    for name, (kind, value) in hand.items():
        if kind == "note" or (not include_feedback and name.startswith("feedback")):
            continue
        for root in fit[kind + "s"]:
            if abs(root) > limit or np.sign(root.real) != np.sign(value):
                continue
            distance = abs(math.log(abs(root) / abs(value)))
            if distance < math.log(2.0):
                candidates.append((distance, name, kind, complex(root)))
    matched = {}
    used = set()
    for distance, name, kind, root in sorted(candidates, key=lambda item: item[0]):
        if name not in matched and (kind, root) not in used:
            matched[name] = root
            used.add((kind, root))
    return matched


def print_table(title, hand, fits, limit):
    print(f"\n{title}", flush=True)
    print(f"{'quantity':<28} {'hand':>16} {'fit of A':>26} {'fit of T':>26}")
    matches = {label: match_roots(hand, fit, label == "T", limit) for label, fit in fits.items()}
    for name, (kind, value) in hand.items():
        if kind == "note":
            print(f"{name:<28} {value:>16.4g}")
            continue
        cells = [matches[label].get(name) for label in ("A", "T")]
        text = [format_hz(cell) if cell is not None else "-" for cell in cells]
        print(f"{name:<28} {format_hz(value):>16} {text[0]:>26} {text[1]:>26}")
    for label, fit in fits.items():
        print(f"fitted {label}: DC gain {fit['dc_gain']:.6g}, largest error {fit['error'] * 100:.3g} %")
        for kind in ("pole", "zero"):
            roots = [format_hz(root) for root in sort_roots(fit[kind + "s"])
                     if abs(root) <= limit and root.imag >= 0]
            print(f"  {kind}s below {limit / 1e6:.0f} MHz: {', '.join(roots) if roots else 'none'}")


# Write a deck: the corner's header, then the bench with absolute includes
# The corner's header sets vdd, so the bench's own value is dropped. Given a
# netlist, the deck takes its cells from it in place of the channel's files.
def write_deck(folder, source, header, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = source.read_text().splitlines()
    deck = [lines[0], f".include {header}"]
    if netlist is not None:
        deck.append(f".include {netlist}")
    for line in lines[1:]:
        if re.match(r"^\.param\s+vdd\s*=\s*\S+\s*$", line, re.IGNORECASE):
            continue
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            if netlist is not None and Path(match.group(1)).name == CHANNEL.name:
                continue
            if not os.path.isabs(match.group(1)):
                line = f".include {(source.parent / match.group(1)).resolve()}"
        deck.append(line)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


# Short Rz in a copy of the netlist
# Rz is the one plain res_high_po of the core, in the schematic and in the
# extraction alike. A 0 V source takes its place between the same two nets.
def short_rz_copy(netlist, folder):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PoleZeroError(f"no such file: {netlist}")
    lines = netlist.read_text().splitlines()
    hits = [index for index, line in enumerate(lines)
            if len(line.split()) >= 5 and line.split()[0][0] in "xX"
            and line.split()[4].lower() == "sky130_fd_pr__res_high_po"]
    if len(hits) != 1:
        raise PoleZeroError(f"{netlist} has {len(hits)} instances of sky130_fd_pr__res_high_po, expected Rz alone")
    fields = lines[hits[0]].split()
    lines[hits[0]] = f"V{fields[0]}_short {fields[1]} {fields[2]} 0"
    say(f"shorted {fields[0]} ({' '.join(fields[4:])}) between {fields[1]} and {fields[2]}")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cells_short_rz.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def run_ngspice(folder, outputs):
    say(f"running ngspice in {folder}")
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT_S)
        except FileNotFoundError:
            raise PoleZeroError("ngspice not found")
        except subprocess.TimeoutExpired:
            raise PoleZeroError(f"ngspice timed out after {SIMULATION_TIMEOUT_S} s in {folder}")
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise PoleZeroError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise PoleZeroError(f"ngspice reported: {errors[0].strip()} (see {folder / 'run.log'})")
    for name in outputs:
        if not (folder / name).is_file():
            raise PoleZeroError(f"ngspice wrote no {name} in {folder}")


def analyse(op_folder, folders, tolerance, limit):
    op = read_op(op_folder)
    say("operating point: " + ", ".join(f"{name} {op[name]:.4g}" for name in OP_NAMES))
    figures = {}
    for case, folder in folders.items():
        fits = {}
        for label, name in RESPONSES.items():
            frequency, response, fit = fit_file(folder / name, tolerance, limit)
            fits[label.split()[-1]] = fit
            if label.endswith("T"):
                margin, crossing = phase_margin(frequency, response)
                pairs, chosen = closed_loop_q(fit)
                q_margin = math.sqrt(math.cos(math.radians(margin))) / math.sin(math.radians(margin))
        print_table(f"{case} (Rz = {op['rz'] if case == 'with Rz' else 0.0:.4g} Ohm), frequencies in MHz",
                    hand_values(op, case == "with Rz"), fits, limit)
        print(f"phase margin {margin:.2f} deg at {crossing / 1e6:.4g} MHz, "
              f"two-pole Q from it {q_margin:.3f}")
        for pair in pairs:
            print(f"closed-loop pair {format_hz(pair['pole'])} ({abs(pair['pole']) / 1e6:.4g} MHz): "
                  f"Q {pair['q']:.3f}, step weight {pair['weight']:.3g}")
        print(f"closed-loop pole Q from the fitted T {chosen['q']:.3f} "
              f"(pair at {abs(chosen['pole']) / 1e6:.4g} MHz)", flush=True)
        suffix = "rz" if case == "with Rz" else "no_rz"
        figures[f"pm_{suffix}_deg"] = margin
        figures[f"crossover_{suffix}_mhz"] = crossing / 1e6
        figures[f"q_{suffix}"] = chosen["q"]
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(
        description="Fit poles and zeros of the loaded open loop, with and without Rz, on the netlist "
                    "that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR).")
    parser.add_argument("--fit-only", nargs="+", metavar="FILE",
                        help="fit these wrdata tables (frequency, real, imaginary) and print their roots")
    parser.add_argument("--tolerance", type=float, default=1e-5,
                        help="largest relative fit error accepted (default 1e-5)")
    parser.add_argument("--limit", type=float, default=200e6,
                        help="print roots up to this magnitude in Hz (default 200e6)")
    arguments = parser.parse_args()

    try:
        if arguments.fit_only:
            for path in arguments.fit_only:
                _, _, fit = fit_file(path, arguments.tolerance, arguments.limit)
                print(f"file {path}")
                print(f"dc_gain = {fit['dc_gain']:.9e}")
                print_roots(fit, arguments.limit)
            return 0

        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise PoleZeroError(f"{', '.join(missing)} not set: run this as the polezero bench of signoff")
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise PoleZeroError(f"no such file: {path}")
        extracted = "extracted by Magic" in netlist.read_text()
        say(f"fitted roots from the {'extracted' if extracted else 'schematic'} netlist {netlist}; "
            f"hand values from the schematic's operating point")

        # Hand values from the schematic, whose devices keep their names
        write_deck(work / "op", OP_DECK, header)
        run_ngspice(work / "op", ["polezero_op.txt"])

        folders = {"with Rz": work / "with_rz", "without Rz": work / "without_rz"}
        write_deck(folders["with Rz"], AC_DECK, header, netlist)
        run_ngspice(folders["with Rz"], RESPONSES.values())
        copy = short_rz_copy(netlist, folders["without Rz"])
        write_deck(folders["without Rz"], AC_DECK, header, copy)
        run_ngspice(folders["without Rz"], RESPONSES.values())

        analyse(work / "op", folders, arguments.tolerance, arguments.limit)
        return 0
    except PoleZeroError as problem:
        print(f"polezero.py: error: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
