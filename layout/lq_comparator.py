"""lq_comparator drawn: three columns between a VSS tap rail (bottom) and a VDD tap rail (top).

Left: the PD inverters (XNI/XPI to PDB, XNC/XPC to CLG), the own tail mirror (XMNB, XMNS, XMPU,
XMPB) and XMIP, under the two MIMs (XCCL 10 x 10, XCPB 4 x 4), whose top plates reach their nets
by met4 strips to via stacks clear of the plates.
Middle: the tail XMPT (8 fingers) in the VDD well; under it the input pair in its own n-well on
CS, one row D XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 D in two-finger units (ABBA), the dummies' gates on
CS; under it the loads, single fingers of the schematic's widths in two rows with the halves
crossed (row 1 XM3 XM4, row 2 XM6 XM5), VSS dummies at the row ends. The clamp
XCL (thick oxide) sits left of the pair with ANODE on a met2/met3 plate over its drain.
Right, beside the loads: the second stage and the output inverter, nfets on the VSS rail and
pfets above them in their own VDD well, the B and OUT1 gates joined face to face.
Layers: met1 device stripes and short links, met2 straps, met3 long lines, met4 MIM plates.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)


# ---- small helpers --------------------------------------------------------------------------
def cx(r):
    return (r[0] + r[2]) // 2


def cy(r):
    return (r[1] + r[3]) // 2


def ext(c, r, y0, y1):
    """Extend a met1 stripe vertically to cover y0..y1."""
    return c.rect(M1, r[0], min(r[1], y0), r[2], max(r[3], y1))


def v13(c, x, y):
    """met1 to met3 stack."""
    via1_at(c, x, y)
    via2_at(c, x, y)


def land(c, x, y):
    """met2 to met4 stack with a met3 pad of legal area."""
    via2_at(c, x, y)
    via3_at(c, x, y)
    c.rect(M3, x - 250, y - 250, x + 250, y + 250)




def column(c, x, y0, y1, win):
    """licon_column with its mcons and met1 only inside win = (w0, w1): the li still runs the
    whole height. Used on the input pair's drains, so that their met1 does not run beside the
    CS stripes (less drain-to-CS capacitance)."""
    ys = [y0 + p for p in cuts(99, y1 - y0, CT, CT, 60)]
    for y in ys:
        c.rect(LICON, x - 85, y, x + 85, y + CT)
    c.rect(LI, x - 85, ys[0] - 80, x + 85, ys[-1] + CT + 80)
    ms = [win[0] + p for p in cuts(99, win[1] - win[0], CT, 190, 30)]
    for y in ms:
        c.rect(MCON, x - 85, y, x + 85, y + CT)
    return c.rect(M1, x - 115, ms[0] - 60, x + 115, ms[-1] + CT + 60)


def frow(c, x, y, wf, l, ptype, fext, wins={}):
    """A row of fingers on one diffusion (x, y lower left; finger width wf, length l, nm), each
    finger's poly from fext[k] = (bottom, top); wins[k] trims stripe k's met1 (see column).
    Returns (met1 stripes, finger x ranges)."""
    n = len(fext)
    xr = x + n * l + (n + 1) * SD
    c.rect(DIFF, x, y, xr, y + wf)
    sd = [column(c, x + k * (l + SD) + SD // 2, y, y + wf, wins[k]) if k in wins else
          licon_column(c, x + k * (l + SD) + SD // 2, y, y + wf) for k in range(n + 1)]
    fx = []
    for k, (b, t) in enumerate(fext):
        gx = x + SD + k * (l + SD)
        c.rect(POLY, gx, b, gx + l, t)
        fx.append((gx, gx + l))
    c.rect(PSDM if ptype else NSDM, x - IMP, y - IMP, xr + IMP, y + wf + IMP)
    return sd, fx


def fingers(y, wf, gates, top, bot, ty, by):
    """Poly extents for a row: fingers whose gate net is in `top` reach the top bar at ty, those
    in `bot` the bottom bar at by, the rest end at the end cap."""
    out = []
    for g in gates:
        b, t = y - ENDCAP, y + wf + ENDCAP
        if g in top:
            t = ty + 270
        if g in bot:
            b = by
        out.append((b, t))
    return out


# ---- the cell --------------------------------------------------------------------------------
def draw_lq_comparator(ly):
    c = Cell(ly, "lq_comparator")
    X0, X1 = -840, 30900                 # cell extent in x
    # rails: VSS p-tap at the bottom, VDD n-tap at the top
    tap(c, X0 + 200, 0, X1 - 200, 410)
    c.rect(M1, X0, 0, X1, 700)
    RV0, RV1 = 21950, 22700
    tap(c, X0 + 200, RV0 + 150, X1 - 200, RV0 + 560, ntype=True)
    c.rect(M1, X0, RV0, X1, RV1)
    c.label(M1, X0 + 400, 350, "VSS")
    c.label(M1, X0 + 400, RV0 + 400, "VDD")

    def vss(r):
        ext(c, r, 0, r[3])

    def vdd(r):
        ext(c, r, r[1], RV1)

    # ---- left column: nfets on the VSS rail, gate bars on top -----------------------------
    YN = 1200
    nc = mos(c, 600, YN, "nfet_01v8", 0.42, 0.15)          # XNC: CLG PD VSS
    ni = mos(c, 1900, YN, "nfet_01v8", 0.42, 0.5)          # XNI: PDB PD VSS
    mnb = mos(c, 3550, YN, "nfet_01v8", 1, 4)              # XMNB: NB VBN VSS
    mns = mos(c, 8600, YN, "nfet_01v8", 1, 0.5)            # XMNS: PB PDB NB
    mip = mos(c, 10200, YN, "nfet_01v8", 0.42, 0.5)        # XMIP: INP PD VSS
    for d in (nc, ni, mnb, mip):
        vss(d["sd"][0])
    # NB: XMNB drain to XMNS source
    c.rect(M1, cx(mnb["sd"][1]), 1500, cx(mns["sd"][0]), 1800)
    c.label(M1, cx(mnb["g"]), cy(mnb["g"]), "VBN")
    # left pfets under the VDD rail, gate bars below
    pc = mos(c, 600, 17700, "pfet_01v8", 2, 0.18, gate="bottom", well=False)     # XPC: CLG PD VDD
    pi = mos(c, 1900, 19280, "pfet_01v8", 0.42, 0.5, gate="bottom", well=False)  # XPI: PDB PD VDD
    mpu = mos(c, 3400, 18700, "pfet_01v8", 1, 0.5, gate="bottom", well=False)    # XMPU: PB PDB VDD
    mpb = mos(c, 4900, 17200, "pfet_01v8", 2.5, 0.5, gate="bottom", well=False)  # XMPB: PB PB VDD
    for d in (pc, pi, mpu, mpb):
        vdd(d["sd"][0])
    # PD: XNC and XNI bars, a met1 column up to XPI's bar, XPC's bar, XMIP's bar
    g = ni["g"]
    c.rect(M1, nc["g"][0], nc["g"][1], g[2], nc["g"][3])
    pdx0, pdx1 = cx(g) - 115, cx(g) + 115
    c.rect(M1, pdx0, g[1], pdx1, pi["g"][3])
    c.rect(M1, pc["g"][0], pc["g"][1], pdx1, pc["g"][3])
    c.rect(M1, pdx0, 2900, cx(mip["g"]) + 115, 3130)
    c.rect(M1, cx(mip["g"]) - 115, mip["g"][1], cx(mip["g"]) + 115, 3130)
    c.label(M1, cx(g), 10000, "PD")
    # CLG: XNC drain up to XPC drain on met2 at x = 1200
    xclg = 1200
    via1_at(c, xclg, 1410)
    via1_at(c, xclg, 18700)
    c.rect(M2, xclg - 130, 1410, xclg + 130, 18700)
    # PDB: XNI drain up to XPI drain on met2; to XMNS's bar, XMPU's bar; a met2 line east
    xpdb = cx(ni["sd"][1])
    via1_at(c, xpdb, 1410)
    via1_at(c, xpdb, 19490)
    c.rect(M2, xpdb - 130, 1410, xpdb + 130, 19490)
    c.rect(M2, xpdb, 3340, cx(mns["g"]) + 130, 3660)
    via1_at(c, cx(mns["g"]), cy(mns["g"]))
    c.rect(M2, cx(mns["g"]) - 130, cy(mns["g"]), cx(mns["g"]) + 130, 3500)
    via1_at(c, xpdb, cy(mpu["g"]))
    c.rect(M1, xpdb, mpu["g"][1], mpu["g"][0], mpu["g"][3])
    YPDB = 17500
    via1_at(c, xpdb, YPDB)
    # PB: XMNS drain, met2 up at x = 9600; met1 west to XMPB at 15500; met1 east to the tail bar
    xpb = 9600
    via1_at(c, xpb, 1700)
    c.rect(M2, xpb - 130, 1700, xpb + 130, 15500)
    via1_at(c, xpb, 15500)
    d = mpb["sd"][1]
    c.rect(M1, cx(d) - 115, 15385, xpb, 15615)
    ext(c, d, 15385, d[3])
    c.rect(M1, mpb["g"][0], mpb["g"][1], d[2], mpb["g"][3])
    via1_at(c, cx(mpu["sd"][1]), 19200)
    via1_at(c, cx(d), 19200)
    c.rect(M2, cx(mpu["sd"][1]), 19040, cx(d), 19360)

    # ---- middle column -------------------------------------------------------------------
    XP, YP = 16450, 6800                 # input pair: diffusion lower left
    XL = XP + 1140                        # loads, centred under the pair
    Y1 = 1600                             # load row 1 (XM3, XM4), 1.4 um
    ypad = Y1 + 1400 + 340                # gate pads between the rows
    Y2 = ypad + 270 + 340                 # load row 2 (XM6, XM5), 1.89 um
    YT, XT = YP + 5700, XP - 460          # tail
    # Loads: each a single finger of its schematic width (two narrower fingers change the
    # hysteresis), the two halves crossed: row 1 XM3 (A side) left, XM4 (B side) right; row 2
    # XM6 (B side) left, XM5 (A side) right, so both sides share one centroid. Each row is two
    # diffusions, VSS-dummy-VSS-device-drain, mirrored about the middle, the drains facing each
    # other; the dummies' gates and both diffusions are on VSS. The four poly columns run through
    # both rows: dummy (VSS), A (XM3, XM6), B (XM4, XM5), dummy (VSS), contacted between the rows.
    def lrow(x, y, w, fext):
        sa, fa = frow(c, x, y, w, 350, False, fext)
        sb, fb = frow(c, x + 1840, y, w, 350, False, fext)
        return sa + sb, fa + fb
    s1, f1 = lrow(XL, Y1, 1400, [(Y1 - ENDCAP, ypad + 270)] * 2)
    s2, f2 = lrow(XL, Y2, 1890, [(ypad, Y2 + 1890 + ENDCAP)] * 2)
    pads = [gate_bar(c, f[0], f[1], ypad) for f in f1]
    for y, w in ((Y1, 1400), (Y2, 1890)):
        c.rect(NSDM, XL - IMP, y - IMP, XL + 3410 + IMP, y + w + IMP)
    # stripes: s[0..2] left diffusion (VSS VSS drain), s[3..5] right (drain VSS VSS)
    ra = c.rect(M1, pads[1][0], pads[1][1], s1[2][2], pads[1][3])       # A: XM3 drain + pad
    rb = c.rect(M1, s1[3][0], pads[2][1], pads[2][2], pads[2][3])       # B: XM4 drain + pad
    c.rect(M1, s1[0][0], pads[0][1], pads[0][2], pads[0][3])            # VSS: dummy pads
    c.rect(M1, pads[3][0], pads[3][1], s1[5][2], pads[3][3])
    for k in (0, 5):
        ext(c, s1[k], 0, pads[k // 5 * 3][3])
        ext(c, s2[k], pads[0][1], s2[k][3])
    for k in (1, 4):
        vss(s1[k])
    ext(c, s1[2], s1[2][1], ra[3])
    ext(c, s1[3], s1[3][1], rb[3])
    ytop2 = Y2 + 1890
    c.rect(M1, s2[0][0], ytop2 - 140, s2[1][2], ytop2 + 160)             # VSS bridges
    c.rect(M1, s2[4][0], ytop2 - 140, s2[5][2], ytop2 + 160)
    # A: met2 from the pair (stripe 8) down to y 6300, west to x of row 2's A drain, down through
    # it to row 1, west to row 1's A drain
    xa, xa2, xa1 = XP + 4465, cx(s2[3]), cx(s1[2])
    yja, yjb = YP - 500, Y2 + 150
    via1_at(c, xa2, cy(s2[3]))
    via1_at(c, xa1, cy(s1[2]))
    c.rect(M2, xa2 - 130, yja - 160, xa + 130, yja + 160)
    c.rect(M2, xa2 - 130, cy(s1[2]), xa2 + 130, yja)
    c.rect(M2, xa1 - 130, cy(s1[2]) - 160, xa2 + 130, cy(s1[2]) + 160)
    # B: met2 from the pair's B strap down through row 2's B drain to y Y2+150, met3 east (on to
    # the second stage), met2 down to the B pad
    xb, xb1 = cx(s2[2]), pads[2][2] - 55
    yb = yjb
    via1_at(c, xb, cy(s2[2]))
    via2_at(c, xb, yjb)
    via2_at(c, xb1, yjb)
    c.rect(M2, xb1 - 130, cy(rb), xb1 + 130, yjb)
    via1_at(c, xb1, cy(rb))
    # input pair (n-well on CS): CS D CS A A CS B B CS B B CS A A CS D CS
    gp = ["D", "INP", "INP", "VREF", "VREF", "VREF", "VREF", "INP", "INP", "D"]
    ytb, ybb = YP + 4000 + 340, YP - 610
    wa, wb = (YP + 1000 - 250, YP + 1000 + 250), (YP + 500 - 250, YP + 500 + 250)
    sp, fp = frow(c, XP, YP, 4000, 250, True, fingers(YP, 4000, gp, {"INP"}, {"VREF", "D"},
                                                       ytb, ybb), {2: wa, 8: wa, 4: wb, 6: wb})
    minp = gate_bar(c, fp[1][0], fp[8][1], ytb)
    mvref = gate_bar(c, fp[3][0], fp[6][1], ybb)
    c.label(M1, cx(mvref), cy(mvref), "VREF")
    for k, s_ in ((0, 0), (9, 10)):
        m = gate_bar(c, fp[k][0], fp[k][1], ybb)
        ext(c, sp[s_], m[1], sp[s_][3])
    # the pair's well and its CS tap (left)
    tl = tap(c, XP - 900, YP + 1800, XP - 300, YP + 2210, ntype=True)
    c.rect(M1, tl[0], tl[1], sp[0][2], tl[3])
    c.rect(NWELL, XP - 1080, YP - 180, XP + 5690 + 180, YP + 4180)
    # pair straps: B at YP+500, A at YP+1000, CS at YP+3500
    strap(c, [sp[4], sp[6]], YP + 500)
    strap(c, [sp[2], sp[8]], YP + 1000)
    strap(c, [sp[k] for k in (0, 1, 3, 5, 7, 9, 10)], YP + 3500)
    c.rect(M2, xb - 130, yjb, xb + 130, YP + 500)
    c.rect(M2, xa - 130, yja, xa + 130, YP + 1000)
    # tail: 8 fingers, S (VDD) and D (CS) alternating, PB bar below
    # (drawn as mos would, with the drains' met1 only at the CS strap: less CS-to-VDD capacitance)
    wt = (YT + 600 - 250, YT + 600 + 250)
    st, ft = frow(c, XT, YT, 8625, 500, True, [(YT - 460, YT + 8625 + ENDCAP)] * 8,
                  {1: wt, 3: wt, 5: wt, 7: wt})
    tl_ = {"sd": st, "g": gate_bar(c, ft[0][0], ft[7][1], YT - 460)}
    for k in range(0, 9, 2):
        vdd(tl_["sd"][k])
    strap(c, [tl_["sd"][k] for k in (1, 3, 5, 7)], YT + 600)
    for x in (cx(sp[1]), cx(sp[9])):
        via2_at(c, x, YP + 3500)
        via2_at(c, x, YT + 600)
        c.rect(M3, x - 200, YP + 3500, x + 200, YT + 600)
    c.rect(M1, xpb - 130, tl_["g"][1], tl_["g"][0] + 10, tl_["g"][3])   # PB west
    via1_at(c, xpb, cy(tl_["g"]))

    # ---- the clamp, left of the pair ---------------------------------------------------------
    XC, YC = 12000, YP - 1100
    cl = mos(c, XC, YC, "nfet_g5v0d10v5", 10, 0.5, nf=2, gate="bottom")
    t = tap(c, XC, YC - 1300, XC + 1870, YC - 890, thick=True)
    c.rect(HVI, XC - 180, YC - 1300 - 180, XC + 1870 + 180, YC + 5000 + 180)
    c.rect(M1, 12900, 0, 13300, cy(t))
    for k in (0, 2):                      # INP stripes up to the INP line
        ext(c, cl["sd"][k], cl["sd"][k][1], minp[3])
    # ANODE: via1s along the drain stripe, met2 and met3 plates over it
    xan = cx(cl["sd"][1])
    for y in range(YC + 300, YC + 5000 - 200, 500):
        via1_at(c, xan, y)
    c.rect(M2, xan - 300, YC + 100, xan + 300, YC + 4900)
    for y in range(YC + 500, YC + 5000 - 300, 500):
        c.rect(VIA2, xan - 100, y - 100, xan + 100, y + 100)
    c.rect(M3, xan - 400, YC + 100, xan + 400, YC + 4900)
    c.label(M3, xan, YC + 2500, "ANODE")
    # CLG: met2 from the clamp's bar (west end) up to y 10700, then met3 and a met4 strip west to
    # XCCL's top plate (the MIM plate carries CLG to the XNC/XPC column at x 1200)
    xcg, ycg = 12300, YC + 6000
    via1_at(c, xcg, cy(cl["g"]))
    c.rect(M2, xcg - 130, cy(cl["g"]), xcg + 130, ycg)
    land(c, xcg, ycg)
    # XMIP's drain: met2 up to the INP line
    xi = cx(mip["sd"][1])
    via1_at(c, xi, 1410)
    via1_at(c, xi, cy(minp))
    c.rect(M2, xi - 130, 1410, xi + 130, cy(minp))

    # ---- MIMs ----------------------------------------------------------------------------------
    # Each top plate reaches its net by a met4 strip to a via stack 1.2 um or more clear of every
    # bottom plate (capm.2b_a) and 1.34 um of every capm (capm.11).
    # XCCL (CLG top, VDD bottom): top plate east to the clamp's CLG column, and up to x 1200
    top, bot = mim(c, -700, 5600, 10, 10)
    c.rect(M4, top[2], ycg - 190, xcg + 190, ycg + 190)
    c.rect(M4, xclg - 190, top[3], xclg + 190, 17390)
    land(c, xclg, 17200)
    c.rect(M3, -800, 15500, -400, RV0 + 400)   # bottom plate up to the VDD rail
    v13(c, -600, RV0 + 400)
    # XCPB (PDB top, VSS bottom) below it: top plate west to the PDB line at (3500, 3500)
    top, bot = mim(c, 5200, 100, 4, 4)
    c.rect(M4, 3310, 3310, top[0], 3690)
    land(c, 3500, 3500)
    c.rect(M2, bot[0], 350 - 160, bot[2], bot[3])
    via1_at(c, cx(bot), 350)

    # ---- right column: the second stage and the output inverter, beside the loads -----------
    # nfets on the VSS rail (bars up), pfets above them in their own VDD well (bars down), so
    # that the gates of XM8/XM10 (B) and XMQN/XMQP (OUT1) face each other and join by met1.
    mpr = mos(c, 22600, YN, "nfet_01v8", 1.5, 0.15)               # XMPR: B PRE VSS
    m8 = mos(c, 23700, YN, "nfet_01v8", 3, 0.15, nf=2)             # XM8: OUT1 B VSS
    mqn = mos(c, 25250, YN, "nfet_01v8", 2, 0.15, nf=2)            # XMQN: Q OUT1 VSS
    vss(mpr["sd"][0])
    for d in (m8, mqn):
        vss(d["sd"][0])
        vss(d["sd"][2])
    c.label(M1, cx(mpr["g"]), cy(mpr["g"]), "PRE")
    YPF = 4000
    m10 = mos(c, 23920, YPF, "pfet_01v8", 2.5, 0.15, gate="bottom", well=False)       # XM10
    mqp = mos(c, 25220, YPF, "pfet_01v8", 6, 0.18, nf=2, gate="bottom", well=False)   # XMQP
    mpo = mos(c, 26800, YPF, "pfet_01v8", 0.42, 0.18, gate="bottom", well=False)      # XMPO
    m12 = mos(c, 27910, YPF, "pfet_01v8", 0.42, 0.5, gate="bottom", well=False)       # XM12
    m11 = mos(c, 29340, YPF, "pfet_01v8", 6, 0.15, nf=2, gate="bottom", well=False)   # XM11
    # the pfets' well and VDD: an n-tap above them, met2 up to the VDD rail
    YNT = 7400
    tap(c, 23920, YNT, 30510, YNT + 410, ntype=True)
    c.rect(M1, 23820, YNT - 50, 30610, YNT + 460)
    c.rect(NWELL, 23740, YPF - 180, 30690, YNT + 410 + 180)
    for r in (m11["sd"][0], m11["sd"][2], mqp["sd"][0], mqp["sd"][2], mpo["sd"][0], m12["sd"][0]):
        ext(c, r, r[1], YNT)
    via1_at(c, 30400, YNT + 205)
    via1_at(c, 30400, RV0 + 400)
    c.rect(M2, 30270, YNT + 205, 30530, RV0 + 400)
    # B: met3 east at Y2+150 from the loads to the XM8/XM10 gate link; XMPR's drain by met2
    xbb = cx(mpr["sd"][1])
    xg8 = cx(m8["g"])
    c.rect(M3, xb - 200, yb - 200, xg8 + 200, yb + 200)
    c.rect(M1, xg8 - 130, m8["g"][1], xg8 + 130, m10["g"][3])
    v13(c, xg8, 3350)
    c.rect(M3, xg8 - 200, 3350, xg8 + 200, yb)
    via2_at(c, xbb, yb)
    via1_at(c, xbb, 2200)
    c.rect(M2, xbb - 130, 2200, xbb + 130, yb)
    # OUT1: XMQN/XMQP gate link; XM8's drain (met2 at 2450); the drains of XM10, XMPO, XM12 (met2
    # at 4210)
    gq0, gq1 = max(mqn["g"][0], mqp["g"][0]), min(mqn["g"][2], mqp["g"][2])
    c.rect(M1, gq0, mqn["g"][1], gq1, mqp["g"][3])
    xo = gq0 + 130
    via1_at(c, cx(m8["sd"][1]), 2450)
    via1_at(c, xo, 2525)
    c.rect(M2, cx(m8["sd"][1]), 2290, xo + 130, 2610)
    via1_at(c, xo, cy(mqp["g"]))
    strap(c, [m10["sd"][1], mpo["sd"][1], m12["sd"][1]], 4210)
    c.rect(M2, xo - 130, cy(mqp["g"]), xo + 130, 4210)
    # Q: XMQN and XMQP drains by met3 at x of their middle stripes; met3 east to XM12's bar
    xq = cx(mqn["sd"][1])
    v13(c, xq, 1700)
    v13(c, cx(mqp["sd"][1]), 5500)
    c.rect(M3, xq - 200, 1700, xq + 200, 5500)
    x12 = cx(m12["g"])
    c.rect(M3, xq - 200, 2600, x12 + 200, 3000)
    c.rect(M3, x12 - 200, 2600, x12 + 200, cy(m12["g"]))
    v13(c, x12, cy(m12["g"]))
    c.label(M3, xq, 3800, "Q")
    # INP: met3 from the INP line down to XM11's bar
    XI3 = cx(m11["g"])
    c.rect(M1, 11005, minp[1], XI3 + 130, minp[3])
    v13(c, XI3, cy(minp))
    v13(c, XI3, cy(m11["g"]))
    c.rect(M3, XI3 - 200, cy(m11["g"]), XI3 + 200, cy(minp))
    # P10: XM10 source to XM11 drain
    strap(c, [m10["sd"][0], m11["sd"][1]], 5000)
    # PDB: met2 east at 17500, met3 down to XMPO's bar
    xpo = cx(mpo["g"])
    c.rect(M2, xpdb, YPDB - 160, xpo + 185, YPDB + 160)
    via2_at(c, xpo, YPDB)
    v13(c, xpo, cy(mpo["g"]))
    c.rect(M3, xpo - 200, cy(mpo["g"]), xpo + 200, YPDB)

    # ---- implants merged over each group (nsdm/psdm spacing 0.38) -----------------------------
    c.rect(NSDM, 600 - IMP, YN - IMP, 11280 + IMP, YN + 1000 + IMP)
    c.rect(NSDM, 22600 - IMP, YN - IMP, 26420 + IMP, YN + 1500 + IMP)
    c.rect(PSDM, 600 - IMP, 17200 - IMP, 5980 + IMP, 19700 + IMP)
    c.rect(PSDM, 23920 - IMP, YPF - IMP, 30510 + IMP, YPF + 3000 + IMP)
    # ---- VDD n-well: the pfet band and the tail ------------------------------------------------
    c.rect(NWELL, X0, 15800, X1, RV0 + 850)
    c.rect(NWELL, XT - 180, YT - 180, XT + 6610 + 180, 15800)
    return c
