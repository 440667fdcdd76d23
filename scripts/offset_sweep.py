#!/usr/bin/env python3
"""Raw offset and trim step of a slice_offset sweep, one line a corner."""

import argparse
import math
import re
import sys
from pathlib import Path

STEPS_EACH_WAY = 32
FIGURES = ("raw_error_0_mv", "raw_offset_mv", "residual_offset_mv", "dac_step_mv", "trim_code")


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


def summary(runs):
    """rms raw error at 0 LSB, worst raw offset and residual, least trim step, and the
    trim range of the least step over that rms, from a list of parsed runs."""
    if len(runs) < 2:
        raise ValueError("a sweep needs two runs or more")
    raw = [run["raw_error_0_mv"] for run in runs]
    rms = math.sqrt(sum(value * value for value in raw) / len(raw))
    least_step = min(run["dac_step_mv"] for run in runs)
    return {
        "runs": len(runs),
        "raw_rms_mv": rms,
        "raw_worst_mv": max((run["raw_offset_mv"] for run in runs), key=abs),
        "residual_worst_mv": max((run["residual_offset_mv"] for run in runs), key=abs),
        "step_least_mv": least_step,
        "step_mean_mv": sum(run["dac_step_mv"] for run in runs) / len(runs),
        "railed": sum(run["trim_code"] in (0, 63) for run in runs),
        "range_sigma": STEPS_EACH_WAY * least_step / rms if rms else math.inf,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec/slice_offset folder of a signoff sim run")
    args = parser.parse_args()
    corners = {}
    for log in sorted(Path(args.folder).glob("*_sample_*/command.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        try:
            corners.setdefault(corner, []).append(parse(log.read_text()))
        except ValueError as problem:
            sys.exit(f"offset_sweep: {log}: {problem}")
    if not corners:
        sys.exit(f"offset_sweep: no slice_offset runs under {args.folder}")
    print("| Corner | Runs | Raw error at 0 LSB, rms | Worst raw offset | Worst residual | Trim step, mean (least) | Trim range over the rms | Railed trims |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, runs in corners.items():
        try:
            s = summary(runs)
        except ValueError as problem:
            sys.exit(f"offset_sweep: {corner}: {problem}")
        print(f"| {corner} | {s['runs']} | {s['raw_rms_mv']:.2f} mV | {s['raw_worst_mv']:+.2f} mV | {s['residual_worst_mv']:+.2f} mV | "
              f"{s['step_mean_mv']:.3f} mV ({s['step_least_mv']:.3f} mV) | {s['range_sigma']:.1f} sigma | {s['railed']} |")


if __name__ == "__main__":
    main()
