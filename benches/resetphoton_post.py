"""Post script of the photon-during-reset bench (issue 4 case 1)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

TPH1 = 300e-9


def measure():
    vdd = post.param("vdd")
    vddh = post.param("vddh")
    w = read_wrdata(os.path.join(post.run_dir(), "resetphoton.txt"))
    t = w["time"]
    anode, iav, rst, qout = need(w, "v(anode)", "v(xd.iav)", "v(xfe.xch.rst)", "v(qout)")
    onsets = timing.avalanche_onsets(t, iav, TPH1 - 1e-9)
    in_reset = [o for o in onsets if timing.value_at(t, rst, o) > 0.5 * vdd]
    if not in_reset:
        raise MeasureError("no photon fired while RST was high: the case was not exercised")
    quenches = timing.count_edges(t, anode, 0.9 * vddh, "rise", TPH1 - 1e-9)
    pulses = timing.count_edges(t, qout, 0.5 * vdd, "rise", TPH1 - 1e-9)
    post.emit("photons_in_reset", len(in_reset))
    post.emit("quenches", quenches)
    post.emit("qout_pulses", pulses)
    post.emit("missed_pulses", quenches - pulses)


post.main(measure)
