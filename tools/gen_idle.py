# Idle current bench of the whole macro
import os
from gen_netlists import N, PINS, periphery
from deckio import emit

HERE = os.path.dirname(os.path.abspath(__file__))
CODE = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}
T_SETTLE = 150.0     # ns of idle before the mean is taken
T_MEAN = 100.0       # ns over which the supply currents are averaged
R_PIN = 200
C_OUT = 10

# block type: (supply node, count in the macro, what it is)
BLOCKS = [
    ("cells", "vdd_cell", N * N, "pc_cell"),
    ("sa", "vdd_sa", 2 * N, "ml_sense"),
    ("sl", "vdd_sl", N, "sl_driver (searchlines)"),
    ("prebuf", "vdd_pb", 1, "sl_driver (PRE_N buffer)"),
    ("wl", "vdd_wl", N, "wl_driver"),
    ("wd", "vdd_wd", N, "write_driver"),
    ("rd", "vdd_rd", 2 * N, "bl_read"),
]


def stored(w, c):
    return "01X"[(w + c) % 3]


def subckt(name):
    """Ports and body lines of a subcircuit in cells/NAME.spice."""
    text = open(os.path.join(HERE, "..", "cells", f"{name}.spice")).read()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.split("$")[0].strip())
    head = next(i for i, s in enumerate(lines) if s.lower().startswith(f".subckt {name}"))
    ports = lines[head].split()[2:]
    body = []
    for s in lines[head + 1:]:
        if s.lower().startswith(".ends"):
            break
        body.append(s)
    return ports, body


def segment(inst, nets, supply_cell, supply_sa, ml_sense_net):
    """One mlseg8 written out element by element, so that its cells and its
    sense amplifier sit on their own supplies and the sense amplifier reaches
    the matchline through its own node."""
    ports, body = subckt("mlseg8")
    bind = dict(zip((p.upper() for p in ports), nets))
    out = []
    for s in body:
        tok = s.split()
        name = tok[0]
        if name[0] in "Xx":
            nodes, model = tok[1:-1], tok[-1]
            supply = supply_sa if model == "ml_sense" else supply_cell
            mapped = []
            for n in nodes:
                net = bind.get(n.upper(), f"{inst}_{n}")
                if net.upper() == "VDD":
                    net = supply
                if model == "ml_sense" and n.upper() == "ML":
                    net = ml_sense_net
                mapped.append(net)
            out.append(f"X{inst}_{name[1:]} " + " ".join(mapped) + f" {model}")
        elif name[0] in "Cc":
            a, b, value = tok[1], tok[2], tok[3]
            out.append(f"C{inst}_{name[1:]} {bind.get(a.upper(), a)} {bind.get(b.upper(), b)} {value}")
        else:
            raise SystemExit(f"mlseg8: unexpected element {name}")
    return out


def col_nets(c):
    return [f"BL1_{c}", f"BL2_{c}", f"SRC1_{c}", f"SRC2_{c}", f"SL_{c}", f"SLB_{c}"]


def deck():
    L = ["idle: MARTA idle current, the whole 16 x 16 macro block by block"]
    L.append(f"""* Idle: PRE_N low (matchlines held at VDD), SLD = SLBD = 0 (searchlines at
* mask), WL_IN, RD, WE0, WE1, D1 and D2 low (WL low, bitlines and SRC held at
* 0 by the write drivers), BLPRE_N high. Every pin sits at its idle level
* through {R_PIN} ohm; MATCH and Q carry {C_OUT} fF of next stage.
* The periphery is that of cells/marta.spice (tools/gen_netlists.py), each
* block type on its own supply. The words are the schematic of mlseg8
* written out element by element, so that the 256 cells and the 32 sense
* amplifiers have supplies of their own (the extracted segment has one);
* each word's sense amplifiers reach ML through an ammeter (VML),
* and the matchline current (compare-stack leakage fed by the precharge) is
* booked to the cells, as the leak bench does.
* Stored word w, column c: symbol "01X"[(w + c) mod 3], set by .ic and
* checked at the end. Currents are averaged over {T_SETTLE:.0f} to
* {T_SETTLE + T_MEAN:.0f} ns of the transient. A state error voids every figure (1e3).""")
    L.append("Vdd vdd 0 {vdd}")

    L.append("* ---- supply ammeters, one a block type ----")
    for key, node, count, what in BLOCKS:
        L.append(f"V{node} vdd {node} 0 $ {count} x {what}")

    L.append("* ---- pins at their idle levels ----")
    L.append("Vlo pin_lo 0 0")
    L.append("Vhi pin_hi 0 {vdd}")
    outputs = [p for p in PINS if p.startswith(("MATCH", "Q1", "Q2"))]
    inputs = [p for p in PINS if p not in outputs and p not in ("VDD", "VSS")]
    for p in inputs:
        level = "pin_hi" if p == "BLPRE_N" else "pin_lo"
        L.append(f"R{p} {level} {p} {R_PIN}")
    for p in outputs:
        L.append(f"CO_{p} {p} 0 {C_OUT}f")

    supply = {"pb": "vdd_pb", "sl": "vdd_sl", "wd": "vdd_wd", "rd": "vdd_rd", "wl": "vdd_wl"}
    periphery(L, supply)

    L.append("* ---- the array: 16 words, two segments each ----")
    for w in range(N):
        for seg, cols, pre, match, sae in (("a", range(0, 8), "PREB", f"MATCH_{w}", "VDD"),
                                           ("b", range(8, 16), "VDD", f"MATCHB_{w}", "0")):
            nets = []
            for c in cols:
                nets += col_nets(c)
            nets += [f"WL_{w}", pre, f"ML_{w}", match, sae, "VDD", "0"]
            L += segment(f"r{w}{seg}", nets, "vdd_cell", "vdd_sa", f"mls_{w}")
        L.append(f"VML{w} mls_{w} ML_{w} 0")

    L.append("* ---- stored states; matchlines precharged ----")
    probes = []
    for w in range(N):
        for c in range(N):
            s1, s2 = CODE[stored(w, c)]
            p = f"xr{w}{'a' if c < 8 else 'b'}_c{c % 8}"
            probes.append((p, s1, s2))
            v = lambda b: "{vdd}" if b else "0"
            L.append(f".ic v({p}.s1)={v(s1)} v({p}.s1b)={v(1 - s1)} v({p}.s2)={v(s2)} v({p}.s2b)={v(1 - s2)}")
        L.append(f".ic v(ml_{w})={{vdd}} v(match_{w})={{vdd}}")

    t0, t1 = T_SETTLE, T_SETTLE + T_MEAN
    L.append("* solve with KLU: at tt the run took 177 s against 411 s for the default")
    L.append("* solver, the same currents within 0.2 %")
    L.append(".option klu")
    L.append(".control")
    L.append("set num_threads=1")
    saves = ["v(vdd)"] + [f"i(v{node})" for _, node, _, _ in BLOCKS] + [f"i(vml{w})" for w in range(N)]
    saves += [f"v(ml_{w})" for w in range(N)]
    for p, _, _ in probes:
        saves += [f"v({p}.s1)", f"v({p}.s2)"]
    for i in range(0, len(saves), 12):
        L.append("save " + " ".join(saves[i:i + 12]))
    L.append("echo \"idle: transient of the whole macro\"")
    L.append(f"tran 1n {t1:.0f}n")
    L.append("let nl = length(v(vdd)) - 1")
    L.append("let vd = v(vdd)[nl]")

    L.append("* check the stored states and the matchlines at the end")
    L.append("let state_errors = 0")
    for p, s1, s2 in probes:
        L.append(f"let state_errors = state_errors + (abs(v({p}.s1)[nl] - {s1}*vd) gt 0.1*vd)"
                 f" + (abs(v({p}.s2)[nl] - {s2}*vd) gt 0.1*vd)")
    for w in range(N):
        L.append(f"let state_errors = state_errors + (v(ml_{w})[nl] lt 0.9*vd)")
    L.append("echo \"state_errors = $&state_errors\"")

    L.append("* average each supply and each matchline")
    for key, node, _, _ in BLOCKS:
        L.append(f"meas tran i_{key} avg i(v{node}) from={t0:.0f}n to={t1:.0f}n")
    L.append("let i_ml = 0")
    for w in range(N):
        L.append(f"meas tran i_ml{w} avg i(vml{w}) from={t0:.0f}n to={t1:.0f}n")
        L.append(f"let i_ml = i_ml + i_ml{w}")

    L.append("* book the matchline current to the cells")
    L.append("let cells_ua = 1e6*(i_cells + i_ml)")
    L.append("let sa_ua = 1e6*(i_sa - i_ml)")
    for key in ("sl", "prebuf", "wl", "wd", "rd"):
        L.append(f"let {key}_ua = 1e6*i_{key}")
    L.append("let ml_ua = 1e6*i_ml")
    L.append("let periphery_ua = sa_ua + sl_ua + prebuf_ua + wl_ua + wd_ua + rd_ua")
    L.append("let macro_ua = cells_ua + periphery_ua")
    L.append("if state_errors > 0")
    for key in ("macro", "cells", "sa", "sl", "prebuf", "wl", "wd", "rd", "periphery"):
        L.append(f"  let {key}_ua = 1e3")
    L.append("end")
    for key in ("macro", "cells", "ml", "sa", "sl", "prebuf", "wl", "wd", "rd", "periphery"):
        L.append(f"echo \"{key}_ua = $&{key}_ua\"")
    L.append(".endc")
    L.append(".end")
    return L


if __name__ == "__main__":
    emit(deck(), "gen_idle.py")
