"""Pole, cell currents and headroom of integrator1 loaded by integrator2, probed by connection."""
import sys

from ullsi import modbench
from ullsi.netlist import Cell, current_expression

TITLE = "* int1_leak: pole, cell currents and headroom of integrator1 loaded by integrator2"

CIRCUIT = """\
.param per=24.414n n0=20
.param t0={0.5n + n0*per}
.option reltol=1e-3 klu

* the supply ramps up with every node at zero, as in the whole-modulator runs
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* bias, ideal 10 uA references
ibn1 vdd ibn1 10u
rbn1 vdd ibn1 100meg
ibp1 ibp1 0 10u
rbp1 ibp1 0 100meg
ibn2 vdd ibn2 10u
rbn2 vdd ibn2 100meg
ibp2 ibp2 0 10u
rbp2 ibp2 0 100meg

* bias wiring
cbn1 ibn1 0 1p
cbp1 ibp1 0 1p
cbn2 ibn2 0 1p
cbp2 ibp2 0 1p

* clock phases from the clock generator, 40.96 MHz clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 12.107n {per})
rclk clk_src clk 50
xclock vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah unused_p1h unused_p2h clockgen

* integrator1 input, steps in phi2 while the pins are dumped:
* +FS for 4 periods (3.2 D), -FS for 1 (2.4 D), hold 8, -FS for 4 (-0.8 D), hold 8
iinp 0 inp pwl(0 0 {t0+18n} 0 {t0+18.2n} 20u {t0+4*per+18n} 20u {t0+4*per+18.2n} -20u
+ {t0+5*per+18n} -20u {t0+5*per+18.2n} 0 {t0+13*per+18n} 0 {t0+13*per+18.2n} -20u
+ {t0+17*per+18n} -20u {t0+17*per+18.2n} 0)
iinn inn 0 pwl(0 0 {t0+18n} 0 {t0+18.2n} 20u {t0+4*per+18n} 20u {t0+4*per+18.2n} -20u
+ {t0+5*per+18n} -20u {t0+5*per+18.2n} 0 {t0+13*per+18n} 0 {t0+13*per+18.2n} -20u
+ {t0+17*per+18n} -20u {t0+17*per+18.2n} 0)
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f

* dac common mode of D per side
idacp inp 0 25u
idacn inn 0 25u

xi1 vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator1

* load: integrator2, crossed as in the modulator, with the dac's 12.5 uA common mode
vmp op l2n 0
vmn on l2p 0
xi2 vdd vss l2p l2n q2p q2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2
id2p l2p 0 12.5u
id2n l2n 0 12.5u
vq2p q2p 0 0.7
vq2n q2n 0 0.7

* integrator2 input, steps in phi1 while its pins are dumped, the same pattern at 3.45 D
* (10.75 uA a period)
ixp 0 l2p pwl(0 0 {t0+6n} 0 {t0+6.2n} 10.75u {t0+4*per+6n} 10.75u {t0+4*per+6.2n} -10.75u
+ {t0+5*per+6n} -10.75u {t0+5*per+6.2n} 0 {t0+13*per+6n} 0 {t0+13*per+6.2n} -10.75u
+ {t0+17*per+6n} -10.75u {t0+17*per+6.2n} 0)
ixn l2n 0 pwl(0 0 {t0+6n} 0 {t0+6.2n} 10.75u {t0+4*per+6n} 10.75u {t0+4*per+6.2n} -10.75u
+ {t0+5*per+6n} -10.75u {t0+5*per+6.2n} 0 {t0+13*per+6n} 0 {t0+13*per+6.2n} -10.75u
+ {t0+17*per+6n} -10.75u {t0+17*per+6.2n} 0)

* takes back the copy of integrator1's ideal state (a quarter of it a side), so that
* integrator2 integrates its own steps only
icp l2p 0 pwl(0 0 {t0+per+6n} 0 {t0+per+6.2n} 5u {t0+2*per+6n} 5u {t0+2*per+6.2n} 10u
+ {t0+3*per+6n} 10u {t0+3*per+6.2n} 15u {t0+4*per+6n} 15u {t0+4*per+6.2n} 20u
+ {t0+5*per+6n} 20u {t0+5*per+6.2n} 15u {t0+14*per+6n} 15u {t0+14*per+6.2n} 10u
+ {t0+15*per+6n} 10u {t0+15*per+6.2n} 5u {t0+16*per+6n} 5u {t0+16*per+6.2n} 0
+ {t0+17*per+6n} 0 {t0+17*per+6.2n} -5u)
icn 0 l2n pwl(0 0 {t0+per+6n} 0 {t0+per+6.2n} 5u {t0+2*per+6n} 5u {t0+2*per+6.2n} 10u
+ {t0+3*per+6n} 10u {t0+3*per+6.2n} 15u {t0+4*per+6n} 15u {t0+4*per+6.2n} 20u
+ {t0+5*per+6n} 20u {t0+5*per+6.2n} 15u {t0+14*per+6n} 15u {t0+14*per+6.2n} 10u
+ {t0+15*per+6n} 10u {t0+15*per+6.2n} 5u {t0+16*per+6n} 5u {t0+16*per+6.2n} 0
+ {t0+17*per+6n} 0 {t0+17*per+6.2n} -5u)

"""

CONTROL = """\
.control
set num_threads=1
save i(vmp) i(vmn) i(vq2p) i(vq2n) v(p1ah) v(p2ah) v(p1) v(p2) v(inp) v(inn)
<<saves>>
tran 0.2n 1125n 0 0.5n uic


let per = 24.414e-9
let t0 = 0.5e-9 + 20*per

* integrator1: state of cell a, read in phi2 while it holds
let state1 = (<<xi1.a.p>> - <<xi1.a.n>>)/2
let ta = t0 + 5*per + 16e-9
let tb = t0 + 13*per + 16e-9
let tc = t0 + 17*per + 16e-9
let td = t0 + 25*per + 16e-9
meas tran s1 find state1 at=$&ta
meas tran s2 find state1 at=$&tb
meas tran s3 find state1 at=$&tc
meas tran s4 find state1 at=$&td
let a1 = ((s2 - s4)/(s1 - s3))^(1/8)
let leak = 100*abs(1 - a1)
echo "leak_pct = $&leak"
let tp = t0 + 4*per + 16e-9
meas tran peak1 find state1 at=$&tp
let peak1 = 1e6*peak1
echo "peak_int1_ua = $&peak1"

* integrator2: state of cell a, read in phi1 while it holds; its leak is not fitted here,
* because the bench cancels only the ideal copy of integrator1's state
let state2 = (<<xi2.a.p>> - <<xi2.a.n>>)/2
let tp = t0 + 4*per + 8e-9
meas tran peak2 find state2 at=$&tp
let peak2 = 1e6*peak2
echo "peak_int2_ua = $&peak2"

* mean cell current over both holds, whole periods
let tf = t0 + 6*per
let tg = t0 + 13*per
let mean1 = (<<xi1.a.p>> + <<xi1.a.n>> + <<xi1.b.p>> + <<xi1.b.n>>)/4
let mean2 = (<<xi2.a.p>> + <<xi2.a.n>> + <<xi2.b.p>> + <<xi2.b.n>>)/4
meas tran j1 avg mean1 from=$&tf to=$&tg
meas tran j2 avg mean2 from=$&tf to=$&tg
let j1 = 100*j1/100e-6
let j2 = 100*j2/50e-6
echo "cell_current_int1_pct = $&j1"
echo "cell_current_int2_pct = $&j2"

* headroom: least vds - vdsat over the fold and sink stacks near the end of each phase,
* while a cell tracks the peak state on one side and the low-side state on the other;
* integrator1 peaks in period 4, integrator2 from phi2 of period 3 to phi1 of period 4
let worst1 = 1
let worst2 = 1
let count = 0
foreach k 1 2
  if $k = 1
    let tw1 = t0 + 4*per + 10.5e-9
    let tw2 = t0 + 4*per + 22.5e-9
  else
    let tw1 = t0 + 3*per + 22.5e-9
    let tw2 = t0 + 4*per + 10.5e-9
  end
  let tw3 = tw1 + 1.8e-9
  let tw4 = tw2 + 1.8e-9
  let worst = 1
  if $k = 1
<<xi1.headroom>>
  else
<<xi2.headroom>>
  end
  if $k = 1
    let worst1 = worst
  else
    let worst2 = worst
  end
end
if count < <<count>>
  echo "error: headroom read on $&count devices of <<count>>"
  quit 1
end
let worst1 = 1000*worst1
let worst2 = 1000*worst2
echo "headroom_mv = $&worst1"
echo "headroom_int2_mv = $&worst2"
.endc
.end
"""

INSTANCES = {"xi1": "integrator1", "xi2": "integrator2"}

MARGIN = {
    "nmos": "let margin = @n.{path}.{$d}.nsg13_lv_nmos[vds] - @n.{path}.{$d}.nsg13_lv_nmos[vdss]",
    "pmos": "let margin = abs(@n.{path}.{$d}.nsg13_lv_pmos[vds]) - abs(@n.{path}.{$d}.nsg13_lv_pmos[vdss])",
}


def stacks(cell):
    """Devices of the fold and sink stacks, nmos and pmos."""
    groups = {"nmos": [], "pmos": []}
    for side in "pn":
        groups["nmos"] += [f.device for f in cell.memory("a", side) + cell.memory("b", side) + cell.sinks(side)]
    for side in "pn":
        groups["pmos"] += [f.device for f in cell.folds(side) + cell.cascodes(side)]
    return groups


def headroom(path, groups):
    lines = []
    for kind, devices in groups.items():
        if not devices:
            continue
        lines += [
            "    foreach d " + " ".join(device.name.lower() for device in devices),
            "      " + MARGIN[kind].replace("{path}", path),
            "      meas tran m min margin from=$&tw1 to=$&tw3",
            "      meas tran m2 min margin from=$&tw2 to=$&tw4",
            "      let count = count + 1",
            "      if m < worst",
            "        let worst = m",
            "      end",
            "      if m2 < worst",
            "        let worst = m2",
            "      end",
            "    end",
        ]
    return "\n".join(lines)


def deck(header, netlist):
    control, saves, count = CONTROL, [], 0
    for path, name in INSTANCES.items():
        cell = Cell.read(netlist, name)
        for memory in "ab":
            for side in "pn":
                fingers = cell.memory(memory, side)
                control = control.replace(f"<<{path}.{memory}.{side}>>", current_expression(fingers, path))
                saves += [finger.current(path) for finger in fingers]
        groups = stacks(cell)
        control = control.replace(f"<<{path}.headroom>>", headroom(path, groups))
        for kind, devices in groups.items():
            model = "nsg13_lv_pmos" if kind == "pmos" else "nsg13_lv_nmos"
            saves += [f"@n.{path}.{d.name.lower()}.{model}[{q}]" for d in devices for q in ("vds", "vdss")]
            count += len(devices)
    control = control.replace("<<saves>>", modbench.save_lines(saves))
    control = control.replace("<<count>>", str(count))
    return "\n".join([TITLE, f".include {header}", f".include {netlist}", CIRCUIT + control])


def main():
    header, netlist, workdir, _ = modbench.env_paths()
    modbench.run_deck(workdir, "int1_leak", deck(header, netlist))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"int1_leak failed: {err}", file=sys.stderr)
        sys.exit(1)
