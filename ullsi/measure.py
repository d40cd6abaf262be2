"""Measurements on modulator records: sinc2 average, DC error, SNDR, worst corner."""
import numpy as np
from scipy import signal

FULL_SCALE_UA = 20.0
D_UA = 25.0


def sinc2_weights(n=200):
    """Triangular window of n taps, the response of two cascaded n/2-tap averages."""
    if n < 4 or n % 2:
        raise ValueError("sinc2 window needs an even length of at least 4")
    half = np.ones(n // 2)
    taps = np.concatenate(([0.0], np.convolve(half, half)))
    return taps / taps.sum()


def sinc2_average(x, n=200):
    """Weighted mean of the last n samples."""
    x = np.asarray(x, dtype=float)
    if len(x) < n:
        raise ValueError(f"record of {len(x)} samples is shorter than the {n}-sample window")
    return float(np.dot(sinc2_weights(n), x[-n:]))


def dc_error_pct_fs(estimate_ua, applied_ua, full_scale_ua=FULL_SCALE_UA):
    return 100.0 * (estimate_ua - applied_ua) / full_scale_ua


def sndr_db(x, fs, band, signal_hz=None, signal_bins=3):
    """In-band SNDR of a record, Blackman-Harris window, DC bins excluded."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 256:
        raise ValueError("record too short for an SNDR")
    window = signal.windows.blackmanharris(n)
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    freqs = np.fft.rfftfreq(n, 1.0 / fs)
    in_band = (freqs > 0) & (freqs <= band)
    in_band[:signal_bins + 1] = False
    if signal_hz is None:
        peak = int(np.argmax(np.where(in_band, spectrum, 0)))
    else:
        peak = int(round(signal_hz * n / fs))
    lo, hi = max(peak - signal_bins, 0), peak + signal_bins + 1
    power_signal = spectrum[lo:hi].sum()
    mask = in_band.copy()
    mask[lo:hi] = False
    power_noise = spectrum[mask].sum()
    if power_signal <= 0 or power_noise <= 0:
        raise ValueError("no signal or no noise in band")
    return 10 * np.log10(power_signal / power_noise)


def worst(values, sense):
    """Worst (corner, value) of a mapping; sense 'min' (lowest is worst), 'max' or 'abs'."""
    if not values:
        raise ValueError("no values to pick from")
    for corner, v in values.items():
        if v is None or not np.isfinite(v):
            raise ValueError(f"corner {corner} has no figure")
    key = {"min": lambda kv: -kv[1], "max": lambda kv: kv[1], "abs": lambda kv: abs(kv[1])}[sense]
    return max(values.items(), key=key)


def sample_levels(time, wave, instants, vdd, margin=0.2):
    """Logic levels of a waveform at given instants; a level within margin*vdd of vdd/2 is an error."""
    v = np.interp(instants, time, wave)
    undecided = np.abs(v - vdd / 2) < margin * vdd
    if undecided.any():
        k = int(np.argmax(undecided))
        raise ValueError(f"undecided logic level {v[k]:.3f} V at {instants[k]:.4g} s")
    return (v > vdd / 2).astype(int)


def recovery_periods(state, start, low, high):
    """Periods from index start until the state stays within [low, high] to the end of the record.

    Returns (periods, recovered). Without recovery, periods is the length observed after start,
    a lower bound.
    """
    state = np.asarray(state, dtype=float)
    if not 0 <= start < len(state):
        raise ValueError("recovery start outside the record")
    outside = (state[start:] < low) | (state[start:] > high)
    if not outside.any():
        return 0, True
    last = int(np.nonzero(outside)[0][-1])
    if last == len(outside) - 1:
        return len(outside), False
    return last + 1, True


def fit_leak(state, decision):
    """Leak l, input x and DAC gain g fitted from u[n+1] - u[n] = x - g d[n] - l u[n].

    state and decision are aligned: decision[n] acts between state[n] and state[n+1].
    """
    u = np.asarray(state, dtype=float)
    d = np.asarray(decision, dtype=float)
    if u.ndim != 1 or u.shape != d.shape:
        raise ValueError("state and decision must be equal-length sequences")
    if len(u) < 20:
        raise ValueError(f"{len(u)} periods are too few for a leak fit")
    if not (np.isfinite(u).all() and np.isfinite(d).all()):
        raise ValueError("state or decision holds a value that is not finite")
    if np.ptp(d[:-1]) == 0:
        raise ValueError("the decision never changes, so the DAC gain cannot be told from the input")
    step = u[1:] - u[:-1]
    basis = np.column_stack([np.ones(len(step)), -d[:-1], -u[:-1]])
    (x, g, leak), _, rank, _ = np.linalg.lstsq(basis, step, rcond=None)
    if rank < 3:
        raise ValueError("the leak fit is singular")
    return float(leak), float(x), float(g)


def falling_edges(time, wave, level):
    """Times where a waveform falls through level, interpolated between samples."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(wave, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise ValueError("time and waveform must be equal-length records")
    k = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
