"""Reading the waveforms that the benches write.

Two formats: ngspice's `wrdata` text (with `set wr_singlescale` and `set wr_vecnames`: one header
line of names, then one row a time point), and ngspice's binary raw file (`write FILE` after
`set filetype=binary`), which the stress bench uses because it saves every node.
"""

import numpy as np


class MeasureError(Exception):
    """A waveform cannot give the figure asked for (no crossing, too short, malformed file)."""


def read_wrdata(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time, or frequency); it is returned under its own header
    name and also as 'time' when the header calls it time.
    """
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not header:
        raise MeasureError(f"{path}: no header line (set wr_vecnames in the deck)")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise MeasureError(f"{path}: a row is not numeric or rows differ in length: {e}") from e
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns "
                           f"but {len(header)} names")
    out = {name.lower(): data[:, i] for i, name in enumerate(header)}
    return out


def read_raw(path):
    """Return {name: array} from an ngspice binary (or ascii) raw file with one real plot."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    names, npoints, nvars, binary, body = [], None, None, None, None
    pos = 0
    while pos < len(blob):
        end = blob.find(b"\n", pos)
        if end < 0:
            break
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex data is not read here")
        elif key == "variables":
            for _ in range(nvars or 0):
                end = blob.find(b"\n", pos)
                parts = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = pos
            break
    if body is None or nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: not a raw file this reader understands")
    if binary:
        count = npoints * nvars
        if len(blob) - body < 8 * count:
            raise MeasureError(f"{path}: truncated binary data")
        arr = np.frombuffer(blob, dtype="<f8", count=count, offset=body)
        arr = arr.reshape(npoints, nvars)
    else:
        tokens = blob[body:].decode("latin-1").split()
        vals = []
        i = 0
        for _ in range(npoints):
            i += 1  # point index
            vals.append([float(x) for x in tokens[i:i + nvars]])
            i += nvars
        arr = np.array(vals)
    return {name: arr[:, k] for k, name in enumerate(names)}


def need(waves, *names):
    """Return the named arrays, or raise MeasureError naming what is missing."""
    missing = [n for n in names if n.lower() not in waves]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)} (has {', '.join(sorted(waves))})")
    return [waves[n.lower()] for n in names]
