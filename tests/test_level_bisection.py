"""Slicer-level bisection in ngspice"""

import math
import re
import subprocess

import pytest

from coast import blocks

COMMON = 0.45
# One bisection step over +-400 mV in 12 trials
RESOLUTION = 0.8 / 2 ** blocks.BISECTIONS
EDGE = 20e-12
TAU = 5e-12


def slicer_lines(name, offset, gain):
    """A behavioural slicer whose outputs part exponentially from the clock edge on, deciding 1 above offset."""
    growth = f"exp(min(time - {EDGE:g}, 200e-12)/{TAU:g})"
    drive = f"{gain:g}*(v(inp) - v(inn) - {offset:g})*{growth}"
    return [f"b{name}p {name}p 0 v = 0.35 + 0.35*tanh({drive})",
            f"b{name}n {name}n 0 v = 0.35 - 0.35*tanh({drive})"]


def run_deck(tmp_path, offsets, gains, tail=()):
    """Bisect the threshold of slicer a with slicer b beside it, then run the control lines of tail."""
    regeneration, stop = blocks.regeneration_stop((("ap", "an"), ("bp", "bn")))
    probe = blocks.Probe("vip", "vin", COMMON, -0.4, 0.4, "v(ap)", "v(an)")
    lines = ["* level bisection test",
             *blocks.step_sources("vip", "vin", "inp", "inn", COMMON),
             *slicer_lines("a", offsets[0], gains[0]), *slicer_lines("b", offsets[1], gains[1]), regeneration,
             ".control", *stop, "op", "destroy all",
             *blocks.bisection_lines({"threshold": probe}, blocks.BISECTIONS, blocks.LEVEL_LONG_STOP,
                                     blocks.LEVEL_RESOLVED),
             *tail, ".endc", ".end"]
    deck = tmp_path / "levels.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, flags=re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.mark.parametrize("offset", [0.023, -0.061])
def test_bisection_finds_a_known_threshold(tmp_path, offset):
    print(f"bisecting a behavioural slicer with its threshold at {offset * 1e3:+.0f} mV")
    log = run_deck(tmp_path, (offset, -0.2), (100, 100))
    assert printed(log, "threshold") == pytest.approx(offset, abs=RESOLUTION)
    assert printed(log, "unresolved") == 0


def test_trial_stops_once_both_slicers_have_regenerated(tmp_path):
    print("checking that a trial ends at regeneration, and later when the second slicer decides slowly")
    tail = ["alter vip pwl = [ 0 0.45 2e-12 0.475 ]", "alter vin pwl = [ 0 0.45 2e-12 0.425 ]",
            "tran 1p 250p", "let ended = time[length(time) - 1]", "print ended"]
    fast = printed(run_deck(tmp_path, (0.0, 0.0), (100, 100), tail), "ended")
    slow = printed(run_deck(tmp_path, (0.0, 0.0), (100, 10), tail), "ended")

    # The outputs lie 0.7*tanh(x) apart, which passes REGENERATED at x = 0.458; at 50 mV the slicers of 100
    # and 10 per volt start from 5 and 0.5 at the edge
    crossing = math.atanh(blocks.REGENERATED / 0.7)
    assert fast == pytest.approx(EDGE + TAU * math.log(crossing / 5), abs=1.5e-12)
    assert slow == pytest.approx(EDGE + TAU * math.log(crossing / 0.5), abs=1.5e-12)


def test_a_slicer_that_never_decides_counts_every_trial_unresolved(tmp_path):
    print("checking that a slicer without gain leaves all 12 trials unresolved")
    log = run_deck(tmp_path, (0.0, 0.0), (0, 100))
    assert printed(log, "unresolved") == blocks.BISECTIONS


def test_regeneration_stop_refuses_no_slicers():
    print("checking that a stop without slicers raises")
    with pytest.raises(blocks.BlockError):
        blocks.regeneration_stop(())
