"""Bench transmitter"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coast import tx  # noqa: E402


def parse_pwl(text):
    match = re.fullmatch(r"pwl\(([^)]*)\)", text)
    assert match, f"not a PWL string: {text[:40]}"
    numbers = [float(value) for value in match.group(1).split()]
    return numbers[0::2], numbers[1::2]


def crossing(times, volts, level, rising=True):
    """First time the piecewise-linear wave crosses level in the given direction."""
    for index in range(1, len(times)):
        low, high = volts[index - 1], volts[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError(f"no crossing of {level}")


def test_prbs7_period_and_first_bits():
    print("checking PRBS7 period and first bits")
    bits = tx.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert len(set(tuple(bits[shift:shift + 127]) for shift in range(127))) == 127
    # x^7 + x^6 + 1 from all ones begins with its run of six zeros
    assert "".join(map(str, bits[:24])) == "000000100000110000101000"


def test_prbs7_seed_changes_phase_only():
    print("checking that another seed gives a shifted copy")
    reference = tx.prbs7(254)
    other = tx.prbs7(127, seed=0x01)
    assert other != reference[:127]
    assert any(reference[shift:shift + 127] == other for shift in range(127))


def test_fir_levels_for_known_pattern():
    print("checking FIR levels of an isolated one with unequal pre and post taps")
    levels = tx.fir([0, 0, 1, 0, 0], (-0.05, 0.8, -0.15))
    expected = [-0.6, -0.7, 1.0, -0.9, -0.6]
    assert all(math.isclose(level, value, abs_tol=1e-12) for level, value in zip(levels, expected))

    levels = tx.fir([1, 1, 0, 1, 1], (-0.15, 0.8, -0.05))
    expected = [0.6, 0.9, -1.0, 0.7, 0.6]
    assert all(math.isclose(level, value, abs_tol=1e-12) for level, value in zip(levels, expected))


def test_chosen_taps_are_legal():
    print(f"checking TX_TAPS {tx.TX_TAPS}")
    pre, main, post = tx.check_taps(tx.TX_TAPS)
    assert main >= 0.75 and pre <= 0 and post <= 0
    assert max(abs(level) for level in tx.fir(tx.prbs7(127))) <= 1 + 1e-12


def test_pwl_edges_and_swing():
    print("checking PWL edge timing and swing")
    ui, start, vcm = 1 / 12e9, 200e-12, 0.47
    positive, negative = tx.pwl(tx.fir([0, 0, 1, 1], (0.0, 1.0, 0.0)), ui=ui, vcm=vcm, t0=start)
    times, p_volts = parse_pwl(positive)
    n_times, n_volts = parse_pwl(negative)
    assert times == n_times
    differential = [p - n for p, n in zip(p_volts, n_volts)]

    # Open-circuit swing of 1.6 Vppd
    assert math.isclose(min(differential), -0.8, abs_tol=1e-9)
    assert math.isclose(max(differential), 0.8, abs_tol=1e-9)

    # 20 to 80 % in 20 ps, 50 % at the bit boundary
    low = crossing(times, differential, -0.8 + 0.2 * 1.6)
    high = crossing(times, differential, -0.8 + 0.8 * 1.6)
    middle = crossing(times, differential, 0.0)
    print(f"  20-80 % edge {(high - low) * 1e12:.2f} ps, 50 % at {middle * 1e12:.2f} ps")
    assert abs((high - low) - 20e-12) < 1e-12
    assert abs(middle - (start + 2 * ui)) < 0.1e-12

    # Falling edge too
    positive, negative = tx.pwl([1, 1, -1], ui=ui, vcm=vcm, t0=start)
    times, p_volts = parse_pwl(positive)
    _, n_volts = parse_pwl(negative)
    differential = [p - n for p, n in zip(p_volts, n_volts)]
    high = crossing(times, differential, 0.8 - 0.2 * 1.6, rising=False)
    low = crossing(times, differential, 0.8 - 0.8 * 1.6, rising=False)
    assert abs((low - high) - 20e-12) < 1e-12


def test_pwl_legs_complementary_about_vcm():
    print("checking that both legs mirror each other about vcm")
    vcm = 0.46
    positive, negative = tx.pwl(tx.fir(tx.prbs7(40)), vcm=vcm)
    _, p_volts = parse_pwl(positive)
    _, n_volts = parse_pwl(negative)
    assert all(abs(p + n - 2 * vcm) < 2e-6 for p, n in zip(p_volts, n_volts))
    assert max(p_volts) > vcm + 0.3 and min(p_volts) < vcm - 0.3


def test_transmitter_lines():
    print("checking the transmitter SPICE lines")
    lines = tx.spice_lines(tx.fir([0, 1, 0]), pad_p="padp", pad_n="padn", ground="vss")
    text = "\n".join(lines)
    assert len([line for line in lines if line.startswith("V")]) == 2
    assert re.search(r"^Rtx_p tx_src_p padp 50 ", text, re.MULTILINE)
    assert re.search(r"^Rtx_n tx_src_n padn 50 ", text, re.MULTILINE)
    assert re.search(r"^Ctx_p padp vss \{200f\*cscale\}", text, re.MULTILINE)
    assert re.search(r"^Ctx_n padn vss \{200f\*cscale\}", text, re.MULTILINE)


@pytest.mark.parametrize("bits, taps", [
    ([0, 2, 1], tx.TX_TAPS),
    ([0, 1, 0.5], tx.TX_TAPS),
    ([], tx.TX_TAPS),
    ([0, 1], (-0.1, 0.8, -0.2)),
    ([0, 1], (-0.15, 0.7, -0.15)),
    ([0, 1], (-0.1, 0.9)),
    ([0, 1], (float("nan"), 0.9, -0.1)),
])
def test_fir_rejects_garbled_input(bits, taps):
    print(f"checking that fir refuses bits {bits} with taps {taps}")
    with pytest.raises(ValueError):
        tx.fir(bits, taps)


@pytest.mark.parametrize("levels, options", [
    ([], {}),
    ([0.5, float("nan")], {}),
    ([0.5, 1.5], {}),
    ([1, -1], {"edge_20_80": 60e-12}),
    ([1, -1], {"t0": 0.0}),
])
def test_pwl_rejects_garbled_input(levels, options):
    print(f"checking that pwl refuses {levels} with {options}")
    with pytest.raises(ValueError):
        tx.pwl(levels, **options)


def test_prbs7_rejects_bad_seed():
    print("checking that a zero seed is refused")
    with pytest.raises(ValueError):
        tx.prbs7(10, seed=0)
