clock phases and boosted rail of clockgen at 250 fF loads

* supply ramps up with every node at zero, so the start-up of vddh is part of the run
Vdd vdd 0 pwl(0 0 5n {vdd})
Vss vss 0 0

* 40.96 MHz clock, 0.1 ns edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 12.107n 24.414n)
Rclk clk_src clk 50

Xdut vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h clockgen

* gate loads
Cp1 p1 0 250f
Cp1b p1b 0 250f
Cp2 p2 0 250f
Cp2b p2b 0 250f
Cp1a p1a 0 250f
Cp1ab p1ab 0 250f
Cp2a p2a 0 250f
Cp2ab p2ab 0 250f
Cp1ah p1ah 0 250f
Cp2ah p2ah 0 250f
Cp1h p1h 0 250f
Cp2h p2h 0 250f

.save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1a) v(p1ab) v(p2a) v(p2ab) v(p1ah) v(p2ah) v(p1h) v(p2h)
.save v(vdd) v(xdut.vddh) v(xdut.pump1) v(xdut.pump2) v(xdut.error) i(vdd)
.control
set num_threads=1
tran 0.1n 905n uic

let period = 24.414n
let half = period/2
let first = 24
let last = 36
meas tran vdd_v find v(vdd) at=100n
let thl = vdd_v/2

* start-up: periods until the high level of p1h stays within the window
let startup_periods = 0
let k = 0
while k < last
  let t1 = 0.5n + k*period + 4n
  let t2 = 0.5n + k*period + half
  meas tran level min v(p1h) from=$&t1 to=$&t2
  if level < 1.45
    let startup_periods = k + 1
  end
  let k = k + 1
end

let t_from = 0.5n + first*period
let t_to = 0.5n + last*period
meas tran vh_avg avg v(xdut.vddh) from=$&t_from to=$&t_to
let thh = vh_avg/2

* boosted levels over the window
meas tran b1 max v(p1ah) from=$&t_from to=$&t_to
meas tran b2 max v(p2ah) from=$&t_from to=$&t_to
meas tran b3 max v(p1h) from=$&t_from to=$&t_to
meas tran b4 max v(p2h) from=$&t_from to=$&t_to
compose levels values $&b1 $&b2 $&b3 $&b4
let high = vecmax(levels)
let low = high
meas tran error_avg avg v(xdut.error) from=$&t_from to=$&t_to
meas tran vddh_max max v(xdut.vddh) from=$&t_from to=$&t_to
meas tran top1 max v(xdut.pump1) from=$&t_from to=$&t_to
meas tran top2 max v(xdut.pump2) from=$&t_from to=$&t_to
compose tops values $&top1 $&top2
let pump_top_max = vecmax(tops)

let gap = 1
let adv_min = 1
let adv_max = 0
let k = first
while k < last
  let t0 = 0.5n + k*period
  let tm = t0 + half
  let tn = t0 + period
  let w1 = t0 + 4n
  let w2 = tm + 4n
  let tq = tn - half/2

* plateau of the boosted phases
  meas tran l1 min v(p1ah) from=$&w1 to=$&tm
  meas tran l2 min v(p1h) from=$&w1 to=$&tm
  meas tran l3 min v(p2ah) from=$&w2 to=$&tn
  meas tran l4 min v(p2h) from=$&w2 to=$&tn
  compose levels values $&low $&l1 $&l2 $&l3 $&l4
  let low = vecmin(levels)

* phase 1 ends, phase 2 starts
  meas tran e1 when v(p1)=$&thl fall=1 td=$&tm
  meas tran e2 when v(p1a)=$&thl fall=1 td=$&tm
  meas tran e3 when v(p1h)=$&thh fall=1 td=$&tm
  meas tran e4 when v(p1ah)=$&thh fall=1 td=$&tm
  meas tran e5 when v(p1b)=$&thl rise=1 td=$&tm
  meas tran e6 when v(p1ab)=$&thl rise=1 td=$&tm
  meas tran s1 when v(p2)=$&thl rise=1 td=$&tm
  meas tran s2 when v(p2a)=$&thl rise=1 td=$&tm
  meas tran s3 when v(p2h)=$&thh rise=1 td=$&tm
  meas tran s4 when v(p2ah)=$&thh rise=1 td=$&tm
  meas tran s5 when v(p2b)=$&thl fall=1 td=$&tm
  meas tran s6 when v(p2ab)=$&thl fall=1 td=$&tm
  compose starts values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6
  compose ends values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6
  let g = vecmin(starts) - vecmax(ends)
  compose gaps values $&gap $&g
  let gap = vecmin(gaps)
  let a1 = e1 - e2
  let a2 = e3 - e4
  let a3 = e1 - e4
  let a4 = e3 - e2
  compose leads values $&adv_min $&a1 $&a2 $&a3 $&a4
  let adv_min = vecmin(leads)
  compose leads values $&adv_max $&a1 $&a2 $&a3 $&a4
  let adv_max = vecmax(leads)

* phase 2 ends, phase 1 starts
  meas tran f1 when v(p2)=$&thl fall=1 td=$&tq
  meas tran f2 when v(p2a)=$&thl fall=1 td=$&tq
  meas tran f3 when v(p2h)=$&thh fall=1 td=$&tq
  meas tran f4 when v(p2ah)=$&thh fall=1 td=$&tq
  meas tran f5 when v(p2b)=$&thl rise=1 td=$&tq
  meas tran f6 when v(p2ab)=$&thl rise=1 td=$&tq
  meas tran r1 when v(p1)=$&thl rise=1 td=$&tq
  meas tran r2 when v(p1a)=$&thl rise=1 td=$&tq
  meas tran r3 when v(p1h)=$&thh rise=1 td=$&tq
  meas tran r4 when v(p1ah)=$&thh rise=1 td=$&tq
  meas tran r5 when v(p1b)=$&thl fall=1 td=$&tq
  meas tran r6 when v(p1ab)=$&thl fall=1 td=$&tq
  compose starts values $&r1 $&r2 $&r3 $&r4 $&r5 $&r6
  compose ends values $&f1 $&f2 $&f3 $&f4 $&f5 $&f6
  let g = vecmin(starts) - vecmax(ends)
  compose gaps values $&gap $&g
  let gap = vecmin(gaps)
  let a1 = f1 - f2
  let a2 = f3 - f4
  let a3 = f1 - f4
  let a4 = f3 - f2
  compose leads values $&adv_min $&a1 $&a2 $&a3 $&a4
  let adv_min = vecmin(leads)
  compose leads values $&adv_max $&a1 $&a2 $&a3 $&a4
  let adv_max = vecmax(leads)
  let k = k + 1
end

* 10-90 % edges, one period
let t0 = 0.5n + (last - 1)*period
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v
let lob = 0.1*vh_avg
let hib = 0.9*vh_avg
let edge = 0
foreach node p1 p1b p2 p2b p1a p1ab p2a p2ab
  meas tran tr trig v($node) val=$&lo rise=1 td=$&t0 targ v($node) val=$&hi rise=1 td=$&t0
  meas tran tf trig v($node) val=$&hi fall=1 td=$&t0 targ v($node) val=$&lo fall=1 td=$&t0
  compose edges values $&edge $&tr $&tf
  let edge = vecmax(edges)
end
foreach node p1h p2h p1ah p2ah
  meas tran tr trig v($node) val=$&lob rise=1 td=$&t0 targ v($node) val=$&hib rise=1 td=$&t0
  meas tran tf trig v($node) val=$&hib fall=1 td=$&t0 targ v($node) val=$&lob fall=1 td=$&t0
  compose edges values $&edge $&tr $&tf
  let edge = vecmax(edges)
end

meas tran idd avg i(vdd) from=$&t_from to=$&t_to
let power = -idd*vdd_v*1e6

let gap_ns = gap*1e9
let adv_ns = adv_min*1e9
let adv_max_ns = adv_max*1e9
let edge_ns = edge*1e9
echo "startup_periods = $&startup_periods"
echo "nonoverlap_ns = $&gap_ns"
echo "advance_ns = $&adv_ns"
echo "advance_max_ns = $&adv_max_ns"
echo "edge_max_ns = $&edge_ns"
echo "boost_high_v = $&high"
echo "boost_low_v = $&low"
echo "vddh_max_v = $&vddh_max"
echo "pump_top_max_v = $&pump_top_max"
echo "clock_power_uw = $&power"
.endc
.end
