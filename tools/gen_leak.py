# Writes benches/leak.sp to standard output (make decks).
L = []
a = L.append
a("MARTA leak: idle leakage per ternary cell, DR-5 sense amplifier current, 6T ratio")
a("""* Idle as the architecture defines it: PRE_N low (ML held at VDD by the
* ml_sense precharge), SL = SLB = 0 (mask), WL = 0, bitlines held at 0,
* SRC grounded; every pin through its driver's 200 ohm.
* Words (rows of one 16-column array, sharing the column lines):
*   A: all 0    B: all 1    C: all X (mask)
*   D: one specified symbol (0 in column 0) and 15 X, through its own
*      ml_sense like the others (DR-5): its SA must draw no crowbar current
* Each word's cells have their own VDD ammeter (VMx) and its matchline its
* own ammeter between ml_sense and ML (VLx); the sense amplifier's supply has
* its own (VSx), so I(VSx) - I(VLx) is the SA's own current.
* cell_na: (cell VDD current + matchline precharge current) / 16, worst of
* words A, B, C (mask first, DR-9).
* ratio_6t: single cells, each with its own ml_sense, with the bitlines held
* at 0 or at VDD; each cell type takes the level of its least mean leakage
* over the three states (the source paper's Table 3 choice); the ratio is
* the mean over the states of pc_cell over tcam6t_ref at those levels (the
* topologies, like devices at like lengths). ratio_6t_min: the same against
* tcam6t_min, the conventional minimum-length 6T-based cell.
* States are set by .ic (held for the operating point, then released) and
* checked at the end of the transient; currents are averaged over its last
* 40 ns. A state error sets cell_na to 1e3 and ratio_6t to 1e3.
* Estimated wire loads: ML and WL 16 cells x 6.0 um = 96 um x 0.2 fF/um =
* 19 fF; column lines 16 cells x 4.5 um = 72 um x 0.2 fF/um = 14 fF.
""")
a("Vdd vdd 0 {vdd}")
a("* idle level of every held-low pin, and PRE_N (PWL, held low)")
a("Vlo lo 0 pwl(0 0 1u 0)")
a("Vpre pre 0 pwl(0 0 1u 0)")
a("RPRE pre pre_n 200")
a("* output load of each MATCH: the encoder input, about 10 fF")
words = "abcd"
for w in words:
    a(f"* ---- word {w.upper()} ----")
    a(f"VM{w} vdd vdd_{w} 0")
    a(f"VS{w} vdd vdds_{w} 0")
    a(f"VL{w} mls_{w} ml_{w} 0")
    a(f"XS{w} pre_n mls_{w} match_{w} vdds_{w} vdds_{w} 0 ml_sense")
    a(f"CMT{w} match_{w} 0 10f")
    a(f"* ML wire: 96 um x 0.2 fF/um")
    a(f"CML{w} ml_{w} 0 19f")
    a(f"* WL held low by its wordline driver; wire 96 um x 0.2 fF/um")
    a(f"RWL{w} lo wl_{w} 200")
    a(f"CWL{w} wl_{w} 0 19f")
a("* ---- the 16 columns: bitlines and SRC held at 0, searchlines at mask ----")
a("* each line: 200 ohm driver, 72 um x 0.2 fF/um = 14 fF of wire")
for j in range(16):
    for n in ["bl1", "bl2", "src1", "src2", "sl", "slb"]:
        a(f"R{n}_{j} lo {n}_{j} 200")
        a(f"C{n}_{j} {n}_{j} 0 14f")
a("* ---- the cells: word x column ----")
for w in words:
    for j in range(16):
        a(f"X{w}{j} bl1_{j} bl2_{j} wl_{w} src1_{j} src2_{j} sl_{j} slb_{j} ml_{w} vdd_{w} 0 pc_cell")
# states
def st(w, j):
    if w == "a": return "0"
    if w == "b": return "1"
    if w == "c": return "x"
    return "0" if j == 0 else "x"
lv = {"0": (1, 0), "1": (0, 1), "x": (0, 0)}
a("* ---- stored states: (S1, S2) 0 = (1, 0), 1 = (0, 1), X = (0, 0) ----")
for w in words:
    for j in range(16):
        s1, s2 = lv[st(w, j)]
        v = lambda b: "{vdd}" if b else "0"
        a(f".ic v(x{w}{j}.s1)={v(s1)} v(x{w}{j}.s1b)={v(1-s1)} v(x{w}{j}.s2)={v(s2)} v(x{w}{j}.s2b)={v(1-s2)}")
CELL = {"p": "pc_cell", "t": "tcam6t_ref", "m": "tcam6t_min"}
a("""* ---- single cells for the 6T ratios: pc_cell, tcam6t_ref and tcam6t_min, each state,
* bitlines held at 0 (level l0) and at VDD (level l1) ----""")
a("Vhi hi 0 pwl(0 {vdd} 1u {vdd})")
for typ in ["p", "t", "m"]:
    for lvl in ["0", "1"]:
        src = "lo" if lvl == "0" else "hi"
        for s in ["0", "1", "x"]:
            n = f"{typ}{lvl}{s}"
            a(f"* {CELL[typ]}, state {s.upper()}, bitlines at {'0' if lvl=='0' else 'VDD'}")
            a(f"VM{n} vdd vdd_{n} 0")
            a(f"VL{n} mls_{n} ml_{n} 0")
            a(f"XS{n} pre_n mls_{n} match_{n} vdd vdd 0 ml_sense")
            a(f"CMT{n} match_{n} 0 10f")
            a(f"CML{n} ml_{n} 0 19f")
            a(f"RWL{n} lo wl_{n} 200")
            a(f"CWL{n} wl_{n} 0 19f")
            bls = ["bl1", "bl2"] if typ == "p" else ["bl1", "bl1b", "bl2", "bl2b"]
            a(f"VB{n} {src} blv_{n} 0")
            for b in bls:
                a(f"R{b}_{n} blv_{n} {b}_{n} 200")
                a(f"C{b}_{n} {b}_{n} 0 14f")
            for b in ["sl", "slb"] + (["src1", "src2"] if typ == "p" else []):
                a(f"R{b}_{n} lo {b}_{n} 200")
                a(f"C{b}_{n} {b}_{n} 0 14f")
            s1, s2 = lv[s]
            v = lambda b: "{vdd}" if b else "0"
            if typ == "p":
                a(f"X{n} bl1_{n} bl2_{n} wl_{n} src1_{n} src2_{n} sl_{n} slb_{n} ml_{n} vdd_{n} 0 pc_cell")
                a(f".ic v(x{n}.s1)={v(s1)} v(x{n}.s1b)={v(1-s1)} v(x{n}.s2)={v(s2)} v(x{n}.s2b)={v(1-s2)}")
            else:
                a(f"X{n} bl1_{n} bl1b_{n} bl2_{n} bl2b_{n} wl_{n} sl_{n} slb_{n} ml_{n} vdd_{n} 0 {CELL[typ]}")
                a(f".ic v(x{n}.d1)={v(s1)} v(x{n}.d1b)={v(1-s1)} v(x{n}.d2)={v(s2)} v(x{n}.d2b)={v(1-s2)}")
# control
sv = []
for w in words:
    for j in range(16):
        sv += [f"v(x{w}{j}.s1)", f"v(x{w}{j}.s2)"]
for typ in "ptm":
    for lvl in "01":
        for s in "01x":
            n = f"{typ}{lvl}{s}"
            sv += [f"v(x{n}.{'s' if typ=='p' else 'd'}1)", f"v(x{n}.{'s' if typ=='p' else 'd'}2)", f"i(vm{n})", f"i(vl{n})", f"i(vb{n})"]
for w in words:
    sv += [f"i(vm{w})", f"i(vl{w})", f"i(vs{w})"]
sv += ["v(vdd)", "v(ml_d)", "v(match_d)"]
a(".control")
a("set num_threads=1")
# save in chunks
for k in range(0, len(sv), 8):
    a("save " + " ".join(sv[k:k+8]))
a("tran 0.5n 100n")
a("let vd = v(vdd)[length(v(vdd))-1]")
a("""* state check at the end: every storage node within 10% of its rail""")
a("let errs = 0")
a("let nl = length(v(vdd)) - 1")
a("* words: expected (S1, S2) in units of VDD")
a("let e1a = 1\nlet e2a = 0\nlet e1b = 0\nlet e2b = 1\nlet e1c = 0\nlet e2c = 0")
a("foreach w a b c")
a("  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15")
a("    let errs = errs + (abs(v(x{$w}{$j}.s1)[nl] - e1$w*vd) gt 0.1*vd) + (abs(v(x{$w}{$j}.s2)[nl] - e2$w*vd) gt 0.1*vd)")
a("  end")
a("end")
a("* word D: 0 in column 0, X in the others")
a("let errs = errs + (abs(v(xd0.s1)[nl] - vd) gt 0.1*vd) + (abs(v(xd0.s2)[nl]) gt 0.1*vd)")
a("foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15")
a("  let errs = errs + (abs(v(xd{$j}.s1)[nl]) gt 0.1*vd) + (abs(v(xd{$j}.s2)[nl]) gt 0.1*vd)")
a("end")
a("* single cells")
for typ in "ptm":
    for lvl in "01":
        for s_ in "01x":
            n = f"{typ}{lvl}{s_}"
            s1, s2 = lv[s_]
            p_ = "s" if typ == "p" else "d"
            a(f"let errs = errs + (abs(v(x{n}.{p_}1)[nl] - {s1}*vd) gt 0.1*vd) + (abs(v(x{n}.{p_}2)[nl] - {s2}*vd) gt 0.1*vd)")
a("echo \"state_errors = $&errs\"")
a("* idle currents, averaged over 60-100 ns (nA)")
for w in words:
    a(f"meas tran iv{w} avg i(vm{w}) from=60n to=100n")
    a(f"meas tran il{w} avg i(vl{w}) from=60n to=100n")
    a(f"meas tran is{w} avg i(vs{w}) from=60n to=100n")
for typ in "ptm":
    for lvl in "01":
        for s in "01x":
            n = f"{typ}{lvl}{s}"
            a(f"meas tran iv{n} avg i(vm{n}) from=60n to=100n")
            a(f"meas tran il{n} avg i(vl{n}) from=60n to=100n")
            a(f"meas tran ib{n} avg i(vb{n}) from=60n to=100n")
a("""* per-cell currents of the words: cell VDD plus matchline precharge""")
for w, s in zip("abc", "01x"):
    a(f"let cell_{s}_na = 1e9*(iv{w} + il{w})/16")
a("let word_d_na = 1e9*(ivd + ild)")
a("* DR-5: the word with one specified symbol; the SA's own current")
a("let sa_d_na = 1e9*(isd - ild)")
a("let sa_a_na = 1e9*(isa - ila)")
a("let ml_d_v = v(ml_d)[length(v(vdd))-1]")
a("let match_d_v = v(match_d)[length(v(vdd))-1]")
a("let cell_na = cell_x_na")
a("if cell_0_na > cell_na\n  let cell_na = cell_0_na\nend")
a("if cell_1_na > cell_na\n  let cell_na = cell_1_na\nend")
a("""* single cells: per state and bitline level (nA): current from VDD, from
* the matchline precharge and, with the bitlines at VDD, from the bitline
* drivers (at 0 the bitlines only sink what the cell draws from VDD)""")
for typ in "ptm":
    for lvl in "01":
        for s in "01x":
            n = f"{typ}{lvl}{s}"
            if lvl == "0":
                a(f"let {n}_na = 1e9*(iv{n} + il{n})")
            else:
                a(f"let {n}_na = 1e9*(iv{n} + il{n} + ib{n})")
a("* least-leakage bitline level of each cell type (mean over the states)")
for typ in "ptm":
    a(f"let {typ}_l0 = ({typ}00_na + {typ}01_na + {typ}0x_na)/3")
    a(f"let {typ}_l1 = ({typ}10_na + {typ}11_na + {typ}1x_na)/3")
    for s in "01x":
        a(f"let {typ}b{s} = {typ}0{s}_na")
    a(f"let {typ}_best_level = 0")
    a(f"if {typ}_l1 < {typ}_l0")
    a(f"  let {typ}_best_level = 1")
    for s in "01x":
        a(f"  let {typ}b{s} = {typ}1{s}_na")
    a("end")
a("let ratio_6t = (pb0/tb0 + pb1/tb1 + pbx/tbx)/3")
a("let ratio_6t_min = (pb0/mb0 + pb1/mb1 + pbx/mbx)/3")
a("if errs > 0\n  let cell_na = 1e3\n  let ratio_6t = 1e3\n  let ratio_6t_min = 1e3\nend")
for s in "01x":
    a(f"echo \"cell_{s}_na = $&cell_{s}_na\"")
a('echo "word_d_na = $&word_d_na"')
a('echo "sa_d_na = $&sa_d_na"')
a('echo "sa_a_na = $&sa_a_na"')
a('echo "ml_d_v = $&ml_d_v"')
a('echo "match_d_v = $&match_d_v"')
for typ in "ptm":
    for lvl in "01":
        for s in "01x":
            n = f"{typ}{lvl}{s}"
            a(f'echo "{n}_na = $&{n}_na"')
a('echo "pc_bl_level = $&p_best_level"')
a('echo "t6_bl_level = $&t_best_level"')
a('echo "cell_na = $&cell_na"')
a('echo "t6min_bl_level = $&m_best_level"')
a('echo "ratio_6t = $&ratio_6t"')
a('echo "ratio_6t_min = $&ratio_6t_min"')
a(".endc")
a(".end")
import sys
from deckio import emit
emit(L, "gen_leak.py")
