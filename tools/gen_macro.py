"""The macro bench's program: writes a ternary pattern into marta_crit,
searches it with masks and don't-cares, reads it back, with the DR-3 pin
cases, and counts every result that differs from the expected one.
Called by gen_netlists.py (macro)."""

from colbench import TDSET as T_DSET, TWLI as T_MODE, TWLO as T_WLO, W0 as T_W0, W1 as T_W1

# ---- the rest of the datasheet's timing (ns); budgets at ss, 1.6 V, 0 and 85 C ----
EDGE = 0.1          # pin edges, 10-90
T_PRE = 1.0         # search: PRE_N low before the key edge
T_SRCH = 10.0       # search cycle (100 M searches/s)
T_STROBE = 3.0      # MATCH strobed this long after PRE_N falls (DR-7)
T_BLP = 2.0         # read: BLPRE_N low (bitline precharge)
T_ACC = 12.0        # read: Q strobed this long after WL_IN rises
R_PIN = 200         # ohm, source impedance of every pin
C_OUT = 10          # fF, next stage on MATCH and Q (encoder, pad buffer)

CODE = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}   # symbol -> (S1, S2)
WORD0 = "01X10X1X0011XX01"                       # the critical word, column 0 first


def col0(w):
    """Column-0 symbol of word w (w >= 1): every symbol in the column."""
    return "01X"[w % 3] if w else WORD0[0]


def stored(w, c):
    if w == 0:
        return WORD0[c]
    return col0(w) if c == 0 else "X"   # a missing cell never pulls its ML down


def cells(N, full=False):
    """Every real cell: (word, column, probe prefix)."""
    if full:
        return [(w, c, f"xr{w}{'a' if c < 8 else 'b'}.xc{c % 8}_") for w in range(N) for c in range(N)]
    out = []
    for c in range(N):
        seg, k = ("xr0a", c) if c < 8 else ("xr0b", c - 8)
        out.append((0, c, f"{seg}.xc{k}_"))
    for w in range(1, N):
        out.append((w, 0, f"xc{w}."))
    return out


def matches(key, w, N):
    return all(key[c] == "X" or stored(w, c) == "X" or key[c] == stored(w, c) for c in range(N))


class Pins:
    def __init__(self, names, idle_high=("BLPRE_N",)):
        # every pin starts at its idle level: BLPRE_N high (precharge off,
        # the write drivers hold the bitlines at 0), all others low
        self.wave = {n: [(0.0, 1 if n in idle_high else 0)] for n in names}

    def set(self, pin, t, level):
        wv = self.wave[pin]
        if wv[-1][1] == level:
            return
        assert t >= wv[-1][0] + EDGE, (pin, t, wv[-1])
        wv.append((t, wv[-1][1]))
        wv.append((t + EDGE, level))

    def pwl(self, pin):
        pts = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in self.wave[pin])
        return pts


def deck(PINS, N, full=False):
    inputs = [p for p in PINS if not p.startswith(("MATCH", "Q1", "Q2")) and p not in ("VDD", "VSS")]
    P = Pins(inputs)
    checks = []      # (time_ns, node, expected bit, label)
    summaries = []   # (label, first check index, stride, count, expected bits) for the demo
    program = []     # human-readable log lines
    written = [0, 1, 2, 3, 4, 5]
    t = 2.0

    def write(w, data, end="normal"):
        nonlocal t
        # WRITE0: the whole word to mask
        P.set("WE0", t, 1)
        P.set(f"WL_IN_{w}", t + T_MODE, 1)
        P.set(f"WL_IN_{w}", t + T_W0 - T_WLO, 0)
        P.set("WE0", t + T_W0, 0)
        t += T_W0
        # WRITE1: data on D1/D2 before the mode pin
        for c in range(N):
            s1, s2 = CODE[data[c]]
            P.set(f"D1_{c}", t, s1)
            P.set(f"D2_{c}", t, s2)
        P.set("WE1", t + T_DSET, 1)
        P.set(f"WL_IN_{w}", t + T_DSET + T_MODE, 1)
        tend = t + T_DSET + T_W1
        if end == "same_edge":      # DR-3: WE1 and WL_IN fall on the same edge
            P.set(f"WL_IN_{w}", tend, 0)
            P.set("WE1", tend, 0)
        elif end == "reversed":     # DR-3: WE1 falls before WL_IN
            P.set("WE1", tend - T_WLO, 0)
            P.set(f"WL_IN_{w}", tend, 0)
        else:
            P.set(f"WL_IN_{w}", tend - T_WLO, 0)
            P.set("WE1", tend, 0)
        for c in range(N):
            P.set(f"D1_{c}", tend + T_WLO, 0)
            P.set(f"D2_{c}", tend + T_WLO, 0)
        program.append(f"op write word {w} {''.join(data)} ({end}) at {t - T_W0:.1f} ns")
        t = tend + 0.5

    def state_check(label):
        nonlocal t
        for (w, c, pre) in cells(N, full):
            s1, s2 = CODE[stored(w, c)]
            checks.append((t, f"{pre}s1", s1, f"state {label} word {w} col {c} S1"))
            checks.append((t, f"{pre}s2", s2, f"state {label} word {w} col {c} S2"))
        program.append(f"op state check {label} at {t:.1f} ns")
        t += 0.5

    def search(k, key):
        nonlocal t
        # cycle starts with PRE_N low (the idle level); the key edge is PRE_N rising
        P.set("PRE_N", t, 0)
        tk = t + T_PRE
        P.set("PRE_N", tk, 1)
        for c in range(N):
            P.set(f"SLD_{c}", tk, 1 if key[c] == "1" else 0)
            P.set(f"SLBD_{c}", tk, 1 if key[c] == "0" else 0)
        exp = [1 if matches(key, w, N) else 0 for w in range(N)]
        summaries.append((f"search {k}: MATCH[0..15] found", len(checks), 2, N, "".join(map(str, exp))))
        for w in range(N):
            checks.append((t + T_STROBE, f"match_{w}", exp[w], f"search {k} word {w} strobe"))
            checks.append((t + T_SRCH - 0.3, f"match_{w}", exp[w], f"search {k} word {w} end"))
        tn = t + T_SRCH
        P.set("PRE_N", tn, 0)
        for c in range(N):
            P.set(f"SLD_{c}", tn, 0)
            P.set(f"SLBD_{c}", tn, 0)
        program.append(f"op search {k} key {key} expect {''.join(map(str, exp))} at {t:.1f} ns")
        t = tn + 0.5

    def read(w, end="normal"):
        nonlocal t
        P.set("RD", t, 1)
        P.set("BLPRE_N", t + T_MODE, 0)
        P.set("BLPRE_N", t + T_MODE + T_BLP, 1)
        tw = t + 2 * T_MODE + T_BLP
        P.set(f"WL_IN_{w}", tw, 1)
        ts = tw + T_ACC
        cols = range(N) if w == 0 or full else [0]
        exp = "".join(f"{CODE[stored(w, c)][0]}{CODE[stored(w, c)][1]}" for c in cols)
        summaries.append((f"read word {w}: Q1Q2 per column found", len(checks), 1, 2 * len(cols), exp))
        for c in cols:
            s1, s2 = CODE[stored(w, c)]
            checks.append((ts, f"q1_{c}", s1, f"read word {w} col {c} Q1"))
            checks.append((ts, f"q2_{c}", s2, f"read word {w} col {c} Q2"))
        tend = ts + 0.2
        if end == "same_edge":      # DR-3: RD and WL_IN fall together
            P.set(f"WL_IN_{w}", tend, 0)
            P.set("RD", tend, 0)
        elif end == "reversed":     # DR-3: RD falls before WL_IN
            P.set("RD", tend, 0)
            P.set(f"WL_IN_{w}", tend + T_WLO, 0)
        else:
            P.set(f"WL_IN_{w}", tend, 0)
            P.set("RD", tend + T_WLO, 0)
        program.append(f"op read word {w} ({end}) at {t:.1f} ns")
        t = tend + T_WLO + 0.7

    # ---- the program ----
    for w in written:
        data = WORD0 if w == 0 else col0(w) + "X" * (N - 1)
        end = {1: "same_edge", 3: "reversed"}.get(w, "normal")
        write(w, data, end)
    state_check("after writes")
    # a stray WL_IN with no mode pin must not touch the word (DR-3)
    P.set("WL_IN_3", t, 1)
    P.set("WL_IN_3", t + 2.0, 0)
    program.append(f"op stray WL_IN on word 3 at {t:.1f} ns")
    t += 2.5
    base = "".join(ch if ch != "X" else "1" for ch in WORD0)
    keys = [base,                                   # hit word 0
            base[:5] + "0" + base[6:],              # differs where word 0 holds X: hit
            base[:3] + "0" + base[4:],              # one-symbol miss of word 0
            "X" * N,                                # all don't-care: every word hits
            "1" + "X" * (N - 1),                    # column 0 only
            base[:3] + "X" + base[4:]]              # the miss symbol masked: hit
    for k, key in enumerate(keys, 1):
        search(k, key)
    read(0)
    read(1, "same_edge")
    read(3, "reversed")
    read(4)
    read(9)
    state_check("final")
    t_end = t + 0.5

    # ---- the deck ----
    L = []
    netlist = "marta" if full else "marta_crit"
    L.append(f"* macro: {netlist} writes a ternary pattern, searches it with masks and")
    L.append("* don't-cares, reads it back, with same-edge and reversed pin changes (DR-3).")
    L.append(f"* Generated by tools/gen_netlists.py (macro{' full' if full else ''}) from tools/gen_macro.py; do not")
    L.append("* edit by hand. Prints errors = the number of results that differ from the")
    L.append("* expected ones (a level is judged against 0.9 VDD and 0.1 VDD).")
    if full:
        L.append("* Every cell is real: each read checks all 16 columns and each state check")
        L.append("* all 256 cells. Words 6..15 are not written and start at their pattern.")
    L.append(f".include $ROOT/cells/{netlist}.spice")
    L.append("Vdd vdd 0 {vdd}")
    for p in inputs:
        L.append(f"V{p} {p.lower()}_s 0 pwl({P.pwl(p)})")
        L.append(f"R{p} {p.lower()}_s {p.lower()} {R_PIN}")
    for w in range(N):
        L.append(f"CO_M{w} match_{w} 0 {C_OUT}f")
    for c in range(N):
        L.append(f"CO_Q1_{c} q1_{c} 0 {C_OUT}f")
        L.append(f"CO_Q2_{c} q2_{c} 0 {C_OUT}f")
    # initial states: written words start at the complement of their target,
    # the others at their target (they must hold)
    flip = {"0": "1", "1": "0", "X": "1"}
    for (w, c, pre) in cells(N, full):
        sym = stored(w, c) if w not in written else flip[stored(w, c)]
        s1, s2 = CODE[sym]
        v1 = "{vdd}" if s1 else "0"
        v2 = "{vdd}" if s2 else "0"
        b1 = "0" if s1 else "{vdd}"
        b2 = "0" if s2 else "{vdd}"
        L.append(f".ic v({pre}s1)={v1} v({pre}s1b)={b1} v({pre}s2)={v2} v({pre}s2b)={b2}")
    nodes = sorted({n for (_, n, _, _) in checks})
    if not full:
        L.append("* solve with KLU and a 200 ps step limit: at tt the run took 110 s against")
        L.append("* 747 s for the default solver and 20 ps, every check within 0.5 mV")
    L.append(".option klu")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("save v(vdd) " + " ".join(f"v({n})" for n in nodes))
    L.append(f"tran 20p {t_end:.1f}n 0 {50 if full else 200}p")
    L.append("let vd = v(vdd)[length(v(vdd)) - 1]")
    L.append("let errors = 0")
    L.append("let hi = 0.9 * vd")
    L.append("let lo = 0.1 * vd")
    for line in program:
        L.append(f"echo \"{line}\"")
    for i, (tt, node, bit, label) in enumerate(checks):
        L.append(f"meas tran c{i} find v({node}) at={tt:.3f}n")
        if bit:
            L.append(f"if c{i} < hi")
        else:
            L.append(f"if c{i} > lo")
        L.append(f"  let errors = errors + 1")
        L.append(f"  echo \"mismatch: {label} expected {bit} found $&c{i} V\"")
        L.append("end")
    # what each search and read found against what it expected (make demo)
    for label, i0, stride, n, exp in summaries:
        bits = []
        for j in range(n):
            i = i0 + j * stride
            L.append(f"let f{i} = c{i} gt vd / 2")
            bits.append(f"$&f{i}")
        L.append(f"echo \"{label} {''.join(bits)} expected {exp}\"")
    L.append("echo \"checks = %d\"" % len(checks))
    L.append("print errors")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"
