"""Slicer bench"""

import concurrent.futures
import dataclasses
import itertools
import math
import re
import sys

import numpy as np
from scipy import interpolate

from coast import blocks, gen_slice, lane, merge, mismatch, ngspice, tx

SEEDS = tuple(range(1, 41))
# One seed at a time, because signoff already runs the five corners and the other benches side by side
WORKERS = 1
TRIM_LOW = -256
TRIM_HIGH = 255
TRIM_BITS = 9
TRAINED = lane.Codes(tap1=16, taps=(7, 5, 2, 0))
FULL = lane.Codes(tap1=63, taps=(15, 15, 15, 15))

# Code 0 is bisected over +-200 mV to 1.6 mV, and each end 50 to 550 mV from it to 2.0 mV, so a reach is
# known within 1.8 mV against its limit of 80 mV. One tt_25c seed reached past 350 mV on its low side.
ZERO_BRACKET = 0.2
ZERO_TRIALS = 8
END_BRACKET = (0.05, 0.55)
END_TRIALS = 8

# The found code's threshold lies on the known side of the calibration offset, within one step of it. The
# bracket reaches 3.1 mV past it (a step above 2 mV already fails trim_step) and 0.1 mV back, so 5 trials
# leave 0.1 mV.
FOUND_REACH = 3.1e-3
FOUND_BACK = 0.1e-3
FOUND_TRIALS = 5
PROBE_LIMIT = 20

# The decision point of a state is where the input cancels the taps and the summer outputs balance. It is
# found on the front end without mismatch by sweeping the transmitter's open-circuit differential level
# from 0 up to DECISION_SWEEP; the full codes need about 0.7 V at tt_25c and more at the ss corners.
DECISION_SWEEP = 1.6
DECISION_STEP = 5e-3
DECISION_GROUPS = ("trained", "full")

# At a decision point's common mode the found code's threshold is bisected over +-60 mV of the
# calibration offset to 0.12 mV. A shift of 49 mV in common mode moved one tt_25c seed's threshold by 19.5 mV.
COMMON_BRACKET = 60e-3
COMMON_TRIALS = 10

# Trials start the clock 5 ps after the input step and stop 100 ps later, where a decision 0.03 mV from
# the threshold has resolved at tt_25c; a trial still closer than RESOLVED at the stop is run to LONG_STOP.
# A maximum step of 1 ps moves thresholds by under 0.1 mV against 0.5 ps; 2.4 ps moves them by 5 mV.
TRIAL_STOP = 100e-12
LONG_STOP = 250e-12
RESOLVED = 0.2

# A trial also ends as soon as each slicer has one output under 20% of vdd and the other over 80%, a state
# that the regenerating pair never leaves. On seeds 1 to 3 at tt_25c this left every code and residual as
# it was with trials run to the full stop, and a bisection took about two thirds of the CPU.
REGENERATED = (0.2, 0.8)


class SlicerError(RuntimeError):
    pass


class CalibrationError(SlicerError):
    pass


# Measurements

def finite(values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def bisected(low, high, start_low, start_high, trials):
    """Threshold from the last bracket of a bisection, refused when it never left an end of its start."""
    values = (low, high, start_low, start_high)
    if not finite(values):
        raise SlicerError(f"bisection bracket {values} is not finite")
    if not start_low < start_high or not start_low <= low <= high <= start_high:
        raise SlicerError(f"bracket {low:.6g} to {high:.6g} outside its start {start_low:.6g} to {start_high:.6g}")
    resolution = (start_high - start_low) / 2 ** trials
    if abs(high - low - resolution) > resolution * 1e-6:
        raise SlicerError(f"bracket of {high - low:.3g} V after {trials} trials, not {resolution:.3g} V")
    if low <= start_low or high >= start_high:
        raise SlicerError(f"the threshold lies at or past the end of {start_low:.4g} to {start_high:.4g} V")
    return 0.5 * (low + high)


def search(decide, low=TRIM_LOW, high=TRIM_HIGH):
    """Trim code found as offset_cal finds it: step toward the vote and stop at the code where it turns.

    decide(code) gives +1 when the slicer reads mostly ones at that code and -1 for mostly zeros. A vote that
    is still unchanged at either end is a failed calibration.
    """
    code, last = 0, 0
    for _ in range(high - low + 2):
        vote = decide(code)
        if vote not in (1, -1):
            raise SlicerError(f"vote {vote!r} at code {code} is not +1 or -1")
        if vote > 0:
            if last < 0:
                return code
            if code == low:
                raise CalibrationError(f"the vote still reads ones at code {low}")
            code, last = code - 1, 1
        else:
            if last > 0:
                return code
            if code == high:
                raise CalibrationError(f"the vote still reads zeros at code {high}")
            code, last = code + 1, -1
    raise SlicerError(f"search undecided after {high - low + 2} votes")


def flip_bracket(votes, low=TRIM_LOW, high=TRIM_HIGH):
    """Highest code voting zeros and lowest code voting ones, among simulated votes that include both ends.

    A higher code lowers the threshold, so the votes must rise with the code. Ones at the lowest code or
    zeros at the highest is a failed calibration.
    """
    if low not in votes or high not in votes:
        raise SlicerError(f"the votes at codes {low} and {high} are needed")
    if any(vote not in (1, -1) for vote in votes.values()):
        raise SlicerError(f"votes {votes} are not all +1 or -1")
    if votes[low] > 0:
        raise CalibrationError(f"the slicer reads ones at code {low}")
    if votes[high] < 0:
        raise CalibrationError(f"the slicer reads zeros at code {high}")
    zeros = max(code for code, vote in votes.items() if vote < 0)
    ones = min(code for code, vote in votes.items() if vote > 0)
    if zeros > ones:
        raise SlicerError(f"the votes do not rise with the code: {dict(sorted(votes.items()))}")
    return zeros, ones


def next_probe(votes, guess):
    """Code to simulate next in the search for the flip, or None once two neighbouring codes disagree.

    The guess is tried first. From a guess on the wrong side the distance doubles, and once the flip is
    bracketed from both sides the bracket is halved.
    """
    zeros, ones = flip_bracket(votes)
    if ones - zeros == 1:
        return None
    if zeros < guess < ones:
        return guess
    probe = guess - 2 * (guess - ones) - 1 if guess >= ones else guess + 2 * (zeros - guess) + 1
    if not zeros < probe < ones:
        probe = (zeros + ones) // 2
    return probe


def calibrated(votes):
    """Code that offset_cal ends at, from simulated votes that show the flip between two neighbouring codes.

    The votes at codes not simulated follow from the flip, because the threshold falls with the code.
    """
    zeros, ones = flip_bracket(votes)
    if ones - zeros != 1:
        raise SlicerError(f"the flip lies between codes {zeros} and {ones}, not yet between neighbours")
    return search(lambda code: 1 if code >= ones else -1)


def residual(threshold, positive, negative):
    """Offset left at the summer output: the slicer's threshold less the mean of both decision polarities."""
    values = (threshold, positive, negative)
    if not finite(values):
        raise SlicerError(f"residual of {values} is not finite")
    return threshold - 0.5 * (positive + negative)


def worst(values):
    """Largest magnitude among the values."""
    values = list(values)
    if not values:
        raise SlicerError("no values to take the worst of")
    if not finite(values):
        raise SlicerError(f"a value is not finite: {values}")
    return max(abs(value) for value in values)


def crossing(levels, values):
    """Level of the first sign change of values along rising levels, interpolated linearly."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape or len(levels) < 2:
        raise SlicerError(f"a sweep of {levels.shape} levels and {values.shape} values")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise SlicerError("the sweep holds a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise SlicerError("the sweep's levels do not rise")
    changed = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)[0]
    if not len(changed):
        raise SlicerError(f"no sign change between {levels[0]:.4g} and {levels[-1]:.4g}")
    index = changed[0]
    low, high = values[index], values[index + 1]
    if low == high:
        return float(levels[index])
    return float(levels[index] + low * (levels[index + 1] - levels[index]) / (low - high))


def reach(low_end, zero, high_end):
    """Smaller reach of the trim from code 0 to either end; a higher code lowers the threshold."""
    values = (low_end, zero, high_end)
    if not finite(values):
        raise SlicerError(f"trim thresholds {values} are not finite")
    up, down = zero - high_end, low_end - zero
    if up <= 0 or down <= 0:
        raise SlicerError(f"the trim moves the threshold the wrong way: {values}")
    return min(up, down)


def trim_levels(zero, bits):
    """Differential DAC output at every code from 0 to 511 by superposition of its nine bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (TRIM_BITS,) or not np.all(np.isfinite(bits)) or not math.isfinite(zero):
        raise SlicerError("the trim DAC needs its level at code 0 and one level for each of its nine bits")
    codes = np.arange(512)
    weights = (codes[:, None] >> np.arange(TRIM_BITS)) & 1
    return zero + weights @ (bits - zero)


def code_index(code):
    """Row of a two's complement code in trim_levels."""
    return code % 512


def largest_step(levels, gain):
    """Largest threshold step between neighbouring codes from -256 to 255, the DAC levels times the gain."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (512,) or not np.all(np.isfinite(levels)) or not math.isfinite(gain):
        raise SlicerError("largest_step needs a finite level for each of the 512 codes and a finite gain")
    ordered = levels[[code_index(code) for code in range(TRIM_LOW, TRIM_HIGH + 1)]]
    return float(np.max(np.abs(np.diff(ordered))) * abs(gain))


def trim_gain(points, levels, least_span=32):
    """Largest threshold change per volt of DAC output between neighbouring measured codes.

    The trim pair compresses toward the ends, so the gain between neighbouring measured codes, code 0 and
    the calibrated code among them, bounds the gain near code 0 better than the secant over the whole range.
    Pairs closer than least_span codes are left out, because the bisection's resolution would swamp them.
    """
    codes = sorted(points)
    gains = [abs((points[high] - points[low]) / (levels[code_index(high)] - levels[code_index(low)]))
             for low, high in zip(codes, codes[1:]) if high - low >= least_span]
    if not gains or not all(math.isfinite(gain) for gain in gains):
        raise SlicerError(f"no finite trim gain from the codes {codes}")
    return max(gains)


def predicted_flip(points, levels, calibration):
    """Lowest code whose threshold lies below the calibration offset, on a monotone cubic in DAC level."""
    codes = sorted(points)
    x = np.array([levels[code_index(code)] for code in codes])
    y = np.array([points[code] for code in codes])
    if len(codes) < 2 or not np.all(np.isfinite(y)) or not np.all(np.isfinite(x)):
        raise SlicerError("the threshold model needs two or more finite points")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) >= 0):
        raise SlicerError(f"the thresholds do not fall with the DAC level: {dict(zip(codes, y.tolist()))}")
    model = interpolate.PchipInterpolator(x, y, extrapolate=False)
    all_codes = np.arange(TRIM_LOW, TRIM_HIGH + 1)
    predicted = model(levels[all_codes % 512])
    below = all_codes[predicted < calibration]
    return int(below[0]) if len(below) else TRIM_HIGH


def trim_resistors(netlist_text, rscale):
    """Every resistor of the trim_dac cell as (node, node, ohms)."""
    _, body = merge.subcircuits(netlist_text)["trim_dac"]
    resistors = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "r":
            match = re.fullmatch(r"\{([\d.]+)k\*rscale\}", words[3])
            if not match:
                raise SlicerError(f"trim_dac resistor value {words[3]} is not in the expected form")
            resistors.append((words[1], words[2], float(match[1]) * 1e3 * rscale))
    return resistors


def guessed_ladder(netlist_text, code, vdd, rscale):
    """Node voltages of a trim_dac at a code, its buffers taken as ideal rails, for a .nodeset only."""
    fixed = {"vdd": vdd, "vss": 0.0, "tsp": 0.0, "tsn": 0.0}
    for bit, value in enumerate(blocks.code_bits(code, TRIM_BITS)):
        fixed |= {f"bn{bit}": vdd * (1 - value), f"bb{bit}": vdd * value}
    resistors = trim_resistors(netlist_text, rscale)
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - set(fixed))
    index = {node: row for row, node in enumerate(nodes)}
    matrix, current = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for a, b, value in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                matrix[index[near], index[near]] += 1 / value
                if far in index:
                    matrix[index[near], index[far]] -= 1 / value
                else:
                    current[index[near]] += fixed[far] / value
    solved = dict(zip(nodes, np.linalg.solve(matrix, current)))
    return solved | {node: value for node, value in fixed.items() if node not in ("vdd", "vss")}


# Operating points

def solved_nodes(text):
    """Node voltages of a 'print all' listing, internal device nodes and branches left out."""
    found = re.findall(r"^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M | re.I)
    if not found:
        raise SlicerError("the listing holds no node voltages")
    return {name: float(value) for name, value in found}


def physical(text, vdd, supply_limit, needed, unloaded=()):
    """Check a 'print all' listing of an operating point for a solution that a circuit can have.

    Every node, internal device nodes included, must lie within 0.1 V of the rails, and the bench supplies
    together must draw no more than supply_limit. Nodes in unloaded are left out of the check.
    """
    found = dict(re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", text, flags=re.M))
    values = {}
    for name, value in found.items():
        try:
            values[name] = float(value)
        except ValueError:
            raise SlicerError(f"{name} = {value} is not a number") from None
    missing = [name for name in (*needed, "vsup#branch", "vbench#branch") if name not in values]
    if missing:
        raise SlicerError(f"the listing holds no value for {', '.join(missing)}")
    strange = {name: value for name, value in values.items() if not math.isfinite(value)}
    if strange:
        raise SlicerError(f"values that are not finite: {strange}")
    outside = {name: value for name, value in values.items() if not name.endswith("#branch") and
               name not in unloaded and not -0.1 <= value <= vdd + 0.1}
    if outside:
        worst_node = max(outside, key=lambda name: abs(outside[name]))
        raise SlicerError(f"{len(outside)} nodes lie outside the rails, {worst_node} at {outside[worst_node]:.4g} V")
    supply = abs(values["vsup#branch"]) + abs(values["vbench#branch"])
    if supply > supply_limit:
        raise SlicerError(f"the bench supplies draw {supply:.4g} A, more than {supply_limit:.4g} A")
    return values


def nodeset_lines(nodes):
    return [f".nodeset v({name})={value:.6g}" for name, value in nodes.items()]


# Without gmin stepping in steps of 100 a cold operating point of the front end takes about 1800 iterations,
# most of them on the floating thermal nodes of the OSDI devices; a .nodeset from seed 1 brings it to under 10
COLD_OPTIONS = ".options gminfactor=100"


def cold_or_guessed(guess):
    return [COLD_OPTIONS] + (nodeset_lines(guess) if guess else [])


# Front end and summer

def seeded(netlist_text, lines, seed):
    """Bench lines with every instance of a supplied cell flattened under its seed's draws."""
    cells = merge.subcircuits(netlist_text)
    design, bench = [], []
    for line in lines:
        words = line.split()
        (design if words[0][0].lower() == "x" and words[-1] in cells else bench).append(line)
    return mismatch.flatten(netlist_text, design, seed) + bench


def code_groups():
    """Driver of every tap code port: on at the trained and full codes, at the full codes only, or off."""
    trained, full = TRAINED.levels(), FULL.levels()
    groups = {}
    for port in gen_slice.code_ports():
        if trained[port] and not full[port]:
            raise SlicerError(f"{port} is on at the trained codes but off at the full codes")
        groups[port] = "trained" if trained[port] else "full" if full[port] else "low"
    return groups


def front_lines(corner):
    """Termination, bias, buffer and one summer, the pads driven by the transmitter through the channel."""
    vcm = tx.receiver_vcm(corner.vdd)
    lines = [line for line in blocks.front_end(cal=True)]
    ports = ["vdd", "0", "buf_p", "buf_n", "ye_p", "ye_n", *(f"d{side}" for tap in range(1, 6) for side in "pn"),
             *gen_slice.code_ports(), "vbn", "rx_summer"]
    lines.append(gen_slice.wrap(["xsum_e", *ports]))
    for group in ("trained", "full", "dp", "dn"):
        lines += [f"vsel_{group} sel_{group} 0 {{vdd}}", f"xcode_{group} sel_{group} code_{group} vddb 0 lane_code_driver"]
    lines += [f"r_{port} code_{group} {port} 1" for port, group in code_groups().items()]
    lines += ["r_dp code_dp dp 1", "r_dn code_dn dn 1"]
    lines += tx.spice_lines([1.0], start=100e-12, vcm=vcm, pad_p="ch_p", pad_n="ch_n")
    lines += ["xchannel ch_p ch_n pad_p pad_n channel", "cpad_p pad_p 0 {200f*cscale}", "cpad_n pad_n 0 {200f*cscale}"]
    nets = ["ye_p", "ye_n", "dp", "dn", *(f"code_{group}" for group in ("trained", "full", "dp", "dn"))]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


# Each run holds the states that one .nodeset serves: the two pad levels differ only ahead of the open cal
# switches, while a change of codes or decision needs its own. A state is (name, codes, decision, level, cal).
FRONT_RUNS = {"cal": (("pad_high", None, 1, 1.0, True), ("pad_low", None, 1, -1.0, True)),
              "trained_p": (("trained_p", "trained", 1, 0.0, True),),
              "trained_n": (("trained_n", "trained", -1, 0.0, True),),
              "full_p": (("full_p", "full", 1, 0.0, True),), "full_n": (("full_n", "full", -1, 0.0, True),)}


def front_runs(points):
    """FRONT_RUNS and a run for each decision at each decision point, cal released, points in open-circuit volts."""
    runs = dict(FRONT_RUNS)
    for group in DECISION_GROUPS:
        level = points[group] / (tx.SWING_OPEN / 2)
        for side, sign in (("p", 1), ("n", -1)):
            runs[f"{group}_dp_{side}"] = ((f"{group}_dp_{side}", group, sign, sign * level, False),)
    return runs


def decision_points(corner):
    """Open-circuit differential level at which each code group balances the summer outputs for decision +1.

    The front end carries no mismatch here. A controlled source in series with each transmitter source adds
    half of one swept source, so a single DC sweep walks the level.
    """
    folder = corner.folder / "decision"
    folder.mkdir(exist_ok=True)
    lines = []
    for line in front_lines(corner):
        words = line.split()
        if words[0].lower() in ("vtx_p", "vtx_n"):
            side = words[0][-1]
            lines += [" ".join([words[0], f"tx_rest_{side}", *words[2:]]),
                      f"etx_{side} {words[1]} tx_rest_{side} diff 0 {0.5 if side == 'p' else -0.5}"]
        else:
            lines.append(line)
    if len(lines) != len(front_lines(corner)) + 2:
        raise SlicerError("the front end's transmitter sources were not found")
    lines.append("vdiff diff 0 0")
    deck = [f'.include "{lane.ROOT}/channel/channel.sp"', *lines, COLD_OPTIONS]
    control = []
    for group in DECISION_GROUPS:
        control += state_control(corner, group, 1, 0.0, cal=False)
        control += [f"dc vdiff 0 {DECISION_SWEEP:g} {DECISION_STEP:g}",
                    f"wrdata {folder}/sweep_{group}.txt v(ye_p)-v(ye_n)", "destroy all"]
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), "decision", deck, control)
    ngspice.run(path, quiet=True)
    points = {}
    for group in DECISION_GROUPS:
        sweep = np.loadtxt(folder / f"sweep_{group}.txt", ndmin=2)
        if sweep.shape[1] != 2:
            raise SlicerError(f"sweep_{group}.txt holds {sweep.shape[1]} columns, not 2")
        points[group] = crossing(sweep[:, 0], sweep[:, 1])
    return points


def state_control(corner, group, decision, level, cal=True):
    vdd, vcm = corner.vdd, tx.receiver_vcm(corner.vdd)
    control = [f"alter vcal dc = {vdd if cal else 0}"]
    for side, sign in (("p", 1), ("n", -1)):
        value = vcm + sign * tx.SWING_OPEN / 4 * level
        control.append(f"alter vtx_{side} pwl = [ 0 {value:.5f} 1 {value:.5f} ]")
    for other in ("trained", "full"):
        on = group == other or (group == "full" and other == "trained")
        control.append(f"alter vsel_{other} dc = {0 if on else vdd}")
    return control + [f"alter vsel_dp dc = {0 if decision > 0 else vdd}",
                      f"alter vsel_dn dc = {vdd if decision > 0 else 0}"]


def front_offsets(corner, seed, folder, guesses, runs):
    """Summer output at each state of runs, its common mode in cal and at each decision point, and the nodes.

    Cal holds the buffer input at vcm and the decisions are static, so operating points stand in for the
    calibration transient: a vote over a PRBS settles between the outputs at the transmitter's two levels.
    guesses holds a solution of each run to start from, or is empty; the nodes of every run are returned.
    """
    netlist_text = corner.netlist.read_text()
    body = [f'.include "{lane.ROOT}/channel/channel.sp"', *seeded(netlist_text, front_lines(corner), seed)]
    shared = folder / "front_body.sp"
    shared.write_text("\n".join(body) + "\n")
    values, nodes = {}, {}
    for run, states in runs.items():
        control, names = [], []
        for index, (name, group, decision, level, cal) in enumerate(states):
            control += state_control(corner, group, decision, level, cal)
            control += ["op", f"let y_{name} = v(ye_p) - v(ye_n)", f"print y_{name}"]
            names.append(f"y_{name}")
            if index == 0:
                control += [f"print all > nodes_{run}.txt"]
            if name == "pad_high" or not cal:
                label = "common" if cal else f"common_{name}"
                control += [f"let {label} = (v(ye_p) + v(ye_n))/2", f"print {label}"]
                names.append(label)
        deck = [f'.include "{shared}"', *cold_or_guessed(guesses.get(run))]
        path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), f"front_{run}", deck, control)
        values |= blocks.printed(ngspice.run(path, quiet=True), names)
        nodes[run] = solved_nodes((folder / f"nodes_{run}.txt").read_text())
    return values, nodes


# Slicers

SLICERS = ("de", "ee")


def slicer_lines():
    """Clock buffer, the data and error slicers with their trim DACs and latches, and the level DAC.

    Each slicer has its own input behind the summer's load resistors, so both are bisected in the same
    trials. Trim bits hang on both code lines, one through 1 ohm and the other through 1 Gohm.
    """
    lines = ["vck ck_src 0 pwl(0 0 5p 0 20p {vdd})", "rck ck_src ck 50", "xckp_s ck cks vdd 0 clk_buf",
             "xcode_high 0 code_high vddb 0 lane_code_driver", "xcode_low vddb code_low vddb 0 lane_code_driver",
             "xlevel " + " ".join(["code_low"] * 6) + " lev_p lev_n vdd 0 level_dac"]
    nets = ["ck", "cks", "code_high", "code_low", "lev_p", "lev_n"]
    for slicer in SLICERS:
        level = "lev_p lev_n" if slicer[0] == "e" else "0 0"
        lines += blocks.step_sources(f"vi{slicer}_p", f"vi{slicer}_n", f"src{slicer}_p", f"src{slicer}_n", 0.45)
        lines += [f"rs{slicer}_p src{slicer}_p y{slicer}_p {{340*rscale}}", f"rs{slicer}_n src{slicer}_n y{slicer}_n {{340*rscale}}",
                  f"xtrim_{slicer} " + " ".join(f"trim_{slicer}{bit}" for bit in range(TRIM_BITS)) + f" tr{slicer}_p tr{slicer}_n vdd 0 trim_dac",
                  f"xsa_{slicer} y{slicer}_p y{slicer}_n tr{slicer}_p tr{slicer}_n {level} cks o{slicer}_p o{slicer}_n vdd 0 sa_slicer",
                  f"xlat_{slicer} o{slicer}_p o{slicer}_n q{slicer} qb{slicer} vdd 0 nand_latch"]
        nets += [f"{net}{slicer}_{side}" for net in ("y", "tr", "o") for side in "pn"]
        nets += [f"q{slicer}", f"qb{slicer}", *(f"trim_{slicer}{bit}" for bit in range(TRIM_BITS))]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


def code_lines(slicer, code):
    lines = []
    for bit, value in enumerate(blocks.code_bits(code, TRIM_BITS)):
        lines += [f"rh_{slicer}{bit} code_high trim_{slicer}{bit} {'1' if value else '1g'}",
                  f"rl_{slicer}{bit} code_low trim_{slicer}{bit} {'1g' if value else '1'}"]
    return lines


def rscale_of(corner):
    found = re.findall(r"^\.param\s+rscale\s*=\s*([-+0-9.eE]+)\s*$", corner.header.read_text(), flags=re.M)
    if len(found) != 1:
        raise SlicerError(f"{corner.header} does not set rscale exactly once")
    return float(found[0])


def code_guess(corner, guess, codes):
    """A solution at code 0 with the trim DACs' nodes moved to the given codes."""
    netlist_text, rscale = corner.netlist.read_text(), rscale_of(corner)
    moved = dict(guess)
    for slicer, code in codes.items():
        high, low = guess["code_high"], guess["code_low"]
        for node, value in guessed_ladder(netlist_text, code, corner.vdd, rscale).items():
            name = {"tp": f"tr{slicer}_p", "tn": f"tr{slicer}_n"}.get(node, f"xtrim_{slicer}.{node}")
            moved[name] = value
        for bit, value in enumerate(blocks.code_bits(code, TRIM_BITS)):
            moved[f"trim_{slicer}{bit}"] = high if value else low
    return moved


@dataclasses.dataclass
class SlicerSeed:
    body: object
    common_mode: float
    guess: dict


def slicer_run(corner, folder, setup, name, codes, steps):
    """Thresholds of both slicers at one code each, from a list of bisections.

    A step is (dict of slicer to (low, high), trials) or the same with the inputs' common mode after it;
    low and high may name earlier thresholds of the same run as t{index}_{slicer}. Returns every threshold
    with its bracket by name, and the nodes at the run's operating point when the run starts cold.
    """
    guess = code_guess(corner, setup.guess, codes) if setup.guess else None
    deck = [f'.include "{setup.body}"', *(line for slicer in SLICERS for line in code_lines(slicer, codes[slicer])),
            *cold_or_guessed(guess)]
    control = ["op", f"print all > nodes_{name}.txt", "destroy all", *regenerated_stops(corner.vdd)]
    names = []
    for index, (step, trials, *common) in enumerate(steps):
        common_mode = common[0] if common else setup.common_mode
        probes = {f"t{index}_{slicer}": blocks.Probe(f"vi{slicer}_p", f"vi{slicer}_n", common_mode, low, high,
                                                     f"v(o{slicer}_p)", f"v(o{slicer}_n)")
                  for slicer, (low, high) in step.items()}
        control += blocks.bisection_lines(probes, trials, TRIAL_STOP, RESOLVED, LONG_STOP)
        control += ["let unresolved_{} = unresolved".format(index), f"print unresolved_{index}"]
        names.append(f"unresolved_{index}")
        for probe in probes:
            control += [f"print low_{probe} high_{probe}"]
            names += [probe, f"low_{probe}", f"high_{probe}"]
    control = [line for line in control if line != "print unresolved"]
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), name, deck, control)
    values = blocks.printed(ngspice.run(path, quiet=True), names)
    unresolved = sum(values[f"unresolved_{index}"] for index in range(len(steps)))
    if unresolved:
        raise SlicerError(f"{name}: {unresolved:.0f} trials undecided {LONG_STOP * 1e12:.0f} ps after the start")
    nodes = solved_nodes((folder / f"nodes_{name}.txt").read_text())
    return values, nodes


def regenerated_stops(vdd):
    """Breakpoints that end a transient once every slicer has regenerated, one for each set of decisions."""
    low, high = (vdd * fraction for fraction in REGENERATED)
    lines = []
    for sides in itertools.product(("pn", "np"), repeat=len(SLICERS)):
        conditions = [f"when v(o{slicer}_{down}) < {low:.4g} when v(o{slicer}_{up}) > {high:.4g}"
                      for slicer, (down, up) in zip(SLICERS, sides)]
        lines.append("stop " + " ".join(conditions))
    return lines


def single_trial(level):
    """Bracket whose first middle is level, for a one-trial bisection that reads the decision there."""
    return f"{level:.10e} - 1e-3", f"{level:.10e} + 1e-3"


def vote_of(values, probe, level):
    """+1 when the slicer read ones at level (its threshold lies below), -1 for zeros."""
    low, high = values[f"low_{probe}"], values[f"high_{probe}"]
    if math.isclose(high, level, abs_tol=1e-9):
        return 1
    if math.isclose(low, level, abs_tol=1e-9):
        return -1
    raise SlicerError(f"the trial of {probe} did not take place at {level:.6g} V")


def dac_levels(corner, seed, folder):
    """Differential output of both trim DACs at code 0 and at each bit alone, from operating points.

    Each code is its own deck with a .nodeset from the ladder's calculated nodes. Started cold, the
    large code buffers swung nodes to kilovolts and some seeds stopped or settled on a false solution
    without an error, so every listing must also pass the check in physical().
    """
    netlist_text, rscale = corner.netlist.read_text(), rscale_of(corner)
    lines = ["xcode_high 0 code_high vddb 0 lane_code_driver", "xcode_low vddb code_low vddb 0 lane_code_driver"]
    for slicer in SLICERS:
        lines.append(f"xtrim_{slicer} " + " ".join(f"trim_{slicer}{bit}" for bit in range(TRIM_BITS)) +
                     f" tr{slicer}_p tr{slicer}_n vdd 0 trim_dac")
        lines += [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in (f"tr{slicer}_p", f"tr{slicer}_n")]
    body = seeded(netlist_text, lines, seed)
    outputs = [f"tr{slicer}_{side}" for slicer in SLICERS for side in "pn"]
    # Bound the supply by every DAC resistor with the full supply across it
    supply_limit = len(SLICERS) * sum(corner.vdd / ohms for *_, ohms in trim_resistors(netlist_text, rscale))
    rails = {"code_high": corner.vdd, "code_low": 0.0}

    # Solve each code from its own start
    levels = {slicer: {} for slicer in SLICERS}
    for bit in (None, *range(TRIM_BITS)):
        code = 0 if bit is None else TRIM_LOW if bit == TRIM_BITS - 1 else 1 << bit
        label = "zero" if bit is None else str(bit)
        codes = {slicer: code for slicer in SLICERS}
        deck = [*body, *(line for slicer in SLICERS for line in code_lines(slicer, code)),
                *cold_or_guessed(code_guess(corner, rails, codes))]
        control = ["op", f"print all > nodes_trim_{label}.txt"]
        path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), f"trim_dac_{label}", deck, control)
        ngspice.run(path, quiet=True)

        # Check the solution, iref aside because its source drives nothing but rshunt in this deck
        try:
            values = physical((folder / f"nodes_trim_{label}.txt").read_text(), corner.vdd, supply_limit, outputs,
                              unloaded=("iref",))
        except SlicerError as error:
            raise SlicerError(f"seed {seed}, trim DAC code {code}: {error}") from None
        for slicer in SLICERS:
            levels[slicer][label] = values[f"tr{slicer}_p"] - values[f"tr{slicer}_n"]
    return {slicer: trim_levels(levels[slicer]["zero"], [levels[slicer][str(bit)] for bit in range(TRIM_BITS)])
            for slicer in SLICERS}


@dataclasses.dataclass
class SeedResult:
    seed: int
    codes: dict
    residuals: dict
    reaches: dict
    steps: dict
    spread: float
    shifts: dict


class Phases:
    """CPU seconds of each step of one seed, this process and its finished children together."""

    def __init__(self):
        self.spent, self.last = {}, ngspice.cpu_seconds()[0]

    def mark(self, name):
        now = ngspice.cpu_seconds()[0]
        self.spent[name] = self.spent.get(name, 0.0) + now - self.last
        self.last = now


def run_seed(corner, seed, guesses, points, phases=None):
    """One seed's calibration chain. guesses maps each run to a solution to start from; it is filled when empty.

    points holds the decision point of each code group, in open-circuit volts.
    """
    phases = phases or Phases()
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(exist_ok=True)
    front, nodes = front_offsets(corner, seed, folder, guesses, front_runs(points))
    calibration = float(f"{0.5 * (front['y_pad_high'] + front['y_pad_low']):.10e}")
    spread = abs(front["y_pad_high"] - front["y_pad_low"]) / 2
    phases.mark("front end")
    levels = dac_levels(corner, seed, folder)
    phases.mark("trim DAC levels")

    body = folder / "slicer_body.sp"
    lines = [line.replace(" 0.45000", f" {front['common']:.5f}") if line.startswith("vi") else line
             for line in slicer_lines()]
    body.write_text("\n".join(seeded(corner.netlist.read_text(), lines, seed)) + "\n")
    setup = SlicerSeed(body, front["common"], guesses.get("slicer"))

    # Threshold at code 0 and at both ends, each with the vote at the calibration offset
    cal = single_trial(calibration)
    values, slicer_nodes = slicer_run(corner, folder, setup, "slicer_zero", {slicer: 0 for slicer in SLICERS},
                                      [({slicer: (-ZERO_BRACKET, ZERO_BRACKET) for slicer in SLICERS}, ZERO_TRIALS),
                                       ({slicer: cal for slicer in SLICERS}, 1)])
    if not guesses:
        setup.guess = slicer_nodes
        guesses |= nodes | {"slicer": slicer_nodes}
    measured, votes = {slicer: {} for slicer in SLICERS}, {slicer: {} for slicer in SLICERS}
    for slicer in SLICERS:
        measured[slicer][0] = bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"], -ZERO_BRACKET,
                                       ZERO_BRACKET, ZERO_TRIALS)
        votes[slicer][0] = vote_of(values, f"t1_{slicer}", calibration)
    for code, sign in ((TRIM_HIGH, -1), (TRIM_LOW, 1)):
        starts = {slicer: sorted(measured[slicer][0] + sign * offset for offset in END_BRACKET) for slicer in SLICERS}
        values, _ = slicer_run(corner, folder, setup, f"slicer_{'high' if sign < 0 else 'low'}",
                               {slicer: code for slicer in SLICERS},
                               [({slicer: tuple(f"{value:.7g}" for value in starts[slicer]) for slicer in SLICERS},
                                 END_TRIALS), ({slicer: cal for slicer in SLICERS}, 1)])
        for slicer in SLICERS:
            start = [float(f"{value:.7g}") for value in starts[slicer]]
            measured[slicer][code] = bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"], *start,
                                              END_TRIALS)
            votes[slicer][code] = vote_of(values, f"t1_{slicer}", calibration)
    phases.mark("code 0 and both ends")

    # Votes at the calibration offset, from the predicted flip until two neighbouring codes disagree
    guess = {slicer: predicted_flip(measured[slicer], levels[slicer], calibration) for slicer in SLICERS}
    for attempt in range(PROBE_LIMIT):
        probes = {slicer: next_probe(votes[slicer], guess[slicer]) for slicer in SLICERS}
        if all(probe is None for probe in probes.values()):
            break
        codes = {slicer: 0 if probe is None else probe for slicer, probe in probes.items()}
        values, _ = slicer_run(corner, folder, setup, f"slicer_probe{attempt}", codes,
                               [({slicer: cal for slicer in SLICERS}, 1)])
        for slicer, probe in probes.items():
            if probe is not None:
                votes[slicer][probe] = vote_of(values, f"t0_{slicer}", calibration)
    else:
        raise SlicerError(f"seed {seed}: the flip was not between neighbouring codes after {PROBE_LIMIT} probes")
    codes = {slicer: calibrated(votes[slicer]) for slicer in SLICERS}
    phases.mark("search")

    # Threshold at the found code, on the side of the calibration offset that its own vote shows
    brackets = {}
    for slicer in SLICERS:
        if votes[slicer][codes[slicer]] > 0:
            brackets[slicer] = (calibration - FOUND_REACH, calibration + FOUND_BACK)
        else:
            brackets[slicer] = (calibration - FOUND_BACK, calibration + FOUND_REACH)
        brackets[slicer] = tuple(float(f"{value:.7g}") for value in brackets[slicer])
    # Thresholds at the found code with the inputs at each decision point's common mode, too
    commons = {group: 0.5 * (front[f"common_{group}_dp_p"] + front[f"common_{group}_dp_n"]) for group in DECISION_GROUPS}
    around = tuple(float(f"{calibration + sign * COMMON_BRACKET:.7g}") for sign in (-1, 1))
    steps = [({slicer: tuple(f"{value:.7g}" for value in brackets[slicer]) for slicer in SLICERS}, FOUND_TRIALS)]
    steps += [({slicer: tuple(f"{value:.7g}" for value in around) for slicer in SLICERS}, COMMON_TRIALS, commons[group])
              for group in DECISION_GROUPS]
    values, _ = slicer_run(corner, folder, setup, "slicer_found", codes, steps)
    found = {slicer: bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"], *brackets[slicer],
                              FOUND_TRIALS) for slicer in SLICERS}
    at_common = {(slicer, group): bisected(values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"], *around,
                                           COMMON_TRIALS)
                 for index, group in enumerate(DECISION_GROUPS, start=1) for slicer in SLICERS}
    phases.mark("found code")

    residuals, reaches, steps_found = {}, {}, {}
    for slicer in SLICERS:
        for label in ("trained", "full"):
            residuals[(slicer, label)] = residual(found[slicer], front[f"y_{label}_p"], front[f"y_{label}_n"])
            residuals[(slicer, f"{label}_dp")] = residual(at_common[(slicer, label)], front[f"y_{label}_dp_p"],
                                                          front[f"y_{label}_dp_n"])
            residuals[(slicer, f"{label}_dp_cal_cm")] = residual(found[slicer], front[f"y_{label}_dp_p"],
                                                                 front[f"y_{label}_dp_n"])
        residuals[(slicer, "cal")] = found[slicer] - calibration
        ends = measured[slicer]
        reaches[slicer] = reach(ends[TRIM_LOW], ends[0], ends[TRIM_HIGH])
        points = dict(ends) | {codes[slicer]: found[slicer]}
        steps_found[slicer] = largest_step(levels[slicer], trim_gain(points, levels[slicer]))
    print(f"slicer: seed {seed} codes {codes}, residuals " +
          ", ".join(f"{slicer} {label} {value * 1e3:.2f}" for (slicer, label), value in residuals.items()) +
          f" mV, reach {min(reaches.values()) * 1e3:.1f} mV", flush=True)
    shifts = {group: commons[group] - front["common"] for group in DECISION_GROUPS}
    return SeedResult(seed, codes, residuals, reaches, steps_found, spread, shifts)


RESIDUAL_LABELS = ("trained", "full", "trained_dp", "full_dp")


def main():
    corner = lane.Corner.from_environment()
    print(f"slicer: corner {corner.name}, {len(SEEDS)} seeds in {WORKERS} workers", flush=True)
    results, failures, guesses = [], [], {}

    # Find the decision points on the front end without mismatch
    points = decision_points(corner)
    print("slicer: decision points at " + ", ".join(f"{group} codes {value * 1e3:.1f} mV" for group, value in points.items()) +
          " open-circuit differential", flush=True)

    # Run the first seed alone and cold, so its solutions can start every other seed's operating points
    def one(seed, phases=None):
        try:
            results.append(run_seed(corner, seed, guesses, points, phases))
        except CalibrationError as error:
            print(f"slicer: seed {seed} failed calibration: {error}", flush=True)
            failures.append(seed)

    # Time the second seed alone too, as one started from the first seed's solutions
    for seed in SEEDS[:2]:
        phases = Phases()
        one(seed, phases)
        print(f"slicer: CPU seconds of seed {seed}: " +
              ", ".join(f"{name} {value:.1f}" for name, value in phases.spent.items()), flush=True)
        if not guesses:
            print(f"slicer: seed {seed} gave no operating points to start from", flush=True)
            return 1
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(one, SEEDS[2:]))
    total, simulators = ngspice.cpu_seconds()
    print(f"slicer: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice", flush=True)
    print(f"failed_calibrations = {len(failures)}")
    if failures:
        print(f"slicer: {len(failures)} seeds ran off an end of the trim: {sorted(failures)}", flush=True)
        return 1

    offsets = {}
    for label in RESIDUAL_LABELS:
        offsets[label] = worst(value for result in results for (_, kind), value in result.residuals.items()
                               if kind == label)
    trim_range = min(min(result.reaches.values()) for result in results)
    trim_step = max(max(result.steps.values()) for result in results)
    largest = max(abs(code) for result in results for code in result.codes.values())
    spread = max(result.spread for result in results)
    calibration = worst(value for result in results for (_, label), value in result.residuals.items() if label == "cal")
    print(f"slicer: largest pad-level spread of the calibration offset {spread * 1e3:.3f} mV", flush=True)
    print(f"slicer: largest offset left at the calibration input {calibration * 1e3:.3f} mV", flush=True)
    # Split the decision points' residual into the front end's share and the common mode's
    for group in DECISION_GROUPS:
        shift = worst(result.shifts[group] for result in results)
        front_share = worst(value for result in results for (_, label), value in result.residuals.items()
                            if label == f"{group}_dp_cal_cm")
        print(f"slicer: {group} codes' decision point, largest common-mode shift from calibration {shift * 1e3:.1f} mV, "
              f"worst residual with the slicers at the calibration's common mode {front_share * 1e3:.2f} mV", flush=True)
    print(f"offset_mv = {max(offsets.values()) * 1e3:.3f}")
    print(f"offset_trained_mv = {offsets['trained'] * 1e3:.3f}")
    print(f"offset_full_mv = {offsets['full'] * 1e3:.3f}")
    print(f"offset_trained_dp_mv = {offsets['trained_dp'] * 1e3:.3f}")
    print(f"offset_full_dp_mv = {offsets['full_dp'] * 1e3:.3f}")
    print(f"trim_range_mv = {trim_range * 1e3:.2f}")
    print(f"trim_step_mv = {trim_step * 1e3:.3f}")
    print(f"largest_code = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
