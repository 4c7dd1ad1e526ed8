"""Waveform measurements"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The file must hold one header line of vector names, the first being time,
    then one row per time point. Names are matched without regard to case.
    Returns (time, {name: values}).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Check the header
    header = [word.lower() for word in lines[0].split()]
    if header[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with time "
                            "(set wr_vecnames and wr_singlescale before wrdata)")
    if header.count("time") > 1:
        raise WaveformError(f"{path}: several time columns (set wr_singlescale before wrdata)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated names in header")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no vector {name!r} (header has {' '.join(header)})")
        columns[name] = header.index(name.lower())

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # Reject NaN and a time column that goes back or stalls
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise WaveformError(f"{path}:{row}: NaN or infinite value")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}:{row}: time does not increase")

    return time, {name: data[:, column] for name, column in columns.items()}


def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError("time and values must be 1-D arrays of equal length, at least 2")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, values


def sample(time, values, at):
    """Linear interpolation of values at the instants in at."""
    time, values = _check_waveform(time, values)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]) or np.any(np.isnan(at)):
        raise WaveformError(f"instant outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, values)


def crossings(time, values, level, rising=True):
    """Interpolated instants where values cross level upwards (or downwards)."""
    time, values = _check_waveform(time, values)
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_bits(time, values, at, vdd, allow_undecided=False):
    """CMOS levels at the instants: 1 at 70% of vdd or above, 0 at 30% or below.

    A level between the two raises WaveformError, or gives -1 when
    allow_undecided is set, so that it is never taken as a 0.
    """
    level = sample(time, values, at)
    bits = np.full(level.shape, -1, dtype=int)
    bits[level >= 0.7 * vdd] = 1
    bits[level <= 0.3 * vdd] = 0
    undecided = np.nonzero(bits.ravel() < 0)[0]
    if len(undecided) and not allow_undecided:
        first = undecided[0]
        raise WaveformError(f"{len(undecided)} undecided levels, first "
                            f"{level.ravel()[first]:.3f} V at {np.ravel(at)[first]:.4g} s")
    return bits


def align(sent, received, max_shift):
    """Find the shift with the most matches, where received[k] is compared with sent[k - shift].

    Shifts from -max_shift to max_shift are tried. A received value other
    than 0 or 1 never matches. Returns (shift, errors, compared).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1 or not len(sent) or not len(received):
        raise WaveformError("sent and received must be non-empty 1-D bit arrays")
    if not np.all((sent == 0) | (sent == 1)):
        raise WaveformError("sent bits must be 0 or 1")
    if max_shift < 0 or max_shift >= min(len(sent), len(received)):
        raise WaveformError(f"max_shift {max_shift} leaves no overlap")

    # Try every shift, smallest magnitude first so that a tie keeps the nearest
    best = None
    for shift in sorted(range(-max_shift, max_shift + 1), key=lambda s: (abs(s), s < 0)):
        first = max(0, shift)
        last = min(len(received), len(sent) + shift)
        if last <= first:
            continue
        compared = last - first
        matches = int(np.sum(received[first:last] == sent[first - shift:last - shift]))
        if best is None or matches > best[0]:
            best = (matches, shift, compared - matches, compared)
    return best[1], best[2], best[3]


def eye_height(y, bits):
    """Least y where the bit is 1 less the greatest y where it is 0 (negative when closed)."""
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits)
    if y.shape != bits.shape:
        raise WaveformError(f"{y.shape} samples against {bits.shape} bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise WaveformError("bits must be 0 or 1")
    if np.any(np.isnan(y)):
        raise WaveformError("NaN sample")
    ones, zeros = y[bits == 1], y[bits == 0]
    if not len(ones) or not len(zeros):
        raise WaveformError(f"{len(ones)} ones and {len(zeros)} zeros, both needed")
    return float(ones.min() - zeros.max())


def energy_pj(time, supply_current, vdd, t_start, t_stop, bit_rate):
    """Mean supply power over [t_start, t_stop] divided by the bit rate, in pJ.

    supply_current is the current delivered by the supply. Note that ngspice
    gives i(vsource) into the positive node, so pass -i(vdd).
    """
    time, supply_current = _check_waveform(time, supply_current)
    if not t_stop > t_start:
        raise WaveformError(f"window {t_start:.4g} to {t_stop:.4g} s is empty")
    if bit_rate <= 0 or vdd <= 0:
        raise WaveformError("vdd and bit_rate must be positive")

    # Integrate over the window with interpolated end points
    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_current = np.concatenate((sample(time, supply_current, [t_start]),
                                     supply_current[inside],
                                     sample(time, supply_current, [t_stop])))
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    power = vdd * charge / (t_stop - t_start)

    # A supply that absorbs power on average means a sign slip
    if power <= 0:
        raise WaveformError(f"mean supply power {power:.4g} W is not positive "
                            "(pass the current delivered, -i(vdd) in ngspice)")
    return power / bit_rate * 1e12
