import json
import math
from pathlib import Path

import numpy as np
import pytest

from ullsi import model

CASES = Path(__file__).parent / "cases"
AMPLITUDE = 0.4
STEP = 0.5


def ideal(**changes):
    p = model.ideal_parameters()
    for path, value in changes.items():
        section, key = path.split("__")
        p[section][key] = value
    return p


def scaled_thresholds(k):
    return [k * t for t in model.ideal_parameters()["quantizer"]["thresholds"]]


def error_power(sndr_db):
    return 10 ** (-sndr_db / 10)


@pytest.fixture(scope="module")
def ideal_sndr():
    return model.sndr_run(model.ideal_parameters())["sndr_db"]


def reference_loop(x, thresholds, alpha=0.5, beta=1.0):
    """The loop equations with ideal blocks, written out apart from the model."""
    u1 = u2 = 0.0
    code, d = np.empty(len(x), dtype=int), np.empty(len(x))
    for n, xn in enumerate(x):
        code[n] = sum(u2 > t for t in thresholds)
        d[n] = 1.0 if u2 > thresholds[3] else -1.0
        u1, u2 = u1 + xn - d[n], u2 + alpha * u1 - beta * d[n]
    return code, d


# parameter files

def test_typical_file_loads():
    p = model.load_parameters(CASES / "model_typical.json")
    assert p["corner"] == "typ"
    assert p["integrator1"]["settling_error"] == 1e-6
    assert p["integrator2"]["unit"] == 12.5e-6
    assert p["quantizer"]["thresholds"][3] == 0.0


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        model.load_parameters(CASES / "model_absent.json")


@pytest.mark.parametrize("name", ["model_missing_key.json", "model_nan.json", "model_short_thresholds.json"])
def test_bad_file_raises(name):
    with pytest.raises(ValueError):
        model.load_parameters(CASES / name)


@pytest.mark.parametrize("section, key, value", [
    ("integrator1", "pole", "1.0"),
    ("integrator1", "noise", -1e-15),
    ("integrator2", "clip", 0.0),
    ("integrator2", "beta", True),
    ("integrator1", "offset", math.inf),
    ("integrator2", "settling_error", 1.0),
    ("dac", "noise_integrator2", None),
])
def test_bad_value_raises(section, key, value):
    p = model.ideal_parameters()
    p[section][key] = value
    with pytest.raises(ValueError):
        model.check_parameters(p)


def test_unknown_and_missing_sections_raise():
    p = model.ideal_parameters()
    p["integrator1"]["gain"] = 1.0
    with pytest.raises(ValueError):
        model.check_parameters(p)
    p = model.ideal_parameters()
    del p["noise_temp"]
    with pytest.raises(ValueError):
        model.check_parameters(p)
    p = model.ideal_parameters()
    p["quantizer"]["thresholds"] = p["quantizer"]["thresholds"] + [2.0]
    with pytest.raises(ValueError):
        model.check_parameters(p)


def test_file_and_dict_agree():
    data = json.loads((CASES / "model_typical.json").read_text())
    x = model.sine(10.0, 4096, 5)
    a = model.simulate(model.load_parameters(CASES / "model_typical.json"), x)
    b = model.simulate(data, x)
    assert np.array_equal(a.code, b.code)


# loop equations

def test_ideal_loop_matches_reference():
    x = model.sine(10.0, 4096, 5)
    thresholds = model.ideal_parameters()["quantizer"]["thresholds"]
    record = model.simulate(model.ideal_parameters(), x)
    code, d = reference_loop(x, thresholds)
    assert np.array_equal(record.code, code)
    assert np.array_equal(record.d, d)
    assert not record.estimate


def test_scaled_thresholds_match_reference():
    x = model.sine(10.0, 4096, 5)
    record = model.simulate(ideal(quantizer__thresholds=scaled_thresholds(2.3)), x)
    code, _ = reference_loop(x, scaled_thresholds(2.3))
    assert np.array_equal(record.code, code)


def test_out_of_order_thresholds_are_kept():
    # t_3 and t_4 swapped: d follows the fourth value as given, and 0 < u2 < 0.5 gives a bubble
    thresholds = [-1.5, -1.0, -0.5, 0.5, 0.0, 1.0, 1.5]
    record = model.simulate(ideal(quantizer__thresholds=thresholds), model.sine(10.0, 4096, 5))
    assert np.array_equal(record.d, np.where(record.u2 > 0.5, 1.0, -1.0))
    assert np.array_equal(record.code, (record.u2[:, None] > np.array(thresholds)).sum(axis=1))
    assert ((record.code >= 4) & (record.d < 0)).any()


def test_settling_first_step():
    p = ideal(integrator1__settling_error=0.01, integrator2__settling_error=0.02)
    record = model.simulate(p, np.full(3, 0.4))

    def eps(error, bias, reference, swing):
        rate = model.settling_rate(error, bias, reference)
        return 0.5 * (math.exp(-rate * math.sqrt((bias - swing) / bias))
                      + math.exp(-rate * math.sqrt((bias + swing) / bias)))

    # period 0 starts from zero, where d = -1
    target1 = 0.4 + 1.0
    eps1 = eps(0.01, 100e-6, 80e-6, target1 * 25e-6)
    target2 = 1.0
    eps2 = eps(0.02, 50e-6, 40e-6, target2 * 12.5e-6)
    assert record.u1[1] == pytest.approx(target1 * (1 - 2 * eps1 + eps1 ** 2), rel=1e-12)
    assert record.u2[1] == pytest.approx(target2 * (1 - 2 * eps2 + eps2 ** 2), rel=1e-12)


def test_settling_rate_reads_back():
    rate = model.settling_rate(0.008, 105e-6, 58e-6)
    sides = math.exp(-rate * math.sqrt(58 / 105)) + math.exp(-rate * math.sqrt(152 / 105))
    assert 0.5 * sides == pytest.approx(0.008, rel=1e-9)
    # the low side settles slowest, so an error at a larger state needs a faster cell
    assert model.settling_rate(0.008, 105e-6, 40e-6) > rate


def test_clip_holds_states():
    p = ideal(integrator2__alpha=-0.5, integrator1__clip=3.0)
    record = model.simulate(p, np.full(200, 0.4))
    assert np.abs(record.u1).max() == 3.0
    assert np.abs(record.u2).max() == 4.0
    free = model.simulate(model.without(p, "clip"), np.full(200, 0.4))
    assert np.abs(free.u2).max() > 100


# sndr

def test_ideal_sndr_is_second_order_textbook(ideal_sndr):
    quantization = STEP ** 2 / 12 * math.pi ** 4 / (5 * model.OSR ** 5)
    textbook = 10 * math.log10((0.5 * AMPLITUDE) ** 2 / 2 / quantization)
    assert textbook == pytest.approx(77.2, abs=0.1)
    assert ideal_sndr == pytest.approx(textbook, abs=1.0)


def test_negative_alpha_breaks_loop(ideal_sndr):
    run = model.sndr_run(ideal(integrator2__alpha=-0.5))
    assert run["clipped"]
    assert run["peak_u1"] == 4.0 and run["peak_u2"] == 4.0
    assert run["sndr_db"] < 20
    assert not model.sndr_run(model.ideal_parameters())["clipped"]


def test_threshold_scale(ideal_sndr):
    # the loop and d are unchanged by a scale about zero, so only the cancellation suffers;
    # the loss settles near 8.5 dB for a large scale, where only the MSB is left
    wide = model.sndr_run(ideal(quantizer__thresholds=scaled_thresholds(2.3)))["sndr_db"]
    assert 5.5 < ideal_sndr - wide < 8.5
    near = model.sndr_run(ideal(quantizer__thresholds=scaled_thresholds(1.03)))["sndr_db"]
    assert ideal_sndr - near < 0.5


def test_small_threshold_errors(ideal_sndr):
    errors = np.array([0.03, -0.03, 0.02, -0.02, 0.03, -0.01, -0.03]) * STEP
    thresholds = (np.array(model.ideal_parameters()["quantizer"]["thresholds"]) + errors).tolist()
    run = model.sndr_run(ideal(quantizer__thresholds=thresholds))
    assert ideal_sndr - run["sndr_db"] < 1.0


# dc

@pytest.mark.parametrize("input_ua", [10.0, -5.0, 0.0])
def test_ideal_dc(input_ua):
    run = model.dc_run(model.ideal_parameters(), input_ua)
    assert abs(run["error_pct_fs"]) < 0.1
    assert run["output_ua"] == pytest.approx(input_ua, abs=0.02)


@pytest.mark.parametrize("pole", [0.99, 1.01])
def test_leak_moves_dc(pole):
    run = model.dc_run(ideal(integrator1__pole=pole), 10.0)
    x = AMPLITUDE / (1 + (1.0 / 0.5) * (1 - pole))
    expected = 100 * (x - AMPLITUDE) / 0.8
    assert abs(expected) == pytest.approx(0.99, abs=0.04)
    assert run["error_pct_fs"] == pytest.approx(expected, abs=0.1)


def test_offset_moves_dc():
    run = model.dc_run(ideal(integrator1__offset=0.004), 10.0)
    assert run["error_pct_fs"] == pytest.approx(0.5, abs=0.1)


# noise

def noise_for(snr_db, shaping=1.0 / model.OSR):
    """Noise in A^2 a transfer whose in-band input-referred power, with the shaping given, sets snr_db."""
    return AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10) / shaping / 2


def test_integrator1_noise_in_band(ideal_sndr):
    expected = error_power(57.0)
    noise = noise_for(57.0) * 25e-6 ** 2
    runs = [model.sndr_run(ideal(integrator1__noise=noise), seed=seed) for seed in (1, 2, 3)]
    assert all(r["estimate"] for r in runs)
    added = np.mean([error_power(r["sndr_db"]) for r in runs]) - error_power(ideal_sndr)
    assert 10 * math.log10(added / expected) == pytest.approx(0.0, abs=1.0)


def test_integrator2_noise_is_shaped(ideal_sndr):
    # referred to the input, the state noise of integrator2 is (1 - z^-1)/alpha times itself
    shaping = math.pi ** 2 / (3 * model.OSR ** 3) / 0.5 ** 2
    expected = error_power(60.0)
    noise = noise_for(60.0, shaping) * 12.5e-6 ** 2
    runs = [model.sndr_run(ideal(integrator2__noise=noise), seed=seed) for seed in (1, 2, 3)]
    added = np.mean([error_power(r["sndr_db"]) for r in runs]) - error_power(ideal_sndr)
    assert 10 * math.log10(added / expected) == pytest.approx(0.0, abs=1.0)


def test_dac_noise_is_one_sample():
    noise = noise_for(60.0) * 25e-6 ** 2
    cell = model.sndr_run(ideal(integrator1__noise=noise))
    dac = model.sndr_run(ideal(dac__noise_integrator1=2 * noise))
    assert dac["sndr_db"] == cell["sndr_db"]
    cell = model.sndr_run(ideal(integrator2__noise=noise))
    dac = model.sndr_run(ideal(dac__noise_integrator2=2 * noise))
    assert dac["sndr_db"] == cell["sndr_db"]


def test_noise_seed():
    p = ideal(integrator1__noise=noise_for(60.0) * 25e-6 ** 2)
    first = model.sndr_run(p, seed=4)
    assert model.sndr_run(p, seed=4)["sndr_db"] == first["sndr_db"]
    assert model.sndr_run(p, seed=5)["sndr_db"] != first["sndr_db"]
    quiet = model.sndr_run(p, seed=4, noise=False)
    assert not quiet["estimate"]
    assert quiet["sndr_db"] > first["sndr_db"] + 10
    assert model.dc_run(p, seed=4)["estimate"]


# error shares

def test_noise_share():
    p = ideal(integrator1__noise=noise_for(57.0) * 25e-6 ** 2)
    result = model.error_shares(p)
    assert result["estimate"]
    assert result["shares"]["noise"] > 0.97
    assert result["error_dbc"]["noise"] == pytest.approx(-57.0, abs=1.0)
    for source in ("leak", "scaling", "offset", "thresholds", "settling", "clip"):
        assert result["shares"][source] == 0.0
    assert sum(result["shares"].values()) == pytest.approx(1.0)


def test_threshold_share(ideal_sndr):
    result = model.error_shares(ideal(quantizer__thresholds=scaled_thresholds(2.3)))
    assert not result["estimate"]
    assert result["shares"]["thresholds"] > 0.7
    assert result["shares"]["noise"] == 0.0
    assert result["error_dbc"]["quantization"] == pytest.approx(-ideal_sndr, abs=1e-9)


def test_unknown_source_raises():
    with pytest.raises(ValueError):
        model.without(model.ideal_parameters(), "jitter")
