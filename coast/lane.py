"""Lane bench."""

import dataclasses
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from coast import eye, gen_slice, lms, merge, ngspice, tx, waveform

ROOT = Path(__file__).resolve().parent.parent
BIT_RATE = 12e9
UI = 1 / BIT_RATE
CLOCK_PERIOD = 2 * UI
# Mean steps over the span from benches/rx_summer_tb.sp at tt_25c (178 mV over 63 units, 72 mV over 30)
TAP1_STEP = 2.8e-3
TAPN_STEP = 2.4e-3
LEVEL_STEP = 3.0e-3
SETTLE_BITS = 24
LANE_BITS = 16 * 18
RESET_CYCLES = 4
STEP_TIME_BITS = 40
MAX_STEP = 1e-12
PULSE_CLOCK_CYCLES = 8
# The hardware LMS moves a code once per accumulator overflow and takes two error samples a word
TRAINING_BITS = 20000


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

    def weights(self):
        return np.array([self.tap1 * TAP1_STEP, *(code * TAPN_STEP for code in self.taps)])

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
    summer, units, groups = merge.merged_summer(netlist_text, enable_levels(codes), name="lane_summer")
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


def code_lines(levels):
    """Static code lines, each through 1 ohm from one driver for each level."""
    lines = ["xcode_high 0 code_high vddb 0 lane_code_driver",
             "xcode_low vddb code_low vddb 0 lane_code_driver"]
    lines += [f"r_{port} {'code_high' if level else 'code_low'} {port} 1" for port, level in levels.items()]
    return lines


def deck(corner, name, transmitter, body, stop, saved):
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
             "xchannel ch_p ch_n pad_p pad_n channel",
             "cpad_p pad_p 0 {200f*cscale}",
             "cpad_n pad_n 0 {200f*cscale}",
             *body,
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
             # Idle devices take about 20 Newton iterations a step at the default abstol of 1 pA
             ".options klu method=gear abstol=1e-10 vntol=1e-5 itl4=40",
             ".control",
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
    return lines


def front_body(corner, clock_edge):
    """Termination, bias, buffer and both summers with every tap at 0, loaded by their four slicers.

    The decision inputs of the tap pairs sit at fixed opposite levels, which holds the tap tails. The slicers
    and their clock buffers run for a few cycles, to measure the clock path, and then stop, so the summer
    output carries no kickback while the pulse passes.
    """
    codes = Codes()
    netlist_text = corner.netlist.read_text()
    summer, _, _ = merge.merged_summer(netlist_text, enable_levels(codes), name="lane_summer")
    levels = {port: 0 for port in gen_slice.code_ports()} | {f"trim_{slicer}{bit}": 0 for slicer in
                                                             ("de", "do", "ee", "eo") for bit in range(9)}
    levels |= {f"dlev{bit}": 0 for bit in range(6)}
    levels |= {f"d{tap}{side}": int(side == "p") for tap in range(1, 6) for side in "pn"}
    lines = [summer, *clock_sources(clock_edge, corner.vdd, PULSE_CLOCK_CYCLES), *code_lines(levels),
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
    return lines


SUMMER = ["v(xdut.ye_p)", "v(xdut.ye_n)", "v(xdut.yo_p)", "v(xdut.yo_n)"]
CLOCKS = ["v(xdut.ckp_s)", "v(xdut.ckn_s)", "v(clk_p)", "v(clk_n)"]
FRONT = ["v(ye_p)", "v(ye_n)", "v(yo_p)", "v(yo_n)", "v(ckp_s)", "v(ckn_s)", "v(clk_p)", "v(clk_n)"]


def tx_lines(bits, start, vdd):
    """Transmitter with its fixed pre-equaliser, sitting on the receiver's common mode.

    The board couples the link through capacitors. The bench gives the transmitter the receiver's vcm instead,
    because a coupling capacitor holds the operating point away from vcm for microseconds.
    """
    return tx.spice_lines(tx.fir(bits, tx.TX_TAPS), start=start, vcm=tx.receiver_vcm(vdd), pad_p="ch_p", pad_n="ch_n")


# Pulse response

def pulse_response(corner):
    """Step from -1 to +1 through the front end and summers, taps at 0; the pulse is half the step's first difference."""
    lead = 4
    bits = [0] * lead + [1] * STEP_TIME_BITS
    start = 100e-12
    stop = start + len(bits) * UI + tx.CHANNEL_DELAY
    body = front_body(corner, start + 0.3e-9)
    path = deck(corner, "pulse", tx_lines(bits, start, corner.vdd), body, stop, FRONT)
    ngspice.run(path)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "pulse.txt", FRONT)
    even = vectors["v(ye_p)"] - vectors["v(ye_n)"]

    # Subtract the level before the step and difference it by one UI
    launch = start + lead * UI
    grid = np.arange(launch + tx.CHANNEL_DELAY - 10 * UI, time_axis[-1] - UI, 0.25e-12)
    before = waveform.sample(time_axis, even, [launch + tx.CHANNEL_DELAY - 12 * UI])[0]
    step = waveform.sample(time_axis, even, grid) - before
    delayed = np.interp(grid - UI, grid, step, left=0.0)
    pulse = (step - delayed) / 2
    clock_delay = clock_path_delay(time_axis, vectors, corner.vdd)
    return grid - launch, pulse, clock_delay


def clock_path_delay(time_axis, vectors, vdd):
    source = waveform.crossings(time_axis, vectors["v(clk_p)"], vdd / 2, rising=True)
    buffered = waveform.crossings(time_axis, vectors["v(ckp_s)"], vdd / 2, rising=True)
    if len(source) < 4 or len(buffered) < 4:
        raise waveform.WaveformError("clock edges missing in the pulse run")
    delays = [after - edge for edge in source[2:] for after in buffered if 0 < after - edge < CLOCK_PERIOD][:4]
    return float(np.median(delays))


# Codes and phase from the model's reference LMS

def adapt(pulse_time, pulse, bits):
    """Tap and level codes from the reference LMS, then the phase of the widest eye with those codes."""
    steps = lms.CodeSteps(tap1=TAP1_STEP, taps=TAPN_STEP, level=LEVEL_STEP)
    phase = float(pulse_time[np.argmax(pulse)])
    for _ in range(2):
        cursors, main = eye.cursors_from_pulse(pulse_time, pulse, UI, phase)
        result = lms.hardware_lms(cursors, bits, steps=steps, main_index=main)
        tap1, *taps = (int(code) for code in result.tap_codes)
        codes = Codes(tap1=tap1, taps=tuple(taps), level=int(result.level_code))
        phase, _ = eye.best_phase(pulse_time, pulse, UI, codes.weights(), bits, step=1e-12)
    return codes, phase


# Lane run

def run_lane(corner, codes, phase, clock_delay):
    """PRBS7 through the whole slice with the trained codes, the clock placed at the model's best phase."""
    bits = tx.prbs7(LANE_BITS)
    start = 100e-12

    # Rising clk_p at the slicer meets even bit k at its launch plus the phase. The clock starts a few cycles
    # before the first bit arrives, because until then the receiver only idles
    first_sample = start + phase
    clock_edge = first_sample - clock_delay - RESET_CYCLES * CLOCK_PERIOD
    reset_release = clock_edge + RESET_CYCLES * CLOCK_PERIOD + CLOCK_PERIOD / 2
    stop = first_sample + len(bits) * UI + 2 * UI
    saved = SUMMER + CLOCKS + [f"v(data{bit})" for bit in range(16)] + ["v(clk_word)", "i(vsup)"]
    body = slice_body(corner, codes, clock_edge, reset_release)
    path = deck(corner, "lane", tx_lines(bits, start, corner.vdd), body, stop, saved)
    started = time.time()
    ngspice.run(path)
    print(f"lane: transistor run took {time.time() - started:.0f} s", flush=True)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "lane.txt", saved)
    return bits, start, time_axis, vectors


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


def main():
    corner = Corner.from_environment()
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}", flush=True)

    started = time.time()
    pulse_time, pulse, clock_delay = pulse_response(corner)
    print(f"lane: pulse run took {time.time() - started:.0f} s", flush=True)
    print(f"lane: pulse peak {pulse.max() * 1e3:.1f} mV at {pulse_time[np.argmax(pulse)] * 1e12:.1f} ps, "
          f"clock path {clock_delay * 1e12:.1f} ps", flush=True)

    np.savetxt(corner.folder / "pulse_response.txt", np.column_stack((pulse_time, pulse)), header="time_s pulse_v")
    codes, phase = adapt(pulse_time, pulse, tx.prbs7(TRAINING_BITS))
    print(f"lane: codes tap1 {codes.tap1}, taps 2-5 {codes.taps}, level {codes.level}, phase {phase * 1e12:.1f} ps",
          flush=True)

    bits, start, time_axis, vectors = run_lane(corner, codes, phase, clock_delay)
    received, edges = words(time_axis, vectors, corner.vdd)
    shift, errors, compared = waveform.align(bits, received, max_shift=min(len(bits), len(received)) - 1)
    print(f"lane: {compared} bits compared at shift {shift}, {errors} errors", flush=True)

    samples = summer_samples(time_axis, vectors, corner.vdd, start, phase)
    window = [index for index in samples if SETTLE_BITS + 8 <= index < len(bits)]
    y = np.array([samples[index] for index in window])
    sent = np.array([bits[index] for index in window])
    eye_mv = waveform.eye_height(y, sent) * 1e3

    cursors, main_index = eye.cursors_from_pulse(pulse_time, pulse, UI, phase)
    model = eye.dfe_eye(cursors, main_index, bits, codes.weights())
    model_y = {model.first + index: value for index, value in enumerate(model.y)}
    kept = [index for index in window if index in model_y]
    model_mv = waveform.eye_height(np.array([model_y[index] for index in kept]), np.array([bits[index] for index in kept])) * 1e3
    model_error = abs(model_mv - eye_mv) / abs(eye_mv) * 100
    print(f"lane: model eye {model_mv:.1f} mV over {len(kept)} bits, transistors {eye_mv:.1f} mV over {len(window)}",
          flush=True)

    window_start, window_stop = edges[1], edges[-1]
    energy = waveform.energy_pj(time_axis, -vectors["i(vsup)"], corner.vdd, window_start, window_stop, BIT_RATE)

    summary = {"corner": corner.name, "vdd": corner.vdd, "bits": compared, "errors": errors, "eye_mv": eye_mv,
               "model_eye_mv": model_mv, "energy_pj": energy, "phase_ps": phase * 1e12,
               "clock_delay_ps": clock_delay * 1e12, "tap1": codes.tap1, "taps": list(codes.taps), "level": codes.level,
               "window_start": window_start, "window_stop": window_stop}
    (corner.folder / "lane.json").write_text(json.dumps(summary, indent=1))

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lane: {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f} CPU seconds in all, "
          f"{children.ru_utime + children.ru_stime:.0f} of them in ngspice", flush=True)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_mv = {eye_mv:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"model_error_pct = {model_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
