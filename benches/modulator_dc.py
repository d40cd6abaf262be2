"""Whole modulator at +0.5 FS: corrected, sinc2-averaged DC error, pin excursion, boost level."""
import sys

import numpy as np

from ullsi import measure, modbench

STARTUP = 25
SETTLE = 20
WINDOW = 200
INPUT_UA = 10.0


def main():
    header, netlist, workdir, vdd = modbench.env_paths()
    periods = STARTUP + SETTLE + WINDOW
    saves = [f"v({n})" for n in modbench.THERM] + ["v(inp)", "v(inn)"]
    saves += [f"v(xdut.{n})" for n in modbench.BOOSTED] + modbench.PROBES
    cpu, solver = modbench.simulate(
        workdir, "modulator_dc", title="ullsi at +0.5 FS", includes=modbench.includes(header, netlist),
        input_points=modbench.input_steps([INPUT_UA], [periods]), periods=periods, saves=saves,
        raw="modulator_dc.raw")
    v = modbench.load(workdir / "modulator_dc.raw")

    code = modbench.codes(v, vdd, periods)
    estimate = modbench.dc_estimate_ua(code, WINDOW)
    window = v["time"] >= (STARTUP + SETTLE) * modbench.PERIOD
    excursion = max(np.ptp(v["v(inp)"][window]), np.ptp(v["v(inn)"][window]))
    boost = max(v[f"v(xdut.{n})"].max() for n in modbench.BOOSTED)

    print(f"estimate_ua = {estimate:.5f}")
    print(f"mean_code = {code[-WINDOW:].mean():.4f}")
    print(f"error_pct_fs = {measure.dc_error_pct_fs(estimate, INPUT_UA):.4f}")
    print(f"pin_excursion_mv = {1e3 * excursion:.3f}")
    print(f"boost_peak_v = {boost:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"solver_retries = {solver}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as err:
        print(f"modulator_dc failed: {err}", file=sys.stderr)
        sys.exit(1)
