"""Post script of the retrigger bench (spurious row, DR1 to DR5)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

TPH1 = 300e-9
WINDOW = 1e-6


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    w = read_wrdata(os.path.join(d, "retrigger.txt"))
    t = w["time"]
    anode, lat, q, rst, qen, rstg, pug = need(
        w, "v(anode)", "v(xd.lat)", "v(xfe.xch.q)", "v(xfe.xch.rst)", "v(xfe.xch.qen)",
        "v(xfe.xch.rstg)", "v(xfe.xch.xdrv.pug)")
    half = 0.5 * vdd
    onset = timing.first_crossing(t, lat, 0.5, "rise", TPH1 - 1e-9, what="avalanche latch")
    rst_rise = timing.first_crossing(t, rst, half, "rise", onset, what="RST")
    rst_fall = timing.first_crossing(t, rst, half, "fall", rst_rise, what="RST")
    q_fall = timing.first_crossing(t, q, half, "fall", rst_rise, what="Q")
    end = rst_fall + WINDOW
    if t[-1] < end:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, before the 1 us window ({end:.4g} s)")
    n_q = timing.count_edges(t, q, half, "rise", rst_fall, end)
    n_qen = timing.count_edges(t, qen, half, "rise", rst_fall, end)
    n_an = timing.count_edges(t, anode, 0.5 * vddh, "rise", rst_fall, end)
    # Overlap: the pull-up's gate below VDDH/2 (pull-up on) while RSTG is above VDDH/2.
    ov = timing.overlap(t, pug, 0.5 * vddh, rstg, 0.5 * vddh, a_high=False,
                        after=onset)
    rearm = timing.first_crossing(t, rstg, 0.5 * vddh, "fall", rst_rise, what="RSTG")
    post.emit("q_edges", n_q)
    post.emit("qen_edges", n_qen)
    post.emit("anode_edges", n_an)
    post.emit("latch_at_rst", timing.value_at(t, lat, rst_rise))
    post.emit("rst_fall_after_q_fall_ns", (rst_fall - q_fall) * 1e9)
    post.emit("overlap_ns", ov * 1e9)
    post.emit("anode_peak_after_rearm_mv", timing.peak(t, anode, rearm + 1e-9, end) * 1e3)
    post.emit("spurious_quenches", max(n_q, n_qen, n_an))


post.main(measure)
