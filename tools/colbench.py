# Shared pieces of the column benches (write, read, mc): pin sources, the column fixture, the trip replica.
import sys
VD="{vdd}"
# stored symbol -> (S1, S2)
ENC={"0":(1,0),"1":(0,1),"X":(0,0)}

# datasheet pulse widths, cycles and pin rules (ns)
W0 = 1.4; C0 = 2.0          # WRITE0: WE0 high, cycle
W1 = 7.5; C1 = 8.5          # WRITE1: WE1 high, cycle
TWLI = 0.1                  # t_mode: WL_IN rises after its mode pin
TWLO = 0.3                  # t_wlo: WL_IN falls before its mode pin
TDSET = 0.5; TDHOLD = 0.3   # D set before WE1, held after it
def pwl(name, node, edges, init=0):
    # edges: list of (t_ns, level 0/1); 100 ps edges
    pts=[(0.0, init)]
    lvl=init
    for t,l in edges:
        pts.append((t, lvl)); pts.append((t+0.1, l)); lvl=l
    s=" ".join(f"{t:.3f}n {VD if l else 0}" for t,l in pts)
    return f"V{name} {node}_s 0 pwl({s})\nR{name} {node}_s {node} 200"

def fixture(pins, states, wl_pins=None, search=False):
    """The column bench circuit. wl_pins maps each row that has a real
    wl_driver to its WL_IN node (default: row 0 on wl_in). With search, row
    0's matchline has its own ml_sense behind the PRE_N buffer and the column
    has a real sl_driver on the pins sld and slbd."""
    from gen_netlists import (C_ML, C_WL, N, STUB_ML_UM, STUB_WL_UM, WIRE,
                              X_ML, X_WL)
    wl_pins = wl_pins or {0: "wl_in"}
    L=[]
    L.append("Vdd vdd 0 {vdd}")
    L.append(".include $ROOT/cells/marta_col.spice")
    L.append("* pins: PWL sources with 100 ps edges through 200 ohm into each pin")
    for n,(node,edges,init) in pins.items():
        L.append(pwl(n,node,edges,init))
    wl=" ".join(f"wl{i}" for i in range(16))
    L.append("* wordline drivers of the rows that the bench selects")
    for i, pin in wl_pins.items():
        L.append(f"XWLD{'' if i == 0 else i} {pin} rd we0 we1 wl{i} vdd 0 wl_driver")

    # real rows: the word's other 15 cells on the driven wordline
    stub = STUB_WL_UM * WIRE
    L.append(f"""* row load of a driven wordline: the word's other 15 cells, a pc_cell
* (extracted from its layout) with m = 15, storing X as after the word's
* WRITE0, with their column lines at the idle 0 of their own drivers. The 15
* are alike, so one instance stands for them: it runs about four times
* faster than 15 (mc 2.2 s against 8.7 s at tt), and a load needs no
* mismatch of its own. The wire from the driver is not drawn yet (estimate:
* {STUB_WL_UM:.0f} um across half the driver strip and the first sense amplifier at
* {WIRE} fF/um, {stub:.1f} fF).""")
    extra = []
    for i in wl_pins:
        mlrow = "ml0" if (search and i == 0) else "ml"
        L.append(f"XW{i} 0 0 wl{i} 0 0 0 0 {mlrow} vdd 0 pc_cell m={N - 1}")
        extra.append(f"xw{i}")
        L.append(f"CWS{i} wl{i} 0 {stub:.1f}f")

    # idle rows: lumped
    c_wl = (N - 1) * (C_WL + X_WL) + stub
    L.append(f"""* row load of an idle wordline, lumped from the extracted cell: 15 cells x
* ({C_WL} fF of access gates + {X_WL} fF of extracted wiring) + {stub:.1f} fF of wire
* from the driver = {c_wl:.1f} fF; held at 0 by the idle wl_driver's output
* pull-down (W 2, L 0.15, on)""")
    for i in range(1,16):
        if i not in wl_pins:
            L.append(f"CWL{i} wl{i} 0 {c_wl:.1f}f")
            L.append(f"XPD{i} wl{i} vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")

    # matchlines of the rows other than a searched row 0
    lumped = sum(1 for i in range(16) if i not in wl_pins)
    c_ml = lumped * (N - 1) * (C_ML + X_ML)
    L.append(f"""* matchlines: held at VDD by the idle ml_sense precharge (PRE_N low). With
* SL = SLB = 0 no matchline moves, so one PMOS (16 x 1 um) stands in for the
* 16 precharge devices and one node for the 16 matchlines. The column's
* cells and the driven rows' cells are real; the {lumped} other rows' 15 cells
* are lumped from the extracted cell, {C_ML} fF of compare drains + {X_ML} fF
* of wiring each: {c_ml:.0f} fF""")
    L.append("XMLP ml 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58")
    L.append(f"CML ml 0 {c_ml:.0f}f")
    if search:
        c_run = STUB_ML_UM * WIRE
        L.append(f"""* row 0's matchline: its sense amplifier behind the PRE_N buffer (an
* sl_driver, as in the macro), the word's 15 other cells above and the
* second segment's sense amplifier, held off (PRE_N high, SAE low); plus the
* matchline's run over the two sense amplifiers, which the schematic
* ml_sense lacks (estimate: {STUB_ML_UM} um at {WIRE} fF/um, {c_run:.1f} fF)""")
        L.append("XPB pren 0 preb pbx vdd 0 sl_driver")
        L.append("* PRE_N load of the other 15 rows: 15 precharge gates and 108 um of wire")
        L.append("CPRE preb 0 54f")
        L.append("XSA preb ml0 match vdd vdd 0 ml_sense")
        L.append("XSAB vdd ml0 matchb 0 vdd 0 ml_sense")
        L.append(f"CML0 ml0 0 {c_run:.1f}f")
        L.append("* MATCH load: the encoder input, about 10 fF")
        L.append("CMT match 0 10f")
        L.append("* the column's searchline driver")
        L.append("XSLD sld slbd sl slb vdd 0 sl_driver")
    else:
        L.append("* searchlines at 0: the idle sl_driver output NMOS of this column")
        L.append("XSLN sl vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        L.append("XSLBN slb vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    L.append("* next stage of Q1, Q2: the tester's input buffer, a minimum inverter each")
    for q in ("q1","q2"):
        L.append(f"XNP{q} n{q} {q} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")
        L.append(f"XNN{q} n{q} {q} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
    ml=" ".join((["ml0"] if search else ["ml"]) + ["ml"]*15)
    L.append(f"XCOL we0 we1 rd d1 d2 blpre_n q1 q2 sl slb {wl} {ml} vdd 0 marta_col")
    L.append("* stored states: row 0 (selected) and the column's other cells")
    for i,sym in enumerate(states):
        a,b=ENC[sym]
        v=lambda x: VD if x else "0"
        L.append(f".ic v(xcol.xc{i}.s1)={v(a)} v(xcol.xc{i}.s1b)={v(1-a)} v(xcol.xc{i}.s2)={v(b)} v(xcol.xc{i}.s2b)={v(1-b)}")
    L.append("* the driven rows' other cells: X")
    for x in extra:
        L.append(f".ic v({x}.s1)=0 v({x}.s1b)={VD} v({x}.s2)=0 v({x}.s2b)={VD}")
    return "\n".join(L)

def flip_time(name, skb, t_from, t_to):
    """Control lines that time a WRITE1 flip: tf<name> is the first time after
    t_from (ns) that the written half's SkB node is below VDD/2, before t_to."""
    return (f"let f{name} = (v({skb}) lt hv) and (time ge {t_from}e-9) and (time lt {t_to}e-9)\n"
            f"let tf{name} = (vecmin(time + (1 - f{name})) - {t_from}e-9)*1e9")


def cell_device(name, cell="pc_cell"):
    """The instance line of one device of a cell (e.g. pc_cell's XMP1), as the cell has it."""
    import os
    path = os.path.join(os.path.dirname(__file__), "..", "cells", f"{cell}.spice")
    for line in open(path):
        if line.startswith(name + " "):
            return line.split(None, 5)[5].strip()
    raise SystemExit(f"{cell} has no device {name}")


def trip_replica(tend):
    # The replica takes the cell's own SkB inverter sizes, so it follows any resize.
    return ("* replica of the cells' SkB inverter (the sizes of pc_cell's XMP1 and XMN1),\n"
            "* input shorted to output: it settles at its switching threshold, the DC\n"
            "* trip at this corner (a measurement fixture, not in the column)\n"
            f"XTP tm tm vdd vdd {cell_device('XMP1')}\n"
            f"XTN tm tm 0 0 {cell_device('XMN1')}")
