"""Slice model tests"""

import numpy as np
import pytest

from coast.eye import cursors_from_pulse, dfe_eye
from coast.slice_model import Codes, SliceModel, signed9, thermometer_code
from coast.stateye import read_pulse
from coast.tx import prbs7
from coast.waveform import WaveformError

UI = 1 / 12e9
TAP1_STEP = 2.2e-3
TAP_STEP = 1.8e-3
LEVEL_STEP = 3.0e-3
TRIM_STEP = 0.75e-3
PULSE = "tests/cases/pulse_known_cursors.txt"


def model(cursors, main_index=0, offsets=(0.0, 0.0, 0.0, 0.0), noise=0.0, tap1_step=TAP1_STEP, seed=1):
    return SliceModel(cursors, main_index, tap1_step, TAP_STEP, LEVEL_STEP, TRIM_STEP,
                      offsets=offsets, noise=noise, seed=seed)


def run(slice_model, codes, words):
    return [slice_model.word(codes) for _ in range(words)]


# Data path

def test_clean_channel_returns_prbs():
    words = run(model([0.1]), Codes(), 20)
    received = [bit for word in words for bit in word.bits]
    assert received == prbs7(320)
    assert words[0].data == sum(bit << index for index, bit in enumerate(prbs7(16)))
    assert all(np.allclose(np.abs(word.y), 0.1) for word in words)


def test_post_cursors_cancelled_by_right_codes():
    # Tap 1 of ten units, tap 2 of five units, tap 3 of minus four units
    cursors = [0.002, 0.1, 10 * TAP1_STEP, 5 * TAP_STEP, -4 * TAP_STEP]
    codes = Codes(tap1=10, taps=(5, -4, 0, 0))
    words = run(model(cursors, main_index=1), codes, 30)
    y = np.concatenate([word.y for word in words])
    sent = np.array([bit for word in words for bit in word.sent])
    assert np.array_equal(sent, prbs7(480))

    # Compare with the ideal DFE, which leaves only the pre-cursor
    ideal = dfe_eye(cursors, 1, sent, [10 * TAP1_STEP, 5 * TAP_STEP, -4 * TAP_STEP])
    assert np.allclose(y[ideal.first:ideal.first + len(ideal.y)], ideal.y, atol=1e-12)
    assert np.all(np.abs(np.abs(y[16:]) - 0.1) <= 0.002 + 1e-12)

    # Without taps the post-cursors stay
    open_loop = np.concatenate([word.y for word in run(model(cursors, main_index=1), Codes(), 30)])
    assert np.max(np.abs(np.abs(open_loop[16:]) - 0.1)) > 0.04


def test_tap_sign_subtracts_like_tap1():
    cursors = [0.1, 0.0, 0.009]
    right = np.concatenate([w.y for w in run(model(cursors), Codes(taps=(5, 0, 0, 0)), 10)])
    wrong = np.concatenate([w.y for w in run(model(cursors), Codes(taps=(-5, 0, 0, 0)), 10)])
    assert np.allclose(np.abs(right[16:]), 0.1)
    assert np.isclose(np.min(np.abs(wrong[16:])), 0.1 - 0.018)


def test_tap1_unit_steps():
    units = np.linspace(1e-3, 3e-3, 63)
    slice_model = model([0.1], tap1_step=units)
    assert np.isclose(slice_model.weights(Codes(tap1=4))[0], units[:4].sum())
    assert slice_model.weights(Codes(tap1=0))[0] == 0
    assert np.isclose(slice_model.weights(Codes(tap1=63))[0], units.sum())


def test_pulse_file_cursors():
    time, pulse = read_pulse(PULSE)
    cursors, main_index = cursors_from_pulse(time, pulse, UI, time[np.argmax(pulse)])
    assert main_index == 2
    assert np.allclose(cursors[1:8], [0.002, 0.100, 0.045, 0.020, 0.010, 0.005, 0.003], atol=1e-9)


# Slicer convention

def test_trim_polarity():
    # A +5 mV offset is cancelled by a negative trim, and 0.75 mV a code sets the crossing between -6 and -7
    above = run(model([0.1], offsets=(5e-3, 5e-3, 0, 0)), Codes(cal=True, trim_de=-6, trim_do=-6), 4)
    below = run(model([0.1], offsets=(5e-3, 5e-3, 0, 0)), Codes(cal=True, trim_de=-7, trim_do=-7), 4)
    assert all(word.bits == [1] * 16 for word in above)
    assert all(word.bits == [0] * 16 for word in below)


def test_level_polarity():
    # The error slicer trim of +40 codes (30 mV) is balanced by dLev of 10 codes
    low = run(model([0.1]), Codes(cal=True, trim_ee=40, trim_eo=40, dlev=9), 4)
    high = run(model([0.1]), Codes(cal=True, trim_ee=40, trim_eo=40, dlev=11), 4)
    assert all(word.err_e == 1 and word.err_o == 1 for word in low)
    assert all(word.err_e == 0 and word.err_o == 0 for word in high)

    # Only the error slicers see the level
    assert all(word.bits == [0] * 16 for word in low + high)


def test_error_threshold_against_signal():
    # With dLev just below the 100 mV main cursor a one is above and a zero below
    words = run(model([0.1]), Codes(dlev=32), 40)
    assert all(word.err_e == word.sent[14] and word.err_o == word.sent[15] for word in words)
    words = run(model([0.1]), Codes(dlev=34), 40)
    assert all(word.err_e == 0 and word.err_o == 0 for word in words)


def test_error_bit_positions():
    words = run(model([0.1]), Codes(), 127)
    assert all(word.err_e == word.bits[14] and word.err_o == word.bits[15] for word in words)
    assert any(word.err_e != word.bits[12] for word in words)
    assert any(word.err_e != word.bits[15] for word in words)
    assert any(word.err_o != word.bits[14] for word in words)

    # Each error slicer has its own offset
    words = run(model([0.1], offsets=(0, 0, -0.2, 0)), Codes(), 40)
    assert all(word.err_e == 0 for word in words)
    assert any(word.err_o == 1 for word in words)


def test_streams_have_own_offsets():
    words = run(model([0.0], offsets=(1e-3, -1e-3, 0, 0)), Codes(), 4)
    assert all(word.bits == [1, 0] * 8 for word in words)


# Channel conditions

def test_cal_shorts_input():
    words = run(model([0.002, 0.1, 0.04], main_index=1), Codes(cal=True), 8)
    assert all(np.all(word.y == 0) for word in words)


def test_silent_and_attenuated_channels():
    silent = run(model([0.0, 0.0, 0.0], main_index=1), Codes(), 8)
    assert all(np.all(word.y == 0) and word.bits == [0] * 16 for word in silent)
    weak = run(model(np.array([0.002, 0.1, 0.045]) * 0.05, main_index=1), Codes(), 8)
    assert np.allclose(np.max(np.abs(np.concatenate([w.y for w in weak]))), 0.05 * 0.147)


def test_set_cursors_takes_effect_next_word():
    slice_model = model([0.1])
    first = slice_model.word(Codes())
    slice_model.set_cursors([0.05], 0)
    second = slice_model.word(Codes())
    assert np.allclose(np.abs(first.y), 0.1) and np.allclose(np.abs(second.y), 0.05)
    assert second.sent == prbs7(32)[16:]


def test_noise_rms_and_seed():
    y = np.concatenate([w.y for w in run(model([0.0], noise=1e-3), Codes(), 500)])
    assert abs(np.std(y) - 1e-3) < 0.05e-3
    again = np.concatenate([w.y for w in run(model([0.0], noise=1e-3), Codes(), 500)])
    other = np.concatenate([w.y for w in run(model([0.0], noise=1e-3, seed=2), Codes(), 500)])
    assert np.array_equal(y, again) and not np.array_equal(y, other)


# Code fields

def test_thermometer_and_trim_fields():
    assert thermometer_code(0, 63) == 0
    assert thermometer_code((1 << 63) - 1, 63) == 63
    assert thermometer_code(0b111, 15) == 3
    assert signed9(0x1FF) == -1 and signed9(0x100) == -256 and signed9(0xFF) == 255
    for garbled in (0b101, 0b110, 1 << 15):
        with pytest.raises(ValueError):
            thermometer_code(garbled, 15)
    with pytest.raises(ValueError):
        signed9(512)


# Bad input

def test_missing_or_garbled_input_raises(tmp_path):
    parameters = {"cursors": [0.1, 0.04], "main_index": 0, "tap1_step": TAP1_STEP, "tap_step": TAP_STEP,
                  "level_step": LEVEL_STEP, "trim_step": TRIM_STEP}
    assert SliceModel.from_parameters(parameters).noise == 1e-3
    for name in parameters:
        with pytest.raises(ValueError):
            SliceModel.from_parameters({key: value for key, value in parameters.items() if key != name})
    for name, value in (("cursors", [0.1, float("nan")]), ("cursors", []), ("main_index", 2),
                        ("tap1_step", [TAP1_STEP] * 62), ("tap_step", -1e-3), ("level_step", 0),
                        ("trim_step", float("inf")), ("offsets", [0, 0, 0]), ("noise", -1e-3)):
        with pytest.raises(ValueError):
            SliceModel.from_parameters(parameters | {name: value})

    for codes in ({"tap1": 64}, {"tap1": -1}, {"taps": (16, 0, 0, 0)}, {"taps": (0, 0, 0)}, {"dlev": 64},
                  {"trim_ee": 256}, {"trim_de": -257}, {"tap1": 1.5}, {"cal": 2}):
        with pytest.raises(ValueError):
            Codes(**codes)
    with pytest.raises(TypeError):
        model([0.1]).word({"tap1": 0})

    (tmp_path / "one.txt").write_text("0 1\n1\n")
    (tmp_path / "text.txt").write_text("time volts\n0 x\n")
    for path in (tmp_path / "none.txt", tmp_path / "one.txt", tmp_path / "text.txt"):
        with pytest.raises(WaveformError):
            read_pulse(path)


# DAC settling

def settling_model(**settling):
    return SliceModel([0.1], 0, TAP1_STEP, TAP_STEP, LEVEL_STEP, TRIM_STEP, noise=0.0, **settling)


@pytest.mark.parametrize("tau_ui, first, second", [(0, [0] * 16, [1] * 16), (2, [1] + [0] * 15, [0] + [1] * 15),
                                                   (4, [1, 1] + [0] * 14, [0, 0] + [1] * 14)])
def test_trim_step_reaches_each_bit_after_its_time_constant(tau_ui, first, second):
    # From +10.5 to -10.5 mV, the trim at bit p is -10.5 + 21 exp(-(p + 1) UI / tau) mV
    print(f"checking the data bits after a trim step with a time constant of {tau_ui} UI")
    down = settling_model(trim_tau=tau_ui * UI)
    down.word(Codes(cal=True, trim_de=14, trim_do=14))
    assert down.word(Codes(cal=True, trim_de=-14, trim_do=-14)).bits == first
    up = settling_model(trim_tau=tau_ui * UI)
    up.word(Codes(cal=True, trim_de=-14, trim_do=-14))
    assert up.word(Codes(cal=True, trim_de=14, trim_do=14)).bits == second


def test_level_step_carries_over_into_the_next_word():
    # A 28.5 mV trim against a level stepped from 0 to 30 mV: at bit 14 the level is 30 (1 - exp(-15 UI / tau)),
    # below 28.5 mV for tau of 10 UI and above it for 2.5 UI; one word later the 10 UI level is above as well
    print("checking the error bits while the level settles, and one word later")
    slow = settling_model(level_tau=10 * UI)
    fast = settling_model(level_tau=2.5 * UI)
    for dac in (slow, fast):
        dac.word(Codes(cal=True, trim_ee=38, trim_eo=38, dlev=0))
    stepped = Codes(cal=True, trim_ee=38, trim_eo=38, dlev=10)
    assert slow.word(stepped).err_e == 1 and fast.word(stepped).err_e == 0
    assert slow.word(stepped).err_e == 0
    assert slow.word(stepped).bits == [0] * 16


@pytest.mark.parametrize("settling", [{"trim_tau": -1e-12}, {"level_tau": float("nan")}, {"trim_tau": "fast"}])
def test_bad_time_constant_is_refused(settling):
    with pytest.raises(ValueError):
        settling_model(**settling)
