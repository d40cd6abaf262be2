import numpy as np
import pytest

from ullsi import modbench


def therm_waves(code, vdd=1.2, change=15e-9):
    """Thermometer lines that take each period's code 'change' after the period starts."""
    t = [0.0]
    for n in range(len(code)):
        t += [n * modbench.PERIOD + change, n * modbench.PERIOD + change + 0.1e-9]
    t.append(len(code) * modbench.PERIOD)
    t = np.array(t)
    vectors = {"time": t}
    for k in range(7):
        level = [0.0]
        previous = 0.0
        for c in code:
            new = vdd if c > k else 0.0
            level += [previous, new]
            previous = new
        level.append(previous)
        vectors[f"v(therm{k})"] = np.array(level)
    return vectors


def test_codes_read_in_their_own_period():
    code = [4, 5, 3, 7, 0, 6, 2, 4]
    v = therm_waves(code)
    assert list(modbench.codes(v, 1.2, len(code))) == code


def test_codes_refuse_short_run():
    v = therm_waves([4, 4, 4])
    with pytest.raises(ValueError):
        modbench.codes(v, 1.2, 5)


def test_dc_estimate_of_ideal_loop():
    from tests.test_ec import ideal_loop
    code = ideal_loop(0.4, 220)
    assert modbench.dc_estimate_ua(code) == pytest.approx(10.0, abs=0.1)


def test_input_steps_hold_levels():
    points = modbench.input_steps([10.0, 24.0, 10.0], [60, 40, 40])
    t = np.array([p[0] for p in points])
    i = np.array([p[1] for p in points])
    assert np.interp(30 * modbench.PERIOD, t, i) == pytest.approx(10e-6)
    assert np.interp(80 * modbench.PERIOD, t, i) == pytest.approx(24e-6)
    assert np.interp(120 * modbench.PERIOD, t, i) == pytest.approx(10e-6)
