import subprocess
import sys
from pathlib import Path

import pytest

from ullsi import netlist
from ullsi.netlist import Cell, NetlistError

SCHEMATIC = """\
** sch_path: integrator1.sch
**.subckt integrator1 vdd vss inp inn op on ibn ibp p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah
*.iopin vdd
XMFp fold_p ibp vdd vdd sg13_lv_pmos w=69.6u l=1u ng=24 m=1
XMCp high_p casc_p fold_p fold_p sg13_lv_pmos w=32u l=0.25u ng=2 m=1
XMKp high_p cm_out vss vss sg13_lv_nmos w=60u l=2u ng=2 m=1
XMMAp fold_p gate_a_p vss vss sg13_lv_nmos w=48u l=2u ng=8 m=1
+ as=9.18e-12 ad=9.18e-12
XMMBp fold_p gate_b_p vss vss sg13_lv_nmos w=48u l=2u ng=8 m=1
XRZAp gate_a_p cap_a_p vss rppd w=0.5u l=2u m=1 b=0
XCAp cap_a_p vss cap_cmim w=26u l=26u m=1
XMOp copy_p gate_a_p vss vss sg13_lv_nmos w=12u l=2u ng=2 m=1
XMFn fold_n ibp vdd vdd sg13_lv_pmos w=69.6u l=1u ng=24 m=1
XMKn high_n cm_out vss vss sg13_lv_nmos w=60u l=2u ng=2 m=1
XMMAn fold_n gate_a_n vss vss sg13_lv_nmos w=48u l=2u ng=8 m=1
XMMBn fold_n gate_b_n vss vss sg13_lv_nmos w=48u l=2u ng=8 m=1
**.ends
.end
"""

EXTRACTED = """\
* integrator1, extracted by Magic
.subckt integrator2 vdd vss
X0 fold_p gate_a_p vss vss sg13_lv_nmos w=6u l=2u
.ends
.subckt integrator1 vdd vss inp inn op on ibn ibp p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah
X0 vss gate_a_p fold_p vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X1 fold_p gate_a_p vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X2 vss gate_a_p fold_p vss sg13_lv_nmos w=6u l=2u pre_layout=0
X3 gate_a_p p1ab gate_a_p vss sg13_lv_nmos w=0.25u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos w=6u l=2u pre_layout=0
X5 vss gate_a_p copy_p vss sg13_lv_nmos w=6u l=2u pre_layout=0
X6 vdd ibp fold_p vdd sg13_lv_pmos w=2.9u l=1u pre_layout=0
X7 fold_p ibp vdd vdd sg13_lv_pmos w=2.9u l=1u pre_layout=0
X8 high_p cm_out vss vss sg13_lv_nmos w=30u l=2u pre_layout=0
X9 fold_n gate_a_n vss vss sg13_lv_nmos w=6u l=2u pre_layout=0
X10 vss gate_b_n fold_n vss sg13_lv_nmos w=6u l=2u pre_layout=0
X11 fold_p gate_b_p vss vss sg13_lv_nmos w=6u l=2u pre_layout=0
X12 fold_n ibp vdd vdd sg13_lv_pmos w=2.9u l=1u pre_layout=0
X13 vss cm_out high_n vss sg13_lv_nmos w=30u l=2u pre_layout=0
X14 cap_a_p vss cap_cmim l=19u w=19u
X15 gate_a_p cap_a_p vss rppd w=0.5u l=2u
Cw0 fold_p vss 1.2e-15
.ends
"""


def names(fingers):
    return [(finger.device.name, finger.swapped) for finger in fingers]


def test_schematic_memory_device_and_probe():
    cell = Cell(netlist.subckt(SCHEMATIC, "integrator1"))
    fingers = cell.memory("a", "p")
    assert names(fingers) == [("XMMAp", False)]
    assert fingers[0].current("xdut.xint1") == "@n.xdut.xint1.xmmap.nsg13_lv_nmos[ids]"
    assert netlist.current_expression(fingers, "xi1") == "@n.xi1.xmmap.nsg13_lv_nmos[ids]"
    assert names(cell.copy("p")) == [("XMOp", False)]
    assert [d.name for d in cell.capacitor("cap_a_p")] == ["XCAp"]
    assert cell.capacitor("cap_a_p")[0].probe("xi1") == "c.xi1.xcap.c1"


def test_extracted_fingers_carry_their_orientation():
    cell = Cell(netlist.subckt(EXTRACTED, "integrator1"))
    assert names(cell.memory("a", "p")) == [("X0", True), ("X1", False), ("X2", True)]
    assert names(cell.memory("b", "n")) == [("X10", True)]
    assert names(cell.copy("p")) == [("X5", True)]
    assert names(cell.sinks("n")) == [("X13", True)]
    assert [f.device.name for f in cell.folds("p")] == ["X6", "X7"]
    expression = netlist.current_expression(cell.memory("a", "p"), "xi1")
    assert expression == ("(@n.xi1.x0.nsg13_lv_nmos[ids] + @n.xi1.x1.nsg13_lv_nmos[ids]"
                          " + @n.xi1.x2.nsg13_lv_nmos[ids])")


def test_noise_groups_cover_every_device_once():
    cell = Cell(netlist.subckt(EXTRACTED, "integrator1"))
    groups = cell.noise_groups()
    assert [d.name for d in groups["fold"]] == ["X6", "X7", "X12"]
    assert [d.name for d in groups["sink"]] == ["X8", "X13"]
    assert [d.name for d in groups["memory"]] == ["X0", "X1", "X2", "X11", "X9", "X10"]
    everything = [d.name for members in groups.values() for d in members]
    assert sorted(everything) == sorted(d.name for d in cell.devices)
    noise = {d.name: d.noise("xi1") for d in groups["other"]}
    assert noise["X14"] == "onoise_r.xi1.x14.r1"
    assert noise["X15"] == "onoise_n.xi1.x15.nr1"
    assert noise["Cw0"] is None


def test_cell_without_memory_device_fails():
    text = SCHEMATIC.replace("XMMAp fold_p gate_a_p", "XMMAp fold_p gate_x_p")
    cell = Cell(netlist.subckt(text, "integrator1"))
    with pytest.raises(NetlistError, match="gate_a_p"):
        cell.memory("a", "p")
    assert names(cell.memory("a", "n")) == [("XMMAn", False)]


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.subckt(SCHEMATIC, "integrator2")


def test_missing_capacitor_fails():
    cell = Cell(netlist.subckt(EXTRACTED, "integrator1"))
    with pytest.raises(NetlistError):
        cell.capacitor("cap_b_p")


def test_bench_exits_non_zero_without_memory_device(tmp_path):
    root = Path(__file__).resolve().parent.parent
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED.replace("gate_a_p", "gate_x_p").replace(".subckt integrator2", ".subckt unused"))
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PYTHONPATH": str(root),
           "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(root / "benches" / "memory_settling.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "gate_a_p" in result.stderr
