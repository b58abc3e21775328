"""lq_reset drawn: the two reset nfets (nfet_g5v0d10v5) from ANODE to VSS in a substrate tap ring.

Drawn by `make layout` (layout/channel.py), which writes build/gds/lq_reset.gds.

XMRS (96 um in 12 fingers of 8 um) on the left, XMRW (6 um in 2 fingers of 3 um) on its right,
both with their gate bars on top. Drains (ANODE): a 0.37 um met2 stripe on each, via2s up to one
met3 plate over both devices (the anode's discharge). Sources (VSS): met2 stripes down to a
1.2 um met2 bar over the bottom row of the tap ring. One thick-oxide marker over the whole cell.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)

GAP = 1500          # diffusion of XMRS to diffusion of XMRW (their hvntm 1.13 um apart)
CLR = 725           # device diffusion to the tap ring's diffusion (hvntm to p tap >= 0.185)
TW = 410            # tap ring diffusion width


def tap_col(c, x0, y0, x1, y1):
    """A vertical substrate tap from y0 to y1 (x1 - x0 = 410): licons in a column, li, met1."""
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(PSDM, x0 - IMP, y0 - IMP, x1 + IMP, y1 + IMP)
    return licon_column(c, (x0 + x1) // 2, y0, y1, margin=120)


def via1_col(c, cx, y0, y1):
    """via1s in a column on a met1 stripe at cx, with met1 and met2 260 wide from y0 to y1."""
    for p in cuts(99, y1 - y0, 150, 170, 85):
        c.rect(VIA1, cx - 75, y0 + p, cx + 75, y0 + p + 150)
    c.rect(M1, cx - 130, y0, cx + 130, y1)
    return c.rect(M2, cx - 130, y0, cx + 130, y1)


def via2_col(c, cx, y0, y1):
    """via2s in a column on a met2 stripe at cx, met2 and met3 370 wide from y0 to y1."""
    for p in cuts(99, y1 - y0, 200, 200, 85):
        c.rect(VIA2, cx - 100, y0 + p, cx + 100, y0 + p + 200)
    c.rect(M2, cx - 185, y0, cx + 185, y1)
    return c.rect(M3, cx - 185, y0, cx + 185, y1)


def draw_lq_reset(ly):
    c = Cell(ly, "lq_reset")
    kind = "nfet_g5v0d10v5"
    s = mos(c, 0, 0, kind, 96, 0.5, 12)                   # XMRS: drains ANODE, sources VSS
    xw = s["box"][2] + IMP + GAP
    w = mos(c, xw, 0, kind, 6, 0.5, 2)                    # XMRW
    hs, hw = 8000, 3000                                   # finger heights
    x1 = w["box"][2] - IMP                                # right edge of XMRW's diffusion
    # tap ring
    yb0, yb1 = -CLR - TW, -CLR
    yt0 = s["box"][3] + 600
    yt1 = yt0 + TW
    xl0, xr1 = -CLR - TW, x1 + CLR + TW
    bot = tap(c, xl0, yb0, xr1, yb1)
    tap(c, xl0, yt0, xr1, yt1)
    for x0 in (xl0, xr1 - TW):          # columns between the rows; li and met1 bridged to them
        tap_col(c, x0, yb1, x0 + TW, yt0)
        cx = x0 + TW // 2
        c.rect(LI, cx - 85, (yb0 + yb1) // 2 - 85, cx + 85, (yt0 + yt1) // 2 + 85)
        c.rect(M1, cx - 115, (yb0 + yb1) // 2 - 115, cx + 115, (yt0 + yt1) // 2 + 115)
    c.rect(HVI, xl0 - HVI_ENC, yb0 - HVI_ENC, xr1 + HVI_ENC, yt1 + HVI_ENC)
    # VSS: met2 bar over the bottom row, via1s on the row's met1
    vb = c.rect(M2, xl0, yb0 - 500, xr1, yb1 + 300)
    for p in cuts(99, bot[2] - bot[0] - 400, 150, 170, 0)[::2]:
        x = bot[0] + 200 + p + 75
        c.rect(VIA1, x - 75, (yb0 + yb1) // 2 - 75, x + 75, (yb0 + yb1) // 2 + 75)
    c.rect(M1, bot[0], (yb0 + yb1) // 2 - 160, bot[2], (yb0 + yb1) // 2 + 160)
    # drains up to the ANODE met3 plate, sources down to the VSS bar
    for dev, h in ((s, hs), (w, hw)):
        for k, r in enumerate(dev["sd"]):
            cx = (r[0] + r[2]) // 2
            if k % 2:
                via1_col(c, cx, 200, h - 200)
                via2_col(c, cx, 200, h - 200)
            else:
                via1_col(c, cx, 200, h - 200)
                c.rect(M2, cx - 130, vb[3] - 10, cx + 130, h - 200)
    sd = s["sd"]
    c.rect(M3, (sd[1][0] + sd[1][2]) // 2 - 185, 200, (sd[-2][0] + sd[-2][2]) // 2 + 185, hs - 200)
    wd = w["sd"][1]
    c.rect(M3, (sd[-2][0] + sd[-2][2]) // 2, 200, (wd[0] + wd[2]) // 2 + 185, hw - 200)
    # ports
    c.label(M3, (sd[5][0] + sd[5][2]) // 2, hs // 2, "ANODE")
    g = s["g"]
    c.label(M1, (g[0] + g[2]) // 2, (g[1] + g[3]) // 2, "RSTS")
    g = w["g"]
    c.label(M1, (g[0] + g[2]) // 2, (g[1] + g[3]) // 2, "RSTG")
    c.label(M2, (vb[0] + vb[2]) // 2, (vb[1] + vb[3]) // 2, "VSS")
    return c
