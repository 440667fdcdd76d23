"""coarse_reach: the coarse trims against offsets before trim of +-57 mV.

The three coarse slices as they sit in the converter (scripts/coarsesim.py),
without mismatch, with +57 mV planted in series with the input of c1 and -57 mV
with that of c0, present in calibration and conversion alike; c2 carries its
own offset only. 57 mV is the largest coarse offset before trim met at ff_hot
(a mismatch sample of a coarse slice deck, schematic, with the earlier clock
generator). For each slice it prints the offset before trim (code 32), the trip
points at codes 0 and 63 less the threshold, the code that the search finds
with CAL high and the residual offset at that code."""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from coarsesim import CoarseSim  # noqa: E402
from coarsetrim import RAW_SEARCH, RESIDUAL_SEARCH, reach_margins, trim_all, trip_errors, trip_errors_at_code  # noqa: E402
from slicemeas import worst_signed  # noqa: E402

PLANTED = {"c0": -0.057, "c1": 0.057}
# the trim moves a coarse trip point by about 55 mV from code 32 to either end
REACH_GUESS = 0.055


def main():
    sim = CoarseSim(os.environ["SIGNOFF_DIR"], planted=PLANTED)
    try:
        raw = trip_errors(sim, RAW_SEARCH)
        lowest = trip_errors_at_code(sim, 0, {name: value - REACH_GUESS for name, value in raw.items()})
        highest = trip_errors_at_code(sim, 63, {name: value + REACH_GUESS for name, value in raw.items()})
        codes = trim_all(sim)
        residual = trip_errors(sim, RESIDUAL_SEARCH)
    finally:
        sim.close()
    margins = reach_margins(lowest, highest)
    for name in sorted(raw):
        print(f"coarse_raw_error_{name}_mv = {raw[name] * 1e3:.3f}")
        print(f"coarse_trip_code0_{name}_mv = {lowest[name] * 1e3:.3f}")
        print(f"coarse_trip_code63_{name}_mv = {highest[name] * 1e3:.3f}")
        print(f"coarse_trim_code_{name} = {codes[name]}")
        print(f"coarse_residual_error_{name}_mv = {residual[name] * 1e3:.3f}")
    print(f"reach_margin_mv = {min(margins.values()) * 1e3:.3f}")
    print(f"residual_offset_mv = {worst_signed(residual.values()) * 1e3:.3f}")
    print(f"coarse_decisions = {sim.decisions}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
