"""Input offset of integrator1 with no input, fitted from its held state while the dac runs."""
import sys

import numpy as np

from ullsi import measure, modbench

# with the 1 pF reference pin the cells reach their current about 14 periods after the supply ramp
START = 16
# Thue-Morse order keeps the dac's running sum within a unit or two, and keeps it apart from the state
PATTERN = [bin(n).count("1") % 2 for n in range(36)]


def msb_points(vdd):
    """The msb of period n turns 3 ns into its phi2 and feeds integrator1 in the next phi1."""
    points = [(0.0, vdd * PATTERN[0])]
    for n in range(1, len(PATTERN)):
        t = n * modbench.PERIOD + modbench.PERIOD / 2 + 3e-9
        points += [(t, vdd * PATTERN[n - 1]), (t + 0.1e-9, vdd * PATTERN[n])]
    return points


def deck(header, netlist, vdd, saves):
    phases = " ".join(modbench.PHASES)
    stop = len(PATTERN) * modbench.PERIOD
    return "\n".join([
        "* int1_offset: integrator1 with its bias, clock generator, dac and integrator2 load",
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
        f"vmsb msb_source 0 {modbench.pwl(msb_points(vdd))}",
        "rmsb msb_source msb 50",
        "",
        "* pins: the source impedance alone",
        "rsp inp 0 1meg", "csp inp 0 200f", "rsn inn 0 1meg", "csn inn 0 200f",
        "",
        "xbias vdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnq ibpq ibnd bias",
        f"xclock vdd 0 clk {phases} unused_p1h unused_p2h clockgen",
        "xdac vdd 0 msb ibnd inp inn link_p link_n dac",
        f"xint1 vdd 0 inp inn link_n link_p ibn1 ibp1 {phases} integrator1",
        f"xint2 vdd 0 link_p link_n qp qn ibn2 ibp2 {phases} integrator2",
        "* quantizer inputs held at their comparison level, quantizer bias lines at mid-range",
        "vqp qp 0 0.7", "vqn qn 0 0.7", "vqbn ibnq 0 0.6", "vqbp ibpq 0 0.6",
        "",
        modbench.SOLVER,
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran 0.2n {stop:.6g} 0 0.5n uic",
        "write int1_offset.raw",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    header, netlist, workdir, vdd = modbench.env_paths()
    path = workdir / "int1_offset.sp"
    integrators = modbench.integrators(netlist, ("xint1",))
    path.write_text(deck(header, netlist, vdd, modbench.memory_saves(integrators)))
    cpu = modbench.run_ngspice(path, workdir)
    v = modbench.load(workdir / "int1_offset.raw")
    held = modbench.held_state(v, integrators["xint1"], "xint1", "a", len(PATTERN))
    decision = 2.0 * np.array(PATTERN) - 1.0
    leak, offset, gain = measure.fit_leak(held[START:], decision[START:])
    offset_ua = offset * modbench.D_AMPS * 1e6
    print(f"offset_na = {1e3 * offset_ua:.2f}")
    print(f"offset_pct_fs = {100 * offset_ua / measure.FULL_SCALE_UA:.4f}")
    print(f"fit_leak_pct = {100 * leak:.3f}")
    print(f"fit_dac_gain = {gain:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"int1_offset failed: {err}", file=sys.stderr)
        sys.exit(1)
