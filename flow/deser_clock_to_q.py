"""Deserialiser clock-to-q for the logic's SDC"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "deser_tb.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUTPUTS = [f"q{bit}" for bit in range(8)] + ["err"]
CORNERS = {
    "ss_105c": ("SS", 0.665, 105, 1.15, 1.15),
    "ss_0c": ("SS", 0.665, 0, 0.85, 1.15),
    "ff_0c": ("FF", 0.735, 0, 1.15, 0.85),
    "ff_105c": ("FF", 0.735, 105, 0.85, 0.85),
}
# Words after the divider starts, well clear of the reset release at 1.4 ns
FIRST_WORD_NS = 2.5
SEARCH_PS = (-100.0, 400.0)


def corner_deck(corner):
    """The testbench at one corner, writing clkw and every output to a table."""
    models, vdd, temp, rscale, cscale = CORNERS[corner]
    text = DECK.read_text()
    text = text.replace("/opt/pdk/asap7/models/ngspice/7nm_TT.pm", str(PDK / f"asap7/models/ngspice/7nm_{models}.pm"))
    text = text.replace("../circuits/", f"{ROOT}/circuits/")
    text = re.sub(r"^\.param vdd=0\.70 rscale=1 cscale=1 wscale=1$",
                  f".param vdd={vdd} rscale={rscale} cscale={cscale} wscale=1", text, flags=re.MULTILINE)
    text = re.sub(r"^\.temp 25$", f".temp {temp}", text, flags=re.MULTILINE)
    vectors = " ".join(f"v({name})" for name in ["clkw"] + OUTPUTS)
    text = re.sub(r"^quit$", f"wrdata waves.txt {vectors}\nquit", text, count=1, flags=re.MULTILINE)
    if f"vdd={vdd}" not in text or f".temp {temp}" not in text or "wrdata" not in text:
        raise RuntimeError(f"{DECK} no longer has the lines this script rewrites")
    return text


def crossings(time, wave, level):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_to_q(table, vdd):
    """Least and largest delay from a falling clkw to any output change, in ps."""
    columns = numpy.loadtxt(table)
    time = columns[:, 0]
    clkw = columns[:, 1]
    half = vdd / 2
    falls = [t for t in crossings(time, clkw, half) if t > FIRST_WORD_NS * 1e-9 and numpy.interp(t + 1e-12, time, clkw) < half]
    delays = []
    for position, name in enumerate(OUTPUTS):
        wave = columns[:, 2 * position + 3]
        for moment in crossings(time, wave, half):
            near = [moment - fall for fall in falls if SEARCH_PS[0] * 1e-12 < moment - fall < SEARCH_PS[1] * 1e-12]
            if near:
                delays.append(near[0] * 1e12)
    if len(falls) < 5 or len(delays) < 20:
        raise RuntimeError(f"{table}: {len(falls)} word-clock falls and {len(delays)} output changes")
    return min(delays), max(delays), len(delays)


def envelope(results):
    """Earliest and latest change over every corner of {corner: (least, largest, count)}.

    The outputs change before clk_word falls, because clk_word leaves the divider through two more
    inverters, so the slow corners give the earliest change and the fast ones the latest.
    """
    missing = sorted(set(CORNERS) - set(results))
    if missing:
        raise RuntimeError(f"no clock-to-q at {', '.join(missing)}")
    return min(results[corner][0] for corner in CORNERS), max(results[corner][1] for corner in CORNERS)


def main():
    folder = ROOT / "build" / "deser_clock_to_q"
    results = {}
    for corner in CORNERS:
        run = folder / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
        (run / "deser_tb.sp").write_text(corner_deck(corner))
        (run / "waves.txt").unlink(missing_ok=True)
        print(f"deser: running {corner}", flush=True)
        with open(run / "deser_tb.log", "w") as log:
            subprocess.run(["ngspice", "-b", "deser_tb.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                           env=os.environ | {"SPICE_USERINIT_DIR": str(run)}, check=True)
        errors = re.findall(r"^word_errors = (\S+)", (run / "deser_tb.log").read_text(), re.MULTILINE)
        if errors != ["0"]:
            raise RuntimeError(f"{corner}: word_errors {errors}, see {run / 'deser_tb.log'}")
        results[corner] = clock_to_q(run / "waves.txt", CORNERS[corner][1])
        least, largest, count = results[corner]
        print(f"deser: {corner} clock-to-q from the falling word clock {least:.1f} to {largest:.1f} ps "
              f"over {count} output changes", flush=True)
    earliest, latest = envelope(results)
    print(f"clock_to_q_max_ps = {latest:.1f}")
    print(f"clock_to_q_min_ps = {earliest:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
