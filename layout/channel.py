"""Lecquen channel layout: the device functions and the driver of the drawn leaf blocks (sky130A).

Run by `make layout` with $PYTHON_EXE (it has the klayout module):

    python layout/channel.py OUTDIR [CELL ...]

writes OUTDIR/CELL.gds for each drawn cell (all of them when none is named). GDS goes to build/
and is never committed. The few device functions below draw the devices the cells use; each
block is then placed and wired by explicit coordinates. All coordinates are integers in nm
(database unit 1 nm); every vertex is on the kit's 5 nm grid.
"""
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("make layout: the klayout Python module is missing (run it with $PYTHON_EXE, "
             "which has it)")

# ---- layers (GDS layer, datatype) of sky130A ------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, M1, VIA1, M2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4 = (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, HVI, HVNTM, LVTN, NPC = (93, 44), (94, 20), (75, 20), (125, 20), (125, 44), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), LI: (67, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), LI: (67, 16)}

# ---- rules used below (nm) ------------------------------------------------------------------
CT = 170            # licon and mcon edge
SD = 290            # source/drain stripe: a 170 licon 60 from each gate (licon to gate >= 55)
ENDCAP = 130        # gate poly past the diffusion
BAR = 190           # diffusion to the gate bar (poly licon to p diffusion >= 235, 50 enclosure)
IMP = 125           # nsdm/psdm around diffusion
NW_THIN, NW_HV = 180, 330   # n-well around p diffusion: 1.8 V, and 5 V devices
HVI_ENC = 180       # thick-oxide marker around diffusion


def g5(v):
    """Snap to the 5 nm grid (rounding half away from zero)."""
    return int(5 * round(v / 5.0))


class Cell:
    """A layout cell: rectangles by layer, labels, and child instances."""

    def __init__(self, layout, name):
        self.ly = layout
        self.c = layout.create_cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g5(x0), g5(x1)))
        y0, y1 = sorted((g5(y0), g5(y1)))
        self.c.shapes(self.ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, x, y, text):
        """A port: text on the metal's label purpose and a small pin shape under it."""
        self.c.shapes(self.ly.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(g5(x), g5(y))))
        self.c.shapes(self.ly.layer(*PIN[layer])).insert(
            db.Box(g5(x) - 70, g5(y) - 70, g5(x) + 70, g5(y) + 70))

    def place(self, child, x, y, rot=0, mirror=False):
        t = db.Trans(rot, mirror, g5(x), g5(y))
        self.c.insert(db.CellInstArray(child.c.cell_index(), t))


# ---- contacts and vias ----------------------------------------------------------------------
def cuts(n, length, size, space, margin):
    """Positions (lower edges) of n-or-fewer cuts centred in a span of `length`."""
    n = max(1, min(n, (length - 2 * margin + space) // (size + space)))
    used = n * size + (n - 1) * space
    start = (length - used) // 2
    return [g5(start + k * (size + space)) for k in range(n)]


def licon_column(c, cx, y0, y1, margin=60):
    """licons in a vertical column between y0 and y1 (the diffusion or tap), li over them, and
    mcons with a met1 stripe over the li. Returns the met1 rectangle."""
    ys = [y0 + p for p in cuts(99, y1 - y0, CT, CT, margin)]
    for y in ys:
        c.rect(LICON, cx - 85, y, cx + 85, y + CT)
    c.rect(LI, cx - 85, ys[0] - 80, cx + 85, ys[-1] + CT + 80)
    ms = [ys[0] - 80 + p for p in cuts(99, ys[-1] + CT + 80 - (ys[0] - 80), CT, 190, 30)]
    for y in ms:
        c.rect(MCON, cx - 85, y, cx + 85, y + CT)
    return c.rect(M1, cx - 115, ms[0] - 60, cx + 115, ms[-1] + CT + 60)


def via1_at(c, x, y):
    """via1 (150) centred at x, y with met1 and met2 pads around it."""
    c.rect(VIA1, x - 75, y - 75, x + 75, y + 75)
    c.rect(M1, x - 130, y - 160, x + 130, y + 160)
    c.rect(M2, x - 130, y - 160, x + 130, y + 160)


def via2_at(c, x, y):
    """via2 (200) centred at x, y with met2 and met3 pads."""
    c.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
    c.rect(M2, x - 185, y - 185, x + 185, y + 185)
    c.rect(M3, x - 185, y - 185, x + 185, y + 185)


def via3_at(c, x, y):
    """via3 (200) centred at x, y with met3 and met4 pads."""
    c.rect(VIA3, x - 100, y - 100, x + 100, y + 100)
    c.rect(M3, x - 190, y - 190, x + 190, y + 190)
    c.rect(M4, x - 190, y - 190, x + 190, y + 190)


def strap(c, rects, y):
    """Join met1 stripes with a met2 line at height y: a via1 on each stripe's centre line."""
    xs = [(r[0] + r[2]) // 2 for r in rects]
    for x in xs:
        via1_at(c, x, y)
    return c.rect(M2, min(xs) - 130, y - 160, max(xs) + 130, y + 160)


def gate_bar(c, gx0, gx1, by0):
    """A contacted poly gate bar, 270 nm high, from gx0 to gx1 (at least 330 nm wide, for one
    licon with 80 nm of poly at its ends) with its bottom at by0: licons, npc, li, mcons and a
    met1 stripe of 0.083 um2 or more. Returns the met1 stripe."""
    bx0, bx1 = min(gx0, (gx0 + gx1) // 2 - 165), max(gx1, (gx0 + gx1) // 2 + 165)
    c.rect(POLY, bx0, by0, bx1, by0 + 270)
    xs = [bx0 + p for p in cuts(99, bx1 - bx0, CT, CT, 80)]
    for xc in xs:
        c.rect(LICON, xc, by0 + 50, xc + CT, by0 + 220)
    c.rect(NPC, xs[0] - 100, by0 - 50, xs[-1] + CT + 100, by0 + 320)
    c.rect(LI, xs[0] - 80, by0 + 50, xs[-1] + CT + 80, by0 + 220)
    ms = [xs[0] - 80 + p for p in cuts(99, xs[-1] + CT + 80 - (xs[0] - 80), CT, 190, 0)]
    for xm in ms:
        c.rect(MCON, xm, by0 + 50, xm + CT, by0 + 220)
    gm0, gm1 = ms[0] - 60, ms[-1] + CT + 60
    if gm1 - gm0 < 400:         # met1 area >= 0.083 um2 at 0.23 um high
        gm0, gm1 = (gm0 + gm1) // 2 - 200, (gm0 + gm1) // 2 + 200
    return c.rect(M1, gm0, by0 + 20, gm1, by0 + 250)


def via2_pin(c, x, y):
    """via2 onto a met3 track at (x, y) with its met2 pad (280 x 370: enclosure 40 / 85)."""
    c.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
    c.rect(M2, x - 140, y - 185, x + 140, y + 185)


def via3_pin(c, x, y):
    """via3 onto a met3 track at (x, y) with its met4 pad (400 x 400)."""
    c.rect(VIA3, x - 100, y - 100, x + 100, y + 100)
    c.rect(M4, x - 200, y - 200, x + 200, y + 200)


# ---- devices --------------------------------------------------------------------------------
MOS = {
    # name: (p-type, thick oxide, lvt)
    "nfet_01v8": (False, False, False),
    "pfet_01v8": (True, False, False),
    "pfet_01v8_lvt": (True, False, True),
    "nfet_g5v0d10v5": (False, True, False),
    "pfet_g5v0d10v5": (True, True, False),
}


def mos(c, x, y, kind, w, l, nf=1, gate="top", well=True):
    """A MOSFET of total width w and length l (um) in nf vertical fingers; (x, y) is the lower
    left corner of its diffusion. Source/drain stripes alternate S, D, S, ... from the left, each
    with licons, li and a met1 stripe; the gates are joined by a poly bar above (gate="top") or
    below ("bottom") the diffusion, contacted along its length, with a met1 stripe. well=False
    leaves out a p device's n-well (for devices that share one drawn by the block).

    Returns a dict: 'sd' the met1 stripes left to right, 'g' the gate's met1 stripe, 'box' the
    device's extent with implants and well."""
    ptype, thick, lvt = MOS[kind]
    wf = g5(w * 1000 / nf)
    ln = g5(l * 1000)
    x, y = g5(x), g5(y)
    xr = x + nf * ln + (nf + 1) * SD
    c.rect(DIFF, x, y, xr, y + wf)
    sd = []
    for k in range(nf + 1):
        cx = x + k * (ln + SD) + SD // 2
        sd.append(licon_column(c, cx, y, y + wf))
    # gate fingers and bar
    if gate == "top":
        by0 = y + wf + BAR
        fy0, fy1 = y - ENDCAP, by0
    else:
        by0 = y - BAR - 270
        fy0, fy1 = by0 + 270, y + wf + ENDCAP
    for k in range(nf):
        gx = x + SD + k * (ln + SD)
        c.rect(POLY, gx, fy0, gx + ln, fy1)
    g = gate_bar(c, x + SD, x + SD + nf * ln + (nf - 1) * SD, by0)
    # implants, thick-oxide marker, threshold adjust, well
    ex0, ey0, ex1, ey1 = x, y, xr, y + wf
    c.rect(PSDM if ptype else NSDM, ex0 - IMP, ey0 - IMP, ex1 + IMP, ey1 + IMP)
    box = [ex0 - IMP, min(ey0 - IMP, by0), ex1 + IMP, max(ey1 + IMP, by0 + 270)]
    if thick:
        c.rect(HVI, ex0 - HVI_ENC, ey0 - HVI_ENC, ex1 + HVI_ENC, ey1 + HVI_ENC)
        if not ptype:
            c.rect(HVNTM, ex0 - 185, ey0 - 185, ex1 + 185, ey1 + 185)
    if lvt:
        c.rect(LVTN, ex0 - 180, ey0 - 180, ex1 + 180, ey1 + 180)
    if ptype and well:
        e = NW_HV if thick else NW_THIN
        c.rect(NWELL, ex0 - e, ey0 - e, ex1 + e, ey1 + e)
        if thick:
            c.rect(HVI, ex0 - e, ey0 - e, ex1 + e, ey1 + e)
        box = [min(box[0], ex0 - e), min(box[1], ey0 - e), max(box[2], ex1 + e),
               max(box[3], ey1 + e)]
    return {"sd": sd, "g": g, "box": box}


def tap(c, x0, y0, x1, y1, ntype=False, thick=False):
    """A substrate (p) or n-well (n) tap: the tap diffusion from x0 to x1 (horizontal, at least
    0.29 um high), its implant, licons, li and a met1 stripe. An n tap brings its own n-well
    edge; a well shared with devices is drawn by the block. Returns the met1 stripe."""
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(NSDM if ntype else PSDM, x0 - IMP, y0 - IMP, x1 + IMP, y1 + IMP)
    if thick:
        c.rect(HVI, x0 - HVI_ENC, y0 - HVI_ENC, x1 + HVI_ENC, y1 + HVI_ENC)
    cy = (y0 + y1) // 2
    xs = [x0 + p for p in cuts(999, x1 - x0, CT, CT, 120)]  # tap past its end licons >= 120
    for xc in xs:
        c.rect(LICON, xc, cy - 85, xc + CT, cy + 85)
    c.rect(LI, xs[0] - 80, cy - 85, xs[-1] + CT + 80, cy + 85)
    ms = [xs[0] - 80 + p for p in cuts(999, xs[-1] + CT + 80 - (xs[0] - 80), CT, 190, 0)]
    for xm in ms:
        c.rect(MCON, xm, cy - 85, xm + CT, cy + 85)
    m0, m1 = ms[0] - 60, ms[-1] + CT + 60
    if m1 - m0 < 400:           # met1 area >= 0.083 um2 at 0.23 um high
        m0, m1 = (m0 + m1) // 2 - 200, (m0 + m1) // 2 + 200
    return c.rect(M1, m0, cy - 115, m1, cy + 115)


def mim(c, x, y, w, l):
    """cap_mim_m3_1 of w x l um: capm (top plate) at (x, y), met3 bottom plate around it with a
    1.6 um tongue to the right carrying via2s down to met2, via3s on the capm up to a met4
    plate. Returns (top plate met4, bottom plate met2 pad)."""
    wn, lnn = g5(w * 1000), g5(l * 1000)
    x, y = g5(x), g5(y)
    c.rect(CAPM, x, y, x + wn, y + lnn)
    c.rect(M3, x - 140, y - 140, x + wn + 1600, y + lnn + 140)
    # via3 array on the capm, 200 from its edge
    for vx in cuts(99, wn, 200, 200, 200):
        for vy in cuts(99, lnn, 200, 200, 200):
            c.rect(VIA3, x + vx, y + vy, x + vx + 200, y + vy + 200)
    top = c.rect(M4, x, y, x + wn, y + lnn)
    # bottom plate: via2 column in the tongue, 0.8 um from the capm
    tx = x + wn + 800
    for vy in cuts(99, lnn, 200, 200, 200):
        c.rect(VIA2, tx + 100, y + vy, tx + 300, y + vy + 200)
    bot = c.rect(M2, tx + 40, y, tx + 360, y + lnn)
    return top, bot


def res_hpo(c, x, y, w, l):
    """res_high_po of width w and body length l (um), vertical, body from y to y + l at x; its
    heads carry the 0.19 x 2.0 um slot licon, li and a met1 stripe. Returns (bottom head met1,
    top head met1)."""
    wn, ln = g5(w * 1000), g5(l * 1000)
    x, y = g5(x), g5(y)
    head = 2160
    c.rect(POLY, x, y - head, x + wn, y + ln + head)
    c.rect(POLYRES, x, y, x + wn, y + ln)
    for (s0, s1) in ((y - head + 80, y - 80), (y + ln + 80, y + ln + head - 80)):
        cx = x + wn // 2
        c.rect(LICON, cx - 95, s0, cx + 95, s1)
    m = []
    for (s0, s1) in ((y - head + 80, y - 80), (y + ln + 80, y + ln + head - 80)):
        cx = x + wn // 2
        c.rect(LI, cx - 95, s0 - 80, cx + 95, s1 + 80)
        ms = [s0 - 80 + p for p in cuts(99, s1 - s0 + 160, CT, 190, 0)]
        for ym in ms:
            c.rect(MCON, cx - 85, ym, cx + 85, ym + CT)
        m.append(c.rect(M1, cx - 115, ms[0] - 60, cx + 115, ms[-1] + CT + 60))
    e = max(200, (1270 - wn + 1) // 2)      # rpm at least 1.27 um wide
    for lay in (RPM, PSDM, NPC):
        c.rect(lay, x - e, y - head - 200, x + wn + e, y + ln + head + 200)
    return m[0], m[1]


# ---- one-device cells: each device function alone, for `signoff/devices.toml` ---------------
def dev_cells(ly):
    cells = {}

    def fet(name, kind, w, l, nf):
        c = Cell(ly, name)
        ptype, thick, _ = MOS[kind]
        d = mos(c, 0, 0, kind, w, l, nf)
        b = d["box"]
        # body tap below the device, 0.5 um clear of its implant/well
        ty = b[1] - 600 - 410
        if ptype:
            e = NW_HV if thick else NW_THIN
            t = tap(c, 0, ty, d["sd"][-1][2], ty + 410, ntype=True, thick=thick)
            c.rect(NWELL, b[0], ty - e, b[2], b[3])
            if thick:
                c.rect(HVI, b[0], ty - e, b[2], b[3])
        else:
            t = tap(c, 0, ty, d["sd"][-1][2], ty + 410, thick=thick)
            if thick:
                c.rect(HVI, b[0] - 55, ty - HVI_ENC, b[2] + 55, b[3])
        src, drn = d["sd"][0::2], d["sd"][1::2]
        ym = (d["sd"][0][1] + d["sd"][0][3]) // 2
        if len(src) > 1:
            strap(c, src, ym)
        s = src[0]
        c.label(M1, (s[0] + s[2]) // 2, (s[1] + s[3]) // 2, "S")
        if len(drn) > 1:
            strap(c, drn, ym)
        s = drn[0]
        c.label(M1, (s[0] + s[2]) // 2, (s[1] + s[3]) // 2, "D")
        g = d["g"]
        c.label(M1, (g[0] + g[2]) // 2, (g[1] + g[3]) // 2, "G")
        c.label(M1, (t[0] + t[2]) // 2, (t[1] + t[3]) // 2, "B")
        cells[name] = c

    fet("dev_nfet", "nfet_01v8", 1, 0.15, 1)
    fet("dev_pfet", "pfet_01v8", 2, 0.25, 2)
    fet("dev_pfetlvt", "pfet_01v8_lvt", 0.84, 0.35, 1)
    fet("dev_nfethv", "nfet_g5v0d10v5", 4, 0.5, 2)
    fet("dev_pfethv", "pfet_g5v0d10v5", 6, 0.5, 1)
    c = Cell(ly, "dev_mim")
    top, bot = mim(c, 0, 0, 4, 4)
    c.label(M4, (top[0] + top[2]) // 2, (top[1] + top[3]) // 2, "C0")
    c.label(M2, (bot[0] + bot[2]) // 2, (bot[1] + bot[3]) // 2, "C1")
    cells["dev_mim"] = c
    c = Cell(ly, "dev_res")
    r0, r1 = res_hpo(c, 0, 0, 0.35, 10)
    t = tap(c, -2400, -3000, -1000, -2590)
    c.label(M1, (r0[0] + r0[2]) // 2, (r0[1] + r0[3]) // 2, "R0")
    c.label(M1, (r1[0] + r1[2]) // 2, (r1[1] + r1[3]) // 2, "R1")
    c.label(M1, (t[0] + t[2]) // 2, (t[1] + t[3]) // 2, "B")
    cells["dev_res"] = c
    return cells


# The drawn leaf blocks, one file each beside this one (layout/<cell>.py, as cells/ has one
# block a file); each defines draw_<cell>(ly) with the device functions above.
BLOCKS = ["lq_bias", "lq_comparator", "lq_level_shifter", "lq_driver", "lq_reset", "lq_holdoff", "lq_oneshot", "lq_control", "lq_channel"]


def write(c, out):
    """Write one cell and its tree to OUTDIR/<name>.gds."""
    one = db.Layout()
    one.dbu = 0.001
    top = one.create_cell(c.name)
    top.copy_tree(c.c)
    one.write(os.path.join(out, c.name + ".gds"))


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: channel.py OUTDIR [CELL ...]")
    if not os.environ.get("PDK_ROOT") or not os.path.isdir(
            os.path.join(os.environ["PDK_ROOT"], "sky130A")):
        sys.exit("make layout: the sky130A kit is missing ($PDK_ROOT/sky130A)")
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    devs = dev_cells(ly)
    want = argv[2:] or sorted(devs) + BLOCKS
    for name in want:
        if name in devs:
            write(devs[name], out)
        elif name in BLOCKS:
            mod = __import__(name)
            one = db.Layout()
            one.dbu = 0.001
            write(getattr(mod, "draw_" + name)(one), out)
        else:
            sys.exit("channel.py: no cell named %s" % name)
    print("channel.py: wrote %s to %s" % (", ".join(want), out))


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main(sys.argv)
