"""slice_offset: raw and residual offset of a fine slice and of the three coarse
slices as they sit in the converter, the fine DAC step error, and the ripple
on vbn with the fine slice clocked by the converter's clock generator.

The fine slice's offset before trim and its DAC steps come from the deck with
the clock generator's fine phases as sources (scripts/slicesim.py); its trim
search, its residual offsets and the ripple come from the deck in which the
converter's clock generator clocks it and shares its vbn (scripts/finesim.py).
Both decks draw the slice's mismatch alike."""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from slicemeas import dac_step_error, worst_signed  # noqa: E402
from slicesim import SliceSim  # noqa: E402
from finesim import FineSim  # noqa: E402
from slicetrim import THRESHOLDS, offsets, trim, trip  # noqa: E402
from coarsesim import CoarseSim  # noqa: E402
from coarsetrim import RAW_SEARCH, RESIDUAL_SEARCH, trim_all, trip_errors  # noqa: E402


def main():
    sim = SliceSim(os.environ["SIGNOFF_DIR"])
    try:
        # trip points at code 32 from clocked decisions, each after a period of the same input
        sim.set_clocked(True)
        sim.set_static(code=32)
        none = dict.fromkeys(THRESHOLDS, 0.0)
        raw = offsets(sim, 0.0, none, (0.045, 0.003), (9, 4))

        # The DAC steps are a DC property, so static decisions serve. The major
        # carry step is taken against the mean step from code 0 to 63.
        sim.set_clocked(False)
        trips = {}
        for test_code, centre, half_width, steps in ((32, raw[0], 0.006, 7), (31, None, 0.001, 5), (63, None, 0.004, 6)):
            if centre is None:
                centre = trips[32] + (test_code - 32) * 0.00116
            sim.set_static(code=test_code)
            trips[test_code] = trip(sim, 0, centre, half_width, steps)
        sim.set_static(code=0)
        trips[0] = trip(sim, 0, trips[32] - (trips[63] - trips[32]) * 32 / 31, 0.003, 5)
        step_error = dac_step_error(trips)
    finally:
        sim.close()

    # the trim search with CAL high and the residual offsets with CAL low, the
    # slice clocked by the converter's clock generator on its vbn
    fine = FineSim(os.environ["SIGNOFF_DIR"])
    try:
        fine.set_static(x=0.0, cal=True)
        ripple_cal = fine.ripple()
        code = trim(fine)
        residual = offsets(fine, 0.0, raw, (0.002, 0.002), (5, 5))
        ripple_conversion = fine.ripple()
    finally:
        fine.close()

    # coarse slices: clocked trip points at code 32, the trim search with CAL
    # high, then the trip points at the codes found
    coarse = CoarseSim(os.environ["SIGNOFF_DIR"])
    try:
        coarse_raw = trip_errors(coarse, RAW_SEARCH)
        coarse_codes = trim_all(coarse)
        coarse_residual = trip_errors(coarse, RESIDUAL_SEARCH)
    finally:
        coarse.close()

    for threshold in sorted(raw):
        label = f"m{-threshold}" if threshold < 0 else str(threshold)
        print(f"raw_error_{label}_mv = {raw[threshold] * 1e3:.3f}")
        print(f"residual_error_{label}_mv = {residual[threshold] * 1e3:.3f}")
    print(f"trim_code = {code}")
    print(f"dac_step_mv = {(trips[63] - trips[0]) / 63 * 1e3:.4f}")
    for name in sorted(coarse_raw):
        print(f"coarse_raw_error_{name}_mv = {coarse_raw[name] * 1e3:.3f}")
        print(f"coarse_residual_error_{name}_mv = {coarse_residual[name] * 1e3:.3f}")
        print(f"coarse_trim_code_{name} = {coarse_codes[name]}")
    print(f"raw_offset_mv = {worst_signed(raw.values()) * 1e3:.3f}")
    print(f"coarse_raw_offset_mv = {worst_signed(coarse_raw.values()) * 1e3:.3f}")
    print(f"fine_residual_offset_mv = {worst_signed(residual.values()) * 1e3:.3f}")
    print(f"coarse_residual_offset_mv = {worst_signed(coarse_residual.values()) * 1e3:.3f}")
    print(f"residual_offset_mv = {worst_signed([*residual.values(), *coarse_residual.values()]) * 1e3:.3f}")
    print(f"dac_step_error_steps = {step_error:.3f}")
    print(f"vbn_ripple_cal_mv = {ripple_cal * 1e3:.3f}")
    print(f"vbn_ripple_conversion_mv = {ripple_conversion * 1e3:.3f}")
    print(f"vbn_ripple_mv = {max(ripple_cal, ripple_conversion) * 1e3:.3f}")
    print(f"decisions = {sim.decisions}")
    print(f"clocked_decisions = {fine.decisions}")
    print(f"coarse_decisions = {coarse.decisions}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
