from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)

# lq_driver: one double row. Pfets on top (gate bars down, sources up to the VDDH rail), nfets
# below (gate bars up, sources down to the VSS rail); between them a channel of met3 tracks,
# one net a track (two where their spans are apart), reached by met2 drops from each gate (a via1
# at the gate bar's left end) and from each drain (its first drain stripe; several drain stripes
# joined by a met2 strap next to the channel). Nets between neighbours (GX, ss1, RX1, RX2) are
# strapped on the far side of the diffusion. Left: the level-downs' thin devices at VDD, their
# own n-well 2 um and more from the thick one; right: the pull-up XPU (20 fingers of 10 um), its
# replica XSR beside it, ANODE on met2 over every drain stripe and a met3 plate above.

HN, HP = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
TN, TP = "nfet_01v8", "pfet_01v8"
YNT = 0                  # nfet diffusion tops
NTR = 8                  # channel tracks
YT0, PITCH = 1000, 700   # first track, track pitch
YPB = YT0 + PITCH * (NTR - 1) + 800     # pfet diffusion bottoms

# track of each routed net (hand-assigned from the spans that the script prints)
TRACK = {
    "VDD": 0, "SAB": 0, "RSTS": 0, "SNB": 0, "WANT": 0,
    "DBL": 1, "SA": 1, "RST_H": 1, "A1": 1, "PUG": 1,
    "RLOW": 2, "PUOFF": 2, "QENB": 2, "DB": 2, "DLY": 2, "QENB_H": 2,
    "RSTR": 3, "PO1": 3, "R1B": 3, "A2": 3,
    "SN": 4, "ALLOW": 5, "RSTG": 6, "R1": 7,
}
PORT_TRACKS = ["RSTR", "QENB", "RLOW", "PUOFF", "RSTG", "RSTS", "RST_H", "QENB_H"]

# rows: name, kind, w, l, nf, gate net, drain net, source net ('VSS'/'VDDH'/'VDD' go to a rail;
# None: joined by hand below), x of the diffusion's left edge, gate via (0: on the first stripe's
# line, 1: on the last one's, else: that far right of the diffusion's left edge). Pairs
# that share gate and drain (inverters) stand on one x so that their drops are one.
X0 = 14600               # first thick pfet; the thin n-well ends at 9240
PROW = [
    ("XLRP", TP, 2, 0.25, 2, "DBL", "RLOW", "VDD", 0, 0),
    ("XLK", TP, 0.42, 0.5, 1, "RLOW", "DBL", "VDD", 1870, 0),
    ("XLI", TP, 0.42, 0.25, 1, "RSTR", "DBL", "VDD", 3450, 0),
    ("XO3P", TP, 2, 0.25, 2, "PO1", "PUOFF", "VDD", 4780, 0),
    ("XOK", TP, 0.42, 0.5, 1, "PUOFF", "PO1", "VDD", 6650, 0),
    ("XOI", TP, 0.42, 0.25, 1, "QENB", "PO1", "VDD", 8230, 0),
    ("XA2P", HP, 12, 0.5, 2, "SAB", "ALLOW", "VDDH", X0, 0),
    ("XA1P", HP, 1, 0.5, 2, "SA", "SAB", "VDDH", X0 + 2370, 0),
    ("XAU", HP, 4, 0.5, 2, "R1B", "SA", "VDDH", X0 + 4740, 0),
    ("XRBP", HP, 2, 0.5, 2, "R1", "R1B", "VDDH", X0 + 7110, 0),
    ("XDBP", HP, 2, 0.5, 2, "RSTG", "DB", "VDDH", X0 + 9480, 0),
    ("XDLP", HP, 4, 0.5, 2, "DB", "DLY", "VDDH", X0 + 11850, 0),
    ("XSSP1", HP, 48, 0.5, 6, "DLY", None, "VDDH", X0 + 14220, 0),
    ("XSSP2", HP, 48, 0.5, 6, "R1", "RSTS", None, X0 + 19750, 0),
    ("XRGP", HP, 6, 0.5, 2, "R1", "RSTG", "VDDH", X0 + 25280, 0),
    ("XR1PA", HP, 12, 0.5, 2, "RST_H", "R1", "VDDH", X0 + 27650, 0),
    ("XR1PB", HP, 4, 0.5, 2, "A2", "R1", "VDDH", X0 + 30020, 0),
    ("XR1PC", HP, 4, 0.5, 2, "SNB", "R1", "VDDH", X0 + 32390, 0),
    ("XSBP", HP, 2, 0.5, 2, "SN", "SNB", "VDDH", X0 + 34760, 0),
    ("XI1P", HP, 6, 0.5, 2, "QENB_H", "A1", "VDDH", X0 + 37130, 0),
    ("XI2P", HP, 4, 0.5, 2, "A1", "A2", "VDDH", X0 + 39500, 0),
    ("XI3P", HP, 32, 0.5, 4, "A2", "WANT", "VDDH", X0 + 41870, 0),
    ("XG1P", HP, 32, 0.5, 4, "WANT", "PUG", "VDDH", X0 + 45820, 0),
    ("XG2P", HP, 4, 0.5, 2, "ALLOW", "PUG", "VDDH", X0 + 49770, 0),
    ("XSR", HP, 8, 0.5, 2, "PUG", "SN", "VDDH", X0 + 52140, 0),
    ("XPU", HP, 200, 0.5, 20, "PUG", None, "VDDH", X0 + 54510, 0),
]
NROW = [
    ("XLRN", TN, 1, 0.15, 1, "DBL", "RLOW", "VSS", 100, 45),
    ("XO3N", TN, 1, 0.15, 1, "PO1", "PUOFF", "VSS", 4880, 45),
    ("XLD", HN, 2, 0.5, 2, "VDD", "DB", None, 10000, 0),
    ("XO1", HN, 2, 0.5, 2, "VDD", "SN", None, 12370, 0),
    ("XA2N", HN, 4, 0.5, 2, "SAB", "ALLOW", "VSS", X0, 0),
    ("XA1N", HN, 3, 0.5, 2, "SA", "SAB", "VSS", X0 + 2370, 0),
    ("XAR", HN, 6, 0.5, 2, "RSTG", "SA", "VSS", X0 + 4740, 1),
    ("XRBN", HN, 1, 0.5, 2, "R1", "R1B", "VSS", X0 + 7110, 0),
    ("XDBN", HN, 2, 0.5, 2, "RSTG", "DB", "VSS", X0 + 9480, 0),
    ("XDLN", HN, 2, 0.5, 2, "DB", "DLY", "VSS", X0 + 11850, 0),
    ("XSSN2", HN, 16, 0.5, 2, "DLY", "RSTS", "VSS", X0 + 14220, 0),
    ("XAR2", HN, 6, 0.5, 2, "RSTS", "SA", "VSS", X0 + 16590, 0),
    ("XSSN1", HN, 16, 0.5, 2, "R1", "RSTS", "VSS", X0 + 19750, 0),
    ("XRGN", HN, 6, 0.5, 2, "R1", "RSTG", "VSS", X0 + 25280, 0),
    ("XR1NC", HN, 4, 0.5, 1, "RST_H", None, "VSS", X0 + 27650, 0),
    ("XR1NB", HN, 4, 0.5, 1, "A2", None, None, X0 + 30020, 0),
    ("XR1NA", HN, 4, 0.5, 1, "SNB", "R1", None, X0 + 32390, 0),
    ("XSBN", HN, 1, 0.5, 2, "SN", "SNB", "VSS", X0 + 34760, 0),
    ("XI1N", HN, 2, 0.5, 2, "QENB_H", "A1", "VSS", X0 + 37130, 0),
    ("XI2N", HN, 8, 0.5, 2, "A1", "A2", "VSS", X0 + 39500, 0),
    ("XI3N", HN, 12, 0.5, 2, "A2", "WANT", "VSS", X0 + 41870, 0),
    ("XG1N", HN, 48, 0.5, 6, "WANT", "PUG", None, X0 + 45820, 0),
    ("XG2N", HN, 48, 0.5, 6, "ALLOW", None, "VSS", X0 + 51350, 0),
    ("XSD", HN, 1, 0.5, 2, "A2", "SN", "VSS", X0 + 56880, 0),
    ("XSK", HN, 2, 0.5, 2, "PUG", "SN", "VSS", X0 + 59250, 0),
]


def mid(r):
    return (r[0] + r[2]) // 2, (r[1] + r[3]) // 2


def width(l, nf):
    return nf * g5(l * 1000) + (nf + 1) * SD


def track_y(net):
    return YT0 + PITCH * TRACK[net]


def draw_lq_driver(ly):
    c = Cell(ly, "lq_driver")
    dev, drops = {}, []

    def drop(net, x, y):
        """met2 from (x, y), where a via1 sits, to the net's track, and a via2 there. The via1's
        met1 pad is wide and low (it sits on a gate bar or a stripe next to one)."""
        c.rect(VIA1, x - 75, y - 75, x + 75, y + 75)
        c.rect(M1, x - 160, y - 130, x + 160, y + 130)
        c.rect(M2, x - 130, y - 160, x + 130, y + 160)
        yt = track_y(net)
        c.rect(M2, x - 130, min(y, yt) - 160, x + 130, max(y, yt) + 160)
        via2_at(c, x, yt)
        drops.append((net, x, min(y, yt), max(y, yt)))

    # ---- place the rows -------------------------------------------------------------------
    for row, ptype in ((PROW, True), (NROW, False)):
        for (name, kind, w, l, nf, gn, dn, sn, x, gright) in row:
            wf = g5(w * 1000 / nf)
            if ptype:
                d = mos(c, x, YPB, kind, w, l, nf, gate="bottom", well=False)
                yd = YPB + min(250, wf // 2)            # drain via, next to the channel
            else:
                d = mos(c, x, YNT - wf, kind, w, l, nf, gate="top")
                yd = YNT - min(250, wf // 2)
            d.update(x=x, wf=wf, yd=yd, kind=kind, nf=nf, g_net=gn, d_net=dn, s_net=sn, p=ptype)
            dev[name] = d
            # gate: met1 bar run to the first (or last) stripe's line, via1 there
            g = d["g"]
            xr = x + width(l, nf)
            if gright not in (0, 1):
                c.rect(M1, x + gright - 130, g[1], g[2], g[3])
                drop(gn, x + gright, mid(g)[1])
            elif gright:
                c.rect(M1, g[0], g[1], xr - 15, g[3])
                drop(gn, xr - SD // 2, mid(g)[1])
            else:
                c.rect(M1, x + 15, g[1], g[2], g[3])
                drop(gn, x + SD // 2, mid(g)[1])
            # drains: strap next to the channel, drop from the first
            dst = d["sd"][1::2]
            if dn is not None:
                for s in dst:
                    via1_at(c, mid(s)[0], yd)
                if len(dst) > 1:
                    c.rect(M2, mid(dst[0])[0] - 130, yd - 160, mid(dst[-1])[0] + 130, yd + 160)
                drop(dn, mid(dst[0])[0], yd)
    xend_p = dev["XPU"]["x"] + width(0.5, 20)
    xend_n = dev["XSK"]["x"] + width(0.5, 2)
    xend = max(xend_p, xend_n)
    xth = dev["XA2P"]["x"] - 600           # thick region starts (pfet row)
    xthn = dev["XLD"]["x"] - 700           # thick region starts (nfet row)

    # ---- rails, wells, implants ------------------------------------------------------------
    ybot = YNT - 8000                       # deepest nfet diffusion
    ytop = YPB + 10000                      # highest pfet diffusion (XPU)
    # VSS: substrate taps (thin under the thin nfets, thick under the rest), one met1 rail
    tap(c, 0, ybot - 1010, dev["XO3N"]["x"] + width(0.15, 1), ybot - 600)
    c.rect(NSDM, -IMP, YNT - 1000 - IMP, dev["XO3N"]["x"] + width(0.15, 1) + IMP, YNT + IMP)
    tap(c, xthn + 400, ybot - 1010, xend_n, ybot - 600, thick=True)
    c.rect(M1, 0, ybot - 1200, xend, ybot - 410)
    # VDDH: n tap along the thick pfets, met1 rail
    tap(c, xth + 330, ytop + 400, xend_p, ytop + 810, ntype=True, thick=True)
    c.rect(M1, xth + 330, ytop + 210, xend_p, ytop + 1000)
    c.rect(NWELL, xth, YPB - 330, xend_p + 330, ytop + 810 + 330)
    c.rect(HVI, xth, YPB - 330, xend_p + 330, ytop + 810 + 330)
    c.rect(PSDM, dev["XA2P"]["x"] - IMP, YPB - IMP, xend_p + IMP, ytop + IMP)
    # thick nfets: one hvntm, one nsdm, one hvi down to the tap
    c.rect(HVNTM, xthn + 515, ybot - 185, xend_n + 185, YNT + 185)
    c.rect(NSDM, xthn + 575, ybot - IMP, xend_n + IMP, YNT + IMP)
    c.rect(HVI, xthn + 220, ybot - 1200, xend_n + 400, YNT + 700)
    # VDD: the thin pfets' n-well and tap, a drop from the tap to the VDD track
    ytp = YPB + 2000                        # highest thin pfet diffusion
    xt1 = dev["XOI"]["x"] + width(0.25, 1)
    tap(c, -900, ytp + 400, xt1, ytp + 810, ntype=True)
    c.rect(NWELL, -900 - 180, YPB - 180, xt1 + 180, ytp + 810 + 180)
    c.rect(PSDM, -IMP, YPB - IMP, xt1 + IMP, ytp + IMP)
    via1_at(c, -700, ytp + 605)
    c.rect(M2, -830, track_y("VDD") - 160, -570, ytp + 605 + 160)
    via2_at(c, -700, track_y("VDD"))
    drops.append(("VDD", -700, track_y("VDD"), ytp + 605))
    vdd_rail = (-900, ytp + 490, xt1, ytp + 720)

    # ---- sources to the rails ------------------------------------------------------------
    for name, d in dev.items():
        if d["s_net"] in ("VSS", "VDDH", "VDD"):
            for s in d["sd"][0::2]:
                if d["p"]:
                    top = ytp + 720 if d["s_net"] == "VDD" else ytop + 1000
                    c.rect(M1, s[0], s[1], s[2], top)
                else:
                    c.rect(M1, s[0], ybot - 800, s[2], s[3])

    # rails doubled in met2 (the pull-up's and the NAND's currents), a via1 every 2 um
    for (x0, x1, y0, y1) in ((xth + 330, xend_p, ytop + 210, ytop + 1000),
                             (0, xend, ybot - 1200, ybot - 410)):
        c.rect(M2, x0, y0, x1, y1)
        for xv in range(x0 + 400, x1 - 300, 2000):
            for yv in (y0 + 230, y1 - 230):
                via1_at(c, xv, yv)

    # ---- local nets ------------------------------------------------------------------------
    def far_strap(stripes, y):
        for s in stripes:
            via1_at(c, mid(s)[0], y)
        c.rect(M2, mid(stripes[0])[0] - 130, y - 160, mid(stripes[-1])[0] + 130, y + 160)

    # ss1: XSSP1's drains and XSSP2's sources, far from the channel
    far_strap(dev["XSSP1"]["sd"][1::2] + dev["XSSP2"]["sd"][0::2], YPB + 7500)
    # GX: XG1N's sources and XG2N's drains
    far_strap(dev["XG1N"]["sd"][0::2] + dev["XG2N"]["sd"][1::2], YNT - 7500)
    # RX2, RX1: the NAND3's series nfets, neighbours joined by met1
    for a, b in (("XR1NC", "XR1NB"), ("XR1NB", "XR1NA")):
        sa, sb = dev[a]["sd"][1], dev[b]["sd"][0]
        c.rect(M1, sa[0], YNT - 2400, sb[2], YNT - 1600)
    # DBL and PO1: the level-downs' pass nfets, sources joined far side, dropped from the right
    for name, net in (("XLD", "DBL"), ("XO1", "PO1")):
        ss = dev[name]["sd"][0::2]
        far_strap(ss, YNT - 750)
        drop(net, mid(ss[-1])[0], YNT - 750)
    # ANODE: met2 on each XPU drain stripe, a met3 plate over them
    pu = dev["XPU"]
    for s in pu["sd"][1::2]:
        xs = mid(s)[0]
        for k in range(9):
            via1_at(c, xs, YPB + 1000 + 1000 * k)
        c.rect(M2, xs - 130, YPB + 700, xs + 130, YPB + 9300)
        for k in range(4):
            via2_at(c, xs, YPB + 1500 + 2000 * k)
    pd = pu["sd"][1::2]
    c.rect(M3, mid(pd[0])[0] - 185, YPB + 1200, mid(pd[-1])[0] + 185, YPB + 7800)

    # ---- tracks ----------------------------------------------------------------------------
    spans = {}
    for (net, x, y0, y1) in drops:
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    for net, (a, b) in spans.items():
        yt = track_y(net)
        if b - a < 500:                     # a one-drop net: m3 area >= 0.24 um2
            a, b = (a + b) // 2 - 400, (a + b) // 2 + 400
        c.rect(M3, a - 185, yt - 150, b + 185, yt + 150)
    # checks: met2 drops of two nets too close, and two nets' spans on one track
    for i, (n1, x1, a1, b1) in enumerate(drops):
        for (n2, x2, a2, b2) in drops[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 455 and a1 < b2 + 360 and a2 < b1 + 360:
                sys.exit("drop clash: %s at %d and %s at %d" % (n1, x1, n2, x2))
    byt = {}
    for net, (a, b) in spans.items():
        byt.setdefault(TRACK[net], []).append((a, b, net))
    for t, lst in sorted(byt.items()):
        lst.sort()
        for (a1, b1, n1), (a2, b2, n2) in zip(lst, lst[1:]):
            if a2 - b1 < 700:
                sys.exit("lq_driver.py: track %d clash: %s and %s" % (t, n1, n2))
    if os.environ.get("SPANS"):
        for net, (a, b) in sorted(spans.items(), key=lambda kv: kv[1]):
            print("%-7s %6d %6d  track %d" % (net, a, b, TRACK[net]))

    # ---- ports -------------------------------------------------------------------------
    for net in PORT_TRACKS:
        a, b = spans[net]
        c.label(M3, (a + b) // 2, track_y(net), net)
    c.label(M3, mid(pd[4])[0], YPB + 4500, "ANODE")
    c.label(M1, xend // 2, ybot - 800, "VSS")
    c.label(M1, (xth + xend_p) // 2, ytop + 600, "VDDH")
    c.label(M1, mid(vdd_rail)[0], mid(vdd_rail)[1], "VDD")
    return c
