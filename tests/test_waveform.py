"""Waveform measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from coast.tx import prbs7
from coast.waveform import (WaveformError, align, crossings, energy_pj, eye_height,
                            logic_bits, read_wrdata, sample)

CASES = Path(__file__).parent / "cases"


# Reading wrdata files

def test_read_good_file():
    time, values = read_wrdata(CASES / "wave_good.txt", ["v(a)", "V(b)", "i(vdd)"])
    print("rows", len(time), "names", sorted(values))
    assert np.allclose(time, [0, 10e-12, 20e-12, 30e-12], rtol=0, atol=1e-18)
    assert np.allclose(values["v(a)"], [0, 0.2, 0.4, 0.6])
    assert np.allclose(values["V(b)"], [0.7, 0.7, 0.35, 0])
    assert np.allclose(values["i(vdd)"], [-1e-3, -2e-3, -2e-3, -1e-3])


def test_read_missing_name():
    with pytest.raises(WaveformError, match="no vector 'v\\(c\\)'"):
        read_wrdata(CASES / "wave_good.txt", ["v(a)", "v(c)"])


def test_read_missing_file():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "wave_absent.txt", ["v(a)"])


@pytest.mark.parametrize("name, message", [
    ("wave_empty.txt", "empty"),
    ("wave_short.txt", "1 data rows"),
    ("wave_pairs.txt", "wr_singlescale"),
    ("wave_nonames.txt", "wr_vecnames"),
    ("wave_nan.txt", "NaN"),
    ("wave_backwards.txt", "time does not increase"),
    ("wave_repeat.txt", "time does not increase"),
    ("wave_truncated.txt", "fields"),
    ("wave_garbled.txt", "not a number"),
])
def test_read_bad_file(name, message):
    with pytest.raises(WaveformError, match=message) as caught:
        read_wrdata(CASES / name, ["v(a)"])
    print(name, "->", caught.value)
    assert isinstance(caught.value, ValueError)


# Sampling and crossings

RAMP_TIME = np.array([0.0, 1e-9, 2e-9])
RAMP = np.array([0.0, 0.5, 0.3])


def test_sample_interpolates():
    assert np.allclose(sample(RAMP_TIME, RAMP, [0.5e-9, 1e-9, 1.5e-9, 2e-9]), [0.25, 0.5, 0.4, 0.3])


@pytest.mark.parametrize("instant", [-1e-12, 2.001e-9])
def test_sample_outside_fails(instant):
    with pytest.raises(WaveformError, match="outside"):
        sample(RAMP_TIME, RAMP, [1e-9, instant])


def test_crossings_rising_and_falling():
    time = np.arange(5.0)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rising = crossings(time, values, 0.25)
    falling = crossings(time, values, 0.25, rising=False)
    print("rising", rising, "falling", falling)
    assert np.allclose(rising, [0.25, 2.25])
    assert np.allclose(falling, [1.75, 3.75])


def test_crossings_none():
    assert len(crossings(RAMP_TIME, RAMP, 0.6)) == 0


# Logic levels

def test_logic_bits_levels():
    time = np.arange(6.0)
    values = np.array([0.05, 0.65, 0.21, 0.49, 0.0, 0.7])
    bits = logic_bits(time, values, time, 0.7)
    assert list(bits) == [0, 1, 0, 1, 0, 1]


def test_logic_bits_undecided():
    time = np.arange(4.0)
    values = np.array([0.05, 0.35, 0.65, 0.20])
    with pytest.raises(WaveformError, match="1 undecided"):
        logic_bits(time, values, time, 0.7)
    bits = logic_bits(time, values, time, 0.7, allow_undecided=True)
    assert list(bits) == [0, -1, 1, 0]


# Alignment of sent and received bits

SENT = np.array(prbs7(500))


def test_align_delayed_with_errors():
    received = np.concatenate((np.ones(7, dtype=int), SENT[:-7]))
    for index in (20, 200, 401):
        received[index] ^= 1
    shift, errors, compared = align(SENT, received, 30)
    print("shift", shift, "errors", errors, "compared", compared)
    assert (shift, errors, compared) == (7, 3, 493)


def test_align_advanced():
    received = SENT[5:].copy()
    received[100] ^= 1
    assert align(SENT, received, 30) == (-5, 1, 495)


def test_align_inverted_is_not_clean():
    shift, errors, compared = align(SENT, 1 - SENT, 30)
    print("inverted: shift", shift, "errors", errors, "of", compared)
    assert errors > 0.4 * compared


def test_align_undecided_counts_as_error():
    received = SENT.copy()
    received[50] = -1
    assert align(SENT, received, 10) == (0, 1, 500)


def test_align_bad_input():
    with pytest.raises(WaveformError):
        align(SENT, SENT, 500)
    with pytest.raises(WaveformError):
        align(SENT + 1, SENT, 10)
    with pytest.raises(WaveformError):
        align([], SENT, 10)


# Eye height

def test_eye_height_both_orders():
    y = np.array([0.30, 0.10, -0.20, -0.05])
    bits = np.array([1, 1, 0, 0])
    assert eye_height(y, bits) == pytest.approx(0.15)
    assert eye_height(y[::-1], bits[::-1]) == pytest.approx(0.15)


def test_eye_height_closed():
    assert eye_height([0.02, 0.2, 0.05, -0.1], [1, 1, 0, 0]) == pytest.approx(-0.03)


def test_eye_height_bad_input():
    with pytest.raises(WaveformError, match="0 zeros"):
        eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(WaveformError, match="0 ones"):
        eye_height([0.1, 0.2], [0, 0])
    with pytest.raises(WaveformError):
        eye_height([0.1, 0.2, 0.3], [1, 0])
    with pytest.raises(WaveformError):
        eye_height([0.1, 0.2], [1, 2])


# Energy per bit

SUPPLY_TIME = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9])
SUPPLY = np.array([2e-3, 2e-3, 0.0, 0.0])


def test_energy_whole_window():
    energy = energy_pj(SUPPLY_TIME, SUPPLY, 0.7, 0.0, 2e-9, 12e9)
    print("energy", energy, "pJ/bit")
    assert energy == pytest.approx(0.7 * 1e-3 / 12e9 * 1e12, rel=1e-5)


def test_energy_part_windows():
    assert energy_pj(SUPPLY_TIME, SUPPLY, 0.7, 0.0, 1e-9, 12e9) == pytest.approx(0.7 * 2e-3 / 12e9 * 1e12)
    assert energy_pj(SUPPLY_TIME, SUPPLY, 0.7, 0.5e-9, 1.5e-9, 12e9) == pytest.approx(
        0.7 * 1e-3 / 12e9 * 1e12, rel=1e-5)


def test_energy_bad_input():
    with pytest.raises(WaveformError, match="not positive"):
        energy_pj(SUPPLY_TIME, -SUPPLY, 0.7, 0.0, 2e-9, 12e9)
    with pytest.raises(WaveformError, match="outside"):
        energy_pj(SUPPLY_TIME, SUPPLY, 0.7, 0.0, 3e-9, 12e9)
    with pytest.raises(WaveformError, match="empty"):
        energy_pj(SUPPLY_TIME, SUPPLY, 0.7, 1e-9, 1e-9, 12e9)
