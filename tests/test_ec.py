import numpy as np
import pytest

from ullsi import ec


def ideal_loop(x, n, a1=1.0, a2=1.0, alpha=0.5, beta=1.0):
    """Loop equations of the modulator with ideal blocks, codes c[n]."""
    u1 = u2 = 0.0
    code = np.empty(n, dtype=int)
    for k in range(n):
        c = int(np.clip(np.floor(u2 / 0.5) + 4, 0, 7))
        d = 1.0 if c >= 4 else -1.0
        code[k] = c
        u1, u2 = a1 * u1 + x - d, a2 * u2 + alpha * u1 - beta * d
    return code


def float_reference(code, m1=-1.0, m2=0.5):
    y = (np.asarray(code) - 3.5) * 0.5
    d = np.where(np.asarray(code) >= 4, 1.0, -1.0)
    e = y - d
    z = lambda v, k: np.concatenate((np.zeros(k), v[:len(v) - k]))
    return d + m1 * z(d, 1) + m2 * z(d, 2) + e - 2 * z(e, 1) + z(e, 2)


def test_fixed_point_matches_filters():
    rng = np.random.default_rng(7)
    code = rng.integers(0, 8, 500)
    assert np.allclose(ec.to_loop_units(ec.correct(code)), float_reference(code))


def test_first_outputs_after_reset():
    w = ec.correct([7, 0, 4])
    # c=7: d=+4, e=+3; c=0: d=-4, e=-3; c=4: d=+4, e=-3
    assert w[0] == 64 * 4 + 64 * 3
    assert w[1] == 64 * -4 - 64 * 4 + 64 * (-3 - 2 * 3)
    assert w[2] == 64 * 4 + 64 * 4 + 32 * 4 + 64 * (-3 + 6 + 3)


@pytest.mark.parametrize("x", [0.4, -0.25, 0.0])
def test_dc_reads_back_through_alpha(x):
    code = ideal_loop(x, 4000)
    w = ec.to_loop_units(ec.correct(code))
    assert abs(w[200:].mean() / ec.ALPHA - x) < 2e-3


def test_lsb_path_sign_matters():
    code = ideal_loop(0.4, 2000)
    good = ec.to_loop_units(ec.correct(code))
    y = (code - 3.5) * 0.5
    d = np.where(code >= 4, 1.0, -1.0)
    flipped = float_reference(code) - 2 * ((y - d) - 2 * np.roll(y - d, 1) + np.roll(y - d, 2))
    assert np.std(np.diff(good[10:])) < np.std(np.diff(flipped[10:]))


def test_rejects_bad_codes():
    with pytest.raises(ValueError):
        ec.correct([0, 8])
    with pytest.raises(ValueError):
        ec.code_from_therm([[1, 1, 2, 0, 0, 0, 0]])
    with pytest.raises(ValueError):
        ec.code_from_therm([[1, 1, 0]])
