#!/usr/bin/env python3
"""End-point code error and missing codes of a 6-bit staircase record."""

import argparse
import math
import sys

CODES = 64


def code_centre(code):
    return code - (CODES - 1) / 2


def read_record(path):
    pairs = []
    with open(path) as record:
        for number, line in enumerate(record, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                x, code = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
            pairs.append((x, code))
    return pairs


def check_record(pairs):
    if len(pairs) != CODES:
        raise ValueError(f"expected {CODES} conversions, got {len(pairs)}")
    for x, code in pairs:
        if not (math.isfinite(x) and math.isfinite(code)):
            raise ValueError(f"non-finite value in ({x}, {code})")
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"code {code} is not an integer in 0..{CODES - 1}")
    inputs = sorted(x for x, _ in pairs)
    for index, x in enumerate(inputs):
        if abs(x - code_centre(index)) > 1e-6:
            raise ValueError(f"input {x} LSB is not the centre of code {index}")


def end_point_error(pairs):
    """Largest distance in LSB between a code and the line through the end points."""
    check_record(pairs)
    ordered = sorted(pairs)
    (x_low, code_low), (x_high, code_high) = ordered[0], ordered[-1]
    slope = (code_high - code_low) / (x_high - x_low)
    # A reversed transfer fits its own end points perfectly, so it is refused here.
    if slope <= 0:
        raise ValueError(f"codes do not rise with the input ({code_low:g} to {code_high:g})")
    return max(abs(code - (code_low + slope * (x - x_low))) for x, code in ordered)


def missing_codes(pairs):
    check_record(pairs)
    return CODES - len({int(code) for _, code in pairs})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="two columns: input in LSB, output code")
    args = parser.parse_args(argv)
    try:
        pairs = read_record(args.record)
        error = end_point_error(pairs)
        missing = missing_codes(pairs)
    except (OSError, ValueError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {error:.4f}")
    print(f"missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
