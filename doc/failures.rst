Design failures
===============

Each entry gives what failed, its cause and the fix.

Rows still missed
-----------------

The table lists every row that the sign-off of commit 0c72a4f misses, with integrator1 extracted in
the models configuration, its best figure and the attempts recorded. dc, dc_typ, loop_stability and
overload_recovery are met there, and so are the rows of the error-correction logic. power_typ read
2.496 mW there, inside the supply current's start-up; settled, it is missed (its row below).

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure (limit)
     - Attempts recorded
   * - int1_leak
     - 1.27 % at slow_hot (1 %); 0.95 % on the schematic
     - 13 sizings of the track loop (table below), and the layout steps of "Leak of the extracted
       integrator1 over 1 %" (gate straps, jumpers, shields)
   * - int1_leak_low_supply_hot
     - 1.04 % at ff, 1.08 V, 125 C (1 %)
     - it moves with int1_leak at slow_hot, whose sizings are its attempts too; the clock-generator
       changes of "Modulator power 2.513 mW at typ once settled" read 1.007 % (3.04 pF pump),
       0.994 % (shunt-current return, left out for int1_leak at slow_cold) and 1.004 % (the return
       with the 44 um divider, left out for the slow_cold whole-loop stop) there
   * - memory_settling
     - 1.08 % at slow_cold (0.1 %); an exploration copy stepping in period 40, after the boosted
       rail has settled, reads 0.257 % (see "memory_settling steps inside the rail's start-up")
     - the sizings of the track-loop table and the dac and bias changes, whose figures were read
       before the bench took each copy's own start (see "memory_settling read the two copies'
       start-up")
   * - int1_noise
     - 53.7 to 54.7 dB (57 dB)
     - six sizings in "Noise of integrator1 short of 57 dB"
   * - pin_excursion
     - 24.1 mV at slow_hot (20 mV)
     - two input switches (4 um by 0.5 um, 24 um by 0.13 um) in "Input pins move 154 mV"; a wider one
       was ruled out by the track-loop margin, not run
   * - int1_offset
     - -2.17 to -0.37 %FS at mean -/+ 3 sigma of 30 samples, -1.30 %FS with no mismatch (±0.2 %FS)
     - pin sources 1 to 6 um long, and the fit start, in "Pin common-mode sources of integrator1" and
       "int1_offset fitted the bias start-up"
   * - sndr
     - 53.9 dB at fast_cold, 54.1 to 54.8 dB at the other corners (56 dB), model
     - those of int1_noise, whose noise is 75 to 94 % of the in-band error
   * - sndr_noiseless
     - 63.1 dB at slow_hot (64 dB), model without its noise
     - none yet; integrator2's pole of 0.955 at slow_hot sets it
   * - model_agreement
     - -1.24 %FS at slow_cold, -1.20 %FS at slow_hot, -0.73 %FS at typ (±0.5 %FS); -0.38 %FS at
       fast_cold
     - three forms of the model's settling term, in "Settling term of the model and the DC result"
   * - power_typ
     - 2.513 mW at typ (2.5 mW), periods 60 to 100 at +0.5 FS (power bench on commit eb6d0e3)
     - three clock-generator changes in "Modulator power 2.513 mW at typ once settled"; the third
       read 2.436 mW but stopped the whole-loop transient at slow_cold
   * - boost_peak, boost_rail_high_supply, advance, advance_low_supply_hot
     - 1.652 V at slow_cold (1.65 V); 1.69 V at ss, 1.32 V, -40 C; 0.26 ns and 0.28 ns (0.3 ns)
     - three skip-regulated generators, each set aside because the whole-loop transient stopped
       (each met its clock_phases rows, and the third read 1.986 mW on power at typ), in "Clocks
       drew 0.72 mW" and the second and third attempts of the skip-regulated clock generator; at
       ff, 1.08 V, 125 C the three clock-generator changes of the power row read 0.291, 0.289 and
       0.291 ns of advance, because none moves the RC delay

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
   The fixed diode bias of the sink cascode left too little drain voltage at slow_cold. The cascode was
   then biased from a replica held 0.15 V above ground. The redesign below has no sink cascode.

Cells a and b drifted apart in common mode in the whole loop
   The two memory cells of a side share one fold node, so the fold current fixes only the sum of their
   currents. An integrating common-mode loop left their difference undamped, the cells of integrator2
   clipped at zero and the quantizer inputs left their range. The common-mode loop is proportional,
   with a gain of one from the tracking cells to the fold sinks, so the a-b difference halves every
   phase.

Loop gain wrong with an L-C break at the memory gate
   The returning side lost the memory capacitance. The track loops are broken with Tian's method, a
   series source in place of the open gate switch.

Leak of integrator1 in the loop above the bench figure
   The first cut leaked 2.2 % a period in the running modulator at typ against 1.42 % on int1_leak,
   which drove the cell from ideal pulses, held symmetric states and used the default solver. The
   bench now takes its phases from the clock generator, starts from a supply ramp, uses the
   modulator's solver settings (reltol 1e-3, KLU), holds the loop's states (2.4 D and -0.8 D after a
   3.2 D peak) and reads the state from the memory currents, because the copy output moved with
   integrator2's input node.

Cell currents 11 to 17 % below J, loop gain 1.17
   The common-mode sense diode and the sink mirror ran at drain voltages far from those of the cells
   they copied, and the fold source carried 3 J. The common-mode loop now sums one-eighth copies of the
   tracking cells into a wide diode whose drain sits near the fold voltage, doubles that current,
   subtracts (1 - ik) J/2 from ibn and feeds a diode of the sink's own size, so the sink carries
   ik J plus the common-mode error with a gain of one. Errors of the fold and pin sources reach the
   cell current divided by three.

Fold sources 49 to 63 mV in triode at slow_hot, leak 2.07 % to 4.8 % there
   At 180 uA the memory gate, the fold cascode and the fold source of the first cut left no room for
   the sink stack, and the fold node was placed from ground. It is now placed from the supply by a weak PMOS diode (MRD)
   that sets the fold cascode gate one fold-source saturation voltage plus margin below vdd, and the
   fold cascode has its bulk on its source, so its threshold matches the diode's. The sink is a single
   device, so the sink stack needs one saturation voltage under the low-side gate.

Leak of 1.7 % a transfer from the single sink
   A kit NMOS at 0.25 V to 0.35 V of drain voltage has an output conductance of 10 to 17 uS at 25 uA,
   nearly independent of its length, so a single sink on the memory gate node leaks gds/gm. A
   cascoded sink does not fit under the low-side gate at slow_hot. A small cross copy of the other
   side's tracking cell (MXp, MXn) draws a current that falls as the own state rises, which cancels
   the sink's conductance and the signal-dependent part of the gate-switch charge. The static
   transfer error fell from 1.7 % to below 0.4 % at every corner.

Common-mode drift within a phase
   With a 1:4 sink mirror the cm_out node carried 7.5 uA against the gates of both sinks, a pole near
   6 ns, and the sink current was still moving at the end of the phase. The mirror is now one to one
   and the sense current is doubled instead.

Input gain 7 % low
   The dump cascode ran at another current density than the fold cascode, so the pin sat 100 mV lower
   in the dump phase, and the dump loop did not hold the pin against the input step. The pin charge
   entered the fold node at every phase 1. The dump cascode now carries 30 uA at the fold cascode's
   density, and the dump source carries 90 uA, so the dump sink stays on over the whole pin current
   range.

Transient stopped on a time step at slow_cold on int1_leak
   With KLU at reltol 1e-3 the run stopped at 930 ns on node ibn1. The bias nodes now carry 200 fF of
   wiring, and the bench runs again with trapezoidal integration when the run stops early.

Held cell floating in the static noise run
   In a static .noise run the held memory gate has no DC path, so its current is left to the
   operating-point solver. The int1_noise bench holds it at the tracking gate's voltage through 1 H.
   The calibration on the first cut (1.16e-14 A^2, 51.4 dB at typ and 125 C, against 1.17e-14 A^2 and
   51.3 dB from the static-phase run of the review) was made before this hold was added.

Noise of integrator1 short of 57 dB
   Open. Attempts, each int1_noise at 125 C at typ: the first cut (fold source 3 J at 0.24 V of
   overdrive) 51.4 dB; the redesign with the fold source at 2.32 J and about 0.3 V 53.6 dB; its
   variants with the fold source at 2 um per 10 uA (54.0 dB), a 22 um memory capacitor (54.3 dB)
   and a 36 um memory (53.7 dB); a 26 um capacitor with a series resistor 55.2 dB; the final sizing
   (36 um by 1.5 um memory, 24 um capacitor) 53.5 to 54.6 dB over the corners. The fold source and
   the memory transistors give about 37 % and 32 % of the noise. A larger capacitor buys noise but
   costs settling at slow_hot (see the track-loop section), and the fold source gets no more than
   about 0.3 V from the stack, so 57 dB needs a faster track loop that can carry a larger capacitor.

Memory settling 6.9 % at slow_cold against 0.1 %
   Open. On the clock generator's phases, with the dac turning over in the same period as a 20 uA
   input step and the pins dumped in phi2, the first redesign read 6.87 % at slow_cold, with the held
   current overshooting the settled one. The damping of the track loop set most of it: the series
   resistors and larger capacitors took it to 0.23 to 0.8 % (see the track-loop section), and the
   final sizing with the one-mirror bias cell and dac reads 0.33 % at slow_cold and 0.29 % at typ.
   The sizings that reach 0.1 % settle too slowly at slow_hot.

Track-loop margin 51 to 58 degrees in integrator1
   Closed. The stability bench cuts each loop inside the supplied netlist and closes it again through
   Tian's two injections. The differential track loops of integrator1 crossed at 112 to 140 MHz with
   56 to 58 degrees at typ and 51.5 degrees at slow_cold. With the series resistors and the final
   sizing the least margin is 65.7 degrees (slow_cold) and 69.5 to 72.9 degrees elsewhere.

Input pins move 154 mV at the sampling instants
   Open at slow_hot. A 4 um by 0.5 um PMOS input switch on p1b carried the pin current (the input, the
   dac's 25 uA and the pin source) through about 3 kOhm, so at the phi1 sampling instants the pins
   moved 154 mV at typ and 388 mV at slow_hot, and the 1 MOhm source took part of the input (dc
   -5.35 %FS at slow_hot). The switch is now 24 um by 0.13 um in four fingers, and the dump switch
   matches it: 10.9 mV at typ and 27.5 mV at slow_hot, with dc at slow_hot +0.94 %FS (modulator_dc on
   an uncommitted state with the 19 um capacitors and no series resistors). A wider switch puts more
   capacitance on the fold node, which the track loop pays for in margin.

Integrator2 headroom 48 mV at slow_hot
   Open. Integrator2 is integrator1 at half the current, with its own pin common-mode source
   (37.5 uA, for integrator1's copy and the dac), a 70 uA dump source and its fold source trimmed by
   5 uA. On int1_leak its state reaches 36 to 39 uA of the 43 uA that 3.45 D needs, and the least
   margin at slow_hot is 48 mV. Its leak is not fitted, because the bench cancels only the ideal copy
   of integrator1's state.

Integrator probes missing on the extracted netlist
   Several benches read the memory currents, gm, gate capacitance and noise of integrator1 by
   schematic device name (XMMAp and the others). Magic renumbers the devices (X0, X1, ...) and
   splits every multi-finger device into unit fingers, some with drain and source swapped, so these
   probes would have printed nothing on the layout. The benches now find the devices by the nets
   that they join, sum the fingers, and stop with an error when a group is empty. int1_leak,
   memory_settling, overload and int1_noise write their own decks for this. A first cut subtracted
   the swapped fingers and read a zero state, because PSP reports ids, vds and gm of a swapped
   finger in its conduction direction (+22 uA and +0.88 V for a memory finger with its drain on
   vss), so every finger adds with a plus sign.

Bench voided by its own figure error_pct
   The check for ngspice errors took every log line that begins with "error" as one, so the printed
   figure error_pct of memory_settling stopped the bench. The check now matches the word alone.

Sizing comparison
~~~~~~~~~~~~~~~~~

All figures are from the schematic. Noise figures are int1_noise at 125 C, leak and headroom figures
are int1_leak. Variants were run on exploration netlists of the same sizing, the rows marked final on
the committed schematic. The leak variants ran with an integrator2 load whose phases were not yet
swapped, so they compare sizings rather than give final figures. The slow_cold noise figure equals the slow_hot one, because both run at
125 C.

=============================================  ================  ==========  ========  ============
Sizing                                         Corner            Leak (%)    Headroom  SNR (dB)
                                                                             (mV)
=============================================  ================  ==========  ========  ============
first cut: fold 3 J at 0.24 V, sink J          typ, 125 C                              51.4
first cut                                      slow_hot, 125 C                         52.6
fold 2.3 J, sink 0.3 J (40 um), cross 1.05 um  slow_hot          0.23        16
fold 2.3 J, sink 0.3 J (40 um), cross 1.05 um  slow_cold         0.02        83
fold 2.2 J, sink 0.2 J (60 um), cross 0.82 um  slow_hot          0.63        51
fold 2.2 J, sink 0.2 J (60 um), cross 0.87 um  slow_cold         0.91        99
fold 2.2 J, sink 0.2 J (60 um), cross 0.80 um  typ, 125 C                              53.6
final: cross 0.86 um                           slow_hot          0.79        60        54.1
final                                          slow_cold         0.85        99
cross 0.80 um, fold source 2 um per 10 uA      typ, 125 C                              54.0
cross 0.80 um, memory cap 22 um                typ, 125 C                              54.3
cross 0.80 um, memory 36 um wide               typ, 125 C                              53.7
=============================================  ================  ==========  ========  ============

The lower sink current was chosen because the 0.3 J sink leaves only 16 mV of headroom under the
low-side gate at slow_hot.

Track loop: damping at slow_cold against speed at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input switch was widened to 24 um by 0.13 um (four fingers) to hold the pins, and the dump
switch with it. The pin and its 200 fF source then sit on the fold node while cell a tracks, which
lowers the fold-node pole: the least track-loop margin fell from 51.5 to 45.4 degrees at slow_cold.
Each memory capacitor now has a rppd resistor (0.5 um wide) in series, a zero in the track
loop, and the capacitors are larger. The resistor adds no sampled noise of its own, because it
only moves charge between the gate and the capacitor plate of the isolated hold node, so int1_noise
now reads the charge-weighted mean of the two. The table lists the sizings that were run
(schematic, commit c633a67 for the last row; int1_leak at slow_hot, stability and memory_settling
at slow_cold). Every row with 60 degrees or more misses int1_leak at slow_hot or memory_settling by
a wide margin, and every faster one misses the margin. The fold-node pole (the fold cascode at
0.2 J against the fold, memory and pin capacitance) sets both, so the next step is a topology
with a faster fold node, not another sizing.

===========================================================  ==========  ===========  ==========
Sizing (memory W/L, capacitor side, series resistor length)    Leak (%)    Margin       Settling
                                                             slow_hot    (degrees)    (%)
===========================================================  ==========  ===========  ==========
48/2 um, 19 um, none, 4 um by 0.5 um input switch            0.79        51.5         6.87
48/2 um, 19 um, none                                         0.26        45.4
48/2 um, 24 um, none                                                     51.3         3.96
48/2 um, 27 um, none                                                     54.7         3.13
48/2 um, 26 um, none                                         0.91
48/2 um, 26 um, 2.0 um                                       1.83        64.6         0.23
48/2 um, 22 um, 2.0 um                                       1.08        58.5         1.55
48/2 um, 22 um, 2.0 um, fold source 2.5 um per 10 uA         1.15        59.5         0.44
48/2 um, 22 um, 1.5 um                                       0.94        58.6         2.62
48/2 um, 24 um, 1.5 um                                       1.29        62.4         0.80
48/2 um, 24 um, 1.2 um, sink 0.25 J                          1.61        63.3         0.82
36/1.5 um, 26 um, 2.0 um                                     1.07        65.5         1.88
36/1.5 um, 24 um, 1.5 um, cross copy 0.76 um (final)         0.93        65.5         0.53
===========================================================  ==========  ===========  ==========

The final sizing reads int1_leak 0.42, 0.93, 0.95 and 0.41 % at typ, slow_hot, slow_cold and
fast_cold, least margins of 65.5 to 72.9 degrees, and 53.5 to 54.6 dB on int1_noise, with 45 mV of
headroom at slow_hot. The cross copy was retuned from 0.86 um to 0.76 um, because the shorter
memory gave the state a gain above one at slow_cold (1.37 % at 0.86 um).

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
   With the larger current of the input devices the random threshold spread at typ is 0.055 to 0.085
   lsb, above the 0.08 lsb budget for two of the seven thresholds, and the DNL row reads 0.36 lsb
   against 0.22 lsb before. The row is met. Referred to the input, the copy mismatch grows with the
   input-device current, and longer copies do not fit the headroom at slow_hot.

Outer thresholds 2.4 % inside their places at slow_cold
   With the copies at 1/3 the 1.042 uA sink unit was first set by width, a 1.2 um diode unit against
   1 um sinks, and at slow_cold the outer thresholds came 0.072 lsb inside their places. The sinks
   run in weak inversion, where narrow devices do not scale with drawn width. The ratio is now set
   by length, 1 um by 14.5 um sinks against 1 um by 12 um diode units.

Modulator power 2.513 mW at typ once settled
   Open. The power bench averaged periods 25 to 45 of a 1.1 us run and read 2.496 mW at typ, but the
   quantizer inputs and the supply current settle for about 45 periods after the supply ramp. Over
   periods 60 to 100 of a 2.6 us run at +0.5 FS the circuit draws 2.513 mW against 2.5 mW (power
   bench on commit eb6d0e3). The bench now averages that settled window.

   The largest standing current that carries no signal is the clock generator's shunt: the pump
   runs every half period and the shunt burns what the boosted loads do not take, 146 uA of the
   rail's current at typ in the whole modulator (an exploration copy of the power deck with one
   ammeter per block: clock generator 0.51 mA of the 2.09 mA, integrator1 0.79 mA, integrator2
   0.49 mA, quantizer 0.22 mA, bias 0.05 mA, dac 0.02 mA). Attempts, each on the power bench at typ
   and the benches of the rows it could move:

   1. Pump capacitors of 3.04 pF instead of 3.75 pF: clock power 636 uW against 724 uW in
      clock_phases at typ, but the rail started slower (24 periods at slow_cold against 21), which
      moved memory_settling from 1.08 % to 1.92 %, and the power run stopped on a time step at
      38 ns (node iref).
   2. A PMOS of five level-diode units mirroring the sense current into vdd: 685 uW in clock_phases
      at typ, but the rail fell 33 mV at typ and 77 mV at slow_cold, because the mirror took more
      than the shunt's excess there (14 uA at slow_cold).
   3. A PMOS diode in the shunt's drain and a one-to-one mirror of it into vdd, so that half of the
      excess returns to the supply: 2.424 mW, but int1_leak at slow_cold rose from 0.973 % to
      1.011 % with the rail 8 mV lower there. With the sense divider's lower resistor at 41.8 um the
      int1_leak run at slow_cold stopped on a time step at 405 ns (node ibn1), and a half-size
      mirror read 2.463 mW. With the resistor at 44 um the rail came back to 1.601 V at slow_cold,
      power read 2.436 mW, int1_leak 0.577, 1.244, 0.988 and 0.714 % at typ, slow_hot, slow_cold
      and fast_cold, and memory_settling 0.037 % at slow_cold with the step in period 40, but
      modulator_dc at slow_cold stopped on a time step at 3.26 us (node iref), so the change was
      taken out again (it was commit 019de8c).

   The whole-loop transient at slow_cold stops on a time step for some clock generators and not for
   others (see the skip-regulated generators below), so a change to the generator needs the four
   modulator_dc runs before it can stay.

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

Clocks drew 0.72 mW at typ, and the boosted rail reached 1.69 V at ss, 1.32 V, -40 C
   Open. The pump always runs at full strength and a shunt burns what the load does not take, so at
   1.32 V the shunt runs out of range. The pump order is wrong too: the transfer switch closes before
   the plate has risen and stays closed after it falls, so about 0.7 pC an edge flows back, and the
   rail can stall near 0.6 V at start-up at slow_cold because the level shifters run from vddh.

   A generator that boosts only p1ah and p2ah was built and set aside. Its pump (two 1.2 pF halves,
   a 40 pF reservoir) skipped cycles on a comparator's word sampled by two flip-flops, its transfer
   switch closed only once the plate node was half up, a small pump on the vdd-domain clock started
   the rail, and its advance resistor was 18 kOhm. On its own bench, from a 1.5 us supply ramp with
   switch-gate loads, it held the boosted level at 1.46 to 1.62 V at the four corners and at ss,
   1.32 V, -40 C, kept 0.41 ns of non-overlap and 0.40 ns of advance, started in 0.13 to 0.85 us,
   and drew 0.44 mW at typ, 0.32 mW of it in the loads. In the whole modulator at typ it stopped the
   transient twice, at 0.555 us and at 2.38 us, with the time step at its floor and "trouble with
   node clk", away from every clock edge. The comparator output is a slow analog node that drives a
   standard-cell inverter and two flip-flops, which is the likely cause. It needs a comparator with a
   decisive output (hysteresis, or a clocked latch) before it can replace the first generator.

Skip-regulated clock generator, second attempt
   Open. The second skip-regulated generator ran its phase logic and drivers from vdd alone, started
   the rail with a small vdd-domain pump, held vddh within a threshold of vdd through a diode, took
   the pump word from one clocked latch deciding at the rising clock, and switched the n-well of the
   pump switches to the higher of the pump node and vddh. On clock_phases it kept the boosted level at
   1.45 to 1.64 V (typ, fast_cold, slow_cold and ss at 1.32 V and -40 C), 0.32 to 0.81 ns of
   non-overlap, 0.41 to 0.79 ns of advance and 0.12 to 0.14 mW of clock power. In the whole modulator
   every run stopped on a time step 1.4 to 2.8 ns after a clock edge, at 0.18 to 4.06 us, with ngspice
   naming node clk or iref. The generator alone ran cleanly once its falling-edge latch was removed.
   The first generator, whose pump runs every half period, still drives the loop, so the pump's
   irregular events are the suspect. Not proven.

   With the pad capacitance on clk (0.3 pF) and iref (1 pF) the second generator ran the power
   bench at typ to its end (2.016 mW, commit 2605596 with the generator of e3a1c6e), but
   modulator_dc at typ still stopped at 4.092 us, 2.9 ns after a falling clock edge and about 1.1 ns
   after p2ah rose, with "trouble with node clk". In that generator the phase 2 pump half closes its
   transfer switch at about that time. Not proven either.

Skip-regulated clock generator, third attempt
   The third generator has 116 transistors, against 171 in the first and 263 in the second. It pumps
   in phase 1 only, decides once a period in a clocked latch that evaluates while phase 2 is high, so
   the word is settled half a period before the plate rises, and holds it in a NOR latch, which
   replaces the two transparent latches. The transfer switch is set by a shifter whose pull-down
   stack needs both the early phase and the plate, so a skipped cycle never closes it, and the
   precharge switch is driven by the p2ah predriver. The main phases end through a NAND of the early
   phase and its RC-delayed copy. Faults met on the way, each on exploration netlists with the
   clock_phases deck:

   1. Non-overlap of 0.26 ns at fast_cold with dlygate4sd1 as the sense delay, 0.30 ns with
      dlygate4sd2. dlygate4sd3 gives 0.42 ns.
   2. With 0.1 pF on the comparator's sense and reference taps the rail sat at 1.61 V at ss, 1.32 V
      and -40 C and the pump often fired in two periods in a row. With 24 fF it sat at 1.51 V. The
      taps settle in about 11 ns with 0.1 pF, which is likely why the latch still saw the level
      from before the pump cycle. The trip was then set again with the divider.
   3. With a 1 pF flying capacitor driven by inv_1 the pump ran in every period at slow_cold and
      the rail stayed near 1.1 V, because the plate did not finish its swing within the phase. The
      capacitor is now 1.26 pF and the plate driver inv_2. At slow_cold the rail still waits near
      0.5 V for about 0.25 us after the supply ramp, until the shifters on vddh switch, and settles
      after about 1.35 us, so the clock_phases load step now comes at 2 us.

   Open: the third generator stops the whole-loop transient too. On commit f48377a modulator_dc
   stopped at 1.771 us at typ, 13.44 ns into the period, and at 1.357 us at slow_cold, 14.72 ns into
   the period, both with "trouble with node clk". Both times are at the start of phase 2, where the
   rail latch starts to evaluate and the precharge gate falls. The same netlist ran 2.6 us alone with
   the loop's solver settings (KLU, reltol 1e-3) and its clock source with 0.32 pF on clk, without a
   stop. With 0.1 pF on the pump well and 24 fF on each latch output (commit f547afd) modulator_dc
   at typ ran to its end (+1.39 %FS, loop leak 1.24 %, pin excursion 10 mV, boosted peak 1.418 V,
   1633 s of CPU) and power at typ read 1.986 mW, but the slow_cold run got to 3.530 us and stopped
   14.69 ns into the period, again at the start of phase 2, in a period in which the pump had not
   fired.

   ngspice's convergence test names the first node, in the order in which the deck creates them,
   that has not converged, and clk is the first node that no source holds. In the second half of
   the period clk sits at 0 V, where its tolerance is vntol (1 uV) alone, so the name says only that
   Newton did not settle to that level. The four stops whose time is known (one of the second
   generator, three of the third) all came while clk was low. The likely trigger is the latch
   decision at the start of phase 2. A latch that decides while clk is high, with its word moved
   into the plate gate during phase 2, is the next thing to try.

DAC current 4.2 % high
   The tail transistors sat at about 0.65 V of drain voltage against 0.5 V at the reference. A cascoded
   mirror with a resistor-shifted cascode gate brought the error to +1.06 % at typ. Longer cascodes made
   it worse.

DAC current spread of 1.5 % over mismatch
   Over 30 fixed-seed samples at typ (dac_settling, row dac_mismatch) D spanned -3.9 % to +5.0 % at
   mean and 3 sigma, against ±1 %. D passed three mirrors of 16 to 48 um2 units at gm/Id 10 to 12:
   the IREF sink pair of the bias cell (about 1.0 % sigma), the PMOS source pair (0.54 %) and the
   dac's reference against its tails (0.79 %). The dac tails now hang on the IREF reference itself,
   whose gate reaches the dac on ibn_dac, so D passes one mirror (see the entries below).

D mirror of 600 um2 at gm/Id 4.8 too slow to start
   The first one-mirror cut used 5 um by 15 um units at gm/Id 4.8, about 600 um2 of gate on the
   reference node. IREF alone charges that node, and its time constant is the gate capacitance over
   the reference transconductance, about 100 ns, so D overshot and settled only after 1 us, and the
   integrator biases hung on the same node. The int1_offset bench read -28.8 %FS with a fitted leak
   of +17.6 % at typ (exploration netlist). At a given matching, a lower effective gm/Id needs less
   gate area, so the units are now 4.24 um by 2.12 um devices (gm/Id 10) over 30 kOhm of rppd
   (0.3 V), an effective gm/Id of about 2.5, with 9 um2 of gate each. In a start-up transient of the bias cell and the dac alone at
   typ (an exploration deck on the committed netlists), D settles within about 140 ns of the 20 ns
   supply ramp.

D overshoot of 28 % at start-up
   The dac makes its cascode gate from a replica of the reference fed by a PMOS copy, which came up
   after the reference node. The tail drains then rose from near zero and kicked the reference node
   through the tails' gate-drain capacitance. Smaller PMOS gates in the replica feed and 0.5 um
   cascodes bring the cascode gate up with the reference, and the overshoot is over by 120 ns.

D 1.7 % low at slow_hot with 8 um steering switches
   With the degenerated units the tail drains sit near 0.5 V at slow_hot, and an 8 um steering switch
   at 50 uA left the tail cascode 0.06 V of drain voltage with the output at 0.8 V. The switches are
   now 16 um, and the cascodes are twice as wide. D reads -0.46 % to +0.29 % over the four corners
   (dac_settling, commit 3db8b87). At the 0.55 V compliance point D still drops by 4.2 % at slow_hot.

Memory settling worse with the one-mirror dac
   Open. With the same integrators, memory_settling reads 2.57 % at typ and 3.56 % at slow_cold with
   the new bias cell and dac (commit 3db8b87), against 0.41 % and 1.09 % with those of commit
   9f9ba94. With 8 um steering switches it reads 1.93 % at typ, and a 1 pF capacitor on the dac's
   cascode gate gives 2.17 % (both exploration netlists), so neither the switch charge nor the
   cascode gate explains the whole change. The tail drains now sit near 0.5 V, so a dip of the pins
   below about 0.65 V at the dac step reaches the tail cascodes, which is the next suspect.

Pin common-mode sources of integrator1 slowed the ibp line
   At 6 um long (270 um2 each) the sources loaded the ibp diode so that the 10 uA sink of the bias
   cell took about 300 ns to pull it down from near vdd after the supply ramp, and int1_offset read
   -6.6 %FS with a fitted leak of +11.0 %. At 4 um it read +2.9 %FS, at 3 um -1.44 %FS and at 2 um
   -0.50 %FS, against -0.05 %FS at 1 um (int1_offset at typ, exploration netlists with the bias cell
   and dac of commit 9853ff5). The sources are now 2 um long at the fold-source W/L
   (15 um, three fingers), which halves their mismatch: over 30 samples at typ int1_offset reads
   -1.41 to +0.34 %FS at mean and 3 sigma (sigma 0.29 %FS, commit 3db8b87), against -1.82 to
   +1.70 %FS (sigma 0.59 %FS) before.

Offset and leak are hard to tell apart on int1_offset
   The held state of integrator1 stays within a unit or two of its start, so the fitted offset moves
   with the fitted leak by about the state's mean times D. On the same netlists a 64-period variant
   of the bench that fits from period 40 read +423 nA (fitted leak +0.01 %) for 1 um sources and
   +24 nA (-1.39 %) for 3 um sources, where the committed bench read -9 nA (-1.02 %) and -287 nA
   (-1.85 %), all at typ. The nominal offset figure therefore carries the start-up of the integrator
   biases. The bench is unchanged.

Whole modulator
---------------

Whole-loop transient too slow for the sign-off
   At reltol 1e-4 with the default solver, 220 periods took about 23 s of CPU a period (about 85
   minutes a corner) with a 50 ps print step that also capped the internal step. The benches now use a
   0.2 ns print step with a 0.5 ns cap, KLU, reltol 1e-3 and a start from a supply ramp (KLU cannot
   find the operating point), about 8.5 s a period at typ.

Time step stopped at slow_cold
   With KLU at reltol 1e-3 the first cut's transient stopped with the time step at its floor near node
   vdd at slow_cold, for both gear and trapezoidal integration. Feeding vdd through 0.5 Ohm and a
   200 pF bypass made it worse, so the supply source drives vdd directly. The modulator bench now runs
   one solver setting and fails when it stops. With the redesigned integrators modulator_dc finished
   at every corner, but the overload run stopped at slow_cold (node iref, at 1.9 us). With the series
   resistors the slow_cold modulator run stopped too, 2.2 ns after a clock edge, naming node clk at
   1.74 us, and with 20 fF of pin wiring on clk and iref it ran to 5.78 us before stopping on iref.
   The clock and reference pins of the whole-loop benches now carry the pad capacitance of a real
   pin (0.3 pF and 1 pF), and the sign-off run of commit a5510ac finished modulator_dc at every
   corner. The cause inside the circuit is not found.

Overload run stopped at slow_cold on KLU
   The overload run at slow_cold stopped at 331 ns with a time step of 6.25e-22 s, ngspice naming
   node clk. The stop fell 1.45 ns after clk fell, with both boosted phases low and the pump's flying
   node floating at 0.49 V between its two open switches. Exploration copies of the deck, run to
   360 ns at slow_cold on the netlists of commit 19b118d, gave:

   ==================================================  ==================  ==============
   Solver                                              Result at 360 ns    CPU (s)
   ==================================================  ==================  ==============
   KLU, gear, reltol 1e-3 (the bench's)                stops at 331 ns     70 to the stop
   KLU, trapezoidal, reltol 1e-3                       runs on             78
   default sparse solver, gear, reltol 1e-3            runs on             110
   KLU, gear, reltol 1e-4                              runs on             258
   default sparse solver, gear, reltol 1e-4            runs on             272
   ==================================================  ==================  ==============

   Only the solver's pivoting differs between the first and the third line, so the overload bench
   moved to the default sparse solver at reltol 1e-3 with gear. The attempts on the row at
   slow_cold, each a run of the overload bench through signoff sim on the netlists of commit
   19b118d, which the later commits leave unchanged:

   1. Sparse solver, 105 periods, baseline from period 25: slow_cold ran to the end and recovered in
      9 periods, but at typ the loop was still ringing out of its start-up in period 27 (u1 at
      2.68 D), inside the baseline window, so the post refused the count there.
   2. Sparse solver, overload at period 55, baseline from period 35, 115 periods: typ, slow_hot
      and fast_cold recovered in 8, 0 and 6 periods, but the slow_cold run stopped on a time step at
      2.16 us (node iref), in the recovery after the return to +0.5 FS.
   3. Sparse solver, 105 periods, baseline from period 30 (kept): the runs of the first attempt
      read 8, 0, 9 and 7 periods at typ, slow_hot, slow_cold and fast_cold, with baselines of
      -0.36 to 2.05 D, -0.32 to 2.12 D, -0.04 to 1.79 D and 0.05 to 1.87 D, and the sign-off of
      commit 0c72a4f read the same.

   The deck is the same as in the first attempt, so the sign-off repeats those runs. The stops
   move with the time points of the run and not with one setting, and their cause inside the
   circuit is the first clock generator's pump (see "Clocks drew 0.72 mW"), which the referenced
   gate drive replaces.

DC error at typ, -2.39 %FS against ±2 %FS
   Closed: +0.83 %FS at typ in the sign-off run of commit a5510ac. The attempts on the first cut,
   each on the whole modulator at typ:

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

Layout
------

Guard ring contacts doubled at the corners
   The first integrator1 layout drew each side of a guard ring with its own row of contacts, so the
   corners held overlapping contacts (Cnt.b, CntB.a, M1.c1). The side rows now stop one ring width
   short of the corners.

Dump nodes shorted to ground
   A capacitor loop reused the name of the row width, so the jumpers that join the two halves of a net
   were all drawn near the left end and dump_p and dump_n met vss in the extracted netlist. LVS found
   it. The row width has its own name.

Clock tracks beside the memory gate tracks
   With tracks in order of first use, gate_a_p lay next to p1ah in the channel and took 9.8 fF from it
   (1.8 % of its 0.54 pF capacitor) in the first extraction. The memory gate tracks now lie next to
   the NMOS row and the clock tracks at the far edge of the NMOS half, which leaves under 1 fF from
   each clock.

Leak of the extracted integrator1 over 1 % at slow_cold and slow_hot
   Open. On a copy of the int1_leak bench that sums the extracted fingers, the leak reads 1.22 % at
   slow_cold and 1.002 % at slow_hot against 0.85 % and 0.79 % on the schematic. With every wiring
   capacitor taken out of the extracted netlist it reads 0.82 % and 0.75 %, so the devices as drawn
   are not the cause. Keeping only the capacitors on the memory gate, high and fold nets gives 1.21 %
   at slow_cold. Shorter gate straps (gate wiring from 83 fF to 37 fF), Metal4 jumpers near the feet
   (high from 60 fF to 42 fF, fold from 70 fF to 56 fF) and shield tracks brought slow_hot from
   1.41 % to 1.002 %, while slow_cold rose from 0.65 % to 1.22 % (retention above one). The cause of
   that rise is not separated yet. The circuit has to be tuned on the extracted netlist.

Model
-----

Integrator2 walked into its clip in the model's open-loop bench
   The first open-loop bench fed integrator2 from integrator1's copy, as the loop does. Without the
   loop nothing holds integrator1's state near zero: at fast_cold its cells came up two periods
   earlier than at the other corners, at -1.2 D, and with its offset integrator1 sat near -2 D, so
   integrator2 integrated about -1 D a period into its clip. The fit then read a pole of -0.05 and
   the model -29.9 dB. Integrator1's copy now ends in fixed drain voltages, where its ratio is read
   against integrator1's state, and integrator2 integrates an ideal drive of its own. Alpha is
   integrator2's input gain times that copy ratio.

Integrator2's fit could not tell its pole from its gains
   The second bench drove integrator2 with the pattern a period ahead, so its state took only a few
   values that followed the drive and the dac, and the fit traded the pole for the gains: 0.886 at
   slow_hot with residuals of 0.03 D. The drive is now drawn from a fixed seed in steps of one and
   two units either way, kept within 2 D of zero by the ideal loop equation, and the same runs read a
   pole of 0.955 at slow_hot, 0.998 at typ, 1.024 at slow_cold and 1.010 at fast_cold (model bench,
   exploration runs on the netlists of commit 19b118d).

Settling term of the model and the DC result
   The memory_settling bench reads the error of one transfer after a step to about 46 uA of state
   (0.81 % at typ), with one cell side near J + 46 uA and the other near J - 46 uA. Three forms of
   the settling term were run on the typ parameter set of the first model bench (an exploration run
   on the netlists of commit 19b118d) against the transistors' -0.30 %FS:

   =======================================================  ==============  ==============
   Settling term                                            Model DC        SNDR without
                                                            (%FS)           noise (dB)
   =======================================================  ==============  ==============
   none (the fitted pole and gains alone)                   -0.70           68.1
   the error at the low side's current for the whole step   -1.10           66.5
   the mean of the two sides' errors (kept)                 -0.94           69.8
   =======================================================  ==============  ==============

   A constant settling error moves no DC result, because the mean increment of the state is zero
   either way. The DC shift comes from the part that grows with the state. The kept form follows the
   bench's own reading, in which both sides settle. The model's DC result stays 0.64 %FS below the
   transistors at typ (modulator_dc at typ, an exploration run). Part of the gap is the pole: the
   open-loop bench fits 1.0063 at small states, while the running loop fits 1.0071 and 1.0109 for
   its two cells, and that difference alone moves the DC result by about 0.3 %FS. The rest is not
   separated yet.

Benches
-------

A nominal int1_offset run started 30 mismatch samples
   signoff sim runs every sample of a row with samples = 30 and runs them in parallel, so a run
   meant as one nominal check started eight simulations at once. It was stopped, and the nominal
   run was repeated with --samples 0.

Inner nets unnamed on a layout that does not match the schematic
   On the layout of an earlier integrator1 sizing, signoff's extraction kept Magic's own names for
   the inner nets (well_..., net_...), because net names come from the match against the
   schematic. The benches then stop with "no memory device on gate_a_p". The benches can only read
   a layout that matches the current schematic.

Sign-off run of 62 minutes on 8 cores
   The clean-clone run of commit d4858eb took 451 CPU-minutes. modulator_dc took 1971 to 2386 s a
   corner and overload 1099 to 1346 s, about 8.5 s of CPU a period at typ, of which 91 % was spent
   evaluating the transistors (about 4 Newton iterations a time point, 180 of the 223 time points a
   period at the clock edges). The clock generator holds about 170 of the modulator's 580 transistors.
   comparator_timing (470 to 585 s) and quantizer_dc (64 s a sample) had a print step of 50 ps and
   0.1 ns, which also capped the internal step. The changes, each checked at typ:

   * comparator_timing and quantizer_dc cap the step at 0.25 ns and 0.5 ns. comparator_timing read
     0.4787 ns of margin, 0.0167 %/ns of drift and 0.474 % of kickback, against 0.478 ns, 0.0195 %/ns
     and 0.481 % before; the thresholds and the input hold of quantizer_dc did not move.
   * A looser reltol was tried and set aside. At 2e-3, on the netlists of commit d4858eb,
     modulator_dc at typ read +0.8125 %FS against +0.8250 %FS in 1523 s instead of 1971 s, and
     int1_leak read 0.332 % against 0.342 % at typ and 0.969 % against 0.948 % at slow_hot. But with
     integrator1 extracted the power run stopped on a time step at 111 ns (node iref) at typ, and
     memory_settling read 2.71 % at slow_cold against 0.096 % at 1e-3. At 4e-3 modulator_dc
     stopped at 1.28 us (node iref). The benches stay at 1e-3.
   * overload holds +0.5 FS for 45 periods, 1.2 FS for 30 and +0.5 FS for 30 (was 60, 40, 40). The
     second state reaches the cells' clip near 4 D after about 16 periods, and 30 periods of
     recovery are half as long again as the 20-period limit. At typ, on the extracted integrator1,
     it read 8 periods, as the 140-period run did on the schematic.

   The extracted integrator1 has 166 transistors against the schematic's 50 multi-finger devices,
   and the benches that hold it took about 30 % longer at typ (int1_leak 239 s against 183 s,
   power 479 s against 364 s, with other runs sharing the machine). Open: the clean-clone sign-off
   of commit 91cc0a6, with integrator1 extracted, took 64 minutes on 8 cores (475 CPU-minutes), and
   modulator_dc alone took 2300 to 2824 s a corner. A leaner clock generator (the third attempt has
   116 transistors) is the largest cut left in the circuit.

int1_offset fitted the bias start-up
   With the 1 pF reference pin, integrator1's cells reach their current about 14 periods after the
   supply ramp, and the bench fitted its offset from period 8. The fit now starts at period 16 over
   20 periods of a 36-period Thue-Morse pattern. At typ with no mismatch it reads -1.30 %FS with a
   fitted leak of -0.64 % (extracted integrator1, netlists of commit c7a3b3e at reltol 1e-3), so the systematic offset alone
   misses the ±0.2 %FS row.

memory_settling read the two copies' start-up
   The bench compares integrator1's cell a after 10 ns of tracking with a second copy that tracks for
   60 ns, and took both held values from the first copy's state before the step. With integrator1
   extracted, at slow_cold, it read 2.71 %, 0.096 %, 1.29 %, 0.89 % and 0.67 % at reltol 2e-3, 1e-3,
   5e-4, 2e-4 and 1e-4, because the two copies leave the start-up up to 0.7 uA apart, by an amount
   that moves with the solver's tolerance. Each copy's step is now taken from its own held value
   before the step. That reads 1.00 %, 1.08 % and 1.06 % at 2e-3, 1e-3 and 5e-4 (exploration runs on
   the netlists of commit c7a3b3e), so the figure no longer rests on the solver, and the row at
   slow_cold is missed by a wide margin on the extracted integrator1. The schematic figures of earlier
   runs (0.33 % at slow_cold in the run of commit d4858eb) were read the old way.

memory_settling steps inside the rail's start-up
   Open. The bench steps the input in period 16. At slow_cold the boosted rail takes about 21 periods
   to settle (clock_phases), so the figure rests on the rail's start-up as much as on the cell. Two
   clock-generator variants showed it: a 3.04 pF pump read 1.92 % against 1.08 % for the present
   generator. With the step in period 40 (exploration copies of the bench at slow_cold, integrator1
   extracted) the 3.04 pF pump read 0.241 %, the present generator 0.257 %, and the shunt with a
   one-to-one current return of the power attempts 0.037 %; the reference copy's rail fell by
   46 mV during its 60 ns track in both of the last two, so that droop does not explain their
   difference, and what does was not found. The bench still steps in period 16, because the model
   takes its settling term from the same deck and the model rows were not run with a later step.

Overload baseline held the start-up
   The overload bench judged the limit cycle before the overload from period 20, but with the 1 pF
   reference pin the loop rings out of its start-up until about period 25 (u1 at -1.8 D in period 20
   at fast_cold). With integrator1 extracted the baseline then read -1.76 D to 2.39 D at fast_cold and
   -1.22 D to 2.85 D at slow_hot, outside the bound, and the post refused the count. From period 25
   the same runs read -0.03 D to 1.87 D and -0.83 D to 2.11 D, and recover in 7 and 0 periods (typ 8),
   so the baseline now starts there. The slow_cold run stops on a time step at 331 ns with ngspice
   naming node clk, as the whole-loop runs of the first integrators did.
