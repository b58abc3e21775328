"""Post script of the wake hold-off bench: the first hold-off after a wake (issue 15).

Pass 2: one photon 2 ns after the wake reset lets go (RSTG falling through VDDH/2). Pass 3: one
photon whose avalanche starts while the wake reset is still on, with the anode re-armed. Each
pass's avalanche is found by the diode model's current; its hold-off is the anode's width at
VDDH/2 (timing.holdoff, as the holdoff bench). A pass 3 avalanche that does not start inside the
reset's tail, or a pass 2 one that starts before the reset let go, fails the measurement: the
case would not be the one named. Each pass prints its hold-off, its error from the nominal
20 + 10 x sel ns, the charge's start (lq_holdoff's CHG rising through VDD/2) less the anode's
rise, and VTH / VDD at the avalanche's onset (5/8 for a settled divider); error_pct is the worse
of the two.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

RELEASE = 21e-9     # PD falls at 20 ns; the wake starts after this


def one_pass(d, name, vdd, vddh, in_tail):
    w = read_wrdata(os.path.join(d, name))
    t = w["time"]
    anode, iav, rstg, rc, vth, chg = need(w, "v(anode)", "v(xd.iav)", "v(xfe.xch.rstg)",
                                          "v(xfe.xch.xhld_rcn)", "v(xfe.xch.xhld_vth)",
                                          "v(xfe.xch.xhld_chg)")
    twr = timing.first_crossing(t, rstg, 0.5 * vddh, "fall", RELEASE, what="RSTG (wake reset end)")
    onsets = timing.avalanche_onsets(t, iav, RELEASE)
    if not onsets:
        raise MeasureError(f"{name}: the photon fired no avalanche")
    onset = onsets[0]
    if in_tail and not (onset < twr and timing.value_at(t, anode, onset) < 0.1 * vddh):
        raise MeasureError(f"{name}: the avalanche at {onset * 1e9:.2f} ns is not in the wake "
                           f"reset's tail (RSTG falls at {twr * 1e9:.2f} ns)")
    if not in_tail and onset < twr:
        raise MeasureError(f"{name}: the avalanche at {onset * 1e9:.2f} ns starts before the wake "
                           f"reset lets go at {twr * 1e9:.2f} ns")
    up, h = timing.holdoff(t, anode, vddh, after=onset)
    rc_start = timing.first_crossing(t, chg, 0.5 * vdd, "rise", onset, up + h,
                                     what="CHG (charge start)")
    if not timing.crossings(t, rc - vth, 0.0, "rise", rc_start, up + h):
        raise MeasureError(f"{name}: the RC node never crosses VTH in the hold-off")
    return onset - twr, h, rc_start - up, timing.value_at(t, vth, onset) / vdd


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    sel = int(round(post.param("sel")))
    nominal = (20 + 10 * sel) * 1e-9
    post.emit("nominal_ns", nominal * 1e9)
    worst = 0.0
    for tag, name, in_tail in (("after", "pass2.txt", False), ("tail", "pass3.txt", True)):
        rel, h, start, vr = one_pass(d, name, vdd, vddh, in_tail)
        err = abs(h - nominal) / nominal * 100
        post.emit(f"{tag}_onset_from_reset_end_ns", rel * 1e9)
        post.emit(f"{tag}_holdoff_ns", h * 1e9)
        post.emit(f"{tag}_error_pct", err)
        post.emit(f"{tag}_start_ns", start * 1e9)
        post.emit(f"{tag}_vth_onset_ratio", vr)
        worst = max(worst, err)
    post.emit("error_pct", worst)


post.main(measure)
