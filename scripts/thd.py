#!/usr/bin/env python3
"""THD of a coherently sampled sine, from the th_thd bench or any sample file."""

import argparse
import math
import os
import sys

import numpy as np

HARMONICS = range(2, 10)
LEAKAGE_LIMIT_DBC = -40.0
BENCH_FILE = "th_thd_samples.txt"
BENCH_SAMPLES = 64
BENCH_CYCLES = 31
BENCH_LIMIT_V = 1.0


class RecordError(ValueError):
    pass


def read_columns(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise RecordError(f"{path} holds no samples")

    names = lines[0]
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise RecordError(f"{path}: rows do not match the header {names}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: non-numeric sample: {error}") from error
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite sample")
    return {name: table[:, index] for index, name in enumerate(names)}


def harmonic_bin(harmonic, fundamental, length):
    folded = (harmonic * fundamental) % length
    return min(folded, length - folded)


def thd_dbc(samples, cycles=None):
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 16:
        raise RecordError(f"record of {length} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise RecordError("non-finite sample")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    if cycles is not None and fundamental != cycles:
        raise RecordError(f"fundamental in bin {fundamental}, expected {cycles}")
    if fundamental == 0 or power[fundamental] == 0.0:
        raise RecordError("no signal in the record")
    if math.gcd(fundamental, length) != 1:
        raise RecordError(f"{fundamental} cycles in {length} samples repeat the same phases")

    # a coherent record keeps the bins beside the fundamental empty
    harmonic_bins = {harmonic_bin(h, fundamental, length) for h in HARMONICS}
    for neighbour in (fundamental - 1, fundamental + 1):
        if 0 < neighbour < len(power) and neighbour not in harmonic_bins:
            if power[neighbour] > power[fundamental] * 10 ** (LEAKAGE_LIMIT_DBC / 10):
                raise RecordError("record is not coherent (leakage beside the fundamental)")

    distortion = sum(power[index] for index in harmonic_bins)
    if distortion == 0.0:
        return -300.0
    return 10 * math.log10(distortion / power[fundamental])


def bench(folder):
    columns = read_columns(os.path.join(folder, BENCH_FILE))
    for name in ("hold", "coarse", "fine", "swapped"):
        if name not in columns:
            raise RecordError(f"{BENCH_FILE} has no column {name}")
    if len(columns["hold"]) != BENCH_SAMPLES:
        raise RecordError(f"{len(columns['hold'])} samples, expected {BENCH_SAMPLES}")
    for name in ("hold", "coarse", "fine"):
        if np.max(np.abs(columns[name])) > BENCH_LIMIT_V:
            raise RecordError(f"{name} leaves the +-{BENCH_LIMIT_V} V range of a differential sample")

    # the swap folds the fine lines, so restore the sign before the spectrum
    swapped = columns["swapped"]
    if not np.all((swapped == 0) | (swapped == 1)):
        raise RecordError("swapped column is not 0 or 1")
    unfolded = columns["fine"] * (1 - 2 * swapped)

    results = {
        "hold": thd_dbc(columns["hold"], BENCH_CYCLES),
        "coarse read": thd_dbc(columns["coarse"], BENCH_CYCLES),
        "fine read": thd_dbc(unfolded, BENCH_CYCLES),
    }
    for name, value in results.items():
        print(f"{name}: THD {value:.2f} dBc")
    print(f"thd_dbc = {max(results['coarse read'], results['fine read']):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true", help="read the th_thd samples in $SIGNOFF_DIR")
    parser.add_argument("file", nargs="?", help="sample file with a header line")
    parser.add_argument("--column", help="column to analyse (default: the last)")
    parser.add_argument("--cycles", type=int, help="expected cycles in the record")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise RecordError("SIGNOFF_DIR is not set")
            bench(folder)
        else:
            if not args.file:
                parser.error("give a sample file or --bench")
            columns = read_columns(args.file)
            name = args.column or list(columns)[-1]
            if name not in columns:
                raise RecordError(f"no column {name}")
            print(f"thd_dbc = {thd_dbc(columns[name], args.cycles):.2f}")
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
