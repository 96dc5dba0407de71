#!/usr/bin/env python3
# MARTA WRITE1 wordline over the supply range
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from benchenv import needer, reporter, run_folder   # noqa: E402
from colbench import C0, TDHOLD, TDSET, TWLI, TWLO, W0, pwl   # noqa: E402
from gen_netlists import N, STUB_WL_UM, WIRE   # noqa: E402

# 25 mV steps: the highest WL sits at the last supply where the boost
# latches, which a 50 mV grid can step over
SUPPLIES = [round(1.600 + 0.025 * i, 3) for i in range(15)]
RATING = 1.95                  # V, the kit's limit for its 1.8 V devices
MARGIN = 0.001                 # V, as the stress bench counts a pair above it
# The detector's offset, applied as a DC source in series with the replica
# access device's gate in this bench's copy of wl_driver. A positive offset
# makes the detector read WL high, so the target falls. 30 mV moves the
# target about 34 mV, about 4 sigma of its spread (8.7 mV in 80 mismatch
# samples of every device at fs, 0 C, 1.85 V).
OFFSETS = (-0.030, 0.030)
REPLICA = "XDA"

W1_HELD = 100.0


need = needer("wlsweep")
HEADER = need("SIGNOFF_HEADER")
NETLIST = need("SIGNOFF_NETLIST")
PROCESS = need("SIGNOFF_PROCESS")
TEMP = float(need("SIGNOFF_TEMP"))
RUN = run_folder("wlsweep")
say, fail = reporter("wlsweep")


def offset_driver():
    """wl_driver from the run's netlist, renamed, with the offset source on the
    replica's gate."""
    text = open(NETLIST).read()
    found = re.search(r"^\.subckt wl_driver\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        fail(f"{NETLIST} holds no wl_driver")
    lines = found.group(0).splitlines()
    out = []
    hits = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(line.replace(words[1], "wl_driver_offset", 1))
            out.append("VOFF WLOFF WL {voff}")
            continue
        if words and words[0].upper() == REPLICA:
            if len(words) < 5 or words[2].upper() != "WL":
                fail(f"the replica {REPLICA} does not have its gate on WL: {line}")
            words[2] = "WLOFF"
            line = " ".join(words)
            hits += 1
        out.append(line)
    if hits != 1:
        fail(f"wl_driver has {hits} devices named {REPLICA}, not one")
    return "\n".join(out)


def column(pins):
    """One row's driver, its 16 cells and the selected cell's column. The
    column's other 15 cells and the row's other 15 are one pc_cell with
    m = 15 each: they load WL, the bitlines and SRC but store alike."""
    stub = STUB_WL_UM * WIRE
    lines = ["Vdd vdd 0 {vdd}"]
    for name, (node, edges, init) in pins.items():
        lines.append(pwl(name, node, edges, init))
    lines += ["* wordline driver of row 0, its detector offset",
              "XWLD wl_in rd we0 we1 wl0 vdd 0 wl_driver_offset",
              "* the selected cell and the row's other cells (storing X)",
              "XC0 bl1 bl2 wl0 src1 src2 0 0 ml vdd 0 pc_cell",
              f"XW0 0 0 wl0 0 0 0 0 ml vdd 0 pc_cell m={N - 1}",
              f"CWS0 wl0 0 {stub:.1f}f",
              "* the column's other cells on idle wordlines (storing 0)",
              f"XCC bl1 bl2 0 src1 src2 0 0 ml vdd 0 pc_cell m={N - 1}",
              "* matchlines held by the idle precharge",
              "XMLP ml 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58",
              "* the column's write driver and read circuits, with marta_col's periphery wire",
              "XWD we0 we1 rd d1 d2 bl1 bl2 src1 src2 vdd 0 write_driver",
              "XR1 blpre_n bl1 q1 vdd 0 bl_read",
              "XR2 blpre_n bl2 q2 vdd 0 bl_read",
              "CSBL1 bl1 0 4.6f", "CSBL2 bl2 0 4.6f", "CSBB bl1 bl2 3.0f",
              "CSSRC1 src1 0 7.6f", "CSSRC2 src2 0 7.6f",
              "* states: the selected cell '1', the rest as written",
              ".ic v(xc0.s1)=0 v(xc0.s1b)={vdd} v(xc0.s2)={vdd} v(xc0.s2b)=0",
              ".ic v(xw0.s1)=0 v(xw0.s1b)={vdd} v(xw0.s2)=0 v(xw0.s2b)={vdd}",
              ".ic v(xcc.s1)={vdd} v(xcc.s1b)=0 v(xcc.s2)=0 v(xcc.s2b)={vdd}"]
    return "\n".join(lines)


def deck():
    t0 = 1.0
    t1 = t0 + C0 + TDSET
    pins = {"we0": ("we0", [(t0, 1), (t0 + W0, 0)], 0),
            "we1": ("we1", [(t1, 1), (t1 + W1_HELD, 0)], 0),
            "wlin": ("wl_in", [(t0 + TWLI, 1), (t0 + W0 - TWLO, 0),
                               (t1 + TWLI, 1), (t1 + W1_HELD - TWLO, 0)], 0),
            "d1": ("d1", [(t1 - TDSET, 1), (t1 + W1_HELD + TDHOLD, 0)], 0),
            "d2": ("d2", [], 0), "rd": ("rd", [], 0), "pre": ("blpre_n", [], 1)}
    body = column(pins)
    tend = t1 + W1_HELD + 3.0
    lines = [f"MARTA WRITE1 wordline sweep at {PROCESS}, {TEMP:g} C",
             f".include {HEADER}",
             f".include {NETLIST}",
             ".param voff=0",
             offset_driver(),
             body,
             ".control",
             "set num_threads=1",
             "save vdd wl0 xwld.bst xc0.s1 xc0.s1b"]
    for vdd in SUPPLIES:
        for off in OFFSETS:
            tag = f"{vdd:.3f} V, offset {off * 1000:+.0f} mV"
            lines += [f"alterparam vdd={vdd}",
                      f"alterparam voff={off}",
                      "reset",
                      f"tran 10p {tend:.2f}n 0 200p",
                      "let peak = vecmax(v(wl0))",
                      "let plate = -vecmin(v(xwld.bst))",
                      f"let over = v(wl0) gt {RATING + MARGIN}",
                      "let overint = integ(over)",
                      "let overns = overint[length(overint) - 1] * 1e9",
                      f"let flipped = (vecmin(v(xc0.s1b) + 9 * (time lt {t1}e-9) + 9 * (time gt {t1 + 7.5}e-9)) lt {vdd / 2})",
                      f"let written = (v(xc0.s1)[length(time) - 1] gt {0.9 * vdd}) * flipped",
                      f"echo \"point {tag}: peak $&peak V, over {RATING} V for $&overns ns, plate $&plate V below ground, written $&written\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(SUPPLIES) * len(OFFSETS)


POINT = re.compile(r"^point (\S+) V, offset (\S+) mV: peak (\S+) V, over \S+ V for (\S+) ns, "
                   r"plate (\S+) V below ground, written (\S+)$")


def main():
    say(f"process {PROCESS}, {TEMP:g} C, supplies {SUPPLIES[0]} to {SUPPLIES[-1]} V, "
        f"detector offsets {', '.join(f'{o * 1000:+.0f}' for o in OFFSETS)} mV, WE1 held {W1_HELD:g} ns")
    text, count = deck()
    path = os.path.join(RUN, "wlsweep.sp")
    with open(path, "w") as f:
        f.write(text)
    start = time.time()
    run = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, "wlsweep.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode} (see wlsweep.log)")
    bad = [l for l in (run.stdout + run.stderr).splitlines()
           if re.search(r"error|timestep too small|aborted|singular matrix|no such vector", l, re.I)]
    if bad:
        fail(f"ngspice: {bad[0].strip()} (see wlsweep.log)")
    say(f"ngspice took {time.time() - start:.0f} s")

    # read every point
    points = []
    for line in run.stdout.splitlines():
        m = POINT.match(line.strip())
        if m:
            points.append(tuple(float(x) for x in m.groups()))
        elif line.startswith("point"):
            fail(f"a line that does not parse: {line.strip()}")
    if len(points) != count:
        fail(f"{len(points)} points of {count}")
    for vdd, off, peak, over, plate, written in points:
        say(f"{vdd:.3f} V, offset {off:+.0f} mV: WL peak {peak:.4f} V, above {RATING} V for {over:.3f} ns, "
            f"plate down to {-plate:.3f} V{'' if written else ', NOT WRITTEN'}")

    # figures, worst over the sweep
    top = max(points, key=lambda p: p[2])
    longest = max(points, key=lambda p: p[3])
    print(f"wl_peak_v = {top[2]:.4f}")
    print(f"wl_over_ns = {longest[3]:.3f}")
    print(f"plate_forward_v = {max(p[4] for p in points):.4f}")
    print(f"write_fail = {sum(1 for p in points if not p[5])}")
    say(f"wl_peak_v at {top[0]:.3f} V, offset {top[1]:+.0f} mV; wl_over_ns at {longest[0]:.3f} V, offset {longest[1]:+.0f} mV")
    say("done")


if __name__ == "__main__":
    main()
