"""Channel subcircuit against its network"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT))

import build_channel  # noqa: E402

UI = 1 / 12e9
RAMP = 20e-12 / 0.6
START = 100e-12
AMPLITUDE = 0.8
STOP = 6e-9
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""


def run_ngspice(deck, folder, cwd=None):
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT if pathlib.Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi").exists() \
        else SPICEINIT.splitlines()[0] + "\n"
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd or folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def read_loss(log):
    found = re.findall(r"^loss_db = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one loss_db line, found {len(found)}")
    return float(found[0])


def network_loss(frequency, cscale):
    _, mixed = build_channel.differential_network(np.array([frequency]), cscale=cscale)
    return -20 * np.log10(abs(mixed.s[0, 1, 0]))


@pytest.fixture(scope="module")
def elements():
    return build_channel.channel_elements()


def test_generated_file_is_current(tmp_path, elements):
    print("regenerating channel.sp into a scratch folder")
    fresh = tmp_path / "channel.sp"
    build_channel.write_spice(elements, fresh)
    assert fresh.read_text() == build_channel.SPICE_FILE.read_text(), \
        "channel/channel.sp differs from what build_channel.py writes"


def spice_pulse(tmp_path):
    deck = tmp_path / "pulse.sp"
    delay = START - RAMP / 2
    width = UI - RAMP
    pulse = f"{delay:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} 1"
    deck.write_text(f"""channel pulse response
.param rscale=1 cscale=1 wscale=1
.include {build_channel.SPICE_FILE}
Vsp srcp 0 pulse(0 {AMPLITUDE / 2} {pulse})
Vsn srcn 0 pulse(0 {-AMPLITUDE / 2} {pulse})
Rsp srcp txp 50
Rsn srcn txn 50
Ctxp txp 0 {{200f*cscale}}
Ctxn txn 0 {{200f*cscale}}
Cw_txp txp 0 {{0.15f*wscale*cscale}}
Cw_txn txn 0 {{0.15f*wscale*cscale}}
Xchannel txp txn rxp rxn channel
Crxp rxp 0 {{200f*cscale}}
Crxn rxn 0 {{200f*cscale}}
Cw_rxp rxp 0 {{0.15f*wscale*cscale}}
Cw_rxn rxn 0 {{0.15f*wscale*cscale}}
Rtp rxp 0 50
Rtn rxn 0 50
.tran 1p {STOP:.6g} 0 1p
.control
run
linearize v(rxp) v(rxn)
wrdata {tmp_path / 'pulse.txt'} v(rxp)-v(rxn)
.endc
.end
""")
    run_ngspice(deck, tmp_path)
    data = np.loadtxt(tmp_path / "pulse.txt")
    return data[:, 0], data[:, 1]


def network_pulse():
    step = 1e-12
    count = 16384
    frequency = np.fft.rfftfreq(count, step)
    band = frequency <= 100e9
    _, mixed = build_channel.differential_network(frequency[band], cscale=1.0)
    transfer = mixed.s[:, 1, 0] / 2
    spectrum = np.zeros(len(frequency), dtype=complex)
    spectrum[band] = (AMPLITUDE * UI * np.sinc(frequency[band] * UI) * np.sinc(frequency[band] * RAMP)
                      * np.exp(-2j * np.pi * frequency[band] * (START + UI / 2)) * transfer)
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


def test_pulse_response_matches_network(tmp_path):
    print("running a one-bit pulse through the channel in ngspice")
    spice_time, spice_volts = spice_pulse(tmp_path)
    print("inverse FFT of the network with the same terminations")
    fft_time, fft_volts = network_pulse()
    reference = np.interp(spice_time, fft_time, fft_volts)

    spice_peak = spice_volts.max()
    fft_peak = reference.max()
    spice_at = spice_time[np.argmax(spice_volts)]
    fft_at = spice_time[np.argmax(reference)]
    error = np.abs(spice_volts - reference).max()
    print(f"peak {spice_peak * 1e3:.2f} mV at {spice_at * 1e12:.0f} ps in ngspice, "
          f"{fft_peak * 1e3:.2f} mV at {fft_at * 1e12:.0f} ps from the network, "
          f"largest difference {error * 1e3:.2f} mV")

    assert fft_peak > 0.05, "network pulse has no peak"
    assert abs(spice_peak - fft_peak) < 0.01 * fft_peak
    assert abs(spice_at - fft_at) < 2e-12
    assert error < 0.02 * fft_peak


def test_channel_delay_matches_pulse_peak():
    print("checking the transmitter's channel delay against the pulse peak")
    from coast import tx

    time, pulse = network_pulse()
    peak = time[np.argmax(pulse)] - START - UI / 2
    print(f"pulse peak {peak * 1e12:.0f} ps after the middle of the bit, CHANNEL_DELAY {tx.CHANNEL_DELAY * 1e12:.0f} ps")
    assert abs(peak - tx.CHANNEL_DELAY) < 50e-12


@pytest.mark.parametrize("cscale", [1.0, 0.85, 1.15])
def test_deck_loss_matches_network(tmp_path, cscale):
    deck = ROOT / "benches" / "channel.sp"
    if cscale != 1.0:
        text = deck.read_text()
        text = text.replace("../channel/channel.sp", str(build_channel.SPICE_FILE))
        text = text.replace(".param rscale=1 cscale=1 wscale=1", f".param rscale=1 cscale={cscale} wscale=1")
        deck = tmp_path / "channel.sp"
        deck.write_text(text)
    print(f"running the channel bench at cscale {cscale}")
    printed = read_loss(run_ngspice(deck, tmp_path, cwd=deck.parent))
    expected = network_loss(6e9, cscale)
    print(f"loss at 6 GHz: {printed:.3f} dB from the bench, {expected:.3f} dB from the network")
    assert abs(printed - expected) < 0.3


def test_loss_reader_rejects_garbled_output():
    print("checking the loss reader on missing and doubled figures")
    assert read_loss("loss_db = 16.5\n") == 16.5
    with pytest.raises(ValueError):
        read_loss("loss_db = nan-ish\n")
    with pytest.raises(ValueError):
        read_loss("loss_db = 16.5\nloss_db = 16.6\n")
    with pytest.raises(ValueError):
        read_loss("")


def test_unknown_element_fails():
    print("checking that an unknown channel element is refused")
    with pytest.raises(ValueError):
        build_channel.leg_abcd(np.array([1e9]), [("stub", 1.0)])


def test_transmitter_taps_are_current():
    print("recomputing the transmitter taps from the pulse response at the receive pad")
    import choose_tx_taps
    from coast import tx

    assert tuple(choose_tx_taps.choose(verbose=True)) == tuple(tx.TX_TAPS)
