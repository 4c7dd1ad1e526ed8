"""Statistical eye tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from coast.eye import Effects, cursors_from_pulse, dfe_eye
from coast.stateye import UI, jitter_weights, read_pulse, stat_eye
from coast.tx import prbs7
from coast.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BER = 1e-12
SIGMA = 1e-3
H0 = 0.100
H1 = 0.030
PEAK = 150e-12
TIME = np.arange(0, 8001) * 0.1e-12


def shaped(knots, levels):
    return np.interp(TIME, PEAK + np.array(knots), levels)


def quiet(pulse, taps=None, **options):
    """Eye with noise alone, no jitter."""
    options = {"dj": 0.0, "rj": 0.0, "noise": SIGMA, "ber": BER, "margin": False, **options}
    return stat_eye(TIME, pulse, taps, **options)


def q(share):
    """Normal quantile where the worst pattern, taken by share of the samples, gives the BER."""
    return norm.isf(BER / share)


# Triangle ending before the next UI, so that every other cursor is 0
CLEAN = shaped([-0.8 * UI, 0, 0.8 * UI], [0, H0, 0])

# One post-cursor, held flat for a few ps so that the best phase stays on the peak
POST = shaped([-0.8 * UI, 0, UI - 4e-12, UI + 4e-12, 1.8 * UI], [0, H0, H1, H1, 0])
NEGATIVE = shaped([-0.8 * UI, 0, UI - 4e-12, UI + 4e-12, 1.8 * UI], [0, H0, -H1, -H1, 0])


# Noise and ISI

def test_noise_alone():
    eye = quiet(CLEAN)
    print(f"noise alone: eye {eye.eye * 1e3:.3f} mV at {(eye.phase - PEAK) * 1e12:+.2f} ps, "
          f"{eye.seconds:.2f} s")
    assert q(1) == pytest.approx(7.034, abs=1e-3)
    assert eye.phase == pytest.approx(PEAK, abs=1e-15)
    assert eye.eye == pytest.approx(2 * (H0 - q(1) * SIGMA), abs=5e-6)
    assert eye.upper == pytest.approx(H0 - q(1) * SIGMA, abs=3e-6)
    assert eye.lower == pytest.approx(-eye.upper, abs=1e-9)


@pytest.mark.parametrize("pulse", [POST, NEGATIVE])
def test_one_post_cursor(pulse):
    sign = np.sign(pulse[np.argmin(np.abs(TIME - PEAK - UI))])
    open_eye = quiet(pulse).eye
    cancelled = quiet(pulse, [sign * H1]).eye
    wrong = quiet(pulse, [-sign * H1]).eye
    print(f"post-cursor {sign * H1 * 1e3:+.0f} mV: eye {open_eye * 1e3:.3f} mV, "
          f"right tap {cancelled * 1e3:.3f} mV, wrong sign {wrong * 1e3:.3f} mV")

    # Only half the ones see the worst neighbour
    assert open_eye == pytest.approx(2 * (H0 - H1 - q(0.5) * SIGMA), abs=5e-6)
    assert cancelled == pytest.approx(2 * (H0 - q(1) * SIGMA), abs=5e-6)
    assert wrong == pytest.approx(2 * (H0 - 2 * H1 - q(0.5) * SIGMA), abs=5e-6)


def test_closed_eye_is_zero():
    knots = [-0.8 * UI, 0, UI - 4e-12, UI + 4e-12, 2 * UI - 4e-12, 2 * UI + 4e-12, 2.8 * UI]
    eye = stat_eye(TIME, shaped(knots, [0, H0, 0.08, 0.08, 0.05, 0.05, 0]), noise=SIGMA, dj=0.0, rj=0.0)
    print(f"closed eye: {eye.eye * 1e3:.3f} mV, margin {eye.margin} UI")
    assert eye.eye == 0.0
    assert eye.margin == 0.0
    assert np.all(eye.openings >= 0)


def test_exact_against_enumeration():
    # Five unequal cursors, compared with a sum over all 32 patterns
    cursors = np.array([0.012, -0.007, 0.004, 0.0025, -0.0015])
    knots, levels = [-0.8 * UI, 0, 0.8 * UI], [0, H0, 0]
    for k, value in enumerate(cursors, start=1):
        knots += [k * UI - 3e-12, k * UI + 3e-12]
        levels += [value, value]
    pulse = shaped(knots + [5.8 * UI], levels + [0])
    eye = quiet(pulse, phase=PEAK)
    patterns = np.array(np.meshgrid(*[[1, -1]] * 5)).reshape(5, -1).T @ cursors
    grid = np.linspace(0.05, 0.1, 50001)
    below = norm.cdf((grid[:, None] - H0 - patterns[None, :]) / SIGMA).mean(axis=1)
    upper = np.interp(np.log(BER), np.log(below), grid)
    print(f"five cursors: eye {eye.eye * 1e3:.4f} mV, enumeration {2 * upper * 1e3:.4f} mV")
    assert eye.eye == pytest.approx(2 * upper, abs=1e-5)


# Phase picking, both orders

SLOPED = shaped([-0.5 * UI, 0, UI - 8e-12, UI + 8e-12, 1.6 * UI], [0, H0, 0.05, 0.01, 0])
MIRRORED = np.interp(TIME, 2 * PEAK - TIME[::-1], SLOPED[::-1])


@pytest.mark.parametrize("pulse, sign", [(SLOPED, 1), (MIRRORED, -1)])
def test_best_phase_both_orders(pulse, sign):
    eye = quiet(pulse)
    offset = eye.phase - PEAK
    print(f"best phase {offset * 1e12:+.2f} ps, eye {eye.eye * 1e3:.3f} mV")
    assert sign * offset > 2e-12
    assert eye.eye == pytest.approx(eye.openings.max())
    reference = quiet(SLOPED, phase=PEAK + sign * offset).eye
    assert eye.eye == pytest.approx(reference, abs=1e-9)


# Jitter

WIDTH = 40.2e-12
TOP = shaped([-10.1e-12, -10e-12, 0, 30e-12, 30.1e-12], [0, H0 - 1e-3, H0, H0 - 1e-3, 0])
TOP_MIRRORED = np.interp(TIME, 2 * PEAK - TIME[::-1], TOP[::-1])


@pytest.mark.parametrize("pulse", [TOP, TOP_MIRRORED])
@pytest.mark.parametrize("dj, rj", [(5e-12, 0.4e-12), (5e-12, 0.0), (2e-12, 0.8e-12)])
def test_jitter_opening(pulse, dj, rj):
    # Outside the top every sample errs with probability 0.5, so one Dirac
    # (half the jitter) gives BER = 0.25 * Q((x - dj / 2) / rj)
    eye = stat_eye(TIME, pulse, dj=dj, rj=rj, noise=SIGMA, ber=BER)
    tail = rj * norm.isf(4 * BER) if rj else 0.0
    expected = (WIDTH - dj - 2 * tail) / UI
    print(f"dj {dj * 1e12:.1f} ps rj {rj * 1e12:.1f} ps: opening {eye.margin:.4f} UI, expected {expected:.4f} UI")
    assert eye.margin == pytest.approx(expected, abs=0.005)


def test_jitter_weights():
    offsets, weights = jitter_weights(5e-12, 0.4e-12, 0.25e-12)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.dot(weights, offsets * 0.25e-12) == pytest.approx(0.0, abs=1e-18)
    spread = np.dot(weights, (offsets * 0.25e-12) ** 2)
    assert spread == pytest.approx((2.5e-12) ** 2 + (0.4e-12) ** 2 + (0.25e-12) ** 2 / 12, rel=0.02)
    offsets, weights = jitter_weights(5e-12, 0.0, 0.25e-12)
    assert list(offsets) == [-10, 10] and list(weights) == [0.5, 0.5]


# Transistor effects

def test_compression_halves_eye():
    half = Effects(compression=([-1.0, 1.0], [-0.5, 0.5]))
    eye = quiet(CLEAN, effects=half).eye
    print(f"compression by 2: eye {eye * 1e3:.3f} mV")
    assert eye == pytest.approx(2 * (H0 / 2 - q(1) * SIGMA), abs=5e-6)


def test_compression_before_taps():
    half = Effects(compression=([-1.0, 1.0], [-0.5, 0.5]))
    matched = quiet(POST, [H1 / 2], effects=half).eye
    full = quiet(POST, [H1], effects=half).eye
    print(f"compressed post-cursor: tap {H1 / 2 * 1e3:.0f} mV eye {matched * 1e3:.3f} mV, "
          f"tap {H1 * 1e3:.0f} mV eye {full * 1e3:.3f} mV")
    assert matched == pytest.approx(2 * (H0 / 2 - q(1) * SIGMA), abs=5e-6)
    assert full == pytest.approx(2 * (H0 / 2 - H1 / 2 - q(0.5) * SIGMA), abs=5e-6)


def test_compression_table_too_short():
    with pytest.raises(WaveformError, match="compression table"):
        quiet(CLEAN, effects=Effects(compression=([-0.05, 0.05], [-0.05, 0.05])))


def test_kickback_scales_eye():
    eye = quiet(CLEAN, effects=Effects(kickback=0.25)).eye
    print(f"kickback 0.25: eye {eye * 1e3:.3f} mV")
    assert eye == pytest.approx(0.75 * 2 * (H0 - q(1) * SIGMA), abs=5e-6)


@pytest.mark.parametrize("offset", [0.095, -0.095])
def test_offset_moves_levels(offset):
    eye = stat_eye(TIME, CLEAN, dj=0.0, rj=0.0, noise=SIGMA, ber=BER, effects=Effects(offset=offset))
    at_peak = eye.bathtub[np.argmin(np.abs(eye.tub_phases - PEAK))]
    print(f"offset {offset * 1e3:+.0f} mV: eye {eye.eye * 1e3:.3f} mV, upper {eye.upper * 1e3:.3f} mV, "
          f"BER at 0 V {at_peak:.3e}")
    assert eye.eye == pytest.approx(2 * (H0 - q(1) * SIGMA), abs=5e-6)
    assert eye.upper == pytest.approx(H0 - q(1) * SIGMA + offset, abs=5e-6)
    assert at_peak == pytest.approx(0.5 * norm.sf((H0 - abs(offset)) / SIGMA), rel=1e-3)


def test_tap1_settling():
    # Tap 1 leaves 20% of its weight on d(k-3), so two residuals of 0.2*H1
    eye = quiet(POST, [H1], effects=Effects(tap1_settled=0.8)).eye
    print(f"tap 1 at 80%: eye {eye * 1e3:.3f} mV")
    assert eye == pytest.approx(2 * (H0 - 0.4 * H1 - q(0.25) * SIGMA), abs=5e-6)


def test_effects_defaults_change_nothing():
    plain = quiet(POST, [H1 / 2])
    default = quiet(POST, [H1 / 2], effects=Effects())
    assert default.eye == plain.eye
    bits = np.array(prbs7(254))
    assert dfe_eye([H0, H1], 0, bits, [H1], Effects()).height == dfe_eye([H0, H1], 0, bits, [H1]).height


# Bad input

def test_bad_arguments():
    with pytest.raises(WaveformError, match="polarity"):
        stat_eye(TIME, -CLEAN)
    with pytest.raises(WaveformError):
        stat_eye(TIME, CLEAN, noise=-1e-3)
    with pytest.raises(WaveformError):
        stat_eye(TIME, CLEAN, ber=0.0)
    with pytest.raises(WaveformError):
        stat_eye(TIME, CLEAN, [np.nan])
    with pytest.raises(WaveformError):
        Effects(kickback=1.0)
    with pytest.raises(WaveformError):
        Effects(tap1_settled=1.5)
    with pytest.raises(WaveformError):
        Effects(compression=([0.0, 1.0, 0.5], [0.0, 0.5, 0.6]))


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "coast.stateye", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name, text, message", [
    ("missing.txt", None, "no such file"),
    ("empty.txt", "", "0 data rows"),
    ("comments.txt", "# time_s pulse_v\n\n", "0 data rows"),
    ("one_column.txt", "0\n1e-12\n2e-12\n", "one column"),
    ("garbled.txt", "0 0\n1e-12 0.1\n2e-12 x1\n", "not a number"),
    ("backwards.txt", "0 0\n2e-12 0.1\n1e-12 0.05\n", "does not increase"),
    ("negative.txt", "0 0\n1e-12 -0.1\n2e-12 0\n", "polarity"),
])
def test_cli_bad_file(tmp_path, name, text, message):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    result = run_cli(path)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "eye_mv" not in result.stdout
    with pytest.raises(WaveformError):
        time, pulse = read_pulse(path)
        stat_eye(time, pulse)


@pytest.mark.parametrize("taps", ["1,2,3,4", "1,2,3,4,5,6", "1,2,x,4,5", "1,2,3,4,nan"])
def test_cli_bad_taps(taps):
    result = run_cli(CASES / "stateye_pulse_tt.txt", "--taps", taps)
    print(f"taps {taps}: exit {result.returncode}")
    assert result.returncode != 0
    assert "taps" in result.stderr


# Realistic pulse

PULSE_TT = CASES / "stateye_pulse_tt.txt"
TAPS_MV = [45, 20, 10, 5.5, 3]


def test_realistic_noiseless_is_peak_distortion():
    # At 1e-12 with fewer than 40 cursors the worst pattern counts, so the
    # noiseless eye is the peak distortion eye at that phase
    time, pulse = read_pulse(PULSE_TT)
    taps = np.array(TAPS_MV) * 1e-3
    eye = stat_eye(time, pulse, taps, dj=0.0, rj=0.0, noise=0.0, margin=False)
    cursors, main = cursors_from_pulse(time, pulse, UI, eye.phase)
    residual = np.concatenate((cursors[:main], cursors[main + 1:main + 6] - taps, cursors[main + 6:]))
    worst = 2 * (cursors[main] - np.abs(residual).sum())
    print(f"noiseless eye {eye.eye * 1e3:.2f} mV, peak distortion {worst * 1e3:.2f} mV")
    assert eye.eye == pytest.approx(worst, abs=0.4e-3)


def test_realistic_cli(tmp_path):
    plot = tmp_path / "stateye.png"
    result = run_cli(PULSE_TT, "--taps", ",".join(map(str, TAPS_MV)), "--plot", plot)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    eye_mv, margin_ui = float(values["eye_mv"]), float(values["margin_ui"])
    assert 140 < eye_mv < 168.4 - 2 * q(1)
    assert 0.5 < margin_ui < 1.0
    assert plot.stat().st_size > 10_000


def test_fast_paths_agree():
    time, pulse = read_pulse(PULSE_TT)
    taps = np.array(TAPS_MV) * 1e-3
    full = stat_eye(time, pulse, taps)
    single = stat_eye(time, pulse, taps, phase=full.phase, margin=False)
    coarse = stat_eye(time, pulse, taps, step=1e-12)
    print(f"full scan {full.eye * 1e3:.2f} mV {full.margin:.4f} UI in {full.seconds:.2f} s, "
          f"one phase {single.eye * 1e3:.2f} mV in {single.seconds:.2f} s, "
          f"1 ps grid {coarse.eye * 1e3:.2f} mV {coarse.margin:.4f} UI in {coarse.seconds:.2f} s")
    assert single.eye == pytest.approx(full.eye, abs=1e-9)
    assert coarse.eye == pytest.approx(full.eye, abs=2e-3)
    assert coarse.margin == pytest.approx(full.margin, abs=0.01)
    assert full.seconds < 10
