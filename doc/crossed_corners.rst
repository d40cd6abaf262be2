Crossed corners
===============

The sign-off corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI, with ``make crossed`` (configuration benches/crossed/crossed.toml, runs
of 20 December 2026 on the netlists of commit 19b118d, which the later commits leave unchanged,
with integrator1 extracted from its layout and the other blocks on their schematics).

====================  =======  ======  ===========  =====================
Corner                Devices  Supply  Temperature  Resistors, capacitors
====================  =======  ======  ===========  =====================
ss_high_supply_cold   ss       1.32 V  -40 C        wcs
ff_low_supply_hot     ff       1.08 V  125 C        bcs
tt_passives_wcs       tt       1.2 V   27 C         wcs
tt_passives_bcs       tt       1.2 V   27 C         bcs
====================  =======  ======  ===========  =====================

Results
-------

Integrators (int1_leak), leak limit 1 % and headroom at least 50 mV:

====================  ========  ==============  ==============  ===============
Corner                Leak (%)  Headroom,       Headroom,       Peak state (uA,
                                integrator1     integrator2     80 ideal)
                                (mV)            (mV)
====================  ========  ==============  ==============  ===============
ss_high_supply_cold   0.74      125             136             72.0
ff_low_supply_hot     1.04      -4.7            39              71.8
tt_passives_wcs       0.42      116             129             72.8
tt_passives_bcs       0.64      117             129             72.5
====================  ========  ==============  ==============  ===============

Quantizer (quantizer_dc): no code errors, bubbles or direction errors at any crossing, DNL 0.011 to
0.025 LSB, input excursion 2.5 to 3.2 mV.

Comparator (comparator_timing), decision within 1.5 ns, margin at least 0.2 ns, drift at most
1 %/ns, kickback at most 1 %:

====================  =============  ===========  ============  =============
Corner                Decision (ns)  Margin (ns)  Drift (%/ns)  Kickback (%)
====================  =============  ===========  ============  =============
ss_high_supply_cold   0.51           0.46         0.054         0.49
ff_low_supply_hot     0.54           0.41         0.150         0.58
tt_passives_wcs       0.53           0.48         0.065         0.50
tt_passives_bcs       0.52           0.47         0.011         0.49
====================  =============  ===========  ============  =============

DAC and bias (dac_settling):

====================  ===============  ===============  =================  ==============
Corner                D error (%)      Second output    Switching (ns)     Compliance at
                                       error (%)                           0.55 V (%)
====================  ===============  ===============  =================  ==============
ss_high_supply_cold   +0.05            -0.26            0.47               -0.43
ff_low_supply_hot     +0.28            +1.88            0.46               -1.62
tt_passives_wcs       +0.04            -0.14            0.47               -1.22
tt_passives_bcs       +0.18            +0.98            0.47               -0.37
====================  ===============  ===============  =================  ==============

Clock generator (clock_phases), non-overlap at least 0.3 ns, advance at least 0.3 ns, boosted level
at most 1.65 V:

====================  ===============  ============  ====================
Corner                Non-overlap      Advance (ns)  Boosted level (V)
                      (ns)
====================  ===============  ============  ====================
ss_high_supply_cold   0.72             0.38          1.69
ff_low_supply_hot     0.71             0.28          1.30
tt_passives_wcs       0.74             0.37          1.52
tt_passives_bcs       0.74             0.27          1.57
====================  ===============  ============  ====================

What failed
-----------

Integrator1 leaks 1.04 % at ff, 1.08 V and 125 C, with a device 4.7 mV in triode. This case is kept
as the row int1_leak_low_supply_hot (fast_cold at 1.08 V and 125 C), and the headroom is listed with
the integrator headroom item of the pending list.

The clock generator's advance falls to 0.28 ns at ff, 1.08 V and 125 C (kept as the row
advance_low_supply_hot) and to 0.27 ns with typical devices and bcs passives (listed as pending,
because a process cannot be set on a locked corner). Its RC delay shrinks with the bcs resistors and
capacitors, the same cause as the advance row at fast_cold.

The boosted level of 1.69 V at ss, 1.32 V and -40 C is the existing boost_rail_high_supply row.

The quantizer, the comparator and the dac hold their limits at every crossing. The second dac output
is 1.88 % high at ff, 1.08 V and 125 C. No row bounds it, and the model takes integrator2's beta,
which carries it, from its own block bench at each corner.
