"""Summary of flow/deser_clock_to_q.py"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "deser_clock_to_q.py"


def load():
    spec = importlib.util.spec_from_file_location("deser_clock_to_q", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_envelope_takes_slow_earliest_and_fast_latest():
    script = load()
    results = {"ss_105c": (-29.3, -20.0, 40), "ss_0c": (-27.0, -18.5, 40), "ff_0c": (-14.0, -8.0, 40),
               "ff_105c": (-15.5, -9.1, 40)}
    assert script.envelope(results) == (-29.3, -8.0)


def test_envelope_in_either_order():
    script = load()
    results = {"ss_105c": (-10.0, -2.0, 40), "ss_0c": (-30.0, -25.0, 40), "ff_0c": (-12.0, -6.0, 40),
               "ff_105c": (-11.0, 4.0, 40)}
    assert script.envelope(results) == (-30.0, 4.0)
    results["ss_105c"], results["ff_105c"] = results["ff_105c"], results["ss_105c"]
    assert script.envelope(results) == (-30.0, 4.0)


def test_envelope_missing_corner_fails():
    script = load()
    with pytest.raises(RuntimeError, match="ff_105c"):
        script.envelope({"ss_105c": (-29.3, -20.0, 40), "ss_0c": (-27.0, -18.5, 40), "ff_0c": (-14.0, -8.0, 40)})
