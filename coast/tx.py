"""Bench transmitter"""

import math

UI = 1 / 12e9
EDGE_20_80 = 20e-12
SWING_OPEN = 1.6
VCM = 0.45
START = 200e-12

# Flight time from the transmit pad to the main cursor at the receive pad, tt_25c
CHANNEL_DELAY = 3.22e-9

# Chosen at tt_25c from the pulse response at the receive pad by channel/choose_tx_taps.py
TX_TAPS = (-0.07, 0.83, -0.10)


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 Fibonacci LFSR, the feedback bit being the output."""
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit integer, not {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def check_taps(taps):
    if len(taps) != 3:
        raise ValueError(f"expected three taps (pre, main, post), got {taps!r}")
    pre, main, post = (float(tap) for tap in taps)
    if not all(math.isfinite(tap) for tap in (pre, main, post)):
        raise ValueError(f"taps must be finite, got {taps!r}")
    if abs(abs(pre) + abs(main) + abs(post) - 1) > 1e-6:
        raise ValueError(f"tap magnitudes must add up to 1, got {taps!r}")
    if main < 0.75:
        raise ValueError(f"main tap must be 0.75 or more, got {main}")
    return pre, main, post


def fir(bits, taps=TX_TAPS):
    """Three-tap levels in units of the full swing. The line idles at the first and last bit."""
    pre, main, post = check_taps(taps)
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    symbols = [2 * bit - 1 for bit in bits]
    padded = [symbols[0]] + symbols + [symbols[-1]]
    return [pre * padded[index + 2] + main * padded[index + 1] + post * padded[index]
            for index in range(len(symbols))]


def pwl(levels, ui=UI, edge_20_80=EDGE_20_80, swing_open=SWING_OPEN, vcm=VCM, t0=START):
    """PWL strings of the p and n legs, open circuit, with linear edges centred on bit boundaries."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("no levels")
    if any(not math.isfinite(level) or abs(level) > 1 + 1e-9 for level in levels):
        raise ValueError("levels must be finite and within the full swing")
    ramp = edge_20_80 / 0.6
    if not 0 < ramp < ui:
        raise ValueError(f"edge of {edge_20_80} s does not fit in a UI of {ui} s")
    if t0 < ramp / 2:
        raise ValueError(f"start time {t0} s leaves no room for the first edge")

    # Collect corner points of the differential level
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = t0 + index * ui
            points.append((boundary - ramp / 2, levels[index - 1]))
            points.append((boundary + ramp / 2, levels[index]))
    points.append((t0 + len(levels) * ui, levels[-1]))

    # Split about the common mode
    quarter = swing_open / 4
    positive = " ".join(f"{time:.6g} {vcm + quarter * level:.6g}" for time, level in points)
    negative = " ".join(f"{time:.6g} {vcm - quarter * level:.6g}" for time, level in points)
    return f"pwl({positive})", f"pwl({negative})"


def spice_lines(levels, start=START, vcm=VCM, pad_p="tx_p", pad_n="tx_n", ground="0", **options):
    """SPICE lines of the transmitter: sources, 50 ohm source resistors and pad capacitors."""
    positive, negative = pwl(levels, t0=start, vcm=vcm, **options)
    return [
        f"Vtx_p tx_src_p {ground} {positive}",
        f"Vtx_n tx_src_n {ground} {negative}",
        f"Rtx_p tx_src_p {pad_p} 50 $ source impedance, off-chip so it does not scale",
        f"Rtx_n tx_src_n {pad_n} 50 $ source impedance, off-chip so it does not scale",
        f"Ctx_p {pad_p} {ground} {{200f*cscale}} $ transmit pad and ESD",
        f"Ctx_n {pad_n} {ground} {{200f*cscale}} $ transmit pad and ESD",
        f"Cw_{pad_p} {pad_p} {ground} {{0.15f*wscale*cscale}} $ wire",
        f"Cw_{pad_n} {pad_n} {ground} {{0.15f*wscale*cscale}} $ wire",
    ]


def receiver_vcm(vdd):
    """Common mode of rx_term (25k over 45k from vdd), which the AC-coupled transmitter sits on."""
    return vdd * 45.0 / 70.0
