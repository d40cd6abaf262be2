"""Behavioural model of the ullsi loop, in loop units (one unit of integrator1 is D = 25 uA)."""
import bisect
import copy
import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ec, measure

CLOCK_HZ = 40.96e6
BAND_HZ = 320e3
OSR = 64
SAMPLES = 65536
SIGNAL_BIN = 81
DC_PERIODS = 245
DC_WINDOW = 200
THRESHOLDS = 7
MSB = 3

SECTIONS = {
    "integrator1": ("pole", "input_gain", "dac_gain", "offset", "settling_error", "settling_current",
                    "bias_current", "unit", "clip", "noise"),
    "integrator2": ("pole", "alpha", "beta", "settling_error", "settling_current", "bias_current",
                    "unit", "clip", "noise"),
    "quantizer": ("thresholds",),
    "dac": ("noise_integrator1", "noise_integrator2"),
}
TOP = ("corner", *SECTIONS, "noise_temp")
POSITIVE = ("settling_current", "bias_current", "unit", "clip")
NOT_NEGATIVE = ("noise", "noise_integrator1", "noise_integrator2")


class Record(NamedTuple):
    code: np.ndarray
    d: np.ndarray
    u1: np.ndarray
    u2: np.ndarray
    estimate: bool


def ideal_parameters():
    return {
        "corner": "ideal",
        "integrator1": {"pole": 1.0, "input_gain": 1.0, "dac_gain": 1.0, "offset": 0.0,
                        "settling_error": 0.0, "settling_current": 80e-6, "bias_current": 100e-6,
                        "unit": 25e-6, "clip": 4.0, "noise": 0.0},
        "integrator2": {"pole": 1.0, "alpha": 0.5, "beta": 1.0,
                        "settling_error": 0.0, "settling_current": 40e-6, "bias_current": 50e-6,
                        "unit": 12.5e-6, "clip": 4.0, "noise": 0.0},
        "quantizer": {"thresholds": [-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5]},
        "dac": {"noise_integrator1": 0.0, "noise_integrator2": 0.0},
        "noise_temp": 125.0,
    }


def _number(value, name):
    # bool is an int in Python, and JSON reads NaN and Infinity without complaint
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _keys(data, expected, name):
    if not isinstance(data, dict):
        raise ValueError(f"{name} must be a mapping")
    missing = [k for k in expected if k not in data]
    unknown = [k for k in data if k not in expected]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{name} holds unknown keys {', '.join(unknown)}")


def check_parameters(data):
    """A validated copy of a parameter set, every number a float."""
    _keys(data, TOP, "parameter set")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError("corner must be a name")
    checked = {"corner": data["corner"], "noise_temp": _number(data["noise_temp"], "noise_temp")}

    for section, keys in SECTIONS.items():
        _keys(data[section], keys, section)
        checked[section] = {}
        for key in keys:
            name = f"{section}.{key}"
            if key == "thresholds":
                values = data[section][key]
                if not isinstance(values, list) or len(values) != THRESHOLDS:
                    raise ValueError(f"{name} must be a list of {THRESHOLDS} numbers")
                checked[section][key] = [_number(v, f"{name}[{k}]") for k, v in enumerate(values)]
                continue
            value = _number(data[section][key], name)
            if key in POSITIVE and value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
            if key in NOT_NEGATIVE and value < 0:
                raise ValueError(f"{name} is a variance and cannot be negative, got {value}")
            if key == "settling_error" and not 0 <= value < 1:
                raise ValueError(f"{name} must lie in [0, 1), got {value}")
            checked[section][key] = value
    return checked


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no parameter file {path}")
    with open(path) as f:
        return check_parameters(json.load(f))


def settling_rate(error, bias, reference):
    """k of one side's error exp(-k sqrt(I/J)), from the differential error read with the low side
    at the reference current and the high side at 2J less it (tau goes as 1/gm, gm as sqrt(I))."""
    high = 2 * bias - reference
    if not 0 < reference < bias:
        raise ValueError(f"settling read at {reference:.3g} A, outside 0 to the bias current {bias:.3g} A")

    def excess(k):
        return 0.5 * (math.exp(-k * math.sqrt(reference / bias)) + math.exp(-k * math.sqrt(high / bias))) - error

    low, up = 0.0, 1e3
    for _ in range(200):
        mid = 0.5 * (low + up)
        low, up = (mid, up) if excess(mid) > 0 else (low, mid)
    return 0.5 * (low + up)


def _side_error(rate, current, bias):
    return math.exp(-rate * math.sqrt(current / bias)) if current > 0 else 1.0


def _settled(target, old, cell):
    """State after two transfers that each leave eps of their step.

    eps is the mean of the two sides' errors at their cell currents J -/+ |target| unit. The two
    transfers combine to 2 eps - eps^2, which stays at 1 when both sides are in their clip.
    """
    rate, bias, unit = cell
    if rate is None:
        return target
    swing = abs(target) * unit
    eps = 0.5 * (_side_error(rate, bias - swing, bias) + _side_error(rate, bias + swing, bias))
    return target - eps * (2.0 - eps) * (target - old)


def _cell(section):
    if section["settling_error"] == 0.0:
        return (None, section["bias_current"], section["unit"])
    rate = settling_rate(section["settling_error"], section["bias_current"], section["settling_current"])
    return (rate, section["bias_current"], section["unit"])


def _has_noise(p):
    return any(v > 0 for v in (p["integrator1"]["noise"], p["integrator2"]["noise"],
                               p["dac"]["noise_integrator1"], p["dac"]["noise_integrator2"]))


def simulate(parameters, x, seed=1, noise=True):
    """Codes, decisions and states of len(x) periods from zero states; u[n] is quantized in period n."""
    p = check_parameters(parameters)
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.isfinite(x).all():
        raise ValueError("input must be a finite vector")
    n = len(x)
    one, two = p["integrator1"], p["integrator2"]

    a1, g_in, g, offset, clip1 = one["pole"], one["input_gain"], one["dac_gain"], one["offset"], one["clip"]
    a2, alpha, beta, clip2 = two["pole"], two["alpha"], two["beta"], two["clip"]
    cell1, cell2 = _cell(one), _cell(two)

    # thresholds
    # the count of thresholds exceeded does not depend on their order, so a sorted copy
    # serves it; the DAC decision still comes from t_3 as given
    thresholds = p["quantizer"]["thresholds"]
    ordered = sorted(thresholds)
    t_msb = thresholds[MSB]

    # sampled noise, both transfers of each cell and one DAC sample a period
    estimate = noise and _has_noise(p)
    if estimate:
        variance1 = (2 * one["noise"] + p["dac"]["noise_integrator1"]) / one["unit"] ** 2
        variance2 = (2 * two["noise"] + p["dac"]["noise_integrator2"]) / two["unit"] ** 2
        draws = np.random.default_rng(seed).standard_normal((2, n))
        noise1 = (math.sqrt(variance1) * draws[0]).tolist()
        noise2 = (math.sqrt(variance2) * draws[1]).tolist()
    else:
        noise1 = noise2 = [0.0] * n

    code, decision = [0] * n, [0.0] * n
    state1, state2 = [0.0] * n, [0.0] * n
    u1 = u2 = 0.0
    for k, xk in enumerate(x.tolist()):
        c = bisect.bisect_left(ordered, u2)
        d = 1.0 if u2 > t_msb else -1.0
        code[k], decision[k], state1[k], state2[k] = c, d, u1, u2

        target1 = a1 * u1 + g_in * xk - g * d + offset
        target2 = a2 * u2 + alpha * u1 - beta * d
        new1 = _settled(target1, u1, cell1) + noise1[k]
        new2 = _settled(target2, u2, cell2) + noise2[k]
        u1 = min(max(new1, -clip1), clip1)
        u2 = min(max(new2, -clip2), clip2)

    return Record(np.array(code), np.array(decision), np.array(state1), np.array(state2), estimate)


def corrected(code):
    """Error-corrected output w in units of D."""
    return ec.to_loop_units(ec.correct(code))


def sine(amplitude_ua, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    return amplitude_ua / measure.D_UA * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples)


def sndr_run(parameters, amplitude_ua=10.0, seed=1, noise=True, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """In-band SNDR of w for a coherent sine (bin 81 of 65,536 is 50.6 kHz); 10 uA is -6 dBFS."""
    p = check_parameters(parameters)
    record = simulate(p, sine(amplitude_ua, samples, signal_bin), seed, noise)
    w = corrected(record.code)
    signal_hz = signal_bin * CLOCK_HZ / samples
    clipped = (np.abs(record.u1).max() >= p["integrator1"]["clip"]
               or np.abs(record.u2).max() >= p["integrator2"]["clip"])
    return {
        "sndr_db": float(measure.sndr_db(w, CLOCK_HZ, BAND_HZ, signal_hz=signal_hz)),
        "estimate": record.estimate,
        "noise_temp": p["noise_temp"],
        "peak_u1": float(np.abs(record.u1).max()),
        "peak_u2": float(np.abs(record.u2).max()),
        "clipped": bool(clipped),
    }


def dc_run(parameters, input_ua=10.0, seed=1, noise=True, periods=DC_PERIODS, window=DC_WINDOW):
    """DC input read back as the transistor bench reads it: sinc2 of w over the last periods, over alpha."""
    p = check_parameters(parameters)
    record = simulate(p, np.full(periods, input_ua / measure.D_UA), seed, noise)
    w = corrected(record.code)
    output_ua = measure.sinc2_average(w, window) / ec.ALPHA * measure.D_UA
    return {
        "input_ua": float(input_ua),
        "output_ua": output_ua,
        "error_pct_fs": measure.dc_error_pct_fs(output_ua, input_ua),
        "estimate": record.estimate,
        "noise_temp": p["noise_temp"],
    }


# the keys that carry each error source
SOURCE_KEYS = {
    "noise": [("integrator1", "noise"), ("integrator2", "noise"), ("dac", "noise_integrator1"),
              ("dac", "noise_integrator2")],
    "leak": [("integrator1", "pole"), ("integrator1", "input_gain"), ("integrator1", "dac_gain"),
             ("integrator2", "pole")],
    "scaling": [("integrator2", "alpha"), ("integrator2", "beta")],
    "offset": [("integrator1", "offset")],
    "thresholds": [("quantizer", "thresholds")],
    "settling": [(section, key) for section in ("integrator1", "integrator2")
                 for key in ("settling_error", "settling_current", "bias_current")],
    "clip": [("integrator1", "clip"), ("integrator2", "clip")],
}


def _copy_keys(target, source, keys):
    for section, key in keys:
        target[section][key] = copy.deepcopy(source[section][key])
    return target


def without(parameters, source):
    """The parameter set with one error source set to its ideal value."""
    if source not in SOURCE_KEYS:
        raise ValueError(f"unknown error source {source!r}")
    p = copy.deepcopy(check_parameters(parameters))
    _copy_keys(p, ideal_parameters(), SOURCE_KEYS[source])
    if source == "clip":
        # far outside any state that the loop can reach, so the clip never acts
        p["integrator1"]["clip"] = p["integrator2"]["clip"] = 1e9
    return p


def only(parameters, source):
    """The ideal parameter set with one error source taken from the given set."""
    if source not in SOURCE_KEYS:
        raise ValueError(f"unknown error source {source!r}")
    p = check_parameters(ideal_parameters())
    p["corner"] = check_parameters(parameters)["corner"]
    return _copy_keys(p, check_parameters(parameters), SOURCE_KEYS[source])


def error_shares(parameters, amplitude_ua=10.0, seed=1, samples=SAMPLES):
    """Share of each source in the in-band error power, each added alone to the ideal loop.

    The error power of a run is read relative to its own signal as 10^(-SNDR/10). A source's share
    is what it adds to the ideal loop's quantization error, over the error of the full set.
    Sources interact, so the shares need not add up to one, and the rest is named interaction.
    """
    p = check_parameters(parameters)
    full = sndr_run(p, amplitude_ua, seed, samples=samples)
    total = 10 ** (-full["sndr_db"] / 10)
    quantization = 10 ** (-sndr_run(ideal_parameters(), amplitude_ua, seed, samples=samples)["sndr_db"] / 10)
    shares = {}
    for source in SOURCE_KEYS:
        run = sndr_run(only(p, source), amplitude_ua, seed, samples=samples)
        shares[source] = (10 ** (-run["sndr_db"] / 10) - quantization) / total
    shares["quantization"] = quantization / total
    shares["interaction"] = 1.0 - sum(shares.values())
    return {
        "sndr_db": full["sndr_db"],
        "shares": shares,
        "error_dbc": {k: 10 * math.log10(v * total) if v > 0 else -math.inf for k, v in shares.items()},
        "estimate": full["estimate"],
        "noise_temp": p["noise_temp"],
    }
