#!/usr/bin/env python3
# MARTA device-stress bench
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from benchenv import needer, reporter, run_folder   # noqa: E402
from colbench import (C0, C1, TDHOLD, TDSET, TWLI, TWLO, W0, W1,   # noqa: E402
                      fixture)

SUPPLIES = (1.6, 1.75, 1.95)
RATING = 1.95                  # V, the kit's limit for its 1.8 V devices
# A pair counts as above its rating only 1 mV past it, so that a device
# across the 1.95 V supply itself, or its few-mV edge overshoot, is not
# counted as stressed.
MARGIN = 0.001
SUBSTRATE = {"0", "gnd"}

# A device conducts when its gate is past the lower of source and drain
# (nfet), or below the higher (pfet), by more than these. Each is the lowest
# constant-current threshold (100 nA x W/L) of that type at ff, 85 C over the
# sizes in the bench, |Vds| 0.05 and 1.95 V, minus 0.1 V, so that devices
# near threshold are counted as conducting (`python3 tools/vt_floor.py ff 85`:
# nfet 0.424 V at 0.42/16, pfet 0.209 V at 1.0/0.15 with 1.95 V of DIBL).
CONDUCT = {"n": 0.32, "p": 0.10}

# the held WRITE1 and the search (ns); the other pulses are the datasheet's
W1_LONG = 100.0
TPRE = 1.2; TS = 5.0
IDLE = 160.0

# kit MOS devices and the rating of each family; any other kit MOS fails
KIT_MOS = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_(\w+)$")
RATED = {"01v8": RATING, "01v8_lvt": RATING, "01v8_hvt": RATING}
PAIRS = (("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
GATE_PAIRS = PAIRS[:3]
TERMINALS = "dgsb"


need = needer("stress")
HEADER = need("SIGNOFF_HEADER")
NETLIST = need("SIGNOFF_NETLIST")
PROCESS = need("SIGNOFF_PROCESS")
TEMP = float(need("SIGNOFF_TEMP"))
RUN = run_folder("stress")
say, fail = reporter("stress")


# ---- the run: column, drivers and sense amplifier through one sequence ------

def sequence():
    """Pin edges of the whole run, the levels that show that it ran as
    intended (label, ns, node, high), the operation windows (label, start ns,
    end ns) that cover the run end to end, and its end time (ns)."""
    edges = {k: [] for k in ("we0", "we1", "wl_in", "d1", "d2", "rd", "blpre_n", "pren", "sld", "slbd")}
    expect = []
    windows = []
    t = 1.0

    def window(label, end):
        windows.append((label, windows[-1][2] if windows else 0.0, end))

    def write0(ts):
        edges["we0"].extend([(ts, 1), (ts + W0, 0)])
        edges["wl_in"].extend([(ts + TWLI, 1), (ts + W0 - TWLO, 0)])
        return ts + C0

    def write1(ts, data, width):
        edges["we1"].extend([(ts, 1), (ts + width, 0)])
        edges["wl_in"].extend([(ts + TWLI, 1), (ts + width - TWLO, 0)])
        edges[data].extend([(ts - TDSET, 1), (ts + width + TDHOLD, 0)])
        return ts + width + C1 - W1

    def search(ts, key):
        edges["pren"].extend([(ts + TPRE, 1), (ts + TS - 0.2, 0)])
        edges[key].extend([(ts + TPRE, 1), (ts + TS - 0.2, 0)])
        return ts + TS

    # WRITE0 of row 0, the held WRITE1 of half 1: row 0 stores '0'
    t = write0(t)
    window("first WRITE0", t)
    t = write1(t + TDSET, "d1", W1_LONG)
    window("held WRITE1 of half 1", t)
    expect += [("row 0 after the held WRITE1", t - 0.1, "xcol.xc0.s1", True),
               ("row 0 after the held WRITE1", t - 0.1, "xcol.xc0.s2", False)]

    # WRITE0 again, a normal WRITE1 of half 2: row 0 stores '1'
    t = write0(t)
    window("second WRITE0", t)
    t = write1(t + TDSET, "d2", W1)
    window("WRITE1 of half 2", t)
    expect += [("row 0 after the second WRITE1", t - 0.1, "xcol.xc0.s1", False),
               ("row 0 after the second WRITE1", t - 0.1, "xcol.xc0.s2", True)]

    # read of row 0 (the read bench's pin order)
    edges["rd"].extend([(t + 0.5, 1), (t + 15.4, 0)])
    edges["blpre_n"].extend([(t + 1.0, 0), (t + 3.0, 1)])
    edges["wl_in"].extend([(t + 3.1, 1), (t + 15.1, 0)])
    t += 17.0
    window("read", t)

    # search: key 1 hits row 0, key 0 misses
    expect.append(("the hit's MATCH at its strobe", t + 3.0, "match", True))
    t = search(t, "sld")
    window("hit search", t)
    expect.append(("the miss's MATCH at its strobe", t + 3.0, "match", False))
    t = search(t, "slbd")
    window("miss search", t)
    window("idle tail", t + IDLE)
    return edges, expect, windows, t + IDLE


def deck(vdd, raw):
    edges, _, _, tend = sequence()
    pins = {"we0": ("we0", edges["we0"], 0), "we1": ("we1", edges["we1"], 0),
            "wlin": ("wl_in", edges["wl_in"], 0), "wlin1": ("wl_in1", [], 0),
            "d1": ("d1", edges["d1"], 0), "d2": ("d2", edges["d2"], 0),
            "rd": ("rd", edges["rd"], 0), "pre": ("blpre_n", edges["blpre_n"], 1),
            "pren": ("pren", edges["pren"], 0), "sld": ("sld", edges["sld"], 0),
            "slbd": ("slbd", edges["slbd"], 0)}
    states = ["1"] + ["0"] * 14 + ["X"]
    body = fixture(pins, states, wl_pins={0: "wl_in", 1: "wl_in1"}, search=True)
    body = body.replace("$ROOT", ROOT)
    lines = [f"MARTA device stress at {vdd} V",
             f".include {HEADER}",
             f".include {NETLIST}",
             body,
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             f"alterparam vdd={vdd}",
             "reset",
             f"tran 10p {tend:.2f}n 0 50p",
             f"write {raw}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", tend


FATAL = re.compile(r"error|timestep too small|aborted|singular matrix|no such vector", re.I)


def simulate(vdd):
    tag = f"{vdd:.2f}".replace(".", "v")
    path = os.path.join(RUN, f"stress_{tag}.sp")
    raw = os.path.join(RUN, f"stress_{tag}.raw")
    text, tend = deck(vdd, raw)
    with open(path, "w") as f:
        f.write(text)
    if os.path.exists(raw):
        os.remove(raw)
    say(f"ngspice at {vdd} V, {PROCESS}, {TEMP:g} C, {tend:.0f} ns ({os.path.basename(path)})")
    start = time.time()
    run = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    log = os.path.join(RUN, f"stress_{tag}.log")
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice at {vdd} V exited with {run.returncode} (see {os.path.basename(log)})")
    bad = [line for line in (run.stdout + run.stderr).splitlines() if FATAL.search(line)]
    if bad:
        fail(f"ngspice at {vdd} V: {bad[0].strip()} (see {os.path.basename(log)})")
    say(f"ngspice at {vdd} V took {time.time() - start:.0f} s")
    return path, raw, tend


# ---- the raw file -------------------------------------------------------------

def read_raw(path, tend):
    """Names and data (points x vectors) of a binary ngspice raw file holding
    one real transient plot that reaches tend (ns)."""
    if not os.path.exists(path):
        fail(f"no raw file {os.path.basename(path)}")
    with open(path, "rb") as f:
        blob = f.read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        fail(f"{os.path.basename(path)} is not a binary raw file")
    head = blob[:mark].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in head:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(re.sub(r"^v\((.*)\)$", r"\1", parts[1].lower()))
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        fail(f"{os.path.basename(path)} holds complex data")
    count = int(fields.get("No. Variables", "0"))
    points = int(fields.get("No. Points", "0"))
    if count != len(names) or count < 2 or names[0] != "time":
        fail(f"{os.path.basename(path)}: a variable list that does not parse")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size != count * points:
        fail(f"{os.path.basename(path)} is short: {data.size} values for {points} points of {count}")
    data = data.reshape(points, count)
    if points < 100 or data[-1, 0] < tend * 1e-9 * (1 - 1e-6):
        fail(f"{os.path.basename(path)} ends at {data[-1, 0] * 1e9:.3f} ns, before {tend:.2f} ns")
    if not np.all(np.isfinite(data)):
        fail(f"{os.path.basename(path)} holds values that are not finite")
    return names, data


# ---- the netlist, flattened ---------------------------------------------------

def logical_lines(path, seen, title=False):
    """Lines of one file with continuations joined and comments dropped;
    .include lines of project files are followed, the kit's are not."""
    path = os.path.normpath(path)
    if path in seen:
        fail(f"{path} is included twice")
    seen.add(path)
    out = []
    with open(path) as f:
        raw = f.read().splitlines()

    # drop a deck's title line and inline comments
    if title:
        raw = raw[1:]
    for line in raw:
        line = re.sub(r"(^|\s)(\$(\s|$)|;).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                fail(f"{path}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((path, line))
    lines = []
    for where, line in out:
        word = line.split()[0].lower()
        if word in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = target.replace("$ROOT", ROOT)
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(where), target)
            if os.path.normpath(target) == os.path.normpath(HEADER) or is_kit(target):
                continue
            lines += logical_lines(target, seen)
        elif word == ".lib":
            parts = line.split()
            if len(parts) < 3 or not is_kit(parts[1]):
                fail(f"{where}: a .lib of a project file, which this bench does not follow: {line}")
        else:
            lines.append((where, line))
    return lines


def is_kit(path):
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and os.path.normpath(path).startswith(os.path.normpath(kit))


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    return [t for t in line.split() if t != "params:"]


def parse(lines):
    """Subcircuit definitions, top-level elements and global nodes."""
    subckts = {}
    top = []
    glob = set(SUBSTRATE)
    current = None
    control = False
    for where, line in lines:
        t = tokens(line)
        word = t[0]
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
        elif word == ".subckt":
            if current is not None:
                fail(f"{where}: nested .subckt {t[1]}")
            ports = [p for p in t[2:] if "=" not in p]
            if t[1] in subckts:
                fail(f"{where}: subcircuit {t[1]} is defined twice")
            current = (t[1], ports, [])
        elif word == ".ends":
            if current is None:
                fail(f"{where}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word == ".global":
            glob.update(t[1:])
        elif word == ".end":
            break
        elif word.startswith("."):
            continue
        else:
            (current[2] if current else top).append((where, t))
    if current is not None:
        fail(f"subcircuit {current[0]} has no .ends")
    return subckts, top, glob


def flatten(subckts, top, glob):
    """Every kit MOS device of the netlist: (hierarchical name, model, type, {d,g,s,b: node})."""
    devices = []
    skipped = {}

    def node(name, prefix, ports):
        if name in ports:
            return ports[name]
        if name in glob:
            return "0" if name in SUBSTRATE else name
        return prefix + name

    def walk(elements, prefix, ports, depth):
        if depth > 20:
            fail(f"subcircuits nested deeper than 20 levels at {prefix}")
        for where, t in elements:
            name = t[0]
            kind = name[0]
            if kind == "x":
                words = [w for w in t[1:] if "=" not in w]
                if not words:
                    fail(f"{where}: instance {name} has no subcircuit")
                model, nets = words[-1], words[:-1]
                mos = KIT_MOS.match(model)
                if mos:
                    add(where, prefix + name, model, mos, nets, prefix, ports)
                elif model in subckts:
                    inner, body = subckts[model]
                    if len(inner) != len(nets):
                        fail(f"{where}: {name} gives {len(nets)} nodes to {model}, which has {len(inner)} ports")
                    mapped = {p: node(n, prefix, ports) for p, n in zip(inner, nets)}
                    walk(body, prefix + name + ".", mapped, depth + 1)
                elif model.startswith("sky130_fd_pr__"):
                    skipped[model] = skipped.get(model, 0) + 1
                else:
                    fail(f"{where}: {name} calls {model}, which is neither defined nor a kit device")
            elif kind == "m":
                words = [w for w in t[1:] if "=" not in w]
                if len(words) < 5:
                    fail(f"{where}: MOS line {name} does not parse")
                mos = KIT_MOS.match(words[4])
                if not mos:
                    fail(f"{where}: MOS {name} of model {words[4]}, which is not a kit MOS")
                add(where, prefix + name, words[4], mos, words[:4], prefix, ports)
            else:
                skipped[kind] = skipped.get(kind, 0) + 1

    def add(where, full, model, mos, nets, prefix, ports):
        if len(nets) != 4:
            fail(f"{where}: {full} ({model}) has {len(nets)} terminals, not 4")
        family = mos.group(2)
        if family not in RATED:
            fail(f"{where}: {full} is a {model}, whose rating this bench does not hold")
        terms = {k: node(n, prefix, ports) for k, n in zip(TERMINALS, nets)}
        devices.append((full, model.replace("sky130_fd_pr__", ""), mos.group(1), RATED[family], terms))

    walk(top, "", {}, 0)
    return devices, skipped


# ---- stress of every device ---------------------------------------------------

def summed_above(t, x, bounds):
    """Time (s) that x is above 0 within each window between successive
    bounds (s), crossings interpolated."""
    if not (x > 0).any():
        return np.zeros(len(bounds) - 1)
    a = x[:-1]
    b = x[1:]
    share = ((a > 0) & (b > 0)).astype(float)
    cross = (a > 0) != (b > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(a > 0, a / (a - b), b / (b - a))
    share = np.where(cross, part, share)
    total = np.concatenate(([0.0], np.cumsum(share * np.diff(t))))
    return np.diff(np.interp(bounds, t, total))


def worst_window(t, excess, level, vgs, bounds, sums, labels):
    """The window in which excess is above 0 for the longest summed time:
    that time (s), the window, the first time above in it (s), the largest
    level there (V) with Vgs at that moment, and whether it is still above at
    the end of the run."""
    k = int(np.argmax(sums))
    if sums[k] <= 0:
        return {"value": 0.0, "op": None, "when": None, "level": 0.0, "vgs": 0.0, "tail": False}
    inside = np.where((t >= bounds[k]) & (t <= bounds[k + 1]))[0]
    above = inside[excess[inside] > 0]
    if not above.size:
        above = inside[[int(np.argmax(excess[inside]))]]
    j = above[int(np.argmax(level[above]))]
    return {"value": float(sums[k]), "op": labels[k], "when": float(t[above[0]]), "level": float(level[j]),
            "vgs": float(vgs[j]), "tail": bool(excess[-1] > 0 and k == len(sums) - 1)}


def largest(t, level, vgs, where=None):
    """Largest level (V), optionally only where a mask holds, its time (s) and Vgs then."""
    if where is not None:
        if not where.any():
            return {"value": 0.0, "when": None, "vgs": 0.0}
        level = np.where(where, level, -np.inf)
    j = int(np.argmax(level))
    return {"value": float(level[j]), "when": float(t[j]), "vgs": float(vgs[j])}


def junctions(kind, terms):
    """(label, plus, minus) for every junction: forward when plus is above
    minus. An nfet whose body is not the substrate sits in an isolated p-well,
    whose deep n-well is tied to the bench's supply node vdd."""
    out = []
    if kind == "n":
        out += [("b-d", "b", "d"), ("b-s", "b", "s")]
        if terms["b"] not in SUBSTRATE:
            out.append(("pwell-dnw", "b", "vdd"))
    else:
        out += [("d-b", "d", "b"), ("s-b", "s", "b"), ("sub-nwell", "0", "b")]
    return out


def check_sequence(names, data, vdd):
    """Fail unless the writes and the searches did what they were meant to."""
    t = data[:, 0] * 1e9
    for label, when, net, high in sequence()[1]:
        if net not in names:
            fail(f"the raw data holds no {net}")
        level = float(np.interp(when, t, data[:, names.index(net)]))
        if (level > vdd / 2) != high:
            fail(f"{vdd} V: {label}: {net} at {level:.3f} V at {when:.1f} ns, so the sequence did not run as intended")
    say(f"{vdd} V: both writes and both searches ran as intended")


def check(devices, names, data, windows):
    """Every figure of every device: the worst pair, the worst summed time
    above the rating within one operation, the worst junction, and the same
    for the gate pairs (oxide) and for drain to source while conducting (hot)."""
    t = data[:, 0]
    bounds = np.array([w[1] for w in windows] + [windows[-1][2]]) * 1e-9
    labels = [w[0] for w in windows]
    index = {n: i for i, n in enumerate(names)}
    if "vdd" not in index:
        fail("the raw data holds no vdd")
    zero = np.zeros_like(t)
    bound = RATING + MARGIN

    def volts(net):
        if net in SUBSTRATE:
            return zero
        if net not in index:
            return None
        return data[:, index[net]]

    results = []
    for full, model, kind, rated, terms in devices:
        v = {}
        for k, net in terms.items():
            v[k] = volts(net)
            if v[k] is None:
                fail(f"{full}: terminal {k} on node {net}, which the raw data does not hold")
        v["vdd"] = data[:, index["vdd"]]
        v["0"] = zero

        # gate against the lower (nfet) or higher (pfet) of source and drain
        if kind == "n":
            vgs = v["g"] - np.minimum(v["s"], v["d"])
            drive = vgs
        else:
            vgs = v["g"] - np.maximum(v["s"], v["d"])
            drive = -vgs
        entry = {"device": full, "model": model}

        # terminal pairs: any pair, and the gate pairs alone
        pairs = {}
        for a, b in PAIRS:
            x = np.abs(v[a] - v[b])
            excess = x - (rated + MARGIN)
            pairs[(a, b)] = (x, excess, largest(t, x, vgs), summed_above(t, excess, bounds))
        for key, group in (("", PAIRS), ("oxide", GATE_PAIRS)):
            a, b = max(group, key=lambda p: pairs[p][2]["value"])
            entry[key or "peak"] = dict(pairs[(a, b)][2], pair=f"{a}-{b}")
            a, b = max(group, key=lambda p: pairs[p][3].max())
            x, excess, _, sums = pairs[(a, b)]
            entry[(key + "_" if key else "") + "over"] = dict(worst_window(t, excess, x, vgs, bounds, sums, labels),
                                                              pair=f"{a}-{b}")

        # drain to source while the device conducts
        on = drive > CONDUCT[kind]
        vds = np.abs(v["d"] - v["s"])
        entry["hot"] = dict(largest(t, vds, vgs, on), pair="d-s")
        excess = np.minimum(vds - (rated + MARGIN), drive - CONDUCT[kind])
        entry["hot_over"] = dict(worst_window(t, excess, vds, vgs, bounds, summed_above(t, excess, bounds), labels),
                                 pair="d-s")

        # junctions, the worst of each kind kept apart
        forward = {"value": -9.0}
        wells = {}
        for label, plus, minus in junctions(kind, terms):
            x = v[plus] - v[minus]
            i = int(np.argmax(x))
            group = label if "well" in label else "diffusion"
            if group not in wells or x[i] > wells[group][0]:
                wells[group] = (float(x[i]), label, float(t[i]))
            if x[i] > forward["value"]:
                forward = {"value": float(x[i]), "pair": label, "when": float(t[i]), "vgs": float(vgs[i])}
        entry["forward"] = forward
        entry["wells"] = wells
        results.append(entry)
    return results


# figure key, printed name, what it is
FIGURES = (("peak", "stress_peak_v", "largest voltage across two terminals"),
           ("over", "stress_over_ns", f"worst summed time of a pair above {RATING} V within one operation"),
           ("forward", "stress_forward_v", "worst forward bias of a junction"),
           ("oxide", "stress_oxide_v", "largest gate to source, drain or body"),
           ("oxide_over", "stress_oxide_ns", f"worst summed time of a gate pair above {RATING} V within one operation"),
           ("hot", "stress_hot_v", "largest drain to source while conducting"),
           ("hot_over", "stress_hot_ns", f"worst summed time of drain to source above {RATING} V while conducting, "
                                         "within one operation"))


def describe(entry, key, vdd):
    """One line on a device's figure: device, pair, value, Vgs, time."""
    item = entry[key]
    where = f"{entry['device']} ({entry['model']}) {item.get('pair', '')} at {vdd} V"
    if key.endswith("over"):
        if item["value"] <= 0:
            return f"{where}: none"
        tail = ", still above at the end of the run (a lower bound)" if item["tail"] else ""
        return (f"{where}: {item['value'] * 1e9:.3f} ns in the {item['op']} from {item['when'] * 1e9:.3f} ns, "
                f"up to {item['level']:.4f} V, Vgs {item['vgs']:.3f} V then{tail}")
    if item["when"] is None:
        return f"{where}: never conducting"
    return f"{where}: {item['value']:.4f} V at {item['when'] * 1e9:.3f} ns, Vgs {item['vgs']:.3f} V then"


def main():
    say(f"process {PROCESS}, {TEMP:g} C, supplies {', '.join(str(v) for v in SUPPLIES)} V, in {RUN}")
    say(f"conducting: nfet gate {CONDUCT['n']} V above the lower of source and drain, "
        f"pfet gate {CONDUCT['p']} V below the higher")
    _, _, windows, _ = sequence()
    say("operations: " + ", ".join(f"{label} {start:.1f}-{end:.1f} ns" for label, start, end in windows))
    worst = {key: None for key, _, _ in FIGURES}
    for vdd in SUPPLIES:
        deck_path, raw, tend = simulate(vdd)

        # read back, check the sequence, flatten the netlist
        names, data = read_raw(raw, tend)
        say(f"{os.path.basename(raw)}: {data.shape[0]} points of {data.shape[1]} vectors")
        check_sequence(names, data, vdd)
        devices, skipped = flatten(*parse(logical_lines(deck_path, set(), title=True)))
        if not devices:
            fail(f"no MOS device found in the netlist at {vdd} V")
        results = check(devices, names, data, windows)
        other = ", ".join(f"{k} {n}" for k, n in sorted(skipped.items()))
        say(f"{vdd} V: {len(results)} MOS devices checked (other elements: {other})")
        print(f"stress_devices_{vdd:.2f}".replace(".", "v") + f" = {len(results)}")

        # worst devices of each figure at this supply
        for key, name, words in FIGURES:
            ranked = sorted(results, key=lambda r: -r[key]["value"])
            if key.endswith("over"):
                ranked = [r for r in ranked if r[key]["value"] > 0]
                if not ranked:
                    say(f"{vdd} V {name}: none above {RATING} V")
            for rank, r in enumerate(ranked[:3], 1):
                say(f"{vdd} V {name} {rank}: {describe(r, key, vdd)}")
            if ranked and (worst[key] is None or ranked[0][key]["value"] > worst[key][0][key]["value"]):
                worst[key] = (ranked[0], vdd)

        # the worst junction of each kind
        for group, words in (("diffusion", "source or drain junction"), ("pwell-dnw", "isolated p-well to deep n-well"),
                             ("sub-nwell", "substrate to n-well")):
            held = [r for r in results if group in r["wells"]]
            if held:
                r = max(held, key=lambda r: r["wells"][group][0])
                value, label, when = r["wells"][group]
                say(f"{vdd} V worst {words}: {r['device']} {label} {value:.4f} V at {when * 1e9:.3f} ns")

    # figures, worst over the three supplies
    for key, name, words in FIGURES:
        if worst[key] is None:
            print(f"{name} = 0")
            say(f"{name} ({words}): none at any supply")
            continue
        top, vdd = worst[key]
        value = top[key]["value"]
        print(f"{name} = {value * 1e9:.3f}" if key.endswith("over") else f"{name} = {value:.4f}")
        say(f"{name} ({words}): {describe(top, key, vdd)}")
    say("done")


if __name__ == "__main__":
    main()
