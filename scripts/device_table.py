#!/usr/bin/env python3
"""Threshold and gm/ID of sg13_lv NMOS and PMOS against channel length.

Writes one DC deck a corner, runs ngspice in a scratch folder and prints a
Markdown table (doc/notes/device-table.md is made by this script).
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 1.5, 2.0]
WIDTH_UM = 10.0
CORNERS = [("tt", 27), ("ss", -40), ("ff", 85)]
STEP = 0.002
VDS = 0.6


def deck(corner, temp, models):
    lines = ["* sg13_lv id against vgs", f".lib {models}/cornerMOSlv.lib mos_{corner}", f".temp {temp}",
             "vg g 0 0", "vgp gp 0 0"]
    for i, length in enumerate(LENGTHS_UM):
        lines += [f"vdn{i} dn{i} 0 {VDS}", f"xn{i} dn{i} g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u",
                  f"vdp{i} dp{i} 0 -{VDS}", f"xp{i} dp{i} gp 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u"]
    names = range(len(LENGTHS_UM))
    lines += [".control", f"dc vg 0 1.0 {STEP}", "wrdata nmos.txt " + " ".join(f"i(vdn{i})" for i in names),
              f"dc vgp 0 -1.0 -{STEP}", "wrdata pmos.txt " + " ".join(f"i(vdp{i})" for i in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count):
    """Columns of wrdata: x, y pairs for every vector. Returns |vgs| and |id| for each length."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return np.abs(data[:, 0]), np.abs(data[:, 1::2]).T


def figures(vgs, current, length):
    """Threshold by constant current (100 nA per square), gm/ID there and the
    gate voltage and gm/ID at 1 uA per square (moderate inversion)."""
    squares = WIDTH_UM / length
    gm_id = np.gradient(np.log(current), vgs)
    out = {}
    for name, density in (("vth", 0.1e-6), ("v1u", 1e-6)):
        target = density * squares
        if not current.min() < target < current.max():
            raise ValueError(f"current {target:g} A outside the sweep at l={length}")
        out[name] = float(np.interp(np.log(target), np.log(current), vgs))
        out["gmid_" + name] = float(np.interp(out[name], vgs, gm_id))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args()
    models = Path(args.pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    if not models.is_dir():
        sys.exit(f"no IHP models under {models}")
    rows = {}
    with tempfile.TemporaryDirectory() as scratch:
        Path(scratch, ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {args.pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
        for corner, temp in CORNERS:
            Path(scratch, "dc.sp").write_text(deck(corner, temp, models))
            done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=scratch, capture_output=True, text=True,
                                  env=os.environ | {"SPICE_USERINIT_DIR": scratch})
            if done.returncode or "rror" in done.stdout:
                sys.exit(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}")
            for device in ("nmos", "pmos"):
                vgs, currents = read_sweep(Path(scratch, f"{device}.txt"), len(LENGTHS_UM))
                for length, current in zip(LENGTHS_UM, currents):
                    rows[(device, corner, temp, length)] = figures(vgs, current, length)
    print(f"W = {WIDTH_UM:g} um, |VDS| = {VDS} V. Vth is |VGS| at 100 nA per square; V1u is |VGS| at 1 uA per square.\n")
    print("| device | corner | L (um) | Vth (V) | gm/ID at Vth (1/V) | V1u (V) | gm/ID at V1u (1/V) |")
    print("|---|---|---|---|---|---|---|")
    for (device, corner, temp, length), row in rows.items():
        print(f"| {device} | {corner} {temp} C | {length:g} | {row['vth']:.3f} | {row['gmid_vth']:.1f} | "
              f"{row['v1u']:.3f} | {row['gmid_v1u']:.1f} |")


if __name__ == "__main__":
    main()
