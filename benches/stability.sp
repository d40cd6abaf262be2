stability: loop gain of the track loops of integrator1 and integrator2, common and differential mode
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

* static phases, one source each so a run can flip the tracking cell
vp1 p1 0 0
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 0
vp1a p1a 0 0
vp1ab p1ab 0 0
vp2a p2a 0 0
vp2ab p2ab 0 0
vp1ah p1ah 0 0
vp2ah p2ah 0 0
vp1h p1h 0 0
vp2h p2h 0 0

* pins as in the modulator: source impedance and dac common mode
rsp inp 0 1meg
csp inp 0 200f
rsn inn 0 1meg
csn inn 0 200f
idacp inp 0 25u
idacn inn 0 25u
xi1 vdd vss inp inn op on ibn1 ibp1 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h integrator1
xi2 vdd vss on op q2p q2n ibn2 ibp2 p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h integrator2
id2p on 0 12.5u
id2n op 0 12.5u
vq2p q2p 0 0.7
vq2n q2n 0 0.7

* loop breaks: the gate switches stay open and the bench closes each memory gate to
* its gate node, through a large inductor for the operating point and, for the cell
* under test, through the switch on-resistance and a series source for Tian's method
* (series voltage injection and shunt current injection at the memory gate)
lk1ap xi1.high_p xi1.gate_a_p 1k
rk1ap xi1.high_p m1ap 1e12
vt1ap xi1.gate_a_p m1ap dc 0 ac 0
it1ap 0 xi1.gate_a_p dc 0 ac 0
ch1ap xi1.gate_a_p 0 1
lk1an xi1.high_n xi1.gate_a_n 1k
rk1an xi1.high_n m1an 1e12
vt1an xi1.gate_a_n m1an dc 0 ac 0
it1an 0 xi1.gate_a_n dc 0 ac 0
ch1an xi1.gate_a_n 0 1
lk1bp xi1.high_p xi1.gate_b_p 1k
rk1bp xi1.high_p m1bp 1e12
vt1bp xi1.gate_b_p m1bp dc 0 ac 0
it1bp 0 xi1.gate_b_p dc 0 ac 0
ch1bp xi1.gate_b_p 0 1
lk1bn xi1.high_n xi1.gate_b_n 1k
rk1bn xi1.high_n m1bn 1e12
vt1bn xi1.gate_b_n m1bn dc 0 ac 0
it1bn 0 xi1.gate_b_n dc 0 ac 0
ch1bn xi1.gate_b_n 0 1
lk2ap xi2.high_p xi2.gate_a_p 1k
rk2ap xi2.high_p m2ap 1e12
vt2ap xi2.gate_a_p m2ap dc 0 ac 0
it2ap 0 xi2.gate_a_p dc 0 ac 0
ch2ap xi2.gate_a_p 0 1
lk2an xi2.high_n xi2.gate_a_n 1k
rk2an xi2.high_n m2an 1e12
vt2an xi2.gate_a_n m2an dc 0 ac 0
it2an 0 xi2.gate_a_n dc 0 ac 0
ch2an xi2.gate_a_n 0 1
lk2bp xi2.high_p xi2.gate_b_p 1k
rk2bp xi2.high_p m2bp 1e12
vt2bp xi2.gate_b_p m2bp dc 0 ac 0
it2bp 0 xi2.gate_b_p dc 0 ac 0
ch2bp xi2.gate_b_p 0 1
lk2bn xi2.high_n xi2.gate_b_n 1k
rk2bn xi2.high_n m2bn 1e12
vt2bn xi2.gate_b_n m2bn dc 0 ac 0
it2bn 0 xi2.gate_b_n dc 0 ac 0
ch2bn xi2.gate_b_n 0 1

.control
set num_threads=1
let pi = 3.14159265358979

echo "loop: integrator1 cell a track loop, differential mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 1.5
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
op
let ron = 1/@n.xi1.xsap.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 0
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
alter rk1ap = $ronv
alter ch1ap = 1e-18
alter rk1an = $ronv
alter ch1an = 1e-18
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt1ap ac = 1
alter it1ap ac = 0
alter vt1an ac = -1
alter it1an ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi1.gate_a_p) - v(xi1.gate_a_n))/2
let ib1 = -(i(vt1ap) - i(vt1an))/2
alter vt1ap ac = 0
alter it1ap ac = 1
alter vt1an ac = 0
alter it1an ac = -1
ac dec 40 1e5 1e11
let vb2 = (v(xi1.gate_a_p) - v(xi1.gate_a_n))/2
let ib2 = -(i(vt1ap) - i(vt1an))/2
alter vt1ap ac = 0
alter it1ap ac = 0
alter vt1an ac = 0
alter it1an ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator1 cell a track loop, common mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 1.5
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
op
let ron = 1/@n.xi1.xsap.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 0
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
alter rk1ap = $ronv
alter ch1ap = 1e-18
alter rk1an = $ronv
alter ch1an = 1e-18
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt1ap ac = 1
alter it1ap ac = 0
alter vt1an ac = 1
alter it1an ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi1.gate_a_p) + v(xi1.gate_a_n))/2
let ib1 = -(i(vt1ap) + i(vt1an))/2
alter vt1ap ac = 0
alter it1ap ac = 1
alter vt1an ac = 0
alter it1an ac = 1
ac dec 40 1e5 1e11
let vb2 = (v(xi1.gate_a_p) + v(xi1.gate_a_n))/2
let ib2 = -(i(vt1ap) + i(vt1an))/2
alter vt1ap ac = 0
alter it1ap ac = 0
alter vt1an ac = 0
alter it1an ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator1 cell b track loop, differential mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 1.5
op
let ron = 1/@n.xi1.xsbp.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = $ronv
alter ch1bp = 1e-18
alter rk1bn = $ronv
alter ch1bn = 1e-18
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt1bp ac = 1
alter it1bp ac = 0
alter vt1bn ac = -1
alter it1bn ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi1.gate_b_p) - v(xi1.gate_b_n))/2
let ib1 = -(i(vt1bp) - i(vt1bn))/2
alter vt1bp ac = 0
alter it1bp ac = 1
alter vt1bn ac = 0
alter it1bn ac = -1
ac dec 40 1e5 1e11
let vb2 = (v(xi1.gate_b_p) - v(xi1.gate_b_n))/2
let ib2 = -(i(vt1bp) - i(vt1bn))/2
alter vt1bp ac = 0
alter it1bp ac = 0
alter vt1bn ac = 0
alter it1bn ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator1 cell b track loop, common mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 1.5
op
let ron = 1/@n.xi1.xsbp.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = $ronv
alter ch1bp = 1e-18
alter rk1bn = $ronv
alter ch1bn = 1e-18
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt1bp ac = 1
alter it1bp ac = 0
alter vt1bn ac = 1
alter it1bn ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi1.gate_b_p) + v(xi1.gate_b_n))/2
let ib1 = -(i(vt1bp) + i(vt1bn))/2
alter vt1bp ac = 0
alter it1bp ac = 1
alter vt1bn ac = 0
alter it1bn ac = 1
ac dec 40 1e5 1e11
let vb2 = (v(xi1.gate_b_p) + v(xi1.gate_b_n))/2
let ib2 = -(i(vt1bp) + i(vt1bn))/2
alter vt1bp ac = 0
alter it1bp ac = 0
alter vt1bn ac = 0
alter it1bn ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator2 cell a track loop, differential mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 1.5
op
let ron = 1/@n.xi2.xsap.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = $ronv
alter ch2ap = 1e-18
alter rk2an = $ronv
alter ch2an = 1e-18
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt2ap ac = 1
alter it2ap ac = 0
alter vt2an ac = -1
alter it2an ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi2.gate_a_p) - v(xi2.gate_a_n))/2
let ib1 = -(i(vt2ap) - i(vt2an))/2
alter vt2ap ac = 0
alter it2ap ac = 1
alter vt2an ac = 0
alter it2an ac = -1
ac dec 40 1e5 1e11
let vb2 = (v(xi2.gate_a_p) - v(xi2.gate_a_n))/2
let ib2 = -(i(vt2ap) - i(vt2an))/2
alter vt2ap ac = 0
alter it2ap ac = 0
alter vt2an ac = 0
alter it2an ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator2 cell a track loop, common mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 1.5
op
let ron = 1/@n.xi2.xsap.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = 0
alter vp1b dc = $vdv
alter vp1a dc = 0
alter vp1ab dc = $vdv
alter vp1h dc = 0
alter vp1ah dc = 0
alter vp2 dc = $vdv
alter vp2b dc = 0
alter vp2a dc = $vdv
alter vp2ab dc = 0
alter vp2h dc = 1.5
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = $ronv
alter ch2ap = 1e-18
alter rk2an = $ronv
alter ch2an = 1e-18
alter rk2bp = 1e12
alter ch2bp = 1
alter rk2bn = 1e12
alter ch2bn = 1
alter vt2ap ac = 1
alter it2ap ac = 0
alter vt2an ac = 1
alter it2an ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi2.gate_a_p) + v(xi2.gate_a_n))/2
let ib1 = -(i(vt2ap) + i(vt2an))/2
alter vt2ap ac = 0
alter it2ap ac = 1
alter vt2an ac = 0
alter it2an ac = 1
ac dec 40 1e5 1e11
let vb2 = (v(xi2.gate_a_p) + v(xi2.gate_a_n))/2
let ib2 = -(i(vt2ap) + i(vt2an))/2
alter vt2ap ac = 0
alter it2ap ac = 0
alter vt2an ac = 0
alter it2an ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator2 cell b track loop, differential mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 1.5
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
op
let ron = 1/@n.xi2.xsbp.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 0
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = $ronv
alter ch2bp = 1e-18
alter rk2bn = $ronv
alter ch2bn = 1e-18
alter vt2bp ac = 1
alter it2bp ac = 0
alter vt2bn ac = -1
alter it2bn ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi2.gate_b_p) - v(xi2.gate_b_n))/2
let ib1 = -(i(vt2bp) - i(vt2bn))/2
alter vt2bp ac = 0
alter it2bp ac = 1
alter vt2bn ac = 0
alter it2bn ac = -1
ac dec 40 1e5 1e11
let vb2 = (v(xi2.gate_b_p) - v(xi2.gate_b_n))/2
let ib2 = -(i(vt2bp) - i(vt2bn))/2
alter vt2bp ac = 0
alter it2bp ac = 0
alter vt2bn ac = 0
alter it2bn ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all

echo "loop: integrator2 cell b track loop, common mode"
op
let vd = v(vdd)
set vdv = "$&vd"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 1.5
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
op
let ron = 1/@n.xi2.xsbp.nsg13_lv_nmos[gds]
set ronv = "$&ron"
alter vp1 dc = $vdv
alter vp1b dc = 0
alter vp1a dc = $vdv
alter vp1ab dc = 0
alter vp1h dc = 1.5
alter vp1ah dc = 0
alter vp2 dc = 0
alter vp2b dc = $vdv
alter vp2a dc = 0
alter vp2ab dc = $vdv
alter vp2h dc = 0
alter vp2ah dc = 0
alter rk1ap = 1e12
alter ch1ap = 1
alter rk1an = 1e12
alter ch1an = 1
alter rk1bp = 1e12
alter ch1bp = 1
alter rk1bn = 1e12
alter ch1bn = 1
alter rk2ap = 1e12
alter ch2ap = 1
alter rk2an = 1e12
alter ch2an = 1
alter rk2bp = $ronv
alter ch2bp = 1e-18
alter rk2bn = $ronv
alter ch2bn = 1e-18
alter vt2bp ac = 1
alter it2bp ac = 0
alter vt2bn ac = 1
alter it2bn ac = 0
ac dec 40 1e5 1e11
set first = $curplot
let vb1 = (v(xi2.gate_b_p) + v(xi2.gate_b_n))/2
let ib1 = -(i(vt2bp) + i(vt2bn))/2
alter vt2bp ac = 0
alter it2bp ac = 1
alter vt2bn ac = 0
alter it2bn ac = 1
ac dec 40 1e5 1e11
let vb2 = (v(xi2.gate_b_p) + v(xi2.gate_b_n))/2
let ib2 = -(i(vt2bp) + i(vt2bn))/2
alter vt2bp ac = 0
alter it2bp ac = 0
alter vt2bn ac = 0
alter it2bn ac = 0
let loopgain = ({$first}.vb1 - vb2*{$first}.ib1 - {$first}.vb1*{$first}.vb1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.ib1)
let gaindb = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fc when gaindb=0 fall=1
meas ac pc find phase at=fc
let pm = 180 + pc
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "phase_margin_deg = $&pm"
destroy all
.endc
.end
