# Writes benches/power.sp, or with the argument "array" cells/marta_array.spice, to standard output (make decks).
import sys, random
N = 16
# ---------------- marta_array ----------------
A = []
A += ["* marta_array: the 16 x 16 MARTA ternary CAM array with its search periphery:",
"* 16 words (marta_row), 16 searchline drivers (sl_driver) and the PRE_N buffer.",
"* Not a subcircuit: this file is .included once at the top level of a deck and",
"* its port nets are top-level nodes, because its 130 ports exceed what one",
"* ngspice subcircuit call carries safely (above 100 nodes a node named like a",
"* .param, such as vdd, was joined to a stray node '{vdd}', measured; at 100 nodes",
"* too when it is the last node, so the words' supply is the node xa_vdd). Instance",
"* names start with XA so that paths read like those of a subcircuit XA.",
"* Port nets (the deck drives or loads them):",
"*   bl1_k bl2_k src1_k src2_k, k = 0..15   column write/read nets",
"*   sld_k, slbd_k                          key inputs: key 1 -> sld, key 0 -> slbd,",
"*                                          don't-care -> neither; both low while",
"*                                          PRE_N is low",
"*   wl_r, r = 0..15                        wordlines",
"*   pre_n                                  low = precharge, also idle (DR-5)",
"*   match_r                                1 = hit",
"*   vdd, and ground node 0",
"* Inner nets: xa_sl_k, xa_slb_k (searchlines), xa_preb (buffered PRE_N).",
"* PRE_N buffer: an sl_driver instance (IN = PRE_N, INB tied to ground; its SLB",
"* output stays low and is unused). Its stage-2 inverter (nfet 1.5 um, pfet",
"* 3.0 um) drives the 16 precharge gates (2.15 fF each by gate charge at tt,",
"* 34 fF) plus the PRE_N column wire (14 fF), 48 fF: 0.21 ns at ss, 1.6 V, 0 C",
"* from the pin (search bench), at the 0.2 ns budget, so no new cell is needed.",
"* Column wires (estimated): each of BL1, BL2, SRC1, SRC2, SL, SLB and PRE_N runs",
"* 16 cells x 4.5 um = 72 um at 0.2 fF/um = 14 fF. Matchline and wordline wires",
"* are inside mlseg8."]
A.append("* ---- searchline drivers ----")
for k in range(N):
    A.append(f"XAD{k} sld_{k} slbd_{k} xa_sl_{k} xa_slb_{k} vdd 0 sl_driver")
A.append("* ---- PRE_N buffer ----")
A.append("XAPB pre_n 0 xa_preb xa_pbx vdd 0 sl_driver")
A.append("* the words' supply node is named apart from the vdd parameter (see above);")
A.append("* the zero-volt source joins it to vdd")
A.append("VAVDD vdd xa_vdd 0")
A.append("* ---- words (100 nodes a call) ----")
for r in range(N):
    A.append(f"XAR{r}")
    for k in range(N):
        A.append(f"+ bl1_{k} bl2_{k} src1_{k} src2_{k} xa_sl_{k} xa_slb_{k}")
    A.append(f"+ wl_{r} xa_preb match_{r} xa_vdd marta_row")
A.append("* ---- column wires: 72 um x 0.2 fF/um each ----")
for k in range(N):
    for n in ("bl1_", "bl2_", "src1_", "src2_", "xa_sl_", "xa_slb_"):
        A.append(f"CAW{n}{k} {n}{k} 0 14f")
A.append("CAWPRE xa_preb 0 14f")
if sys.argv[1:] == ["array"]:
    from deckio import emit
    emit(A, "gen_power.py array")
    sys.exit(0)
# ---------------- power bench ----------------
rng = random.Random(2026)
words = ["".join(rng.choice("01X") for _ in range(N)) for _ in range(N)]
T = 10.0; tpre = 1.2; t0 = 1.0; NS = 16; TIDLE = 8.0
def matches(w, key): return all(c == "X" or c == b for c, b in zip(w, key))
keys = []; hits = []
for s in range(NS):
    while True:
        h = rng.randrange(N)
        key = "".join(c if c != "X" else rng.choice("01") for c in words[h])
        if sum(matches(w, key) for w in words) == 1: break
    keys.append(key); hits.append(h)
def pwls(pts):
    return " ".join(f"{a:.2f}n {{{'vdd' if b else 0}}}".replace("{0}", "0") for a, b in pts)
L = ["power: MARTA 16 x 16 array, 16 searches at 10 ns (100 M searches/s), supply power",
"* marta_array from .ic states. Stored pattern and keys drawn once with Python's",
"* random.Random(2026) and written here; each key hits exactly one word (one hit",
"* in sixteen), its masked symbols' key bits random, all 16 key bits specified.",
"* Stored words (symbol 0 first):"]
for r, w in enumerate(words): L.append(f"*   word {r:2d}: {w}")
L.append("* Keys (search s: key, hit word):")
for s in range(NS): L.append(f"*   {s:2d}: {keys[s]}  word {hits[s]}")
L += [f"* Each search: PRE_N low for t_pre = {tpre} ns, then PRE_N high with the key for the",
f"* rest of the {T} ns cycle. supply_mw: average power from VDD over the 16 cycles.",
f"* Then idle (PRE_N low, SLD = SLBD = 0, DR-5) for {TIDLE} ns; idle_ua: the VDD current",
"* averaged over its last 4 ns (from the transient, not from .op).",
"* Pins driven by PWL sources, 100 ps edges, through 200 ohm.",
".include $ROOT/cells/marta_row.spice",
".include $ROOT/cells/marta_array.spice",
"Vdd vdd 0 {vdd}",
"* the array is a top-level fragment: its port nets are the nodes named below"]
pts = [(0,0), (t0-0.5,0), (t0-0.4,1)]
for s in range(NS):
    ts = t0 + s*T
    pts += [(ts,1),(ts+0.1,0),(ts+tpre,0),(ts+tpre+0.1,1)]
te = t0 + NS*T
pts += [(te,1),(te+0.1,0)]
L.append("Vpre pre_pin 0 pwl(" + pwls(pts) + ")")
L.append("Rpre pre_pin pre_n 200")
for k in range(N):
    pa = [(0,0),(0.2,0)]; pb = [(0,0),(0.2,0)]
    for s in range(NS):
        ts = t0 + s*T
        tgt = pa if keys[s][k] == "1" else pb
        tgt += [(ts+tpre,0),(ts+tpre+0.1,1),(ts+T,1),(ts+T+0.1,0)]
    L.append(f"Vsd{k} sld{k}p 0 pwl(" + pwls(pa) + ")")
    L.append(f"Vsb{k} slbd{k}p 0 pwl(" + pwls(pb) + ")")
    L.append(f"Rsd{k} sld{k}p sld_{k} 200")
    L.append(f"Rsb{k} slbd{k}p slbd_{k} 200")
L.append("* idle write drivers hold BL and SRC at 0 (about 2 kohm each); wordline")
L.append("* drivers hold WL at 0 (200 ohm)")
for k in range(N):
    for n in ("bl1", "bl2", "src1", "src2"):
        L.append(f"R{n}{k} {n}_{k} 0 2k")
for r in range(N):
    L.append(f"Rwl{r} wl_{r} 0 200")
L.append("* MATCH loads: the next stage's input (a minimum inverter) plus 10 um of wire")
for r in range(N):
    L.append(f"XLN{r} mb{r} match_{r} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    L.append(f"XLP{r} mb{r} match_{r} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")
    L.append(f"CMA{r} match_{r} 0 2f")
L.append("* ---- stored states (encoding (S1,S2): 0 = (1,0), 1 = (0,1), X = (0,0)); idle:")
L.append("* matchlines precharged, MATCH high ----")
for r, w in enumerate(words):
    for k, c in enumerate(w):
        seg = "xa" if k < 8 else "xb"; j = k % 8
        s1, s2 = {"0": (1,0), "1": (0,1), "X": (0,0)}[c]
        p = f"xar{r}.{seg}.xc{j}_"
        L.append((f".ic v({p}s1)={{{'vdd' if s1 else 0}}} v({p}s1b)={{{0 if s1 else 'vdd'}}} v({p}s2)={{{'vdd' if s2 else 0}}} v({p}s2b)={{{0 if s2 else 'vdd'}}}").replace("{0}", "0"))
    L.append(f".ic v(xar{r}.ml)={{vdd}} v(match_{r})={{vdd}}")
tend = te + TIDLE
L.append(".control")
L.append("set num_threads=1")
L.append("save v(vdd) i(vdd) " + " ".join(f"v(match_{r})" for r in range(N)))
L.append(f"tran 20p {tend:.1f}n 0 100p")
L.append("let vd = v(vdd)[0]")
L.append("let ia = 0")
L.append("let ii = 0")
L.append(f"meas tran ia avg i(vdd) from={t0}n to={te}n")
L.append(f"meas tran ii avg i(vdd) from={tend-4:.1f}n to={tend:.1f}n")
L.append("let supply_mw = -ia*vd*1e3")
L.append("let idle_ua = -ii*1e6")
L.append("let energy_pj = -ia*vd*10e-9*1e12")
L.append("echo \"supply_mw = $&supply_mw\"")
L.append("echo \"idle_ua = $&idle_ua\"")
L.append("echo \"energy_per_search_pj = $&energy_pj\"")
L.append("* function check: at 3 ns after each PRE_N fall, only the hit word's MATCH is high")
L.append("let search_err = 0")
L.append("let mv = 0")
for s in range(NS):
    ts = t0 + s*T + 3.0
    for r in range(N):
        L.append(f"meas tran mv find v(match_{r}) at={ts:.2f}n")
        if r == hits[s]:
            L.append("if mv < 0.9*vd\n  let search_err = search_err + 1\nend")
        else:
            L.append("if mv > 0.1*vd\n  let search_err = search_err + 1\nend")
L.append("echo \"search_err = $&search_err\"")
L.append(".endc")
L.append(".end")
from deckio import emit
emit(L, "gen_power.py")
