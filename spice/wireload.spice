* estimated wire capacitance between the blocks of ullsi
* metal 2 and 3 at about 0.1 fF/um over the floorplan's distances; a block that is drawn
* and extracted carries its own share, and its wires here go

.subckt wireload vss inp inn link_p link_n qp qn msb clk iref
+ p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah p1h p2h
+ ibn_int1 ibp_int1 ibn_int2 ibp_int2 ibn_q ibp_q ibn_dac

* clock and reference pins to the clock generator and the bias, 200 um
cclk clk vss 20f
ciref iref vss 20f

* pins to integrator1 and the dac, 150 um
cinp inp vss 15f
cinn inn vss 15f

* integrator1 to integrator2, with the dac's second pair, 200 um
clinkp link_p vss 20f
clinkn link_n vss 20f

* integrator2 to the quantizer, 150 um
cqp qp vss 15f
cqn qn vss 15f

* msb to the dac, 250 um
cmsb msb vss 25f

* phases along integrator2, 200 um each; integrator1 is drawn, and its extracted netlist
* carries the phase wiring along it
cp1 p1 vss 20f
cp1b p1b vss 20f
cp2 p2 vss 20f
cp2b p2b vss 20f
cp1a p1a vss 20f
cp1ab p1ab vss 20f
cp2a p2a vss 20f
cp2ab p2ab vss 20f
cp1ah p1ah vss 20f
cp2ah p2ah vss 20f
cp1h p1h vss 20f
cp2h p2h vss 20f

* bias lines, 200 to 300 um
cbn1 ibn_int1 vss 25f
cbp1 ibp_int1 vss 25f
cbn2 ibn_int2 vss 25f
cbp2 ibp_int2 vss 25f
cbnq ibn_q vss 25f
cbpq ibp_q vss 25f
cbnd ibn_dac vss 25f

.ends wireload
