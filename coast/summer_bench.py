"""Summer bench"""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

from coast import blocks, gen_slice, lane, merge, mismatch, ngspice, tx

SEEDS = tuple(range(1, 21))
WORKERS = 2
TAP1_CODES = tuple(range(gen_slice.TAP1_UNITS + 1))
ANCHORS = (0, 21, 42, 63)
HISTORY_CODE = gen_slice.TAPN_UNITS
HISTORY_TAPS = gen_slice.HISTORY_TAPS
CODE_RESISTANCE = "1k"
COMPRESSION_POINTS = 20

# Codes that training on the model reaches at tt_25c, held fixed so that every corner sees the same taps
TRAINED = lane.Codes(tap1=16, taps=(7, 5, 2, 0), level=0)
FULL = lane.Codes(tap1=gen_slice.TAP1_UNITS, taps=(HISTORY_CODE,) * len(HISTORY_TAPS), level=0)

WIRE = "{0.15f*wscale*cscale}"
LINE_NODE = re.compile(r"line_\d+|d\d[pn]|t\d_\d+|s\d", re.I)
UNIT_NODE = re.compile(r"xsum\.x\d+_\d+(_x\d+)?\.", re.I)


class SummerError(ValueError):
    pass


# Measurements

def read_sweep(path, names, rows):
    """Columns of a wrdata file of a DC sweep written with wr_singlescale and wr_vecnames, exactly rows long."""
    path = Path(path)
    if not path.is_file():
        raise SummerError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SummerError(f"{path}: empty file")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SummerError(f"{path}: no column {', '.join(missing)} (header {' '.join(header)})")
    if len(lines) - 1 != rows:
        raise SummerError(f"{path}: {len(lines) - 1} sweep points, {rows} expected")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SummerError(f"{path}: a value is not a number") from None
    if data.shape != (rows, len(header)):
        raise SummerError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SummerError(f"{path}: NaN or infinite value")
    return {name: data[:, header.index(name.lower())] for name in names}


def tap_weight(output_plus, output_minus):
    """Half the output change between the two decisions of a tap. A decision of +1 lowers the output."""
    output_plus = np.asarray(output_plus, dtype=float)
    output_minus = np.asarray(output_minus, dtype=float)
    if output_plus.shape != output_minus.shape:
        raise SummerError("the two decisions hold unequal numbers of points")
    if not np.all(np.isfinite(output_plus)) or not np.all(np.isfinite(output_minus)):
        raise SummerError("a summer output is NaN or infinite")
    return (output_minus - output_plus) / 2


def tap1_figures(weights):
    """Span, largest, least and mean step of the tap-1 weights at codes 0 to 63."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(TAP1_CODES),) or not np.all(np.isfinite(weights)):
        raise SummerError(f"tap-1 weights must be {len(TAP1_CODES)} finite values")
    steps = np.diff(weights)
    return {"span": float(weights[-1] - weights[0]), "step": float(np.max(np.abs(steps))),
            "least_step": float(np.min(steps)), "mean_step": float(np.mean(steps))}


def unit_currents(columns, devices):
    """Mean current of each unit over its operating points, from the signed currents of its devices."""
    currents = {}
    for unit, parts in devices.items():
        missing = [name for name, _ in parts if name not in columns]
        if missing:
            raise SummerError(f"tap-1 unit {unit}: no current {missing[0]}")
        total = sum(sign * np.asarray(columns[name], dtype=float) for name, sign in parts)
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise SummerError(f"tap-1 unit {unit} carries no current or a NaN")
        currents[unit] = float(np.mean(total))
    return currents


def estimated_steps(anchors, weights, currents):
    """Tap-1 step of every unit from the weights at the anchor codes and each unit's own current.

    The weight change across an interval of anchors is shared among its units in proportion to their
    currents, each scaled by the transfer (weight per current) interpolated linearly between the middles of
    the intervals. The transfer falls over the codes because the output compresses, so one transfer for all
    codes would misplace the largest step. Against the weight measured at every code (--direct) at tt_25c,
    seeds 1, 7, 17 and 18, no estimated step is off by more than 0.12 mV.
    """
    anchors = [int(code) for code in anchors]
    if anchors[0] != 0 or anchors[-1] != TAP1_CODES[-1] or len(anchors) < 3 or np.any(np.diff(anchors) <= 0):
        raise SummerError(f"anchors {anchors} must rise from 0 to {TAP1_CODES[-1]} with an interval inside")
    missing = [unit for unit in range(anchors[-1]) if unit not in currents]
    if missing or any(code not in weights for code in anchors):
        raise SummerError(f"no current for units {missing[:5]} or no weight at an anchor")
    current = np.array([currents[unit] for unit in range(anchors[-1])])
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise SummerError("a unit current is not positive")
    changes = np.diff([weights[code] for code in anchors])
    bounds = list(zip(anchors[:-1], anchors[1:]))
    transfer = np.array([change / current[low:high].sum() for change, (low, high) in zip(changes, bounds)])
    middles = np.array([(low + high - 1) / 2 for low, high in bounds])

    # Interpolate the transfer, and extend the first and last slopes to the ends
    units = np.arange(anchors[-1])
    index = np.clip(np.searchsorted(middles, units) - 1, 0, len(middles) - 2)
    slope = (transfer[index + 1] - transfer[index]) / (middles[index + 1] - middles[index])
    scale = (transfer[index] + slope * (units - middles[index])) * current
    steps = np.empty(anchors[-1])
    for change, (low, high) in zip(changes, bounds):
        steps[low:high] = change * scale[low:high] / scale[low:high].sum()
    return steps


def worst(values, pick):
    """The least (pick=min) or largest (pick=max) of a figure over seeds, with its seed."""
    if not values:
        raise SummerError("no seeds")
    if any(not math.isfinite(value) for value in values.values()):
        raise SummerError("a seed's figure is NaN or infinite")
    seed = pick(values, key=values.get)
    return values[seed], seed


def compression_db(source, output, level):
    """Output at level against the small-signal gain at 0 extrapolated to level, in dB."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.shape != output.shape or len(source) < 3 or np.any(np.diff(source) <= 0):
        raise SummerError("the transfer needs three or more points of rising input")
    if not np.all(np.isfinite(output)):
        raise SummerError("the transfer holds NaN or infinite values")
    if not source[0] < 0 < source[-1] or not source[0] <= level <= source[-1] or level == 0:
        raise SummerError(f"the transfer from {source[0]:g} to {source[-1]:g} does not reach 0 and {level:g}")
    below = np.flatnonzero(source < 0)[-1]
    above = np.flatnonzero(source > 0)[0]
    gain = (output[above] - output[below]) / (source[above] - source[below])
    actual = float(np.interp(level, source, output) - np.interp(0.0, source, output))
    if gain * level <= 0 or actual * level <= 0:
        raise SummerError(f"the output at {level:g} ({actual:g}) or the gain ({gain:g}) has the wrong sign")
    return 20 * math.log10(actual / (gain * level))


def level_figures(found):
    """Output common mode and offset at code 0, the trained codes and full codes, and their changes from code 0.

    found maps code0, trained and full to the differential output y and the common mode cm at both decision
    levels. The offset is the mean of y over the two levels, where the taps' weights cancel, so its change from
    code 0 is what the bleeders that are on add and calibration at code 0 does not see.
    """
    figures = {}
    for name in ("code0", *LEVEL_SETTINGS):
        columns = found.get(name)
        if columns is None:
            raise SummerError(f"no operating points of {name}")
        values = {}
        for key in ("y", "cm"):
            value = np.asarray(columns.get(key, ()), dtype=float)
            if value.shape != (len(LEVELS),) or not np.all(np.isfinite(value)):
                raise SummerError(f"{name}: {key} must be {len(LEVELS)} finite values, one per decision level")
            values[key] = float(np.mean(value))
        figures[f"cm_{name}"] = values["cm"]
        figures[f"offset_{name}"] = values["y"]
    if figures["cm_code0"] <= 0:
        raise SummerError(f"common mode of {figures['cm_code0']:g} V at code 0")
    shifts = {name: figures[f"cm_{name}"] - figures["cm_code0"] for name in LEVEL_SETTINGS}
    offsets = {name: figures[f"offset_{name}"] - figures["offset_code0"] for name in LEVEL_SETTINGS}
    figures |= {f"cm_shift_{name}": value for name, value in shifts.items()}
    figures |= {f"bleed_offset_{name}": value for name, value in offsets.items()}
    figures["cm_shift"] = max(shifts.values(), key=abs)
    figures["cm_least"] = min(figures[f"cm_{name}"] for name in ("code0", *LEVEL_SETTINGS))
    return figures


def largest(values):
    """The value of largest magnitude over seeds, with its seed."""
    _, seed = worst({seed: abs(value) for seed, value in values.items()}, max)
    return values[seed], seed


# Decks

@dataclasses.dataclass(frozen=True)
class Setting:
    """Codes held for one operating point of the summer, and the tap whose decision flips in it."""
    name: str
    codes: lane.Codes
    tap: int


# Tap 1 is judged on its own, with the history taps at code 0, and each history tap with every other tap at 0.
# Taps whose units are off still hold one decision line high, because a tap with both lines high would bridge
# the outputs through its switches in triode and halve the other weights.
HELD_DECISIONS = {1: 1, 2: 1, 3: 1, 4: -1, 5: -1}
LEVELS = (0, 1)

# In the level settings tap 1 takes the decision and taps 2 to 5 its opposite, so the outputs sit within about
# 20 mV of balance, where the slicers decide, and the bleeders of the high output stay out of triode
BALANCED = 0
LEVEL_SETTINGS = ("trained", "full")
CODE0 = "code0"


def tap1_setting(code, name="code"):
    return Setting(f"{name}{code}", lane.Codes(tap1=code), 1)


def settings(anchors=ANCHORS):
    """Tap 1 at each anchor code, then each history tap at +15."""
    tap1 = [tap1_setting(code) for code in anchors]
    history = [Setting(f"tap{tap}", lane.Codes(taps=tuple(HISTORY_CODE if other == tap else 0
                                                          for other in HISTORY_TAPS)), tap)
               for tap in HISTORY_TAPS]
    return tuple(tap1 + history)


def level_settings():
    """The trained codes and full codes, each with the outputs near balance."""
    return (Setting("trained", TRAINED, BALANCED), Setting("full", FULL, BALANCED))


def static_expressions(codes):
    """Enable and sign lines of the summer for the codes."""
    levels = lane.enable_levels(codes)
    levels |= {f"s{tap}": int(code < 0) for tap, code in zip(HISTORY_TAPS, codes.taps)}
    return {port: "{vdd}" if level else "0" for port, level in levels.items()}


def decision_expressions(tap):
    """Decision lines: tap at +1 for v(sweep_decision) = 0 and -1 for 1, every other tap at its held decision.

    With tap BALANCED, tap 1 follows the source and every other tap the opposite decision.
    """
    plus, minus = "{vdd}*(1-v(sweep_decision))", "{vdd}*v(sweep_decision)"
    if tap == BALANCED:
        expressions = {"d1p": plus, "d1n": minus}
        for number in HISTORY_TAPS:
            expressions |= {f"d{number}p": minus, f"d{number}n": plus}
        return expressions
    expressions = {}
    for number, held in HELD_DECISIONS.items():
        if number == tap:
            expressions |= {f"d{number}p": plus, f"d{number}n": minus}
        else:
            expressions |= {f"d{number}p": "{vdd}" if held > 0 else "0", f"d{number}n": "0" if held > 0 else "{vdd}"}
    return expressions


def code_sources(expressions):
    """Code and decision lines, each from a bench source behind a resistor, one source per expression."""
    sources, lines = {}, []
    for port, expression in expressions.items():
        if expression not in sources:
            sources[expression] = f"line_{len(sources)}"
            lines.append(f"b{sources[expression]} {sources[expression]} 0 v = {expression}")
        lines += [f"r_{port} {sources[expression]} {port} {CODE_RESISTANCE}", f"cw_{port} {port} 0 {WIRE}"]
    return lines


def summer_ports():
    ports = ["vdd", "0", "buf_p", "buf_n", "y_p", "y_n"]
    ports += [f"d{tap}{side}" for tap in range(1, 6) for side in "pn"]
    ports += [f"t1_{unit}" for unit in range(gen_slice.TAP1_UNITS)]
    for tap in HISTORY_TAPS:
        ports += [f"s{tap}", *(f"t{tap}_{unit}" for unit in range(gen_slice.TAPN_UNITS))]
    return ports + ["vbn"]


def line_levels(codes, decision):
    """Level of every code and decision line of the summer."""
    levels = lane.enable_levels(codes)
    levels |= {f"s{tap}": int(code < 0) for tap, code in zip(HISTORY_TAPS, codes.taps)}
    for tap in range(1, 6):
        levels |= {f"d{tap}p": int(decision > 0), f"d{tap}n": int(decision < 0)}
    return levels


def circuit_lines(summer="rx_summer"):
    """Instances of the blocks: front end, one summer and the two slicers that load its output."""
    return ["xterm pad_p pad_n bin_p bin_n vcm cal vdd 0 rx_term",
            "xbias iref vbn vbp vdd 0 rx_bias",
            "xbuf bin_p bin_n buf_p buf_n vbn vdd 0 rx_buffer",
            gen_slice.wrap(["xsum", *summer_ports(), summer]),
            "xck clk cks vdd 0 clk_buf",
            "xsa_d y_p y_n 0 0 0 0 cks od_p od_n vdd 0 sa_slicer",
            "xsa_e y_p y_n 0 0 0 0 cks oe_p oe_n vdd 0 sa_slicer"]


def bench_lines():
    """Supply, reference, cal, a stopped clock and the wire capacitors of the bench nets.

    The slicers rest in reset with their clock low and their tails off, so their input pairs load the summer
    with their gates alone, and their trim and level pairs are tied off.
    """
    lines = ["vsup vdd 0 {vdd}",
             "iiref 0 iref 50u",
             "ciref iref 0 {1p*cscale}",
             "vcal cal_src 0 0",
             f"rcal cal_src cal {CODE_RESISTANCE}",
             "vclk clk_src 0 0",
             "rclk clk_src clk 50"]
    nets = ["cal", "clk", "cks", "bin_p", "bin_n", "vcm", "vbn", "vbp", "buf_p", "buf_n", "y_p", "y_n", "od_p",
            "od_n", "oe_p", "oe_n"]
    return lines + [f"cw_{net} {net} 0 {WIRE}" for net in nets]


def transmitter_at_rest(vdd):
    """The transmitter idling on the receiver's common mode behind its 50 ohm, straight onto the pads."""
    return tx.spice_lines([0.0], vcm=tx.receiver_vcm(vdd), pad_p="pad_p", pad_n="pad_n")


def deck(corner, folder, name, elements, control, netlist=False):
    lines = [f"* COAST summer {name} at {corner.name}",
             f'.include "{corner.header}"',
             *([f'.include "{corner.netlist}"'] if netlist else []),
             *elements,
             ".options klu abstol=1e-10 vntol=1e-5",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             ".endc",
             ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def setting_elements(corner, setting, level):
    """Bench, transmitter and lines of a setting, the decision source at level (0 for +1, 1 for -1)."""
    expressions = static_expressions(setting.codes) | decision_expressions(setting.tap)
    return [*bench_lines(), *transmitter_at_rest(corner.vdd), *code_sources(expressions),
            f"vdecision sweep_decision 0 {level}"]


# Nominal operating points

def nominal_deck(corner, setting, level, nodes=None):
    """Operating point without mismatch of a setting at one decision level, units merged.

    Without nodes the operating point is solved from scratch, 500 to 600 Newton iterations with gmin stepping.
    Every level has a deck of its own, because an op that follows an alter in the same run starts from scratch
    again, and main() starts each from the nodes of a similar setting solved before it (warm_nodes).
    """
    netlist_text = corner.netlist.read_text()
    enables = lane.enable_levels(setting.codes)
    summer, _, _ = merge.merged_summer(netlist_text, enables, name="bench_summer", parallel=True)
    elements = [summer, *circuit_lines("bench_summer"), *setting_elements(corner, setting, level),
                *nodeset_lines(nodes or {})]
    name = f"nominal_{setting.name}_{level}"
    return deck(corner, corner.folder, name, elements, ["op", f"print all > {name}.txt"], netlist=True)


def nominal_nodes(path, netlist_text, codes, expand=LEVELS):
    """Node voltages of a nominal operating point, each merged unit's nodes given to every unit it stands for.

    Only the groups of units at an enable level in expand are handed out, the others keep their merged names.
    """
    _, groups = merge.unit_groups(merge.subcircuits(netlist_text), lane.enable_levels(codes))
    members = {f"xsum.{merge.merged_name(group)}.".lower(): [f"xsum.{name}.".lower() for name, _ in group]
               for level, group in groups if level in expand}
    path = Path(path)
    if not path.is_file():
        raise SummerError(f"{path}: no such file")
    nodes = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line, flags=re.I)
        if not found:
            continue
        name, value = found[1].lower(), float(found[2])
        prefix = next((prefix for prefix in members if name.startswith(prefix)), None)
        if prefix is None:
            nodes[name] = value
        else:
            nodes |= {member + name[len(prefix):]: value for member in members[prefix]}
    if "y_p" not in nodes or "y_n" not in nodes:
        raise SummerError(f"{path}: no summer output among the node voltages")
    return nodes


def unit_templates(nodes, netlist_text, codes):
    """Inner nodes of the merged units of a solved setting, by tap and enable level."""
    _, groups = merge.unit_groups(merge.subcircuits(netlist_text), lane.enable_levels(codes))
    templates = {}
    for level, group in groups:
        tap = int(re.match(r"t(\d+)_", group[0][1][merge.ENABLE])[1])
        prefix = f"xsum.{merge.merged_name(group)}.".lower()
        found = {name[len(prefix):]: value for name, value in nodes.items() if name.startswith(prefix)}
        if not found:
            raise SummerError(f"no node of the merged unit {prefix[:-1]} among the nodes of a solved setting")
        templates[tap, level] = found
    return templates


def warm_nodes(nodes, templates, netlist_text, codes):
    """Nodes of a solved setting as the start of another, its unit nodes taken from templates by tap and level.

    The code and decision lines and the merged units of the solved setting are dropped, because every setting
    drives its lines from sources of its own and merges its units in groups of its own. A unit that is on
    starts from one that is on, since a unit that is off starts Newton too far away.
    """
    _, groups = merge.unit_groups(merge.subcircuits(netlist_text), lane.enable_levels(codes))
    warm = {name: value for name, value in nodes.items()
            if not LINE_NODE.fullmatch(name) and not UNIT_NODE.match(name)}
    for level, group in groups:
        tap = int(re.match(r"t(\d+)_", group[0][1][merge.ENABLE])[1])
        prefix = f"xsum.{merge.merged_name(group)}.".lower()
        warm |= {prefix + suffix: value for suffix, value in templates.get((tap, level), {}).items()}
    return warm


def code_distance(first, second):
    """Units switched between the codes of two settings, and many more where one holds the outputs balanced."""
    units = abs(first.codes.tap1 - second.codes.tap1)
    units += sum(abs(one - other) for one, other in zip(first.codes.taps, second.codes.taps))
    return units + (1000 if (first.tap == BALANCED) != (second.tap == BALANCED) else 0)


def nodeset_lines(nodes):
    # Skip the swept nodes, because ngspice aborts a DC sweep ("out of memory") when they carry a nodeset
    return [f".nodeset v({name})={value:.6g}" for name, value in nodes.items() if not name.startswith("sweep_")]


# Mismatch seeds

def sink_devices(netlist_text):
    """For each tap-1 unit, its transistors that touch the tap tail, named as flattened, with the sign of ids.

    Units are found by the summer port on their enable, and the transistors by the unit port they reach.
    """
    cells = merge.subcircuits(netlist_text)
    unit_ports, unit_body = cells[merge.UNIT]
    tail = unit_ports[0]
    parts = []
    for line in unit_body:
        words = line.split()
        if words[0][0].lower() == "n" and tail in (words[1], words[3]):
            parts.append((words[0], 1 if words[1] == tail else -1))
    if not parts:
        raise SummerError(f"no transistor of {merge.UNIT} touches its port {tail}")
    enables = {f"t1_{unit}": unit for unit in range(gen_slice.TAP1_UNITS)}
    devices = {}
    for line in cells[merge.SUMMER][1]:
        words = line.split()
        if words[0][0].lower() == "x" and words[-1] == merge.UNIT and words[1 + merge.ENABLE] in enables:
            unit = enables[words[1 + merge.ENABLE]]
            devices[unit] = [(f"@{name[0]}.xsum.{words[0]}.{name}[ids]".lower(), sign) for name, sign in parts]
    if sorted(devices) != list(range(gen_slice.TAP1_UNITS)):
        raise SummerError(f"{len(devices)} tap-1 units found for {gen_slice.TAP1_UNITS} enables")
    return devices


def interval_units(setting, anchors):
    """Tap-1 units whose currents a setting reads: those turned on since the anchor below."""
    code = setting.codes.tap1
    if setting.tap != 1 or code == 0:
        return ()
    return tuple(range(anchors[anchors.index(code) - 1], code))


def seed_circuit(netlist_text, codes, seed, merged=True):
    """The blocks of one mismatch sample, with the summer's units that are off merged for each tap.

    A unit that is off passes leakage alone, so merging those units moves no weight by more than a few
    microvolts, and it leaves 230 to 790 of the 1291 transistors to evaluate. Units that are on keep their
    own instances and draws. Without merged, every unit keeps its own.
    """
    if not merged:
        return mismatch.flatten(netlist_text, circuit_lines(), seed)
    return mismatch.flatten(netlist_text + off_units_merged(netlist_text, codes.tap1, tuple(codes.taps)),
                            circuit_lines("bench_summer"), seed)


@functools.cache
def off_units_merged(netlist_text, tap1, taps):
    """The summer with the units that are off merged for each tap, kept for the seeds that follow."""
    codes = lane.Codes(tap1=tap1, taps=taps)
    return merge.merged_summer(netlist_text, lane.enable_levels(codes), name="bench_summer", levels=(0,))[0]


@functools.cache
def reference_nodes(netlist_text):
    """The summer's vbleed net and the inner nodes of the bleeder reference that drives it.

    The vbleed net is the one on the vbleed port of every tap unit, and the inner nodes are those that the
    summer's own elements join to it, other than its ports and the rails.
    """
    cells = merge.subcircuits(netlist_text)
    unit_ports, _ = cells[merge.UNIT]
    ports, body = cells[merge.SUMMER]
    if "vbleed" not in unit_ports:
        raise SummerError(f"{merge.UNIT} has no port vbleed")
    index = unit_ports.index("vbleed")
    nets = {line.split()[1 + index] for line in body if line.split()[-1] == merge.UNIT}
    if len(nets) != 1:
        raise SummerError(f"the tap units take vbleed from {len(nets)} nets, one expected")
    vbleed = nets.pop()
    inner = set()
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        nodes = words[1:5] if kind == "n" else words[1:3]
        if kind in "nrc" and vbleed in nodes:
            inner |= set(nodes)
    inner -= {vbleed, *ports} | mismatch.GLOBAL_NODES
    if not inner:
        raise SummerError(f"no element of {merge.SUMMER} joins an inner node to {vbleed}")
    return vbleed, frozenset(inner)


def held_reference(flat, reference, value):
    """The flattened sample with the bleeder reference taken out and vbleed held at value by a source."""
    vbleed, inner = reference
    inner = {f"xsum.{node}".lower() for node in inner}
    kept = []
    for line in flat:
        words = line.split()
        nodes = words[1:5] if words[0][0].lower() == "n" else words[1:3]
        if not inner & {node.lower() for node in nodes}:
            kept.append(line)
    if len(kept) == len(flat):
        raise SummerError("no element of the bleeder reference in the sample")
    return kept + [f"vhold xsum.{vbleed} 0 {value:.10g}"]


def held_levels(solved, nominal, vbleed, setting):
    """vbleed to hold at a setting's two decision levels: the sample's at code 0, moved as it moves nominally.

    The codes load the reference with leakage alone, which moves vbleed by a few microvolts from code 0 to
    full codes.
    """
    start = nominal[CODE0, LEVELS[0]].get(vbleed)
    if start is None or not math.isfinite(solved):
        raise SummerError(f"no {vbleed} at code 0 to start from")
    held = {}
    for level in LEVELS:
        value = nominal[setting.name, level].get(vbleed)
        if value is None:
            raise SummerError(f"no nominal {vbleed} for {setting.name} at level {level}")
        held[level] = solved + value - start
    return held


def seed_deck(corner, folder, setting, level, flat, nodes, currents):
    """One mismatch sample at a setting and decision level, one operating point from the nominal nodesets.

    Each decision level has a deck and nominal nodesets of its own, which Newton leaves in 6 or 7 iterations.
    A code change that Newton cannot reach in a few steps falls back to gmin stepping at about 400 iterations.
    """
    elements = [*flat, *setting_elements(corner, setting, level), *nodeset_lines(nodes)]
    vbleed = f"xsum.{reference_nodes(corner.netlist.read_text())[0]}"
    control = ["op", "let y = v(y_p) - v(y_n)", "print y", "let cm = (v(y_p) + v(y_n)) / 2", "print cm",
               f"let vbleed = v({vbleed})", "print vbleed",
               *(f"let i_{number} = {name}" for number, name in enumerate(currents)),
               *(f"print i_{number}" for number in range(len(currents))),
               "rusage totiter"]
    names = ["y", "cm", "vbleed", *(f"i_{number}" for number in range(len(currents)))]
    return deck(corner, folder, f"{setting.name}_{level}", elements, control), names


def iterations(log_text):
    """Newton iterations of a run, from its rusage line."""
    found = re.findall(r"^Total iterations\s*=\s*(\d+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise SummerError(f"the log gives the iterations {len(found)} times")
    return int(found[0])


def seed_figures(found, devices, anchors):
    """Tap-1 figures and history spans of one seed from its operating points.

    found maps each setting's name to its output at decision levels 0 and 1, and to the currents read there.
    """
    expected = [setting.name for setting in settings(anchors)]
    if sorted(found) != sorted(expected):
        raise SummerError(f"settings {' '.join(sorted(found))} found for {' '.join(sorted(expected))}")
    weights, currents, spans = {}, {}, {}
    for setting in settings(anchors):
        columns = found[setting.name]
        if np.shape(columns.get("y")) != (len(LEVELS),):
            raise SummerError(f"{setting.name}: the output at each of the {len(LEVELS)} decision levels expected")
        weight = float(tap_weight(*columns["y"]))
        if setting.tap == 1:
            weights[setting.codes.tap1] = weight
            currents |= unit_currents(columns, {unit: devices[unit] for unit in interval_units(setting, anchors)})
        else:
            # The sign crossbar only swaps which switch takes which decision, so the weight at -15 is the
            # negative of that at +15 and the span is twice the weight
            spans[f"tap{setting.tap}_span"] = 2 * weight
    steps = estimated_steps(anchors, weights, currents)
    figures = tap1_figures(weights[0] + np.concatenate([[0.0], np.cumsum(steps)]))
    return figures | spans, steps


def run_setting(corner, folder, setting, seed, nominal, currents=(), merged=True, held=None):
    """Both decision levels of a setting for one seed. Returns its columns, CPU seconds and iterations.

    With held, a voltage for each decision level, the bleeder reference is taken out and vbleed is held there.
    """
    netlist_text = corner.netlist.read_text()
    flat = seed_circuit(netlist_text, setting.codes, seed, merged)
    outputs, modes, references, read, spent, counts = [], [], [], {name: [] for name in currents}, 0.0, []
    for level in LEVELS:
        elements, nodes = flat, nominal[setting.name, level]
        if held is not None:
            reference = reference_nodes(netlist_text)
            elements = held_reference(flat, reference, held[level])
            # Keep a nodeset on vbleed at the held value, which saves Newton one iteration of six
            dropped = {f"xsum.{node}".lower() for node in reference[1]}
            nodes = {name: value for name, value in nodes.items() if name not in dropped}
            nodes[f"xsum.{reference[0]}".lower()] = held[level]
        path, names = seed_deck(corner, folder, setting, level, elements, nodes, currents)
        before = ngspice.cpu_seconds()[1]
        log = ngspice.run(path, quiet=True)
        spent += ngspice.cpu_seconds()[1] - before
        try:
            values = blocks.printed(log, names)
        except blocks.BlockError as error:
            raise SummerError(f"{path}: {error}") from None
        outputs.append(values["y"])
        modes.append(values["cm"])
        references.append(values["vbleed"])
        for number, name in enumerate(currents):
            read[name].append(values[f"i_{number}"])
        counts.append(iterations(log))
    columns = {"y": np.array(outputs), "cm": np.array(modes), "vbleed": np.array(references),
               **{name: np.array(value) for name, value in read.items()}}
    return columns, spent, counts


def direct_weights(corner, folder, seed, nominal):
    """Tap-1 weight at every code, each from its own operating points on the whole sample, units unmerged."""
    weights, spent = [], 0.0
    for code in TAP1_CODES:
        columns, cpu, _ = run_setting(corner, folder, tap1_setting(code, "direct"), seed, nominal, merged=False)
        weights.append(float(tap_weight(*columns["y"])))
        spent += cpu
    return np.array(weights), spent


def run_seed(corner, seed, nominal, devices, anchors, direct=False):
    """Every setting of one seed, and with direct the tap-1 weight at every code. Returns figures and CPU."""
    folder = corner.folder / f"seed_{seed:02d}"
    folder.mkdir(exist_ok=True)
    found, spent, counts = {}, {}, {}
    vbleed = f"xsum.{reference_nodes(corner.netlist.read_text())[0]}".lower()

    # Solve code 0 with the bleeder reference, and hold vbleed in the other settings, which takes the reference's
    # transistors out of their decks
    ordered = sorted(settings(anchors) + level_settings(), key=lambda setting: setting.name != CODE0)
    if ordered[0].name != CODE0:
        raise SummerError(f"no setting {CODE0} among the anchors")
    for setting in ordered:
        currents = [name for unit in interval_units(setting, anchors) for name, _ in devices[unit]]
        held = None if setting.name == CODE0 else held_levels(found[CODE0]["vbleed"][0], nominal, vbleed, setting)
        found[setting.name], spent[setting.name], counts[setting.name] = run_setting(
            corner, folder, setting, seed, nominal, currents, held=held)
    levels = level_figures(found)
    figures, estimate = seed_figures({name: found[name] for name in found if name not in LEVEL_SETTINGS},
                                     devices, anchors)
    figures |= levels
    figures["iterations"] = counts
    if direct:
        weights, spent["direct"] = direct_weights(corner, folder, seed, nominal)
        measured = tap1_figures(weights)
        figures |= {f"direct_{key}": value for key, value in measured.items()}
        figures["step_error"] = float(np.max(np.abs(estimate - np.diff(weights))))
        print(f"summer: seed {seed:2d} every code measured: span {measured['span'] * 1e3:.3f} mV, steps "
              f"{measured['least_step'] * 1e3:.3f} to {measured['step'] * 1e3:.3f} mV; estimated steps off by "
              f"{figures['step_error'] * 1e3:.3f} mV at most, largest step by "
              f"{(figures['step'] - measured['step']) * 1e3:+.3f} mV", flush=True)
    print(f"summer: seed {seed:2d} tap-1 span {figures['span'] * 1e3:.2f} mV, steps {figures['least_step'] * 1e3:.3f} "
          f"to {figures['step'] * 1e3:.3f} mV, history spans "
          + " ".join(f"{figures[f'tap{tap}_span'] * 1e3:.2f}" for tap in HISTORY_TAPS) + " mV", flush=True)
    print(f"summer: seed {seed:2d} common mode {levels['cm_code0']:.4f} V at code 0, "
          + ", ".join(f"{levels[f'cm_shift_{name}'] * 1e3:+.2f} mV" for name in LEVEL_SETTINGS)
          + " at trained and full codes; bleeder offset "
          + ", ".join(f"{levels[f'bleed_offset_{name}'] * 1e3:+.2f}" for name in LEVEL_SETTINGS) + " mV", flush=True)
    return figures, spent


# Compression after a run of ones

def ones_level():
    """Open-circuit differential level of the transmitter after a long run of ones."""
    return tx.SWING_OPEN / 2 * tx.fir([1, 1, 1])[1]


def compression_deck(corner, name, codes, level, nodes):
    """Transmitter, channel and pads at DC on the front end and a merged summer without mismatch.

    Every decision sits at +1, and the transmitter's differential level follows the swept source vdiff from
    half a step below 0 to half a step above level. The first point starts from the nodes of a nominal
    operating point with the same codes, less its lines and transmitter sources.
    """
    vcm = tx.receiver_vcm(corner.vdd)
    step = level / COMPRESSION_POINTS
    summer, _, _ = merge.merged_summer(corner.netlist.read_text(), lane.enable_levels(codes), name="bench_summer",
                                       parallel=True)
    expressions = {port: "{vdd}" if level else "0" for port, level in line_levels(codes, 1).items()}
    elements = [summer, *circuit_lines("bench_summer"), *bench_lines(), *code_sources(expressions),
                f'.include "{lane.ROOT}/channel/channel.sp"',
                "vdiff diff 0 0",
                f"vtx_cm tx_cm 0 {vcm:.5f}",
                "etx_p tx_src_p tx_cm diff 0 0.5",
                "etx_n tx_src_n tx_cm diff 0 -0.5",
                "rtx_p tx_src_p ch_p 50",
                "rtx_n tx_src_n ch_n 50",
                "ctx_p ch_p 0 {200f*cscale}",
                "ctx_n ch_n 0 {200f*cscale}",
                "xchannel ch_p ch_n pad_p pad_n channel",
                "cpad_p pad_p 0 {200f*cscale}",
                "cpad_n pad_n 0 {200f*cscale}",
                *(f"cw_{net} {net} 0 {WIRE}" for net in ("ch_p", "ch_n", "pad_p", "pad_n")),
                *nodeset_lines({node: value for node, value in nodes.items()
                                if not LINE_NODE.fullmatch(node) and not node.startswith("tx_")})]
    # Sweep from just below 0, where the nominal nodes hold, since no figure reads the negative side
    control = [f"dc vdiff {-step / 2:.6f} {level + step / 2:.6f} {step:.6f}",
               "let y = v(y_p) - v(y_n)",
               f"wrdata {name}.txt y v(diff)"]
    return deck(corner, corner.folder, name, elements, control, netlist=True)


def compression_figures(folder, level):
    """Summer output after a run of ones with the trained codes, and the compression with taps at 0."""
    rows = COMPRESSION_POINTS + 2
    trained = read_sweep(folder / "ones_run.txt", ["y", "v(diff)"], rows)
    flat = read_sweep(folder / "compression.txt", ["y", "v(diff)"], rows)
    return {"ones_run": float(np.interp(level, trained["v(diff)"], trained["y"])),
            "compression_db": compression_db(flat["v(diff)"], flat["y"], level)}


def timed_run(path):
    """Run a deck alone and return the CPU seconds ngspice spent on it."""
    before = ngspice.cpu_seconds()[1]
    ngspice.run(path, quiet=True)
    return ngspice.cpu_seconds()[1] - before


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summer tap weights over mismatch seeds, and compression")
    parser.add_argument("--direct", action="store_true",
                        help="also measure the tap-1 weight at every code, and judge the steps so measured")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--anchors", type=int, nargs="+", default=list(ANCHORS),
                        help="tap-1 codes whose weights are measured, 0 and 63 among them")
    args = parser.parse_args(argv)
    anchors = tuple(args.anchors)
    corner = lane.Corner.from_environment()
    netlist_text = corner.netlist.read_text()
    print(f"summer: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}, seeds {args.seeds[0]} to "
          f"{args.seeds[-1]}, tap-1 codes {' '.join(map(str, anchors))}"
          f"{', tap-1 weight at every code' if args.direct else ''}", flush=True)
    devices = sink_devices(netlist_text)
    phases = {}

    # Find the nominal operating point of every setting and level, the starting guess of every seed
    merged = settings(anchors) + level_settings()
    whole = tuple(tap1_setting(code, "direct") for code in TAP1_CODES) if args.direct else ()

    def solve(setting, level, start):
        ngspice.run(nominal_deck(corner, setting, level, start), quiet=True)
        return nominal_nodes(corner.folder / f"nominal_{setting.name}_{level}.txt", netlist_text, setting.codes,
                             expand=())

    def nearest(setting, solved):
        return min(solved.values(), key=lambda item: code_distance(setting, item[0]))[1]

    # Solve the first level of code 0 and of the full codes from scratch, and every other first level from the
    # nearest setting solved, each merged unit from one of the same tap and state
    before = ngspice.cpu_seconds()[1]
    cold = [next(setting for setting in merged if setting.name == name) for name in (CODE0, "full")]
    order = cold + [setting for setting in merged + whole if setting not in cold]
    first_levels, second_levels, templates = {}, {}, {}
    for setting in order:
        start = None if setting in cold else warm_nodes(nearest(setting, first_levels), templates, netlist_text,
                                                          setting.codes)
        first_levels[setting.name] = (setting, solve(setting, LEVELS[0], start))
        templates |= unit_templates(first_levels[setting.name][1], netlist_text, setting.codes)

    # Solve each second level from the nearest second level solved, the first one from its own first level.
    # From its own first level, a flipped history tap or the full codes fell back to gmin stepping.
    pending = list(order)
    while pending:
        setting = min(pending, key=lambda item: min((code_distance(item, done) for done, _ in
                                                     second_levels.values()), default=0))
        start = (warm_nodes(nearest(setting, second_levels), templates, netlist_text, setting.codes)
                 if second_levels else first_levels[setting.name][1])
        second_levels[setting.name] = (setting, solve(setting, LEVELS[1], start))
        pending.remove(setting)
    nominal = {}
    for group, expand in ((merged, (1,)), (whole, LEVELS)):
        for setting in group:
            for level in LEVELS:
                path = corner.folder / f"nominal_{setting.name}_{level}.txt"
                nominal[setting.name, level] = nominal_nodes(path, netlist_text, setting.codes, expand)
    phases["nominal"] = ngspice.cpu_seconds()[1] - before
    print(f"summer: {len(nominal)} nominal operating points, {phases['nominal']:.1f} CPU seconds", flush=True)

    # Run the first seed alone to time its decks, then the rest two ngspice processes at a time
    before = ngspice.cpu_seconds()[1]
    first, cpu = run_seed(corner, args.seeds[0], nominal, devices, anchors, args.direct)
    print("summer: CPU seconds of the first seed: " + ", ".join(f"{name} {value:.2f}" for name, value in cpu.items())
          + f", {sum(cpu.values()):.2f} in all", flush=True)
    print("summer: Newton iterations of the first seed, decision +1 and -1: "
          + ", ".join(f"{name} {plus} {minus}" for name, (plus, minus) in first["iterations"].items()), flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rest = pool.map(lambda seed: run_seed(corner, seed, nominal, devices, anchors, args.direct)[0],
                        args.seeds[1:])
        results = {args.seeds[0]: first, **dict(zip(args.seeds[1:], rest))}
    phases["seeds"] = ngspice.cpu_seconds()[1] - before
    most = max(max(steps) for figures in results.values() for steps in figures["iterations"].values())
    print(f"summer: {len(results)} seeds, {phases['seeds']:.1f} CPU seconds, at most {most} Newton iterations "
          "in a deck", flush=True)

    # Run the compression decks without mismatch
    level = ones_level()
    phases["compression"] = timed_run(compression_deck(corner, "ones_run", TRAINED, level,
                                                       first_levels["trained"][1]))
    phases["compression"] += timed_run(compression_deck(corner, "compression", lane.Codes(), level,
                                                        first_levels[CODE0][1]))
    compression = compression_figures(corner.folder, level)
    print(f"summer: transmitter at {level * 1e3:.1f} mV open circuit after a run of ones; trained codes tap 1 "
          f"{TRAINED.tap1}, taps 2-5 {list(TRAINED.taps)}; {phases['compression']:.1f} CPU seconds", flush=True)

    # Pick the worst seed of every figure
    prefix = "direct_" if args.direct else ""
    rows = [("tap1_span_mv", f"{prefix}span", min), ("tap1_step_mv", f"{prefix}step", max)]
    rows += [(f"tap{tap}_span_mv", f"tap{tap}_span", min) for tap in HISTORY_TAPS]
    worst_found = {}
    for name, key, pick in rows:
        worst_found[name] = worst({seed: figures[key] for seed, figures in results.items()}, pick)
    cm_shift, cm_shift_seed = largest({seed: figures["cm_shift"] for seed, figures in results.items()})
    cm_least, cm_least_seed = worst({seed: figures["cm_least"] for seed, figures in results.items()}, min)
    bleed_offset, bleed_seed = largest({seed: figures["bleed_offset_full"] for seed, figures in results.items()})
    trained_offset, trained_seed = largest({seed: figures["bleed_offset_trained"] for seed, figures in results.items()})
    least_step, least_seed = worst({seed: figures[f"{prefix}least_step"] for seed, figures in results.items()}, min)
    mean_step = float(np.mean([figures[f"{prefix}mean_step"] for figures in results.values()]))
    for name, (value, seed) in worst_found.items():
        print(f"summer: {name} worst at seed {seed}", flush=True)
    print(f"summer: cm_shift_mv worst at seed {cm_shift_seed} ({cm_shift * 1e3:+.3f} mV), cm_least_v at seed "
          f"{cm_least_seed}, bleed_offset_mv at seed {bleed_seed} ({bleed_offset * 1e3:+.3f} mV); bleeder offset at "
          f"trained codes {trained_offset * 1e3:+.3f} mV at seed {trained_seed}", flush=True)
    print(f"summer: least tap-1 step {least_step * 1e3:.3f} mV at seed {least_seed}, mean step "
          f"{mean_step * 1e3:.3f} mV over {len(results)} seeds", flush=True)
    if args.direct:
        for seed, figures in results.items():
            print(f"summer: seed {seed} estimated steps off the measured ones by {figures['step_error'] * 1e3:.3f} mV "
                  f"at most, largest step by {(figures['step'] - figures['direct_step']) * 1e3:+.3f} mV", flush=True)

    total, simulators = ngspice.cpu_seconds()
    print(f"summer: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice ("
          + ", ".join(f"{name} {value:.0f}" for name, value in phases.items()) + ")", flush=True)
    for name, (value, _) in worst_found.items():
        print(f"{name} = {value * 1e3:.3f}")
    print(f"ones_run_mv = {compression['ones_run'] * 1e3:.3f}")
    print(f"cm_shift_mv = {abs(cm_shift) * 1e3:.3f}")
    print(f"cm_least_v = {cm_least:.4f}")
    print(f"bleed_offset_mv = {abs(bleed_offset) * 1e3:.3f}")
    print(f"compression_db = {compression['compression_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
