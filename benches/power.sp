* ullsi supply power at +0.5 FS
.include spice/wireload.spice
.include spice/quantizer.spice
.include spice/ullsi.spice

.param period=24.414n

* supply and references
* the supply ramps up with every node at zero, driving vdd directly
vsupply vdd 0 pwl(0 0 20n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
cclock clk 0 300f
ireference vdd iref 10u
rreference vdd iref 100meg
creference iref 0 1p

* input, +0.5 FS through 1 MOhm and 200 fF
iinp 0 inp 10u
rinp inp 0 1meg
cinp inp 0 200f
iinn inn 0 10u
rinn inn 0 1meg
cinn inn 0 200f

xdut vdd 0 inp inn iref clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 ullsi
cload0 therm0 0 10f
cload1 therm1 0 10f
cload2 therm2 0 10f
cload3 therm3 0 10f
cload4 therm4 0 10f
cload5 therm5 0 10f
cload6 therm6 0 10f

* the whole loop runs with KLU from a power-up (KLU cannot find the operating point) at
* reltol 1e-3, as the modulator_dc bench does
.option reltol=1e-3 klu

.control
set num_threads=1
save i(vsupply) vdd
tran 0.2n 2.6u 0 0.5n uic
* periods 60 to 100: the quantizer inputs and the supply current settle for about 45 periods
* after the supply ramp, so an earlier window reads low
meas tran supply_current avg i(vsupply) from=1464.84n to=2441.4n
meas tran supply_voltage avg v(vdd) from=1464.84n to=2441.4n
let power = -supply_current*supply_voltage*1e3
echo "power_mw = $&power"
.endc
.end
