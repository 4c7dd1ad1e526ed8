"""Gate delay tables from ngspice"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

MODEL_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

CORNERS = {
    "tt_25c": ("TT", 0.70, 25.0, 1.0),
    "ss_105c": ("SS", 0.665, 105.0, 1.15),
}

CELLS = {
    "inv_lvt": ("inv", "nmos_lvt", "pmos_lvt"),
    "inv_slvt": ("inv", "nmos_slvt", "pmos_slvt"),
    "nand2_lvt": ("nand2", "nmos_lvt", "pmos_lvt"),
}

FINS = (1, 2, 4, 8)
FANOUTS = (1, 2, 3, 4, 5, 6, 7, 8)
COLUMNS = ("fins", "fanout", "tpd_rise_ps", "tpd_fall_ps", "trans_rise_ps", "trans_fall_ps")
ROW_TAG = "delay_row"
PERIOD_PS = 400.0


class DelayTableError(RuntimeError):
    pass


def gate(kind, name, output, inputs, nmos, pmos, fins):
    """Device lines of an inverter or a NAND2 (input a switches, b sits nearest ground)."""
    if kind == "inv":
        (a,) = inputs
        return [f"N{name}n {output} {a} 0 0 {nmos} l=20n nfin={fins}",
                f"N{name}p {output} {a} vdd vdd {pmos} l=20n nfin={fins}"]
    a, b = inputs
    return [f"N{name}na {output} {a} {name}_mid 0 {nmos} l=20n nfin={fins}",
            f"N{name}nb {name}_mid {b} 0 0 {nmos} l=20n nfin={fins}",
            f"N{name}pa {output} {a} vdd vdd {pmos} l=20n nfin={fins}",
            f"N{name}pb {output} {b} vdd vdd {pmos} l=20n nfin={fins}"]


def make_deck(cell, corner, fins_list=FINS, fanouts=FANOUTS):
    kind, nmos, pmos = CELLS[cell]
    process, vdd, temp, cscale = CORNERS[corner]
    extra = ["vdd"] if kind == "nand2" else []
    lines = [
        f"delay table {cell} {corner}",
        f".include {MODEL_DIR}/7nm_{process}.pm",
        f".param vdd={vdd} cscale={cscale} fins=1 loadfins=1",
        f".temp {temp}",
        "Vdd vdd 0 {vdd}",
        f"Vin src 0 pulse(0 {{vdd}} 20p 15p 15p {PERIOD_PS / 2 - 15:g}p {PERIOD_PS:g}p)",
    ]
    # The driver is the same cell, so the input edge is one the cell itself would make
    lines += gate(kind, "drv", "in", ["src", *extra], nmos, pmos, "{fins}")
    lines += gate(kind, "dut", "out", ["in", *extra], nmos, pmos, "{fins}")
    lines += gate(kind, "load", "far", ["out", *extra], nmos, pmos, "{loadfins}")
    lines += ["Cw_in in 0 {0.15f*cscale}", "Cw_out out 0 {0.15f*cscale}",
              "Cw_far far 0 {0.15f*cscale}"]
    # Without a nodeset the operating point can converge to a nonsense state at ss_105c
    lines += [".nodeset v(in)={vdd} v(out)=0 v(far)={vdd}"]
    lo, hi, mid = 0.2 * vdd, 0.8 * vdd, 0.5 * vdd
    fins_text = " ".join(str(value) for value in fins_list)
    fanout_text = " ".join(str(value) for value in fanouts)
    lines += [
        ".control",
        f"foreach fins {fins_text}",
        f"  foreach fanout {fanout_text}",
        "    alterparam fins = $fins",
        "    let load = $fins * $fanout",
        "    alterparam loadfins = $&load",
        "    reset",
        f"    tran 0.25p {2 * PERIOD_PS:g}p",
        # a failed measurement keeps its last value, so clear them first
        "    let tpr = -1",
        "    let tpf = -1",
        "    let trr = -1",
        "    let trf = -1",
        f"    meas tran tpr trig v(in) val={mid:g} fall=2 targ v(out) val={mid:g} rise=2",
        f"    meas tran tpf trig v(in) val={mid:g} rise=2 targ v(out) val={mid:g} fall=2",
        f"    meas tran trr trig v(out) val={lo:g} rise=2 targ v(out) val={hi:g} rise=2",
        f"    meas tran trf trig v(out) val={hi:g} fall=2 targ v(out) val={lo:g} fall=2",
        f"    echo {ROW_TAG} $fins $fanout $&tpr $&tpf $&trr $&trf",
        "  end",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_output(text, fins_list=FINS, fanouts=FANOUTS):
    """Rows (fins, fanout, delays in ps) from an ngspice log, checked for completeness."""
    for line in text.splitlines():
        if "simulation(s) aborted" in line or line.rstrip().endswith("failed!"):
            raise DelayTableError(f"ngspice reported a failure: {line.strip()[:80]}")
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != ROW_TAG:
            continue
        if len(fields) != 7:
            raise DelayTableError(f"line {number}: {len(fields) - 1} fields, expected 6")
        try:
            fins, fanout = int(fields[1]), int(fields[2])
            values = [float(field) * 1e12 for field in fields[3:]]
        except ValueError as error:
            raise DelayTableError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) and 0 < value < PERIOD_PS / 2 for value in values):
            raise DelayTableError(f"line {number}: delay out of range {fields[3:]}")
        if (fins, fanout) in rows:
            raise DelayTableError(f"line {number}: repeated point fins={fins} fanout={fanout}")
        rows[(fins, fanout)] = (fins, fanout, *values)
    expected = {(fins, fanout) for fins in fins_list for fanout in fanouts}
    if set(rows) != expected:
        missing = sorted(expected - set(rows))
        extra = sorted(set(rows) - expected)
        raise DelayTableError(f"points missing {missing[:4]} or unexpected {extra[:4]}")
    return [rows[key] for key in sorted(rows)]


def run_cell(cell, corner, work_dir):
    work_dir.mkdir(parents=True, exist_ok=True)
    (work_dir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    stem = f"{cell}_{corner}"
    (work_dir / f"{stem}.sp").write_text(make_deck(cell, corner))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work_dir))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work_dir, env=env,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (work_dir / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise DelayTableError(f"ngspice exit {result.returncode} for {stem}, see {work_dir}")
    return parse_output(log)


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.4g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make gate delay tables on the kit.")
    parser.add_argument("corners", nargs="*", metavar="corner",
                        help=f"one of {', '.join(CORNERS)} (default: all)")
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "build" / "delay")
    args = parser.parse_args(argv)
    corners = args.corners or list(CORNERS)
    for corner in corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")

    for corner in corners:
        for cell in CELLS:
            print(f"{cell} {corner}: {len(FINS) * len(FANOUTS)} points", flush=True)
            rows = run_cell(cell, corner, args.out / "run")
            path = args.out / f"{cell}_{corner}.csv"
            write_csv(path, rows)
            for fins, fanout, tpr, tpf, trr, trf in rows:
                if fanout == 4:
                    print(f"  fins={fins} fo4: tpd {tpr:.1f}/{tpf:.1f} ps, "
                          f"edges {trr:.1f}/{trf:.1f} ps (rise/fall)", flush=True)
            print(f"  -> {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
