"""Phase margin of every track loop, common-mode amplifier loop and dump loop of both integrators.

Each loop is cut inside the very netlist that the sign-off supplies and closed again through
Tian's two injections, with the integrators biased and loaded as in the modulator.
"""
import os
import sys
from pathlib import Path

import numpy as np

from ullsi import modbench, tian
from ullsi.netlist import Cell, subckt

# name, cell, static phase (1 or 2), cut groups, injection signs; each group is a function that finds
# the fingers of one device by connection, so the cut works on the extracted netlist too. Integrator1's
# cell a and integrator2's cell b track in phi1, and each input pin sees its dump branch in the other phase
LOOPS = [
    ("integrator1 cell a track loop, differential", "integrator1", 1,
     [lambda c: c.memory("a", "p"), lambda c: c.memory("a", "n")], [1, -1]),
    ("integrator1 cell b track loop, differential", "integrator1", 2,
     [lambda c: c.memory("b", "p"), lambda c: c.memory("b", "n")], [1, -1]),
    ("integrator2 cell a track loop, differential", "integrator2", 2,
     [lambda c: c.memory("a", "p"), lambda c: c.memory("a", "n")], [1, -1]),
    ("integrator2 cell b track loop, differential", "integrator2", 1,
     [lambda c: c.memory("b", "p"), lambda c: c.memory("b", "n")], [1, -1]),
    ("integrator1 common-mode amplifier loop", "integrator1", 1,
     [lambda c: c.sinks("p"), lambda c: c.sinks("n")], [1, 1]),
    ("integrator2 common-mode amplifier loop", "integrator2", 2,
     [lambda c: c.sinks("p"), lambda c: c.sinks("n")], [1, 1]),
    ("integrator1 dump loop, side p", "integrator1", 2, [lambda c: c.dumps("p")], [1]),
    ("integrator2 dump loop, side p", "integrator2", 1, [lambda c: c.dumps("p")], [1]),
    ("integrator1 cross-copy loop", "integrator1", 1, [lambda c: c.cross_copies("n")], [1]),
    ("integrator2 cross-copy loop", "integrator2", 2, [lambda c: c.cross_copies("n")], [1]),
]
GATE = 1

BOOSTED_LEVEL = 1.5
PORTS = "vdd vss {inp} {inn} {op} {on} {ibn} {ibp} " + " ".join(modbench.PHASES)


def phase_levels(phase_on, vdd):
    """Static phases with phi1 or phi2 held active."""
    on = str(phase_on)
    levels = {}
    for name in modbench.PHASES:
        phase = name[1]
        high = BOOSTED_LEVEL if name.endswith("h") else vdd
        active = phase == on
        inverted = name.endswith("b")
        levels[name] = (0.0 if active else high) if inverted else (high if active else 0.0)
    return levels


def deck(header, netlist, loop, vdd):
    name, cell, phase_on, cuts, signs = loop
    devices = Cell(subckt(netlist, cell), cell)
    text = netlist
    tags = []
    for k, group in enumerate(cuts):
        tag = f"t{k}"
        text, _ = tian.break_loop(text, cell, [finger.device.name for finger in group(devices)], GATE, tag)
        tags.append(tag)
    extra = {"integrator1": " ".join(f"{t}_x {t}_y" for t in tags) if cell == "integrator1" else "",
             "integrator2": " ".join(f"{t}_x {t}_y" for t in tags) if cell == "integrator2" else ""}
    lines = [f"* stability: {name}", f".include {header}", "", text, ""]
    lines += ["vdd vdd 0 {}".format(vdd), "vss vss 0 0", "",
              "* bias, 10 uA references"]
    for ref in ("ibn1", "ibn2"):
        lines += [f"i{ref} vdd {ref} 10u", f"r{ref} vdd {ref} 100meg"]
    for ref in ("ibp1", "ibp2"):
        lines += [f"i{ref} {ref} 0 10u", f"r{ref} {ref} 0 100meg"]
    lines += ["", "* static phases"]
    for phase, level in phase_levels(phase_on, vdd).items():
        lines.append(f"v{phase} {phase} 0 {level}")
    lines += ["", "* pins as in the modulator: source impedance and the dac common mode",
              "rsp inp 0 1meg", "csp inp 0 200f", "rsn inn 0 1meg", "csn inn 0 200f",
              "idacp inp 0 25u", "idacn inn 0 25u",
              "xi1 " + PORTS.format(inp="inp", inn="inn", op="op", on="on", ibn="ibn1", ibp="ibp1")
              + f" {extra['integrator1']} integrator1".replace("  ", " "),
              "xi2 " + PORTS.format(inp="on", inn="op", op="q2p", on="q2n", ibn="ibn2", ibp="ibp2")
              + f" {extra['integrator2']} integrator2".replace("  ", " "),
              "id2p on 0 12.5u", "id2n op 0 12.5u",
              "* quantizer inputs held at their comparison level",
              "vq2p q2p 0 0.7", "vq2n q2n 0 0.7", "", "* injections"]
    for tag, sign in zip(tags, signs):
        lines += [f"v{tag} {tag}_y {tag}_x dc 0 ac {sign}", f"i{tag} 0 {tag}_x dc 0 ac 0"]
    count = len(tags)
    vx = " + ".join(f"{s}*ac1.v({t}_x)" for t, s in zip(tags, signs))
    vy = " + ".join(f"{s}*ac1.v({t}_y)" for t, s in zip(tags, signs))
    ip = " + ".join(f"{s}*ac2.i(v{t})" for t, s in zip(tags, signs))
    lines += ["", ".control", "set num_threads=1", "ac dec 40 1e4 1e11"]
    lines += [f"alter v{t} ac = 0" for t in tags] + [f"alter i{t} ac = {s}" for t, s in zip(tags, signs)]
    lines += ["ac dec 40 1e4 1e11",
              f"let vx = ({vx})/{count}", f"let vy = ({vy})/{count}", f"let ip = -({ip})/{count}",
              "write stability.raw vx vy ip", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist_path, workdir, vdd = modbench.env_paths()
    netlist = Path(netlist_path).read_text()
    margins, failures = [], []
    for k, loop in enumerate(LOOPS):
        folder = workdir / f"loop{k}"
        folder.mkdir(exist_ok=True)
        path = folder / "stability.sp"
        path.write_text(deck(header, netlist, loop, vdd))
        modbench.run_ngspice(path, folder)
        f, vx, vy, ip = tian.read_injections(folder / "stability.raw")
        ratio = tian.return_ratio(vx, vy, ip)
        peak = 20 * np.log10(np.abs(ratio).max())
        if peak < 0:
            # a loop whose gain stays below unity cannot encircle -1, so no phase margin applies
            print(f"loop: {loop[0]}, gain below unity at every frequency, peak {peak:.1f} dB")
            print(f"peak_gain_db = {peak:.2f}")
            continue
        try:
            margin, crossover = tian.phase_margin(f, ratio)
        except ValueError as err:
            gain = 20 * np.log10(np.abs(ratio[0]))
            print(f"loop: {loop[0]}, {err} (low-frequency gain {gain:.1f} dB)")
            failures.append(loop[0])
            continue
        print(f"loop: {loop[0]}, crossover {crossover / 1e6:.1f} MHz")
        print(f"phase_margin_deg = {margin:.2f}")
        margins.append(margin)
    if failures:
        raise ValueError(f"no phase margin for {len(failures)} loops: {'; '.join(failures)}")
    print(f"least_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"stability failed: {err}", file=sys.stderr)
        sys.exit(1)
