"""Deterministic eye"""

from dataclasses import dataclass

import numpy as np

from coast.waveform import WaveformError, eye_height, sample


@dataclass
class DeterministicEye:
    y: np.ndarray
    bits: np.ndarray
    height: float
    first: int


def _check_cursors(cursors, main_index):
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not len(cursors) or np.any(np.isnan(cursors)):
        raise WaveformError("cursors must be a non-empty 1-D array without NaN")
    if not 0 <= main_index < len(cursors):
        raise WaveformError(f"main index {main_index} outside {len(cursors)} cursors")
    return cursors


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise WaveformError("bits must be a 1-D array of 0 and 1")
    return bits.astype(int)


def channel_output(cursors, main_index, symbols):
    """Sum of symbols times cursors, y(n) = sum_k a(n-k) p_k with p_0 at main_index.

    Only bits whose whole span lies inside symbols are given. Returns
    (y, first), where y[0] belongs to symbols[first].
    """
    cursors = _check_cursors(cursors, main_index)
    symbols = np.asarray(symbols, dtype=float)
    if len(symbols) < len(cursors):
        raise WaveformError(f"{len(symbols)} symbols, fewer than {len(cursors)} cursors")
    full = np.convolve(symbols, cursors)
    return full[len(cursors) - 1:len(symbols)], len(cursors) - 1 - main_index


def dfe_eye(cursors, main_index, bits, weights):
    """Summer output per bit with ideal decisions fed back through weights (W_1 first)."""
    bits = _check_bits(bits)
    weights = np.asarray([] if weights is None else weights, dtype=float)
    symbols = 2.0 * bits - 1.0
    channel, first = channel_output(cursors, main_index, symbols)

    # Subtract the feedback of the earlier bits
    taps = len(weights)
    start = max(first, taps)
    stop = first + len(channel)
    if stop - start < 2:
        raise WaveformError(f"{len(bits)} bits are too few for the cursor and tap span")
    y = channel[start - first:].copy()
    for j, weight in enumerate(weights, start=1):
        y -= weight * symbols[start - j:stop - j]

    used = bits[start:stop]
    return DeterministicEye(y=y, bits=used, height=eye_height(y, used), first=start)


def _peak_time(time, pulse):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and pulse must be 1-D arrays of equal length")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    if pulse.max() <= 0:
        raise WaveformError("pulse has no positive peak (check its polarity)")
    return time[int(np.argmax(pulse))]


def _cursors_at(time, pulse, ui, main_time, pre, post):
    if ui <= 0:
        raise WaveformError("ui must be positive")
    tolerance = 1e-9 * ui
    before = int(np.floor((main_time - time[0] + tolerance) / ui))
    after = int(np.floor((time[-1] - main_time + tolerance) / ui))
    before = before if pre is None else min(before, pre)
    after = after if post is None else min(after, post)
    if before < 0 or after < 0:
        raise WaveformError(f"main instant {main_time:.4g} s outside the pulse")
    instants = main_time + ui * np.arange(-before, after + 1)
    instants = np.clip(instants, time[0], time[-1])
    return sample(time, pulse, instants), before


def cursors_from_pulse(time, pulse, ui, phase, pre=None, post=None):
    """Samples of the pulse at phase + k*ui, the main one being the instant nearest the peak.

    pre and post limit the number of cursors on each side. Returns
    (cursors, main_index).
    """
    if ui <= 0:
        raise WaveformError("ui must be positive")
    peak = _peak_time(time, pulse)
    main_time = phase + ui * np.round((peak - phase) / ui)
    return _cursors_at(np.asarray(time, dtype=float), pulse, ui, main_time, pre, post)


def best_phase(time, pulse, ui, weights, bits, step, pre=None, post=None):
    """Scan the main instant over one UI centred on the pulse peak.

    weights is an array of tap weights or a function of (cursors, main_index)
    that gives them. Returns (phase, scan) with scan rows of (phase, height),
    phase being the absolute instant of the main cursor with the largest eye.
    """
    if step <= 0 or step > ui:
        raise WaveformError("step must be positive and at most one UI")
    time = np.asarray(time, dtype=float)
    peak = _peak_time(time, pulse)
    count = int(round(ui / step))
    phases = peak - ui / 2 + step * np.arange(count)

    # Evaluate the eye at every phase
    heights = np.empty(count)
    for index, phase in enumerate(phases):
        cursors, main_index = _cursors_at(time, pulse, ui, phase, pre, post)
        taps = weights(cursors, main_index) if callable(weights) else weights
        heights[index] = dfe_eye(cursors, main_index, bits, taps).height

    best = int(np.argmax(heights))
    return float(phases[best]), np.column_stack((phases, heights))
