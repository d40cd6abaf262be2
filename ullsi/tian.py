"""Loop gain by Tian's double injection at a break cut into the supplied netlist.

At a break the net keeps the driving side (x) and the cut pin becomes the driven side (y). A series
source vt (y to x) and a shunt source it (into x) are placed between them. With the voltage
injection Tv = -v(x)/v(y), with the current injection Ti = 1/ip - 1, where ip is the current into
the pin per unit injected current, and the return ratio is (Tv Ti - 1)/(Tv + Ti + 2).
"""
import numpy as np


class BreakError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, subckt, device, pin, tag):
    """Cut one pin of a device, or of every finger in a list of devices, in a subcircuit from its net.

    The net and the pins become two new ports, tag_x and tag_y, at the end of the subcircuit's
    port list. Returns the new netlist text and the net that was cut.
    """
    names = {device.lower()} if isinstance(device, str) else {d.lower() for d in device}
    lines = logical_lines(text)
    inside, found_subckt, net, cut = False, False, None, set()
    out = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head in (".subckt", "**.subckt") and len(fields) > 1 and fields[1].lower() == subckt.lower():
            if head.startswith("*"):
                raise BreakError(f"subcircuit {subckt} is commented out")
            inside, found_subckt = True, True
            line = f"{line} {tag}_x {tag}_y"
        elif inside and head == ".ends":
            inside = False
        elif inside and head in names:
            nodes = fields[1:]
            if pin >= len(nodes) or "=" in nodes[pin]:
                raise BreakError(f"{fields[0]} in {subckt} has no pin {pin}")
            if head in cut:
                raise BreakError(f"{fields[0]} appears twice in {subckt}")
            if net is None:
                net = nodes[pin]
                out.append(f"v{tag}_tie {tag}_x {net} 0")
            elif nodes[pin].lower() != net.lower():
                raise BreakError(f"pin {pin} of {fields[0]} is on {nodes[pin]}, not on {net}")
            cut.add(head)
            nodes[pin] = f"{tag}_y"
            line = " ".join([fields[0]] + nodes)
            out.append(f"* {tag}: pin {pin} of {fields[0]} cut from {net}")
        out.append(line)
    if not found_subckt:
        raise BreakError(f"no subcircuit {subckt}")
    missing = names - cut
    if missing:
        raise BreakError(f"no device {', '.join(sorted(missing))} in {subckt}")
    return "\n".join(out) + "\n", net


def return_ratio(voltage_x, voltage_y, pin_current):
    """Return ratio from the two injections.

    voltage_x, voltage_y: v(x) and v(y) with the series source at 1 and the shunt source at 0.
    pin_current: current into the pin, with the series source at 0 and 1 injected into x.
    """
    vx, vy, ip = (np.asarray(a, dtype=complex) for a in (voltage_x, voltage_y, pin_current))
    # (Tv Ti - 1)/(Tv + Ti + 2) multiplied out, so a pin that draws no current (Ti infinite)
    # or a driven side of zero impedance (Tv infinite) needs no division by zero
    numerator = vx * (1 - ip) + ip * vy
    denominator = vx * ip - vy * (1 + ip)
    if np.any(denominator == 0) or not np.any(numerator):
        raise ValueError("the injections give no return ratio, so the break is not in a loop")
    return numerator / denominator


def phase_margin(freq, ratio):
    """Phase margin and crossover of a return ratio; it must cross unity gain from above once."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(ratio, dtype=complex)
    gain_db = 20 * np.log10(np.abs(t))
    above = gain_db > 0
    if not above[0]:
        raise ValueError("loop gain below unity at the lowest frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise ValueError("loop gain never falls through unity in the swept band")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossover = f[k] * (f[k + 1] / f[k]) ** share
    phase = np.unwrap(np.angle(t))
    phase_deg = np.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
    # a return ratio of negative feedback starts near 0 degrees; one of positive feedback gives
    # a margin near zero or below
    margin = (180 + phase_deg + 180) % 360 - 180
    return float(margin), float(crossover)


def read_injections(path):
    """Frequency, v(x), v(y) and the pin current, written by a deck as vectors vx, vy and ip."""
    from .rawfile import RawError, read_raw

    _, vectors = read_raw(path)[0]
    found = {}
    for name, value in vectors.items():
        bare = name.lower()
        if "(" in bare:
            bare = bare[bare.index("(") + 1:bare.rindex(")")]
        found[bare] = value
    missing = [k for k in ("frequency", "vx", "vy", "ip") if k not in found]
    if missing:
        raise RawError(f"{path}: no vectors {missing}")
    return np.real(found["frequency"]), found["vx"], found["vy"], found["ip"]
