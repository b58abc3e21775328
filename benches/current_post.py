"""Post script of the pdcurrent and idle benches: settled supply current, both supplies summed.

The supply current is -(i(VDD) + i(VDDH)) (ngspice counts a source's current from + to - inside
it); the diode's passive path is excluded by subtracting its probe's measured current, never a
calculated one (DR5). IBIAS comes from the bench's own source and is not a supply: it is printed
beside, not summed. Prints ipd_na (pdcurrent) or iactive_ua (idle), chosen by the argument.

IBIAS keeps flowing in power-down (into lq_bias's reference diode, to VSS), so pdcurrent also prints
ipd_with_bias_na, the power-down current with IBIAS added (no limit: the specification's row
excludes the bench's bias). The decks do not save the current of their IBIAS source IIB, so its
value is read from the IIB line of the run's own deck (run.sp), not from the waveform.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist, post, timing  # noqa: E402
from measure.wave import MeasureError, read_wrdata, need  # noqa: E402

T0, T1 = 1e-6, 2e-6
IBIAS_SOURCE = "IIB"   # the decks' IBIAS source: a DC current source from VSS into the IBIAS pin


def measure():
    which = sys.argv[1] if len(sys.argv) > 1 else ""
    if which not in ("pdcurrent", "idle"):
        sys.exit("usage: current_post.py pdcurrent|idle")
    w = read_wrdata(os.path.join(post.run_dir(), "currents.txt"))
    t = w["time"]
    ivdd, ivddh, ipass, anode, _ = need(w, "i(vdd)", "i(vddh)", "i(vpass)", "v(anode)", "v(ibias)")
    a_vdd = -timing.average(t, ivdd, T0, T1)
    a_vddh = -timing.average(t, ivddh, T0, T1)
    a_pass = timing.average(t, ipass, T0, T1)
    total = a_vdd + a_vddh - a_pass
    post.emit("vdd_ua", a_vdd * 1e6)
    post.emit("vddh_ua", a_vddh * 1e6)
    post.emit("passive_ua", a_pass * 1e6)
    post.emit("ibias_pin_v", timing.average(t, w["v(ibias)"], T0, T1))
    post.emit("anode_v", timing.value_at(t, anode, T1))
    deck = os.path.join(post.run_dir(), "run.sp")
    try:
        with open(deck) as f:
            ibias = netlist.source_dc(f.read(), IBIAS_SOURCE)
    except OSError as e:
        raise MeasureError(f"cannot read the run's deck {deck}: {e}") from e
    post.emit("ibias_ua", ibias * 1e6)
    if which == "pdcurrent":
        post.emit("ipd_na", total * 1e9)
        post.emit("ipd_with_bias_na", (total + ibias) * 1e9)
    else:
        post.emit("iactive_ua", total * 1e6)


post.main(measure)
