"""Whole modulator at +0.5 FS: corrected, sinc2-averaged DC error and the loop's own figures."""
import os
import sys

import numpy as np

from ullsi import blocks, measure, model, modbench

STARTUP = 25
SETTLE = 20
WINDOW = 200
INPUT_UA = 10.0


def main():
    header, netlist, workdir, vdd = modbench.env_paths()
    periods = STARTUP + SETTLE + WINDOW
    saves = [f"v({n})" for n in modbench.THERM] + ["v(inp)", "v(inn)"]
    saves += [f"v(xdut.{n})" for n in modbench.BOOSTED] + modbench.PROBES
    integrators = modbench.integrators(netlist)
    saves += modbench.memory_saves(integrators)
    cpu = modbench.simulate(
        workdir, "modulator_dc", title="ullsi at +0.5 FS", includes=modbench.includes(header, netlist),
        input_points=modbench.input_steps([INPUT_UA], [periods]), periods=periods, saves=saves,
        raw="modulator_dc.raw")
    v = modbench.load(workdir / "modulator_dc.raw")

    code = modbench.codes(v, vdd, periods)
    estimate = modbench.dc_estimate_ua(code, WINDOW)
    first = STARTUP + SETTLE

    # pins at the phi1 sampling instants, where the gate switch of the tracking cell opens
    sampling = measure.falling_edges(v["time"], v["v(xdut.p1ah)"], vdd / 2)
    sampling = sampling[sampling >= first * modbench.PERIOD] - 0.05e-9
    if len(sampling) < WINDOW - 1:
        raise ValueError(f"only {len(sampling)} phi1 sampling instants in the {WINDOW}-period window")
    excursion = max(np.ptp(np.interp(sampling, v["time"], v[pin])) for pin in ("v(inp)", "v(inn)"))

    boost = max(v[name].max() for name in modbench.boost_vectors(v))

    # the loop's own leak, fitted from the held currents of both cells of integrator1
    decision = np.where(code >= 4, 1.0, -1.0)
    int1 = integrators["xdut.xint1"]
    held_a = modbench.held_state(v, int1, "xdut.xint1", "a", periods)
    held_b = modbench.held_state(v, int1, "xdut.xint1", "b", periods)
    leak_a, _, _ = measure.fit_leak(held_a[first:], decision[first:])
    leak_b, _, _ = measure.fit_leak(held_b[first + 1:], decision[first:-1])

    error = measure.dc_error_pct_fs(estimate, INPUT_UA)
    print(f"estimate_ua = {estimate:.5f}")
    print(f"mean_code = {code[-WINDOW:].mean():.4f}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"loop_leak_pct = {100 * max(abs(leak_a), abs(leak_b)):.4f}")
    print(f"loop_leak_a_pct = {100 * leak_a:.4f}")
    print(f"loop_leak_b_pct = {100 * leak_b:.4f}")
    for cell, current in (("int1", modbench.J1), ("int2", modbench.J2)):
        path = f"xdut.x{cell}"
        mean = modbench.mean_cell_current(v, integrators[path], path, first)
        print(f"cell_current_{cell}_pct = {100 * (mean / current - 1):.3f}")
    print(f"u1_low_d = {held_a[first:].min():.4f}")
    print(f"u1_high_d = {held_a[first:].max():.4f}")
    print(f"pin_excursion_mv = {1e3 * excursion:.3f}")
    print(f"boost_peak_v = {boost:.4f}")
    print(f"cpu_s = {cpu:.1f}")

    # the model from this corner's block benches, without its sampled noise, because the
    # transistor transient above is noiseless
    data, figures = blocks.parameters(workdir, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "unnamed"),
                                      with_noise=False)
    blocks.write(workdir / "parameters.json", data)
    dc = model.dc_run(model.load_parameters(workdir / "parameters.json"), input_ua=INPUT_UA, noise=False)
    print(f"model_error_pct_fs = {dc['error_pct_fs']:.4f}")
    print(f"model_diff_pct_fs = {dc['error_pct_fs'] - error:.4f}")
    print(f"model_pole1 = {figures['pole1']:.5f}")
    print(f"model_offset1_pct_fs = {100 * figures['offset1'] * measure.D_UA / measure.FULL_SCALE_UA:.4f}")
    print(f"model_cpu_s = {figures['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"modulator_dc failed: {err}", file=sys.stderr)
        sys.exit(1)
