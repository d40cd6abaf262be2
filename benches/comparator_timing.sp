quantizer msb comparator timing and kickback at one percent of an lsb

.include spice/quantizer.spice

.param period=24.414n

vsupply vdd 0 {vdd}
vbias biassupply 0 {vdd}

* reference currents from the bias cell
ibiasn biassupply ibn 10u
rbiasn ibn 0 100meg
ibiasp ibp 0 10u
rbiasp ibp 0 100meg

* integrator2 output copy at +-1 % of an lsb about the msb threshold
* the sign holds for six periods, then flips at the start of every phi2
icommonp qp 0 25u
icommonn qn 0 25u
isignal qp qn pulse(31.25n -31.25n {6*period+13n} 0.2n 0.2n {period-0.2n} {2*period})
rsourcep qp 0 5meg
rsourcen qn 0 5meg
csourcep qp 0 50f
csourcen qn 0 50f

* clock phases, to be replaced by clockgen
vphase1 phase1 0 pulse(0 {vdd} 0.2n 0.15n 0.15n 11.757n {period})
vphase1b phase1b 0 pulse({vdd} 0 0.2n 0.15n 0.15n 11.757n {period})
vphase2 phase2 0 pulse(0 {vdd} 12.407n 0.15n 0.15n 11.757n {period})
vphase2b phase2b 0 pulse({vdd} 0 12.407n 0.15n 0.15n 11.757n {period})
rphase1 phase1 p1 50
rphase1b phase1b p1b 50
rphase2 phase2 p2 50
rphase2b phase2b p2b 50

xquantizer vdd 0 qp qn ibn ibp p1 p1b p2 p2b therm0 therm1 therm2 therm3 therm4 therm5 therm6 quantizer

* one digital load on each output, therm3 also drives the dac
cload0 therm0 0 10f
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 20f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f

.control
set num_threads=1
save vdd p1 therm3 xquantizer.cmp3p xquantizer.cmp3n i(vsupply)
* twelve periods
tran 50p 293n

let period = 24.414n
let half = v(vdd)[0] / 2
let vdiff = v(xquantizer.cmp3p) - v(xquantizer.cmp3n)

* decisions after the sign flips, p1 falls at 12.2 ns into each period
let start = 7 * period
meas tran decide_low trig v(p1) val=$&half td=$&start fall=1 targ v(therm3) val=$&half td=$&start fall=1
let start = 8 * period
meas tran decide_high trig v(p1) val=$&half td=$&start fall=1 targ v(therm3) val=$&half td=$&start rise=1
let both = vector(2)
let both[0] = decide_low
let both[1] = decide_high
let decision_ns = 1e9 * vecmax(both)
print decision_ns

* comparison node swing for 2 % of an lsb, just before the latch fires
let at_low = 7 * period + 12n
let at_high = 8 * period + 12n
meas tran diff_low find vdiff at=$&at_low
meas tran diff_high find vdiff at=$&at_high
let per_lsb = (diff_high - diff_low) / 0.02

* kickback while the input holds still
let from = 5 * period
let to = 6 * period + 13n
let at_ref = 6 * period + 12n
meas tran diff_ref find vdiff at=$&at_ref
meas tran diff_max max vdiff from=$&from to=$&to
meas tran diff_min min vdiff from=$&from to=$&to
let both[0] = diff_max - diff_ref
let both[1] = diff_ref - diff_min
let kickback_pct = 100 * vecmax(both) / per_lsb
print kickback_pct

* quantizer supply power over two periods of steady input
let from = 3 * period
let to = 5 * period
meas tran supply_avg avg i(vsupply) from=$&from to=$&to
let quantizer_power_mw = -1e3 * supply_avg * v(vdd)[0]
print quantizer_power_mw
.endc

.end
