ullsi datasheet
===============

ullsi is a second-order current-mode delta-sigma modulator on IHP SG13G2 for the current-sense
channel of a motor-drive chip. It samples a balanced input current of ±20 µA at 40.96 MHz, and its
band is 320 kHz (OSR 64). Two switched-current integrators and an 8-level current-mode flash
quantizer make the loop, and only the quantizer MSB is fed back through a single-bit current DAC.
The truncation error of the two LSBs is removed by the error-correction logic, ullsi_ec, which
delivers the corrected output w = Hm(z) d + Hl(z) (y - d), with Hm = 1 - z^-1 + 0.5 z^-2 and
Hl = (1 - z^-1)^2 at nominal scalings. The DC input is read as the mean of w over the digital alpha
of 1/2.

.. code-block:: text

               +-----------+  a.u1  +-----------+  u2   +-----------+  therm[6:0]  +----------+
    inp,inn -->|integrator1|------->|integrator2|------>| quantizer |------+------>| ullsi_ec |--> w
     (pins)    +-----------+        +-----------+       | qfront +  |      |       +----------+
                    ^                     ^             | 7x comp. |   therm[3] (MSB)
                    |-D                   |-b.D         +-----------+      |
                    +---------------------+------------------ dac <--------+
    iref --> bias (cascode bias to every block)      clk --> clockgen --> phases

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range and levels
   * - vdd, vss
     - supply
     -
     - 1.08 V to 1.32 V
   * - inp, inn
     - analog input
     - vdd
     - balanced signal currents, ±20 µA full scale, positive when current flows into inp and out of
       inn. Each pin is a fold node of integrator1 that its cascode holds, at 0.83 V at the end of φ1
       and 0.90 V at the end of φ2 at typ (modulator_dc at typ, an exploration run on the netlists
       of commit 19b118d). The benches drive the pins through 1 MΩ and 200 fF.
   * - iref
     - analog input
     - vdd
     - 10 µA into the pin; the benches drive it through 100 MΩ with 1 pF of pad capacitance
   * - clk
     - digital input
     - vdd
     - 40.96 MHz, 50 % duty, full swing; the rising edge starts φ1. The benches drive it through
       50 Ω with 100 ps edges and 0.3 pF of pad capacitance.
   * - therm[6:0]
     - digital output
     - vdd
     - thermometer code, valid from 3 ns after φ1 falls until φ1 falls again; therm[3] is the MSB.
       The benches load each bit with 10 fF.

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

The sign-off corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 125 C, worst-case
passives), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_cold (ff, 1.32 V, -40 C,
best-case passives). The crossed corners that the ranges also allow are reported in the document
Crossed corners.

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
       feedback from one-eighth copies of the tracking cells, 24 µm by 0.13 µm PMOS pin and dump
       switches, a dump branch in φ2, output copy at 1/4
   * - integrator2
     - the same at J2 = 50 µA, tracking in φ2; its output copy to the quantizer is a quarter of its
       memory device (4.5 µm against 18 µm)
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
       shunt regulator for the boosted phases; only p1ah and p2ah (the memory-gate switches) are used.
       The kit rates lv MOS terminal pairs at 1.6 V. The boosted phases exceed that at slow_cold
       (1.652 V in modulator_dc, sign-off of commit 0c72a4f) and the rail at ss, 1.32 V and -40 C
       (1.69 V in clock_phases), and the PMOS of all four level shifters exceed it from drain to source
       on each switching edge, where the low output dips below ground: 1.60 to 1.62 V at fast_cold and
       1.83 to 1.85 V at ss, 1.32 V and -40 C (clock_phases on commit eb6d0e3, the shifter nodes read
       in an exploration copy of its deck).
   * - ullsi_ec
     - error-correction logic in SystemVerilog (rtl/ullsi_ec.sv), placed and routed by the kit's
       stock OpenROAD flow

The quantizer's threshold currents assume a copy of one half from integrator2, so referred to
integrator2's state the thresholds lie 2.2 to 2.6 times further apart than Δ = 0.5 D (the model
bench's threshold fit, below). The loop is unaffected, because the MSB threshold sits at zero, but the
cancellation of the LSB error suffers.

Characteristics
---------------

The table is generated by doc/characteristics.py from the spec/values.csv of the sign-off, and lists
every row of signoff/ullsi.toml and of its locked limits. Its figures are from the sign-off of commit
6d5edaa, the run of .ci/run on a clean clone on 21 December 2026. Every figure below that names no
other run is from the sign-off of commit 0c72a4f on 20 December 2026, whose figures the later run
repeats except power_typ, whose bench window changed in between. The least and greatest figures are over the corners at which a row runs, and for
the rows with 30 mismatch samples they are the mean minus and plus 3 sigma. The last column says
whether the figure comes from the model, from a schematic or from integrator1's extracted layout. A
row marked "not met" stands on the pending list with its reason.

.. include:: characteristics.rst

Behavioural model
-----------------

The model (ullsi/model.py) runs the loop equations once a period in loop units, where x is the
input over D and d = ±1 the DAC state:

.. code-block:: text

    u1[n+1] = a1 u1[n] + g_in x[n] - g d[n] + offset      clipped to ±clip1
    u2[n+1] = a2 u2[n] + alpha u1[n] - beta d[n]          clipped to ±clip2
    c[n]    = number of the seven thresholds t_k that u2[n] exceeds,  d[n] = sign(u2[n] - t_3)
    w       = ullsi_ec's fixed-point correction of c

Each new state also settles short by an error that depends on the cell currents. The error of one
transfer is the mean of the two sides' exp(-k sqrt(I/J)), with I = J -/+ |u| unit, k taken from the
memory_settling figure, and two transfers a period. Each integrator then adds a normal draw of the
sampled thermal noise of its two transfers, and integrator1 that of the DAC, from a fixed seed.

The model bench takes every parameter from block benches that it runs itself at the same corner, on
the same netlists as the sign-off (integrator1 extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
   * - a1, g, offset (with the 1 MΩ pin shunt in it), integrator1's cell current and clip
     - open-loop run of bias, clock generator, dac and both integrators, the msb driven by a
       Thue-Morse pattern and fitted with u1[n+1] = a1 u1 + offset - g d; then 1.2 FS against a
       low msb into the clip
   * - a2, alpha, beta, integrator2's cell current and clip
     - the same run: integrator1's copy ends in fixed drain voltages, where its ratio is read, and
       integrator2 integrates a drive of its own from a fixed seed; alpha is that copy ratio times
       integrator2's input gain
   * - g_in
     - g over the DAC's own current error (dac_settling deck), because the input and the DAC enter
       at the same pins
   * - thresholds t_k
     - quantizer_dc's DC sweep, referred to u2 through the quantizer copy current that the open-loop
       run reads against integrator2's state
   * - settling error of integrator1
     - memory_settling, with the state that its step reaches
   * - noise of each integrator's transfers
     - int1_noise's static-phase .noise deck at 125 C (the default solver), for integrator1 frozen
       in φ1 and for integrator2 frozen in φ2
   * - noise of the two DAC outputs
     - .noise of the dac and bias at 125 C, the white density at 100 MHz over each integrator's
       track bandwidth 1/(4 τ)

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure of the model is an estimate from .noise, and the bench says so in its output. integrator2's
settling has no bench of its own, so its fitted gains carry what it settles short.

The model runs a -6 dBFS (10 µA) sine at 50.6 kHz (bin 81 of 65,536 samples), a 0 dBFS sine (the
clip case), the same sine without noise, and the share of each error source, which is what the
source adds to the ideal loop's quantization error when it alone is present. From the model bench at
each corner in the sign-off of commit 0c72a4f:

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR at -6 dBFS
     - without noise
     - at 0 dBFS
     - noise share
     - a1
     - a2
     - alpha, beta
   * - typ
     - 54.4 dB
     - 69.1 dB
     - 59.0 dB
     - 92 %
     - 1.0063
     - 0.998
     - 0.454, 0.965
   * - slow_hot
     - 54.1 dB
     - 63.1 dB
     - 55.3 dB
     - 75 %
     - 0.9858
     - 0.955
     - 0.439, 0.842
   * - slow_cold
     - 54.8 dB
     - 66.4 dB
     - 56.4 dB
     - 89 %
     - 1.0125
     - 1.024
     - 0.438, 0.919
   * - fast_cold
     - 53.9 dB
     - 68.0 dB
     - 59.8 dB
     - 94 %
     - 1.0056
     - 1.010
     - 0.430, 1.029

The SNDR misses its 56 dB row at every corner, because integrator1's sampled noise alone allows
about 54 dB (the int1_noise row). Without noise the thresholds, integrator1's settling and, at
slow_hot, integrator2's leak of 4.5 % a period set the figure. With ideal blocks and no noise the
model gives 77.2 dB at -6 dBFS (the textbook figure for this loop is 77.2 dB), and with the
thresholds 2.3 times too far apart 70.3 dB (tests/test_model.py).

modulator_dc runs the model's DC case from the same corner's block benches, without its noise,
because the transistor transient is noiseless, and prints the difference in %FS (model_agreement).

.. figure:: plots/model_spectrum.png

   The model's corrected output at -6 dBFS with the parameters of fast_cold, the corner with the
   lowest SNDR, and noise at 125 C (an estimate), 65,536 samples, Blackman-Harris window (made by
   doc/plots.py from the parameter file that the model bench wrote at fast_cold in the sign-off of
   commit 0c72a4f).

.. figure:: plots/model_levels.png

   The model's in-band SNDR against the input level, fast_cold parameters, noise at 125 C (an
   estimate) (made by doc/plots.py from the same parameter file).

Output code and error correction
--------------------------------

The quantizer's code is c, the number of ones in therm[6:0]. In units of Δ/2 the quantizer output
is y = 2c - 7, and the MSB is d = +4 when c ≥ 4, else -4 (±D). ullsi_ec computes

.. code-block:: text

    w[n] = 64 d[n] + m1 d[n-1] + m2 d[n-2] + 64 (e[n] - 2 e[n-1] + e[n-2]),   e = y - d

in units of Δ/2 with six fraction bits, so 64 stands for 1 and the input current is
i_in = 25 µA · mean(w) / 128 at nominal coefficients. Every delay register is cleared by reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Format
   * - clk
     - input
     - 1
     - the modulator's clock; the rising edge samples therm and updates w
   * - rst_n
     - input
     - 1
     - active low, asserted asynchronously and released through a two-flop synchronizer
   * - therm[6:0]
     - input
     - 7
     - the quantizer's thermometer code; the code is the count of ones
   * - m1[7:0], m2[7:0]
     - input
     - 8 each
     - Hm coefficients, signed Q2.6 (-2.0 to +1.984); nominal -64 (-1.0) and +32 (+0.5)
   * - w[12:0]
     - output
     - 13
     - signed, Δ/2 with six fraction bits; ±1408 (22 Δ/2) at nominal coefficients, within ±2048
       for any; w[1:0] are always 0

A therm sample taken at rising clk edge n reaches w after edge n+1. After rst_n rises, the third
rising edge takes the first sample, and w holds 0 until the fourth. The RTL equals the model
(ullsi/ec.py) bit for bit on a 4096-sample record (ec_bench), shows no unknown output bit in or after
reset (ec_reset), and passes the stock flow at 40.96 MHz with a 5 % derate at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries (ec_flow): no routing or antenna violation, a
worst setup slack of 8.47 ns and a worst hold slack of 0.091 ns, on a 178 µm by 178 µm die with 29
flip-flops. The flow constrains therm to change from half a period less 0.5 ns to half a period plus
3.5 ns after the rising edge of clk.

DC budget
---------

The DC result at +0.5 FS carries the leak of integrator1 one for one, the error of D against IREF
(a 1 % error reads 0.5 %FS), the input offset, and the current that the 1 MOhm source takes from the
pins. The budget and the figures, all from the sign-off of commit 0c72a4f unless another run is
named, are:

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Figure
   * - Leak of integrator1 in the loop
     - 0.5 %FS (1 %FS at the leak row)
     - -0.71 % (cell a) and -1.09 % (cell b) at typ, which read about +0.9 %FS; -1.53 % and
       -2.04 % at slow_cold, +1.99 % and -0.38 % at slow_hot, -0.65 % and -0.84 % at fast_cold
       (loop_leak_a_pct and loop_leak_b_pct of modulator_dc)
   * - D against IREF
     - 0.5 %FS
     - +0.10 % at typ, which reads +0.05 %FS; -0.77 to +0.90 % at mean -/+ 3 sigma of mismatch
       (dac_accuracy, dac_mismatch)
   * - Input offset
     - 0.2 %FS
     - -1.30 %FS at typ with no mismatch (the model bench's open-loop fit, and a nominal int1_offset
       run on the netlists of commit c7a3b3e); -2.17 to -0.37 %FS at mean -/+ 3 sigma of mismatch
       (int1_offset)
   * - 1 MOhm source at the pins
     - 0.1 %FS
     - not measured apart; the pins move 4.7 to 24.1 mV at the sampling instants (pin_excursion)
   * - sinc2 average over 200 periods
     - 0.05 %FS
     - not measured apart
   * - Total
     - 1.35 %FS (1.85 %FS at the leak row)
     - -0.30 %FS at typ, -1.41 to +0.68 %FS over the corners (modulator_dc), where a loop leak of
       about +1 %FS and the offset of about -1.3 %FS largely cancel. The model reads -1.03,
       -2.61, -0.56 and -1.58 %FS at typ, slow_hot, slow_cold and fast_cold from its block benches
       (model_agreement)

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

Plots
-----

.. figure:: plots/quantizer_dnl.png

   DNL of the six threshold steps in each of the 30 fixed-seed mismatch samples of quantizer_dc at
   typ (made by doc/plots.py from the sample logs of the sign-off of commit 0c72a4f).

.. figure:: plots/memory_settling.png

   integrator1's memory current after a 20 µA input step with the DAC step at slow_cold, for the
   cell that tracks for 12.6 ns and for the reference copy that tracks for about 60 ns, extracted
   integrator1 (made by doc/plots.py from the memory_settling run at slow_cold of the sign-off of
   commit 0c72a4f).

.. figure:: plots/modulator_dc_typ.png

   Quantizer codes and the running sinc2 estimate of the corrected output at +0.5 FS (10 µA), typ,
   extracted integrator1 (made by doc/plots.py from the modulator_dc run at typ of the sign-off of
   commit 0c72a4f).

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
   ptap ring and the MIM capacitors with their series resistors (made by layout/plot.py from the GDS
   of `make layout`).
