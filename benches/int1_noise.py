"""Sampled thermal noise of integrator1 and its split over the devices, found by connection."""
import sys

from ullsi import modbench
from ullsi.netlist import Cell

TITLE = "* int1_noise: sampled thermal noise of integrator1, static phi1, cell a tracking"

CIRCUIT = """\
.param vboost=1.5

vdd vdd 0 {vdd}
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

* phases frozen in phi1
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
vp1a p1as 0 {vdd}
vp1ab p1abs 0 0
vp2a p2as 0 0
vp2ab p2abs 0 {vdd}
vp1ah p1ahs 0 {vboost}
vp2ah p2ahs 0 0
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp1a p1as p1a 50
rp1ab p1abs p1ab 50
rp2a p2as p2a 50
rp2ab p2abs p2ab 50
rp1ah p1ahs p1ah 50
rp2ah p2ahs p2ah 50

* input pins through the 1 Mohm, 200 fF source, dac common mode of D per side
iinp 0 inp dc 0 ac 1
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f
idacp inp 0 25u
idacn inn 0 25u

xi1 vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator1

* cell b holds state zero: its gate follows cell a's at DC through 1 H, open at the
* frequencies that count
eholdp holdp 0 xi1.gate_a_p 0 1
lholdp holdp xi1.gate_b_p 1
eholdn holdn 0 xi1.gate_a_n 0 1
lholdn holdn xi1.gate_b_n 1

* load: integrator2 with the dac's 12.5 uA common mode and a quantizer-like sink
xi2 vdd vss on op q2p q2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2
id2p on 0 12.5u
id2n op 0 12.5u
vq2p q2p 0 0.7
vq2n q2n 0 0.7

* held voltage: the gate and the capacitor plate share their charge once the gate switch opens,
* so the output is their mean weighted by the gate capacitance and the memory capacitor
eheldg heldg 0 xi1.gate_a_p xi1.gate_a_n 0.5
eheldc held heldg xi1.cap_a_p xi1.cap_a_n 0.5
rheld held 0 1g

"""

CONTROL = """\
.control
set num_threads=1
op
let gm = <<gm>>
set gmv = "$&gm"
let gate_c = <<gate_c>>
let plate_c = <<plate_c>>
let weight = gate_c/(gate_c + plate_c)
echo "gate_share = $&weight"
alter eheldg gain = $&weight
let weight = 1 - weight
alter eheldc gain = $&weight
noise v(held) iinp dec 40 1e6 1e10 1
setplot noise1

* weights of the integral: flicker cancels over the two inverting transfers of a
* period, so the density at 10 MHz stands for the whole band below it
let f = frequency
let n = length(f)
let w = 0*f
let k = 1
while k < n - 1
  let w[k] = (f[k+1] - f[k-1])/2
  let k = k + 1
end
let w[n-1] = (f[n-1] - f[n-2])/2
let k = 0
let low = 0
while f[k] < 0.999e7
  let low = low + w[k]
  let w[k] = 0
  let k = k + 1
end
let w[k] = w[k] + f[0] + low + (f[1] - f[0])/2

let total = mean(onoise_spectrum^2*w)*n
<<groups>>

let share_fold = 100*fold/total
let share_sink = 100*sink/total
let share_memory = 100*memory/total
let share_other = 100*other/total
let share_sum = share_fold + share_sink + share_memory + share_other
echo "share_fold_pct = $&share_fold"
echo "share_sink_pct = $&share_sink"
echo "share_memory_pct = $&share_memory"
echo "share_other_pct = $&share_other"

* the device shares must account for the spectrum, or the split is void
if abs(share_sum - 100) > 5
  echo "error: device shares add up to $&share_sum % of the total"
  quit 1
end

* track bandwidth from the input-to-gate transfer
let h = onoise_spectrum/inoise_spectrum
let edge = h[0]*0.7071
let f3 = 0
let k = 1
while k < n
  if h[k] < edge
    let f3 = f[k-1] + (f[k] - f[k-1])*(h[k-1] - edge)/(h[k-1] - h[k])
    let k = n
  end
  let k = k + 1
end
if f3 = 0
  echo "error: the track transfer never falls 3 dB"
  quit 1
end
let tau = 1e9/(2*pi*f3)
echo "tau_ns = $&tau"

* stored current noise a transfer, per side of the differential state
let noise = $gmv*$gmv*total/4
echo "noise_a2 = $&noise"
let snr = 10*log10((10e-6)^2/2/(2*noise/64))
echo "snr_db = $&snr"
.endc
.end
"""

INTEGRATOR2_CIRCUIT = """\
.param vboost=1.5

vdd vdd 0 {vdd}
vss vss 0 0

* bias, ideal 10 uA references
ibn2 vdd ibn2 10u
rbn2 vdd ibn2 100meg
ibp2 ibp2 0 10u
rbp2 ibp2 0 100meg

* phases frozen in phi2, when integrator2's cell a tracks
vp1 p1s 0 0
vp1b p1bs 0 {vdd}
vp2 p2s 0 {vdd}
vp2b p2bs 0 0
vp1a p1as 0 0
vp1ab p1abs 0 {vdd}
vp2a p2as 0 {vdd}
vp2ab p2abs 0 0
vp1ah p1ahs 0 0
vp2ah p2ahs 0 {vboost}
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp1a p1as p1a 50
rp1ab p1abs p1ab 50
rp2a p2as p2a 50
rp2ab p2abs p2ab 50
rp1ah p1ahs p1ah 50
rp2ah p2ahs p2ah 50

* input: integrator1's held copy (a quarter of J1) and the dac's 12.5 uA, each a side, drawn
* from the pins by noiseless sinks with the link wiring
iinp 0 l2p dc 0 ac 1
icopyp l2p 0 25u
icopyn l2n 0 25u
id2p l2p 0 12.5u
id2n l2n 0 12.5u
cl2p l2p 0 20f
cl2n l2n 0 20f

xi2 vdd vss l2p l2n q2p q2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2

* cell b holds state zero: its gate follows cell a's at DC through 1 H, open at the
* frequencies that count
eholdp holdp 0 xi2.gate_a_p 0 1
lholdp holdp xi2.gate_b_p 1
eholdn holdn 0 xi2.gate_a_n 0 1
lholdn holdn xi2.gate_b_n 1

* quantizer inputs at their comparison level
vq2p q2p 0 0.7
vq2n q2n 0 0.7

* held voltage, as for integrator1
eheldg heldg 0 xi2.gate_a_p xi2.gate_a_n 0.5
eheldc held heldg xi2.cap_a_p xi2.cap_a_n 0.5
rheld held 0 1g

"""

# cell under test: the circuit around it and its instance
DUTS = {"integrator1": (CIRCUIT, "xi1"), "integrator2": (INTEGRATOR2_CIRCUIT, "xi2")}
PER_LINE = 12


def group_sum(name, devices, path):
    vectors = [v for v in (device.noise(path) for device in devices) if v]
    lines = [f"let {name} = 0"]
    for k in range(0, len(vectors), PER_LINE):
        lines += ["foreach d " + " ".join(vectors[k:k + PER_LINE]),
                  f"  let {name} = {name} + mean({{$d}}^2*w)*n",
                  "end"]
    return "\n".join(lines)


def deck(header, netlist, dut="integrator1", temp=None):
    """The .noise deck of one integrator; temp, when given, overrides the corner's temperature."""
    circuit, path = DUTS[dut]
    cell = Cell.read(netlist, dut)
    memory = cell.memory("a", "p")

    gm = " + ".join(f"@{f.device.probe(path)}[gm]" for f in memory)
    gate = " + ".join(f"@{f.device.probe(path)}[cgg]" for f in memory + cell.copy("p"))
    plate = " + ".join(f"@{d.probe(path)}[capacitance]" for d in cell.capacitor("cap_a_p"))
    groups = cell.noise_groups()
    sums = "\n".join(group_sum(name, groups[name], path) for name in ("fold", "sink", "memory", "other"))

    control = CONTROL.replace("<<gm>>", gm).replace("<<gate_c>>", gate).replace("<<plate_c>>", plate)
    control = control.replace("<<groups>>", sums)
    title = TITLE if dut == "integrator1" else TITLE.replace("integrator1, static phi1", "integrator2, static phi2")
    lines = [title, f".include {header}", f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines + [circuit + control])


def main():
    header, netlist, workdir, _ = modbench.env_paths()
    modbench.run_deck(workdir, "int1_noise", deck(header, netlist))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"int1_noise failed: {err}", file=sys.stderr)
        sys.exit(1)
