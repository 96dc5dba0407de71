# Shared pieces of the column benches (write, read, mc): pin sources, the column fixture, the trip replica.
import sys
VD="{vdd}"
# stored symbol -> (S1, S2)
ENC={"0":(1,0),"1":(0,1),"X":(0,0)}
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
    L.append("* row load of every wordline: the other 15 cells' 30 access gates\n"
             "* (W 0.84, L 0.15: 1.06 fF of channel at 8.4 fF/um2 plus 0.4 fF of overlap,\n"
             "* about 1.5 fF each) = 45 fF, plus 96 um x 0.2 fF/um of wire = 19 fF")
    for i in range(16):
        L.append(f"CWL{i} wl{i} 0 64f")
    L.append("* unselected rows: the idle wl_driver's output pull-down (W 2, L 0.15, on)")
    for i in range(1,16):
        if i not in wl_pins:
            L.append(f"XPD{i} wl{i} vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    L.append("* matchlines: held at VDD by the idle ml_sense precharge (PRE_N low). With\n"
             "* SL = SLB = 0 no matchline moves, so one PMOS (16 x 1 um) stands in for the\n"
             "* 16 precharge devices and one node for the 16 matchlines; 16 x 96 um x\n"
             "* 0.2 fF/um of wire")
    L.append("XMLP ml 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58")
    L.append("CML ml 0 307f")
    if search:
        from gen_netlists import C_ML, C_SA_OFF, ROW_UM, WIRE, N
        c_ml = (N - 1) * C_ML + ROW_UM * WIRE + C_SA_OFF
        L.append("* row 0's matchline: its sense amplifier behind the PRE_N buffer (an")
        L.append("* sl_driver, as in the macro), and the load of the word's 15 other cells,")
        L.append("* the row wire and the held-off second sense amplifier")
        L.append("XPB pren 0 preb pbx vdd 0 sl_driver")
        L.append("* PRE_N load of the other 15 rows: 15 precharge gates and 108 um of wire")
        L.append("CPRE preb 0 54f")
        L.append("XSA preb ml0 match vdd vdd 0 ml_sense")
        L.append(f"CML0 ml0 0 {c_ml:.1f}f")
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
    return "\n".join(L)

def flip_time(name, skb, t_from, t_to):
    """Control lines that time a WRITE1 flip: tf<name> is the first time after
    t_from (ns) that the written half's SkB node is below VDD/2, before t_to."""
    return (f"let f{name} = (v({skb}) lt hv) and (time ge {t_from}e-9) and (time lt {t_to}e-9)\n"
            f"let tf{name} = (vecmin(time + (1 - f{name})) - {t_from}e-9)*1e9")


def cell_device(name):
    """The instance line of one pc_cell device (e.g. XMP1), as the cell has it."""
    import os
    path = os.path.join(os.path.dirname(__file__), "..", "cells", "pc_cell.spice")
    for line in open(path):
        if line.startswith(name + " "):
            return line.split(None, 5)[5].strip()
    raise SystemExit(f"pc_cell has no device {name}")


def trip_replica(tend):
    # The replica takes the cell's own SkB inverter sizes, so it follows any resize.
    return ("* replica of the cells' SkB inverter (the sizes of pc_cell's XMP1 and XMN1),\n"
            "* input shorted to output: it settles at its switching threshold, the DC\n"
            "* trip at this corner (a measurement fixture, not in the column)\n"
            f"XTP tm tm vdd vdd {cell_device('XMP1')}\n"
            f"XTN tm tm 0 0 {cell_device('XMN1')}")
