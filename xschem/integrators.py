"""Writes integrator1.sch and integrator2.sch from one sizing."""
import textwrap
from pathlib import Path

BASE = dict(
    k=1.0,        # current scale, J = 100 uA at 1
    wu=3.0,       # pmos width per 10 uA at L = 1 um, sets the fold-source overdrive
    ik=0.2,       # fold cascode and sink current, in J
    nfx=1.2,      # fold-source trim, units of 10 uA
    npc=2.5,      # pin common-mode source, units of 10 uA
    lpc=2.0,      # pin common-mode source length, at the fold-source W/L
    ngpc=3,       # its fingers, 5 um each
    ndf=9,        # dump source, units of 10 uA
    nds=3,        # dump cascode current, units of 10 uA
    wc=32.0, lc=0.25,
    wrd=0.35, lrd=0.25,
    wk=60.0, lk=2.0,
    wm=36.0, lm=1.5,
    cm=24.0, lz=1.5,
    wx=0.76, lx=2.0,
    wed=20.0,
    wsi=24.0, lsi=0.13, ngsi=4,
    wd=20.0, ld=2.0,
    cd=20.0, cr=20.0,
    wsw=0.5, wdum=0.25,
)
CELLS = {
    "integrator1": dict(BASE),
    "integrator2": dict(BASE, k=0.5, nfx=0.2, npc=7.5, ndf=14, lpc=1.0, ngpc=1),
}
PORTS = "vdd vss inp inn op on ibn ibp p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah".split()
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

# pin offsets of the kit symbols, and the order of their nets
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30)},
}
SYMBOLS = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "cap": "sg13g2_pr/cap_cmim.sym", "res": "sg13g2_pr/rppd.sym"}


def um(value):
    return f"{round(value, 3):g}u"


def junctions(w, ng):
    ends = (ng + 1) / 2
    area = 0.34e-6 * w * 1e-6 * ends / ng
    perimeter = 2 * (w * 1e-6 * ends / ng + 0.34e-6 * ends)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def devices(cell, p):
    """Every device in netlist order: name -> kind, nets, properties, note."""
    k = p["k"]
    ik = p["ik"]
    nf = 20 + 10 * ik + p["nfx"]
    wsub = 4 * (5 - 10 * ik)
    wdc = p["wc"] * 0.1 * p["nds"] / ik
    track, hold = ("p1ah", "p2ah") if cell == "integrator1" else ("p2ah", "p1ah")
    dtrack, dhold = ("p1ab", "p2ab") if cell == "integrator1" else ("p2ab", "p1ab")
    pin_on, pin_off = ("p1b", "p1") if cell == "integrator1" else ("p2b", "p2")
    parts = {}

    def mos(name, kind, d, g, s, b, w, l, ng, note):
        ng = int(ng)
        parts[name] = (kind + "mos", (d, g, s, b),
                       f"name={name} l={um(l)} w={um(w)} ng={ng} m=1 model=sg13_lv_{kind}mos spiceprefix=X\n"
                       f"{FORMAT}\n{junctions(w, ng)}", note)

    def cap(name, top, bottom, side, note):
        parts[name] = ("cap", (top, bottom), f"name={name} model=cap_cmim w={um(side)} l={um(side)} m=1 spiceprefix=X",
                       note)

    def res(name, a, b, w, l, note):
        parts[name] = ("res", (a, b), f"name={name} w={um(w)} l={um(l)} model=rppd body=vss b=0 m=1 spiceprefix=X",
                       note)

    # bias
    mos("MBP", "p", "ibp", "ibp", "vdd", "vdd", p["wu"], 1, 1, "ibp diode, 10 uA, fold-source density")
    mos("MBN", "n", "ibn", "ibn", "vss", "vss", 4, 1, 1, "ibn diode, 10 uA")
    mos("MRD", "p", "casc_p", "casc_p", "vdd", "vdd", p["wrd"], p["lrd"], 1,
        "weak diode places the fold node from vdd, a fold-source saturation voltage plus margin below it")
    mos("MRK", "n", "casc_p", "ibn", "vss", "vss", 4, 1, 1, "10 uA")
    cap("CR", "casc_p", "vdd", p["cr"], "holds casc_p against the fold-node edges")
    mos("MNP", "p", "casc_n", "ibp", "vdd", "vdd", p["wu"], 1, 1, "10 uA")
    mos("MND", "n", "casc_n", "casc_n", "vss", "vss", 0.5, 4, 1, "long diode sets the copy drain near 0.45 V")

    # common mode
    mos("MED", "p", "cm_sense", "cm_sense", "vdd", "vdd", p["wed"] * k, 1, 2, "wide sense diode, drain near the fold voltage")
    mos("MEP", "n", "cm_sense", "high_p", "vss", "vss", p["wm"] * k / 8, p["lm"], 1, "copy of one eighth of the tracking memory")
    mos("MEN", "n", "cm_sense", "high_n", "vss", "vss", p["wm"] * k / 8, p["lm"], 1, "copy of one eighth of the tracking memory")
    mos("MEM", "p", "cm_out", "cm_sense", "vdd", "vdd", 2 * p["wed"] * k, 1, 4, "twice the sense current")
    mos("MER", "n", "cm_out", "cm_out", "vss", "vss", p["wk"] * k, p["lk"], 2, "sink replica, one to one so cm_out is fast")
    mos("MES", "n", "cm_out", "ibn", "vss", "vss", wsub * k, 1, 2, f"takes (1 - ik) J/2, {(50 - 100 * ik) * k:g} uA")

    for side, other in (("p", "n"), ("n", "p")):
        pin = "in" + side
        mos(f"MF{side}", "p", f"fold_{side}", "ibp", "vdd", "vdd", p["wu"] * nf * k, 1, max(2, 2 * round(nf * k / 2)),
            f"fold source, 2 J plus the sink, {(20 + 10 * ik + p['nfx']) * 10 * k:g} uA at a high overdrive")
        mos(f"MC{side}", "p", f"high_{side}", "casc_p", f"fold_{side}", f"fold_{side}", p["wc"] * k, p["lc"], 2,
            "fold cascode, bulk on its source, holds the fold node for both cells")
        mos(f"MK{side}", "n", f"high_{side}", "cm_out", "vss", "vss", p["wk"] * k, p["lk"], 2,
            "sink, one saturation voltage under the low-side gate")
        mos(f"MX{side}", "n", f"high_{side}", f"high_{other}", "vss", "vss", p["wx"] * k, p["lx"], 1,
            "cross copy of the other side, cancels the sink output conductance and the gate-switch charge")
        mos(f"MMA{side}", "n", f"fold_{side}", f"gate_a_{side}", "vss", "vss", p["wm"] * k, p["lm"], max(2, 8 * k),
            "memory a, long for a low threshold")
        mos(f"MMB{side}", "n", f"fold_{side}", f"gate_b_{side}", "vss", "vss", p["wm"] * k, p["lm"], max(2, 8 * k),
            "memory b")
        res(f"RZA{side}", f"gate_a_{side}", f"cap_a_{side}", 0.5, p["lz"], "zero in the track loop, 60 degrees at slow_cold")
        res(f"RZB{side}", f"gate_b_{side}", f"cap_b_{side}", 0.5, p["lz"], "track-loop zero")
        cap(f"CA{side}", f"cap_a_{side}", "vss", p["cm"], "memory capacitor, sets tau and the sampled noise")
        cap(f"CB{side}", f"cap_b_{side}", "vss", p["cm"], "memory capacitor")
        mos(f"SA{side}", "n", f"high_{side}", track, f"gate_a_{side}", "vss", p["wsw"], 0.13, 1,
            "gate switch on the boosted early phase")
        mos(f"SB{side}", "n", f"high_{side}", hold, f"gate_b_{side}", "vss", p["wsw"], 0.13, 1,
            "gate switch on the boosted early phase")
        mos(f"DA{side}", "n", f"gate_a_{side}", dtrack, f"gate_a_{side}", "vss", p["wdum"], 0.13, 1, "half-size dummy")
        mos(f"DB{side}", "n", f"gate_b_{side}", dhold, f"gate_b_{side}", "vss", p["wdum"], 0.13, 1, "half-size dummy")
        mos(f"MPC{side}", "p", pin, "ibp", "vdd", "vdd", p["wu"] * p["npc"] * k * p["lpc"], p["lpc"], p["ngpc"],
            f"pin common-mode source, {p['npc'] * 10 * k:g} uA" + (
                f", {p['lpc']:g} um long for {p['wu'] * p['npc'] * k * p['lpc'] ** 2:g} um2, the pair sets the input offset"
                if p["lpc"] > 1 else ""))
        mos(f"SI{side}", "p", f"fold_{side}", pin_on, pin, pin, p["wsi"], p["lsi"], p["ngsi"],
            "pin to the fold node, wide and short so the pin stays within a few mV of it")
        mos(f"SD{side}", "p", f"dump_{side}", pin_off, pin, pin, p["wsi"], p["lsi"], p["ngsi"],
            "pin to the dump outside the tracking phase, as wide as the fold switch")
        mos(f"MDF{side}", "p", f"dump_{side}", "ibp", "vdd", "vdd", p["wu"] * p["ndf"] * k, 1, 2,
            f"dump source, {p['ndf'] * 10 * k:g} uA")
        mos(f"MDC{side}", "p", f"dump_gate_{side}", "casc_p", f"dump_{side}", f"dump_{side}", wdc, p["lc"], 2,
            "same density as the fold cascode, so the dump sits at the fold voltage")
        mos(f"MDS{side}", "n", f"dump_gate_{side}", "ibn", "vss", "vss", 4 * p["nds"], 1, int(p["nds"]),
            f"{p['nds'] * 10:g} uA")
        mos(f"MD{side}", "n", f"dump_{side}", f"dump_gate_{side}", "vss", "vss", p["wd"] * k, p["ld"], 2, "dump sink")
        cap(f"CD{side}", f"dump_gate_{side}", "vss", p["cd"], "dump loop compensation")
        mos(f"MOC{side}", "n", "o" + side, "casc_n", f"copy_{side}", "vss", 8 * k, 0.25, 1, "copy cascode")
        mos(f"MO{side}", "n", f"copy_{side}", f"gate_a_{side}", "vss", "vss", p["wm"] * k / 4, p["lm"], 2,
            "output copy, a quarter of memory a")
    return parts


class Sheet:
    """Places parts and wires; with a centre set, everything drawn is mirrored about it."""

    def __init__(self, parts):
        self.parts = parts
        self.placed = {}
        self.texts = []
        self.symbols = []
        self.ports = {}
        self.segments = []
        self.points = []
        self.centre = None

    def x(self, x):
        return 2 * self.centre - x if self.centre is not None else x

    def turned(self, flip):
        return int(flip) ^ (self.centre is not None)

    def at(self, point):
        if isinstance(point[0], str):
            return self.pin(*point)
        return self.x(point[0]), point[1]

    def put(self, name, x, y, flip=False, rot=0, note=None, width=30):
        kind, nets, props, text = self.parts[name]
        flip = self.turned(flip)
        self.placed[name] = (kind, self.x(x), y, rot, flip)
        for pin, net in zip(PINS[kind], nets):
            self.points.append((*self.pin(name, pin), net, False))
        if note is None:
            offset = 90 if kind.endswith("mos") else 100
            note = (offset, -30) if rot == 0 else (40, -60)
        dx, dy = note
        self.text(text, x + dx, y + dy, right=dx < 0, width=width)

    def pin(self, name, pin):
        kind, x, y, rot, flip = self.placed[name]
        dx, dy = PINS[kind][pin]
        dx = -dx if flip else dx
        dx, dy = {0: (dx, dy), 2: (-dx, -dy)}[rot]
        return x + dx, y + dy

    def wire(self, *points):
        points = [self.at(point) for point in points]
        for a, b in zip(points, points[1:]):
            self.segments.append((*a, *b))

    def tie(self, name, rail=None):
        """Bulk to source, and the source on to a rail."""
        self.wire((name, "b"), (name, "s"))
        if rail is not None:
            x, _ = self.pin(name, "s")
            self.segments.append((x, rail, *self.pin(name, "s")))

    def stack(self, *names):
        ends = {"pmos": ("s", "d"), "nmos": ("d", "s"), "cap": ("p", "m"), "res": ("p", "m")}
        for upper, lower in zip(names, names[1:]):
            self.wire((upper, ends[self.placed[upper][0]][1]), (lower, ends[self.placed[lower][0]][0]))

    def column(self, source, cascode, sink):
        """PMOS source and cascode over an NMOS sink, drains joined."""
        self.tie(source, VDD)
        self.stack(source, cascode)
        self.tie(cascode)
        self.wire((cascode, "d"), (sink, "d"))
        self.tie(sink, VSS)
        for name in (source, cascode, sink):
            self.gate(name)

    def label(self, net, x, y=None, right=False, wire=False):
        if y is None:
            (x, y), turn = x, False
        else:
            x, turn = self.x(x), self.centre is not None
        right = right != turn
        symbol = "lab_wire.sym" if wire else "lab_pin.sym"
        self.symbols.append(f"C {{{symbol}}} {x} {y} 0 {int(right)} {{name=l{len(self.symbols)} sig_type=std_logic lab={net}}}")
        self.points.append((x, y, net, True))

    def gate(self, name):
        self.label(self.parts[name][1][1], self.pin(name, "g"), right=self.placed[name][4] == 1)

    def bulk(self, name, net):
        self.label(net, self.pin(name, "b"), right=self.placed[name][4] == 0)

    def port(self, net, x, y, right=True):
        x, y = self.at((x, y))
        right = right != (self.centre is not None)
        self.ports[net] = f"C {{iopin.sym}} {x} {y} 0 {int(not right)} {{name=p{PORTS.index(net)} lab={net}}}"
        self.points.append((x, y, net, True))

    def text(self, text, x, y, size=0.15, right=False, width=None):
        if width:
            text = "\n".join(textwrap.wrap(text, width))
        right = right != (self.centre is not None)
        self.texts.append(f"T {{{text}}} {self.x(x)} {y} 0 {int(right)} {size} {size} {{}}")

    def nets(self):
        """Joins pins, labels and wires as xschem does, and gives each wire its net."""
        count = len(self.segments)
        root = list(range(count + len(self.points)))

        def find(i):
            while root[i] != i:
                root[i] = root[root[i]]
                i = root[i]
            return i

        def on(segment, x, y):
            x1, y1, x2, y2 = segment
            return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)

        for i, a in enumerate(self.segments):
            for j, b in enumerate(self.segments):
                if i != j and (on(b, *a[:2]) or on(b, *a[2:])):
                    root[find(i)] = find(j)
            for n, (x, y, _, _) in enumerate(self.points):
                if on(a, x, y):
                    root[find(count + n)] = find(i)
        for n, a in enumerate(self.points):
            for m, b in enumerate(self.points[:n]):
                if a[:2] == b[:2]:
                    root[find(count + n)] = find(count + m)
        groups = {}
        for n, (_, _, net, named) in enumerate(self.points):
            groups.setdefault(find(count + n), []).append((net, named))
        for members in groups.values():
            if len({net for net, _ in members}) > 1 or not any(named for _, named in members):
                raise ValueError(f"drawing joins or leaves unnamed: {sorted(set(members))}")
        net = {group: members[0][0] for group, members in groups.items()}
        return [net[find(i)] for i in range(count)]

    def render(self):
        missing = set(self.parts) - set(self.placed)
        if missing or set(self.ports) != set(PORTS):
            raise ValueError(f"not drawn: {sorted(missing | (set(PORTS) - set(self.ports)))}")
        lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines += self.texts
        lines += [self.ports[port] for port in PORTS]
        for name, (kind, nets, props, _) in self.parts.items():
            _, x, y, rot, flip = self.placed[name]
            lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} {rot} {flip} {{{props}}}")
        lines += self.symbols
        lines += [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for (x1, y1, x2, y2), net in zip(self.segments, self.nets())]
        return "\n".join(lines) + "\n"


VDD, FOLD, PIN, HIGH, NODE, LOW, VSS = 0, 160, 240, 400, 580, 640, 780


def bias(sh, x):
    sh.put("MBP", x, 100)
    sh.tie("MBP", VDD)
    sh.wire(("MBP", "d"), (x + 20, FOLD), (x - 40, FOLD), (x - 40, 100), ("MBP", "g"))
    sh.wire((x - 40, FOLD), (x - 100, FOLD))
    sh.port("ibp", x - 100, FOLD, right=False)

    x += 300
    sh.put("MBN", x, LOW, note=(30, 45))
    sh.tie("MBN", VSS)
    sh.wire(("MBN", "d"), (x + 20, NODE), (x - 40, NODE), (x - 40, LOW), ("MBN", "g"))
    sh.wire((x - 40, NODE), (x - 100, NODE))
    sh.port("ibn", x - 100, NODE, right=False)

    x += 300
    sh.put("MRD", x, 100)
    sh.put("MRK", x, LOW, note=(30, 45))
    sh.put("CR", x + 280, 100, rot=2, note=(40, -60))
    sh.tie("MRD", VDD)
    sh.wire(("MRD", "d"), ("MRK", "d"))
    sh.wire((x + 20, FOLD), (x - 40, FOLD), (x - 40, 100), ("MRD", "g"))
    sh.wire(("CR", "m"), (x + 280, VDD))
    sh.wire(("CR", "p"), (x + 280, FOLD), (x + 20, FOLD))
    sh.label("casc_p", x + 20, 300, wire=True)
    sh.gate("MRK")
    sh.tie("MRK", VSS)

    x += 600
    sh.put("MNP", x, 100)
    sh.put("MND", x, LOW, note=(30, 45), width=24)
    sh.tie("MNP", VDD)
    sh.gate("MNP")
    sh.wire(("MNP", "d"), ("MND", "d"))
    sh.wire((x + 20, NODE), (x - 40, NODE), (x - 40, LOW), ("MND", "g"))
    sh.label("casc_n", x + 20, 300, wire=True)
    sh.tie("MND", VSS)


def common_mode(sh, x):
    sh.put("MED", x, 100)
    sh.put("MEP", x, LOW, note=(30, 45), width=22)
    sh.put("MEN", x + 240, LOW, note=(30, 45), width=22)
    sh.tie("MED", VDD)
    sh.wire(("MED", "d"), ("MEP", "d"))
    sh.wire(("MEN", "d"), (x + 260, 520), (x + 20, 520))
    sh.wire((x + 20, FOLD), (x - 40, FOLD), (x - 40, 100), ("MED", "g"))
    sh.label("cm_sense", x + 20, 300, wire=True)
    sh.gate("MEP")
    sh.gate("MEN")
    sh.tie("MEP", VSS)
    sh.tie("MEN", VSS)

    x += 560
    sh.put("MEM", x, 100, width=20)
    sh.put("MER", x, LOW, note=(30, 45), width=22)
    sh.put("MES", x + 240, LOW, note=(30, 45), width=22)
    sh.tie("MEM", VDD)
    sh.wire((x - 540, FOLD), (x - 80, FOLD), (x - 80, 100), ("MEM", "g"))
    sh.wire(("MEM", "d"), ("MER", "d"))
    sh.wire((x + 20, NODE), (x - 40, NODE), (x - 40, LOW), ("MER", "g"))
    sh.wire(("MES", "d"), (x + 260, 520), (x + 20, 520))
    sh.label("cm_out", x + 20, 300, wire=True)
    sh.gate("MES")
    sh.tie("MER", VSS)
    sh.tie("MES", VSS)


def side(sh, side, x):
    """One side from its output copy in to its memory pair; the n side is drawn mirrored."""
    pin = "in" + side

    # output copy
    sh.put(f"MOC{side}", x, 460)
    sh.put(f"MO{side}", x, LOW, note=(30, 45), width=24)
    sh.stack(f"MOC{side}", f"MO{side}")
    sh.label(f"copy_{side}", x + 20, 520, wire=True)
    sh.wire((f"MOC{side}", "d"), (x + 20, 380), (x - 60, 380))
    sh.port("o" + side, x - 60, 380, right=False)
    sh.gate(f"MOC{side}")
    sh.gate(f"MO{side}")
    sh.bulk(f"MOC{side}", "vss")
    sh.tie(f"MO{side}", VSS)

    # dump source, cascode and sink, with the dump loop
    x += 400
    sh.put(f"MDF{side}", x, 100)
    sh.put(f"MDC{side}", x, 220, width=26)
    sh.put(f"MDS{side}", x, LOW, note=(30, 45))
    sh.put(f"CD{side}", x + 140, 520, note=(10, 50), width=16)
    sh.put(f"MD{side}", x + 300, LOW, note=(30, 45))
    sh.column(f"MDF{side}", f"MDC{side}", f"MDS{side}")
    sh.wire((x + 20, 420), (x + 240, 420), (x + 240, LOW), (f"MD{side}", "g"))
    sh.wire((x + 140, 420), (f"CD{side}", "p"))
    sh.wire((f"CD{side}", "m"), (x + 140, VSS))
    sh.label(f"dump_gate_{side}", x + 20, 360, wire=True)
    sh.wire((x + 20, FOLD), (x + 320, FOLD), (f"MD{side}", "d"))
    sh.label(f"dump_{side}", x + 320, 300, wire=True)
    sh.tie(f"MD{side}", VSS)

    # pin, its common-mode source and its two switches
    x += 420
    sh.put(f"SD{side}", x, 320, note=(30, 45))
    sh.put(f"MPC{side}", x + 140, 100, width=34)
    sh.put(f"SI{side}", x + 280, 320, note=(30, 45))
    sh.wire((f"SD{side}", "d"), (x + 20, 350), (x - 100, 350))
    sh.tie(f"SD{side}")
    sh.tie(f"SI{side}")
    sh.wire((f"SD{side}", "s"), (x + 20, PIN), (x + 300, PIN), (f"SI{side}", "s"))
    sh.tie(f"MPC{side}", VDD)
    sh.wire((f"MPC{side}", "d"), (x + 160, PIN))
    sh.wire((x + 160, PIN), (x + 160, 280), (x + 200, 280))
    sh.port(pin, x + 200, 280)
    sh.gate(f"SD{side}")
    sh.gate(f"SI{side}")
    sh.gate(f"MPC{side}")
    sh.wire((f"SI{side}", "d"), (x + 300, 350), (x + 380, 350), (x + 380, FOLD), (x + 540, FOLD))

    # fold source, cascode and sink
    x += 520
    sh.put(f"MF{side}", x, 100, width=26)
    sh.put(f"MC{side}", x, 220, width=26)
    sh.put(f"MK{side}", x, LOW, note=(-30, 45), width=26)
    sh.column(f"MF{side}", f"MC{side}", f"MK{side}")
    sh.label(f"fold_{side}", x + 20, FOLD, wire=True)
    sh.label(f"high_{side}", x + 20, 320, wire=True)

    # memory pair, each with its gate switch, dummy and zero
    core = x + 20
    sh.wire((core, FOLD), (x + 1280, FOLD))
    sh.wire((core, HIGH), (x + 1660, HIGH))
    for cell, switch, dummy, zero, hold, memory, gate in (
            ("a", f"SA{side}", f"DA{side}", f"RZA{side}", f"CA{side}", f"MMA{side}", x + 600),
            ("b", f"SB{side}", f"DB{side}", f"RZB{side}", f"CB{side}", f"MMB{side}", x + 1240)):
        net = f"gate_{cell}_{side}"
        sh.put(switch, gate - 20, 460, note=(-40, -50), width=22)
        sh.put(dummy, gate - 140, 560, note=(-40, 55))
        sh.put(zero, gate - 420, 570, width=12)
        sh.put(hold, gate - 420, 680, width=14)
        sh.put(memory, gate + 20, LOW, width=20)
        sh.wire((gate, HIGH), (switch, "d"))
        sh.wire((switch, "s"), (memory, "g"))
        sh.wire((gate, 510), (gate - 420, 510), (zero, "p"))
        sh.wire((dummy, "d"), (gate - 120, 510))
        sh.wire((dummy, "s"), (gate - 120, 610), (gate, 610))
        sh.stack(zero, hold)
        sh.wire((hold, "m"), (gate - 420, VSS))
        sh.label(net, gate, 540, wire=True)
        sh.label(f"cap_{cell}_{side}", gate - 420, 620, wire=True)
        sh.wire((memory, "d"), (gate + 40, FOLD))
        sh.tie(memory, VSS)
        sh.gate(switch)
        sh.gate(dummy)
        sh.bulk(switch, "vss")
        sh.bulk(dummy, "vss")
    return x + 1660


def build(cell, p):
    j = 100 * p["k"]
    sh = Sheet(devices(cell, p))
    sh.text("generated by integrators.py beside this file, edit the sizing there", -100, -360, 0.3)
    sh.text("cell a tracks in phi1 and drives op, on in phi2" if cell == "integrator1"
            else "cell a tracks in phi2 and drives op, on in phi1", -100, -320, 0.3)
    sh.text(f"J = {j:g} uA, fold cascode and sink at {p['ik'] * j:g} uA", -100, -280, 0.3)

    sh.text("bias", -100, -160, 0.25)
    bias(sh, 0)
    sh.text("common mode: sink current = ik J + mean tracking current - J, gain one", 1600, -160, 0.25, width=40)
    common_mode(sh, 1600)

    left = 2900
    sh.text("side p", left, -160, 0.25)
    edge = side(sh, "p", left)
    centre = edge + 240
    sh.centre = centre
    sh.text("side n", left, -160, 0.25)
    side(sh, "n", left)
    sh.centre = None

    # cross copies, each side's high node on the other's gate
    sh.put("MXp", centre - 200, LOW, flip=True, note=(-30, 45), width=22)
    sh.put("MXn", centre + 200, LOW, note=(30, 45), width=22)
    sh.wire((edge, HIGH), (centre - 220, HIGH), ("MXp", "d"))
    sh.wire((2 * centre - edge, HIGH), (centre + 220, HIGH), ("MXn", "d"))
    sh.wire(("MXp", "g"), (centre - 160, LOW), (centre - 160, 500), (centre + 220, 500))
    sh.wire(("MXn", "g"), (centre + 160, LOW), (centre + 160, 520), (centre - 220, 520))
    sh.tie("MXp", VSS)
    sh.tie("MXn", VSS)

    right = 2 * centre + 100
    sh.wire((-100, VDD), (right, VDD))
    sh.wire((-100, VSS), (right, VSS))
    sh.port("vdd", -100, VDD, right=False)
    sh.port("vss", -100, VSS, right=False)
    for n, port in enumerate(PORTS[8:]):
        sh.port(port, -100 + 120 * n, -220)
    return sh.render()


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, sizing in CELLS.items():
        (here / f"{name}.sch").write_text(build(name, sizing))
