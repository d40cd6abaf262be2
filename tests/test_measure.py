import numpy as np
import pytest

from ullsi import measure


def test_sinc2_of_constant_and_ramp():
    assert measure.sinc2_average(np.full(300, 3.25)) == pytest.approx(3.25)
    ramp = np.arange(200, dtype=float)
    # triangle centred on sample 100 of the window
    assert measure.sinc2_average(ramp) == pytest.approx(100.0)


def test_sinc2_weights_are_triangular():
    w = measure.sinc2_weights(200)
    assert w.sum() == pytest.approx(1.0)
    assert w[0] == 0 and np.argmax(w) == 100
    assert w[50] == pytest.approx(w[100] / 2)


def test_sinc2_needs_whole_window():
    with pytest.raises(ValueError):
        measure.sinc2_average(np.ones(150))


def test_dc_error_sign_and_scale():
    assert measure.dc_error_pct_fs(10.2, 10.0) == pytest.approx(1.0)
    assert measure.dc_error_pct_fs(9.8, 10.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("snr_db", [50.0, 62.0])
def test_sndr_of_known_sine(snr_db):
    fs, n, band = 40.96e6, 65536, 320e3
    f = 61 * fs / n
    amplitude = 1.0
    rng = np.random.default_rng(3)
    # white noise whose in-band share gives the wanted SNR
    noise_band = (amplitude ** 2 / 2) / 10 ** (snr_db / 10)
    sigma = np.sqrt(noise_band * (fs / 2) / band)
    x = amplitude * np.sin(2 * np.pi * f * np.arange(n) / fs) + rng.normal(0, sigma, n)
    assert measure.sndr_db(x, fs, band) == pytest.approx(snr_db, abs=0.5)


def test_worst_picks_in_either_order():
    assert measure.worst({"typ": 57.1, "slow_hot": 55.2}, "min") == ("slow_hot", 55.2)
    assert measure.worst({"slow_hot": 55.2, "typ": 57.1}, "min") == ("slow_hot", 55.2)
    assert measure.worst({"typ": 0.3, "fast_cold": -1.4}, "abs") == ("fast_cold", -1.4)
    assert measure.worst({"fast_cold": -1.4, "typ": 0.3}, "max") == ("typ", 0.3)


def test_worst_refuses_missing_figure():
    with pytest.raises(ValueError):
        measure.worst({"typ": 1.0, "slow_cold": float("nan")}, "max")
    with pytest.raises(ValueError):
        measure.worst({}, "max")


def test_levels_reject_undecided():
    t = np.array([0.0, 1.0, 2.0])
    assert list(measure.sample_levels(t, np.array([0.0, 1.2, 1.2]), [1.5, 1.8], 1.2)) == [1, 1]
    with pytest.raises(ValueError):
        measure.sample_levels(t, np.array([0.0, 0.6, 0.6]), [1.5], 1.2)


def test_recovery_counts_to_last_excursion():
    state = [0.5] * 10 + [3.5, 3.0, 2.7, 2.0, 2.8, 1.0] + [0.5] * 10
    assert measure.recovery_periods(state, 10, -1.2, 2.6) == (5, True)
    assert measure.recovery_periods(state, 16, -1.2, 2.6) == (0, True)


def test_recovery_sees_low_side_and_no_return():
    state = [0.0] * 5 + [-1.5, -1.3, 0.0, 0.0]
    assert measure.recovery_periods(state, 5, -1.2, 2.6) == (2, True)
    assert measure.recovery_periods([3.0, 3.0, 3.0], 0, -1.2, 2.6) == (3, False)
