# Shared pieces of the one-word search benches (search, mcsearch): the stored
# word, the PRE_N pin and buffer, the searchline drivers and their loads, the
# idle column nets, the word itself with its MATCH load, and its stored states.
WORD = "01X0110X100X1010"        # stored symbols 0..15, symbol 0 first
CODE = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}   # symbol -> (S1, S2)


def hit_key(word=WORD):
    """The hit key: the stored bit where specified, a 1 where the word holds X."""
    return "".join(c if c != "X" else "1" for c in word)


def flip(k, i):
    return k[:i] + ("1" if k[i] == "0" else "0") + k[i + 1:]


def pwls(pts):
    return " ".join(f"{a:.2f}n {{{'vdd' if b else 0}}}".replace("{0}", "0") for a, b in pts)


def cells(word=WORD):
    """(probe prefix, S1, S2) of every cell of the word. mlseg8 is simulated as
    extracted from its layout, a flat netlist in which cell k's node s1 is
    named xck_s1."""
    out = []
    for k, c in enumerate(word):
        seg = "xa" if k < 8 else "xb"
        s1, s2 = CODE[c]
        out.append((f"xr.{seg}.xc{k % 8}_", s1, s2))
    return out


def fixture(L, cyc, t0, T, tpre, pre_leave, sl_start, word=WORD):
    """Append the bench circuit around one word. cyc: one key a search cycle;
    cycle i starts at t0 + i*T with PRE_N low for tpre; PRE_N leaves its idle
    low level at t0 - pre_leave; the key pins start low until sl_start."""
    n = len(cyc)
    L.append(".include $ROOT/cells/marta_row.spice")
    L.append("* the searchline drivers and the PRE_N buffer are schematic fixture cells in")
    L.append("* signoff/mlseg8.toml; signoff/marta.toml lists sl_driver and drops this copy")
    L.append(".include $ROOT/cells/sl_driver.spice")
    L.append("Vdd vdd 0 {vdd}")
    L.append("* ---- PRE_N pin and buffer (an sl_driver: IN = PRE_N, INB tied low) ----")
    pts = [(0, 0), (t0 - pre_leave, 0), (t0 - pre_leave + 0.1, 1)]
    for i in range(n):
        ts = t0 + i * T
        pts += [(ts, 1), (ts + 0.1, 0), (ts + tpre, 0), (ts + tpre + 0.1, 1)]
    L.append("Vpre pre_pin 0 pwl(" + pwls(pts) + ")")
    L.append("Rpre pre_pin pren 200")
    L.append("XPB pren 0 preb pbx vdd 0 sl_driver")
    L.append("* PRE_N load of the other 15 rows: 15 precharge gates (pfet W = 2.0 L = 0.15,")
    L.append("* 2.15 fF each by gate charge at tt) = 32 fF, plus the PRE_N wire, 16 rows x")
    L.append("* 6.76 um = 108 um x 0.2 fF/um = 22 fF: 54 fF")
    L.append("CPRE preb 0 54f")
    L.append("* ---- searchline drivers, one per column ----")
    for k in range(16):
        ptsA = [(0, 0), (sl_start, 0)]
        ptsB = [(0, 0), (sl_start, 0)]
        for i in range(n):
            ts = t0 + i * T
            tgt = ptsA if cyc[i][k] == "1" else ptsB
            tgt += [(ts + tpre, 0), (ts + tpre + 0.1, 1)]
            if i < n - 1:
                tgt += [(ts + T, 1), (ts + T + 0.1, 0)]
        L.append(f"Vsd{k} sld{k}p 0 pwl(" + pwls(ptsA) + ")")
        L.append(f"Vsb{k} slbd{k}p 0 pwl(" + pwls(ptsB) + ")")
        L.append(f"Rsd{k} sld{k}p sld{k} 200")
        L.append(f"Rsb{k} slbd{k}p slbd{k} 200")
        L.append(f"XD{k} sld{k} slbd{k} sl{k} slb{k} vdd 0 sl_driver")
    L.append("* Searchline loads of the other 15 rows: 15 compare gates (nfet W = 0.65")
    L.append("* L = 0.15, 0.64 fF each by gate charge at tt, worst stored state) = 9.6 fF;")
    L.append("* column wire 16 x 6.76 um = 108 um x 0.2 fF/um = 22 fF: 32 fF a line")
    for k in range(16):
        L.append(f"CSL{k} sl{k} 0 32f")
        L.append(f"CSLB{k} slb{k} 0 32f")
    L.append("* ---- bitlines and SRC held at 0 by the idle write drivers (about 2 kohm")
    L.append("* on-resistance each), wordline held at 0 by its driver; column wire 108 um x")
    L.append("* 0.2 fF/um = 22 fF plus 15 access or driver junctions (about 0.3 fF each) ----")
    L.append("Rwl wl 0 200")
    for k in range(16):
        for net in ("bl1", "bl2", "src1", "src2"):
            L.append(f"R{net}{k} {net}_{k} 0 2k")
            L.append(f"C{net}{k} {net}_{k} 0 27f")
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
    for p, s1, s2 in cells(word):
        L.append((f".ic v({p}s1)={{{'vdd' if s1 else 0}}} v({p}s1b)={{{0 if s1 else 'vdd'}}} "
                  f"v({p}s2)={{{'vdd' if s2 else 0}}} v({p}s2b)={{{0 if s2 else 'vdd'}}}").replace("{0}", "0"))


def save_cells(L, word=WORD):
    for p, _, _ in cells(word):
        L.append(f"save v({p}s1) v({p}s2)")


def state_check(L, whole_run, word=WORD):
    """Count in state_err every stored '1' below 0.9 VDD and '0' above 0.1 VDD:
    over the whole run (whole_run) or at its last point (index ie)."""
    for pre, s1, s2 in cells(word):
        for nm, s in (("s1", s1), ("s2", s2)):
            v = f"v({pre}{nm})"
            if whole_run:
                probe = f"vecmin({v})" if s else f"vecmax({v})"
            else:
                probe = f"{v}[ie]"
            test = f"{probe} < v9" if s else f"{probe} > v1"
            L.append(f"if {test}\n  let state_err = state_err + 1\nend")
