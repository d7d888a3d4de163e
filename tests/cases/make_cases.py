#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_cases.py   Writes the records in tests/cases
# ------------------------------------------------------------------
"""Type out the CSV records that the lin and enob tests read. The outputs are committed."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
LSB = 0.6 / 272
LSB12 = 0.6 / 4368


def ramp(errors=None, gain=1.0):
    errors = errors or {}
    return [(code, 0.2 + gain * (code + errors.get(code, 0.0)) * LSB) for code in range(256)]


def ramp12(errors=None, codes=None):
    errors = errors or {}
    codes = range(4096) if codes is None else codes
    return [(code, 0.2 + (code + errors.get(code, 0.0)) * LSB12) for code in codes]


def carries():
    codes = {0, 4095} | {1 << bit for bit in range(12)}
    for group in range(1, 256):
        codes |= {16 * group - 1, 16 * group}
    return sorted(codes)


def inverted(rows):
    levels = [level for _, level in rows]
    return [(code, levels[-1 - code]) for code in range(len(levels))]


def write(name, header, rows, cut=None):
    lines = [header] + [f"{index},{value:.12g}" for index, value in rows]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text[:cut] if cut else text)


def sine(harmonic=0.0, bits=None, points=1024, cycles=31):
    rows = []
    for sample in range(points):
        phase = 2 * math.pi * cycles * sample / points
        value = math.sin(phase) + harmonic * math.sin(3 * phase)
        if bits:
            half = 2 ** (bits - 1)
            value = (math.floor(value * (half - 0.5) + half) - half + 0.5) / (half - 0.5)
        rows.append((sample, 0.48 + 0.28 * value))
    return rows


if __name__ == "__main__":
    header = "code,out_v"
    write("ramp_ideal.csv", header, ramp())
    write("ramp_code100_up.csv", header, ramp({100: 1.0}))
    write("ramp_code100_up_descending.csv", header, ramp({100: 1.0})[::-1])
    write("ramp_worst_late.csv", header, ramp({40: 0.3, 200: -0.6}))
    write("ramp_worst_early.csv", header, ramp({40: -0.6, 200: 0.3}))
    write("ramp_double_gain.csv", header, ramp(gain=2.0))
    write("ramp_inverted.csv", header, inverted(ramp()))
    write("ramp_truncated.csv", header, ramp(), cut=2000)
    garbled = ramp()
    write("ramp_garbled.csv", header, garbled[:50] + [(50, float("nan"))] + garbled[51:])
    write("ramp12_ideal.csv", header, ramp12())
    write("ramp12_code2048_up.csv", header, ramp12({2048: 1.0}))
    write("ramp12_code2048_up_descending.csv", header, ramp12({2048: 1.0})[::-1])
    write("ramp12_truncated.csv", header, ramp12(), cut=40000)
    write("ramp12_carries_code2048_up.csv", header, ramp12({2048: 1.0}, carries()))
    write("ramp12_carries_short.csv", header, ramp12(codes=carries()[:-3]))
    write("sine_8bit.csv", "sample,out_v", sine(bits=8))
    write("sine_third_harmonic.csv", "sample,out_v", sine(harmonic=0.01))
    write("sine_third_harmonic_reversed.csv", "sample,out_v", sine(harmonic=0.01)[::-1])
    write("sine_truncated.csv", "sample,out_v", sine(), cut=9000)
