import subprocess

import numpy as np
import pytest

from ullsi import tian

CELL = """* two-stage loop
.subckt loop y x_out vss
g1 a vss y vss 1m
r1 a vss 100k
c1 a vss 1p
g2 vss x_out a vss 1m
r2 x_out vss 10k
c2 x_out vss 0.01p
rload pin vss 10k
xbuf y pin x_out vss tie
.ends loop
.subckt tie y pin x vss
rpin y pin 1m
rx x y 1m
.ends tie
"""


def analytic(f):
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 1e-12)
    z2 = 1 / (1 / 10e3 + 1 / 10e3 + s * 0.01e-12)
    return 1e-3 * 1e-3 * z1 * z2


def test_margin_of_two_pole_ratio():
    f = np.logspace(3, 11, 801)
    margin, crossover = tian.phase_margin(f, analytic(f))
    expected_f = f[np.argmin(np.abs(np.abs(analytic(f)) - 1))]
    assert crossover == pytest.approx(expected_f, rel=0.02)
    assert margin == pytest.approx(180 + np.degrees(np.angle(analytic(crossover))), abs=0.2)
    assert 60 < margin < 90


def test_positive_feedback_has_no_margin():
    f = np.logspace(3, 11, 801)
    margin, _ = tian.phase_margin(f, -analytic(f))
    assert margin < 5


def test_ratio_needs_a_crossing():
    f = np.logspace(3, 11, 801)
    with pytest.raises(ValueError):
        tian.phase_margin(f, analytic(f) / 1e6)
    with pytest.raises(ValueError):
        tian.phase_margin(f, analytic(f) * 1e6 / (1 + f / 1e12))


def test_break_adds_ports_and_cuts_one_pin():
    text, net = tian.break_loop(CELL, "loop", "g1", 2, "tp")
    assert net == "y"
    lines = text.splitlines()
    assert ".subckt loop y x_out vss tp_x tp_y" in lines
    assert "g1 a vss tp_y vss 1m" in lines
    assert "vtp_tie tp_x y 0" in lines
    assert "xbuf y pin x_out vss tie" in lines


def test_break_cuts_every_finger_of_a_device_onto_one_port():
    fingers = CELL.replace("g1 a vss y vss 1m", "g1 a vss y vss 0.5m\ng1b a vss y vss 0.5m")
    text, net = tian.break_loop(fingers, "loop", ["g1", "g1b"], 2, "tp")
    lines = text.splitlines()
    assert net == "y"
    assert "g1 a vss tp_y vss 0.5m" in lines and "g1b a vss tp_y vss 0.5m" in lines
    assert sum(line.startswith("vtp_tie") for line in lines) == 1


def test_break_refuses_fingers_on_different_nets():
    with pytest.raises(tian.BreakError):
        tian.break_loop(CELL, "loop", ["g1", "g2"], 2, "tp")


def test_break_refuses_what_it_cannot_find():
    with pytest.raises(tian.BreakError):
        tian.break_loop(CELL, "loop", "g9", 2, "tp")
    with pytest.raises(tian.BreakError):
        tian.break_loop(CELL, "nothere", "g1", 2, "tp")
    with pytest.raises(tian.BreakError):
        tian.break_loop(CELL, "loop", "r1", 5, "tp")


def test_injections_in_ngspice_give_the_known_loop(tmp_path):
    # the loop is cut at the input of g1; the pin side is the controlling input, x is the net y
    text, _ = tian.break_loop(CELL, "loop", "g1", 2, "tp")
    deck = text + """
xdut y out 0 tp_x tp_y loop
vt tp_y tp_x dc 0 ac 1
it 0 tp_x dc 0 ac 0
.control
set num_threads=1
ac dec 100 1k 100g
alter vt ac = 0
alter it ac = 1
ac dec 100 1k 100g
let vx = ac1.v(tp_x)
let vy = ac1.v(tp_y)
let ip = -ac2.i(vt)
write loop.raw vx vy ip
.endc
.end
"""
    (tmp_path / "loop.sp").write_text("* known loop\n" + deck)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    f, vx, vy, ip = tian.read_injections(tmp_path / "loop.raw")
    ratio = tian.return_ratio(vx, vy, ip)
    assert np.abs(ratio[0]) == pytest.approx(np.abs(analytic(f[0])), rel=0.01)
    margin, crossover = tian.phase_margin(f, ratio)
    expected, expected_f = tian.phase_margin(f, analytic(f))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_f, rel=0.02)
