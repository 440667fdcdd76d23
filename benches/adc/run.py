#!/usr/bin/env python3
"""Whole converter in one transient: trim search, 64-code staircase, VDDA power."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
import staircase  # noqa: E402

LSB = 0.0125
PERIOD = 5e-9
INPUT_CM = 0.21
SLICES = ["c0", "c1", "c2"] + [f"f{k}" for k in range(20)]

# start-up, search and staircase times
RESET_END = 8e-9
SEARCH_PERIODS = 24
STAIR_START = 130e-9
# Input steps land this long after a sampling instant, so each level has
# most of the hold time and all of the next track phase to settle.
STEP_AFTER_SAMPLE = 1.5e-9
STEP_EDGE = 0.1e-9


def fail(message):
    print(f"adc bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail(f"missing {', '.join(missing)}; run it through signoff")
    return {name: os.environ[name] for name in needed}


def link_objects(folder):
    """ngspice lowers the case of sim_args paths, so each object is linked in under a plain name."""
    links = {}
    for name in ("encoder", "trim_search"):
        built = ROOT / "build" / f"{name}.vvp"
        if not built.is_file():
            fail(f"{built} is missing; run make first")
        place = Path(folder, f"{name}.vvp")
        place.unlink(missing_ok=True)
        place.symlink_to(built)
        links[name] = place.name
    return links


def input_pwl(first_sample, codes):
    """Differential input: full-scale negative during the search, then one code centre a period.

    first_sample is the sampling instant that takes the first staircase level."""
    points = [(0.0, -0.4)]
    level = -0.4
    for index, code in enumerate(codes):
        start = first_sample - PERIOD + STEP_AFTER_SAMPLE + index * PERIOD
        points += [(start, level), (start + STEP_EDGE, staircase.centre(code) * LSB)]
        level = staircase.centre(code) * LSB
    return points


def pwl_text(points, sign):
    return " ".join(f"{time:.4e} {INPUT_CM + sign * value / 2:.6f}" for time, value in points)


def deck(env, links, points, stop):
    trims = [f"trim_{slice}_{bit}" for slice in SLICES for bit in range(6)]
    outputs = ["c0", "c1", "c2"] + [f"f{k}" for k in range(20)]
    digital_in = ["ckd"] + outputs
    lines = [
        "* ancsub whole-converter staircase",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/design/slice.sp"',
        f'.include "{ROOT}/design/ancsub.sp"',
        "",
        "* supplies, ladder ends and bias from the system",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vrefp vrefp 0 0.41625",
        "vrefn vrefn 0 0.00375",
        "vbiassrc biassrc 0 {vdd}",
        "ibias biassrc ibias 20u",
        "",
        "* 800 MHz clock and the input, each through 50 ohm",
        "vclock clocksrc 0 pulse(0 {vddd} 0.3n 50p 50p 0.575n 1.25n)",
        "rclock clocksrc clk4x 50",
        f"vinp inpsrc 0 pwl({pwl_text(points, +1)})",
        f"vinn innsrc 0 pwl({pwl_text(points, -1)})",
        "rinp inpsrc vinp 50",
        "rinn innsrc vinn 50",
        "",
        "xdut vinp vinn vrefp vrefn clk4x ibias cal " + " ".join(trims) + " " + " ".join(outputs) + " ckd vdda vddd 0 ancsub",
        "",
        "* controller inputs, 5 fF each",
        *[f"cload{name} {name} 0 5f" for name in digital_in],
        "",
        "* logic: the controller's encoder and the bench's trim search",
        "vresetn resetnsrc 0 pwl(0 0 {:.3e} 0 {:.3e} {{vddd}})".format(RESET_END, RESET_END + 50e-12),
        "abridgein [resetnsrc " + " ".join(digital_in) + "] [d_resetn " + " ".join(f"d_{name}" for name in digital_in) + "] tologic",
        ".model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        "asearch [d_resetn " + " ".join(f"d_{name}" for name in digital_in) + "] [d_cal " + " ".join(f"d_{name}" for name in trims) + " d_done] search",
        f'.model search d_cosim simulation="ivlng" sim_args=["./{links["trim_search"]}"]',
        "abridgetrim [" + " ".join(f"d_{name}" for name in trims) + "] [" + " ".join(trims) + "] totrim",
        ".model totrim dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        "abridgecal [d_cal d_done] [cal done] toclock",
        ".model toclock dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)",
        "aencoder [" + " ".join(f"d_{name}" for name in digital_in) + "] [" + " ".join(f"d_code{bit}" for bit in range(6)) + "] encoder",
        f'.model encoder d_cosim simulation="ivlng" sim_args=["./{links["encoder"]}"]',
        "abridgecode [" + " ".join(f"d_code{bit}" for bit in range(6)) + "] [" + " ".join(f"code{bit}" for bit in range(6)) + "] toclock",
        "",
        ".control",
        "set num_threads=1",
        "save ckd cal done xdut.p1 i(vdda) " + " ".join(f"code{bit}" for bit in range(6)) + " " + " ".join(trims[:0]),
        f"tran 5p {stop:.4e}",
        f"meas tran idda avg i(vdda) from={STAIR_START:.4e} to={stop:.4e}",
        "linearize ckd cal done xdut.p1 " + " ".join(f"code{bit}" for bit in range(6)),
        "wrdata waves.txt ckd cal done xdut.p1 " + " ".join(f"code{bit}" for bit in range(6)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    links = link_objects(folder)
    codes = staircase.order()
    first_sample = STAIR_START + 0.2e-9
    stop = first_sample + (len(codes) + 2) * PERIOD
    Path(folder, "adc.sp").write_text(deck(env, links, input_pwl(first_sample, codes), stop))
    done = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, capture_output=True, text=True)
    Path(folder, "adc.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"ngspice exited with {done.returncode}; see adc.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
