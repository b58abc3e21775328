"""Tests of measure/ on waveforms built with known answers."""

import numpy as np
import pytest

from measure import timing
from measure.wave import MeasureError, read_wrdata, read_raw, need


def ramp(t0=0.0, t1=10e-9, n=1001, v0=0.0, v1=1.0):
    t = np.linspace(t0, t1, n)
    return t, v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def test_ramp_crossing_exact():
    t, y = ramp()
    assert timing.first_crossing(t, y, 0.25) == pytest.approx(2.5e-9, rel=1e-9)
    assert timing.crossings(t, y, 0.25, "fall") == []


def test_crossing_between_samples_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 0.0, 4.0])
    assert timing.first_crossing(t, y, 1.0) == pytest.approx(1.25)


def test_never_crossing_raises():
    t, y = ramp(v1=0.4)
    with pytest.raises(MeasureError, match="never crosses"):
        timing.first_crossing(t, y, 0.5, what="ramp")


def test_exponential_rc_crossing():
    tau = 5e-9
    t = np.linspace(0, 50e-9, 20001)
    y = 1.8 * (1 - np.exp(-t / tau))
    assert timing.first_crossing(t, y, 0.9) == pytest.approx(tau * np.log(2), rel=1e-4)


def test_pulse_train_edges_and_widths():
    t = np.linspace(0, 100e-9, 100001)
    y = ((t % 20e-9) < 5e-9).astype(float) * 1.8
    y[0] = 0.0  # start low so the first pulse is a full one
    # pulses start at 0, 20, 40, 60 and 80 ns
    assert timing.count_edges(t, y, 0.9, "rise") == 5
    ps = timing.pulses(t, y, 0.9)
    assert len(ps) == 5
    for start, width in ps[1:]:
        assert width == pytest.approx(5e-9, abs=2e-12)


def test_window_limits_count():
    t = np.linspace(0, 100e-9, 100001)
    y = ((t % 20e-9) < 5e-9).astype(float)
    assert timing.count_edges(t, y, 0.5, "rise", after=30e-9, before=70e-9) == 2


def test_retrigger_train_counted_once_each():
    # A quench at 10 ns, then a retrigger train of three after the reset: three rising edges after 40 ns.
    t = np.linspace(0, 200e-9, 200001)
    y = np.zeros_like(t)
    for s in (10e-9, 60e-9, 100e-9, 140e-9):
        y[(t >= s) & (t < s + 20e-9)] = 1.8
    assert timing.count_edges(t, y, 0.9, "rise", after=40e-9) == 3


def test_touching_level_is_not_a_crossing_pair():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.5, 0.4, 0.0])
    # touches 0.5 once and goes back: one rise, one fall
    assert len(timing.crossings(t, y, 0.5, "rise")) == 1
    assert len(timing.crossings(t, y, 0.5, "fall")) == 1


def test_onset_to_quench_known_delay():
    t = np.linspace(0, 20e-9, 20001)
    iav = np.where(t >= 5e-9, 3.0, 0.0)   # avalanche current, mA
    # anode: rises linearly from 7 ns to 8 ns up to 3.3 V
    anode = np.clip((t - 7e-9) / 1e-9, 0, 1) * 3.3
    onset, d = timing.onset_to_quench(t, iav, anode, 3.3)
    assert onset == pytest.approx(5e-9, abs=2e-12)
    assert d == pytest.approx(2.9e-9, abs=3e-12)


def test_onset_without_quench_raises():
    t = np.linspace(0, 20e-9, 2001)
    iav = np.where(t >= 5e-9, 2.6, 0.0)
    anode = np.full_like(t, 0.7)  # held by the reset against the avalanche: never reaches 90 %
    with pytest.raises(MeasureError, match="90 %"):
        timing.onset_to_quench(t, iav, anode, 3.3)


def test_avalanche_onsets_and_charge():
    # two avalanches: 2 mA for 1 ns from 5 ns, then one decaying as 3 mA exp(-t/2 ns) from 20 ns
    t = np.linspace(0, 60e-9, 600001)
    iav = np.where((t >= 5e-9) & (t < 6e-9), 2.0, 0.0)
    late = t >= 20e-9
    iav[late] = 3.0 * np.exp(-(t[late] - 20e-9) / 2e-9)
    on = timing.avalanche_onsets(t, iav)
    assert on == pytest.approx([5e-9, 20e-9], abs=2e-13)
    assert timing.avalanche_charge(t, iav, on[0]) == pytest.approx(2e-12, rel=1e-3)
    # the second ends when it falls below I_ON: 3 mA x 2 ns x (1 - I_ON / 3 mA)
    assert timing.avalanche_charge(t, iav, on[1]) == pytest.approx(
        6e-12 * (1 - timing.I_ON / 3.0), rel=1e-3)


def test_partial_current_below_threshold_is_no_avalanche():
    # a latch resting part-set with the excess bias at 0.5 mV passes 0.15 uA: below I_ON
    t = np.linspace(0, 10e-9, 1001)
    iav = np.full_like(t, 0.3 * 0.5e-3)
    assert timing.avalanche_onsets(t, iav) == []


def test_blip_that_never_reaches_full_current_is_no_avalanche():
    # a latch tipped part-way for 0.3 ns: 53 uA at most, then back to 0; a real one follows
    t = np.linspace(0, 10e-9, 10001)
    iav = 0.053 * np.exp(-((t - 2e-9) / 0.1e-9) ** 2)
    iav = np.where(t >= 6e-9, 2.8, iav)
    assert timing.avalanche_onsets(t, iav) == pytest.approx([6e-9], abs=2e-12)


def test_holdoff_known_width():
    t = np.linspace(0, 100e-9, 100001)
    anode = np.where((t >= 10e-9) & (t < 40e-9), 3.3, 0.0)
    up, h = timing.holdoff(t, anode, 3.3)
    assert up == pytest.approx(10e-9, abs=2e-12)
    assert h == pytest.approx(30e-9, abs=3e-12)


def test_holdoff_ignores_a_wiggle_at_half_rail_on_the_way_up():
    # the anode climbs to 50 % of the rail, wiggles +-1 mV about it for 0.1 ns, then the pull-up
    # takes it to the rail; it falls 30 ns after the first 50 % crossing
    t = np.linspace(0, 100e-9, 100001)
    anode = np.interp(t, [0, 10e-9, 10.05e-9, 10.1e-9, 10.6e-9, 40e-9, 40.001e-9, 100e-9],
                      [0, 1.651, 1.649, 1.6505, 3.3, 3.3, 0.0, 0.0])
    up, h = timing.holdoff(t, anode, 3.3)
    assert h == pytest.approx(40e-9 + 0.0005e-9 - up, abs=5e-12)
    assert h > 29e-9


def test_holdoff_never_reaching_the_rail_raises():
    t = np.linspace(0, 100e-9, 1001)
    anode = np.where((t >= 10e-9) & (t < 40e-9), 2.0, 0.0)
    with pytest.raises(MeasureError, match="90 %"):
        timing.holdoff(t, anode, 3.3)


def test_holdoff_never_falling_raises():
    t = np.linspace(0, 100e-9, 1001)
    anode = np.where(t >= 10e-9, 3.3, 0.0)
    with pytest.raises(MeasureError, match="falling"):
        timing.holdoff(t, anode, 3.3)


def test_overlap_of_two_pulses():
    t = np.linspace(0, 10e-9, 10001)
    pu_gate = np.where(t < 4e-9, 0.0, 3.3)    # pull-up on (gate low) until 4 ns
    rstg = np.where(t >= 3.5e-9, 3.3, 0.0)    # reset gate up from 3.5 ns
    ov = timing.overlap(t, pu_gate, 1.65, rstg, 1.65, a_high=False)
    assert ov == pytest.approx(0.5e-9, abs=3e-12)
    assert timing.overlap(t, pu_gate, 1.65, rstg, 1.65, a_high=False, after=5e-9) == 0.0


def test_average_of_ramp():
    t, y = ramp(v1=2.0)
    assert timing.average(t, y, 0.0, 10e-9) == pytest.approx(1.0)
    assert timing.average(t, y, 2e-9, 4e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="outside"):
        timing.average(t, y, 0.0, 20e-9)


def test_nan_waveform_raises():
    t, y = ramp()
    y[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        timing.first_crossing(t, y, 0.5)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1\n 2e-9 1 0\n")
    w = read_wrdata(p)
    a, b = need(w, "v(a)", "v(b)")
    assert list(a) == [0, 0.5, 1]
    with pytest.raises(MeasureError, match="lacks"):
        need(w, "v(c)")


def test_read_wrdata_ragged_raises(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a)\n 0 0\n 1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "nothing.txt")


def test_read_raw_binary(tmp_path):
    names = ["time", "v(a)", "v(b)"]
    data = np.array([[0.0, 0.0, 1.0], [1e-9, 0.5, 1.0], [2e-9, 1.0, 0.0]])
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(data)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    p = tmp_path / "r.raw"
    p.write_bytes(head.encode() + data.astype("<f8").tobytes())
    w = read_raw(p)
    assert list(w["v(a)"]) == [0.0, 0.5, 1.0]


def test_read_raw_truncated_raises(tmp_path):
    head = ("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    p = tmp_path / "r.raw"
    p.write_bytes(head.encode() + np.zeros(3, dtype="<f8").tobytes())
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(p)


def _cycle(t, loop):
    """A photon at 10 ns, quench to 40 ns, RST 40-45 ns; with loop, Q stays 1 and QEN and Q pulse
    again at 60 and 100 ns while the anode is held (a loop whose anode never falls)."""
    iav = np.where((t >= 10e-9) & (t < 12e-9), 3.0, 0.0)
    rst = np.where((t >= 40e-9) & (t < 45e-9), 1.8, 0.0)
    q = np.where((t >= 11e-9) & (t < 43e-9), 1.8, 0.0)
    qen = np.where((t >= 11e-9) & (t < 40e-9), 1.8, 0.0)
    anode = np.where((t >= 12e-9) & (t < 42e-9), 3.3, 0.0)
    if loop:
        for s in (60e-9, 100e-9):
            q = np.where((t >= s) & (t < s + 20e-9), 1.8, q)
            qen = np.where((t >= s) & (t < s + 20e-9), 1.8, qen)
    return iav, rst, q, qen, anode


def test_after_reset_clean_and_loop():
    t = np.linspace(0, 1.2e-6, 120001)
    r = timing.after_reset(t, *_cycle(t, False), 1.8, 3.3, 0.0)
    assert r["rst_fall"] == pytest.approx(45e-9, abs=2e-11)
    assert r["spurious"] == 0
    r = timing.after_reset(t, *_cycle(t, True), 1.8, 3.3, 0.0)
    assert (r["q_edges"], r["qen_edges"], r["anode_edges"], r["spurious"]) == (2, 2, 0, 2)


def test_after_reset_short_run_raises():
    t = np.linspace(0, 500e-9, 5001)
    with pytest.raises(MeasureError, match="before the window"):
        timing.after_reset(t, *_cycle(t, False), 1.8, 3.3, 0.0)


def test_value_at_crossing_reads_a_trip_point_on_a_falling_ramp():
    # anode down from 0.3 V at 1 mV/ns; Q falls 5 ns after the anode passes 0.2 V
    t = np.linspace(0, 200e-9, 2001)
    anode = 0.3 - 1e6 * t
    q = np.interp(t, [0, 104.95e-9, 105.05e-9, 200e-9], [1.8, 1.8, 0.0, 0.0])
    tc, v = timing.value_at_crossing(t, anode, q, 0.9, "fall", what="Q")
    assert tc == pytest.approx(105e-9, abs=1e-12)
    assert v == pytest.approx(0.195, abs=1e-6)


def test_value_at_crossing_outside_window_raises():
    t = np.linspace(0, 10e-9, 101)
    q = np.where(t < 5e-9, 1.8, 0.0)
    with pytest.raises(MeasureError, match="Q never crosses"):
        timing.value_at_crossing(t, t, q, 0.9, "fall", after=6e-9, what="Q")


def pulse_train(t, starts, width=0.3e-9):
    y = np.zeros_like(t)
    for s in starts:
        y[(t >= s) & (t < s + width)] = 1.0
    return y


def test_sweep_cycles_returns_each_b_with_its_cycle():
    t = np.arange(0, 400e-9, 0.05e-9)
    phb = pulse_train(t, [110e-9, 210.2e-9, 310.4e-9])
    low = np.zeros_like(t)
    cyc = timing.sweep_cycles(t, phb, low, low, 1.8, 100e-9, 100e-9)
    assert [c[0] for c in cyc] == [0, 1, 2]
    assert cyc[1][1] == pytest.approx(210.2e-9, abs=0.06e-9)
    assert cyc[2][2] == pytest.approx(300e-9) and cyc[2][3] == pytest.approx(400e-9)


def test_sweep_cycles_refuses_a_cycle_not_rearmed():
    t = np.arange(0, 400e-9, 0.05e-9)
    phb = pulse_train(t, [110e-9, 210.2e-9])
    q = np.where((t > 190e-9) & (t < 205e-9), 1.8, 0.0)   # Q still high 1 ns before A of cycle 1
    low = np.zeros_like(t)
    with pytest.raises(MeasureError, match="cycle 1"):
        timing.sweep_cycles(t, phb, q, low, 1.8, 100e-9, 100e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        timing.sweep_cycles(t, pulse_train(t, [110e-9]), low, low, 1.8, 100e-9, 100e-9)


def test_check_sweep_coverage_and_steps():
    ok = [0.02e-9 + 0.15e-9 * k for k in range(41)]            # 0.02 to 6.02 ns
    timing.check_sweep(ok, 6e-9, 0.15e-9, 0.25e-9)
    gap = ok[:20] + [x + 0.12e-9 for x in ok[20:]]             # one step of 0.27 ns
    with pytest.raises(MeasureError, match="largest step is 0.270"):
        timing.check_sweep(gap, 6e-9, 0.15e-9, 0.25e-9)
    with pytest.raises(MeasureError, match="covers"):
        timing.check_sweep(ok[:30], 6e-9, 0.15e-9, 0.25e-9)


def test_self_ended_only_at_the_top_of_the_rail_and_short():
    t = np.arange(0, 20e-9, 0.01e-9)
    # an avalanche from 5 to 6 ns (1 ns) while the anode stays at 2.95 V of a 3 V rail
    iav = np.where((t > 5e-9) & (t < 6e-9), 2.0, 0.0)
    top = np.full_like(t, 2.95)
    assert timing.self_ended(t, iav, top, 2.7, 5e-9, 20e-9)
    # the same avalanche with the anode low at its onset: a quench was needed
    low = np.where(t < 5.5e-9, 0.2, 3.0)
    assert not timing.self_ended(t, iav, low, 2.7, 5e-9, 20e-9)
    # one that lasts 3 ns is over ABSORB_MAX
    long = np.where((t > 5e-9) & (t < 8e-9), 2.0, 0.0)
    assert not timing.self_ended(t, long, top, 2.7, 5e-9, 20e-9)
    # the anode dips and rises back through the top before the avalanche ends
    dip = np.where((t > 5.2e-9) & (t < 5.6e-9), 2.0, 2.95)
    assert not timing.self_ended(t, iav, dip, 2.7, 5e-9, 20e-9)
