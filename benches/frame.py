#!/usr/bin/env python3
"""Frame stimulus

Half-bit pattern of a homingwake frame and the carrier envelope that the
benches feed to the tank.
"""
import argparse

HALF_BIT = 125e-6
PREAMBLE = [0, 1, 0, 1]
# sync: 375 us carrier off, then 375 us carrier on
SYNC = [0, 0, 0, 1, 1, 1]
EDGE = 1e-6


def bit_halves(bit):
    # a 1 is carrier off then on, a 0 is on then off
    return [0, 1] if bit else [1, 0]


def payload_bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def frame_halves(payload, sync=True):
    halves = []
    for bit in PREAMBLE if sync else []:
        halves += bit_halves(bit)
    if sync:
        halves += SYNC
    for bit in payload:
        halves += bit_halves(bit)
    return halves


def runs(halves, start, half_bit=HALF_BIT):
    """Return (level, t_begin, t_end) for each run of equal half-bits."""
    result = []
    begin = 0
    for index in range(1, len(halves) + 1):
        if index == len(halves) or halves[index] != halves[begin]:
            result.append((halves[begin], start + begin * half_bit, start + index * half_bit))
            begin = index
    return result


def pwl(halves, start, half_bit=HALF_BIT):
    points = ["0 0"]
    level = 0
    for index, value in enumerate(halves + [0]):
        if value != level:
            edge = start + index * half_bit
            points.append(f"{(edge - EDGE / 2) * 1e6:.1f}u {level} {(edge + EDGE / 2) * 1e6:.1f}u {value}")
            level = value
    return " ".join(points)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("payload", help="payload value, e.g. 0xB4")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--start", type=float, default=300e-6, help="frame start in seconds")
    parser.add_argument("--burst", action="store_true", help="payload alone, no preamble or sync")
    parser.add_argument("--half-bit", type=float, default=HALF_BIT, help="half-bit length in seconds")
    args = parser.parse_args()
    bits = payload_bits(int(args.payload, 0), args.bits)
    print(pwl(frame_halves(bits, sync=not args.burst), args.start, args.half_bit))


if __name__ == "__main__":
    main()
