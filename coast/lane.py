"""Lane bench."""

import dataclasses
import os
import re
import time
from pathlib import Path

import numpy as np

from coast import gen_slice, merge, ngspice, trim_ladder, tx, waveform

ROOT = Path(__file__).resolve().parent.parent
BIT_RATE = 12e9
UI = 1 / BIT_RATE
CLOCK_PERIOD = 2 * UI
SETTLE_BITS = 24
# The lane's eye_mv is taken over the sent bits from this one on, which leaves out the line's start from rest
EYE_FIRST_BIT = SETTLE_BITS + 8
COMPARED_BITS = 256
# At the bench's reset timing every word ends on a sent bit of 6 modulo 16, the first word counted may begin at
# bit 6, and clk_word latches a word about 10.3 UI after its last bit is sampled. 272 bits leave 256 to compare in
# that case and 262 otherwise, and the run ends 1.7 UI after the last clk_word edge
LANE_BITS = 272
RESET_CYCLES = 4
STEP_TIME_BITS = 40
MAX_STEP = 1e-12
PULSE_CLOCK_CYCLES = 8

# Largest step of the lane run, held near HELD_STEP around every slicer clock edge. The window's rate ramps over
# about 2 ps at each end, so the step is held from 3 ps before to 25 ps after the edge. A run that stops on a step
# too small is repeated at MAX_STEP
LANE_MAX_STEP = 2e-12
HELD_STEP = 0.8e-12
HELD_BEFORE = 5e-12
HELD_AFTER = 27e-12
HELD_HARMONICS = 40
HELD_PHASES = 4
# Step over 1/rate of the held phase. In the lane decks of the five corners the held steps averaged 0.87 ps and
# reached 1.02 ps
HOLD_GAIN = 0.5


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run it through signoff sim")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


@dataclasses.dataclass
class Codes:
    tap1: int = 0
    taps: tuple = (0, 0, 0, 0)
    level: int = 0
    trims: dict = dataclasses.field(default_factory=lambda: {"de": 0, "do": 0, "ee": 0, "eo": 0})

    def levels(self):
        """Logic level of every code port of rx_slice."""
        ports = {f"tap1_t{unit}": int(unit < self.tap1) for unit in range(gen_slice.TAP1_UNITS)}
        for tap, code in zip(gen_slice.HISTORY_TAPS, self.taps):
            ports[f"tap{tap}_s"] = int(code < 0)
            ports |= {f"tap{tap}_t{unit}": int(unit < abs(code)) for unit in range(gen_slice.TAPN_UNITS)}
        ports |= {f"dlev{bit}": (self.level >> bit) & 1 for bit in range(6)}
        for slicer, code in self.trims.items():
            ports |= {f"trim_{slicer}{bit}": (code % 512 >> bit) & 1 for bit in range(9)}
        return ports


# Bench pieces

CODE_DRIVER = """* code driver, the size of the kit's INVx1
.subckt lane_code_driver in out vdd vss
n1 out in vss vss nmos_rvt l=20n nfin=3
n2 out in vdd vdd pmos_rvt l=20n nfin=3
.ends lane_code_driver
"""

# Nodes that float while the clocks are stopped for the operating point: the slave node of every C2MOS
# flip-flop and the stack nodes beside it. Each gets 10 nS to vss, which moves a 0.3 fF node by about 2 mV in half
# a clock cycle, in place of a conductance on every node of the deck. With 1 nS the operating point still fails.
DYNAMIC_NODES = {"hist_dff": ("s", "sb", "sp", "sn", "tp", "tn"), "div8_ff": ("s", "sp", "sn"),
                 "deser8_ff": ("s", "sp", "sn")}
DYNAMIC_SHUNT = "100meg"


def clock_sources(first_edge, vdd, cycles=None):
    """clk_p and clk_n, 6 GHz sine phases from 0 to vdd behind 50 ohm.

    first_edge is the first rising crossing of vdd/2 on clk_p. A sine starts at its minimum with no slope and
    sets no breakpoints. With a count of cycles, a second source in series cancels the first from then on.
    """
    if first_edge < CLOCK_PERIOD / 4:
        raise ValueError(f"first clock edge at {first_edge:.3g} s leaves no room for the sine's first quarter")
    lines = []
    amplitude = vdd / 2
    for name, delay in (("clk_p", first_edge), ("clk_n", first_edge + UI)):
        start = delay - CLOCK_PERIOD / 4
        lines.append(f"v{name} {name}_src 0 sin({amplitude:g} {amplitude:g} {1 / CLOCK_PERIOD:.6g} {start:.6e} 0 -90)")
        if cycles is None:
            lines.append(f"r{name} {name}_src {name} 50")
        else:
            stop = start + cycles * CLOCK_PERIOD
            lines.append(f"v{name}_stop {name}_end {name}_src sin({-amplitude:g} {amplitude:g} {1 / CLOCK_PERIOD:.6g} "
                         f"{stop:.6e} 0 90)")
            lines.append(f"r{name} {name}_end {name} 50")
    return lines


def enable_levels(codes):
    """Level of every enable port of rx_summer for the codes."""
    levels = codes.levels()
    ports = {f"t1_{unit}": levels[f"tap1_t{unit}"] for unit in range(gen_slice.TAP1_UNITS)}
    for tap in gen_slice.HISTORY_TAPS:
        ports |= {f"t{tap}_{unit}": levels[f"tap{tap}_t{unit}"] for unit in range(gen_slice.TAPN_UNITS)}
    return ports


def lane_cells(netlist_text, codes):
    """The merged summer for the codes and the slice above it, renamed so that the cells stay as supplied."""
    summer, units, groups = merge.merged_summer(netlist_text, enable_levels(codes), name="lane_summer", parallel=True)
    text = (ROOT / "circuits" / "rx_slice.sp").read_text()
    text = re.sub(r"\brx_summer\s*$", "lane_summer", text, flags=re.M)
    text = re.sub(r"^(\.(subckt|ends))\s+rx_slice\b", r"\1 lane_slice", text, flags=re.M)
    if text.count("lane_summer") != 2 or "rx_slice" in text.replace("* COAST receiver slice", ""):
        raise merge.NetlistError("rx_slice.sp does not hold two summers and one subcircuit rx_slice")
    print(f"lane: {units} tap units of each summer merged into {groups} instances", flush=True)
    return summer + text


def dynamic_shunts(netlist_text, top, prefix):
    """Shunts on the dynamic nodes of every flip-flop below the subcircuit top, by hierarchical name."""
    cells = merge.subcircuits(netlist_text)
    lines = []

    def walk(cell, path):
        for node in DYNAMIC_NODES.get(cell, ()):
            name = f"{path}.{node}"
            lines.append(f"rdyn_{len(lines)} {name} 0 {DYNAMIC_SHUNT}")
        for line in cells[cell][1]:
            words = line.split()
            if words[0][0].lower() == "x" and words[-1] in cells:
                walk(words[-1], f"{path}.{words[0].lower()}")

    walk(top, prefix)
    return lines


def held_step_phase(first_edge):
    """Phase of the step hold as an expression of time, and the rate it reaches inside the windows.

    The rate is a smoothed rectangle over every UI from HELD_BEFORE before to HELD_AFTER after each slicer clock
    edge, a Fourier series with a Gaussian taper, so the phase is a sum of sines. It is 0 until half a UI before
    the first edge.
    """
    width = HELD_BEFORE + HELD_AFTER
    centre = first_edge + (HELD_AFTER - HELD_BEFORE) / 2
    start = first_edge - UI / 2
    rate = HOLD_GAIN / HELD_STEP
    base = 2 * np.pi / UI
    terms = [(rate * width / UI, None)]
    for harmonic in range(1, HELD_HARMONICS + 1):
        taper = np.exp(-0.5 * (3 * harmonic / HELD_HARMONICS) ** 2)
        weight = rate * 2 / (np.pi * harmonic) * np.sin(np.pi * harmonic * width / UI) * taper
        terms.append((weight / (harmonic * base), harmonic * base))

    def series(offset):
        return "".join(f"{slope:+.9e}*{offset}" if frequency is None else f"{slope:+.9e}*sin({frequency:.9e}*{offset})"
                       for slope, frequency in terms)

    origin = sum(slope * (start - centre) if frequency is None else slope * np.sin(frequency * (start - centre))
                 for slope, frequency in terms)
    return f"u(time-{start:.9e})*({series(f'(time-{centre:.9e})')}{-origin:+.9e})", rate


def held_step_lines(first_edge):
    """Dummy sources whose truncation error holds the step near HELD_STEP around every slicer clock edge.

    A step that spans the end of a slicer decision makes Newton diverge on the OSDI devices. Breakpoints can't
    hold the step there, because ngspice cuts the step after each breakpoint to a tenth of the gap, which gave
    4.4 points a ps with breakpoints 1 ps apart. Each source here drives 1 pF with 10 mV times the cosine of a
    phase whose rate is high only near the edges, and the capacitor's truncation error then limits the step to
    about HOLD_GAIN over the rate. The charge of 10 fC sits at ngspice's chgtol, and four phases 45 degrees apart
    keep the step within a few percent of its mean; with 1 V, or with two phases, about one step in four
    was rejected. The nodes connect to nothing else.
    """
    phase, _ = held_step_phase(first_edge)
    lines = []
    for index in range(HELD_PHASES):
        lines += [f"bhold{index} hold{index} 0 v = 0.01*cos({phase}+{np.pi * index / HELD_PHASES:.6f})",
                  f"chold{index} hold{index} 0 1p"]
    return lines


def code_lines(levels):
    """Static code lines, each through 1 ohm from one driver for each level."""
    lines = ["xcode_high 0 code_high vddb 0 lane_code_driver",
             "xcode_low vddb code_low vddb 0 lane_code_driver"]
    lines += [f"r_{port} {'code_high' if level else 'code_low'} {port} 1" for port, level in levels.items()]
    return lines


def deck(corner, name, transmitter, body, stop, saved, max_step=MAX_STEP, initial=False, channel="channel",
         transient_op=True, newton_first=True):
    lines = [f"* COAST lane {name} at {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{ROOT}/channel/channel.sp"',
             CODE_DRIVER,
             "vsup vdd 0 {vdd}",
             "vbench vddb 0 {vdd}",
             "iiref 0 iref 50u",
             "ciref iref 0 {1p*cscale}",
             *transmitter,
             f"xchannel ch_p ch_n pad_p pad_n {channel}",
             "cpad_p pad_p 0 {200f*cscale}",
             "cpad_n pad_n 0 {200f*cscale}",
             *body,
             f".tran 1p {stop:.6e} 0 {max_step:.3e}" + (" uic" if initial else ""),
             # Idle devices take about 20 Newton iterations a step at the default abstol of 1 pA
             ".options klu method=gear abstol=1e-10 vntol=1e-5 itl4=40",
             ".control",
             # Where gmin and source stepping fail, find the operating point by a transient of 1 ps steps
             # over 10 ns; ngspice's own default steps 100 ns and fails on this slice. A step size of 0 turns
             # the transient operating point off, so that a failed stepping stops the run at once
             f"optran {int(newton_first)} 1 1 " + ("1p 10n 0" if transient_op else "0 1p 0"),
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             f"wrdata {name}.txt " + " ".join(saved),
             ".endc",
             ".end"]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def slice_body(corner, codes, clock_edge, reset_release):
    """The whole slice with merged summers, its clocks, reset, code lines and output loads."""
    netlist_text = corner.netlist.read_text()
    lines = [lane_cells(netlist_text, codes),
             *clock_sources(clock_edge, corner.vdd),
             f"vrst rst_src 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + 20e-12:.6e} {corner.vdd})",
             "rrst rst_src rst_n 50",
             *code_lines(codes.levels()),
             "r_cal code_low cal 1"]
    outputs = [*(f"data{bit}" for bit in range(16)), "err_e", "err_o", "clk_word"]
    lines += [f"xl_{port} {port} load_{port} vddb 0 lane_code_driver" for port in outputs]
    ports = ["0" if port == "vss" else port for port in gen_slice.slice_ports()]
    lines.append(gen_slice.wrap(["xdut", *ports, "lane_slice"]))
    lines += dynamic_shunts(netlist_text + lines[0], "lane_slice", "xdut")
    return lines + slice_trim_start(netlist_text, lines[0], codes, corner.vdd)


def slice_trim_start(netlist_text, cells_text, codes, vdd):
    """.nodeset lines of the slice's four trim DACs at their static codes, named under xdut."""
    cells = merge.subcircuits(cells_text)
    if "lane_slice" not in cells:
        raise merge.NetlistError("the lane cells hold no lane_slice")
    ports, body = cells["lane_slice"]
    outer = {port: "0" if port == "vss" else port for port in ports}
    trims = {f"xtrim_{slicer}": code for slicer, code in codes.trims.items()}
    return trim_ladder.deck_nodesets(netlist_text, body, trims, vdd, prefix="xdut.", outer=outer)


def front_body(corner, clock_edge, clock_cycles=PULSE_CLOCK_CYCLES, codes=None):
    """Termination, bias, buffer and both summers with every tap at 0, loaded by their four slicers.

    The decision inputs of the tap pairs sit at fixed opposite levels, which holds the tap tails. The slicers
    and their clock buffers run for a few cycles, to measure the clock path, and then stop, so the summer
    output carries no kickback while the pulse passes.
    """
    codes = Codes() if codes is None else codes
    netlist_text = corner.netlist.read_text()
    summer, _, _ = merge.merged_summer(netlist_text, enable_levels(codes), name="lane_summer", parallel=True)
    levels = dict(codes.levels())
    levels |= {f"d{tap}{side}": int(side == "p") for tap in range(1, 6) for side in "pn"}
    lines = [summer, *clock_sources(clock_edge, corner.vdd, clock_cycles), *code_lines(levels),
             "r_cal code_low cal 1",
             "xterm pad_p pad_n bin_p bin_n vcm cal vdd 0 rx_term",
             "xbias iref vbn vbp vdd 0 rx_bias",
             "xbuf bin_p bin_n buf_p buf_n vbn vdd 0 rx_buffer",
             "xlevel " + " ".join(f"dlev{bit}" for bit in range(6)) + " lev_p lev_n vdd 0 level_dac"]
    decisions = [f"d{tap}{side}" for tap in range(1, 6) for side in "pn"]
    for stream, clock in (("e", "clk_p"), ("o", "clk_n")):
        words = [f"xsum_{stream}", "vdd", "0", "buf_p", "buf_n", f"y{stream}_p", f"y{stream}_n", *decisions,
                 *gen_slice.code_ports(), "vbn", "lane_summer"]
        lines.append(gen_slice.wrap(words))
        buffered = f"ck{clock[4]}_s"
        lines.append(f"xck_{stream} {clock} {buffered} vdd 0 clk_buf")
        for kind, level in (("d", "0 0"), ("e", "lev_p lev_n")):
            slicer = f"{kind}{stream}"
            lines += [" ".join(["xtrim_" + slicer, *(f"trim_{slicer}{bit}" for bit in range(9)),
                                f"tr{slicer}_p tr{slicer}_n vdd 0 trim_dac"]),
                      f"xsa_{slicer} y{stream}_p y{stream}_n tr{slicer}_p tr{slicer}_n {level} {buffered} "
                      f"o{slicer}_p o{slicer}_n vdd 0 sa_slicer"]
    nets = ["bin_p", "bin_n", "vcm", "vbn", "vbp", "buf_p", "buf_n", "ye_p", "ye_n", "yo_p", "yo_n", "lev_p", "lev_n",
            "ckp_s", "ckn_s"]
    lines += [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]
    trims = {f"xtrim_{slicer}": code for slicer, code in codes.trims.items()}
    return lines + trim_ladder.deck_nodesets(netlist_text, lines, trims, corner.vdd)


SUMMER = ["v(xdut.ye_p)", "v(xdut.ye_n)", "v(xdut.yo_p)", "v(xdut.yo_n)"]
CLOCKS = ["v(xdut.ckp_s)", "v(xdut.ckn_s)", "v(clk_p)", "v(clk_n)"]
FRONT = ["v(ye_p)", "v(ye_n)", "v(yo_p)", "v(yo_n)", "v(ckp_s)", "v(ckn_s)", "v(clk_p)", "v(clk_n)"]


def tx_lines(bits, start, vdd):
    """Transmitter with its fixed pre-equaliser, sitting on the receiver's common mode.

    The board couples the link through capacitors. The bench gives the transmitter the receiver's vcm instead,
    because a coupling capacitor holds the operating point away from vcm for microseconds.
    """
    return tx.spice_lines(tx.fir(bits, tx.TX_TAPS), start=start, vcm=tx.receiver_vcm(vdd), pad_p="ch_p", pad_n="ch_n")


# Clock path

def clock_run(corner):
    """Delay from the clock pads to the slicer clocks, from a few clock cycles through the front end."""
    start = 100e-12
    first_edge = start + 0.2e-9
    stop = first_edge + (PULSE_CLOCK_CYCLES + 1) * CLOCK_PERIOD
    body = front_body(corner, first_edge)
    path = deck(corner, "clocks", tx_lines([0] * 8, start, corner.vdd), body, stop, FRONT)
    ngspice.run(path)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "clocks.txt", FRONT)
    return clock_path_delay(time_axis, vectors, corner.vdd)


def clock_path_delay(time_axis, vectors, vdd):
    source = waveform.crossings(time_axis, vectors["v(clk_p)"], vdd / 2, rising=True)
    buffered = waveform.crossings(time_axis, vectors["v(ckp_s)"], vdd / 2, rising=True)
    if len(source) < 4 or len(buffered) < 4:
        raise waveform.WaveformError("clock edges missing in the clock run")
    delays = [after - edge for edge in source[2:] for after in buffered if 0 < after - edge < CLOCK_PERIOD][:4]
    return float(np.median(delays))


# Lane run

def channel_at_rest(vcm):
    """The channel as a cell lane_channel whose lines start at rest, and .ic lines that put its nodes at vcm.

    A transient with uic starts every node at 0 V, and the channel would then ring for many round trips of
    its 3.2 ns delay. At rest the transmitter, the channel and the terminations all sit at vcm with no
    current, so the T lines take that state as their initial condition.
    """
    text = (ROOT / "channel" / "channel.sp").read_text()
    cells = merge.subcircuits(text)
    if "channel" not in cells:
        raise merge.NetlistError("channel.sp holds no subcircuit channel")
    ports, body = cells["channel"]
    lines, nodes = [f".subckt lane_channel {' '.join(ports)}"], set()
    for line in body:
        words = line.split("$")[0].split()
        kind = words[0][0].lower()
        count = {"t": 4, "r": 2, "l": 2, "c": 2}.get(kind)
        if count is None:
            raise merge.NetlistError(f"channel element of unknown kind: {line}")
        nodes.update(words[1:1 + count])
        lines.append(f"{line.split('$')[0].rstrip()} ic={vcm:.6g},0,{vcm:.6g},0" if kind == "t" else line)
    lines.append(".ends lane_channel")
    inner = sorted(nodes - set(ports) - {"0"})
    initial = [f".ic v(xchannel.{node})={vcm:.6g}" for node in inner]
    initial += [f".ic v({node})={vcm:.6g}" for node in ("ch_p", "ch_n", "pad_p", "pad_n")]
    return lines, initial


class OperatingPointError(RuntimeError):
    pass


def run_lane(corner, codes, phase, clock_delay, initial=()):
    """PRBS7 through the whole slice with the trained codes, the clock placed at the model's best phase.

    With initial (.ic lines) the run skips the operating point and starts from those node voltages. Without,
    OperatingPointError means that gmin and source stepping both failed.
    """
    bits = tx.prbs7(LANE_BITS)
    start = 100e-12

    # Rising clk_p at the slicer meets even bit k at its launch plus the phase. The clock starts a few cycles
    # before the first bit arrives, because until then the receiver only idles
    first_sample = start + phase
    clock_edge = first_sample - clock_delay - RESET_CYCLES * CLOCK_PERIOD
    reset_release = clock_edge + RESET_CYCLES * CLOCK_PERIOD + CLOCK_PERIOD / 2
    stop = first_sample + len(bits) * UI + 2 * UI
    saved = SUMMER + CLOCKS + [f"v(data{bit})" for bit in range(16)] + ["v(clk_word)", "i(vsup)"]
    body = slice_body(corner, codes, clock_edge, reset_release) + held_step_lines(clock_edge + clock_delay)
    body += [".save " + " ".join(saved), *initial]
    transmitter, channel = tx_lines(bits, start, corner.vdd), "channel"
    if initial:
        # Start the line at rest: the transmitter idles at vcm for one UI before the first bit
        vcm = tx.receiver_vcm(corner.vdd)
        cell, at_rest = channel_at_rest(vcm)
        body += cell + at_rest
        transmitter = tx.spice_lines([0.0, *tx.fir(bits, tx.TX_TAPS)], start=start - UI, vcm=vcm, pad_p="ch_p",
                                     pad_n="ch_n")
        channel = "lane_channel"
    for max_step in (LANE_MAX_STEP, MAX_STEP):
        path = deck(corner, "lane", transmitter, body, stop, saved, max_step=max_step, initial=bool(initial),
                    channel=channel, transient_op=False)
        started = time.time()
        try:
            ngspice.run(path)
            break
        except ngspice.SimulationError as error:
            log = path.with_suffix(".log").read_text(errors="replace") if path.with_suffix(".log").is_file() else ""
            if not initial and log and stepping_failed(log):
                raise OperatingPointError(f"{path.name}: gmin and source stepping failed") from None
            if max_step == MAX_STEP or not re.search(r"timestep too small", log, re.I):
                raise
            print(f"lane: {error}; repeating the run at a largest step of {MAX_STEP * 1e12:g} ps", flush=True)
    print(f"lane: transistor run took {time.time() - started:.0f} s at a largest step of {max_step * 1e12:g} ps",
          flush=True)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "lane.txt", saved)
    return bits, start, time_axis, vectors


def stepping_failed(log_text):
    """True when an ngspice log shows that gmin and source stepping failed before any transient began."""
    if "Circuit:" not in log_text:
        raise ValueError("not an ngspice log: no circuit title")
    if "Initial Transient Solution" in log_text or "Operating point simulation skipped" in log_text:
        return False
    return bool(re.search(r"gmin stepping failed", log_text, re.I)) and \
        bool(re.search(r"source stepping failed", log_text, re.I))


def words(time_axis, vectors, vdd):
    """Bits of every word after the first, read at the rising edge of clk_word, data0 first."""
    edges = waveform.crossings(time_axis, vectors["v(clk_word)"], vdd / 2, rising=True)
    received = []
    for edge in edges[1:]:
        received += [int(waveform.logic_bits(time_axis, vectors[f"v(data{bit})"], [edge], vdd)[0]) for bit in range(16)]
    return received, edges


def summer_samples(time_axis, vectors, vdd, start, phase):
    """Summer output at every slicer clock edge, with the index of the bit it decides."""
    samples = {}
    for stream, clock in (("e", "v(xdut.ckp_s)"), ("o", "v(xdut.ckn_s)")):
        y = vectors[f"v(xdut.y{stream}_p)"] - vectors[f"v(xdut.y{stream}_n)"]
        for edge in waveform.crossings(time_axis, vectors[clock], vdd / 2, rising=True):
            index = int(round((edge - start - phase) / UI))
            samples[index] = float(waveform.sample(time_axis, y, [edge])[0])
    return samples
