"""Reference LMS adaptation"""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from coast.eye import _check_bits, _check_cursors, channel_output
from coast.tx import prbs7
from coast.waveform import WaveformError


def _prepare(cursors, bits, main_index, taps):
    if main_index is None:
        main_index = int(np.argmax(cursors)) if len(cursors) else 0
    cursors = _check_cursors(cursors, main_index)
    bits = np.array(prbs7(int(bits))) if np.isscalar(bits) else _check_bits(bits)
    symbols = 2 * bits - 1
    channel, first = channel_output(cursors, main_index, symbols)
    start = max(first, taps)
    if first + len(channel) - start < 1:
        raise WaveformError(f"{len(bits)} bits are too few")
    return symbols, channel, first, start


def sign_regressor_lms(cursors, bits, mu, main_index=None, taps=5, level=None, mu_level=None):
    """Sign-regressor LMS on a DFE, W(k+1) = W(k) + mu e(k) sgn(X(k)).

    This is equation (2) of "An Adaptive Equalizer for Error Free 40GbE Data
    Transmission on 40 inch High-Speed Backplane Channel", section 3.2. The
    slicer input is y(k) = sum_i a(k-i) p_i - sum_j W_j d(k-j), so the
    regressor of W_j is -d(k-j), and e(k) = d(k) A - y(k). The main cursor
    level A is adapted with mu_level (default mu) unless level is given.
    bits is a 0/1 array or a count of PRBS7 bits. Returns (weights, trace),
    the trace holding W_1 to W_taps and A after every bit.
    """
    symbols, channel, first, start = _prepare(cursors, bits, main_index, taps)
    adapt_level = level is None
    amplitude = 0.0 if adapt_level else float(level)
    mu_level = mu if mu_level is None else mu_level

    # Seed the decision history with the sent symbols
    decisions = symbols.astype(float)
    weights = np.zeros(taps)
    stop = first + len(channel)
    trace = np.empty((stop - start, taps + 1))

    for row, k in enumerate(range(start, stop)):
        past = decisions[k - taps:k][::-1]
        y = channel[k - first] - weights @ past
        decision = 1.0 if y >= 0 else -1.0
        decisions[k] = decision
        error = decision * amplitude - y

        weights -= mu * error * past
        if adapt_level:
            amplitude -= mu_level * error * decision
        trace[row, :taps] = weights
        trace[row, taps] = amplitude

    return weights, trace


class CodeSteps(NamedTuple):
    tap1: float = 2.4e-3
    taps: float = 1.8e-3
    level: float = 3.0e-3


@dataclass
class HardwareLms:
    tap_codes: np.ndarray
    level_code: int
    weights: np.ndarray
    level: float
    trace: np.ndarray


TAP1_MAX = 63
TAP_MAX = 15
LEVEL_MAX = 63


def hardware_lms(cursors, bits, steps=CodeSteps(), main_index=None, tap_accumulator=16,
                 level_accumulator=16, dither=0.0, dither_words=1, word=16,
                 error_positions=(14, 15), initial=None, noise=0.0, seed=1):
    """Sign-sign LMS on quantised codes, as the logic runs it.

    Codes are tap 1 from 0 to 63, taps 2 to 5 from -15 to +15 and dLev from
    0 to 63, in units of steps. The error slicer samples y(k) at the bit
    positions error_positions of each word and compares it with
    dLev + dither s(k), s alternating every dither_words words. Only samples
    with d(k) = +1 update: each accumulator adds e(k) d(k-j) (or e(k) for
    dLev) and moves its code one step when it reaches its limit. noise is an
    rms voltage added to y from a generator seeded with seed. initial holds
    the starting codes of taps 1 to 5 and dLev. bits is a 0/1 array or a count
    of PRBS7 bits, bit 0 being the first of a word. The trace holds the codes
    after each word.
    """
    taps = 5
    symbols, channel, first, start = _prepare(cursors, bits, main_index, taps)
    unit = np.array([steps.tap1] + [steps.taps] * (taps - 1))
    low = np.array([0] + [-TAP_MAX] * (taps - 1))
    high = np.array([TAP1_MAX] + [TAP_MAX] * (taps - 1))

    # Start from the given codes or from zero
    codes = np.zeros(taps, dtype=int)
    level_code = 0
    if initial is not None:
        codes = np.clip(np.asarray(initial[:taps], dtype=int), low, high)
        level_code = int(np.clip(initial[taps], 0, LEVEL_MAX))
    accumulators = np.zeros(taps, dtype=int)
    level_accumulator_value = 0

    stop = first + len(channel)
    generator = np.random.default_rng(seed)
    extra = noise * generator.standard_normal(stop - start) if noise > 0 else np.zeros(stop - start)
    decisions = symbols.copy()
    positions = set(error_positions)
    trace = []

    for row, k in enumerate(range(start, stop)):
        past = decisions[k - taps:k][::-1]
        y = channel[k - first] - (codes * unit) @ past + extra[row]
        decision = 1 if y >= 0 else -1
        decisions[k] = decision

        # Update on error samples of ones
        if decision > 0 and k % word in positions:
            sign = 1 if (k // word // dither_words) % 2 == 0 else -1
            error = 1 if y >= level_code * steps.level + dither * sign else -1

            accumulators += error * past
            moved = np.abs(accumulators) >= tap_accumulator
            codes = np.clip(codes + np.sign(accumulators) * moved, low, high)
            accumulators[moved] = 0

            level_accumulator_value += error
            if abs(level_accumulator_value) >= level_accumulator:
                level_code = int(np.clip(level_code + np.sign(level_accumulator_value),
                                         0, LEVEL_MAX))
                level_accumulator_value = 0

        if k % word == word - 1:
            trace.append(np.append(codes, level_code))

    return HardwareLms(tap_codes=codes, level_code=level_code, weights=codes * unit,
                       level=level_code * steps.level,
                       trace=np.array(trace, dtype=int).reshape(-1, taps + 1))
