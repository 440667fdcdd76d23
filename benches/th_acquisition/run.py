#!/usr/bin/env python3
"""th_acquisition: held differential error against the source after large steps,
with the converter's clock generator, front end and line loads."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from acquisition import held_errors  # noqa: E402
from slicemeas import worst_signed  # noqa: E402
from frontend import CLOCKS, COARSE_FRONT, PREAMBLE  # noqa: E402

LSB = 0.0125
PERIOD = 5e-9
# Full-scale steps of both signs, steps across the sub-range boundary, small
# inputs after large ones and one full-scale reversal.
LEVELS = [0, -31.5, 15.5, -30.5, 14.5, 31.5, -15.5, 30.5, -0.5, 16.5, -1.5, 0.5, -31.5, 31.5]
# Levels change 3 ns into each period, in the hold phase.
FIRST_STEP = 3.0e-9
STEP_EDGE = 0.1e-9
# The held value is read where the fine reset ends, after the swap has closed
# and its kick through the follower has died out.
READ_DELAY = 3.3e-9
WAVES = ["p1", "sp", "sn", "holdp", "holdn"]

DECK = ("* th_acquisition: T/H with the converter's clocks and line loads\n" + PREAMBLE + "\n" + CLOCKS + """
* input through 50 ohm
vsp sp 0 pwl({plus})
vsn sn 0 pwl({minus})
""" + COARSE_FRONT + """
.control
set num_threads=1
save {waves}
tran 5p {stop:.4e}
linearize
wrdata waves.txt {waves}
.endc
.end
""")


def fail(message):
    print(f"th_acquisition: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(sign):
    points = [(0.0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:]):
        start = FIRST_STEP + index * PERIOD
        points += [(start, points[-1][1]), (start + STEP_EDGE, level)]
    return " ".join(f"{time:.4e} {0.21 + sign * level * LSB / 2:.6f}" for time, level in points)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"missing {name}; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_STEP + len(LEVELS) * PERIOD
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       plus=pwl(+1), minus=pwl(-1), waves=" ".join(WAVES), stop=stop)
    Path(folder, "th_acquisition.sp").write_text(deck)
    with open(Path(folder, "th_acquisition.log"), "w") as output:
        done = subprocess.run(["ngspice", "-b", "th_acquisition.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        fail(f"ngspice exited with {done.returncode}; see th_acquisition.log")
    try:
        data = np.loadtxt(Path(folder, "waves.txt"), ndmin=2)
    except (OSError, ValueError) as problem:
        fail(f"can't read waves.txt: {problem}")
    if data.shape[1] != 2 * len(WAVES):
        fail(f"waves.txt has {data.shape[1]} columns, not {2 * len(WAVES)}")
    time = data[:, 0]
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(WAVES)}
    try:
        # the first sample follows the operating point and is left out
        errors = held_errors(time, wave["p1"], wave["sp"] - wave["sn"], wave["holdp"] - wave["holdn"], vdd / 2, READ_DELAY)
    except ValueError as problem:
        fail(str(problem))
    if len(errors) < len(LEVELS) - 2:
        fail(f"only {len(errors)} sampling instants were found")
    for source, error in errors:
        print(f"held error at {source * 1e3:+.1f} mV: {error * 1e3:+.3f} mV")
    print(f"held_error_mv = {worst_signed(error for _, error in errors) * 1e3:.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
