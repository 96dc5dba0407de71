#!/usr/bin/env python3
"""Time per bench of the last 'signoff run' (DR-8): for every run folder under
build/signoff/NAME/spec/BENCH/RUN, the time from its deck being written
(run.sp) to its log's last write (run.log), or for a command bench from its
command line (command.log.cmd) to its log's last write (command.log). Each
run is one single-thread process, or a sequence of them, so this is its CPU
time plus any wait for a core (the flow bench runs OpenROAD on two threads).

  python3 tools/bench_times.py [NAME]      (default: marta)
"""
import os
import sys

name = sys.argv[1] if len(sys.argv) > 1 else "marta"
root = os.path.join("build", "signoff", name, "spec")
if not os.path.isdir(root):
    sys.exit(f"bench_times: no runs under {root}")
rows = []
for bench in sorted(os.listdir(root)):
    bdir = os.path.join(root, bench)
    if not os.path.isdir(bdir):
        continue
    times = []
    for run in os.listdir(bdir):
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            sp = os.path.join(bdir, run, start)
            log = os.path.join(bdir, run, end)
            if os.path.exists(sp) and os.path.exists(log):
                times.append(os.path.getmtime(log) - os.path.getmtime(sp))
                break
    if not times:
        sys.exit(f"bench_times: bench {bench} has no finished run")
    rows.append((bench, len(times), sum(times), max(times)))
print(f"{'bench':10} {'runs':>5} {'total min':>10} {'longest s':>10}")
for bench, n, tot, mx in rows:
    print(f"{bench:10} {n:5d} {tot / 60:10.1f} {mx:10.1f}")
print(f"{'all':10} {sum(r[1] for r in rows):5d} {sum(r[2] for r in rows) / 60:10.1f} {max(r[3] for r in rows):10.1f}")
