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
        raw = offsets(session, 0.045, 0.006, 9, 6)
        code = trim(session)
        residual = offsets(session, 0.004, 0.003, 6, 5)

        # major carry step against the mean step from code 0 to 63
        session.set_static(threshold=0)
        trips = {}
        for test_code in (0, 63, 31, 32):
            session.set_static(code=test_code)
            expected = raw[0] + (test_code - 32) * 0.001
            trips[test_code] = trip(session, 0, expected, 0.012 if test_code in (0, 63) else 0.004, 7)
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
