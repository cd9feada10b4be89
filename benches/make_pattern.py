#!/usr/bin/env python3
"""Print the pol PWL source of the pattern bench: PRBS-7 (x^7 + x^6 + 1), seed 0x5b, 32 bits."""
import sys

PERIOD_NS = 20.0
FIRST_EDGE_NS = 0.2
HIGH_NS = 10.0
EDGE_NS = 0.05


def prbs7(seed, count):
    state = seed & 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(bits):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        change = FIRST_EDGE_NS + (index - 1) * PERIOD_NS + HIGH_NS + 1.0
        if bits[index] != bits[index - 1]:
            points.append((change, bits[index - 1]))
            points.append((change + EDGE_NS, bits[index]))
    text = " ".join(f"{t:.2f}n {{{'vdd' if b else '0'}}}" for t, b in points)
    return f"vpol pol_src 0 pwl({text})"


if __name__ == "__main__":
    bits = prbs7(0x5B, 32)
    sys.stdout.write("* bits " + "".join(str(b) for b in bits) + "\n" + pwl(bits) + "\n")
