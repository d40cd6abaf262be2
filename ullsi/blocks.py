"""Short block benches that give the behavioural model its parameters at one corner."""
import json
from pathlib import Path

import numpy as np

from . import measure, model, modbench
from .netlist import Cell

UNIT2 = 12.5e-6
NOISE_TEMP = 125

# with the 1 pF reference pin the cells reach their current about 14 periods after the supply ramp
START = 16
# Thue-Morse order keeps the dac's running sum within a unit or two, and keeps it apart from the state
PATTERN = [bin(n).count("1") % 2 for n in range(36)]
# after the pattern, 1.2 FS against a low msb drives both integrators into their clip
CLIP_PERIODS = 8
CLIP_INPUT_UA = 24.0
# integrator2's drive, alpha times a unit of u1 on its own units
DRIVE_UA = 6.25


def msb_points(vdd, pattern):
    """The msb of period n turns 3 ns into its phi2 and feeds integrator1 in the next phi1."""
    points = [(0.0, vdd * pattern[0])]
    for n in range(1, len(pattern)):
        t = n * modbench.PERIOD + modbench.PERIOD / 2 + 3e-9
        points += [(t, vdd * pattern[n - 1]), (t + 0.1e-9, vdd * pattern[n])]
    return points


def loop_blocks_deck(header, netlist, vdd, pattern, saves, raw, title, input_points=None, drive2=None):
    """Bias, clock generator, dac and both integrators, the msb driven by a pattern, open loop.

    With drive2, integrator1's copy ends in fixed voltages, and integrator2 takes its common-mode
    current from noiseless sinks and its differential input from drive2 (pwl points, in A).
    """
    phases = " ".join(modbench.PHASES)
    if drive2 is None:
        link = [f"xint1 vdd 0 inp inn link_n link_p ibn1 ibp1 {phases} integrator1"]
    else:
        link = [f"xint1 vdd 0 inp inn copy_p copy_n ibn1 ibp1 {phases} integrator1",
                "* integrator1's copy into its own fixed drain voltages",
                "vcopyp copy_p 0 0.8", "vcopyn copy_n 0 0.8",
                "* integrator2's input: the common-mode sink of integrator1's copy and a differential drive",
                "icommonp link_p 0 25u", "icommonn link_n 0 25u",
                f"idrive link_n link_p {modbench.pwl(drive2)}",
                "clinkp link_p 0 20f", "clinkn link_n 0 20f"]
    stop = len(pattern) * modbench.PERIOD
    if input_points is None:
        pins = ["* pins: the source impedance alone",
                "rsp inp 0 1meg", "csp inp 0 200f", "rsn inn 0 1meg", "csn inn 0 200f"]
    else:
        pins = ["* input, Norton source with 1 MOhm and 200 fF",
                f"iinp 0 inp {modbench.pwl(input_points)}", "rsp inp 0 1meg", "csp inp 0 200f",
                f"iinn inn 0 {modbench.pwl(input_points)}", "rsn inn 0 1meg", "csn inn 0 200f"]
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* the supply ramps up with every node at zero, as in the whole-modulator runs",
        f"vdd vdd 0 pwl(0 0 20n {vdd})",
        f"vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {modbench.PERIOD / 2 - 100e-12:.6g} {modbench.PERIOD:.6g})",
        "rclock clock_source clk 50",
        "cclock clk 0 300f",
        "ireference vdd iref 10u",
        "rreference vdd iref 100meg",
        "creference iref 0 1p",
        f"vmsb msb_source 0 {modbench.pwl(msb_points(vdd, pattern))}",
        "rmsb msb_source msb 50",
        "",
        *pins,
        "",
        "xbias vdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnq ibpq ibnd bias",
        f"xclock vdd 0 clk {phases} unused_p1h unused_p2h clockgen",
        "xdac vdd 0 msb ibnd inp inn link_p link_n dac",
        *link,
        f"xint2 vdd 0 link_p link_n qp qn ibn2 ibp2 {phases} integrator2",
        "* quantizer inputs held at their comparison level, quantizer bias lines at mid-range",
        "vqp qp 0 0.7", "vqn qn 0 0.7", "vqbn ibnq 0 0.6", "vqbp ibpq 0 0.6",
        "",
        modbench.SOLVER,
        "",
        ".control",
        "set num_threads=1",
        modbench.save_lines(saves),
        f"tran 0.2n {stop:.6g} 0 0.5n uic",
        f"write {raw}",
        ".endc",
        ".end",
    ]) + "\n"


def fit_integrator2(u2, u1, decision):
    """a2, alpha, beta and offset from u2[n+1] = a2 u2[n] + alpha u1[n] - beta d[n] + offset.

    u1 is whatever drives integrator2's input, in its own units.
    """
    u2, u1, d = (np.asarray(v, dtype=float) for v in (u2, u1, decision))
    if not (u2.shape == u1.shape == d.shape) or len(u2) < 20:
        raise ValueError("integrator2 fit needs equal records of at least 20 periods")
    if not (np.isfinite(u2).all() and np.isfinite(u1).all()):
        raise ValueError("integrator2 fit: a state is not finite")
    basis = np.column_stack([u2[:-1], u1[:-1], -d[:-1], np.ones(len(u2) - 1)])
    (a2, alpha, beta, offset), _, rank, _ = np.linalg.lstsq(basis, u2[1:], rcond=None)
    if rank < 4:
        raise ValueError("the integrator2 fit is singular")
    return float(a2), float(alpha), float(beta), float(offset)


def refer_thresholds(crossings, slope, intercept):
    """Quantizer thresholds in units of integrator2's state, from the difference currents at which
    the preamps cross and the copy current = slope * u2 + intercept that reaches the quantizer."""
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"the quantizer copy does not rise with integrator2's state ({slope:.3g} A a unit)")
    if len(crossings) != 7:
        raise ValueError(f"{len(crossings)} thresholds, not 7")
    return [float((c - intercept) / slope) for c in crossings]


def held(vectors, integrator, path, cell, instants, unit):
    t = vectors["time"]
    if instants[-1] > t[-1]:
        raise ValueError("run ends before the last hold instant")
    p, n = (np.interp(instants, t, modbench.side_current(vectors, integrator, path, cell, side)) for side in "pn")
    return (p - n) / 2 / unit


def drive_points(sequence, amplitude):
    """Integrator2's differential drive: sequence[n] times amplitude from phi1 of period n, when its pins are dumped."""
    points = [(0.0, 0.0)]
    for n, level in enumerate(sequence):
        t = n * modbench.PERIOD + 6e-9
        points += [(t, points[-1][1]), (t + 0.2e-9, level * amplitude)]
    return points


def drive_sequence(pattern, start, seed=5, limit=2.0):
    """Integrator2's drive in units of alpha, from a fixed seed: levels of one and two either way,
    drawn so that the ideal state u2 + drive/2 - d stays within the limit. The states then spread
    over the range and the fit can tell the pole from the gains."""
    rng = np.random.default_rng(seed)
    state, drive = 0.0, [0] * start
    for n in range(start, len(pattern)):
        d = 2 * pattern[n] - 1
        allowed = [c for c in (-2, -1, 1, 2) if abs(state + c / 2 - d) <= limit]
        level = allowed[int(rng.integers(len(allowed)))]
        drive.append(level)
        state += level / 2 - d
    return drive


def integrators(workdir, header, netlist, vdd):
    """Both integrators in the open loop: poles, gains, offset, copies, cell currents and clip."""
    cells = modbench.integrators(netlist, ("xint1", "xint2"))
    pattern = PATTERN + [0] * CLIP_PERIODS
    start_clip = len(PATTERN) * modbench.PERIOD + modbench.PERIOD / 2 + 3e-9
    inputs = [(0.0, 0.0), (start_clip, 0.0), (start_clip + 1e-9, CLIP_INPUT_UA * 1e-6)]
    # integrator2 integrates a drive of its own, so that integrator1's state, which carries its
    # start-up and offset, cannot walk it into its clip, and a full-scale push in the clip periods
    drive = drive_sequence(PATTERN, START) + [2] * CLIP_PERIODS
    saves = modbench.memory_saves(cells) + ["i(vqp)", "i(vqn)", "i(vcopyp)", "i(vcopyn)"]
    text = loop_blocks_deck(header, netlist, vdd, pattern, saves, "integrators.raw",
                            "integrators: both integrators, open loop, for the model", inputs,
                            drive_points(drive, DRIVE_UA * 1e-6))
    path = Path(workdir) / "integrators.sp"
    path.write_text(text)
    cpu = modbench.run_ngspice(path, workdir)
    v = modbench.load(Path(workdir) / "integrators.raw")

    periods = len(pattern)
    k = np.arange(periods)
    u1 = modbench.held_state(v, cells["xint1"], "xint1", "a", periods)
    # integrator1's cell a holds in phi2, when its copy drives integrator2
    phi2 = k * modbench.PERIOD + modbench.SAMPLE_DELAY
    copy1 = -(np.interp(phi2, v["time"], v["i(vcopyp)"]) - np.interp(phi2, v["time"], v["i(vcopyn)"])) / 2
    # integrator2's cell a holds in phi1 and drives the quantizer then
    phi1 = k * modbench.PERIOD + modbench.PERIOD / 2 - 1e-9
    u2 = held(v, cells["xint2"], "xint2", "a", phi1, UNIT2)
    copy2 = -(np.interp(phi1, v["time"], v["i(vqp)"]) - np.interp(phi1, v["time"], v["i(vqn)"])) / 2

    fit = slice(START, len(PATTERN))
    decision = 2.0 * np.array(pattern) - 1.0
    leak, offset, gain = measure.fit_leak(u1[fit], decision[fit])
    drive_units = np.array(drive, dtype=float) * DRIVE_UA * 1e-6 / UNIT2
    a2, gain2, beta, offset2 = fit_integrator2(u2[fit], drive_units[fit], decision[fit])
    slope1, _ = np.polyfit(u1[fit], copy1[fit], 1)
    slope, intercept = np.polyfit(u2[fit], copy2[fit], 1)

    currents = {}
    for name, path_name in (("int1", "xint1"), ("int2", "xint2")):
        currents[name] = modbench.mean_cell_current(v, cells[path_name], path_name, START)
    clip = slice(len(PATTERN), periods)
    return {
        "pole1": 1.0 - leak, "offset1": offset, "dac_gain1": gain,
        "pole2": a2, "input_gain2": gain2, "copy1_slope": float(slope1),
        "alpha": gain2 * float(slope1) / UNIT2, "beta": beta, "offset2": offset2,
        "copy_slope": float(slope), "copy_intercept": float(intercept),
        "current1": currents["int1"], "current2": currents["int2"],
        "clip1": float(u1[clip].max()), "clip2": float(u2[clip].max()),
        "cpu_s": cpu,
    }


def deck_body(path):
    """A plain deck without its title line and with its spice/ includes made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    root = modbench.root()
    return "\n".join(f".include {root / l.split()[1]}" if l.startswith(".include spice/") else l
                     for l in lines)


def run_figures(workdir, name, text):
    """Run a deck and return every figure that its log prints as name = value."""
    if "<<" in text:
        raise ValueError(f"{name}: deck left with an unfilled probe")
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    cpu = modbench.run_ngspice(path, workdir)
    figures = {}
    for line in (Path(workdir) / f"{name}.log").read_text(errors="replace").splitlines():
        match = modbench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    figures["cpu_s"] = cpu
    return figures


def need(figures, names, bench):
    missing = [n for n in names if n not in figures or not np.isfinite(figures[n])]
    if missing:
        raise ValueError(f"{bench} printed no {', '.join(missing)}")
    return [figures[n] for n in names]


def quantizer_crossings(workdir, header, netlist):
    """The seven preamp thresholds as difference currents of the quantizer DC sweep, in A."""
    body = deck_body(modbench.root() / "benches" / "quantizer_dc.sp")
    # the DC sweep alone; the clocked check of the same deck reads codes, not thresholds
    body = body[:body.index("* clocked codes")] + ".endc\n.end\n"
    text = "\n".join(["* quantizer thresholds for the model", f".include {header}", f".include {netlist}",
                      f".include {modbench.root() / 'spice' / 'quantizer.spice'}", body])
    figures = run_figures(workdir, "quantizer", text)
    return need(figures, [f"cross{k}" for k in range(7)], "quantizer_dc"), figures["cpu_s"]


def dac_current(workdir, header, netlist):
    body = deck_body(modbench.root() / "benches" / "dac_settling.sp")
    text = "\n".join(["* dac current for the model", f".include {header}", f".include {netlist}", body])
    figures = run_figures(workdir, "dac", text)
    (d_ua,) = need(figures, ["dac_d_ua"], "dac_settling")
    return d_ua * 1e-6, figures["cpu_s"]


def settling(workdir, header, netlist):
    """Error of integrator1's cell a after the memory_settling step, and its held state there in A."""
    deck = modbench.bench_module("memory_settling").deck(header, netlist)
    figures = run_figures(workdir, "settling", deck)
    error_pct, held_long = need(figures, ["error_pct", "held_long"], "memory_settling")
    return error_pct / 100, abs(held_long), figures["cpu_s"]


DAC_NOISE = """\
vdd vdd 0 {vdd}
vss vss 0 0

* reference current through the bias cell, its other outputs held at mid-range
vbias vbias 0 {vdd}
iref vbias iref dc 10u ac 1
xbias vbias vss iref bn1 bp1 bn2 bp2 bnq bpq ibn bias
vbn1 bn1 0 0.6
vbn2 bn2 0 0.6
vbnq bnq 0 0.6
vbp1 bp1 0 0.6
vbp2 bp2 0 0.6
vbpq bpq 0 0.6

* d high; the outputs sit at the fold-node level, their differential current read by
* noiseless current-controlled sources
vd d 0 {vdd}
xdut vdd vss d ibn o1p o1n o2p o2n dac
vf1p o1p 0 0.8
vf1n o1n 0 0.8
vf2p o2p 0 0.8
vf2n o2n 0 0.8
h1p half1 0 vf1p 0.5
h1n out1 half1 vf1n -0.5
h2p half2 0 vf2p 0.5
h2n out2 half2 vf2n -0.5

.control
set num_threads=1
op
noise v(out1) iref dec 20 1e6 1e10 1
setplot noise1
<<density1>>
noise v(out2) iref dec 20 1e6 1e10 1
setplot noise3
<<density2>>
.endc
.end
"""


# white density at 100 MHz, the 41st point of 20 a decade from 1 MHz
DENSITY = """\
if abs(frequency[40]/1e8 - 1) > 1e-6
  echo "error: the noise sweep does not hold 100 MHz at its 41st point"
  quit 1
end
let {name} = onoise_spectrum[40]
echo "{name} = $&{name}"
"""


def noise(workdir, header, netlist, temp=NOISE_TEMP):
    """Sampled thermal noise of both integrators' transfers and of the dac outputs, in A^2.

    The dac's white density at 100 MHz is taken over each integrator's track bandwidth, 1/(4 tau).
    """
    bench = modbench.bench_module("int1_noise")
    results, cpu = {}, 0.0
    for name in ("integrator1", "integrator2"):
        figures = run_figures(workdir, f"noise_{name}", bench.deck(header, netlist, name, temp))
        results[name] = dict(zip(("noise", "tau"), need(figures, ["noise_a2", "tau_ns"], f"noise of {name}")))
        cpu += figures["cpu_s"]
    text = "\n".join(["* dac output noise for the model", f".include {header}", f".include {netlist}",
                      f".temp {temp}", DAC_NOISE.replace("<<density1>>", DENSITY.format(name="density1"))
                      .replace("<<density2>>", DENSITY.format(name="density2"))])
    figures = run_figures(workdir, "noise_dac", text)
    density1, density2 = need(figures, ["density1", "density2"], "dac noise")
    cpu += figures["cpu_s"]
    results["dac1"] = density1 ** 2 / (4 * results["integrator1"]["tau"] * 1e-9)
    results["dac2"] = density2 ** 2 / (4 * results["integrator2"]["tau"] * 1e-9)
    results["cpu_s"] = cpu
    return results


def parameters(workdir, header, netlist, vdd, corner, with_noise=True, with_settling=True):
    """The model's parameter set at one corner from the block benches, and the figures behind it.

    Without noise or settling, those terms are zero and the figures say so.
    """
    workdir = Path(workdir)
    loop = integrators(workdir, header, netlist, vdd)
    crossings, cpu_q = quantizer_crossings(workdir, header, netlist)
    dac, cpu_d = dac_current(workdir, header, netlist)
    figures = dict(loop, dac_ua=1e6 * dac, cpu_s=loop["cpu_s"] + cpu_q + cpu_d)
    thresholds = refer_thresholds(crossings, loop["copy_slope"], loop["copy_intercept"])

    error, held_state = 0.0, 0.0
    if with_settling:
        error, held_state, cpu = settling(workdir, header, netlist)
        figures.update(settling_error=error, settling_state_ua=1e6 * held_state, cpu_s=figures["cpu_s"] + cpu)
    sampled = {"integrator1": {"noise": 0.0}, "integrator2": {"noise": 0.0}, "dac1": 0.0, "dac2": 0.0}
    if with_noise:
        sampled = noise(workdir, header, netlist)
        figures["cpu_s"] += sampled["cpu_s"]
        figures.update(noise1_a2=sampled["integrator1"]["noise"], noise2_a2=sampled["integrator2"]["noise"],
                       dac_noise1_a2=sampled["dac1"], dac_noise2_a2=sampled["dac2"],
                       tau1_ns=sampled["integrator1"]["tau"], tau2_ns=sampled["integrator2"]["tau"])

    unit1 = measure.D_UA * 1e-6
    data = {
        "corner": corner,
        "integrator1": {
            "pole": loop["pole1"], "input_gain": loop["dac_gain1"] * unit1 / dac,
            "dac_gain": loop["dac_gain1"], "offset": loop["offset1"],
            "settling_error": error, "settling_current": max(loop["current1"] - held_state, 1e-6),
            "bias_current": loop["current1"], "unit": unit1, "clip": loop["clip1"],
            "noise": sampled["integrator1"]["noise"],
        },
        # integrator2's settling has no bench of its own; its fitted gains carry what settles short
        "integrator2": {
            "pole": loop["pole2"], "alpha": loop["alpha"], "beta": loop["beta"],
            "settling_error": 0.0, "settling_current": loop["current2"], "bias_current": loop["current2"],
            "unit": UNIT2, "clip": loop["clip2"], "noise": sampled["integrator2"]["noise"],
        },
        "quantizer": {"thresholds": thresholds},
        "dac": {"noise_integrator1": sampled["dac1"], "noise_integrator2": sampled["dac2"]},
        "noise_temp": NOISE_TEMP,
    }
    return model.check_parameters(data), figures


def write(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
