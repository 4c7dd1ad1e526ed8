"""Deterministic eye"""

from dataclasses import dataclass

import numpy as np

from coast.waveform import WaveformError, eye_height, sample


@dataclass
class Effects:
    """Transistor effects that a pulse taken with the clocks stopped does not show.

    With x = h0*d(k) + ISI the linear summer output before the taps, the
    slicer sees

        y_seen = (1 - kickback) * (C(x) - sum_j W_j*d(k-j) + n) + offset

    C is the compression table (linear volts in, actual volts out, both
    increasing), the identity when compression is None. Tap 1 of one summer
    comes from the other stream's latch, which held d(k-3) until it decided
    d(k-1). When only the fraction f = tap1_settled of that step has arrived
    at the sampling edge, tap 1 subtracts T1*(f*d(k-1) + (1 - f)*d(k-3)),
    so W_1 = f*T1 and W_3 = T3 + (1 - f)*T1. The offset is added to the
    signal that the slicer sees (a positive offset favours ones).
    """
    compression: tuple = None
    kickback: float = 0.0
    offset: float = 0.0
    tap1_settled: float = 1.0

    def __post_init__(self):
        if not 0 <= self.kickback < 1:
            raise WaveformError(f"kickback {self.kickback} outside 0 to 1")
        if not 0 <= self.tap1_settled <= 1:
            raise WaveformError(f"tap1_settled {self.tap1_settled} outside 0 to 1")
        if not np.isfinite(self.offset):
            raise WaveformError("offset must be finite")
        if self.compression is not None:
            linear, actual = (np.asarray(column, dtype=float) for column in self.compression)
            if linear.ndim != 1 or linear.shape != actual.shape or len(linear) < 2:
                raise WaveformError("compression table needs two equal columns of at least 2 points")
            if not np.all(np.isfinite(linear)) or not np.all(np.isfinite(actual)):
                raise WaveformError("compression table holds NaN or infinite values")
            if np.any(np.diff(linear) <= 0) or np.any(np.diff(actual) <= 0):
                raise WaveformError("compression table must increase in both columns")
            self.compression = (linear, actual)

    def compress(self, x):
        """C(x); a value outside the table raises rather than being clamped."""
        x = np.array(x, dtype=float)
        if self.compression is None:
            return x
        linear, actual = self.compression
        if x.size and (x.min() < linear[0] or x.max() > linear[-1]):
            raise WaveformError(f"signal reaches {x.min():.4g} to {x.max():.4g} V, "
                                f"compression table covers {linear[0]:.4g} to {linear[-1]:.4g} V")
        return np.interp(x, linear, actual)

    def feedback(self, weights):
        """Subtracted weight on each of d(k-1), d(k-2), ... for the tap weights T1, T2, ..."""
        weights = np.asarray([] if weights is None else weights, dtype=float)
        if self.tap1_settled == 1 or not len(weights):
            return weights
        settled = np.zeros(max(3, len(weights)))
        settled[:len(weights)] = weights
        settled[0] = self.tap1_settled * weights[0]
        settled[2] += (1 - self.tap1_settled) * weights[0]
        return settled

    def seen(self, y):
        return (1 - self.kickback) * np.asarray(y, dtype=float) + self.offset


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


def dfe_eye(cursors, main_index, bits, weights, effects=None):
    """Summer output per bit with ideal decisions fed back through weights (W_1 first).

    effects (an Effects) gives the output that the slicer sees instead.
    """
    bits = _check_bits(bits)
    effects = Effects() if effects is None else effects
    weights = effects.feedback(weights)
    symbols = 2.0 * bits - 1.0
    channel, first = channel_output(cursors, main_index, symbols)

    # Subtract the feedback of the earlier bits
    taps = len(weights)
    start = max(first, taps)
    stop = first + len(channel)
    if stop - start < 2:
        raise WaveformError(f"{len(bits)} bits are too few for the cursor and tap span")
    y = effects.compress(channel[start - first:])
    for j, weight in enumerate(weights, start=1):
        y -= weight * symbols[start - j:stop - j]
    y = effects.seen(y)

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


def best_phase(time, pulse, ui, weights, bits, step, pre=None, post=None, effects=None):
    """Scan the main instant over one UI centred on the pulse peak.

    weights is an array of tap weights or a function of (cursors, main_index)
    that gives them. Returns (phase, scan) with scan rows of (phase, height),
    phase being the absolute instant of the main cursor with the largest eye.
    effects is passed to dfe_eye.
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
        heights[index] = dfe_eye(cursors, main_index, bits, taps, effects).height

    best = int(np.argmax(heights))
    return float(phases[best]), np.column_stack((phases, heights))
