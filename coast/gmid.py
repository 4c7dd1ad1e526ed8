"""gm/ID tables from ngspice"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

MODEL_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

DEVICES = ("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
VDS_LIST = (0.2, 0.35)
VGS_STEP = 0.01
VGS_STOP = 0.7
LENGTH = "20n"

CORNERS = {
    "tt_25c": ("TT", 25.0),
    "ss_105c": ("SS", 105.0),
    "ss_0c": ("SS", 0.0),
    "ff_0c": ("FF", 0.0),
    "ff_105c": ("FF", 105.0),
}

COLUMNS = ("vgs", "id", "gm_id", "gds", "cgg", "ft")
VECTORS = ("@n1[ids]", "@n1[gm]", "@n1[gds]", "@n1[cgg]")


class GmidError(RuntimeError):
    pass


def make_deck(device, corner, vds, out_name):
    process, temp = CORNERS[corner]
    sign = -1.0 if device.startswith("pmos") else 1.0
    saves = " ".join(VECTORS)
    return f"""gm/ID sweep {device} {corner} vds={vds}
.include {MODEL_DIR}/7nm_{process}.pm
.temp {temp}
vg g 0 0
vd d 0 {sign * vds}
N1 d g 0 0 {device} l={LENGTH} nfin=1
.control
set wr_singlescale
set wr_vecnames
save {saves}
dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}
wrdata {out_name} {saves}
.endc
.end
"""


def parse_wrdata(text):
    """Parse a wrdata table with a header of vector names into rows of floats."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError("empty ngspice table")
    header = lines[0]
    expected = ["v-sweep", *VECTORS]
    if header != expected:
        raise GmidError(f"unexpected table header {header}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise GmidError(f"line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise GmidError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"line {number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise GmidError("too few points in ngspice table")
    return rows


def to_table(rows):
    """Turn raw (vg, ids, gm, gds, cgg) rows into gm/ID table rows, magnitudes only."""
    table = []
    for vg, ids, gm, gds, cgg in rows:
        current = abs(ids)
        gm = abs(gm)
        gm_id = gm / current if current > 0 else 0.0
        ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
        table.append((abs(vg), current, gm_id, abs(gds), cgg, ft))
    return table


def run_sweep(device, corner, vds, work_dir):
    work_dir.mkdir(parents=True, exist_ok=True)
    init = work_dir / ".spiceinit"
    init.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    stem = f"{device}_{corner}_vds{int(round(vds * 1000))}"
    out_name = f"{stem}.txt"
    (work_dir / out_name).unlink(missing_ok=True)
    (work_dir / f"{stem}.sp").write_text(make_deck(device, corner, vds, out_name))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work_dir))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work_dir, env=env,
                            capture_output=True, text=True, timeout=300)
    (work_dir / f"{stem}.log").write_text(result.stdout + result.stderr)

    # ngspice can exit 0 after an aborted analysis, so check the log too
    log = result.stdout + result.stderr
    if result.returncode != 0 or "simulation(s) aborted" in log or "Error" in log:
        raise GmidError(f"ngspice failed for {stem}, see {work_dir / (stem + '.log')}")
    table_path = work_dir / out_name
    if not table_path.exists():
        raise GmidError(f"ngspice wrote no table for {stem}")
    return to_table(parse_wrdata(table_path.read_text()))


def write_csv(path, table):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def summary(table, target=10.0):
    """Row closest to a gm/ID target, taken on the strong-inversion side of the peak."""
    table = sorted(table)
    peak = max(range(len(table)), key=lambda index: table[index][2])
    candidates = table[peak:] or table
    return min(candidates, key=lambda row: abs(row[2] - target))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make gm/ID tables on the kit.")
    parser.add_argument("corners", nargs="*", metavar="corner",
                        help=f"one of {', '.join(CORNERS)} (default tt_25c)")
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "build" / "gmid")
    args = parser.parse_args(argv)
    corners = args.corners or ["tt_25c"]
    for corner in corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")

    work_dir = args.out / "run"
    for corner in corners:
        for device in DEVICES:
            for vds in VDS_LIST:
                table = run_sweep(device, corner, vds, work_dir)
                path = args.out / f"{device}_{corner}_vds{int(round(vds * 1000))}.csv"
                write_csv(path, table)
                vgs, current, gm_id, _, _, ft = summary(table)
                print(f"{device:10s} {corner:8s} vds={vds:.2f}: gm/id=10 at vgs={vgs:.3f} V, "
                      f"id={current * 1e6:.2f} uA/fin, ft={ft / 1e9:.0f} GHz -> {path.name}",
                      flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
