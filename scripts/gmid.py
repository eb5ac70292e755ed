#!/usr/bin/env python3
# ==============================================================================
# gmid.py                   gm/ID tables for the HV MOS devices
# ==============================================================================
"""Sweep VGS of sg13_hv_nmos and sg13_hv_pmos in ngspice and write gm/ID tables.

Each table goes to build/gmid/<device>_L<length>[_<corner>].csv. The tt tables
carry no corner suffix. Run from anywhere: python3 scripts/gmid.py [--corner X].
"""

import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gmid")

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------
LENGTHS = [0.5, 1, 2, 5]       # um, above the HV NMOS minimum of 0.45 um
WIDTH = 10                     # um
VDS = 1.0                      # V, mirrored for the PMOS
VGS_STOP = 3.3                 # V
VGS_STEP = 0.005               # V
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]
GMID_POINTS = [10, 15, 20]


def write_deck(folder, corner):
    # ngspice loses $PDK_ROOT on the second .lib line of an included file, so
    # the corner header is copied here with the variable already expanded.
    with open(os.path.join(ROOT, "sim", "corners", corner + ".spice")) as src:
        header = os.path.expandvars(src.read())
    with open(os.path.join(folder, "corner.spice"), "w") as dst:
        dst.write(header)
    shutil.copy(os.path.join(ROOT, "sim", "spiceinit"), os.path.join(folder, ".spiceinit"))

    lines = [f"gm/ID sweep, {corner}", ".include corner.spice", "",
             "vg  g  0 0", f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}",
             "egp gp 0 g 0 -1", ""]
    saves = []
    for kind, device in DEVICES.items():
        drain, gate = ("dn", "g") if kind == "nmos" else ("dp", "gp")
        for index, length in enumerate(LENGTHS):
            name = f"x{kind}{index}"
            lines.append(f"{name} {drain} {gate} 0 0 {device} w={WIDTH}u l={length}u ng=1")
            inner = f"@n.{name}.n{device}"
            saves += [f"{inner}[{q}]" for q in QUANTITIES]
    lines += ["", ".control", "save " + " ".join(saves),
              f"dc vg 0 {VGS_STOP} {VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc", ".end"]
    with open(os.path.join(folder, "sweep.cir"), "w") as deck:
        deck.write("\n".join(lines) + "\n")


def at_gmid(table, target):
    """VGS and ID/W where gm/ID first falls to target, counted from strong inversion."""
    vgs, idw, gmid = table[:, 0], table[:, 1], table[:, 2]
    valid = np.isfinite(gmid) & (idw > 1e-12)
    vgs, idw, gmid = vgs[valid], idw[valid], gmid[valid]
    if gmid.size == 0 or not gmid.min() <= target <= gmid.max():
        return None
    # gm/ID falls with VGS above the subthreshold plateau
    peak = int(np.argmax(gmid))
    x, y, z = gmid[peak:][::-1], vgs[peak:][::-1], idw[peak:][::-1]
    return float(np.interp(target, x, y)), float(np.exp(np.interp(target, x, np.log(z))))


def run_corner(corner):
    folder = os.path.join(OUT, "run_" + corner)
    os.makedirs(folder, exist_ok=True)
    write_deck(folder, corner)
    result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "sweep.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    data_file = os.path.join(folder, "sweep.txt")
    if result.returncode != 0 or "rror" in result.stdout + result.stderr \
            or not os.path.exists(data_file):
        sys.exit(f"gmid: ngspice failed at {corner}, see {folder}/sweep.log")

    data = np.loadtxt(data_file, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"gmid: empty sweep at {corner}")
    vgs = data[:, 0]
    column = 1
    summary = []
    for kind, device in DEVICES.items():
        for length in LENGTHS:
            ids, gm, gds, cgg, vth = (data[:, column + k] for k in range(len(QUANTITIES)))
            column += len(QUANTITIES)
            ids = np.abs(ids)
            with np.errstate(divide="ignore", invalid="ignore"):
                table = np.column_stack([vgs, ids / WIDTH, gm / ids, gm / gds,
                                         gm / (2 * np.pi * np.abs(cgg)), np.abs(vth)])
            table = table[ids > 0]
            if table.shape[0] == 0 or not np.isfinite(table[:, 2]).any():
                sys.exit(f"gmid: empty table for {device} L={length} at {corner}")
            suffix = "" if corner == "tt" else "_" + corner
            path = os.path.join(OUT, f"{device}_L{length:g}{suffix}.csv")
            np.savetxt(path, table, delimiter=",", fmt="%.6g",
                       header="vgs,id_per_w,gm_id,gm_gds,ft_hz,vth", comments="")
            for target in GMID_POINTS:
                point = at_gmid(table, target)
                if point is None:
                    summary.append(f"{corner:9s} {device:12s} L={length:<4g} gm/ID={target:2d}  not reached")
                    continue
                row = table[np.argmin(np.abs(table[:, 0] - point[0]))]
                summary.append(f"{corner:9s} {device:12s} L={length:<4g} gm/ID={target:2d}  "
                               f"VGS={point[0]:.3f} V  ID/W={point[1] * 1e6:8.3f} uA/um  "
                               f"gm/gds={row[3]:6.0f}  fT={row[4] / 1e6:7.0f} MHz  Vth={row[5]:.3f} V")
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[],
                        choices=["slow_cold", "fast_hot", "all"],
                        help="also sweep this corner (tt always runs)")
    args = parser.parse_args()
    corners = ["tt"]
    for corner in args.corner:
        corners += ["slow_cold", "fast_hot"] if corner == "all" else [corner]
    corners = list(dict.fromkeys(corners))

    os.makedirs(OUT, exist_ok=True)
    lines = [f"gm/ID at VDS = {VDS} V (PMOS mirrored), W = {WIDTH} um, ng = 1",
             "Each VGS is taken on the strong-inversion side of the gm/ID peak.", ""]
    for corner in corners:
        lines += run_corner(corner) + [""]
    with open(os.path.join(OUT, "summary.txt"), "w") as out:
        out.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
