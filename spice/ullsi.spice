* ullsi modulator top level

.subckt ullsi vdd vss inp inn iref clk therm0 therm1 therm2 therm3 therm4 therm5 therm6

* bias
xbias vdd vss iref ibn_int1 ibp_int1 ibn_int2 ibp_int2 ibn_q ibp_q ibn_dac bias

* clocks
* p1h and p2h are boosted outputs of the clock generator that no cell uses any more
xclock vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h clockgen

* integrators
* integrator1's copy is crossed into integrator2, so that u1 enters with +alpha while the dac enters with -beta
xint1 vdd vss inp inn link_n link_p ibn_int1 ibp_int1
+ p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator1
xint2 vdd vss link_p link_n qp qn ibn_int2 ibp_int2
+ p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah integrator2

* quantizer and dac
xquant vdd vss qp qn ibn_q ibp_q p1 p1b p2 p2b therm0 therm1 therm2 therm3 therm4 therm5 therm6 quantizer
xdac vdd vss therm3 ibn_dac inp inn link_p link_n dac

* estimated wiring
xwires vss inp inn link_p link_n qp qn therm3 clk iref
+ p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h
+ ibn_int1 ibp_int1 ibn_int2 ibp_int2 ibn_q ibp_q ibn_dac wireload

.ends ullsi
