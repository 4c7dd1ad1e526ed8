"""Summer bench"""

import argparse
import concurrent.futures
import dataclasses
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
DIRECT_STEP = 0.25
HISTORY_CODE = gen_slice.TAPN_UNITS
HISTORY_TAPS = gen_slice.HISTORY_TAPS
CODE_RESISTANCE = "1k"
COMPRESSION_POINTS = 20

# Codes that training on the model reaches at tt_25c, held fixed so that every corner sees the same taps
TRAINED = lane.Codes(tap1=16, taps=(7, 5, 2, 0), level=0)

WIRE = "{0.15f*wscale*cscale}"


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


def decision_split(output, decision, code, codes):
    """Outputs at decision +1 and -1, each ordered by code, from a sweep of code inside decision."""
    output, decision, code = (np.asarray(column, dtype=float) for column in (output, decision, code))
    count = len(codes)
    if not output.shape == decision.shape == code.shape == (2 * count,):
        raise SummerError(f"{len(output)} sweep points, {2 * count} expected")
    rows = {}
    for level, sign in ((0, -1), (1, 1)):
        picked = np.flatnonzero(np.abs(decision - level) < 0.25)
        picked = picked[np.argsort(code[picked], kind="stable")]
        if len(picked) != count or not np.allclose(code[picked], codes, atol=1e-6):
            raise SummerError(f"the sweep does not hold codes {codes[0]} to {codes[-1]} at decision {sign:+d}")
        rows[sign] = output[picked]
    return rows[1], rows[-1]


def tap1_figures(weights):
    """Span, largest, least and mean step of the tap-1 weights at codes 0 to 63."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(TAP1_CODES),) or not np.all(np.isfinite(weights)):
        raise SummerError(f"tap-1 weights must be {len(TAP1_CODES)} finite values")
    steps = np.diff(weights)
    return {"span": float(weights[-1] - weights[0]), "step": float(np.max(np.abs(steps))),
            "least_step": float(np.min(steps)), "mean_step": float(np.mean(steps))}


def decision_weights(output, decision, tap, taps):
    """Weight of each tap from a sweep of the decision (0 for +1, 1 for -1) inside the tap that is driven."""
    output, decision, tap = (np.asarray(column, dtype=float) for column in (output, decision, tap))
    if not output.shape == decision.shape == tap.shape:
        raise SummerError("the decision sweep columns differ in length")
    weights = {}
    for number in taps:
        found = {}
        for level, sign in ((0, 1), (1, -1)):
            picked = (np.abs(tap - number) < 0.25) & (np.abs(decision - level) < 0.25)
            if picked.sum() != 1:
                raise SummerError(f"tap {number} at decision {sign:+d}: {picked.sum()} points")
            found[sign] = output[picked][0]
        weights[number] = float(tap_weight(found[1], found[-1]))
    return weights


def unit_currents(columns, devices):
    """Mean current of each unit over the points of a sweep, from the signed currents of its devices."""
    currents = {}
    for unit, parts in devices.items():
        total = sum(sign * np.asarray(columns[name], dtype=float) for name, sign in parts)
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise SummerError(f"tap-1 unit {unit} carries no current or a NaN")
        currents[unit] = float(np.mean(total))
    return currents


def estimated_steps(anchors, weights, currents):
    """Tap-1 step of every unit from the weights at the anchor codes and each unit's own current.

    The weight change across an interval of anchors is shared among its units in proportion to their
    currents, each scaled by the transfer (weight per current) interpolated linearly between the middles of
    the intervals. The transfer falls by half over the codes of a strong seed because the output compresses,
    so a single transfer for all codes would misplace its largest step by about 1 mV.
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


# Decks

@dataclasses.dataclass(frozen=True)
class Setting:
    """Codes held for one operating point of the summer, and the taps whose decisions are swept from it."""
    name: str
    codes: lane.Codes
    taps: tuple


# Every history tap sits at 15 units. A tap with both decision lines high would bridge the outputs through its
# switches in triode and halve the other weights, so each holds a decision of its own.
HELD_DECISIONS = {1: 1, 2: 1, 3: 1, 4: -1, 5: -1}
SETTINGS = tuple([Setting(f"code{code}", lane.Codes(tap1=code, taps=(HISTORY_CODE,) * 4),
                          (1, *HISTORY_TAPS) if code == 0 else (1,)) for code in ANCHORS]
                 + [Setting("minus", lane.Codes(taps=(-HISTORY_CODE,) * 4), HISTORY_TAPS)])


def static_expressions(codes):
    """Enable and sign lines of the summer for the codes."""
    levels = lane.enable_levels(codes)
    levels |= {f"s{tap}": int(code < 0) for tap, code in zip(HISTORY_TAPS, codes.taps)}
    return {port: "{vdd}" if level else "0" for port, level in levels.items()}


def decision_expressions():
    """Decision lines: the tap picked by v(sweep_tap) at +1 for v(sweep_decision) = 0 and -1 for 1.

    Every other tap holds its own decision, chosen so that the history taps cancel in pairs.
    """
    expressions = {}
    for tap, held in HELD_DECISIONS.items():
        picked = f"(1-u(abs(v(sweep_tap)-{tap})-0.5))"
        expressions[f"d{tap}p"] = f"{{vdd}}*({picked}*(1-v(sweep_decision))+(1-{picked})*{int(held > 0)})"
        expressions[f"d{tap}n"] = f"{{vdd}}*({picked}*v(sweep_decision)+(1-{picked})*{int(held < 0)})"
    return expressions


def ramp_expressions():
    """Tap-1 enables that follow v(sweep_code), unit k rising from 0 to vdd as the code goes from k to k+1."""
    return {f"t1_{unit}": f"{{vdd}}*min(max(v(sweep_code)-{unit},0),1)" for unit in range(gen_slice.TAP1_UNITS)}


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


def setting_elements(corner, setting, first_tap):
    """Bench, transmitter and lines of a setting, the decision sources at the sweep's first point."""
    expressions = static_expressions(setting.codes) | decision_expressions()
    return [*bench_lines(), *transmitter_at_rest(corner.vdd), *code_sources(expressions),
            "vdecision sweep_decision 0 0", f"vtap sweep_tap 0 {first_tap}", "vcode sweep_code 0 0"]


# Nominal operating points

def nominal_deck(corner, setting):
    """Operating point without mismatch at the first point of the setting's sweep, units merged."""
    netlist_text = corner.netlist.read_text()
    summer, _, _ = merge.merged_summer(netlist_text, lane.enable_levels(setting.codes), name="bench_summer")
    elements = [summer, *circuit_lines("bench_summer"), *setting_elements(corner, setting, setting.taps[0])]
    return deck(corner, corner.folder, f"nominal_{setting.name}", elements,
                ["op", f"print all > nominal_{setting.name}.txt"], netlist=True)


def nominal_nodes(path, netlist_text, codes):
    """Node voltages of a nominal operating point, each merged unit's nodes given to every unit it stands for."""
    _, groups = merge.unit_groups(merge.subcircuits(netlist_text), lane.enable_levels(codes))
    members = {f"xsum.{merge.merged_name(group)}.".lower(): [f"xsum.{name}.".lower() for name, _ in group]
               for _, group in groups}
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


def interval_units(setting):
    """Tap-1 units whose currents a setting reads: those turned on since the anchor below."""
    code = setting.codes.tap1
    if code == 0 or setting.name != f"code{code}":
        return ()
    return tuple(range(ANCHORS[ANCHORS.index(code) - 1], code))


def sweep_points(setting):
    """(tap, decision level) of every operating point of a setting, decision level 0 for +1 and 1 for -1."""
    return [(tap, level) for tap in setting.taps for level in (0, 1)]


def seed_deck(corner, folder, setting, seed, nodes, devices):
    """One mismatch sample at a setting, one operating point for each decision of each of its taps.

    Each point is an operating point from the nominal nodesets. A DC sweep from point to point would keep the
    last solution, but Newton then stalls on every decision flip and falls back to gmin stepping, about 400
    iterations a flip against 6 to 11 from the nodesets.
    """
    flat = mismatch.flatten(corner.netlist.read_text(), circuit_lines(), seed)
    elements = [*flat, *setting_elements(corner, setting, setting.taps[0]), *nodeset_lines(nodes)]
    currents = [name for unit in interval_units(setting) for name, _ in devices[unit]]
    control, names = [], []
    for index, (tap, level) in enumerate(sweep_points(setting)):
        control += [f"alter vtap dc={tap}", f"alter vdecision dc={level}", "op",
                    f"let y_{index} = v(y_p) - v(y_n)",
                    *(f"let i_{index}_{number} = {name}" for number, name in enumerate(currents))]
        printed = [f"y_{index}", *(f"i_{index}_{number}" for number in range(len(currents)))]
        control += [f"print {name}" for name in printed]
        names += printed
    return deck(corner, folder, setting.name, elements, control), currents, names


def point_columns(setting, values, currents):
    """Columns of a setting's points, as a sweep file would hold them, from the printed values."""
    points = sweep_points(setting)
    columns = {"y": np.array([values[f"y_{index}"] for index in range(len(points))]),
               "v(sweep_tap)": np.array([tap for tap, _ in points], dtype=float),
               "v(sweep_decision)": np.array([level for _, level in points], dtype=float)}
    for number, name in enumerate(currents):
        columns[name] = np.array([values[f"i_{index}_{number}"] for index in range(len(points))])
    return columns


def direct_deck(corner, folder, seed, decision, nodes):
    """One mismatch sample with tap 1 swept from code 63 down to 0, each unit's enable ramped in small steps."""
    setting = SETTINGS[ANCHORS.index(TAP1_CODES[-1])]
    expressions = static_expressions(setting.codes) | decision_expressions() | ramp_expressions()
    flat = mismatch.flatten(corner.netlist.read_text(), circuit_lines(), seed)
    elements = [*flat, *bench_lines(), *transmitter_at_rest(corner.vdd), *code_sources(expressions),
                f"vdecision sweep_decision 0 {int(decision < 0)}", "vtap sweep_tap 0 1",
                f"vcode sweep_code 0 {TAP1_CODES[-1]}", *nodeset_lines(nodes)]
    name = f"direct_{'plus' if decision > 0 else 'minus'}"
    control = [f"dc vcode {TAP1_CODES[-1]} 0 {-DIRECT_STEP}",
               "let y = v(y_p) - v(y_n)",
               f"wrdata {name}.txt y v(sweep_code)"]
    return deck(corner, folder, name, elements, control)


def direct_weights(folder):
    """Tap-1 weight at every code from the two direct sweeps, read where the code is whole."""
    rows = round(TAP1_CODES[-1] / DIRECT_STEP) + 1
    outputs = []
    for name in ("direct_plus", "direct_minus"):
        found = read_sweep(folder / f"{name}.txt", ["y", "v(sweep_code)"], rows)
        whole = np.abs(found["v(sweep_code)"] - np.round(found["v(sweep_code)"])) < 1e-6
        code, output = found["v(sweep_code)"][whole], found["y"][whole]
        order = np.argsort(code)
        if not np.allclose(code[order], TAP1_CODES, atol=1e-6):
            raise SummerError(f"{name}: the sweep does not hold every code from 0 to {TAP1_CODES[-1]}")
        outputs.append(output[order])
    return tap_weight(*outputs)


def seed_figures(found, devices):
    """Tap-1 figures and history spans of one seed from the sweeps of its settings."""
    weights, currents, plus, minus = {}, {}, {}, {}
    for setting in SETTINGS:
        columns = found[setting.name]
        measured = decision_weights(columns["y"], columns["v(sweep_decision)"], columns["v(sweep_tap)"],
                                    setting.taps)
        if setting.name == "minus":
            minus = measured
        else:
            weights[setting.codes.tap1] = measured[1]
            plus |= {tap: weight for tap, weight in measured.items() if tap != 1}
        currents |= unit_currents(columns, {unit: devices[unit] for unit in interval_units(setting)})
    steps = estimated_steps(ANCHORS, weights, currents)
    figures = tap1_figures(weights[0] + np.concatenate([[0.0], np.cumsum(steps)]))
    figures |= {f"tap{tap}_span": plus[tap] - minus[tap] for tap in HISTORY_TAPS}
    return figures, steps


def run_seed(corner, seed, nominal, devices, direct=False):
    """Every setting of one seed, and with direct the two full tap-1 sweeps. Returns figures and CPU per deck."""
    folder = corner.folder / f"seed_{seed:02d}"
    folder.mkdir(exist_ok=True)
    found, spent = {}, {}
    for setting in SETTINGS:
        path, currents, names = seed_deck(corner, folder, setting, seed, nominal[setting.name], devices)
        before = ngspice.cpu_seconds()[1]
        log = ngspice.run(path, quiet=True)
        spent[setting.name] = ngspice.cpu_seconds()[1] - before
        try:
            values = blocks.printed(log, names)
        except blocks.BlockError as error:
            raise SummerError(f"{path}: {error}") from None
        found[setting.name] = point_columns(setting, values, currents)
    figures, steps = seed_figures(found, devices)
    if direct:
        for decision in (1, -1):
            path = direct_deck(corner, folder, seed, decision, nominal[f"code{TAP1_CODES[-1]}"])
            before = ngspice.cpu_seconds()[1]
            ngspice.run(path, quiet=True)
            spent[path.stem] = ngspice.cpu_seconds()[1] - before
        swept_weights = direct_weights(folder)
        swept = tap1_figures(swept_weights)
        figures |= {f"direct_{key}": value for key, value in swept.items()}
        figures["step_error"] = float(np.max(np.abs(steps - np.diff(swept_weights))))
        print(f"summer: seed {seed:2d} direct sweep span {swept['span'] * 1e3:.2f} mV, steps "
              f"{swept['least_step'] * 1e3:.3f} to {swept['step'] * 1e3:.3f} mV; estimated largest step "
              f"{figures['step'] * 1e3:.3f} mV, {(figures['step'] - swept['step']) * 1e3:+.3f} mV off", flush=True)
    print(f"summer: seed {seed:2d} tap-1 span {figures['span'] * 1e3:.2f} mV, steps {figures['least_step'] * 1e3:.3f} "
          f"to {figures['step'] * 1e3:.3f} mV, history spans "
          + " ".join(f"{figures[f'tap{tap}_span'] * 1e3:.2f}" for tap in HISTORY_TAPS) + " mV", flush=True)
    return figures, spent


# Compression after a run of ones

def ones_level():
    """Open-circuit differential level of the transmitter after a long run of ones."""
    return tx.SWING_OPEN / 2 * tx.fir([1, 1, 1])[1]


def compression_deck(corner, name, codes, level):
    """Transmitter, channel and pads at DC on the front end and a merged summer without mismatch.

    Every decision sits at +1, and the transmitter's differential level follows the swept source vdiff.
    """
    vcm = tx.receiver_vcm(corner.vdd)
    step = level / COMPRESSION_POINTS
    summer, _, _ = merge.merged_summer(corner.netlist.read_text(), lane.enable_levels(codes), name="bench_summer")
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
                *(f"cw_{net} {net} 0 {WIRE}" for net in ("ch_p", "ch_n", "pad_p", "pad_n"))]
    control = [f"dc vdiff {-level - step / 2:.6f} {level + step / 2:.6f} {step:.6f}",
               "let y = v(y_p) - v(y_n)",
               f"wrdata {name}.txt y v(diff)"]
    return deck(corner, corner.folder, name, elements, control, netlist=True)


def compression_figures(folder, level):
    """Summer output after a run of ones with the trained codes, and the compression with taps at 0."""
    rows = 2 * COMPRESSION_POINTS + 2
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
                        help="also sweep tap 1 over every code, and report the tap-1 steps of that sweep")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    args = parser.parse_args(argv)
    corner = lane.Corner.from_environment()
    netlist_text = corner.netlist.read_text()
    print(f"summer: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}, seeds {args.seeds[0]} to "
          f"{args.seeds[-1]}{', direct tap-1 sweep' if args.direct else ''}", flush=True)
    devices = sink_devices(netlist_text)

    # Find the nominal operating point of every setting, the starting guess of every seed
    nominal, spent = {}, 0.0
    for setting in SETTINGS:
        spent += timed_run(nominal_deck(corner, setting))
        nominal[setting.name] = nominal_nodes(corner.folder / f"nominal_{setting.name}.txt", netlist_text,
                                              setting.codes)
    print(f"summer: nominal operating points of {len(SETTINGS)} settings, {spent:.1f} CPU seconds", flush=True)

    # Run the first seed alone to time its decks, then the rest two ngspice processes at a time
    first, cpu = run_seed(corner, args.seeds[0], nominal, devices, args.direct)
    print("summer: CPU seconds of the first seed: " + ", ".join(f"{name} {value:.2f}" for name, value in cpu.items())
          + f", {sum(cpu.values()):.2f} in all", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rest = pool.map(lambda seed: run_seed(corner, seed, nominal, devices, args.direct)[0], args.seeds[1:])
        results = {args.seeds[0]: first, **dict(zip(args.seeds[1:], rest))}

    # Run the compression decks without mismatch
    level = ones_level()
    spent = timed_run(compression_deck(corner, "ones_run", TRAINED, level))
    spent += timed_run(compression_deck(corner, "compression", lane.Codes(), level))
    compression = compression_figures(corner.folder, level)
    print(f"summer: transmitter at {level * 1e3:.1f} mV open circuit after a run of ones; trained codes tap 1 "
          f"{TRAINED.tap1}, taps 2-5 {list(TRAINED.taps)}; {spent:.1f} CPU seconds", flush=True)

    # Pick the worst seed of every figure
    prefix = "direct_" if args.direct else ""
    rows = [("tap1_span_mv", f"{prefix}span", min), ("tap1_step_mv", f"{prefix}step", max)]
    rows += [(f"tap{tap}_span_mv", f"tap{tap}_span", min) for tap in HISTORY_TAPS]
    worst_found = {}
    for name, key, pick in rows:
        worst_found[name] = worst({seed: figures[key] for seed, figures in results.items()}, pick)
    least_step, least_seed = worst({seed: figures[f"{prefix}least_step"] for seed, figures in results.items()}, min)
    mean_step = float(np.mean([figures[f"{prefix}mean_step"] for figures in results.values()]))
    for name, (value, seed) in worst_found.items():
        print(f"summer: {name} worst at seed {seed}", flush=True)
    print(f"summer: least tap-1 step {least_step * 1e3:.3f} mV at seed {least_seed}, mean step "
          f"{mean_step * 1e3:.3f} mV over {len(results)} seeds", flush=True)
    if args.direct:
        for seed, figures in results.items():
            print(f"summer: seed {seed} estimated steps off the direct sweep by {figures['step_error'] * 1e3:.3f} mV "
                  f"at most, largest step by {(figures['step'] - figures['direct_step']) * 1e3:+.3f} mV", flush=True)

    total, simulators = ngspice.cpu_seconds()
    print(f"summer: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice", flush=True)
    for name, (value, _) in worst_found.items():
        print(f"{name} = {value * 1e3:.3f}")
    print(f"ones_run_mv = {compression['ones_run'] * 1e3:.3f}")
    print(f"compression_db = {compression['compression_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
