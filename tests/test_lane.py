"""Lane bench measurement tests."""

import numpy as np
import pytest

from coast import gen_slice, lane, waveform

VDD = 0.7


def square(time_axis, edges, period):
    """A 0/VDD clock that rises at each of the given edges and stays high for half a period."""
    level = np.zeros_like(time_axis)
    for edge in edges:
        level[(time_axis >= edge) & (time_axis < edge + period / 2)] = VDD
    return level


def test_codes_thermometer_sign_and_twos_complement():
    print("checking code ports for tap1 3, taps (-2, 0, 1, -15), level 5, trim -1 and 2")
    codes = lane.Codes(tap1=3, taps=(-2, 0, 1, -15), level=5, trims={"de": -1, "do": 2, "ee": 0, "eo": -256})
    levels = codes.levels()
    assert [levels[f"tap1_t{unit}"] for unit in range(5)] == [1, 1, 1, 0, 0]
    assert sum(levels[f"tap1_t{unit}"] for unit in range(gen_slice.TAP1_UNITS)) == 3
    assert levels["tap2_s"] == 1 and sum(levels[f"tap2_t{unit}"] for unit in range(15)) == 2
    assert levels["tap3_s"] == 0 and sum(levels[f"tap3_t{unit}"] for unit in range(15)) == 0
    assert levels["tap4_s"] == 0 and levels["tap4_t0"] == 1 and levels["tap4_t1"] == 0
    assert levels["tap5_s"] == 1 and all(levels[f"tap5_t{unit}"] for unit in range(15))
    assert [levels[f"dlev{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert all(levels[f"trim_de{bit}"] for bit in range(9))
    assert [levels[f"trim_do{bit}"] for bit in range(9)] == [0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert [levels[f"trim_eo{bit}"] for bit in range(9)] == [0] * 8 + [1]
    ports = set(gen_slice.slice_ports())
    assert set(levels) <= ports


def word_waveform(words_sent, period=16 * lane.UI):
    time_axis = np.arange(0, (len(words_sent) + 2) * period, 1e-12)
    edges = [period * (index + 1.5) for index in range(len(words_sent))]
    vectors = {"v(clk_word)": square(time_axis, edges, period)}
    for bit in range(16):
        level = np.zeros_like(time_axis)
        for index, word in enumerate(words_sent):
            # Each word is stable from one UI before its clk_word edge to half a word after it
            inside = (time_axis >= edges[index] - 8 * lane.UI) & (time_axis < edges[index] + 8 * lane.UI)
            level[inside] = VDD * ((word >> bit) & 1)
        vectors[f"v(data{bit})"] = level
    return time_axis, vectors


def test_words_give_bit_zero_first_and_skip_the_first_edge():
    sent = [0x0001, 0x8000, 0x00F0, 0xA5A5]
    print(f"reading words {[hex(word) for word in sent]}")
    time_axis, vectors = word_waveform(sent)
    received, edges = lane.words(time_axis, vectors, VDD)
    assert len(edges) == 4
    expected = []
    for word in sent[1:]:
        expected += [(word >> bit) & 1 for bit in range(16)]
    assert list(received) == expected


def test_words_fail_on_an_undecided_level():
    print("checking that a data line at mid-supply fails")
    time_axis, vectors = word_waveform([0x0000, 0x0000, 0x0000])
    vectors["v(data3)"] = np.full_like(time_axis, VDD / 2)
    with pytest.raises(waveform.WaveformError):
        lane.words(time_axis, vectors, VDD)


def test_summer_samples_map_edges_to_bits():
    print("checking summer samples against known levels on both streams")
    phase, start = 40e-12, 100e-12
    time_axis = np.arange(0, 2e-9, 0.25e-12)
    even_edges = [start + phase + 2 * index * lane.UI for index in range(8)]
    odd_edges = [edge + lane.UI for edge in even_edges]
    vectors = {"v(xdut.ckp_s)": square(time_axis, even_edges, lane.CLOCK_PERIOD),
               "v(xdut.ckn_s)": square(time_axis, odd_edges, lane.CLOCK_PERIOD)}

    # Even summer sits at +30 mV, odd summer at -20 mV, with opposite legs swapped
    vectors["v(xdut.ye_p)"] = np.full_like(time_axis, 0.465)
    vectors["v(xdut.ye_n)"] = np.full_like(time_axis, 0.435)
    vectors["v(xdut.yo_p)"] = np.full_like(time_axis, 0.440)
    vectors["v(xdut.yo_n)"] = np.full_like(time_axis, 0.460)
    samples = lane.summer_samples(time_axis, vectors, VDD, start, phase)
    assert sorted(samples)[:4] == [0, 1, 2, 3]
    assert samples[0] == pytest.approx(0.030, abs=1e-6)
    assert samples[1] == pytest.approx(-0.020, abs=1e-6)
    assert samples[6] == pytest.approx(0.030, abs=1e-6)
    assert samples[7] == pytest.approx(-0.020, abs=1e-6)


def test_channel_at_rest_sets_lines_and_nodes_to_vcm():
    print("checking the channel's rest state at 0.45 V")
    cell, initial = lane.channel_at_rest(0.45)
    assert cell[0].startswith(".subckt lane_channel inp inn outp outn") and cell[-1] == ".ends lane_channel"
    lines = [line for line in cell if line[0].lower() == "t"]
    assert lines and all(line.endswith(" ic=0.45,0,0.45,0") for line in lines)
    assert ".ic v(xchannel.p1)=0.45" in initial and ".ic v(pad_p)=0.45" in initial
    assert not any(f"xchannel.{port})" in line for line in initial for port in ("inp", "inn", "outp", "outn", "0"))


def test_channel_at_rest_refuses_an_unknown_element(tmp_path, monkeypatch):
    print("checking that a channel element of unknown kind raises")
    (tmp_path / "channel").mkdir()
    (tmp_path / "channel" / "channel.sp").write_text(".subckt channel inp inn outp outn\nE1 a 0 b 0 1\n.ends channel\n")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.merge.NetlistError):
        lane.channel_at_rest(0.45)
