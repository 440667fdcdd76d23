"""slice_offset: raw and residual offset of a fine slice, and the DAC step error."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from slicemeas import dac_step_error, worst_signed  # noqa: E402
from slicesim import SliceSession  # noqa: E402
from slicetrim import offsets, trim, trip  # noqa: E402


def main():
    session = SliceSession(os.environ["SIGNOFF_DIR"])
    try:
        session.set_static(code=32)
        raw = offsets(session, 0.045, 0.003, 9, 5)
        code = trim(session)
        residual = offsets(session, 0.003, 0.003, 5, 5)

        # major carry step against the mean step from code 0 to 63; code 63
        # predicts code 0, whose window can then be narrow
        session.set_static(threshold=0)
        trips = {}
        for test_code, centre, half_width, steps in ((32, raw[0], 0.004, 7), (31, raw[0] - 0.001, 0.004, 7),
                                                     (63, raw[0] + 0.036, 0.015, 6)):
            session.set_static(code=test_code)
            trips[test_code] = trip(session, 0, centre, half_width, steps)
        session.set_static(code=0)
        trips[0] = trip(session, 0, trips[32] - (trips[63] - trips[32]) * 32 / 31, 0.003, 5)
        step_error = dac_step_error(trips)
    finally:
        session.close()

    for threshold in sorted(raw):
        label = f"m{-threshold}" if threshold < 0 else str(threshold)
        print(f"raw_error_{label}_mv = {raw[threshold] * 1e3:.3f}")
        print(f"residual_error_{label}_mv = {residual[threshold] * 1e3:.3f}")
    print(f"trim_code = {code}")
    print(f"dac_step_mv = {(trips[63] - trips[0]) / 63 * 1e3:.4f}")
    print(f"raw_offset_mv = {worst_signed(raw.values()) * 1e3:.3f}")
    print(f"residual_offset_mv = {worst_signed(residual.values()) * 1e3:.3f}")
    print(f"dac_step_error_steps = {step_error:.3f}")
    print(f"decisions = {session.decisions}")


if __name__ == "__main__":
    main()
