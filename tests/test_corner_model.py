"""Corner model and block simulation helpers"""

import numpy as np
import pytest

from coast import blocks, corner_model, lane, model_bench


def model(tap1_weights=None, taps=(0.030, -0.030)):
    tap1 = 2e-3 * np.array(blocks.TAP1_CODES) if tap1_weights is None else np.asarray(tap1_weights)
    levels = blocks.SlicerLevels(level_step=3e-3, trim_step=0.75e-3, data_offset=2e-3, error_offset=-5e-3)
    pulse_time = np.arange(0, 40) * lane.UI
    source = np.linspace(-0.8, 0.8, 321)
    return corner_model.CornerModel(pulse_time, np.zeros(40), tap1, np.array(taps), levels,
                                    (source, 0.5 * np.tanh(source)))


def test_tap1_steps_spread_each_interval():
    weights = 2e-3 * np.array(blocks.TAP1_CODES, dtype=float)
    weights[1:] += 1e-3
    steps = blocks.tap1_steps(weights)
    print("steps", steps[:10])
    assert len(steps) == 63
    assert steps[0] == pytest.approx(2e-3 + 1e-3 / 8)
    assert steps[8:] == pytest.approx(np.full(55, 2e-3))
    assert steps.sum() == pytest.approx(weights[-1])


def test_tap1_steps_reject_codes_out_of_order():
    with pytest.raises(blocks.BlockError):
        blocks.tap1_steps([0, 1, 2], codes=(0, 40, 20))
    with pytest.raises(blocks.BlockError):
        blocks.tap1_steps(np.zeros(4), codes=(0, 8, 16, 62))


def test_weights_sum_the_tap1_steps_and_scale_taps_with_sign():
    corner = model()
    weights = corner.weights(16, (15, -15, 1, 0))
    assert weights[0] == pytest.approx(0.032)
    assert weights[1:] == pytest.approx([0.030, -0.030, 0.002, 0.0])
    assert corner.weights(0, (0, 0, 0, 0)) == pytest.approx(np.zeros(5))


def test_tap_level_sums_code_magnitudes_times_steps():
    corner = model(taps=(0.036, -0.024))
    level = corner.tap_level(lane.Codes(tap1=10, taps=(3, -2, 0, 1)))
    print("level", level)
    assert level == pytest.approx(10 * 2e-3 + 6 * 2e-3)
    assert corner.tap_level(lane.Codes(tap1=10, taps=(-3, 2, 0, -1))) == pytest.approx(level)


def test_tap_level_orders_two_sets_either_way():
    corner = model()
    small, large = lane.Codes(tap1=17, taps=(8, 5, 4, 4)), lane.Codes(tap1=29, taps=(13, 9, 5, 7))
    assert corner.tap_level(small) < corner.tap_level(large)
    assert corner.tap_level(large) - corner.tap_level(small) == pytest.approx(12 * 2e-3 + 13 * 2e-3)


def test_tap_level_refuses_codes_beyond_the_dacs():
    for codes in (lane.Codes(tap1=64), lane.Codes(tap1=-1), lane.Codes(taps=(16, 0, 0, 0)),
                  lane.Codes(taps=(0, 0, 0))):
        with pytest.raises(corner_model.ModelError):
            model().tap_level(codes)


def test_tap_step_is_half_the_swing_between_signs():
    assert model(taps=(0.036, -0.024)).tap_step() == pytest.approx(0.002)


def test_registers_follow_the_measured_steps():
    registers = model().registers()
    assert registers["dither_delta"] == round(corner_model.TRAINING_DITHER / 0.75e-3)
    assert registers["dlev_min"] == 9


def test_compression_table_is_linear_near_zero_and_compresses_large_swings():
    effects = model().effects()
    linear, actual = effects.compression
    small = np.argmin(abs(linear - 0.01))
    assert actual[small] == pytest.approx(linear[small], rel=1e-3)
    assert effects.compress(0.3) < 0.3


def test_offsets_in_slicer_order():
    assert model().offsets() == (2e-3, 2e-3, -5e-3, -5e-3)


def test_lane_codes_take_calibrated_trims():
    result = {"tap1": 20, "tap2": 5, "tap3": -2, "tap4": 0, "tap5": 1, "dlev": 33, "trim_de": -4, "trim_do": 7,
              "trim_ee": 12, "trim_eo": -9}
    codes = corner_model.lane_codes(result)
    assert (codes.tap1, codes.taps, codes.level) == (20, (5, -2, 0, 1), 33)
    assert codes.trims == {"de": -4, "do": 7, "ee": 12, "eo": -9}


def test_printed_values_need_exactly_one_line():
    log = "threshold_0 = 1.5e-03\nthreshold_1 = -2.0e-02\nthreshold_1 = 3\n"
    assert blocks.printed(log, ["threshold_0"]) == {"threshold_0": 1.5e-3}
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["threshold_1"])
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["threshold_2"])


def test_temperature_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n")
    corner = lane.Corner("tt_25c", 0.7, header, tmp_path / "cells.spice", tmp_path)
    hot = blocks.at_temperature(corner, 105)
    assert ".temp 105\n" in hot.header.read_text()
    assert ".temp 25" not in hot.header.read_text()
    assert corner.header.read_text().count(".temp 25") == 1
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(blocks.BlockError):
        blocks.at_temperature(corner, 0)


def test_step_to_pulse_of_a_known_step():
    launch = 1e-9
    time_axis = np.arange(0, 20e-9, 1e-12)
    arrival = launch + blocks.tx.CHANNEL_DELAY
    step = np.where(time_axis < arrival, -0.1, 0.1)
    pulse_time, pulse = blocks.step_to_pulse(time_axis, step, launch)
    inside = (pulse_time > blocks.tx.CHANNEL_DELAY + 5e-12) & (pulse_time < blocks.tx.CHANNEL_DELAY + lane.UI - 5e-12)
    assert pulse[inside] == pytest.approx(0.1, abs=1e-9)
    assert abs(pulse[pulse_time > blocks.tx.CHANNEL_DELAY + lane.UI + 5e-12]).max() < 1e-9
    with pytest.raises(blocks.BlockError):
        blocks.step_to_pulse(time_axis[time_axis < arrival], step[time_axis < arrival], launch)


def test_pulse_interpolates_between_temperatures():
    grid = np.linspace(0, 1e-9, 11)
    pulses = {0: (grid, np.full(11, 0.10)), 35: (grid, np.full(11, 0.08)), 105: (grid, np.full(11, 0.06))}
    _, cold = model_bench.pulse_at(pulses, grid, 0)
    _, warm = model_bench.pulse_at(pulses, grid, 70)
    assert cold == pytest.approx(0.10)
    assert warm == pytest.approx(0.07)
