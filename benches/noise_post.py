"""Post script of the noise bench: the false-trigger rate of trip+ as a Rice crossing-rate estimate.

Reads, from the run folder, the .noise spectra (noise_spec.txt), the AC transfer across the sense
clamp (clamp_ac.txt) and the slow rising ramp (trip_tran.txt) that benches/noise.spice writes.

1. Spectrum of the compared voltage v(xc.inp) - v(vref), in V^2/Hz: ngspice's total, less the sense
   clamp's own contribution (the kit gives a fully-on nfet_g5v0d10v5 a thermal noise below 4kT/Ron),
   plus that of a resistor of the clamp's on-resistance across the same two nodes: 4kT*gds*|H|^2,
   with gds = 1/|Z| at the lowest frequency and H the transfer of a unit current injected there.
2. Weighted by the comparator's bandwidth: a second-order roll-off at FC (first-stage regeneration;
   the comparator's rising delay is about 0.65 ns at tt), so the spectral moments converge.
3. Rice: rate of upward crossings of u = trip+ - rest level by a zero-mean Gaussian process,
   nu = sqrt(m2/m0) * exp(-u^2 / (2 m0)), m0 = int S df, m2 = int f^2 S df.
The exponent is large: the rate is printed as computed (it underflows to 0 in double precision when
u is many sigma), and its base-10 logarithm beside it.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post  # noqa: E402
from measure.wave import MeasureError, read_wrdata, need  # noqa: E402

K_B = 1.380649e-23
FC = 1.0 / (2 * math.pi * 0.65e-9)   # comparator bandwidth used as the noise weight, Hz
T_RAMP = 2.5e-6                      # start of the rising ramp in the deck (rest level just before)


def trapz(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def measure():
    d = post.run_dir()
    temp_k = post.param("temp") + 273.15

    sp = read_wrdata(os.path.join(d, "noise_spec.txt"))
    f = sp.get("frequency")
    if f is None:
        raise MeasureError("noise_spec.txt: no frequency column")
    tot, clamp, rpass, rbody = need(sp, "onoise_spectrum",
                                    "onoise.m.xc.xcl.msky130_fd_pr__nfet_g5v0d10v5",
                                    "onoise_rpass", "onoise_r.xb.xr.rbody")
    for name, v in (("total", tot), ("clamp", clamp), ("100 kohm path", rpass),
                    ("VREF res_high_po", rbody)):
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"noise spectrum of {name} is not finite (nan or inf)")
    # resistors must make noise (known trap): both must show a thermal floor
    if not (np.max(rpass) > 0 and np.max(rbody) > 0):
        raise MeasureError("a resistor makes no noise in .noise (100 kohm path or VREF res_high_po)")

    ac = read_wrdata(os.path.join(d, "clamp_ac.txt"))
    fa = ac.get("frequency")
    hcl, zcl = need(ac, "hcl", "zcl")
    if fa is None or len(fa) != len(f) or not np.allclose(fa, f, rtol=1e-6):
        raise MeasureError("clamp_ac.txt and noise_spec.txt have different frequency grids")
    gds = 1.0 / zcl[0]
    s_res = 4 * K_B * temp_k * gds * hcl ** 2
    s = tot ** 2 - clamp ** 2 + s_res
    if np.min(s) < 0:
        raise MeasureError("spectrum with the clamp replaced is negative somewhere")

    w = 1.0 / (1.0 + (f / FC) ** 4)
    m0 = trapz(s * w, f)
    m2 = trapz(f ** 2 * s * w, f)
    if not (m0 > 0 and m2 > 0):
        raise MeasureError("integrated noise is not positive")
    sigma = math.sqrt(m0)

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
    vtrip = float(van[k] + a * (van[k + 1] - van[k]))
    u = vtrip - rest

    log10_rate = math.log10(math.sqrt(m2 / m0)) - (u * u / (2 * m0)) / math.log(10)
    rate = 10.0 ** log10_rate if log10_rate > -300 else 0.0

    post.emit("noise_rms_uv", sigma * 1e6)
    post.emit("clamp_ron_ohm", 1.0 / gds)
    post.emit("trip_margin_mv", u * 1e3)
    post.emit("trip_margin_sigma", u / sigma)
    post.emit("false_trigger_log10_hz", log10_rate)
    print("note: false_trigger_hz is an estimate from .noise (Rice crossing rate of trip+ from the "
          "armed rest level, comparator's own noise excluded), not a count")
    post.emit("false_trigger_hz", rate)


if __name__ == "__main__":
    post.main(measure)
