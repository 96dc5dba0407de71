#!/usr/bin/env python3
"""Recorded vectors of the sequencer: the good-model run of tb/marta_seq_tb.sv at the model's built-in values."""
import os
import re
import sys

import seqtb

seqtb.progress = sys.stderr

folder = os.path.join(seqtb.ROOT, "build", "record_vectors")
os.makedirs(folder, exist_ok=True)
vectors = os.path.join(folder, "seq_vectors.txt")
if os.path.exists(vectors):
    os.remove(vectors)

# Run the bench and keep the file only from a clean run
figures = seqtb.main_bench(folder, ["+vectors=" + vectors])
bad = {name: value for name, value in figures.items() if value != 0}
if bad:
    seqtb.fail(f"the recorded run is not clean ({bad}), so no vectors are written")
if not os.path.isfile(vectors):
    seqtb.fail(f"the bench wrote no {vectors}")

with open(vectors) as handle:
    text = handle.read()
lines = text.splitlines()
if not lines or lines[0] != "# marta_seq vectors, CLK 2.5 ns":
    seqtb.fail(f"{vectors} does not start with the format's header")


# Read the macro's pin names from the transistor netlist's PINS list
def netlist_pins():
    names, inside = [], False
    with open(os.path.join(seqtb.ROOT, "cells", "marta_crit.spice")) as handle:
        for line in handle:
            if line.startswith("* PINS:"):
                inside = True
            elif inside and line.startswith("*   "):
                names += line[1:].split()
            elif inside:
                break
    return set(names)


# Check every line against the format: inputs at time 0, then changes only
known = netlist_pins()
level, last_time, expects = {}, 0.0, 0
for number, line in enumerate(lines, 1):
    if line.startswith("#"):
        continue
    match = re.fullmatch(r"(pin|expect) (\d+\.\d{3}) (\w+) ([01])", line)
    if not match or match.group(3) not in known:
        seqtb.fail(f"line {number} of {vectors} is not a vector line: {line}")
    kind, time, pin, value = match.group(1), float(match.group(2)), match.group(3), match.group(4)
    if time < last_time:
        seqtb.fail(f"line {number} of {vectors} goes back in time")
    last_time = time
    if kind == "expect":
        expects += 1
    elif time == 0.0:
        if pin in level:
            seqtb.fail(f"line {number} of {vectors} sets {pin} twice at time 0")
        level[pin] = value
    elif level.get(pin) in (None, value):
        seqtb.fail(f"line {number} of {vectors} is no change of an input set at time 0")
    else:
        level[pin] = value
if len(level) != 85 or expects == 0:
    seqtb.fail(f"{vectors} holds {len(level)} inputs and {expects} expect lines")
sys.stdout.write(text)
print(f"record_vectors: {len(lines)} lines", file=sys.stderr)
