"""Slicer bench"""

import concurrent.futures
import dataclasses
import itertools
import math
import re
import sys

import numpy as np
from scipy import interpolate

from coast import blocks, gen_slice, lane, merge, mismatch, ngspice, trim_ladder, tx

SEEDS = tuple(range(1, 41))
# One seed at a time, because signoff already runs the five corners and the other benches side by side
WORKERS = 1
TRIM_LOW = -256
TRIM_HIGH = 255
TRIM_BITS = 9

# Trained codes of each corner, "training" of model.json from the model bench runs on the RTL and block
# decks of commit bb81448: signoff sim signoff/coast.toml model --corner C --at wscale=1
TRAINED = {
    "tt_25c": lane.Codes(tap1=19, taps=(8, 7, 4, 2)),
    "ss_105c": lane.Codes(tap1=18, taps=(8, 6, 3, 1)),
    "ss_0c": lane.Codes(tap1=17, taps=(9, 5, 3, 5)),
    "ff_0c": lane.Codes(tap1=23, taps=(10, 7, 4, 2)),
    "ff_105c": lane.Codes(tap1=17, taps=(9, 5, 3, 4)),
}

# Every tap 25% above its largest trained code over the corners. The lane bench compares its own tap level
# with this set's, so a lane trained beyond it fails rather than going unjudged.
REACH = lane.Codes(tap1=29, taps=(13, 9, 5, 7))
SETS = ("trained", "reach")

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
# from 0 up to DECISION_SWEEP. The reach set needs about 250 to 420 mV over the corners, and the transmitter
# sends no more than 528 mV, so a set that does not balance by 0.6 V stops the bench.
DECISION_SWEEP = 0.6
DECISION_STEP = 5e-3

# At a decision point's common mode the found code's threshold is bisected over +-15 mV of the
# calibration offset to 0.12 mV. Common-mode shifts of up to 7.1 mV moved it by about 1 mV at ff_0c. A
# threshold at an end of that bracket is bisected again over +-60 mV to the same resolution, because a
# 49 mV shift at the full codes once moved a tt_25c seed's threshold by 19.5 mV.
COMMON_BRACKETS = ((15e-3, 8), (60e-3, 10))

# Trials start the clock 5 ps after the input step. A trial is read at TRIAL_STOP once both slicers lie
# RESOLVED apart, where a decision 0.03 mV from the threshold has resolved at tt_25c, and otherwise runs on
# to LONG_STOP in the same transient. A maximum step of 1 ps moves thresholds by under 0.1 mV against
# 0.5 ps; 2.4 ps moves them by 5 mV.
TRIAL_STOP = 100e-12
LONG_STOP = 250e-12
RESOLVED = 0.2

# The common-mode thresholds lay within 2.3 mV of the found code's own over 40 seeds at every corner, so
# their bisections assume the decision of a middle more than COMMON_PRIOR from it. A result that leans on
# such an assumption is bisected again in full.
COMMON_PRIOR = 3e-3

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


def trained_codes(corner_name):
    """The corner's own trained codes; a corner the table does not hold stops the bench."""
    if corner_name not in TRAINED:
        raise SlicerError(f"no trained codes for corner {corner_name!r}, only for {', '.join(TRAINED)}")
    return TRAINED[corner_name]


def code_sets(corner_name):
    return {"trained": trained_codes(corner_name), "reach": REACH}


def code_groups(sets):
    """Driver of every tap code port: 'both' when it is on in both code sets, a set's name when it is on
    in that set alone, and 'low' when it is off in both.

    Taps 2 to 5 are signed, so a sign port can be on in one set and off in the other, and so can the
    units of a tap whose trained code lies beyond the reach set's.
    """
    if tuple(sets) != SETS:
        raise SlicerError(f"code sets {tuple(sets)} are not {SETS}")
    levels = {name: codes.levels() for name, codes in sets.items()}
    groups = {}
    for port in gen_slice.code_ports():
        on = [name for name in SETS if levels[name][port]]
        groups[port] = "both" if len(on) == len(SETS) else on[0] if on else "low"
    return groups


CODE_DRIVERS = ("both", *SETS)


def driver_inputs(code_set, vdd):
    """Input of each code driver that puts the given set, or every tap at 0 for None, on the code ports.

    The drivers invert, so an input at 0 drives its ports high.
    """
    if code_set is not None and code_set not in SETS:
        raise SlicerError(f"no code set {code_set!r}")
    return {driver: 0 if code_set is not None and driver in ("both", code_set) else vdd for driver in CODE_DRIVERS}


def front_lines(corner, sets):
    """Termination, bias, buffer and one summer, the pads driven by the transmitter through the channel."""
    vcm = tx.receiver_vcm(corner.vdd)
    lines = [line for line in blocks.front_end(cal=True)]
    ports = ["vdd", "0", "buf_p", "buf_n", "ye_p", "ye_n", *(f"d{side}" for tap in range(1, 6) for side in "pn"),
             *gen_slice.code_ports(), "vbn", "rx_summer"]
    lines.append(gen_slice.wrap(["xsum_e", *ports]))
    drivers = (*CODE_DRIVERS, "dp", "dn")
    for driver in drivers:
        lines += [f"vsel_{driver} sel_{driver} 0 {{vdd}}",
                  f"xcode_{driver} sel_{driver} code_{driver} vddb 0 lane_code_driver"]
    lines += [f"r_{port} code_{group} {port} 1" for port, group in code_groups(sets).items()]
    lines += ["r_dp code_dp dp 1", "r_dn code_dn dn 1"]
    lines += tx.spice_lines([1.0], start=100e-12, vcm=vcm, pad_p="ch_p", pad_n="ch_n")
    lines += ["xchannel ch_p ch_n pad_p pad_n channel", "cpad_p pad_p 0 {200f*cscale}", "cpad_n pad_n 0 {200f*cscale}"]
    nets = ["ye_p", "ye_n", "dp", "dn", *(f"code_{driver}" for driver in drivers)]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


# Each run holds the states that one .nodeset serves: the two pad levels differ only ahead of the open cal
# switches, while a change of codes or decision needs its own. A state is (name, codes, decision, level, cal).
FRONT_RUNS = {"cal": (("pad_high", None, 1, 1.0, True), ("pad_low", None, 1, -1.0, True))}
FRONT_RUNS |= {f"{name}_{side}": ((f"{name}_{side}", name, sign, 0.0, True),)
               for name in SETS for side, sign in (("p", 1), ("n", -1))}


def front_runs(points):
    """FRONT_RUNS and a run for each decision at each decision point, cal released, points in open-circuit volts."""
    runs = dict(FRONT_RUNS)
    for name in SETS:
        level = points[name] / (tx.SWING_OPEN / 2)
        for side, sign in (("p", 1), ("n", -1)):
            runs[f"{name}_dp_{side}"] = ((f"{name}_dp_{side}", name, sign, sign * level, False),)
    return runs


def largest_tx_level(taps=tx.TX_TAPS, swing_open=tx.SWING_OPEN):
    """Open-circuit differential level of a long run of equal bits, the largest DC level the transmitter sends."""
    try:
        pre, main, post = tx.check_taps(taps)
    except ValueError as error:
        raise SlicerError(f"transmitter taps: {error}") from None
    if not (isinstance(swing_open, (int, float)) and math.isfinite(swing_open) and swing_open > 0):
        raise SlicerError(f"transmitter swing {swing_open!r} is not a positive number")
    return abs(pre + main + post) * swing_open / 2


# The decision deck walks one DC sweep through every state that the first seed's front-end runs start
# from, so only its first point is solved cold. A step between states takes PATH_POINTS sweep points, and
# each level segment takes one point for each DECISION_STEP of open-circuit level.
PATH_POINTS = 20


def path_states():
    """Waypoints of the decision deck's sweep as (point, label, state), a state being (codes, decision,
    level, cal) as in FRONT_RUNS. Labelled waypoints are the front runs' first states, and a label
    'sweep_<set>_<side>' ends a level segment that runs from 0 to DECISION_SWEEP with cal released.
    """
    top = DECISION_SWEEP / (tx.SWING_OPEN / 2)
    segment = round(DECISION_SWEEP / DECISION_STEP)
    waypoints = [(0, "cal", FRONT_RUNS["cal"][0][1:])]
    for name in SETS:
        for side, sign in (("p", 1), ("n", -1)):
            position = waypoints[-1][0]
            waypoints += [(position + PATH_POINTS, f"{name}_{side}", (name, sign, 0.0, True)),
                          (position + 2 * PATH_POINTS, None, (name, sign, 0.0, False)),
                          (position + 2 * PATH_POINTS + segment, f"sweep_{name}_{side}", (name, sign, sign * top, False))]
    return waypoints


def path_lines(corner, lines, waypoints):
    """The front end's state sources replaced by behavioural sources that follow v(path) through the waypoints."""
    vdd, vcm = corner.vdd, tx.receiver_vcm(corner.vdd)
    values = {}
    for _, _, (code_set, decision, level, cal) in waypoints:
        state = {"vcal": vdd if cal else 0.0,
                 "vtx_p": vcm + tx.SWING_OPEN / 4 * level, "vtx_n": vcm - tx.SWING_OPEN / 4 * level,
                 "vsel_dp": 0.0 if decision > 0 else vdd, "vsel_dn": vdd if decision > 0 else 0.0}
        state |= {f"vsel_{driver}": value for driver, value in driver_inputs(code_set, vdd).items()}
        for source, value in state.items():
            values.setdefault(source, []).append(value)
    replaced, found = ["vpath path 0 0"], set()
    for line in lines:
        words = line.split()
        source = words[0].lower()
        if source in values:
            curve = ", ".join(f"{position:g}, {value:.6f}"
                              for position, value in knots(source, [place for place, *_ in waypoints], values[source], vdd))
            replaced.append(f"b{source[1:]} {words[1]} {words[2]} v = pwl(v(path), {curve})")
            found.add(source)
        else:
            replaced.append(line)
    if found != set(values):
        raise SlicerError(f"the front end lacks the sources {sorted(set(values) - found)}")
    return replaced


# A code driver's input crosses the middle of the supply within all but the first and last two points of a
# step, because the inverter and the tap switches behind it flip over about 0.1 V of input, and a step
# across that range sent the sweep back to gmin stepping.
DRIVER_EDGE = 2
DRIVER_SPAN = 0.08


def knots(source, places, values, vdd):
    """Points of a source's curve along the sweep, with the code drivers slowed through their threshold."""
    points = [(places[0], values[0])]
    for start, end, low, high in zip(places, places[1:], values, values[1:]):
        if source.startswith("vsel_") and low != high and end - start > 2 * DRIVER_EDGE:
            rising = 1 if high > low else -1
            points += [(start + DRIVER_EDGE, vdd / 2 - rising * DRIVER_SPAN),
                       (end - DRIVER_EDGE, vdd / 2 + rising * DRIVER_SPAN)]
        points.append((end, high))
    return points


def raw_vectors(path):
    """Real vectors of a binary ngspice raw file, by lower-case name."""
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SlicerError(f"{path.name} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, length = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SlicerError(f"{path.name} does not give its numbers of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise SlicerError(f"{path.name} holds complex vectors")
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    names = [line.split()[1].lower() for line in lines[start:start + count]] if start else []
    if len(names) != count or count < 1 or length < 1:
        raise SlicerError(f"{path.name} lists {len(names)} of {count} variables over {length} points")
    if len(body) != 8 * count * length:
        raise SlicerError(f"{path.name} holds {len(body)} bytes of values, not {8 * count * length}")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if not np.all(np.isfinite(values)):
        raise SlicerError(f"{path.name} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def node_vectors(vectors):
    """Node voltages among raw vectors, by node name, device nodes, branches and the sweep left out."""
    nodes = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\(([a-z_][\w.]*)\)|([a-z_][\w.]*)", name)
        node = match and (match[1] or match[2])
        if node and node != "path":
            nodes[node] = values
    return nodes


def listing_at(nodes, place):
    """Node voltages at a sweep point, or between two neighbouring points by linear interpolation."""
    count = min((len(values) for values in nodes.values()), default=0)
    if count < 2 or any(len(values) != count for values in nodes.values()):
        raise SlicerError("the sweep's vectors are missing, shorter than two points or of unequal length")
    if not (math.isfinite(place) and 0 <= place <= count - 1):
        raise SlicerError(f"point {place} lies outside the sweep's {count} points")
    low = min(int(place), count - 2)
    weight = place - low
    return {node: float((1 - weight) * values[low] + weight * values[low + 1]) for node, values in nodes.items()}


def decision_points(corner, sets):
    """Open-circuit differential level at which each code set balances the summer outputs for decision +1,
    and a node listing to start each front-end run of the first seed from.

    The front end carries no mismatch here. The listings of the decision points are interpolated between
    the two sweep points around them.
    """
    folder = corner.folder / "decision"
    folder.mkdir(exist_ok=True)
    waypoints = path_states()
    end = waypoints[-1][0]
    deck = [f'.include "{lane.ROOT}/channel/channel.sp"', *path_lines(corner, front_lines(corner, sets), waypoints),
            COLD_OPTIONS]
    control = ["set filetype=binary", f"dc vpath 0 {end} 1", f"write {folder}/path.raw"]
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), "decision", deck, control)
    ngspice.run(path, quiet=True)
    vectors = raw_vectors(folder / "path.raw")
    nodes = node_vectors(vectors)
    if "ye_p" not in nodes or "ye_n" not in nodes or len(nodes["ye_p"]) != end + 1:
        raise SlicerError(f"the decision sweep holds {len(nodes.get('ye_p', ()))} points of ye_p and ye_n, "
                          f"not {end + 1}")
    index_of = {label: place for place, label, _ in waypoints if label}

    # Take the crossing of each set's rising segment, and the listings at both decisions
    guesses = {label: listing_at(nodes, index) for label, index in index_of.items() if not label.startswith("sweep")}
    points = {}
    for name in SETS:
        for side, sign in (("p", 1), ("n", -1)):
            last = index_of[f"sweep_{name}_{side}"]
            first = last - round(DECISION_SWEEP / DECISION_STEP)
            levels = np.linspace(0.0, DECISION_SWEEP, last - first + 1)
            if side == "p":
                balance = nodes["ye_p"][first:last + 1] - nodes["ye_n"][first:last + 1]
                points[name] = crossing(levels, balance)
            guesses[f"{name}_dp_{side}"] = listing_at(nodes, first + points[name] / DECISION_SWEEP * (last - first))
    return points, guesses


def state_control(corner, code_set, decision, level, cal=True):
    vdd, vcm = corner.vdd, tx.receiver_vcm(corner.vdd)
    control = [f"alter vcal dc = {vdd if cal else 0}"]
    for side, sign in (("p", 1), ("n", -1)):
        value = vcm + sign * tx.SWING_OPEN / 4 * level
        control.append(f"alter vtx_{side} pwl = [ 0 {value:.5f} 1 {value:.5f} ]")
    control += [f"alter vsel_{driver} dc = {value}" for driver, value in driver_inputs(code_set, vdd).items()]
    return control + [f"alter vsel_dp dc = {0 if decision > 0 else vdd}",
                      f"alter vsel_dn dc = {vdd if decision > 0 else 0}"]


def front_offsets(corner, sets, seed, folder, guesses, runs):
    """Summer output at each state of runs, its common mode in cal and at each decision point, and the nodes.

    Cal holds the buffer input at vcm and the decisions are static, so operating points stand in for the
    calibration transient: a vote over a PRBS settles between the outputs at the transmitter's two levels.
    guesses holds a solution of each run to start from; the nodes of every run are returned.
    """
    netlist_text = corner.netlist.read_text()
    body = [f'.include "{lane.ROOT}/channel/channel.sp"', *seeded(netlist_text, front_lines(corner, sets), seed)]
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
        lines.append(f"bres_{slicer} res_{slicer} 0 v = abs(v(o{slicer}_p) - v(o{slicer}_n))")
        nets += [f"{net}{slicer}_{side}" for net in ("y", "tr", "o") for side in "pn"]
        nets += [f"q{slicer}", f"qb{slicer}", *(f"trim_{slicer}{bit}" for bit in range(TRIM_BITS))]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


def code_lines(slicer, code):
    lines = []
    for bit, value in enumerate(trim_ladder.code_bits(code, TRIM_BITS)):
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
        for node, value in trim_ladder.guessed_ladder(netlist_text, code, corner.vdd, rscale).items():
            name = {"tp": f"tr{slicer}_p", "tn": f"tr{slicer}_n"}.get(node, f"xtrim_{slicer}.{node}")
            moved[name] = value
        for bit, value in enumerate(trim_ladder.code_bits(code, TRIM_BITS)):
            moved[f"trim_{slicer}{bit}"] = high if value else low
    return moved


@dataclasses.dataclass
class SlicerSeed:
    body: object
    common_mode: float
    guess: dict


@dataclasses.dataclass
class Step:
    """One bisection of each slicer's threshold in a slicer run.

    brackets maps a slicer to its start (low, high), and priors to an interval known to hold its threshold.
    Either may name thresholds of earlier steps of the same run as low_t{index}_{slicer}.
    """
    brackets: dict
    trials: int
    common_mode: float = None
    priors: dict = None


def slicer_run(corner, folder, setup, name, codes, steps):
    """Thresholds of both slicers at one code each, from a list of Steps.

    Returns every threshold with its bracket by name, and the nodes of the run's operating point.
    """
    guess = code_guess(corner, setup.guess, codes) if setup.guess else None
    deck = [f'.include "{setup.body}"', *(line for slicer in SLICERS for line in code_lines(slicer, codes[slicer])),
            *cold_or_guessed(guess)]
    control = ["op", f"print all > nodes_{name}.txt", "destroy all",
               "save " + " ".join(f"v({node})" for node in trial_vectors()),
               *regenerated_stops(corner.vdd), resolved_stop()]
    names = []
    for index, step in enumerate(steps):
        common_mode = setup.common_mode if step.common_mode is None else step.common_mode
        probes = {f"t{index}_{slicer}": blocks.Probe(f"vi{slicer}_p", f"vi{slicer}_n", common_mode, low, high,
                                                     f"v(o{slicer}_p)", f"v(o{slicer}_n)")
                  for slicer, (low, high) in step.brackets.items()}
        priors = {f"t{index}_{slicer}": prior for slicer, prior in (step.priors or {}).items()}
        control += bisection_lines(probes, step.trials, priors)
        control += [f"let unresolved_{index} = unresolved", f"print unresolved_{index}"]
        names.append(f"unresolved_{index}")
        for probe in probes:
            control += [f"print low_{probe} high_{probe}"]
            names += [probe, f"low_{probe}", f"high_{probe}"]
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), name, deck, control)
    values = blocks.printed(ngspice.run(path, quiet=True), names)
    unresolved = sum(values[f"unresolved_{index}"] for index in range(len(steps)))
    if unresolved:
        raise SlicerError(f"{name}: {unresolved:.0f} trials undecided {LONG_STOP * 1e12:.0f} ps after the start")
    nodes = solved_nodes((folder / f"nodes_{name}.txt").read_text())
    return values, nodes


def trial_vectors():
    return [f"{net}{slicer}{side}" for slicer in SLICERS for net, side in (("o", "_p"), ("o", "_n"), ("res_", ""))]


def regenerated_stops(vdd):
    """Breakpoints that end a transient once every slicer has regenerated, one for each set of decisions."""
    low, high = (vdd * fraction for fraction in REGENERATED)
    lines = []
    for sides in itertools.product(("pn", "np"), repeat=len(SLICERS)):
        conditions = [f"when v(o{slicer}_{down}) < {low:.4g} when v(o{slicer}_{up}) > {high:.4g}"
                      for slicer, (down, up) in zip(SLICERS, sides)]
        lines.append("stop " + " ".join(conditions))
    return lines


def resolved_stop():
    """Breakpoint that ends a transient past TRIAL_STOP once every slicer's outputs lie RESOLVED apart."""
    return f"stop when time > {TRIAL_STOP:.3g} " + " ".join(f"when v(res_{slicer}) > {RESOLVED:g}"
                                                          for slicer in SLICERS)


def bisection_lines(probes, trials, priors=None):
    """Control lines that bisect the thresholds of several slicers at once, one transient a trial.

    Each transient runs to LONG_STOP and ends at the first stop that slicer_run sets. A probe's middle that
    lies outside its prior takes the decision that the prior implies, and a trial is simulated only when a
    middle lies inside its own prior or has none. A decision still closer than RESOLVED at the end counts
    in the vector unresolved. Vectors made while a transient plot is current go with it, so every decision
    crosses into the constant plot as a shell variable.
    """
    priors = priors or {}
    lines = []
    for name, probe in probes.items():
        lines += [f"let low_{name} = {probe.low}", f"let high_{name} = {probe.high}", f'set simulated_{name} = "0"']
        if name in priors:
            below, above = priors[name]
            lines += [f"let below_{name} = {below}", f"let above_{name} = {above}"]
    lines += ["let unresolved = 0", "let trial = 0", f"while trial < {trials}", "  let simulate = 0"]

    # Set each input to its middle and settle what the priors decide
    for name, probe in probes.items():
        lines += [f"  let middle_{name} = 0.5*(low_{name} + high_{name})",
                  f"  let side_p = {probe.common_mode:.5f} + middle_{name}/2",
                  f"  let side_n = {probe.common_mode:.5f} - middle_{name}/2",
                  f"  alter {probe.source_p} pwl = [ 0 {probe.common_mode:.5f} {blocks.INPUT_STEP:.3g} $&side_p ]",
                  f"  alter {probe.source_n} pwl = [ 0 {probe.common_mode:.5f} {blocks.INPUT_STEP:.3g} $&side_n ]",
                  f"  let known_{name} = 0"]
        if name in priors:
            lines += [f"  if middle_{name} <= below_{name}", f"    let known_{name} = -1", "  end",
                      f"  if middle_{name} >= above_{name}", f"    let known_{name} = 1", "  end"]
        lines += [f"  if abs(known_{name}) < 0.5", "    let simulate = 1", "  end", f'  set decision_{name} = "$&known_{name}"']

    # Simulate the trial when a prior leaves a decision open
    tran = f"tran 1p {LONG_STOP:.3g}"
    lines += ["  if simulate > 0", f"    {tran}", "    if length(time) < 2", "      destroy all", f"      {tran}", "    end",
              "    let last = length(time) - 1"]
    for name, probe in probes.items():
        lines += [f"    let decided_{name} = {probe.out_p}[last] - {probe.out_n}[last]",
                  f'    set simulated_{name} = "$&decided_{name}"']
    lines += ["    destroy all", "  end"]

    # Move each bracket to the side of its decision
    for name in probes:
        lines += [f"  if abs(known_{name}) < 0.5", f"    let outcome_{name} = $simulated_{name}",
                  f"    if abs(outcome_{name}) < {RESOLVED:g}", "      let unresolved = unresolved + 1", "    end",
                  f'    set decision_{name} = "$simulated_{name}"', "  end",
                  f"  if $decision_{name} > 0", f"    let high_{name} = middle_{name}", "  else",
                  f"    let low_{name} = middle_{name}", "  end"]
    lines += ["  let trial = trial + 1", "end"]
    for name in probes:
        lines += [f"let {name} = 0.5*(low_{name} + high_{name})", f"print {name}"]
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
    supply_limit = len(SLICERS) * sum(corner.vdd / ohms for *_, ohms in trim_ladder.trim_resistors(netlist_text, rscale))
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


def common_bracket(calibration, half):
    return tuple(float(f"{calibration + sign * half:.7g}") for sign in (-1, 1))


def common_steps(calibration, bracket, commons, found=None):
    """Bisection steps of the found code's threshold at each code set's decision-point common mode.

    With found, the index of the found code's step in the same run, each threshold is assumed to lie within
    COMMON_PRIOR of the found code's.
    """
    half, trials = bracket
    around = common_bracket(calibration, half)
    priors = None
    if found is not None:
        priors = {slicer: (f"low_t{found}_{slicer} - {COMMON_PRIOR:g}", f"high_t{found}_{slicer} + {COMMON_PRIOR:g}")
                  for slicer in SLICERS}
    return [Step({slicer: tuple(f"{value:.7g}" for value in around) for slicer in SLICERS}, trials, commons[name],
                 priors) for name in SETS]


def prior_held(values, found, first):
    """True when every common-mode bracket of a run lies strictly within COMMON_PRIOR of the found code's
    threshold, so no assumed decision bounds it.
    """
    for index in range(first, first + len(SETS)):
        for slicer in SLICERS:
            bracket = (values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"])
            prior = (values[f"low_t{found}_{slicer}"] - COMMON_PRIOR, values[f"high_t{found}_{slicer}"] + COMMON_PRIOR)
            if not finite((*bracket, *prior)):
                raise SlicerError(f"common-mode bracket {bracket} or prior {prior} is not finite")
            if not prior[0] < bracket[0] <= bracket[1] < prior[1]:
                return False
    return True


def common_thresholds(values, calibration, bracket, first, last=False):
    """Thresholds of common_steps from a run's values, its steps numbered from first, or None when one lies
    at an end of the bracket and a wider one is left to try.
    """
    half, trials = bracket
    around = common_bracket(calibration, half)
    thresholds = {}
    for index, name in enumerate(SETS, start=first):
        for slicer in SLICERS:
            low, high = values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"]
            if not last and reached_end(low, high, *around):
                return None
            thresholds[(slicer, name)] = bisected(low, high, *around, trials)
    return thresholds


def reached_end(low, high, start_low, start_high):
    """True when the last bracket of a bisection still touches an end of its start."""
    if not finite((low, high, start_low, start_high)):
        raise SlicerError(f"bisection bracket {low, high} or start {start_low, start_high} is not finite")
    return low <= start_low or high >= start_high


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


def run_seed(corner, sets, seed, guesses, points, phases=None):
    """One seed's calibration chain. guesses maps each run to a solution to start from. The first seed starts
    its front end from the decision deck's listings and its slicers cold, and its own solutions then take
    their place.

    points holds the decision point of each code set, in open-circuit volts.
    """
    phases = phases or Phases()
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(exist_ok=True)
    front, nodes = front_offsets(corner, sets, seed, folder, guesses, front_runs(points))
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
    vote = Step({slicer: cal for slicer in SLICERS}, 1, priors={slicer: (f"low_t0_{slicer}", f"high_t0_{slicer}")
                                                              for slicer in SLICERS})
    values, slicer_nodes = slicer_run(corner, folder, setup, "slicer_zero", {slicer: 0 for slicer in SLICERS},
                                      [Step({slicer: (-ZERO_BRACKET, ZERO_BRACKET) for slicer in SLICERS}, ZERO_TRIALS),
                                       vote])
    if "slicer" not in guesses:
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
                               [Step({slicer: tuple(f"{value:.7g}" for value in starts[slicer]) for slicer in SLICERS},
                                     END_TRIALS), vote])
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
                               [Step({slicer: cal for slicer in SLICERS}, 1)])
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
    commons = {name: 0.5 * (front[f"common_{name}_dp_p"] + front[f"common_{name}_dp_n"]) for name in SETS}
    steps = [Step({slicer: tuple(f"{value:.7g}" for value in brackets[slicer]) for slicer in SLICERS}, FOUND_TRIALS)]
    values, _ = slicer_run(corner, folder, setup, "slicer_found", codes,
                           steps + common_steps(calibration, COMMON_BRACKETS[0], commons, found=0))
    found = {slicer: bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"], *brackets[slicer],
                              FOUND_TRIALS) for slicer in SLICERS}
    first = 1
    if not prior_held(values, 0, first):
        print(f"slicer: seed {seed} threshold at a decision point's common mode lies {COMMON_PRIOR * 1e3:.0f} mV or "
              f"more from the found code's, bisecting it in full", flush=True)
        values, _ = slicer_run(corner, folder, setup, "slicer_common_full", codes,
                               common_steps(calibration, COMMON_BRACKETS[0], commons))
        first = 0
    at_common = common_thresholds(values, calibration, COMMON_BRACKETS[0], first)
    if at_common is None:
        print(f"slicer: seed {seed} threshold at a decision point's common mode reached the end of "
              f"+-{COMMON_BRACKETS[0][0] * 1e3:.0f} mV, bisecting over +-{COMMON_BRACKETS[1][0] * 1e3:.0f} mV",
              flush=True)
        values, _ = slicer_run(corner, folder, setup, "slicer_common", codes,
                               common_steps(calibration, COMMON_BRACKETS[1], commons))
        at_common = common_thresholds(values, calibration, COMMON_BRACKETS[1], 0, last=True)
    phases.mark("found code")

    residuals, reaches, steps_found = {}, {}, {}
    for slicer in SLICERS:
        for label in SETS:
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
    shifts = {name: commons[name] - front["common"] for name in SETS}
    return SeedResult(seed, codes, residuals, reaches, steps_found, spread, shifts)


RESIDUAL_LABELS = ("cal", *(f"{name}{suffix}" for name in SETS for suffix in ("", "_dp")))


def main():
    corner = lane.Corner.from_environment()
    print(f"slicer: corner {corner.name}, {len(SEEDS)} seeds in {WORKERS} workers", flush=True)
    sets = code_sets(corner.name)
    print("slicer: code sets " + ", ".join(f"{name} ({codes.tap1}; {', '.join(map(str, codes.taps))})"
                                           for name, codes in sets.items()), flush=True)
    results, failures = [], []

    # Find the decision points and the first seed's starting listings on the front end without mismatch
    points, guesses = decision_points(corner, sets)
    largest_level = largest_tx_level()
    print(f"slicer: decision deck {ngspice.cpu_seconds()[0]:.1f} CPU seconds", flush=True)
    for name, value in points.items():
        print(f"slicer: {name} codes' decision point at {value * 1e3:.1f} mV open-circuit differential, "
              f"the transmitter's largest DC level {largest_level * 1e3:.1f} mV", flush=True)

    def one(seed, phases=None):
        try:
            results.append(run_seed(corner, sets, seed, guesses, points, phases))
        except CalibrationError as error:
            print(f"slicer: seed {seed} failed calibration: {error}", flush=True)
            failures.append(seed)

    # Run the first two seeds alone and timed; the first one's solutions start every later seed
    for seed in SEEDS[:2]:
        phases = Phases()
        one(seed, phases)
        print(f"slicer: CPU seconds of seed {seed}: " +
              ", ".join(f"{name} {value:.1f}" for name, value in phases.spent.items()), flush=True)
        if "slicer" not in guesses:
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
    print(f"slicer: largest pad-level spread of the calibration offset {spread * 1e3:.3f} mV", flush=True)
    print(f"slicer: largest offset left at the calibration input {offsets['cal'] * 1e3:.3f} mV", flush=True)

    # Split the decision points' residual into the front end's share and the common mode's
    for name in SETS:
        shift = worst(result.shifts[name] for result in results)
        front_share = worst(value for result in results for (_, label), value in result.residuals.items()
                            if label == f"{name}_dp_cal_cm")
        print(f"slicer: {name} codes' decision point, largest common-mode shift from calibration {shift * 1e3:.1f} mV, "
              f"worst residual with the slicers at the calibration's common mode {front_share * 1e3:.2f} mV", flush=True)
    print(f"offset_mv = {max(offsets.values()) * 1e3:.3f}")
    for name in SETS:
        print(f"offset_{name}_mv = {offsets[name] * 1e3:.3f}")
        print(f"offset_{name}_dp_mv = {offsets[f'{name}_dp'] * 1e3:.3f}")
    for name in SETS:
        print(f"{name}_dp_level_mv = {points[name] * 1e3:.1f}")
    print(f"tx_largest_level_mv = {largest_level * 1e3:.1f}")
    print(f"trim_range_mv = {trim_range * 1e3:.2f}")
    print(f"trim_step_mv = {trim_step * 1e3:.3f}")
    print(f"largest_code = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
