"""Post script of the quench bench: onset-to-quench of both photons, the worse as the figure.

Also prints, for DR1, whether the avalanche latch is still set when RST rises (it must not be:
the quench rail takes the excess bias below zero).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

TPH1 = 400e-9


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    cols = ("v(anode)", "v(xd.lat)", "v(xfe.xch.q)", "v(xfe.xch.rst)", "v(xfe.xch.rstg)")
    w1 = read_wrdata(os.path.join(d, "pass1.txt"))
    t1 = w1["time"]
    anode1, lat1, q1, rst1, rstg1 = need(w1, *cols)
    on1, d1 = timing.onset_to_quench(t1, lat1, anode1, vddh, after=TPH1 - 1e-9)
    rst_rise = timing.first_crossing(t1, rst1, 0.5 * post.param("vdd"), "rise", on1, what="RST")
    latch_at_rst = timing.value_at(t1, lat1, rst_rise)
    rearm = timing.first_crossing(t1, rstg1, 0.5 * vddh, "fall", rst_rise, what="RSTG")

    w2 = read_wrdata(os.path.join(d, "pass2.txt"))
    t2 = w2["time"]
    anode2, lat2 = need(w2, "v(anode)", "v(xd.lat)")
    on2, d2 = timing.onset_to_quench(t2, lat2, anode2, vddh, after=rearm)
    post.emit("first_onset_to_quench_ns", d1 * 1e9)
    post.emit("rearm_onset_to_quench_ns", d2 * 1e9)
    post.emit("rearm_photon_after_reset_ns", (on2 - rearm) * 1e9)
    post.emit("latch_at_rst", latch_at_rst)
    post.emit("onset_to_quench_ns", max(d1, d2) * 1e9)


post.main(measure)
