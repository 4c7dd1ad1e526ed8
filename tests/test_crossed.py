"""Crossed-corner compression figures."""

import math

import numpy as np
import pytest

from coast import crossed

SOURCE = np.linspace(-0.8, 0.8, 321)


def transfer(gain, limit):
    return limit * np.tanh(gain * SOURCE / limit) + 0.003


def test_figures_known_answer():
    print("checking a tanh transfer of gain 0.5 and limit 0.3 V at a 0.4 V source")
    found = crossed.figures(SOURCE, transfer(0.5, 0.3), 0.4)
    expected = 20 * math.log10(0.3 * math.tanh(0.5 * 0.4 / 0.3) / (0.5 * 0.4))
    assert found["gain"] == pytest.approx(0.5, rel=1e-3)
    assert found["linear_mv"] == pytest.approx(200.0, rel=1e-3)
    assert found["channel_db"] == pytest.approx(expected, abs=0.01)
    assert found["full_db"] == pytest.approx(expected, abs=0.01)
    assert found["largest_mv"] == pytest.approx(1e3 * 0.3 * math.tanh(0.5 * 0.8 / 0.3), rel=1e-3)


def test_worst_side_is_taken():
    print("checking that the more compressed side counts, on either side")
    output = np.where(SOURCE > 0, 0.3 * np.tanh(0.5 * SOURCE / 0.3), 0.5 * SOURCE)
    harder = crossed.worst_compression(SOURCE, output, 0.4)
    assert harder < -0.5
    assert crossed.worst_compression(-SOURCE[::-1], -output[::-1], 0.4) == pytest.approx(harder, abs=1e-9)


def test_channel_level_follows_tt_25c():
    print("checking that the channel's level is 200 mV over tt_25c's gain at every crossing")
    tables = {"tt_25c": (SOURCE, transfer(0.5, 0.3)), "ss_a": (SOURCE, transfer(0.3, 0.3))}
    level, found = crossed.crossing_figures(tables)
    assert level == pytest.approx(0.4, rel=1e-3)
    assert found["ss_a"]["linear_mv"] == pytest.approx(120.0, rel=1e-3)
    assert found["ss_a"]["channel_db"] > found["tt_25c"]["channel_db"]
    assert found["ss_a"]["full_db"] == pytest.approx(found["tt_25c"]["full_db"], abs=0.01)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_most_compressed_in_both_orders(order):
    print(f"checking the most compressed crossing with the crossings in the order {order}")
    values = {"a": -0.6, "b": -1.2}
    found = {"tt_25c": {"channel_db": -2.0}} | {name: {"channel_db": values[name]} for name in order}
    assert crossed.most_compressed(found) == "b"


def test_bad_input_fails(tmp_path):
    print("checking that missing, garbled and one-sided tables fail")
    with pytest.raises(crossed.CrossedError):
        crossed.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# source_v output_v\n0.1 abc\n0.2 0.3\n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_table(garbled)
    with pytest.raises(crossed.CrossedError):
        crossed.small_signal_gain(SOURCE[SOURCE > 0], SOURCE[SOURCE > 0])
    with pytest.raises(crossed.CrossedError):
        crossed.figures(SOURCE, -transfer(0.5, 0.3), 0.4)
    with pytest.raises(crossed.CrossedError):
        crossed.crossing_figures({"ss_a": (SOURCE, transfer(0.5, 0.3))})
    with pytest.raises(crossed.CrossedError):
        crossed.most_compressed({"tt_25c": {"channel_db": -1.0}, "ss_a": {"channel_db": math.nan}})


def test_main_prints_the_worst(tmp_path, capsys):
    print("checking the report of a run folder with tt_25c and two crossings")
    for name, gain in (("tt_25c", 0.5), ("ss_a", 0.7), ("ff_b", 0.3)):
        folder = tmp_path / name / "compression"
        folder.mkdir(parents=True)
        (tmp_path / name / "result").write_text(" none\n")
        np.savetxt(folder / "compression_table.txt", np.column_stack((SOURCE, transfer(gain, 0.3))))
    assert crossed.main([str(tmp_path)]) == 0
    assert "compresses most at ss_a" in capsys.readouterr().out
    (tmp_path / "ff_b" / "compression" / "compression_table.txt").unlink()
    with pytest.raises(SystemExit):
        crossed.main([str(tmp_path)])
