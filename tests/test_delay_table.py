"""Delay table parsing"""

from pathlib import Path

import pytest

from coast import delay_table

CASES = Path(__file__).parent / "cases"
FINS = (1, 2)
FANOUTS = (1, 4)


def load(name):
    return (CASES / name).read_text()


def test_captured_run():
    rows = delay_table.parse_output(load("delay_inv_lvt_tt_25c.log"), FINS, FANOUTS)
    print(f"parsed {len(rows)} points")
    assert [(row[0], row[1]) for row in rows] == [(1, 1), (1, 4), (2, 1), (2, 4)]

    # Check one point against the numbers in the log
    fins, fanout, tpr, tpf, trr, trf = rows[1]
    assert tpr == pytest.approx(7.92194, rel=1e-4)
    assert tpf == pytest.approx(7.26209, rel=1e-4)
    assert trr == pytest.approx(11.2649, rel=1e-4)
    assert trf == pytest.approx(9.28825, rel=1e-4)

    # Check that a bigger load is slower and more fins make up for it
    by_point = {(row[0], row[1]): row for row in rows}
    for column in range(2, 6):
        assert by_point[(1, 4)][column] > 1.5 * by_point[(1, 1)][column]
        assert by_point[(2, 4)][column] == pytest.approx(by_point[(1, 4)][column], rel=0.3)


@pytest.mark.parametrize("text", [
    load("delay_garbled.log"),
    "",
    load("delay_inv_lvt_tt_25c.log").replace("delay_row 2 4", "delay_row 2 1"),
    load("delay_inv_lvt_tt_25c.log").replace("delay_row 1 4 ", "delay_row 1 4 -1 "),
    load("delay_inv_lvt_tt_25c.log").replace(
        "delay_row 1 1", " meas tran tpr trig v(in) val=0.35 fall=2 failed!\ndelay_row 1 1"),
])
def test_bad_output_fails(text):
    with pytest.raises(delay_table.DelayTableError):
        delay_table.parse_output(text, FINS, FANOUTS)
