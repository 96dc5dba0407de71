# Writes benches/mc.sp to standard output (make decks).
import sys
from colbench import *
TR=12.0
TMAX="100p"
ta=0.5; tb=ta+W1+1.0; tc=tb+W0+2.0; td=tc+W1+1.0
trd=td; tp=trd+0.2; TPRE=1.5; tw=tp+TPRE+0.1; twf=tw+TR; trf=twf+0.3; tend=trf+0.8
pins={
 "we1":("we1",[(ta,1),(ta+W1,0),(tc,1),(tc+W1,0)],0),
 "we0":("we0",[(tb,1),(tb+W0,0)],0),
 "wlin":("wl_in",[(ta+TWLI,1),(ta+W1-TWLO,0),(tb+TWLI,1),(tb+W0-TWLO,0),(tc+TWLI,1),(tc+W1-TWLO,0),(tw,1),(twf,0)],0),
 "d1":("d1",[(ta-0.4,1),(ta+W1+0.3,0)],0),
 "d2":("d2",[(tc-0.5,1),(tc+W1+0.3,0)],0),
 "rd":("rd",[(trd,1),(trf,0)],0),
 "pre":("blpre_n",[(tp,0),(tp+TPRE,1)],1),
}
states=["X"]+["0"]*14+["X"]
L=["* MARTA mismatch bench: hold, write, column hold and read on the critical column"]
L.append(f"""* Every device draws its own mismatch (signoff sets MC_MM_SWITCH and the seed).
* Column data (second review, case 1): row 0 selected, from mask; rows 1-14
* store '0', row 15 X. WRITE1 with D1 = 1 at {ta} ns (row 0 to '0'; SRC1
* floats under row 15's S1), WRITE0 at {tb:.1f} ns, WRITE1 with D2 = 1 at {tc:.1f} ns
* (row 0 to '1'; SRC2 floats under rows 1-15), then a read of row 0: BLPRE_N
* low {tp:.1f}-{tp+TPRE:.1f} ns, WL_IN {tw:.1f}-{twf:.1f} ns (BL1 reads 0, BL2 reads 1).
* The datasheet's pulse widths (WE0 {W0} ns, WE1 {W1} ns).
* Figures, each a count of failures in this run:
*   hold_fail: cells not at their stored state after 0.4 ns of idle
*   write0_fail: the WRITE0 not done at the end of its {C0} ns cycle: one of
*     row 0's four nodes short of 25% of its rail there, or short of 10% of
*     it before the next write (not regenerating on its own)
*   write_fail: write0_fail, plus each WRITE1 with row 0 not written (its
*     four nodes past 25% of the rails) by the end of its slot
*   column_hold_fail: rows 1-15 not at their stored state after the WRITE1s
*   read_fail: a Q1 or Q2 unlike row 0's stored bit at the strobe, or any cell
*     disturbed by the read
* flip_max_ns: the later of the two WRITE1 flips (SkB through VDD/2), from WE1
* write0_done_ns: from WE0 rising, the time at which the last of row 0's
*   nodes comes within 25% of its rail in the WRITE0 (printed as margin)""")
L.append(fixture(pins,states))
sv=" ".join(f"xcol.xc{i}.s1 xcol.xc{i}.s2" for i in range(16))
L.append(f"""
.control
set num_threads=1
save vdd q1 q2 xcol.xc0.s1b xcol.xc0.s2b {sv}
tran 20p {tend:.2f}n 0 {TMAX}
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd\nlet wl = 0.25*vd\nlet wh = 0.75*vd""")

cnt=[0]
def m(node,t):
    cnt[0]+=1; n=f"m{cnt[0]}"
    L.append(f"meas tran {n} find v({node}) at={t:.3f}n")
    return n
def wrong_state(i,sym,t):
    a,b=ENC[sym]
    n1=m(f"xcol.xc{i}.s1",t); n2=m(f"xcol.xc{i}.s2",t)
    c1 = f"({n1} lt hv)" if a else f"({n1} gt hv)"
    c2 = f"({n2} lt hv)" if b else f"({n2} gt hv)"
    return f"({c1} or {c2})"
def written(sym):
    """Row 0's four nodes and whether each ends high once sym is written."""
    a,b=ENC[sym]
    return (("s1",a),("s1b",1-a),("s2",b),("s2b",1-b))
def short(v,hi,low="wl",high="wh"):
    return f"({v} lt {high})" if hi else f"({v} gt {low})"
def wrong_write(sym,t,low="wl",high="wh"):
    c=[short(m(f"xcol.xc0.{node}",t),hi,low,high) for node,hi in written(sym)]
    return "(" + " or ".join(c) + ")"
L.append("let hf = 0")
for i,sym in enumerate(states):
    L.append(f"let hf = hf + {wrong_state(i,sym,0.4)}")
L.append(f"let wf = {wrong_write('0',tb-0.05)}")
L.append(f"let w0f = {wrong_write('X',tb+C0)} or {wrong_write('X',tc-0.05,'lo','hi')}")
L.append("let wf = wf + w0f")
L.append(f"let wf = wf + {wrong_write('1',td-0.05)}")
L.append("let cf = 0")
for i,sym in list(enumerate(states))[1:]:
    L.append(f"let cf = cf + ({wrong_state(i,sym,tb-0.05)} or {wrong_state(i,sym,td-0.05)})")
q1=m("q1",twf); q2=m("q2",twf)
s1r=m("xcol.xc0.s1",trd); s2r=m("xcol.xc0.s2",trd)
s1e=m("xcol.xc0.s1",tend-0.05); s2e=m("xcol.xc0.s2",tend-0.05)
L.append("* the read is judged against what row 0 holds at the end: Q must match it,")
L.append("* and a node that was clearly set as the read began (beyond 25% of the")
L.append("* rails) must not have changed; a late write is the write's failure only")
L.append(f"let e1 = {s1e} gt hv")
L.append(f"let e2 = {s2e} gt hv")
L.append(f"let rf = (({q1} gt hv) ne e1) + (({q2} gt hv) ne e2)")
L.append(f"let d1 = (({s1r} gt wh) and (e1 eq 0)) or (({s1r} lt wl) and (e1 eq 1))")
L.append(f"let d2 = (({s2r} gt wh) and (e2 eq 0)) or (({s2r} lt wl) and (e2 eq 1))")
L.append("let rf = rf + (d1 or d2)")
for i,sym in list(enumerate(states))[1:]:
    L.append(f"let rf = rf + {wrong_state(i,sym,tend-0.05)}")
L.append(flip_time("a", "xcol.xc0.s1b", ta, tb))
L.append(flip_time("c", "xcol.xc0.s2b", tc, td))
# the WRITE0's done time: the last step at which a node is short of its
# 25%, carried to the crossing by linear interpolation to the next step
busy = " or ".join(short(f"v(xcol.xc0.{node})", hi) for node, hi in written("X"))
L.append(f"""let w0busy = ({busy}) and (time ge {tb}e-9) and (time lt {tc}e-9)
let i0 = vecmax(w0busy * vector(length(time)))
let i1 = i0 + 1
let w0frac = 0""")
for node, high in written("X"):
    v0 = f"v(xcol.xc0.{node})[i0]"; v1 = f"v(xcol.xc0.{node})[i1]"
    if high:
        L.append(f"let b = {v0} lt wh\nlet f = b*(wh - {v0})/(({v1} - {v0}) + (1 - b))")
    else:
        L.append(f"let b = {v0} gt wl\nlet f = b*({v0} - wl)/(({v0} - {v1}) + (1 - b))")
    L.append("let w0frac = (w0frac + f + abs(w0frac - f))/2")
L.append(f"""let w0done = (time[i0] + w0frac*(time[i1] - time[i0]) - {tb}e-9)*1e9
echo "write0_done_ns = $&w0done"
let flip = (tfa + tfc + abs(tfa - tfc))/2
echo "flip_max_ns = $&flip"
""")
L.append("""echo "hold_fail = $&hf"
echo "write0_fail = $&w0f"
echo "write_fail = $&wf"
echo "column_hold_fail = $&cf"
echo "read_fail = $&rf"
.endc
.end""")
from deckio import emit
emit(L, "gen_mc.py")
