"""Reference LMS tests"""

import numpy as np
import pytest

from coast.lms import CodeSteps, hardware_lms, sign_regressor_lms
from coast.tx import prbs7
from coast.waveform import WaveformError

# Pre-cursor, main cursor, post-cursors 1 to 5 and one beyond the taps, in volts
CHANNEL = [0.004, 0.110, 0.040, 0.018, 0.009, -0.006, 0.004, 0.002]
MIXED = [0.003, 0.100, 0.030, -0.012, 0.006, 0.010, -0.005, 0.001]
STEPS = CodeSteps()
UNITS = np.array([STEPS.tap1] + [STEPS.taps] * 4)


@pytest.mark.parametrize("cursors", [CHANNEL, MIXED], ids=["channel", "mixed"])
def test_textbook_recovers_taps(cursors):
    weights, trace = sign_regressor_lms(cursors, 20000, 1e-3)
    print("taps mV", np.round(weights * 1e3, 2), "level mV", round(trace[-1, -1] * 1e3, 2))
    assert np.all(np.abs(weights - cursors[2:7]) < 1e-3)
    assert np.all(np.sign(weights) == np.sign(cursors[2:7]))
    assert abs(trace[-1, -1] - cursors[1]) < 1e-3
    assert trace.shape[1] == 6


def test_textbook_given_level():
    weights, trace = sign_regressor_lms(CHANNEL, prbs7(20000), 1e-3, level=0.110)
    assert np.all(trace[:, -1] == 0.110)
    assert np.all(np.abs(weights - CHANNEL[2:7]) < 1e-3)


def test_textbook_bad_input():
    with pytest.raises(WaveformError):
        sign_regressor_lms(CHANNEL, [0, 1, 2] * 100, 1e-3)
    with pytest.raises(WaveformError):
        sign_regressor_lms(CHANNEL, 5, 1e-3)
    with pytest.raises(WaveformError):
        sign_regressor_lms(CHANNEL, 1000, 1e-3, main_index=8)


# Hardware sign-sign LMS on codes

@pytest.mark.parametrize("cursors", [CHANNEL, MIXED], ids=["channel", "mixed"])
def test_hardware_recovers_taps(cursors):
    result = hardware_lms(cursors, 100000)
    print("codes", result.tap_codes, "level code", result.level_code,
          "taps mV", np.round(result.weights * 1e3, 1))
    assert np.all(np.abs(result.weights - cursors[2:7]) <= UNITS + 1e-12)
    assert abs(result.level - cursors[1]) <= STEPS.level + 1e-12
    assert np.allclose(result.weights, result.tap_codes * UNITS)
    assert result.trace.shape[1] == 6 and abs(len(result.trace) - 100000 // 16) <= 1
    assert np.array_equal(result.trace[-1], np.append(result.tap_codes, result.level_code))


def test_hardware_tap_signs():
    channel = hardware_lms(CHANNEL, 100000).tap_codes
    mixed = hardware_lms(MIXED, 100000).tap_codes
    assert channel[3] < 0 and channel[1] > 0
    assert mixed[1] < 0 and mixed[3] > 0 and mixed[4] < 0


def test_hardware_saturates():
    strong = hardware_lms([0.180, 0.170, 0.040, 0.005], 100000)
    assert strong.tap_codes[0] == 63 and strong.tap_codes[1] == 15
    negative = hardware_lms([0.110, -0.030, 0.010], 100000)
    assert negative.tap_codes[0] == 0
    assert abs(negative.weights[1] - 0.010) <= STEPS.taps


def test_hardware_other_steps():
    steps = CodeSteps(tap1=1.2e-3, taps=1.5e-3, level=2.0e-3)
    result = hardware_lms(CHANNEL, 100000, steps=steps)
    fine = np.array([1.2e-3] + [1.5e-3] * 4)
    print("fine codes", result.tap_codes, result.level_code)
    assert np.all(np.abs(result.weights - CHANNEL[2:7]) <= fine + 1e-12)
    assert abs(result.level - CHANNEL[1]) <= 2.0e-3 + 1e-12


def test_hardware_fixed_dither():
    # Hold s(k) at +1 over the whole run, so that dLev settles Δ below the main cursor
    result = hardware_lms([0.110], 20000, dither=0.024, dither_words=10000)
    print("level with dither held", result.level_code)
    assert result.level_code in (28, 29)
    plain = hardware_lms([0.110], 20000)
    assert plain.level_code in (36, 37)


def test_hardware_deterministic():
    first = hardware_lms(CHANNEL, 20000, noise=1e-3, seed=3)
    second = hardware_lms(CHANNEL, 20000, noise=1e-3, seed=3)
    assert np.array_equal(first.trace, second.trace)


def test_hardware_initial_codes():
    result = hardware_lms(CHANNEL, 16 * 4, initial=[17, 10, 5, -3, 2, 37], tap_accumulator=1000)
    assert list(result.tap_codes) == [17, 10, 5, -3, 2]


def test_hardware_bad_input():
    with pytest.raises(WaveformError):
        hardware_lms(CHANNEL, np.full(1000, 3))
    with pytest.raises(WaveformError):
        hardware_lms([], 1000)
