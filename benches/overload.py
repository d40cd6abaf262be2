"""Overload of the whole modulator, and the first-integrator state against the fixed +0.5 FS envelope."""
import sys

import numpy as np

from ullsi import measure, modbench

TITLE = "* ullsi overload: +0.5 FS, 1.2 FS, +0.5 FS"

CIRCUIT = """\

.param period=24.414n

* supply and references; the clock and reference pins carry their pad capacitance
* the supply ramps up with every node at zero, driving vdd directly
vsupply vdd 0 pwl(0 0 20n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
cclock clk 0 300f
ireference vdd iref 10u
rreference vdd iref 100meg
creference iref 0 1p

* input: 45 periods at 10 uA, 30 at 24 uA, 30 at 10 uA, 1 ns edges
iinp 0 inp <<input>>
rinp inp 0 1meg
cinp inp 0 200f
iinn inn 0 <<input>>
rinn inn 0 1meg
cinn inn 0 200f

xdut vdd 0 inp inn iref clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 ullsi
cload0 therm0 0 10f
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 10f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f

* the whole loop runs from a power-up at reltol 1e-3, as the modulator_dc bench does, but on
* the default sparse solver: with KLU the slow_cold run stopped on a time step at 331 ns
.option reltol=1e-3

"""

CONTROL = """\
.control
set num_threads=1
<<saves>>
tran 0.2n <<stop>> 0 0.5n uic
write overload.raw
.endc
.end
"""

UNIT2 = 12.5e-6
ENVELOPE = (-1.2, 2.6)

# the overload runs past the 16 periods in which u2 reaches the cells' clip near 4 D, and the
# recovery window is half as long again as the 20-period limit
OVERLOAD_PERIOD = 45
RETURN_PERIOD = 75
PERIODS = 105
# with the 1 pF reference pin the loop rings out of its start-up until about period 28
BASELINE = (30, OVERLOAD_PERIOD)
LEVELS_UA = (10.0, 24.0, 10.0)


def saves(integrators):
    return [probe for path, integrator in integrators.items() for side in "pn"
            for probe, _ in modbench.memory_current(integrator, path, "a", side)]


def deck(header, netlist, integrators):
    includes = "\n".join(f".include {path}" for path in modbench.includes(header, netlist))
    control = CONTROL.replace("<<saves>>", modbench.save_lines(saves(integrators)))
    control = control.replace("<<stop>>", f"{PERIODS * modbench.PERIOD + 2e-9:.6g}")
    lengths = (OVERLOAD_PERIOD, RETURN_PERIOD - OVERLOAD_PERIOD, PERIODS - RETURN_PERIOD)
    circuit = CIRCUIT.replace("<<input>>", modbench.pwl(modbench.input_steps(LEVELS_UA, lengths)))
    return "\n".join([TITLE, includes, circuit + control])


def int2_state(v, integrator, instants):
    """Integrator2 cell a holds its state in phi1."""
    p, n = (np.interp(instants, v["time"], modbench.side_current(v, integrator, "xdut.xint2", "a", side))
            for side in "pn")
    return (p - n) / 2 / UNIT2


def main():
    header, netlist, workdir, _ = modbench.env_paths()
    integrators = modbench.integrators(netlist)
    path = workdir / "overload.sp"
    path.write_text(deck(header, netlist, integrators))
    cpu = modbench.run_ngspice(path, workdir)
    v = modbench.load(workdir / "overload.raw")

    k = np.arange(PERIODS)
    u1 = modbench.held_state(v, integrators["xdut.xint1"], "xdut.xint1", "a", PERIODS)
    u2 = int2_state(v, integrators["xdut.xint2"], k * modbench.PERIOD + modbench.PERIOD / 2 - 1e-9)

    # the limit cycle before the overload must itself lie in the bound, or the count says nothing
    baseline = u1[slice(*BASELINE)]
    print(f"baseline_low_d = {baseline.min():.4f}")
    print(f"baseline_high_d = {baseline.max():.4f}")
    if baseline.min() < ENVELOPE[0] or baseline.max() > ENVELOPE[1]:
        raise ValueError(f"state before the overload spans {baseline.min():.3f} D to {baseline.max():.3f} D, "
                         f"outside the bound {ENVELOPE[0]} D to {ENVELOPE[1]} D")
    periods, recovered = measure.recovery_periods(u1, RETURN_PERIOD, *ENVELOPE)
    print(f"recovery_cycles = {periods}")
    print(f"recovered = {int(recovered)}")
    print(f"u1_mean_before_d = {baseline.mean():.4f}")
    print(f"u1_peak_overload_d = {u1[OVERLOAD_PERIOD:RETURN_PERIOD].max():.4f}")
    print(f"u2_peak_d = {np.abs(u2).max():.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"overload failed: {err}", file=sys.stderr)
        sys.exit(1)
