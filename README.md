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

## Results

All figures come from the run of `.ci/run` on a clean clone of commit 56ac4a1 on 19 December 2026
(its `signoff run signoff/ullsi.toml`), on the schematics of every block (transistors; no layout is
drawn yet). A figure that misses its limit is
listed in `signoff/pending` with its reason.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Met |
|---|---|---|---|---|---|---|
| DC error at +0.5 FS (dc_typ, dc), %FS | ±2 | -2.39 | -4.98 | no figure | -1.75 | no |
| first-integrator leak (int1_leak), % | ≤ 1 | 1.42 | 4.80 | 1.42 | 1.04 | no |
| memory settling (memory_settling), % | ≤ 0.1 at slow_cold | | | 0.082 | | yes |
| quantizer DNL, mean + 3σ of 30 samples, LSB | ≤ 0.5 | 0.22 | | | | yes |
| overload recovery, periods | ≤ 20 | 0 | 0 | 38 | 9 | no |
| power, mW | ≤ 2.5 at typ | 2.46 | | | | yes |
| least phase margin (loop_stability), deg | ≥ 60 | 65.4 | no figure | 65.0 | 61.1 | no |
| SNDR at -6 dBFS (model) | ≥ 56 dB | not built | | | | no |
| model agreement | ±0.5 %FS | not built | | | | no |
| boosted phase peak (boost_peak), V | ≤ 1.65 | 1.57 | 1.56 | no figure | 1.50 | no figure at slow_cold |
| input pin excursion, mV | ≤ 20 | 338 | 486 | no figure | 272 | no |
| comparator decision at 1 % of Δ, ns | ≤ 1.5 at slow_cold | | | 0.94 | | yes |
| DAC current against 25 µA, % | ±1 | 0.33 | 0.83 | -0.76 | 0.46 | yes |

At slow_cold the whole-loop transient stops on a time step, so the rows of the modulator bench have
no figure there.

The longest bench is modulator_dc, 1817 s of CPU at fast_cold on one thread, and the whole of
`.ci/run` took 34 minutes on 8 cores.

![codes and sinc2 estimate at +0.5 FS, typ](doc/plots/modulator_dc_typ.png)

## Use

Two commands, each of which installs the Python packages it needs on a fresh machine:

    make          # netlists the schematics and runs the modulator at +0.5 FS at typ
    make test     # unit tests and the whole sign-off of every configuration in signoff/

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice, xschem and `signoff` must be on the machine. `signoff`
is the project's sign-off tool and is needed for `make` and `make test`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the
pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (integrator1, integrator2, qfront, comparator, dac, bias, clockgen) |
| spice/ | the quantizer and the whole modulator, and the estimated wire loads |
| benches/ | ngspice decks and the command benches |
| ullsi/ | error-correction model and measurement code (Python) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
