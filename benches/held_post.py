"""Post script of the held bench (DR3): RST pulses while the avalanche is held on."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

TPH1 = 300e-9
STUCK = 20e-9   # RST high for longer than this (or at the end of the run) is stuck


def measure():
    vdd = post.param("vdd")
    w = read_wrdata(os.path.join(post.run_dir(), "held.txt"))
    t = w["time"]
    rst, qout = need(w, "v(xfe.xch.rst)", "v(qout)")
    ps = timing.pulses(t, rst, 0.5 * vdd, after=TPH1)
    # A pulse still high when the run ends counts by how long it has been high so far.
    open_for = 0.0
    if timing.high_at_end(t, rst, 0.5 * vdd):
        rises = timing.crossings(t, rst, 0.5 * vdd, "rise", TPH1)
        open_for = t[-1] - (rises[-1] if rises else TPH1)
    if len(ps) < 2 and open_for <= STUCK:
        raise MeasureError(f"only {len(ps)} RST pulse(s) after the photon: the held case "
                           "did not repeat (is the avalanche held on?)")
    widths = [wd for _, wd in ps] or [open_for]
    stuck = any(wd > STUCK for wd in widths) or open_for > STUCK
    post.emit("rst_pulses", len(ps))
    post.emit("rst_width_min_ns", min(widths) * 1e9)
    post.emit("rst_width_max_ns", max(widths) * 1e9)
    post.emit("qout_pulses", timing.count_edges(t, qout, 0.5 * vdd, "rise", TPH1))
    post.emit("rst_stuck", 1 if stuck else 0)


post.main(measure)
