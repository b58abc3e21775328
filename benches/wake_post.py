"""Post script of the wake bench: release to the first valid quench (DR5, DR6, issue 4 case 2)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need  # noqa: E402

LIMIT_QUENCH = 4e-9     # a valid quench: onset to 90 % of VDDH within this
ARMED_V = 0.1           # re-armed: the anode back below this after the quench


def first_valid_quench(t, pd, anode, iav, qout, vdd, vddh):
    release = timing.first_crossing(t, pd, 0.5 * vdd, "fall", what="PD")
    for onset in timing.avalanche_onsets(t, iav, release):
        q90s = timing.crossings(t, anode, 0.9 * vddh, "rise", onset)
        if not q90s or q90s[0] - onset > LIMIT_QUENCH:
            continue
        q90 = q90s[0]
        if not timing.crossings(t, qout, 0.5 * vdd, "rise", onset, q90 + 5e-9):
            continue
        if not timing.crossings(t, anode, ARMED_V, "fall", q90):
            continue
        return release, onset, q90
    # No valid quench in the whole run: the figure is then the run's length after the release, a
    # lower bound on the true release-to-quench time (and past the limit, as the run is longer).
    print(f"no valid quench (QOUT pulse, onset to 90 % within 4 ns, then re-arm) in the run: "
          f"release-to-quench printed as its lower bound, the run's {t[-1] - release:.4g} s")
    return release, None, t[-1]


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    names = ("v(pd)", "v(anode)", "v(xd.iav)", "v(qout)")
    w1 = read_wrdata(os.path.join(d, "pass1.txt"))
    t1 = w1["time"]
    pd, anode, iav, qout = need(w1, *names)
    rel, _, q90 = first_valid_quench(t1, pd, anode, iav, qout, vdd, vddh)
    # Invariant 4: no QOUT pulse from the release until the wake reset has ended: the reset
    # device let go (RSTG falling), or an avalanche ended it (R9: lq_control's ABORT rising, which
    # drops the reset and lets QOUT through about 0.5 ns before RSTG has fallen). A photon that
    # fires after that is a real quench with its own QOUT pulse.
    rstg, abort = need(w1, "v(xfe.xch.rstg)", "v(xfe.xch.abort)")
    ends = timing.crossings(t1, rstg, 0.5 * vddh, "fall", rel)
    if ends:
        wake_end = ends[0]
    else:
        # The wake reset never ended: every QOUT pulse of the run counts as one during the wake.
        print("RSTG (the wake reset) does not fall after the release: the wake lasts the whole run")
        wake_end = t1[-1]
    aborts = timing.crossings(t1, abort, 0.5 * vdd, "rise", rel, wake_end)
    if aborts:
        wake_end = aborts[0]
    post.emit("qout_pulses_during_wake", timing.count_edges(t1, qout, 0.5 * vdd, "rise", rel,
                                                            wake_end))
    # DR2 at the wake reset: time the pull-up is on (its gate below VDDH/2) while RSTG is up.
    pug = need(w1, "v(xfe.xch.xdrv_pug)")[0]
    post.emit("wake_overlap_ns", timing.overlap(t1, pug, 0.5 * vddh, rstg, 0.5 * vddh,
                                                a_high=False, after=rel, before=wake_end) * 1e9)
    post.emit("release_to_quench_ns", (q90 - rel) * 1e9)

    w2 = read_wrdata(os.path.join(d, "pass2.txt"))
    t2 = w2["time"]
    pd2, anode2, iav2, qout2 = need(w2, *names)
    rel2, onset2, q902 = first_valid_quench(t2, pd2, anode2, iav2, qout2, vdd, vddh)
    post.emit("dr6_release_to_quench_ns", (q902 - rel2) * 1e9)
    if onset2 is None:
        # No quench to take a hold-off from: first_holdoff_* is not printed, so its row reads
        # "not measured", which fails.
        print("pass 2: no valid quench, so no first hold-off")
        return
    _, h = timing.holdoff(t2, anode2, vddh, after=onset2)
    post.emit("first_holdoff_ns", h * 1e9)
    post.emit("first_holdoff_error_pct", abs(h - 50e-9) / 50e-9 * 100)


post.main(measure)
