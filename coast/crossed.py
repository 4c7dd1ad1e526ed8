"""Front-end compression at the crossed corners."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from coast.summer_bench import SummerError, compression_db

REFERENCE = "tt_25c"
# The sum of the pulse cursors at the summer output at tt_25c, the channel's largest low-frequency level
CHANNEL_OUTPUT = 0.2


class CrossedError(RuntimeError):
    pass


def read_table(path):
    """Source and output columns of a compression table, in rising source order."""
    path = Path(path)
    if not path.exists():
        raise CrossedError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CrossedError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[1] != 2 or len(data) < 3:
        raise CrossedError(f"{path} needs two columns and three rows or more")
    return data[:, 0], data[:, 1]


def small_signal_gain(source, output):
    """Slope of the transfer across zero, between the last negative and the first positive source."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if not np.all(np.isfinite(output)) or not np.any(source < 0) or not np.any(source > 0):
        raise CrossedError("the transfer must hold finite outputs on both sides of 0")
    below = np.flatnonzero(source < 0)[-1]
    above = np.flatnonzero(source > 0)[0]
    gain = (output[above] - output[below]) / (source[above] - source[below])
    if gain <= 0:
        raise CrossedError(f"the small-signal gain {gain:g} is not positive")
    return float(gain)


def worst_compression(source, output, level):
    """Compression at +level and -level, the more compressed side."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)

    # Mirror the transfer for the negative side, which compression_db does not take
    try:
        return min(compression_db(source, output, level), compression_db(-source[::-1], -output[::-1], level))
    except SummerError as error:
        raise CrossedError(str(error)) from error


def figures(source, output, channel_level):
    """Gain, linear and largest output, and compression at the channel's level and at CHANNEL_OUTPUT."""
    gain = small_signal_gain(source, output)
    centre = float(np.interp(0.0, source, output))
    return {"gain": gain,
            "linear_mv": 1e3 * gain * channel_level,
            "channel_db": worst_compression(source, output, channel_level),
            "full_db": worst_compression(source, output, CHANNEL_OUTPUT / gain),
            "largest_mv": 1e3 * float(np.max(np.abs(np.asarray(output) - centre)))}


def crossing_figures(tables):
    """Figures of every crossing from its (source, output) table, at the source level of tt_25c's 200 mV."""
    if REFERENCE not in tables:
        raise CrossedError(f"no {REFERENCE} table, which sets the channel's level")
    channel_level = CHANNEL_OUTPUT / small_signal_gain(*tables[REFERENCE])
    return channel_level, {name: figures(*table, channel_level) for name, table in tables.items()}


def most_compressed(found):
    """The crossing other than tt_25c with the lowest compression at the channel's level."""
    crossings = {name: values["channel_db"] for name, values in found.items() if name != REFERENCE}
    if not crossings:
        raise CrossedError("no crossing besides tt_25c")
    if any(not math.isfinite(value) for value in crossings.values()):
        raise CrossedError("a crossing's compression is NaN or infinite")
    return min(crossings, key=crossings.get)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front-end compression of a crossed-corner run")
    parser.add_argument("run", type=Path, help="run folder of benches/crossed.sh")
    args = parser.parse_args(argv)

    # Read every crossing's table
    folders = sorted(path.parent.parent for path in args.run.glob("*/compression/compression_table.txt"))
    expected = sorted(path for path in args.run.iterdir() if (path / "result").exists())
    missing = [path.name for path in expected if path not in folders]
    if missing:
        raise SystemExit(f"crossed: no compression table for {', '.join(missing)}")
    tables = {folder.name: read_table(folder / "compression" / "compression_table.txt") for folder in folders}

    # Print the figures and the most compressed crossing
    try:
        channel_level, found = crossing_figures(tables)
        worst = most_compressed(found)
    except CrossedError as error:
        raise SystemExit(f"crossed: {error}")
    print(f"crossed: channel level {1e3 * channel_level:.1f} mV of source, {1e3 * CHANNEL_OUTPUT:.0f} mV "
          f"linear at {REFERENCE}")
    print(f"{'crossing':16} {'gain':>6} {'linear_mV':>10} {'channel_dB':>11} {'at_200mV_dB':>12} {'largest_mV':>11}")
    for name, values in found.items():
        print(f"{name:16} {values['gain']:6.3f} {values['linear_mv']:10.1f} {values['channel_db']:11.3f} "
              f"{values['full_db']:12.3f} {values['largest_mv']:11.1f}")
    print(f"crossed: the front end compresses most at {worst} ({found[worst]['channel_db']:.3f} dB at the "
          "channel's level)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
