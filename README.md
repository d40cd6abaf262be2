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

The table is written by `doc/results.py` from `build/signoff/ullsi/spec/values.csv` of the sign-off
in the run of `.ci/run` named below, on the schematics of every block (transistors with estimated
wire loads; no layout is drawn yet). A row that misses its limit is listed in `signoff/pending` with
its reason, and CI prints that list.

RESULTS_TABLE

Rows printed without a figure at a corner did not run there (a row limited to fewer corners) or gave
no figure (see `signoff/pending`). The integrator1 configuration runs int1_leak again on integrator1
alone and is open only because no layout exists yet.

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
| xschem/ | leaf cells (integrator1, integrator2, qfront, comparator, dac, bias, clockgen); the two integrators are written by `integrators.py` |
| spice/ | the quantizer and the whole modulator, and the estimated wire loads |
| benches/ | ngspice decks and the command benches; `crossed/` holds the crossed-corner configuration of `make crossed` |
| ullsi/ | error-correction model and measurement code (Python): raw files, sinc2, SNDR, the leak fit, Tian's loop gain |
| tests/ | unit tests of the measurement code, and `faults/`, the planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
