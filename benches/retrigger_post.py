"""Post script of the retrigger bench (spurious row, DR1 to DR5, and the re-arm margin).

Pass 1 (retrigger.txt): the counts after the reset and the DR1-DR4 figures. Pass 2's last
ramp (trip_ramp.txt): trip-, the anode's voltage where Q falls on it of the same run (same
mismatch sample), and the re-arm margin: trip- less the anode's peak after re-arm (invariant 3:
at least 100 mV). A trip- that cannot be read ends the script with its reason and exit status 1,
and signoff then takes no figure of the run (the pass-1 figures printed before it included).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import MeasureError, read_wrdata, need  # noqa: E402

TPH1 = 300e-9
WINDOW = 1e-6
# pass 2's last ramp (benches/retrigger.spice): the anode above trip+ until 308 ns, then from the
# last reading + 12 mV (at 308.5 ns) down to it - 1 mV at 333.5 ns
T_LIFT_END = 308e-9
T_RAMP0, T_RAMP1 = 308.5e-9, 333.5e-9


def trip_fall(d, vdd):
    """trip- (V) from pass 2's last ramp."""
    w = read_wrdata(os.path.join(d, "trip_ramp.txt"))
    t = w["time"]
    anode, q = need(w, "v(anode)", "v(xfe.xch.q)")
    half = 0.5 * vdd
    if timing.value_at(t, q, T_LIFT_END) < half:
        raise MeasureError("trip-: Q is low at the end of the lift above trip+ (the comparator did "
                           "not trip)")
    start = timing.value_at(t, anode, T_RAMP0 + 1e-9)
    tf, vtrip = timing.value_at_crossing(t, anode, q, half, "fall", T_LIFT_END, T_RAMP1,
                                         what="Q on the last ramp")
    if not vtrip < start - 1e-3:
        raise MeasureError(f"trip-: Q fell at {tf:.4g} s with the anode at {vtrip:.4g} V, not "
                           f"inside the last ramp (from {start:.4g} V): trip- lies above it")
    return vtrip


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    w = read_wrdata(os.path.join(d, "retrigger.txt"))
    t = w["time"]
    anode, lat, iav, q, rst, qen, rstg, pug = need(
        w, "v(anode)", "v(xd.lat)", "v(xd.iav)", "v(xfe.xch.q)", "v(xfe.xch.rst)", "v(xfe.xch.qen)",
        "v(xfe.xch.rstg)", "v(xfe.xch.xdrv_pug)")
    r = timing.after_reset(t, iav, rst, q, qen, anode, vdd, vddh, TPH1 - 1e-9, WINDOW)
    onset, rst_rise, rst_fall, end = r["onset"], r["rst_rise"], r["rst_fall"], r["end"]
    q_fall = timing.first_crossing(t, q, 0.5 * vdd, "fall", rst_rise, what="Q")
    # Overlap: the pull-up's gate below VDDH/2 (pull-up on) while RSTG is above VDDH/2.
    ov = timing.overlap(t, pug, 0.5 * vddh, rstg, 0.5 * vddh, a_high=False,
                        after=onset)
    rearm = timing.first_crossing(t, rstg, 0.5 * vddh, "fall", rst_rise, what="RSTG")
    peak = timing.peak(t, anode, rearm + 1e-9, end)
    for k in ("q_edges", "qen_edges", "anode_edges"):
        post.emit(k, r[k])
    post.emit("latch_at_rst", timing.value_at(t, lat, rst_rise))
    post.emit("rst_fall_after_q_fall_ns", (rst_fall - q_fall) * 1e9)
    post.emit("overlap_ns", ov * 1e9)
    post.emit("anode_peak_after_rearm_mv", peak * 1e3)
    post.emit("spurious_quenches", r["spurious"])
    vtrip = trip_fall(d, vdd)
    post.emit("trip_fall_mv", vtrip * 1e3)
    post.emit("rearm_margin_mv", (vtrip - peak) * 1e3)


post.main(measure)
