"""Summer bench measurement tests."""

import math

import numpy as np
import pytest

from coast import summer_bench

CODES = np.array(summer_bench.TAP1_CODES)
UNIT = 2.2e-3
OFFSET = 0.004


def tap1_sweep(weights, descending=True):
    """Columns of a tap-1 sweep, decision outer and code inner, with a bleeder offset on the output."""
    order = CODES[::-1] if descending else CODES
    output, decision, code = [], [], []
    for level, sign in ((0, -1), (1, 1)):
        output += [OFFSET - sign * weights[value] for value in order]
        decision += [level] * len(order)
        code += list(order)
    return np.array(output), np.array(decision, dtype=float), np.array(code, dtype=float)


def write_sweep(path, names, columns):
    rows = ["v-sweep " + " ".join(names)]
    rows += [" ".join(["0"] + [f"{value:.10e}" for value in row]) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_tap1_figures_known_answer():
    print("checking a 2.2 mV unit with one 3.1 mV step at code 40")
    weights = UNIT * CODES.astype(float)
    weights[40:] += 0.9e-3
    figures = summer_bench.tap1_figures(weights)
    assert figures["span"] == pytest.approx(63 * UNIT + 0.9e-3, abs=1e-12)
    assert figures["step"] == pytest.approx(UNIT + 0.9e-3, abs=1e-12)
    assert figures["least_step"] == pytest.approx(UNIT, abs=1e-12)
    assert figures["mean_step"] == pytest.approx((63 * UNIT + 0.9e-3) / 63, abs=1e-12)


def test_tap_weight_sign():
    print("checking that +1 lowering the output by 27 mV is a weight of +27 mV, and swapped is -27 mV")
    assert summer_bench.tap_weight(OFFSET - 27e-3, OFFSET + 27e-3) == pytest.approx(27e-3, abs=1e-12)
    assert summer_bench.tap_weight(OFFSET + 27e-3, OFFSET - 27e-3) == pytest.approx(-27e-3, abs=1e-12)


def test_falling_step_counts_as_large():
    print("checking that a step of -4.5 mV is the largest step")
    weights = UNIT * CODES.astype(float)
    weights[10:] -= 6.7e-3
    figures = summer_bench.tap1_figures(weights)
    assert figures["step"] == pytest.approx(4.5e-3, abs=1e-12)
    assert figures["least_step"] == pytest.approx(-4.5e-3, abs=1e-12)


def seed_points(history=(27e-3, 25e-3, 23e-3, 21e-3), swapped=()):
    """Outputs of every setting of a seed, tap-1 units of 7.5 uA at 330 ohm each, and their currents."""
    anchors = summer_bench.ANCHORS
    devices = {unit: [(f"@n.xsum.x1_{unit}.nen[ids]", 1)] for unit in range(63)}
    found = {}
    for setting in summer_bench.settings(anchors):
        if setting.tap == 1:
            weight = 330.0 * 7.5e-6 * setting.codes.tap1
            units = summer_bench.interval_units(setting, anchors)
            columns = {name: np.array([7.4e-6, 7.6e-6]) for unit in units for name, _ in devices[unit]}
        else:
            weight = history[setting.tap - 2]
            columns = {}
        levels = (1, -1) if setting.tap in swapped else (-1, 1)
        found[setting.name] = {"y": np.array([OFFSET + level * weight for level in levels]), **columns}
    return found, devices


def test_seed_figures_known_answer():
    print("checking spans of 54, 50, 46 and 42 mV and a tap-1 span of 63 units of 2.475 mV")
    found, devices = seed_points()
    figures, steps = summer_bench.seed_figures(found, devices, summer_bench.ANCHORS)
    assert figures["tap2_span"] == pytest.approx(54e-3, abs=1e-12)
    assert figures["tap5_span"] == pytest.approx(42e-3, abs=1e-12)
    assert figures["span"] == pytest.approx(63 * 2.475e-3, abs=1e-12)
    assert steps == pytest.approx(np.full(63, 2.475e-3), abs=1e-12)
    assert figures["step"] == pytest.approx(2.475e-3, abs=1e-12)


def test_seed_figures_swapped_decision():
    print("checking that a swapped decision of tap 3 gives a negative span")
    found, devices = seed_points(swapped=(3,))
    figures, _ = summer_bench.seed_figures(found, devices, summer_bench.ANCHORS)
    assert figures["tap3_span"] == pytest.approx(-50e-3, abs=1e-12)
    assert figures["tap2_span"] == pytest.approx(54e-3, abs=1e-12)


def test_seed_figures_missing_point_fails():
    found, devices = seed_points()
    short = dict(found)
    del short["tap4"]
    with pytest.raises(summer_bench.SummerError):
        summer_bench.seed_figures(short, devices, summer_bench.ANCHORS)
    short = dict(found)
    short["code21"] = {**found["code21"], "y": found["code21"]["y"][:1]}
    with pytest.raises(summer_bench.SummerError):
        summer_bench.seed_figures(short, devices, summer_bench.ANCHORS)
    short = dict(found)
    short["code42"] = {"y": found["code42"]["y"]}
    with pytest.raises(summer_bench.SummerError):
        summer_bench.seed_figures(short, devices, summer_bench.ANCHORS)


def test_decision_lines():
    print("checking that tap 3 follows the decision source and the other taps hold +, +, -, -")
    lines = summer_bench.decision_expressions(3)
    assert lines["d3p"] == "{vdd}*(1-v(sweep_decision))"
    assert lines["d3n"] == "{vdd}*v(sweep_decision)"
    assert (lines["d1p"], lines["d1n"], lines["d2p"], lines["d2n"]) == ("{vdd}", "0", "{vdd}", "0")
    assert (lines["d4p"], lines["d4n"], lines["d5p"], lines["d5n"]) == ("0", "{vdd}", "0", "{vdd}")


def test_interval_units():
    print("checking that code 42 reads units 21 to 41, and code 0 and tap 3 read none")
    anchors = summer_bench.ANCHORS
    found = {setting.name: summer_bench.interval_units(setting, anchors) for setting in summer_bench.settings()}
    assert found["code42"] == tuple(range(21, 42))
    assert found["code63"] == tuple(range(42, 63))
    assert found["code0"] == found["tap3"] == ()


def test_iterations():
    assert summer_bench.iterations("op\nTotal iterations = 7\n") == 7
    with pytest.raises(summer_bench.SummerError):
        summer_bench.iterations("op\nno statistics\n")


def test_estimated_steps_known_answer():
    print("checking unit steps shared by current, with the transfer falling linearly over the codes")
    anchors = summer_bench.ANCHORS
    current = 7.5e-6 * (1 + 0.1 * np.sin(np.arange(63)))
    transfer = 330.0 - 1.5 * np.arange(63)
    steps = transfer * current
    weights = {code: float(steps[:code].sum()) for code in anchors}
    found = summer_bench.estimated_steps(anchors, weights, dict(enumerate(current)))
    assert found.sum() == pytest.approx(steps.sum(), abs=1e-12)
    assert np.max(np.abs(found - steps)) < 2e-6
    flat = summer_bench.estimated_steps(anchors, weights, dict(enumerate(2 * current)))
    assert flat == pytest.approx(found, abs=1e-12)


def test_estimated_steps_bad_input_fails():
    current = dict(enumerate([7.5e-6] * 63))
    weights = {code: 2.5e-3 * code for code in summer_bench.ANCHORS}
    with pytest.raises(summer_bench.SummerError):
        summer_bench.estimated_steps((0, 63), weights, current)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.estimated_steps(summer_bench.ANCHORS, weights, {**current, 5: 0.0})
    with pytest.raises(summer_bench.SummerError):
        summer_bench.estimated_steps(summer_bench.ANCHORS, {0: 0.0, 63: 0.1}, current)


@pytest.mark.parametrize("pick, expected", [(min, (1.0, 3)), (max, (9.0, 7))])
def test_worst_in_both_orders(pick, expected):
    print(f"checking the {pick.__name__} of three seeds with the worst first and last")
    values = {3: 1.0, 5: 4.0, 7: 9.0}
    assert summer_bench.worst(values, pick) == expected
    assert summer_bench.worst(dict(reversed(list(values.items()))), pick) == expected


def test_worst_nan_or_empty_fails():
    with pytest.raises(summer_bench.SummerError):
        summer_bench.worst({1: 2.0, 2: math.nan}, min)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.worst({}, max)


def test_short_weights_fail():
    with pytest.raises(summer_bench.SummerError):
        summer_bench.tap1_figures(UNIT * CODES[:-1].astype(float))


def test_nan_weight_fails():
    weights = UNIT * CODES.astype(float)
    weights[5] = math.nan
    with pytest.raises(summer_bench.SummerError):
        summer_bench.tap1_figures(weights)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.tap_weight([0.0, math.nan], [0.0, 0.0])


def test_read_sweep(tmp_path):
    print("reading a sweep file, then a short one, a NaN and a missing column")
    path = tmp_path / "tap1.txt"
    names = ["y", "v(sweep_code)", "v(sweep_decision)"]
    columns = tap1_sweep(UNIT * CODES.astype(float))
    write_sweep(path, names, columns)
    found = summer_bench.read_sweep(path, names, 128)
    assert found["y"] == pytest.approx(columns[0], abs=1e-12)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.read_sweep(path, names, 130)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.read_sweep(path, ["y", "v(sweep_tap)"], 128)
    lines = path.read_text().splitlines()
    words = lines[5].split()
    lines[5] = " ".join([words[0], "nan", *words[2:]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(summer_bench.SummerError):
        summer_bench.read_sweep(path, names, 128)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.read_sweep(tmp_path / "missing.txt", names, 128)


def test_compression_known_answer():
    print("checking a tanh transfer of gain 1.1 at 300 mV")
    source = np.linspace(-0.5, 0.5, 101) + 0.0025
    output = 0.3 * np.tanh(1.1 * source / 0.3) + 0.002
    level = 0.3
    expected = 20 * math.log10(0.3 * math.tanh(1.1) / (1.1 * level))
    assert summer_bench.compression_db(source, output, level) == pytest.approx(expected, abs=0.01)
    assert summer_bench.compression_db(source, 1.1 * source, level) == pytest.approx(0.0, abs=1e-9)


def test_compression_bad_input_fails():
    source = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.compression_db(source, source, 0.7)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.compression_db(source, -source, 0.3)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.compression_db(source[:2], source[:2], 0.3)
    output = source.copy()
    output[3] = math.nan
    with pytest.raises(summer_bench.SummerError):
        summer_bench.compression_db(source, output, 0.3)


def level_points(cm=(0.465, 0.460, 0.452), offset=(2e-3, 2.5e-3, -1e-3), weight=20e-3):
    """Outputs at code 0, trained and full codes, each at both decision levels around its offset."""
    found = {}
    for name, mode, centre in zip(("code0", "trained", "full"), cm, offset):
        swing = 0.0 if name == "code0" else weight
        found[name] = {"y": np.array([centre - swing, centre + swing]), "cm": np.array([mode + 1e-4, mode - 1e-4])}
    return found


def test_level_figures_known_answer():
    print("checking common modes of 465, 460 and 452 mV and offsets of 2, 2.5 and -1 mV")
    figures = summer_bench.level_figures(level_points())
    assert figures["cm_code0"] == pytest.approx(0.465, abs=1e-12)
    assert figures["cm_shift_trained"] == pytest.approx(-5e-3, abs=1e-12)
    assert figures["cm_shift_full"] == pytest.approx(-13e-3, abs=1e-12)
    assert figures["cm_shift"] == pytest.approx(-13e-3, abs=1e-12)
    assert figures["cm_least"] == pytest.approx(0.452, abs=1e-12)
    assert figures["bleed_offset_trained"] == pytest.approx(0.5e-3, abs=1e-12)
    assert figures["bleed_offset_full"] == pytest.approx(-3e-3, abs=1e-12)


@pytest.mark.parametrize("cm, expected", [((0.465, 0.474, 0.458), 9e-3), ((0.465, 0.458, 0.474), 9e-3),
                                          ((0.465, 0.456, 0.472), -9e-3), ((0.465, 0.472, 0.456), -9e-3)])
def test_level_figures_largest_shift_in_both_orders(cm, expected):
    print(f"checking that the larger of two shifts of unequal size and sign is picked from {cm}")
    assert summer_bench.level_figures(level_points(cm=cm))["cm_shift"] == pytest.approx(expected, abs=1e-12)


def test_level_figures_least_common_mode_at_code0():
    figures = summer_bench.level_figures(level_points(cm=(0.450, 0.455, 0.460)))
    assert figures["cm_least"] == pytest.approx(0.450, abs=1e-12)


def test_level_figures_bad_input_fails():
    found = level_points()
    del found["full"]
    with pytest.raises(summer_bench.SummerError):
        summer_bench.level_figures(found)
    found = level_points()
    found["trained"] = {"y": found["trained"]["y"]}
    with pytest.raises(summer_bench.SummerError):
        summer_bench.level_figures(found)
    found = level_points()
    found["code0"]["cm"] = np.array([0.465])
    with pytest.raises(summer_bench.SummerError):
        summer_bench.level_figures(found)
    found = level_points()
    found["full"]["y"] = np.array([0.0, math.nan])
    with pytest.raises(summer_bench.SummerError):
        summer_bench.level_figures(found)


@pytest.mark.parametrize("values, expected", [({1: -4.0, 2: 3.0, 3: 1.0}, (-4.0, 1)),
                                              ({1: 1.0, 2: 3.0, 3: -4.0}, (-4.0, 3)),
                                              ({1: 4.0, 2: -3.0}, (4.0, 1)), ({1: -3.0, 2: 4.0}, (4.0, 2))])
def test_largest_keeps_sign(values, expected):
    print(f"checking the value of largest magnitude in {values}")
    assert summer_bench.largest(values) == expected


def test_largest_nan_or_empty_fails():
    with pytest.raises(summer_bench.SummerError):
        summer_bench.largest({1: 2.0, 2: math.nan})
    with pytest.raises(summer_bench.SummerError):
        summer_bench.largest({})


def test_balanced_decision_lines():
    print("checking that tap 1 follows the decision source and taps 2 to 5 take the opposite")
    lines = summer_bench.decision_expressions(summer_bench.BALANCED)
    assert lines["d1p"] == "{vdd}*(1-v(sweep_decision))"
    assert lines["d1n"] == "{vdd}*v(sweep_decision)"
    for tap in (2, 3, 4, 5):
        assert (lines[f"d{tap}p"], lines[f"d{tap}n"]) == ("{vdd}*v(sweep_decision)", "{vdd}*(1-v(sweep_decision))")


# Warm starts and the held bleeder reference

CIRCUITS = summer_bench.lane.ROOT / "circuits"
SUMMER = (CIRCUITS / "rx_summer.sp").read_text() + (CIRCUITS / "tap_dac.sp").read_text()


def setting(name):
    return {item.name: item for item in summer_bench.settings() + summer_bench.level_settings()}[name]


def merged_nodes(codes, inner):
    """Nodes of a solved setting: each merged unit's inner nodes from inner(tap, level), and a few nets."""
    _, groups = summer_bench.merge.unit_groups(summer_bench.merge.subcircuits(SUMMER),
                                               summer_bench.lane.enable_levels(codes))
    nodes = {"y_p": 0.47, "y_n": 0.46, "xsum.tail1": 0.1, "line_0": 0.7, "d1p": 0.7, "t1_0": 0.7}
    for level, group in groups:
        tap = int(group[0][1][summer_bench.merge.ENABLE].split("_")[0][1:])
        prefix = f"xsum.{summer_bench.merge.merged_name(group)}.".lower()
        nodes |= {prefix + node: value for node, value in inner(tap, level).items()}
    return nodes


def test_reference_nodes_of_the_summer():
    print("checking that vbleed is ref_a and the reference's inner nodes are ref_s and ref_m")
    vbleed, inner = summer_bench.reference_nodes(SUMMER)
    assert vbleed == "ref_a" and inner == {"ref_s", "ref_m"}


def test_reference_nodes_bad_netlist_fails():
    print("checking that a unit without vbleed or a summer without a reference fails")
    with pytest.raises(summer_bench.SummerError):
        summer_bench.reference_nodes(SUMMER.replace("vsink vbleed vdd vss", "vsink vbias vdd vss"))
    lines = [line for line in SUMMER.splitlines() if not line.startswith(("Nref", "Cref", "Cw_ref"))]
    with pytest.raises(summer_bench.SummerError):
        summer_bench.reference_nodes("\n".join(lines))


def test_held_reference_known_answer():
    print("checking that the reference's elements leave and a source holds vbleed at 0.3254 V")
    flat = ["N.xsum.Nref_a0 xsum.ref_a vbn xsum.ref_s 0 nmos_lvt l=20n nfin=3 delvtrand=0.01",
            "N.xsum.Nref_pt0 xsum.ref_m xsum.ref_a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.02",
            "C.xsum.Cw_ref_s xsum.ref_s 0 {0.15f*wscale*cscale}",
            "C.xsum.Cref_a xsum.ref_a vdd {0.5p*cscale}",
            "N.xsum.X1_0.Ngate_on xsum.X1_0.gate t1_0 xsum.ref_a 0 nmos_lvt l=20n nfin=1 delvtrand=0.003"]
    held = summer_bench.held_reference(flat, ("ref_a", frozenset({"ref_s", "ref_m"})), 0.3254)
    assert held == [flat[3], flat[4], "vhold xsum.ref_a 0 0.3254"]
    with pytest.raises(summer_bench.SummerError):
        summer_bench.held_reference(flat[3:], ("ref_a", frozenset({"ref_s", "ref_m"})), 0.3254)


def test_held_levels_follow_the_nominal_move():
    print("checking that the sample's vbleed moves by +3 uV and -2 uV as the nominal one does")
    nominal = {("code0", 0): {"xsum.ref_a": 0.324700}, ("full", 0): {"xsum.ref_a": 0.324703},
               ("full", 1): {"xsum.ref_a": 0.324698}}
    held = summer_bench.held_levels(0.330000, nominal, "xsum.ref_a", setting("full"))
    assert held[0] == pytest.approx(0.330003, abs=1e-12)
    assert held[1] == pytest.approx(0.329998, abs=1e-12)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.held_levels(0.33, {("code0", 0): {"xsum.ref_a": 0.3247}, ("full", 0): {}},
                                 "xsum.ref_a", setting("full"))
    with pytest.raises(summer_bench.SummerError):
        summer_bench.held_levels(math.nan, nominal, "xsum.ref_a", setting("full"))


def test_code_distance():
    print("checking units switched between settings, and the penalty between balanced and single-tap settings")
    assert summer_bench.code_distance(setting("code21"), setting("code42")) == 21
    assert summer_bench.code_distance(setting("code0"), setting("tap2")) == 15
    assert summer_bench.code_distance(setting("trained"), setting("full")) == 47 + 8 + 10 + 13 + 15
    assert summer_bench.code_distance(setting("code63"), setting("full")) == 1060
    assert summer_bench.code_distance(setting("full"), setting("code63")) == 1060


def test_warm_nodes_take_units_of_the_same_state():
    print("checking that units on start from units on, units off from units off, and lines are dropped")
    on = {"sink": 0.05, "gate": 0.33}
    off = {"sink": 0.0, "gate": 0.7}
    full = summer_bench.FULL
    templates = summer_bench.unit_templates(merged_nodes(full, lambda tap, level: on), SUMMER, full)
    code0 = summer_bench.lane.Codes()
    templates |= summer_bench.unit_templates(merged_nodes(code0, lambda tap, level: off), SUMMER, code0)
    source = merged_nodes(code0, lambda tap, level: off)
    warm = summer_bench.warm_nodes(source, templates, SUMMER, setting("code21").codes)
    assert warm["xsum.x1_0_x21.gate"] == 0.33 and warm["xsum.x1_21_x42.gate"] == 0.7
    assert warm["xsum.x2_0_x15.sink"] == 0.0 and "xsum.x1_0_x63.sink" not in warm
    assert warm["y_p"] == 0.47 and warm["xsum.tail1"] == 0.1
    assert not {"line_0", "d1p", "t1_0"} & set(warm)


def test_unit_templates_missing_unit_fails():
    print("checking that a solved setting without the nodes of one merged unit fails")
    codes = summer_bench.lane.Codes()
    nodes = {name: value for name, value in merged_nodes(codes, lambda tap, level: {"sink": 0.0}).items()
             if not name.startswith("xsum.x3_")}
    with pytest.raises(summer_bench.SummerError):
        summer_bench.unit_templates(nodes, SUMMER, codes)
