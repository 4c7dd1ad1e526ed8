"""Seeded threshold mismatch"""

import functools
import math
import re
import zlib

import numpy as np

from coast import merge

SIGMA = 15e-3
GLOBAL_NODES = {"0", "gnd"}
DRAW = re.compile(r"\bdelvtrand\s*=", re.I)
PARALLEL = re.compile(r"(?:^|\s)m\s*=\s*(\S*)", re.I)


class MismatchError(ValueError):
    pass


@functools.cache
def draw(seed, path):
    """Threshold draw of one device, fixed by the seed and the device's path alone."""
    if not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed {seed!r} is not a whole number")
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return float(generator.normal(0.0, SIGMA))


def parallel_count(line):
    """Number of parallel devices that a device line's m gives, 1 without one."""
    found = PARALLEL.findall(" ".join(line.split()[5:]))
    if not found:
        return 1
    if len(found) > 1:
        raise MismatchError(f"{line.split()[0]} gives m {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) < 1:
        raise MismatchError(f"{line.split()[0]} has m={found[0]}, not a whole number of devices")
    return int(found[0])


def flatten(netlist_text, lines, seed):
    """The instance lines with every subcircuit expanded, each transistor carrying its own delvtrand draw.

    Devices and inner nodes are named as ngspice names them (n.xsum.x1_0.nsink, xsum.x1_0.sink), so a
    device keeps its draw in every bench that holds it under the same instance path. A line with m parallel
    devices draws sigma/sqrt(m), because their currents add.
    """
    cells = merge.subcircuits(netlist_text)
    flat = []

    def expand(line, path, nodes):
        words = line.split()
        kind = words[0][0].lower()
        name = f"{words[0][0]}.{path}{words[0]}" if path else words[0]
        if kind == "x":
            cell = words[-1]
            if cell not in cells:
                raise MismatchError(f"no subcircuit {cell} for {words[0]}")
            ports, body = cells[cell]
            outer = [nodes(node) for node in words[1:-1]]
            if len(outer) != len(ports):
                raise MismatchError(f"{words[0]} gives {len(outer)} nodes to the {len(ports)} ports of {cell}")
            inner_path = f"{path}{words[0]}."
            mapping = dict(zip(ports, outer))

            def inner(node, mapping=mapping, inner_path=inner_path):
                if node in mapping:
                    return mapping[node]
                if node.lower() in GLOBAL_NODES:
                    return node
                return f"{inner_path}{node}"

            for child in body:
                expand(child, inner_path, inner)
        elif kind == "n":
            if DRAW.search(line):
                raise MismatchError(f"{words[0]} already carries a delvtrand")
            value = draw(seed, name) / math.sqrt(parallel_count(line))
            flat.append(" ".join([name, *(nodes(node) for node in words[1:5]), *words[5:], f"delvtrand={value:.6e}"]))
        elif kind in "rc":
            flat.append(" ".join([name, nodes(words[1]), nodes(words[2]), *words[3:]]))
        elif path:
            raise MismatchError(f"a subcircuit holds an element that is not N, R, C or X: {line}")
        else:
            flat.append(line)

    for line in merge.logical_lines("\n".join(lines)):
        expand(line, "", lambda node: node)
    return flat
