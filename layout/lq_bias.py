"""lq_bias drawn: a VSS tap rail at the bottom, a VDD tap rail at the top.

Bottom: the reference diode XMN0 and its copy XMN1 side by side on one diffusion (one 2 um finger
each, as drawn in the schematic), with a dummy at each end whose gate and both sides are on its
end net (IBIAS, N1); then XMN2 and XNI.
Middle: XRF (10 kohm) and the VREF resistor XR, one device folded into four legs; the 0.5 pF MIM XC.
Top: the pfet mirror XMP0/XMP1 in one row, each as two 8 um fingers XMP0 XMP1 XMP1 XMP0 with a
dummy at each end on PBIAS; then XPI and XMP2; XCPB above the middle.
Layers: met1 device stripes and short links, met2 lines, met3/met4 MIM plates.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)
from lq_comparator import cx, cy, ext, land, frow, fingers


def res_serp(c, x, y, w, leg, pitch, n):
    """res_high_po of width w (um) folded into n vertical legs (n even) of body length leg (um),
    pitch apart (nm), joined by bends at alternate ends (one device: one pair of heads, so the
    model's head resistance counts once, as in the schematic). Both heads hang below the first
    and the last leg, as res_hpo draws them. Returns (first head met1, last head met1)."""
    wn, ln = g5(w * 1000), g5(leg * 1000)
    head = 2160
    xs = [x + i * pitch for i in range(n)]
    for i, xi in enumerate(xs):
        c.rect(POLY, xi, y, xi + wn, y + ln)
        c.rect(POLYRES, xi, y, xi + wn, y + ln)
    for i in range(n - 1):
        yb = y + ln if i % 2 == 0 else y - wn
        c.rect(POLY, xs[i], yb, xs[i + 1] + wn, yb + wn)
        c.rect(POLYRES, xs[i], yb, xs[i + 1] + wn, yb + wn)
    m = []
    for xi in (xs[0], xs[-1]):
        c.rect(POLY, xi, y - head, xi + wn, y)
        s0, s1 = y - head + 80, y - 80
        hx = xi + wn // 2
        c.rect(LICON, hx - 95, s0, hx + 95, s1)
        c.rect(LI, hx - 95, s0 - 80, hx + 95, s1 + 80)
        ms = [s0 - 80 + p for p in cuts(99, s1 - s0 + 160, CT, 190, 0)]
        for ym in ms:
            c.rect(MCON, hx - 85, ym, hx + 85, ym + CT)
        m.append(c.rect(M1, hx - 115, ms[0] - 60, hx + 115, ms[-1] + CT + 60))
    e = max(200, (1270 - wn + 1) // 2)
    for lay in (RPM, PSDM, NPC):
        c.rect(lay, xs[0] - e, y - head - 200, xs[-1] + wn + e, y + ln + wn + 200)
    return m[0], m[1]


# XR folded into four legs 2.4 um apart. Magic extracts each bend as 2.4 um of length, so the legs
# are (62.3 - 3 x 2.4) / 4 = 13.775 um for the schematic's 62.3 um.
XR_LEG = 13.775


def draw_lq_bias(ly):
    c = Cell(ly, "lq_bias")
    X0, X1 = 0, 30800
    tap(c, X0 + 200, 0, X1 - 200, 410)
    c.rect(M1, X0, 0, X1, 700)
    RV0, RV1 = 32650, 33400
    tap(c, X0 + 200, 32800, X1 - 200, 33210, ntype=True)
    c.rect(M1, X0, RV0, X1, RV1)
    c.rect(NWELL, X0, 24320, X1, 33500)
    c.label(M1, X0 + 400, 350, "VSS")
    c.label(M1, X0 + 400, 33000, "VDD")

    # ---- nfets: XMN0 and XMN1 side by side on one diffusion, one 2 um finger each as the
    # schematic has them (1 um fingers raised the diode's Vgs by 21 mV at tt and the comparator's
    # tail by 10 %), sharing the source, a dummy at each end tied to its end diffusion (IBIAS,
    # N1); then XMN2 and XNI ------------------------------------------------------------------
    YN = 1600
    gn = ["I", "I", "V", "N"]
    fe = fingers(YN, 2000, gn, {"I", "N"}, {"V"}, YN + 2340, YN - 610)
    sn, fn = frow(c, 600, YN, 2000, 4000, False, fe)
    mi = gate_bar(c, fn[0][0], fn[1][1], YN + 2340)
    mv = gate_bar(c, fn[2][0], fn[2][1], YN - 610)
    mn = gate_bar(c, fn[3][0], fn[3][1], YN + 2340)
    for k in (0, 1):
        ext(c, sn[k], sn[k][1], mi[3])
    c.rect(M1, sn[0][0], mi[1], 11790, mi[3])               # IBIAS bar, east to XRF
    c.rect(M1, sn[3][0], mn[1], sn[4][2], mn[3])             # N1 dummy's gate
    for k in (3, 4):
        ext(c, sn[k], sn[k][1], mn[3])
    c.label(M1, cx(mi), cy(mi), "IBIAS")
    c.label(M1, cx(mv), cy(mv), "VBN")
    x = cx(sn[2])                         # VSS: met2 to the rail
    via1_at(c, x, 2600)
    via1_at(c, x, 350)
    c.rect(M2, x - 130, 350, x + 130, 2600)
    mn2 = mos(c, 18600, YN, "nfet_01v8", 1, 0.5)            # XMN2: PBIAS PDB N1
    ni = mos(c, 20100, YN, "nfet_01v8", 0.42, 0.5)          # XNI: PDB PD VSS
    ext(c, ni["sd"][0], 0, ni["sd"][0][3])
    c.rect(NSDM, 600 - IMP, YN - IMP, 21180 + IMP, YN + 2000 + IMP)
    # N1: XMN1's drain (stripe 3) to XMN2's source, met2 at 2400
    via1_at(c, cx(sn[3]), 2400)
    via1_at(c, cx(mn2["sd"][0]), 2400)
    c.rect(M2, cx(sn[3]), 2240, cx(mn2["sd"][0]), 2560)

    # ---- resistors ------------------------------------------------------------------------------
    YR = 7500
    rf0, rf1 = res_hpo(c, 11500, YR, 0.35, 10)               # XRF: IBIAS - VBN
    c.rect(M1, rf0[0], mi[1], rf0[2], rf0[1] + 300)          # IBIAS up to its bottom head
    xf = cx(rf1)
    via1_at(c, xf, cy(rf1))
    via1_at(c, xf, cy(mv))
    c.rect(M2, xf - 130, cy(mv), xf + 130, cy(rf1))          # VBN down to the VBN bar
    r0, r1 = res_serp(c, 1000, YR, 1, XR_LEG, 2400, 4)      # XR: VREF (r1) - VSS (r0)
    x = cx(r0)
    via1_at(c, x, cy(r0))
    via1_at(c, x, 350)
    c.rect(M2, x - 130, 350, x + 130, cy(r0))

    # ---- pfets: XMP0/XMP1 row (PBIAS bar below), XPI, XMP2 -------------------------------------
    YP = 24500
    sp, fp = frow(c, 600, YP, 8000, 2000, True, [(YP - 460, YP + 8000 + ENDCAP)] * 6)
    mp = gate_bar(c, fp[0][0], fp[5][1], YP - 460)
    c.rect(M1, sp[0][0], mp[1], sp[6][2], mp[3])
    for k in (0, 1, 5, 6):
        ext(c, sp[k], mp[1], sp[k][3])
    for k in (2, 4):
        ext(c, sp[k], sp[k][1], RV1)
    pi = mos(c, 15200, 31500, "pfet_01v8", 1, 0.5, gate="bottom", well=False)    # XPI
    mp2 = mos(c, 16800, 31500, "pfet_01v8", 1, 0.5, gate="bottom", well=False)   # XMP2
    for d in (pi, mp2):
        ext(c, d["sd"][0], d["sd"][0][1], RV1)
    c.rect(PSDM, 600 - IMP, YP - IMP, 17880 + IMP, YP + 8000 + IMP)

    # ---- VREF: XMP1's drain (stripe 3), seg 4's top head, XC's top plate -----------------------
    xv, yv = cx(sp[3]), 21500
    via1_at(c, xv, YP + 1000)
    c.rect(M2, xv - 130, yv, xv + 130, YP + 1000)
    c.rect(M1, r1[0], cy(r1) - 115, 10030, cy(r1) + 115)     # VREF: its head east, met2 up
    via1_at(c, 9900, cy(r1))
    c.rect(M2, 9770, cy(r1), 10030, yv)
    c.rect(M2, xv - 130, yv - 160, 10000, yv + 160)
    land(c, 10000, yv)
    c.label(M2, xv, 23000, "VREF")
    top, bot = mim(c, 13000, 4500, 16, 16)                   # XC: VREF - VSS
    c.rect(M4, 9810, top[3] - 400, top[0] + 400, yv + 190)
    c.rect(M2, bot[0], 190, bot[2], bot[3])                  # its bottom plate to the VSS rail
    via1_at(c, cx(bot), 350)

    # ---- PBIAS: XMN2's drain up (met2 at its stripe), west at 23500 to the row's stripe 6; XMP2's
    # drain over the VDD rail to stripe 6 ---------------------------------------------------------
    xp = cx(mn2["sd"][1])
    x6 = cx(sp[6])
    via1_at(c, xp, 2100)
    c.rect(M2, xp - 130, 2100, xp + 130, 23500)
    c.rect(M2, x6 - 130, 23340, xp + 130, 23660)
    c.rect(M2, x6 - 130, 23500, x6 + 130, 25000)
    via1_at(c, x6, 25000)
    x2 = cx(mp2["sd"][1])
    via1_at(c, x2, 32000)
    via1_at(c, x6, 32000)
    c.rect(M2, x2 - 130, 32000, x2 + 130, 33100)
    c.rect(M2, x6 - 130, 32940, x2 + 130, 33260)
    c.rect(M2, x6 - 130, 32000, x6 + 130, 33100)

    # ---- PDB: XNI's drain, XMN2's bar, XPI's drain, XMP2's bar, XCPB's top plate; PD: XNI's and
    # XPI's bars -----------------------------------------------------------------------------------
    # PDB's met2 up from 21.9 um, 1.3 um clear of PD's: beside it (XNI's drain, 0.2 um apart over
    # 28 um) PD's edge drove PDB to -0.12 V at the release from power-down (DR14, stress, ff_hot)
    xd = 21900
    c.rect(M1, cx(ni["sd"][1]) - 130, 1680, xd + 130, 1940)
    via1_at(c, xd, 1810)
    c.rect(M1, mn2["g"][0], mn2["g"][1], xd + 130, mn2["g"][3])
    via1_at(c, xd, cy(mn2["g"]))
    c.rect(M2, xd - 130, 1810, xd + 130, 30800)
    c.rect(M2, cx(pi["sd"][1]) - 130, 30640, 22185, 30960)
    for (x, y) in ((cx(pi["sd"][1]), 32000), (cx(mp2["g"]), cy(mp2["g"]))):
        via1_at(c, x, y)
        c.rect(M2, x - 130, 30800, x + 130, y)
    xg = ni["g"][0] + 130
    via1_at(c, xg, cy(ni["g"]))
    c.rect(M2, xg - 130, cy(ni["g"]), xg + 130, 30300)
    xq = pi["g"][0] + 100
    c.rect(M2, xq - 130, 30140, xg + 130, 30460)
    via1_at(c, xq, cy(pi["g"]))
    c.rect(M2, xq - 130, 30300, xq + 130, cy(pi["g"]))
    c.label(M2, xg, 15000, "PD")
    top, bot = mim(c, 20000, 25000, 4, 4)                    # XCPB: PDB - VSS
    c.rect(M3, 20000, 20500, 21000, 25000)                   # its bottom plate onto XC's (VSS)
    c.rect(M4, 21810, top[3] - 400, 22190, 31050)
    land(c, 22000, 30800)
    return c
