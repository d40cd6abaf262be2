"""Whole-modulator transient runs in ngspice, and the codes read back from them."""
import importlib.util
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import ec, measure
from .netlist import Cell
from .rawfile import transient

CLOCK_HZ = 40.96e6
PERIOD = 1.0 / CLOCK_HZ
SAMPLE_DELAY = PERIOD / 2 + 8e-9
THERM = [f"therm{k}" for k in range(7)]
PHASES = ["p1", "p1b", "p2", "p2b", "p1a", "p1ab", "p2a", "p2ab", "p1ah", "p2ah"]
BOOSTED = ["p1ah", "p2ah"]
D_AMPS = 25e-6
J1 = 100e-6
J2 = 50e-6
INTEGRATORS = {"xint1": "integrator1", "xint2": "integrator2", "xi1": "integrator1", "xi2": "integrator2"}
PROBES = ["v(xdut.xclock.vddh)", "v(xdut.qp)", "v(xdut.qn)", "v(xdut.link_p)", "v(xdut.link_n)",
          "v(xdut.xint1.gate_a_p)", "v(xdut.xint1.gate_a_n)", "v(xdut.xint2.gate_a_p)", "v(xdut.xint2.gate_a_n)"]
SPICE_LEVELS = ["spice/wireload.spice", "spice/quantizer.spice", "spice/ullsi.spice"]


def root():
    return Path(__file__).resolve().parent.parent


def bench_module(name):
    """A bench script of benches/, loaded as a module for its deck builder."""
    path = root() / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    if spec is None:
        raise OSError(f"no bench {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def input_steps(levels_ua, periods, edge=1e-9):
    """Piecewise-constant input: levels_ua[k] held for periods[k] clock periods."""
    points, t = [(0.0, levels_ua[0] * 1e-6)], 0.0
    for level, count in zip(levels_ua, periods):
        if t > 0:
            points.append((t + edge, level * 1e-6))
        t += count * PERIOD
        points.append((t, level * 1e-6))
    return points


# the whole loop is too slow for a 245-period run at reltol 1e-4 with the default solver,
# so it runs with KLU from a power-up (KLU cannot find the operating point) at reltol 1e-3
SOLVER = ".option reltol=1e-3 klu"


def deck_text(title, includes, input_points, periods, saves, raw, vdd="{vdd}"):
    stop = periods * PERIOD + 2e-9
    lines = [f"* {title}"]
    lines += [f".include {p}" for p in includes]
    lines += [
        "",
        "* supply and references; the clock and reference pins carry their pad capacitance",
        "* the supply ramps up with every node at zero; its source drives vdd directly, because a",
        "* series resistance with a bypass capacitor stopped the time steps at slow_cold",
        f"vsupply vdd 0 pwl(0 0 20n {vdd})",
        f"vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclock clock_source clk 50",
        "cclock clk 0 300f",
        "ireference vdd iref 10u",
        "rreference vdd iref 100meg",
        "creference iref 0 1p",
        "",
        "* input, Norton source with 1 MOhm and 200 fF",
        f"iinp 0 inp {pwl(input_points)}",
        "rinp inp 0 1meg",
        "cinp inp 0 200f",
        f"iinn inn 0 {pwl(input_points)}",
        "rinn inn 0 1meg",
        "cinn inn 0 200f",
        "",
        "xdut vdd 0 inp inn iref clk " + " ".join(THERM) + " ullsi",
        "",
        "* error-correction inputs",
    ]
    lines += [f"cload{k} therm{k} 0 10f" for k in range(7)]
    lines += [
        "",
        SOLVER,
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran 0.2n {stop:.6g} 0 0.5n uic",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir):
    """Run one deck; any error, a time step that runs out included, ends the bench. Returns CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = Path(workdir) / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if re.match(r"(error|fatal)\b", l.lower()) or "timestep too small" in l.lower()]
    if status != 0 or bad:
        raise RuntimeError(f"ngspice failed ({status}) on {deck}: {bad[:3]}")
    return cpu


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\b")


def save_lines(probes, per_line=8):
    return "\n".join("save " + " ".join(probes[k:k + per_line]) for k in range(0, len(probes), per_line))


def run_deck(workdir, name, text):
    """Write and run a deck, then print every figure that it measured or echoed as name = value."""
    if "<<" in text:
        raise ValueError(f"{name}: deck left with an unfilled probe, {text[text.index('<<'):][:40]}")
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    cpu = run_ngspice(path, workdir)
    for line in (Path(workdir) / f"{name}.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    return cpu


def simulate(workdir, name, **deck):
    """Write and run the deck once, on the one solver setting; returns CPU seconds."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck_text(**deck))
    return run_ngspice(path, workdir)


def integrators(netlist, paths=("xdut.xint1", "xdut.xint2")):
    """The integrators under their instance paths, read from the netlist by connection."""
    return {path: Cell.read(netlist, INTEGRATORS[path.split(".")[-1]]) for path in paths}


def memory_current(integrator, path, cell, side):
    """Fingers of one memory transistor as (vector, sign); their sum is the current from fold to vss."""
    return [(finger.current(path), finger.sign) for finger in integrator.memory(cell, side)]


def memory_saves(integrators):
    return [probe for path, integrator in integrators.items()
            for cell in "ab" for side in "pn" for probe, _ in memory_current(integrator, path, cell, side)]


def side_current(vectors, integrator, path, cell, side):
    return sum(sign * vectors[f"i({probe})"] for probe, sign in memory_current(integrator, path, cell, side))


def held_state(vectors, integrator, path, cell, periods, unit=D_AMPS):
    """Differential state held by one cell, (Ip - In)/2 in units of D, once a period.

    Cell a holds in phi2 and cell b in phi1; each is read 8 ns into its hold phase.
    """
    t = vectors["time"]
    offset = SAMPLE_DELAY if cell == "a" else SAMPLE_DELAY - PERIOD / 2
    instants = np.arange(periods) * PERIOD + offset
    if instants[-1] > t[-1]:
        raise ValueError("run ends before the last hold instant")
    p, n = (np.interp(instants, t, side_current(vectors, integrator, path, cell, side)) for side in "pn")
    return (p - n) / 2 / unit


def mean_cell_current(vectors, integrator, path, first_period):
    """Mean current of the four memory transistors of an integrator from a period on."""
    t = vectors["time"]
    keep = t >= first_period * PERIOD
    waves = [side_current(vectors, integrator, path, cell, side)[keep] for cell in "ab" for side in "pn"]
    return float(np.mean([np.trapezoid(w, t[keep]) / np.ptp(t[keep]) for w in waves]))


def boost_vectors(vectors):
    """Boosted phases and the boosted rail, as saved; a missing one is an error."""
    names = [f"v(xdut.{n})" for n in BOOSTED] + ["v(xdut.xclock.vddh)"]
    missing = [n for n in names if n not in vectors]
    if missing:
        raise KeyError(f"boosted levels not saved: {missing}")
    return names


def codes(vectors, vdd, periods):
    """Quantizer codes c[n], read in phi2 of each period."""
    t = vectors["time"]
    instants = np.arange(periods) * PERIOD + SAMPLE_DELAY
    if instants[-1] > t[-1]:
        raise ValueError("run ends before the last sampling instant")
    bits = [measure.sample_levels(t, vectors[f"v({n})"], instants, vdd) for n in THERM]
    return ec.code_from_therm(np.stack(bits, axis=1))


def dc_estimate_ua(code, window=200):
    """Input read from the corrected codes: sinc2 mean of w, over the digital alpha, in uA."""
    w = ec.to_loop_units(ec.correct(code))
    return measure.sinc2_average(w, window) / ec.ALPHA * measure.D_UA


def env_paths():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and workdir and vdd):
        raise SystemExit("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    return header, netlist, Path(workdir), float(vdd)


def includes(header, netlist):
    base = root()
    return [header, netlist] + [str(base / p) for p in SPICE_LEVELS]


def load(raw):
    return transient(raw)
