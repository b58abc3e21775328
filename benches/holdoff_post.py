"""Post script of the hold-off bench: hold-off at the anode, its error, its RC and fixed parts."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

TPH1 = 300e-9


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    sel = int(round(post.param("sel")))
    nominal = (20 + 10 * sel) * 1e-9
    w = read_wrdata(os.path.join(d, "holdoff.txt"))
    t = w["time"]
    anode, q, rc, rec = need(w, "v(anode)", "v(xfe.xch.q)", "v(xfe.xch.xhld.rcn)",
                             "v(xfe.xch.xhld.tripb)")
    up, h = timing.holdoff(t, anode, vddh, after=TPH1 - 1e-9)
    # RC part: the RC node leaves its idle level (5 % of VDD) to the recovery inverter's output
    # switching through VDD/2.
    rc_start = timing.first_crossing(t, rc, 0.05 * vdd, "rise", TPH1 - 1e-9, what="RC node")
    rec_sw = timing.first_crossing(t, rec, 0.5 * vdd, "both", rc_start, what="recovery inverter")
    rc_part = rec_sw - rc_start
    post.emit("holdoff_ns", h * 1e9)
    post.emit("nominal_ns", nominal * 1e9)
    post.emit("rc_part_ns", rc_part * 1e9)
    post.emit("fixed_part_ns", (h - rc_part) * 1e9)
    post.emit("error_pct", abs(h - nominal) / nominal * 100)


post.main(measure)
