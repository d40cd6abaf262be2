quantizer dc thresholds from the preamp outputs

.include spice/quantizer.spice

vsupply vdd 0 {vdd}

* reference currents from the bias cell
ibiasn vdd ibn 10u
rbiasn ibn 0 100meg
ibiasp ibp 0 10u
rbiasp ibp 0 100meg

* integrator2 output copy: 25 uA sinks, the swept source moves half the difference from qp to qn
icommonp qp 0 25u
icommonn qn 0 25u
isignal qp qn 0
rsourcep qp 0 5meg
rsourcen qn 0 5meg
csourcep qp 0 50f
csourcen qn 0 50f

* phases, held in phi1 so every latch stays in precharge
vphase1 phase1 0 {vdd}
vphase1b phase1b 0 0
vphase2 phase2 0 0
vphase2b phase2b 0 {vdd}
rphase1 phase1 p1 50
rphase1b phase1b p1b 50
rphase2 phase2 p2 50
rphase2b phase2b p2b 50

xquantizer vdd 0 qp qn ibn ibp p1 p1b p2 p2b therm0 therm1 therm2 therm3 therm4 therm5 therm6 quantizer

* one digital load on each output
cload0 therm0 0 10f
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 10f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f

.control
set num_threads=1
save xquantizer.xcomp0.prep xquantizer.xcomp0.pren xquantizer.xcomp1.prep xquantizer.xcomp1.pren
+ xquantizer.xcomp2.prep xquantizer.xcomp2.pren xquantizer.xcomp3.prep xquantizer.xcomp3.pren
+ xquantizer.xcomp4.prep xquantizer.xcomp4.pren xquantizer.xcomp5.prep xquantizer.xcomp5.pren
+ xquantizer.xcomp6.prep xquantizer.xcomp6.pren

* the difference current is twice the swept source, so this covers +-24 uA
dc isignal -12u 12u 25n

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
.endc

.end
