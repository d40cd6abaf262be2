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
     - A booster that scales with the supply gives about 1.85 V at 1.32 V, above the design's 1.65 V
       limit (the kit rates lv MOS terminal pairs at 1.6 V), and every row still passes because ngspice
       models no oxide stress.
     - high
     - The boosted rail is clamped, and the highest boosted phase level is measured in the whole
       modulator at every corner.
     - boost_peak row (modulator_dc), clock_phases bench

Review of the first circuit
---------------------------

The first circuit that closed the loop at typ was read again against its own runs and netlists. The
findings below were each seen in those runs. The status of each fix is given in the failures list and
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The leak of integrator1 inside the running loop is 2.2 % a period at typ, 5.8 % at slow_hot and
       1.25 % at fast_cold, fitted from the loop's memory currents, while int1_leak reads 1.42, 4.80 and
       1.04 %. The fitted leak predicts the DC error within 0.1 %FS at all three corners, so the DC miss
       is leak alone, and the pin-charge share given for it before is about zero.
     - high
     - Integrator1 leak at most 1 % in the loop at every corner, aiming at 0.5 %. int1_leak runs on the
       clock generator's phases, over the loop's state range and with the loop's solver settings.
       Integrator1 was redesigned (a single sink with a cross copy, series resistors on the memory
       capacitors). On the schematic int1_leak read 0.32 to 0.95 %, and the cross copy overcompensated
       the loop's small states at slow_cold (-2.0 %, dc +2.20 %FS). With integrator1 extracted, dc
       reads -1.41 to +0.68 %FS at the four corners (met), the loop leak -2.0 % to +2.0 %, and
       int1_leak 1.27 % at slow_hot (open).
     - int1_leak at every corner, and loop_leak_pct, which modulator_dc fits from the held currents of
       both memory cells
   * - F2
     - Both integrators run below their cell current (integrator1 83 to 89 µA against 100 µA,
       integrator2 35 to 37.5 µA against 50 µA), because the common-mode sink carries 4.86 times the
       sense diode where the sizing says 4. Integrator2 clips near 2.9 D, and its low cell falls to
       12.8 µA at slow_cold at +0.5 FS and to 0.1 µA in overload.
     - high
     - Common-mode current within 2 % of J at every corner, with matched drain voltages in the sense and
       sink mirrors. Both integrators carry their 0 dBFS states (3.2 D and 3.45 D) with margin. Cell
       currents are now within -3.8 % to +6.7 % of J in the loop with integrator1 extracted
       (integrator1 +4.3 % at typ and +6.7 % at fast_cold with the one-mirror bias cell, open);
       integrator2 reaches 36 to 39 µA of the 43 µA that 3.45 D needs (open).
     - cell-current figures of both integrators in int1_leak and in modulator_dc, at every corner
   * - F3
     - At slow_hot the fold sources sit 49 to 63 mV in triode in every state, because the fold node is
       placed from ground. The fold sinks are 11 to 30 mV in triode and the low-side sink cascode 32 to
       44 mV. The memory gates sit at 0.36 to 0.47 V at typ, which leaves the sink stack no room.
     - high
     - Fold node placed from the supply side, and room for the sink stack. Every device of both stacks
       at least 50 mV out of triode at the 0 dBFS peak and at the low-side state, at slow_hot and
       slow_cold. Integrator1 keeps 45 mV at slow_hot with the shorter memory of the final sizing,
       and both integrators go 9 to 13 mV into triode at ff, 1.08 V and 125 C (open).
     - int1_leak headroom figure over both stacks and both states, at every corner
   * - F4
     - The pump always runs at full strength and a shunt burns what the load does not take. Clocks draw
       0.72 mW at typ and 0.98 mW at fast_cold against 0.15 mW, and at ss, 1.32 V and -40 C the boosted
       rail reaches 1.67 to 1.69 V, above the design's 1.65 V limit.
     - high
     - Only the memory-gate switches are boosted (the pins take PMOS switches), the pump is sized for its
       load and regulated by skipping pump cycles, and the rail aims at about 1.55 V. Open: the pins now
       take PMOS switches, but the skip-regulated generator stopped the whole-loop transient and was set
       aside, so the first generator still drives the loop.
     - clock_phases with its clock-power figure, power_typ, and the boost_rail_high_supply row at
       slow_cold with 1.32 V
   * - F5
     - The pump switches in the wrong order. The transfer switch closes before the plate has risen and
       stays closed after it falls, so about 0.7 pC an edge flows back. The slow_cold whole-loop stall
       falls 0.4 ns before p1ah rises, and the trapezoidal retry rings above 1.65 V.
     - high
     - Plate up, transfer on, transfer off, plate down, precharge, with slower edges on the wide
       switches. modulator_dc runs on one solver setting and fails when it stops. Open with the first
       generator (see F4).
     - modulator_dc at slow_cold on its first solver
   * - F6
     - The boosted rail can stall at start-up. At slow_cold vddh crept from 0.556 to 0.617 V over periods
       3 to 5 with every phase stuck, because the level shifters run from vddh.
     - medium
     - A start-up path into vddh driven from the vdd domain. Open with the first generator (see F4).
     - start-up figure of clock_phases with a slow supply ramp, at every corner (comes with the new
       generator)
   * - F7
     - With a gain of one from the tracking cell to the sinks, the common-mode track loops sit at 0 dB by
       construction, so their margins say nothing, and the loops with no crossing at slow_hot are those.
       The common-mode amplifier loop and the dump loop were never broken.
     - medium
     - Tian's breaks on the common-mode amplifier loops and the dump loops, besides the differential
       track loops, cut inside the netlist that the sign-off supplies. The cuts find their devices by
       connection, so they run on the extracted integrator1, where every loop that crosses unity keeps
       at least 62.2 degrees (met).
     - loop_stability at every corner
   * - F8
     - At slow_cold the state already spans -0.73 D to 2.79 D before the overload, outside the fixed
       bound, so the 38 periods measure the ordinary limit cycle. The post never checked the baseline.
     - medium
     - The post prints the baseline excursion and fails when the baseline is out of the bound. The
       baseline starts at period 30, after the loop has rung out of its start-up, and the bench runs
       on the default sparse solver, because KLU stopped the slow_cold run on a time step. With
       integrator1 extracted the loop recovers in 8, 0, 9 and 7 periods at typ, slow_hot, slow_cold
       and fast_cold (met).
     - overload at every corner
   * - F9
     - The differential track-loop crossover is 50 to 56 MHz at slow_hot against 99 to 110 MHz at
       slow_cold, so a single-pole estimate puts the 10 ns error near 4 % at slow_hot, where no bench
       looked. memory_settling used ideal pulses and left out the pin kick and the DAC step.
     - medium
     - memory_settling on the clock generator's phases, with the pin kick and the DAC step, printing its
       figure at every corner (the row stays at slow_cold). Each of its two copies now takes its step
       from its own held value, because the old reading moved with the solver's tolerance. With
       integrator1 extracted it reads 1.08 % at slow_cold (open).
     - memory_settling
   * - F10
     - The quantizer inputs are not held. qp - qn follows the integrator2 state by up to 0.40 V at the
       clip, because XMCP and XMCN sit near triode, so the copy ratio changes with the threshold index.
     - medium
     - XMCP and XMCN at least 0.1 V out of triode over XM0's current range at slow_hot and fast_cold.
     - quantizer_dc, printing the largest excursion of qp and qn from the comparison level
   * - F11
     - After a high state the comparison still moves when the latches fire (up to 5 % of Delta a
       nanosecond), because the common node has a 7 ns time constant and XM0 cuts off, and at typ the
       decision lands only 0.35 to 0.55 ns before integrator2 moves the quantizer input.
     - medium
     - A bleed through XM0, a faster common node, and comparator_timing on the clock generator's edges
       with a step of several Delta ahead of the 1 % input.
     - comparator_timing at every corner
   * - F12
     - No bench sees a wrong quantizer. quantizer_dc took each threshold from a crossing of either sign
       and never read therm, comparator_timing clocked only comparator 3, and Hl(1) = 0 hides the LSBs
       from the DC result, so a swapped cmp5 pair passed every bench.
     - medium
     - Crossing direction checked, a clocked thermometer check at ±0.5 LSB around every threshold, and a
       bubble check.
     - quantizer_dc, and the planted fault that swaps one comparator's inputs
   * - F13
     - The matching that sets the DC result was never drawn. D passes three mirrors in series and enters
       the DC result one for one, and the pin bias sources that carry the DAC common mode feed the fold
       node in phi1 only, so their mismatch is an input offset.
     - medium
     - 30 fixed-seed samples of D and of integrator1's input offset, each a row, and a DC budget table
       in the datasheet. D is now mirrored once from IREF and reads -0.77 to +0.90 % (met). The offset
       bench fits after the bias start-up, and reads -2.17 to -0.37 %FS at mean -/+ 3 sigma of 30
       samples, -1.30 %FS with no mismatch (open).
     - dac_mismatch and int1_offset rows, 30 samples each
   * - F14
     - pin_excursion judged the peak-to-peak over both phases, but the cell samples at the end of phi1.
       At the sampling instant the pins move 0.3 mV over the last 2.5 ns.
     - low
     - The row keeps its 20 mV limit and judges each pin at the phi1 sampling instants over the window.
       The phi2 swing enters memory_settling as the pin kick. The input and dump switches are now
       24 µm by 0.13 µm PMOS: 4.7 to 14.9 mV, but 24.1 mV at slow_hot with integrator1 extracted
       (open).
     - modulator_dc
   * - F15
     - boost_peak took the largest value of every time point, so it read 1.72 V of trapezoidal ringing,
       and boost_rail looked at periods 24 to 36 with loads 32 mV lighter than the loop's.
     - low
     - Largest level from time zero with the real loads, from a gear run. Done in modulator_dc (one
       gear run, no trapezoidal retry), where the first generator reaches 1.652 V at slow_cold (open);
       the clock_phases bench of the first generator still reads periods 24 to 36.
     - clock_phases, modulator_dc
   * - F16
     - Integrator1's thermal noise alone allows 51.3 dB at -6 dBFS at typ and 53.5 dB at slow_hot against
       the model's 56 dB row. The fold source (3 J at a 0.24 V overdrive) gives half of it.
     - high
     - Integrator1 sized against one budget of headroom, leak, settling and noise: fold and sink currents
       as small as the track loop allows, the fold source at the largest voltage that the stack leaves,
       the longest tau that settling allows. Open: 53.7 to 54.7 dB with integrator1 extracted, limited by
       the settling at slow_hot that a larger memory capacitor would cost.
     - int1_noise at every corner, noise at 125 C, a row of at least 57 dB
   * - F17
     - The power bench averaged periods 25 to 45, inside the supply current's rise (2.496 mW); settled,
       typ draws 2.513 mW against 2.5 mW.
     - medium
     - Settled window. Open: a shunt-current return stopped modulator_dc at slow_cold.
     - power
