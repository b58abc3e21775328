"""Times read off waveforms: crossings, edges, delays, hold-off, overlaps, averages.

Every function takes plain arrays (time in seconds, values in volts or amperes) and returns
seconds (or counts); none of them returns a default when a waveform cannot be measured: it raises
MeasureError, so that a bench whose waveform lacks the event fails instead of printing a number.
"""

import numpy as np

from measure.wave import MeasureError


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the waveform holds NaN or infinite values")
    return t, y


def crossings(t, y, level, edge="rise", after=None, before=None):
    """Times at which y crosses level (linear interpolation), in order.

    edge: 'rise' (from below to at-or-above), 'fall', or 'both'. A waveform that touches the
    level and turns back is not counted twice: a crossing needs a strict change of side, with
    points that sit exactly on the level counted on the upper side.
    """
    t, y = _check(t, y)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    above = y >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if (edge == "rise" and not rising) or (edge == "fall" and rising):
            continue
        y0, y1 = y[i], y[i + 1]
        frac = (level - y0) / (y1 - y0) if y1 != y0 else 0.0
        tc = t[i] + frac * (t[i + 1] - t[i])
        if after is not None and tc < after:
            continue
        if before is not None and tc > before:
            continue
        out.append(tc)
    return out


def first_crossing(t, y, level, edge="rise", after=None, before=None, what="signal"):
    """The first crossing, or MeasureError naming what did not happen."""
    c = crossings(t, y, level, edge, after, before)
    if not c:
        span = f" after {after:.4g} s" if after is not None else ""
        span += f" before {before:.4g} s" if before is not None else ""
        raise MeasureError(f"{what} never crosses {level:.4g} ({edge}){span}")
    return c[0]


def count_edges(t, y, level, edge="rise", after=None, before=None):
    """How many crossings of level in the given direction lie in [after, before]."""
    return len(crossings(t, y, level, edge, after, before))


# The diode bench model writes its avalanche current in mA on a node (1 V = 1 mA). An avalanche
# starts when that current rises through I_ON: 1 uA, about 1/3000 of a full avalanche from a 3 V
# excess bias through 1 kohm, and far above the numerical floor of a clear latch (below 1e-12 mA).
# It counts as an avalanche only if its current then reaches I_FULL before falling back below
# I_ON: a photon that meets an excess bias of almost zero can tip the model's latch part-way for
# a moment (tens of uA) before it settles back at 0, and that is no avalanche.
I_ON = 1e-3
I_FULL = 0.5
# An avalanche that ends by itself within this, the anode near the top of the rail, needed no
# quench (self_ended): the sweep benches count it apart
ABSORB_MAX = 2e-9


def avalanche_onsets(t, iav, after=None, before=None):
    """Onsets of the avalanches in the window: the model's current (mA) rising through I_ON, for
    each pulse of current that reaches I_FULL."""
    t, iav = _check(t, iav)
    ups = crossings(t, iav, I_ON, "rise", after, before)
    downs = crossings(t, iav, I_ON, "fall", after)
    out = []
    for u in ups:
        later = [x for x in downs if x > u]
        end = later[0] if later else t[-1]
        keep = (t >= u) & (t <= end)
        if np.any(keep) and np.max(iav[keep]) >= I_FULL:
            out.append(u)
    return out


def avalanche_charge(t, iav, onset):
    """Charge (C) of the avalanche that starts at onset: its current (mA) integrated from the
    onset until it falls back below I_ON (or to the end of the run)."""
    t, iav = _check(t, iav)
    ends = crossings(t, iav, I_ON, "fall", onset)
    end = ends[0] if ends else float(t[-1])
    keep = (t > onset) & (t < end)
    tt = np.concatenate(([onset], t[keep], [end]))
    yy = np.concatenate(([np.interp(onset, t, iav)], iav[keep], [np.interp(end, t, iav)]))
    return float(np.trapezoid(yy, tt) * 1e-3)


def self_ended(t, iav, anode, top, onset, before, max_len=ABSORB_MAX):
    """True for an avalanche that needed no quench: the anode at or above `top` at its onset, its
    current back below I_ON within max_len (and before `before`), and the anode not rising
    through `top` in between (the sweep benches' photon that meets the anode at the top of the
    reset's fall, at an excess bias near zero)."""
    ends = crossings(t, iav, I_ON, "fall", onset, before)
    return bool(value_at(t, anode, onset) >= top and ends and ends[0] - onset <= max_len
                and not crossings(t, anode, top, "rise", onset, ends[0]))


def onset_to_quench(t, iav, anode, rail, after=None, before=None):
    """From avalanche onset (avalanche_onsets) to the anode at 90 % of the rail.

    Returns (onset time, delay) in seconds. rail is the quench rail (VDDH).
    """
    ons = avalanche_onsets(t, iav, after, before)
    if not ons:
        span = f" after {after:.4g} s" if after is not None else ""
        span += f" before {before:.4g} s" if before is not None else ""
        raise MeasureError(f"no avalanche (current through {I_ON} mA reaching {I_FULL} mA){span}")
    onset = ons[0]
    q90 = first_crossing(t, anode, 0.9 * rail, "rise", onset, before, what="anode (90 % of rail)")
    return onset, q90 - onset


def holdoff(t, anode, rail, after=None, before=None):
    """Hold-off at the anode: from its rising 50 %-of-rail crossing to the next falling one after
    the anode has reached 90 % of the rail (the quenched level). The 90 % mark keeps a wiggle at
    the 50 % level on the way up (an avalanche that holds the anode there against the reset's
    weak device until the pull-up takes over: +-1 mV at ss_rclow, 0 C, code 2) from being read
    as the hold-off's end.

    Returns (rise time, hold-off) in seconds.
    """
    half = 0.5 * rail
    up = first_crossing(t, anode, half, "rise", after, before, what="anode (50 % rising)")
    top = first_crossing(t, anode, 0.9 * rail, "rise", up, before, what="anode (90 % rising)")
    down = first_crossing(t, anode, half, "fall", top, before, what="anode (50 % falling)")
    return up, down - up


def pulses(t, y, level, after=None, before=None):
    """(start, width) of each complete high pulse of y about level within the window.

    A pulse already high at the window's start, or still high at its end, is not complete and is
    not returned; high_at_end() tells the latter.
    """
    ups = crossings(t, y, level, "rise", after, before)
    downs = crossings(t, y, level, "fall", after, before)
    out = []
    for u in ups:
        later = [d for d in downs if d > u]
        if later:
            out.append((u, later[0] - u))
    return out


def high_at_end(t, y, level):
    t, y = _check(t, y)
    return bool(y[-1] >= level)


def overlap(t, a, a_level, b, b_level, a_high=True, b_high=True, after=None, before=None):
    """Total time during which a is on its 'on' side of a_level and b of b_level.

    a_high=False means a is 'on' when below a_level (e.g. a pfet gate). The time is summed over
    the sample intervals, each split where either signal crosses its level (linear).
    """
    t, a = _check(t, a)
    _, b = _check(t, b)
    # Refine with the crossing instants so that the sum is exact for piecewise-linear signals.
    extra = crossings(t, a, a_level, "both") + crossings(t, b, b_level, "both")
    tt = np.union1d(t, np.asarray(extra, dtype=float))
    aa = np.interp(tt, t, a)
    bb = np.interp(tt, t, b)
    mid_t = 0.5 * (tt[1:] + tt[:-1])
    am = 0.5 * (aa[1:] + aa[:-1])
    bm = 0.5 * (bb[1:] + bb[:-1])
    on_a = am >= a_level if a_high else am < a_level
    on_b = bm >= b_level if b_high else bm < b_level
    dt = np.diff(tt)
    keep = on_a & on_b
    if after is not None:
        keep &= mid_t >= after
    if before is not None:
        keep &= mid_t <= before
    return float(np.sum(dt[keep]))


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoid rule on the samples, interpolated ends)."""
    t, y = _check(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"averaging window {t0:.4g}..{t1:.4g} s lies outside "
                           f"the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def value_at(t, y, when):
    t, y = _check(t, y)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, t, y))


def peak(t, y, after=None, before=None):
    """Largest value of y in the window (samples only)."""
    t, y = _check(t, y)
    keep = np.ones_like(t, dtype=bool)
    if after is not None:
        keep &= t >= after
    if before is not None:
        keep &= t <= before
    if not np.any(keep):
        raise MeasureError("no samples in the window")
    return float(np.max(y[keep]))


def after_reset(t, iav, rst, q, qen, anode, vdd, vddh, after, window=1e-6):
    """The retrigger count of DR5: after a photon (its avalanche current rising past `after`), the
    reset that ends its quench, then the rising edges of Q, of the quench enable QEN and of the anode
    through VDDH/2 in the `window` after RST falls.

    Returns a dict: onset, rst_rise, rst_fall, end, q_edges, qen_edges, anode_edges, and
    spurious (the largest of the three counts: a loop whose anode never falls still shows on Q
    and QEN).
    """
    half = 0.5 * vdd
    ons = avalanche_onsets(t, iav, after)
    if not ons:
        raise MeasureError(f"no avalanche after {after:.4g} s")
    onset = ons[0]
    rst_rise = first_crossing(t, rst, half, "rise", onset, what="RST")
    rst_fall = first_crossing(t, rst, half, "fall", rst_rise, what="RST")
    end = rst_fall + window
    t = np.asarray(t, dtype=float)
    if t[-1] < end:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, before the window after the reset "
                           f"({end:.4g} s)")
    counts = {
        "q_edges": count_edges(t, q, half, "rise", rst_fall, end),
        "qen_edges": count_edges(t, qen, half, "rise", rst_fall, end),
        "anode_edges": count_edges(t, anode, 0.5 * vddh, "rise", rst_fall, end),
    }
    return dict(onset=onset, rst_rise=rst_rise, rst_fall=rst_fall, end=end,
                spurious=max(counts.values()), **counts)


def value_at_crossing(t, x, y, level, edge="rise", after=None, before=None, what="signal"):
    """x where y first crosses level in the window (both read at the interpolated crossing time):
    e.g. the anode's voltage where Q falls on a ramp, a trip point. Returns (time, value)."""
    t, x = _check(t, x)
    tc = first_crossing(t, y, level, edge, after, before, what)
    return tc, float(np.interp(tc, t, x))


def sweep_cycles(t, phb, q, rst, vdd, t_first, period):
    """Cycles of a sweep bench (quench, holdoff): photon A at t_first + k x period and photon B
    from its own pulse source (phb). Returns (k, B's time, A's time, next cycle's start) for each
    B; fails if fewer than two B fired or a cycle does not start re-armed (Q and RST low 1 ns
    before A)."""
    half = 0.5 * vdd
    b_times = crossings(t, phb, 0.5, "rise", t_first)
    if len(b_times) < 2:
        raise MeasureError("pass 2 fired fewer than two B photons: the sweep did not run")
    out = []
    for k, tb in enumerate(b_times):
        ta = t_first + k * period
        if value_at(t, q, ta - 1e-9) > half or value_at(t, rst, ta - 1e-9) > half:
            raise MeasureError(f"cycle {k}: the channel is not re-armed before photon A "
                               f"({ta * 1e9:.1f} ns): the cycle is too short")
        out.append((k, tb, ta, ta + period))
    return out


def check_sweep(offsets, span, step, step_max):
    """B's offsets from RST rising must cover 0 to span (within one nominal step at each end)
    with no gap over step_max."""
    if min(offsets) > step or max(offsets) < span - step:
        raise MeasureError(f"the sweep of B covers {min(offsets) * 1e9:.2f} to "
                           f"{max(offsets) * 1e9:.2f} ns from RST rising, not 0 to "
                           f"{span * 1e9:.2f} ns")
    s = sorted(offsets)
    gap = max(b - a for a, b in zip(s, s[1:]))
    if gap > step_max:
        raise MeasureError(f"the sweep's largest step is {gap * 1e9:.3f} ns")
