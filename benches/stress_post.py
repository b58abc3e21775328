"""Post script of the stress bench (DR14): largest terminal-to-terminal voltage of 1.8 V devices."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post, netlist  # noqa: E402
from measure.wave import read_raw, MeasureError  # noqa: E402


def measure():
    d = post.run_dir()
    vdd = post.param("vdd")
    text = ""
    for f in sorted(glob.glob(os.path.join(d, "*.sp*"))):
        if os.path.basename(f) in ("run.sp", "cells.spice"):
            with open(f) as fh:
                text += fh.read() + "\n"
    if not text:
        raise MeasureError("no simulated netlist (run.sp, cells.spice) in the run folder")
    devices = netlist.thin_devices(text)
    if not devices:
        raise MeasureError("no 1.8 V MOSFET found in the netlist")
    w = read_raw(os.path.join(d, "stress.raw"))
    t = w.get("time")
    if t is None:
        raise MeasureError("the raw file has no time")

    def v(node):
        if node == "0":
            return np.zeros_like(t)
        for key in (node, f"v({node})"):
            if key in w:
                return w[key]
        raise MeasureError(f"node {node} was not saved")

    worst, where = -1.0, None
    for path, term in devices:
        vs = {k: v(n) for k, n in term.items()}
        keys = list(vs)
        for i in range(len(keys)):
            for j in range(i + 1, len(keys)):
                m = float(np.max(np.abs(vs[keys[i]] - vs[keys[j]])))
                if m > worst:
                    worst, where = m, f"{path} {keys[i]}-{keys[j]}"
    print(f"worst device: {where} ({len(devices)} 1.8 V devices read)")
    post.emit("max_thin_v", worst)
    # By how much the largest exceeds this run's VDD; 0 when it does not.
    post.emit("over_vdd_mv", max(worst - vdd, 0.0) * 1e3)


post.main(measure)
