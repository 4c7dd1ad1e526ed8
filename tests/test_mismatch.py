import numpy as np
import pytest

from coast import mismatch

CELLS = """
.subckt pair a b vss
N1 a g vss vss nmos_lvt l=20n nfin=2
N2 b g vss vss nmos_lvt l=20n nfin=2
Rg g vss {1k*rscale}
.ends pair
.subckt top x y vss
Xleft x mid vss pair
Xright mid y vss pair
Cw mid 0 {0.15f*wscale*cscale}
.ends top
"""


def draws(lines):
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in lines if "delvtrand=" in line}


def test_draws_have_the_stated_sigma():
    values = [mismatch.draw(7, f"n.x{index}.n1") for index in range(4000)]
    assert abs(np.std(values) / 15e-3 - 1) < 0.05
    assert abs(np.mean(values)) < 1e-3


def test_draw_is_fixed_by_seed_and_path():
    assert mismatch.draw(3, "n.xa.n1") == mismatch.draw(3, "N.XA.N1")
    assert mismatch.draw(3, "n.xa.n1") != mismatch.draw(4, "n.xa.n1")
    assert mismatch.draw(3, "n.xa.n1") != mismatch.draw(3, "n.xa.n2")


def test_flatten_names_nodes_and_devices():
    print("flattening two levels")
    flat = mismatch.flatten(CELLS, ["xdut in out 0 top", "vin in 0 0.5"], seed=1)
    assert any(line.startswith("N.xdut.Xleft.N1 in xdut.Xleft.g 0 0 nmos_lvt") for line in flat)
    assert any(line.startswith("N.xdut.Xright.N2 out xdut.Xright.g 0 0 ") for line in flat)
    assert any(line.startswith("N.xdut.Xleft.N2 xdut.mid ") for line in flat)
    assert "R.xdut.Xleft.Rg xdut.Xleft.g 0 {1k*rscale}" in flat
    assert "C.xdut.Cw xdut.mid 0 {0.15f*wscale*cscale}" in flat
    assert "vin in 0 0.5" in flat
    found = draws(flat)
    assert len(found) == 4 and len(set(found.values())) == 4


def test_device_keeps_its_draw_in_another_bench():
    alone = draws(mismatch.flatten(CELLS, ["xdut in out 0 top"], seed=5))
    beside = draws(mismatch.flatten(CELLS, ["xother p q 0 pair", "xdut in out 0 top"], seed=5))
    assert all(beside[name] == value for name, value in alone.items())


def test_unknown_cell_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(CELLS, ["xdut in out 0 nocell"], seed=1)


def test_wrong_port_count_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(CELLS, ["xdut in 0 top"], seed=1)


def test_second_draw_fails():
    cells = CELLS.replace("nfin=2\nN2", "nfin=2 delvtrand=0.01\nN2")
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(cells, ["xdut in out 0 top"], seed=1)


def test_bad_seed_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(-1, "n.x.n1")


PARALLEL_CELLS = """
.subckt unit a vss
Nwide a a vss vss nmos_lvt l=20n nfin=3 m=50
Nsingle a a vss vss nmos_lvt l=20n nfin=3 m=1
Nplain a a vss vss nmos_lvt l=20n nfin=3
.ends unit
"""


def sample_sigmas(cells, count=3000):
    lines = [f"x{index} a{index} 0 unit" for index in range(count)]
    found = draws(mismatch.flatten(cells, lines, seed=11))
    groups = {}
    for name, value in found.items():
        groups.setdefault(name.split(".")[-1].lower(), []).append(value)
    return {device: float(np.std(values)) for device, values in groups.items()}


def test_parallel_devices_draw_sigma_over_root_m():
    print("sampling 3000 units of m=50, m=1 and plain lines")
    sigmas = sample_sigmas(PARALLEL_CELLS)
    assert abs(sigmas["nwide"] / (15e-3 / np.sqrt(50)) - 1) < 0.06
    assert abs(sigmas["nsingle"] / 15e-3 - 1) < 0.06
    assert abs(sigmas["nplain"] / 15e-3 - 1) < 0.06


def test_parallel_draw_keeps_its_seed_and_path():
    flat = draws(mismatch.flatten(PARALLEL_CELLS, ["xu a 0 unit"], seed=4))
    assert flat["N.xu.Nwide"] == pytest.approx(mismatch.draw(4, "N.xu.Nwide") / np.sqrt(50), rel=1e-5)
    assert flat["N.xu.Nplain"] == pytest.approx(mismatch.draw(4, "N.xu.Nplain"), rel=1e-5)


@pytest.mark.parametrize("form", ["m=50", "M=50", "m = 50", "m= 50", "M =50"])
def test_parallel_count_forms(form):
    print(f"reading {form}")
    assert mismatch.parallel_count(f"N1 d g s b nmos_lvt l=20n {form} nfin=3") == 50
    cells = PARALLEL_CELLS.replace("m=50", form)
    flat = draws(mismatch.flatten(cells, ["xu a 0 unit"], seed=4))
    assert flat["N.xu.Nwide"] == pytest.approx(mismatch.draw(4, "N.xu.Nwide") / np.sqrt(50), rel=1e-5)


def test_model_name_and_fins_are_not_m():
    assert mismatch.parallel_count("Nm d g s b nmos_lvt l=20n nfin=3") == 1


@pytest.mark.parametrize("form", ["m=0", "m=-3", "m=abc", "m=", "m=2.5", "m={50}", "m=50 m=2"])
def test_garbled_parallel_count_fails(form):
    print(f"rejecting {form}")
    cells = PARALLEL_CELLS.replace("m=50", form)
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(cells, ["xu a 0 unit"], seed=4)
