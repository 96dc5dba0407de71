#!/usr/bin/env python3
# Replay deck of the sequencer's recorded vectors
import sys
from pathlib import Path

from deckio import emit
from gen_netlists import N, PINS

EDGE = 0.1          # ns, pin edges
R_PIN = 200         # ohm, source impedance of every pin
C_OUT = 10          # fF, next stage on MATCH and Q
LEAD = 2.0          # ns of idle ahead of the first pin change
TAIL = 2.0          # ns after the last line
VECTORS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "seq_vectors.txt"

CODE = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}
SYMBOL = {bits: sym for sym, bits in CODE.items()}
FLIP = {"0": "1", "1": "0", "X": "1"}
INPUTS = [p for p in PINS if not p.startswith(("MATCH", "Q1", "Q2")) and p not in ("VDD", "VSS")]
OUTPUTS = [p for p in PINS if p.startswith(("MATCH", "Q1", "Q2"))]
IDLE_HIGH = ("BLPRE_N",)


class VectorError(Exception):
    pass


def read_vectors(path):
    pins, expects = [], []
    with open(path) as f:
        for number, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            where = f"{path.name} line {number}"
            if len(fields) != 4 or fields[0] not in ("pin", "expect"):
                raise VectorError(f"{where}: not a pin or expect line: {raw.strip()}")
            kind, time, name, level = fields
            try:
                t = float(time)
            except ValueError:
                raise VectorError(f"{where}: bad time {time}")
            if t < 0 or level not in ("0", "1"):
                raise VectorError(f"{where}: bad time or level: {raw.strip()}")
            if kind == "pin" and name not in INPUTS:
                raise VectorError(f"{where}: {name} is not an input pin of the macro")
            if kind == "expect" and name not in OUTPUTS:
                raise VectorError(f"{where}: {name} is not an output pin of the macro")
            (pins if kind == "pin" else expects).append((t, name, int(level), number))
    if not pins or not expects:
        raise VectorError(f"{path.name}: no pin lines or no expect lines")
    return pins, expects


def matches(key_bits, word):
    """key_bits: (SLD, SLBD) per column; word: (S1, S2) per column."""
    return not any((sld and s1) or (slbd and s2) for (sld, slbd), (s1, s2) in zip(key_bits, word))


class Replay:
    """Walks the vectors in time order and keeps what the macro must hold:
    the pin waveforms, the cells' states and what each expect line samples."""

    def __init__(self, pins, expects):
        self.level = {p: int(p in IDLE_HIGH) for p in INPUTS}
        self.initial = dict(self.level)
        self.changes = {p: [] for p in INPUTS}
        self.stored = [[None] * N for _ in range(N)]
        self.samples = []
        self.repeated = 0
        self.refused = 0

        at = {}
        for t, name, level, number in pins:
            at.setdefault(t, ([], []))[0].append((name, level, number))
        for t, name, bit, number in expects:
            at.setdefault(t, ([], []))[1].append((name, bit, number))
        for t in sorted(at):
            pin_lines, expect_lines = at[t]
            # sample ahead of the pin changes of the same edge
            for name, bit, number in expect_lines:
                self.samples.append(self.sample(t, name, bit, number))
            for name, level, number in pin_lines:
                self.apply(t, name, level, number)
            self.write_cells()

    def apply(self, t, name, level, number):
        if t == 0:
            self.level[name] = self.initial[name] = level
            return
        if self.level[name] == level:
            self.repeated += 1
            return
        last = self.changes[name][-1][0] if self.changes[name] else 0.0
        if t < last + EDGE:
            raise VectorError(f"line {number}: {name} changes {t - last:.3f} ns after its last change")
        self.changes[name].append((t, level))
        self.level[name] = level

    def write_cells(self):
        lv = self.level
        for w in range(N):
            if not lv[f"WL_IN_{w}"]:
                continue
            if lv["WE0"]:
                self.stored[w] = [(0, 0)] * N
            if lv["WE1"]:
                for c in range(N):
                    s1, s2 = self.stored[w][c] or (0, 0)
                    s1 |= lv[f"D1_{c}"]
                    s2 |= lv[f"D2_{c}"]
                    if s1 and s2:
                        # the (1, 1) state cannot be held: the cell settles to X
                        self.refused += 1
                        s1 = s2 = 0
                    self.stored[w][c] = (s1, s2)

    def sample(self, t, name, bit, number):
        lv = self.level
        s = {"t": t, "pin": name, "bit": bit, "line": number, "model": None}
        if name.startswith("MATCH"):
            w = int(name.split("_")[1])
            key = [(lv[f"SLD_{c}"], lv[f"SLBD_{c}"]) for c in range(N)]
            s.update(kind="search", word=w, key=key)
            if lv["PRE_N"] and all(self.stored[w]):
                s["model"] = int(matches(key, self.stored[w]))
            s["col0_miss"] = self.stored[w][0] is not None and not matches(key[:1], self.stored[w][:1])
        else:
            half = int(name[1]) - 1
            c = int(name.split("_")[1])
            words = [w for w in range(N) if lv[f"WL_IN_{w}"]]
            s.update(kind="read", column=c, words=words)
            if lv["RD"] and len(words) == 1 and self.stored[words[0]][c]:
                s["model"] = self.stored[words[0]][c][half]
        return s

    def final_symbol(self, w, c):
        bits = self.stored[w][c]
        return SYMBOL[bits] if bits else None


def crit_answers(s):
    """Whether marta_crit (word 0 and column 0 real, a missing cell masks) can
    give the sequencer's bit for this sample; the reason when it cannot."""
    if s["kind"] == "search":
        if s["word"] == 0 or s["bit"] == 1 or s["col0_miss"]:
            return True, ""
        return False, "MATCH_w misses made outside column 0"
    if s["column"] == 0 or set(s["words"]) <= {0}:
        return True, ""
    return False, "Q of columns 1..15 in words 1..15"


def cell_probes(full):
    """Every real cell: (word, column, node prefix of its storage nodes)."""
    out = []
    for w in range(N):
        for c in range(N):
            if full or w == 0:
                out.append((w, c, f"xr{w}{'a' if c < 8 else 'b'}.xc{c % 8}_"))
            elif c == 0:
                out.append((w, c, f"xc{w}."))
    return out


def pwl(points, per_line=6):
    text = [f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points]
    rows = [" ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)]
    return "\n+ ".join(rows)


def deck(vectors, full):
    pins, expects = read_vectors(vectors)
    rp = Replay(pins, expects)

    first = min([t for p in INPUTS for t, _ in rp.changes[p]] + [t for t, *_ in expects])
    shift = max(0.0, round(first - LEAD, 3))
    t_end = max([t for t, *_ in pins] + [t for t, *_ in expects]) - shift + TAIL

    checked, left_out = [], {}
    for s in rp.samples:
        ok, why = (True, "") if full else crit_answers(s)
        if ok:
            checked.append(s)
        else:
            left_out[why] = left_out.get(why, 0) + 1
    disagree = [s for s in rp.samples if s["model"] is not None and s["model"] != s["bit"]]
    undecided = sum(1 for s in rp.samples if s["model"] is None)
    if disagree:
        print(f"gen_replay: {len(disagree)} expect lines differ from the stored pattern "
              f"that the pin lines write (first: line {disagree[0]['line']})", file=sys.stderr)

    netlist = "marta" if full else "marta_crit"
    n_changes = sum(len(v) for v in rp.changes.values())
    L = []
    L.append(f"* replay: {netlist} on the sequencer's recorded vectors")
    n_initial = sum(1 for t, *_ in pins if t == 0)
    root = Path(__file__).resolve().parent.parent
    source = vectors.resolve()
    source = source.relative_to(root) if source.is_relative_to(root) else source
    L.append(f"* Source: {source}, {len(pins)} pin lines ({n_initial} at time 0,")
    L.append(f"* {n_changes} changes, {rp.repeated} that repeat a level), {len(expects)} expect lines.")
    L.append(f"* Deck time is the vectors' time less {shift:.3f} ns. Mismatch lines quote the")
    L.append("* vectors' time.")
    L.append(f"* Every input pin is a PWL source with {EDGE} ns edges through {R_PIN} ohm,")
    L.append(f"* every MATCH and Q output carries {C_OUT} fF, and each checked expect line")
    L.append("* is judged at its time against 0.9 VDD (for 1) and 0.1 VDD (for 0).")
    L.append("* Every cell starts (.ic) at the complement of the symbol that the vectors")
    L.append("* leave in it ('1' for an X), so each write must flip it; a cell that the")
    L.append("* vectors never write starts at X.")
    if full:
        L.append(f"* Every cell is real: all {len(checked)} expect lines are checked.")
    else:
        L.append("* marta_crit has real cells only in word 0 and column 0, and a missing cell")
        L.append("* acts as a mask, so the deck checks the lines that the netlist can answer:")
        L.append("* every Q of word 0, Q1_0 and Q2_0 of every word, MATCH_0, and MATCH_w")
        L.append("* (w >= 1) where the expected bit is a hit or column 0 alone makes the miss.")
        L.append(f"* Checked: {len(checked)} expect lines.")
        L.append(f"* Left out: {sum(left_out.values())} expect lines, namely")
        for why, n in sorted(left_out.items()):
            L.append(f"*   {n} {why}")
    L.append(f"* Against the pattern that the pin lines write: {len(disagree)} expect lines"
             f" differ, {undecided} undecided.")
    if rp.refused:
        L.append(f"* {rp.refused} writes of a symbol with D1 = D2 = 1, decoded as X.")
    L.append(f".include $ROOT/cells/{netlist}.spice")
    L.append("Vdd vdd 0 {vdd}")

    # pin sources
    for p in INPUTS:
        points = [(0.0, rp.initial[p])]
        for t, v in rp.changes[p]:
            points.append((t - shift, 1 - v))
            points.append((t - shift + EDGE, v))
        L.append(f"V{p} {p.lower()}_s 0 pwl({pwl(points)})")
        L.append(f"R{p} {p.lower()}_s {p.lower()} {R_PIN}")

    # output loads
    for w in range(N):
        L.append(f"CO_M{w} match_{w} 0 {C_OUT}f")
    for c in range(N):
        L.append(f"CO_Q1_{c} q1_{c} 0 {C_OUT}f")
        L.append(f"CO_Q2_{c} q2_{c} 0 {C_OUT}f")

    # cell states
    for w, c, pre in cell_probes(full):
        target = rp.final_symbol(w, c)
        s1, s2 = CODE[FLIP[target] if target else "X"]
        v1, v2 = ("{vdd}" if s1 else "0"), ("{vdd}" if s2 else "0")
        b1, b2 = ("0" if s1 else "{vdd}"), ("0" if s2 else "{vdd}")
        L.append(f".ic v({pre}s1)={v1} v({pre}s1b)={b1} v({pre}s2)={v2} v({pre}s2b)={b2}")

    L.append("* solve with KLU: the macro bench at ss ran in 181 s against 435 s, same results")
    L.append(".option klu")
    L.append(".control")
    L.append("set num_threads=1")
    nodes = sorted({s["pin"].lower() for s in checked})
    L.append("save v(vdd) " + " ".join(f"v({n})" for n in nodes))
    L.append(f"echo \"replay: {n_changes} pin changes, {len(checked)} checks, transient to {t_end:.1f} ns\"")
    L.append("* a 200 ps step limit: at ss the replay took 312 s against 672 s at 50 ps,")
    L.append("* with every sampled level within 0.11 mV")
    L.append(f"tran 20p {t_end:.3f}n 0 200p")
    L.append("echo \"replay: transient done, checking\"")
    L.append("let vd = v(vdd)[length(v(vdd)) - 1]")
    L.append("let errors = 0")
    L.append("let hi = 0.9 * vd")
    L.append("let lo = 0.1 * vd")

    # checks
    index = {}
    for i, s in enumerate(checked):
        index[id(s)] = i
        L.append(f"meas tran c{i} find v({s['pin'].lower()}) at={s['t'] - shift:.3f}n")
        L.append(f"if c{i} {'<' if s['bit'] else '>'} {'hi' if s['bit'] else 'lo'}")
        L.append("  let errors = errors + 1")
        L.append(f"  echo \"mismatch: {s['pin']} at {s['t']:.3f} ns (line {s['line']}) "
                 f"expected {s['bit']} found $&c{i} V\"")
        L.append("end")
        L.append(f"let f{i} = c{i} gt vd / 2")

    # one summary line per search and per word read, '.' where not checked
    groups = {}
    for s in rp.samples:
        groups.setdefault((s["t"], s["kind"]), []).append(s)
    for (t, kind), group in sorted(groups.items()):
        if kind == "search":
            slots = {s["word"]: s for s in group}
            order = [[slots.get(w)] for w in range(N)]
            label = f"search at {t:.3f} ns: MATCH 0..15"
        else:
            slots = {(s["column"], s["pin"][1]): s for s in group}
            order = [[slots.get((c, h)) for h in "12"] for c in range(N)]
            words = sorted({w for s in group for w in s["words"]})
            label = f"read at {t:.3f} ns, word {','.join(map(str, words)) or 'none'}: Q1Q2 0..15"
        found = " ".join("".join(f"$&f{index[id(s)]}" if s and id(s) in index else "." for s in slot)
                         for slot in order)
        wanted = " ".join("".join(str(s["bit"]) if s else "." for s in slot) for slot in order)
        L.append(f"echo \"{label} found {found} expected {wanted}\"")

    L.append(f"echo \"checks = {len(checked)}\"")
    if not full:
        L.append(f"echo \"replay: {sum(left_out.values())} expect lines left out (marta_crit cannot answer them)\"")
    L.append("print errors")
    L.append(".endc")
    L.append(".end")
    return L


if __name__ == "__main__":
    args = sys.argv[1:]
    full = bool(args) and args[0] == "full"
    if args and args[0] in ("full", "crit"):
        args = args[1:]
    if len(args) > 1:
        sys.exit("usage: gen_replay.py [crit|full] [VECTORS]")
    try:
        emit(deck(Path(args[0]) if args else VECTORS, full), "gen_replay.py")
    except (OSError, VectorError) as e:
        sys.exit(f"gen_replay: {e}")
