#!/usr/bin/env python3
"""Writes MARTA's regular netlists from one description.

  python3 tools/gen_netlists.py crit  > cells/marta_crit.spice
  python3 tools/gen_netlists.py top   > cells/marta.spice
  python3 tools/gen_netlists.py macro > benches/macro.sp
  python3 tools/gen_netlists.py macro full > build/full/macro.sp   (make full)

The files carry a header saying that they are generated; 'make check-generated'
fails when a committed copy differs from what this script writes.
"""
import sys

N = 16                      # words (rows) and symbols (columns)
VSS = "0"         # ground: the global node 0

# ---- per-cell node capacitance of pc_cell, measured at tt by charge over
# swing (0 -> VDD in 10 ns) on the schematic with its junction areas --------
C_BL = 0.62     # fF: one access drain, WL low
C_SRC0 = 10.7   # fF: half storing 0: driver on, Sk rides on SRC (its gates)
C_SRC1 = 0.37   # fF: half storing 1: driver junction only
C_SL = 0.42     # fF: one compare gate (searchline device)
C_WL = 2.11     # fF: two access gates
C_ML = 0.98     # fF: two compare drains
C_SA_OFF = 3.0  # fF: the held-off second segment's SA input, precharge and keeper drains
WIRE = 0.2      # fF/um
ROW_UM = N * 6.0    # a row (ML, WL) is 16 cells x 6.0 um
COL_UM = N * 6.76   # a column (BL, SRC, SL, SLB) is 16 cells x 6.76 um (drawn)

# ---- wiring of one drawn cell, every extracted capacitor on the net summed
# (build/extracted/pc_cell.spice); a simulated extracted cell carries its own
X_BL = 1.35     # fF, of which 0.53 to the other bitline
X_BLBL = 0.53
X_SRC = 0.98
X_SL = 1.42
X_WL = 1.46
X_ML = 1.14

# ---- wire from the array's edge into the periphery, not drawn yet: estimates
# from the floorplan at the drawn bitline's 0.2 fF/um (1.35 fF over 6.76 um)
STUB_COL_UM = 38.0  # BL and SRC down through the write-driver and read strip
STUB_SL_UM = 10.0   # SL and SLB from the searchline drivers above the array
STUB_WL_UM = 30.0   # WL across half the 45 um driver strip and the first sense amplifier (7.6 um)
STUB_ML_UM = 15.2   # ML over the row's two sense amplifiers (7.6 um each), for a schematic ml_sense
BLBL_UM = X_BLBL / 6.76  # fF/um of BL1-BL2 coupling, the drawn cell's share kept in the strip

PINS = ([f"WL_IN_{w}" for w in range(N)] + ["RD", "WE0", "WE1"] +
        [f"D1_{c}" for c in range(N)] + [f"D2_{c}" for c in range(N)] +
        [f"SLD_{c}" for c in range(N)] + [f"SLBD_{c}" for c in range(N)] +
        ["PRE_N", "BLPRE_N"] +
        [f"MATCH_{w}" for w in range(N)] + [f"Q1_{c}" for c in range(N)] +
        [f"Q2_{c}" for c in range(N)] + ["VDD", "VSS"])


def ports(words, per=8):
    out = []
    for i in range(0, len(words), per):
        out.append("+ " + " ".join(words[i:i + per]))
    return "\n".join(out)


def col_nets(c):
    return [f"BL1_{c}", f"BL2_{c}", f"SRC1_{c}", f"SRC2_{c}", f"SL_{c}", f"SLB_{c}"]


def periphery(lines, supply=None):
    """Column and word periphery shared by marta and marta_crit. supply maps a
    block type (pb, sl, wd, rd, wl) to its own supply node; VDD otherwise."""
    vdd = {k: (supply or {}).get(k, "VDD") for k in ("pb", "sl", "wd", "rd", "wl")}
    lines.append("* ---- periphery: PRE_N buffer, per column and per word drivers ----")
    lines.append("* PRE_N buffer: an sl_driver chain (IN = PRE_N, INB tied low) drives the")
    lines.append("* 16 precharge gates and their wire; its SLB side is idle")
    lines.append(f"XPB PRE_N {VSS} PREB PREX {vdd['pb']} {VSS} sl_driver")
    lines.append(f"CPREB PREB {VSS} {COL_UM * WIRE:.1f}f $ PRE_N spine along the 16 rows: {COL_UM:.0f} um x {WIRE} fF/um")
    for c in range(N):
        b1, b2, s1, s2, sl, slb = col_nets(c)
        lines.append(f"XSL{c} SLD_{c} SLBD_{c} {sl} {slb} {vdd['sl']} {VSS} sl_driver")
        lines.append(f"XWD{c} WE0 WE1 RD D1_{c} D2_{c} {b1} {b2} {s1} {s2} {vdd['wd']} {VSS} write_driver")
        lines.append(f"XRA{c} BLPRE_N {b1} Q1_{c} {vdd['rd']} {VSS} bl_read")
        lines.append(f"XRB{c} BLPRE_N {b2} Q2_{c} {vdd['rd']} {VSS} bl_read")
        # the column wires over the array are in the extracted cells and segments
        col = STUB_COL_UM * WIRE
        coupling = STUB_COL_UM * BLBL_UM
        for net in (b1, b2):
            lines.append(f"CS{net} {net} {VSS} {col - coupling:.1f}f $ estimate: {STUB_COL_UM:.0f} um into the write-driver and read strip x {WIRE} fF/um, less the coupling")
        lines.append(f"CSBB_{c} {b1} {b2} {coupling:.1f}f $ estimate: BL1-BL2 coupling over the {STUB_COL_UM:.0f} um, the drawn cell's {BLBL_UM:.3f} fF/um")
        for net in (s1, s2):
            lines.append(f"CS{net} {net} {VSS} {col:.1f}f $ estimate: {STUB_COL_UM:.0f} um into the write-driver strip x {WIRE} fF/um")
        for net in (sl, slb):
            lines.append(f"CS{net} {net} {VSS} {STUB_SL_UM * WIRE:.1f}f $ estimate: {STUB_SL_UM:.0f} um from the searchline driver x {WIRE} fF/um")
    for w in range(N):
        lines.append(f"XWL{w} WL_IN_{w} RD WE0 WE1 WL_{w} {vdd['wl']} {VSS} wl_driver")
        lines.append(f"CSWL{w} WL_{w} {VSS} {STUB_WL_UM * WIRE:.1f}f $ estimate: {STUB_WL_UM:.0f} um from the driver strip x {WIRE} fF/um")


def row_instance(w, name):
    """One word: two mlseg8 on ML_w (a marta_row written out, so that no call
    reaches 100 nodes, where ngspice 45 left the supply unconnected). Segment
    B's PRE_N is tied to VDD and its SAE to VSS (precharge and sense amplifier
    held off), its sense output unused."""
    out = []
    for seg, cols, pre, match, sae in (("A", range(0, 8), "PREB", f"MATCH_{w}", "VDD"),
                                       ("B", range(8, 16), "VDD", f"MATCHB_{w}", VSS)):
        nets = []
        for c in cols:
            nets += col_nets(c)
        out.append(f"{name}{seg.lower()}\n{ports(nets, 6)}\n+ WL_{w} {pre} ML_{w} {match} {sae} VDD {VSS} mlseg8")
    return "\n".join(out)


def crit():
    L = []
    L.append("* marta_crit: MARTA's critical row and column on transistors, the rest as")
    L.append("* the capacitive loads of the cells it leaves out. Generated by")
    L.append("* tools/gen_netlists.py (crit); do not edit by hand.")
    L.append("* A netlist fragment at the deck's top level, not a subcircuit: in an")
    L.append("* ngspice 45 call of 100 or more nodes the supply vdd in the 100th place or")
    L.append("* later was left unconnected, and the macro has 135 pins. Its pins are")
    L.append("* the nodes named in PINS below")
    L.append("* (VDD is the supply node, VSS the ground node 0); its inner nets are the")
    L.append("* column nets BL1_c BL2_c SRC1_c SRC2_c SL_c SLB_c, WL_w, ML_w and PREB.")
    L.append("* PINS:")
    for i in range(0, len(PINS), 10):
        L.append("*   " + " ".join(PINS[i:i + 10]))
    L.append("* Word 0 is a whole row (16 cells, two mlseg8). Column 0 holds a real")
    L.append("* cell in every word; words 1..15 have that one cell, an ml_sense and the")
    L.append("* load of their 15 missing cells; columns 1..15 carry the load of their 15")
    L.append("* missing cells. Every periphery block is real: 16 sl_driver, 16")
    L.append("* write_driver, 32 bl_read, 16 wl_driver and the PRE_N buffer.")
    L.append("* Loads per missing cell, from pc_cell's own gate and junction capacitance")
    L.append("* (charge over swing at tt on the schematic):")
    L.append(f"*   BL {C_BL} fF (access drain); SL or SLB {C_SL} fF (compare gate);")
    L.append(f"*   WL {C_WL} fF (two access gates); ML {C_ML} fF (two compare drains);")
    L.append(f"*   SRC {C_SRC0} fF for a half storing 0 (its node rides on SRC) and")
    L.append(f"*   {C_SRC1} fF for a half storing 1; a missing column's SRC takes the mean")
    L.append("*   of a ternary pattern, 2/3 of its halves storing 0.")
    L.append(f"* Each missing cell adds the drawn cell's extracted wiring (BL {X_BL} fF, of")
    L.append(f"* which {X_BLBL} fF to the other bitline, SRC {X_SRC}, SL {X_SL}, WL {X_WL}, ML {X_ML} fF).")
    L.append("* The real cells and segments carry their own; the periphery adds the wire")
    L.append("* from the array's edge, which is not drawn yet (estimates).")
    periphery(L)
    L.append("* ---- word 0: the critical row ----")
    L.append(row_instance(0, "XR0"))
    L.append("* ---- column 0 in words 1..15: one real cell each ----")
    c_ml = (N - 1) * (C_ML + X_ML) + STUB_ML_UM * WIRE + C_SA_OFF
    c_wl = (N - 1) * (C_WL + X_WL)
    for w in range(1, N):
        b1, b2, s1, s2, sl, slb = col_nets(0)
        L.append(f"XC{w} {b1} {b2} WL_{w} {s1} {s2} {sl} {slb} ML_{w} VDD {VSS} pc_cell")
        L.append(f"XS{w} PREB ML_{w} MATCH_{w} VDD VDD {VSS} ml_sense")
        L.append(f"CML{w} ML_{w} {VSS} {c_ml:.1f}f $ 15 cells x ({C_ML} + {X_ML} fF wiring) + {STUB_ML_UM} um over the SAs x {WIRE} fF/um + held-off SA {C_SA_OFF} fF")
        L.append(f"CWL{w} WL_{w} {VSS} {c_wl:.1f}f $ 15 cells x ({C_WL} + {X_WL} fF wiring)")
    L.append("* ---- columns 1..15: loads of their 15 missing cells ----")
    c_src = (N - 1) * (2.0 / 3.0 * C_SRC0 + 1.0 / 3.0 * C_SRC1 + X_SRC)
    for c in range(1, N):
        b1, b2, s1, s2, sl, slb = col_nets(c)
        c_bl = (N - 1) * (C_BL + X_BL - X_BLBL)
        L.append(f"CLB1_{c} {b1} {VSS} {c_bl:.1f}f $ 15 cells x ({C_BL} + {X_BL - X_BLBL:.2f} fF wiring)")
        L.append(f"CLB2_{c} {b2} {VSS} {c_bl:.1f}f $ 15 cells x ({C_BL} + {X_BL - X_BLBL:.2f} fF wiring)")
        L.append(f"CLBB_{c} {b1} {b2} {(N - 1) * X_BLBL:.1f}f $ 15 cells x {X_BLBL} fF BL1-BL2 coupling")
        L.append(f"CLS1_{c} {s1} {VSS} {c_src:.1f}f $ 15 cells, 2/3 storing 0, + {X_SRC} fF wiring each")
        L.append(f"CLS2_{c} {s2} {VSS} {c_src:.1f}f $ 15 cells, 2/3 storing 0, + {X_SRC} fF wiring each")
        L.append(f"CLSL_{c} {sl} {VSS} {(N - 1) * (C_SL + X_SL):.1f}f $ 15 cells x ({C_SL} + {X_SL} fF wiring)")
        L.append(f"CLSB_{c} {slb} {VSS} {(N - 1) * (C_SL + X_SL):.1f}f $ 15 cells x ({C_SL} + {X_SL} fF wiring)")
    return "\n".join(L) + "\n"


def top():
    L = []
    L.append("* marta: the whole 16 x 16 MARTA macro on transistors. Generated by")
    L.append("* tools/gen_netlists.py (top); do not edit by hand. A netlist fragment at")
    L.append("* the deck's top level, as marta_crit is; pins as in marta_crit.")
    periphery(L)
    L.append("* ---- the array: 16 words ----")
    for w in range(N):
        L.append(row_instance(w, f"XR{w}"))
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "crit":
        sys.stdout.write(crit())
    elif what == "top":
        sys.stdout.write(top())
    elif what == "macro":
        import gen_macro
        full = sys.argv[2:3] == ["full"]
        sys.stdout.write(gen_macro.deck(PINS, N, full))
    else:
        sys.exit("usage: gen_netlists.py crit|top|macro [full]")
