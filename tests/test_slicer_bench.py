import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from coast import slicer_bench as bench
from coast import trim_ladder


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
    zero = trim_ladder.guessed_ladder(netlist, 0, 0.7, 1.0)
    top = trim_ladder.guessed_ladder(netlist, 128, 0.7, 1.0)
    assert top["tp"] - top["tn"] > zero["tp"] - zero["tn"] + 0.1
    assert trim_ladder.guessed_ladder(netlist, -256, 0.7, 1.0)["tp"] < zero["tp"]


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
    print("front-end runs at the decision points")
    runs = bench.front_runs({"trained": 0.16, "reach": 0.32})
    assert set(bench.FRONT_RUNS) < set(runs)
    assert {"trained_p", "trained_n", "reach_p", "reach_n"} < set(bench.FRONT_RUNS)
    (name, code_set, decision, level, cal), = runs["reach_dp_n"]
    assert (code_set, decision, cal) == ("reach", -1, False)
    assert level == pytest.approx(-0.32 / (bench.tx.SWING_OPEN / 2))
    (_, code_set, decision, level, _), = runs["trained_dp_p"]
    assert code_set == "trained" and decision == 1 and level == pytest.approx(0.2)


def test_front_runs_need_both_points():
    with pytest.raises(KeyError):
        bench.front_runs({"trained": 0.16})


# Code sets

def test_trained_codes_of_a_corner():
    print("trained code table")
    codes = bench.trained_codes("ff_0c")
    assert (codes.tap1, codes.taps) == (23, (10, 7, 4, 2))
    sets = bench.code_sets("ss_0c")
    assert list(sets) == list(bench.SETS)
    assert (sets["trained"].tap1, sets["trained"].taps) == (17, (9, 5, 3, 5))
    assert sets["reach"] is bench.REACH


@pytest.mark.parametrize("name", ["tt_27c", "", "ff_0c_wscale_2", "FF_0C"])
def test_trained_codes_of_an_unknown_corner_fail(name):
    with pytest.raises(bench.SlicerError):
        bench.trained_codes(name)


def test_reach_set_lies_a_quarter_above_every_trained_code():
    print("reach set against the trained table")
    assert set(bench.TRAINED) == {"tt_25c", "ss_105c", "ss_0c", "ff_0c", "ff_105c"}
    largest = [max(abs(code) for code in column)
               for column in zip(*((codes.tap1, *codes.taps) for codes in bench.TRAINED.values()))]
    reach = (bench.REACH.tap1, *bench.REACH.taps)
    assert largest == [23, 10, 7, 4, 5]
    assert list(reach) == [math.ceil(1.25 * code) for code in largest]


SIGNED = bench.lane.Codes(tap1=20, taps=(-3, 11, 0, -2))
WIDE = bench.lane.Codes(tap1=29, taps=(13, 9, 5, 7))


def test_code_groups_of_signed_trained_codes_against_the_reach_set():
    print("code drivers for signed trained codes")
    groups = bench.code_groups({"trained": SIGNED, "reach": WIDE})
    expected = {"tap1_t0": "both", "tap1_t19": "both", "tap1_t20": "reach", "tap1_t28": "reach", "tap1_t29": "low",
                "tap2_s": "trained", "tap2_t2": "both", "tap2_t3": "reach", "tap2_t12": "reach", "tap2_t13": "low",
                "tap3_s": "low", "tap3_t8": "both", "tap3_t9": "trained", "tap3_t10": "trained", "tap3_t11": "low",
                "tap4_s": "low", "tap4_t0": "reach", "tap4_t4": "reach", "tap4_t5": "low",
                "tap5_s": "trained", "tap5_t1": "both", "tap5_t2": "reach", "tap5_t6": "reach", "tap5_t7": "low"}
    assert {port: groups[port] for port in expected} == expected
    assert set(groups) == set(bench.gen_slice.code_ports())


@pytest.mark.parametrize("trained, reach", [(SIGNED, bench.REACH), (bench.REACH, SIGNED)])
def test_drivers_put_each_set_on_the_ports(trained, reach):
    print("port levels driven for each set")
    sets = {"trained": trained, "reach": reach}
    groups = bench.code_groups(sets)
    for name, codes in [*sets.items(), (None, bench.lane.Codes())]:
        inputs = bench.driver_inputs(name, 0.7)
        driven = {port: int(group != "low" and inputs[group] == 0) for port, group in groups.items()}
        levels = codes.levels()
        assert driven == {port: levels[port] for port in groups}


def test_code_groups_refuse_other_sets():
    with pytest.raises(bench.SlicerError):
        bench.code_groups({"reach": bench.REACH, "trained": SIGNED})
    with pytest.raises(bench.SlicerError):
        bench.code_groups({"trained": SIGNED, "full": bench.REACH})
    with pytest.raises(bench.SlicerError):
        bench.driver_inputs("full", 0.7)


# Transmitter level

def test_largest_tx_level_of_the_fixed_taps():
    print("transmitter's largest DC level")
    assert bench.largest_tx_level() == pytest.approx(0.528)
    assert bench.largest_tx_level((-0.05, 0.80, -0.15), 1.6) == pytest.approx(0.48)
    assert bench.largest_tx_level((-0.05, 0.80, -0.15), 0.8) == pytest.approx(0.24)
    assert bench.largest_tx_level((0.05, 0.80, 0.15), 1.6) == pytest.approx(0.8)


@pytest.mark.parametrize("taps, swing", [((-0.07, 0.83), 1.6), ((-0.1, 0.83, -0.1), 1.6),
                                         ((-0.07, math.nan, -0.1), 1.6), ((-0.07, 0.83, -0.10), -1.6),
                                         ((-0.07, 0.83, -0.10), math.inf), ((-0.07, 0.83, -0.10), None)])
def test_largest_tx_level_garbled_fails(taps, swing):
    with pytest.raises(bench.SlicerError):
        bench.largest_tx_level(taps, swing)


# Decision deck

def test_path_states_visit_every_first_state():
    print("waypoints of the decision sweep")
    waypoints = bench.path_states()
    places = [place for place, _, _ in waypoints]
    assert places[0] == 0 and all(later > earlier for earlier, later in zip(places, places[1:]))
    assert all(isinstance(place, int) for place in places)
    labelled = {label: state for _, label, state in waypoints if label}
    for run, states in bench.FRONT_RUNS.items():
        assert labelled[run] == states[0][1:]
    top = bench.DECISION_SWEEP / (bench.tx.SWING_OPEN / 2)
    segment = round(bench.DECISION_SWEEP / bench.DECISION_STEP)
    for index, (place, label, state) in enumerate(waypoints):
        if label and label.startswith("sweep_"):
            _, name, side = label.split("_")
            sign = 1 if side == "p" else -1
            assert state == (name, sign, sign * top, False)
            assert place - waypoints[index - 1][0] == segment
            assert waypoints[index - 1][2] == (name, sign, 0.0, False)
    assert sum(label.startswith("sweep_") for label in labelled) == 2 * len(bench.SETS)


def test_path_lines_follow_the_waypoints():
    print("behavioural sources of the decision sweep")
    corner = bench.lane.Corner("tt_25c", 0.7, None, None, None)
    waypoints = [(0, "a", (None, 1, 1.0, True)), (20, "b", ("reach", -1, -0.5, False))]
    lines = ["vcal cal 0 {vdd}", "Vtx_p tx_src_p 0 pwl(0 0.85 1 0.85)", "Vtx_n tx_src_n 0 pwl(0 0.05 1 0.05)",
             "r1 a b 1", *(f"vsel_{driver} sel_{driver} 0 {{vdd}}" for driver in (*bench.CODE_DRIVERS, "dp", "dn"))]
    replaced = bench.path_lines(corner, lines, waypoints)
    assert replaced[0] == "vpath path 0 0" and "r1 a b 1" in replaced
    found = {line.split()[0]: line for line in replaced}
    vcm = bench.tx.receiver_vcm(0.7)
    assert found["bcal"] == "bcal cal 0 v = pwl(v(path), 0, 0.700000, 20, 0.000000)"
    assert found["btx_p"] == f"btx_p tx_src_p 0 v = pwl(v(path), 0, {vcm + 0.4:.6f}, 20, {vcm - 0.2:.6f})"
    assert found["btx_n"] == f"btx_n tx_src_n 0 v = pwl(v(path), 0, {vcm - 0.4:.6f}, 20, {vcm + 0.2:.6f})"
    assert found["bsel_reach"].endswith("pwl(v(path), 0, 0.700000, 2, 0.430000, 18, 0.270000, 20, 0.000000)")
    assert found["bsel_trained"].endswith("pwl(v(path), 0, 0.700000, 20, 0.700000)")
    assert found["bsel_dp"].endswith("pwl(v(path), 0, 0.000000, 2, 0.270000, 18, 0.430000, 20, 0.700000)")
    assert found["bsel_dn"].endswith("pwl(v(path), 0, 0.700000, 2, 0.430000, 18, 0.270000, 20, 0.000000)")
    with pytest.raises(bench.SlicerError):
        bench.path_lines(corner, lines[1:], waypoints)


def write_raw(path, names, rows, points=None, cut=0):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_raw_vectors_read_the_nodes(tmp_path):
    print("binary raw file of a sweep")
    names = ["v(v-sweep)", "v(ye_p)", "ye_n", "i(vsup)", "v(n.xsum_e.x1.nbleed#t)", "V(XSUM_E.X1.A)", "path"]
    rows = [[0, 0.40, 0.50, -1e-3, 0.3, 0.2, 0], [1, 0.45, 0.45, -1e-3, 0.3, 0.3, 1], [2, 0.52, 0.38, -1e-3, 0.3, 0.4, 2]]
    write_raw(tmp_path / "good.raw", names, rows)
    nodes = bench.node_vectors(bench.raw_vectors(tmp_path / "good.raw"))
    assert set(nodes) == {"ye_p", "ye_n", "xsum_e.x1.a"}
    assert nodes["ye_n"].tolist() == [0.50, 0.45, 0.38]
    assert nodes["xsum_e.x1.a"][2] == 0.4


@pytest.mark.parametrize("points, cut, text", [(4, 0, None), (3, 8, None), (3, 0, "no marker"),
                                               (3, 0, "nan")])
def test_raw_vectors_garbled_fail(tmp_path, points, cut, text):
    path = tmp_path / "bad.raw"
    rows = [[0, 0.4], [1, 0.45], [2, math.nan if text == "nan" else 0.5]]
    write_raw(path, ["v(v-sweep)", "v(ye_p)"], rows, points=points, cut=cut)
    if text == "no marker":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(bench.SlicerError):
        bench.raw_vectors(path)


def test_raw_vectors_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.raw_vectors(tmp_path / "none.raw")


def test_listing_at_interpolates_between_points():
    print("node listing between sweep points")
    nodes = {"a": np.array([0.0, 0.1, 0.3]), "b": np.array([0.7, 0.6, 0.2])}
    assert bench.listing_at(nodes, 0) == {"a": 0.0, "b": 0.7}
    assert bench.listing_at(nodes, 2) == {"a": 0.3, "b": 0.2}
    middle = bench.listing_at(nodes, 1.25)
    assert middle["a"] == pytest.approx(0.15) and middle["b"] == pytest.approx(0.5)


@pytest.mark.parametrize("nodes, place", [({"a": np.array([0.0, 0.1])}, 1.5), ({"a": np.array([0.0, 0.1])}, -0.1),
                                          ({"a": np.array([0.0])}, 0), ({}, 0),
                                          ({"a": np.array([0.0, 0.1]), "b": np.array([0.0, 0.1, 0.2])}, 0.5),
                                          ({"a": np.array([0.0, 0.1])}, math.nan)])
def test_listing_at_garbled_fails(nodes, place):
    with pytest.raises(bench.SlicerError):
        bench.listing_at(nodes, place)


def test_knots_slow_the_drivers_through_their_threshold():
    print("driver input curve of the decision sweep")
    places, values = [0, 20, 40, 160], [0.7, 0.0, 0.0, 0.7]
    assert bench.knots("vsel_both", places, values, 0.7) == [
        (0, 0.7), (2, 0.35 + 0.08), (18, 0.35 - 0.08), (20, 0.0), (40, 0.0),
        (42, 0.35 - 0.08), (158, 0.35 + 0.08), (160, 0.7)]
    assert bench.knots("vcal", places, values, 0.7) == list(zip(places, values))


# Bisection at the decision points' common mode

def test_reached_end_on_either_side():
    assert bench.reached_end(-0.015, -0.0149, -0.015, 0.015)
    assert bench.reached_end(0.0149, 0.015, -0.015, 0.015)
    assert not bench.reached_end(0.001, 0.0011, -0.015, 0.015)
    with pytest.raises(bench.SlicerError):
        bench.reached_end(math.nan, 0.0011, -0.015, 0.015)


def common_values(thresholds, calibration, bracket, first):
    """Last brackets of common_steps around given thresholds, as slicer_run returns them."""
    half, trials = bracket
    low, high = bench.common_bracket(calibration, half)
    size = (high - low) / 2 ** trials
    values = {}
    for index, name in enumerate(bench.SETS, start=first):
        for slicer in bench.SLICERS:
            threshold = min(max(thresholds[(slicer, name)], low + size / 2), high - size / 2)
            bottom = low + size * math.floor((threshold - low) / size)
            values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"] = bottom, bottom + size
    return values


def test_common_thresholds_read_each_set_and_slicer():
    print("thresholds at the decision points' common mode")
    thresholds = {("de", "trained"): 0.0112, ("ee", "trained"): 0.0087, ("de", "reach"): 0.0129,
                  ("ee", "reach"): 0.0061}
    narrow = bench.COMMON_BRACKETS[0]
    found = bench.common_thresholds(common_values(thresholds, 0.01, narrow, 1), 0.01, narrow, 1)
    assert set(found) == set(thresholds)
    for key, value in thresholds.items():
        assert found[key] == pytest.approx(value, abs=0.06e-3)
    assert found[("de", "reach")] > found[("de", "trained")] and found[("ee", "reach")] < found[("ee", "trained")]


def test_common_thresholds_widen_only_at_an_end():
    print("threshold past the narrow common-mode bracket")
    thresholds = {("de", "trained"): 0.0112, ("ee", "trained"): 0.0087, ("de", "reach"): 0.0315,
                  ("ee", "reach"): 0.0061}
    narrow, wide = bench.COMMON_BRACKETS
    assert bench.common_thresholds(common_values(thresholds, 0.01, narrow, 1), 0.01, narrow, 1) is None
    found = bench.common_thresholds(common_values(thresholds, 0.01, wide, 0), 0.01, wide, 0, last=True)
    assert found[("de", "reach")] == pytest.approx(0.0315, abs=0.06e-3)
    thresholds[("de", "reach")] = 0.075
    with pytest.raises(bench.SlicerError):
        bench.common_thresholds(common_values(thresholds, 0.01, wide, 0), 0.01, wide, 0, last=True)


def test_common_brackets_keep_their_resolution():
    for half, trials in bench.COMMON_BRACKETS:
        assert 2 * half / 2 ** trials <= 0.12e-3


# Bisection control in ngspice, on behavioural slicers

EDGE = 20e-12
TAU = 5e-12
COMMON = 0.45


def behavioural_slicer(slicer, offset, gain):
    """Outputs that part exponentially from the clock edge on, deciding 1 above offset."""
    growth = f"exp(min(time - {EDGE:g}, 300e-12)/{TAU:g})"
    drive = f"{gain:g}*(v(y{slicer}_p) - v(y{slicer}_n) - {offset:g})*{growth}"
    return [f"bo{slicer}p o{slicer}_p 0 v = 0.35 + 0.35*tanh({drive})",
            f"bo{slicer}n o{slicer}_n 0 v = 0.35 - 0.35*tanh({drive})",
            f"bres_{slicer} res_{slicer} 0 v = abs(v(o{slicer}_p) - v(o{slicer}_n))"]


def run_bisection(tmp_path, offsets, gains, steps):
    """Run the bisection control of each step, (brackets, trials, priors), on two behavioural slicers."""
    lines = ["* slicer bench bisection test"]
    for slicer, offset, gain in zip(bench.SLICERS, offsets, gains):
        lines += bench.blocks.step_sources(f"vi{slicer}_p", f"vi{slicer}_n", f"y{slicer}_p", f"y{slicer}_n", COMMON)
        lines += behavioural_slicer(slicer, offset, gain)
    lines += [".control", "op", "destroy all", *bench.regenerated_stops(0.7), bench.resolved_stop()]
    for index, (brackets, trials, priors) in enumerate(steps):
        probes = {f"t{index}_{slicer}": bench.blocks.Probe(f"vi{slicer}_p", f"vi{slicer}_n", COMMON, low, high,
                                                           f"v(o{slicer}_p)", f"v(o{slicer}_n)")
                  for slicer, (low, high) in brackets.items()}
        lines += bench.bisection_lines(probes, trials, {f"t{index}_{slicer}": prior
                                                        for slicer, prior in (priors or {}).items()})
        lines += [f"let unresolved_{index} = unresolved", f"print unresolved_{index}"]
        lines += [f"print low_{probe} high_{probe}" for probe in probes]
    deck = tmp_path / "bisection.sp"
    deck.write_text("\n".join([*lines, ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, flags=re.M))
    return {name: float(value) for name, value in values.items()}, result.stdout.count("Initial Transient Solution")


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_bisection_finds_both_thresholds(tmp_path):
    print("bisecting two behavioural slicers at +23 and -61 mV over +-200 mV")
    values, transients = run_bisection(tmp_path, (0.023, -0.061), (100, 100),
                                       [({slicer: (-0.2, 0.2) for slicer in bench.SLICERS}, 8, None)])
    resolution = 0.4 / 2 ** 8
    for slicer, offset in zip(bench.SLICERS, (0.023, -0.061)):
        low, high = values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"]
        assert low < offset < high and high - low == pytest.approx(resolution)
    assert values["unresolved_0"] == 0 and transients == 8


@needs_ngspice
def test_a_prior_skips_trials_and_keeps_the_bracket(tmp_path):
    print("bisecting with and without a prior of +-3 mV around the threshold")
    offsets = (0.0041, -0.0072)
    brackets = {slicer: (-0.015, 0.015) for slicer in bench.SLICERS}
    full, full_runs = run_bisection(tmp_path, offsets, (100, 100), [(brackets, 8, None)])
    priors = {slicer: (f"{offset - 3e-3:g}", f"{offset + 3e-3:g}") for slicer, offset in zip(bench.SLICERS, offsets)}
    known, known_runs = run_bisection(tmp_path, offsets, (100, 100), [(brackets, 8, priors)])
    for slicer in bench.SLICERS:
        for side in ("low", "high"):
            assert known[f"{side}_t0_{slicer}"] == pytest.approx(full[f"{side}_t0_{slicer}"], abs=1e-9)
    assert full_runs == 8 and known_runs < full_runs


@needs_ngspice
@pytest.mark.parametrize("offset, vote", [(0.012, -1), (-0.012, 1)])
def test_a_vote_outside_the_bracket_takes_its_side_without_a_trial(tmp_path, offset, vote):
    print(f"vote at 0 V of slicers at {offset * 1e3:+.0f} mV from their own bisection")
    first = {slicer: (-0.2, 0.2) for slicer in bench.SLICERS}
    cal = {slicer: bench.single_trial(0.0) for slicer in bench.SLICERS}
    priors = {slicer: (f"low_t0_{slicer}", f"high_t0_{slicer}") for slicer in bench.SLICERS}
    values, transients = run_bisection(tmp_path, (offset, offset), (100, 100),
                                       [(first, 8, None), (cal, 1, priors)])
    assert transients == 8
    for slicer in bench.SLICERS:
        assert bench.vote_of(values, f"t1_{slicer}", 0.0) == vote


@needs_ngspice
def test_a_vote_inside_the_bracket_is_simulated(tmp_path):
    print("vote at the threshold's own bracket")
    first = {slicer: (-0.2, 0.2) for slicer in bench.SLICERS}
    level = 0.0121
    cal = {slicer: bench.single_trial(level) for slicer in bench.SLICERS}
    priors = {slicer: (f"low_t0_{slicer}", f"high_t0_{slicer}") for slicer in bench.SLICERS}
    values, transients = run_bisection(tmp_path, (0.012, 0.0122), (100, 100), [(first, 8, None), (cal, 1, priors)])
    assert transients == 9
    assert bench.vote_of(values, "t1_de", level) == 1 and bench.vote_of(values, "t1_ee", level) == -1


@needs_ngspice
def test_a_slicer_that_never_decides_counts_as_unresolved(tmp_path):
    print("bisecting beside a slicer without gain")
    values, _ = run_bisection(tmp_path, (0.013, 0.0), (100, 0), [({"de": (-0.2, 0.2), "ee": (-0.2, 0.2)}, 3, None)])
    assert values["unresolved_0"] == 3


def test_resolved_stop_waits_for_every_slicer():
    line = bench.resolved_stop()
    assert line.startswith(f"stop when time > {bench.TRIAL_STOP:.3g} ")
    for slicer in bench.SLICERS:
        assert f"when v(res_{slicer}) > {bench.RESOLVED:g}" in line


def test_bisection_runs_one_transient_to_the_long_stop():
    probe = bench.blocks.Probe("vip", "vin", 0.45, -0.2, 0.2, "v(op)", "v(on)")
    lines = [line.strip() for line in bench.bisection_lines({"t": probe}, 3)]
    starts = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[index] for index in starts] == ["tran 1p 2.5e-10"] * 2
    assert lines[starts[0] + 1:starts[0] + 5] == ["if length(time) < 2", "destroy all", lines[starts[0]], "end"]


# Priors of the common-mode bisections

def prior_values(found, common):
    """Brackets of a run with the found code's step 0 and both common-mode steps after it."""
    values = {}
    for slicer in bench.SLICERS:
        values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"] = found - 0.05e-3, found + 0.05e-3
        for index in (1, 2):
            values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"] = common - 0.06e-3, common + 0.06e-3
    return values


def test_prior_held_inside_and_not_at_either_edge():
    print("common-mode brackets against the found code's prior")
    assert bench.prior_held(prior_values(0.010, 0.0123), 0, 1)
    assert bench.prior_held(prior_values(0.010, 0.0077), 0, 1)
    assert not bench.prior_held(prior_values(0.010, 0.0130), 0, 1)
    assert not bench.prior_held(prior_values(0.010, 0.0070), 0, 1)
    values = prior_values(0.010, 0.0100)
    values["high_t2_ee"] = 0.0100 + bench.COMMON_PRIOR + 0.05e-3
    assert not bench.prior_held(values, 0, 1)


def test_prior_held_garbled_fails():
    values = prior_values(0.010, 0.0123)
    values["low_t1_de"] = math.nan
    with pytest.raises(bench.SlicerError):
        bench.prior_held(values, 0, 1)
    del values["low_t1_de"]
    with pytest.raises(KeyError):
        bench.prior_held(values, 0, 1)


def test_common_steps_carry_the_found_code_prior():
    steps = bench.common_steps(0.01, bench.COMMON_BRACKETS[0], {"trained": 0.45, "reach": 0.46}, found=0)
    assert [step.common_mode for step in steps] == [0.45, 0.46]
    for step in steps:
        assert step.priors["de"] == (f"low_t0_de - {bench.COMMON_PRIOR:g}", f"high_t0_de + {bench.COMMON_PRIOR:g}")
        assert step.brackets["ee"] == ("-0.005", "0.025")
    assert all(step.priors is None for step in bench.common_steps(0.01, bench.COMMON_BRACKETS[0],
                                                                   {"trained": 0.45, "reach": 0.46}))
