"""Merged tap units for static codes."""

import re

UNIT = "tap_dac"
SUMMER = "rx_summer"
ENABLE = 3
M_PARAMETER = re.compile(r"\bm\s*=", re.I)


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist: name to (ports, body lines)."""
    found, name, ports, body = {}, None, None, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} is not closed")
    return found


def scaled_unit(ports, body, count, name):
    """The unit with every element multiplied by count, so that one instance stands for count units."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        kind = line[0].lower()
        if kind not in "nrc":
            raise NetlistError(f"{UNIT} holds an element that cannot be scaled: {line}")
        if M_PARAMETER.search(line):
            raise NetlistError(f"{UNIT} already carries a multiplier: {line}")
        lines.append(f"{line} m={count}")
    lines.append(f".ends {name}")
    return lines


def unit_groups(cells, enable_levels):
    """Units of the summer grouped by every node but the enable, and by the enable's level.

    Returns the summer lines that are not units and, for each group, its level and its (instance, nodes) members.
    """
    for cell in (UNIT, SUMMER):
        if cell not in cells:
            raise NetlistError(f"the netlist holds no subcircuit {cell}")
    unit_ports = cells[UNIT][0]
    groups, kept = {}, []
    for line in cells[SUMMER][1]:
        words = line.split()
        if words[0][0].lower() == "x" and words[-1] == UNIT:
            nodes = words[1:-1]
            if len(nodes) != len(unit_ports):
                raise NetlistError(f"unit instance with {len(nodes)} nodes for {len(unit_ports)} ports: {line}")
            enable = nodes[ENABLE]
            if enable not in enable_levels:
                raise NetlistError(f"no level given for the enable {enable}")
            key = (tuple(nodes[:ENABLE] + nodes[ENABLE + 1:]), int(enable_levels[enable]))
            groups.setdefault(key, []).append((words[0], nodes))
        else:
            kept.append(line)
    return kept, [(level, members) for (_, level), members in groups.items()]


def merged_name(members):
    """Instance name of the merged unit that stands for a group."""
    return f"{members[0][0]}_x{len(members)}"


def folded(lines):
    """Element lines with each set of identical transistors on the same nodes folded into its first, with m=."""
    counts, order = {}, []
    for line in lines:
        words = line.split()
        key = tuple(words[1:]) if words[0][0].lower() == "n" and not M_PARAMETER.search(line) else line
        if key not in counts:
            order.append((key, line))
        counts[key] = counts.get(key, 0) + 1
    return [line if counts[key] == 1 else f"{line} m={counts[key]}" for key, line in order]


def merged_summer(netlist_text, enable_levels, name="lane_summer", levels=(0, 1), parallel=False):
    """The summer with its tap units merged into one instance for each tap tail and enable level.

    enable_levels maps each enable port of the summer to 0 or 1. Units on the same tail whose enables sit at
    the same level carry equal currents, so without mismatch the merged summer is exact. Groups at an enable
    level outside levels keep their own instances. With parallel, identical transistors of the summer on the same
    nodes (the main pair's instances, the bleeder reference) fold into one each, which is exact without mismatch
    too.
    """
    cells = subcircuits(netlist_text)
    kept, groups = unit_groups(cells, enable_levels)
    if parallel:
        kept = folded(kept)
    unit_ports, unit_body = cells[UNIT]
    ports = cells[SUMMER][0]

    lines, units = [], {}
    for level, members in groups:
        if level not in levels:
            lines += [f"{instance} {' '.join(nodes)} {UNIT}" for instance, nodes in members]
            continue
        count = len(members)
        units.setdefault(count, scaled_unit(unit_ports, unit_body, count, f"{UNIT}_m{count}"))
        lines.append(f"{merged_name(members)} {' '.join(members[0][1])} {UNIT}_m{count}")

    text = [line for count in sorted(units) for line in units[count]]
    text += [f".subckt {name} {' '.join(ports)}", *kept, *lines, f".ends {name}"]
    return "\n".join(text) + "\n", sum(len(members) for _, members in groups), len(groups)
