"""lq_oneshot drawn: the reset one-shot's latch, clear gate and its two RC timers.

Drawn by `make layout` (layout/channel.py), which writes build/gds/lq_oneshot.gds.

One double row: pfets on top (gate bars down, sources up to the VDD n-tap rail), nfets below
(gate bars up, sources down to the VSS substrate-tap rail), and between them a channel of met3
tracks, one net a track. A device's gate drops in met2 from a via1 on its gate bar (on the line of
its first stripe when that stripe is on the rail, else just right of the diffusion); each stripe
not on a rail drops in met2 from a via1 next to the channel. A column holds a pfet over an nfet of
the same gate where their drops stay apart (the nets that only pfets reach, stack nodes, have the
top tracks); nets whose spans are apart share a track. The timer resistors stand upright beside
the rows (XRT left, XRQ right), each lower head on its own track, the upper head down beside it
in met2. The MIM caps stand by the columns of their nets: those of pfet stack nodes above the
VDD rail (bottom plates on a met2 bar to the VSS line left of the rows), the others under the VSS
rail (bottom plates straight up to it); each top plate drops in met4 from a strip of via3s to
its track.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)

P, N = "pfet_01v8", "nfet_01v8"
# devices: name -> (kind, w, l, first stripe's net, second's, gate)
DEV = {
    "XMLAP1": (P, 2, 0.25, "VDD", "la1", "TRIP"),
    "XMLAP2": (P, 2, 0.25, "la1", "RSTN", "RSTI"),
    "XMLAN1": (N, 0.75, 0.15, "VSS", "RSTN", "TRIP"),
    "XMLAN2": (N, 1, 0.15, "VSS", "RSTN", "RSTI"),
    "XMLBP1": (P, 2, 0.25, "VDD", "lb1", "CLR"),
    "XMLBP2": (P, 2, 0.25, "lb1", "RSTI", "RSTN"),
    "XMLBN1": (N, 1, 0.15, "VSS", "RSTI", "CLR"),
    "XMLBN2": (N, 2, 0.15, "VSS", "RSTI", "RSTN"),
    "XMCLP0": (P, 2, 0.25, "VDD", "cl0", "TMX"),
    "XMCLP1": (P, 2, 0.25, "cl0", "cl1", "QLD"),
    "XMCLP2": (P, 2, 0.25, "cl1", "cl2", "ABORT"),
    "XMCLP3": (P, 2, 0.25, "cl2", "CLRB", "PDW"),
    "XMCLN1": (N, 1, 0.15, "VSS", "CLRB", "QLD"),
    "XMCLN2": (N, 1, 0.15, "VSS", "CLRB", "TMX"),
    "XMCLN3": (N, 1.5, 0.15, "VSS", "CLRB", "PDW"),
    "XMCLN4": (N, 1, 0.15, "VSS", "CLRB", "ABORT"),
    "XMCIP": (P, 0.5, 0.25, "VDD", "CLR", "CLRB"),
    "XMCIN": (N, 1, 0.15, "VSS", "CLR", "CLRB"),
    "XMRIP": (P, 2, 0.25, "VDD", "RSTB", "RSTI"),
    "XMRIN": (N, 1, 0.15, "VSS", "RSTB", "RSTI"),
    "XMROP": (P, 2, 0.25, "VDD", "RST", "RSTB"),
    "XMRON": (N, 2, 0.15, "VSS", "RST", "RSTB"),
    "XMQAP1": (P, 2, 0.25, "VDD", "qa1", "RSTB"),
    "XMQAP2": (P, 2, 0.25, "qa1", "QLA", "Q"),
    "XMQAK": (N, 1, 0.15, "VSS", "qa1", "RSTB"),
    "XMQAN1": (N, 1, 0.15, "VSS", "QLA", "Q"),
    "XMQAN2": (N, 0.5, 0.15, "VSS", "QLA", "RSTB"),
    "XMQBP": (P, 0.5, 0.25, "VDD", "QLAB", "QLA"),
    "XMQBN": (N, 0.5, 0.15, "VSS", "QLAB", "QLA"),
    "XMQD": (N, 1, 0.15, "VSS", "QN", "QLAB"),
    "XMQCP": (P, 1, 0.25, "VDD", "QLDB", "QN"),
    "XMQCN": (N, 0.5, 0.15, "VSS", "QLDB", "QN"),
    "XMQEP": (P, 0.5, 0.25, "VDD", "QLD", "QLDB"),
    "XMQEN": (N, 1, 0.15, "VSS", "QLD", "QLDB"),
    "XMTAP": (P, 1, 0.25, "VDD", "TMA", "RSTB"),
    "XMTAN": (N, 0.5, 0.15, "VSS", "TMA", "RSTB"),
    "XMTD": (N, 1, 0.15, "VSS", "TN", "RSTB"),
    "XMTCP": (P, 0.5, 0.25, "VDD", "TMXB", "TN"),
    "XMTCN": (N, 0.5, 0.15, "VSS", "TMXB", "TN"),
    "XMTEP": (P, 0.5, 0.25, "VDD", "TMX", "TMXB"),
    "XMTEN": (N, 1, 0.15, "VSS", "TMX", "TMXB"),
}
# columns left to right: (pfet, nfet), either may be None. The clear's path in a line: the TMX
# timer, the clear gate, its inverter, the latch, RSTB and RST; then the QLD timer (PDW, the
# clear's power-down input, comes from lq_holdoff). XRT stands left of the rows, XRQ right of them.
COLS = [
    ("XMTAP", "XMTAN"), (None, "XMTD"), ("XMTCP", "XMTCN"), ("XMTEP", "XMTEN"),
    ("XMCLP2", "XMCLN4"), ("XMCLP1", "XMCLN1"), ("XMCLP0", "XMCLN2"), ("XMCLP3", "XMCLN3"),
    ("XMCIP", "XMCIN"), ("XMLBP1", "XMLBN1"), ("XMLBP2", "XMLBN2"), ("XMLAP2", "XMLAN2"),
    ("XMLAP1", "XMLAN1"), ("XMRIP", "XMRIN"), ("XMROP", "XMRON"),
    ("XMQAP1", "XMQAK"), ("XMQAP2", "XMQAN1"), (None, "XMQAN2"), ("XMQBP", "XMQBN"),
    (None, "XMQD"), ("XMQCP", "XMQCN"), ("XMQEP", "XMQEN"),
]
# MIM caps: name, side um, top plate net, the column it stands by (None: left of the rows, under
# XRT), above the pfets (True; the bottom plate drops in met4 to the VSS track) or below the
# nfets (the bottom plate up to the VSS rail); each row in the order of its columns
CAPS = [("XCC1", 4, "cl0", 4, True), ("XCLB", 4, "lb1", 9, True), ("XCQA", 3, "qa1", 15, True),
        ("XCT", 9.15, "TN", None, False), ("XCCB", 4, "CLRB", 6, False),
        ("XCRN", 4, "RSTN", 11, False), ("XCQB", 3, "QLAB", 18, False),
        ("XCQ", 4.5, "QN", 19, False)]
RES = [("XRQ", 0.35, 19, "QLA", "QN")]          # right of the rows
RES_L = [("XRT", 0.35, 49, "TMA", "TN")]        # left of the rows
# channel tracks, 0 next to the nfets, and the nets on each (hand-packed from the x spans that
# SPANS=1 prints, 0.7 um apart on a track); the nets that only pfets reach on the top ones, so
# that a pfet's drop and the nfet's under it never meet. DR14 (stress bench): TMX and QLA beside
# static nets (TMX beside CLRB drew TMX to -0.18 V at an abort; QLA's fall beside QLD, and RSTB's
# rise beside QLD, kicked the weakly held QLD by 0.08-0.10 V), QLD between cl1 and cl0
TRACK_NETS = [["VSS"], ["TN", "ABORT", "PDW"],
              ["TMA", "TMXB", "CLRB", "RSTI", "RST", "Q", "QLAB", "QLDB"],
              ["RSTB", "QN"], ["cl2"], ["CLR", "RSTN"], ["TMX", "TRIP", "QLA"],
              ["cl1", "lb1", "la1", "qa1"], ["QLD"], ["cl0"]]
TRACK = {n: k for k, nets in enumerate(TRACK_NETS) for n in nets}
PORTS = ["TRIP", "Q", "ABORT", "PDW", "RST", "RSTB"]

# gate drops set further right of the drain than the usual 0.3 um: the latch's cross-coupled pair,
# whose gate drops ran beside the other side's drain drops (RSTI-RSTN 2.9 fF extracted; RSTN's
# fall at set drew RSTI to -0.12 V, DR14, stress bench, ss_rclow)
GATE_OFF = {"XMLBP2": 1000, "XMLAP2": 1000}
# and the pair's nfets' gate drops set left of their source stripe's centre, away from the drain's
GATE_LEFT = {"XMLBN2": 200, "XMLAN2": 200}

YNT = 0                 # nfet diffusion tops
YT0, PITCH = 1100, 700  # first track, track pitch
GAP = 450               # diffusion to diffusion between columns
VSS_X = -1500           # the VSS line left of the rows


def draw_rows(c, dev, cols, tracks, x0=0, gate_off=None, gate_left=None):
    """Place the columns from x0 and wire them to the tracks; returns (drops, x_end, y of
    tracks, YPB, ybot, ytop). drops: (net, x, y0, y1, kind) with kind 'm2' (a met2 drop)."""
    ty = {n: YT0 + PITCH * k for n, k in tracks.items()}
    ypb = max(ty.values()) + 1100
    drops = []

    def drop(net, x, y, pad=False):
        c.rect(VIA1, x - 75, y - 75, x + 75, y + 75)
        c.rect(M1, x - 160, y - 130, x + 160, y + 130) if pad else c.rect(
            M1, x - 130, y - 160, x + 130, y + 160)
        c.rect(M2, x - 130, y - 160, x + 130, y + 160)
        yt = ty[net]
        c.rect(M2, x - 130, min(y, yt), x + 130, max(y, yt))
        drops.append((net, x, min(y, yt), max(y, yt)))

    placed, colx = {}, []
    x = x0
    for col in cols:
        xr_max = x
        for name, ptype in zip(col, (True, False)):
            if name is None:
                continue
            kind, w, l, sn, dn, gn = dev[name]
            wf = g5(w * 1000)
            if ptype:
                d = mos(c, x, ypb, kind, w, l, 1, gate="bottom", well=False)
                yd = ypb + min(250, wf // 2)
            else:
                d = mos(c, x, YNT - wf, kind, w, l, 1, gate="top")
                yd = YNT - min(250, wf // 2)
            xr = x + g5(l * 1000) + 2 * SD
            rail = "VDD" if ptype else "VSS"
            for s, net in zip(d["sd"], (sn, dn)):
                if net == rail:
                    continue
                drop(net, (s[0] + s[2]) // 2, yd)
            g = d["g"]
            gy = (g[1] + g[3]) // 2
            if sn == rail:
                gx = x + SD // 2 - (gate_left or {}).get(name, 0)
                c.rect(M1, min(x + 15, gx - 160), g[1], g[2], g[3])
                drop(gn, gx, gy, pad=True)
                xe = xr
            else:
                off = (gate_off or {}).get(name, 300)
                c.rect(M1, g[0], g[1], xr + off + 160, g[3])
                drop(gn, xr + off, gy, pad=True)
                xe = xr + off
            d.update(p=ptype, wf=wf, rail=rail, sn=sn)
            placed[name] = d
            xr_max = max(xr_max, xe)
        colx.append(x)
        x = xr_max + GAP
    return placed, drops, x - GAP, ty, ypb, colx


def rails(c, placed, x0, x1, ypb, x1s=None):
    """Substrate tap rail under the nfets, n-well and n-tap rail over the pfets; rail stripes
    run to them in met1. Returns (VSS rail, VDD rail, ybot, ytop)."""
    ybot = min(d["box"][1] + IMP for d in placed.values() if not d["p"])
    ytop = max(d["box"][3] - IMP for d in placed.values() if d["p"])
    tap(c, x0 - 900, ybot - 1010, x1 + 300, ybot - 600)
    vss = c.rect(M1, min(x0 - 900, VSS_X - 300), ybot - 1200, max(x1 + 300, x1s or 0), ybot - 410)
    c.rect(NSDM, x0 - IMP, ybot - IMP, x1 + IMP, YNT + IMP)
    tap(c, x0 - 300, ytop + 400, x1 + 300, ytop + 810, ntype=True)
    vdd = c.rect(M1, x0 - 300, ytop + 210, x1 + 300, ytop + 1000)
    c.rect(NWELL, x0 - 480, ypb - 180, x1 + 480, ytop + 810 + 180)
    c.rect(PSDM, x0 - IMP, ypb - IMP, x1 + IMP, ytop + IMP)
    for d in placed.values():
        s = d["sd"][0]
        if d["sn"] == d["rail"]:
            if d["p"]:
                c.rect(M1, s[0], s[1], s[2], ytop + 600)
            else:
                c.rect(M1, s[0], ybot - 800, s[2], s[3])
    return vss, vdd, ybot, ytop






def mim_strip(c, x, y, w, l, top_edge):
    """cap_mim_m3_1 of w x l um as channel.py's mim (met3 bottom plate with a tongue to the
    right, via2s down to a met2 pad), but its top plate reached by one 0.6 um met4 strip with a
    row of via3s along the capm's edge next to the rows (top_edge: the upper one): a full met4
    plate over the capm adds about 0.06 fF/um2 of met4 to met3 in Magic's extraction (found on
    lq_holdoff's caps). Returns (met4 strip, met2 pad)."""
    wn, ln = g5(w * 1000), g5(l * 1000)
    c.rect(CAPM, x, y, x + wn, y + ln)
    c.rect(M3, x - 140, y - 140, x + wn + 1600, y + ln + 140)
    ys = y + ln - 800 if top_edge else y + 600
    for vx in cuts(99, wn, 200, 200, 200):
        c.rect(VIA3, x + vx, ys, x + vx + 200, ys + 200)
    top = c.rect(M4, x, ys - 200, x + wn, ys + 400)
    tx = x + wn + 800
    for vy in cuts(99, ln, 200, 200, 200):
        c.rect(VIA2, tx + 100, y + vy, tx + 300, y + vy + 200)
    bot = c.rect(M2, tx + 40, y, tx + 360, y + ln)
    return top, bot


def caps_row(c, caps, colx, yc, ty, pins, above):
    """MIM caps in a row, each from its column's x (or right of the last): above the pfets
    (capm bottom at yc; the top plate drops in met4 to its track, the bottom plate's met2 pad
    to a met2 bar under the caps that runs left to the VSS line at VSS_X) or below
    the nfets (capm top at yc; top plate up in met4, the bottom plate's met2 pad up to the VSS
    rail at yc + 1900). Returns the x after the last."""
    x = -10 ** 9
    for (name, wc, top, col, up) in caps:
        if up != above:
            continue
        wn = g5(wc * 1000)
        x = max(x, -10500 if col is None else colx[col])
        y = yc if above else yc - wn
        t, b = mim_strip(c, x, y, wc, wc, not above)
        px = x + wn // 2
        if above:
            c.rect(M4, px - 200, ty[top] - 200, px + 200, t[1] + 200)
        else:
            c.rect(M4, px - 200, t[3] - 200, px + 200, ty[top] + 200)
        via3_pin(c, px, ty[top])
        pins.append((top, px))
        if above:
            c.rect(M2, b[0], yc - 860, b[2], b[3])
            c.rect(M2, VSS_X - 130, yc - 860, b[2], yc - 540)
        else:
            mx = (b[0] + b[2]) // 2
            c.rect(M2, b[0], b[1], b[2], yc + 1900)
            via1_at(c, mx, yc + 1900)
        x += wn + 1600 + 1340 + 200          # capm to unrelated met3 >= 1.34
    return x


def res_col(c, res, x, ty, pins):
    """Upright res_high_po strips from x, 3.5 um apart: lower head on its track, upper head
    down beside the strip in met2 to its track."""
    for (name, w, l, lo, hi) in res:
        hb, ht = res_hpo(c, x, ty[lo] + 1080, w, l)
        cx = (hb[0] + hb[2]) // 2
        via1_at(c, cx, ty[lo])
        via2_pin(c, cx, ty[lo])
        pins.append((lo, cx))
        xh = x + 1300
        cy = (ht[1] + ht[3]) // 2
        via1_at(c, cx, cy)
        c.rect(M2, cx - 130, cy - 160, xh + 130, cy + 160)
        c.rect(M2, xh - 130, ty[hi], xh + 130, cy + 160)
        via2_pin(c, xh, ty[hi])
        pins.append((hi, xh))
        x += 3500
    return x


def tracks_and_checks(c, drops, pins, ty):
    """met3 tracks over every pin of their net; via2 at each met2 drop; stops on a clash."""
    xs = {}
    for (net, x, y0, y1) in drops:
        if all(abs(x - x2) >= 500 for x2 in xs.get(net, [])):    # one via2 for merged drops
            via2_pin(c, x, ty[net])
        xs.setdefault(net, []).append(x)
    for (net, x) in pins:
        xs.setdefault(net, []).append(x)
    span = {}
    for net, lst in xs.items():
        a, b = min(lst), max(lst)
        if b - a < 500:
            a, b = (a + b) // 2 - 400, (a + b) // 2 + 400
        c.rect(M3, a - 200, ty[net] - 200, b + 200, ty[net] + 200)
        span[net] = (a, b)
    if os.environ.get("SPANS"):
        for net, (a, b) in sorted(span.items(), key=lambda kv: kv[1]):
            print("%-6s %7d %7d" % (net, a, b))
    for n1, (a1, b1) in span.items():
        for n2, (a2, b2) in span.items():
            if n1 < n2 and ty[n1] == ty[n2] and a1 < b2 + 700 and a2 < b1 + 700:
                sys.exit("lq_oneshot.py: track clash: %s and %s" % (n1, n2))
    for i, (n1, x1, a1, b1) in enumerate(drops):
        for (n2, x2, a2, b2) in drops[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 420 and a1 < b2 + 500 and a2 < b1 + 500:
                sys.exit("drop clash: %s at %d and %s at %d" % (n1, x1, n2, x2))
    return span


def rows_caps_rails(c, dev, cols, tracks, caps, **kw):
    """The double row (draw_rows, with its keywords), its MIM caps above and below, the rails,
    and the VSS line left of the rows from the upper caps' bar down to the rail. Returns
    (placed, drops, xend, ty, colx, pins, vss, vdd, ybot)."""
    placed, drops, xend, ty, ypb, colx = draw_rows(c, dev, cols, tracks, **kw)
    ybot = min(d["box"][1] + IMP for d in placed.values() if not d["p"])
    ytop = max(d["box"][3] - IMP for d in placed.values() if d["p"])
    pins = []
    caps_row(c, caps, colx, ytop + 3000, ty, pins, True)
    xc = caps_row(c, caps, colx, ybot - 2700, ty, pins, False)
    vss, vdd, ybot, ytop = rails(c, placed, 0, xend, ypb, xc - 1700)
    via1_at(c, VSS_X, ybot - 800)
    c.rect(M2, VSS_X - 130, ybot - 800, VSS_X + 130, ytop + 2300)
    return placed, drops, xend, ty, colx, pins, vss, vdd, ybot


def draw_lq_oneshot(ly):
    c = Cell(ly, "lq_oneshot")
    placed, drops, xend, ty, colx, pins, vss, vdd, ybot = rows_caps_rails(
        c, DEV, COLS, TRACK, CAPS, gate_off=GATE_OFF, gate_left=GATE_LEFT)
    # the VSS line on its track
    drops.append(("VSS", VSS_X, ybot - 800, ty["VSS"]))
    res_col(c, RES, xend + 1500, ty, pins)
    res_col(c, RES_L, -5000, ty, pins)
    span = tracks_and_checks(c, drops, pins, ty)
    for net in PORTS:
        c.label(M3, span[net][1], ty[net], net)
    c.label(M1, (vss[0] + vss[2]) // 2, (vss[1] + vss[3]) // 2, "VSS")
    c.label(M1, (vdd[0] + vdd[2]) // 2, (vdd[1] + vdd[3]) // 2, "VDD")
    return c
