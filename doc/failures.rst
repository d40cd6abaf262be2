Design failures
===============

Each entry gives what failed, its cause and the fix.

Integrators
-----------

Bias took about 100 ns to start
   Each 10 uA diode drove about 9 pF of 2 um mirror gates. Mirrors are now built from 1 um unit devices,
   and the bias starts in about 20 ns.

Leak of 6 % a period
   The fold sink was not cascoded and the cascode at the gate node was short. The sink is cascoded and
   the devices are longer.

Gate-switch charge injection of about 0.75 % a transfer
   Smaller gate switches with half-size dummies on p1ab and p2ab took the leak at typ from 1.9 % to
   0.99 %.

Common-mode sense moved with the signal
   Sensing the common mode as the mean gate voltage moved the common-mode current with the
   differential state by up to 25 %. Half-finger current copies of the tracking cells are summed
   instead.

Fold sink in triode at slow_cold
   The fixed diode bias of the sink cascode left too little drain voltage at slow_cold. The cascode is
   biased from a replica held 0.15 V above ground.

Cells a and b drifted apart in common mode in the whole loop
   The two memory cells of a side share one fold node, so the fold current fixes only the sum of their
   currents. The integrating common-mode loop sensed the tracking cell and held the mean of a and b,
   and left their difference undamped. In the closed loop at typ the common mode of integrator2's a
   cells drifted to 15 to 25 uA against 50 uA, the cells clipped at zero, and the quantizer inputs left
   their range. The common-mode loop was made proportional, with a gain of one from the tracking cell
   to the fold sinks (a diode in place of the integrating node), so the a-b difference halves every
   phase, and the fold sources were raised to 3 J to carry the sinks at J. In the same run the states
   then stayed within -0.7 D to 2.0 D.

Loop gain wrong with an L-C break at the memory gate
   The returning side lost the memory capacitance. The track loops are broken with Tian's method, a
   series source in place of the open gate switch.

Memory settling 0.40 % at typ and 0.46 % at slow_cold, against 0.1 %
   Open. The common-mode loop does not bring the cells to J within a phase, so the differential error
   carries a common-mode drift, and the track-loop crossover is only 78 to 127 MHz at slow_cold, set by
   the fold-node pole (pin 200 fF, cascode gate and fold-source drain) and the switch resistance at
   the gate node.

Leak of 2.07 % at slow_hot and headroom short at typ and slow_hot
   Open. At 180 uA the memory gate (0.58 V), the fold cascode (0.16 V) and the fold source (0.24 V)
   leave no room for the sink stack under the low-side gate, so the sink and the fold source leave
   saturation and the output conductance at the gate node reaches about 4 uS against 0.6 mS of gm.

Quantizer
---------

Thresholds 3 to 5 % too wide
   The 12 um threshold sinks sat 0.2 to 0.3 V higher in drain voltage than the ibn diode and carried
   2 to 4 % more current, and the follower bias moved with the gate node. The sinks were cascoded
   with their drains held at the diode voltage by a one-unit replica, the follower bias was
   cascoded, and qp and qn are held at the comparison level. The gain error is now 1.1 % or less.

Decisions repeated the previous one for inputs of a few mV
   The NAND SR latch loaded the two StrongARM outputs unequally, depending on the held state, which
   gave more than 13 mV of hysteresis. Inverter buffers now isolate the latch, and the SR latch is
   built from NOR gates.

Wrong decisions 0.1 Delta from a threshold after full-scale steps at slow_hot
   The 2 um by 1 um sink cascodes put about 75 fF on the sink drains, so the comparison nodes
   recovered with a time constant of about 6 ns. The cascodes are now 0.5 um by 0.5 um.

Flipped follower ringing at slow_hot
   With a 2.5 uA bias the follower rang with a period of about 10 ns. The bias is now 5 uA.

ibp pin at 0.37 V at typ
   A 2 um by 2 um diode left the pin too close to the 0.35 V floor of the bias sink. The diode is
   now 8 um by 2 um.

SR latch metastable after the operating point
   The DC solution leaves the SR latch balanced, with 20 uA through its output inverter. Supply
   current is taken from a transient only.

Quantizer inputs followed the state
   The follower cascodes XMCP and XMCN sat near triode, so qp and qn moved by up to 0.46 V from the
   comparison level at the clip, and the copy ratio changed with the threshold index. The input
   devices now carry a bleed, are six 2 um units wide, the cascodes are 8 um wide and the comparison
   level sits at about 0.8 vdd from a stiffer divider. Over the quantizer's range (+-4 lsb) the
   cascodes stay 0.100 V (slow_hot) to 0.21 V (slow_cold) out of triode, and the inputs stay within
   3 mV of the comparison level. Towards integrator2's clip the cascodes still enter triode and the
   inputs move by up to 30 mV at slow_hot. At the top of the range at slow_hot the input devices are
   0.12 V into triode, which is tolerated because the copies see the same drain voltage at every
   threshold crossing.

Input devices cut off after a large state
   With a fixed 14.4 uA source on each input, a copy current below 9.4 uA cut the input device off,
   and the common node recovered with a 7 ns time constant while the latches fired. The fixed source
   is now 1.875 uA, so the input device keeps at least 3.1 uA down to a zero copy current, and the
   common node has no capacitor and a 5.6 kOhm divider. The copies take 1/3 instead of 2/5, but of a
   larger current, so the quantizer draws more supply current than before.

Comparison nodes too slow with filter capacitors
   Lowering the load resistors to 25 kOhm cut one lsb to 40 mV at the comparison node, where the
   preamp offset and the kickback (1.0 % of an lsb with ideal phases) both mattered. With 60 kOhm
   loads and 25 fF on each node the nodes settled with a time constant of about 3.5 ns, and a
   decision at 1 % of an lsb after a 3 lsb step came out wrong at typ on the clock generator's
   phases. The capacitors were removed. With 60 kOhm loads alone the nodes settle within 5 ns, and
   the kickback with ideal phases is 0.54 % of an lsb.

Slow settling after a 3 lsb step at slow_hot
   While the threshold sink units were still set by width, comparator 3 decided wrongly at slow_hot
   on the clock generator's phases, at 1 % of an lsb one period after a 3 lsb step the other way.
   The input devices sit up to 0.12 V into triode at slow_hot, which lowers the follower's loop
   gain, and the gate node settled with a tail of about 5 ns after slewing at the 5 uA of its
   cascode bias. Doubling that bias, with cascodes twice as wide, did not help in a test deck. With
   the sinks set by length the decisions at slow_hot are right, but the comparison voltage still
   drifts by 0.19 % of an lsb per ns at the latch, against 0.02 to 0.04 % at the other corners, so
   the margin there is small. Taking the input devices out of triode at slow_hot would leave the
   follower cascodes less than the 0.1 V they need at the low end of the range. Open.

Threshold spread above its budget
   With the larger current of the input devices the random threshold spread at typ is 0.058 to 0.087
   lsb, above the 0.08 lsb budget for three of the seven thresholds, and the DNL row reads 0.37 lsb
   against 0.22 lsb before. The row is met. Referred to the input, the copy mismatch grows with the
   input-device current, and longer copies do not fit the headroom at slow_hot.

Outer thresholds 2.4 % inside their places at slow_cold
   With the copies at 1/3 the 1.042 uA sink unit was first set by width, a 1.2 um diode unit against
   1 um sinks, and at slow_cold the outer thresholds came 0.072 lsb inside their places. The sinks
   run in weak inversion, where narrow devices do not scale with drawn width. The ratio is now set
   by length, 1 um by 14.5 um sinks against 1 um by 12 um diode units.

Modulator power 2.56 mW at typ
   Open. The power bench reads 2.56 mW at typ against 2.5 mW, up from 2.46 mW. The input devices now
   carry the whole class-A range of integrator2's copy plus the bleed, so the seven copy pairs carry
   9.4 uA each instead of 6.25 uA, and the comparison level needs a stiffer divider. The quantizer
   alone draws 0.33 mW at typ in the comparator timing bench.

Swapped comparator inputs passed every bench
   The DC thresholds were found from a crossing of either sign and no bench read the thermometer
   code. The DC bench now checks that every preamp output rises through its threshold and clocks all
   seven comparators half an lsb above and below every threshold, counting wrong codes and bubbles.

Clock generator, DAC and bias
-----------------------------

Boost clamp settled near 1.38 V instead of 1.54 V
   The sense PMOS ran at a lower current density than had been characterised, so its gate-source drop
   was lower. The density was chosen again from its drop against density at each corner.

Pump top plate reached 1.70 to 1.97 V
   The transfer-switch gate edge kicked the floating top plate up, and a fast plate edge overshot
   through the switch resistance. The bottom plate now falls with the early phase, the top plate has a
   weak 3 um pull-up and the transfer switch is 48 um wide. The top plate stays within about 0.04 V of
   vddh.

Boosted level 1.45 V at typ with 1.35 pF pump capacitors
   The drivers loaded the rail more than estimated. The pump capacitors are now 3.75 pF.

Boosted level 0.12 V higher at slow_cold than at slow_hot
   The sense pair was biased below its zero-temperature-coefficient current density. Halving the error
   resistor cut the spread to 0.07 V, and a 45 pF reservoir cut the ripple.

Advance of 0.71 to 0.85 ns at slow_cold
   A chain of gate delays spreads about 2.3 times between slow_cold and fast_cold. The advance now comes
   from an RC delay with a matched OR2 in the early path. The advance between p1 and p1ah still reaches
   0.67 ns at slow_cold, because the boosted drivers are faster there.

Operating point of the clock generator failed at slow_cold
   The cross-coupled phase logic and the floating boosted rail did not converge. The clock bench ramps
   the supply from zero, which also gives the start-up time.

DAC current 4.2 % high
   The tail transistors sat at about 0.65 V of drain voltage against 0.5 V at the reference. A cascoded
   mirror with a resistor-shifted cascode gate brought the error to +1.06 % at typ. Longer cascodes made
   it worse.

Whole modulator
---------------

Whole-loop transient too slow for the sign-off
   At reltol 1e-4 with the default solver, 220 periods took about 23 s of CPU a period (about 85
   minutes a corner) with a 50 ps print step that also capped the internal step. The benches now use a
   0.2 ns print step with a 0.5 ns cap, KLU, reltol 1e-3 and a start from a supply ramp (KLU cannot
   find the operating point), about 8.5 s a period at typ.

Time step stopped at slow_cold
   With KLU at reltol 1e-3 the transient stops with the time step at its floor near node vdd, at
   slow_cold for both gear and trapezoidal integration, and once at slow_hot with gear. Feeding vdd
   through 0.5 Ohm and a 200 pF bypass made it worse; the supply source now drives vdd directly, and
   the modulator bench retries with trapezoidal integration. Open at slow_cold, where the default
   solver would need about 75 minutes, so the dc row has no figure there.

DC error at typ, -2.39 %FS against ±2 %FS
   Open. The attempts so far, each on the whole modulator at typ:

   1. Integrating common-mode feedback in both integrators: integrator2's cells clipped at zero and
      the quantizer inputs left their range, so the loop did not settle into its +0.5 FS limit cycles
      (30-period run, no DC figure).
   2. Proportional common-mode feedback: states in range (-0.7 D to 2.0 D over 30 periods), but the
      integrator1 leak rose from 0.99 % to 1.71 % at typ, because the fold sink at 100 uA with 1 um
      devices sits near the edge of saturation under its cascode (no 245-period figure).
   3. Fold cascode at 0.5 um (leak 1.43 %) and the DAC reference widened by 0.6 % to centre D on IREF
      over the corners: -2.39 %FS at typ, -4.98 %FS at slow_hot, -1.75 %FS at fast_cold.

   The leak accounts for about -1.4 %FS. Most of the rest is taken to be charge from the pins, which
   move by 270 to 490 mV between the phases because the dump branch does not hold them when the DAC
   steers 50 uA into it; this share was not simulated apart. A longer sink (2 um) brought the leak to
   1.23 % but slowed the common-mode loop, and memory settling at slow_cold rose to 0.27 %.
