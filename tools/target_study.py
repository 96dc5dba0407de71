#!/usr/bin/env python3
# DC study of the WRITE1 regulator's balance in wl_driver (design aid, not a
# bench: no row reads it). The detector, the plate regulator and TR2 are
# taken line by line from cells/wl_driver.spice; WL is swept by a source and
# the plate BST follows the boost ratio, BST = (WL - VDD) / C_RATIO, as it
# does once the loop has settled. The target is the WL where the mirror's
# current into BST equals the sink's; TR2's trip is the WL where TR2 crosses
# VDD/2.
#   python3 tools/target_study.py fs 0 1.6            one point
#   python3 tools/target_study.py fs 0 1.6 80         80 mismatch samples
# WL_DRIVER=path reads another copy of the cell (an earlier commit's).
import os
import statistics
import subprocess
import sys
import tempfile

import numpy as np
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pfet_sweep import kit_lines   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = ("XDA", "XDD", "XPU", "XPQ", "XPD", "XPS", "XPN", "XDN2", "XDP2")
# boost capacitor (about 45 fF inverted) against about 170 fF of wordline
C_RATIO = 0.21


def devices():
    found = {}
    with open(os.environ.get("WL_DRIVER", os.path.join(ROOT, "cells", "wl_driver.spice"))) as f:
        for line in f:
            name = line.split(" ", 1)[0]
            if name in DEVICES:
                found[name] = line.rstrip("\n")
    missing = [d for d in DEVICES if d not in found]
    if missing:
        sys.exit(f"target_study: not in wl_driver.spice: {', '.join(missing)}")
    return [found[d] for d in DEVICES]


def deck(process, temp, vdd, seed):
    lines = kit_lines("wl_driver regulator balance", process, temp, vdd)
    # draw mismatch from the deck's own seed, as the signoff decks do
    if seed is not None:
        lines[1] = lines[1].replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        lines.append(f".option seed={seed}")
    lines += ["Vss vss 0 0", f"Vwl wl 0 {vdd}", f"Vba ba 0 {vdd}"]
    lines += devices()
    lines += [f"Bbst bst 0 V=max(0.05, min({vdd - 0.05}, (v(wl)-{vdd})/{C_RATIO}))",
              ".control", "set num_threads=1",
              f"dc vwl {vdd} 2.3 0.001",
              "wrdata balance.txt i(bbst) v(tr2) v(rs)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(args):
    process, temp, vdd, seed = args
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "study.sp"), "w") as f:
            f.write(deck(process, temp, vdd, seed))
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\n")
        subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder,
                       capture_output=True, text=True, timeout=300)
        table = os.path.join(folder, "balance.txt")
        if not os.path.exists(table):
            sys.exit(f"target_study: ngspice gave no result at {process}, {temp} C, {vdd} V (seed {seed})")
        data = np.loadtxt(table)
    wl, sink_wins, tr2, rs = data[:, 0], data[:, 1] < 0, data[:, 3], data[:, 5]
    if sink_wins[0]:
        # the sink already wins at WL = VDD: the target is at or below VDD
        return (vdd, vdd, rs[0])
    if not sink_wins[-1]:
        sys.exit(f"target_study: no balance up to 2.3 V at {process}, {temp} C, {vdd} V (seed {seed})")
    i = int(np.argmax(sink_wins))
    target = float(np.interp(0.0, data[i - 1:i + 1, 1], wl[i - 1:i + 1]))
    low = tr2 < vdd / 2
    trip = vdd if low[0] else float(wl[int(np.argmax(low))])
    return (target, trip, float(rs[i]))


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: target_study.py PROCESS TEMP VDD [SAMPLES]")
    process, temp, vdd = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    if len(sys.argv) == 4:
        target, trip, rs = run((process, temp, vdd, None))
        if target <= vdd:
            print(f"target_study: {process}, {temp:g} C, {vdd} V: target at or below VDD")
            return
        decision = "TR2 low already at WL = VDD: no boost" if trip <= vdd else f"TR2 trips at {trip:.4f} V"
        print(f"target_study: {process}, {temp:g} C, {vdd} V: target {target:.4f} V, "
              f"{decision}, RS {rs:.4f} V")
        return
    samples = int(sys.argv[4])
    jobs = [(process, temp, vdd, seed) for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(int(os.environ.get("STUDY_JOBS", "4"))) as pool:
        found = list(pool.map(run, jobs))
    # samples whose target or trip sits at VDD carry no balance above it
    boosted = [r for r in found if r[0] > vdd and r[1] > vdd]
    if len(boosted) < 2:
        sys.exit(f"target_study: {len(boosted)} of {samples} samples balance above VDD")
    targets = [r[0] for r in boosted]
    gaps = [r[1] - r[0] for r in boosted]
    print(f"target_study: {process}, {temp:g} C, {vdd} V, {len(boosted)} of {samples} mismatch samples "
          f"with a balance above VDD: "
          f"target mean {statistics.mean(targets):.4f} V, sigma {1e3 * statistics.stdev(targets):.1f} mV; "
          f"TR2 trip minus target mean {1e3 * statistics.mean(gaps):.1f} mV, "
          f"sigma {1e3 * statistics.stdev(gaps):.1f} mV")


if __name__ == "__main__":
    main()
