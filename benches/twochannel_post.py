"""Post script of the two-channel bench (DR7, issue 4 case 3)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

TPH1 = 300e-9


def measure():
    vdd = post.param("vdd")
    vddh = post.param("vddh")
    w = read_wrdata(os.path.join(post.run_dir(), "twochannel.txt"))
    t = w["time"]
    anode, iav, q, rst, qen, vref, qout1, anode1 = need(
        w, "v(anode2)", "v(xd2.iav)", "v(xch2.q)", "v(xch2.rst)", "v(xch2.qen)", "v(vref)",
        "v(qout1)", "v(anode1)")
    half = 0.5 * vdd
    r = timing.after_reset(t, iav, rst, q, qen, anode, vdd, vddh, TPH1 - 1e-9)
    post.emit("vref_mv", timing.value_at(t, vref, TPH1 - 10e-9) * 1e3)
    post.emit("sleeping_qout_pulses", timing.count_edges(t, qout1, half, "rise"))
    post.emit("sleeping_anode_min_v", min(anode1[t > 100e-9]))
    post.emit("spurious_quenches", r["spurious"])


post.main(measure)
