"""Statistical eye"""

import argparse
import sys
import time as clock
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
from scipy.ndimage import correlate1d
from scipy.special import ndtr

from coast.eye import Effects, _peak_time
from coast.waveform import WaveformError

UI = 1 / 12e9
TAIL = 10.0
STEP = 0.25e-12
EXACT = 12


@dataclass
class StatEye:
    """Result of stat_eye. Voltages are those the slicer sees, in V, phases are on the pulse's time axis, in s.

    ber[i, n] is the BER at phases[i] with the threshold at volts[n].
    bathtub holds the BER at 0 V at tub_phases. eye is the vertical
    opening at phase, upper less lower, and margin the width in UI of the
    bathtub below the target BER around phase. Both are 0 when the eye is
    closed, never negative, and margin is None when it was not asked for.
    """
    phases: np.ndarray
    volts: np.ndarray
    ber: np.ndarray
    openings: np.ndarray
    tub_phases: np.ndarray
    bathtub: np.ndarray
    phase: float
    eye: float
    upper: float
    lower: float
    margin: float
    peak: float
    seconds: float = 0.0


def read_pulse(path):
    """Two columns, time in s and pulse in V, with # comment lines."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise WaveformError(f"{path}:{number}: one column, time and volts needed")
        try:
            rows.append([float(words[0]), float(words[1])])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")
    return data[:, 0], data[:, 1]


def _mass(centre, lower, upper, sigma):
    """Probability of N(centre, sigma) between lower and upper, from the near tail to keep small masses exact."""
    if sigma == 0:
        inside = (lower < centre) & (centre < upper)
        edge = (lower == centre) | (upper == centre)
        return inside + 0.5 * edge
    a = (lower - centre) / sigma
    b = (upper - centre) / sigma
    return np.where(a >= 0, ndtr(-a) - ndtr(-b), ndtr(b) - ndtr(a))


def jitter_weights(dj, rj, step):
    """Dual Dirac (+-dj/2) convolved with Gaussian rj, as masses on offsets k*step.

    Each offset carries the mass of its own bin, so offsets are quantised
    to the step. Returns (k, weights).
    """
    if dj < 0 or rj < 0 or step <= 0:
        raise WaveformError("jitter and step must not be negative")
    reach = int(np.ceil((dj / 2 + TAIL * rj) / step)) + 1
    k = np.arange(-reach, reach + 1)
    lower, upper = (k - 0.5) * step, (k + 0.5) * step
    weights = 0.5 * (_mass(dj / 2, lower, upper, rj) + _mass(-dj / 2, lower, upper, rj))
    keep = weights > 0
    return k[keep], weights[keep]


def _spread(pdf, values, dv, low, high):
    """Convolve pdf with the two-point distribution of +-v for every v in values.

    Each shift is split between its two grid neighbours to keep the mean.
    Smallest first, so that the occupied span stays short. low and high
    bound the occupied part of pdf.
    """
    for value in np.sort(np.abs(values)):
        if value < 1e-12:
            continue
        whole = int(value // dv)
        part = value / dv - whole
        segment = pdf[low:high + 1].copy()
        size = len(segment)
        out = np.zeros(size + 2 * whole + 2)
        out[2 * whole + 1:2 * whole + 1 + size] += 0.5 * (1 - part) * segment
        out[2 * whole + 2:2 * whole + 2 + size] += 0.5 * part * segment
        out[1:1 + size] += 0.5 * (1 - part) * segment
        out[:size] += 0.5 * part * segment
        low, high = low - whole - 1, high + whole + 1
        if low < 0 or high >= len(pdf):
            raise WaveformError("ISI beyond the voltage grid")
        pdf[low:high + 1] = out
    return pdf


def _isi(values, volts, dv):
    """Distribution of sum_k v_k*d_k on the grid for random d_k = +-1.

    The EXACT largest terms are enumerated and binned once, the smaller
    ones are spread on the grid, so that the extremes move by less than
    one grid step.
    """
    values = np.abs(values[np.abs(values) >= 1e-12])
    order = np.argsort(values)
    large, small = values[order[-EXACT:]], values[order[:-EXACT]]
    sums = np.zeros(1)
    for value in large:
        sums = np.concatenate((sums + value, sums - value))
    pdf = _bin(sums, np.full(len(sums), 1 / len(sums)), volts, dv)
    occupied = np.flatnonzero(pdf)
    return _spread(pdf, small, dv, occupied[0], occupied[-1])


def _bin(values, weights, volts, dv):
    """Linear binning of weighted values onto the voltage grid."""
    position = (values - volts[0]) / dv
    index = np.floor(position).astype(int)
    part = position - index
    size = len(volts)
    if index.min() < 0 or index.max() >= size - 1:
        raise WaveformError("ISI beyond the voltage grid")
    pdf = np.bincount(index, weights * (1 - part), minlength=size + 1)
    pdf += np.bincount(index + 1, weights * part, minlength=size + 1)
    return pdf[:size]


def _kernel(shift, sigma, dv):
    if sigma > 0:
        first = int(np.floor((shift - TAIL * sigma) / dv))
        last = int(np.ceil((shift + TAIL * sigma) / dv))
        x = np.arange(first, last + 1) * dv - shift
        return first, ndtr(x / sigma)
    first = int(np.floor(shift / dv)) - 1
    x = np.arange(first, first + 4) * dv - shift
    return first, np.where(np.abs(x) < 1e-9 * dv, 0.5, (x > 0).astype(float))


def _below(pdf, shift, sigma, dv):
    """P(y < volts[n]) for y = x + shift + N(0, sigma), x having pdf on the grid.

    Terms are summed as positive numbers only, so that tails near 1e-15
    keep their accuracy.
    """
    size = len(pdf)
    first, kernel = _kernel(shift, sigma, dv)
    occupied = np.flatnonzero(pdf)
    low, high = occupied[0], occupied[-1]

    # Add the transition band of the noise
    full = np.convolve(pdf[low:high + 1], kernel)
    index = np.arange(size) - first - low
    valid = (index >= 0) & (index < len(full))
    result = np.zeros(size)
    result[valid] = full[index[valid]]

    # Add the mass already wholly below
    index = np.arange(size) - (first + len(kernel))
    total = np.cumsum(pdf)
    below = index >= 0
    result[below] += total[np.minimum(index[below], size - 1)]
    return result


def _below_at(pdf, volts, shift, sigma, level):
    """P(y < level) for one level, the same sum as _below."""
    dv = volts[1] - volts[0]
    centre = level - shift - volts[0]
    low = max(int(np.ceil((centre - TAIL * sigma) / dv)), 0)
    high = min(int(np.floor((centre + TAIL * sigma) / dv)) + 1, len(pdf))
    if high <= low:
        return float(pdf[:max(low, 0)].sum())
    x = level - shift - volts[low:high]
    if sigma > 0:
        band = np.dot(pdf[low:high], ndtr(x / sigma))
    else:
        band = np.dot(pdf[low:high], np.where(np.abs(x) < 1e-9 * dv, 0.5, (x > 0).astype(float)))
    return float(pdf[:low].sum() + band)


def _crossing(values, positions, target, rising):
    """Position where log10 of values crosses target between grid points."""
    logs = np.log10(np.maximum(values, 1e-300))
    goal = np.log10(target)
    if rising:
        i = int(np.argmax(values >= target))
        if i == 0:
            return positions[0]
        a, b = i - 1, i
    else:
        i = len(values) - 1 - int(np.argmax(values[::-1] >= target))
        if i == len(values) - 1:
            return positions[-1]
        a, b = i, i + 1
    fraction = (goal - logs[a]) / (logs[b] - logs[a])
    return positions[a] + fraction * (positions[b] - positions[a])


class _Model:
    def __init__(self, time, pulse, taps, noise, effects, ui):
        self.time = time
        self.pulse = pulse
        self.ui = ui
        self.noise = noise
        self.effects = effects
        self.weights = effects.feedback(taps)
        self.peak = _peak_time(time, pulse)
        self.pre = int(np.floor((self.peak - time[0]) / ui))
        self.post = max(int(np.floor((time[-1] - self.peak) / ui)), len(self.weights))
        self.linear = effects.compression is None

    def cursors(self, instants):
        """Cursor rows at each instant, main first, then post-cursors, then pre-cursors."""
        offsets = np.concatenate(([0], np.arange(1, self.post + 1), -np.arange(1, self.pre + 1)))
        at = instants[:, None] + self.ui * offsets[None, :]
        return np.interp(at, self.time, self.pulse, left=0.0, right=0.0)

    def grid(self, rows):
        """Voltage grid wide enough for every instant, with a step well below the noise."""
        taps = len(self.weights)
        fed = np.abs(rows[:, 1:1 + taps] - self.weights).sum(axis=1) if self.linear else 0
        rest = np.abs(rows[:, 1 + taps:]).sum(axis=1)
        if self.linear:
            reach = np.max(np.abs(rows[:, 0]) + fed + rest)
        else:
            reach = max(np.max(np.abs(self.effects.compression[1])) + np.abs(self.weights).sum(), rest.max())
        dv = min(50e-6, self.noise / 20) if self.noise > 0 else 50e-6
        half = int(np.ceil((reach + TAIL * self.noise) / dv)) + rows.shape[1] + 4
        if half > 200_000:
            dv *= half / 200_000
            half = 200_000
        return dv, dv * np.arange(-half, half + 1)

    def conditional(self, row, volts, dv):
        """Distributions of the noiseless sample for d = +1 and d = -1, each as (pdf, shift)."""
        taps = len(self.weights)
        main = row[0]

        # Residual ISI with the taps subtracted
        if self.linear:
            pdf = _isi(np.concatenate((row[1:1 + taps] - self.weights, row[1 + taps:])), volts, dv)
            return (pdf, main), (pdf, -main)

        # Enumerate the fed-back bits around the compression, the rest on the grid
        pdf = _isi(row[1 + taps:], volts, dv)
        occupied = np.flatnonzero(pdf)
        rest = volts[occupied]
        patterns = np.array(list(product((1.0, -1.0), repeat=taps))).reshape(2 ** taps, taps)
        before = patterns @ row[1:1 + taps]
        after = patterns @ self.weights
        weights = np.broadcast_to(pdf[occupied] / len(patterns), (len(patterns), len(occupied))).ravel()
        result = []
        for symbol in (1.0, -1.0):
            linear = symbol * main + before[:, None] + rest[None, :]
            values = self.effects.compress(linear) - after[:, None]
            result.append((_bin(values.ravel(), weights, volts, dv), 0.0))
        return tuple(result)


def stat_eye(time, pulse, taps=None, dj=5e-12, rj=0.4e-12, noise=1e-3, ber=1e-12, effects=None,
             ui=UI, step=STEP, phase=None, margin=True):
    """Statistical eye of a pulse response with random +-1 bits, DFE taps, jitter and noise.

    The sample for bit d at instant t is y = h0(t)*d + sum_k h_k(t)*d_k -
    sum_j W_j*d(k-j) + n, with h_k the pulse at t + k*ui, W the taps
    (volts, tap 1 first) as Effects.feedback gives them and n Gaussian of
    noise V rms. The ISI distribution is built by convolving two-point
    distributions on a voltage grid. Jitter moves t only, the taps are not
    jittered. BER(t, v) = 0.5*(P(y < v | +1) + P(y > v | -1)). The scan
    covers one UI centred on the pulse peak in steps of step, and the
    bathtub a further half UI on each side. With phase given, only that
    phase is evaluated (a fast path), taken like cursors_from_pulse as the
    instant nearest the peak, and margin=False skips the bathtub. A coarser
    step is faster but moves the jitter offsets to multiples of the step.
    With noise 0 the levels are exact to a few grid steps (50 uV).
    """
    started = clock.time()
    effects = Effects() if effects is None else effects
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if noise < 0 or not 0 < ber < 0.5:
        raise WaveformError("noise must not be negative and ber must lie between 0 and 0.5")
    taps = np.asarray([] if taps is None else taps, dtype=float)
    if taps.ndim != 1 or not np.all(np.isfinite(taps)):
        raise WaveformError("taps must be a 1-D array of finite values")
    if ui <= 0 or not 0 < step < ui / 4:
        raise WaveformError("ui must be positive and step less than a quarter UI")
    model = _Model(time, pulse, taps, noise, effects, ui)
    origin = model.peak if phase is None else phase + ui * np.round((model.peak - phase) / ui)
    offsets, weights = jitter_weights(dj, rj, step)
    reach = offsets.max()

    # Pick the phases of the map and of the bathtub
    half = int(np.floor(ui / 2 / step)) if phase is None else 0
    map_k = np.arange(-half, half + 1)
    wide = int(np.floor(ui / 2 / step)) if margin else 0
    tub_k = np.arange(-wide - half, wide + half + 1) if margin else np.zeros(0, dtype=int)
    first = min(map_k[0], tub_k[0] if margin else 0) - reach
    last = max(map_k[-1], tub_k[-1] if margin else 0) + reach
    instants = origin + step * np.arange(first, last + 1)
    rows = model.cursors(instants)
    dv, volts = model.grid(rows)

    # Evaluate every instant
    in_map = np.zeros(len(instants), dtype=bool)
    in_map[map_k[0] - reach - first:map_k[-1] + reach - first + 1] = True
    level = -effects.offset / (1 - effects.kickback)
    below = np.zeros((in_map.sum(), len(volts)))
    above = np.zeros_like(below)
    tub_below = np.zeros(len(instants))
    tub_above = np.zeros(len(instants))
    row_index = 0
    for i, row in enumerate(rows):
        (plus, plus_shift), (minus, minus_shift) = model.conditional(row, volts, dv)
        if margin:
            tub_below[i] = _below_at(plus, volts, plus_shift, noise, level)
            tub_above[i] = _below_at(minus[::-1], volts, -minus_shift, noise, -level)
        if in_map[i]:
            below[row_index] = _below(plus, plus_shift, noise, dv)
            if model.linear:
                above[row_index] = below[row_index][::-1]
            else:
                above[row_index] = _below(minus[::-1], -minus_shift, noise, dv)[::-1]
            row_index += 1

    # Mix over the jitter offsets
    count = len(map_k)
    kernel = np.zeros(2 * reach + 1)
    kernel[offsets + reach] = weights
    mixed_below = correlate1d(below, kernel, axis=0, mode="constant")[reach:reach + count]
    mixed_above = correlate1d(above, kernel, axis=0, mode="constant")[reach:reach + count]

    # Find the levels at the target BER
    uppers = np.array([_crossing(row, volts, ber, True) for row in mixed_below])
    lowers = np.array([_crossing(row, volts, ber, False) for row in mixed_above])
    scale = 1 - effects.kickback
    openings = np.maximum(scale * (uppers - lowers), 0.0)

    # Take the middle of equal openings, so that a flat-topped pulse gives its centre
    tied = np.flatnonzero(openings >= openings.max() - 1e-7)
    best = int(tied[np.argmin(np.abs(tied - tied.mean()))])
    phases = origin + step * map_k

    # Find the bathtub opening around the best phase
    bathtub = np.zeros(len(tub_k))
    for offset, weight in zip(offsets, weights):
        index = tub_k + offset - first
        bathtub += weight * 0.5 * (tub_below[index] + tub_above[index])
    tub_phases = origin + step * tub_k
    width = float(_opening(bathtub, tub_phases, phases[best], ber) / ui) if margin else None

    ber_map = 0.5 * (mixed_below + mixed_above)
    result = StatEye(phases=phases, volts=scale * volts + effects.offset, ber=ber_map, openings=openings,
                     tub_phases=tub_phases, bathtub=bathtub, phase=float(phases[best]), eye=float(openings[best]),
                     upper=float(scale * uppers[best] + effects.offset),
                     lower=float(scale * lowers[best] + effects.offset), margin=width, peak=model.peak,
                     seconds=clock.time() - started)
    return result


def _opening(bathtub, phases, centre, ber):
    """Width of the run of bathtub below ber that contains centre, edges interpolated in log10."""
    i = int(np.argmin(np.abs(phases - centre)))
    if bathtub[i] > ber:
        return 0.0
    left = i
    while left > 0 and bathtub[left - 1] <= ber:
        left -= 1
    right = i
    while right < len(bathtub) - 1 and bathtub[right + 1] <= ber:
        right += 1
    if left == 0 or right == len(bathtub) - 1:
        raise WaveformError("bathtub still open at the end of the scan")
    logs = np.log10(np.maximum(bathtub, 1e-300))
    goal = np.log10(ber)
    start = phases[left - 1] + (goal - logs[left - 1]) / (logs[left] - logs[left - 1]) * (phases[left] - phases[left - 1])
    stop = phases[right] + (goal - logs[right]) / (logs[right + 1] - logs[right]) * (phases[right + 1] - phases[right])
    return stop - start


def plot(result, path, ber, ui=UI):
    """BER contours over one UI and the bathtub at 0 V in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Keep the voltages where the map is not saturated
    logs = np.log10(np.maximum(result.ber, 1e-30))
    useful = np.flatnonzero((logs < -0.4).any(axis=0) & (logs > -30).any(axis=0))
    columns = slice(max(useful[0] - 20, 0), useful[-1] + 21) if len(useful) else slice(None)
    figure, (contours, tub) = plt.subplots(1, 2, figsize=(11, 4.5))
    phase_ps = (result.phases - result.peak) * 1e12
    levels = np.arange(-18, 0, 3)
    drawn = contours.contourf(phase_ps, result.volts[columns] * 1e3, logs[:, columns].T,
                              levels=np.concatenate(([-30], levels, [0])), cmap="viridis")
    contours.contour(phase_ps, result.volts[columns] * 1e3, logs[:, columns].T, levels=[np.log10(ber)],
                     colors="white", linewidths=1.2)
    figure.colorbar(drawn, ax=contours, label="log10 BER")
    contours.set_xlabel("phase from pulse peak (ps)")
    contours.set_ylabel("threshold (mV)")
    contours.set_title(f"eye {result.eye * 1e3:.1f} mV at {(result.phase - result.peak) * 1e12:+.2f} ps")

    tub.plot((result.tub_phases - result.peak) * 1e12, np.log10(np.maximum(result.bathtub, 1e-30)))
    tub.axhline(np.log10(ber), color="grey", linestyle="--")
    tub.set_ylim(-20, 0)
    tub.set_xlabel("phase from pulse peak (ps)")
    tub.set_ylabel("log10 BER at 0 V")
    margin = "not computed" if result.margin is None else f"{result.margin:.3f} UI"
    tub.set_title(f"bathtub, opening {margin}")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def _taps(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"taps {text!r} are not numbers") from None
    if len(values) != 5 or not all(np.isfinite(values)):
        raise argparse.ArgumentTypeError(f"taps {text!r} are not five finite numbers (T1,T2,T3,T4,T5 in mV)")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coast.stateye",
                                     description="Statistical eye of a pulse response at 12 Gb/s")
    parser.add_argument("pulse", help="two columns, time in s and volts, # comments")
    parser.add_argument("--taps", type=_taps, default=[0.0] * 5, help="T1,T2,T3,T4,T5 in mV")
    parser.add_argument("--dj", type=float, default=5.0, help="ps peak to peak, dual Dirac")
    parser.add_argument("--rj", type=float, default=0.4, help="ps rms")
    parser.add_argument("--noise", type=float, default=1.0, help="mV rms")
    parser.add_argument("--ber", type=float, default=1e-12)
    parser.add_argument("--plot", help="PNG with the BER contours and the bathtub")
    arguments = parser.parse_args(argv)

    try:
        time, pulse = read_pulse(arguments.pulse)
        print(f"stateye: {len(time)} points from {arguments.pulse}, peak {pulse.max() * 1e3:.1f} mV",
              file=sys.stderr, flush=True)
        result = stat_eye(time, pulse, np.array(arguments.taps) * 1e-3, dj=arguments.dj * 1e-12,
                          rj=arguments.rj * 1e-12, noise=arguments.noise * 1e-3, ber=arguments.ber)
    except WaveformError as error:
        print(f"stateye: error: {error}", file=sys.stderr)
        return 2
    print(f"stateye: {len(result.phases)} phases in {result.seconds:.2f} s", file=sys.stderr, flush=True)
    print(f"eye_mv = {result.eye * 1e3:.2f}")
    print(f"margin_ui = {result.margin:.4f}")
    print(f"phase_ps = {(result.phase - result.peak) * 1e12:+.2f}")
    if arguments.plot:
        plot(result, arguments.plot, arguments.ber)
        print(f"stateye: wrote {arguments.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
