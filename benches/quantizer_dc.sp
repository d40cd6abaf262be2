quantizer dc thresholds, input hold and a clocked thermometer check

.include spice/quantizer.spice

.param period=24.414n
.param lsb=3.125u

vsupply vdd 0 {vdd}

* reference currents from the bias cell
ibiasn vdd ibn 10u
rbiasn ibn 0 100meg
ibiasp ibp 0 10u
rbiasp ibp 0 100meg

* integrator2 output copy: 25 uA sinks, the source moves half the difference from qp to qn
* and steps at the start of phi2, when integrator2 tracks; each level lies half an lsb above
* or below one threshold, from threshold -3 lsb up to +3 lsb
icommonp qp 0 25u
icommonn qn 0 25u
isignal qp qn dc 0 pwl(0 {-2.5*lsb}
+ {1*period+12.9n} {-2.5*lsb} {1*period+13.1n} {-3.5*lsb}
+ {2*period+12.9n} {-3.5*lsb} {2*period+13.1n} {-1.5*lsb}
+ {3*period+12.9n} {-1.5*lsb} {3*period+13.1n} {-2.5*lsb}
+ {4*period+12.9n} {-2.5*lsb} {4*period+13.1n} {-0.5*lsb}
+ {5*period+12.9n} {-0.5*lsb} {5*period+13.1n} {-1.5*lsb}
+ {6*period+12.9n} {-1.5*lsb} {6*period+13.1n} {0.5*lsb}
+ {7*period+12.9n} {0.5*lsb} {7*period+13.1n} {-0.5*lsb}
+ {8*period+12.9n} {-0.5*lsb} {8*period+13.1n} {1.5*lsb}
+ {9*period+12.9n} {1.5*lsb} {9*period+13.1n} {0.5*lsb}
+ {10*period+12.9n} {0.5*lsb} {10*period+13.1n} {2.5*lsb}
+ {11*period+12.9n} {2.5*lsb} {11*period+13.1n} {1.5*lsb}
+ {12*period+12.9n} {1.5*lsb} {12*period+13.1n} {3.5*lsb}
+ {13*period+12.9n} {3.5*lsb} {13*period+13.1n} {2.5*lsb})
rsourcep qp 0 5meg
rsourcen qn 0 5meg
csourcep qp 0 50f
csourcen qn 0 50f

* phases through 50 ohm with 0.15 ns edges, phi1 first so the latches start in precharge
vphase1 phase1 0 pulse({vdd} 0 12.6n 0.15n 0.15n 11.76n {period})
vphase1b phase1b 0 pulse(0 {vdd} 12.6n 0.15n 0.15n 11.76n {period})
vphase2 phase2 0 pulse(0 {vdd} 12.9n 0.15n 0.15n 11.16n {period})
vphase2b phase2b 0 pulse({vdd} 0 12.9n 0.15n 0.15n 11.16n {period})
rphase1 phase1 p1 50
rphase1b phase1b p1b 50
rphase2 phase2 p2 50
rphase2b phase2b p2b 50
cphase1b p1b 0 40f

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
save vdd qp qn xquantizer.xfront.common therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ xquantizer.xcomp0.prep xquantizer.xcomp0.pren xquantizer.xcomp1.prep xquantizer.xcomp1.pren
+ xquantizer.xcomp2.prep xquantizer.xcomp2.pren xquantizer.xcomp3.prep xquantizer.xcomp3.pren
+ xquantizer.xcomp4.prep xquantizer.xcomp4.pren xquantizer.xcomp5.prep xquantizer.xcomp5.pren
+ xquantizer.xcomp6.prep xquantizer.xcomp6.pren

* preamp thresholds over +-4 lsb of difference current
dc isignal -12.5u 12.5u 25n

let out0 = v(xquantizer.xcomp0.prep) - v(xquantizer.xcomp0.pren)
let out1 = v(xquantizer.xcomp1.prep) - v(xquantizer.xcomp1.pren)
let out2 = v(xquantizer.xcomp2.prep) - v(xquantizer.xcomp2.pren)
let out3 = v(xquantizer.xcomp3.prep) - v(xquantizer.xcomp3.pren)
let out4 = v(xquantizer.xcomp4.prep) - v(xquantizer.xcomp4.pren)
let out5 = v(xquantizer.xcomp5.prep) - v(xquantizer.xcomp5.pren)
let out6 = v(xquantizer.xcomp6.prep) - v(xquantizer.xcomp6.pren)
meas dc cross0 when out0=0
meas dc cross1 when out1=0
meas dc cross2 when out2=0
meas dc cross3 when out3=0
meas dc cross4 when out4=0
meas dc cross5 when out5=0
meas dc cross6 when out6=0

* every preamp output must rise through its threshold
let above = cross0 + 1u
let below = cross0 - 1u
meas dc high0 find out0 at=$&above
meas dc low0 find out0 at=$&below
let above = cross1 + 1u
let below = cross1 - 1u
meas dc high1 find out1 at=$&above
meas dc low1 find out1 at=$&below
let above = cross2 + 1u
let below = cross2 - 1u
meas dc high2 find out2 at=$&above
meas dc low2 find out2 at=$&below
let above = cross3 + 1u
let below = cross3 - 1u
meas dc high3 find out3 at=$&above
meas dc low3 find out3 at=$&below
let above = cross4 + 1u
let below = cross4 - 1u
meas dc high4 find out4 at=$&above
meas dc low4 find out4 at=$&below
let above = cross5 + 1u
let below = cross5 - 1u
meas dc high5 find out5 at=$&above
meas dc low5 find out5 at=$&below
let above = cross6 + 1u
let below = cross6 - 1u
meas dc high6 find out6 at=$&above
meas dc low6 find out6 at=$&below
let slopes = vector(7)
let slopes[0] = high0 - low0
let slopes[1] = high1 - low1
let slopes[2] = high2 - low2
let slopes[3] = high3 - low3
let slopes[4] = high4 - low4
let slopes[5] = high5 - low5
let slopes[6] = high6 - low6
let direction_errors = 7 * mean(slopes le 0)
print direction_errors

* thresholds in lsb of 6.25 uA difference current
let lsb = 6.25u
let th0_lsb = 2 * cross0 / lsb
let th1_lsb = 2 * cross1 / lsb
let th2_lsb = 2 * cross2 / lsb
let th3_lsb = 2 * cross3 / lsb
let th4_lsb = 2 * cross4 / lsb
let th5_lsb = 2 * cross5 / lsb
let th6_lsb = 2 * cross6 / lsb
print th0_lsb th1_lsb th2_lsb th3_lsb th4_lsb th5_lsb th6_lsb

let step = vector(6)
let step[0] = th1_lsb - th0_lsb - 1
let step[1] = th2_lsb - th1_lsb - 1
let step[2] = th3_lsb - th2_lsb - 1
let step[3] = th4_lsb - th3_lsb - 1
let step[4] = th5_lsb - th4_lsb - 1
let step[5] = th6_lsb - th5_lsb - 1
let dnl_lsb = vecmax(abs(step))
print dnl_lsb

* the inputs must sit at the comparison level over the whole range
let excursion = vector(2)
let excursion[0] = vecmax(abs(v(qp) - v(xquantizer.xfront.common)))
let excursion[1] = vecmax(abs(v(qn) - v(xquantizer.xfront.common)))
let input_excursion_mv = 1e3 * vecmax(excursion)
print input_excursion_mv

* the same out to integrator2's clip, where one copy reaches zero
dc isignal -25u 25u 0.5u
let excursion = vector(2)
let excursion[0] = vecmax(abs(v(qp) - v(xquantizer.xfront.common)))
let excursion[1] = vecmax(abs(v(qn) - v(xquantizer.xfront.common)))
let clip_excursion_mv = 1e3 * vecmax(excursion)
print clip_excursion_mv

* clocked codes, read 3 ns after phi1 falls; level j is decided in period j + 1
tran 0.1n 360n 0 0.5n
let period = 24.414n
let half = v(vdd)[0] / 2
let code_errors = 0
let bubbles = 0
let j = 0
while j < 14
  let t = (j + 1) * period + 15.6n
  let below = j - 2 * floor(j / 2)
  let expected = floor(j / 2) + 1 - below
  let wrong = 0
  let zeros = 0
  let bubble = 0
  let i = 0
  foreach node therm0 therm1 therm2 therm3 therm4 therm5 therm6
    meas tran level find v($node) at=$&t
    let bit = level gt half
    let wrong = wrong + abs(bit - (i lt expected))
    let bubble = bubble + bit * (zeros gt 0)
    let zeros = zeros + 1 - bit
    let i = i + 1
  end
  let code_errors = code_errors + (wrong gt 0)
  let bubbles = bubbles + (bubble gt 0)
  let j = j + 1
end
print code_errors bubbles
.endc

.end
