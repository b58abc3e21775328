"""Post script of the hold-off bench: hold-off at the anode, long-armed and after photons across
the reset (R11), its error, and the long-armed hold-off's RC and fixed parts (DR9).

Pass 1: one photon on the long-armed channel. Its hold-off is the anode's 50 %-of-VDDH rising
crossing to the next falling one. Its RC part runs from the charging inverter's output (CHG)
rising through VDD/2 to the RC node crossing the threshold VTH; the fixed part is the rest (the
anode's rise, the start of the charge, the comparator, the one-shot, control, shifter, interlock
and reset delays and the anode's fall).
Pass 2 (deck parameter sweep = 1): cycles of PER, each with photon A (as pass 1's) and photon B
swept from RST rising to 1 ns after RST falls in steps of DSW. Each B's avalanche is found by
the diode model's current; the hold-off that follows it is measured at the anode as in pass 1.
A B that meets an excess bias below zero (the anode still at the rail) fires no avalanche and
has no hold-off. A B that meets the excess bias just as it crosses zero, at the top of the
reset's fall, fires an avalanche that ends by itself as the anode passes back over V_EX; the
reset goes on, and no hold-off follows: these are counted (sweep_absorbed) with their largest
charge, and any other B that is followed by no hold-off fails the measurement.
error_pct is the worst of pass 1 and every B, from the nominal 20 + 10 x sel ns.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

TPH1 = 300e-9
DSW = 0.5e-9       # the deck's {dsw}
TAIL = 1e-9        # the sweep runs to this long after RST falls
# The sweep's steps, from RST rising of each cycle, stay within this: A's own hold-off, and so its
# reset, moves by up to about 0.1 ns once the previous cycle's B has fired a hold-off of its own
STEP_MAX = 0.75e-9


def per(sel):
    """The deck's {per}: two hold-offs of up to 1.4 x nominal, two resets and the re-arm."""
    return 2.8 * (20e-9 + 10e-9 * sel) + 25e-9


def sweep_holdoffs(d, vdd, vddh, sel, width):
    """Hold-offs after each B of pass 2, with B's offset from RST rising, and the A cycles'."""
    half = 0.5 * vdd
    p = per(sel)
    w = read_wrdata(os.path.join(d, "pass2.txt"))
    t = w["time"]
    anode, iav, q, rst, phb = need(w, "v(anode)", "v(xd.iav)", "v(xfe.xch.q)", "v(xfe.xch.rst)",
                                   "v(phb)")
    offsets, b_holdoffs, a_holdoffs, absorbed = [], [], [], []
    for k, tb, ta, nxt in timing.sweep_cycles(t, phb, q, rst, vdd, TPH1, p):
        _, ha = timing.holdoff(t, anode, vddh, after=ta - 1e-9, before=nxt)
        a_holdoffs.append(ha)
        ona = timing.avalanche_onsets(t, iav, ta - 1e-9, nxt)
        if not ona:
            raise MeasureError(f"cycle {k}: photon A fired no avalanche")
        rr = timing.first_crossing(t, rst, half, "rise", ona[0], nxt, what="RST")
        offsets.append(tb - rr)
        b_on = timing.avalanche_onsets(t, iav, tb - 0.1e-9, nxt)
        if not b_on:
            continue  # B met an excess bias below zero (anode held at VDDH): no avalanche
        if not timing.crossings(t, anode, 0.5 * vddh, "rise", b_on[0], nxt):
            # No rise after B: its avalanche began at the top of the reset's fall (excess bias
            # near zero) and ended by itself as the anode passed back over V_EX; the reset then
            # went on. Only that case is let through, as the quench bench counts it (timing.
            # self_ended: above 90 % of the rail, over within timing.ABSORB_MAX), with the channel
            # re-armed (anode low, Q and RST low) before the next A.
            end = nxt - 1e-9
            if (not timing.self_ended(t, iav, anode, 0.9 * vddh, b_on[0], nxt)
                    or timing.value_at(t, anode, end) > 0.1
                    or timing.value_at(t, q, end) > half or timing.value_at(t, rst, end) > half):
                raise MeasureError(f"cycle {k}: B's avalanche at {b_on[0] * 1e9:.2f} ns is "
                                   "followed by no hold-off, yet it did not end by itself at the "
                                   "top of the rail with the channel re-armed after it")
            absorbed.append((tb - rr, timing.avalanche_charge(t, iav, b_on[0])))
            continue
        _, hb = timing.holdoff(t, anode, vddh, after=b_on[0], before=nxt)
        # the hold-off after B must have ended in a reset and a re-arm inside the cycle
        b_holdoffs.append((hb, tb - rr))
    timing.check_sweep(offsets, width + TAIL, DSW, STEP_MAX)
    if not b_holdoffs:
        raise MeasureError("no B photon fired an avalanche: the sweep measured nothing")
    return offsets, b_holdoffs, a_holdoffs, absorbed


def measure():
    d = post.run_dir()
    vddh = post.param("vddh")
    vdd = post.param("vdd")
    sel = int(round(post.param("sel")))
    sweep = post.param("sweep", 1.0) > 0.5
    nominal = (20 + 10 * sel) * 1e-9
    half = 0.5 * vdd
    w = read_wrdata(os.path.join(d, "pass1.txt"))
    t = w["time"]
    anode, iav, rst, rc, vth, chg, trip = need(
        w, "v(anode)", "v(xd.iav)", "v(xfe.xch.rst)", "v(xfe.xch.xhld_rcn)",
        "v(xfe.xch.xhld_vth)", "v(xfe.xch.xhld_chg)", "v(xfe.xch.trip)")
    onsets = timing.avalanche_onsets(t, iav, TPH1 - 1e-9)
    if not onsets:
        raise MeasureError("pass 1: the photon fired no avalanche")
    up, h = timing.holdoff(t, anode, vddh, after=onsets[0])
    rc_start = timing.first_crossing(t, chg, half, "rise", onsets[0], what="CHG (charge start)")
    rc_cross = timing.first_crossing(t, rc - vth, 0.0, "rise", rc_start,
                                     what="RC node against VTH")
    trip_up = timing.first_crossing(t, trip, half, "rise", rc_start, what="TRIP")
    rr = timing.first_crossing(t, rst, half, "rise", rc_start, what="RST")
    rf = timing.first_crossing(t, rst, half, "fall", rr, what="RST")
    rc_part = rc_cross - rc_start
    post.emit("holdoff_ns", h * 1e9)
    post.emit("nominal_ns", nominal * 1e9)
    post.emit("rc_part_ns", rc_part * 1e9)
    post.emit("fixed_part_ns", (h - rc_part) * 1e9)
    # the fixed part's pieces: anode rising to the charge's start, the comparator (the RC node at
    # VTH to TRIP), TRIP to the anode's fall
    post.emit("start_ns", (rc_start - up) * 1e9)
    post.emit("comparator_ns", (trip_up - rc_cross) * 1e9)
    post.emit("trip_to_fall_ns", (up + h - trip_up) * 1e9)
    post.emit("vth_ratio", timing.value_at(t, vth, rc_cross) / vdd)
    post.emit("rst_width_ns", (rf - rr) * 1e9)
    err_long = abs(h - nominal) / nominal * 100
    post.emit("long_armed_error_pct", err_long)
    worst = err_long
    if sweep:
        offsets, b_holdoffs, a_holdoffs, absorbed = sweep_holdoffs(d, vdd, vddh, sel, rf - rr)
        # B photons whose avalanche began and ended at the top of the reset's fall (no hold-off
        # follows them), with the largest charge among them
        post.emit("sweep_absorbed", len(absorbed))
        if absorbed:
            post.emit("sweep_absorbed_charge_pc", max(x[1] for x in absorbed) * 1e12)
        hb, ob = max(b_holdoffs, key=lambda x: abs(x[0] - nominal))
        post.emit("sweep_points", len(offsets))
        post.emit("sweep_span_ns", (max(offsets) - min(offsets)) * 1e9)
        post.emit("sweep_avalanches", len(b_holdoffs))
        post.emit("sweep_shortest_ns", min(x[0] for x in b_holdoffs) * 1e9)
        post.emit("sweep_longest_ns", max(x[0] for x in b_holdoffs) * 1e9)
        post.emit("sweep_worst_offset_ns", ob * 1e9)
        err_b = abs(hb - nominal) / nominal * 100
        post.emit("sweep_error_pct", err_b)
        post.emit("cycle_a_error_pct", max(abs(x - nominal) for x in a_holdoffs) / nominal * 100)
        worst = max(worst, err_b)
    post.emit("error_pct", worst)


post.main(measure)
