from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)

# lq_level_shifter: all thick oxide, one thick-oxide marker over the whole cell. Two columns: A
# (MN1 under MP1, both drains OUTB on one met2 line) and B (MN2 under MP2, drains OUT); MNK at
# the left; the cross-coupled gates cross in the channel between the rows on two met1 tracks.
# Substrate tap (VSS) along the bottom, the pfets' n-well tap (VDDH) along the top; the two MIMs
# at the right: XCD (top plate OUTB, bottom VSS) low, XCU (top VDDH, bottom OUT) high.


def vstack(c, x, y):
    """via1, via2 and via3 stacked at x, y: met1 up to met4."""
    via1_at(c, x, y)
    via2_at(c, x, y)
    via3_at(c, x, y)
    c.rect(M3, x - 250, y - 250, x + 250, y + 250)    # m3.6: 0.24 um2 at least


def mid(r):
    return (r[0] + r[2]) // 2, (r[1] + r[3]) // 2


def draw_lq_level_shifter(ly):
    c = Cell(ly, "lq_level_shifter")
    HV_N, HV_P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    XA, XB, YP = 1680, 4150, 7060
    # nfets, diffusions on y = 0, gate bars up
    mk = mos(c, 0, 0, HV_N, 0.42, 0.5, 1)
    mn1 = mos(c, XA, 0, HV_N, 10, 0.5, 2)
    mn2 = mos(c, XB, 0, HV_N, 8, 0.5, 2)          # 8 um as two 4 um fingers
    c.rect(HVNTM, -185, -185, XB + 1870 + 185, 5185)  # one rectangle for all three (hvntm.2)
    c.rect(NSDM, -125, -125, XB + 1870 + 125, 5125)   # and one implant (nsdm.1)
    # pfets in one n-well, gate bars down
    mp1 = mos(c, XA, YP, HV_P, 2, 0.5, 1, gate="bottom", well=False)
    mp2 = mos(c, XB, YP, HV_P, 1, 0.5, 1, gate="bottom", well=False)
    vss = tap(c, 0, -910, XB + 1870, -500, thick=True)
    vdh = tap(c, XA, 9460, XB + 1080, 9870, ntype=True, thick=True)
    c.rect(NWELL, XA - 330, YP - 330, XB + 1080 + 330, 10200)
    c.rect(HVI, -400, -1200, XB + 1870 + 400, 10200)
    # VSS: the nfet sources down to the tap, the tap's met1 widened and run under the MIMs
    for s in (mk["sd"][0], mn1["sd"][0], mn1["sd"][2], mn2["sd"][0], mn2["sd"][2]):
        c.rect(M1, s[0], vss[1], s[2], s[3])
    c.rect(M1, 0, -880, 11360, -530)
    # VDDH: the pfet sources up to the n tap
    for s in (mp1["sd"][0], mp2["sd"][0]):
        c.rect(M1, s[0], s[1], s[2], vdh[3])
    c.rect(M1, XA, 9545, 7900, 9785)
    # OUTB: met2 line on column A's drains, MNK's drain joined by met2
    xa = mid(mn1["sd"][1])[0]
    xb = mid(mn2["sd"][1])[0]
    ymk = mid(mk["sd"][1])[1]
    via1_at(c, mid(mk["sd"][1])[0], ymk)
    c.rect(M2, mid(mk["sd"][1])[0] - 130, ymk - 160, xa + 130, ymk + 160)
    via1_at(c, xa, 2500)
    via1_at(c, xa, mid(mp1["sd"][1])[1])
    c.rect(M2, xa - 130, ymk - 160, xa + 130, mid(mp1["sd"][1])[1] + 160)
    # OUT: met2 line on column B's drains
    via1_at(c, xb, 2000)
    via1_at(c, xb, mid(mp2["sd"][1])[1])
    c.rect(M2, xb - 130, 2000 - 160, xb + 130, mid(mp2["sd"][1])[1] + 160)
    # track 1 (OUT, y 5800): MNK's and MP1's gates to the OUT line
    gk, gp1, gp2 = mk["g"], mp1["g"], mp2["g"]
    c.rect(M1, mid(gk)[0] - 115, 5685, xb, 5915)
    c.rect(M1, mid(gk)[0] - 115, gk[1], mid(gk)[0] + 115, 5915)
    c.rect(M1, mid(gp1)[0] - 115, 5685, mid(gp1)[0] + 115, gp1[3])
    via1_at(c, xb, 5800)
    # track 2 (OUTB, y 6300): MP2's gate to the OUTB line
    c.rect(M1, xa, 6185, mid(gp2)[0] + 115, 6415)
    c.rect(M1, mid(gp2)[0] - 115, 6185, mid(gp2)[0] + 115, gp2[3])
    via1_at(c, xa, 6300)
    # MIMs
    XM = 7000
    cdt, cdb = mim(c, XM, 0, 3.2, 3.2)            # XCD: OUTB over VSS
    cut, cub = mim(c, XM, 4700, 3.2, 3.2)         # XCU: VDDH over OUT (plates 1.2 apart)
    # XCD's bottom plate down to the VSS met1
    via1_at(c, 11200, -705)
    c.rect(M2, cdb[0], -865, cdb[2], cdb[1])
    # XCD's top plate: met4 out to a via3 (its met3 1.34 from the capm), met3 left to a via2 on
    # the OUTB line
    via3_at(c, XM - 1550, 3000)
    c.rect(M4, XM - 1740, 2810, XM + 100, 3190)
    c.rect(M3, xa, 2850, XM - 1550, 3150)
    via2_at(c, xa, 3000)
    # XCU's bottom plate: met2 from the OUT line at track 1's height
    c.rect(M2, xb - 130, 5640, cub[2], 5960)
    # XCU's top plate: met4 up to a stack on the VDDH met1
    vstack(c, 7400, 9665)
    c.rect(M4, XM, 7800, 7800, 9855)
    # ports
    c.label(M1, *mid(mn1["g"]), "IN")
    c.label(M1, *mid(mn2["g"]), "INB")
    c.label(M2, xa, 4000, "OUTB")
    c.label(M2, xb, 3500, "OUT")
    c.label(M1, 3000, -705, "VSS")
    c.label(M1, 3000, 9665, "VDDH")
    return c
