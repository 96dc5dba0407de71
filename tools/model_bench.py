#!/usr/bin/env python3
# MARTA model bench
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from benchenv import needer, reporter, run_folder   # noqa: E402
import gen_idle      # noqa: E402
import gen_netlists as nl   # noqa: E402
import gen_search    # noqa: E402
import icarus as icarus_bench   # noqa: E402

FIT_VDD = (1.6, 1.95)        # idle fit: the supply range ends
FIT_TEMP = (0.0, 40.0, 85.0)  # the temperature range ends and a middle point (never a corner's)
# whole-macro idle on transistors at tt, 27 C only: the run holds 4.6 GB, and
# CI already runs the power and idle benches on the whole macro
IDLE_AT = {"tt": 27.0}
C_OUT = 10                   # fF on MATCH and Q, as in the macro bench
LISTED = ("mlseg8", "pc_cell", "ml_sense", "sl_driver", "write_driver", "wl_driver", "bl_read")


need = needer("model bench")
HEADER = need("SIGNOFF_HEADER")
NETLIST = need("SIGNOFF_NETLIST")
CORNER = need("SIGNOFF_CORNER")
VDD = float(need("SIGNOFF_VDD"))
TEMP = float(need("SIGNOFF_TEMP"))
RUN = run_folder("model")
say, fail = reporter("model bench")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def spice(name, body, control, wanted):
    """Run one deck on the corner's models and listed cells; return the
    figures that it echoes, every name in wanted being required."""
    path = os.path.join(RUN, f"{name}.sp")
    lines = [f"model bench: {name}", f".include {HEADER}", f".include {NETLIST}"]
    lines += body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    say(f"ngspice {name}")
    run = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice {name} exited with {run.returncode} (see {name}.log)")
    found = figures(run.stdout)
    missing = [w for w in wanted if w not in found or not math.isfinite(found[w])]
    if missing:
        fail(f"ngspice {name} gave no {', '.join(missing)} (see {name}.log)")
    return found


def table(name):
    """Columns of a wrdata file: sweep values and the one vector written."""
    xs, ys = [], []
    with open(os.path.join(RUN, name)) as f:
        for line in f:
            parts = line.split()
            if len(parts) >= 2:
                xs.append(float(parts[0]))
                ys.append(float(parts[1]))
    if len(xs) < 10:
        fail(f"{name} holds too few points")
    return xs, ys


def effective_current(xs, ys, lo, hi):
    """The constant current that moves a fixed capacitance from lo to hi in the
    same time as the swept current I(V): (hi - lo) / integral of dV / I."""
    total = 0.0
    for k in range(len(xs) - 1):
        a, b = xs[k], xs[k + 1]
        if b <= lo or a >= hi:
            continue
        a, b = max(a, lo), min(b, hi)
        ia = abs(ys[k])
        ib = abs(ys[k + 1])
        if ia <= 0.0 or ib <= 0.0:
            fail("a swept current reaches zero inside its swing")
        total += (b - a) * 0.5 * (1.0 / ia + 1.0 / ib)
    return (hi - lo) / total


# ---- search on the extracted segments ----------------------------------------

def search_transistors():
    deck = gen_search.deck(hold=False)
    body = []
    for line in deck[1:]:
        if line.startswith(".control"):
            break
        if line.startswith(".include $ROOT/cells/"):
            cell = line.split("/")[-1].split(".")[0]
            if cell in LISTED:
                continue
            line = line.replace("$ROOT", ROOT)
        body.append(line)
    return spice("search", body, control_of(deck),
                 ["latency_ns", "miss_ns", "hit_ns", "state_err", "precharge_ns", "eval_ns"])


# ---- block figures ------------------------------------------------------------

# the sense amplifier's MATCH load in both its fixtures: an inverter and 2 fF
SENSE_LOAD = [
    "XLN matchb match 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    "XLP matchb match vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
    "CMA match 0 2f"]


def capacitance(name, source):
    """Control lines that echo name: the capacitance in fF that the voltage
    source drives, from its current at 100 MHz."""
    return ["ac lin 1 1e8 1e8",
            f"let {name} = abs(imag(i({source})))/(2*pi*1e8)*1e15",
            f"echo \"{name} = $&{name}\""]


def control_of(deck):
    """The control lines of a generated deck, less its thread setting (spice()
    writes its own)."""
    control = deck[deck.index(".control") + 1:deck.index(".endc")]
    return [c for c in control if c != "set num_threads=1"]


def sense_amplifier():
    body = ["Vdd vdd 0 {vdd}",
            "Vpre pre 0 {vdd}",
            "Vsae sae 0 {vdd}",
            "Vml ml 0 {vdd}",
            "XS pre ml match sae vdd 0 ml_sense"] + SENSE_LOAD
    control = ["op",
               f"dc Vml 0 {VDD} 0.002",
               f"meas dc v_sa when v(match)={VDD / 2} cross=1",
               "echo \"v_sa = $&v_sa\"",
               "alter Vpre dc=0",
               f"dc Vml 0 {VDD} 0.005",
               "wrdata precharge.dat i(Vml)"]
    return spice("sense", body, control, ["v_sa"])


def cell_figures(v_wlb, v_wlr, v_rd):
    # stack: S1 = 1 with SL high; write and read currents through the access
    body = ["Vdd vdd 0 {vdd}",
            "Vwl wl 0 0", "Vbl1 bl1 0 0", "Vbl2 bl2 0 0", "Vsrc2 src2 0 0",
            "Rsrc1 src1 0 1g",
            "Vsl sl 0 {vdd}", "Vslb slb 0 0", "Vml ml 0 {vdd}",
            "Vs1 xc.s1 0 {vdd} ac 1", "Vs2 xc.s2 0 0",
            "XC bl1 bl2 wl src1 src2 sl slb ml vdd 0 pc_cell"]
    control = ["op",
               f"dc Vml 0 {VDD} 0.005",
               "wrdata stack.dat i(Vml)",
               "alter Vsl dc=0",
               f"dc Vs1 0 {VDD} 0.002",
               f"meas dc v_sw when v(xc.s1b)={VDD / 2} cross=1",
               "echo \"v_sw = $&v_sw\"",
               *capacitance("c_hi", "Vs1"),
               "alter Vs1 dc=0",
               *capacitance("c_lo", "Vs1"),
               # WRITE0: WL at VDD, BL1 at 0, S1 pulled from VDD to VDD/2
               f"alter Vwl dc={VDD}",
               f"dc Vs1 0 {VDD} 0.005",
               "wrdata write0.dat i(Vs1)",
               # WRITE1: boosted WL, BL1 at VDD, SRC1 left floating
               f"alter Vwl dc={v_wlb:.4f}",
               f"alter Vbl1 dc={VDD}",
               f"dc Vs1 0 {VDD} 0.005",
               "wrdata write1.dat i(Vs1)"]
    found = spice("cell", body, control, ["v_sw", "c_hi", "c_lo"])
    found["c_s"] = 0.5 * (found["c_hi"] + found["c_lo"])

    # read: a stored 0 (S1B held at VDD) on the read-level wordline
    body = ["Vdd vdd 0 {vdd}",
            f"Vwl wl 0 {v_wlr:.4f}", "Vbl1 bl1 0 {vdd}", "Vbl2 bl2 0 0",
            "Vsrc1 src1 0 0", "Vsrc2 src2 0 0",
            "Vsl sl 0 0", "Vslb slb 0 0", "Vml ml 0 {vdd}",
            "Vs1b xc.s1b 0 {vdd}", "Vs2 xc.s2 0 0",
            "XC bl1 bl2 wl src1 src2 sl slb ml vdd 0 pc_cell",
            "Vblp blp 0 {vdd}",
            "XR blp bl1 q vdd 0 bl_read"]
    # the cell's current less the bitline keeper's
    control = ["op", f"dc Vbl1 0 {VDD} 0.005", "wrdata read.dat i(Vbl1)"]
    spice("cellread", body, control, [])
    return found


def drivers():
    # searchline driver with its column, PRE_N buffer with the 16 precharge gates
    sl_load = (nl.N - 1) * nl.C_SL + nl.COL_UM * nl.WIRE
    body = ["Vdd vdd 0 {vdd}",
            "Vin in_p 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)",
            "Rin in_p in 200",
            "XD in 0 sl slb vdd 0 sl_driver",
            f"CSL sl 0 {sl_load:.1f}f",
            f"CSLB slb 0 {sl_load:.1f}f",
            "XC 0 0 0 0 0 sl slb ml vdd 0 pc_cell",
            "Vml ml 0 {vdd}",
            "Vpin pre_p 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})",
            "Rpin pre_p pren 200",
            "XPB pren 0 preb pbx vdd 0 sl_driver",
            "CPRE preb 0 54f",
            "XS preb mls match vdd vdd 0 ml_sense",
            "Vmls mls 0 {vdd}"]
    control = ["tran 5p 12n",
               "let vh = v(vdd)[0]/2",
               "meas tran a1 when v(in)=$&vh rise=1",
               "meas tran a2 when v(sl)=$&vh rise=1",
               "let t_sl = (a2 - a1)*1e9",
               "meas tran b1 when v(pren)=$&vh fall=1",
               "meas tran b2 when v(preb)=$&vh fall=1",
               "meas tran b3 when v(pren)=$&vh rise=1",
               "meas tran b4 when v(preb)=$&vh rise=1",
               "let t_pbf = (b2 - b1)*1e9",
               "let t_pbr = (b4 - b3)*1e9",
               "echo \"t_sl = $&t_sl\"",
               "echo \"t_pbf = $&t_pbf\"",
               "echo \"t_pbr = $&t_pbr\""]
    return spice("drivers", body, control, ["t_sl", "t_pbf", "t_pbr"])


def wordline():
    # WRITE0, WRITE1 and read wordlines, with the row's load
    wl_load = nl.N * nl.C_WL + nl.ROW_UM * nl.WIRE

    def pulse(name, pts):
        text = " ".join(f"{t}n {'{vdd}' if v else 0}" for t, v in pts)
        return [f"V{name} {name}_p 0 pwl({text})", f"R{name} {name}_p {name} 200"]
    body = ["Vdd vdd 0 {vdd}", "XW wl_in rd we0 we1 wl vdd 0 wl_driver", f"CWL wl 0 {wl_load:.1f}f"]
    body += pulse("we0", [(0, 0), (2, 0), (2.1, 1), (6, 1), (6.1, 0)])
    body += pulse("we1", [(0, 0), (8, 0), (8.1, 1), (16, 1), (16.1, 0)])
    body += pulse("rd", [(0, 0), (18, 0), (18.1, 1), (30, 1), (30.1, 0)])
    body += pulse("wl_in", [(0, 0), (3, 0), (3.1, 1), (5, 1), (5.1, 0), (9, 0), (9.1, 1), (15, 1),
                            (15.1, 0), (19, 0), (19.1, 1), (29, 1), (29.1, 0)])
    control = ["tran 5p 32n",
               "let vh = v(vdd)[0]/2",
               "meas tran a1 when v(wl_in)=$&vh rise=1",
               "meas tran a2 when v(wl)=$&vh rise=1",
               "meas tran b1 when v(wl_in)=$&vh rise=2",
               "meas tran b2 when v(wl)=$&vh rise=2",
               "meas tran v_wlb max v(wl) from=9n to=15n",
               "meas tran v_wlr find v(wl) at=28.5n",
               "let vr = v_wlr/2",
               "meas tran c1 when v(wl_in)=$&vh rise=3",
               "meas tran c2 when v(wl)=$&vr rise=1 from=19n",
               "let t_wl0 = (a2 - a1)*1e9",
               "let t_wl1 = (b2 - b1)*1e9",
               "let t_wlr = (c2 - c1)*1e9",
               "echo \"t_wl0 = $&t_wl0\"", "echo \"t_wl1 = $&t_wl1\"", "echo \"t_wlr = $&t_wlr\"",
               "echo \"v_wlb = $&v_wlb\"", "echo \"v_wlr = $&v_wlr\""]
    return spice("wordline", body, control, ["t_wl0", "t_wl1", "t_wlr", "v_wlb", "v_wlr"])


def bitline():
    # column bitline: read circuit, released write driver, one cell and 15 cells' drains
    bl_load = (nl.N - 1) * nl.C_BL + nl.COL_UM * nl.WIRE
    body = ["Vdd vdd 0 {vdd}",
            "Vblp blp 0 {vdd}", "Vrd rd 0 {vdd}",
            "Vbl bl 0 {vdd} ac 1",
            "XR blp bl q vdd 0 bl_read",
            f"CQ q 0 {C_OUT}f",
            "XWD 0 0 rd 0 0 bl bl2 src1 src2 vdd 0 write_driver",
            "XC bl bl2 0 src1 src2 0 0 ml vdd 0 pc_cell",
            "Vml ml 0 {vdd}",
            f"CBL bl 0 {bl_load:.1f}f"]
    control = ["op",
               *capacitance("c_bl", "Vbl"),
               f"dc Vbl 0 {VDD} 0.002",
               f"meas dc v_rd when v(q)={VDD / 2} cross=1",
               "echo \"v_rd = $&v_rd\"",
               "alter Vblp dc=0",
               f"dc Vbl 0 {VDD} 0.005",
               "wrdata bitline.dat i(Vbl)"]
    return spice("bitline", body, control, ["c_bl", "v_rd"])


def ramps(fall_slope, rise_slope, read_slope, v_sa, v_rd):
    """Sense amplifier and read output delays on matchline and bitline ramps of
    the slopes that the stacks, the precharge and the read current give. The
    10 ohm in series keeps ngspice's step from collapsing at a ramp's corner
    (seen at ss, 85 C)."""
    tf = round(VDD / fall_slope, 3)
    tr = round(VDD / rise_slope, 3)
    tb = round(VDD / read_slope, 3)
    end = round(4 + tf + tr + tb, 3)
    body = ["Vdd vdd 0 {vdd}",
            "Vpre pre 0 {vdd}", "Vsae sae 0 {vdd}",
            f"Vml mlr 0 pwl(0 {{vdd}} 1n {{vdd}} {1 + tf:.3f}n 0 {2 + tf:.3f}n 0 {2 + tf + tr:.3f}n {{vdd}} {end:.3f}n {{vdd}})",
            "Rml mlr ml 10",
            "XS pre ml match sae vdd 0 ml_sense"] + SENSE_LOAD + [
            "Vblp blp 0 {vdd}",
            f"Vbl blr 0 pwl(0 {{vdd}} 1n {{vdd}} {1 + tb:.3f}n 0 {end:.3f}n 0)",
            "Rbl blr bl 10",
            "XR blp bl q vdd 0 bl_read",
            f"CQ q 0 {C_OUT}f"]
    control = [f"tran 5p {end:.3f}n",
               "let vd = v(vdd)[0]",
               "let v1 = 0.1*vd",
               "let v9 = 0.9*vd",
               f"meas tran a1 when v(ml)={v_sa:.4f} fall=1",
               "meas tran a2 when v(match)=$&v1 fall=1",
               f"meas tran b1 when v(ml)={v_sa:.4f} rise=1",
               "meas tran b2 when v(match)=$&v9 rise=1",
               f"meas tran c1 when v(bl)={v_rd:.4f} fall=1",
               "meas tran c2 when v(q)=$&v1 fall=1",
               "let t_saf = (a2 - a1)*1e9",
               "let t_sar = (b2 - b1)*1e9",
               "let t_rdo = (c2 - c1)*1e9",
               "echo \"t_saf = $&t_saf\"", "echo \"t_sar = $&t_sar\"", "echo \"t_rdo = $&t_rdo\""]
    return spice("ramps", body, control, ["t_saf", "t_sar", "t_rdo"])


def matchline_capacitance(v_sa):
    """The word's matchline on the two extracted segments, precharge off."""
    body = [f".include {os.path.join(ROOT, 'cells', 'marta_row.spice')}",
            "Vdd vdd 0 {vdd}", "Vrow vdd vrow 0", "Vlo lo 0 0", "Vpre pre 0 {vdd}",
            "Vml xr.ml 0 {vdd} ac 1",
            "CMA match 0 2f"]
    nets = []
    for c in range(nl.N):
        nets.append("lo lo lo lo lo lo")
    body.append("XR " + nets[0])
    body += ["+ " + n for n in nets[1:]]
    body.append("+ lo pre match vrow marta_row")
    control = ["op",
               *capacitance("c_top", "Vml"),
               f"alter Vml dc={(VDD + v_sa) / 2:.4f}",
               *capacitance("c_mid", "Vml")]
    found = spice("matchline", body, control, ["c_top", "c_mid"])
    found["c_ml"] = 0.5 * (found["c_top"] + found["c_mid"])
    return found


# ---- idle current by block ----------------------------------------------------

IDLE_BLOCKS = [
    # model block, count, fixture lines (supply node vs_<name>, 'hi' at the fitted supply)
    ("cell", 3, ["XC0 0 0 0 0 0 0 0 ml0 vs_cell 0 pc_cell", "XC1 0 0 0 0 0 0 0 ml1 vs_cell 0 pc_cell",
                 "XC2 0 0 0 0 0 0 0 ml2 vs_cell 0 pc_cell",
                 "Vml0 vs_cell ml0 0", "Vml1 vs_cell ml1 0", "Vml2 vs_cell ml2 0"]),
    ("sl_driver", 1, ["XSL 0 0 sl slb vs_sl_driver 0 sl_driver", "CSL sl 0 32f", "CSLB slb 0 32f"]),
    ("pre_buffer", 1, ["XPB 0 0 preb pbx vs_pre_buffer 0 sl_driver", "CPB preb 0 54f"]),
    ("ml_sense_on", 1, ["XSA preb_on mla matcha hi vs_ml_sense_on 0 ml_sense", "Vpon preb_on 0 0",
                        "CMLA mla 0 60f", "CMTA matcha 0 10f"]),
    ("ml_sense_off", 1, ["XSB hi mlb matchb 0 vs_ml_sense_off 0 ml_sense", "Vmlb mlb 0 {vfit}",
                         "CMTB matchb 0 10f"]),
    ("write_driver", 1, ["XWD 0 0 0 0 0 wbl1 wbl2 wsrc1 wsrc2 vs_write_driver 0 write_driver",
                         "CB1 wbl1 0 30f", "CB2 wbl2 0 30f", "CS1 wsrc1 0 30f", "CS2 wsrc2 0 30f"]),
    ("wl_driver", 1, ["XWL 0 0 0 0 wwl vs_wl_driver 0 wl_driver", "CWL wwl 0 50f"]),
    ("bl_read", 1, ["XRD hi 0 rq vs_bl_read 0 bl_read", f"CRQ rq 0 {C_OUT}f"]),
]


def idle_blocks():
    """Idle current of each block type at the two supplies and three
    temperatures, from a transient (a settled mean, never an operating point)."""
    body = [".param vfit=1.6", "Vhi hi 0 {vfit}"]
    for name, _, lines in IDLE_BLOCKS:
        body.append(f"Vs_{name} vs_{name} 0 {{vfit}}")
        body += lines
    # cell states 0, 1 and X
    for k, (s1, s2) in enumerate(((1, 0), (0, 1), (0, 0))):
        lv = ["0", "{vfit}"]
        body.append(f".ic v(xc{k}.s1)={lv[s1]} v(xc{k}.s1b)={lv[1 - s1]} v(xc{k}.s2)={lv[s2]} v(xc{k}.s2b)={lv[1 - s2]}")
    body.append(".ic v(mla)={vfit} v(matcha)={vfit}")
    control = []
    wanted = []
    for i, v in enumerate(FIT_VDD):
        for j, t in enumerate(FIT_TEMP):
            control += [f"alterparam vfit={v}", "reset", f"option temp={t}", "tran 1n 200n"]
            for name, count, _ in IDLE_BLOCKS:
                key = f"i_{name}_{i}{j}"
                control.append(f"meas tran {key} avg i(Vs_{name}) from=100n to=200n")
                control.append(f"let {key} = -{key}*1e9/{count}")
                control.append(f"echo \"{key} = $&{key}\"")
                wanted.append(key)
            control.append("let st = abs(v(xc0.s1)[length(v(xc0.s1))-1] - "
                           f"{v}) + abs(v(xc1.s2)[length(v(xc1.s2))-1] - {v})")
            control.append(f"let state_{i}{j} = st")
            control.append(f"echo \"state_{i}{j} = $&st\"")
            wanted.append(f"state_{i}{j}")
    found = spice("idle", body, control, wanted)
    fits = {}
    for name, _, _ in IDLE_BLOCKS:
        rows, logs = [], []
        for i, v in enumerate(FIT_VDD):
            for j, t in enumerate(FIT_TEMP):
                dv, dt = v - 1.8, t - 27.0
                rows.append([1.0, dv, dt, dv * dt, dt * dt, dv * dt * dt])
                logs.append(math.log(max(found[f"i_{name}_{i}{j}"], 1e-6)))
        fits[name] = solve(rows, logs)
    for key, value in found.items():
        if key.startswith("state_") and value > 0.05 * max(FIT_VDD):
            fail(f"a cell lost its state in the idle fixture ({key} = {value})")
    return fits, found


def solve(rows, rhs):
    """Gaussian elimination with partial pivoting for a small square system."""
    n = len(rows)
    m = [list(r) + [b] for r, b in zip(rows, rhs)]
    for k in range(n):
        p = max(range(k, n), key=lambda r: abs(m[r][k]))
        m[k], m[p] = m[p], m[k]
        if abs(m[k][k]) < 1e-12:
            fail("the idle fit is singular")
        for r in range(k + 1, n):
            f = m[r][k] / m[k][k]
            for c in range(k, n + 1):
                m[r][c] -= f * m[k][c]
    x = [0.0] * n
    for k in reversed(range(n)):
        x[k] = (m[k][n] - sum(m[k][c] * x[c] for c in range(k + 1, n))) / m[k][k]
    return x


def macro_idle():
    lines = gen_idle.deck()
    control_at = lines.index(".control")
    body = [".option klu"] + lines[1:control_at]
    return spice("macro_idle", body, control_of(lines), ["macro_ua", "state_errors"])


# ---- the model in Icarus ------------------------------------------------------

def icarus(name, sources, plusargs, wanted):
    log = icarus_bench.run(name, sources, RUN, plusargs, say, fail)
    found = figures(log)
    missing = [w for w in wanted if w not in found]
    if missing:
        fail(f"{name} gave no {', '.join(missing)} (see {name}.log)")
    return found


def main():
    say(f"corner {CORNER}, {VDD} V, {TEMP} C, in {RUN}")

    # extracted matchline search, the figure the model must meet
    xt = search_transistors()
    if xt["state_err"] != 0:
        fail("the search run lost a stored state")

    # block figures
    wl = wordline()
    sa = sense_amplifier()
    rd = bitline()
    cell = cell_figures(wl["v_wlb"], wl["v_wlr"], rd["v_rd"])
    drv = drivers()
    ml = matchline_capacitance(sa["v_sa"])

    xs, ys = table("stack.dat")
    i_stack = effective_current(xs, ys, sa["v_sa"], VDD) * 1e6
    xs, ys = table("precharge.dat")
    i_pre = effective_current(xs, ys, 0.0, sa["v_sa"]) * 1e6
    i_pre90 = effective_current(xs, ys, 0.0, 0.9 * VDD) * 1e6
    xs, ys = table("write0.dat")
    i_w0 = effective_current(xs, ys, 0.5 * VDD, VDD) * 1e6
    xs, ys = table("write1.dat")
    i_w1 = effective_current(xs, ys, 0.0, cell["v_sw"]) * 1e6
    xs, ys = table("read.dat")
    i_rd = effective_current(xs, ys, rd["v_rd"], VDD) * 1e6
    xs, ys = table("bitline.dat")
    i_blp = effective_current(xs, ys, 0.0, 0.9 * VDD) * 1e6

    # a column's SRC with every other half riding on it (charge over swing at
    # tt, from the netlist generator's per-cell figures) and its wire
    c_src = (nl.N - 1) * nl.C_SRC0 + nl.COL_UM * nl.WIRE

    # slopes in V/ns: uA over fF
    rmp = ramps(i_stack / ml["c_ml"], i_pre / ml["c_ml"], i_rd / rd["c_bl"],
                sa["v_sa"], rd["v_rd"])

    params = {"vdd_ref": VDD, "temp_ref": TEMP,
              "t_pbf": drv["t_pbf"], "t_pbr": drv["t_pbr"], "t_sl": drv["t_sl"],
              "c_ml": ml["c_ml"], "i_pre": i_pre, "i_pre90": i_pre90, "i_stack": i_stack,
              "v_sa": sa["v_sa"], "t_sar": rmp["t_sar"], "t_saf": rmp["t_saf"],
              "t_wl0": wl["t_wl0"], "t_wl1": wl["t_wl1"], "c_s": cell["c_s"], "c_src": c_src,
              "i_w0": i_w0, "i_w1": i_w1, "v_sw": cell["v_sw"],
              "t_wlr": wl["t_wlr"], "c_bl": rd["c_bl"], "i_rd": i_rd, "v_rd": rd["v_rd"],
              "t_rdo": rmp["t_rdo"], "i_blp": i_blp}
    fits, idle_points = idle_blocks()
    for name, coefficients in fits.items():
        for letter, value in zip("abcdef", coefficients):
            params[f"idle_{letter}_{name}"] = value
    param_file = os.path.join(RUN, "marta_params.txt")
    with open(param_file, "w") as f:
        for key, value in params.items():
            f.write(f"{key} {value:.6g}\n")
    say(f"parameters written to {param_file}")

    # the model: search latency, derived times and idle current at the corner
    plus = [f"+marta_params={param_file}", f"+vdd={VDD}", f"+temp={TEMP}"]
    mod = icarus("model_search", ["tb/marta_model_search_tb.sv", "model/marta_model.sv"], plus,
                 ["latency_ns", "miss_ns", "hit_ns", "idle_ua", "rule_errors"])
    # a pin rule that the model finds broken (a pulse shorter than its minimum)
    # leaves MATCH unknown, so the latency reads 99 ns and the row fails

    # the model's own pin rules and unknowns
    rules = icarus("model_rules", ["tb/marta_model_rules_tb.sv", "model/marta_model.sv"], plus,
                   ["rule_test_failures", "checks"])

    # the sequencer on the model
    seq = icarus("model_seq", ["tb/marta_seq_tb.sv", "rtl/marta_seq.sv", "model/marta_model.sv"], plus,
                 ["readback_errors", "rule_errors", "failures"])

    err = 100.0 * (mod["latency_ns"] - xt["latency_ns"]) / xt["latency_ns"]
    for key, value in params.items():
        print(f"param_{key} = {value:.6g}")
    for key in ("t_w0min_ns", "t_w1min_ns", "t_premin_ns", "t_access_ns", "t_blpmin_ns"):
        if key in mod:
            print(f"{key} = {mod[key]:.4f}")
    print(f"xtor_latency_ns = {xt['latency_ns']:.4f}")
    print(f"xtor_miss_ns = {xt['miss_ns']:.4f}")
    print(f"xtor_hit_ns = {xt['hit_ns']:.4f}")
    print(f"latency_ns = {mod['latency_ns']:.4f}")
    print(f"miss_ns = {mod['miss_ns']:.4f}")
    print(f"hit_ns = {mod['hit_ns']:.4f}")
    print(f"model_rule_errors = {int(mod['rule_errors'])}")
    print(f"latency_err_pct = {abs(err):.3f}")
    print(f"latency_signed_err_pct = {err:.3f}")
    print(f"seq_errors = {int(seq['readback_errors'] + seq['rule_errors'])}")
    print(f"rule_test_failures = {int(rules['rule_test_failures'])}")
    print(f"idle_ua = {mod['idle_ua']:.5f}")
    for key, value in sorted(idle_points.items()):
        if key.startswith("i_"):
            print(f"blockidle_{key[2:]}_na = {value:.5g}")

    # whole-macro idle on transistors at the idle row's corners
    if IDLE_AT.get(CORNER) == TEMP:
        mac = macro_idle()
        if mac["state_errors"] != 0:
            fail("the whole-macro idle run lost a stored state")
        ierr = 100.0 * (mod["idle_ua"] - mac["macro_ua"]) / mac["macro_ua"]
        print(f"xtor_idle_ua = {mac['macro_ua']:.5f}")
        print(f"idle_err_pct = {abs(ierr):.3f}")
        print(f"idle_signed_err_pct = {ierr:.3f}")
    say("done")


if __name__ == "__main__":
    main()
