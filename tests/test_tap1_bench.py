"""Tap-1 bench deck and figures"""

import re
from pathlib import Path

import pytest

from coast import lane, merge, tap1_bench

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("rx_term", "rx_buffer", "rx_bias", "rx_summer", "tap_dac")
CORNER = lane.Corner("tt_25c", 0.7, Path("/runs/header.spice"), Path("/runs/cells.spice"), Path("/runs"))
MARGINS = {"plus_p255": 44.28, "minus_p255": 44.11, "plus_m256": 43.68, "minus_m256": 44.65}


@pytest.fixture(scope="module")
def netlist():
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)


def tap1_log(margins=MARGINS, least=None, extra=""):
    """A log of the deck's echo lines, each part of a decision offset from its margin."""
    lines = ["Circuit: coast tap-1 loop settling at tt_25c"]
    for name, margin in margins.items():
        lines += [f"margin_ps_{name} = {margin}", f"slicer_ps_{name} = {margin - 15}", f"latch_ps_{name} = 2.5",
                  f"settle_ps_{name} = 8.25", f"step_mv_{name} = {-78.2 if name.startswith('plus') else 78.2}"]
    if margins:
        lines.append(f"margin_ps = {min(margins.values()) if least is None else least}")
    return "\n".join(lines) + "\n" + extra


def summer_line(text):
    found = [line for line in text.splitlines() if line.startswith("xsum_o ")]
    assert len(found) == 1
    return found[0].split()


def test_deck_merges_the_other_summer(netlist):
    print("checking 123 tap units in 10 instances, tap 1 at 16 units, and the nets kept")
    source = tap1_bench.DECK.read_text()
    text, units, groups = tap1_bench.merged_deck(source, netlist, CORNER)
    assert (units, groups) == (123, 10)
    words = summer_line(text)
    assert words[-1] == tap1_bench.MERGED
    original = " ".join(merge.logical_lines(source[source.index("xsum_o"):source.index("vbn rx_summer") + 14]))
    assert words[1:-1] == original.split()[1:-1]
    for count in (16, 47, 7, 8, 5, 10, 2, 13, 1, 14):
        assert re.search(rf"^\.subckt tap_dac_m{count} ", text, flags=re.M)
    assert not re.search(r"^x\S* .* rx_summer$", text, flags=re.M)


def test_deck_keeps_header_folds_and_nodesets(netlist):
    print("checking the includes, the folded bias and the trim DAC nodesets")
    source = tap1_bench.DECK.read_text()
    text, _, _ = tap1_bench.merged_deck(source, netlist, CORNER)
    lines = text.splitlines()
    assert lines[0] == "COAST tap-1 loop settling at tt_25c"
    assert lines[1:3] == ['.include "/runs/header.spice"', '.include "/runs/cells.spice"']
    assert re.search(r"^xbias iref vbn vbp vdd 0 rx_bias_folded$", text, flags=re.M)
    bias = merge.subcircuits(text)["rx_bias_folded"][1]
    assert sum(line.startswith("N") for line in bias) < sum(line.startswith("N") for line in
                                                             merge.subcircuits(netlist)["rx_bias"][1])
    assert re.findall(r"^\.nodeset .*$", text, flags=re.M) == re.findall(r"^\.nodeset .*$", source, flags=re.M)
    assert text.rstrip().endswith(".end") and "alter vtrim dc = $supply" in text


def test_deck_without_one_summer_fails(netlist):
    print("checking that a deck with no summer or with two fails")
    source = tap1_bench.DECK.read_text()
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.merged_deck(source.replace("vbn rx_summer", "vbn rx_other"), netlist, CORNER)
    second = source.replace("xsum_o vdd", "xsum_x vdd 0 buf_p buf_n ya yb qe qbe rx_summer\nxsum_o vdd", 1)
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.merged_deck(second, netlist, CORNER)
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.merged_deck(source, netlist.replace(".subckt rx_summer", ".subckt rx_other"), CORNER)


def test_enable_on_a_moving_net_fails(netlist):
    print("checking that a tap unit enabled from a net of no static level fails")
    source = tap1_bench.DECK.read_text()
    moved = source.replace("+ code_high code_high code_high code_high code_high code_high code_high code_high\n",
                           "+ qe code_high code_high code_high code_high code_high code_high code_high\n", 1)
    assert moved != source
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.merged_deck(moved, netlist, CORNER)
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.merged_deck(source.replace("+ vbn rx_summer", "+ rx_summer"), netlist, CORNER)


def test_bench_codes_known_answer(netlist):
    print("reading tap 1 at 16 units, taps 2 to 5 at 7, 5, 2, 1 on decisions +1, -1, +1, -1 from the deck")
    codes = tap1_bench.bench_codes(tap1_bench.DECK.read_text(), netlist)
    assert codes == tap1_bench.BenchCodes(16, (7, 5, 2, 1), (1, -1, 1, -1))
    assert codes.text() == "tap 1 at 16, taps 2 to 5 at 7, 5, 2 and 1, on decisions +1, \u22121, +1, \u22121"
    assert tap1_bench.deck_codes() == codes


def test_bench_codes_follow_swapped_decisions_and_signs(netlist):
    source = tap1_bench.DECK.read_text()
    head = "xsum_o vdd 0 buf_p buf_n yo_p yo_n qe qbe code_high code_low code_low code_high code_high code_low"
    assert head in source
    print("tap 2's decision pair swapped and tap 3's pair swapped back reads -1, +1")
    swapped = source.replace(head, head.replace("qbe code_high code_low code_low code_high",
                                                "qbe code_low code_high code_high code_low"), 1)
    assert tap1_bench.bench_codes(swapped, netlist).decisions == (-1, 1, 1, -1)
    print("tap 2's sign line high reads tap 2 at -7")
    signed = source.replace("+ code_low code_high code_high code_high code_high code_high code_high code_high\n",
                            "+ code_high code_high code_high code_high code_high code_high code_high code_high\n", 1)
    assert tap1_bench.bench_codes(signed, netlist).taps == (-7, 5, 2, 1)
    print("one more tap-1 unit enabled reads 17")
    more = source.replace("+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low\n",
                          "+ code_high code_low code_low code_low code_low code_low code_low code_low code_low code_low\n",
                          1)
    assert tap1_bench.bench_codes(more, netlist).tap1 == 17


def test_bench_codes_of_a_garbled_deck_fail(netlist):
    source = tap1_bench.DECK.read_text()
    print("tap 1's decision static: no loop")
    static = source.replace("yo_p yo_n qe qbe code_high", "yo_p yo_n code_high code_low code_high", 1)
    with pytest.raises(tap1_bench.Tap1Error, match="no tap-1 loop"):
        tap1_bench.bench_codes(static, netlist)
    print("tap 2's decision on one level: not differential")
    same = source.replace("qe qbe code_high code_low", "qe qbe code_high code_high", 1)
    with pytest.raises(tap1_bench.Tap1Error, match="not a differential level"):
        tap1_bench.bench_codes(same, netlist)
    print("a tap-1 unit on a moving net, and no summer at all")
    moved = source.replace("+ code_high code_high code_high code_high code_high code_high code_high code_high\n",
                           "+ qe code_high code_high code_high code_high code_high code_high code_high\n", 1)
    with pytest.raises(tap1_bench.Tap1Error, match="no static code line"):
        tap1_bench.bench_codes(moved, netlist)
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.bench_codes(source.replace("vbn rx_summer", "vbn rx_other"), netlist)


def test_figures_known_answer():
    print("checking the four decisions and a least margin of 43.68 ps")
    decisions, margin = tap1_bench.figures(tap1_log())
    assert margin == pytest.approx(43.68)
    assert decisions["plus_m256"]["slicer_ps"] == pytest.approx(28.68)
    assert decisions["minus_p255"]["step_mv"] == pytest.approx(78.2)
    assert decisions["plus_p255"]["step_mv"] == pytest.approx(-78.2)


@pytest.mark.parametrize("first", [True, False])
def test_least_margin_in_either_order(first):
    print(f"checking the least margin placed {'first' if first else 'last'}")
    margins = dict(MARGINS)
    margins["plus_p255" if first else "minus_m256"] = 12.5
    _, margin = tap1_bench.figures(tap1_log(margins))
    assert margin == pytest.approx(12.5)


@pytest.mark.parametrize("case", ["missing decision", "garbled", "no margin", "disagrees", "measure failed",
                                  "bound", "twice", "empty"])
def test_bad_log_fails(case):
    print(f"checking that a log with {case} fails")
    text = {"missing decision": tap1_log({name: value for name, value in MARGINS.items() if name != "minus_m256"}),
            "garbled": tap1_log().replace("latch_ps_plus_m256 = 2.5", "latch_ps_plus_m256 = 2.5.1"),
            "no margin": re.sub(r"^margin_ps = .*$", "", tap1_log(), flags=re.M),
            "disagrees": tap1_log(least=44.11),
            "measure failed": tap1_log(extra="meas tran settled_plus_p255 when deviation=0.0039 fall=1 failed!\n"),
            "bound": tap1_log(extra="tap1: threshold search at trim m256 ran into its upper bound\n"),
            "twice": tap1_log() + "margin_ps = 43.68\n",
            "empty": ""}[case]
    with pytest.raises(tap1_bench.Tap1Error):
        tap1_bench.figures(text)
