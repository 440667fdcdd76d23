#!/usr/bin/env python3
"""Raw offset, trim step and gain error of a slice_offset sweep, one line a corner,
and the raw offsets, trims and residuals of the coarse slices."""

import argparse
import math
import re
import sys
from pathlib import Path

STEPS_EACH_WAY = 32
LSB_MV = 12.5
GAIN_THRESHOLD_LSB = 33
# coarse trim DAC: 32 steps of 1.9 mV either way at tt (design/trimdac.sp), not measured
COARSE_RANGE_MV = 60.8
COARSE_SLICES = ("c0", "c1", "c2")
RESIDUAL_LIMIT_MV = 3.125
FIGURES = ("raw_error_0_mv", "residual_error_0_mv", "residual_error_33_mv", "raw_offset_mv", "residual_offset_mv",
           "dac_step_mv", "trim_code")


def parse(text):
    """The figures of one slice_offset run from its printed 'name = value' lines."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not match:
            raise ValueError(f"{name} is missing")
        value = float(match[1])
        if not math.isfinite(value):
            raise ValueError(f"{name} is {match[1]}")
        found[name] = value
    return found


def parse_coarse(text):
    """Each coarse slice's raw error, residual error and trim code from one run."""
    found = {}
    for name in COARSE_SLICES:
        values = {}
        for figure in ("coarse_raw_error", "coarse_residual_error", "coarse_trim_code"):
            key = f"{figure}_{name}" + ("_mv" if figure != "coarse_trim_code" else "")
            match = re.search(rf"(?m)^{key} = (\S+)$", text)
            if not match:
                raise ValueError(f"{key} is missing")
            value = float(match[1])
            if not math.isfinite(value):
                raise ValueError(f"{key} is {match[1]}")
            values[figure] = value
        found[name] = values
    return found


def coarse_summary(runs):
    """rms raw error about zero over every coarse slice of every run, the worst raw
    error and residual, the railed trims, and the trim range over that rms."""
    slices = [values for run in runs for values in run.values()]
    if len(slices) < 2:
        raise ValueError("a sweep needs two coarse slices or more")
    raw = [values["coarse_raw_error"] for values in slices]
    rms = math.sqrt(sum(value * value for value in raw) / len(raw))
    return {
        "slices": len(slices),
        "raw_rms_mv": rms,
        "raw_worst_mv": max(raw, key=abs),
        "residual_worst_mv": max((values["coarse_residual_error"] for values in slices), key=abs),
        "railed": sum(values["coarse_trim_code"] in (0, 63) for values in slices),
        "residual_over": sum(abs(values["coarse_residual_error"]) > RESIDUAL_LIMIT_MV for values in slices),
        "range_sigma": COARSE_RANGE_MV / rms if rms else math.inf,
    }


def gain_error_percent(run):
    """Signal-to-reference gain error of one run, from the slope of the trimmed residual
    between 0 LSB and 33 LSB. Positive when the reference path has the higher gain."""
    slope = (run["residual_error_33_mv"] - run["residual_error_0_mv"]) / (GAIN_THRESHOLD_LSB * LSB_MV)
    return 100 * slope


def summary(runs):
    """rms raw error at 0 LSB, worst raw offset and residual, least trim step, the
    trim range of the least step over that rms, and the rms gain error with three
    times it, from a list of parsed runs. Both rms are taken about zero, so a
    systematic part counts as well."""
    if len(runs) < 2:
        raise ValueError("a sweep needs two runs or more")
    raw = [run["raw_error_0_mv"] for run in runs]
    rms = math.sqrt(sum(value * value for value in raw) / len(raw))
    least_step = min(run["dac_step_mv"] for run in runs)
    gains = [gain_error_percent(run) for run in runs]
    gain_rms = math.sqrt(sum(value * value for value in gains) / len(gains))
    return {
        "runs": len(runs),
        "raw_rms_mv": rms,
        "raw_worst_mv": max((run["raw_offset_mv"] for run in runs), key=abs),
        "residual_worst_mv": max((run["residual_offset_mv"] for run in runs), key=abs),
        "step_least_mv": least_step,
        "step_mean_mv": sum(run["dac_step_mv"] for run in runs) / len(runs),
        "railed": sum(run["trim_code"] in (0, 63) for run in runs),
        "range_sigma": STEPS_EACH_WAY * least_step / rms if rms else math.inf,
        "gain_rms_percent": gain_rms,
        "gain_3sigma_percent": 3 * gain_rms,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec/slice_offset folder of a signoff sim run")
    args = parser.parse_args()
    corners, coarse = {}, {}
    for folder in sorted(Path(args.folder).glob("*_sample_*")):
        log = folder / "command.log"
        corner = folder.name.rsplit("_sample_", 1)[0]
        try:
            text = log.read_text()
            corners.setdefault(corner, []).append(parse(text))
            coarse.setdefault(corner, []).append(parse_coarse(text))
        except (OSError, ValueError) as problem:
            sys.exit(f"offset_sweep: {log}: {problem}")
    if not corners:
        sys.exit(f"offset_sweep: no slice_offset runs under {args.folder}")
    print_table(corners, summary, "| Corner | Runs | Raw error at 0 LSB, rms | Worst raw offset | Worst residual | "
                "Trim step, mean (least) | Trim range over the rms | Railed trims | Gain error, rms | Gain error, 3 sigma |",
                lambda s: f"{s['runs']} | {s['raw_rms_mv']:.2f} mV | {s['raw_worst_mv']:+.2f} mV | "
                f"{s['residual_worst_mv']:+.2f} mV | {s['step_mean_mv']:.3f} mV ({s['step_least_mv']:.3f} mV) | "
                f"{s['range_sigma']:.1f} sigma | {s['railed']} | {s['gain_rms_percent']:.3f} % | "
                f"{s['gain_3sigma_percent']:.3f} % |")
    print()
    print_table(coarse, coarse_summary, "| Corner | Coarse slices | Raw error, rms | Worst raw error | "
                f"Trim range (+-{COARSE_RANGE_MV:g} mV) over the rms | Railed trims | Worst residual | "
                f"Residuals beyond {RESIDUAL_LIMIT_MV:g} mV |",
                lambda s: f"{s['slices']} | {s['raw_rms_mv']:.2f} mV | {s['raw_worst_mv']:+.2f} mV | "
                f"{s['range_sigma']:.1f} sigma | {s['railed']} | {s['residual_worst_mv']:+.2f} mV | {s['residual_over']} |")


def print_table(groups, summarize, header, cells):
    """One markdown row a corner: summarize(runs) gives the figures, cells(figures) the row after the corner."""
    print(header)
    print("|" + "---|" * header.count(" | ") + "---|")
    for corner, runs in groups.items():
        try:
            figures = summarize(runs)
        except ValueError as problem:
            sys.exit(f"offset_sweep: {corner}: {problem}")
        print(f"| {corner} | {cells(figures)}")


if __name__ == "__main__":
    main()
