#!/usr/bin/env python3
# Lowest threshold of the stress bench's MOS sizes
#   python3 tools/vt_floor.py ff 85     (process, temperature)
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pfet_sweep import kit_lines   # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CELLS = ("pc_cell", "write_driver", "wl_driver", "bl_read", "sl_driver", "ml_sense")
SUPPLY = 1.95
DRAINS = (0.05, SUPPLY)
# constant-current threshold: drain current of 100 nA x W/L
CURRENT = 100e-9
SIZE = re.compile(r"sky130_fd_pr__([np])fet_01v8\s.*\bw=([\d.]+)\s+l=([\d.]+)", re.I)


def sizes():
    """Every (type, W, L) of the cells that the stress bench holds, plus the
    bench's own fixture devices."""
    found = {("n", 2.0, 0.15), ("n", 1.0, 0.15), ("n", 0.42, 0.15), ("p", 0.84, 0.15), ("p", 16.0, 0.15)}
    for cell in CELLS:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as f:
            for line in f:
                if line.startswith("*"):
                    continue
                match = SIZE.search(line)
                if match:
                    found.add((match.group(1), float(match.group(2)), float(match.group(3))))
    return sorted(found)


def deck(process, temp, devices, table):
    lines = kit_lines("threshold sweep", process, temp, SUPPLY) + ["Vg g 0 0"]

    # nfet: source and body at 0; pfet: source and body at VDD, gate at VDD - Vg
    lines.append(f"Egp gp 0 vol='{SUPPLY} - v(g)'")
    vectors = []
    for i, (kind, width, length) in enumerate(devices):
        for j, vds in enumerate(DRAINS):
            name = f"v{i}_{j}"
            if kind == "n":
                lines.append(f"V{name} d{i}_{j} 0 {vds}")
                lines.append(f"X{name} d{i}_{j} g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}")
            else:
                lines.append(f"V{name} d{i}_{j} 0 {SUPPLY - vds}")
                lines.append(f"X{name} d{i}_{j} gp vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length}")
            vectors.append(f"i(v{name})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {SUPPLY} 0.002", f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: vt_floor.py PROCESS TEMP")
    process, temp = sys.argv[1], float(sys.argv[2])
    devices = sizes()
    print(f"vt_floor: {len(devices)} sizes at {process}, {temp:g} C, constant current {CURRENT * 1e9:g} nA x W/L",
          flush=True)

    # sweep every size at once
    with tempfile.TemporaryDirectory() as work:
        table = os.path.join(work, "sweep.txt")
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\n")
        with open(os.path.join(work, "sweep.sp"), "w") as f:
            f.write(deck(process, temp, devices, table))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(table):
            sys.exit("vt_floor: ngspice failed\n" + (run.stdout + run.stderr)[-2000:])
        data = np.loadtxt(table, skiprows=1)

    # threshold of each size and drain voltage
    gate = data[:, 0]
    lowest = {"n": (9.0, None), "p": (9.0, None)}
    print(f"{'type':>4} {'W':>6} {'L':>6} " + " ".join(f"{'Vt at ' + str(v) + ' V':>12}" for v in DRAINS))
    for i, (kind, width, length) in enumerate(devices):
        row = []
        for j, vds in enumerate(DRAINS):
            current = np.abs(data[:, 1 + i * len(DRAINS) + j])
            target = CURRENT * width / length
            if current[0] >= target or current[-1] < target:
                sys.exit(f"vt_floor: {kind}fet {width}/{length} at {vds} V does not cross {target:.3g} A")
            vt = float(np.interp(np.log(target), np.log(np.maximum(current, 1e-30)), gate))
            row.append(vt)
            if vt < lowest[kind][0]:
                lowest[kind] = (vt, f"{width}/{length} at |Vds| {vds} V")
        print(f"{kind + 'fet':>4} {width:>6} {length:>6} " + " ".join(f"{v:>12.3f}" for v in row))
    for kind in "np":
        print(f"vt_floor: lowest |Vt| of the {kind}fet_01v8 sizes = {lowest[kind][0]:.3f} V ({lowest[kind][1]})")


if __name__ == "__main__":
    main()
