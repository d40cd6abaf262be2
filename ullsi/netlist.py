"""Integrator devices found by their connections, on the schematic or the extracted netlist.

The extraction renumbers devices and splits a multi-finger device into unit fingers, some
of them with drain and source swapped, so benches find the devices by the nets they join.
"""
from dataclasses import dataclass
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM = "cap_cmim"

# element that ngspice creates inside each kit subcircuit; a device of another model has no probe
INNER = {NMOS: "n", PMOS: "n", "rppd": "n", MIM: "c"}
INNER_NAME = {NMOS: "nsg13_lv_nmos", PMOS: "nsg13_lv_pmos", "rppd": "nr1", MIM: "c1"}


class NetlistError(LookupError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    def probe(self, path):
        """ngspice name of the device's inner element under an instance path (xdut.xint1)."""
        if self.model not in INNER:
            raise NetlistError(f"no probe for {self.name} of model {self.model}")
        return f"{INNER[self.model]}.{path}.{self.name.lower()}.{INNER_NAME[self.model]}"

    def noise(self, path):
        """Noise vector of the device in a .noise run, or None for a noiseless element."""
        if self.model == MIM:
            return f"onoise_r.{path}.{self.name.lower()}.r1"
        if self.model in INNER:
            return f"onoise_{self.probe(path)}"
        if self.name[0].lower() == "r":
            return f"onoise_r.{path}.{self.name.lower()}"
        return None


@dataclass(frozen=True)
class Finger:
    """A transistor of a branch; swapped when its netlist drain is the branch's far end."""
    device: Device
    swapped: bool = False

    # PSP reports ids, vds and gm of a swapped finger in its conduction direction (a memory finger
    # with its drain on vss reads +22 uA and vds +0.88 V), so every finger adds with a plus sign
    sign = 1

    def current(self, path):
        return f"@{self.device.probe(path)}[ids]"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse_element(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        terms = [w for w in words[1:] if "=" not in w]
        return Device(words[0], terms[-1].lower(), tuple(n.lower() for n in terms[:-1]))
    if kind in "rcl":
        return Device(words[0], kind, tuple(n.lower() for n in words[1:3]))
    if kind in "mn":
        terms = [w for w in words[1:] if "=" not in w]
        return Device(words[0], terms[-1].lower(), tuple(n.lower() for n in terms[:-1]))
    return None


def subckt(text, cell):
    """Devices of one subcircuit; xschem's commented top-level lines count as the subcircuit."""
    devices, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.lstrip("*").split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if inside and not line.startswith("*") and not line.startswith("."):
            device = parse_element(line)
            if device:
                devices.append(device)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return devices


class Cell:
    """The devices of one integrator, read by connection."""

    def __init__(self, devices, name="integrator"):
        self.devices = list(devices)
        self.name = name

    @classmethod
    def read(cls, path, cell):
        return cls(subckt(Path(path).read_text(errors="replace"), cell), cell)

    def mos(self, model, gate, ends):
        """Transistors of a model with that gate and one of whose drain and source is ends[0],
        the other ends[1] (any net for None)."""
        fingers = []
        for device in self.devices:
            if device.model != model or device.gate != gate:
                continue
            first, other = ends
            if device.drain == first and other in (None, device.source):
                fingers.append(Finger(device))
            elif device.source == first and other in (None, device.drain):
                fingers.append(Finger(device, swapped=True))
        return fingers

    def need(self, fingers, what):
        if not fingers:
            raise NetlistError(f"{self.name}: no {what}")
        return fingers

    def memory(self, cell, side):
        """Memory transistors of cell a or b on side p or n; the current flows from fold to vss."""
        gate = f"gate_{cell}_{side}"
        return self.need(self.mos(NMOS, gate, (f"fold_{side}", "vss")), f"memory device on {gate}")

    def copy(self, side):
        return self.need(self.mos(NMOS, f"gate_a_{side}", (f"copy_{side}", "vss")),
                         f"copy device on gate_a_{side}")

    def folds(self, side):
        return self.need(self.mos(PMOS, "ibp", (f"fold_{side}", "vdd")), f"fold source of fold_{side}")

    def sinks(self, side):
        return self.need(self.mos(NMOS, "cm_out", (f"high_{side}", "vss")), f"sink of high_{side}")

    def dumps(self, side):
        return self.need(self.mos(NMOS, f"dump_gate_{side}", (f"dump_{side}", "vss")), f"dump sink of dump_{side}")

    def cross_copies(self, side):
        """The small copy on high_side whose gate is the other side's high node."""
        other = "n" if side == "p" else "p"
        return self.need(self.mos(NMOS, f"high_{other}", (f"high_{side}", "vss")), f"cross copy of high_{side}")

    def cascodes(self, side):
        return self.need(self.mos(PMOS, "casc_p", (f"high_{side}", f"fold_{side}")),
                         f"cascode of fold_{side}")

    def capacitor(self, net):
        """MIM capacitors with a plate on the net."""
        found = [d for d in self.devices if d.model == MIM and net in d.nodes]
        if not found:
            raise NetlistError(f"{self.name}: no memory capacitor on {net}")
        return found

    def noise_groups(self):
        """Devices of integrator1's noise split: fold sources, sinks, memory and the rest."""
        groups = {"fold": [], "sink": [], "memory": []}
        for side in "pn":
            groups["fold"] += [f.device for f in self.mos(PMOS, "ibp", (f"fold_{side}", None))]
            groups["sink"] += [f.device for f in self.mos(NMOS, "cm_out", (f"high_{side}", None))]
            for cell in "ab":
                groups["memory"] += [f.device for f in self.mos(NMOS, f"gate_{cell}_{side}",
                                                                (f"fold_{side}", None))]
        for name, members in groups.items():
            self.need(members, f"{name} device for the noise split")
        taken = {d.name for members in groups.values() for d in members}
        groups["other"] = [d for d in self.devices if d.name not in taken]
        return groups


def current_expression(fingers, path):
    """ngspice expression for the summed current of a branch, as a plain probe for one finger."""
    text = " + ".join(finger.current(path) for finger in fingers)
    return text if len(fingers) == 1 else f"({text})"


def parameter_sum(devices, path, parameter):
    """ngspice expression summing one operating-point parameter over devices."""
    terms = [f"@{device.probe(path)}[{parameter}]" for device in devices]
    return " + ".join(terms) if len(terms) == 1 else "(" + " + ".join(terms) + ")"
