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


def loop_record(leak, periods=240, x=0.4, gain=1.0, seed=5):
    """Ideal first-order loop with a leaking integrator and a comparator on its own state."""
    rng = np.random.default_rng(seed)
    u, d = np.zeros(periods), np.zeros(periods)
    for n in range(periods):
        d[n] = 1.0 if u[n] + 0.05 * rng.standard_normal() > 0 else -1.0
        if n + 1 < periods:
            u[n + 1] = (1 - leak) * u[n] + x - gain * d[n]
    return u, d


@pytest.mark.parametrize("leak", [0.005, 0.022])
def test_leak_fit_recovers_the_loop(leak):
    u, d = loop_record(leak)
    fitted, x, gain = measure.fit_leak(u, d)
    assert fitted == pytest.approx(leak, abs=1e-9)
    assert x == pytest.approx(0.4) and gain == pytest.approx(1.0)


def test_leak_fit_ignores_the_sign_of_the_state():
    u, d = loop_record(0.01)
    assert measure.fit_leak(-u, d)[0] == pytest.approx(0.01, abs=1e-9)
    assert measure.fit_leak(u, -d)[0] == pytest.approx(0.01, abs=1e-9)


def test_leak_fit_sees_a_decision_one_period_late():
    u, d = loop_record(0.01)
    late, _, _ = measure.fit_leak(u[1:], d[:-1])
    assert abs(late - 0.01) > 0.005


def test_leak_fit_refuses_bad_records():
    u, d = loop_record(0.01)
    with pytest.raises(ValueError):
        measure.fit_leak(u[:10], d[:10])
    with pytest.raises(ValueError):
        measure.fit_leak(u, np.ones_like(d))
    with pytest.raises(ValueError):
        measure.fit_leak(u, d[:-1])
    bad = u.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        measure.fit_leak(bad, d)


def test_falling_edges_only():
    t = np.arange(9.0)
    v = np.array([0, 1, 1, 0, 0, 1, 1, 0.5, 0])
    assert list(measure.falling_edges(t, v, 0.5)) == pytest.approx([2.5, 7.0])
    assert len(measure.falling_edges(t, 1 - v, 0.9)) == 2
