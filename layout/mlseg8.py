# mlseg8 layout
import os
import sys

import klayout.db as db

# device sizes, W and L in um: the schematics' (cells/pc_cell.spice,
# cells/ml_sense.spice, where each size has its reason); LVS fails on a change
# made in one place only
PC = {
    "access":   (0.84, 0.15),
    "driver":   (0.42, 1.0),
    "pulldown": (1.26, 0.5),
    "pullup":   (0.42, 0.5),
    "coupling": (0.42, 0.5),
    "search":   (0.65, 0.15),
    "stored":   (0.65, 0.15),
}
SENSE = {
    "pre":    (2.0, 0.15),
    "keeper": (0.42, 2.0),
    "sap":    (2.0, 0.18),
    "san":    (0.42, 0.15),
    "saf":    (0.84, 0.15),
    "sah":    (0.42, 1.0),
    "oun":    (0.84, 0.18),
    "oup":    (1.7, 0.18),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# rules used below (um)
END = 0.29       # contacted diffusion at a strip end
MID = 0.28       # contacted diffusion between two gates of one width
JOG = 0.40       # diffusion between gates of two widths
GAP = 0.21       # uncontacted diffusion between gates
CAP = 0.13       # poly past diffusion
TAP = 0.145      # half height of the tap strips
TAP_IMP = 0.29   # half height of the tap strips' implant
IMP_END = 0.125  # implant past the end of diffusion or tap (nsd.5a, psd.5a)
RAIL = 0.17      # half height of the supply rails
TRACK = 0.43     # pitch of two crossing tracks


def snap(v):
    return int(round(v * 200.0)) * 5


class Canvas:
    """Shapes of one cell, merged per layer when written."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = {k: db.Region() for k in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                         snap(max(x1, x2)), snap(max(y1, y2))))

    def write(self):
        for name, region in self.shapes.items():
            if name == "npc":
                # close gaps under the npc spacing rule
                region = region.sized(135).sized(-135)
            index = self.layout.layer(*LAYERS[name])
            self.cell.shapes(index).insert(region.merged())


class Side:
    """Draws in u = distance from an axis, mirrored by side = -1 or +1."""

    def __init__(self, canvas, axis, side):
        self.canvas, self.axis, self.side = canvas, axis, side

    def x(self, u):
        return self.axis + self.side * u

    def box(self, layer, u1, y1, u2, y2):
        self.canvas.box(layer, self.x(u1), y1, self.x(u2), y2)

    def licon(self, u, y):
        self.box("licon", u - 0.085, y - 0.085, u + 0.085, y + 0.085)

    def pcon(self, u, y, pad=None):
        """Poly contact: licon, npc, and poly and li pads reaching 0.08 past
        the licon in y."""
        self.licon(u, y)
        u1, u2 = pad if pad else (u - 0.135, u + 0.135)
        self.box("poly", u1, y - 0.165, u2, y + 0.165)
        self.box("npc", u - 0.185, y - 0.185, u + 0.185, y + 0.185)
        self.box("li", u - 0.085, y - 0.165, u + 0.085, y + 0.165)

    def mcon(self, u, y):
        self.box("mcon", u - 0.085, y - 0.085, u + 0.085, y + 0.085)
        self.box("met1", u - 0.145, y - 0.145, u + 0.145, y + 0.145)

    def via(self, u, y):
        self.box("via", u - 0.075, y - 0.075, u + 0.075, y + 0.075)
        self.box("met1", u - 0.13, y - 0.16, u + 0.13, y + 0.16)
        self.box("met2", u - 0.13, y - 0.16, u + 0.13, y + 0.16)

    def li_v(self, u, y1, y2):
        self.box("li", u - 0.085, y1, u + 0.085, y2)

    def li_h(self, u1, u2, y):
        self.box("li", u1, y - 0.085, u2, y + 0.085)

    def strip(self, u0, ybot, items, draw=True):
        """Diffusion strip along u from u0, bottoms aligned at ybot.
        items alternate regions and gates: ("c", net) contacted, ("h", net) a
        contact centred on u0 shared with the mirror half, ("n",) uncontacted,
        ("g", W, L, net). Returns gate spans, contact positions by net and
        the strip's end; draw=False only places it."""
        box = self.box if draw else (lambda *shape: None)
        widths = [it[1] for it in items if it[0] == "g"]
        gates, contacts = [], {}
        u, gi = u0, 0
        for it in items:
            if it[0] == "g":
                W, L = it[1], it[2]
                box("diff", u, ybot, u + L, ybot + W)
                box("poly", u, ybot - CAP, u + L, ybot + W + CAP)
                gates.append((u, u + L, W, it[3]))
                u += L
                gi += 1
                continue
            left = widths[gi - 1] if gi > 0 else None
            right = widths[gi] if gi < len(widths) else None
            if it[0] == "h":
                length, uc, wc = 0.14, u0, right
                box("diff", u, ybot, u + length, ybot + right)
            elif left is None or right is None:
                wc = left if right is None else right
                length = END
                uc = u + 0.15 if left is None else u + 0.14
                box("diff", u, ybot, u + length, ybot + wc)
            else:
                equal = abs(left - right) < 1e-6
                if equal:
                    length = MID if it[0] == "c" else GAP
                    box("diff", u, ybot, u + length, ybot + left)
                    uc, wc = u + length / 2, left
                else:
                    length = JOG
                    narrow, wide = min(left, right), max(left, right)
                    box("diff", u, ybot, u + length, ybot + narrow)
                    if left > right:
                        box("diff", u, ybot, u + length - 0.075, ybot + wide)
                        uc = u + 0.14
                    else:
                        box("diff", u + 0.075, ybot, u + length, ybot + wide)
                        uc = u + length - 0.14
                    wc = wide
            if it[0] in ("c", "h"):
                n = 1 + int((wc - 0.29) / 0.34 + 1e-6)
                yc = ybot + wc / 2
                ys = [yc + (k - (n - 1) / 2) * 0.34 for k in range(n)]
                for y in ys:
                    box("licon", uc - 0.085, y - 0.085, uc + 0.085, y + 0.085)
                box("li", uc - 0.085, ys[0] - 0.165, uc + 0.085, ys[-1] + 0.165)
                contacts.setdefault(it[1], []).append((uc, yc, ys[0] - 0.165, ys[-1] + 0.165))
            u += length
        return gates, contacts, u


def pc_cell(layout, name="mlseg8_pc_cell"):
    """One PMOS-coupled ternary cell: half 1 left of the axis, half 2 its mirror."""
    wa, la = PC["access"]
    wd, ld = PC["driver"]
    wn, ln = PC["pulldown"]
    wp, lp = PC["pullup"]
    wc, lc = PC["coupling"]
    ws, lsr = PC["search"]
    wk, lk = PC["stored"]
    wcmp = max(ws, wk)

    # band heights, bottom to top: tap, pull-down, compare, storage, PMOS, tap
    y_p = TAP + 0.27
    y_sl = y_p + wn + CAP + 0.21 + 0.075
    y_k = y_sl + 0.075 + 0.075
    y_ml = y_k + wcmp / 2
    y_s1 = y_k + wcmp + CAP + 0.21 + 0.165
    y_s = y_s1 + 0.165 + 0.21 + CAP
    y_wl = y_s + wa + 0.275
    y_q = max(y_wl + 0.165 + 0.21 + CAP, y_s + wa + 0.52)
    y_pq = y_q + max(wp, wc) + 0.235 + 0.085
    height = y_pq + 0.5

    canvas = Canvas(layout, name)
    info = {}
    halves = {}
    for side in (-1, 1):
        h = Side(canvas, 0.0, side)

        # pull-down pair, VSS shared on the axis
        gp, cp, end_p = h.strip(0.0, y_p, [("h", "VSS"), ("g", wn, ln, "S"), ("c", "SB")])
        # compare stack, VSS on the axis, ML at the outer end
        gk, ck, end_k = h.strip(0.0, y_k, [("h", "VSS"), ("g", wk, lk, "S"), ("n",),
                                      ("g", ws, lsr, "SL"), ("c", "ML")])
        # storage: bitline, access, node, driver, SRC
        gs, cs, end_s = h.strip(0.135, y_s, [("c", "BL"), ("g", wa, la, "WL"), ("c", "S"),
                                            ("g", wd, ld, "SB"), ("c", "SRC")])
        # PMOS: VDD on the axis, pull-up, SB, coupling to the other half, its S
        gq, cq, end_q = h.strip(0.0, y_q, [("h", "VDD"), ("g", wp, lp, "S"), ("c", "SB"),
                                          ("g", wc, lc, "SBo"), ("c", "So")])

        # join the S gates of pull-down and compare
        s_u1, s_u2 = gk[0][0], gk[0][1]
        h.box("poly", s_u1, y_p + wn, s_u2, y_k)

        # contact the S poly above the compare stack
        u_s_pad = s_u1 + 0.135
        h.box("poly", s_u1, y_k + wk, s_u2, y_s1)
        h.pcon(u_s_pad, y_s1, pad=(s_u1, s_u1 + 0.27))

        # searchline gate: poly out under the compare stack to a contact past
        # its end and past the SB column
        d_u1, d_u2 = gs[1][0], gs[1][1]
        u_sbc = max(d_u1 + 0.135, ck["ML"][0][0] + 0.34)
        sl_u1, sl_u2 = gk[1][0], gk[1][1]
        u_sl = max(end_k, end_p) + 0.19 + 0.085
        u_sl = max(u_sl, u_sbc + 0.34)
        h.box("poly", sl_u1, y_sl - 0.075, sl_u2, y_k)
        h.box("poly", sl_u1, y_sl - 0.075, u_sl, y_sl + 0.075)
        h.pcon(u_sl, y_sl)
        h.mcon(u_sl, y_sl)
        h.via(u_sl, y_sl)

        # tie VSS of both stacks down to the tap
        h.li_v(0.0, -TAP, ck["VSS"][0][3])

        # ML contact onto the ML rail
        u_ml = ck["ML"][0][0]
        h.mcon(u_ml, y_ml)

        # storage node: S pad to the storage contact, then a jog under the PMOS
        # to the pull-up gate's contact above it
        u_s = cs["S"][0][0]
        p_u1, p_u2 = gq[0][0], gq[0][1]
        u_sq = (p_u1 + p_u2) / 2
        y_a = max(cs["S"][0][3], cs["BL"][0][3]) + 0.17 + 0.085
        h.li_h(u_s_pad - 0.085, u_s + 0.085, y_s1)
        h.li_v(u_s, y_s1 - 0.085, y_a + 0.085)
        h.li_h(min(u_s, u_sq) - 0.085, max(u_s, u_sq) + 0.085, y_a)
        h.li_v(u_sq, y_a - 0.085, y_pq + 0.085)

        # SB: pull-down drain, driver gate and pull-up drain, jogging above the
        # S jog to reach the PMOS contact
        assert u_sbc <= d_u2 - 0.135, "SB column misses the driver gate"
        u_sb = cq["SB"][0][0]
        assert abs(u_sb - u_sq) >= 0.34, "SB and S columns too close over the PMOS"
        y_b = y_a + 0.34
        u_pb = cp["SB"][0][0]
        y_pb = cp["SB"][0][1]
        h.li_h(u_pb - 0.085, u_sbc + 0.085, y_pb)
        h.box("poly", d_u1, y_s1 - 0.165, d_u2, y_s)
        h.pcon(u_sbc, y_s1, pad=(d_u1, d_u2))
        h.li_v(u_sbc, y_pb - 0.085, y_b + 0.085)
        h.li_h(min(u_sb, u_sbc) - 0.085, max(u_sb, u_sbc) + 0.085, y_b)
        h.li_v(u_sb, y_b - 0.085, y_q + 0.3)

        # bitline and SRC onto their column wires
        u_bl = cs["BL"][0][0]
        u_src = cs["SRC"][0][0]
        h.mcon(u_bl, cs["BL"][0][1])
        h.via(u_bl, cs["BL"][0][1])
        h.mcon(u_src, cs["SRC"][0][1])
        h.via(u_src, cs["SRC"][0][1])

        # wordline: access gates joined by a poly bar over the axis
        wl_u2 = gs[0][1]
        h.box("poly", gs[0][0], y_s + wa, wl_u2, y_wl)
        h.box("poly", 0.0, y_wl - 0.135, wl_u2, y_wl + 0.135)
        h.pcon(0.0, y_wl)
        h.mcon(0.0, y_wl)

        # pull-up gate contact on the S column, coupling gate contact
        h.box("poly", p_u1, y_q, p_u2, y_pq + 0.165)
        h.pcon(u_sq, y_pq, pad=(min(p_u1, u_sq - 0.135), max(p_u2, u_sq + 0.135)))
        c_u1, c_u2 = gq[1][0], gq[1][1]
        u_mc = (c_u1 + c_u2) / 2
        h.box("poly", c_u1, y_q, c_u2, y_pq + 0.165)
        h.pcon(u_mc, y_pq, pad=(min(c_u1, u_mc - 0.135), max(c_u2, u_mc + 0.135)))
        u_so = cq["So"][0][0]

        # VDD from the PMOS up to the tap
        h.li_v(0.0, cq["VDD"][0][2], height + TAP)

        halves[side] = h
        info[side] = dict(u_s=u_sq, u_sn=u_s, u_sb=u_sb, u_mc=u_mc, u_so=u_so, u_bl=u_bl,
                          u_src=u_src, u_sl=u_sl, end_s=end_s, end_q=end_q)

    u = info[-1]
    half = max(u["end_s"], u["end_q"]) + 0.135
    half = max(half, u["u_src"] + 0.16 + 0.07)
    half = snap(half) / 1000.0
    width = 2 * half

    # crossing tracks: each storage node and its complement to the other
    # half, the S pair under the storage band, the SB pair at the PMOS
    y_sq = y_q + max(wp, wc) / 2
    tracks = [("S", -1, y_s1), ("S", 1, y_s1 + TRACK), ("SB", -1, y_sq), ("SB", 1, y_pq)]
    storage = {}
    for net, side, y in tracks:
        h, o = halves[side], halves[-side]
        if net == "S":
            ua, ub = u["u_sn"], u["u_so"]
            o.li_v(ub, y - 0.145, y_q + 0.2)
        else:
            ua, ub = u["u_sb"], u["u_mc"]
            h.li_v(ua, y_q, y + 0.145)
            o.li_v(ub, y - 0.145, y_pq)
        h.mcon(ua, y)
        o.mcon(ub, y)
        xa, xb = h.x(ua), o.x(ub)
        canvas.box("met1", min(xa, xb) - 0.145, y - 0.145, max(xa, xb) + 0.145, y + 0.145)
        storage[f"S{1 if side < 0 else 2}{'B' if net == 'SB' else ''}"] = ((xa + xb) / 2, y)

    # rails, taps, wells and implants across the cell
    for y, layer in ((0.0, "psdm"), (height, "nsdm")):
        canvas.box("tap", -half, y - TAP, half, y + TAP)
        canvas.box("li", -half, y - 0.165, half, y + 0.165)
        canvas.box("met1", -half, y - RAIL, half, y + RAIL)
        canvas.box(layer, -half, y - TAP_IMP, half, y + TAP_IMP)
        for xt in (-half + 0.3, -0.6, 0.6, half - 0.3):
            canvas.box("licon", xt - 0.085, y - 0.085, xt + 0.085, y + 0.085)
            canvas.box("mcon", xt - 0.085, y - 0.085, xt + 0.085, y + 0.085)
    canvas.box("nsdm", -half, 0.29, half, y_s + wa + 0.125)
    canvas.box("psdm", -half, y_q - 0.125, half, y_q + max(wp, wc) + 0.125)
    canvas.box("nwell", -half, y_s + wa + 0.34, half, height + TAP + 0.18)
    canvas.box("met1", -half, y_ml - 0.145, half, y_ml + 0.145)
    canvas.box("met1", -half, y_wl - 0.145, half, y_wl + 0.145)

    # column wires
    for side in (-1, 1):
        h = halves[side]
        for key in ("u_bl", "u_sl", "u_src"):
            h.box("met2", u[key] - 0.07, 0.0, u[key] + 0.07, height)

    canvas.write()
    geometry = dict(width=width, half=half, height=height, y_ml=y_ml, y_wl=y_wl,
                    y_k=y_k, y_p=y_p, y_s=y_s, y_q=y_q, wa=wa, storage=storage, **u)
    return canvas.cell, geometry


def ml_sense(layout, g):
    """Precharge, keeper and sense amplifier, as tall as the cell. The wide
    PMOS are two fingers each, so that the PMOS fit under the n-tap."""
    wpre, lpre = SENSE["pre"]
    wkp, lkp = SENSE["keeper"]
    wsap, lsap = SENSE["sap"]
    wsan, lsan = SENSE["san"]
    wsaf, lsaf = SENSE["saf"]
    wsah, lsah = SENSE["sah"]
    woun, loun = SENSE["oun"]
    woup, loup = SENSE["oup"]
    height, y_ml = g["height"], g["y_ml"]
    canvas = Canvas(layout, "mlseg8_ml_sense")
    h = Side(canvas, 0.0, 1)

    # one PMOS chain under the n-tap, fingers sharing their contacts
    y_nw = g["y_s"] + g["wa"] + 0.34
    wmax = max(wpre / 2, wsap / 2, woup / 2, wkp, wsah)
    y_pm = height - TAP - 0.27 - wmax
    assert y_pm - 0.18 >= y_nw, "PMOS of the sense amplifier out of the n-well"
    gq, cq, end_q = h.strip(0.3, y_pm, [
        ("c", "SAO"), ("g", wsap / 2, lsap, "ML"), ("c", "VDD"), ("g", wsap / 2, lsap, "ML"),
        ("c", "SAO"), ("g", wsah, lsah, "SAE"), ("c", "VDD"),
        ("g", woup / 2, loup, "SAO"), ("c", "MATCH"), ("g", woup / 2, loup, "SAO"),
        ("c", "VDD"), ("g", wkp, lkp, "SAO"), ("c", "ML"),
        ("g", wpre / 2, lpre, "PRE_N"), ("c", "VDD"), ("g", wpre / 2, lpre, "PRE_N"), ("c", "ML")])
    sap1, sap2, sah, oup1, oup2, kp, pre1, pre2 = gq

    # NMOS chain, shifted so that its inverter gate lies under the first PMOS one
    items = [("c", "SAO"), ("g", wsan, lsan, "ML"), ("n",), ("g", wsan, lsan, "ML"),
             ("n",), ("g", wsaf, lsaf, "SAE"), ("c", "VSS"), ("g", woun, loun, "SAO"),
             ("c", "MATCH")]
    gn0, _, _ = h.strip(0.0, 0.0, items, draw=False)
    y_n = g["y_p"]
    gn, cn, _ = h.strip(oup1[0] - gn0[3][0], y_n, items)
    san1, san2, saf, oun = gn
    width = snap(end_q + 0.3) / 1000.0

    # levels under the PMOS: li joins, then poly bars and their pads
    y_l1 = y_pm - 0.3
    y_bar = y_pm - 0.75
    pads = {}

    # VSS and VDD to the taps
    h.li_v(cn["VSS"][0][0], -TAP, cn["VSS"][0][3])
    for c in cq["VDD"]:
        h.li_v(c[0], c[2], height + TAP)

    # MATCH: one li column from the NMOS drain to the PMOS drain
    u_match = cn["MATCH"][0][0]
    assert abs(u_match - cq["MATCH"][0][0]) < 1e-6
    h.li_v(u_match, cn["MATCH"][0][2], cq["MATCH"][0][3])
    h.mcon(u_match, y_ml + 0.5)
    pads["MATCH"] = (u_match, y_ml + 0.5, "met1")

    # SAO gates: inverter and keeper on one poly bar under the PMOS
    h.box("poly", oun[0], y_n + woun, oun[1], y_pm)
    for gate in (oup1, oup2, kp):
        h.box("poly", gate[0], y_bar, gate[1], y_pm)
    u_kpad = kp[0] + 0.5
    h.box("poly", oup1[0], y_bar - 0.135, u_kpad + 0.135, y_bar + 0.135)
    h.pcon(u_kpad, y_bar)
    h.mcon(u_kpad, y_bar)

    # SAO drains: NMOS up a li column, PMOS fingers joined under the strip
    u_sao = cn["SAO"][0][0]
    sao_p = [c[0] for c in cq["SAO"]]
    h.li_v(u_sao, cn["SAO"][0][2], y_l1 + 0.085)
    h.li_h(min(sao_p + [u_sao]) - 0.085, max(sao_p + [u_sao]) + 0.085, y_l1)
    for u in sao_p:
        h.li_v(u, y_l1, y_pm + 0.2)
    h.mcon(u_sao, y_bar)
    canvas.box("met1", u_sao - 0.145, y_bar - 0.145, u_kpad + 0.145, y_bar + 0.145)

    # ML gates of the NMOS pair: a bar on the ML rail
    h.box("poly", san1[0], y_n + wsan, san1[1], y_ml)
    h.box("poly", san2[0], y_n + wsan, san2[1], y_ml)
    h.box("poly", san1[0], y_ml - 0.135, san2[1], y_ml + 0.135)
    u_mlb = (san1[0] + san2[1]) / 2
    h.pcon(u_mlb, y_ml, pad=(san1[0], san2[1]))
    h.mcon(u_mlb, y_ml)

    # ML gates of the PMOS pair: a bar under the PMOS, met2 down to the rail
    for gate in (sap1, sap2):
        h.box("poly", gate[0], y_bar, gate[1], y_pm)
    u_sapad = (sap1[0] + sap2[1]) / 2
    h.box("poly", sap1[0], y_bar - 0.135, sap2[1], y_bar + 0.135)
    h.pcon(u_sapad, y_bar, pad=(sap1[0], sap2[1]))
    h.mcon(u_sapad, y_bar)
    h.via(u_sapad, y_bar)
    h.via(u_sapad, y_ml)
    h.box("met2", u_sapad - 0.07, y_ml, u_sapad + 0.07, y_bar)
    canvas.box("met1", u_sapad - 0.145, y_ml - 0.145, width, y_ml + 0.145)

    # ML drains of keeper and precharge: joined under the strip, met2 to the rail
    ml_p = [c[0] for c in cq["ML"]]
    h.li_h(min(ml_p) - 0.085, max(ml_p) + 0.085, y_l1)
    for u in ml_p:
        h.li_v(u, y_l1, y_pm + 0.2)
    u_mlv = max(ml_p)
    h.mcon(u_mlv, y_l1)
    h.via(u_mlv, y_l1)
    h.via(u_mlv, y_ml)
    h.box("met2", u_mlv - 0.07, y_ml, u_mlv + 0.07, y_l1)

    # PRE_N: both precharge fingers on one bar
    for gate in (pre1, pre2):
        h.box("poly", gate[0], y_bar, gate[1], y_pm)
    u_pre = (pre1[0] + pre2[1]) / 2
    h.box("poly", pre1[0], y_bar - 0.135, pre2[1], y_bar + 0.135)
    h.pcon(u_pre, y_bar, pad=(pre1[0], pre2[1]))
    h.mcon(u_pre, y_bar)
    pads["PRE_N"] = (u_pre, y_bar, "met1")

    # SAE: foot gate up, hold-high gate down, joined in poly above the ML bar
    y_e1 = y_ml + 0.5
    h.box("poly", sah[0], y_e1, sah[1], y_pm)
    h.box("poly", saf[0], y_n + wsaf, saf[1], y_e1 + 0.3)
    y_sae = y_n + wsaf + 0.19 + 0.085
    u_sae = saf[1] - 0.135
    h.pcon(u_sae, y_sae, pad=(u_sae - 0.135, saf[1]))
    h.mcon(u_sae, y_sae)
    pads["SAE"] = (u_sae, y_sae, "met1")

    # rails, taps, wells and implants
    for y, layer in ((0.0, "psdm"), (height, "nsdm")):
        canvas.box("tap", 0.0, y - TAP, width, y + TAP)
        canvas.box("li", 0.0, y - 0.165, width, y + 0.165)
        canvas.box("met1", 0.0, y - RAIL, width, y + RAIL)
        canvas.box(layer, 0.0, y - TAP_IMP, width, y + TAP_IMP)
        xt = 0.4
        while xt < width - 0.3:
            canvas.box("licon", xt - 0.085, y - 0.085, xt + 0.085, y + 0.085)
            canvas.box("mcon", xt - 0.085, y - 0.085, xt + 0.085, y + 0.085)
            xt += 0.8
    canvas.box("nsdm", 0.0, 0.29, width, y_nw - 0.34 + 0.125)
    canvas.box("psdm", 0.0, y_pm - 0.125, width, height - 0.29)
    canvas.box("nwell", 0.0, y_nw, width, height + TAP + 0.18)
    canvas.write()
    return canvas.cell, width, pads


def close_ends(layout, top, g, x0, x1):
    """Close a block drawn from x0 to x1 at both ends. The tap strips and
    their implants run to the cell edges, so that cells abut into one strip;
    at the block's ends the n-well goes 0.2 um past the n-tap and each tap's
    implant IMP_END past the tap. The implant keeps the tap strip's height,
    which the cell and the amplifier share, so that abutted blocks overlap
    on the same implant only."""
    height = g["height"]
    y_nw = g["y_s"] + g["wa"] + 0.34
    top.shapes(layout.layer(*LAYERS["nwell"])).insert(
        db.Box(snap(x0 - 0.2), snap(y_nw), snap(x1 + 0.2), snap(height + TAP + 0.18)))
    for y, layer in ((0.0, "psdm"), (height, "nsdm")):
        for xa, xb in ((x0 - IMP_END, x0), (x1, x1 + IMP_END)):
            top.shapes(layout.layer(*LAYERS[layer])).insert(
                db.Box(snap(xa), snap(y - TAP_IMP), snap(xb), snap(y + TAP_IMP)))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mlseg8")
    cell, g = pc_cell(layout)
    sense, ws, pads = ml_sense(layout, g)
    width, half, height = g["width"], g["half"], g["height"]

    # sense amplifier at the cell-0 end, then eight cells, odd ones mirrored
    top.insert(db.CellInstArray(sense.cell_index(), db.Trans(db.Vector(snap(-ws), 0))))

    # the segment's two ends: the amplifier's outer side and cell 7's
    close_ends(layout, top, g, -ws, 8 * width)
    centres = []
    for k in range(8):
        xc = half + k * width
        mirror = k % 2 == 1
        shift = db.Trans(db.Vector(snap(xc), 0))
        trans = shift * db.Trans.M90 if mirror else shift
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        centres.append((xc, mirror))

    # port labels on metal
    def label(text, layer, x, y):
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, snap(x), snap(y)))

    ymid = height / 2
    for k, (xc, mirror) in enumerate(centres):
        s1 = 1 if mirror else -1
        for half_no, side in ((1, s1), (2, -s1)):
            label(f"BL{half_no}_{k}", "met2", xc + side * g["u_bl"], ymid)
            label(f"SRC{half_no}_{k}", "met2", xc + side * g["u_src"], ymid)
        label(f"SL_{k}", "met2", xc + s1 * g["u_sl"], ymid)
        label(f"SLB_{k}", "met2", xc - s1 * g["u_sl"], ymid)
    label("WL", "met1", half, g["y_wl"])
    label("ML", "met1", half, g["y_ml"])
    label("VDD", "met1", half, height)
    label("VSS", "met1", half, 0.0)
    for name, (u, y, layer) in pads.items():
        label(name, layer, u - ws, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"mlseg8: cell {width:.3f} x {height:.3f} um, segment "
          f"{8 * width + ws:.3f} x {height:.3f} um, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mlseg8.gds")
