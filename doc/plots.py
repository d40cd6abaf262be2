"""Datasheet plots from a modulator_dc run folder.

usage: python3 doc/plots.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ullsi import ec, measure, modbench


def main(folder, out):
    folder = Path(folder)
    v = modbench.load(folder / "modulator_dc.raw")
    vdd = float(np.round(np.max(v["v(therm3)"]), 2))
    periods = int(v["time"][-1] / modbench.PERIOD)
    code = modbench.codes(v, vdd, periods)
    w = ec.to_loop_units(ec.correct(code)) / ec.ALPHA * measure.D_UA

    # running sinc2 estimate once a whole window is in
    n = 200
    taps = measure.sinc2_weights(n)
    running = np.convolve(w, taps[::-1], mode="valid")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.step(np.arange(periods), code, where="post", lw=0.8)
    top.set_ylabel("code c")
    top.set_ylim(-0.5, 7.5)
    bottom.plot(np.arange(n - 1, periods), running, lw=1.2)
    bottom.axhline(10.0, color="k", lw=0.6, ls="--")
    bottom.set_ylabel("sinc2 estimate (uA)")
    bottom.set_xlabel("clock period")
    fig.suptitle(f"ullsi at +0.5 FS, transistors, {folder.name}")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
