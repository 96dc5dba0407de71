# Writes benches/search.sp to standard output (make decks).
import sys
word = "01X0110X100X1010"   # stored symbols 0..15 (symbol 15 = '0' is the one-symbol miss)
# hit key: stored bit where specified, X positions get a bit too (all 16 columns driven)
hit = "".join(c if c != "X" else "1" for c in word)
def flip(k, i): return k[:i] + ("1" if k[i]=="0" else "0") + k[i+1:]
miss1 = flip(hit, 3)     # first cycle: a miss on symbol 3
miss2 = flip(hit, 15)    # second cycle: one-symbol miss on symbol 15 (far segment)
T = 5.0; tpre = 1.2; t0 = 1.0
cyc = [miss1, miss2, hit]
HOLD = 10000.0
TMAX = '2n'
tend_hold = t0 + 3*T + HOLD   # stall with PRE_N high after the hit
def pwl(events, tstop):
    # events: list of (t, level 0/1), 100 ps edges
    s = "0 0"; cur = 0
    pts = [(0, 0)]
    for t, l in events:
        if l != cur:
            pts.append((t, cur)); pts.append((t+0.1, l)); cur = l
    return " ".join(f"{a:.2f}n {{{'vdd' if b else '0'}}}" if True else "" for a, b in pts)
L = []
L.append("search: MARTA one-word search latency (DR-7) and hit hold")
L.append("* One 16-symbol word (marta_row: two mlseg8 on one matchline) with its 16")
L.append("* searchline drivers and the PRE_N buffer. Stored word (symbol 0 first):")
L.append(f"* {word}; X = mask. Three searches {T} ns apart, PRE_N low for t_pre = {tpre} ns:")
L.append(f"*   1: key {miss1} (miss on symbol 3)")
L.append(f"*   2: key {miss2} (one-symbol miss on symbol 15, miss after miss: DR-7 a)")
L.append(f"*   3: key {hit} (hit after miss: DR-7 b), then PRE_N held high for 10 us")
L.append("*      with the key on: a stalled hit must hold (ml_sense keeper).")
L.append("* Latency = later of (a) PRE_N falling to MATCH below 0.1 VDD after it rose")
L.append("* above 0.9 VDD, and (b) PRE_N falling to MATCH above 0.9 VDD, held to the end")
L.append("* of the cycle. Pins driven by PWL sources, 100 ps edges, through 200 ohm.")
L.append(".include $ROOT/cells/mlseg8.spice")
L.append(".include $ROOT/cells/marta_row.spice")
L.append("Vdd vdd 0 {vdd}")
L.append("* ---- PRE_N pin and buffer (an sl_driver: IN = PRE_N, INB tied low) ----")
ev = []
for i in range(3):
    ts = t0 + i*T
    ev += [(ts, 0), (ts+tpre, 1)]
pre_pts = [(0, 0)]
# PRE_N starts low (idle), rises at 0.3 ns? keep it low at start: idle precharge
def pwls(pts):
    return " ".join(f"{a:.2f}n {{{'vdd' if b else 0}}}".replace("{0}", "0") for a, b in pts)
pts = [(0,0)]
for i in range(3):
    ts = t0 + i*T
    if i == 0:
        pts += [(ts - 0.6, 0), (ts - 0.5, 1)]   # leave idle: PRE_N high briefly before cycle 1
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
    ptsA = [(0,0),(0.5,0)]; ptsB = [(0,0),(0.5,0)]
    for i in range(3):
        ts = t0 + i*T
        b = cyc[i][k]
        pa = ptsA; pb = ptsB
        tgt = pa if b == "1" else pb
        tgt += [(ts+tpre, 0), (ts+tpre+0.1, 1)]
        if i < 2:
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
pins = []
for k in range(16):
    pins.append(f"bl1_{k} bl2_{k} src1_{k} src2_{k} sl{k} slb{k}")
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
# .ic states
L.append("* ---- stored states (encoding (S1,S2): 0 = (1,0), 1 = (0,1), X = (0,0)) ----")
ic = []
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    s1, s2 = {"0": (1,0), "1": (0,1), "X": (0,0)}[c]
    p = f"xr.{seg}.xc{j}"
    ic.append(f"v({p}.s1)={{{'vdd' if s1 else 0}}} v({p}.s1b)={{{0 if s1 else 'vdd'}}} v({p}.s2)={{{'vdd' if s2 else 0}}} v({p}.s2b)={{{0 if s2 else 'vdd'}}}".replace("{0}", "0"))
for s in ic:
    L.append(".ic " + s)
L.append(".ic v(xr.ml)={vdd} v(match)={vdd}")
tt = [t0 + i*T for i in range(3)]
L.append(".control")
L.append("set num_threads=1")
L.append("save v(vdd) v(pren) v(match) v(xr.ml) v(preb) v(sl15) v(slb15)")
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    L.append(f"save v(xr.{seg}.xc{j}.s1) v(xr.{seg}.xc{j}.s2)")
L.append("* run 1: the three searches, fine steps for the latency")
L.append(f"tran 10p {t0+3*T+1:.1f}n 0 20p")
# not too fine a max step over the stall: use tmax via option? keep 20p only early? ngspice tmax applies throughout
L.append("let vd = v(vdd)[0]")
L.append("let vh = 0.5*vd")
L.append("let v9 = 0.9*vd")
L.append("let v1 = 0.1*vd")
L.append("* stored states kept through the run: every stored '1' above 0.9 VDD and '0' below 0.1 VDD")
L.append("let state_err = 0")
for k, c in enumerate(word):
    seg = "xa" if k < 8 else "xb"; j = k % 8
    s1, s2 = {"0": (1,0), "1": (0,1), "X": (0,0)}[c]
    for nm, s in (("s1", s1), ("s2", s2)):
        v = f"v(xr.{seg}.xc{j}.{nm})"
        if s: L.append(f"if vecmin({v}) < v9\n  let state_err = state_err + 1\nend")
        else: L.append(f"if vecmax({v}) > v1\n  let state_err = state_err + 1\nend")
L.append("echo \"state_err = $&state_err\"")
L.append("* PRE_N falling edges at the pin (cycle 2, cycle 3) and rising (cycle 2)")
L.append("let tf2 = 1")
L.append("let tf3 = 1")
L.append("let tr2p = 1")
L.append(f"meas tran tf2 when v(pren)=$&vh fall=2")
L.append(f"meas tran tf3 when v(pren)=$&vh fall=3")
L.append(f"meas tran tr2p when v(pren)=$&vh rise=3")
L.append("* (a) miss after miss: MATCH rises above 0.9 VDD, then falls below 0.1 VDD")
L.append("let ta_up = 1")
L.append("let ta_dn = 1")
L.append("meas tran ta_up when v(match)=$&v9 rise=1 from=$&tf2")
L.append("meas tran ta_dn when v(match)=$&v1 fall=1 from=$&ta_up")
L.append("let lat_a = 99e-9")
L.append("if (ta_up < tf3) & (ta_dn < tf3)\n  let lat_a = ta_dn - tf2\nend")
L.append("* (b) hit after miss: MATCH above 0.9 VDD, held to the end of the cycle")
L.append(f"let tc3end = tf3 + {T}e-9")
L.append("let tb_up = 1")
L.append("meas tran tb_up when v(match)=$&v9 rise=1 from=$&tf3")
L.append("let mb_min = 0")
L.append("if tb_up < tc3end\n  meas tran mb_min min v(match) from=$&tb_up to=$&tc3end\nend")
L.append("let lat_b = 99e-9")
L.append("if (tb_up < tc3end) & (mb_min > v9)\n  let lat_b = tb_up - tf3\nend")
L.append("let lat = lat_a")
L.append("if lat_b > lat_a\n  let lat = lat_b\nend")
L.append("if state_err > 0\n  let lat = 99e-9\nend")
L.append("let latency_ns = lat*1e9")
L.append("let miss_ns = lat_a*1e9")
L.append("let hit_ns = lat_b*1e9")
L.append("echo \"latency_ns = $&latency_ns\"")
L.append("echo \"miss_ns = $&miss_ns\"")
L.append("echo \"hit_ns = $&hit_ns\"")
L.append("* parts: precharge (PRE_N falling to ML above 0.9 VDD, cycle 2) and")
L.append("* evaluation (PRE_N rising to MATCH below 0.1 VDD, cycle 2)")
L.append("let tml = 1")
L.append("meas tran tml when v(xr.ml)=$&v9 rise=1 from=$&tf2")
L.append("let pre_ns = (tml - tf2)*1e9")
L.append("let eval_ns = (ta_dn - tr2p)*1e9")
L.append("echo \"precharge_ns = $&pre_ns\"")
L.append("echo \"eval_ns = $&eval_ns\"")
L.append("* PRE_N buffer (pin falling to PRE_N at the precharge gates, 50 %) and SL driver")
L.append("* (pin rising to SL15 at 50 %), cycle 2")
L.append("let tpb = 1")
L.append("let tsl = 1")
L.append("meas tran tpb when v(preb)=$&vh fall=1 from=$&tf2")
L.append("meas tran tsl when v(sl15)=$&vh rise=1 from=$&tr2p")
L.append("let prebuf_ns = (tpb - tf2)*1e9")
L.append("let sldrv_ns = (tsl - tr2p)*1e9")
L.append("echo \"prebuf_ns = $&prebuf_ns\"")
L.append("echo \"sldrv_ns = $&sldrv_ns\"")
L.append("let ths = tf3 + 3e-9")
L.append("set ths_v = \"$&ths\"")
L.append("set v9_v = \"$&v9\"")
L.append("* run 2: the same searches, then the hit stalled with PRE_N high for 10 us;")
L.append("* MATCH must stay above 0.9 VDD (coarse steps: only the slow droop is measured)")
L.append(f"tran 10p {tend_hold:.1f}n 0 {TMAX}")
L.append("let tend = 0")
L.append(f"let tend = {tend_hold:.1f}e-9")
L.append("let mh = 0")
L.append("let mlh = 0")
L.append("meas tran mh min v(match) from=$ths_v to=$&tend")
L.append("meas tran mlh min v(xr.ml) from=$ths_v to=$&tend")
L.append("let hold_ok = 0")
L.append("if mh > $v9_v\n  let hold_ok = 1\nend")
L.append("echo \"hold_ok = $&hold_ok\"")
L.append("echo \"hold_ml_min_v = $&mlh\"")
L.append(".endc")
L.append(".end")
_out = "\n".join(L).split("\n")
_out.insert(1, "* Generated by tools/gen_search.py (make decks); do not edit by hand.")
sys.stdout.write("\n".join(_out) + "\n")
