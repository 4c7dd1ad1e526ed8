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


# Flip search on simulated votes

def votes_of(offset, codes, step=0.75e-3):
    vote = linear_slicer(offset, step)
    return {code: vote(code) for code in codes}


def searched(offset, guess, step=0.75e-3):
    """Votes of a linear slicer gathered as the bench gathers them, and the number of probes."""
    votes = votes_of(offset, (0, bench.TRIM_LOW, bench.TRIM_HIGH), step)
    for count in range(bench.PROBE_LIMIT):
        probe = bench.next_probe(votes, guess)
        if probe is None:
            return votes, count
        votes[probe] = linear_slicer(offset, step)(probe)
    raise AssertionError("no flip within the probe limit")


@pytest.mark.parametrize("guess", [41, 38, 46, 0, 200, -100])
def test_next_probe_finds_the_flip_from_any_guess(guess):
    print(f"flip search from code {guess}")
    votes, count = searched(30.2e-3, guess)
    assert votes[40] == -1 and votes[41] == 1
    assert bench.calibrated(votes) == 41
    assert count <= {41: 2, 38: 6, 46: 6}.get(guess, bench.PROBE_LIMIT)


def test_calibrated_matches_offset_cal_on_both_sides():
    # Threshold 30.2 mV above: offset_cal steps up to the first code reading ones
    votes, _ = searched(30.2e-3, 41)
    assert bench.calibrated(votes) == bench.search(linear_slicer(30.2e-3)) == 41
    # Threshold 30.2 mV below: it steps down to the first code reading zeros, one under the flip
    votes, _ = searched(-30.2e-3, -40)
    assert votes[-41] == -1 and votes[-40] == 1
    assert bench.calibrated(votes) == bench.search(linear_slicer(-30.2e-3)) == -41


@pytest.mark.parametrize("offset", [0.25, -0.25])
def test_flip_off_either_end_fails(offset):
    votes = votes_of(offset, (0, bench.TRIM_LOW, bench.TRIM_HIGH))
    with pytest.raises(bench.CalibrationError):
        bench.flip_bracket(votes)
    with pytest.raises(bench.CalibrationError):
        bench.next_probe(votes, 0)


def test_flip_bracket_refuses_garbled_votes():
    with pytest.raises(bench.SlicerError):
        bench.flip_bracket({0: 1, bench.TRIM_HIGH: 1})
    with pytest.raises(bench.SlicerError):
        bench.flip_bracket({bench.TRIM_LOW: -1, 0: 0, bench.TRIM_HIGH: 1})
    with pytest.raises(bench.SlicerError):
        bench.flip_bracket({bench.TRIM_LOW: -1, 10: 1, 20: -1, bench.TRIM_HIGH: 1})


def test_calibrated_needs_neighbouring_votes():
    with pytest.raises(bench.SlicerError):
        bench.calibrated({bench.TRIM_LOW: -1, 0: -1, 50: 1, bench.TRIM_HIGH: 1})


def test_vote_of_reads_the_moved_end():
    low, high = bench.single_trial(0.0432)
    assert low.endswith("- 1e-3") and high.endswith("+ 1e-3")
    assert bench.vote_of({"low_t": 0.0422, "high_t": 0.0432}, "t", 0.0432) == 1
    assert bench.vote_of({"low_t": 0.0432, "high_t": 0.0442}, "t", 0.0432) == -1
    with pytest.raises(bench.SlicerError):
        bench.vote_of({"low_t": 0.0422, "high_t": 0.0442}, "t", 0.0432)


def test_predicted_flip_on_a_linear_dac():
    print("predicted flip")
    levels = 2e-3 * np.roll(np.arange(-256, 256, dtype=float), -256)
    points = {-256: 0.256, 0: 0.0, 255: -0.255}
    # 1 mV a code: the first code below -20.25 mV is 21, and below +20.25 mV it is -20
    assert bench.predicted_flip(points, levels, -20.25e-3) == 21
    assert bench.predicted_flip(points, levels, 20.25e-3) == -20
    with pytest.raises(bench.SlicerError):
        bench.predicted_flip({-256: -0.2, 0: 0.0, 255: 0.2}, levels, 0.0)


def test_guessed_ladder_gives_the_r2r_level():
    netlist = open(bench.lane.ROOT / "circuits" / "trim_dac.sp").read()
    zero = bench.guessed_ladder(netlist, 0, 0.7, 1.0)
    top = bench.guessed_ladder(netlist, 128, 0.7, 1.0)
    assert top["tp"] - top["tn"] > zero["tp"] - zero["tn"] + 0.1
    assert bench.guessed_ladder(netlist, -256, 0.7, 1.0)["tp"] < zero["tp"]


GOOD_LISTING = """code_high = 6.6495958563e-01
code_low = 3.1729539700e-05
iref = 5.0000000000e+07
n.xcode_high.n1#di = 4.0843877653e-15
n.xcode_high.n2#t = 6.6495958565e-01
trde_n = 4.2741225684e-01
trde_p = 4.2704979247e-01
vdd = 6.6500000000e-01
vbench#branch = -1.199818023e-08
vsup#branch = -1.587843107e-04
"""


def test_physical_passes_a_good_listing():
    print("check of a converged trim DAC listing")
    values = bench.physical(GOOD_LISTING, 0.665, 4e-3, ["trde_p", "trde_n"], unloaded=("iref",))
    assert values["trde_p"] == pytest.approx(0.42705, abs=1e-5)


@pytest.mark.parametrize("old, new", [
    ("n.xcode_high.n1#di = 4.0843877653e-15", "n.xcode_high.n1#di = -4.7e+03"),
    ("trde_p = 4.2704979247e-01", "trde_p = -nan"),
    ("trde_p = 4.2704979247e-01\n", ""),
    ("vbench#branch = -1.199818023e-08", "vbench#branch = -2.1e+06"),
    ("vsup#branch = -1.587843107e-04\n", ""),
])
def test_physical_refuses_a_false_or_incomplete_solution(old, new):
    print(f"check of a listing with {new or 'a line left out'}")
    assert old in GOOD_LISTING
    with pytest.raises(bench.SlicerError):
        bench.physical(GOOD_LISTING.replace(old, new), 0.665, 4e-3, ["trde_p", "trde_n"], unloaded=("iref",))


def test_regenerated_stops_cover_every_pair_of_decisions():
    print("stop conditions of a trial")
    lines = bench.regenerated_stops(0.7)
    assert len(lines) == 4 and len(set(lines)) == 4
    for line in lines:
        assert line.startswith("stop ")
        for slicer in bench.SLICERS:
            down = "p" if f"v(o{slicer}_p) < 0.14 " in line else "n"
            up = "n" if down == "p" else "p"
            assert f"v(o{slicer}_{down}) < 0.14 " in line
            assert f"v(o{slicer}_{up}) > 0.56" in line
    assert "< 0.133 " in bench.regenerated_stops(0.665)[0]


def test_every_transient_is_rerun_when_a_pending_stop_ended_it():
    print("rerun of a transient cut at its first point")
    probe = bench.blocks.Probe("vip", "vin", 0.45, -0.2, 0.2, "v(op)", "v(on)")
    lines = [line.strip() for line in bench.blocks.bisection_lines({"t": probe}, 3, 100e-12, 0.2, 250e-12)]
    starts = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[index] for index in starts] == ["tran 1p 1e-10"] * 2 + ["tran 1p 2.5e-10"] * 2
    for first in starts[::2]:
        assert lines[first + 1:first + 5] == ["if length(time) < 2", "destroy all", lines[first], "end"]


def test_crossing_interpolates_the_first_sign_change():
    levels = np.linspace(0.0, 1.0, 11)
    assert bench.crossing(levels, 0.3 - levels) == pytest.approx(0.3)
    assert bench.crossing(levels, 2 * levels - 1.4) == pytest.approx(0.7)


def test_crossing_takes_the_lower_of_two_changes():
    levels = np.linspace(0.0, 1.0, 101)
    values = (levels - 0.25) * (levels - 0.75)
    assert bench.crossing(levels, values) == pytest.approx(0.25, abs=1e-3)
    assert bench.crossing(levels, -values) == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("levels, values", [
    ([0.0, 0.5, 1.0], [1.0, 0.5, 0.2]),
    ([0.0, 0.5, 1.0], [1.0, math.nan, -1.0]),
    ([0.0, 1.0, 0.5], [1.0, 0.5, -1.0]),
    ([0.0, 0.5], [1.0, 0.5, -1.0]),
    ([0.0], [1.0]),
])
def test_crossing_garbled_or_missing_fails(levels, values):
    with pytest.raises(bench.SlicerError):
        bench.crossing(levels, values)


def test_front_runs_put_each_decision_at_its_own_side():
    runs = bench.front_runs({"trained": 0.16, "full": 0.64})
    assert set(bench.FRONT_RUNS) < set(runs)
    (name, group, decision, level, cal), = runs["full_dp_n"]
    assert (group, decision, cal) == ("full", -1, False)
    assert level == pytest.approx(-0.64 / (bench.tx.SWING_OPEN / 2))
    (_, _, decision, level, _), = runs["trained_dp_p"]
    assert decision == 1 and level == pytest.approx(0.2)
