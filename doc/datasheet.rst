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
     - fully differential SI integrator, J1 = 100 µA; two memory cells a and b per side share one
       folded-cascode fold node, 600 fF MIM memory capacitors, proportional common-mode feedback
       from the tracking cell to the fold sinks, pins on held fold nodes with a dump branch in φ2,
       output copy at 1/4
   * - integrator2
     - the same at J2 = 50 µA, a tracking in φ2, output copy at 1/2 to the quantizer
   * - qfront
     - flipped followers at the inputs, seven state copies per side at 2/5, threshold sinks from IREF
   * - comparator
     - resistively loaded preamp, StrongARM latch on the fall of φ1, NOR SR latch
   * - dac
     - 50 µA and 25 µA tails steered by therm[3], cascoded, centred on IREF
   * - bias
     - cascoded 10 µA sources and sinks from IREF, no self-biased loop
   * - clockgen
     - non-overlapping and advanced phases from kit standard cells, a charge-pumped rail held by a
       shunt regulator for the boosted phases

Characteristics
---------------

Figures are from the sign-off in the run of .ci/run on commit 56ac4a1, 19 December 2026, on the schematics (transistors, estimated wire
loads, no layout). The table of every row at every corner is in the README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - DC error at +0.5 FS, corrected and sinc2-averaged over 200 periods
     - typ
     - -2.39 %FS (limit ±2 %FS, not met)
   * - Supply power
     - typ, +0.5 FS
     - 2.46 mW
   * - First-integrator leak
     - typ / slow_hot
     - 1.42 % / 4.80 %
   * - Quantizer DNL, mean + 3 sigma of 30 mismatch samples
     - typ
     - 0.22 LSB
   * - Memory-cell error 10 ns after a 20 uA step
     - slow_cold
     - 0.082 %
   * - Boosted phase level
     - all corners
     - 1.47 V to 1.60 V
   * - Comparator decision at 1 % of Delta
     - slow_cold
     - 0.94 ns
   * - DAC current against 25 uA
     - all corners
     - -0.76 % to +0.83 %

.. figure:: plots/modulator_dc_typ.png

   Quantizer codes and the running sinc2 estimate of the corrected output at +0.5 FS (10 uA), typ,
   from the modulator_dc run of that sign-off (made by doc/plots.py from its raw file).
