"""Trim DAC ladder start"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from coast import merge

ROOT = Path(__file__).resolve().parent.parent
CELL = "trim_dac"
BITS = 9
INPUTS = tuple(f"b{bit}" for bit in range(BITS))
PORTS = (*INPUTS, "tp", "tn", "vdd", "vss")
RAILS = {"0", "gnd", "vss", "vdd"}
VALUE = re.compile(r"\{([\d.]+)k\*rscale\}")


class LadderError(ValueError):
    pass


def code_bits(code, width=BITS):
    """Bits of a code, two's complement for a negative one, bit 0 first."""
    if not isinstance(code, (int, np.integer)) or not -(1 << (width - 1)) <= code < (1 << width):
        raise LadderError(f"code {code!r} does not fit {width} bits")
    return [(int(code) % (1 << width) >> bit) & 1 for bit in range(width)]


def trim_resistors(netlist_text, rscale):
    """Every resistor of the trim_dac cell as (node, node, ohms)."""
    cells = merge.subcircuits(netlist_text)
    if CELL not in cells:
        raise LadderError(f"the netlist holds no subcircuit {CELL}")
    resistors = []
    for line in cells[CELL][1]:
        words = line.split()
        if words[0][0].lower() != "r":
            continue
        match = VALUE.fullmatch(words[3]) if len(words) == 4 else None
        try:
            ohms = float(match[1]) * 1e3 * rscale if match else math.nan
        except ValueError:
            ohms = math.nan
        if not ohms > 0 or not math.isfinite(ohms):
            raise LadderError(f"trim_dac resistor value {' '.join(words[3:]) or 'missing'} of {words[0]} is not "
                              "in the expected form")
        resistors.append((words[1], words[2], ohms))
    if not resistors:
        raise LadderError(f"{CELL} holds no resistor")
    return resistors


def guessed_ladder(netlist_text, code, vdd, rscale):
    """Node voltages of a trim_dac at a code, its buffers taken as ideal rails, for a .nodeset only."""
    fixed = {"vdd": vdd, "vss": 0.0, "tsp": 0.0, "tsn": 0.0}
    for bit, value in enumerate(code_bits(code, BITS)):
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
    try:
        solved = dict(zip(nodes, np.linalg.solve(matrix, current)))
    except np.linalg.LinAlgError:
        raise LadderError(f"the {CELL} ladder leaves a node without a path to a driven node") from None
    return solved | {node: value for node, value in fixed.items() if node not in ("vdd", "vss")}


def within_rails(nodes, vdd, tolerance=1e-9):
    """The nodes, checked to lie between 0 and vdd, as every node of a resistor ladder between them must."""
    outside = {node: value for node, value in nodes.items()
               if not math.isfinite(value) or not -tolerance <= value <= vdd + tolerance}
    if outside:
        raise LadderError(f"ladder nodes outside 0 to {vdd:g} V: {outside}")
    return nodes


def fractions(netlist_text, code):
    """Every ladder node at a code as a fraction of vdd, which rscale does not change."""
    return within_rails(guessed_ladder(netlist_text, code, 1.0, 1.0), 1.0)


def deck_nodes(path, nets, node_values, inputs=False):
    """Ladder node values under the names a deck gives them, ports taken through the instance's nets.

    path is the instance as the deck names it (xdut.xtrim_de) and nets its port nets in the cell's order.
    Input bits are left out unless inputs is set, and so is every port on a rail.
    """
    if len(nets) != len(PORTS):
        raise LadderError(f"{path} gives {len(nets)} nets to the {len(PORTS)} ports of {CELL}")
    ports = dict(zip(PORTS, nets))
    named = {}
    for node, value in node_values.items():
        if node in ports:
            if (node in INPUTS and not inputs) or ports[node].lower() in RAILS:
                continue
            named[ports[node]] = value
        else:
            named[f"{path}.{node}"] = value
    return named


def input_fractions(code):
    return {name: float(value) for name, value in zip(INPUTS, code_bits(code, BITS))}


def named_fractions(netlist_text, path, nets, code, inputs=False):
    return deck_nodes(path, nets, fractions(netlist_text, code) | input_fractions(code), inputs)


def nodeset_lines(netlist_text, path, nets, code, vdd, inputs=False):
    """.nodeset lines of one trim_dac instance at a code, in volts at the given vdd."""
    named = named_fractions(netlist_text, path, nets, code, inputs)
    return [f".nodeset v({name})={vdd * value:.6g}" for name, value in named.items()]


def symbolic_nodeset_lines(netlist_text, path, nets, code, inputs=False):
    """.nodeset lines of one trim_dac instance at a code, each node written as vdd times its fraction."""
    named = named_fractions(netlist_text, path, nets, code, inputs)
    return [f".nodeset v({name})={{vdd*{value:.6f}}}" for name, value in named.items()]


def instance_nets(line):
    """Path and port nets of a trim_dac instance line of a deck."""
    words = line.split()
    if len(words) < 2 or words[0][0].lower() != "x" or words[-1] != CELL:
        raise LadderError(f"not a {CELL} instance: {line}")
    return words[0].lower(), words[1:-1]


def deck_fractions(netlist_text, lines, codes, prefix="", outer=None):
    """Every trim_dac node of a deck's lines as a fraction of vdd, the input bits included, by deck name.

    codes gives each trim_dac instance among the lines its code at the operating point, by instance name,
    or None for an instance left to start cold because a deck steps its code between analyses.
    Nets of the lines are named through outer when it holds them, and under prefix otherwise. An item of
    lines may hold several lines of text, and instances inside a subcircuit are left out.
    """
    outer = outer or {}
    found, used = {}, set()
    elements = top_lines("\n".join(lines))

    # Skip nets that a voltage source fixes, where a .nodeset could only fight the source
    sourced = {outer.get(net, f"{prefix}{net}") for line in elements if line[0].lower() == "v"
               for net in line.split()[1:3]}
    for line in elements:
        words = line.split()
        if words[0][0].lower() != "x" or words[-1] != CELL:
            continue
        name, nets = instance_nets(line)
        if name not in codes:
            raise LadderError(f"no code given for {name}")
        used.add(name)
        if codes[name] is None:
            continue
        nets = [net if net.lower() in RAILS else outer.get(net, f"{prefix}{net}") for net in nets]
        for node, value in named_fractions(netlist_text, prefix + name, nets, codes[name], inputs=True).items():
            if node in sourced:
                continue
            if node in found and abs(found[node] - value) > 1e-9:
                raise LadderError(f"{node} is set to {found[node]:.6f} and {value:.6f} of vdd")
            found[node] = value
    unused = set(codes) - used
    if unused:
        raise LadderError(f"no {CELL} instance named {', '.join(sorted(unused))}")
    return found


def deck_nodesets(netlist_text, lines, codes, vdd, prefix="", outer=None):
    """.nodeset lines in volts for every trim_dac instance of a deck's lines, each at its own code."""
    found = deck_fractions(netlist_text, lines, codes, prefix, outer)
    return [f".nodeset v({name})={vdd * value:.6g}" for name, value in found.items()]


def top_lines(deck_text):
    """Element lines of a deck outside its subcircuits."""
    lines, depth = [], 0
    for line in merge.logical_lines(deck_text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(line)
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="print the .nodeset lines of the trim_dac instances of a deck")
    parser.add_argument("deck", help="testbench that holds trim_dac instances")
    parser.add_argument("codes", nargs="+", help="instance=code for each trim_dac at the first operating point, or instance=cold")
    parser.add_argument("--netlist", default=str(ROOT / "circuits" / "trim_dac.sp"))
    options = parser.parse_args(arguments)
    codes = {}
    for item in options.codes:
        name, _, code = item.partition("=")
        if code == "cold":
            codes[name.lower()] = None
            continue
        try:
            codes[name.lower()] = int(code)
        except ValueError:
            raise LadderError(f"{item} is not instance=code") from None
    with open(options.netlist) as handle:
        netlist_text = handle.read()
    with open(options.deck) as handle:
        found = deck_fractions(netlist_text, [handle.read()], codes)
    print(f"* Start the trim DAC ladders at their first operating point, generated by python -m coast.trim_ladder "
          f"{options.deck} {' '.join(options.codes)}")
    for name, value in found.items():
        print(f".nodeset v({name})={{vdd*{value:.6f}}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
