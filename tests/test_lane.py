"""Lane bench measurement tests."""

import numpy as np
import pytest

from coast import gen_slice, lane, waveform

VDD = 0.7


def square(time_axis, edges, period):
    """A 0/VDD clock that rises at each of the given edges and stays high for half a period."""
    level = np.zeros_like(time_axis)
    for edge in edges:
        level[(time_axis >= edge) & (time_axis < edge + period / 2)] = VDD
    return level


def test_codes_thermometer_sign_and_twos_complement():
    print("checking code ports for tap1 3, taps (-2, 0, 1, -15), level 5, trim -1 and 2")
    codes = lane.Codes(tap1=3, taps=(-2, 0, 1, -15), level=5, trims={"de": -1, "do": 2, "ee": 0, "eo": -256})
    levels = codes.levels()
    assert [levels[f"tap1_t{unit}"] for unit in range(5)] == [1, 1, 1, 0, 0]
    assert sum(levels[f"tap1_t{unit}"] for unit in range(gen_slice.TAP1_UNITS)) == 3
    assert levels["tap2_s"] == 1 and sum(levels[f"tap2_t{unit}"] for unit in range(15)) == 2
    assert levels["tap3_s"] == 0 and sum(levels[f"tap3_t{unit}"] for unit in range(15)) == 0
    assert levels["tap4_s"] == 0 and levels["tap4_t0"] == 1 and levels["tap4_t1"] == 0
    assert levels["tap5_s"] == 1 and all(levels[f"tap5_t{unit}"] for unit in range(15))
    assert [levels[f"dlev{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert all(levels[f"trim_de{bit}"] for bit in range(9))
    assert [levels[f"trim_do{bit}"] for bit in range(9)] == [0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert [levels[f"trim_eo{bit}"] for bit in range(9)] == [0] * 8 + [1]
    ports = set(gen_slice.slice_ports())
    assert set(levels) <= ports


def word_waveform(words_sent, period=16 * lane.UI):
    time_axis = np.arange(0, (len(words_sent) + 2) * period, 1e-12)
    edges = [period * (index + 1.5) for index in range(len(words_sent))]
    vectors = {"v(clk_word)": square(time_axis, edges, period)}
    for bit in range(16):
        level = np.zeros_like(time_axis)
        for index, word in enumerate(words_sent):
            # Each word is stable from one UI before its clk_word edge to half a word after it
            inside = (time_axis >= edges[index] - 8 * lane.UI) & (time_axis < edges[index] + 8 * lane.UI)
            level[inside] = VDD * ((word >> bit) & 1)
        vectors[f"v(data{bit})"] = level
    return time_axis, vectors


def test_words_give_bit_zero_first_and_skip_the_first_edge():
    sent = [0x0001, 0x8000, 0x00F0, 0xA5A5]
    print(f"reading words {[hex(word) for word in sent]}")
    time_axis, vectors = word_waveform(sent)
    received, edges = lane.words(time_axis, vectors, VDD)
    assert len(edges) == 4
    expected = []
    for word in sent[1:]:
        expected += [(word >> bit) & 1 for bit in range(16)]
    assert list(received) == expected


def test_words_fail_on_an_undecided_level():
    print("checking that a data line at mid-supply fails")
    time_axis, vectors = word_waveform([0x0000, 0x0000, 0x0000])
    vectors["v(data3)"] = np.full_like(time_axis, VDD / 2)
    with pytest.raises(waveform.WaveformError):
        lane.words(time_axis, vectors, VDD)


def test_summer_samples_map_edges_to_bits():
    print("checking summer samples against known levels on both streams")
    phase, start = 40e-12, 100e-12
    time_axis = np.arange(0, 2e-9, 0.25e-12)
    even_edges = [start + phase + 2 * index * lane.UI for index in range(8)]
    odd_edges = [edge + lane.UI for edge in even_edges]
    vectors = {"v(xdut.ckp_s)": square(time_axis, even_edges, lane.CLOCK_PERIOD),
               "v(xdut.ckn_s)": square(time_axis, odd_edges, lane.CLOCK_PERIOD)}

    # Even summer sits at +30 mV, odd summer at -20 mV, with opposite legs swapped
    vectors["v(xdut.ye_p)"] = np.full_like(time_axis, 0.465)
    vectors["v(xdut.ye_n)"] = np.full_like(time_axis, 0.435)
    vectors["v(xdut.yo_p)"] = np.full_like(time_axis, 0.440)
    vectors["v(xdut.yo_n)"] = np.full_like(time_axis, 0.460)
    samples = lane.summer_samples(time_axis, vectors, VDD, start, phase)
    assert sorted(samples)[:4] == [0, 1, 2, 3]
    assert samples[0] == pytest.approx(0.030, abs=1e-6)
    assert samples[1] == pytest.approx(-0.020, abs=1e-6)
    assert samples[6] == pytest.approx(0.030, abs=1e-6)
    assert samples[7] == pytest.approx(-0.020, abs=1e-6)


def test_channel_at_rest_sets_lines_and_nodes_to_vcm():
    print("checking the channel's rest state at 0.45 V")
    cell, initial = lane.channel_at_rest(0.45)
    assert cell[0].startswith(".subckt lane_channel inp inn outp outn") and cell[-1] == ".ends lane_channel"
    lines = [line for line in cell if line[0].lower() == "t"]
    assert lines and all(line.endswith(" ic=0.45,0,0.45,0") for line in lines)
    assert ".ic v(xchannel.p1)=0.45" in initial and ".ic v(pad_p)=0.45" in initial
    assert not any(f"xchannel.{port})" in line for line in initial for port in ("inp", "inn", "outp", "outn", "0"))


def test_channel_at_rest_refuses_an_unknown_element(tmp_path, monkeypatch):
    print("checking that a channel element of unknown kind raises")
    (tmp_path / "channel").mkdir()
    (tmp_path / "channel" / "channel.sp").write_text(".subckt channel inp inn outp outn\nE1 a 0 b 0 1\n.ends channel\n")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.merge.NetlistError):
        lane.channel_at_rest(0.45)


def held_phase(first_edge, time_axis):
    expression, rate = lane.held_step_phase(first_edge)
    names = {"u": lambda value: (value > 0).astype(float), "sin": np.sin, "time": time_axis}
    return eval(expression, {"__builtins__": {}}, names), rate


def test_held_step_rate_rises_only_around_each_slicer_edge():
    first_edge = 2.5e-9
    print(f"checking the held phase's rate around slicer edges from {first_edge * 1e9} ns")
    time_axis = np.arange(2.3e-9, 3.2e-9, 0.05e-12)
    phase, rate = held_phase(first_edge, time_axis)
    speed = np.gradient(phase, time_axis) / rate
    assert rate == pytest.approx(lane.HOLD_GAIN / lane.HELD_STEP)

    # Nothing moves until half a UI before the first edge
    assert np.all(phase[time_axis < first_edge - lane.UI / 2] == 0)
    for edge in first_edge + lane.UI * np.arange(8):
        inside = (time_axis > edge - lane.HELD_BEFORE + 2.5e-12) & (time_axis < edge + lane.HELD_AFTER - 2.5e-12)
        assert speed[inside].min() > 0.95 and speed[inside].max() < 1.05
        for offset in (-lane.HELD_BEFORE - 4e-12, lane.HELD_AFTER + 4e-12, lane.UI / 2 + 5e-12):
            assert abs(np.interp(edge + offset, time_axis, speed)) < 0.05


def test_held_step_window_follows_the_first_edge():
    print("checking that a later first edge moves every window with it")
    time_axis = np.arange(2.3e-9, 3.0e-9, 0.05e-12)
    early, rate = held_phase(2.5e-9, time_axis)
    late, _ = held_phase(2.5e-9 + 30e-12, time_axis)
    early_speed, late_speed = (np.gradient(phase, time_axis) / rate for phase in (early, late))
    probe = 2.5e-9 + lane.UI + lane.HELD_AFTER + 10e-12
    assert np.interp(probe, time_axis, early_speed) < 0.05
    assert np.interp(probe, time_axis, late_speed) > 0.95


def test_held_step_lines_drive_isolated_capacitors_in_four_phases():
    print("checking the step hold's deck lines")
    lines = lane.held_step_lines(2.5e-9)
    assert len(lines) == 2 * lane.HELD_PHASES == 8
    sources, capacitors = lines[0::2], lines[1::2]
    assert capacitors == [f"chold{index} hold{index} 0 1p" for index in range(4)]
    offsets = []
    for index, line in enumerate(sources):
        assert line.startswith(f"bhold{index} hold{index} 0 v = 0.01*cos(u(time-")
        offsets.append(float(line.rsplit("+", 1)[1].rstrip(")")))
    assert offsets == pytest.approx([0, np.pi / 4, np.pi / 2, 3 * np.pi / 4], abs=1e-6)


LOG_HEAD = "Circuit: * COAST lane lane at ss_105c\n\nNote: Starting dynamic gmin stepping\n"


def test_stepping_failed_reads_the_lane_log():
    print("checking the operating-point verdict of four logs")
    failed = (LOG_HEAD + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
              "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n")
    assert lane.stepping_failed(failed)
    converged = LOG_HEAD + "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n"
    assert not lane.stepping_failed(converged)
    by_source = (LOG_HEAD + "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                 "Note: Source stepping completed\nInitial Transient Solution\n"
                 "doAnalyses: TRAN:  Timestep too small; time = 2.112e-11\n")
    assert not lane.stepping_failed(by_source)
    skipped = "Circuit: * COAST lane lane at ss_105c\nOperating point simulation skipped by 'uic',\n"
    assert not lane.stepping_failed(skipped)


def test_stepping_failed_refuses_a_log_that_is_not_ngspice():
    print("checking that an empty or foreign log raises")
    for text in ("", "Segmentation fault\n"):
        with pytest.raises(ValueError):
            lane.stepping_failed(text)


STEP_FAILURE = (LOG_HEAD + "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n"
                "doAnalyses: TRAN:  Timestep too small; time = 1.337e-08\nrun simulation(s) aborted\n")
STEPPING_FAILURE = (LOG_HEAD + "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                    "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
                    "doAnalyses: Too many iterations without convergence\nrun simulation(s) aborted\n")
OTHER_FAILURE = LOG_HEAD + "Initial Transient Solution\nError: no such vector v(data0)\n"
FINISHED = LOG_HEAD + "Initial Transient Solution\nNo. of Data Rows : 18000\n"


def fake_lane(monkeypatch, tmp_path, logs):
    """run_lane with the deck, ngspice and the data file replaced, ngspice writing the given logs in turn."""
    steps = []

    def fake_deck(corner, name, transmitter, body, stop, saved, max_step, initial, channel, transient_op):
        assert not transient_op and ".save" in body[-1]
        steps.append(max_step)
        path = tmp_path / f"{name}.sp"
        path.write_text("* lane\n")
        return path

    def fake_run(path):
        log = logs[len(steps) - 1]
        path.with_suffix(".log").write_text(log)
        if "aborted" in log or "Error" in log:
            raise lane.ngspice.SimulationError(f"{path.name}: failed")
        return log

    monkeypatch.setattr(lane, "slice_body", lambda *args: [])
    monkeypatch.setattr(lane, "deck", fake_deck)
    monkeypatch.setattr(lane.ngspice, "run", fake_run)
    monkeypatch.setattr(lane.waveform, "read_wrdata", lambda path, names: (np.zeros(2), {}))
    corner = lane.Corner("tt_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return steps, lambda: lane.run_lane(corner, lane.Codes(), 3.2e-9, 24e-12)


def test_lane_repeats_a_run_that_stopped_on_the_step_at_one_ps(monkeypatch, tmp_path):
    print("checking that a step failure at the larger step repeats the run at 1 ps")
    steps, run = fake_lane(monkeypatch, tmp_path, [STEP_FAILURE, FINISHED])
    bits, start, _, _ = run()
    assert steps == [lane.LANE_MAX_STEP, lane.MAX_STEP] and lane.LANE_MAX_STEP > lane.MAX_STEP
    assert len(bits) == lane.LANE_BITS


def test_lane_runs_once_when_the_larger_step_holds(monkeypatch, tmp_path):
    print("checking that a finished run is not repeated")
    steps, run = fake_lane(monkeypatch, tmp_path, [FINISHED])
    run()
    assert steps == [lane.LANE_MAX_STEP]


def test_lane_reports_a_failed_operating_point_without_repeating(monkeypatch, tmp_path):
    print("checking that failed stepping raises OperatingPointError at once")
    steps, run = fake_lane(monkeypatch, tmp_path, [STEPPING_FAILURE, FINISHED])
    with pytest.raises(lane.OperatingPointError):
        run()
    assert steps == [lane.LANE_MAX_STEP]


def test_lane_fails_on_other_errors_and_on_a_second_step_failure(monkeypatch, tmp_path):
    print("checking that other failures and a failure at 1 ps raise")
    for logs, attempts in (([OTHER_FAILURE, FINISHED], 1), ([STEP_FAILURE, STEP_FAILURE], 2)):
        steps, run = fake_lane(monkeypatch, tmp_path, logs)
        with pytest.raises(lane.ngspice.SimulationError):
            run()
        assert len(steps) == attempts


@pytest.mark.parametrize("transient_op, newton_first, expected", [
    (True, True, "optran 1 1 1 1p 10n 0"), (True, False, "optran 0 1 1 1p 10n 0"),
    (False, True, "optran 1 1 1 0 1p 0"), (False, False, "optran 0 1 1 0 1p 0")])
def test_deck_sets_the_operating_point_steps(tmp_path, transient_op, newton_first, expected):
    print(f"checking the optran line with the transient operating point {transient_op} and Newton first "
          f"{newton_first}")
    corner = lane.Corner("tt_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    path = lane.deck(corner, "pulse", [], [], 1e-9, ["v(ye_p)"], transient_op=transient_op,
                     newton_first=newton_first)
    lines = path.read_text().splitlines()
    assert [line for line in lines if line.startswith("optran")] == [expected]
    assert ".tran 1p 1.000000e-09 0 1.000e-12" in lines
