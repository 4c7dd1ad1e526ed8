import re

import numpy as np
import pytest

from coast import lane, trim_ladder

TRIM_DAC = (lane.ROOT / "circuits" / "trim_dac.sp").read_text()
PORTS = " ".join(trim_ladder.PORTS)

# tp from vdd and from p0 through 10k each, p0 to vss and to bb0 through 10k each, tn a half of bn0
SMALL = f"""
.subckt trim_dac {PORTS}
Rtop tp vdd {{10k*rscale}}
Rmid tp p0 {{10k*rscale}}
Rbot p0 vss {{10k*rscale}}
Rleg bb0 p0 {{10k*rscale}} $ leg
Rnup tn bn0 {{20k*rscale}}
Rndn tn vss {{20k*rscale}}
.ends trim_dac
"""


def test_small_ladder_by_hand():
    print("solving a two-node ladder at both values of bit 0")
    high = trim_ladder.guessed_ladder(SMALL, 1, 0.7, 1.0)
    assert high["p0"] == pytest.approx(0.7 * 3 / 5)
    assert high["tp"] == pytest.approx(0.7 * 4 / 5)
    assert high["tn"] == pytest.approx(0.0, abs=1e-12)
    low = trim_ladder.guessed_ladder(SMALL, 0, 0.7, 1.0)
    assert low["p0"] == pytest.approx(0.7 / 5)
    assert low["tp"] == pytest.approx(0.7 * 3 / 5)
    assert low["tn"] == pytest.approx(0.35)
    assert high["bb0"] == 0.7 and high["bn0"] == 0.0 and low["bb0"] == 0.0 and low["bn0"] == 0.7


def test_resistors_read_with_rscale():
    resistors = trim_ladder.trim_resistors(SMALL, 1.2)
    assert ("tp", "vdd", pytest.approx(12e3)) in resistors
    assert len(resistors) == 6


def test_fractions_do_not_depend_on_rscale():
    print("comparing the trim_dac nodes at rscale 0.8 and 1.25")
    for code in (-256, -16, 0, 16, 200, 255):
        slow = trim_ladder.guessed_ladder(TRIM_DAC, code, 0.63, 1.25)
        fast = trim_ladder.guessed_ladder(TRIM_DAC, code, 0.63, 0.8)
        share = trim_ladder.fractions(TRIM_DAC, code)
        assert slow.keys() == fast.keys() == share.keys()
        for node, value in slow.items():
            assert value == pytest.approx(fast[node], abs=1e-12)
            assert value == pytest.approx(0.63 * share[node], abs=1e-12)


def test_trim_dac_output_steps_with_code():
    print("solving all 512 codes of trim_dac")
    outputs = []
    for code in range(-256, 256):
        nodes = trim_ladder.guessed_ladder(TRIM_DAC, code, 0.7, 1.0)
        trim_ladder.within_rails(nodes, 0.7)
        outputs.append(nodes["tp"] - nodes["tn"])
    steps = np.diff(outputs)
    assert outputs[256] == pytest.approx(0.0, abs=1e-6)
    assert np.all(steps > 0)
    assert steps.max() / steps.min() < 1.001
    assert 1.5e-3 < steps.mean() < 2.2e-3


def test_node_outside_the_rails_fails():
    assert trim_ladder.within_rails({"p0": 0.0, "tp": 0.7}, 0.7)
    for value in (-0.01, 0.71, float("nan")):
        with pytest.raises(trim_ladder.LadderError):
            trim_ladder.within_rails({"p0": 0.3, "tp": value}, 0.7)


@pytest.mark.parametrize("value", ["", "{10*rscale}", "{1.2.3k*rscale}", "{0k*rscale}", "10k", "{10k}",
                                   "{10k*rscale} tc1=0.1"])
def test_garbled_resistor_fails(value):
    print(f"reading Rmid with value {value!r}")
    text = SMALL.replace("Rmid tp p0 {10k*rscale}", f"Rmid tp p0 {value}")
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.guessed_ladder(text, 0, 0.7, 1.0)


def test_floating_node_fails():
    text = SMALL.replace("Rbot p0 vss {10k*rscale}\nRleg bb0 p0 {10k*rscale} $ leg\n", "")
    text = text.replace("Rmid tp p0", "Rmid q0 p0")
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.guessed_ladder(text, 0, 0.7, 1.0)


def test_missing_cell_or_code_beyond_range_fails():
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.trim_resistors(SMALL.replace("trim_dac", "other_dac"), 1.0)
    for code in (-257, 512, 1.5):
        with pytest.raises(trim_ladder.LadderError):
            trim_ladder.guessed_ladder(TRIM_DAC, code, 0.7, 1.0)


def test_nodeset_names_nodes_under_the_instance():
    print("naming the nodes of xdut.xtrim_de")
    nets = [*(f"trim_de{bit}" for bit in range(9)), "xdut.trde_p", "xdut.trde_n", "vdd", "0"]
    lines = trim_ladder.nodeset_lines(TRIM_DAC, "xdut.xtrim_de", nets, 16, 0.7)
    values = dict(re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line).groups() for line in lines)
    nodes = trim_ladder.guessed_ladder(TRIM_DAC, 16, 0.7, 1.0)
    assert float(values["xdut.trde_p"]) == pytest.approx(nodes["tp"], rel=1e-5)
    assert float(values["xdut.trde_n"]) == pytest.approx(nodes["tn"], rel=1e-5)
    assert float(values["xdut.xtrim_de.bb4"]) == pytest.approx(0.7)
    assert float(values["xdut.xtrim_de.bn4"]) == 0.0
    assert float(values["xdut.xtrim_de.p3"]) == pytest.approx(nodes["p3"], rel=1e-5)
    assert not any(name.startswith("trim_de") or name in ("vdd", "0") for name in values)
    with_inputs = trim_ladder.nodeset_lines(TRIM_DAC, "xdut.xtrim_de", nets, 16, 0.7, inputs=True)
    assert ".nodeset v(trim_de4)=0.7" in with_inputs and ".nodeset v(trim_de0)=0" in with_inputs


def test_symbolic_nodeset_scales_with_vdd():
    path, nets = trim_ladder.instance_nets("xdac b0 b1 b2 b3 b4 b5 b6 b7 b8 tp tn vdd vss trim_dac")
    lines = trim_ladder.symbolic_nodeset_lines(TRIM_DAC, path, nets, -16)
    found = dict(re.fullmatch(r"\.nodeset v\((\S+)\)=\{vdd\*([\d.]+)\}", line).groups() for line in lines)
    nodes = trim_ladder.guessed_ladder(TRIM_DAC, -16, 0.7, 1.0)
    assert float(found["tp"]) * 0.7 == pytest.approx(nodes["tp"], abs=1e-6)
    assert float(found["xdac.bn4"]) == 0.0 and float(found["xdac.bb4"]) == 1.0


def test_wrong_instance_fails():
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.nodeset_lines(TRIM_DAC, "xdac", ["b0", "tp", "tn", "vdd", "vss"], 0, 0.7)
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.instance_nets("xlevel l0 l1 l2 l3 l4 l5 lp ln vdd vss level_dac")


@pytest.mark.parametrize("deck", ["trim_dac_tb", "trim_settle_tb", "slicer_levels_tb", "tap1_tb"])
def test_static_deck_holds_the_current_start(deck):
    print(f"regenerating the trim DAC start of {deck}")
    text = (lane.ROOT / "benches" / f"{deck}.sp").read_text()
    commands = re.findall(r"^\* Start the trim DAC ladders .*python -m coast\.trim_ladder (\S+) (.+)$", text, flags=re.M)
    assert len(commands) == 1 and commands[0][0] == f"benches/{deck}.sp"
    codes = {name: None if code == "cold" else int(code)
             for name, code in (item.split("=") for item in commands[0][1].split())}
    expected = trim_ladder.deck_fractions(TRIM_DAC, [text], codes)
    written = dict(re.findall(r"^\.nodeset v\((\S+)\)=\{vdd\*([\d.]+)\}$", text, flags=re.M))
    assert written.keys() == expected.keys()
    for node, value in expected.items():
        assert float(written[node]) == pytest.approx(value, abs=1e-6)


def test_cold_instance_gets_no_start():
    print("tap1_tb steps xtrim_de between its ends, so it starts cold")
    text = (lane.ROOT / "benches" / "tap1_tb.sp").read_text()
    started = trim_ladder.deck_fractions(TRIM_DAC, [text], {"xtrim_de": 255, "xtrim_ee": 0, "xtrim_do": 0,
                                                             "xtrim_eo": 0})
    cold = trim_ladder.deck_fractions(TRIM_DAC, [text], {"xtrim_de": None, "xtrim_ee": 0, "xtrim_do": 0,
                                                          "xtrim_eo": 0})
    assert any(node.startswith("xtrim_de.") for node in started)
    assert not any(node.startswith("xtrim_de.") for node in cold)
    assert {node for node in started if not node.startswith("xtrim_de.")} - {"trde_p", "trde_n", "trim_lo",
                                                                              "trim_hi"} <= set(cold)


def test_code_bits_twos_complement():
    assert trim_ladder.code_bits(5, 6) == [1, 0, 1, 0, 0, 0]
    assert trim_ladder.code_bits(-1, 9) == [1] * 9
    assert trim_ladder.code_bits(-256, 9) == [0] * 8 + [1]
    with pytest.raises(trim_ladder.LadderError):
        trim_ladder.code_bits(64, 6)
