"""Post script of the quench bench: onset to quench, long-armed and across the reset (R9).

Pass 1: one photon on the long-armed channel. Pass 2: cycles of PER, each with photon A (as pass
1's) and photon B swept from RST rising to 5 ns after RST falls. Every avalanche is found by the
diode model's current. The figure onset_to_quench_ns is the worst over pass 1, every A and every
B; B's cases are printed apart: 'falling' (the anode still above ARMED_V at B's onset: the reset
is taking it down) and 'rearmed' (below ARMED_V: the anode is down, the reset maybe still on),
each with the largest avalanche charge. Q does not tell the two apart: the comparator is preset
to Q = 0 from the reset's start (R9). A B that meets the anode above 90 % of the rail, at the top
of the reset's fall, fires an avalanche at an excess bias near zero that ends by itself: it is
counted apart ('absorbed'), with its largest charge, where it ends within timing.ABSORB_MAX
(timing.self_ended, as the holdoff bench counts it). Also printed: latch_at_rst (DR1), the
sweep's coverage and the hold-off after each B.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, timing  # noqa: E402
from measure.wave import read_wrdata, need, MeasureError  # noqa: E402

TPH1 = 400e-9
PER = 90e-9        # the deck's {per}
DSW = 0.15e-9      # the deck's {dsw}
STEP_MAX = 0.25e-9  # the sweep's steps, from RST rising of each cycle, stay within this
TAIL = 5e-9        # the sweep runs to this long after RST falls
ARMED_V = 0.1      # the anode below this at onset: re-armed (the reset's fall ends near 0 V)


def measure():
    d = post.run_dir()
    vdd = post.param("vdd")
    vddh = post.param("vddh")
    half = 0.5 * vdd
    w1 = read_wrdata(os.path.join(d, "pass1.txt"))
    t1 = w1["time"]
    anode1, lat1, iav1, rst1 = need(w1, "v(anode)", "v(xd.lat)", "v(xd.iav)", "v(xfe.xch.rst)")
    on1, d1 = timing.onset_to_quench(t1, iav1, anode1, vddh, after=TPH1 - 1e-9)
    rr1 = timing.first_crossing(t1, rst1, half, "rise", on1, what="RST")
    rf1 = timing.first_crossing(t1, rst1, half, "fall", rr1, what="RST")
    latch_at_rst = timing.value_at(t1, lat1, rr1)

    w2 = read_wrdata(os.path.join(d, "pass2.txt"))
    t = w2["time"]
    anode, iav, q, rst, phb = need(w2, "v(anode)", "v(xd.iav)", "v(xfe.xch.q)",
                                   "v(xfe.xch.rst)", "v(phb)")
    cycles = timing.sweep_cycles(t, phb, q, rst, vdd, TPH1, PER)
    worst_a, cases, absorbed = 0.0, {"falling": [], "rearmed": []}, []
    offsets, holdoffs = [], []
    for k, tb, ta, nxt in cycles:
        ona, da = timing.onset_to_quench(t, iav, anode, vddh, after=ta - 1e-9, before=nxt)
        worst_a = max(worst_a, da)
        rr = timing.first_crossing(t, rst, half, "rise", ona, nxt, what="RST")
        offsets.append(tb - rr)
        b_on = timing.avalanche_onsets(t, iav, tb - 0.1e-9, nxt)
        if not b_on:
            continue  # B met an excess bias below zero (anode held at VDDH): no avalanche
        onb = b_on[0]
        if timing.self_ended(t, iav, anode, 0.9 * vddh, onb, nxt):
            # B met the anode at the top of the reset's fall, the excess bias near zero, and its
            # avalanche ended by itself as the anode passed back over V_EX, the anode above 90 %
            # of the rail all along (no quench was needed): counted apart, with its charge. One
            # that goes on as the anode falls is measured as every other B.
            absorbed.append(timing.avalanche_charge(t, iav, onb))
            continue
        _, db = timing.onset_to_quench(t, iav, anode, vddh, after=onb - 1e-12, before=nxt)
        kind = "falling" if timing.value_at(t, anode, onb) > ARMED_V else "rearmed"
        cases[kind].append((db, timing.avalanche_charge(t, iav, onb), tb - rr))
        _, h = timing.holdoff(t, anode, vddh, after=onb, before=nxt)
        holdoffs.append(h)
    width = rf1 - rr1
    timing.check_sweep(offsets, width + TAIL, DSW, STEP_MAX)
    post.emit("first_onset_to_quench_ns", d1 * 1e9)
    post.emit("latch_at_rst", latch_at_rst)
    post.emit("rst_width_ns", width * 1e9)
    post.emit("sweep_points", len(cycles))
    post.emit("sweep_span_ns", (max(offsets) - min(offsets)) * 1e9)
    post.emit("cycle_a_onset_to_quench_ns", worst_a * 1e9)
    worst = max(d1, worst_a)
    for kind in ("falling", "rearmed"):
        c = cases[kind]
        post.emit(f"{kind}_photons", len(c))
        if c:
            dw, qw, ow = max(c)
            post.emit(f"{kind}_onset_to_quench_ns", dw * 1e9)
            post.emit(f"{kind}_worst_offset_ns", ow * 1e9)
            post.emit(f"{kind}_charge_pc", max(x[1] for x in c) * 1e12)
            worst = max(worst, dw)
    post.emit("absorbed_photons", len(absorbed))
    if absorbed:
        post.emit("absorbed_charge_pc", max(absorbed) * 1e12)
    if holdoffs:
        post.emit("sweep_holdoff_error_pct",
                  max(abs(h - 20e-9) for h in holdoffs) / 20e-9 * 100)
    post.emit("onset_to_quench_ns", worst * 1e9)


post.main(measure)
