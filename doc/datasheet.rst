ullsi datasheet
===============

ullsi is a second-order current-mode delta-sigma modulator on IHP SG13G2. A balanced input current
is integrated by two switched-current integrators and quantized by an 8-level current-mode flash,
and only the quantizer MSB is fed back through a single-bit current DAC. The two LSBs are not fed
back; their truncation error is removed by the error-correction filter
w = Hm(z) d + Hl(z) (y - d), with Hm = 1 - z^-1 + 0.5 z^-2 and Hl = (1 - z^-1)^2 at nominal scalings.
The DC input is read as the mean of w over the digital alpha of 1/2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 125 C
   * - Clock
     - 40.96 MHz, 50 % duty
   * - Full-scale input
     - ±20 µA differential (DAC unit D = 25 µA, FS = 0.8 D)
   * - Reference current
     - 10 µA into iref
   * - Output
     - thermometer code therm[6:0], valid from 3 ns after φ1 falls until φ1 falls again

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - integrator1
     - fully differential SI integrator, J1 = 100 µA; two memory cells a and b per side (36 µm by
       1.5 µm, 0.86 pF MIM behind a 0.5 µm by 1.5 µm rppd series resistor) share one fold node, which a
       fold source of 2.32 J and a fold cascode placed from the supply hold; a single sink at 0.2 J
       with a small cross copy of the other side that cancels its output conductance, common-mode
       feedback of gain one from one-eighth copies of the tracking cells, 24 µm by 0.13 µm PMOS pin and
       dump switches, a dump branch in φ2, output copy at 1/4
   * - integrator2
     - the same at J2 = 50 µA, a tracking in φ2, output copy at 1/2 to the quantizer
   * - qfront
     - flipped followers at the inputs with a bleed, seven state copies per side at 1/3, threshold
       sinks from IREF whose ratio is set by length
   * - comparator
     - resistively loaded preamp, StrongARM latch on the fall of φ1, NOR SR latch
   * - dac
     - 50 µA tail of five units that copy the bias cell's IREF reference, 25 µA tail on a local
       replica, cascoded, steered by therm[3]
   * - bias
     - IREF reference of resistor-degenerated units whose gate is ibn_dac, cascoded 10 µA sources
       and sinks, no self-biased loop
   * - clockgen
     - non-overlapping and advanced phases from kit standard cells, a charge-pumped rail held by a
       shunt regulator for the boosted phases; only p1ah and p2ah (the memory-gate switches) are used

Characteristics
---------------

Figures are from the sign-off in the run of .ci/run on a clean clone of commit 91cc0a6, 20 December
2026. Benches that hold integrator1 simulate its extracted netlist, and the other blocks are
schematics with estimated wire loads. The least and greatest figure are over
typ, slow_hot, slow_cold and fast_cold unless a condition is given. The table of every row at every
corner is in the README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Least
     - Greatest
     - Limit
   * - DC error at +0.5 FS, corrected and sinc2-averaged over 200 periods
     - typ
     - -0.30 %FS
     - -0.30 %FS
     - ±2 %FS
   * - DC error at +0.5 FS
     - all corners
     - -1.41 %FS (slow_hot)
     - +0.68 %FS (slow_cold)
     - ±2 %FS
   * - First-integrator leak, int1_leak bench
     - all corners
     - 0.56 %
     - 1.27 % (slow_hot)
     - 1 %, not met
   * - Supply power
     - typ, +0.5 FS
     - 2.496 mW
     - 2.496 mW
     - 2.5 mW
   * - Quantizer DNL, mean + 3 sigma of 30 mismatch samples
     - typ
     - 0.36 LSB
     - 0.36 LSB
     - 0.5 LSB
   * - Memory-cell error after a 20 µA step with the dac step
     - slow_cold
     - 1.08 %
     - 1.08 %
     - 0.1 %, not met
   * - Overload recovery after 1.2 FS
     - typ, slow_hot, fast_cold
     - 0 periods
     - 8 periods
     - 20 periods, no figure at slow_cold (time-step stop)
   * - Least phase margin of the track, common-mode and dump loops
     - all corners
     - 62.2 deg
     - 69.5 deg
     - 60 deg
   * - Noise-limited SNR of integrator1 at -6 dBFS, noise at 125 C (estimate from .noise)
     - all corners
     - 53.7 dB
     - 54.7 dB
     - 57 dB, not met
   * - Boosted phase level in the whole modulator
     - all corners
     - 1.50 V
     - 1.652 V (slow_cold)
     - 1.65 V, not met
   * - Input pin movement at the phi1 sampling instants
     - all corners
     - 4.7 mV
     - 24.1 mV (slow_hot)
     - 20 mV, not met
   * - DAC current against 25 µA
     - all corners
     - -0.46 %
     - +0.29 %
     - ±1 %
   * - DAC current, mean -/+ 3 sigma of 30 mismatch samples
     - typ
     - -0.77 %
     - +0.90 %
     - ±1 %

DC budget
---------

The DC result at +0.5 FS carries the leak of integrator1 one for one, the error of D against IREF
(a 1 % error reads 0.5 %FS), the input offset, and the current that the 1 MOhm source takes from the
pins. The budget and the figures, each with the commit of its run, are:

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Figure
   * - Leak of integrator1 in the loop
     - 0.5 %FS (1 %FS at the leak row)
     - -0.71 % (cell a) and -1.09 % (cell b) at typ, which read about +0.9 %FS; -1.53 % and
       -2.04 % at slow_cold, +1.99 % and -0.38 % at slow_hot, -0.65 % and -0.84 % at fast_cold
       (loop_leak_a_pct and loop_leak_b_pct of modulator_dc, sign-off of commit 91cc0a6)
   * - D against IREF
     - 0.5 %FS
     - +0.10 % at typ, which reads +0.05 %FS; -0.77 to +0.90 % at mean -/+ 3 sigma of mismatch
       (dac_mismatch, commit 9853ff5)
   * - Input offset
     - 0.2 %FS
     - -1.30 %FS at typ with no mismatch (a nominal int1_offset run on the netlists of commit
       c7a3b3e); -2.17 to -0.37 %FS at mean -/+ 3 sigma of mismatch (int1_offset, sign-off of
       commit 91cc0a6)
   * - 1 MOhm source at the pins
     - 0.1 %FS
     - not measured apart; the pins move 4.7 to 24.1 mV at the sampling instants (pin_excursion,
       sign-off of commit 91cc0a6)
   * - sinc2 average over 200 periods
     - 0.05 %FS
     - not measured apart
   * - Total
     - 1.35 %FS (1.85 %FS at the leak row)
     - -0.30 %FS at typ, -1.41 to +0.68 %FS over the corners (modulator_dc, sign-off of commit
       91cc0a6), where a loop leak of about +1 %FS and the offset of about -1.3 %FS largely cancel

D is mirrored once. The dac's 50 µA tail is five copies of the bias cell's IREF reference unit,
an NMOS of 4.24 µm by 2.12 µm over 30 kΩ of rppd, and the reference gate reaches the dac on
ibn_dac. The degeneration brings the units' effective gm/Id to about 2.5, so that the reference
node carries little gate capacitance and settles within about 140 ns of the supply ramp (an exploration
start-up transient of the two cells at typ). The dac makes its tail cascode gate from a replica of the reference, so that the tail drains sit at the reference drain voltage.
The shares of the spread of D are from 100 fixed-seed operating points at typ on the netlists of
commit 9853ff5, each with the kit's mismatch on one group of devices only (an exploration script
that is not kept in the project, so these figures are not repeated by the sign-off):

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Sigma of D
   * - Reference unit transistor (bias cell)
     - 0.34 %
   * - Reference unit resistor
     - 0.06 %
   * - Five tail unit transistors
     - 0.14 %
   * - Five tail unit resistors
     - 0.03 %
   * - Cascodes and the dac's cascode-gate replica
     - 0.04 %
   * - All
     - 0.33 %

The previous bias chain passed D through three mirrors with shares of about 1.0 % (IREF sink
pair), 0.54 % (PMOS source pair) and 0.79 % (dac reference against its tails), 1.48 % sigma over
the 30 samples of dac_mismatch on commit 9f9ba94. With the new chain the same 30 samples give
0.28 %, which meets the row, while the 100-sample figure of 0.33 % puts 3 sigma at about 1.0 %, so
the row has little margin. The transistor of the single reference unit dominates.

.. figure:: plots/modulator_dc_typ.png

   Quantizer codes and the running sinc2 estimate of the corrected output at +0.5 FS (10 µA), typ,
   from the modulator_dc run at typ of the sign-off of commit 91cc0a6, with integrator1 extracted
   (made by doc/plots.py from its raw file).

Layout of integrator1
---------------------

integrator1 is drawn by layout/integrator1.py from the kit's PCells, placed one at a time, with every
device size read from the schematic netlist. The devices stand in two rows about one vertical axis,
with the p side to the left and its mirror image, the n side, to the right. A routing channel runs
between the rows, and every net has its own horizontal Metal3 track there. Each source, drain, gate
and guard ring reaches its track through a Metal2 strap and two vias. The PMOS half of the channel
lies under the PMOS row and the NMOS half over the NMOS row, and a net used in both halves is joined
by a Metal4 jumper at the nearer end of the channel. Every port is labelled on its Metal3 track in the
top cell. p2, p2b, p1a and p2a are not used inside the cell and are short labelled stubs at the left
end of the channel.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, from the left edge to the axis
   * - PMOS, each group in its own NWell and ntap ring
     - supply well (MPCp, MDFp, MFp), fold cascode MCp (well on fold_p), dump cascode MDCp (well on
       dump_p), pin switches SIp and SDp (well on inp), and on the axis the bias well (MBP, MNP, MRD,
       MED, MEM)
   * - NMOS, in one ptap ring
     - MDp, MDSp, MOCp, the memory array, DAp, DBp, SAp, SBp, MKp, and on the axis MXp, MEP, MBN, MRK,
       MND, MER, MES, MEN, MXn
   * - MIM capacitors, under the NMOS ring
     - CDp, CAp, CBp, and CR on the axis

Memory a, memory b and the output copy of a side share one 20-finger array of 4.5 µm by 1.5 µm unit
fingers in one diffusion. Its fingers are paired on shared drains, in the order D AA BB AA BB OO BB AA
BB AA D, so that the centroids of a, b and the copy coincide. The two dummy fingers D have their gate
and both diffusions on vss. The drains of memory a and b are joined on the far side of the array,
away from the gate straps, and so are the drains of the gate switches SA and SB.

The four memory capacitors are 24 µm by 24 µm with the same pitch, the same risers and a capacitor
on either side. The series resistor of each stands in the gap beside its capacitor, on the outer side
for both halves, and the capacitor nets (cap_a_p and the others) lie with the memory gate tracks. The memory gate tracks lie next to the NMOS row, so that their straps are short:
gate_a_p and gate_a_n share one level and gate_b_p and gate_b_n another, with vss between the two
levels, the bias lines above them, and the clock tracks at the far edge of the NMOS half. Each twin
pair of the two sides (fold, high, dump, dump gate, copy, output and input) and each common-mode line
is bounded by supply shield tracks, so that both sides see the same neighbours.

The figures below are from `signoff run` of the integrator1 configuration at commit c12fd8f, 20
December 2026 (DRC, LVS, extraction and int1_leak), and the sign-off of commit 91cc0a6 read the same
figures in both configurations. The int1_leak bench finds the memory fingers by
the nets they join, so it runs on the extracted integrator1. integrator2 and the clock generator are
schematics in both columns; the schematic column is the sign-off run of commit a5510ac.

.. list-table::
   :header-rows: 1

   * - Item
     - Extracted integrator1
     - Schematic
     - Limit
   * - DRC (kit deck), LVS (Magic and netgen)
     - clean
     -
     -
   * - Cell area (bounding box)
     - 36615 µm²
     -
     -
   * - int1_leak at typ
     - 0.56 %
     - 0.34 %
     - 1 %
   * - int1_leak at slow_hot
     - 1.27 %
     - 0.95 %
     - 1 %, not met extracted
   * - int1_leak at slow_cold
     - 0.97 %
     - 0.92 %
     - 1 %
   * - int1_leak at fast_cold
     - 0.71 %
     - 0.32 %
     - 1 %

.. figure:: plots/integrator1_layout.png

   integrator1 at commit dde7dfb: PMOS wells at the top, the routing channel, the NMOS row in its
   ptap ring and the MIM capacitors with their series resistors (made by layout/plot.py from the GDS of
   `make layout`).
