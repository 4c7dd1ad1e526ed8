"""gm/ID table parsing"""

import math
from pathlib import Path

import pytest

from coast import gmid

CASES = Path(__file__).parent / "cases"


def load(name):
    return (CASES / name).read_text()


def test_captured_table():
    table = gmid.to_table(gmid.parse_wrdata(load("gmid_nmos_lvt_tt_25c_vds200.txt")))
    print(f"parsed {len(table)} rows")
    assert len(table) == 11

    # Check the row at vgs = 0.40 V against hand figures
    row = next(row for row in table if abs(row[0] - 0.40) < 1e-9)
    vgs, current, gm_id, gds, cgg, ft = row
    assert current == pytest.approx(9.36864e-6, rel=1e-5)
    assert gm_id == pytest.approx(8.6283, rel=1e-3)
    assert gds == pytest.approx(9.60930e-6, rel=1e-5)
    assert cgg == pytest.approx(4.72541e-17, rel=1e-5)
    assert ft == pytest.approx(272.27e9, rel=1e-3)

    # Check the sweep order and the falling gm/ID of strong inversion
    assert [row[0] for row in table] == sorted(row[0] for row in table)
    assert table[0][2] > table[-1][2]


def test_pmos_signs_become_magnitudes():
    rows = [[-0.3, -2e-6, 4e-5, 1e-6, 3e-17], [-0.4, -6e-6, 6e-5, 5e-6, 4e-17]]
    table = gmid.to_table(rows)
    assert table[1][0] == pytest.approx(0.4)
    assert table[1][1] == pytest.approx(6e-6)
    assert table[1][2] == pytest.approx(10.0)
    assert table[1][5] == pytest.approx(6e-5 / (2 * math.pi * 4e-17))


def test_summary_takes_strong_inversion_side():
    # gm/ID of 10 is crossed on both sides of the peak, only the right one counts
    table = [(0.1, 1e-8, 10.2, 0, 1e-17, 1e9), (0.2, 1e-7, 25.0, 0, 1e-17, 1e10),
             (0.3, 1e-6, 15.0, 0, 1e-17, 1e11), (0.4, 8e-6, 9.9, 0, 1e-17, 2e11)]
    assert gmid.summary(table)[0] == pytest.approx(0.4)
    assert gmid.summary(list(reversed(table)))[0] == pytest.approx(0.4)


@pytest.mark.parametrize("text", [
    load("gmid_garbled.txt"),
    "",
    load("gmid_nmos_lvt_tt_25c_vds200.txt").replace("@n1[gm]", "@n1[gmbs]"),
    load("gmid_nmos_lvt_tt_25c_vds200.txt").replace("4.00000000e-01", "4.000000x0e-01"),
    load("gmid_nmos_lvt_tt_25c_vds200.txt").replace("9.36864089e-06", "nan"),
    load("gmid_nmos_lvt_tt_25c_vds200.txt").splitlines()[0],
])
def test_garbled_output_fails(text):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(text)


def test_deck_sweeps_pmos_negative():
    deck = gmid.make_deck("pmos_lvt", "ss_105c", 0.2, "out.txt")
    assert "7nm_SS.pm" in deck and ".temp 105.0" in deck
    assert "vd d 0 -0.2" in deck
    assert "dc vg 0 -0.7 -0.01" in deck
