#!/usr/bin/env python3
"""Backplane channel build"""

import argparse
import pathlib
import re
import sys

import numpy as np
import scipy.optimize
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE_FILE = ROOT / "channel" / "channel.sp"
TOUCHSTONE_FILE = ROOT / "build" / "channel" / "channel.s4p"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"

LIGHT_SPEED = 299792458.0

# Board material, edge-coupled stripline, odd mode of one leg
ODD_MODE_IMPEDANCE = 50.0
EPSILON_AT_6G = 3.8
LOSS_TANGENT_AT_6G = 0.018
DC_RESISTANCE = 7.9  # ohm/m, 125 um by 17.5 um copper
SKIN_RESISTANCE_1G = 70.0  # ohm/m at 1 GHz, return path and roughness included

# Wideband Debye (Djordjevic-Sarkar) dielectric
DEBYE_LOW = 1e6
DEBYE_HIGH = 1e12

# Take the line delay out at the permittivity of 100 GHz, so the residual phase left to the
# loss cells stays positive up to the top of the fit.
DELAY_FREQUENCY = 100e9

# Loss cell fit
CELL_CORNERS = np.logspace(np.log10(3e6), np.log10(100e9), 6)
FIT_FREQUENCIES = np.logspace(7, np.log10(50e9), 400)
LONGEST_CELL = 0.050

# Channel layout, transmitter to receiver
DAUGHTER_CARD_LENGTH = 0.040
BACKPLANE_LENGTH = 0.400
CONNECTOR_VIA_CAPACITANCE = 0.15e-12
CONNECTOR_IMPEDANCE = 45.0
CONNECTOR_DELAY = 20e-12

# Receiver and transmitter pads, on-die
PAD_CAPACITANCE = 200e-15
WIRE_CAPACITANCE = 0.15e-15
LEG_RESISTANCE = 50.0
LOSS_FREQUENCY = 6e9


def debye_permittivity(frequency, epsilon_infinity, delta_epsilon):
    span = np.log(DEBYE_HIGH / DEBYE_LOW)
    return epsilon_infinity + delta_epsilon / span * np.log(
        (DEBYE_HIGH + 1j * frequency) / (DEBYE_LOW + 1j * frequency))


def line_model():
    """Per-metre constants of the line."""
    def residual(values):
        epsilon = debye_permittivity(LOSS_FREQUENCY, *values)
        return [epsilon.real - EPSILON_AT_6G, -epsilon.imag / epsilon.real - LOSS_TANGENT_AT_6G]

    epsilon_infinity, delta_epsilon = scipy.optimize.fsolve(residual, [3.5, 0.6])
    epsilon_delay = debye_permittivity(DELAY_FREQUENCY, epsilon_infinity, delta_epsilon).real
    return {
        "epsilon_infinity": epsilon_infinity,
        "delta_epsilon": delta_epsilon,
        "inductance": ODD_MODE_IMPEDANCE * np.sqrt(EPSILON_AT_6G) / LIGHT_SPEED,
        "capacitance_6g": np.sqrt(EPSILON_AT_6G) / (LIGHT_SPEED * ODD_MODE_IMPEDANCE),
        "delay": np.sqrt(epsilon_delay) / LIGHT_SPEED,
    }


def series_impedance(frequency, model):
    skin = SKIN_RESISTANCE_1G * np.sqrt(frequency / 1e9) * (1 + 1j)
    return DC_RESISTANCE + skin + 2j * np.pi * frequency * model["inductance"]


def shunt_admittance(frequency, model):
    epsilon = debye_permittivity(frequency, model["epsilon_infinity"], model["delta_epsilon"])
    return 2j * np.pi * frequency * model["capacitance_6g"] * epsilon / EPSILON_AT_6G


def excess_propagation(frequency, model):
    """Propagation constant per metre less the delay that the lossless sections carry."""
    gamma = np.sqrt(series_impedance(frequency, model) * shunt_admittance(frequency, model))
    return gamma - 2j * np.pi * frequency * model["delay"]


def fit_cell(model, length):
    """R||L cells of the series arm of one constant-resistance cell standing for a length of line."""
    # Leave the dc copper to a plain resistor in front of the cell
    exponent = (excess_propagation(FIT_FREQUENCIES, model) - DC_RESISTANCE / (2 * LEG_RESISTANCE)) * length
    target = LEG_RESISTANCE * (np.exp(exponent) - 1)

    # Solve for cell resistances at fixed corners
    omega = 2 * np.pi * FIT_FREQUENCIES
    corner_omega = 2 * np.pi * CELL_CORNERS
    ratio = 1j * omega[:, None] / corner_omega
    basis = ratio / (1 + ratio)
    weight = 1.0 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    resistance, _ = scipy.optimize.nnls(matrix, vector)
    return [(r, r / w) for r, w in zip(resistance, corner_omega) if r > 0]


def trace_elements(model, total, label):
    count = int(np.ceil(total / LONGEST_CELL - 1e-9))
    length = total / count
    cells = fit_cell(model, length)
    elements = []
    for index in range(count):
        name = f"{label}, {index + 1} of {count}, {length * 1e3:.1f} mm"
        elements.append(("line", LEG_RESISTANCE, model["delay"] * length, name))
        elements.append(("resistor", DC_RESISTANCE * length, "copper at dc"))
        elements.append(("cell", cells, "skin and dielectric loss"))
    return elements


def connector_elements(label):
    return [
        ("cap", CONNECTOR_VIA_CAPACITANCE, f"{label} via"),
        ("line", CONNECTOR_IMPEDANCE, CONNECTOR_DELAY, f"{label} pin field"),
        ("cap", CONNECTOR_VIA_CAPACITANCE, f"{label} via"),
    ]


def channel_elements(model=None):
    """One leg of the channel, transmitter to receiver."""
    if model is None:
        model = line_model()
    return (trace_elements(model, DAUGHTER_CARD_LENGTH, "transmit daughter card")
            + connector_elements("transmit connector")
            + trace_elements(model, BACKPLANE_LENGTH, "backplane")
            + connector_elements("receive connector")
            + trace_elements(model, DAUGHTER_CARD_LENGTH, "receive daughter card"))


def cell_impedance(cells, omega):
    return sum(1j * omega * l * r / (r + 1j * omega * l) for r, l in cells)


def element_abcd(element, frequency):
    omega = 2 * np.pi * frequency
    abcd = np.zeros((len(frequency), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 1] = 1
    kind = element[0]
    if kind == "line":
        impedance, angle = element[1], omega * element[2]
        abcd[:, 0, 0] = np.cos(angle)
        abcd[:, 0, 1] = 1j * impedance * np.sin(angle)
        abcd[:, 1, 0] = 1j * np.sin(angle) / impedance
        abcd[:, 1, 1] = np.cos(angle)
    elif kind == "resistor":
        abcd[:, 0, 1] = element[1]
    elif kind == "cell":
        # Matched symmetric two-port, image impedance R0 and exp(theta) = 1 + Z1/R0
        growth = 1 + cell_impedance(element[1], omega) / LEG_RESISTANCE
        cosh = (growth + 1 / growth) / 2
        sinh = (growth - 1 / growth) / 2
        abcd[:, 0, 0] = cosh
        abcd[:, 0, 1] = LEG_RESISTANCE * sinh
        abcd[:, 1, 0] = sinh / LEG_RESISTANCE
        abcd[:, 1, 1] = cosh
    elif kind == "cap":
        abcd[:, 1, 0] = 1j * omega * element[1]
    else:
        raise ValueError(f"unknown element kind {kind!r}")
    return abcd


def leg_abcd(frequency, elements=None):
    """Cascade ABCD matrix of one leg, frequency in Hz (0 allowed)."""
    if elements is None:
        elements = channel_elements()
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros((len(frequency), 2, 2), dtype=complex)
    total[:, 0, 0] = 1
    total[:, 1, 1] = 1
    for element in elements:
        total = total @ element_abcd(element, frequency)
    return total


def pad_abcd(frequency, capacitance):
    element = ("cap", capacitance, "pad")
    return element_abcd(element, np.asarray(frequency, dtype=float))


def pad_capacitance(cscale):
    return (PAD_CAPACITANCE + WIRE_CAPACITANCE) * cscale


def voltage_transfer(frequency, cscale=1.0, rscale=1.0, elements=None):
    """Vout/Vsource of one leg (and of the differential pair) with pads, 50 ohm source, 50*rscale load."""
    pad = pad_abcd(frequency, pad_capacitance(cscale))
    total = pad @ leg_abcd(frequency, elements) @ pad
    source = LEG_RESISTANCE
    load = LEG_RESISTANCE * rscale
    a, b = total[:, 0, 0], total[:, 0, 1]
    c, d = total[:, 1, 0], total[:, 1, 1]
    return 1.0 / (a + b / load + source * c + source * d / load)


def loss_db(frequency=LOSS_FREQUENCY, cscale=1.0, rscale=1.0, elements=None):
    """Loss from the matched insertion gain, -20 log10 |2 Vout/Vsource|."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    gain = 2 * voltage_transfer(frequency, cscale, rscale, elements)
    result = -20 * np.log10(np.abs(gain))
    return result if len(result) > 1 else float(result[0])


def pulse_response(cscale=1.0, rscale=1.0, ui=1 / 12e9, edge_20_80=20e-12, amplitude=0.8,
                   start=100e-12, window=16.384e-9, step=1e-12, elements=None):
    """Differential voltage at the receive pad for one bit of open-circuit height amplitude.

    The bit is a trapezoid with linear edges, 50 % points at start and start + ui.
    """
    count = int(round(window / step))
    frequency = np.fft.rfftfreq(count, step)
    band = frequency <= 100e9
    ramp = edge_20_80 / 0.6
    spectrum = np.zeros(len(frequency), dtype=complex)
    shape = (amplitude * ui * np.sinc(frequency[band] * ui) * np.sinc(frequency[band] * ramp)
             * np.exp(-2j * np.pi * frequency[band] * (start + ui / 2)))
    spectrum[band] = shape * voltage_transfer(frequency[band], cscale, rscale, elements)
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


def leg_network(frequency, elements=None):
    skrf_frequency = skrf.Frequency.from_f(frequency, unit="Hz")
    return skrf.Network(frequency=skrf_frequency,
                        s=skrf.network.a2s(leg_abcd(frequency, elements), LEG_RESISTANCE),
                        z0=LEG_RESISTANCE, name="channel leg")


def differential_network(frequency, elements=None, cscale=None):
    """Four-port of the two uncoupled legs (inp, inn, outp, outn) and its mixed-mode form.

    With cscale given, the pads and their wires are cascaded on both ends.
    """
    leg = leg_network(frequency, elements)
    if cscale is not None:
        pad = skrf.Network(frequency=leg.frequency, z0=LEG_RESISTANCE,
                           s=skrf.network.a2s(pad_abcd(frequency, pad_capacitance(cscale)), LEG_RESISTANCE))
        leg = pad ** leg ** pad
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for plus, minus in ((0, 2), (1, 3)):
        s[:, plus, plus] = leg.s[:, 0, 0]
        s[:, plus, minus] = leg.s[:, 0, 1]
        s[:, minus, plus] = leg.s[:, 1, 0]
        s[:, minus, minus] = leg.s[:, 1, 1]
    single_ended = skrf.Network(frequency=leg.frequency, s=s, z0=LEG_RESISTANCE, name="channel")
    mixed = single_ended.copy()
    mixed.se2gmm(p=2)
    return single_ended, mixed


def reference_leg_network(frequency, model):
    """Leg with distributed lines (skrf media) in place of the fitted cells."""
    skrf_frequency = skrf.Frequency.from_f(frequency, unit="Hz")
    omega = 2 * np.pi * frequency
    impedance = series_impedance(frequency, model)
    admittance = shunt_admittance(frequency, model)
    media = skrf.media.DistributedCircuit(
        frequency=skrf_frequency, z0_port=LEG_RESISTANCE,
        R=impedance.real, L=impedance.imag / omega, G=admittance.real, C=admittance.imag / omega)
    connector = connector_elements("connector")
    pieces = []
    for length in (DAUGHTER_CARD_LENGTH, BACKPLANE_LENGTH, DAUGHTER_CARD_LENGTH):
        if pieces:
            pieces.append(skrf.Network(frequency=skrf_frequency, z0=LEG_RESISTANCE,
                                       s=skrf.network.a2s(leg_abcd(frequency, connector), LEG_RESISTANCE)))
        pieces.append(media.line(length, unit="m"))
    return skrf.network.cascade_list(pieces)


def spice_number(value):
    return f"{value:.6g}"


def write_spice(elements, path=SPICE_FILE):
    lines = [
        "* COAST backplane channel",
        "* Generated by channel/build_channel.py. Do not edit, rerun the script.",
        "",
        "* Each leg is the odd mode of the stripline, and the legs are not coupled. Lossless",
        "* sections carry the delay. Constant-resistance bridged T cells carry the skin and",
        "* dielectric loss without reflection. Board values do not follow rscale or cscale.",
        "* The board ground is the global node 0.",
        "",
        ".subckt channel inp inn outp outn",
    ]
    r0 = spice_number(LEG_RESISTANCE)
    for leg, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        body = []
        count = 0
        node = start

        # Chain the elements, naming nodes in order
        for element in elements:
            kind = element[0]
            count += 1
            after = f"{leg}{count}"
            if kind == "line":
                body.append(f"* {element[3]}")
                body.append(f"T{after} {node} 0 {after} 0 "
                            f"z0={spice_number(element[1])} td={spice_number(element[2])} rel=10")
            elif kind == "resistor":
                body.append(f"R{after} {node} {after} {spice_number(element[1])} $ {element[2]}")
            elif kind == "cell":
                middle = f"{after}m"
                body.append(f"R{after}a {node} {middle} {r0} $ bridged T arm, line impedance")
                body.append(f"R{after}b {middle} {after} {r0} $ bridged T arm, line impedance")
                series = node
                for index, (resistance, inductance) in enumerate(element[1]):
                    corner = resistance / inductance / (2 * np.pi) / 1e9
                    link = after if index == len(element[1]) - 1 else f"{after}s{index + 1}"
                    body.append(f"R{after}s{index + 1} {series} {link} {spice_number(resistance)}"
                                f" $ series arm, corner {corner:.3g} GHz")
                    body.append(f"L{after}s{index + 1} {series} {link} {spice_number(inductance)}")
                    series = link
                    branch = f"{after}d{index + 1}"
                    body.append(f"R{after}d{index + 1} {middle} {branch} "
                                f"{spice_number(LEG_RESISTANCE ** 2 / resistance)} $ shunt arm, dual of the cell above")
                    body.append(f"C{after}d{index + 1} {branch} 0 "
                                f"{spice_number(inductance / LEG_RESISTANCE ** 2)}")
            elif kind == "cap":
                count -= 1
                after = node
                body.append(f"C{node}v {node} 0 {spice_number(element[1])} $ {element[2]}")
            node = after
        lines.append("")
        lines.append(f"* leg {leg}")
        lines += [re.sub(rf"\b{node}\b", end, line) for line in body]
    lines += ["", ".ends channel", ""]
    path.write_text("\n".join(lines))


def plot_loss(path=PLOT_FILE, title=None, printed=None):
    """Loss at every corner, each curve's 6 GHz point marked, with the loss that a channel run printed at
    each corner (printed, in dB by corner) where given. Returns the marked points in dB by corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 801)
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    points = {}
    for corner, (rscale, cscale) in CORNERS.items():
        line, = axes.plot(frequency / 1e9, loss_db(frequency, cscale, rscale), linewidth=1.0,
                          label=f"{corner} (rscale {rscale}, cscale {cscale})")
        points[corner] = loss_db(LOSS_FREQUENCY, cscale, rscale)
        axes.plot([LOSS_FREQUENCY / 1e9], [points[corner]], "o", color=line.get_color(), markersize=4)
        if printed:
            axes.plot([LOSS_FREQUENCY / 1e9], [printed[corner]], "x", color="black", markersize=7)
    if printed:
        axes.plot([], [], "x", color="black", label="the run's loss_db at 6 GHz")
    axes.annotate(f"{points['tt_25c']:.2f} dB at 6 GHz, tt_25c", (LOSS_FREQUENCY / 1e9, points["tt_25c"]),
                  textcoords="offset points", xytext=(8, -14), fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, 60)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left", fontsize=7)
    if title:
        axes.set_title(title, fontsize=8)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")
    return points


CORNERS = {
    "tt_25c": (1.0, 1.0),
    "ss_105c": (1.15, 1.15),
    "ss_0c": (0.85, 1.15),
    "ff_0c": (1.15, 0.85),
    "ff_105c": (0.85, 0.85),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the channel subcircuit")
    parser.add_argument("--plot", action="store_true", help="also draw the loss plot")
    parser.add_argument("--out", type=pathlib.Path, default=SPICE_FILE, help="subcircuit to write")
    arguments = parser.parse_args(argv)

    # Fit line model
    print("fitting loss cells")
    model = line_model()
    elements = channel_elements(model)
    cells = sum(1 for e in elements if e[0] == "cell")
    print(f"  epsilon_infinity {model['epsilon_infinity']:.3f}, delay {model['delay'] * 1e9:.3f} ps/mm, "
          f"{cells} loss cells a leg")

    # Compare fitted leg with distributed line
    frequency = np.linspace(10e6, 20e9, 400)
    ladder = leg_network(frequency, elements)
    reference = reference_leg_network(frequency, model)
    error = np.max(np.abs(ladder.s21.s_db[:, 0, 0] - reference.s21.s_db[:, 0, 0]))
    phase = np.max(np.abs(np.angle(ladder.s21.s[:, 0, 0] / reference.s21.s[:, 0, 0], deg=True)))
    print(f"  fitted leg against distributed line to 20 GHz: |S21| within {error:.2f} dB, "
          f"phase within {phase:.1f} degrees")

    # Report loss at each corner
    for corner, (rscale, cscale) in CORNERS.items():
        print(f"  loss at 6 GHz, {corner} (rscale {rscale}, cscale {cscale}): "
              f"{loss_db(LOSS_FREQUENCY, cscale, rscale, elements):.2f} dB")

    # Write subcircuit and touchstone
    write_spice(elements, arguments.out)
    print(f"wrote {arguments.out}")
    TOUCHSTONE_FILE.parent.mkdir(parents=True, exist_ok=True)
    single_ended, _ = differential_network(np.linspace(0, 50e9, 1001), elements)
    single_ended.write_touchstone(str(TOUCHSTONE_FILE.with_suffix("")), skrf_comment=False)
    print(f"wrote {TOUCHSTONE_FILE.relative_to(ROOT)}")

    if arguments.plot:
        plot_loss()
    return 0


if __name__ == "__main__":
    sys.exit(main())
