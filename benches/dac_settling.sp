dac settling into fold-node loads

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference current through the bias cell, its other outputs held at mid-range
Vbias vbias 0 {vdd}
Iref vbias iref 10u
Xbias vbias vss iref bn1 bp1 bn2 bp2 bnq bpq ibn bias
Vbn1 bn1 0 0.6
Vbn2 bn2 0 0.6
Vbnq bnq 0 0.6
Vbp1 bp1 0 0.6
Vbp2 bp2 0 0.6
Vbpq bpq 0 0.6

* d toggles once a clock period, from a 50 ohm source with 0.1 ns edges
Vd d_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 24.314n 48.828n)
Rd d_src d 50

Xdut vdd vss d ibn o1p o1n o2p o2n dac

* fold nodes: a cascode source seen as 1 kOhm to 0.8 V with 300 fF on the node
Vf1p f1p 0 0.8
Vf1n f1n 0 0.8
Vf2p f2p 0 0.8
Vf2n f2n 0 0.8
Rf1p f1p o1p 1k
Rf1n f1n o1n 1k
Rf2p f2p o2p 1k
Rf2n f2n o2n 1k
Cf1p o1p 0 300f
Cf1n o1n 0 300f
Cf2p o2p 0 300f
Cf2n o2n 0 300f

.save v(d) v(vdd) i(vf1p) i(vf1n) i(vf2p) i(vf2n) i(vdd)
.control
set num_threads=1
tran 0.01n 110n

let s1 = -i(vf1p)
let s2 = -i(vf2p)

* d = 1 from 10 ns to 34.4 ns, d = 0 until 58.8 ns, d = 1 again from 58.8 ns
meas tran high1 avg s1 from=25n to=34n
meas tran low1 avg s1 from=49n to=58.5n
meas tran high2 avg s2 from=25n to=34n
meas tran low2 avg s2 from=49n to=58.5n
let d1 = (high1 - low1)/2
let d2 = (high2 - low2)/2
let d1_ua = d1*1e6
let d2_ua = d2*1e6
let err1 = (d1/25u - 1)*100
let err2 = (d2/12.5u - 1)*100
echo "dac_d_ua = $&d1_ua"
set d_first = $&d1_ua
echo "dac_error_pct = $&err1"
echo "dac_d2_ua = $&d2_ua"
echo "dac_error2_pct = $&err2"

* settling: last exit from a 0.1 % band of the 2D step, after each edge
meas tran vdd_half find v(vdd) at=5n
let thd = vdd_half/2
meas tran t_rise when v(d)=$&thd rise=2
meas tran t_fall when v(d)=$&thd fall=1
let tol = 0.001*2*d1
let e_rise = abs(s1 - high1) - tol
let e_fall = abs(s1 - low1) - tol
let trise_end = t_rise + 12n
let tfall_end = t_fall + 12n
meas tran out_rise when e_rise=0 cross=last from=$&t_rise to=$&trise_end
meas tran out_fall when e_fall=0 cross=last from=$&t_fall to=$&tfall_end
let settle_rise = (out_rise - t_rise)*1e9
let settle_fall = (out_fall - t_fall)*1e9
let settle = settle_rise
if settle_fall > settle
  let settle = settle_fall
end
echo "dac_settle_ns = $&settle"

* switching: half of the step
let mid = (high1 + low1)/2
meas tran sw_rise when s1=$&mid rise=2
meas tran sw_fall when s1=$&mid fall=1
let switch_ns = (sw_rise - t_rise)*1e9
let switch_fall_ns = (sw_fall - t_fall)*1e9
if switch_fall_ns > switch_ns
  let switch_ns = switch_fall_ns
end
echo "dac_switch_ns = $&switch_ns"

let supply = -(i(vdd) + i(vf1p) + i(vf1n) + i(vf2p) + i(vf2n))
meas tran idd avg supply from=10n to=107.66n
meas tran vdd_v find v(vdd) at=50n
let power_uw = idd*vdd_v*1e6
echo "dac_power_uw = $&power_uw"

* compliance: the same run with every fold node at 0.55 V
alter vf1p dc = 0.55
alter vf1n dc = 0.55
alter vf2p dc = 0.55
alter vf2n dc = 0.55
tran 0.01n 60n
let s1 = -i(vf1p)
let s2 = -i(vf2p)
meas tran high1_low avg s1 from=25n to=34n
meas tran low1_low avg s1 from=49n to=58.5n
meas tran high2_low avg s2 from=25n to=34n
meas tran low2_low avg s2 from=49n to=58.5n
let d1_low = (high1_low - low1_low)/2*1e6
let d2_low = (high2_low - low2_low)/2*1e6
let drop_pct = (d1_low/$d_first - 1)*100
echo "dac_d_055_ua = $&d1_low"
echo "dac_d2_055_ua = $&d2_low"
echo "dac_compliance_pct = $&drop_pct"
.endc
.end
