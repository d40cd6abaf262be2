clock phases, boosted rail and start-up of clockgen with switch-gate loads

.param ramp=1.5u

* supply ramps from zero, the clock swing follows it
Vsupply vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vclk_unit clk_unit 0 pulse(0 1 0.5n 0.1n 0.1n 12.107n 24.414n)
Bclk clk_src 0 v=v(vdd)*v(clk_unit)
Rclk clk_src clk 50

Xdut vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah clockgen

* switch gates of both integrators and the quantizer latches, 40 fF of wire each
.subckt nswitches gate vss
Vnode node vss 0.6
Xswitch node gate node vss sg13_lv_nmos w=10u l=0.3u ng=1 m=30 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6
Cwire gate vss 40f
.ends

.subckt pswitches gate vdd vss
Vnode node vss 0.8
Xswitch node gate node vdd sg13_lv_pmos w=10u l=0.3u ng=1 m=30 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6
Cwire gate vss 40f
.ends

.subckt memory_switches gate vss
Vlow low vss 0.4
Vhigh high vss 0.75
Xlow low gate low vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
Xhigh high gate high vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
Cwire gate vss 40f
.ends

* zero-volt sources measure the charge that each load takes
Vload_p1 p1 load_p1 0
Vload_p2 p2 load_p2 0
Vload_p1a p1a load_p1a 0
Vload_p2a p2a load_p2a 0
Vload_p1b p1b load_p1b 0
Vload_p2b p2b load_p2b 0
Vload_p1ab p1ab load_p1ab 0
Vload_p2ab p2ab load_p2ab 0
Vload_p1ah p1ah load_p1ah 0
Vload_p2ah p2ah load_p2ah 0
Xl_p1 load_p1 vss nswitches
Xl_p2 load_p2 vss nswitches
Xl_p1a load_p1a vss nswitches
Xl_p2a load_p2a vss nswitches
Xl_p1b load_p1b vdd vss pswitches
Xl_p2b load_p2b vdd vss pswitches
Xl_p1ab load_p1ab vdd vss pswitches
Xl_p2ab load_p2ab vdd vss pswitches
Xl_p1ah load_p1ah vss memory_switches
Xl_p2ah load_p2ah vss memory_switches

.save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1a) v(p1ab) v(p2a) v(p2ab) v(p1ah) v(p2ah)
.save v(xdut.vddh) v(xdut.pump1) v(xdut.pump2) i(vsupply)
.save i(vload_p1) i(vload_p2) i(vload_p1a) i(vload_p2a) i(vload_p1b) i(vload_p2b)
.save i(vload_p1ab) i(vload_p2ab) i(vload_p1ah) i(vload_p2ah)
.control
set num_threads=1
let period = 24.414n
let half = period/2
let ramp = 1.5u
let settle = 1.5u
let tstop = ramp + settle
tran 0.2n $&tstop uic

* final window, 20 whole periods before the end
let count = 20
let first = floor((tstop - 0.5n)/period) - count - 1
let t_from = 0.5n + first*period
let t_to = t_from + count*period
meas tran vdd_v find v(vdd) at=$&tstop
let thl = vdd_v/2
meas tran vh_avg avg v(xdut.vddh) from=$&t_from to=$&t_to
meas tran vh_low min v(xdut.vddh) from=$&t_from to=$&t_to
meas tran vh_top max v(xdut.vddh) from=$&t_from to=$&t_to
let thh = vh_avg/2

* start-up: from vdd at 90 % until the rail stays within 2 % of its final low and every phase has toggled
let v90 = 0.9*vdd_v
meas tran t_supply when v(vdd)=$&v90 rise=1
let v_rail = 0.98*vh_low
meas tran t_rail when v(xdut.vddh)=$&v_rail cross=last
let t_phases = 0
let v_plain = 0.9*vdd_v
let v_boost = 0.9*vh_low
foreach node p1 p1b p2 p2b p1a p1ab p2a p2ab
  meas tran t_toggle when v($node)=$&v_plain rise=1 td=$&t_supply
  compose times values $&t_phases $&t_toggle
  let t_phases = vecmax(times)
end
foreach node p1ah p2ah
  meas tran t_toggle when v($node)=$&v_boost rise=1 td=$&t_supply
  compose times values $&t_phases $&t_toggle
  let t_phases = vecmax(times)
end
compose times values $&t_rail $&t_phases
let startup = vecmax(times) - t_supply

* highest boosted level from time zero
meas tran b0 max v(xdut.vddh) from=0 to=$&tstop
meas tran b1 max v(p1ah) from=0 to=$&tstop
meas tran b2 max v(p2ah) from=0 to=$&tstop
meas tran top1 max v(xdut.pump1) from=0 to=$&tstop
meas tran top2 max v(xdut.pump2) from=0 to=$&tstop
compose levels values $&b0 $&b1 $&b2
let high = vecmax(levels)
compose tops values $&top1 $&top2
let pump_top = vecmax(tops)

* least rail and boosted plateau once settled
let low = vh_low

let gap = 1
let adv_min = 1
let adv_max = 0
let k = first
while k < first + count
  let t0 = 0.5n + k*period
  let tm = t0 + half
  let tn = t0 + period
  let w1 = t0 + 4n
  let w2 = tm + 4n
  let w1e = tm - 1n
  let w2e = tn - 1n
  let tq = tn - half/2

* plateau of the boosted phases
  meas tran l1 min v(p1ah) from=$&w1 to=$&w1e
  meas tran l2 min v(p2ah) from=$&w2 to=$&w2e
  compose levels values $&low $&l1 $&l2
  let low = vecmin(levels)

* phase 1 ends, phase 2 starts
  meas tran e1 when v(p1)=$&thl fall=1 td=$&tm
  meas tran e2 when v(p1a)=$&thl fall=1 td=$&tm
  meas tran e4 when v(p1ah)=$&thh fall=1 td=$&tm
  meas tran e5 when v(p1b)=$&thl rise=1 td=$&tm
  meas tran e6 when v(p1ab)=$&thl rise=1 td=$&tm
  meas tran s1 when v(p2)=$&thl rise=1 td=$&tm
  meas tran s2 when v(p2a)=$&thl rise=1 td=$&tm
  meas tran s4 when v(p2ah)=$&thh rise=1 td=$&tm
  meas tran s5 when v(p2b)=$&thl fall=1 td=$&tm
  meas tran s6 when v(p2ab)=$&thl fall=1 td=$&tm
  compose starts values $&s1 $&s2 $&s4 $&s5 $&s6
  compose ends values $&e1 $&e2 $&e4 $&e5 $&e6
  let g = vecmin(starts) - vecmax(ends)
  compose gaps values $&gap $&g
  let gap = vecmin(gaps)
  let a1 = e1 - e2
  let a2 = e1 - e4
  let a3 = e5 - e6
  compose leads values $&adv_min $&a1 $&a2 $&a3
  let adv_min = vecmin(leads)
  compose leads values $&adv_max $&a1 $&a2 $&a3
  let adv_max = vecmax(leads)

* phase 2 ends, phase 1 starts
  meas tran f1 when v(p2)=$&thl fall=1 td=$&tq
  meas tran f2 when v(p2a)=$&thl fall=1 td=$&tq
  meas tran f4 when v(p2ah)=$&thh fall=1 td=$&tq
  meas tran f5 when v(p2b)=$&thl rise=1 td=$&tq
  meas tran f6 when v(p2ab)=$&thl rise=1 td=$&tq
  meas tran r1 when v(p1)=$&thl rise=1 td=$&tq
  meas tran r2 when v(p1a)=$&thl rise=1 td=$&tq
  meas tran r4 when v(p1ah)=$&thh rise=1 td=$&tq
  meas tran r5 when v(p1b)=$&thl fall=1 td=$&tq
  meas tran r6 when v(p1ab)=$&thl fall=1 td=$&tq
  compose starts values $&r1 $&r2 $&r4 $&r5 $&r6
  compose ends values $&f1 $&f2 $&f4 $&f5 $&f6
  let g = vecmin(starts) - vecmax(ends)
  compose gaps values $&gap $&g
  let gap = vecmin(gaps)
  let a1 = f1 - f2
  let a2 = f1 - f4
  let a3 = f5 - f6
  compose leads values $&adv_min $&a1 $&a2 $&a3
  let adv_min = vecmin(leads)
  compose leads values $&adv_max $&a1 $&a2 $&a3
  let adv_max = vecmax(leads)
  let k = k + 1
end

* power over the window, and the share that the loads take from the supply
meas tran idd avg i(vsupply) from=$&t_from to=$&t_to
let power = -idd*vdd_v*1e3
let load = 0
foreach node p1 p2 p1a p2a p1b p2b p1ab p2ab
  let charging = (i(vload_$node) + abs(i(vload_$node)))/2
  meas tran q_load integ charging from=$&t_from to=$&t_to
  let load = load + q_load*vdd_v/(t_to - t_from)*1e3
end
* boosted charge costs twice its value at vdd in a doubler
foreach node p1ah p2ah
  let charging = (i(vload_$node) + abs(i(vload_$node)))/2
  meas tran q_load integ charging from=$&t_from to=$&t_to
  let load = load + 2*q_load*vdd_v/(t_to - t_from)*1e3
end

let gap_ns = gap*1e9
let adv_ns = adv_min*1e9
let adv_max_ns = adv_max*1e9
let ripple = (vh_top - vh_low)*1e3
let startup_ns = startup*1e9
echo "boost_high_v = $&high"
echo "boost_low_v = $&low"
echo "pump_top_max_v = $&pump_top"
echo "rail_mean_v = $&vh_avg"
echo "rail_ripple_mv = $&ripple"
echo "nonoverlap_ns = $&gap_ns"
echo "advance_ns = $&adv_ns"
echo "advance_max_ns = $&adv_max_ns"
echo "clock_power_mw = $&power"
echo "load_power_mw = $&load"
echo "startup_ns = $&startup_ns"
.endc
.end
