#!/usr/bin/env python3
"""Whole converter in one transient: trim search, 64-code staircase, VDDA power."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
import staircase  # noqa: E402

LSB = 0.0125
PERIOD = 5e-9
INPUT_CM = 0.21
SEARCH_INPUT = -0.4
SLICES = ["c0", "c1", "c2"] + [f"f{k}" for k in range(20)]
TRIMS = [f"trim_{name}_{bit}" for name in SLICES for bit in range(6)]

# The counter starts in state 00 (p1) and steps on each rising clock edge, so
# p1 falls about one clock-to-phase delay after every fourth edge.
CLOCK_DELAY = 0.3e-9
FIRST_EDGE = CLOCK_DELAY + 25e-12
PHASE_DELAY = 0.15e-9
RESET_START = 0.5e-9
# volts, within 0.1 V of the fine lines' common mode at every corner
FINE_LINE_START = 0.65
RESET_END = 8e-9
# The search takes 19 register edges after reset, about 105 ns; the first
# staircase sample comes after CAL has fallen and the MUXes have settled.
FIRST_STAIR_SAMPLE = 22
# Input steps land this long after a sampling instant, so each level has most
# of the hold time and all of the next track phase to settle.
STEP_AFTER_SAMPLE = 1.5e-9
STEP_EDGE = 0.1e-9
SAMPLE_TOLERANCE = 0.8e-9
# One run at these tolerances (doc/notes/adc-cpu-time.md, doc/notes/adc-bench-steps.md).
# A run whose time step collapses fails: a retry at other tolerances printed
# the collapse, and signoff takes no figure from such a run. The collapses grew
# rarer as reltol fell (five of seven runs at 2e-3, one in about thirty at
# 1e-3), so the run takes 7e-4, for about 15 % more time points than 1e-3.
RELTOL = 7e-4
TRTOL = 7
WAVES = ["ckd", "cal", "xdut.p1", *[f"code{bit}" for bit in range(6)]]


def collapsed(log):
    """ngspice's line on a time step that shrank to nothing, or None."""
    for line in log.splitlines():
        if "timestep too small" in line.lower():
            return line.strip()
    return None


def fail(message, bench="adc"):
    print(f"{bench} bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(bench="adc"):
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail(f"missing {', '.join(missing)}; run it through signoff", bench)
    return {name: os.environ[name] for name in needed}


def link_objects(folder):
    """ngspice lowers the case of sim_args paths, so the object is linked in under a plain name."""
    built = ROOT / "build" / "adc_logic.vvp"
    if not built.is_file():
        fail(f"{built} is missing; run make first")
    place = Path(folder, "adc_logic.vvp")
    place.unlink(missing_ok=True)
    place.symlink_to(built)


def nominal_sample(index):
    """Sampling instant (p1 falling) of sample index, counted from the first."""
    return FIRST_EDGE + index * PERIOD + PHASE_DELAY


def input_points(codes, search_input=SEARCH_INPUT):
    """Differential input in volts: search_input during the search, then one code centre a period."""
    points = [(0.0, search_input)]
    level = search_input
    for index, code in enumerate(codes):
        start = nominal_sample(FIRST_STAIR_SAMPLE + index - 1) + STEP_AFTER_SAMPLE
        new = staircase.centre(code) * LSB
        points += [(start, level), (start + STEP_EDGE, new)]
        level = new
    return points


def pwl(points, sign):
    return " ".join(f"{time:.5e} {INPUT_CM + sign * value / 2:.6f}" for time, value in points)


def deck(env, points, stop, start, reltol, trtol):
    outputs = ["c0", "c1", "c2"] + [f"f{k}" for k in range(20)]
    logic_in = " ".join(f"d_{name}" for name in outputs) + " d_ckd d_resetn"
    codes = " ".join(f"code{bit}" for bit in range(6))
    digital_codes = " ".join(f"d_code{bit}" for bit in range(6))
    lines = [
        "* ancsub whole-converter staircase",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/design/slice.sp"',
        f'.include "{ROOT}/design/ancsub.sp"',
        "* Codes sit half an LSB from every threshold, so this run takes a looser",
        "* tolerance than the slice benches. At reltol 2e-3 the time step collapsed",
        "* at a latch clock edge in five of seven runs (doc/notes/adc-bench-steps.md).",
        f".options reltol={reltol:g}",
        "* KLU: a third less CPU a step than Sparse on this deck, and the only solver",
        "* whose operating point converged at every corner and seed tried",
        ".options klu",
        "* Gear, not trapezoidal steps: with trap the time step collapsed at the fine",
        "* latch clock edge at ff_hot (doc/notes/adc-bench-steps.md), and gear took",
        "* about the same CPU time at ss_cold.",
        ".options method=gear",
        "",
        "* supplies, ladder ends and bias from the system",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vrefp vrefp 0 0.41625",
        "vrefn vrefn 0 0.00375",
        "vbiassrc biassrc 0 {vdd}",
        "ibias biassrc ibias 20u",
        "* The reference current cannot lift its pin above its supply. Without this",
        "* the operating point at ss_cold, seed 2, drove ibias to hundreds of kV in",
        "* gmin stepping and failed at reltol 1e-3.",
        "dcomply ibias biassrc dcomply",
        ".model dcomply d(is=1e-15)",
        "",
        "* 800 MHz clock and the input, each through 50 ohm",
        f"vclock clocksrc 0 pulse(0 {{vddd}} {CLOCK_DELAY:.3e} 50p 50p 0.575n 1.25n)",
        "rclock clocksrc clk4x 50",
        f"vinp inpsrc 0 pwl({pwl(points, +1)})",
        f"vinn innsrc 0 pwl({pwl(points, -1)})",
        "rinp inpsrc vinp 50",
        "rinn innsrc vinn 50",
        "",
        f"xdut vinp vinn vrefp vrefn clk4x ibias cal {' '.join(TRIMS)} {' '.join(outputs)} ckd vdda vddd 0 ancsub",
        "* The TSPC counter has no DC solution, so it starts in state 00, with the",
        "* flip-flops of ckf and of the fine reset in the matching state.",
        ".ic v(xdut.xclock.a)=0 v(xdut.xclock.b)=0 v(xdut.xclock.fm)={vddd} v(xdut.xclock.fs)=0",
        "+ v(xdut.xclock.gm)={vddd} v(xdut.xclock.gs)=0",
        "* The counter starts in p1, where the swap is open and the fine lines float",
        "* as a tied pair with no DC path. Left to the operating point they sit near",
        "* ground, the trim DAC sources fall out of saturation, and the first closing",
        "* of the swap kicks the DACs' slow bias nodes by about 13 mV, which takes",
        "* microseconds to decay (doc/notes/adc-fine-timing.md). They start at the",
        "* line common mode instead, as after any earlier sample.",
        f".ic v(xdut.finep)={FINE_LINE_START} v(xdut.finen)={FINE_LINE_START}",
        "",
        "* controller inputs, 5 fF each",
        *[f"cin{name} {name} 0 5f" for name in outputs + ["ckd"]],
        "",
        "* logic: the controller's encoder and the bench's trim search, one co-simulation",
        "* Reset is asserted after the operating point. Until then the logic's outputs",
        "* are unknown, which the bridges put at 0, so the operating point is found",
        "* with CAL low and every trim at code 0.",
        f"vresetn resetn 0 pwl(0 {{vddd}} {RESET_START:.3e} {{vddd}} {RESET_START + 50e-12:.3e} 0 {RESET_END:.3e} 0 {RESET_END + 50e-12:.3e} {{vddd}})",
        f"abridgein [{' '.join(outputs)} ckd resetn] [{logic_in}] tologic",
        ".model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f"alogic [{logic_in}] [d_cal {' '.join('d_' + name for name in TRIMS)} d_done {digital_codes}] logic",
        '.model logic d_cosim(simulation="ivlng" sim_args=["./adc_logic.vvp"] delay=10p)',
        f"abridgetrim [{' '.join('d_' + name for name in TRIMS)}] [{' '.join(TRIMS)}] totrim",
        ".model totrim dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)",
        f"abridgeclock [d_cal d_done {digital_codes}] [cal done {codes}] toclock",
        ".model toclock dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)",
        "",
        ".control",
        "* ngspice lowers trtol to 1 for any XSPICE element, which doubles the steps;",
        "* xtrtol sets it back to the default.",
        f"set xtrtol={trtol:g}",
        f"save {' '.join(WAVES)} {' '.join(TRIMS)} i(vdda) i(vddd)",
        f"tran 100p {stop:.5e}",
        f"meas tran idda avg i(vdda) from={start:.5e} to={stop:.5e}",
        f"meas tran iddd avg i(vddd) from={start:.5e} to={stop:.5e}",
        f"wrdata trims.txt {' '.join(TRIMS)}",
        "linearize",
        f"wrdata waves.txt {' '.join(WAVES)}",
        "rusage totiter traniter tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """wrdata writes a time column before every vector; keep the first time and the values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        fail(f"can't read {path}: {problem}")
    if data.shape[1] != 2 * len(names):
        fail(f"{path} has {data.shape[1]} columns, not {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def measure(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    fail(f"the measure {name} failed")


def conversions(time, waves, vdd, vddd, codes):
    """(input in LSB, output code) of every staircase sample, from the saved waves."""
    register_edges = staircase.rising_edges(time, waves["ckd"], vddd / 2)
    instants = staircase.falling_edges(time, waves["xdut.p1"], vdd / 2)
    cal_falls = staircase.falling_edges(time, waves["cal"], vddd / 2)
    first = nominal_sample(FIRST_STAIR_SAMPLE)
    if not cal_falls or cal_falls[0] > first - PERIOD:
        raise ValueError(f"CAL did not fall a period before the staircase (falls at {cal_falls})")

    taken = []
    for index in range(len(codes)):
        nominal = nominal_sample(FIRST_STAIR_SAMPLE + index)
        near = [instant for instant in instants if abs(instant - nominal) < SAMPLE_TOLERANCE]
        if len(near) != 1:
            raise ValueError(f"no single sampling instant near {nominal * 1e9:.2f} ns; the clock phase is not the expected one")
        taken.append(near[0])

    def code_at(moment):
        index = min(np.searchsorted(time, moment), len(time) - 1)
        return sum(int(waves[f"code{bit}"][index] > vddd / 2) << bit for bit in range(6))

    pairs = staircase.pair_codes(register_edges, taken, code_at)
    if len(pairs) != len(codes):
        raise ValueError(f"only {len(pairs)} of {len(codes)} conversions were registered")
    return [(staircase.centre(code), found) for code, (_, found) in zip(codes, pairs)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # The trim must not depend on what the input does while CAL is high; a run
    # with the other full scale checks that.
    parser.add_argument("--search-input", type=float, default=SEARCH_INPUT, help="differential input during the search, volts")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    link_objects(folder)
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])

    codes = staircase.order()
    first = nominal_sample(FIRST_STAIR_SAMPLE)
    last = nominal_sample(FIRST_STAIR_SAMPLE + len(codes) - 1)
    stop = last + 2.6 * PERIOD
    points = input_points(codes, args.search_input)
    reltol, trtol = RELTOL, TRTOL
    Path(folder, "adc.sp").write_text(deck(env, points, stop, first, reltol, trtol))
    with open(Path(folder, "adc.log"), "w") as output:
        done = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log = Path(folder, "adc.log").read_text()
    if done.returncode:
        fail(f"ngspice exited with {done.returncode}: {collapsed(log) or 'see adc.log'}")

    time, waves = read_columns(Path(folder, "waves.txt"), WAVES)
    try:
        record = conversions(time, waves, vdd, vddd, codes)
    except ValueError as problem:
        fail(str(problem))
    Path(folder, "staircase.txt").write_text("".join(f"{x:g} {code}\n" for x, code in record))

    trims_time, trims = read_columns(Path(folder, "trims.txt"), TRIMS)
    found = [sum((trims[f"trim_{name}_{bit}"][-1] > vdd / 2) << bit for bit in range(6)) for name in SLICES]

    print(f"search input {args.search_input:+.3f} V")
    print("trim codes " + " ".join(f"{name}:{code}" for name, code in zip(SLICES, found)))
    print("conversions " + " ".join(f"{x:g}:{code}" for x, code in record))
    print(f"code_error_lsb = {linearity.end_point_error(record):.4f}")
    print(f"missing_codes = {linearity.missing_codes(record)}")
    print(f"vdda_power_mw = {-measure(log, 'idda') * vdd * 1e3:.4f}")
    print(f"vddd_power_mw = {-measure(log, 'iddd') * vddd * 1e3:.4f}")
    print(f"railed_trims = {sum(code in (0, 63) for code in found)}")
    # Without mismatch every slice should trim alike; a coarse code far from the
    # fine ones means the coarse slices measured something other than offset.
    fine_median = float(np.median(found[3:]))
    print(f"coarse_trim_gap_codes = {max(abs(code - fine_median) for code in found[:3]):.1f}")
    print(f"reltol = {reltol:g}")
    print(f"trtol = {trtol:g}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
