"""lq_channel drawn: one Lecquen channel, the leaf blocks placed and wired (cells/lq_channel.spice).

Drawn by `make layout` (layout/channel.py), which writes build/gds/lq_channel.gds with the leaves'
cells in its tree. Each leaf is drawn by its own draw function into the same layout (each is one
flat cell of its own name) and placed by explicit coordinates; every top-level wire is a straight
line or a jog at coordinates chosen here. Route ends are read from the leaves' port labels (or
are points on the labelled track), so a leaf that moves a port moves its route end with it.

Floor plan (x to the right, y up; leaf origins in um):
  - bottom row, the 3.3 V part: lq_driver at (0, 0), its pull-up and ANODE plate at its right
    end; lq_reset at (89.35, 14.7), mirrored top to bottom, beside the pull-up, so that the two
    anode plates stand side by side and the reset's gates face down to the driver's RSTS and
    RSTG tracks, which reach them in met4 under the anode plates (y 1.0 and -0.5, 1.1 um apart).
    The level shifters over the driver's middle, XLSR at (38.9, 21) and XLSQ at (53.1, 21), each
    output (OUTB) dropping in met4 to its driver input (RST_H at x 42.4, QENB_H at x 51.9): the
    3.3 V gate nets never leave the 3.3 V part.
  - the guard ring around the 3.3 V part: a p+ substrate-tap ring to VSS (joined to the
    driver's VSS rail at both ends) and, 1 um outside it, an n-well ring 1.5 um wide with its n+
    tap to VDDH. lq_comparator at (111.35, 14) stands outside both, right of the reset, so that
    the driver's and the reset's currents return inside the rings.
  - ANODE in met4: one plate over the driver's and the reset's anode plates (via3 on a 0.4 um
    grid), 6.6 um high and 32 um long, then a bar 4.5 um wide and 25 um long to the comparator,
    entering it from below, 2 um wide, at x 12.8 - 14.8 of the comparator (its MIM caps fill its
    left side: the anode crosses no cap, and passes 2.9 um from VREF's via); a 6 um stub from the
    bar down to the bottom edge, the pad side, where ANODE is labelled.
  - the channels (DR14, no 1.8 V device over VDD + 100 mV: a net's coupling to a switching
    neighbour kicks it past the rail). Each is a column of slots 0.8 um apart, met3 0.4 um wide,
    with a VSS shield in every other slot: no two signal tracks are side by side. The shields run
    the channel's whole length and end on a met4 comb at x -42.8 with via4s onto the met5 VSS
    trunk. Related nets (RSTR/RSTRB, QEN/QENB, PUOFF/RLOW, RST/ABORT/RSTB) are three or more
    slots apart; Q has an empty slot on each side, between it and its shields. Every vertical is
    met4. Drops of different nets are moved apart along the leaves' port tracks (RSTR's and
    RSTRB's 3 um, QEN's and QENB's 5.4 um, Q's and RSTB's into lq_holdoff 6.9 um, the oneshot's
    rises 7 um or more), with a VSS line in met4, hung from a channel's shield, between those
    that still run side by side: RSTR's and RSTRB's and Q's and QEN's into lq_control, and
    between the four driver inputs (RLOW, RSTR, PUOFF, QENB), which rise 2 - 3.2 um apart
    through the driver. WAKE's and PD's drops from lq_holdoff to the middle channel still run
    1.4 um apart, without a VSS line between them, for 110 um. Each level shifter's input pair (1.3 um apart on the gate bars)
    jogs apart in met4, 6 um, over the shifter before it rises.
  - lower channel (y 40.2 - 61.0, 27 slots): between the bottom row and lq_control at
    (-10, 88); the control's QEN, QENB and Q stand over XLSQ and towards the comparator; its
    level-down inputs (RLOW, PUOFF) and RSTR reach the driver's left end. Bottom to top: VREF,
    VBN, RSTR, RLOW, QENB, PD, RSTRB, PUOFF, QEN, QOUT, PRE, Q (next to the control).
  - lq_oneshot over lq_control, at (56.25, 144.4), mirrored in x, and lq_holdoff, the large RC
    array, over it at (-8, 201.2), farthest from the anode. The reset's loop (TRIP -> RST ->
    lq_control -> RSTR, and the abort: ABORT -> RST) is short this way: the oneshot's RST and
    ABORT ports stand over the control's (RST's drops in one line at x 34.5, ABORT's 11 um
    apart), its TRIP, PDW, RSTB and Q under the holdoff's (2.4, 16.8, 3.8 and 13.2 um apart
    along the upper channel). With lq_oneshot left of the control (the former plan) ABORT, RST,
    RSTB, PDW, TRIP and Q's branch ran 100 - 220 um each and the abort crossed the floor plan
    twice.
  - the middle channel (y 122.4 - 128.8, 9 slots), between lq_control and lq_oneshot: RST,
    WAKE, PD, ABORT (bottom to top; RST and ABORT four slots apart). RST and ABORT go down
    from the oneshot between its bottom caps (local x 21.75 and 6.15); WAKE and PD come down
    from the holdoff right of the oneshot, where lq_control's Q rises (control x 85.88) past the
    middle channel to the upper one.
  - the upper channel (y 185.6 - 196.8, 15 slots), under lq_holdoff: Q (with an empty slot on
    each side), PDW, TRIP, RSTB, SEL0, SEL1 (to the right edge). The oneshot's upright timer
    resistor (XRT, 55 um over the oneshot's origin) sets the holdoff's height: the holdoff's
    bottom edge is 1.2 um over its top, and the upper channel right under the holdoff keeps the
    SEL drops short; the oneshot's rises cross the empty 24 um between its top caps and the
    channel, 7 um or more apart. In lq_holdoff Q drops at local x 51.6, RSTB at 58.5 and PDW at
    70.3, clear of the VSS stacks on its rail at local x 55, 62 and 69.
  - no top-level line crosses a leaf's MIM cap; via2/via3 pads stay 1.2 um from the caps' bottom
    plates, and met3 1.2 um from them (the middle channel's top shield under the oneshot's
    bottom caps).
  - power: a VSS trunk (met5, 2.8 um) and a VDD trunk (met4, 2.2 um) side by side left of
    lq_control, lq_oneshot and lq_holdoff, down to the bottom edge, where VSS and VDD are
    labelled; met5 straps over each leaf's rails with via stacks onto them (the oneshot's VDD
    strap in met5 ends on a via4 onto the VDD trunk); lq_holdoff's, which now stands right of
    the trunks with its MIM caps at its left end, run under its bottom edge (VSS in met5, VDD
    in met4 beneath it) and rise onto its rails right of the caps.

Extraction of this drawing (signoff extract), each net's capacitance in all, with the former plan
(91f53b6) before it: ABORT 52.6 -> 24.7, RST 41.2 -> 18.4, RSTB 57.1 -> 40.6, PDW 53.7 -> 36.7,
TRIP 23.6 -> 13.2, Q 82.4 -> 75.9 fF; WAKE 34.7 -> 51.6 and PD 99.4 -> 117.2 fF (their drops from
lq_holdoff are longer, side by side), SEL0 / SEL1 32.8 / 31.2 -> 21.2 / 19.5 fF. Bench runs in the
worktree (2026-12-25 15:27-15:30 UTC, one thread each): the hold-off at code 0 +32.0 % at
ss_cold, 70 C (holdoff 24.17 ns, fixed part 9.49 ns, sweep 24.24 - 26.40 ns; limit 30: still
over) and -27.3 % at ff_hot, 0 C (holdoff 14.95 ns, fixed part 4.65 ns, sweep 14.55 - 15.57 ns);
stress 83.1 / 97.0 / 93.0 / 99.4 / 93.0 mV at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh, each
worst at a net inside a leaf (lq_control's REQ, SETW, SB2; lq_holdoff's D1), no top-level 1.8 V
net more than 78.5 mV past a rail (RSTB at ff_hot). The quench at ss_cold, 3.0 V: 3.98 ns
(limit 4; the worst a photon in the reset's fall, 2.49 ns for the first; quench bench run in the
worktree, 15:27-15:45 UTC; the 2 ns row quench_delay_2ns is missed). The driver's VSS and VDDH rails (its 10 mA peak): met5
    straps 2.6 and 2 um wide on stacks every 6 - 16 um (2 x 2 via2 and via3, one via4) onto the
    driver's met2 rails; the reset's VSS bar by a met5 column 2 um wide; VDDH down to the bottom
    edge in met4 2 um wide.
  - the signal ports (PD, SEL0, SEL1, QOUT, VBN, VREF) end on met3 at the right edge, the side
    of lq_bias and the logic; ANODE, VDD, VSS and VDDH at the bottom edge.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)
from lq_comparator import draw_lq_comparator
from lq_control import draw_lq_control
from lq_driver import draw_lq_driver
from lq_holdoff import draw_lq_holdoff
from lq_level_shifter import draw_lq_level_shifter
from lq_oneshot import draw_lq_oneshot
from lq_reset import draw_lq_reset

VIA4, M5 = (71, 44), (72, 20)
W = 400                 # signal line width (met3 tracks, met4 verticals)
PITCH = 800             # channel slot pitch: a signal track or a VSS shield in each slot
S = "S"                 # a VSS shield slot in a channel (None: an empty slot)
XCOMB = -42.8           # the shields' met4 comb on the VSS trunk (um)
# the channels' slots (bottom to top) and what they set: each signal between two shields
NLO, NMID, NUP = 27, 9, 15
Y_LO = 40.2                              # the lower channel's lowest slot
Y_CTL = Y_LO + (NLO - 1) * 0.8 + 2.86    # lq_control's bottom edge
Y_MID = Y_CTL + 57.08 + 1.46             # the middle channel's lowest slot (over lq_control)
Y_OSH = Y_MID + (NMID - 1) * 0.8 + 15.6  # lq_oneshot's origin: its bottom edge (13.99 under its
#                                          origin, a MIM cap's plate) 1.41 um over the middle
#                                          channel's top shield (capm.2b, capm.11)
Y_UP = Y_OSH + 41.2                      # the upper channel's lowest slot
Y_HLD = Y_UP + (NUP - 1) * 0.8 + 3.76    # lq_holdoff's bottom edge: 1.2 um over the top of the
#                                          oneshot's upright timer resistor (XRT, 54.94 um)
X_OSH, X_HLD = 56.25, -8.0               # lq_oneshot's origin x (mirrored in x), lq_holdoff's


def u(v):
    """um to nm on the 5 nm grid."""
    return g5(v * 1000)


class Block:
    """A placed leaf: its port labels (read from the drawn cell) in the top cell's nm."""

    def __init__(self, top, cell, x, y, mirror=False, rot=0):
        self.cell = cell
        self.t = db.Trans(rot, mirror, u(x), u(y))
        top.place(cell, u(x), u(y), rot, mirror)
        self.ports = {}
        for lay in (M1, M2, M3):
            for s in cell.c.shapes(cell.ly.layer(*LABEL[lay])).each():
                if s.is_text():
                    self.ports[s.text.string] = (lay, s.text.x, s.text.y)

    def at(self, name):
        """The port label's position."""
        lay, x, y = self.ports[name]
        p = self.t * db.Point(x, y)
        return p.x, p.y

    def loc(self, x, y):
        """A point given in the leaf's own um."""
        p = self.t * db.Point(u(x), u(y))
        return p.x, p.y

    def plate(self, name):
        """The merged metal polygon under the port's label, as a Region in the top cell."""
        lay, x, y = self.ports[name]
        reg = db.Region(self.cell.c.shapes(self.cell.ly.layer(*lay))).merged()
        for p in reg.each():
            if p.inside(db.Point(x, y)):
                return db.Region(p.transformed(self.t))
        sys.exit("lq_channel.py: port %s is not on its metal" % name)

    def track(self, name):
        """The horizontal slab of the port's metal through its label (x0, y0, x1, y1): a rail,
        a track, or the part of a plate at the label's height."""
        lay, x, y = self.ports[name]
        reg = db.Region(self.cell.c.shapes(self.cell.ly.layer(*lay))).merged()
        pt = db.Point(x, y)
        for p in reg.each():
            if p.inside(pt):
                for q in p.decompose_trapezoids(2):
                    b = q.bbox()
                    if b.contains(pt):
                        b = b.transformed(self.t)
                        return b.left, b.bottom, b.right, b.top
        sys.exit("lq_channel.py: port %s is not on its metal" % name)


# ---- wires and vias (nm) --------------------------------------------------------------------
def hl(c, lay, x0, x1, y, w=W):
    """A horizontal line from x0 to x1 at y, its ends past x0 and x1 by w/2."""
    return c.rect(lay, min(x0, x1) - w // 2, y - w // 2, max(x0, x1) + w // 2, y + w // 2)


def vl(c, lay, x, y0, y1, w=W):
    return c.rect(lay, x - w // 2, min(y0, y1) - w // 2, x + w // 2, max(y0, y1) + w // 2)


def path(c, lay, pts, w=W):
    """Lines through the points, each segment horizontal or vertical."""
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if y0 == y1:
            hl(c, lay, x0, x1, y0, w)
        elif x0 == x1:
            vl(c, lay, x0, y0, y1, w)
        else:
            sys.exit("lq_channel.py: a diagonal segment")


# via3 onto a leaf's met3 track: channel.py's via3_at (met3 and met4 pads 0.38 um square; lq_driver's
# tracks are 0.3 um high between its via2s, and the pad gives the via3 its 0.09 um of met3)
v3 = via3_at


def v3t(c, blk, name, x):
    """via3 at x on a port's met3 track of lq_driver, with a met3 strip 0.38 um high along the
    whole track (its via2 pads are 0.37 um high and the track 0.3 um between them: the strip
    fills the notches) and a met4 pad. Returns the via's point."""
    b = blk.plate(name).bbox()
    y = blk.at(name)[1]
    c.rect(M3, b.left, y - 190, b.right, y + 190)
    c.rect(VIA3, x - 100, y - 100, x + 100, y + 100)
    c.rect(M4, x - 190, y - 190, x + 190, y + 190)
    return x, y


def v34(c, x, y):
    """via3 with met3 and met4 pads (a track end in a channel)."""
    c.rect(M3, x - 200, y - 200, x + 200, y + 200)
    v3(c, x, y)


def v4(c, x, y):
    """via4 (0.8 um) with a 1.2 um met4 pad and a 1.6 um met5 pad."""
    c.rect(VIA4, x - 400, y - 400, x + 400, y + 400)
    c.rect(M4, x - 600, y - 600, x + 600, y + 600)
    c.rect(M5, x - 800, y - 800, x + 800, y + 800)


def stack14(c, x, y):
    """met1 up to met4 at x, y: via1, via2 and via3 with pads (met3 pad of legal area)."""
    via1_at(c, x, y)
    via2_at(c, x, y)
    c.rect(M3, x - 250, y - 250, x + 250, y + 250)
    v3(c, x, y)


def pstack(c, x, y, base, top=5, nx=2, ny=2):
    """A power stack at x, y from a met1 pad (base 1: the caller's via1s), a leaf's met2 rail
    (base 2) or a met3 line (base 3) up to met4 (top 4) or met5: nx x ny via2 and via3 arrays,
    a met4 pad 1.2 um or wider for the via4, a met3 pad no wider than the cuts need (0.5 um for
    one cut: it stays 1.2 um from the MIM bottom plates beside the leaves' rails)."""
    hx = max(600, (nx * 400) // 2 + 200)
    hy = max(600, (ny * 400) // 2 + 200)
    mx, my = max(250, (nx * 400) // 2 + 100), max(250, (ny * 400) // 2 + 100)
    for k in range(nx):
        for j in range(ny):
            xv, yv = g5(x + (k - (nx - 1) / 2.0) * 400), g5(y + (j - (ny - 1) / 2.0) * 400)
            if base <= 2:
                c.rect(VIA2, xv - 100, yv - 100, xv + 100, yv + 100)
            c.rect(VIA3, xv - 100, yv - 100, xv + 100, yv + 100)
    if base == 1:
        c.rect(M2, x - (nx * 400) // 2 - 40, y - (ny * 400) // 2 - 85,
               x + (nx * 400) // 2 + 40, y + (ny * 400) // 2 + 85)
    c.rect(M3, x - mx, y - my, x + mx, y + my)
    c.rect(M4, x - hx, y - hy, x + hx, y + hy)
    if top == 5:
        v4(c, x, y)


def fill_via3(c, reg, pitch=400):
    """via3s on a 0.4 um grid wherever a via with 0.1 um of metal round it fits in reg (a
    leaf's met3 plate, as a Region in the top cell's nm)."""
    b = reg.bbox()
    for x in range(b.left + 200, b.right - 199, pitch):
        for y in range(b.bottom + 200, b.top - 199, pitch):
            if (db.Region(db.Box(x - 200, y - 200, x + 200, y + 200)) - reg).is_empty():
                c.rect(VIA3, x - 100, y - 100, x + 100, y + 100)


# ---- guard rings ------------------------------------------------------------------------------
def tap_ring(c, x0, y0, x1, y1, ntype=False, tw=410):
    """A continuous tap ring (p+ to the substrate, or n+ in a well drawn by the caller), outer edge
    (x0, y0)-(x1, y1): rows along the bottom and the top, columns between them, licons, li and
    met1 joined all round. Returns the bottom row's met1 stripe."""
    bot = tap(c, x0, y0, x1, y0 + tw, ntype=ntype)
    tap(c, x0, y1 - tw, x1, y1, ntype=ntype)
    for xa in (x0, x1 - tw):
        c.rect(TAP, xa, y0 + tw, xa + tw, y1 - tw)
        c.rect(NSDM if ntype else PSDM, xa - IMP, y0 + tw - IMP, xa + tw + IMP, y1 - tw + IMP)
        licon_column(c, xa + tw // 2, y0 + tw, y1 - tw, margin=120)
        cx = xa + tw // 2
        c.rect(LI, cx - 85, y0 + tw // 2 - 85, cx + 85, y1 - tw // 2 + 85)
        c.rect(M1, cx - 115, y0 + tw // 2 - 115, cx + 115, y1 - tw // 2 + 115)
    return bot


def ptap_ring(c, x0, y0, x1, y1, tw=410):
    """A continuous p+ substrate-tap ring, outer edge (x0, y0)-(x1, y1)."""
    return tap_ring(c, x0, y0, x1, y1, tw=tw)


def nwell_ring(c, x0, y0, x1, y1, ww=1500, tw=410):
    """An n-well ring ww wide, outer edge (x0, y0)-(x1, y1), with an n+ tap ring along its middle.
    Returns the left column's met1 centre x."""
    for (a, b, cc, d) in ((x0, y0, x1, y0 + ww), (x0, y1 - ww, x1, y1),
                          (x0, y0, x0 + ww, y1), (x1 - ww, y0, x1, y1)):
        c.rect(NWELL, a, b, cc, d)
    e = (ww - tw) // 2
    tap_ring(c, x0 + e, y0 + e, x1 - e, y1 - e, ntype=True, tw=tw)
    return x0 + e + tw // 2


def draw_lq_channel(ly):
    cmp_ = draw_lq_comparator(ly)
    ctl = draw_lq_control(ly)
    drv = draw_lq_driver(ly)
    hld = draw_lq_holdoff(ly)
    ls = draw_lq_level_shifter(ly)
    osh = draw_lq_oneshot(ly)
    res = draw_lq_reset(ly)
    c = Cell(ly, "lq_channel")

    # ---- placement ---------------------------------------------------------------------------
    D = Block(c, drv, 0, 0)
    R = Block(c, res, 89.35, 14.7, mirror=True)
    LR = Block(c, ls, 38.9, 21.0)             # XLSR: IN = RSTRB, INB = RSTR, OUTB = RST_H
    LQ = Block(c, ls, 53.1, 21.0)             # XLSQ: IN = QEN, INB = QENB, OUTB = QENB_H
    K = Block(c, cmp_, 111.35, 14.0)
    C = Block(c, ctl, -10.0, Y_CTL + 24.14)    # its bottom edge 24.14 under its origin
    # lq_oneshot mirrored in x (rotated 180 degrees after a mirror at the x axis): its RST and
    # ABORT ports then stand over lq_control's, its TRIP, Q, PDW and RSTB under lq_holdoff's
    O = Block(c, osh, X_OSH, Y_OSH, mirror=True, rot=2)
    H = Block(c, hld, X_HLD, Y_HLD + 0.64)

    XR = u(146.0)                             # right edge: signal ports
    YB = u(-14.5)                             # bottom edge: ANODE and the supplies

    # ---- guard rings around the 3.3 V part -----------------------------------------------------
    ptap_ring(c, u(-4.0), u(-12.0), u(106.5), u(35.5))
    nxl = nwell_ring(c, u(-6.5), YB, u(109.0), u(38.0))
    # the p ring on the driver's VSS rail, at both ends
    vss = D.track("VSS")
    c.rect(M1, u(-3.91), vss[1], vss[0] + 100, vss[3])
    c.rect(M1, vss[2] - 100, vss[1], u(106.41), vss[3])

    # ---- ANODE: driver and reset plates, the bar to the comparator, the pad stub ---------------
    da = D.track("ANODE")                     # the driver's met3 plate over the pull-up drains
    ra = R.track("ANODE")                     # the reset's plate (the main part of its L)
    ka = K.track("ANODE")                     # the comparator's plate over the clamp's drain
    dreg, rreg = D.plate("ANODE"), R.plate("ANODE")
    fill_via3(c, dreg)
    fill_via3(c, rreg)
    xe0, xe1 = K.loc(12.79, 0)[0], K.loc(14.8, 0)[0]   # comparator entry, clear of its caps
    ybar0, ybar1 = da[1], da[1] + u(4.5)
    an = dreg + rreg
    an.insert(db.Box(da[2] - 500, da[1], ra[0] + 500, da[3]))   # driver plate to reset plate
    an.insert(db.Box(ra[2] - 500, ybar0, xe1, ybar1))            # bar to the comparator
    an.insert(db.Box(xe0, ybar0, xe1, ka[1]))                    # entry from below
    an.insert(db.Box(xe0, ka[1], xe0 + 610, ka[3]))              # over the comparator's plate
    c.c.shapes(ly.layer(*M4)).insert(an.merged())
    xv = xe0 + 165
    for yv in range(ka[1] + 300, ka[3] - 299, 400):
        c.rect(VIA3, xv - 100, yv - 100, xv + 100, yv + 100)
    c.rect(M4, u(112.0), YB, u(118.0), ybar1)          # to the bottom edge (the pad)
    c.label(M4, u(115.0), YB + 500, "ANODE")

    # ---- the reset's gates: RSTS and RSTG from the driver, under the anode plates ---------------
    rg = D.plate("RSTG").bbox()
    rs = D.plate("RSTS").bbox()
    ys_rs, ys_rg = D.at("RSTS")[1], u(-0.5)      # RSTG 1.1 um under RSTS
    x_rg = rg.left + 420                      # RSTG down at its track's west end, then east
    v3t(c, D, "RSTG", x_rg)
    x_rs = rs.right - 370                     # RSTS east from its track's east end
    v3t(c, D, "RSTS", x_rs)
    # reset side: RSTS on XMRS's gate bar, its via2/via3 below the bar, clear of the anode
    # plate; RSTG on XMRW's bar through a met1 extension to the bar's far side (the reset is
    # mirrored: local y 8.3 is its bottom side)
    rsx, rsy = R.at("RSTS")
    via1_at(c, rsx, rsy)
    rsy2 = rsy - u(0.475)
    c.rect(M2, rsx - 140, rsy2 - 185, rsx + 140, rsy + 160)
    via2_at(c, rsx, rsy2)
    c.rect(M3, rsx - 250, rsy2 - 250, rsx + 250, rsy2 + 250)
    v3(c, rsx, rsy2)
    gx, rgy = R.at("RSTG")
    gy = R.loc(0, 8.3)[1]
    c.rect(M1, gx - 115, gy, gx + 115, rgy)
    stack14(c, gx, gy)
    path(c, M4, [(x_rs, ys_rs), (rsx, ys_rs), (rsx, rsy2)], 330)
    path(c, M4, [(x_rg, D.at("RSTG")[1]), (x_rg, ys_rg), (gx, ys_rg), (gx, gy)])

    # ---- the level shifters' outputs down to the driver --------------------------------------
    for blk, port in ((LR, "RST_H"), (LQ, "QENB_H")):
        ox, oy = blk.loc(3.5, 3.0)
        via3_at(c, ox, oy)                               # on the OUTB met3 link (XCD's plate)
        px, py = v3t(c, D, port, D.at(port)[0])
        yj = u(18.8)
        path(c, M4, [(ox, oy), (ox, yj), (px, yj), (px, py)])

    # ---- shifter inputs: stacks on the gate bars ----------------------------------------------
    sin = {}
    for blk, a, b in ((LR, "RSTRB", "RSTR"), (LQ, "QEN", "QENB")):
        ix, iy = blk.loc(3.2, 5.325)                     # IN: right of the OUTB met2 line
        stack14(c, ix, iy)
        jx, jy = blk.loc(4.5, 4.325)                     # INB: left of the OUT met2 line
        c.rect(M1, jx - 130, jy - 115, blk.loc(4.6, 0)[0], jy + 115)
        stack14(c, jx, jy)
        # the pair's rises 1.3 um apart over the gate bars: each jogs away from the other in met4
        # over the shifter (IN west, INB east, 6 um apart) before it rises to its track
        ia, ja = (blk.loc(0.2, 0)[0], u(33.0)), (blk.loc(7.5, 0)[0], u(32.0))
        path(c, M4, [(ix, iy), (ix, ia[1]), ia])
        path(c, M4, [(jx, jy), (jx, ja[1]), ja])
        sin[a] = ia
        sin[b + "_ls"] = ja

    # ---- comparator ports --------------------------------------------------------------------
    kq = K.at("Q")
    v3(c, *kq)
    def bar_up(a, b):
        """A via1 at a on a gate bar, a met2 link west to b, via2 and via3 at b (0.5 um met3 pad)."""
        via1_at(c, *a)
        c.rect(M2, b[0] - 140, a[1] - 160, a[0] + 130, a[1] + 160)
        via2_at(c, *b)
        c.rect(M3, b[0] - 250, b[1] - 250, b[0] + 250, b[1] + 250)
        v3(c, *b)
        return b

    # PRE: via1 on XMPR's bar left of the met2 line over it
    kpre = bar_up(K.loc(22.785, 3.025), K.loc(21.9, 3.025))
    # VREF: via1 on the pair's VREF bar west of the met2 over it
    kref = bar_up(K.loc(18.615, 6.325), K.loc(17.9, 6.325))
    # PD: a stack on XPC's gate bar, beside XCCL's met4 strip
    d1 = K.loc(2.05, 17.375)                  # on XPC's gate bar (PD), 1.4 um over XCCL's plate
    stack14(c, *d1)
    kpd = d1
    # VBN: XMNB's long gate bar at its west end, met2 further west; out west in met4
    b0 = K.loc(4.2, 2.525)
    via1_at(c, *b0)
    b1 = K.loc(3.3, 2.525)                    # via2/via3 1.2 um or more from XCPB's plates
    c.rect(M2, b1[0] - 140, b0[1] - 185, b0[0] + 130, b0[1] + 185)
    via2_at(c, *b1)
    c.rect(M3, b1[0] - 250, b1[1] - 250, b1[0] + 250, b1[1] + 250)
    v3(c, *b1)
    xvbn = u(109.9)
    path(c, M4, [b1, (xvbn, b1[1])])
    kvbn = (xvbn, b1[1])

    # ---- driver's 1.8 V ports -------------------------------------------------------------------
    # the four rise side by side through the driver to the lower channel: each at the end of
    # its track farthest from its neighbours, and a VSS line in met4 between every two (the
    # driver has no met4 of its own)
    dpt = {}
    for n, lx in (("RLOW", 0.7), ("RSTR", 3.6), ("PUOFF", 6.78), ("QENB", 8.76)):
        dpt[n] = v3t(c, D, n, u(lx))
    dvss = [u(2.15), u(5.19), u(7.77)]

    # ---- lq_control's ports: vias on their tracks, between its caps ---------------------------
    cdown = {}                                # ports that go down to the lower channel
    # drops of related nets 3 um or more apart (RSTRB at its track's west end, RSTR at its east
    # end; QENB at its west end); Q at its track's east end, 5 um from QEN, a VSS line between
    for n, lx in (("PD", 31.0), ("RLOW", 55.73), ("PUOFF", 66.58), ("RSTRB", 83.58),
                  ("RSTR", 86.93), ("QOUT", None), ("QENB", 107.93), ("QEN", 113.295),
                  ("Q", 118.33)):
        y = C.at(n)[1]
        x = C.at(n)[0] if lx is None else C.loc(lx, 0)[0]
        v3(c, x, y)
        cdown[n] = (x, y)
    # PRE: its track is boxed in by a cap's drops; up over the drop's end, east, then down
    pa = (C.loc(69.63, 0)[0], C.at("PRE")[1])
    v3(c, *pa)
    pb = C.loc(73.38, 1.8)
    path(c, M4, [pa, (pa[0], pb[1]), pb], 360)
    cdown["PRE"] = pb
    cup = {}                                  # ports that go up to the middle channel (Q: up
    #                                           past it, right of lq_oneshot, to the upper one)
    for n, lx in (("PD", 28.0), ("RST", 44.5), ("ABORT", 49.0), ("Q", 85.88)):
        y = C.at(n)[1]
        x = C.loc(lx, 0)[0]
        v3(c, x, y)
        cup[n] = (x, y)
    wa = (C.loc(41.3, 0)[0], C.at("WAKE")[1])
    v3(c, *wa)
    wb = C.loc(42.8, 2.6)
    path(c, M4, [wa, (wa[0], wb[1]), wb])
    cup["WAKE"] = wb

    # ---- lq_oneshot's ports: RST and ABORT go down to the middle channel (between its bottom
    # caps), TRIP, PDW, RSTB and Q up to the upper channel (between its top caps) -----------------
    odn = {}
    ab = O.at("ABORT")                        # straight down: no cap plate at local x 0.25-8.04
    v3(c, *ab)
    odn["ABORT"] = ab
    rx, ry = O.loc(21.75, 0)[0], O.at("RST")[1]   # down right of the plate at local x 21.48
    v3(c, rx, ry)
    odn["RST"] = (rx, ry)
    oup = {}
    ox, oy = O.loc(1.95, 0)[0], O.at("RSTB")[1]
    v3(c, ox, oy)
    oup["RSTB"] = (ox, oy)
    # PDW: its track is boxed in by a drop; a met3 extension west (in the leaf), then up and
    # east over the drop
    pw = O.at("PDW")
    pwt = O.track("PDW")
    c.rect(M3, O.loc(8.6, 0)[0], pwt[1], O.loc(9.5, 0)[0], pwt[3])
    pw1 = O.loc(8.9, 0)[0], pw[1]
    v3(c, *pw1)
    pw2 = O.loc(10.7, 3.4)
    path(c, M4, [pw1, (pw1[0], pw2[1]), pw2])
    oup["PDW"] = pw2
    tr = O.at("TRIP")
    v3(c, *tr)
    oup["TRIP"] = tr
    qa = O.loc(24.2, 0)[0], O.at("Q")[1]
    v3(c, *qa)
    qb = O.loc(25.8, 0)[0], qa[1]
    path(c, M4, [qa, qb])
    oup["Q"] = qb

    # ---- lq_holdoff's ports (all go down) -------------------------------------------------------
    hdn = {}
    # TRIP, WAKE, PD, SEL0 and SEL1 at their tracks' east ends; Q at its track's west end, RSTB
    # and PDW over the oneshot's rises (the row under the tracks has no met4 right of local
    # x 52.5) and between the VSS stacks at local x 55, 62 and 69: RSTB's drop 6.9 um from Q's
    # and 11.8 um from PDW's
    for n, lx in (("TRIP", None), ("Q", 51.6), ("RSTB", 58.5), ("WAKE", None), ("PD", None),
                  ("PDW", 70.3), ("SEL1", None), ("SEL0", None)):
        y = H.at(n)[1]
        x = H.track(n)[2] - 400 if lx is None else H.loc(lx, 0)[0]
        v3(c, x, y)
        hdn[n] = (x, y)

    # ---- channels -------------------------------------------------------------------------------
    def channel(slots, y0):
        """Slots from y0 up, PITCH apart: a net (its track, met3, from its leftmost to its
        rightmost point, and met4 lines from each point, a via3 pad, to its track), S (a VSS
        shield over the channel's whole length, joined to the comb on the VSS trunk) or None
        (empty). (x, None) is a port at the edge. Returns each net's track y and the shields'."""
        out, shields = {}, []
        xs = [p[0] for slot in slots if slot not in (S, None) for p in slot[1]]
        xw, xe = min(min(xs), u(XCOMB) - 600), max(xs)
        for k, slot in enumerate(slots):
            yt = y0 + k * PITCH
            if slot is None:
                continue
            if slot == S:
                hl(c, M3, xw, xe, yt)
                v3(c, u(XCOMB), yt)
                shields.append(yt)
                continue
            net, pts = slot
            px = [p[0] for p in pts]
            x0, x1 = min(px), max(px)
            if x1 - x0 < 400:                 # a drop straight through: a track 0.8 um long
                x0, x1 = (x0 + x1) // 2 - 200, (x0 + x1) // 2 + 200   # (met3 area)
            hl(c, M3, x0, x1, yt)
            for (x, y) in pts:
                if y is None:
                    continue
                v34(c, x, yt)
                vl(c, M4, x, y, yt)
            out[net] = yt
        # the comb: a met4 bar over the shields' via3s, via4s onto the met5 VSS trunk
        c.rect(M4, u(XCOMB) - 600, shields[0] - 600, u(XCOMB) + 600, shields[-1] + 600)
        for yv in range(shields[0], shields[-1] + 1, 4 * PITCH):
            v4(c, u(XCOMB), yv)
        return out, shields

    # lower channel, bottom to top: a VSS shield between every two signal tracks; related nets
    # (RSTR/RSTRB, QEN/QENB, PUOFF/RLOW) three or more slots apart; Q in the top slot, next to
    # lq_control, with an empty slot on each side between it and its shields.
    lower = [
        S, ("VREF", [kref, (XR, None)]),
        S, ("VBN", [kvbn, (XR, None)]),
        S, ("RSTR", [dpt["RSTR"], sin["RSTR_ls"], cdown["RSTR"]]),
        S, ("RLOW", [dpt["RLOW"], cdown["RLOW"]]),
        S, ("QENB", [dpt["QENB"], sin["QENB_ls"], cdown["QENB"]]),
        S, ("PD", [kpd, cdown["PD"], (XR, None)]),
        S, ("RSTRB", [sin["RSTRB"], cdown["RSTRB"]]),
        S, ("PUOFF", [dpt["PUOFF"], cdown["PUOFF"]]),
        S, ("QEN", [sin["QEN"], cdown["QEN"]]),
        S, ("QOUT", [cdown["QOUT"], (XR, None)]),
        S, ("PRE", [kpre, cdown["PRE"]]),
        S, None, ("Q", [kq, cdown["Q"]]), None, S,
    ]
    assert len(lower) == NLO
    lo, lsh = channel(lower, u(Y_LO))
    for xl in dvss:                           # down from the lowest shield between the rises
        v3(c, xl, lsh[0])
        vl(c, M4, xl, lsh[0], u(3.6))
    # VSS lines in met4 up from the top shield into lq_control between parallel drops: RSTRB's
    # and RSTR's, QEN's and Q's (under the control's port tracks, in its clear columns)
    for lx in (85.28, 115.88):
        xl = C.loc(lx, 0)[0]
        v3(c, xl, lsh[-1])
        vl(c, M4, xl, lsh[-1], C.loc(0, 0.4)[1])
    # middle channel, between lq_control and lq_oneshot: the abort's loop (RST, ABORT, four
    # slots apart) and the holdoff's WAKE and PD, which come down right of the oneshot
    middle = [
        S, ("RST", [odn["RST"], cup["RST"]]),
        S, ("WAKE", [hdn["WAKE"], cup["WAKE"]]),
        S, ("PD", [hdn["PD"], cup["PD"]]),
        S, ("ABORT", [odn["ABORT"], cup["ABORT"]]),
        S,
    ]
    assert len(middle) == NMID
    channel(middle, u(Y_MID))
    # upper channel, between lq_oneshot and lq_holdoff: Q in the lowest signal slot (its drop
    # from lq_control comes from below) with an empty slot on each side; SEL0 and SEL1, from
    # lq_holdoff to the right edge, on top.
    upper = [
        S, None, ("Q", [oup["Q"], hdn["Q"], cup["Q"]]), None,
        S, ("PDW", [oup["PDW"], hdn["PDW"]]),
        S, ("TRIP", [oup["TRIP"], hdn["TRIP"]]),
        S, ("RSTB", [oup["RSTB"], hdn["RSTB"]]),
        S, ("SEL0", [hdn["SEL0"], (XR, None)]),
        S, ("SEL1", [hdn["SEL1"], (XR, None)]),
        S,
    ]
    assert len(upper) == NUP
    up, ush = channel(upper, u(Y_UP))
    for net in ("PD", "QOUT", "VREF", "VBN"):
        c.label(M3, XR - 200, lo[net], net)
    for net in ("SEL1", "SEL0"):
        c.label(M3, XR - 200, up[net], net)

    # ---- power ----------------------------------------------------------------------------------
    # trunks left of lq_control, lq_oneshot and lq_holdoff, from the straps under lq_holdoff
    # down to the bottom edge
    xs0, xs1 = u(-44.2), u(-41.4)              # VSS, met5
    xd0, xd1 = u(-40.4), u(-38.2)              # VDD, met4
    ysh = u(Y_HLD - 1.8)                       # the holdoff's straps, 1 um under its bottom edge
    c.rect(M5, xs0, YB, xs1, ysh + 800)
    c.rect(M4, xd0, YB, xd1, ysh + 500)
    v4(c, (xs0 + xs1) // 2, YB + 800)
    c.label(M4, (xs0 + xs1) // 2, YB + 800, "VSS")
    c.label(M4, (xd0 + xd1) // 2, YB + 800, "VDD")
    xdv = u(-39.0)                             # via4 column onto the VDD trunk

    # VSS: the driver's met2 rail (stacks every 8 um), a met5 strap to the trunk
    yv = D.at("VSS")[1]                       # the label sits on the met2 rail's middle
    c.rect(M5, xs0, u(-10.2), u(106.7), u(-7.6))
    for x in range(3, 84, 8):
        if abs(x - 17) < 3:
            continue                           # the VDDH stub passes here
        pstack(c, u(x), yv, 2)
    # VSS: the reset's met2 bar, extended east to a stack under a met5 column up to the ring's top
    rv = R.track("VSS")
    c.rect(M2, rv[2] - 100, rv[1], u(106.2), rv[3])
    pstack(c, u(105.5), (rv[1] + rv[3]) // 2, 2, nx=3)
    c.rect(M5, u(104.7), u(-10.2), u(106.7), u(36.0))
    # VSS: over the ring's top, the shifters' rails joined in met3 and brought up at x 36
    c.rect(M5, u(34.0), u(34.0), u(106.7), u(36.0))
    for blk in (LR, LQ):
        sx, sy = blk.loc(1.0, -0.705)
        via1_at(c, sx, sy)
        via2_at(c, sx, sy)
        c.rect(M3, sx - 250, sy - 250, sx + 250, sy + 250)
    sy = LR.loc(0, -0.705)[1]
    ysl = u(19.3)                              # 1.36 um under the shifters' MIM plates
    for blk in (LR, LQ):
        vl(c, M3, blk.loc(1.0, 0)[0], sy, ysl)
    hl(c, M3, u(36.0), LQ.loc(1.0, 0)[0], ysl)
    vl(c, M3, u(36.0), ysl, u(35.0))
    pstack(c, u(36.0), u(35.0), 3)
    # VSS: the comparator's rail (west end), a met5 strap to the reset's column
    kv = K.loc(2.0, 0.35)
    via1_at(c, *kv)
    pstack(c, kv[0], kv[1], 1, nx=1, ny=1)
    c.rect(M5, u(104.7), kv[1] - 800, kv[0] + 800, kv[1] + 800)
    # VSS: lq_control's rail
    cy_ = C.loc(0, -4.8)[1]
    for lx in (1.0, 15.0, 25.0, 48.58, 61.58, 76.58, 90.28, 100.08, 116.58):
        x = C.loc(lx, 0)[0]
        via1_at(c, x, cy_)
        pstack(c, x, cy_, 1, nx=1, ny=1)
    c.rect(M5, xs0, cy_ - 800, C.loc(117.38, 0)[0], cy_ + 800)
    # VSS: lq_oneshot's rail, a met5 strap west to the trunk
    oy_ = O.loc(0, -2.8)[1]
    for lx in (2.0, 15.0, 24.0, 32.0):
        x = O.loc(lx, 0)[0]
        via1_at(c, x, oy_)
        pstack(c, x, oy_, 1, nx=1, ny=1)
    c.rect(M5, O.loc(1.2, 0)[0], oy_ - 800, xs0, oy_ + 800)
    # VSS: lq_holdoff's rail; a met5 strap under the holdoff (clear of its MIM caps, which now
    # stand right of the trunks) from the trunk to under the stacks, then up onto them
    hy_ = H.loc(0, 0.2)[1]
    for lx in (55.0, 62.0, 69.0):
        x = H.loc(lx, 0)[0]
        via1_at(c, x, hy_)
        pstack(c, x, hy_, 1, nx=1, ny=1)
    c.rect(M5, xs0, ysh - 800, H.loc(69.8, 0)[0], ysh + 800)
    c.rect(M5, H.loc(54.2, 0)[0], ysh - 800, H.loc(69.8, 0)[0], hy_ + 800)

    # VDD: the driver's rail (west end extended), met4 west to the trunk
    dd = D.track("VDD")
    ddx, ddy = u(-1.7), (dd[1] + dd[3]) // 2
    c.rect(M1, ddx - 130, dd[1], dd[0] + 100, dd[3])
    stack14(c, ddx, ddy)
    c.rect(M4, xd0, ddy - 300, ddx + 190, ddy + 300)
    # VDD: the comparator's rail, a met5 strap west over the lower channel to the trunk
    kd = K.loc(29.0, 22.35)
    via1_at(c, *kd)
    pstack(c, kd[0], kd[1], 1, nx=1, ny=1)
    yk = u(38.6)
    c.rect(M5, kd[0] - 800, kd[1] - 800, kd[0] + 800, yk + 800)
    c.rect(M5, u(-39.8), yk - 800, kd[0] + 800, yk + 800)
    v4(c, xdv, yk)
    # VDD: lq_control's rail
    cv = C.loc(0, 26.4)[1]
    for lx in (5.0, 12.0, 20.0, 35.0, 58.58, 66.58, 73.58, 83.58, 93.58, 101.58, 109.58, 118.58):
        x = C.loc(lx, 0)[0]
        via1_at(c, x, cv)
        pstack(c, x, cv, 1, nx=1, ny=1)
    c.rect(M5, u(-39.8), cv - 800, C.loc(119.38, 0)[0], cv + 800)
    v4(c, xdv, cv)
    # VDD: lq_oneshot's rail, a met5 strap west to a via4 on the VDD trunk
    ov = O.loc(0, 11.1)[1]
    for lx in (0.8, 8.5, 15.8, 28.0):
        x = O.loc(lx, 0)[0]
        via1_at(c, x, ov)
        pstack(c, x, ov, 1, nx=1, ny=1)
    c.rect(M5, O.loc(0.0, 0)[0], ov - 800, xdv - 800, ov + 800)
    v4(c, xdv, ov)
    # VDD: lq_holdoff's rail, a met4 strap under the holdoff (beneath the VSS strap) from the
    # trunk to under the stacks, then up onto them
    hv = H.loc(0, 0.2)[1]
    for lx in (16.0, 22.0):
        x = H.loc(lx, 0)[0]
        via1_at(c, x, hv)
        pstack(c, x, hv, 1, top=4, nx=1, ny=1)
    c.rect(M4, xd0, ysh - 500, H.loc(22.6, 0)[0], ysh + 500)
    c.rect(M4, H.loc(15.4, 0)[0], ysh - 500, H.loc(22.6, 0)[0], hv + 600)

    # VDDH: over the driver's met2 rail (stacks), the n ring, the shifters, the bottom-edge stub
    yh = D.at("VDDH")[1]                      # the label sits on the met2 rail's middle
    c.rect(M5, u(-6.55), yh - 1000, u(86.0), yh + 1000)
    for x in (22, 30, 37, 47, 58, 64, 76, 83):
        pstack(c, u(x), yh, 2)
    # the n-well ring's left column
    pstack(c, nxl, yh, 1, nx=1, ny=1)
    via1_at(c, nxl, yh)
    # shifters: their VDDH rails extended west, met3 up and east, met4 down at x 70
    for blk in (LR, LQ):
        hx, hy = blk.loc(-0.3, 9.665)
        c.rect(M1, hx - 130, blk.loc(0, 9.545)[1], blk.loc(1.8, 0)[0], blk.loc(0, 9.785)[1])
        via1_at(c, hx, hy)
        via2_at(c, hx, hy)
        c.rect(M3, hx - 250, hy - 250, hx + 250, u(33.5))
    c.rect(M3, LR.loc(-0.55, 0)[0], u(32.5), u(70.6), u(33.5))
    for yv3 in (u(32.8), u(33.2)):
        for xv3 in (u(69.8), u(70.2)):
            c.rect(VIA3, xv3 - 100, yv3 - 100, xv3 + 100, yv3 + 100)
    c.rect(M4, u(69.4), yh, u(70.6), u(33.5))
    v4(c, u(70.0), yh)
    # the VDDH port: met4 from the strap down to the bottom edge
    c.rect(M4, u(16.0), YB, u(18.0), yh + 600)
    v4(c, u(17.0), yh)
    c.label(M4, u(17.0), YB + 500, "VDDH")
    return c
