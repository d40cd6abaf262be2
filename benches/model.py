"""Behavioural model at one corner, with its parameters from the block benches run here."""
import os
import sys

from ullsi import blocks, model, modbench

FIGURES = ["pole1", "dac_gain1", "offset1", "pole2", "input_gain2", "copy1_slope", "alpha", "beta", "offset2", "copy_slope",
           "copy_intercept", "current1", "current2", "clip1", "clip2", "dac_ua", "settling_error",
           "settling_state_ua", "noise1_a2", "noise2_a2", "dac_noise1_a2", "dac_noise2_a2", "tau1_ns", "tau2_ns"]


def main():
    header, netlist, workdir, vdd = modbench.env_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    data, figures = blocks.parameters(workdir, header, netlist, vdd, corner)
    path = workdir / "parameters.json"
    blocks.write(path, data)
    parameters = model.load_parameters(path)

    print("* model figures that hold noise are estimates: sampled thermal noise from .noise at 125 C")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    for k, threshold in enumerate(parameters["quantizer"]["thresholds"]):
        print(f"threshold{k}_d = {threshold:.5f}")

    shares = model.error_shares(parameters)
    clip = model.sndr_run(parameters, amplitude_ua=20.0)
    quiet = model.sndr_run(parameters, noise=False)
    dc = model.dc_run(parameters)
    if not (shares["estimate"] and clip["estimate"]):
        raise ValueError("the model ran without noise")
    print(f"sndr_db = {shares['sndr_db']:.3f}")
    print(f"sndr_0dbfs_db = {clip['sndr_db']:.3f}")
    print(f"sndr_noiseless_db = {quiet['sndr_db']:.3f}")
    print(f"peak_u1_0dbfs_d = {clip['peak_u1']:.4f}")
    print(f"peak_u2_0dbfs_d = {clip['peak_u2']:.4f}")
    for source, share in shares["shares"].items():
        print(f"share_{source}_pct = {100 * share:.2f}")
    print(f"dc_error_pct_fs = {dc['error_pct_fs']:.4f}")
    print(f"noise_estimate = 1")
    print(f"cpu_s = {figures['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"model failed: {err}", file=sys.stderr)
        sys.exit(1)
