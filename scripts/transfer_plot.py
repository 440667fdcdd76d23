#!/usr/bin/env python3
"""Print the codes of an adc staircase and plot its transfer curve as a PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from linearity import CODES, end_point_error, missing_codes  # noqa: E402


def read_staircase(path):
    """(input in LSB, code) pairs from the adc bench's staircase.txt, sorted by input."""
    pairs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'input code', got {line!r}")
        value, code = float(words[0]), int(words[1])
        if not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {code} outside 0..{CODES - 1}")
        pairs.append((value, code))
    if not pairs:
        raise ValueError(f"{path} holds no conversion")
    return sorted(pairs)


def plot(pairs, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs = np.array([value for value, _ in pairs])
    codes = np.array([code for _, code in pairs])
    ideal = inputs + (CODES - 1) / 2
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.step(inputs, codes, where="mid", color="black", linewidth=1)
    upper.plot(inputs, ideal, color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylabel("output code")
    upper.set_title(title, fontsize=10)
    lower.plot(inputs, codes - ideal, "o", markersize=2.5, color="black")
    lower.axhline(0, color="grey", linewidth=0.6)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (LSB of 12.5 mV)")
    lower.set_ylim(-2.5, 2.5)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("staircase", help="staircase.txt written by benches/adc/run.py")
    parser.add_argument("--png", help="where to write the transfer curve")
    parser.add_argument("--title", default="Ancsub transfer curve")
    args = parser.parse_args()
    try:
        pairs = read_staircase(args.staircase)
    except (OSError, ValueError) as problem:
        sys.exit(f"transfer_plot: {problem}")
    for value, code in pairs:
        print(f"{value:+6.1f} LSB  code {code:2d}")
    print(f"code error (end-point fit): {end_point_error(pairs):.2f} LSB, missing codes: {missing_codes(pairs)}")
    if args.png:
        plot(pairs, args.title, args.png)
        print(f"transfer curve: {args.png}")


if __name__ == "__main__":
    main()
