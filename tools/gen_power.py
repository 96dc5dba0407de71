# Supply power bench of the whole macro
import random
from gen_netlists import N, PINS
from deckio import emit

T = 10.0            # ns a search (100 M searches/s)
TPRE = 1.2          # ns of PRE_N low at the start of each search
T0 = 1.0            # first PRE_N falling edge
NS = 16             # searches in the window
R_PIN = 200
CODE = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}


def matches(word, key):
    return all(c == "X" or c == b for c, b in zip(word, key))


def pattern():
    """Stored words and NS + 1 keys, each key hitting exactly one word."""
    rng = random.Random(2026)
    words = ["".join(rng.choice("01X") for _ in range(N)) for _ in range(N)]
    keys, hits = [], []
    for _ in range(NS + 1):
        while True:
            h = rng.randrange(N)
            key = "".join(c if c != "X" else rng.choice("01") for c in words[h])
            if sum(matches(w, key) for w in words) == 1:
                break
        keys.append(key)
        hits.append(h)
    return words, keys, hits


def pwl(points):
    return " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in points)


def deck():
    words, keys, hits = pattern()
    fall = [T0 + s * T for s in range(NS + 2)]
    rise = [f + TPRE for f in fall]
    t_end = rise[NS + 1] + 0.5
    L = ["power: MARTA supply power, whole 16 x 16 macro, 100 M searches/s"]
    L.append(f"""* The whole macro (cells/marta.spice) with every block on transistors; the
* write drivers, wordline drivers and bitline read circuits sit at their idle
* inputs (WL_IN, RD, WE0, WE1, D1, D2 low, BLPRE_N high). Stored words and
* keys are drawn once with Python's random.Random(2026) and written below;
* every key hits exactly one word (one hit in 16), its masked symbols' key
* bits random.
* Search s starts at {T0} + {T:.0f}*s ns with PRE_N low for {TPRE} ns, then PRE_N
* rises with the key for the rest of the cycle. Search 0 only makes misses
* for the next precharge to recharge. The window is the {NS} whole cycles from
* the PRE_N fall of search 1 (it recharges search 0's misses) to that of
* search {NS + 1}, so it holds {NS} recharges and {NS} evaluations. As a check, the
* same power is taken over the window from the key edge of search 1 to that
* of search {NS + 1}, which holds the recharge of search {NS}'s misses.
* supply_mw: mean VDD power over the window; search_pj: its energy a
* search; bit_fj: that over the 256 ternary cells searched.
* Pins through {R_PIN} ohm, 100 ps edges. MATCH and Q drive a minimum inverter
* on its own supply (the next stage) plus 2 fF of wire.
* Stored words (symbol 0 first):""")
    for r, w in enumerate(words):
        L.append(f"*   word {r:2d}: {w}")
    L.append("* Keys (search s: key, hit word):")
    for s in range(NS + 1):
        L.append(f"*   {s:2d}: {keys[s]}  word {hits[s]}")
    L.append(".include $ROOT/cells/marta.spice")
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vload vload 0 {vdd}")

    L.append("* ---- PRE_N: low in idle and for the precharge of each search ----")
    pts = [(0, 0)]
    for s in range(NS + 1):
        pts += [(rise[s] - 0.1, 0), (rise[s], 1), (fall[s + 1] - 0.1, 1), (fall[s + 1], 0)]
    L.append("Vpre pre_pin 0 pwl(" + pwl(pts) + ")")
    L.append(f"Rpre pre_pin PRE_N {R_PIN}")

    L.append("* ---- key pins: key 1 on SLD, key 0 on SLBD, both low while PRE_N is low ----")
    for c in range(N):
        sld, slbd = [(0, 0)], [(0, 0)]
        for s in range(NS + 1):
            on = sld if keys[s][c] == "1" else slbd
            on += [(rise[s] - 0.1, 0), (rise[s], 1), (fall[s + 1] - 0.1, 1), (fall[s + 1], 0)]
        L.append(f"Vsd{c} sld{c}_pin 0 pwl(" + pwl(sld) + ")")
        L.append(f"Vsb{c} slbd{c}_pin 0 pwl(" + pwl(slbd) + ")")
        L.append(f"Rsd{c} sld{c}_pin SLD_{c} {R_PIN}")
        L.append(f"Rsb{c} slbd{c}_pin SLBD_{c} {R_PIN}")

    L.append("* ---- write, wordline and read pins at their idle levels ----")
    L.append("Vlo pin_lo 0 0")
    L.append("Vhi pin_hi 0 {vdd}")
    held = [p for p in PINS if p.startswith(("WL_IN", "D1_", "D2_")) or p in ("RD", "WE0", "WE1")]
    for p in held:
        L.append(f"R{p} pin_lo {p} {R_PIN}")
    L.append(f"RBLPRE_N pin_hi BLPRE_N {R_PIN}")

    L.append("* ---- next stage of every output: a minimum inverter and 2 fF ----")
    for p in PINS:
        if p.startswith(("MATCH", "Q1", "Q2")):
            L.append(f"XLN{p} nx_{p} {p} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
            L.append(f"XLP{p} nx_{p} {p} vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")
            L.append(f"CL{p} {p} 0 2f")

    L.append("* ---- stored states; matchlines precharged ----")
    probes = []
    for r, w in enumerate(words):
        for c, sym in enumerate(w):
            s1, s2 = CODE[sym]
            p = f"xr{r}{'a' if c < 8 else 'b'}.xc{c % 8}_"
            probes.append((p, s1, s2))
            v = lambda b: "{vdd}" if b else "0"
            L.append(f".ic v({p}s1)={v(s1)} v({p}s1b)={v(1 - s1)} v({p}s2)={v(s2)} v({p}s2b)={v(1 - s2)}")
        L.append(f".ic v(ML_{r})={{vdd}} v(MATCH_{r})={{vdd}}")

    L.append("* solve with KLU: on this 6,000-device deck it ran in 879 s against 1109 s")
    L.append("* for the default sparse solver, with the same figures")
    L.append(".option klu")
    L.append("* a 200 ps step limit: at tt 1,435 time points against 2,108 at 100 ps and")
    L.append("* 401 s against 470 s, supply_mw 0.2 % lower")
    L.append(".control")
    L.append("set num_threads=1")
    saves = ["v(vdd)", "i(vdd)", "v(pre_n)"] + [f"v(match_{r})" for r in range(N)]
    for p, _, _ in probes:
        saves += [f"v({p}s1)", f"v({p}s2)"]
    for i in range(0, len(saves), 12):
        L.append("save " + " ".join(saves[i:i + 12]))
    L.append(f"echo \"power: {NS + 1} searches of the whole macro\"")
    L.append(f"tran 20p {t_end:.1f}n 0 200p")
    L.append("let nl = length(v(vdd)) - 1")
    L.append("let vd = v(vdd)[nl]")

    L.append("* average the supply power over the window and the check window")
    L.append("let ia = 0")
    L.append("let ib = 0")
    L.append(f"meas tran ia avg i(vdd) from={fall[1]:.2f}n to={fall[NS + 1]:.2f}n")
    L.append(f"meas tran ib avg i(vdd) from={rise[1]:.2f}n to={rise[NS + 1]:.2f}n")
    L.append("let supply_mw = -ia*vd*1e3")
    L.append("let check_window_mw = -ib*vd*1e3")
    L.append(f"let search_pj = -ia*vd*{T}e-9*1e12")
    L.append(f"let bit_fj = search_pj*1e3/{N * N}")

    L.append("* check each search 3 ns after its PRE_N fall: only the hit word's MATCH high")
    L.append("let search_err = 0")
    L.append("let mv = 0")
    for s in range(NS + 1):
        ts = fall[s] + 3.0
        for r in range(N):
            L.append(f"meas tran mv find v(match_{r}) at={ts:.2f}n")
            if r == hits[s]:
                L.append("if mv < 0.9*vd\n  let search_err = search_err + 1\nend")
            else:
                L.append("if mv > 0.1*vd\n  let search_err = search_err + 1\nend")

    L.append("* check the stored states at the end")
    L.append("let state_errors = 0")
    for p, s1, s2 in probes:
        L.append(f"let state_errors = state_errors + (abs(v({p}s1)[nl] - {s1}*vd) gt 0.1*vd)"
                 f" + (abs(v({p}s2)[nl] - {s2}*vd) gt 0.1*vd)")
    L.append("if (search_err > 0) | (state_errors > 0)")
    L.append("  let supply_mw = 1e3")
    L.append("end")
    for name in ("search_err", "state_errors", "supply_mw", "check_window_mw", "search_pj", "bit_fj"):
        L.append(f"echo \"{name} = $&{name}\"")
    L.append(".endc")
    L.append(".end")
    return L


if __name__ == "__main__":
    emit(deck(), "gen_power.py")
