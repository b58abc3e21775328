"""lq_holdoff drawn: the RC hold-off timer, its select logic and its ratio comparator.

Drawn by `make layout` (layout/channel.py), which writes build/gds/lq_holdoff.gds.

Floor plan (x to the right, y up):
  - one row of transistors at the bottom, all gate bars on top, in sections over tap rails: the
    comparator first, as one cluster (the pair and its hold switches, the tail resistor, the
    comparator's pfets with the lvt loads, its other nfets, its RUN-side pfets), then the RUN
    logic's nfets and pfets and the select logic's nfets. Sources on a rail reach it in met1, a
    diode's drain reaches its gate bar in met1, every other terminal rises in met2 to
  - the comparator's inner nets (ct, OUT, A1, A2, A3, TRIPB, TRIP): short met3 pieces on five
    local levels 1 um apart just over the cluster (LOCAL), and above them
  - a channel of horizontal met3 tracks for the other nets, one a net (TRACKS, bottom to top);
  - left of the row, the four selectable caps and their switches in one array: the caps in a
    column, each with its MBk and MXk beside it over a tap row; CBk stays inside the array (a few
    um of met2 and a met3 tongue); RCN joins the top plates with a met4 line over the capms and
    leaves C3's switch on one met4 line over the timing resistor's lower head to the pair's gate
    (no track); the timing resistor's upper head (CHG) comes down beside it in met2;
  - above the channel the small MIM caps, each dropping its plates to their tracks in met4;
  - right of the row the divider: a dummy, the eight units interleaved (top three at positions
    1, 4, 6 of 0..7), a dummy; lower heads drop in met2 to their tracks, upper heads join over
    the array in met2; dv0 and VSS come down in met2 beside it. Both heads of each dummy on VSS.
Each resistor is one straight strip (the timing resistor 150 um, the divider units 100 um).
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)

# ---- the row, left to right in five sections: name, kind, w, l, nf, net of the even stripes
# (S), of the odd ones (D), gate. N1: the pair and its hold switches; P1: the comparator's pfets
# (the lvt loads first); N1b: the comparator's other nfets and the RUN logic's; P2: the logic's
# pfets; N2: the select logic's nfets. Each node of the comparator stays within a few devices.
P, N, PL = "pfet_01v8", "nfet_01v8", "pfet_01v8_lvt"
N1ROW = [
    ("MH1N", N, 0.42, 0.15, 1, "LS", "A1", "RUNBD"),
    ("MI1B", N, 0.42, 1, 1, "ct", "A1", "VTH"),
    ("MI1", N, 2, 0.25, 1, "ct", "A1", "RCN"),
    ("MI2", N, 2, 0.25, 1, "ct", "A2", "VTH"),
    ("MI2B", N, 0.42, 1, 1, "ct", "A2", "VTH"),
    ("MH2N", N, 0.42, 0.15, 1, "LS", "A2", "RUNBD"),
]
P1ROW = [
    ("MH1P", P, 0.42, 0.15, 1, "LS", "A1", "RUND"),
    ("MH2P", P, 0.42, 0.15, 1, "LS", "A2", "RUND"),
    # the lvt group, under one lvtn, 0.7 um clear of the others: the comparator's loads, OUT's
    # source (MPO) last, next to the TRIPB inverter
    ("MPD1", PL, 0.42, 0.35, 1, "LS", "A1", "A1"),
    ("MPD2", PL, 0.42, 0.35, 1, "LS", "A2", "A2"),
    ("MP2M", PL, 0.42, 0.35, 1, "LS", "A3", "A2"),
    ("MPO", PL, 0.84, 0.35, 1, "LS", "OUT", "A1"),
    ("MTAP", P, 0.42, 0.5, 1, "VDD", "TRIPB", "OUT"),
]
# the comparator's other nfets, in the order of their nets (OUT, A3, TRIP), then its RUN-side
# inverters; P1B: their pfets, the TRIP inverter's first
N1CROW = [
    ("MTAN", N, 0.42, 0.15, 1, "VSS", "TRIPB", "OUT"),
    ("MOD", N, 0.5, 0.15, 1, "VSS", "OUT", "RUNBD"),
    ("MN3M", N, 1, 0.5, 1, "VSS", "OUT", "A3"),
    ("MN3", N, 0.5, 0.5, 1, "VSS", "A3", "A3"),
    ("MH3", N, 0.42, 0.15, 1, "VSS", "A3", "RUNB"),
    ("MTRN", N, 1, 0.15, 1, "VSS", "TRIP", "TRIPB"),
    ("MLN", N, 0.42, 0.15, 1, "VSS", "LS", "RUNB"),
    ("MDAN", N, 0.42, 0.5, 1, "VSS", "RUNBD", "LS"),
    ("MDBN", N, 0.42, 0.15, 1, "VSS", "RUND", "RUNBD"),
]
P1BROW = [
    ("MTRP", P, 1, 0.25, 1, "VDD", "TRIP", "TRIPB"),
    ("MLS", P, 2, 0.25, 1, "VDD", "LS", "RUNB"),
    ("MDAP", P, 1, 0.25, 1, "VDD", "RUNBD", "LS"),
    ("MDBP", P, 0.42, 0.25, 1, "VDD", "RUND", "RUNBD"),
]
N1BROW = [
    ("MRBN1", N, 2, 0.15, 1, "rb1", "RUNB", "Q"),
    ("MRBN2", N, 2, 0.15, 1, "rb1", "rb2", "RSTB"),
    ("MRBN3", N, 2, 0.15, 1, "VSS", "rb2", "PDWB"),
    ("MCHN", N, 1, 0.15, 1, "VSS", "CHG", "RUNB"),
    ("MRUN", N, 1, 0.15, 1, "VSS", "RUN", "RUNB"),
    ("MG3N1", N, 1, 0.15, 1, "g3a", "GX3", "RUN"),
    ("MG3N2", N, 1, 0.15, 1, "VSS", "g3a", "D3"),
    ("MG2N1", N, 1, 0.15, 1, "g2a", "GX2", "RUN"),
    ("MG2N2", N, 1, 0.15, 1, "VSS", "g2a", "D2"),
    ("MG1N1", N, 1, 0.15, 1, "g1a", "GX1", "RUN"),
    ("MG1N2", N, 1, 0.15, 1, "VSS", "g1a", "D1"),
    ("MG0N1", N, 1, 0.15, 1, "g0a", "GX0", "RUN"),
    ("MG0N2", N, 1, 0.15, 1, "VSS", "g0a", "D0"),
    ("MPWN", N, 1, 0.15, 1, "PDW", "VSS", "PDWB"),
    ("MENN2", N, 2, 0.15, 1, "PDWB", "VSS", "WAKE"),
    ("MENN1", N, 0.5, 0.15, 1, "VSS", "PDWB", "PD"),
]
P2ROW = [
    ("MRBP1", P, 1, 0.25, 1, "VDD", "RUNB", "Q"),
    ("MRBP2", P, 1, 0.25, 1, "VDD", "RUNB", "RSTB"),
    ("MRBP3", P, 1, 0.25, 1, "VDD", "RUNB", "PDWB"),
    ("MCHP", P, 12, 0.25, 6, "VDD", "CHG", "RUNB"),
    ("MRUP", P, 2, 0.25, 1, "VDD", "RUN", "RUNB"),
    ("MG3P1", P, 2, 0.25, 1, "VDD", "GX3", "RUN"),
    ("MG3P2", P, 2, 0.25, 1, "VDD", "GX3", "D3"),
    ("MG2P1", P, 1, 0.25, 1, "VDD", "GX2", "RUN"),
    ("MG2P2", P, 1, 0.25, 1, "VDD", "GX2", "D2"),
    ("MG1P1", P, 1, 0.25, 1, "VDD", "GX1", "RUN"),
    ("MG1P2", P, 1, 0.25, 1, "VDD", "GX1", "D1"),
    ("MG0P1", P, 1, 0.25, 1, "VDD", "GX0", "RUN"),
    ("MG0P2", P, 1, 0.25, 1, "VDD", "GX0", "D0"),
    ("MPWP", P, 2, 0.25, 1, "PDW", "VDD", "PDWB"),
    ("MENP2", P, 2, 0.25, 1, "PDWB", "en1", "WAKE"),
    ("MENP1", P, 2, 0.25, 1, "VDD", "en1", "PD"),
    ("MDVS", P, 8, 0.25, 4, "VDD", "dv0", "PD"),
    ("MD3P1", P, 1, 0.25, 1, "VDD", "d3a", "S1B"),
    ("MD3P2", P, 1, 0.25, 1, "d3a", "D3", "S0B"),
    ("MD2P1", P, 1, 0.25, 1, "VDD", "d2a", "S1B"),
    ("MD2P2", P, 1, 0.25, 1, "d2a", "D2", "SEL0"),
    ("MD1P1", P, 1, 0.25, 1, "VDD", "d1a", "SEL1"),
    ("MD1P2", P, 1, 0.25, 1, "d1a", "D1", "S0B"),
    ("MD0P1", P, 1, 0.25, 1, "VDD", "d0a", "SEL1"),
    ("MD0P2", P, 1, 0.25, 1, "d0a", "D0", "SEL0"),
    ("MS1P", P, 1, 0.25, 1, "VDD", "S1B", "SEL1"),
    ("MS0P", P, 1, 0.25, 1, "VDD", "S0B", "SEL0"),
]
N2ROW = [
    ("MD3N1", N, 0.5, 0.15, 1, "VSS", "D3", "S1B"),
    ("MD3N2", N, 0.5, 0.15, 1, "VSS", "D3", "S0B"),
    ("MD2N1", N, 0.5, 0.15, 1, "VSS", "D2", "S1B"),
    ("MD2N2", N, 0.5, 0.15, 1, "VSS", "D2", "SEL0"),
    ("MD1N1", N, 0.5, 0.15, 1, "VSS", "D1", "SEL1"),
    ("MD1N2", N, 0.5, 0.15, 1, "VSS", "D1", "S0B"),
    ("MD0N1", N, 0.5, 0.15, 1, "VSS", "D0", "SEL1"),
    ("MD0N2", N, 0.5, 0.15, 1, "VSS", "D0", "SEL0"),
    ("MS1N", N, 0.5, 0.15, 1, "VSS", "S1B", "SEL1"),
    ("MS0N", N, 0.5, 0.15, 1, "VSS", "S0B", "SEL0"),
]
# channel tracks, bottom (next to the row) to top (None: a track left empty): RCN, the tail and
# the comparator's nodes lowest (short drops), the comparator's nodes a track apart; VTH
# between static nets; PDWB and PDW each between select nets, which are static while the channel
# is armed (side by side, and PDWB beside rb2, PD's edge through PDWB's track drove PDW to -0.18 V
# then on the divider switch's gate: DR14, stress bench, ss_rclow); the divider's top dv0 (800 kohm
# to VSS while off) away from WAKE, whose fall beside it drew dv0 to -0.06 V at the wake's end; RUN
# and RUNB apart (side by side, RUNB's fall at the start of each hold-off drew RUN to -0.12 V); an
# empty track each side of each restore gate GXk, which toggles with RUN at its code while the
# decoder's static outputs lie beside it (GX0's fall drew D1 to -0.14 V at ff_hot, code 0).
TRACKS = ["SEL1", "LS", "RUN", "SEL0", "RUNB", "RUNBD", "RUND", "CHG", "D3", None, "VTH", None,
          "D2", None, "GX3", None, "GX2", None, "GX1", None, "GX0", None, "D1", "D0", None, "rb1",
          "rb2", "en1", "g0a",
          "g1a", "g2a", "g3a", "S0B", "PDWB", "S1B", "d0a", "PDW", "d1a", "d2a", "d3a", "Q", "RSTB",
          "PD", "WAKE", "VDD", "dv0", "dv1", "dv5", "dv7", "VSS"]
# the comparator's inner nets: short met3 pieces just over its row, below the channel, at these
# levels (nets sharing a level lie side by side, 0.3 um apart at least); RCN has a met4 line of
# its own from the caps to the pair's gate (no track)
LOCAL = {"ct": 0, "OUT": 0, "A1": 1, "A2": 2, "TRIPB": 2, "A3": 3, "TRIP": 4}
NLOCAL = 5
PITCH_L = 1000      # local level pitch: 0.6 um between neighbours
PORTS = ["Q", "RSTB", "SEL0", "SEL1", "PD", "WAKE", "TRIP", "PDW"]

YD = 1100           # diffusion bottom of every transistor (rails at 0..410)
PITCH_T = 700       # track pitch (met3 400 high, 300 apart)
HT = 200            # half a track's height
GATE_DX = 440       # gate via right of a device's last stripe
NEXT_DX = 300       # next device's diffusion right of that via
WIDE = set()         # devices with their gate via 1 um out (none now)
GAP_S = 2000        # between sections (n-well edge to n diffusion >= 0.34, taps apart)






def mim_lite(c, x, y, w, l):
    """cap_mim_m3_1 of w x l um with its capm at (x, y): the met3 bottom plate 0.14 um around it
    (no tongue: a track of its net runs into it), and a top plate of one 0.6 um met4 strip along
    the capm's upper edge with a row of via3s. A full met4 plate over the capm adds, in Magic's
    extraction, about 0.06 fF/um2 of met4 to met3 between the plates on top of the device (9.3
    against 1.5 fF on a 10 x 10 um cap drawn both ways); the capm itself is the plate.
    Returns the met4 strip."""
    wn, ln = g5(w * 1000), g5(l * 1000)
    x, y = g5(x), g5(y)
    c.rect(CAPM, x, y, x + wn, y + ln)
    c.rect(M3, x - 140, y - 140, x + wn + 140, y + ln + 140)
    for vx in cuts(99, wn, 200, 200, 200):
        c.rect(VIA3, x + vx, y + ln - 800, x + vx + 200, y + ln - 600)
    return c.rect(M4, x, y + ln - 1000, x + wn, y + ln - 400)


def draw_lq_holdoff(ly):
    # the four selectable caps (um, square), as cells/lq_holdoff.spice sizes them
    C0_W = C0_L = 4.885
    C1_W = C1_L = 8.455
    C2_W = C2_L = 10.96
    C3_W = C3_L = 13.06
    RT_L = 15           # the comparator's tail resistor (XRT)

    c = Cell(ly, "lq_holdoff")
    pins = {}           # net -> [(x, y, kind)]: "m2" up from the row, "m2d" down onto a track,
                        # "m4" a met4 drop (drawn where it is made), "m3" a track's own end

    rcn_gate = []       # the pair's RCN gate stack (x, y)

    def pin(net, x, y, kind):
        pins.setdefault(net, []).append((x, y, kind))

    # ---- the row ----
    ends = {}                   # a section's next x -> right edge of its last diffusion

    def row(devs, x, rail):
        tops = []
        for (name, kind, w, l, nf, s, d, g) in devs:
            m = mos(c, x, YD, kind, w, l, nf, gate="top", well=False)
            for k, r in enumerate(m["sd"]):
                net = s if k % 2 == 0 else d
                cx = (r[0] + r[2]) // 2
                if net == rail:
                    c.rect(M1, cx - 115, 600, cx + 115, r[1] + 100)
                else:
                    cy = (r[1] + r[3]) // 2
                    via1_at(c, cx, cy)
                    pin(net, cx, cy, "m2")
            gm = m["g"]
            gdx = 1000 if name in WIDE else GATE_DX
            gx = (m["sd"][-1][0] + m["sd"][-1][2]) // 2 + gdx
            gy = (gm[1] + gm[3]) // 2
            if g == d and nf == 1:              # a diode: drain up to the gate bar in met1
                r = m["sd"][1]
                c.rect(M1, gm[0], gm[1], r[2], gm[3])
                c.rect(M1, r[0], r[3] - 50, r[2], gm[1] + 50)
            elif g == "RCN":                    # the pair's gate: up to RCN's met4 line
                c.rect(M1, gm[0], gm[1], gx + 130, gm[3])
                via1_at(c, gx, gy)
                via2_at(c, gx, gy)
                via3_at(c, gx, gy)
                c.rect(M3, gx - 250, gy - 250, gx + 250, gy + 250)     # met3 >= 0.24 um2
                rcn_gate.append((gx, gy))
            else:
                c.rect(M1, gm[0], gm[1], gx + 130, gm[3])
                via1_at(c, gx, gy)
                pin(g, gx, gy, "m2")
            tops.append(gy + 160)
            ends[gx + (700 if name in WIDE else NEXT_DX)] = m["sd"][-1][2] - 115 + 145
            x = gx + (700 if name in WIDE else NEXT_DX)
        return x, max(tops)

    def diff_end(x_next):       # right edge of the last diffusion of a section ending at x_next
        return ends[x_next]

    def rail_up(net, x):        # a tap rail up to its net's track
        via1_at(c, x, 200)
        pin(net, x, 200, "m2")

    def nsec(devs, x0):         # a section of nfets over a substrate tap rail
        x1, t = row(devs, x0, "VSS")
        tap(c, x0 - 300, 0, x1 + 900, 410)
        c.rect(M1, x0 - 300, -300, x1 + 900, 710)
        c.rect(NSDM, x0 - 125, YD - 125, diff_end(x1) + 125, YD + 2125)
        rail_up("VSS", x1 + 500)
        return x1, t

    def psec(devs, x0):         # a section of pfets in one n-well over an n-tap rail
        x1, t = row(devs, x0, "VDD")
        tap(c, x0 - 500, 0, x1 - 100, 410, ntype=True)
        c.rect(M1, x0 - 500, -300, x1 - 100, 710)
        c.rect(NWELL, x0 - 700, -180, x1 + 100, YD + 2000 + 180)
        c.rect(PSDM, x0 - 125, YD - 125, diff_end(x1) + 125, YD + 2125)
        rail_up("VDD", x0 - 300)
        return x1, t

    xa1, t1 = nsec(N1ROW, 0)
    # the tail resistor in the gap after the pair, its lower head (ct) low beside the pair
    GAP_RT = 4000
    xrt = xa1 + 1000
    # P1: MH1P, 0.7 um clear the lvt group, 0.7 um clear the others; one tap, well and implant
    xp0 = xa1 + GAP_RT
    xl0, t2 = row(P1ROW[:2], xp0, "VDD")
    xl1, t3 = row(P1ROW[2:6], xl0 + 700, "VDD")
    c.rect(LVTN, xl0 + 700 - 180, YD - 180, diff_end(xl1) + 180, YD + 840 + 180)
    xp1, t3b = row(P1ROW[6:], xl1 + 700, "VDD")
    t3 = max(t3, t3b)
    tap(c, xp0 - 500, 0, xp1 - 100, 410, ntype=True)
    c.rect(M1, xp0 - 500, -300, xp1 - 100, 710)
    c.rect(NWELL, xp0 - 700, -180, xp1 + 100, YD + 2000 + 180)
    c.rect(PSDM, xp0 - 125, YD - 125, diff_end(xp1) + 125, YD + 2125)
    rail_up("VDD", xp0 - 300)
    c.label(M1, xp0 + 1000, 200, "VDD")
    xc1, t7 = nsec(N1CROW, xp1 + GAP_S)
    xd1, t8 = psec(P1BROW, xc1 + GAP_S)
    xb1, t4 = nsec(N1BROW, xd1 + GAP_S)
    c.label(M1, xd1 + GAP_S + 1000, 200, "VSS")
    xq1, t5 = psec(P2ROW, xb1 + GAP_S)
    xn1, t6 = nsec(N2ROW, xq1 + GAP_S)
    ytop = max(t1, t2, t3, t4, t5, t6, t7, t8)
    ly0 = ytop + 500 + HT                        # the comparator's local level 0

    # ---- the channel ----
    ty = {n: ly0 + PITCH_T * (NLOCAL + 1 + k) for k, n in enumerate(TRACKS) if n}
    ty = {n: ly0 + PITCH_L * NLOCAL + PITCH_T * k for k, n in enumerate(TRACKS) if n}
    ty.update({n: ly0 + PITCH_L * k for n, k in LOCAL.items()})
    ch_top = ty[TRACKS[-1]] + HT

    # ---- the selectable caps and their switches, one array left of the row: the caps in a
    # column (capm right edges at xr, C3 lowest), beside each its tap switch MBk (gate below)
    # and restore switch MXk (gate above) over a substrate tap row. CBk: stripes to a met2 bar,
    # up to a met3 tongue of the bottom plate. RCN: the MXk stripes to a met2 bar, up (via2,
    # via3) just right of the plate and over to a met4 line that runs down the column over the
    # capms, joining the top plates' strips; C3's bar also runs right to the RCN track. The
    # gates run out in met1 to their own met2 drops at xg, to their tracks.
    xr = -14500
    xsw = xr + 600                               # the switches' first diffusion
    xst = xr + 2100                              # RCN via stacks (capm to unrelated met3 >= 1.34)
    xl4 = xr - 1400                              # the RCN met4 line over the capms
    xrc = xr + 4000                              # right of the switches
    xvs = xrc + 800                              # the VSS line
    xg = {n: xvs + 700 + 500 * i for i, n in
          enumerate(["D3", "GX3", "D2", "GX2", "D1", "GX1", "D0", "GX0"])}
    # cap, w, l, bottom plate, MXk's gate, MBk's gate, MXk's w and fingers
    big = [("C3", C3_W, C3_L, "CB3", "GX3", "D3", 6, 3),
           ("C2", C2_W, C2_L, "CB2", "GX2", "D2", 4.5, 3),
           ("C1", C1_W, C1_L, "CB1", "GX1", "D1", 3.5, 2),
           ("C0", C0_W, C0_L, "CB0", "GX0", "D0", 2.5, 2)]
    y = -500
    y_first = y
    l4 = []
    for (name, wc, lc, cb, gxn, dn, wx, nfx) in big:
        wn, ln = g5(wc * 1000), g5(lc * 1000)
        t = mim_lite(c, xr - wn, y, wc, lc)
        tap(c, xsw - 200, y, xvs + 300, y + 410)
        y_last = y
        via1_at(c, xvs, y + 205)
        yd = y + 1600
        mb = mos(c, xsw, yd, N, 2, 0.15, 1, gate="bottom")
        mx = mos(c, xsw + 730 + 400, yd, N, wx, 0.15, nfx, gate="top")
        wf = g5(wx * 1000 / nfx)
        c.rect(NSDM, xsw - 125, yd - 125, mx["sd"][-1][2] - 115 + 145 + 125, yd + 2125)
        # MB's source down to the tap row in met2 (its gate bar lies between)
        ycb = yd + 350
        sx = (mb["sd"][0][0] + mb["sd"][0][2]) // 2
        via1_at(c, sx, ycb)
        c.rect(M2, sx - 100, y + 205, sx + 100, ycb)
        via1_at(c, sx, y + 205)
        # CBk bar and tongue
        cbx = [(r[0] + r[2]) // 2 for r in [mb["sd"][1]] + mx["sd"][0::2]]
        for x in cbx:
            via1_at(c, x, ycb)
        c.rect(M2, cbx[0] - 130, ycb - 160, cbx[-1] + 130, ycb + 160)
        c.rect(VIA2, cbx[0] - 100, ycb - 100, cbx[0] + 100, ycb + 100)
        c.rect(M2, cbx[0] - 140, ycb - 185, cbx[0] + 140, ycb + 185)
        c.rect(M3, xr - 100, ycb - 200, cbx[0] + 200, ycb + 200)
        # RCN bar, up beside the plate and over to the met4 line
        yrc = yd + wf - 350
        rcx = [(r[0] + r[2]) // 2 for r in mx["sd"][1::2]]
        for x in rcx:
            via1_at(c, x, yrc)
        c.rect(M2, xst - 140, yrc - 160, rcx[-1] + 130, yrc + 160)
        c.rect(VIA2, xst - 100, yrc - 100, xst + 100, yrc + 100)
        c.rect(M2, xst - 140, yrc - 185, xst + 140, yrc + 185)
        c.rect(M3, xst - 250, yrc - 250, xst + 250, yrc + 250)
        c.rect(VIA3, xst - 100, yrc - 100, xst + 100, yrc + 100)
        c.rect(M4, xl4 - 200, yrc - 200, xst + 200, yrc + 200)
        l4 += [yrc - 200, t[3]]
        if name == "C3":
            yrc3 = yrc
        # the top plate's strip onto the line
        c.rect(M4, min(t[0], xl4 - 200), t[1], t[2], t[3])
        # gates out to their drops
        for (m, net) in ((mx, gxn), (mb, dn)):
            g = m["g"]
            gy = (g[1] + g[3]) // 2
            c.rect(M1, g[0], g[1], xg[net] + 130, g[3])
            via1_at(c, xg[net], gy)
            pin(net, xg[net], gy, "m2")
        y += ln + 1500                           # capm to unrelated met3 >= 1.34
    c.rect(M4, xl4 - 200, min(l4), xl4 + 200, max(l4))
    c.rect(M2, xvs - 100, y_first + 205, xvs + 100, max(ty["VSS"], y_last + 205))
    via2_pin(c, xvs, ty["VSS"])
    pin("VSS", xvs, ty["VSS"], "m3")
    # RCN: one met4 line from C3's via stack up and right, over the timing resistor's lower head,
    # to the pair's gate stack; nothing else runs in met4 there
    (xgr, yR), = rcn_gate
    c.rect(M4, xst - 200, yrc3 - 200, xst + 200, yR + 200)
    c.rect(M4, xst - 200, yR - 200, xgr + 200, yR + 200)
    # the tail resistor in the gap right of the pair: its lower head (ct) up to ct's local
    # level, its upper head up to the VSS track
    hb, ht = res_hpo(c, xrt, 3400, 0.35, RT_L)
    cx = (hb[0] + hb[2]) // 2
    cy = (hb[1] + hb[3]) // 2
    via1_at(c, cx, cy)
    pin("ct", cx, cy, "m2")
    cy = (ht[1] + ht[3]) // 2
    via1_at(c, cx, cy)
    pin("VSS", cx, cy, "m2")
    # the timing resistor, its lower head (RCN) under the met4 line, its upper head (CHG) down
    # beside it
    xh = xr + 12200
    hb, ht = res_hpo(c, xh, yR + 1000, 0.5, 150)
    cx = (hb[0] + hb[2]) // 2
    via1_at(c, cx, yR)
    via2_at(c, cx, yR)
    via3_at(c, cx, yR)
    c.rect(M3, cx - 250, yR - 250, cx + 250, yR + 250)
    xchg = xh + 1300
    cy = (ht[1] + ht[3]) // 2
    via1_at(c, cx, cy)
    c.rect(M2, cx - 130, cy - 160, xchg + 100, cy + 160)
    c.rect(M2, xchg - 100, ty["CHG"], xchg + 100, cy + 160)
    pin("CHG", xchg, ty["CHG"], "m2d")

    # ---- the small caps above the channel: name, side, top net, bottom net ----
    caps = [("CDB", 3.46, "VTH", "VSS"), ("CDT", 5.5, "dv0", "VTH"), ("CRD1", 3, "RUNBD", "VSS"),
            ("CLS", 4, "LS", "VSS"), ("CRD2", 3, "RUND", "VSS"), ("CCH", 4, "CHG", "VSS"),
            ("CRB", 3, "rb2", "VSS"), ("CEN", 3, "en1", "VSS")]
    yc = ch_top + 1500
    x = 0
    for (name, wc, top, bot) in caps:
        wn = g5(wc * 1000)
        mim(c, x, yc, wc, wc)
        px = x + wn // 2
        c.rect(M4, px - 200, ty[top] - 200, px + 200, yc + 200)
        via3_pin(c, px, ty[top])
        pin(top, px, ty[top], "m4")
        bx = x + wn + 1300
        c.rect(VIA3, bx - 100, yc + 200, bx + 100, yc + 400)
        c.rect(M4, bx - 200, ty[bot] - 200, bx + 200, yc + 465)
        via3_pin(c, bx, ty[bot])
        pin(bot, bx, ty[bot], "m4")
        x += wn + 1600 + 1340 + 200              # capm to unrelated met3 >= 1.34

    # ---- the divider array, right of the row ----
    RP = 1500                                    # strip pitch
    xa = xn1 + 2500
    yb = ch_top + 2160 + 600                     # body bottom of the strips
    # positions: left dummy, divider 0..7, right dummy
    order = ["DL", "RD4", "RD1", "RD5", "RD6", "RD2", "RD7", "RD3", "RD8", "DR"]
    # (bottom head net, top head net)
    heads = {"DL": ("VSS", "VSS"), "DR": ("VSS", "VSS"),
             "RD1": ("dv1", "dv0"), "RD2": ("dv1", "dv2"), "RD3": ("VTH", "dv2"),
             "RD4": ("VTH", "dv4"), "RD5": ("dv5", "dv4"), "RD6": ("dv5", "dv6"),
             "RD7": ("dv7", "dv6"), "RD8": ("dv7", "VSS")}
    top_pins = {}
    for k, name in enumerate(order):
        xs = xa + k * RP
        hb, ht = res_hpo(c, xs, yb, 0.35, 100)
        nb, nt = heads[name]
        cx = (hb[0] + hb[2]) // 2
        cy = (hb[1] + hb[3]) // 2
        via1_at(c, cx, cy)
        pin(nb, cx, cy, "m2d")
        top_pins.setdefault(nt, []).append((cx, ht))
    e = (1270 - 350 + 1) // 2
    for lay in (RPM, PSDM, NPC):
        c.rect(lay, xa - e, yb - 2160 - 200, xa + 9 * RP + 350 + e, yb + 100000 + 2160 + 200)
    xvss = xa + 9 * RP + 1300
    xdv0 = xvss + 800
    # upper heads: met1 raised 2.6 um over each head, met2 lines at four heights
    yt = yb + 100000 + 2160
    lines = {"dv4": yt + 500, "dv6": yt + 500, "dv2": yt + 1100, "VSS": yt + 1700,
             "dv0": yt + 2300}
    for net, hl in top_pins.items():
        for (cx, ht) in hl:
            c.rect(M1, cx - 115, ht[1], cx + 115, yt + 2600)
            via1_at(c, cx, lines[net])
        xs_ = [cx for cx, _ in hl]
        x1 = {"VSS": xvss, "dv0": xdv0}.get(net, max(xs_))
        c.rect(M2, min(xs_) - 130, lines[net] - 160, x1 + 130, lines[net] + 160)
    for net, xv in (("VSS", xvss), ("dv0", xdv0)):
        c.rect(M2, xv - 100, ty[net], xv + 100, lines[net] + 160)
        pin(net, xv, ty[net], "m2d")

    # ---- the tracks and the drops onto them ----
    spans = {}
    for net in list(filter(None, TRACKS)) + list(LOCAL):
        y = ty[net]
        ps = pins.get(net, [])
        xs_ = [p[0] for p in ps]
        if net in LOCAL:                        # nets sharing a level stay 0.3 um apart
            for n2, (a0, a1) in spans.items():
                if LOCAL[n2] == LOCAL[net]:
                    assert min(xs_) - HT > a1 + HT + 300 or max(xs_) + HT < a0 - HT - 300, \
                        (net, n2)
            spans[net] = (min(xs_), max(xs_))
        c.rect(M3, min(xs_) - HT, y - HT, max(xs_) + HT, y + HT)
        for (px, py, kind) in ps:
            if kind == "m2":                      # up from the row
                c.rect(M2, px - 100, py, px + 100, y)
                via2_pin(c, px, y)
            elif kind == "m2d":                   # down from above
                c.rect(M2, px - 100, y, px + 100, py)
                via2_pin(c, px, y)
        if net in PORTS:
            c.label(M3, max(xs_), y, net)
    return c
