"""Leslie-Singh error correction in the fixed point of ullsi_ec.

w = Hm(z) d + Hl(z) (y - d), with Hm = 1 + m1 z^-1 + m2 z^-2 and Hl = (1 - z^-1)^2.
Levels are counted in units of Delta/2, so y = 2c - 7 and d = +-4 (D = 2 Delta).
w carries six fraction bits. Every delay register starts at zero, as after reset.
"""
import numpy as np

FRACTION_BITS = 6
ONE = 1 << FRACTION_BITS
M1_NOMINAL = -ONE
M2_NOMINAL = ONE // 2
W_LIMIT = 22 * ONE
LEVELS = 8
UNITS_PER_D = 4
ALPHA = 0.5


def code_from_therm(therm):
    """Thermometer rows (n, 7) of 0/1 to the count c = 0..7."""
    therm = np.asarray(therm)
    if therm.ndim != 2 or therm.shape[1] != LEVELS - 1:
        raise ValueError(f"thermometer code must be (n, 7), got {therm.shape}")
    if not np.isin(therm, (0, 1)).all():
        raise ValueError("thermometer bits must be 0 or 1")
    return therm.sum(axis=1).astype(int)


def delayed(x, k):
    out = np.zeros_like(x)
    out[k:] = x[:len(x) - k]
    return out


def correct(code, m1=M1_NOMINAL, m2=M2_NOMINAL):
    """Corrected output w (integers, Delta/2 with six fraction bits) from codes c."""
    c = np.asarray(code, dtype=np.int64)
    if c.ndim != 1 or ((c < 0) | (c >= LEVELS)).any():
        raise ValueError("codes must be a vector of integers 0..7")
    y = 2 * c - (LEVELS - 1)
    d = np.where(c >= LEVELS // 2, UNITS_PER_D, -UNITS_PER_D)
    e = y - d

    # msb path
    w = ONE * d + m1 * delayed(d, 1) + m2 * delayed(d, 2)

    # lsb path
    w += ONE * (e - 2 * delayed(e, 1) + delayed(e, 2))
    if (np.abs(w) > W_LIMIT).any():
        raise ValueError("corrected output outside +-22 Delta/2")
    return w


def to_loop_units(w):
    """w in units of D."""
    return np.asarray(w, dtype=float) / ONE / UNITS_PER_D


def msb(code):
    return np.where(np.asarray(code) >= LEVELS // 2, 1, -1)
