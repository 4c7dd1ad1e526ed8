#!/usr/bin/env python3
"""Transmitter tap choice"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import build_channel  # noqa: E402
from coast import tx  # noqa: E402

# Reach of the DFE referred to the pad, summer output reach over a gain of 1.2
TAP1_REACH = 0.151 / 1.2
TAP_REACH = 0.027 / 1.2
DFE_TAPS = 5
TAIL = 40
TAP_STEP = 0.01


def sample_grid(time, pulse, phases, ui):
    """Pulse samples at phase + k ui for k = -3 .. TAIL + 1, one row per k."""
    offsets = np.arange(-3, TAIL + 2)
    return offsets, np.interp(phases[None, :] + offsets[:, None] * ui, time, pulse)


def cursors(samples, taps):
    """Cursors h(-2) .. h(TAIL) of the equalised pulse, one column per phase."""
    pre, main, post = taps
    return pre * samples[2:, :] + main * samples[1:-1, :] + post * samples[:-2, :]


def eye_estimate(values):
    """Main cursor less all the ISI that a five-tap DFE of the summer's reach leaves."""
    main = values[2]
    residual = np.abs(values[:2]).sum(axis=0) + np.abs(values[3 + DFE_TAPS:]).sum(axis=0)
    residual += np.maximum(0.0, values[3] - TAP1_REACH) + np.maximum(0.0, -values[3])
    residual += np.maximum(0.0, np.abs(values[4:3 + DFE_TAPS]) - TAP_REACH).sum(axis=0)
    return main - residual


def choose(verbose=True):
    ui = tx.UI

    # Pulse response of one bit at the receive pad, tt_25c
    start = 100e-12
    time, pulse = build_channel.pulse_response(ui=ui, edge_20_80=tx.EDGE_20_80,
                                               amplitude=tx.SWING_OPEN / 2, start=start)
    time = time - start
    peak = time[np.argmax(pulse)]
    phases = np.arange(peak - ui / 2, peak + ui / 2, 1e-12)
    _, samples = sample_grid(time, pulse, phases, ui)

    # Search taps on a grid, each at its best phase
    best = None
    for pre in np.arange(0, 0.25 + 1e-9, TAP_STEP):
        for post in np.arange(0, 0.25 - pre + 1e-9, TAP_STEP):
            taps = (-round(float(pre), 2), round(float(1 - pre - post), 2), -round(float(post), 2))
            scores = eye_estimate(cursors(samples, taps))
            index = int(np.argmax(scores))
            if best is None or scores[index] > best[0]:
                best = (scores[index], taps)

    # Report before and after
    if verbose:
        for label, taps in (("no equalisation", (0.0, 1.0, 0.0)), ("chosen", best[1])):
            values = cursors(samples, taps)
            scores = eye_estimate(values)
            index = int(np.argmax(scores))
            print(f"  {label}: taps {taps}, phase {phases[index] * 1e12:.0f} ps after the bit starts, "
                  f"eye estimate {scores[index] * 1e3:.1f} mV")
            print("    cursors (mV): " + ", ".join(
                f"h{k}={values[k + 2, index] * 1e3:.1f}" for k in range(-2, 7)))
    return best[1]


def main():
    print("choosing transmitter taps at tt_25c")
    taps = choose()
    print(f"TX_TAPS = {taps}")
    if tuple(taps) != tuple(tx.TX_TAPS):
        print(f"coast/tx.py holds {tx.TX_TAPS}, update it")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
