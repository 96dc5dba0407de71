# Writes benches/write.sp to standard output (make decks). With the argument
# riders=N (N = 1 to 15), a variant for the rider sweep (make riders): the
# column holds N zeros and 15 - N ones under row 0, so that N halves ride on
# SRC2 in the half-2 WRITE1.
import sys
from colbench import *

# the search's own timing (ns); the writes run at the datasheet's cycles
TPRE = 1.2; TS = 5.0; STROBE = 3.0
HOLD = 100.0

args = dict(a.split("=") for a in sys.argv[1:])
riders = int(args.get("riders", 15))

# column data: row 0 is written; rows 13 and 14 get the other word's WRITE0s;
# row 15 stores X. With the default, rows 1-14 store '0' (second review,
# case 1): one rider on SRC1 (row 15) and fifteen on SRC2.
# Rows that store '1' (S2 = 1) do not ride on SRC2.
ones = 15 - riders
states = ["1"] + ["1"] * ones + ["0"] * (14 - ones) + ["X"]

# each write: the row it selects and the state it leaves there
WRITES = {"w0_row0": (0, "X"), "w0_row13": (13, "X"), "w0_row14": (14, "X"),
          "w1_half1": (0, "0"), "w1_half2": (0, "1")}

# operation list: (kind, start) in order, back to back at the stated cycles
ops = []
t = 1.0
def op(kind, length):
    global t
    ops.append((kind, t)); t += length
op("w0_row0", C0); op("w1_half1", C1); op("w0_row14", C0); op("s_hit0", TS); op("s_miss1", TS)
op("w0_row0", C0); op("w1_half2", C1); op("w0_row13", C0); op("s_hit1", TS); op("s_miss0", TS)
tend = t + HOLD

wl_edges = {0: [], 13: [], 14: []}
we0 = []; we1 = []; d1 = []; d2 = []
pre = []; sld = []; slbd = []
for kind, ts in ops:
    if kind.startswith("w0"):
        row = WRITES[kind][0]
        we0 += [(ts, 1), (ts + W0, 0)]
        wl_edges[row] += [(ts + TWLI, 1), (ts + W0 - TWLO, 0)]
    elif kind.startswith("w1"):
        we1 += [(ts, 1), (ts + W1, 0)]
        wl_edges[0] += [(ts + TWLI, 1), (ts + W1 - TWLO, 0)]
        (d1 if kind == "w1_half1" else d2).extend([(ts - TDSET, 1), (ts + W1 + TDHOLD, 0)])
    else:
        # search: PRE_N low (idle) for TPRE, then high with the key; back low at the end
        key_sl = kind in ("s_miss1", "s_hit1")
        (sld if key_sl else slbd).extend([(ts + TPRE, 1), (ts + TS - 0.2, 0)])
        pre += [(ts + TPRE, 1), (ts + TS - 0.2, 0)]

pins = {
    "we0": ("we0", we0, 0), "we1": ("we1", we1, 0),
    "wlin": ("wl_in", wl_edges[0], 0), "wlin13": ("wl_in13", wl_edges[13], 0),
    "wlin14": ("wl_in14", wl_edges[14], 0),
    "d1": ("d1", d1, 0), "d2": ("d2", d2, 0),
    "rd": ("rd", [], 0), "pre": ("blpre_n", [], 1),
    "pren": ("pren", pre, 0), "sld": ("sld", sld, 0), "slbd": ("slbd", slbd, 0),
}

L = ["* MARTA write bench: write cycles on the critical column, back to back"]
L.append(f"""* Column data: row 0 is written; {riders} of rows 1-15 ride on SRC2 in the
* half-2 WRITE1 (second review, case 1, by default 14 zeros and an X).
* Operations at the stated cycles (WRITE0 {C0} ns with a {W0} ns WE0, WRITE1
* {C1} ns with a {W1} ns WE1, search {TS} ns):""")
for kind, ts in ops:
    L.append(f"*   {ts:6.1f} ns  {kind}")
L.append(f"""* then {HOLD:.0f} ns of idle. WL_IN rises {TWLI} ns after the mode pin and falls
* t_wlo = {TWLO} ns before it; D is set {TDSET} ns before WE1 and held {TDHOLD} ns.
* A write passes when the column's shared lines (WL, SRC1, SRC2, BL1, BL2)
* are back within 10% of their idle rails before the next operation starts,
* and the cells are right as it starts; a search when MATCH is right at the
* strobe ({STROBE} ns after the cycle starts). The figures write0_ns and write1_ns
* are the stated cycles, given only when every operation passes and every
* cell still holds its state within 10% of its rails after the idle.""")
L.append(fixture(pins, states, wl_pins={0: "wl_in", 13: "wl_in13", 14: "wl_in14"}, search=True))
L.append(trip_replica(tend))

cells = " ".join(f"xcol.xc{i}.s1 xcol.xc{i}.s2" for i in range(16))
L.append(f"""
.control
set num_threads=1
save vdd wl0 wl13 wl14 match tm xcol.src1 xcol.src2 xcol.bl1 xcol.bl2 xcol.xc0.s1b xcol.xc0.s2b {cells}
tran 10p {tend:.2f}n 0 50p
meas tran tripv find v(tm) at={tend - 0.1:.2f}n
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
let ql = 0.25*vd
let qh = 0.75*vd
let busy = (v(wl0) gt lo) or (v(wl13) gt lo) or (v(wl14) gt lo) or (v(xcol.src1) gt lo) or (v(xcol.src2) gt lo) or (v(xcol.bl1) gt lo) or (v(xcol.bl2) gt lo)
let nok = 0
let r0 = 0
let r1 = 0""")

def high_at(node, time_ns):
    """Lowest value of a node over the 50 ps before time_ns (a vector expression)."""
    win = f"((time ge {time_ns - 0.05:.3f}e-9) and (time le {time_ns:.3f}e-9))"
    return f"vecmin(v({node}) * {win} + 9 * (1 - {win}))"

def low_at(node, time_ns):
    """Highest value of a node over the 50 ps before time_ns."""
    win = f"((time ge {time_ns - 0.05:.3f}e-9) and (time le {time_ns:.3f}e-9))"
    return f"vecmax(v({node}) * {win} - 9 * (1 - {win}))"

def state_wrong(row, sym, time_ns, full=False):
    """1 when a row's cell is not in state sym at time_ns: past 25/75% of the
    rails on the S nodes (regeneration still running), or within 10% with full."""
    a, b = ENC[sym]
    low, high = ("lo", "hi") if full else ("ql", "qh")
    c = []
    for bit, node in ((a, f"xcol.xc{row}.s1"), (b, f"xcol.xc{row}.s2")):
        c.append(f"({high_at(node, time_ns)} lt {high})" if bit else f"({low_at(node, time_ns)} gt {low})")
    return "(" + " or ".join(c) + ")"

# expected states after each operation
state = list(states)
for i, (kind, ts) in enumerate(ops):
    tnext = ops[i + 1][1] if i + 1 < len(ops) else ts + TS
    if kind in WRITES:
        row, sym = WRITES[kind]
        state[row] = sym
        # shared lines ready before the next operation
        L.append(f"let lastbusy = vecmax(busy * (time ge {ts}e-9) * (time lt {tnext}e-9) * time)")
        L.append(f"let ready = (lastbusy - {ts}e-9)*1e9")
        reg = "r1" if kind.startswith("w1") else "r0"
        L.append(f"let {reg} = ({reg} + ready + abs({reg} - ready))/2")
        L.append(f"let nok = nok + (lastbusy ge {tnext - 0.01:.3f}e-9)")
        # every cell right as the next operation starts
        for row in range(16):
            L.append(f"let nok = nok + {state_wrong(row, state[row], tnext - 0.01)}")
    else:
        want_hit = kind.startswith("s_hit")
        m = (high_at if want_hit else low_at)("match", ts + STROBE)
        L.append(f"let m = {m}")
        L.append(f"let nok = nok + (m {'lt hi' if want_hit else 'gt lo'})")
        L.append(f"echo \"{kind}: match at the strobe = $&m\"")

# final hold, 100 ns later, every cell within 10% of its rails
L.append("let holdbad = 0")
for row in range(16):
    L.append(f"let holdbad = holdbad + {state_wrong(row, state[row], tend - 0.05, full=True)}")

# flips and riders
w1 = {k: ts for k, ts in ops if k.startswith("w1")}
ta, tb = w1["w1_half1"], w1["w1_half2"]
L.append(flip_time("a", "xcol.xc0.s1b", ta, ta + C1))
L.append(flip_time("b", "xcol.xc0.s2b", tb, tb + C1))
L.append(f"""let tff = (tfa + tfb + abs(tfa - tfb))/2
let frac = tff/{W1}
let wa = (time ge {ta}e-9) and (time lt {ta + C1}e-9)
let wb = (time ge {tb}e-9) and (time lt {tb + C1}e-9)
let srca = vecmax(v(xcol.src1) * wa)
let srcb = vecmax(v(xcol.src2) * wb)""")
# riders: unselected halves storing 0 on the floated SRC; the peak over each WRITE1
ride1 = [r for r in range(1, 16) if ENC[states[r]][0] == 0]
ride2 = [r for r in range(1, 16) if ENC[states[r]][1] == 0]
L.append("let rda = 0")
for r in ride1:
    L.append(f"let x = vecmax(v(xcol.xc{r}.s1) * wa)\nlet rda = (rda + x + abs(rda - x))/2")
L.append("let rdb = 0")
for r in ride2:
    L.append(f"let x = vecmax(v(xcol.xc{r}.s2) * wb)\nlet rdb = (rdb + x + abs(rdb - x))/2")
# the column at the riders' peak: every unselected node stays on its side of
# the trip through the whole run (rows 13 and 14 until their own WRITE0)
own_w0 = {WRITES[k][0]: ts for k, ts in ops if k in ("w0_row13", "w0_row14")}
L.append("let peakbad = 0")
for r in range(1, 16):
    window = f"(time lt {own_w0[r]}e-9)" if r in own_w0 else "1"
    for half in (1, 2):
        node = f"v(xcol.xc{r}.s{half})"
        if ENC[states[r]][half - 1]:
            L.append(f"let peakbad = peakbad + (vecmin({node} * {window} + vd * (1 - {window})) lt tripv)")
        else:
            L.append(f"let peakbad = peakbad + (vecmax({node} * {window}) gt tripv)")
L.append(f"""let colhold = 1
let nend = length(time) - 1""")
for r in range(1, 16):
    a, b = ENC[state[r]]
    L.append(f"let colhold = colhold and ((v(xcol.xc{r}.s1)[nend] gt hv) eq {a}) and ((v(xcol.xc{r}.s2)[nend] gt hv) eq {b})")
L.append(f"""let peakok = peakbad eq 0
let wok = (nok eq 0) and (holdbad eq 0)
echo "operations_failed = $&nok"
echo "cells_not_held = $&holdbad"
echo "write_ok = $&wok"
echo "column_hold_ok = $&colhold"
echo "column_peak_ok = $&peakok"
echo "write0_ready_ns = $&r0"
echo "write1_ready_ns = $&r1"
if wok
  echo "write0_ns = {C0}"
  echo "write1_ns = {C1}"
else
  echo "no write figures: an operation failed at the stated cycle or a cell was not held"
end
echo "flip1_ns = $&tfa"
echo "flip2_ns = $&tfb"
echo "flip_fraction = $&frac"
echo "src1_peak = $&srca"
echo "src2_peak = $&srcb"
echo "rider1_peak = $&rda"
echo "rider2_peak = $&rdb"
echo "trip = $&tripv"
let m1 = tripv - rda
let m2 = tripv - rdb
echo "rider1_margin = $&m1"
echo "rider2_margin = $&m2"
.endc
.end""")
from deckio import emit
emit(L, "gen_write.py")
