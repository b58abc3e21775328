"""Flattening a SPICE netlist far enough to name each transistor's terminals as ngspice does.

Used by the stress bench (DR14): every 1.8 V device's four terminals, as the hierarchical node
names under which ngspice saves their voltages (x1.x2.net), ground as "0".
"""

import re

from measure.wave import MeasureError

THIN = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError("a continuation line opens the netlist")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _positional(tokens):
    """Tokens before the first name=value one (subcircuit parameters follow them)."""
    pos = []
    for tok in tokens:
        if "=" in tok:
            break
        pos.append(tok)
    return pos


def parse(text):
    """Return (subcircuits, top-level instance lines).

    subcircuits: {name: (ports, [instance lines])}; names are lower case. Lines between
    .control and .endc are ignored.
    """
    subckts, top = {}, []
    current = None
    in_control = False
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".subckt"):
            toks = _positional(line.split())
            if len(toks) < 2:
                raise MeasureError(f"malformed .subckt line: {line}")
            current = toks[1].lower()
            subckts[current] = ([p.lower() for p in toks[2:]], [])
            continue
        if low.startswith(".ends"):
            current = None
            continue
        if low.startswith("."):
            continue
        (subckts[current][1] if current else top).append(line)
    return subckts, top


def thin_devices(text):
    """[(instance path, {d, g, s, b: node name})] for every 1.8 V MOSFET in the flattened netlist."""
    subckts, top = parse(text)
    found = []

    def walk(lines, prefix, netmap):
        for line in lines:
            if not line[0] in "xX":
                continue
            toks = _positional(line.split())
            name, nodes, model = toks[0].lower(), toks[1:-1], toks[-1].lower()
            path = prefix + name
            mapped = [netmap(n.lower()) for n in nodes]
            if THIN.match(model):
                if len(mapped) != 4:
                    raise MeasureError(f"{path}: a MOSFET with {len(mapped)} terminals")
                found.append((path, dict(zip("dgsb", mapped))))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{path}: {len(mapped)} nodes for {model}'s "
                                       f"{len(ports)} ports")
                inner = dict(zip(ports, mapped))

                def sub_map(n, inner=inner, path=path):
                    if n in inner:
                        return inner[n]
                    if n in ("0", "gnd"):
                        return "0"
                    return f"{path}.{n}"

                walk(body, path + ".", sub_map)
            elif model.startswith("sky130_fd_pr__"):
                continue  # a kit device that is not a 1.8 V MOSFET
            else:
                raise MeasureError(f"{path}: unknown subcircuit {model}")

    walk(top, "", lambda n: "0" if n in ("0", "gnd") else n)
    return found


_SCALE = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
          ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_number(token):
    """A SPICE number with its scale suffix (10u, 2.2p, 1meg, 5mA), as a float."""
    m = _NUMBER.match(token.strip().lower())
    if not m:
        raise MeasureError(f"not a SPICE number: {token!r}")
    value, suffix = float(m.group(1)), m.group(2)
    for s, factor in _SCALE:
        if suffix.startswith(s):
            return value * factor
    return value


def source_dc(text, name):
    """The DC value of the top-level independent source NAME in a deck (its first value, or the
    one after 'dc'); a value given as an expression or a waveform only is an error."""
    _, top = parse(text)
    found = [line.split() for line in top if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} top-level sources named {name} in the deck")
    toks = found[0]
    if toks[0][0].lower() not in "vi":
        raise MeasureError(f"{name} is not an independent source")
    rest = toks[3:]
    if rest and rest[0].lower() == "dc":
        rest = rest[1:]
    if not rest:
        raise MeasureError(f"{name} has no DC value")
    return spice_number(rest[0])
