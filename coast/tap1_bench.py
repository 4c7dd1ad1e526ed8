"""Tap-1 bench"""

import dataclasses
import math
import re
import sys

from coast import gen_slice, lane, merge, ngspice

DECK = lane.ROOT / "benches" / "tap1_tb.sp"
# The summer whose ports the deck's other summer is read against when its codes are stated
SUMMER_NETLIST = lane.ROOT / "circuits" / "rx_summer.sp"
MERGED = "tap1_summer"
FOLDED = "_folded"
DRIVER = "code_driver"
LOW_INPUTS = {"vdd", "vddb"}
HIGH_INPUTS = {"0", "gnd"}
DECISIONS = tuple(f"{side}_{code}" for code in ("p255", "m256") for side in ("plus", "minus"))
PARTS = ("margin_ps", "slicer_ps", "latch_ps", "settle_ps", "step_mv")
FAILED_MEASURE = re.compile(r"^\s*(error: measure\b|\.?meas(ure)?\s+tran\s+\S+.*failed!)", re.I | re.M)
BOUND = re.compile(r"^tap1: threshold search .* ran into its (lower|upper) bound", re.M)


class Tap1Error(ValueError):
    pass


# Deck

def instances(deck_lines):
    """Top-level instance lines of a deck as (first, last physical line, words), continuations joined."""
    found, depth, index = [], 0, 1
    while index < len(deck_lines):
        line = deck_lines[index].strip()
        keyword = line.split()[0].lower() if line else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        last = index
        if keyword.startswith("x") and depth == 0:
            words = line.split()
            while last + 1 < len(deck_lines) and deck_lines[last + 1].lstrip().startswith("+"):
                last += 1
                words += deck_lines[last].lstrip()[1:].split()
            found.append((index, last, words))
        index = last + 1
    return found


def static_levels(found):
    """Logic level of every net driven by a code driver from a rail."""
    levels = {}
    for _, _, words in found:
        if words[-1] != DRIVER or len(words) != 6:
            continue
        source, net = words[1].lower(), words[2]
        if source in HIGH_INPUTS:
            levels[net] = 1
        elif source in LOW_INPUTS:
            levels[net] = 0
    return levels


@dataclasses.dataclass(frozen=True)
class BenchCodes:
    """Static codes of the summer that the latch under test feeds: tap 1 in units, taps 2 to 5 signed, and the
    decision (+1 or -1) held on each of taps 2 to 5."""
    tap1: int
    taps: tuple
    decisions: tuple

    def text(self):
        taps = [str(code).replace("-", "\u2212") for code in self.taps]
        decisions = [f"{decision:+d}".replace("-", "\u2212") for decision in self.decisions]
        return (f"tap 1 at {self.tap1}, taps 2 to 5 at {', '.join(taps[:-1])} and {taps[-1]}, "
                f"on decisions {', '.join(decisions)}")


def other_summer(found, cells):
    """The deck's one instance of rx_summer, as from instances(), and the ports of rx_summer in the cells."""
    summers = [item for item in found if item[2][-1] == merge.SUMMER]
    if len(summers) != 1:
        raise Tap1Error(f"the tap-1 deck holds {len(summers)} instances of {merge.SUMMER}, one expected")
    words = summers[0][2]
    if merge.SUMMER not in cells:
        raise Tap1Error(f"the cells hold no subcircuit {merge.SUMMER}")
    ports = cells[merge.SUMMER][0]
    if len(words) - 2 != len(ports):
        raise Tap1Error(f"{words[0]} gives {len(words) - 2} nets to the {len(ports)} ports of {merge.SUMMER}")
    return summers[0], ports


def bench_codes(deck_text, netlist_text):
    """The codes at which the deck measures the tap-1 loop, read from the static lines of its other summer."""
    found = instances(deck_text.splitlines())
    (_, _, words), ports = other_summer(found, merge.subcircuits(netlist_text))
    levels = static_levels(found)
    nets = dict(zip(ports, words[1:-1]))

    def level(port):
        if nets[port] not in levels:
            raise Tap1Error(f"{words[0]} port {port} is on {nets[port]}, which no static code line drives")
        return levels[nets[port]]

    if nets["d1p"] in levels or nets["d1n"] in levels:
        raise Tap1Error(f"{words[0]} holds tap 1's decision static, so the deck has no tap-1 loop")
    tap1 = sum(level(f"t1_{unit}") for unit in range(gen_slice.TAP1_UNITS))
    taps, decisions = [], []
    for tap in gen_slice.HISTORY_TAPS:
        units = sum(level(f"t{tap}_{unit}") for unit in range(gen_slice.TAPN_UNITS))
        taps.append(-units if level(f"s{tap}") else units)
        pair = (level(f"d{tap}p"), level(f"d{tap}n"))
        if pair not in ((1, 0), (0, 1)):
            raise Tap1Error(f"{words[0]} holds decision {tap} at {pair}, not a differential level")
        decisions.append(1 if pair == (1, 0) else -1)
    return BenchCodes(tap1, tuple(taps), tuple(decisions))


def deck_codes():
    """The codes of the bench's own deck, which the documents state beside its figures."""
    return bench_codes(DECK.read_text(), SUMMER_NETLIST.read_text())


def merged_deck(deck_text, netlist_text, corner):
    """The tap-1 deck on the corner's header and cells, the other summer's static tap units merged and the
    identical parallel transistors of every block folded.

    Returns the deck's text, the number of tap units and the number of instances that stand for them.
    """
    deck_lines = deck_text.splitlines()
    if len(deck_lines) < 2 or deck_lines[-1].strip().lower() != ".end":
        raise Tap1Error("the tap-1 deck holds no title or does not end in .end")
    found = instances(deck_lines)
    cells = merge.subcircuits(netlist_text)
    (first, last, words), ports = other_summer(found, cells)

    # Map the summer's enable ports to the levels of the static lines they sit on
    levels = static_levels(found)
    enables = {port: levels[net] for port, net in zip(ports, words[1:-1]) if net in levels}
    try:
        summer, units, groups = merge.merged_summer(netlist_text, enables, name=MERGED, parallel=True)
    except merge.NetlistError as error:
        raise Tap1Error(f"{words[0]}: {error}") from None

    # Fold the identical parallel devices of the other blocks too, which is exact without mismatch as well
    renamed, folded = {first: (last, words[:-1] + [MERGED])}, []
    for start, end, line in found:
        cell = line[-1]
        if start in renamed or cell not in cells:
            continue
        body = merge.folded(cells[cell][1])
        if len(body) < len(cells[cell][1]):
            name = f"{cell}{FOLDED}"
            if name not in {item[0] for item in folded}:
                folded.append((name, [f".subckt {name} {' '.join(cells[cell][0])}", *body, f".ends {name}"]))
            renamed[start] = (end, line[:-1] + [name])

    body, index = [], 1
    while index < len(deck_lines):
        if index in renamed:
            end, line = renamed[index]
            body.append(" ".join(line))
            index = end + 1
        else:
            body.append(deck_lines[index])
            index += 1
    text = [f"{deck_lines[0].strip()} at {corner.name}",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            summer.rstrip("\n"),
            *(line for _, lines in folded for line in lines),
            *body]
    return "\n".join(text) + "\n", units, groups


# Measurements

def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise Tap1Error(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise Tap1Error(f"{name} is {value}")
    return value


def printed(log_text, name):
    """The one value that a log prints as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise Tap1Error(f"the log prints {name} {len(found)} times")
    return number(found[0], name)


def figures(log_text):
    """Margin and its parts for each of the four decisions, and the least margin, from a tap-1 log."""
    failed = FAILED_MEASURE.findall(log_text)
    if failed:
        raise Tap1Error(f"{len(failed)} measures failed")
    bound = BOUND.search(log_text)
    if bound:
        raise Tap1Error(bound[0].split(": ", 1)[1])
    decisions = {name: {part: printed(log_text, f"{part}_{name}") for part in PARTS} for name in DECISIONS}
    margin = printed(log_text, "margin_ps")
    least = min(decision["margin_ps"] for decision in decisions.values())
    if abs(margin - least) > 1e-3:
        raise Tap1Error(f"the deck prints a margin of {margin} ps, its decisions a least of {least} ps")
    return decisions, least


def main():
    corner = lane.Corner.from_environment()
    print(f"tap1: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}", flush=True)

    # Build the deck with the other summer merged
    text, units, groups = merged_deck(DECK.read_text(), corner.netlist.read_text(), corner)
    path = corner.folder / "tap1.sp"
    path.write_text(text)
    print(f"tap1: {units} tap units of the other summer merged into {groups} instances", flush=True)

    # Run the settling search and read its four decisions
    log = ngspice.run(path, quiet=True)
    try:
        decisions, margin = figures(log)
    except Tap1Error as error:
        raise SystemExit(f"tap1: {path.with_suffix('.log')}: {error}") from None
    for name, parts in decisions.items():
        print(f"tap1: {name:11s} margin {parts['margin_ps']:6.2f} ps, slicer {parts['slicer_ps']:6.2f} ps, "
              f"latch {parts['latch_ps']:5.2f} ps, settling {parts['settle_ps']:6.2f} ps, "
              f"step {parts['step_mv']:+7.2f} mV", flush=True)

    total, simulators = ngspice.cpu_seconds()
    print(f"tap1: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice", flush=True)
    print(f"margin_ps = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
