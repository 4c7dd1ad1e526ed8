import math

import numpy as np
import pytest

from coast import slicer_bench as bench


def linear_slicer(offset, step=0.75e-3):
    """Vote of a slicer whose threshold is offset - step*code, seeing 0 V."""
    return lambda code: 1 if 0 > offset - step * code else -1


# Bisection result

def test_bisected_gives_the_middle():
    print("bisection midpoint")
    assert bench.bisected(0.0125, 0.025, -0.2, 0.2, 5) == pytest.approx(0.01875)


@pytest.mark.parametrize("low, high", [(-0.2, -0.1875), (0.1875, 0.2)])
def test_bisected_at_an_end_fails(low, high):
    with pytest.raises(bench.SlicerError):
        bench.bisected(low, high, -0.2, 0.2, 5)


@pytest.mark.parametrize("low, high, trials", [(0.0, 0.05, 5), (0.02, 0.01, 5), (math.nan, 0.0125, 5),
                                               (0.0125, 0.025, 6)])
def test_bisected_garbled_fails(low, high, trials):
    with pytest.raises(bench.SlicerError):
        bench.bisected(low, high, -0.2, 0.2, trials)


# Search

def test_search_steps_down_to_the_flip():
    print("search of a slicer 30 mV high")
    # A threshold of -30.2 mV rises 0.75 mV a code downward, so code -41 is the first to read zeros
    assert bench.search(linear_slicer(-30.2e-3)) == -41
    assert bench.search(linear_slicer(30.2e-3)) == 41


def test_search_stops_at_the_first_flipped_code():
    votes = {0: 1, -1: 1, -2: -1}
    assert bench.search(lambda code: votes[code]) == -2
    votes = {0: -1, 1: -1, 2: 1}
    assert bench.search(lambda code: votes[code]) == 2


@pytest.mark.parametrize("offset", [0.25, -0.25])
def test_search_off_either_end_fails(offset):
    with pytest.raises(bench.CalibrationError):
        bench.search(linear_slicer(offset))


def test_search_refuses_a_garbled_vote():
    with pytest.raises(bench.SlicerError):
        bench.search(lambda code: 0)


# Residuals and worsts

def test_residual_takes_the_mean_of_both_polarities():
    assert bench.residual(0.044, -0.054, 0.143) == pytest.approx(0.044 - 0.0445)
    assert bench.residual(0.010, 0.020, 0.020) == pytest.approx(-0.010)


def test_residual_garbled_fails():
    with pytest.raises(bench.SlicerError):
        bench.residual(0.01, math.nan, 0.0)


def test_worst_in_both_orders():
    assert bench.worst([0.003, -0.007]) == pytest.approx(0.007)
    assert bench.worst([-0.007, 0.003]) == pytest.approx(0.007)


@pytest.mark.parametrize("values", [[], [0.001, math.inf], [0.001, None]])
def test_worst_garbled_fails(values):
    with pytest.raises(bench.SlicerError):
        bench.worst(values)


def test_reach_takes_the_smaller_side_in_both_orders():
    assert bench.reach(0.20, 0.01, -0.14) == pytest.approx(0.15)
    assert bench.reach(0.16, 0.01, -0.18) == pytest.approx(0.15)


def test_reach_the_wrong_way_fails():
    with pytest.raises(bench.SlicerError):
        bench.reach(-0.14, 0.01, 0.20)


# DAC levels and steps

def test_trim_levels_add_up_the_bits():
    bits = 1e-3 * 2.0 ** np.arange(9)
    bits[8] = -0.256
    levels = bench.trim_levels(0.0, bits)
    assert levels[bench.code_index(5)] == pytest.approx(5e-3)
    assert levels[bench.code_index(-1)] == pytest.approx(-1e-3)
    assert levels[bench.code_index(-256)] == pytest.approx(-0.256)


def test_trim_levels_garbled_fails():
    with pytest.raises(bench.SlicerError):
        bench.trim_levels(0.0, [1e-3] * 8)


def test_largest_step_finds_the_carry_in_both_orders():
    levels = np.arange(-256, 256, dtype=float)
    levels[256 + 10:] += 1.0
    ordered = np.roll(levels, -256)
    assert bench.largest_step(ordered, 0.5) == pytest.approx(1.0)
    assert bench.largest_step(ordered[::-1][np.argsort(np.arange(512)[::-1])], 0.5) == pytest.approx(1.0)
    levels = np.arange(-256, 256, dtype=float)
    levels[256 - 10:] += 2.0
    assert bench.largest_step(np.roll(levels, -256), 0.5) == pytest.approx(1.5)


def test_trim_gain_takes_the_steepest_pair_in_both_orders():
    levels = 1e-3 * np.roll(np.arange(-256, 256, dtype=float), -256)
    steep = {-256: 0.20, 0: 0.0, 64: -0.064, 255: -0.15}
    assert bench.trim_gain(steep, levels) == pytest.approx(1.0)
    steep = {-256: 0.25, -64: 0.064, 0: 0.0, 255: -0.19}
    assert bench.trim_gain(steep, levels) == pytest.approx(1.0)


def test_threshold_model_passes_every_point_and_refuses_a_rising_one():
    model = bench.threshold_model([-256, 0, -11, 255], [0.285, 0.035, 0.044, -0.119])
    assert float(model(-11)) == pytest.approx(0.044)
    assert float(model(-5)) < 0.044
    with pytest.raises(bench.SlicerError):
        bench.threshold_model([-256, 0, 255], [-0.2, 0.0, 0.2])
