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
   2 to 4 % more current, and the follower bias moved with the gate node. The sinks were cascoded with
   their drains held at the diode voltage by a one-unit replica, the follower bias was cascoded, and
   qp and qn are held at the comparison level. The gain error is now 1.1 % or less.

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
   A 2 um by 2 um diode left the pin too close to the 0.35 V floor of the bias sink. The diode is now
   8 um by 2 um.

SR latch metastable after the operating point
   The DC solution leaves the SR latch balanced, with 20 uA through its output inverter. Supply current
   is taken from a transient only.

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

Clocks drew 0.72 mW at typ, and the boosted rail reached 1.69 V at ss, 1.32 V, -40 C
   The pump always ran at full strength and a shunt burned what the load did not take, so at 1.32 V
   the shunt ran out of range. Only p1ah and p2ah are boosted now, the pump is sized for their load,
   and a comparator skips pump cycles. At ss, 1.32 V and -40 C the highest level from power-up is now
   1.62 V.

Pump transfer switch closed before the plate rose and stayed closed after it fell
   The transfer switch was driven from the main phase and the plate from the early one, so about
   0.7 pC an edge flowed back from vddh at slow_cold, and the trapezoidal retry of the whole loop rang
   above 1.65 V. The plate now follows the main phase, the transfer switch closes only once the plate
   node itself is half up, and it opens with the early phase, one RC advance before the plate falls.
   The precharge switch closes during the other phase's advanced phase. The top plate still rises to
   about 2.0 V for the level shifter's delay, where the transfer PMOS, its gate at vddh, conducts as a
   diode. No gate oxide on that node sees more than about 0.6 V.

Boosted rail stalled near 0.6 V at start-up at slow_cold
   The level shifters run from vddh, and the non-overlap loop waited for the boosted phases, so every
   phase stayed put while vddh crept up. The non-overlap loop now senses vdd-level phases only, and a
   small start-up pump on the vdd-domain clock (a 0.2 pF capacitor between an NMOS diode from vdd and a
   PMOS diode into vddh) lifts vddh to about 1 V before the level shifters are needed. From a 1.5 us
   supply ramp the rail settles 0.31 us after the supply reaches 90 % at typ and 0.85 us at slow_cold.

Boost figure read solver ringing and a lighter load
   The first bench took the largest value at every time point of a trapezoidal run and looked at
   periods 24 to 36 with 250 fF loads. The bench now runs gear from a supply ramp, loads each phase with
   kit switch gates, and takes the largest rail and boosted-phase level from time zero.

Rail 0.1 V low at slow_cold with 0.8 pF pump capacitors
   In the first transient of the skipping pump the rail averaged 1.42 V with 190 mV of ripple at
   slow_cold, because two 0.8 pF cycles a period barely covered the rail's load. The pump capacitors
   are now 1.2 pF and the reservoir 40 pF.

Boosted level 1.42 V at slow_hot
   Open. The skipping regulator leaves about 55 mV of ripple, and its trip falls by about 20 mV from
   -40 C to 125 C, so the plateau of p1ah and p2ah drops to 1.42 V at slow_hot and slow_cold's rail to
   1.45 V. Raising the trip is not possible because ss, 1.32 V and -40 C already reach 1.62 V. Less
   ripple (a comparator with more gain at 1.08 V, smaller pump cycles) or a trip with less supply
   dependence would give the room.

Clock power above its 0.15 mW share
   Open. With the agreed loads (30 switch gates of 10 um by 0.3 um and 40 fF of wire on every plain
   phase) the gates alone take about 0.32 mW at typ, twice the share. The generator itself, pump and
   regulator included, takes about 0.11 mW.

Advance of 0.26 ns at fast_cold
   The 11 kOhm advance resistor was too short at the best-case resistor corner. It is now 18 kOhm.

Rail trip spread 0.33 V over the process corners
   A trip set by one PMOS source-gate drop scaled by 2.9 follows the threshold one for three. Part of
   vdd is now fed into the sense divider, which lowers the scale to about 1.75, so the trip spreads
   0.19 V from ss to ff at a fixed supply (1.48 to 1.59 V at ss, 1.26 to 1.44 V at ff in DC).

DAC current 4.2 % high
   The tail transistors sat at about 0.65 V of drain voltage against 0.5 V at the reference. A cascoded
   mirror with a resistor-shifted cascode gate brought the error to +1.06 % at typ. Longer cascodes made
   it worse.

DAC current spread of 1.5 % over mismatch
   Open. Over 30 fixed-seed samples at typ (dac_settling, row dac_mismatch) D spans -3.9 % to
   +5.0 % at mean and 3 sigma, against ±1 %. D passes three mirrors, and the kit's mismatch model
   (3.9 mV um for the NMOS and 2.2 mV um for the PMOS threshold) with the operating points of that
   run gives each its share: the IREF sink pair of the bias cell (48 um2 a device, gm/Id 12.2)
   about 1.0 %, the PMOS source pair (40 um2, gm/Id 11.0) 0.54 %, and the dac's reference against
   its tails (16 um2 units, gm/Id 10.4) 0.79 %, 1.37 % together. A sigma of 0.25 % needs about
   30 times the gate area at these current densities, or a shorter chain (the dac tails mirrored
   from the IREF sink directly) with about 10 times. The shared bias references set the first two
   shares, so the change belongs with the next revision of the bias cell.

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

   These figures were later read again against the loop's own memory currents. The leak inside the
   running loop, fitted from u1[n+1] = x - D d + (1 - leak) u1, is 2.2 % a period at typ, 5.8 % at
   slow_hot and 1.25 % at fast_cold, against 1.42, 4.80 and 1.04 % on the int1_leak bench, and it
   predicts the DC error within 0.1 %FS at all three corners. The whole miss is therefore leak, and
   the share of pin charge is about zero, although the pins move by 270 to 490 mV between the phases.
   The int1_leak bench read low because it ran on ideal pulses with symmetric states and another
   solver setting than the loop.
