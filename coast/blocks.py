"""Block simulations for the model"""

import dataclasses
import math
import re

import numpy as np

from coast import gen_slice, lane, merge, ngspice, trim_ladder, tx, waveform

TEMPERATURES = (0, 35, 70, 105)
# Clock-stopped pulse runs hold no decision, so a coarser step is safe there
QUIET_STEP = 4e-12
PULSE_BITS = 20
PULSE_SCALE = 8
COMPRESSION_SPAN = 0.8


class BlockError(RuntimeError):
    pass


def at_temperature(corner, temperature):
    """The corner with its header's temperature replaced."""
    text = corner.header.read_text()
    if len(re.findall(r"^\.temp\s", text, flags=re.M)) != 1:
        raise BlockError(f"{corner.header} does not hold exactly one .temp line")
    header = corner.folder / f"header_{temperature}c.spice"
    header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature}", text, flags=re.M))
    return dataclasses.replace(corner, header=header)


def quiet_pulse(corner, name):
    """Small-signal pulse at the summer output with the slicer clocks held low, from a -1 to +1 step.

    The step is driven at 1/PULSE_SCALE of the transmitter's swing and the pulse scaled back up, so the pulse
    is the front end's linear response. The model applies the compression of large swings once, from the
    front end's DC transfer. A full-swing step compresses at the summer, so its pulse came out low and
    late and the model counted the compression twice.
    """
    lead = 4
    bits = [0] * lead + [1] * PULSE_BITS
    start = 100e-12
    stop = start + len(bits) * lane.UI + tx.CHANNEL_DELAY
    saved = ["v(ye_p)", "v(ye_n)"]
    body = [*lane.front_body(corner, start + 0.3e-9, clock_cycles=0), ".save " + " ".join(saved)]
    transmitter = tx.spice_lines(tx.fir(bits, tx.TX_TAPS), start=start, vcm=tx.receiver_vcm(corner.vdd),
                                 pad_p="ch_p", pad_n="ch_n", swing_open=tx.SWING_OPEN / PULSE_SCALE)
    # Go straight to gmin stepping, because the plain Newton try failed in every pulse deck of the five corners
    path = lane.deck(corner, name, transmitter, body, stop, saved, max_step=QUIET_STEP, newton_first=False)
    ngspice.run(path)
    time_axis, vectors = waveform.read_wrdata(corner.folder / f"{name}.txt", saved)
    pulse_time, pulse = step_to_pulse(time_axis, vectors["v(ye_p)"] - vectors["v(ye_n)"], start + lead * lane.UI)
    return pulse_time, pulse * PULSE_SCALE


def step_to_pulse(time_axis, even, launch):
    """Pulse of one +1 bit on a grid of 0.25 ps, from the response to a -1 to +1 step launched at launch."""
    arrival = launch + tx.CHANNEL_DELAY
    if time_axis[-1] < arrival + 4 * lane.UI:
        raise BlockError("the run ends before the step has arrived")
    grid = np.arange(arrival - 10 * lane.UI, time_axis[-1] - lane.UI, 0.25e-12)
    before = waveform.sample(time_axis, even, [arrival - 12 * lane.UI])[0]
    step = waveform.sample(time_axis, even, grid) - before
    delayed = np.interp(grid - lane.UI, grid, step, left=0.0)
    return grid - launch, (step - delayed) / 2


def pulses(corner, temperatures=TEMPERATURES):
    """Clock-stopped pulses at each temperature of the corner's process, supply and passives."""
    found = {}
    for temperature in temperatures:
        found[temperature] = quiet_pulse(at_temperature(corner, temperature), f"pulse_{temperature}c")
        peak = found[temperature][1].max()
        print(f"blocks: pulse at {temperature} C peaks at {peak * 1e3:.1f} mV", flush=True)
    return found


# DC decks of the front end and one summer

def dc_deck(corner, name, body, control, options=""):
    lines = [f"* COAST {name} at {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             lane.CODE_DRIVER,
             "vsup vdd 0 {vdd}",
             "vbench vddb 0 {vdd}",
             "iiref 0 iref 50u",
             "ciref iref 0 {1p*cscale}",
             *body,
             # A shunt of 1 pS lets gmin stepping start without moving any bias measurably
             f".options klu abstol=1e-10 vntol=1e-5 rshunt=1e12 {options}".rstrip(),
             ".control",
             *control,
             ".endc",
             ".end"]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


FRONT_NETS = ("bin_p", "bin_n", "vcm", "vbn", "vbp", "buf_p", "buf_n")
SLICE_INSTANCES = ("xterm", "xbias", "xbuf", "xsum_e", "xsum_o", "xlevel", "xtrim_de", "xtrim_do", "xtrim_ee",
                   "xtrim_eo")
TAP1_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
FINE_GMIN = "gminfactor=3"


def front_end(cal):
    """Termination, bias and buffer, with cal from a bench source."""
    lines = [f"vcal cal 0 {'{vdd}' if cal else 0}",
             "xterm pad_p pad_n bin_p bin_n vcm cal vdd 0 rx_term",
             "xbias iref vbn vbp vdd 0 rx_bias",
             "xbuf bin_p bin_n buf_p buf_n vbn vdd 0 rx_buffer",
             "xcode_high 0 code_high vddb 0 lane_code_driver",
             "xcode_low vddb code_low vddb 0 lane_code_driver"]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in FRONT_NETS]


def merged_summers(netlist_text, settings):
    """One merged summer cell for each entry of settings (name to Codes), with the tap units defined once."""
    units, cells = {}, []
    for name, codes in settings.items():
        text, _, _ = merge.merged_summer(netlist_text, lane.enable_levels(codes), name=f"summer_{name}", parallel=True)
        for subcircuit, (ports, body) in merge.subcircuits(text).items():
            block = "\n".join([f".subckt {subcircuit} {' '.join(ports)}", *body, f".ends {subcircuit}"])
            if subcircuit.startswith("summer_"):
                cells.append(block)
            elif units.setdefault(subcircuit, block) != block:
                raise BlockError(f"two different cells named {subcircuit}")
    return "\n".join([*units.values(), *cells])


def summer_instance(name, cell, codes, decision):
    """A merged summer on the buffer output, its code and decision lines tied to the code drivers."""
    levels = {port: level for port, level in codes.levels().items() if port in gen_slice.code_ports()}
    for tap in range(1, 6):
        levels[f"d{tap}p"] = int(decision > 0)
        levels[f"d{tap}n"] = int(decision < 0)
    ports = ["vdd", "0", "buf_p", "buf_n", f"{name}_p", f"{name}_n"]
    ports += [f"{name}_d{tap}{side}" for tap in range(1, 6) for side in "pn"]
    ports += [f"{name}_{port}" for port in gen_slice.code_ports()] + ["vbn", f"summer_{cell}"]
    lines = [gen_slice.wrap([f"xs_{name}", *ports])]
    lines += [f"r_{name}_{port} {'code_high' if level else 'code_low'} {name}_{port} 1" for port, level in levels.items()]
    return lines + [f"cw_{name}_{side} {name}_{side} 0 {{0.15f*wscale*cscale}}" for side in "pn"]


def printed(log_text, names):
    """Values of ngspice print lines 'name = value' in a log, every name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, flags=re.M)
        if len(found) != 1:
            raise BlockError(f"the log prints {name} {len(found)} times")
        values[name] = float(found[0])
    return values


def tap_weights(corner):
    """Tap weights at the summer output, from operating points of merged summers at a set of codes.

    Each code setting is one deck of the front end with two summers on the buffer output, one for each
    decision, which carries no DC gate current. The weight is half the output change between the two
    decisions. Returns the tap-1 weight at TAP1_CODES, the weight of taps 2 to 5 at codes +15 and -15 (the
    four are equal cells, so tap 2 stands for all) and the output common mode at code 0.
    """
    settings = {f"t1c{code}": lane.Codes(tap1=code) for code in TAP1_CODES}
    settings |= {f"t2c{'m' if code < 0 else 'p'}": lane.Codes(taps=(code, 0, 0, 0)) for code in (15, -15)}
    netlist_text = corner.netlist.read_text()
    values = {}
    for name, codes in settings.items():
        body = [merged_summers(netlist_text, {name: codes}), *front_end(cal=True)]
        control, names = ["op"], []
        for decision, side in ((1, "p"), (-1, "n")):
            instance = f"{name}{side}"
            body += summer_instance(instance, name, codes, decision)
            control += [f"let w_{instance} = v({instance}_p) - v({instance}_n)", f"print w_{instance}",
                        f"let common_{instance} = (v({instance}_p) + v({instance}_n))/2", f"print common_{instance}"]
            names += [f"w_{instance}", f"common_{instance}"]
        # Use finer gmin steps first. At ss_0c the deck of tap 2 at -15 failed every stepping method at the
        # default ones after 60 to 100 CPU s, and the finer steps passed every deck tried in about a second
        path = dc_deck(corner, f"tap_weights_{name}", body, control, options=FINE_GMIN)
        try:
            log = ngspice.run(path, quiet=True)
        except ngspice.SimulationError:
            print(f"blocks: {path.name} found no operating point, so it runs again with the default gmin steps",
                  flush=True)
            path = dc_deck(corner, f"tap_weights_{name}_default", body, control)
            log = ngspice.run(path, quiet=True)
        values |= printed(log, names)

    def weight(name):
        return (values[f"w_{name}n"] - values[f"w_{name}p"]) / 2

    tap1 = np.array([weight(f"t1c{code}") for code in TAP1_CODES])
    return tap1, np.array([weight("t2cp"), weight("t2cm")]), values["common_t1c0p"]


def tap1_steps(weights, codes=TAP1_CODES):
    """Step of every tap-1 unit, spread evenly within each interval of the measured codes."""
    codes = np.asarray(codes)
    weights = np.asarray(weights, dtype=float)
    if len(codes) != len(weights) or codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise BlockError("tap-1 weights must be at rising codes from 0 to 63")
    return np.repeat(np.diff(weights) / np.diff(codes), np.diff(codes))


def slice_initial_conditions(corner, codes, prefix):
    """.ic lines for the front end, summers, slicers and DACs, from their own operating point with the codes.

    The bias starts up in about 200 ns, and where the whole slice's operating point fails to converge, ngspice's
    transient operating point leaves it off, so such a lane starts from this solution instead. The clock
    buffers, latches and flip-flops start from 0 V and settle within the first clock cycles, long before the
    first bit arrives through the channel.

    With uic a capacitor starts from the .ic voltages of its two nodes, and a node without one counts as 0 V,
    even a supply. Cvbp and the summers' Cref_a sit between a bias node and vdd, so the supply, the reference
    input and every code line get their .ic too; without them vbp and ref_a start about vdd too high.
    """
    vcm = tx.receiver_vcm(corner.vdd)
    body = [*lane.front_body(corner, 1e-9, clock_cycles=0, codes=codes), f"vsp src_p 0 {vcm:.5f}",
            f"vsn src_n 0 {vcm:.5f}", "rsp src_p pad_p 50", "rsn src_n pad_n 50"]
    path = dc_deck(corner, "slice_initial", body, ["op", "print all"])
    found = re.findall(r"^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", ngspice.run(path), flags=re.M | re.I)
    kept = SLICE_INSTANCES
    nets = set(FRONT_NETS) | {"ye_p", "ye_n", "yo_p", "yo_n", "lev_p", "lev_n"}
    nets |= {f"tr{kind}{stream}_{side}" for kind in "de" for stream in "eo" for side in "pn"}
    lines = [f".ic v({prefix}.{name})={float(value):.6g}" for name, value in found
             if name.split(".")[0] in kept or name in nets]
    shared = {"vdd", "vddb", "iref", "code_high", "code_low", "cal", *codes.levels()}
    lines += [f".ic v({name})={float(value):.6g}" for name, value in found if name in shared]
    if not {"vdd", "iref"} <= {name for name, _ in found}:
        raise BlockError("the slice's front operating point printed no supply or reference node")
    if not any(".xbias." in line for line in lines) or not any(".xsum_o." in line for line in lines):
        raise BlockError("the slice's front operating point printed no bias or summer nodes")
    return lines


def compression(corner):
    """DC transfer of the pads to the summer output with taps at 0, the pads driven behind 50 ohm each."""
    vcm = tx.receiver_vcm(corner.vdd)
    codes = {"c0": lane.Codes()}
    body = [merged_summers(corner.netlist.read_text(), codes), *front_end(cal=False),
            *summer_instance("c0", "c0", codes["c0"], 1)]
    body += ["vdiff diff 0 0",
             f"bp src_p 0 v = {vcm:.5f} + v(diff)/2",
             f"bn src_n 0 v = {vcm:.5f} - v(diff)/2",
             "rsp src_p pad_p 50", "rsn src_n pad_n 50"]
    control = ["save v(c0_p) v(c0_n)", f"dc vdiff {-COMPRESSION_SPAN} {COMPRESSION_SPAN} 0.005",
                "set wr_singlescale", "set wr_vecnames", "wrdata compression.txt v(c0_p)-v(c0_n)"]
    path = dc_deck(corner, "compression", body, control)
    ngspice.run(path)
    data = np.loadtxt(corner.folder / "compression.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 50:
        raise BlockError("compression.txt holds no DC sweep")
    return data[:, 0], data[:, 1]


# Slicer thresholds over level and trim codes

SLICER_POINTS = (("e", 0, 0), ("e", 63, 0), ("e", 0, 64), ("d", 0, 0))
BISECTIONS = 12
# Each trial stops once both slicers have regenerated past REGENERATED, because nothing after the decision
# is read. A decision near threshold can take longer than 90 ps at the slow corners, so a trial runs up to
# LEVEL_LONG_STOP, and one whose probed slicer is still within LEVEL_RESOLVED there counts as unresolved.
REGENERATED = 0.3
LEVEL_RESOLVED = 0.2
LEVEL_LONG_STOP = 250e-12
# Go straight to source stepping at every trial's operating point. The plain Newton try fails on the
# slicer's singular node at rest, and both gmin steppings failed at every trial of the level deck (its
# NAND latches rest at their metastable point) at about 90% of the deck's run.
LEVEL_OPTIONS = ".options noopiter gminsteps=0"


def regeneration_stop(pairs, level=REGENERATED):
    """A source on node regen that follows the least output difference of the slicers in pairs, each a
    (positive, negative) pair of nodes, and control lines that save those nodes and end a transient once
    every one of the slicers lies level volts apart."""
    if not pairs:
        raise BlockError("a regeneration stop needs one slicer or more")
    differences = [f"abs(v({positive}) - v({negative}))" for positive, negative in pairs]
    least = differences[0]
    for difference in differences[1:]:
        least = f"min({least}, {difference})"
    saved = " ".join(f"v({node})" for pair in pairs for node in pair)
    return f"bregen regen 0 v = {least}", [f"save {saved} v(regen)", f"stop when v(regen) > {level:g}"]


@dataclasses.dataclass
class Probe:
    source_p: str
    source_n: str
    common_mode: float
    low: object
    high: object
    out_p: str
    out_n: str


# Inputs step away from their common mode just after the start, so every trial's operating point is the
# same as the last one and converges at once; an altered DC level costs a fresh gmin stepping each trial
INPUT_STEP = 2e-12
TRIAL_STOP = 90e-12


def step_sources(source_p, source_n, node_p, node_n, common_mode):
    return [f"{source_p} {node_p} 0 pwl(0 {common_mode:.5f} {INPUT_STEP:.3g} {common_mode:.5f})",
            f"{source_n} {node_n} 0 pwl(0 {common_mode:.5f} {INPUT_STEP:.3g} {common_mode:.5f})"]


def bisection_lines(probes, trials, stop=TRIAL_STOP, resolved=None, long_stop=None):
    """Control lines that bisect the threshold of several slicers at once, a short run from reset a trial.

    probes maps the printed name of each threshold to its Probe, whose low and high may be expressions of
    the control language. A trial sets each input to its middle, runs one clock edge and reads the sign of
    each slicer's outputs at stop. The vectors live in the constant plot, away from the transient plots
    that each trial drops, so the control block must start with an op and destroy all.

    With resolved, a trial whose outputs lie closer than resolved volts at stop is run again to long_stop,
    and the trials still closer than that are counted in the printed vector unresolved. Without long_stop
    they are counted at stop, which suits a deck whose stop condition ends each trial once it has decided.
    """
    lines = []
    for name, probe in probes.items():
        lines += [f"let low_{name} = {probe.low}", f"let high_{name} = {probe.high}"]
    lines += ["let unresolved = 0", "let trial = 0", f"while trial < {trials}"]
    for name, probe in probes.items():
        lines += [f"  let middle_{name} = 0.5*(low_{name} + high_{name})",
                  f"  let side_p = {probe.common_mode:.5f} + middle_{name}/2",
                  f"  let side_n = {probe.common_mode:.5f} - middle_{name}/2",
                  f"  alter {probe.source_p} pwl = [ 0 {probe.common_mode:.5f} {INPUT_STEP:.3g} $&side_p ]",
                  f"  alter {probe.source_n} pwl = [ 0 {probe.common_mode:.5f} {INPUT_STEP:.3g} $&side_n ]"]
    lines += decision_lines(probes, stop)
    if resolved is not None and long_stop is None:
        for name in probes:
            lines += [f"  if abs(decision_{name}) < {resolved:g}", "    let unresolved = unresolved + 1", "  end"]
    elif resolved is not None:
        lines += ["  let rerun = 0"]
        for name in probes:
            lines += [f"  if abs(decision_{name}) < {resolved:g}", "    let rerun = 1", "  end"]
        lines += ["  if rerun > 0", "    destroy all"]
        lines += ["  " + line for line in decision_lines(probes, long_stop)]
        for name in probes:
            lines += [f"    if abs(decision_{name}) < {resolved:g}", "      let unresolved = unresolved + 1", "    end"]
        lines += ["  end"]
    lines += ["  destroy all"]
    for name in probes:
        lines += [f"  if $decision_{name} > 0", f"    let high_{name} = middle_{name}", "  else",
                  f"    let low_{name} = middle_{name}", "  end"]
    lines += ["  let trial = trial + 1", "end"]
    for name in probes:
        lines += [f"let {name} = 0.5*(low_{name} + high_{name})", f"print {name}"]
    return lines + (["print unresolved"] if resolved is not None else [])


def decision_lines(probes, stop):
    # A stop condition first met at the last point of a transient stays pending and ends the next transient
    # at its first point, so a transient that holds one point only is run again
    lines = [f"  tran 1p {stop:.3g}", "  if length(time) < 2", "    destroy all", f"    tran 1p {stop:.3g}", "  end",
             "  let last = length(time) - 1"]
    for name, probe in probes.items():
        lines += [f"  let decision_{name} = {probe.out_p}[last] - {probe.out_n}[last]",
                  f'  set decision_{name} = "$&decision_{name}"']
    return lines


@dataclasses.dataclass
class SlicerLevels:
    level_step: float
    trim_step: float
    data_offset: float
    error_offset: float


def slicer_levels(corner, common_mode):
    """Thresholds of an error and a data slicer, each with its own trim DAC, found by bisection.

    Each trial starts from reset with one clock edge and reads the sign of the slicer outputs once both
    slicers have regenerated, at most 215 ps after the edge; a trial undecided even then fails. The
    input comes through the summer's load resistance from a common mode of common_mode. A slicer
    decides 1 when y + offset + trim_step*trim - level_step*dlev > 0, so the threshold is
    level_step*dlev - trim_step*trim - offset.
    """
    vdd = corner.vdd
    regeneration, stop = regeneration_stop((("oep", "oen"), ("odp", "odn")))
    body = ["vck ck_src 0 pwl(0 0 20p 0 35p {vdd})", "rck ck_src ck 50",
            "xck ck cks vdd 0 clk_buf",
            *step_sources("vip", "vin", "srcp", "srcn", common_mode),
            "rsp srcp inp {340*rscale}", "rsn srcn inn {340*rscale}", LEVEL_OPTIONS]
    body += [f"vl{bit} l{bit} 0 0" for bit in range(6)]
    body += ["xlevel " + " ".join(f"l{bit}" for bit in range(6)) + " lp ln vdd 0 level_dac",
             "xtrim_e " + " ".join(f"te{bit}" for bit in range(9)) + " tep ten vdd 0 trim_dac",
             "xtrim_d " + " ".join(f"td{bit}" for bit in range(9)) + " tdp tdn vdd 0 trim_dac",
             "xsa_e inp inn tep ten lp ln cks oep oen vdd 0 sa_slicer",
             "xsa_d inp inn tdp tdn 0 0 cks odp odn vdd 0 sa_slicer",
             "xlat_e oep oen qe qbe vdd 0 nand_latch",
             "xlat_d odp odn qd qbd vdd 0 nand_latch",
             regeneration]
    body += [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in
             ("ck", "cks", "inp", "inn", "lp", "ln", "tep", "ten", "tdp", "tdn", "oep", "oen", "odp", "odn",
              "qe", "qbe", "qd", "qbd")]
    # Start both latches holding a 1, because the state a latch holds moves its slicer's threshold
    body += [f".nodeset v(qe)={vdd:g} v(qbe)=0 v(qd)={vdd:g} v(qbd)=0"]

    # Run each trim code in its own deck, started from that code's ladder nodes, because a start taken
    # at one code led the ladder at another to a false operating point
    values = {}
    for trim in sorted({point[2] for point in SLICER_POINTS}):
        points = [(index, point) for index, point in enumerate(SLICER_POINTS) if point[2] == trim]
        codes = {"e": trim if any(kind == "e" for _, (kind, _, _) in points) else 0,
                 "d": trim if any(kind == "d" for _, (kind, _, _) in points) else 0}
        deck = [*body, *(f"vt{kind}{bit} t{kind}{bit} 0 {vdd * value:g}" for kind in "ed"
                         for bit, value in enumerate(trim_ladder.code_bits(codes[kind], 9)))]
        deck += trim_ladder.deck_nodesets(corner.netlist.read_text(), deck,
                                          {"xtrim_e": codes["e"], "xtrim_d": codes["d"]}, vdd)
        control = [*stop, "op", "destroy all"]
        for index, (kind, level, _) in points:
            control += [f"alter vl{bit} dc = {vdd * value:g}"
                        for bit, value in enumerate(trim_ladder.code_bits(level, 6))]
            control += bisection_lines({f"threshold_{index}": Probe("vip", "vin", common_mode, -0.4, 0.4,
                                                                    f"v(o{kind}p)", f"v(o{kind}n)")}, BISECTIONS,
                                       LEVEL_LONG_STOP, LEVEL_RESOLVED)
        path = dc_deck(corner, "slicer_levels" if trim == 0 else f"slicer_levels_trim{trim}", deck, control)
        log_text = ngspice.run(path)
        values |= printed(log_text, [f"threshold_{index}" for index, _ in points])
        unresolved = [float(value) for value in
                      re.findall(r"^unresolved\s*=\s*([-+0-9.eE]+)\s*$", log_text, flags=re.M)]
        if len(unresolved) != len(points) or any(unresolved):
            raise BlockError(f"slicer decisions undecided {LEVEL_LONG_STOP * 1e12:.0f} ps after the start: "
                             f"{unresolved}")
    found = {point: values[f"threshold_{index}"] for index, point in enumerate(SLICER_POINTS)}
    for point, value in found.items():
        if abs(value) > 0.399:
            raise BlockError(f"slicer {point} did not flip inside +-400 mV")

    levels = SlicerLevels(level_step=(found[("e", 63, 0)] - found[("e", 0, 0)]) / 63,
                          trim_step=(found[("e", 0, 0)] - found[("e", 0, 64)]) / 64,
                          data_offset=-found[("d", 0, 0)], error_offset=-found[("e", 0, 0)])
    if levels.level_step <= 0 or levels.trim_step <= 0:
        raise BlockError(f"a DAC moves the threshold the wrong way: {found}")
    return levels


# Slicer kickback and tap-1 settling

FIRST_EDGE = 60e-12
SKIP_CYCLES = 2
KICK_LEVELS = (0.06, -0.06)
KICK_CYCLES = 3
PAD_SWEEP = 0.4
# A fit slightly below zero is the noise of the sampling, not a gain
KICKBACK_NOISE = 0.01
MAX_KICKBACK = 0.5
SETTLE_OVERDRIVE = 15e-3
SETTLE_CYCLES = 4
# A step may ring a little past its final value one UI after the edge
SETTLE_OVERSHOOT = 0.02
LEAST_TAP1_STEP = 5e-3


@dataclasses.dataclass
class SlicerEffects:
    kickback: float
    offset: float
    tap1_settled: float
    stopped: tuple
    clocked: tuple
    settled_one: float
    settled_zero: float
    tap1_step: float
    common_mode: float


def kickback_fit(stopped, clocked):
    """Kickback k and offset from y_clocked = (1 - k)*y_stopped + offset over two or more levels."""
    stopped = np.asarray(stopped, dtype=float)
    clocked = np.asarray(clocked, dtype=float)
    if stopped.ndim != 1 or stopped.shape != clocked.shape or len(stopped) < 2:
        raise BlockError("the kickback fit needs two or more levels, each stopped and clocked")
    if not np.all(np.isfinite(stopped)) or not np.all(np.isfinite(clocked)):
        raise BlockError("a kickback level is NaN or infinite")
    if np.ptp(stopped) < 1e-3:
        raise BlockError(f"the kickback levels lie within {np.ptp(stopped) * 1e3:.3f} mV of each other")
    slope, offset = np.polyfit(stopped, clocked, 1)
    kickback = 1 - slope
    if not -KICKBACK_NOISE <= kickback <= MAX_KICKBACK:
        raise BlockError(f"kickback {kickback:.4f} outside 0 to {MAX_KICKBACK}")
    return max(float(kickback), 0.0), float(offset)


def tap1_settling(time_axis, y, edges, ui=lane.UI, least_step=LEAST_TAP1_STEP):
    """Fraction of each tap-1 step reached one UI after the slicer edge that caused it.

    The step runs from y at the edge to y at the next edge of the same slicer, two UI later, just before
    the next decision moves it again. A decision of 1 lowers y, so the steps are grouped by decision.
    Returns the smaller of the two mean fractions (at most 1), the mean fraction of each decision and the
    mean step.
    """
    edges = [edge for edge in edges if time_axis[0] <= edge and edge + 2 * ui <= time_axis[-1]]
    found = {1: [], 0: []}
    steps = []
    for edge in edges:
        try:
            before, middle, final = waveform.sample(time_axis, y, [edge, edge + ui, edge + 2 * ui])
        except waveform.WaveformError as error:
            raise BlockError(f"tap-1 waveform: {error}") from None
        step = final - before
        if abs(step) < least_step:
            raise BlockError(f"tap-1 step of {step * 1e3:.2f} mV after the edge at {edge * 1e12:.1f} ps")
        fraction = (middle - before) / step
        if not 0 <= fraction <= 1 + SETTLE_OVERSHOOT:
            raise BlockError(f"tap-1 settling {fraction:.3f} outside 0 to {1 + SETTLE_OVERSHOOT:g} after the edge at {edge * 1e12:.1f} ps")
        found[int(step < 0)].append(fraction)
        steps.append(abs(step))
    if not found[1] or not found[0]:
        raise BlockError("tap-1 steps of both decisions are needed")
    by_decision = {decision: float(np.mean(values)) for decision, values in found.items()}
    return min(*by_decision.values(), 1.0), by_decision, float(np.mean(steps))


def read_vectors(path, names):
    try:
        return waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise BlockError(str(error)) from None


def sample_edges(time_axis, vectors, vdd, clock="v(cks)"):
    """Rising crossings of vdd/2 by the buffered clock, past the first cycles."""
    edges = waveform.crossings(time_axis, vectors[clock], vdd / 2, rising=True)
    if len(edges) <= SKIP_CYCLES:
        raise BlockError(f"{len(edges)} buffered clock edges, more than {SKIP_CYCLES} needed")
    return edges[SKIP_CYCLES:]


def slicer_pair(y_p, y_n, clock):
    """A data and an error slicer on one summer output, each with its own trim DAC and NAND latch."""
    lines = ["xlevel " + " ".join(["code_low"] * 6) + " lev_p lev_n vdd 0 level_dac"]
    for kind, level in (("d", "0 0"), ("e", "lev_p lev_n")):
        lines += [f"xtrim_{kind} " + " ".join(["code_low"] * 9) + f" tr{kind}_p tr{kind}_n vdd 0 trim_dac",
                  f"xsa_{kind} {y_p} {y_n} tr{kind}_p tr{kind}_n {level} {clock} o{kind}_p o{kind}_n vdd 0 sa_slicer",
                  f"xlat_{kind} o{kind}_p o{kind}_n q{kind} qb{kind} vdd 0 nand_latch"]
    nets = ["lev_p", "lev_n", *(f"{net}{kind}{side}" for kind in "de" for net in ("tr", "o") for side in ("_p", "_n")),
            "qd", "qbd", "qe", "qbe"]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


def clock_lines(vdd):
    lines = lane.clock_sources(FIRST_EDGE, vdd)
    lines += ["xck clk_p cks vdd 0 clk_buf"]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in ("clk_p", "clk_n", "cks")]


def kickback_run(corner, tap1_code):
    """Summer output with the clocks stopped and clocked, at two pad levels, from one deck."""
    vcm = tx.receiver_vcm(corner.vdd)
    codes = lane.Codes(tap1=tap1_code)
    body = [merged_summers(corner.netlist.read_text(), {"kick": codes}), *front_end(cal=False),
            *summer_instance("y", "kick", codes, 1), *slicer_pair("y_p", "y_n", "cks"), *clock_lines(corner.vdd)]
    # Start the trim ladders cold, because with their nodeset the transient operating point failed at ss_0c
    body += ["vdiff diff 0 0",
             f"bp src_p 0 v = {vcm:.5f} + v(diff)/2",
             f"bn src_n 0 v = {vcm:.5f} - v(diff)/2",
             "rsp src_p pad_p 50", "rsn src_n pad_n 50",
             ".options method=gear itl4=40"]
    stop = FIRST_EDGE + KICK_CYCLES * lane.CLOCK_PERIOD + 40e-12
    saved = ["v(y_p)", "v(y_n)", "v(cks)"]

    # Find the pad levels on a DC sweep, where the sine clocks sit at 0
    control = ["save " + " ".join(saved), f"dc vdiff {-PAD_SWEEP} {PAD_SWEEP} 0.01", "let y = v(y_p) - v(y_n)"]
    names = []
    for index, level in enumerate(KICK_LEVELS):
        control += [f"meas dc pad_{index} when y={level:g}", f'set pad_{index} = "$&pad_{index}"']
        names.append(f"pad_{index}")
    control += ["set wr_singlescale", "set wr_vecnames"]
    for index in range(len(KICK_LEVELS)):
        control += [f"alter vdiff dc = $pad_{index}", f"tran 1p {stop:.6e} 0 1p",
                    f"wrdata kickback_{index}.txt " + " ".join(saved)]
    path = dc_deck(corner, "kickback", body, control)
    pads = printed(ngspice.run(path), names)

    # The first point of each transient is its operating point, where the sine clocks still sit at 0, so it
    # stands for the clock-stopped output at exactly the same pad level
    stopped, clocked, common = [], [], []
    for index in range(len(KICK_LEVELS)):
        time_axis, vectors = read_vectors(corner.folder / f"kickback_{index}.txt", saved)
        y = vectors["v(y_p)"] - vectors["v(y_n)"]
        edges = sample_edges(time_axis, vectors, corner.vdd)
        stopped.append(float(y[0]))
        clocked.append(float(np.mean(waveform.sample(time_axis, y, edges))))
        common.append(float(vectors["v(y_p)"][0] + vectors["v(y_n)"][0]) / 2)
        print(f"blocks: pad {pads[f'pad_{index}'] * 1e3:.1f} mV gives {stopped[-1] * 1e3:.2f} mV stopped and "
              f"{clocked[-1] * 1e3:.2f} mV clocked", flush=True)
    return stopped, clocked, float(np.mean(common))


def settling_run(corner, tap1_code, common_mode):
    """The other summer's output while a slicer decides +-15 mV in turn and its latch drives tap 1."""
    codes = lane.Codes(tap1=tap1_code)
    lines = summer_instance("ys", "settle", codes, 1)
    lines = [line for line in lines if not line.startswith(("r_ys_d1p ", "r_ys_d1n "))]
    body = [merged_summers(corner.netlist.read_text(), {"settle": codes}), *front_end(cal=True), *lines,
            *clock_lines(corner.vdd)]

    # Flip the input late in the reset phase, well clear of the slowest decision
    change = FIRST_EDGE + 0.7 * lane.CLOCK_PERIOD
    high = common_mode + SETTLE_OVERDRIVE / 2
    low = common_mode - SETTLE_OVERDRIVE / 2
    width = lane.CLOCK_PERIOD - 10e-12
    period = 2 * lane.CLOCK_PERIOD
    body += [f"vip srcp 0 pulse({high:.6f} {low:.6f} {change:.6e} 10p 10p {width:.6e} {period:.6e})",
             f"vin srcn 0 pulse({low:.6f} {high:.6f} {change:.6e} 10p 10p {width:.6e} {period:.6e})",
             "rsp srcp inp {340*rscale}", "rsn srcn inn {340*rscale}",
             "xtrim " + " ".join(["code_low"] * 9) + " tr_p tr_n vdd 0 trim_dac",
             "xsa inp inn tr_p tr_n 0 0 cks o_p o_n vdd 0 sa_slicer",
             "xlat o_p o_n ys_d1p ys_d1n vdd 0 nand_latch",
             "xinv ys_d1p ys_d1n i_p i_n vdd 0 hist_inv",
             ".options method=gear itl4=40"]
    body += [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in
             ("inp", "inn", "tr_p", "tr_n", "o_p", "o_n", "ys_d1p", "ys_d1n", "i_p", "i_n")]
    # Start the trim ladder cold, as in the kickback deck
    stop = FIRST_EDGE + SETTLE_CYCLES * lane.CLOCK_PERIOD + 40e-12
    saved = ["v(ys_p)", "v(ys_n)", "v(cks)", "v(ys_d1p)", "v(ys_d1n)"]
    control = ["save " + " ".join(saved), "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.6e} 0 1p",
               "wrdata settling.txt " + " ".join(saved)]
    try:
        ngspice.run(dc_deck(corner, "settling", body, control))
    except ngspice.SimulationError:
        # The cold start of this deck can fail every stepping method after a small change of the front end
        # (at ss_105c), as the tap-weight decks do, so retry with their finer gmin steps
        print("blocks: settling.sp found no operating point, so it runs again with finer gmin steps", flush=True)
        ngspice.run(dc_deck(corner, "settling_fine", body, control, options=FINE_GMIN))
    time_axis, vectors = read_vectors(corner.folder / "settling.txt", saved)
    edges = sample_edges(time_axis, vectors, corner.vdd)
    return tap1_settling(time_axis, vectors["v(ys_p)"] - vectors["v(ys_n)"], edges)


def slicer_effects(corner, tap1_code, common_mode=None):
    """Slicer kickback, its offset and the tap-1 settling at the other phase's edge, at one corner.

    The slicers see the summer output at the summer's own common mode unless common_mode is given.
    """
    stopped, clocked, measured_common = kickback_run(corner, tap1_code)
    kickback, offset = kickback_fit(stopped, clocked)
    print(f"blocks: kickback {kickback:.4f}, offset {offset * 1e3:.2f} mV", flush=True)

    if common_mode is None:
        common_mode = measured_common
    settled, by_decision, step = settling_run(corner, tap1_code, common_mode)
    print(f"blocks: tap 1 settles to {by_decision[1]:.3f} after a 1 and {by_decision[0]:.3f} after a 0 "
          f"of a {step * 1e3:.1f} mV step", flush=True)
    return SlicerEffects(kickback=kickback, offset=offset, tap1_settled=settled, stopped=tuple(stopped),
                         clocked=tuple(clocked), settled_one=by_decision[1], settled_zero=by_decision[0],
                         tap1_step=step, common_mode=common_mode)


# Trim and level DAC settling

TRIM_SETTLE_DECK = lane.ROOT / "benches" / "trim_settle_tb.sp"
# The bench's own tt_25c lines give way to the corner's header and netlist
TRIM_SETTLE_LINES = ((r"^\.include\s+\S*/7nm_\w+\.pm\s*$", '.include "{header}"'),
                     (r"^\.param\s+vdd=.*$", ""),
                     (r"^\.temp\s.*$", ""),
                     (r"^\.include\s+\S*trim_dac\.sp\s*$", '.include "{netlist}"'),
                     (r"^\.include\s+\S*level_dac\.sp\s*$", ""))
SETTLE_WORD = 16 / lane.BIT_RATE


@dataclasses.dataclass(frozen=True)
class DacSettling:
    """Settling of the DACs that training steps: the dither step's residual at the first counted error
    sample, as a fraction of the step, and the single-pole time constants that reach 2% when each DAC does."""
    residual: float
    trim_tau: float
    level_tau: float


def printed_figure(log_text, name):
    """The one non-negative number that a log prints as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise BlockError(f"the log prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name} {found[0]!r} is not a number") from None
    if not np.isfinite(value) or value < 0:
        raise BlockError(f"{name} {value} is not a non-negative figure")
    return value


def trim_settle_residual(log_text):
    """Worst residual of the dither steps in a trim_settle_tb log, as a fraction of the step."""
    return printed_figure(log_text, "trim_settle_pct") / 100


def dac_settling(log_text, word=SETTLE_WORD):
    """Settling of the trim and level DACs from a trim_settle_tb log."""
    two_percent = math.log(50)
    return DacSettling(residual=trim_settle_residual(log_text),
                       trim_tau=printed_figure(log_text, "trim_settle_2pct_words") * word / two_percent,
                       level_tau=printed_figure(log_text, "level_settle_2pct_words") * word / two_percent)


def trim_settling(corner):
    """Settling of the trim DAC under the error slicers' dither, and of the level DAC, at one corner.

    The deck toggles the trim code by 32 about 0 and about +200 every DITHER_WORDS words and reads the
    output at the first error sample that training counts after each change, 2.25 words later at the reset
    values of DITHER_WORDS and SETTLE_WORDS, and steps the level DAC by 32 codes.
    """
    text = TRIM_SETTLE_DECK.read_text()
    for pattern, line in TRIM_SETTLE_LINES:
        text, count = re.subn(pattern, line.format(header=corner.header, netlist=corner.netlist), text, flags=re.M)
        if count != 1:
            raise BlockError(f"{TRIM_SETTLE_DECK.name} holds {count} lines matching {pattern}, not one")
    path = corner.folder / "trim_settle.sp"
    path.write_text(text)
    settling = dac_settling(ngspice.run(path))
    print(f"blocks: trim dither step {settling.residual * 100:.3g}% from settled at the first counted sample, time "
          f"constants trim {settling.trim_tau * 1e9:.3f} ns and level {settling.level_tau * 1e9:.2f} ns", flush=True)
    return settling
