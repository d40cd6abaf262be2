quantizer msb decision, input drift and kickback on the clock generator's phases

.include spice/quantizer.spice

.param period=24.414n
.param lsb=3.125u

* supply ramps from zero, so the boosted rail starts up within the run
vsupply vdd 0 pwl(0 0 5n {vdd})
vbias biassupply 0 pwl(0 0 5n {vdd})
vclocksupply clockvdd 0 pwl(0 0 5n {vdd})

* reference currents from the bias cell
ibiasn biassupply ibn 10u
rbiasn ibn 0 100meg
ibiasp ibp 0 10u
rbiasp ibp 0 100meg

* 40.96 MHz clock, 0.1 ns edges, 50 ohm source
vclock clocksource 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 12.107n {period})
rclock clocksource clk 50
xclock clockvdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah unused_p1h unused_p2h clockgen

* phase loads: gate area of integrator1, integrator2 and the dac at 15 fF/um2, and 40 fF of wire;
* p1b drives only the comparators, which are in the quantizer below
cphase1 p1 0 100f
cphase1b p1b 0 40f
cphase2 p2 0 100f
cphase2b p2b 0 40f
cphase1a p1a 0 40f
cphase1ab p1ab 0 44f
cphase2a p2a 0 40f
cphase2ab p2ab 0 44f
cphase1ah p1ah 0 48f
cphase2ah p2ah 0 48f

* integrator2 output copy, 25 uA a side. Its half of the difference current steps 16 ns into
* each period, after p2ah has set integrator2's cell tracking at every corner. It holds +1 % of an lsb
* for twenty periods, while the boosted rail of the clock generator settles, then follows
* +3 lsb, -1 %, -3 lsb, +1 %, twice, so each small decision comes after a large step the other way.
icommonp qp 0 25u
icommonn qn 0 25u
isignal qp qn pwl(0 {0.01*lsb}
+ {20*period+16.0n} {0.01*lsb} {20*period+16.2n} {3*lsb}
+ {21*period+16.0n} {3*lsb} {21*period+16.2n} {-0.01*lsb}
+ {22*period+16.0n} {-0.01*lsb} {22*period+16.2n} {-3*lsb}
+ {23*period+16.0n} {-3*lsb} {23*period+16.2n} {0.01*lsb}
+ {24*period+16.0n} {0.01*lsb} {24*period+16.2n} {3*lsb}
+ {25*period+16.0n} {3*lsb} {25*period+16.2n} {-0.01*lsb}
+ {26*period+16.0n} {-0.01*lsb} {26*period+16.2n} {-3*lsb}
+ {27*period+16.0n} {-3*lsb} {27*period+16.2n} {0.01*lsb})
rsourcep qp 0 5meg
rsourcen qn 0 5meg
csourcep qp 0 50f
csourcen qn 0 50f

xquantizer vdd 0 qp qn ibn ibp p1 p1b p2 p2b therm0 therm1 therm2 therm3 therm4 therm5 therm6 quantizer

* one digital load on each output, therm3 also drives the dac and its 25 fF wire
cload0 therm0 0 10f
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 35f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f

.control
set num_threads=1
save vdd p1 p1b p2ah therm3 xquantizer.cmp3p xquantizer.cmp3n xquantizer.xcomp3.setb xquantizer.xcomp3.resetb i(vsupply)
tran 50p 708n 0 0.25n

let period = 24.414n
let half = v(vdd)[length(v(vdd)) - 1] / 2
let vdiff = v(xquantizer.cmp3p) - v(xquantizer.cmp3n)
let split = abs(v(xquantizer.xcomp3.setb) - v(xquantizer.xcomp3.resetb))

* decision after each small input: phi1 falls, the latch splits and therm3 follows, then p2ah sets
* integrator2's cell tracking; the margin is taken from the latch split, after which the input no longer counts
let decisions = vector(4)
let margins = vector(4)
let drifts = vector(4)
let swings = vector(4)
let k = 0
while k < 4
  let start = (22 + 2*k) * period
  meas tran fall_p1 when v(p1)=$&half td=$&start fall=1
  meas tran rise_p1b when v(p1b)=$&half td=$&start rise=1
  meas tran rise_p2ah when v(p2ah)=$&half td=$&start rise=1
  let odd = k - 2 * floor(k / 2)
  if odd = 0
    meas tran decided when v(therm3)=$&half td=$&start fall=1
  else
    meas tran decided when v(therm3)=$&half td=$&start rise=1
  end
  meas tran latched when split=$&half td=$&start rise=1
  let decisions[k] = decided - fall_p1
  let margins[k] = rise_p2ah - latched

  * comparison voltage and its slope over the last nanosecond before p1b fires the latch
  let before = rise_p1b - 1.5n
  let at = rise_p1b - 0.5n
  meas tran diff_before find vdiff at=$&before
  meas tran diff_at find vdiff at=$&at
  let swings[k] = diff_at
  let drifts[k] = diff_at - diff_before
  let k = k + 1
end
let decision_ns = 1e9 * vecmax(decisions)
let margin_ns = 1e9 * vecmin(margins)
print decision_ns margin_ns

* comparison swing of one lsb from the +-1 % points, then the drift in % of an lsb per ns
let per_lsb = (swings[1] + swings[3] - swings[0] - swings[2]) / 2 / 0.02
let drift_pct_per_ns = 100 * vecmax(abs(drifts)) / per_lsb
print per_lsb drift_pct_per_ns

* kickback while the input holds still, periods 18 and 19
let from = 18 * period
let to = 19 * period + 15n
let at_ref = 19 * period + 12n
meas tran diff_ref find vdiff at=$&at_ref
meas tran diff_max max vdiff from=$&from to=$&to
meas tran diff_min min vdiff from=$&from to=$&to
let both = vector(2)
let both[0] = diff_max - diff_ref
let both[1] = diff_ref - diff_min
let kickback_pct = 100 * vecmax(both) / per_lsb
print kickback_pct

* quantizer supply power over two periods of steady input
let from = 17 * period
let to = 19 * period
meas tran supply_avg avg i(vsupply) from=$&from to=$&to
let quantizer_power_mw = -1e3 * supply_avg * v(vdd)[length(v(vdd)) - 1]
print quantizer_power_mw
.endc

.end
