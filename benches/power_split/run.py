#!/usr/bin/env python3
"""VDDA current of each block group over the adc bench's staircase, CAL low and every trim at code 32."""

import argparse
import importlib.util
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import power_split  # noqa: E402
import staircase  # noqa: E402

_spec = importlib.util.spec_from_file_location("adc_run", ROOT / "benches/adc/run.py")
adc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(adc)

# The trims come from DC sources, so the staircase needs only a few periods
# for the T/H and the fine lines to leave their initial state.
FIRST_SAMPLE = 4
SAMPLES = 64
TRIM_CODE = 32
NETLIST = "ancsub_split.sp"
DECK = "power_split.sp"
LOG = "power_split.log"
SELECT = "xdut.sel1"


def fail(message):
    adc.fail(message, "power_split")


def window(count):
    """Averaging window: count whole periods from the first staircase sampling instant."""
    start = adc.nominal_sample(FIRST_SAMPLE)
    return start, start + count * adc.PERIOD


def input_points(count):
    """The adc bench's staircase moved forward to FIRST_SAMPLE, one code past the window.

    The input before it is the last code of the order, so the first staircase
    sample changes sub-range too, as in a repeated staircase."""
    codes = staircase.order()
    points = adc.input_points(codes[:count + 1], staircase.centre(codes[-1]) * adc.LSB)
    shift = (adc.FIRST_STAIR_SAMPLE - FIRST_SAMPLE) * adc.PERIOD
    return [points[0]] + [(time - shift, value) for time, value in points[1:]]


def fixed_logic():
    lines = ["* CAL low and every trim at code 32 from DC sources", "vcal cal 0 0"]
    for name in adc.TRIMS:
        bit = int(name.rsplit("_", 1)[1])
        lines.append(f"v{name} {name} 0 {'{vdd}' if TRIM_CODE >> bit & 1 else 0}")
    return lines


def control(start, stop, end):
    sources = {key: f"i(v.xdut.{power_split.source_name(key)})" for key, _, _ in power_split.GROUPS}
    return [
        ".control",
        f"save i(vdda) i(vddd) {' '.join(sources.values())} {SELECT}",
        f"tran 100p {end:.5e}",
        f"meas tran idda avg i(vdda) from={start:.5e} to={stop:.5e}",
        f"meas tran iddd avg i(vddd) from={start:.5e} to={stop:.5e}",
        *[f"meas tran i_{key} avg {current} from={start:.5e} to={stop:.5e}" for key, current in sources.items()],
        f"wrdata subrange.txt {SELECT}",
        "rusage totiter traniter tranpoints",
        ".endc",
    ]


def split_deck(text, netlist, start, stop, end, trtol):
    """The adc bench's deck with the split netlist, fixed logic and the group measures."""
    lines = text.splitlines()
    include = f'.include "{ROOT}/design/ancsub.sp"'
    if lines.count(include) != 1:
        raise ValueError("the adc deck does not include design/ancsub.sp once")
    lines[lines.index(include)] = f'.include "{netlist}"'
    lines[0] = "* ancsub VDDA current by block group over the staircase"

    # logic block, from its label to the last bridge model
    first = [index for index, line in enumerate(lines) if line.startswith("* logic:")]
    last = [index for index, line in enumerate(lines) if line.startswith(".model toclock")]
    if len(first) != 1 or len(last) != 1 or last[0] < first[0]:
        raise ValueError("the adc deck's logic block was not found")
    lines[first[0]:last[0] + 1] = fixed_logic()

    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise ValueError("the adc deck has no single control block")
    begin, finish = lines.index(".control"), lines.index(".endc")
    # With no XSPICE element left, trtol itself stands for the adc deck's xtrtol.
    lines[begin:finish + 1] = [f".options trtol={trtol:g}", *control(start, stop, end)]
    text = "\n".join(lines) + "\n"
    if any(word in text for word in ("d_cosim", "adc_bridge", "dac_bridge")):
        raise ValueError("logic is left in the deck")
    return text


def split_netlist(env, folder):
    pins = {}
    for source in (Path(env["SIGNOFF_NETLIST"]), ROOT / "design/slice.sp"):
        pins |= power_split.subckt_pins(source.read_text())
    text, members, ties = power_split.split_supply((ROOT / "design/ancsub.sp").read_text(), pins)
    Path(folder, NETLIST).write_text(text)
    return members, ties


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="staircase samples averaged, 16 to 64")
    args = parser.parse_args()
    codes = staircase.order()
    if not 16 <= args.samples <= len(codes):
        fail(f"--samples must lie between 16 and {len(codes)}")
    env = adc.environment("power_split")
    folder = Path(env["SIGNOFF_DIR"])
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])

    try:
        members, ties = split_netlist(env, folder)
    except (OSError, ValueError) as problem:
        fail(f"can't split the supply: {problem}")
    start, stop = window(args.samples)
    end = stop + 0.1 * adc.PERIOD
    points = input_points(args.samples)

    # the adc bench's tolerances, in one run
    try:
        text = split_deck(adc.deck(env, points, end, start, adc.RELTOL, adc.TRTOL), Path(folder, NETLIST), start, stop,
                          end, adc.TRTOL)
    except ValueError as problem:
        fail(str(problem))
    Path(folder, DECK).write_text(text)
    with open(Path(folder, LOG), "w") as output:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = Path(folder, LOG).read_text()
    if done.returncode:
        fail(f"ngspice exited with {done.returncode}: {adc.collapsed(log) or 'see ' + LOG}")

    names = ["idda", "iddd"] + [f"i_{key}" for key, _, _ in power_split.GROUPS]
    try:
        measured = power_split.read_measures(log, names, float(f"{start:.5e}"), float(f"{stop:.5e}"))
        record = np.loadtxt(Path(folder, "subrange.txt"), ndmin=2)
        if record.shape[1] != 2:
            raise ValueError(f"subrange.txt has {record.shape[1]} columns, not 2")
        subrange_changes = power_split.changes(record[:, 0], record[:, 1], vdd / 2, start, stop)
    except (OSError, ValueError) as problem:
        fail(str(problem))
    currents = {key: measured[f"i_{key}"] for key, _, _ in power_split.GROUPS}
    source = -measured["idda"]
    total = sum(currents.values())

    print(f"window {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns, staircase samples {args.samples}")
    print("instances " + " ".join(f"{key}:{len(members[key])}" for key, _, _ in power_split.GROUPS))
    for instance, pin in ties:
        print(f"{power_split.SUPPLY} kept as a logic level on {instance} pin {pin}")
    print(f"{'group':<22} {'mA':>7} {'mW':>7} {'share':>7}")
    for key, label, _ in power_split.GROUPS:
        print(f"{label:<22} {currents[key] * 1e3:7.3f} {currents[key] * vdd * 1e3:7.3f} {100 * currents[key] / total:6.1f}%")
    for key, _, _ in power_split.GROUPS:
        print(f"{key}_ma = {currents[key] * 1e3:.4f}")
    print(f"total_ma = {total * 1e3:.4f}")
    print(f"vdda_source_ma = {source * 1e3:.4f}")
    error = power_split.split_error(list(currents.values()), source)
    print(f"split_error_pct = {100 * error:.4f}")
    print(f"vdda_power_mw = {source * vdd * 1e3:.4f}")
    print(f"vddd_power_mw = {-measured['iddd'] * vddd * 1e3:.4f}")
    print(f"subrange_changes = {subrange_changes}")
    print(f"reltol = {adc.RELTOL:g}")
    print(f"trtol = {adc.TRTOL:g}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if abs(error) > power_split.TOLERANCE:
        fail(f"the groups add up to {total * 1e3:.4f} mA against {source * 1e3:.4f} mA from VDDA")
    # The select driver's share holds only for a sub-range change in every sample.
    if subrange_changes != args.samples:
        fail(f"the sub-range changed {subrange_changes} times in {args.samples} samples")


if __name__ == "__main__":
    main()
