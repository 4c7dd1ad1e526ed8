"""Slicer kickback and tap-1 settling tests."""

import math

import numpy as np
import pytest

from coast import blocks, lane

UI = lane.UI
DELAY = 40e-12
STEP = 0.085


def stepping_output(taus, first_edge=50e-12, edges=8):
    """Summer output stepping once per clock cycle, DELAY after each edge, with the time constant of its decision.

    taus maps a decision to its time constant. Decisions alternate, starting with the first key of taus.
    """
    decisions = list(taus)
    time_axis = np.arange(0, first_edge + (edges + 1) * 2 * UI, 0.25e-12)
    y = np.zeros_like(time_axis)
    edge_times = first_edge + 2 * UI * np.arange(edges)
    level = STEP / 2 if decisions[0] == 1 else -STEP / 2
    y[:] = level
    for index, edge in enumerate(edge_times):
        decision = decisions[index % 2]
        target = -STEP / 2 if decision == 1 else STEP / 2
        start = edge + DELAY
        after = time_axis >= start
        y[after] = target + (y[np.argmax(after)] - target) * np.exp(-(time_axis[after] - start) / taus[decision])
    return time_axis, y, edge_times


def test_kickback_fit_known_pairs_in_both_orders():
    print("checking the fit of k = 0.1 and offset +2 mV from two levels, both orders")
    stopped = np.array([0.06, -0.06])
    clocked = 0.9 * stopped + 0.002
    for order in (slice(None), slice(None, None, -1)):
        kickback, offset = blocks.kickback_fit(stopped[order], clocked[order])
        assert kickback == pytest.approx(0.1, abs=1e-9)
        assert offset == pytest.approx(0.002, abs=1e-9)


def test_kickback_fit_keeps_the_sign_of_the_offset():
    print("checking a negative offset with k = 0.25")
    kickback, offset = blocks.kickback_fit([-0.05, 0.07], [-0.75 * 0.05 - 0.008, 0.75 * 0.07 - 0.008])
    assert kickback == pytest.approx(0.25, abs=1e-9)
    assert offset == pytest.approx(-0.008, abs=1e-9)


@pytest.mark.parametrize("stopped, clocked", [([0.06], [0.055]), ([0.06, 0.06], [0.055, 0.056]), ([], [])])
def test_kickback_fit_refuses_fewer_than_two_levels(stopped, clocked):
    print(f"checking that levels {stopped} raise")
    with pytest.raises(blocks.BlockError):
        blocks.kickback_fit(stopped, clocked)


def test_kickback_fit_takes_a_small_negative_k_as_zero():
    print("checking that k = -0.004 gives 0 and keeps the offset")
    stopped = np.array([0.06, -0.06])
    kickback, offset = blocks.kickback_fit(stopped, 1.004 * stopped + 0.001)
    assert kickback == 0.0
    assert offset == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("gain", [1.2, 1.02, 0.4])
def test_kickback_fit_refuses_k_out_of_range(gain):
    print(f"checking that a clocked gain of {gain} raises")
    stopped = np.array([0.06, -0.06])
    with pytest.raises(blocks.BlockError):
        blocks.kickback_fit(stopped, gain * stopped)


def test_kickback_fit_refuses_nan():
    print("checking that a NaN level raises")
    with pytest.raises(blocks.BlockError):
        blocks.kickback_fit([0.06, -0.06], [np.nan, -0.05])


@pytest.mark.parametrize("tau", [10e-12, 20e-12])
def test_settling_of_an_exponential_step(tau):
    print(f"checking the settled fraction of steps with tau {tau * 1e12:.0f} ps")
    time_axis, y, edges = stepping_output({1: tau, 0: tau})
    settled, by_decision, step = blocks.tap1_settling(time_axis, y, edges[2:])
    expected = 1 - np.exp(-(UI - DELAY) / tau)
    assert settled == pytest.approx(expected, rel=0.01)
    assert by_decision[1] == pytest.approx(expected, rel=0.01)
    assert by_decision[0] == pytest.approx(expected, rel=0.01)
    assert step == pytest.approx(STEP, rel=0.01)


@pytest.mark.parametrize("first", [1, 0])
def test_settling_returns_the_slower_decision_whichever_comes_first(first):
    print(f"checking unequal decisions, a {first} first")
    taus = {1: 10e-12, 0: 20e-12}
    order = {first: taus[first], 1 - first: taus[1 - first]}
    time_axis, y, edges = stepping_output(order)
    settled, by_decision, _ = blocks.tap1_settling(time_axis, y, edges[2:])
    fast = 1 - np.exp(-(UI - DELAY) / taus[1])
    slow = 1 - np.exp(-(UI - DELAY) / taus[0])
    assert by_decision[1] == pytest.approx(fast, rel=0.01)
    assert by_decision[0] == pytest.approx(slow, rel=0.01)
    assert settled == pytest.approx(slow, rel=0.01)


def test_settling_takes_a_small_overshoot_as_settled():
    print("checking that a step 0.5% past its final value one UI after the edge gives 1")
    time_axis, y, edges = stepping_output({1: 5e-12, 0: 5e-12})
    ringing = y.copy()
    for edge in edges:
        window = (time_axis > edge + DELAY + 20e-12) & (time_axis < edge + 1.5 * UI)
        ringing[window] *= 1.01
    settled, by_decision, _ = blocks.tap1_settling(time_axis, ringing, edges[2:])
    assert settled == 1.0
    assert by_decision[1] == pytest.approx(1.005, abs=1e-3)
    overshoot = y.copy()
    for edge in edges:
        window = (time_axis > edge + DELAY + 20e-12) & (time_axis < edge + 1.5 * UI)
        overshoot[window] *= 1.1
    with pytest.raises(blocks.BlockError):
        blocks.tap1_settling(time_axis, overshoot, edges[2:])


def test_settling_refuses_a_missing_step():
    print("checking that a flat output raises")
    time_axis = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.tap1_settling(time_axis, np.full_like(time_axis, 0.01), [0.2e-9, 0.533e-9])


def test_settling_refuses_one_direction_only():
    print("checking that steps of one decision only raise")
    time_axis, y, edges = stepping_output({1: 10e-12, 0: 10e-12})
    with pytest.raises(blocks.BlockError):
        blocks.tap1_settling(time_axis, y, edges[2:3])


def test_settling_refuses_no_edges():
    print("checking that no usable edge raises")
    time_axis, y, edges = stepping_output({1: 10e-12, 0: 10e-12})
    with pytest.raises(blocks.BlockError):
        blocks.tap1_settling(time_axis, y, [time_axis[-1] - UI])


@pytest.mark.parametrize("buffer_delay", [5e-12, 30e-12])
def test_settling_run_span_reads_both_decisions(buffer_delay):
    print(f"checking the settled fraction over the settling run, clock buffer {buffer_delay * 1e12:.0f} ps")
    taus = {1: 10e-12, 0: 20e-12}
    stop = blocks.FIRST_EDGE + blocks.SETTLE_CYCLES * lane.CLOCK_PERIOD + 40e-12
    time_axis, y, edges = stepping_output(taus, first_edge=blocks.FIRST_EDGE + buffer_delay,
                                          edges=blocks.SETTLE_CYCLES + 2)
    kept = time_axis <= stop
    settled, by_decision, _ = blocks.tap1_settling(time_axis[kept], y[kept], edges[blocks.SKIP_CYCLES:])
    assert by_decision[1] == pytest.approx(1 - np.exp(-(UI - DELAY) / taus[1]), rel=0.01)
    assert settled == pytest.approx(1 - np.exp(-(UI - DELAY) / taus[0]), rel=0.01)


@pytest.mark.parametrize("buffer_delay", [5e-12, 30e-12])
def test_kickback_run_span_holds_two_edges_past_the_skipped_ones(buffer_delay):
    print(f"checking the clock edges inside the kickback run, clock buffer {buffer_delay * 1e12:.0f} ps")
    stop = blocks.FIRST_EDGE + blocks.KICK_CYCLES * lane.CLOCK_PERIOD + 40e-12
    time_axis = np.arange(0, stop, 1e-12)
    clock = np.where((time_axis - blocks.FIRST_EDGE - buffer_delay) % lane.CLOCK_PERIOD < lane.CLOCK_PERIOD / 2,
                     0.7, 0.0)
    clock[time_axis < blocks.FIRST_EDGE + buffer_delay] = 0.0
    edges = blocks.sample_edges(time_axis, {"v(cks)": clock}, 0.7)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(blocks.FIRST_EDGE + buffer_delay + blocks.SKIP_CYCLES * lane.CLOCK_PERIOD,
                                     abs=1e-12)


@pytest.mark.parametrize("log", ["pad_0 = 1.5e-01\n", "pad_0 = 1.5e-01\npad_1 = nan\n",
                                 "pad_0 = 1.5e-01\npad_0 = 1.5e-01\npad_1 = 2e-2\n"])
def test_missing_or_garbled_print_raises(log):
    print(f"checking that the log {log!r} raises")
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["pad_0", "pad_1"])


def test_missing_or_garbled_wrdata_raises(tmp_path):
    print("checking that a missing and a garbled wrdata file raise")
    names = ["v(ys_p)", "v(ys_n)"]
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(tmp_path / "settling.txt", names)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ys_p) v(ys_n)\n0 0.4 0.4\n1e-12 0.4 oops\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(garbled, names)
    short = tmp_path / "short.txt"
    short.write_text("time v(ys_p)\n0 0.4\n1e-12 0.4\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_vectors(short, names)


def test_too_few_clock_edges_raise():
    print("checking that a clock with two edges raises")
    time_axis = np.arange(0, 1e-9, 1e-12)
    clock = np.where((time_axis % lane.CLOCK_PERIOD) > lane.CLOCK_PERIOD / 2, 0.7, 0.0)
    clock[time_axis > 0.4e-9] = 0
    with pytest.raises(blocks.BlockError):
        blocks.sample_edges(time_axis, {"v(cks)": clock}, 0.7)


# Initial conditions of a lane that starts from the front end's operating point

FRONT_PRINT = """xbias.vbn_x = 4.07e-01
xsum_e.ref_a = 3.90e-01
xsum_o.ref_a = 3.91e-01
vbp = 2.06e-01
ye_p = 4.12e-01
vdd = 6.65e-01
iref = 4.23e-01
code_high = 6.64e-01
tap1_t0 = 6.64e-01
dlev0 = 4.0e-04
src_p = 4.27e-01
"""


def fake_front(monkeypatch, tmp_path, text):
    corner = lane.Corner("tt_25c", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(lane, "front_body", lambda *args, **kwargs: [])
    monkeypatch.setattr(blocks.ngspice, "run", lambda path: text)
    return corner


def test_initial_conditions_hold_the_supply_and_code_lines(monkeypatch, tmp_path):
    # A capacitor to vdd starts from the .ic of both its nodes, so the supply needs one as well
    corner = fake_front(monkeypatch, tmp_path, FRONT_PRINT)
    lines = blocks.slice_initial_conditions(corner, lane.Codes(tap1=1), "xdut")
    assert ".ic v(vdd)=0.665" in lines and ".ic v(iref)=0.423" in lines
    assert ".ic v(code_high)=0.664" in lines and ".ic v(tap1_t0)=0.664" in lines and ".ic v(dlev0)=0.0004" in lines
    assert ".ic v(xdut.xbias.vbn_x)=0.407" in lines and ".ic v(xdut.vbp)=0.206" in lines
    assert ".ic v(xdut.ye_p)=0.412" in lines
    assert not any("src_p" in line for line in lines)


def test_initial_conditions_refuse_a_print_without_the_supply(monkeypatch, tmp_path):
    text = "".join(line + "\n" for line in FRONT_PRINT.splitlines() if not line.startswith("vdd"))
    corner = fake_front(monkeypatch, tmp_path, text)
    with pytest.raises(blocks.BlockError):
        blocks.slice_initial_conditions(corner, lane.Codes(), "xdut")


# Trim DAC settling

def test_trim_settle_residual_reads_the_printed_percent():
    print("checking that trim_settle_pct = 0.8 gives a residual of 0.008")
    log = "change 0: step 58.4 mV\ntrim_settle_pct = 0.8\ntrim_settle_zero_pct = 0.5\n"
    assert blocks.trim_settle_residual(log) == pytest.approx(0.008)


def test_trim_settle_residual_reads_an_exponent():
    print("checking that trim_settle_pct = 9.65623E-05 is read")
    assert blocks.trim_settle_residual("trim_settle_pct = 9.65623E-05\n") == pytest.approx(9.65623e-7)


@pytest.mark.parametrize("log", ["", "trim_settle_zero_pct = 0.5\n", "trim_settle_pct = 0.8\ntrim_settle_pct = 0.9\n"])
def test_trim_settle_residual_refuses_a_missing_line(log):
    print(f"checking that the log {log!r} raises")
    with pytest.raises(blocks.BlockError):
        blocks.trim_settle_residual(log)


@pytest.mark.parametrize("value", ["0.8.1", "abc", "nan", "-0.2", "inf"])
def test_trim_settle_residual_refuses_a_garbled_value(value):
    print(f"checking that trim_settle_pct = {value} raises")
    with pytest.raises(blocks.BlockError):
        blocks.trim_settle_residual(f"trim_settle_pct = {value}\n")


def test_trim_settling_refuses_a_deck_without_its_corner_lines(tmp_path, monkeypatch):
    print("checking that a bench without its model include raises before any run")
    deck = tmp_path / "trim_settle_tb.sp"
    deck.write_text("* trim_dac dither settling testbench\n.include ../circuits/trim_dac.sp\n.end\n")
    monkeypatch.setattr(blocks, "TRIM_SETTLE_DECK", deck)
    corner = lane.Corner("tt_25c", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.trim_settling(corner)


SETTLE_LOG = ("trim_settle_pct = 4.79337E-05\ntrim_settle_2pct_words = 1.09337\n"
              "level_settle_step_mv = -139.787\nlevel_settle_2pct_words = 14.7934\n")


def test_dac_settling_turns_two_percent_times_into_time_constants():
    print("checking that 2% after 1.09 and 14.8 words gives 0.373 and 5.04 ns")
    settling = blocks.dac_settling(SETTLE_LOG)
    assert settling.residual == pytest.approx(4.79337e-7)
    assert settling.trim_tau == pytest.approx(1.09337 * 16 / 12e9 / math.log(50))
    assert settling.level_tau == pytest.approx(14.7934 * 16 / 12e9 / math.log(50))
    assert settling.level_tau == pytest.approx(5.042e-9, rel=1e-3)


@pytest.mark.parametrize("name", ["trim_settle_2pct_words", "level_settle_2pct_words"])
def test_dac_settling_refuses_a_log_without_a_settling_time(name):
    print(f"checking that a log without {name} raises")
    log = "".join(line + "\n" for line in SETTLE_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(blocks.BlockError):
        blocks.dac_settling(log)
    with pytest.raises(blocks.BlockError):
        blocks.dac_settling(SETTLE_LOG.replace(f"{name} = ", f"{name} = x"))


# Tap weights

def test_tap_weights_retry_a_failed_deck_with_the_default_gmin_steps(monkeypatch, tmp_path):
    print("failing the deck of tap 2 at -15 once and checking that it runs again without gminfactor=3")
    corner = lane.Corner("ss_0c", 0.665, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    corner.netlist.write_text("")
    monkeypatch.setattr(blocks, "merged_summers", lambda text, settings: "")
    runs = []

    def run(path, quiet=False):
        runs.append((path.name, "gminfactor=3" in path.read_text()))
        if path.name == "tap_weights_t2cm.sp":
            raise blocks.ngspice.SimulationError("no operating point")
        name = path.stem.removeprefix("tap_weights_").removesuffix("_default")
        return "".join(f"w_{name}{side} = {sign * 0.01:.4e}\ncommon_{name}{side} = 4.5e-01\n"
                       for side, sign in (("p", -1), ("n", 1)))

    monkeypatch.setattr(blocks.ngspice, "run", run)
    tap1, taps, common = blocks.tap_weights(corner)
    assert ("tap_weights_t2cm_default.sp", False) in runs
    assert all(fine for name, fine in runs if name != "tap_weights_t2cm_default.sp")
    assert len(runs) == len(blocks.TAP1_CODES) + 3
    assert np.allclose(tap1, 0.01) and np.allclose(taps, 0.01) and common == pytest.approx(0.45)


# Tap-1 settling deck

def test_settling_retries_a_failed_deck_with_finer_gmin_steps(monkeypatch, tmp_path):
    print("failing the settling deck once and checking its retry with gminfactor=3 and its settled fraction")
    corner = lane.Corner("ss_105c", 0.665, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    corner.netlist.write_text("")
    monkeypatch.setattr(blocks, "merged_summers", lambda text, settings: "")
    tau = 12e-12
    first_edge = blocks.FIRST_EDGE + 10e-12
    time_axis, y, edges = stepping_output({1: tau, 0: tau}, first_edge=first_edge)
    clock = np.where(((time_axis - first_edge) % (2 * UI)) < UI, 0.665, 0.0)
    clock[time_axis < first_edge] = 0.0
    runs = []

    def run(path, quiet=False):
        runs.append((path.name, "gminfactor=3" in path.read_text()))
        if path.name == "settling.sp":
            raise blocks.ngspice.SimulationError("no operating point")
        rows = [f"{t:.6e} {0.4 + v / 2:.6e} {0.4 - v / 2:.6e} {c:.3f} 0 0" for t, v, c in zip(time_axis, y, clock)]
        (tmp_path / "settling.txt").write_text("\n".join(["time v(ys_p) v(ys_n) v(cks) v(ys_d1p) v(ys_d1n)", *rows]))
        return ""

    monkeypatch.setattr(blocks.ngspice, "run", run)
    settled, _, step = blocks.settling_run(corner, 20, 0.4)
    assert runs == [("settling.sp", False), ("settling_fine.sp", True)]
    assert settled == pytest.approx(1 - np.exp(-(UI - DELAY) / tau), rel=0.01)
    assert step == pytest.approx(STEP, rel=0.01)


def test_settling_fails_when_the_retry_fails_too(monkeypatch, tmp_path):
    print("failing both settling decks and checking that the error reaches the caller")
    corner = lane.Corner("ss_105c", 0.665, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    corner.netlist.write_text("")
    monkeypatch.setattr(blocks, "merged_summers", lambda text, settings: "")

    def run(path, quiet=False):
        raise blocks.ngspice.SimulationError("no operating point")

    monkeypatch.setattr(blocks.ngspice, "run", run)
    with pytest.raises(blocks.ngspice.SimulationError):
        blocks.settling_run(corner, 20, 0.4)
