import sys
from pathlib import Path

import numpy as np
import pytest

from ullsi import blocks

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import characteristics  # noqa: E402


def integrator2_record(a2=0.997, alpha=0.46, beta=0.98, offset=0.002, n=40):
    rng = np.random.default_rng(3)
    u1 = rng.uniform(-1.5, 1.5, n)
    d = np.where(rng.random(n) > 0.5, 1.0, -1.0)
    u2 = np.zeros(n)
    for k in range(n - 1):
        u2[k + 1] = a2 * u2[k] + alpha * u1[k] - beta * d[k] + offset
    return u2, u1, d


def test_integrator2_fit_reads_back():
    u2, u1, d = integrator2_record()
    assert blocks.fit_integrator2(u2, u1, d) == pytest.approx((0.997, 0.46, 0.98, 0.002), abs=1e-9)


def test_integrator2_fit_keeps_signs():
    u2, u1, d = integrator2_record(alpha=-0.46, beta=-0.98)
    a2, alpha, beta, _ = blocks.fit_integrator2(u2, u1, d)
    assert alpha == pytest.approx(-0.46) and beta == pytest.approx(-0.98)
    # a decision sequence shifted by a period is another record, and reads other gains
    assert blocks.fit_integrator2(u2, u1, np.roll(d, 1))[2] != pytest.approx(0.98, abs=0.05)


def test_integrator2_fit_refuses_bad_records():
    u2, u1, d = integrator2_record()
    with pytest.raises(ValueError):
        blocks.fit_integrator2(u2[:10], u1[:10], d[:10])
    with pytest.raises(ValueError):
        blocks.fit_integrator2(u2, u1[:-1], d)
    u2[5] = np.nan
    with pytest.raises(ValueError):
        blocks.fit_integrator2(u2, u1, d)


def test_thresholds_referred_to_integrator2():
    # a copy of 2.5 uA a unit of u2 with 0.1 uA of offset
    crossings = [(k - 3) * 1.25e-6 + 0.1e-6 for k in range(7)]
    referred = blocks.refer_thresholds(crossings, 2.5e-6, 0.1e-6)
    assert referred == pytest.approx([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5])
    # a copy twice as strong halves the thresholds
    assert blocks.refer_thresholds(crossings, 5e-6, 0.1e-6)[6] == pytest.approx(0.75)


def test_thresholds_refuse_a_falling_copy():
    with pytest.raises(ValueError):
        blocks.refer_thresholds([0.0] * 7, -2.5e-6, 0.0)
    with pytest.raises(ValueError):
        blocks.refer_thresholds([0.0] * 6, 2.5e-6, 0.0)


def test_deck_body_makes_includes_absolute(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/quantizer.spice\nr1 a 0 1k\n")
    body = blocks.deck_body(deck)
    assert not body.startswith("title")
    assert f".include {Path(blocks.modbench.root()) / 'spice/quantizer.spice'}" in body


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},%,schematic" for r, w, v in records]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_least_and_greatest(tmp_path, order):
    records = [("int1_leak", "typ", 0.56), ("int1_leak", "slow_hot", 1.27), ("int1_leak", "fast_cold", 0.71)]
    write_values(tmp_path / "values.csv", records[::order])
    text = characteristics.table(tmp_path / "values.csv", "a test record")
    block = text[text.index("* - int1_leak"):].splitlines()
    assert block[2].strip() == "- 0.56 (typ)"
    assert block[3].strip() == "- 1.27 (slow_hot)"
    assert block[6].strip() == "- not met"


def test_characteristics_refuse_an_unknown_row(tmp_path):
    write_values(tmp_path / "values.csv", [("unlisted_row", "typ", 1.0)])
    with pytest.raises(KeyError):
        characteristics.table(tmp_path / "values.csv", "a test record")


def test_characteristics_list_rows_without_figures(tmp_path):
    write_values(tmp_path / "values.csv", [("int1_leak", "typ", 0.5)])
    text = characteristics.table(tmp_path / "values.csv", "a test record")
    assert "* - sndr" in text
    assert "not met, no figure in this run" in text
