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


def test_tap1_weights_and_figures_known_answer():
    print("checking a 2.2 mV unit with one 3.1 mV step at code 40")
    weights = UNIT * CODES.astype(float)
    weights[40:] += 0.9e-3
    plus, minus = summer_bench.decision_split(*tap1_sweep(weights), CODES)
    found = summer_bench.tap_weight(plus, minus)
    assert found == pytest.approx(weights, abs=1e-12)
    figures = summer_bench.tap1_figures(found)
    assert figures["span"] == pytest.approx(63 * UNIT + 0.9e-3, abs=1e-12)
    assert figures["step"] == pytest.approx(UNIT + 0.9e-3, abs=1e-12)
    assert figures["least_step"] == pytest.approx(UNIT, abs=1e-12)
    assert figures["mean_step"] == pytest.approx((63 * UNIT + 0.9e-3) / 63, abs=1e-12)


def test_swapped_decision_gives_negative_weights():
    print("checking the sign of the weight when the decisions are swapped")
    weights = UNIT * CODES.astype(float)
    output, decision, code = tap1_sweep(weights, descending=False)
    plus, minus = summer_bench.decision_split(output, 1 - decision, code, CODES)
    assert summer_bench.tap_weight(plus, minus)[-1] == pytest.approx(-63 * UNIT, abs=1e-12)


def test_falling_step_counts_as_large():
    print("checking that a step of -4.5 mV is the largest step")
    weights = UNIT * CODES.astype(float)
    weights[10:] -= 6.7e-3
    figures = summer_bench.tap1_figures(weights)
    assert figures["step"] == pytest.approx(4.5e-3, abs=1e-12)
    assert figures["least_step"] == pytest.approx(-4.5e-3, abs=1e-12)


def test_decision_weights_known_answer():
    print("checking weights of 27, 25, 23 and 21 mV from one point per tap and decision")
    output, decision, tap = [], [], []
    for number, weight in zip(summer_bench.HISTORY_TAPS, (27e-3, 25e-3, 23e-3, 21e-3)):
        for level, sign in ((0, 1), (1, -1)):
            output.append(OFFSET - sign * weight)
            decision.append(level)
            tap.append(number)
    weights = summer_bench.decision_weights(output, decision, tap, summer_bench.HISTORY_TAPS)
    assert weights == pytest.approx({2: 27e-3, 3: 25e-3, 4: 23e-3, 5: 21e-3}, abs=1e-12)
    swapped = summer_bench.decision_weights(output, [1 - level for level in decision], tap, (2,))
    assert swapped[2] == pytest.approx(-27e-3, abs=1e-12)


def test_decision_missing_point_fails():
    with pytest.raises(summer_bench.SummerError):
        summer_bench.decision_weights([0.0] * 3, [0, 1, 0], [2, 2, 3], (2, 3))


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


def test_short_sweep_fails():
    weights = UNIT * CODES.astype(float)
    output, decision, code = tap1_sweep(weights)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.decision_split(output[:-1], decision[:-1], code[:-1], CODES)
    with pytest.raises(summer_bench.SummerError):
        summer_bench.tap1_figures(weights[:-1])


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
