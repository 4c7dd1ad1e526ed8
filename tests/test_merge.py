"""Merged summer and lane deck helpers"""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from coast import gen_slice, lane, merge, ngspice, waveform

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
HEADER = [f".include {PDK}/ngspice/7nm_TT.pm", ".temp 25", f".param vdd={VDD} rscale=1 cscale=1 wscale=1"]

TOY = """* toy summer
.subckt tap_dac tail bp bn en vss
Nen tail en sink vss nmos_lvt l=20n
+ nfin=1 $ one fin
Rbleed bp bn 1k
Cw sink vss {0.15f*cscale}
.ends tap_dac

.subckt rx_summer vdd vss outp outn
+ e0 e1 e2 e3 e4 f0 f1
Rloadp vdd outp 340 $ load
Rloadn vdd outn 340
X1_0 tail1 outp outn e0 vss tap_dac
X1_1 tail1 outp outn e1 vss tap_dac
X1_2 tail1 outp outn e2 vss tap_dac
X1_3 tail1 outp outn e3 vss tap_dac
X1_4 tail1 outp outn e4 vss tap_dac
X2_0 tail2 outp outn f0 vss tap_dac
X2_1 tail2 outp outn f1 vss tap_dac
.ends rx_summer
"""

HIERARCHY = """* toy slice
.subckt hist_dff d clk q vdd vss
N1 s clk d vss nmos_lvt l=20n nfin=1
.ends hist_dff
.subckt div8_ff clk q vdd vss
N1 s clk q vss nmos_lvt l=20n nfin=1
.ends div8_ff
.subckt divider clk q vdd vss
XFF clk q vdd vss div8_ff
.ends divider
.subckt top d clk q0 q1 qd vdd vss
XH_HE2 d clk q0 vdd vss hist_dff
Xh_ho2 d clk q1 vdd vss hist_dff
Xdiv clk qd vdd vss divider
Rload qd vss 1k
.ends top
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK}/osdi/bsimcmg.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def edit(text, old, new):
    assert old in text, f"toy netlist has no {old!r}"
    return text.replace(old, new, 1)


def instances(body):
    """Subcircuit instances of a body: name to (nodes, cell)."""
    found = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x":
            found[words[0]] = (words[1:-1], words[-1])
    return found


# Merged and unmerged summers at DC

def summer_nodes(ports, codes):
    """Bench node of every summer port: fixed nets, or 0 and high for the static logic levels."""
    enables = lane.enable_levels(codes)
    signs = codes.levels()
    fixed = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vbn": "vbn"}
    nodes = []
    for port in ports:
        if port in fixed:
            nodes.append(fixed[port])
            continue
        if re.fullmatch(r"d\d[pn]", port):
            level = port.endswith("p")
        elif re.fullmatch(r"s\d", port):
            level = signs[f"tap{port[1]}_s"]
        else:
            level = enables[port]
        nodes.append("high" if level else "0")
    return nodes


def summer_op(folder, name, cells, cell, nodes):
    # Logic highs get their own source. From the 100th node of an X line on, ngspice renames a node that
    # shares its name with a parameter (vdd) to {vdd}, which then floats
    lines = [f"summer merge check, {name}", *HEADER,
             f".include {ROOT}/circuits/rx_bias.sp",
             *cells,
             "vsup vdd 0 {vdd}",
             "vhigh high 0 {vdd}",
             "iiref 0 iref 50u",
             "xbias iref vbn vbp vdd 0 rx_bias",
             "vinp inp 0 0.47",
             "vinn inn 0 0.43",
             gen_slice.wrap(["xsum", *nodes, cell]),
             # Every node gets 1 pS to ground, which moves the outputs by a few microvolts. Without it both gmin
             # stepping methods fail on the plain summer at two of these codes, and source stepping takes 15 s a deck
             ".options rshunt=1e12",
             ".control",
             "op",
             "print v(outp) v(outn)",
             ".endc",
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = ngspice.run(deck)
    found = dict(re.findall(r"^v\((outp|outn)\) = (\S+)\s*$", log, re.M))
    assert set(found) == {"outp", "outn"}, f"{name}: no output levels in {deck.with_suffix('.log')}"
    return {port: float(value) for port, value in found.items()}


@pytest.mark.parametrize("codes, groups", [
    (lane.Codes(tap1=0, taps=(0, 0, 0, 0)), 5),
    (lane.Codes(tap1=15, taps=(9, 5, 4, 3)), 10),
    (lane.Codes(tap1=63, taps=(15, -15, 15, -15)), 5),
], ids=["zero", "mid", "full"])
def test_merged_summer_matches_at_dc(run_folder, codes, groups):
    circuits = ROOT / "circuits"
    text = (circuits / "rx_summer.sp").read_text() + (circuits / "tap_dac.sp").read_text()
    summer, units, found = merge.merged_summer(text, lane.enable_levels(codes), parallel=True)
    print(f"tap1 {codes.tap1}, taps {codes.taps}: {units} units merged into {found} instances, parallel devices folded")
    assert (units, found) == (123, groups)

    ports, _ = merge.subcircuits(text)["rx_summer"]
    nodes = summer_nodes(ports, codes)
    plain = summer_op(run_folder, "plain", [f".include {circuits}/tap_dac.sp", f".include {circuits}/rx_summer.sp"],
                      "rx_summer", nodes)
    merged = summer_op(run_folder, "merged", [summer], "lane_summer", nodes)
    for port in ("outp", "outn"):
        print(f"{port}: {plain[port] * 1e3:.4f} mV plain, {merged[port] * 1e3:.4f} mV merged")
        assert abs(plain[port] - merged[port]) < 0.1e-3


# Parser known answers

def test_logical_lines_join_continuations_and_drop_comments():
    print("joining a continued element and dropping comments")
    text = "* title\nR1 a b 1k $ load\n+ tc1=0 $ more\n\n   * indented comment\nC1 a 0 1f\n"
    assert merge.logical_lines(text) == ["R1 a b 1k tc1=0", "C1 a 0 1f"]


def test_subcircuits_give_names_ports_and_bodies():
    print("reading the toy summer and its unit")
    cells = merge.subcircuits(TOY)
    assert set(cells) == {"tap_dac", "rx_summer"}
    ports, body = cells["tap_dac"]
    assert ports == ["tail", "bp", "bn", "en", "vss"]
    assert body == ["Nen tail en sink vss nmos_lvt l=20n nfin=1", "Rbleed bp bn 1k", "Cw sink vss {0.15f*cscale}"]
    ports, body = cells["rx_summer"]
    assert ports == ["vdd", "vss", "outp", "outn", "e0", "e1", "e2", "e3", "e4", "f0", "f1"]
    assert body[:2] == ["Rloadp vdd outp 340", "Rloadn vdd outn 340"]
    assert len(body) == 9


@pytest.mark.parametrize("levels, expected", [
    ({"e0": 1, "e1": 1, "e2": 1, "e3": 0, "e4": 0, "f0": 0, "f1": 0},
     {"X1_0_x3": "e0", "X1_3_x2": "e3", "X2_0_x2": "f0"}),
    ({"e0": 0, "e1": 1, "e2": 0, "e3": 1, "e4": 1, "f0": 1, "f1": 0},
     {"X1_0_x2": "e0", "X1_1_x3": "e1", "X2_0_x1": "f0", "X2_1_x1": "f1"}),
], ids=["larger_first", "smaller_first"])
def test_merged_toy_summer(levels, expected):
    print(f"merging the toy summer with enables {levels}")
    merged, units, groups = merge.merged_summer(TOY, levels)
    assert (units, groups) == (7, len(expected))
    cells = merge.subcircuits(merged)
    toy = merge.subcircuits(TOY)
    counts = {int(name.rsplit("_x", 1)[1]) for name in expected}
    assert set(cells) == {"lane_summer"} | {f"tap_dac_m{count}" for count in counts}

    # Check the instances, each named after and wired like the first unit of its group
    ports, body = cells["lane_summer"]
    assert ports == toy["rx_summer"][0]
    assert body[:2] == ["Rloadp vdd outp 340", "Rloadn vdd outn 340"]
    found = instances(body)
    assert set(found) == set(expected)
    plain = instances(toy["rx_summer"][1])
    for name, enable in expected.items():
        first, count = name.rsplit("_x", 1)
        nodes, cell = found[name]
        assert cell == f"tap_dac_m{count}"
        assert nodes == plain[first][0]
        assert nodes[merge.ENABLE] == enable

    # Check that every element of each scaled unit carries exactly its own count
    unit_ports, unit_body = toy["tap_dac"]
    for count in counts:
        ports, body = cells[f"tap_dac_m{count}"]
        assert ports == unit_ports
        assert body == [f"{line} m={count}" for line in unit_body]


def test_merged_toy_summer_keeps_units_that_are_on():
    print("merging only the units that are off, the three on tail 1 that are on keep their instances")
    levels = {"e0": 1, "e1": 1, "e2": 1, "e3": 0, "e4": 0, "f0": 0, "f1": 0}
    merged, _, _ = merge.merged_summer(TOY, levels, levels=(0,))
    found = instances(merge.subcircuits(merged)["lane_summer"][1])
    plain = instances(merge.subcircuits(TOY)["rx_summer"][1])
    assert set(found) == {"X1_0", "X1_1", "X1_2", "X1_3_x2", "X2_0_x2"}
    assert all(found[name] == plain[name] for name in ("X1_0", "X1_1", "X1_2"))
    assert found["X1_3_x2"] == (plain["X1_3"][0], "tap_dac_m2")


def test_parallel_transistors_fold():
    print("folding two identical transistors on the same nodes, and keeping one on other nodes and one with m")
    lines = ["Na0 d g s vss nmos_lvt l=20n nfin=3", "Rx d s 1k", "Na1 d g s vss nmos_lvt l=20n nfin=3",
             "Nb0 d g s vss nmos_lvt l=20n nfin=1", "Nc0 d g s vss nmos_lvt l=20n nfin=3 m=2",
             "Nc1 d g s vss nmos_lvt l=20n nfin=3 m=2", "Na2 d g x vss nmos_lvt l=20n nfin=3"]
    assert merge.folded(lines) == ["Na0 d g s vss nmos_lvt l=20n nfin=3 m=2", "Rx d s 1k",
                                   "Nb0 d g s vss nmos_lvt l=20n nfin=1", "Nc0 d g s vss nmos_lvt l=20n nfin=3 m=2",
                                   "Nc1 d g s vss nmos_lvt l=20n nfin=3 m=2", "Na2 d g x vss nmos_lvt l=20n nfin=3"]


def test_merged_summer_folds_parallel_transistors_only_when_asked():
    print("folding the toy summer's two parallel load transistors")
    text = edit(TOY, "Rloadn vdd outn 340", "Rloadn vdd outn 340\nNtail0 srcp vbn vss vss nmos_lvt l=20n nfin=9\n"
                                              "Ntail1 srcp vbn vss vss nmos_lvt l=20n nfin=9")
    levels = {port: 0 for port in ("e0", "e1", "e2", "e3", "e4", "f0", "f1")}
    plain = merge.subcircuits(merge.merged_summer(text, levels)[0])["lane_summer"][1]
    folded = merge.subcircuits(merge.merged_summer(text, levels, parallel=True)[0])["lane_summer"][1]
    assert [line for line in plain if line.startswith("Ntail")] == ["Ntail0 srcp vbn vss vss nmos_lvt l=20n nfin=9",
                                                                   "Ntail1 srcp vbn vss vss nmos_lvt l=20n nfin=9"]
    assert [line for line in folded if line.startswith("Ntail")] == ["Ntail0 srcp vbn vss vss nmos_lvt l=20n nfin=9 m=2"]


# Garbled or missing input

UNIT_LEVELS = {"e0": 1, "e1": 1, "e2": 0, "e3": 0, "e4": 0, "f0": 1, "f1": 0}


@pytest.mark.parametrize("text, levels, message", [
    (edit(TOY, ".subckt tap_dac", ".subckt tap_cell"), UNIT_LEVELS, "no subcircuit tap_dac"),
    (edit(TOY, ".ends rx_summer", ""), UNIT_LEVELS, "rx_summer is not closed"),
    (edit(TOY, ".ends tap_dac", ""), UNIT_LEVELS, "opens inside tap_dac"),
    (edit(TOY, ".subckt rx_summer", ".ends stray\n.subckt rx_summer"), UNIT_LEVELS, ".ends without"),
    ("+ nfin=2\n" + TOY, UNIT_LEVELS, "continuation line before any element"),
    (edit(TOY, "X1_2 tail1 outp outn e2 vss", "X1_2 tail1 outp outn e2"), UNIT_LEVELS, "4 nodes for 5 ports"),
    (TOY, {port: level for port, level in UNIT_LEVELS.items() if port != "f1"}, "no level given for the enable f1"),
    (edit(TOY, "Rbleed bp bn 1k", "Rbleed bp bn 1k m=2"), UNIT_LEVELS, "already carries a multiplier"),
    (edit(TOY, "Rbleed bp bn 1k", "Lpeak bp bn 1n"), UNIT_LEVELS, "cannot be scaled"),
    (edit(TOY, "Rbleed bp bn 1k", "Xinv bp bn vss inverter"), UNIT_LEVELS, "cannot be scaled"),
], ids=["no_unit", "unclosed", "nested", "stray_ends", "early_continuation", "node_count", "no_level", "has_m",
        "inductor", "subcircuit"])
def test_garbled_netlist_fails(text, levels, message):
    print(f"expecting NetlistError with {message!r}")
    with pytest.raises(merge.NetlistError, match=re.escape(message)):
        merge.merged_summer(text, levels)


# Clock sources

LOAD = 1e3


def check_phases(rising_p, rising_n, first_edge):
    assert abs(rising_p[0] - first_edge) < 0.5e-12
    assert rising_n[0] - rising_p[0] == pytest.approx(lane.UI, abs=0.05e-12)


@pytest.mark.parametrize("cycles", [None, 3], ids=["running", "three_cycles"])
def test_clock_sources(run_folder, cycles):
    first_edge = 123.4e-12
    stop = 1e-9
    print(f"clocks from {first_edge * 1e12:.1f} ps, cycles {cycles}")
    lines = ["clock source check",
             *lane.clock_sources(first_edge, VDD, cycles),
             f"rload_p clk_p 0 {LOAD:g}",
             f"rload_n clk_n 0 {LOAD:g}",
             f".tran 0.1p {stop:g} 0 0.1p",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             "wrdata clocks.txt v(clk_p) v(clk_n)",
             ".endc",
             ".end"]
    deck = run_folder / "clocks.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice.run(deck)
    time_axis, vectors = waveform.read_wrdata(run_folder / "clocks.txt", ["v(clk_p)", "v(clk_n)"])

    # Take edges at the middle of the loaded swing. The 50 ohm source and the 1 kohm load scale it by 1000/1050,
    # which puts the vdd/2 crossing 1.3 ps late
    swing = VDD * LOAD / (LOAD + 50)
    assert vectors["v(clk_p)"].max() == pytest.approx(swing, abs=1e-3)
    assert vectors["v(clk_p)"].min() == pytest.approx(0, abs=1e-3)
    rising_p = waveform.crossings(time_axis, vectors["v(clk_p)"], swing / 2)
    rising_n = waveform.crossings(time_axis, vectors["v(clk_n)"], swing / 2)
    print(f"clk_p rises at {rising_p[0] * 1e12:.3f} ps, clk_n at {rising_n[0] * 1e12:.3f} ps, "
          f"period {np.diff(rising_p).mean() * 1e12:.3f} ps")
    check_phases(rising_p, rising_n, first_edge)
    with pytest.raises(AssertionError):
        check_phases(rising_n, rising_p, first_edge)
    assert np.diff(rising_p) == pytest.approx(lane.CLOCK_PERIOD, abs=0.05e-12)
    assert np.diff(rising_n) == pytest.approx(lane.CLOCK_PERIOD, abs=0.05e-12)

    # Check that a stopped clock parks at 0 from a quarter period after its last cycle
    if cycles is None:
        assert len(rising_p) == int((stop - first_edge) / lane.CLOCK_PERIOD) + 1
        return
    assert len(rising_p) == len(rising_n) == cycles
    for name, edge in (("v(clk_p)", first_edge), ("v(clk_n)", first_edge + lane.UI)):
        parked = vectors[name][time_axis >= edge + cycles * lane.CLOCK_PERIOD]
        print(f"{name} after stop: largest level {np.abs(parked).max() * 1e3:.4f} mV")
        assert len(parked) > 100
        assert np.abs(parked).max() < 5e-3


# Dynamic node shunts

def test_dynamic_shunts_name_every_flip_flop_node():
    print("walking the toy slice for dynamic nodes")
    lines = lane.dynamic_shunts(HIERARCHY, "top", "xdut")
    flip_flop = ("s", "sb", "sp", "sn", "tp", "tn")
    expected = [f"xdut.{instance}.{node}" for instance in ("xh_he2", "xh_ho2") for node in flip_flop]
    expected += [f"xdut.xdiv.xff.{node}" for node in ("s", "sp", "sn")]
    words = [line.split() for line in lines]
    nodes = [word[1] for word in words]
    print(f"{len(lines)} shunts, first {lines[0]}")
    assert sorted(nodes) == sorted(expected)
    assert len(set(nodes)) == len(nodes)
    assert len({word[0] for word in words}) == len(words)
    assert all(word[0].startswith("rdyn_") and word[2:] == ["0", lane.DYNAMIC_SHUNT] for word in words)


def test_clock_sources_refuse_an_early_edge():
    print("expecting a first edge inside the sine's first quarter to fail")
    with pytest.raises(ValueError):
        lane.clock_sources(lane.CLOCK_PERIOD / 8, VDD)
