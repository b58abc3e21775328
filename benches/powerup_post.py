"""Post script of the power-up bench (DR12): time armed before PD is released, both orders."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

RELEASE = 4e-6


def armed_time(path, vdd, vddh):
    w = read_wrdata(path)
    t = w["time"]
    vd, vh, anode, qout = need(w, "v(vdd)", "v(vddh)", "v(anode)", "v(qout)")
    vex = vddh - 0.05
    # Armed: excess bias above zero while VDDH is at its full value, before the release.
    armed = (vex - anode > 0) & (vh >= 0.99 * vddh) & (t < RELEASE)
    dt = np.diff(t)
    total = float(np.sum(dt[armed[:-1] & armed[1:]]))
    early = timing.count_edges(t, qout, 0.5 * vdd, "rise", before=RELEASE)
    released = timing.value_at(t, anode, t[-1])
    return total, early, released


def measure():
    vdd = post.param("vdd")
    vddh = post.param("vddh")
    d = post.run_dir()
    a0, e0, r0 = armed_time(os.path.join(d, "order0.txt"), vdd, vddh)
    a1, e1, r1 = armed_time(os.path.join(d, "order1.txt"), vdd, vddh)
    post.emit("vddh_first_armed_ns", a0 * 1e9)
    post.emit("vdd_first_armed_ns", a1 * 1e9)
    post.emit("qout_pulses_before_release", e0 + e1)
    post.emit("anode_after_release_v", max(r0, r1))
    post.emit("armed_ns", max(a0, a1) * 1e9)


post.main(measure)
