"""slice_decision: the trimmed slice decides 1 mV about its trip point right
after a full-scale input of the other sign."""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from slicesim import LSB, SliceSim  # noqa: E402
from slicetrim import trim, trip  # noqa: E402

FULL_SCALE = 0.4
MARGIN = 0.001


def main():
    sim = SliceSim(os.environ["SIGNOFF_DIR"])
    wrong = 0
    try:
        code = trim(sim)

        # Trip points from clocked decisions with the same input in the period
        # before. The preamplifier has not fully settled when the latch fires, so
        # a static trip point differs from the clocked one by a share of the
        # stage-2 and latch offsets, which is no memory.
        trips = {threshold: trip(sim, threshold, threshold * LSB, 0.01, 8) for threshold in (0, 16, 33)}

        # The top threshold lies above full scale, so only a lower input is of the other side.
        for threshold, point in trips.items():
            cases = [(-FULL_SCALE, point + MARGIN, True)]
            if threshold * LSB < FULL_SCALE:
                cases.append((FULL_SCALE, point - MARGIN, False))
            for previous, x, expected in cases:
                first, decision = sim.dynamic(code, threshold, previous, x)
                if first == expected or decision != expected:
                    wrong += 1
                print(f"decision at {x * 1e3:.2f} mV after {previous * 1e3:.0f} mV, threshold {threshold}: "
                      f"{int(first)} then {int(decision)}")
    finally:
        sim.close()
    print(f"trim_code = {code}")
    for threshold, point in trips.items():
        print(f"clocked_trip_{threshold}_mv = {(point - threshold * LSB) * 1e3:.3f}")
    print(f"wrong_decisions = {wrong}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
