Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete
cases by hand and with small numpy models of the loop equations. No circuit was simulated in the
review. A second reading of the plan added two cases (S1, S2). Every fix was made in the plan or the
circuit, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The thermal-noise budget counted one term per transfer. The holding cell's memory transistor and
       sources also put their noise on its output, which the tracking cell samples, so integrator1 gives
       10.9 to 12.6 nA in band and the SNDR at -6 dBFS falls to 54.4 to 55.4 dB.
     - high
     - Budget of 2 gamma kT sum(gm) / tau per transfer with every source on the memory node, and the
       levers that recover 1.5 dB (fold-source overdrive and length, fold current, a two-pole track loop,
       the longest tau that settling allows).
     - sndr row of the model bench (not built yet, listed as pending)
   * - R2
     - A minimum-length switch driven to 1.08 V at -40 C conducts only below 0.48 V (NMOS) or above
       0.58 V (PMOS), so a transmission gate on a 0.47 to 0.66 V memory node is off.
     - high
     - Every switch on a memory, input or output node keeps 0.25 V of gate overdrive at slow_cold and
       slow_hot, with long-channel devices or phases boosted to at most 1.65 V.
     - memory_settling at slow_cold with the clock generator's phases, dc at every corner
   * - R3
     - At slow_hot the overdrives are 1.24 times those at 27 C, and at the peak state the memory Vgs and
       two PMOS saturation voltages need 1.16 V from 1.08 V.
     - high
     - Headroom is budgeted at the peak cell current at both slow corners.
     - int1_leak at slow_hot and its headroom figure, dc at slow_hot
   * - R4
     - A +-20 uA step leaves a class-A cell at 80 uA and the pin's 200 fF adds to the tracking node, so
       tau reaches 1.57 ns and the error at 10 ns is 0.17 %.
     - high
     - tau <= 1.2 ns at slow_cold at J1 - 20 uA with every capacitance on the tracking node, a +-20 uA
       step in the bench.
     - memory_settling
   * - R5
     - After 1.2 FS the loop returns to another +0.5 FS limit cycle, so recovery judged against the run's
       own earlier swing takes 38 to 40 periods.
     - high
     - Judged against the fixed bound -1.2 D to +2.6 D (the envelope of the +0.5 FS limit cycles with
       mismatch and leak), and the cells clip near 4 D.
     - overload_recovery, whose bench prints the peak of the second state
   * - R6
     - The leak of integrator1 enters the DC result one for one, so an integrator at the 1 % row with D
       1.5 % off gives 2.09 % FS.
     - medium
     - Integrator1 designed to a 0.5 % leak, D held to IREF within 1 %, DC budget in % FS.
     - dc_typ, dc, int1_leak
   * - R7
     - sigma = 0.1 Delta per threshold gives a mean + 3 sigma of the worst of six DNL steps of 0.46 LSB,
       and a 30-sample estimate exceeds 0.5 LSB in about one seed set in six.
     - medium
     - sigma <= 0.08 Delta random and <= 0.03 Delta systematic per threshold.
     - quantizer_dnl (30 fixed seeds)
   * - R8
     - The model lacked the input offset and the 1 MOhm shunt, which use 0.35 % of the 0.5 % FS
       agreement.
     - medium
     - The model takes offset and shunt from block benches at the same corner, on the modulator's own
       integrator1 netlist.
     - model_agreement (model not built yet, listed as pending)
   * - R9
     - A pin on a memory gate follows the state by up to 93 mV, so the shunt and the 200 fF take 0.15 %
       FS and trade charge with the input.
     - medium
     - Each pin is a fold node held by a cascode within 20 mV in both phases, with a matched dump path
       in phi2.
     - pin_excursion row (modulator_dc), dc rows
   * - R10
     - No configuration would check the drawn integrator1, so the extracted rows would run on a netlist
       that nothing ties to a layout.
     - high
     - Once drawn, integrator1 gets its own configuration of kind analog with DRC, LVS and extraction,
       and its extracted netlist replaces the schematic.
     - integrator1 configuration (layout not built yet, listed as pending)
   * - S1
     - The fold current was cut to what -6 dBFS needs (2.6 D), while a 0 dBFS sine in the specified range
       reaches 3.2 D in integrator1 and 3.45 D in integrator2, so the cells would lose state that the
       correction cannot recover, and no row would see it.
     - high
     - Fold current and headroom in both integrators sized for the 0 dBFS states plus margin.
     - int1_leak headroom figure at the peak state; a 0 dBFS case in the model when it is built
   * - S2
     - A booster that scales with the supply gives about 1.85 V at 1.32 V, above the kit's 1.65 V gate
       limit, and every row still passes because ngspice models no oxide stress.
     - high
     - The boosted rail is clamped, and the highest boosted phase level is measured in the whole
       modulator at every corner.
     - boost_peak row (modulator_dc), clock_phases bench
