"""Deterministic eye tests"""

import numpy as np
import pytest

from coast.eye import Effects, best_phase, channel_output, cursors_from_pulse, dfe_eye
from coast.tx import prbs7
from coast.waveform import WaveformError

BITS = np.array(prbs7(254))


# Channel sum and DFE eye

def test_channel_output_known():
    symbols = np.array([1, -1, -1, 1, 1])
    y, first = channel_output([0.01, 0.1, 0.04], 1, symbols)
    assert first == 1
    assert np.allclose(y, [-0.1 + 0.04 - 0.01, -0.1 - 0.04 + 0.01, 0.1 - 0.04 + 0.01])


def test_two_cursor_eye():
    cursors = [0.100, 0.040]
    closed = dfe_eye(cursors, 0, BITS, None).height
    exact = dfe_eye(cursors, 0, BITS, [0.040]).height
    wrong = dfe_eye(cursors, 0, BITS, [-0.040]).height
    print(f"eye without DFE {closed * 1e3:.1f} mV, exact tap {exact * 1e3:.1f} mV, "
          f"wrong sign {wrong * 1e3:.1f} mV")
    assert closed == pytest.approx(0.120)
    assert exact == pytest.approx(0.200)
    assert wrong == pytest.approx(0.040)


def test_residual_eye():
    cursors = [0.010, 0.100, 0.040, 0.015]
    assert dfe_eye(cursors, 1, BITS, [0.040]).height == pytest.approx(0.150)
    assert dfe_eye(cursors, 1, BITS, [0.040, 0.015]).height == pytest.approx(0.180)
    assert dfe_eye(cursors, 1, BITS, [0.040, -0.015]).height == pytest.approx(0.120)


def test_eye_bits_match_samples():
    eye = dfe_eye([0.100, 0.040], 0, BITS, [0.040])
    assert np.allclose(eye.y, 0.2 * eye.bits - 0.1)
    assert np.array_equal(eye.bits, BITS[eye.first:eye.first + len(eye.y)])


def test_eye_bad_input():
    with pytest.raises(WaveformError):
        dfe_eye([0.1, 0.04], 2, BITS, None)
    with pytest.raises(WaveformError):
        dfe_eye([], 0, BITS, None)
    with pytest.raises(WaveformError):
        dfe_eye([0.1, 0.04], 0, BITS * 2, None)
    with pytest.raises(WaveformError):
        dfe_eye([0.1, 0.04], 0, BITS[:2], [0.04, 0.0])


# Transistor effects on the deterministic eye

HALF = Effects(compression=([-1.0, 1.0], [-0.5, 0.5]))


def test_tap1_settling_uses_third_bit():
    eye = dfe_eye([0.100, 0.040], 0, BITS, [0.040], Effects(tap1_settled=0.8))
    symbols = 2.0 * BITS - 1.0
    k = np.arange(eye.first, eye.first + len(eye.y))
    expected = 0.100 * symbols[k] + 0.008 * symbols[k - 1] - 0.008 * symbols[k - 3]
    print(f"tap 1 at 80%: eye {eye.height * 1e3:.1f} mV")
    assert np.allclose(eye.y, expected)
    assert eye.height == pytest.approx(0.168)


def test_compression_before_taps():
    assert dfe_eye([0.100, 0.040], 0, BITS, None, HALF).height == pytest.approx(0.060)
    assert dfe_eye([0.100, 0.040], 0, BITS, [0.020], HALF).height == pytest.approx(0.100)
    assert dfe_eye([0.100, 0.040], 0, BITS, [0.040], HALF).height == pytest.approx(0.060)


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_kickback_and_offset(offset):
    plain = dfe_eye([0.100, 0.040], 0, BITS, [0.040])
    seen = dfe_eye([0.100, 0.040], 0, BITS, [0.040], Effects(kickback=0.25, offset=offset))
    assert seen.height == pytest.approx(0.75 * plain.height)
    assert np.allclose(seen.y, 0.75 * plain.y + offset)


def test_effects_bad_input():
    with pytest.raises(WaveformError, match="compression table covers"):
        dfe_eye([0.100, 0.040], 0, BITS, None, Effects(compression=([-0.1, 0.1], [-0.1, 0.1])))
    with pytest.raises(WaveformError):
        Effects(compression=([0.0, 1.0], [0.0, np.nan]))
    with pytest.raises(WaveformError):
        Effects(compression=([0.0, 1.0], [1.0, 0.0]))
    with pytest.raises(WaveformError):
        Effects(kickback=-0.1)
    with pytest.raises(WaveformError):
        Effects(tap1_settled=-0.1)


# Pulse with a slow tail that ends abruptly: without DFE the best instant is
# 0.1 UI after the peak, with exact post-cursor taps it is the peak

UI = 80e-12
PEAK = 200e-12
TIME = np.arange(0, 1001) * 1e-12
KNOTS = np.array([-40, 0, 40, 80, 88]) * 1e-12
LEVELS = np.array([0.0, 0.100, 0.080, 0.060, 0.0])
PULSE = np.interp(TIME, PEAK + KNOTS, LEVELS)
MIRRORED = np.interp(TIME, PEAK - KNOTS[::-1], LEVELS[::-1])


def post_cursors(cursors, main_index):
    return cursors[main_index + 1:main_index + 6]


def test_cursors_from_pulse():
    cursors, main_index = cursors_from_pulse(TIME, PULSE, UI, PEAK)
    assert main_index == 2
    assert np.allclose(cursors[:5], [0, 0, 0.100, 0.060, 0])
    late, late_index = cursors_from_pulse(TIME, PULSE, UI, PEAK + 8e-12 - 3 * UI)
    assert late_index == 2
    assert np.allclose(late[1:4], [0, 0.096, 0])


def test_cursors_limits():
    cursors, main_index = cursors_from_pulse(TIME, PULSE, UI, PEAK, pre=1, post=2)
    assert main_index == 1 and len(cursors) == 4


def test_cursors_bad_input():
    with pytest.raises(WaveformError, match="polarity"):
        cursors_from_pulse(TIME, -PULSE, UI, PEAK)
    with pytest.raises(WaveformError):
        cursors_from_pulse(TIME, PULSE, 0.0, PEAK)
    with pytest.raises(WaveformError):
        cursors_from_pulse(TIME[::-1], PULSE, UI, PEAK)
    with pytest.raises(WaveformError, match="positive"):
        best_phase(TIME, PULSE, UI, None, BITS, 0.0)


@pytest.mark.parametrize("pulse, weights, offset, height", [
    (PULSE, None, 8e-12, 0.192),
    (MIRRORED, None, -8e-12, 0.192),
    (PULSE, post_cursors, 0.0, 0.200),
    (MIRRORED, post_cursors, -8e-12, 0.192),
])
def test_best_phase(pulse, weights, offset, height):
    phase, scan = best_phase(TIME, pulse, UI, weights, BITS, 4e-12)
    best = scan[np.argmax(scan[:, 1]), 1]
    print(f"best phase {(phase - PEAK) * 1e12:+.1f} ps from peak, eye {best * 1e3:.1f} mV")
    assert len(scan) == 20
    assert scan[0, 0] == pytest.approx(PEAK - UI / 2)
    assert phase == pytest.approx(PEAK + offset, abs=1e-15)
    assert best == pytest.approx(height, abs=1e-9)


def test_best_phase_fixed_weights():
    phase, scan = best_phase(TIME, PULSE, UI, [0.060], BITS, 4e-12)
    assert phase == pytest.approx(PEAK, abs=1e-15)
    assert scan[:, 1].max() == pytest.approx(0.200, abs=1e-9)
