#!/usr/bin/env python3
# velsense datasheet plots

import argparse
import math
import sys
from pathlib import Path

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
except ImportError as error:
    sys.exit(f"plots.py: error: {error} (install it with: python3 -m pip install matplotlib)")

REPOSITORY = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = 1e-3
BEFORE_EN = 0.2e-6
AFTER_EN = 1.5e-6
ERROR_SPAN_MV = 5.0
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


class PlotError(Exception):
    pass


# Read named columns of an ngspice wrdata table
def read_wrdata(path, needed):
    if not path.is_file():
        raise PlotError(f"no such file: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two data rows")

    header = lines[0].split()
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise PlotError(f"{path} has no header line (the deck must set wr_vecnames)")
    for name in needed:
        if header.count(name) != 1:
            raise PlotError(f"{path} needs exactly one column '{name}' (header: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} has a non-numeric field: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number} has a value that is not finite")
        rows.append(values)

    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in needed}
    print(f"plots.py: read {len(rows)} rows of {', '.join(needed)} from {path}")
    return columns


def wake_file(root, corner, vin):
    return root / "velsense.sim.wake" / "spec" / "wake" / f"{corner}_vin_{vin:g}" / "wake.txt"


def loop_file(root, corner):
    return root / "velsense.sim.loop" / "spec" / "loop" / corner / "loop_0.txt"


# Return time from EN, OUT, EN and the final OUT of one wake run
def read_wake(path):
    data = read_wrdata(path, ["time", "out", "en"])
    time, out, en = data["time"], data["out"], data["en"]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time goes backwards")

    # Find the rising EN edge at half its top value
    threshold = en.max() / 2
    rising = np.nonzero((en[:-1] < threshold) & (en[1:] >= threshold))[0]
    if en.max() < 0.5 or rising.size == 0:
        raise PlotError(f"{path}: EN never rises (peak {en.max():.3g} V), so the run may be cut short")
    k = rising[0]
    t_en = time[k] + (time[k + 1] - time[k]) * (threshold - en[k]) / (en[k + 1] - en[k])
    if time[0] > t_en - BEFORE_EN or time[-1] < t_en + AFTER_EN:
        raise PlotError(f"{path}: the run does not cover EN - 0.2 us to EN + 1.5 us")

    # Take the final value at the end of the run, long after the window shown
    return time - t_en, out, en, out[-1], time[-1] - t_en


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots.py: wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise PlotError(f"{path} is {size} bytes, above 100 kB")


def plot_wake(root, out_dir):
    figure, (out_axis, error_axis, en_axis) = plt.subplots(
        3, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
        gridspec_kw={"height_ratios": [3, 2, 1]})
    colors = {0.06: "tab:red", -0.06: "tab:blue"}
    hold = 0.0

    for vin in (0.06, -0.06):
        time, out, en, final, hold = read_wake(wake_file(root, "tt", vin))
        shown = (time >= -BEFORE_EN) & (time <= AFTER_EN)
        microseconds = time[shown] * 1e6
        label = f"vin = {vin * 1e3:+.0f} mV"
        color = colors[vin]

        out_axis.plot(microseconds, out[shown], color=color, label=label)
        out_axis.axhspan(final - BAND, final + BAND, color=color, alpha=0.25, lw=0)
        out_axis.axhline(final, color=color, lw=0.6, ls=":")

        error = (out[shown] - final) * 1e3
        error_axis.plot(microseconds, error, color=color, label=f"{label}, final {final:.4f} V")
        if vin > 0:
            en_axis.plot(microseconds, en[shown], color="k")

    # Mark the 1 mV band on the zoomed error panel
    error_axis.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.2, lw=0, label="±1 mV band")
    error_axis.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)

    out_axis.set_ylabel("OUT (V)")
    out_axis.set_title("velsense wake into 10 pF ADC load (extracted core, tt)")
    out_axis.legend(loc="center right", fontsize=8)
    error_axis.set_ylabel("OUT − final (mV)")
    error_axis.legend(loc="lower right", fontsize=7)
    en_axis.set_ylabel("EN (V)")
    en_axis.set_xlabel("time from EN rising (µs)")
    en_axis.set_xlim(-BEFORE_EN * 1e6, AFTER_EN * 1e6)
    for axis in (out_axis, error_axis, en_axis):
        axis.grid(True, lw=0.4, alpha=0.6)

    footnote(figure, f"Extracted core, bench wake, corner tt. Error panel zoomed to ±{ERROR_SPAN_MV:g} mV. "
                     f"Final value taken at the end of the run (EN + {hold * 1e6:.1f} µs).")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out_dir / "wake.png")


def plot_loop(root, out_dir):
    path = loop_file(root, "tt")
    data = read_wrdata(path, ["frequency", "tre", "tim", "hmag"])
    frequency = data["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and increasing")
    if np.any(data["hmag"] <= 0):
        raise PlotError(f"{path}: hmag has a value of 0 or below")

    gain = data["tre"] + 1j * data["tim"]
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    closed_db = 20 * np.log10(data["hmag"] / data["hmag"][0])

    # Interpolate the first fall of |T| through 0 dB on a log frequency axis
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falls.size == 0:
        raise PlotError(f"{path}: |T| never falls through 0 dB")
    k = falls[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    crossover_phase = phase[k] + (phase[k + 1] - phase[k]) * fraction
    margin = 180 + crossover_phase
    print(f"plots.py: loop crossover {crossover / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

    figure, (magnitude_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    magnitude_axis.semilogx(frequency, magnitude_db, color="tab:blue", label="loop gain |T|")
    magnitude_axis.semilogx(frequency, closed_db, color="tab:orange",
                            label="closed loop |OUT/vin|, normalised to 1 kHz")
    magnitude_axis.axhline(0, color="0.3", lw=0.6)
    magnitude_axis.axvline(crossover, color="0.3", lw=0.6, ls="--")
    magnitude_axis.plot([crossover], [0], "ko", ms=4)
    magnitude_axis.annotate(f"crossover {crossover / 1e6:.2f} MHz", (crossover, 0),
                            xytext=(8, 8), textcoords="offset points", fontsize=8)
    magnitude_axis.set_ylabel("magnitude (dB)")
    magnitude_axis.set_title("velsense loop gain, vin = 0 (extracted core, tt)")
    magnitude_axis.legend(loc="lower left", fontsize=8)

    phase_axis.semilogx(frequency, phase, color="tab:blue")
    phase_axis.axhline(-180, color="0.3", lw=0.6)
    phase_axis.axvline(crossover, color="0.3", lw=0.6, ls="--")
    phase_axis.annotate("", xy=(crossover, -180), xytext=(crossover, crossover_phase),
                        arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    phase_axis.annotate(f"phase margin {margin:.1f}°", (crossover, (crossover_phase - 180) / 2),
                        xytext=(8, 0), textcoords="offset points", fontsize=8, color="tab:red",
                        va="center")
    # Cut the phase axis at -360 deg because the far poles above 100 MHz would flatten the crossover
    phase_axis.set_ylim(-360, 20)
    phase_axis.set_yticks(range(-360, 1, 90))
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(frequency[0], frequency[-1])
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", lw=0.4, alpha=0.5)

    footnote(figure, "Extracted core, bench loop, corner tt, vin = 0. "
                     "T by double injection at OUT, closed loop from the shunt.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out_dir / "loop.png")


def plot_wake_corners(root, out_dir):
    figure, (out_axis, error_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), gridspec_kw={"height_ratios": [3, 2]})

    for corner in CORNERS:
        time, out, _, final, _ = read_wake(wake_file(root, corner, -0.06))
        shown = (time >= -BEFORE_EN) & (time <= AFTER_EN)
        microseconds = time[shown] * 1e6
        line, = out_axis.plot(microseconds, out[shown], lw=1.2, label=f"{corner} (final {final:.4f} V)")
        error = (out[shown] - final) * 1e3
        error_axis.plot(microseconds, error, lw=1.2, color=line.get_color())

    error_axis.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.2, lw=0, label="±1 mV band")
    error_axis.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)
    error_axis.legend(loc="lower right", fontsize=8)

    out_axis.set_ylabel("OUT (V)")
    out_axis.set_title("velsense wake at five corners, vin = −60 mV (extracted core)")
    out_axis.legend(loc="upper right", fontsize=8)
    error_axis.set_ylabel("OUT − final (mV)")
    error_axis.set_xlabel("time from EN rising (µs)")
    error_axis.set_xlim(-BEFORE_EN * 1e6, AFTER_EN * 1e6)
    for axis in (out_axis, error_axis):
        axis.grid(True, lw=0.4, alpha=0.6)

    footnote(figure, f"Extracted core, bench wake, corners {', '.join(CORNERS)}. "
                     f"Error panel zoomed to ±{ERROR_SPAN_MV:g} mV, final value at the end of each run.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out_dir / "wake_corners.png")


def model_file(root, sign, view):
    return root / "velsense.sim.model" / "spec" / "model" / "tt" / f"wake_{sign}" / f"wake_{view}.txt"


def plot_model(root, out_dir):
    figure, (out_axis, error_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), gridspec_kw={"height_ratios": [3, 2]})
    colors = {"pos": "tab:red", "neg": "tab:blue"}
    styles = {"transistors": "-", "model": "--"}

    for sign, vin in (("pos", 0.06), ("neg", -0.06)):
        for view in ("transistors", "model"):
            time, out, _, final, _ = read_wake(model_file(root, sign, view))
            shown = (time >= -BEFORE_EN) & (time <= AFTER_EN)
            microseconds = time[shown] * 1e6
            label = f"{view}, vin = {vin * 1e3:+.0f} mV"
            out_axis.plot(microseconds, out[shown], color=colors[sign], ls=styles[view], label=label)
            error_axis.plot(microseconds, (out[shown] - final) * 1e3, color=colors[sign], ls=styles[view])

    error_axis.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.2, lw=0, label="±1 mV band")
    error_axis.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)
    error_axis.legend(loc="lower right", fontsize=8)

    out_axis.set_ylabel("OUT (V)")
    out_axis.set_title("velsense wake, Verilog-A model against the extracted transistors (tt)")
    out_axis.legend(loc="center right", fontsize=8)
    error_axis.set_ylabel("OUT − final (mV)")
    error_axis.set_xlabel("time from EN rising (µs)")
    error_axis.set_xlim(-BEFORE_EN * 1e6, AFTER_EN * 1e6)
    for axis in (out_axis, error_axis):
        axis.grid(True, lw=0.4, alpha=0.6)

    footnote(figure, "Model and extracted core side by side in the model bench's wake deck, corner tt. "
                     f"Error panel zoomed to ±{ERROR_SPAN_MV:g} mV, final value at the end of each run.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out_dir / "model_wake.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the velsense datasheet plots from sign-off runs.")
    parser.add_argument("runs", nargs="?", type=Path, default=REPOSITORY / "build" / "signoff",
                        help="folder that holds velsense.sim.wake, velsense.sim.loop and velsense.sim.model (default build/signoff)")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "doc" / "img",
                        help="folder for the PNGs (default doc/img)")
    arguments = parser.parse_args()

    if not arguments.runs.is_dir():
        raise PlotError(f"no run folder {arguments.runs}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    print(f"plots.py: runs from {arguments.runs}, PNGs to {arguments.out}")

    plot_wake(arguments.runs, arguments.out)
    plot_loop(arguments.runs, arguments.out)
    plot_wake_corners(arguments.runs, arguments.out)
    plot_model(arguments.runs, arguments.out)
    print("plots.py: done")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots.py: error: {error}")
