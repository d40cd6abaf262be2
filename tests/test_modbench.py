import numpy as np
import pytest

from ullsi import modbench
from ullsi.netlist import NMOS, Cell, Device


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


INTEGRATOR1 = Cell([Device(name, NMOS, (f"fold_{side}", f"gate_{cell}_{side}", "vss", "vss"))
                    for name, cell, side in (("XMMAp", "a", "p"), ("XMMAn", "a", "n"),
                                             ("XMMBp", "b", "p"), ("XMMBn", "b", "n"))])


def held_vectors(a_states, b_states, cell_current=100e-6, unit=25e-6):
    """Memory currents of integrator1 that hold a's state in phi2 and b's in phi1."""
    t, ap, bp = [], [], []
    half = modbench.PERIOD / 2
    for n, (a, b) in enumerate(zip(a_states, b_states)):
        for start in (n * modbench.PERIOD, n * modbench.PERIOD + half):
            t += [start + 0.5e-9, start + half - 0.5e-9]
        ap += [0.0, 0.0, a, a]
        bp += [b, b, 0.0, 0.0]
    ap, bp = unit * np.array(ap), unit * np.array(bp)
    vectors = {"time": np.array(t)}
    for (cell, side), diff in ((("a", "p"), ap), (("a", "n"), -ap), (("b", "p"), bp), (("b", "n"), -bp)):
        [(probe, _)] = modbench.memory_current(INTEGRATOR1, "xdut.xint1", cell, side)
        vectors[f"i({probe})"] = cell_current + diff
    return vectors


def test_held_state_reads_each_cell_in_its_hold_phase():
    a, b = [0.5, -1.0, 2.0, 0.25], [-0.3, 0.7, 1.5, -2.0]
    v = held_vectors(a, b)
    assert modbench.held_state(v, INTEGRATOR1, "xdut.xint1", "a", 4) == pytest.approx(a)
    assert modbench.held_state(v, INTEGRATOR1, "xdut.xint1", "b", 4) == pytest.approx(b)


def test_cell_current_is_the_mean_of_four_devices():
    v = held_vectors([1.0] * 6, [-1.0] * 6, cell_current=87e-6)
    assert modbench.mean_cell_current(v, INTEGRATOR1, "xdut.xint1", 1) == pytest.approx(87e-6, rel=1e-3)


def test_missing_memory_current_fails():
    v = held_vectors([0.5] * 4, [0.5] * 4)
    del v["i(@n.xdut.xint1.xmmbn.nsg13_lv_nmos[ids])"]
    with pytest.raises(KeyError):
        modbench.held_state(v, INTEGRATOR1, "xdut.xint1", "b", 4)
    with pytest.raises(KeyError):
        modbench.boost_vectors(v)


def test_held_state_sums_swapped_fingers():
    fingers = Cell([Device("X0", NMOS, ("fold_p", "gate_a_p", "vss", "vss")),
                    Device("X1", NMOS, ("vss", "gate_a_p", "fold_p", "vss")),
                    Device("X2", NMOS, ("fold_n", "gate_a_n", "vss", "vss")),
                    Device("X3", NMOS, ("vss", "gate_a_n", "fold_n", "vss"))])
    single = held_vectors([0.5, -1.0, 2.0, 0.25], [0.0] * 4)
    v = {"time": single["time"]}
    for side, name in (("p", "xmmap"), ("n", "xmman")):
        whole = single[f"i(@n.xdut.xint1.{name}.nsg13_lv_nmos[ids])"]
        first, second = (probe for probe, _ in modbench.memory_current(fingers, "xdut.xint1", "a", side))
        v[f"i({first})"] = 0.5 * whole
        v[f"i({second})"] = 0.5 * whole
    assert modbench.held_state(v, fingers, "xdut.xint1", "a", 4) == pytest.approx([0.5, -1.0, 2.0, 0.25])
