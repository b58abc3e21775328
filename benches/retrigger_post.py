"""Post script of the retrigger bench (spurious row, DR1 to DR5)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

TPH1 = 300e-9
WINDOW = 1e-6


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    w = read_wrdata(os.path.join(d, "retrigger.txt"))
    t = w["time"]
    anode, lat, iav, q, rst, qen, rstg, pug = need(
        w, "v(anode)", "v(xd.lat)", "v(xd.iav)", "v(xfe.xch.q)", "v(xfe.xch.rst)", "v(xfe.xch.qen)",
        "v(xfe.xch.rstg)", "v(xfe.xch.xdrv.pug)")
    r = timing.after_reset(t, iav, rst, q, qen, anode, vdd, vddh, TPH1 - 1e-9, WINDOW)
    onset, rst_rise, rst_fall, end = r["onset"], r["rst_rise"], r["rst_fall"], r["end"]
    q_fall = timing.first_crossing(t, q, 0.5 * vdd, "fall", rst_rise, what="Q")
    # Overlap: the pull-up's gate below VDDH/2 (pull-up on) while RSTG is above VDDH/2.
    ov = timing.overlap(t, pug, 0.5 * vddh, rstg, 0.5 * vddh, a_high=False,
                        after=onset)
    rearm = timing.first_crossing(t, rstg, 0.5 * vddh, "fall", rst_rise, what="RSTG")
    for k in ("q_edges", "qen_edges", "anode_edges"):
        post.emit(k, r[k])
    post.emit("latch_at_rst", timing.value_at(t, lat, rst_rise))
    post.emit("rst_fall_after_q_fall_ns", (rst_fall - q_fall) * 1e9)
    post.emit("overlap_ns", ov * 1e9)
    post.emit("anode_peak_after_rearm_mv", timing.peak(t, anode, rearm + 1e-9, end) * 1e3)
    post.emit("spurious_quenches", r["spurious"])


post.main(measure)
