"""Logic cases closed around the slice model"""

import functools
import json
import os
from pathlib import Path

import cocotb
import numpy as np

from bench import MODES, PRBS_CLEAR, START, LogicBench
from coast.eye import cursors_from_pulse, dfe_eye
from coast.lms import CodeSteps, hardware_lms
from coast.slice_model import Codes, SliceModel, Word
from coast.stateye import read_pulse
from coast.tx import prbs7

ROOT = Path(__file__).resolve().parents[2]
PULSE = ROOT / "tests" / "cases" / "pulse_known_cursors.txt"
UI = 1 / 12e9
TAP1_STEP = 2.2e-3
TAP_STEP = 1.8e-3
LEVEL_STEP = 3.0e-3
TRIM_STEP = 0.75e-3
# Systematic offsets of the four slicers (de, do, ee, eo), the size a slice without mismatch shows
OFFSETS = (3e-3, -2e-3, 4e-3, -3e-3)
# A dither of 8 mV, because at the default 24 mV the residual ISI of this channel lies inside the dither and
# taps 2 to 5 wander without a gradient, in the reference LMS as much as in the logic
DELTA = 11

# Dither of the register's reset value, 16 mV at 0.75 mV a trim code. At this dither the weak taps wander by
# several codes in the reference LMS too (tap 2 from 11 to 15 over its settled half), and the set that the
# logic freezes moves by a few codes with the model's noise seed, so a set trained at the reset values must
# lie within two codes of the reference's settled range and open the eye at least as far as the least of the
# reference's settled sets
DEFAULT_DELTA = 21
RESET_TOLERANCE = 2

# Quarter-size windows keep the bench short. MIN_ONES is a count per 1024 words and keeps its reset value,
# written all the same so that every case starts training on the word it always has, because the weak taps'
# wander at an 8 mV dither moves with that word
FAST = {"window_words": 256, "window_limit": 32, "settle_windows": 8, "min_ones": 256, "cal_vote_words": 16}
NARROW = FAST | {"dither_delta": DELTA}
R2_CAUSES = {"me", "dlev", "ones"}


def pulse_cursors():
    time, pulse = read_pulse(PULSE)
    return cursors_from_pulse(time, pulse, UI, time[np.argmax(pulse)])


def slice_model(cursors=None, main_index=None, offsets=OFFSETS, noise=1e-3, seed=1):
    if cursors is None:
        cursors, main_index = pulse_cursors()
    return SliceModel(cursors, main_index, TAP1_STEP, TAP_STEP, LEVEL_STEP, TRIM_STEP, offsets=offsets,
                      noise=noise, seed=seed)


@functools.cache
def _reference(cursors, main_index, delta, bits):
    result = hardware_lms(np.array(cursors), bits, steps=CodeSteps(TAP1_STEP, TAP_STEP, LEVEL_STEP),
                          main_index=main_index, tap_accumulator=16, level_accumulator=16,
                          dither=delta * TRIM_STEP, dither_words=16, noise=1e-3, seed=7)
    settled = result.trace[len(result.trace) // 2:]
    return ([int(round(value)) for value in np.median(settled, axis=0)], settled.min(axis=0).tolist(),
            settled.max(axis=0).tolist(), settled)


def reference(cursors, main_index, delta=DELTA, bits=48000):
    """Codes of the Python reference LMS, the median over its second half."""
    return _reference(tuple(float(value) for value in cursors), int(main_index), delta, bits)[0]


def reference_range(cursors, main_index, delta, bits=48000):
    """Least and greatest codes that the reference LMS visits over its second half."""
    _, low, high, _ = _reference(tuple(float(value) for value in cursors), int(main_index), delta, bits)
    return low, high


def reference_least_eye(model, cursors, main_index, delta, bits=48000, every=10):
    """Least model eye over the code sets that the reference LMS visits in its second half."""
    settled = _reference(tuple(float(value) for value in cursors), int(main_index), delta, bits)[3]
    pattern = prbs7(4000)
    return min(dfe_eye(cursors, main_index, pattern,
                       model.weights(Codes(tap1=int(row[0]), taps=tuple(int(code) for code in row[1:5]),
                                           dlev=int(row[5])))).height
               for row in settled[::every])


def with_h1(cursors, main_index, h1):
    changed = np.array(cursors, dtype=float)
    changed[main_index + 1] = h1
    return changed


def with_precursor(cursors, main_index, precursor):
    changed = np.array(cursors, dtype=float)
    changed[main_index - 1] = precursor
    return changed


def code_list(codes):
    return [codes[name] for name in ("tap1", "tap2", "tap3", "tap4", "tap5", "dlev")]


def check(condition, message, failures):
    if not condition:
        failures.append(message)


def finish(dut, name, failures):
    for failure in failures:
        dut._log.error(f"{name}: {failure}")
    assert not failures, f"{name}: {len(failures)} checks failed"
    dut._log.info(f"{name}: all checks passed")


async def errors_over(bench, words):
    """Bit errors of the model's own decisions over words words, and the PRBS7 checker's count."""
    await bench.write("control", PRBS_CLEAR)
    errors = 0
    for _ in range(words):
        await bench.step()
        errors += sum(bit != sent for bit, sent in zip(bench.last_word.bits, bench.last_word.sent))
    return errors, await bench.read("prbs_errors")


# (a) good channel

@cocotb.test()
async def case_good_channel(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    await bench.reset()
    words, _ = await bench.train(NARROW)
    status = await bench.status()
    codes = await bench.codes()
    expected = reference(cursors, main_index)
    dut._log.info(f"good channel: {status['state']} after {words} words, {status['windows_run']} windows, "
                  f"codes {code_list(codes)}, reference {expected}, trims "
                  f"{[codes['trim_' + s] for s in ('de', 'do', 'ee', 'eo')]}, M_e kept {status['me_best']}, "
                  f"agreement kept {status['agree_best']}")

    check(status["trained"] and not status["failed"], f"not trained: {status}", failures)
    for name, code, want in zip(("tap1", "tap2", "tap3", "tap4", "tap5", "dlev"), code_list(codes), expected):
        check(abs(code - want) <= 2, f"{name} code {code}, reference {want}", failures)

    # Trimmed offsets within two trim steps
    for slicer, offset in zip(("de", "do", "ee", "eo"), OFFSETS):
        left = offset + TRIM_STEP * codes["trim_" + slicer]
        check(abs(left) <= 2 * TRIM_STEP, f"{slicer} offset after trim {left * 1e3:.2f} mV", failures)

    # Eye of the trained codes, and no errors on the model's decisions
    weights = bench.model.weights(bench.outputs.codes())
    height = dfe_eye(cursors, main_index, prbs7(4000), weights).height
    dut._log.info(f"good channel: model eye {height * 1e3:.1f} mV with the trained taps")
    check(height > 0.1, f"model eye {height * 1e3:.1f} mV", failures)
    errors, counted = await errors_over(bench, 400)
    check(errors == 0 and counted == 0, f"{errors} model bit errors, checker counted {counted}", failures)
    finish(dut, "good channel", failures)


# (b) first windows with tap 1 still untrained

@cocotb.test()
async def case_untrained_first_windows(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    await bench.reset()

    # Slow taps and an 8 mV dither, so that the first windows have tap 1 near 0 and little V_e
    registers = NARROW | {"lms_shift": 5 | 4 << 4 | 4 << 8, "window_limit": 40}
    words, trace = await bench.train(registers, trace_words=256)
    status = await bench.status()
    codes = await bench.codes()
    expected = reference(cursors, main_index)
    early = [point["tap1"] for point in trace if point["windows_run"] <= 2]
    for point in trace:
        dut._log.info(f"untrained windows: word {point['word']}, window {point['windows_run']}, codes "
                      f"{code_list(point)}, last M_e {point['me_last']}")
    dut._log.info(f"untrained windows: tap 1 over the first windows {early}, frozen {codes['tap1']}, "
                  f"reference {expected[0]}, {status['state']} after {words} words")

    check(status["trained"], f"not trained: {status}", failures)
    check(early and min(early) <= expected[0] // 2, f"tap 1 reached {early} in the first windows", failures)
    check(abs(codes["tap1"] - expected[0]) <= 1, f"frozen tap 1 {codes['tap1']}, reference {expected[0]}",
          failures)
    finish(dut, "untrained first windows", failures)


# (c) calibration out of reach

@cocotb.test()
async def case_calibration_out_of_reach(dut):
    failures = []
    offsets = (0.25, 0.0, 0.0, -0.25)
    bench = LogicBench(dut, slice_model(offsets=offsets))
    await bench.reset()
    words, _ = await bench.train(FAST | {"cal_vote_words": 4}, limit=20000)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info(f"calibration out of reach: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"trims {[codes['trim_' + s] for s in ('de', 'do', 'ee', 'eo')]}")
    check(status["failed"] and not status["trained"], f"no failure: {status}", failures)
    check(status["fail_cause"] == "calibration", f"cause {status['fail_cause']}", failures)
    check(codes["trim_de"] == -256 and codes["trim_eo"] == 255,
          f"trims {codes['trim_de']} and {codes['trim_eo']} short of their ends", failures)
    check(bench.outputs.cal == 0, "cal still asserted after the failure", failures)
    finish(dut, "calibration out of reach", failures)


# (d) and (e) channels beyond reach

async def beyond_reach(dut, name, cursors, main_index):
    failures = []
    bench = LogicBench(dut, slice_model(cursors, main_index))
    await bench.reset()
    words, _ = await bench.train(FAST, limit=30000)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info(f"{name}: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"codes {code_list(codes)}, least M_e {status['me_least']}")
    check(status["failed"] and not status["trained"], f"reported as trained: {status}", failures)
    check(status["fail_cause"] in R2_CAUSES, f"cause {status['fail_cause']}", failures)
    finish(dut, name, failures)


@cocotb.test()
async def case_silent_channel(dut):
    cursors, main_index = pulse_cursors()
    await beyond_reach(dut, "silent channel", np.zeros_like(cursors), main_index)


@cocotb.test()
async def case_attenuated_channel(dut):
    cursors, main_index = pulse_cursors()
    await beyond_reach(dut, "attenuated channel", cursors * 0.1, main_index)


# (f) window count runs out

@cocotb.test()
async def case_window_timeout(dut):
    failures = []
    bench = LogicBench(dut, slice_model())
    await bench.reset()
    registers = FAST | {"window_words": 1024, "min_ones": 256, "window_limit": 2, "settle_windows": 8}
    words, _ = await bench.train(registers)
    status = await bench.status()
    dut._log.info(f"window time-out: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"{status['windows_run']} windows")
    check(status["failed"] and not status["trained"], f"no failure: {status}", failures)
    check(status["fail_cause"] == "timeout", f"cause {status['fail_cause']}", failures)
    check(status["windows_run"] == 2, f"{status['windows_run']} windows run", failures)
    finish(dut, "window time-out", failures)


# (g) frozen, bypass and tracking

def tap_outputs(outputs):
    return outputs.tap1_t, outputs.taps_s, outputs.taps_t


@cocotb.test()
async def case_modes(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    await bench.reset()
    await bench.train(NARROW)
    trained = await bench.codes()
    driven = tap_outputs(bench.outputs)
    check(bench.outputs.trained, "not trained", failures)

    # Frozen holds while h1 falls from 45 to 30 mV
    for h1 in np.linspace(0.0425, 0.030, 6):
        bench.model.set_cursors(with_h1(cursors, main_index, h1), main_index)
        await bench.run(100)
    frozen = await bench.codes()
    check(code_list(frozen) == code_list(trained), f"frozen codes moved {code_list(trained)} -> "
          f"{code_list(frozen)}", failures)
    check(tap_outputs(bench.outputs) == driven, "frozen tap outputs moved", failures)

    # Bypass forces the tap outputs to 0 and keeps the codes
    await bench.write("mode", MODES["bypass"])
    await bench.run(3)
    check(bench.outputs.tap1_t == 0 and not any(bench.outputs.taps_s) and not any(bench.outputs.taps_t),
          f"bypass drives taps {tap_outputs(bench.outputs)}", failures)
    check(code_list(await bench.codes()) == code_list(trained), "bypass lost the trained codes", failures)
    await bench.write("mode", MODES["frozen"])
    await bench.run(3)
    check(tap_outputs(bench.outputs) == driven, "frozen taps not restored after bypass", failures)

    # Tracking catches up with 30 mV, then follows a slow rise to 40 mV
    await bench.write("lms_shift", 4 | 4 << 4 | 1 << 8)
    await bench.write("mode", MODES["tracking"])
    await bench.run(2000)
    caught = await bench.codes()
    for h1 in np.linspace(0.031, 0.040, 10):
        bench.model.set_cursors(with_h1(cursors, main_index, h1), main_index)
        await bench.run(200)
    await bench.run(1000)
    tracked = await bench.codes()
    low = reference(with_h1(cursors, main_index, 0.030), main_index)
    high = reference(with_h1(cursors, main_index, 0.040), main_index)
    dut._log.info(f"modes: trained {code_list(trained)}, at 30 mV {code_list(caught)} (reference {low}), "
                  f"at 40 mV {code_list(tracked)} (reference {high})")
    check(abs(caught["tap1"] - low[0]) <= 2, f"tap 1 {caught['tap1']} at 30 mV, reference {low[0]}", failures)
    check(abs(tracked["tap1"] - high[0]) <= 2, f"tap 1 {tracked['tap1']} at 40 mV, reference {high[0]}",
          failures)
    finish(dut, "modes", failures)


# (h) one thermometer bit per update

@cocotb.test()
async def case_one_bit_per_update(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    history = []
    bench.watchers.append(lambda index, outputs, word: history.append(outputs))
    await bench.reset()
    await bench.train(FAST)

    # Training at the default dither still opens the eye
    weights = bench.model.weights(bench.outputs.codes())
    height = dfe_eye(cursors, main_index, prbs7(4000), weights).height
    dut._log.info(f"one bit per update: trained at the default dither, model eye {height * 1e3:.1f} mV")
    check(bench.outputs.trained and height > 0.1, f"trained {bench.outputs.trained}, eye {height * 1e3:.1f} mV",
          failures)

    # Track a channel that changes in small steps
    await bench.write("mode", MODES["tracking"])
    await bench.write("lms_shift", 4 | 4 << 4 | 0 << 8)
    for scale in (0.95, 0.9, 0.85, 0.8):
        changed = cursors.copy()
        changed[main_index + 1:] *= scale
        bench.model.set_cursors(changed, main_index)
        await bench.run(400)

    # Compare every word with the one before, except around a freeze load
    updates = 0
    load = -10
    for index in range(1, len(history)):
        before, after = history[index - 1], history[index]
        if after.trained != before.trained or after.failed != before.failed:
            load = index
        if index - load <= 2:
            continue
        for name, old, new in (("tap1", before.tap1_t, after.tap1_t),
                               *((f"tap{n}", s, t) for n, s, t in zip(range(2, 6), before.taps_t, after.taps_t))):
            flips = bin(old ^ new).count("1")
            updates += flips > 0
            check(flips <= 1, f"{name} changed {flips} thermometer bits at word {index}", failures)
    dut._log.info(f"one bit per update: {updates} tap updates over {len(history)} words")
    check(updates >= 20, f"only {updates} tap updates seen", failures)
    finish(dut, "one bit per update", failures)


# (i) PRBS7 checker

class PatternSource:
    """Feeds the logic the transmitter's PRBS7 words, whatever the codes."""

    def __init__(self):
        self.bits = prbs7(127 * 16)
        self.words = 0

    def word(self, codes):
        start = (self.words % 127) * 16
        bits = self.bits[start:start + 16]
        self.words += 1
        return Word(bits=bits, err_e=0, err_o=0, y=np.zeros(16), sent=bits)


@cocotb.test()
async def case_prbs_checker(dut):
    failures = []
    bench = LogicBench(dut, PatternSource())
    await bench.reset()
    await bench.run(20)
    await bench.write("control", PRBS_CLEAR)
    await bench.run(400)
    clean = await bench.read("prbs_errors")
    locked = (await bench.read("status")) >> 12 & 1
    check(clean == 0 and locked, f"{clean} errors, lock {locked} on a clean stream", failures)

    # Flip one bit every 10 words, and two bits in the last
    start = bench.words
    injections = {start + 10 * n: 1 << (n % 16) for n in range(1, 12)}
    injections[start + 130] = 0b1000_0000_0001_0000
    bench.corrupt = lambda index: injections.get(index, 0)
    await bench.run(160)
    bench.corrupt = None
    await bench.run(20)
    counted = await bench.read("prbs_errors")
    expected = sum(bin(mask).count("1") for mask in injections.values())
    dut._log.info(f"PRBS7 checker: {clean} errors on the clean stream, {counted} of {expected} injected")
    check(counted == expected, f"counted {counted} of {expected} injected errors", failures)

    await bench.write("control", PRBS_CLEAR)
    await bench.run(20)
    check(await bench.read("prbs_errors") == 0, "clear left errors", failures)
    finish(dut, "PRBS7 checker", failures)


# Tap 1 beyond its reach

@cocotb.test()
async def case_tap1_beyond_reach(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    strong = cursors.copy()
    strong[main_index] = 0.17
    strong[main_index + 1] = 0.16
    bench = LogicBench(dut, slice_model(strong, main_index))
    await bench.reset()
    words, trace = await bench.train(FAST, limit=30000, trace_words=256)
    status = await bench.status()
    for point in trace:
        dut._log.info(f"tap 1 beyond reach: word {point['word']}, window {point['windows_run']}, codes "
                      f"{code_list(point)}, last M_e {point['me_last']}")
    dut._log.info(f"tap 1 beyond reach: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"codes {code_list(await bench.codes())}")
    check(status["failed"] and status["fail_cause"] in ("tap1", "me"), f"status {status}", failures)
    finish(dut, "tap 1 beyond reach", failures)


# Late locks. A channel whose h1 exceeds its main cursor locks one bit late with tap 1 at 0: the data
# slicer repeats the previous bit and the taps train to that, so the error sample carries the next
# decision. Training must fail with the late-lock cause, whatever the window length

async def late_lock(dut, name, main, h1, registers):
    failures = []
    cursors, main_index = pulse_cursors()
    late = cursors.copy()
    late[main_index] = main
    late[main_index + 1] = h1
    bench = LogicBench(dut, slice_model(late, main_index))
    await bench.reset()
    words, _ = await bench.train(registers, limit=80000)
    status = await bench.status()
    dut._log.info(f"{name}: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"{status['windows_run']} windows, codes {code_list(await bench.codes())}, M_e least "
                  f"{status['me_least']} kept {status['me_best']}, agreement kept {status['agree_best']} last "
                  f"{status['agree_last']}")
    check(status["failed"] and not status["trained"], f"reported as trained: {status}", failures)
    check(status["fail_cause"] == "lock", f"cause {status['fail_cause']}", failures)
    finish(dut, name, failures)


@cocotb.test()
async def case_closed_eye(dut):
    await late_lock(dut, "closed eye", 0.15, 0.20, FAST)


@cocotb.test()
async def case_closed_eye_default_windows(dut):
    await late_lock(dut, "closed eye at default windows", 0.15, 0.20, {})


@cocotb.test()
async def case_late_lock(dut):
    await late_lock(dut, "late lock within reach", 0.080, 0.135, FAST)


@cocotb.test()
async def case_late_lock_default_windows(dut):
    await late_lock(dut, "late lock within reach at default windows", 0.080, 0.135, {})


# Every register at its reset value

@cocotb.test()
async def case_reset_defaults(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    await bench.reset()
    words, _ = await bench.train({}, limit=80000)
    status = await bench.status()
    codes = await bench.codes()
    delta = await bench.read("dither_delta")
    expected = reference(cursors, main_index, delta=delta)
    low, high = reference_range(cursors, main_index, delta)
    dut._log.info(f"reset defaults: {status['state']} after {words} words, {status['windows_run']} windows, "
                  f"codes {code_list(codes)}, reference {expected} (from {low} to {high}) at a dither of {delta} "
                  f"codes, M_e kept {status['me_best']}, agreement kept {status['agree_best']}")
    check(status["trained"] and not status["failed"], f"not trained: {status}", failures)
    check(delta == DEFAULT_DELTA, f"dither reset value {delta} codes, not {DEFAULT_DELTA}", failures)
    for name, code, least, most in zip(("tap1", "tap2", "tap3", "tap4", "tap5", "dlev"), code_list(codes), low,
                                       high):
        check(least - RESET_TOLERANCE <= code <= most + RESET_TOLERANCE,
              f"{name} code {code} outside the reference's {least} to {most}", failures)

    # The frozen taps open the eye at least as far as the reference's own settled sets do
    trained_eye = dfe_eye(cursors, main_index, prbs7(4000), bench.model.weights(bench.outputs.codes())).height
    least_eye = reference_least_eye(bench.model, cursors, main_index, delta)
    dut._log.info(f"reset defaults: model eye {trained_eye * 1e3:.1f} mV, least over the reference's settled "
                  f"sets {least_eye * 1e3:.1f} mV")
    check(trained_eye >= least_eye, f"model eye {trained_eye * 1e3:.1f} mV against {least_eye * 1e3:.1f} mV",
          failures)
    errors, counted = await errors_over(bench, 400)
    check(errors == 0 and counted == 0, f"{errors} model bit errors, checker counted {counted}", failures)
    finish(dut, "reset defaults", failures)


# A first pre-cursor at the reset registers. PRBS7 makes the next bit the exclusive or of two earlier
# bits, so residual ISI already pulls the agreement of a good channel away from 0

async def precursor_channel(dut, name, precursor):
    failures = []
    cursors, main_index = pulse_cursors()
    changed = with_precursor(cursors, main_index, precursor)
    bench = LogicBench(dut, slice_model(changed, main_index))
    await bench.reset()
    words, _ = await bench.train({}, limit=80000)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info(f"{name}: {status['state']}, cause {status['fail_cause']} after {words} words, "
                  f"{status['windows_run']} windows, codes {code_list(codes)}, agreement kept "
                  f"{status['agree_best']} last {status['agree_last']}")
    check(status["trained"] and not status["failed"], f"not trained: {status}", failures)
    height = dfe_eye(changed, main_index, prbs7(4000), bench.model.weights(bench.outputs.codes())).height
    dut._log.info(f"{name}: model eye {height * 1e3:.1f} mV with the trained taps")
    check(height > 0.1, f"model eye {height * 1e3:.1f} mV", failures)
    finish(dut, name, failures)


@cocotb.test()
async def case_precursor_12mv(dut):
    await precursor_channel(dut, "pre-cursor 12 mV", 0.012)


@cocotb.test()
async def case_precursor_16mv(dut):
    await precursor_channel(dut, "pre-cursor 16 mV", 0.016)


# Register writes while a run is under way, each below the count that is running

async def train_with_writes(bench, registers, writes, limit):
    """Start a run, write each (word, name, value) at its word after the start, and run to the end."""
    await bench.configure(registers)
    await bench.write("mode", MODES["frozen"])
    await bench.write("control", START)
    words = 0
    for at, name, value in sorted(writes):
        words += await bench.run(max(0, at - words), until=lambda o: o.trained or o.failed)
        if bench.outputs.trained or bench.outputs.failed:
            return words
        await bench.write(name, value)
        words += 1
    words += await bench.run(limit - words, until=lambda o: o.trained or o.failed)
    return words


@cocotb.test()
async def case_window_words_mid_run(dut):
    failures = []
    cursors, main_index = pulse_cursors()
    bench = LogicBench(dut, slice_model())
    await bench.reset()

    # Shorten the sub-windows from 64 to 16 words in the third window, about 30 words into one
    words = await train_with_writes(bench, {}, [(3040, "window_words", 256)], 80000)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info(f"window words written mid-run: {status['state']}, cause {status['fail_cause']} after {words} "
                  f"words, {status['windows_run']} windows, codes {code_list(codes)}")
    check(status["trained"] and not status["failed"], f"not trained: {status}", failures)
    height = dfe_eye(cursors, main_index, prbs7(4000), bench.model.weights(bench.outputs.codes())).height
    check(height > 0.1, f"model eye {height * 1e3:.1f} mV", failures)
    finish(dut, "window words written mid-run", failures)


@cocotb.test()
async def case_cal_vote_words_mid_run(dut):
    failures = []
    bench = LogicBench(dut, slice_model())
    await bench.reset()

    # Cut the 32-word vote to 4 words 20 words after the start, while the first vote is counting
    words = await train_with_writes(bench, NARROW | {"cal_vote_words": 32}, [(20, "cal_vote_words", 4)], 40000)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info(f"vote words written mid-run: {status['state']}, cause {status['fail_cause']} after {words} "
                  f"words, trims {[codes['trim_' + s] for s in ('de', 'do', 'ee', 'eo')]}")
    check(status["trained"] and not status["failed"], f"not trained: {status}", failures)
    check(words < 20000, f"{words} words to the freeze", failures)
    for slicer, offset in zip(("de", "do", "ee", "eo"), OFFSETS):
        left = offset + TRIM_STEP * codes["trim_" + slicer]
        check(abs(left) <= 2 * TRIM_STEP, f"{slicer} offset after trim {left * 1e3:.2f} mV", failures)
    finish(dut, "vote words written mid-run", failures)


# Training for the model and lane benches

@cocotb.test()
async def train_from_parameters(dut):
    parameters = json.loads(Path(os.environ["COAST_LOGIC_PARAMETERS"]).read_text())
    model = SliceModel.from_parameters(parameters)
    bench = LogicBench(dut, model)
    await bench.reset()
    words, trace = await bench.train(parameters.get("registers", {}), limit=int(parameters.get("limit", 200000)),
                                     trace_words=int(parameters.get("trace_words", 1024)))
    result = {"words": words, "trace": trace, **await bench.status(), **await bench.codes()}
    dut._log.info(f"training: {result['state']} after {words} words, cause {result['fail_cause']}")

    # Count errors on the frozen codes
    check_words = int(parameters.get("check_words", 256))
    result["check_words"] = check_words
    result["model_errors"], result["checker_errors"] = await errors_over(bench, check_words)

    # Track the schedule of channels, noting the codes reached on each
    schedule = parameters.get("schedule") or []
    points = []
    if schedule and result["trained"]:
        await bench.write("mode", MODES["tracking"])
        done = 0
        for index, (start, cursors) in enumerate(schedule):
            await bench.run(max(0, int(start) - done))
            done = max(done, int(start))
            bench.model.set_cursors(cursors, parameters.get("main_index"))
            stop = int(schedule[index + 1][0]) if index + 1 < len(schedule) else done + int(
                parameters.get("track_words", 4096))
            await bench.run(stop - done)
            done = stop
            points.append({"word": start, **await bench.codes()})
            done += 10
    result["schedule"] = points
    result["ports"] = bench.outputs.codes().__dict__ | {"cal": int(bench.outputs.cal)}
    Path(os.environ["COAST_LOGIC_RESULT"]).write_text(json.dumps(result, indent=1))
