"""Datasheet plots from the sign-off's run folders and the model.

usage: python3 doc/plots.py modulator MODULATOR_DC_FOLDER OUT.png
       python3 doc/plots.py model PARAMETERS.json SPECTRUM.png LEVELS.png
       python3 doc/plots.py dnl QUANTIZER_DC_BENCH_FOLDER OUT.png
       python3 doc/plots.py settling MEMORY_SETTLING_FOLDER OUT.png
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import signal

from ullsi import ec, measure, model, modbench
from ullsi.netlist import Cell


def modulator(folder, out):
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


def spectrum_db(w):
    window = signal.windows.blackmanharris(len(w))
    power = np.abs(np.fft.rfft((w - w.mean()) * window)) ** 2
    full_scale = (measure.FULL_SCALE_UA / measure.D_UA * ec.ALPHA * window.sum() / 2) ** 2
    return np.fft.rfftfreq(len(w), 1 / model.CLOCK_HZ), 10 * np.log10(power / full_scale + 1e-30)


def model_plots(parameters, spectrum_out, levels_out):
    p = model.load_parameters(parameters)
    corner = p["corner"]

    # spectrum at -6 dBFS
    record = model.simulate(p, model.sine(10.0))
    freq, db = spectrum_db(model.corrected(record.code))
    sndr = model.sndr_run(p)["sndr_db"]
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.semilogx(freq[1:], db[1:], lw=0.6)
    ax.axvline(model.BAND_HZ, color="k", lw=0.6, ls="--")
    ax.set_xlim(1e3, model.CLOCK_HZ / 2)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Blackman-Harris bins)")
    ax.set_title(f"model at -6 dBFS, {corner} parameters, noise at 125 C (estimate): SNDR {sndr:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(spectrum_out, dpi=90)

    # sndr against input level
    levels = np.arange(-60, 1, 3.0)
    sndr = [model.sndr_run(p, amplitude_ua=measure.FULL_SCALE_UA * 10 ** (level / 20))["sndr_db"]
            for level in levels]
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot(levels, sndr, "o-", ms=3)
    ax.axhline(56, color="k", lw=0.6, ls="--")
    ax.set_xlabel("input level (dBFS, 20 uA full scale)")
    ax.set_ylabel("in-band SNDR (dB)")
    ax.set_title(f"model, {corner} parameters, noise at 125 C (estimate)", fontsize=9)
    ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(levels_out, dpi=90)


THRESHOLD = re.compile(r"^th(\d)_lsb\s*=\s*(\S+)", re.M)


def dnl(folder, out):
    """Steps of the seven thresholds, one line a mismatch sample, from each sample's run log."""
    samples = []
    for log in sorted(Path(folder).glob("*/run.log")):
        found = dict((int(k), float(v)) for k, v in THRESHOLD.findall(log.read_text(errors="replace")))
        if sorted(found) != list(range(7)):
            raise ValueError(f"{log} lacks a threshold")
        thresholds = np.array([found[k] for k in range(7)])
        samples.append((log.parent.name, np.diff(thresholds) - 1))
    samples = [s for s in samples if s[0] != "typ"]
    if len(samples) < 2:
        raise ValueError(f"no mismatch samples under {folder}")
    fig, ax = plt.subplots(figsize=(7, 4))
    for _, steps in samples:
        ax.plot(np.arange(1, 7), steps, lw=0.5, color="C0", alpha=0.6)
    worst = np.array([np.abs(steps).max() for _, steps in samples])
    ax.axhline(0.5, color="k", lw=0.6, ls="--")
    ax.axhline(-0.5, color="k", lw=0.6, ls="--")
    ax.set_xlabel("step between thresholds k-1 and k")
    ax.set_ylabel("DNL (LSB)")
    ax.set_title(f"quantizer DNL, {len(samples)} mismatch samples at typ: worst mean + 3 sigma "
                 f"{worst.mean() + 3 * worst.std(ddof=1):.2f} LSB", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def settling(folder, out):
    folder = Path(folder)
    v = modbench.load(folder / "memory_settling.raw")
    cell = Cell.read(folder / "cells.spice", "integrator1")
    t = v["time"]
    fig, ax = plt.subplots(figsize=(7, 4))
    for path, label in (("xdut", "cell a, 12.6 ns track phase"), ("xref", "reference copy, long track phase")):
        diff = (modbench.side_current(v, cell, path, "a", "p") - modbench.side_current(v, cell, path, "a", "n")) / 2
        ax.plot(1e9 * t, 1e6 * diff, lw=0.8, label=label)
    step = 16 * modbench.PERIOD
    ax.set_xlim(1e9 * (step - modbench.PERIOD), 1e9 * (step + 2.5 * modbench.PERIOD))
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("(Ip - In)/2 of memory a (uA)")
    ax.set_title(f"integrator1 memory current after a 20 uA step and the dac step, {folder.name}", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    kind, arguments = sys.argv[1], sys.argv[2:]
    {"modulator": modulator, "model": model_plots, "dnl": dnl, "settling": settling}[kind](*arguments)
