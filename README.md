# ullsi

ullsi is a current-mode second-order delta-sigma modulator IP on IHP SG13G2 for the current-sense
channel of an industrial motor-drive chip. It samples at 40.96 MHz over a 320 kHz band (OSR 64) from a
±20 µA differential input and runs from 1.08 V to 1.32 V and -40 °C to 125 °C. It is a Leslie-Singh
hybrid: an 8-level current-mode flash quantizer feeds only its MSB back through a single-bit current
DAC, and the truncation error of the two LSBs is removed by a digital error-correction filter. The
loop therefore keeps the linearity of a single-bit DAC while its output carries the error of an
8-level quantizer, shaped to second order.

```
            +-----------+  a.u1  +-----------+  u2   +-----------+  therm[6:0]
 inp,inn -->|integrator1|------->|integrator2|------>| quantizer |----------+--> error correction
  (pins)    +-----------+        +-----------+       | qfront +  |          |
                 ^                     ^              | 7x comp.  |       therm[3] (MSB)
                 |-D                   |-b.D         +-----------+          |
                 +---------------------+------------------ dac <------------+
 iref --> bias (cascode bias distribution to every block)     clk --> clockgen --> phases
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | analog input | signal currents, ±20 µA full scale; each pin is a fold node held by a cascode |
| iref | analog input | 10 µA reference current |
| clk | digital input | 40.96 MHz, 50 % duty, rising edge starts φ1 |
| therm[6:0] | digital output | thermometer code, valid from 3 ns after φ1 falls until φ1 falls again |

The error-correction logic, ullsi_ec, takes therm[6:0] and gives the corrected output w; its ports,
fixed point and latency are in the datasheet (doc/datasheet.rst).

## Results

The table was written by `doc/results.py` from `build/signoff/ullsi/spec/values.csv` of the run of
`.ci/run` on a clean clone of commit 6d5edaa on 21 December 2026 (SIGNOFF OPEN for both
configurations, 102 minutes on 8 cores, 677 CPU-minutes). Benches that hold integrator1 simulate its
extracted netlist, and the other blocks are schematics with estimated wire loads. The model rows
come from the behavioural model, whose parameters the model bench takes from block benches at the
same corner, with noise from .noise at 125 C as an estimate. The limits are in
`signoff/ullsi.limits.toml` and `signoff/ullsi.toml`. A row that misses its limit is listed in
`signoff/pending` with its reason, and CI prints that list.

| Row | Unit | typ | slow_hot | slow_cold | fast_cold | Mismatch | Netlist |
|---|---|---|---|---|---|---|---|
| dc_typ | %FS | -0.3 |  |  |  |  | integrator1 extracted, the rest schematic |
| dc | %FS | -0.3 | -1.413 | 0.675 | -1.2 |  | integrator1 extracted, the rest schematic |
| model_agreement | %FS | -0.725 | -1.2 | -1.238 | -0.375 |  | model against transistors, integrator1 extracted, the rest schematic |
| int1_leak | % | 0.5585 | 1.274 | 0.9725 | 0.7104 |  | integrator1 extracted, the rest schematic |
| int1_leak_stretch | % | 0.5585 | 1.274 | 0.9725 | 0.7104 |  | integrator1 extracted, the rest schematic |
| memory_settling | % |  |  | 1.082 |  |  | integrator1 extracted, the rest schematic |
| quantizer_dnl | LSB |  |  |  |  | typ, 3sigma of 30 samples: -0.05114 to 0.3562 | schematic |
| overload_recovery | cycles | 8 | 0 | 9 | 7 |  | integrator1 extracted, the rest schematic |
| sndr | dB | 54.43 | 54.08 | 54.82 | 53.89 |  | model, its parameters from block benches on integrator1 extracted, the rest schematic |
| sndr_stretch | dB | 54.43 | 54.08 | 54.82 | 53.89 |  | model, its parameters from block benches on integrator1 extracted, the rest schematic |
| power_typ | mW | 2.513 |  |  |  |  | integrator1 extracted, the rest schematic |
| loop_stability | deg | 66.21 to 93.79 | 69.46 to 93.35 | 62.21 to 97.36 | 62.79 to 92.38 |  | integrator1 extracted, the rest schematic |
| ec_bitexact | samples | 0 |  |  |  |  | RTL in Icarus |
| ec_samples | samples | 4096 |  |  |  |  | RTL in Icarus |
| ec_reset | bits | 0 |  |  |  |  | RTL in Icarus |
| ec_violations | markers | 0 |  |  |  |  | RTL through the stock flow |
| ec_setup_slack | ns | 8.468 |  |  |  |  | RTL through the stock flow |
| ec_hold_slack | ns | 0.0908 |  |  |  |  | RTL through the stock flow |
| ec_derate | % | 5 |  |  |  |  | RTL through the stock flow |
| int1_noise | dB |  |  |  |  | typ temp=125: 54.2; slow_hot temp=125: 54.74; slow_cold temp=125: 54.74; fast_cold temp=125: 53.66 | integrator1 extracted, the rest schematic |
| sndr_noiseless | dB | 69.14 | 63.05 | 66.35 | 68.02 |  | model, its parameters from block benches on integrator1 extracted, the rest schematic |
| sndr_noiseless_typ | dB | 69.14 |  |  |  |  | model, its parameters from block benches on integrator1 extracted, the rest schematic |
| memory_settling_every_corner | % | 0.8142 | 2.32 | 1.082 | 0.1604 |  | integrator1 extracted, the rest schematic |
| boost_peak | V | 1.581 | 1.567 | 1.652 | 1.504 |  | integrator1 extracted, the rest schematic |
| pin_excursion | mV | 9.591 | 24.15 | 14.92 | 4.721 |  | integrator1 extracted, the rest schematic |
| boost_rail | V | 1.545 | 1.506 | 1.601 | 1.484 |  | schematic |
| boost_rail_high_supply | V |  |  |  |  | slow_cold vdd=1.32: 1.69 | schematic |
| int1_leak_low_supply_hot | % |  |  |  |  | fast_cold temp=125 vdd=1.08: 1.042 | integrator1 extracted, the rest schematic |
| advance_low_supply_hot | ns |  |  |  |  | fast_cold temp=125 vdd=1.08: 0.2831 | schematic |
| nonoverlap | ns | 0.739 | 1.207 | 1.267 | 0.461 |  | schematic |
| advance | ns | 0.3176 | 0.3859 | 0.4089 | 0.2602 |  | schematic |
| quantizer_code | codes | 0 | 0 | 0 | 0 |  | schematic |
| quantizer_bubbles | codes | 0 | 0 | 0 | 0 |  | schematic |
| quantizer_direction | thresholds | 0 | 0 | 0 | 0 |  | schematic |
| quantizer_input_hold | mV | 2.806 | 2.836 | 3.058 | 3.028 |  | schematic |
| comparator_margin | ns | 0.4787 | 0.6685 | 0.5569 | 0.3231 |  | schematic |
| comparator_drift | %/ns | 0.01668 | 0.1846 | 0.05252 | 0.01686 |  | schematic |
| comparator_decision | ns |  |  | 1.015 |  |  | schematic |
| comparator_kickback | % | 0.4741 | 0.4576 | 0.4758 | 0.6312 |  | schematic |
| dac_accuracy | % | 0.1049 | -0.4593 | -0.3059 | 0.2854 |  | schematic |
| dac_mismatch | % |  |  |  |  | typ, 3sigma of 30 samples: -0.7683 to 0.9042 | schematic |
| int1_offset | %FS |  |  |  |  | typ, 3sigma of 30 samples: -2.174 to -0.3714 | integrator1 extracted, the rest schematic |
| dac_switching | ns | 0.4693 | 0.5242 | 0.5243 | 0.4624 |  | schematic |

The power bench averages periods 60 to 100 of a 2.6 us run at +0.5 FS, once the supply current has
settled. Every other figure of the table is the same as in the run of commit 0c72a4f, the last run
before that window.

A blank cell is a corner that the row does not name. int1_noise runs at 125 C at every corner. The
two rows at fast_cold with 1.08 V and 125 C keep cases of the crossed corners
(doc/crossed_corners.rst). The longest bench is modulator_dc at slow_cold: in the run of commit 0c72a4f, 1930 s of CPU for the
whole loop and 504 s for the model's block benches, on one thread. The three planted faults
(a swapped comparator pair, a dac whose second tail copies the first, and a wrong sign on the
second tap of Hm) are each caught.

integrator1 is drawn (layout/integrator1.py), DRC and LVS clean, and every bench that holds it
simulates its extracted netlist: the models configuration carries its layout, and the Netlist column
says "integrator1 extracted, the rest schematic" for those rows. Its own configuration,
signoff/integrator1.toml, adds DRC, LVS, extraction and the int1_leak row on integrator1 alone. The
other blocks are schematics with estimated wire loads (spice/wireload.spice, without the phase wiring
along integrator1, which its extraction carries). The error correction, ullsi_ec, is SystemVerilog,
checked in Icarus against the model and placed and routed by the kit's stock OpenROAD flow.

![codes and sinc2 estimate at +0.5 FS, typ](doc/plots/modulator_dc_typ.png)

## Use

Two commands, each of which installs the Python packages it needs on a fresh machine:

    make          # netlists the schematics, draws integrator1 and runs the modulator at +0.5 FS at typ
    make test     # unit tests and the whole sign-off of every configuration in signoff/

Further targets, outside CI:

    make crossed  # the short block benches at the crossed corners
    make layout   # draws integrator1 into build/layout/ with KLayout

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice, xschem, KLayout, Icarus Verilog, Yosys, OpenROAD with
its stock flow (under `$FLOW_HOME`) and `signoff` must be on the machine. `signoff` is the project's
sign-off tool and is needed for `make` and `make test`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending
list, `signoff/pending`, which CI prints. The datasheet plots need matplotlib
(`pip install -e '.[plot]'`).

## Layout of the repository

| Path | Contents |
|---|---|
| layout/ | the integrator1 layout script (KLayout, IHP PCells) and its plot |
| xschem/ | leaf cells (integrator1, integrator2, qfront, comparator, dac, bias, clockgen); the two integrators are written by `integrators.py` |
| spice/ | the quantizer and the whole modulator, and the estimated wire loads |
| rtl/ | the error-correction logic, ullsi_ec (SystemVerilog) |
| flow/ | settings of the stock OpenROAD flow for ullsi_ec |
| benches/ | ngspice decks and command benches, the model bench, the error-correction testbenches (`ec/`); `crossed/` holds the crossed-corner configuration of `make crossed` |
| ullsi/ | error-correction model, behavioural model of the loop, the block benches that give it its parameters, and measurement code (Python) |
| tests/ | unit tests, generated test inputs (`cases/`) and the planted faults (`faults/`) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the crossed-corner results and the scripts that make their tables and plots |
