#!/usr/bin/env python3
# Known-answer cases

import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
MAKER = "written by tests/cases/make_cases.py"


def write_case(name, title, header, rows):
    lines = [f"# {title}, {MAKER}", " " + " ".join(f"{column:<18}" for column in header).rstrip()]
    for row in rows:
        lines.append("".join(f" {value:.12e}" for value in row))
    (FOLDER / name).write_text("\n".join(lines) + "\n")
    print(f"make_cases.py: wrote {name} ({len(rows)} rows)")


def polynomial(coefficients, s):
    value = 0j
    for coefficient in coefficients:
        value = value * s + coefficient
    return value


def multiply(first, second):
    product = [0.0] * (len(first) + len(second) - 1)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            product[i + j] += a * b
    return product


def pair(natural, q):
    return [1.0, natural / q, natural * natural]


def log_grid(low_decade, high_decade, per_decade):
    count = (high_decade - low_decade) * per_decade
    return [10.0 ** (low_decade + k / per_decade) for k in range(count + 1)]


# Write T(jf) with s = jf, roots and frequencies in Hz
def write_response(name, title, numerator, denominator):
    rows = []
    for frequency in log_grid(3, 9, 40):
        s = 1j * frequency
        value = polynomial(numerator, s) / polynomial(denominator, s)
        rows.append((frequency, value.real, value.imag))
    write_case(name, title, ["frequency", "re", "im"], rows)


# Loop with given closed-loop pairs: T = N / (C - N), where C is their product
# N is k times the zero pair over its DC value, with k set for a DC loop gain.
def write_closed_loop(name, title, pairs, loop_gain, zero_pair=None):
    characteristic = [1.0]
    for natural, q in pairs:
        characteristic = multiply(characteristic, pair(natural, q))
    scale = characteristic[-1] * loop_gain / (1.0 + loop_gain)
    numerator = [scale]
    if zero_pair is not None:
        natural, q = zero_pair
        numerator = [scale * value / natural ** 2 for value in pair(natural, q)]
    padding = [0.0] * (len(characteristic) - len(numerator))
    denominator = [c - n for c, n in zip(characteristic, padding + numerator)]
    write_response(name, title, numerator, denominator)


# Write the two-pole loops
for crossover, label in ((1e6, "pm45"), (2e6, "pm27")):
    first, second = 1e3, 1e6
    gain = math.sqrt((1 + (crossover / first) ** 2) * (1 + (crossover / second) ** 2))
    denominator = multiply([1.0 / first, 1.0], [1.0 / second, 1.0])
    write_response(f"polezero_{label}.txt",
                   f"Loop gain T = A/((1+s/p1)(1+s/p2)), p1 = 1 kHz, p2 = 1 MHz, A = {gain:.10g} "
                   f"so that |T| = 1 at {crossover / 1e6:g} MHz",
                   [gain], denominator)

# Write the loops with two closed-loop pairs, and one with a doublet
write_closed_loop("polezero_pairs_high_q_low.txt",
                  "Loop gain whose closed loop has pairs at 1 MHz, Q 1.5 and 1.6 MHz, Q 0.7, DC loop gain 1000",
                  [(1e6, 1.5), (1.6e6, 0.7)], 1000.0)
write_closed_loop("polezero_pairs_high_q_high.txt",
                  "Loop gain whose closed loop has pairs at 1 MHz, Q 0.7 and 1.6 MHz, Q 1.5, DC loop gain 1000",
                  [(1e6, 0.7), (1.6e6, 1.5)], 1000.0)
write_closed_loop("polezero_doublet.txt",
                  "Loop gain whose closed loop has pairs at 1 MHz, Q 0.6 and 300 kHz, Q 3, with a zero pair "
                  "at 310 kHz, Q 3, DC loop gain 1000",
                  [(1e6, 0.6), (3e5, 3.0)], 1000.0, zero_pair=(3.1e5, 3.0))

# Write the operating point, which feeds only the printed hand table
op_values = {
    "gm_m1": 6e-4, "gm_m2": 6e-4, "gm_m3": 4e-4, "gm_m4": 4e-4, "gm_m6": 3e-3, "gm_m7": 2e-3,
    "gds_m2": 4e-6, "gds_m4": 3e-6, "gds_m6": 2e-5, "gds_m7": 2e-5,
    "cgg_m1": 2e-13, "cgg_m2": 2e-13, "cgg_m3": 1e-13, "cgg_m4": 1e-13, "cgg_m6": 8e-13,
    "gate_m6": 1e-12, "cgd_m6": 5e-14, "c_o1": 1.2e-12, "c_out": 2e-12, "c_mir": 3e-13, "c_vn": 2e-13,
    "cc": 3e-12, "rz": 2e3, "r_unit": 2e4, "r_adc": 300.0, "c_adc": 1e-11, "gm_di": 2e-4, "c_pbias": 1e-12,
}
text = [f"# Operating point of round values for the pole-zero tests, which feed only the hand table, {MAKER}"]
text += [f"{name} = {value:g}" for name, value in op_values.items()]
(FOLDER / "polezero_op.txt").write_text("\n".join(text) + "\n")
print("make_cases.py: wrote polezero_op.txt")


# Write a loop from straight lines in dB and degrees against log10 f
# Every corner lies on the grid of 10 points a decade, so the lines between
# grid points are exact and so is the interpolation of the crossings.
def write_loop(name, title, corners):
    rows = []
    for k in range(10, 91):
        decade = k / 10
        for (x0, db0, phase0), (x1, db1, phase1) in zip(corners, corners[1:]):
            if x0 <= decade <= x1:
                fraction = (decade - x0) / (x1 - x0)
                db = db0 + fraction * (db1 - db0)
                phase = math.radians(phase0 + fraction * (phase1 - phase0))
                break
        magnitude = 10.0 ** (db / 20)
        rows.append((10.0 ** decade, magnitude * math.cos(phase), magnitude * math.sin(phase), 9.0))
    write_case(name, title, ["frequency", "tre", "tim", "hmag"], rows)


levels = [81, 1, -1, -1, 6, 1, -1, -49]
decades = [1.0, 5.0, 5.1, 5.5, 6.0, 6.5, 6.6, 9.0]
write_loop("loop_two_crossings_worst_low.txt",
           "Loop gain falling through 1 at 10^5.05 Hz with 35 deg of margin and at 10^6.55 Hz with 70 deg, "
           "closed loop held at 9",
           list(zip(decades, levels, [-5, -140, -150, -140, -120, -105, -115, -200])))
write_loop("loop_two_crossings_worst_high.txt",
           "Loop gain falling through 1 at 10^5.05 Hz with 70 deg of margin and at 10^6.55 Hz with 35 deg, "
           "closed loop held at 9",
           list(zip(decades, levels, [-5, -105, -115, -130, -140, -140, -150, -200])))


# Write a wake from straight lines between the given times
def write_wake(name, title, signals, end):
    times = sorted({time for points in signals.values() for time, _ in points} | {0.0, end})
    rows = []
    for time in times:
        row = [time]
        for column in ("out", "vref", "en", "pbias", "idd", "run"):
            points = signals[column]
            value = points[-1][1]
            if time <= points[0][0]:
                value = points[0][1]
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= time <= t1:
                    value = v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
                    break
            row.append(value)
        rows.append(row)
    write_case(name, title, ["time", "out", "vref", "en", "pbias", "idd", "run"], rows)


# EN crosses 0.9 V at 1.001 us
t_en = 1.001e-6
write_wake("settle_late_step.txt",
           "Wake with EN at 1.001 us, OUT rising 1 mV/ns to VREF + 480 mV and stepping 3 mV more over "
           "30 ns from EN + 9 us, PBIAS falling 1.1 V in 220 ns, RUN rising 200 to 210 ns after EN",
           {
               "out": [(t_en, 0.9), (t_en + 480e-9, 1.38), (t_en + 9e-6, 1.38), (t_en + 9.03e-6, 1.383)],
               "vref": [(0.0, 0.9)],
               "en": [(1.0e-6, 0.0), (t_en, 0.9), (1.002e-6, 1.8)],
               "pbias": [(t_en, 1.8), (t_en + 220e-9, 0.7)],
               "idd": [(t_en, -50e-9), (t_en + 20e-9, -1.01e-3), (t_en + 100e-9, -210e-6)],
               "run": [(t_en + 200e-9, 0.0), (t_en + 210e-9, 1.8)],
           }, t_en + 14e-6)

# EN and RUN of a previous wake fall before EN rises again at 3.001 us
t_en = 3.001e-6
write_wake("settle_second_wake.txt",
           "Second wake with EN at 3.001 us after one that ends at 0.5 us, OUT falling 1 mV/ns to "
           "VREF - 480 mV, PBIAS falling 1.1 V in 440 ns, RUN rising at 0.205 us and again 340 to 350 ns after EN",
           {
               "out": [(t_en, 0.9), (t_en + 480e-9, 0.42)],
               "vref": [(0.0, 0.9)],
               "en": [(0.0, 1.8), (0.5e-6, 1.8), (0.502e-6, 0.0), (3.0e-6, 0.0), (t_en, 0.9), (3.002e-6, 1.8)],
               "pbias": [(0.0, 0.7), (0.5e-6, 0.7), (0.6e-6, 1.8), (t_en, 1.8), (t_en + 440e-9, 0.7)],
               "idd": [(0.0, -210e-6), (0.02e-6, -1.5e-3), (0.1e-6, -210e-6), (0.502e-6, -50e-9),
                       (t_en, -50e-9), (t_en + 20e-9, -1.01e-3), (t_en + 100e-9, -210e-6)],
               "run": [(0.2e-6, 0.0), (0.21e-6, 1.8), (0.506e-6, 1.8), (0.508e-6, 0.0),
                       (t_en + 340e-9, 0.0), (t_en + 350e-9, 1.8)],
           }, t_en + 13e-6)
