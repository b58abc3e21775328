"""Post script of the noise bench: trip margin in sigmas and the false-trigger rate of trip+, a Rice
crossing-rate estimate from .noise.

Reads, from the run folder, what benches/noise.spice writes: the armed point's .noise spectra
(noise_armed.raw), the AC transfer across the sense clamp (clamp_ac.txt), the slow rising ramp
(trip_tran.txt), and at the trip point its operating point (trip_op.txt), .noise spectra
(noise_trip.raw) and AC gain (trip_ac.txt).

1. Armed part, in V^2/Hz at the compared voltage v(xc.inp) - v(vref): ngspice's total, less the
   sense clamp's own contribution (the kit gives a fully-on nfet_g5v0d10v5 a thermal noise below
   4kT/Ron), plus that of a resistor of the clamp's on-resistance across the same two nodes:
   4kT*gds*|H|^2, with gds = 1/|Z| at the lowest frequency and H the transfer of a unit current
   injected there; less the comparator's other devices (part 2 holds them).
2. Comparator part: at the trip point (the anode 3 mV below trip+ at DC, on the armed branch),
   the output noise of every comparator device but the clamp at the first stage's differential
   output v(xc.b) - v(xc.a), divided by |G|^2, G the AC gain from the anode to that output at the
   same point: the comparator's own noise referred to its input (the anode).
3. Both weighted by the comparator's bandwidth, a second-order roll-off at FC (first-stage
   regeneration; the comparator's rising delay is about 0.65 ns at tt), so the spectral moments
   converge; integrated over the decks' grid, 1 Hz to 100 GHz.
4. Rice: rate of upward crossings of u = trip+ - rest level by a zero-mean Gaussian process,
   nu = sqrt(m2/m0) * exp(-u^2 / (2 m0)), m0 = int S df, m2 = int f^2 S df, S the sum of both parts.
The exponent is large: the rate is printed as computed (it underflows to 0 in double precision when
u is many sigma), and its base-10 logarithm beside it.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, netlist  # noqa: E402
from measure.wave import MeasureError, read_raw, read_wrdata, need  # noqa: E402

K_B = 1.380649e-23
FC = 1.0 / (2 * math.pi * 0.65e-9)   # comparator bandwidth used as the noise weight, Hz
T_RAMP = 2.5e-6                      # start of the rising ramp in the deck (rest level just before)
HV_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# the comparator's devices (instance XC of the decks) in ngspice's per-device noise vectors
COMPARATOR = re.compile(r"^onoise(\.m|_r|\.r|_)?\.?xc\.")


def clamp_and_vref_resistor(d, sp):
    """The noise vectors of the sense clamp (every nfet_g5v0d10v5 of lq_comparator with a
    source or drain on ANODE: one device on the schematic, its fingers in an extraction) and of
    the body of VREF's res_high_po in lq_bias (VREF to VSS), found in the run's netlist
    (cells.spice), whose instance names differ between the schematic and an extraction."""
    path = os.path.join(d, "cells.spice")
    if not os.path.exists(path):
        raise MeasureError("no cells.spice in the run folder: the clamp and VREF's resistor "
                           "cannot be found")
    with open(path) as f:
        subckts, _ = netlist.parse(f.read())
    for cell in ("lq_comparator", "lq_bias"):
        if cell not in subckts:
            raise MeasureError(f"cells.spice holds no subcircuit {cell}")
    clamps = []
    for line in subckts["lq_comparator"][1]:
        tok = line.split()
        if len(tok) > 5 and tok[5].lower() == HV_NFET and "anode" in (tok[1].lower(),
                                                                        tok[3].lower()):
            clamps.append(f"onoise.m.xc.{tok[0].lower()}.msky130_fd_pr__nfet_g5v0d10v5")
    res = []
    for line in subckts["lq_bias"][1]:
        tok = line.split()
        if (len(tok) > 4 and tok[4].lower().startswith("sky130_fd_pr__res_high_po")
                and {tok[1].lower(), tok[2].lower()} == {"vref", "vss"}):
            pre = f"onoise_r.xb.{tok[0].lower()}."
            res += [n for n in sp if n.startswith(pre) and n.endswith(".rbody")]
    if not clamps:
        raise MeasureError("lq_comparator has no nfet_g5v0d10v5 on ANODE (the sense clamp)")
    if len(res) != 1:
        raise MeasureError(f"VREF's res_high_po body: {len(res)} noise vectors found, not one")
    return clamps, res[0]


def trapz(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def device_totals(spectra, pattern):
    """Names of the per-device noise spectra that match pattern, one a device: ngspice also writes
    each device's parts (NAME.id, NAME.1overf, NAME_thermal, ...) under names that extend the
    device's own, and those are left out."""
    names = [n for n in spectra if n.startswith("onoise") and n != "onoise_spectrum"
             and pattern.match(n)]
    return [n for n in names
            if not any(m != n and (n.startswith(m + ".") or n.startswith(m + "_")) for m in names)]


def finite(name, v):
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"noise spectrum of {name} is not finite (nan or inf)")
    return v


def comparator_power(sp, name, clamps):
    """Summed noise power of every device of XC but the clamp, in the .noise file `name`."""
    comp = [n for n in device_totals(sp, COMPARATOR) if n not in clamps]
    if not comp:
        raise MeasureError(f"{name} holds no comparator device's noise")
    return sum(finite(n, sp[n]) ** 2 for n in comp)


def read_on_grid(d, fname, f, other):
    """An AC wrdata file of the run, which must share the frequency grid f of the file `other`."""
    ac = read_wrdata(os.path.join(d, fname))
    fa = ac.get("frequency")
    if fa is None or len(fa) != len(f) or not np.allclose(fa, f, rtol=1e-6):
        raise MeasureError(f"{fname} and {other} have different frequency grids")
    return ac


def armed_part(d, temp_k):
    """Spectrum of the compared voltage at the armed point, clamp as a resistor, comparator's
    other devices left out; returns (frequency, spectrum, clamp on-resistance)."""
    sp = read_raw(os.path.join(d, "noise_armed.raw"))
    f = sp.get("frequency")
    if f is None:
        raise MeasureError("noise_armed.raw: no frequency vector")
    clamps, rname = clamp_and_vref_resistor(d, sp)
    tot, rpass, rbody = need(sp, "onoise_spectrum", "onoise_rpass", rname)
    for name, v in (("total", tot), ("100 kohm path", rpass), ("VREF res_high_po", rbody)):
        finite(name, v)
    clamp2 = sum(finite(n, v) ** 2 for n, v in zip(clamps, need(sp, *clamps)))
    # resistors must make noise (known trap): both must show a thermal floor
    if not (np.max(rpass) > 0 and np.max(rbody) > 0):
        raise MeasureError("a resistor makes no noise in .noise (100 kohm path or VREF res_high_po)")
    s_comp = comparator_power(sp, "noise_armed.raw", clamps)

    ac = read_on_grid(d, "clamp_ac.txt", f, "noise_armed.raw")
    hcl, zcl = need(ac, "hcl", "zcl")
    gds = 1.0 / zcl[0]
    s_res = 4 * K_B * temp_k * gds * hcl ** 2
    s = tot ** 2 - clamp2 - s_comp + s_res
    if np.min(s) < 0:
        raise MeasureError("armed spectrum with the clamp replaced is negative somewhere")
    return f, s, 1.0 / gds, clamps


def comparator_part(d, f, vdd, clamps):
    """The comparator's own noise (every device of XC but the clamp) at the trip point, referred
    to the anode by the first stage's gain; returns (spectrum, low-frequency gain, anode)."""
    op = read_wrdata(os.path.join(d, "trip_op.txt"))
    van, va, vb, vq = (float(x[0]) for x in need(op, "v(anode)", "v(xc.a)", "v(xc.b)", "v(q)"))
    if not (vq < 0.5 * vdd and vb < va):
        raise MeasureError(f"the trip-point operating point is not on the armed branch "
                           f"(anode {van:.4g} V, A {va:.4g} V, B {vb:.4g} V, Q {vq:.4g} V)")
    sp = read_raw(os.path.join(d, "noise_trip.raw"))
    ft = sp.get("frequency")
    if ft is None or len(ft) != len(f) or not np.allclose(ft, f, rtol=1e-6):
        raise MeasureError("noise_trip.raw and noise_armed.raw have different frequency grids")
    tot, inp = need(sp, "onoise_spectrum", "inoise_spectrum")
    s_out = comparator_power(sp, "noise_trip.raw", clamps)

    ac = read_on_grid(d, "trip_ac.txt", f, "noise_trip.raw")
    gan, gba = need(ac, "gan", "gba")
    # the AC pass must stand at the operating point of the .noise pass: its gain from VN to the
    # output equals .noise's (output noise over input-referred noise)
    h_noise = finite("total", tot) / finite("input-referred", inp)
    if not np.allclose(h_noise, gba, rtol=1e-2):
        raise MeasureError("the AC pass and the .noise pass at the trip point disagree on the gain "
                           "(different operating points)")
    g2 = (gba / gan) ** 2
    if not (np.all(np.isfinite(g2)) and np.all(g2 > 0)):
        raise MeasureError("the gain from the anode to the first stage's output is not positive")
    return s_out / g2, math.sqrt(g2[0]), van


def trip_on_ramp(d):
    """(trip+, rest level) from the slow rising ramp of the transient."""
    tr = read_wrdata(os.path.join(d, "trip_tran.txt"))
    t = tr["time"]
    van, q, vdd = need(tr, "v(anode)", "v(q)", "v(vdd)")
    half = 0.5 * float(vdd[0])
    i0 = int(np.searchsorted(t, T_RAMP))
    rest = float(van[i0 - 1])
    if q[i0 - 1] > half:
        raise MeasureError("Q is high at the rest level before the ramp (comparator not re-armed)")
    up = np.nonzero((q[i0:-1] <= half) & (q[i0 + 1:] > half))[0]
    if len(up) == 0:
        raise MeasureError("Q never rises through vdd/2 on the ramp: no trip+")
    k = i0 + up[0]
    a = (half - q[k]) / (q[k + 1] - q[k])
    return float(van[k] + a * (van[k + 1] - van[k])), rest


def measure():
    d = post.run_dir()
    temp_k = post.param("temp") + 273.15
    vdd = post.param("vdd")

    f, s_armed, ron, clamps = armed_part(d, temp_k)
    s_comp, gain0, v_op = comparator_part(d, f, vdd, clamps)
    w = 1.0 / (1.0 + (f / FC) ** 4)
    m0_armed = trapz(s_armed * w, f)
    m0_comp = trapz(s_comp * w, f)
    m0 = m0_armed + m0_comp
    m2 = trapz(f ** 2 * (s_armed + s_comp) * w, f)
    if not (m0_armed > 0 and m0_comp > 0 and m2 > 0):
        raise MeasureError("integrated noise is not positive")
    sigma = math.sqrt(m0)

    vtrip, rest = trip_on_ramp(d)
    u = vtrip - rest
    log10_rate = math.log10(math.sqrt(m2 / m0)) - (u * u / (2 * m0)) / math.log(10)
    rate = 10.0 ** log10_rate if log10_rate > -300 else 0.0

    post.emit("noise_armed_uv", math.sqrt(m0_armed) * 1e6)
    post.emit("noise_comparator_uv", math.sqrt(m0_comp) * 1e6)
    post.emit("noise_rms_uv", sigma * 1e6)
    post.emit("stage_gain_at_trip", gain0)
    post.emit("trip_point_anode_mv", v_op * 1e3)
    post.emit("clamp_ron_ohm", ron)
    post.emit("trip_margin_mv", u * 1e3)
    post.emit("trip_margin_sigma", u / sigma)
    post.emit("false_trigger_log10_hz", log10_rate)
    print("note: false_trigger_hz is an estimate from .noise (Rice crossing rate of trip+ from the "
          "armed rest level; anode, VREF, clamp and the comparator's own noise referred to its "
          "input at the trip point), not a count")
    post.emit("false_trigger_hz", rate)


if __name__ == "__main__":
    post.main(measure)
