# Writes benches/mcsearch.sp to standard output (make decks), from the search bench's pieces.
import sys
word = "01X0110X100X1010"
hit = "".join(c if c != "X" else "1" for c in word)
def flip(k, i): return k[:i] + ("1" if k[i]=="0" else "0") + k[i+1:]
miss = flip(hit, 15)
T = 4.0; tpre = 1.2; t0 = 0.5; strobe = 3.0
cyc = [miss, hit]
def pwls(pts):
    return " ".join(f"{a:.2f}n {{{'vdd' if b else 0}}}".replace("{0}", "0") for a, b in pts)
L = []
L.append("mcsearch: MARTA one-word search under mismatch, miss then hit, strobed at 3 ns")
L.append("* One 16-symbol word (marta_row) with its 16 searchline drivers and the PRE_N")
L.append("* buffer, every device with its own mismatch draw. Stored word (symbol 0")
L.append(f"* first): {word}. The run starts from the state after a miss (ML and MATCH")
L.append("* low, set by .ic), so the first search is a miss after a miss (DR-7):")
L.append(f"*   1: key {miss} (one-symbol miss on symbol 15)")
L.append(f"*   2: key {hit} (hit after miss)")
L.append(f"* Searches {T} ns apart, PRE_N low for t_pre = {tpre} ns; the result is read at")
L.append(f"* the strobe, {strobe} ns after PRE_N falls at the pin. A miss is right when MATCH")
L.append("* rose above 0.9 VDD in the precharge and is below 0.1 VDD at the strobe; a hit")
L.append("* when MATCH is above 0.9 VDD from the strobe to the end of its cycle.")
L.append("* search_fail counts the wrong results (0, 1 or 2).")
L.append(".include $ROOT/cells/mlseg8.spice")
L.append(".include $ROOT/cells/marta_row.spice")
L.append("Vdd vdd 0 {vdd}")
L.append("* ---- PRE_N pin and buffer (an sl_driver: IN = PRE_N, INB tied low) ----")
pts = [(0,0), (t0-0.4, 0), (t0-0.3, 1)]
for i in range(2):
    ts = t0 + i*T
    pts += [(ts, 1), (ts+0.1, 0), (ts+tpre, 0), (ts+tpre+0.1, 1)]
L.append("Vpre pre_pin 0 pwl(" + pwls(pts) + ")")
L.append("Rpre pre_pin pren 200")
L.append("XPB pren 0 preb pbx vdd 0 sl_driver")
L.append("* PRE_N load of the other 15 rows: 15 precharge gates (pfet W = 2.0 L = 0.15,")
L.append("* 2.15 fF each by gate charge at tt) = 32 fF, plus the PRE_N wire, 16 rows x")
L.append("* 4.5 um = 72 um x 0.2 fF/um = 14 fF: 46 fF")
L.append("CPRE preb 0 46f")
L.append("* ---- searchline drivers, one per column ----")
for k in range(16):
    ptsA = [(0,0),(0.2,0)]; ptsB = [(0,0),(0.2,0)]
    for i in range(2):
        ts = t0 + i*T
        tgt = ptsA if cyc[i][k] == "1" else ptsB
        tgt += [(ts+tpre, 0), (ts+tpre+0.1, 1)]
        if i < 1:
            tgt += [(ts+T, 1), (ts+T+0.1, 0)]
    L.append(f"Vsd{k} sld{k}p 0 pwl(" + pwls(ptsA) + ")")
    L.append(f"Vsb{k} slbd{k}p 0 pwl(" + pwls(ptsB) + ")")
    L.append(f"Rsd{k} sld{k}p sld{k} 200")
    L.append(f"Rsb{k} slbd{k}p slbd{k} 200")
    L.append(f"XD{k} sld{k} slbd{k} sl{k} slb{k} vdd 0 sl_driver")
L.append("* Searchline loads of the other 15 rows: 15 compare gates (nfet W = 0.65")
L.append("* L = 0.15, 0.64 fF each by gate charge at tt, worst stored state) = 9.6 fF;")
L.append("* column wire 16 x 4.5 um = 72 um x 0.2 fF/um = 14 fF: 24 fF a line")
for k in range(16):
    L.append(f"CSL{k} sl{k} 0 24f")
    L.append(f"CSLB{k} slb{k} 0 24f")
L.append("* ---- bitlines and SRC held at 0 by the idle write drivers (about 2 kohm")
L.append("* on-resistance each), wordline held at 0 by its driver; column wire 72 um x")
L.append("* 0.2 fF/um = 14 fF plus 15 access or driver junctions (about 0.3 fF each) ----")
L.append("Rwl wl 0 200")
for k in range(16):
    for n in ("bl1", "bl2", "src1", "src2"):
        L.append(f"R{n}{k} {n}_{k} 0 2k")
        L.append(f"C{n}{k} {n}_{k} 0 19f")
L.append("* ---- the word ----")
pins = [f"bl1_{k} bl2_{k} src1_{k} src2_{k} sl{k} slb{k}" for k in range(16)]
L.append("XR " + pins[0])
for p in pins[1:]:
    L.append("+ " + p)
L.append("+ wl preb match vrow marta_row")
L.append("* the row's supply node is named apart from the vdd parameter: on a subcircuit")
L.append("* call of 100 nodes ngspice joined a node named vdd to a stray node '{vdd}'")
L.append("* (measured); the zero-volt source joins it to vdd")
L.append("Vrow vdd vrow 0")
L.append("* MATCH load: the next stage's input (a minimum inverter) plus 10 um of wire")
L.append("XLN matchb match 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
L.append("XLP matchb match vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")
L.append("CMA match 0 2f")
L.append("* ---- stored states (encoding (S1,S2): 0 = (1,0), 1 = (0,1), X = (0,0)) ----")
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    s1, s2 = {"0": (1,0), "1": (0,1), "X": (0,0)}[c]
    p = f"xr.{seg}.xc{j}"
    L.append((f".ic v({p}.s1)={{{'vdd' if s1 else 0}}} v({p}.s1b)={{{0 if s1 else 'vdd'}}} v({p}.s2)={{{'vdd' if s2 else 0}}} v({p}.s2b)={{{0 if s2 else 'vdd'}}}").replace("{0}", "0"))
L.append("* the state after a miss: ML low, both sense amplifiers' inner nodes high, MATCH low")
L.append(".ic v(xr.ml)=0 v(xr.xa.xs.sao)={vdd} v(xr.xb.xs.sao)={vdd} v(match)=0 v(xr.matchb)=0")
L.append(".control")
L.append("set num_threads=1")
L.append("save v(vdd) v(pren) v(match)")
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    L.append(f"save v(xr.{seg}.xc{j}.s1) v(xr.{seg}.xc{j}.s2)")
L.append(f"tran 10p {t0+2*T:.2f}n 0 20p")
L.append("let vd = v(vdd)[0]")
L.append("let vh = 0.5*vd")
L.append("let v9 = 0.9*vd")
L.append("let v1 = 0.1*vd")
L.append("* stored states kept: every stored '1' above 0.9 VDD and '0' below 0.1 VDD at the end")
L.append("let state_err = 0")
L.append("let ie = length(v(match)) - 1")
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    s1, s2 = {"0": (1,0), "1": (0,1), "X": (0,0)}[c]
    for nm, s in (("s1", s1), ("s2", s2)):
        v = f"v(xr.{seg}.xc{j}.{nm})[ie]"
        if s: L.append(f"if {v} < v9\n  let state_err = state_err + 1\nend")
        else: L.append(f"if {v} > v1\n  let state_err = state_err + 1\nend")
L.append("echo \"state_err = $&state_err\"")
L.append("* PRE_N falling edges at the pin")
L.append("let tf1 = 0")
L.append("let tf2 = 0")
L.append("meas tran tf1 when v(pren)=$&vh fall=1")
L.append("meas tran tf2 when v(pren)=$&vh fall=2")
L.append(f"let ts1 = tf1 + {strobe}e-9")
L.append(f"let ts2 = tf2 + {strobe}e-9")
L.append(f"let te2 = tf2 + {T}e-9 - 0.05e-9")
L.append("* miss: MATCH above 0.9 VDD somewhere in the precharge, below 0.1 VDD at the strobe")
L.append("let mpk = 0")
L.append("let m1 = vd")
L.append("meas tran mpk max v(match) from=$&tf1 to=$&ts1")
L.append("meas tran m1 find v(match) at=$&ts1")
L.append("* hit: MATCH above 0.9 VDD from the strobe to the end of the cycle")
L.append("let m2 = 0")
L.append("meas tran m2 min v(match) from=$&ts2 to=$&te2")
L.append("let search_fail = 0")
L.append("if (mpk < v9) | (m1 > v1)\n  let search_fail = search_fail + 1\nend")
L.append("if m2 < v9\n  let search_fail = search_fail + 1\nend")
L.append("if state_err > 0\n  let search_fail = search_fail + 1\nend")
L.append("echo \"search_fail = $&search_fail\"")
L.append("echo \"miss_match_at_strobe_v = $&m1\"")
L.append("echo \"hit_match_min_v = $&m2\"")
L.append(".endc")
L.append(".end")
_out = "\n".join(L).split("\n")
_out.insert(1, "* Generated by tools/gen_mcsearch.py (make decks); do not edit by hand.")
sys.stdout.write("\n".join(_out) + "\n")
