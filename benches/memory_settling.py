"""Held-current error of integrator1 cell a after a full-scale step and a dac step."""
import sys

from ullsi import modbench
from ullsi.netlist import Cell, current_expression

TITLE = "* memory_settling: integrator1 cell a, held-current error after a full-scale step and a dac step"

CIRCUIT = """\
.param per=24.414n
.param nstep=16
.param tstep={nstep*per}
.param tlong=60n
.tran 0.1n {tstep+tlong+12n} 0 0.1n uic

* the supply ramps up with every node at zero, as in the whole-modulator runs
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* two copies of integrator1, each with its own bias, clock generator, dac and integrator2 load;
* the reference's clock is held high through the step period for tlong, so that its cell a
* settles fully against the same held cell b
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
rclock clock_source clk 50
vlong long_source 0 pulse(0 {vdd} {tstep+per/2-2n} 100p 100p {tlong-per/2} 1)
rlong long_source long 50
xlong clkr clk long vdd 0 sg13g2_or2_1

* input: +20 uA into inp and -20 uA into inn from the phi2 before the step period
.param tin={tstep-6n}
iinp 0 inp pwl(0 0 {tin} 0 {tin+0.2n} 20u)
iinn 0 inn pwl(0 0 {tin} 0 {tin+0.2n} -20u)
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f
iinrp 0 inrp pwl(0 0 {tin} 0 {tin+0.2n} 20u)
iinrn 0 inrn pwl(0 0 {tin} 0 {tin+0.2n} -20u)
rsrp inrp 0 1meg
csrp inrp 0 200f
rsrn inrn 0 1meg
csrn inrn 0 200f

* msb: toggles 3 ns into every phi2, as in a limit cycle, and stays low from the phi2 before
* the step period, so the dac turns over together with the input step
vtoggle toggle_source 0 pulse(0 {vdd} {per/2+3n} 100p 100p {per-100p} {2*per})
rtoggle toggle_source toggle 50
venable enable_source 0 pulse({vdd} 0 {tstep-per/2+2n} 100p 100p 1 2)
renable enable_source enable 50
xmsb msb toggle enable vdd 0 sg13g2_and2_1
rmsb msb msbd 50
rmsbr msb msbr 50

* cell under test
ireference vdd iref 10u
xbias vdd vss iref ibn1 ibp1 ibn2 ibp2 ibnq ibpq ibnd bias
xclock vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h clockgen
xdac vdd vss msbd ibnd inp inn l1p l1n dac
xdut vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator1
xload vdd vss on op l2p l2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2
vl1p l1p on 0
vl1n l1n op 0
vlp l2p 0 0.7
vln l2n 0 0.7
vqbp ibpq 0 0.6
vqbn ibnq 0 0.6

* reference copy
ireferencer vdd irefr 10u
xbiasr vdd vss irefr ibn1r ibp1r ibn2r ibp2r ibnqr ibpqr ibndr bias
xclockr vdd vss clkr q1 q1b q2 q2b q1a q1ab q2a q2ab q1ah q2ah q1h q2h clockgen
xdacr vdd vss msbr ibndr inrp inrn l1rp l1rn dac
xref vdd vss inrp inrn orp orn ibn1r ibp1r q1 q1b q2 q2b q1a q1ab q2a q2ab q1ah q2ah integrator1
xrload vdd vss orn orp lr2p lr2n ibn2r ibp2r q1 q1b q2 q2b q1a q1ab q2a q2ab q1ah q2ah integrator2
vl1rp l1rp orn 0
vl1rn l1rn orp 0
vlrp lr2p 0 0.7
vlrn lr2n 0 0.7
vqbpr ibpqr 0 0.6
vqbnr ibnqr 0 0.6

.option reltol=1e-3 klu

"""

CONTROL = """\
.control
set num_threads=1
save vdd p1ah q1ah
<<saves>>
run
write memory_settling.raw
let per = 24.414e-9
let tstep = 16*per
let tprev = tstep - per
meas tran vdd_level find v(vdd) at=$&tstep
let half = vdd_level/2
let diff = (<<xdut.p>> - <<xdut.n>>)/2
let diffr = (<<xref.p>> - <<xref.n>>)/2

* held values, 3 ns after each gate switch opens
meas tran open_before when p1ah=$&half fall=1 from=$&tprev
meas tran open_step when p1ah=$&half fall=1 from=$&tstep
meas tran open_long when q1ah=$&half fall=1 from=$&tstep
let t_before = open_before + 3n
let t_step = open_step + 3n
let t_long = open_long + 3n
meas tran held_before find diff at=$&t_before
meas tran held_step find diff at=$&t_step
meas tran held_long find diffr at=$&t_long

* each copy's step is taken from its own held value before the step, because the two copies leave
* the start-up up to 0.7 uA apart, by an amount that moved with reltol
meas tran open_before_r when q1ah=$&half fall=1 from=$&tprev
let t_before_r = open_before_r + 3n
meas tran held_before_r find diffr at=$&t_before_r
let track_ns = (open_step - tstep)*1e9
let long_ns = (open_long - tstep)*1e9
let step_ua = (held_long - held_before_r)*1e6
let copies_ua = (held_before_r - held_before)*1e6
echo "copies_apart_ua = $&copies_ua"
let err = 100*abs((held_step - held_before) - (held_long - held_before_r))/abs(held_long - held_before_r)
echo "track_ns = $&track_ns"
echo "reference_track_ns = $&long_ns"
echo "step_ua = $&step_ua"
echo "error_pct = $&err"
.endc
.end
"""


def deck(header, netlist):
    cell = Cell.read(netlist, "integrator1")
    control, saves = CONTROL, []
    for path in ("xdut", "xref"):
        for side in "pn":
            fingers = cell.memory("a", side)
            control = control.replace(f"<<{path}.{side}>>", current_expression(fingers, path))
            saves += [finger.current(path) for finger in fingers]
    control = control.replace("<<saves>>", modbench.save_lines(saves))
    return "\n".join([TITLE, f".include {header}", f".include {netlist}", CIRCUIT + control])


def main():
    header, netlist, workdir, _ = modbench.env_paths()
    modbench.run_deck(workdir, "memory_settling", deck(header, netlist))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"memory_settling failed: {err}", file=sys.stderr)
        sys.exit(1)
