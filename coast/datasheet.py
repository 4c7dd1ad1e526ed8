"""Datasheet from a sign-off report"""

import argparse
import csv
import dataclasses
import itertools
import json
import math
import re
import tomllib
from pathlib import Path

from coast import corner_model, lane, slicer_bench, tap1_bench

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "coast.limits.toml"
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
README = ROOT / "README.md"

# The pre-cursor paragraph of the template is written for this reset value of AGREE_LIMIT
AGREE_LIMIT_RESET = 3482
AGREE_SCALE = 4096

# Source of each locked row
TRANSISTORS = "transistors"
EYE_BITS = f"sent bits {lane.EYE_FIRST_BIT} to the last, the first sent being bit 0"
TAP1_CODES = "at the tap-1 bench's codes only (below the table)"
LANE = "transistors, whole slice through pads and channel"
ESTIMATE = "model, estimate"
SOURCES = {
    "prbs_typical": LANE,
    "prbs_corners": LANE,
    "prbs_bits": LANE,
    "eye_height": f"transistors, summer output of the lane, over the {EYE_BITS}",
    "energy": "transistors, supply of the lane, clock buffers included",
    "model_agreement": "model against transistors, same bits and codes",
    "codes_within_reach": "RTL trained on the model, tap steps from transistors",
    "tap1_settling": f"transistors, slicer, latch and summer, {TAP1_CODES}",
    "offset_trimmed": "transistors, with mismatch",
    "trim_range": "transistors, with mismatch",
    "trim_step": "transistors, with mismatch",
    "tap1_span": "transistors, with mismatch",
    "tap1_step": "transistors, with mismatch",
    "tap2_span": "transistors, with mismatch",
    "tap3_span": "transistors, with mismatch",
    "tap4_span": "transistors, with mismatch",
    "tap5_span": "transistors, with mismatch",
    "channel_loss": "passive channel deck, ngspice .ac",
    "timing_margin": ESTIMATE,
    "model_eye": ESTIMATE,
    "tracking_eye": ESTIMATE + ", 0 to 105 °C sweep with tracking",
    "training_time": "RTL simulation on the model",
    "tap1_settling_wires2": f"transistors, slicer, latch and summer, {TAP1_CODES}",
    "eye_height_wires2": ESTIMATE,
    "offset_trimmed_stretch": "transistors, with mismatch",
    "logic_failures": "RTL simulation, cocotb around the model",
    "logic_reset": "RTL simulation, Icarus",
    "flow_setup": "flow, routed logic",
    "flow_hold": "flow, routed logic",
    "flow_violations": "flow, routed logic",
}
# Bits compared at each corner, stated beside the lane's transistor rows but for the eye, which has its own bits
BITS_FIGURE = "lane.bits"
EYE_FIGURE = "lane.eye_mv"
COUNT_UNITS = ("bits", "checks", "markers")


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    at: tuple = ()
    stretch: bool = False
    about: str = ""

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        return min([value - bar for bar in [self.minimum] if bar is not None]
                   + [bar - value for bar in [self.maximum] if bar is not None])

    def worst(self, values):
        return min(values, key=self.margin)

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)} {self.unit}"
        if self.minimum is not None:
            return f"≥ {number(self.minimum)} {self.unit}"
        if self.maximum == 0 and self.unit in COUNT_UNITS:
            return f"0 {self.unit}"
        return f"≤ {number(self.maximum)} {self.unit}"

    def places(self, corner):
        """values.csv places of this row at one corner, one for each combination of its conditions."""
        names = [name for name, _ in self.at]
        return [" ".join([corner, *(f"{name}={value}" for name, value in zip(names, values))])
                for values in itertools.product(*(values for _, values in self.at))]


BITS = Row("prbs_bits", BITS_FIGURE, "bits", minimum=0)


@dataclasses.dataclass
class Line:
    row: Row
    figures: dict
    bits: dict
    status: str
    reason: str = ""


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def load_limits(path):
    """Corner names and [[spec]] rows of the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits {path}: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    rows = []
    for entry in data.get("spec", []):
        if not {"name", "figure"} <= entry.keys():
            raise DatasheetError(f"{path} holds a [[spec]] row without a name or figure")
        if entry.get("samples"):
            raise DatasheetError(f"row {entry['name']} has samples, which the datasheet does not read")
        if entry["name"] not in SOURCES:
            raise DatasheetError(f"row {entry['name']} has no source in coast/datasheet.py")
        unknown = [name for name in entry.get("corners", []) if name not in corners]
        if unknown:
            raise DatasheetError(f"row {entry['name']} names unknown corners {unknown}")
        at = tuple((name.lower(), tuple(value if isinstance(value, list) else [value]))
                   for name, value in sorted(entry.get("at", {}).items()))
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        tuple(entry.get("corners", corners)), at, entry.get("stretch", False), entry.get("about", "")))
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corner or no [[spec]] row")
    return corners, rows


def load_report(path):
    """report.json of a whole signoff run."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read the report {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not {"verdict", "not_run", "figures", "checks"} <= report.keys():
        raise DatasheetError(f"{path} is not a signoff report (verdict, not_run, figures and checks)")
    if report["not_run"] or report.get("early"):
        raise DatasheetError(f"{path} is not of a whole run: {report['not_run'] or 'early'} not run")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(report["figures"], dict) or not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} holds no spec check with items")
    return report


def load_values(path):
    """{row: {place: [(value, unit)]}} from signoff's values.csv; a place may hold several values."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the values {path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path} has no row, where, value and unit columns")
    values = {}
    for record in reader:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not a finite number")
        values.setdefault(record["row"], {}).setdefault(record["where"], []).append((value, record["unit"]))
    return values


def corner_figure(row, values, corner):
    """Worst figure of a row at one corner, over its conditions and every value printed there."""
    found = []
    for place in row.places(corner):
        printed = values.get(row.name, {}).get(place)
        if not printed:
            raise DatasheetError(f"row {row.name} has no figure at {place}")
        for value, unit in printed:
            if unit != row.unit:
                raise DatasheetError(f"row {row.name} at {place} is in {unit!r}, the limits say {row.unit!r}")
            found.append(value)
    return row.worst(found)


def judge(row, values, report):
    """One table line: figures at the corners where the row is judged, bits where it has them, and the
    run's own verdict on the row."""
    figures = {corner: corner_figure(row, values, corner) for corner in row.corners}

    # State the bits compared beside the lane's transistor rows, except the eye, whose source names its bits
    bits = {}
    if row.bench == "lane" and row.figure not in (BITS_FIGURE, EYE_FIGURE) and SOURCES[row.name].startswith(TRANSISTORS):
        bits = {corner: corner_figure(BITS, values, corner) for corner in row.corners}

    # Print a stretch row against its limit, since it gates nothing
    if row.stretch:
        met = row.margin(row.worst(list(figures.values()))) >= 0
        return Line(row, figures, bits, "met (stretch)" if met else "not met (stretch)")

    # Take the verdict and any pending reason of a binding row from the report
    items = [item for item in report["checks"]["spec"]["items"] if item.get("name") == row.name]
    if len(items) != 1 or items[0].get("status") not in ("pass", "fail"):
        raise DatasheetError(f"the report's spec check has no verdict on row {row.name}")
    if items[0]["status"] == "pass":
        return Line(row, figures, bits, "met")
    if "pending" in items[0]:
        return Line(row, figures, bits, "open", items[0]["pending"])
    return Line(row, figures, bits, "not met")


def rst_text(text):
    """Markdown inline code to reStructuredText."""
    return re.sub(r"`([^`]+)`", r"``\1``", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}".rstrip())
    return lines


def readme_section(text, heading):
    """Paragraphs and tables of one README section, as reStructuredText."""
    lines = text.splitlines()
    try:
        start = lines.index(heading) + 1
    except ValueError:
        raise DatasheetError(f"README.md has no section {heading!r}") from None
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith("#")), len(lines))
    blocks, table = [], []

    def close_table():
        if table:
            cells = [[rst_text(cell.strip()) for cell in line.strip().strip("|").split("|")] for line in table]
            if len(cells) < 3 or not all(set(cell) <= set("-: ") for cell in cells[1]):
                raise DatasheetError(f"README.md section {heading!r} holds a table without a header")
            blocks.append(list_table(cells[0], cells[2:]))
            table.clear()

    for line in lines[start:stop]:
        if line.startswith("|"):
            table.append(line)
            continue
        close_table()
        if line.strip():
            blocks.append([rst_text(line.strip())])
    close_table()
    if not blocks:
        raise DatasheetError(f"README.md section {heading!r} is empty")
    return "\n\n".join("\n".join(block) for block in blocks)


def agree_limit_reset(text):
    """Reset value of AGREE_LIMIT in the README register table."""
    match = re.search(r"^\|[^|\n]*\|\s*AGREE_LIMIT\s*\|[^|\n]*\|\s*(\d+)\s*\|", text, re.M)
    if not match:
        raise DatasheetError("README.md's register table has no reset value for AGREE_LIMIT")
    return int(match[1])


def figure_cell(line, corner):
    if corner not in line.figures:
        return ""
    value = line.figures[corner]
    text = number(value)
    if line.row.margin(value) < 0:
        text = f"**{text}**"
    if corner in line.bits:
        bits = number(line.bits[corner])
        text += f" in {bits} bits" if line.row.unit == "bits" else f" ({bits} bits)"
    return text


def bench_cell(row):
    return ", ".join([row.bench, *(f"{name}={','.join(map(str, values))}" for name, values in row.at)])


def results(lines, corners, report, run, codes):
    verdict = report["verdict"]
    text = [
        f"Every figure below comes from {run}, a whole ``signoff run signoff/coast.toml`` whose verdict was "
        f"SIGNOFF {verdict}. You can repeat one bench at one corner with ``signoff sim signoff/coast.toml BENCH "
        "--corner CORNER``, adding ``--at wscale=2`` for the rows at doubled wires. A figure is the worst of the "
        "row's values at its corner, a bold figure misses the limit, and an empty cell is a corner at which "
        "the row is not judged. Stretch rows are printed and gate nothing.",
        "",
    ]
    header = ["Row", "Limit", *corners, "Status", "Source", "Bench"]
    table = [[f"``{line.row.name}``, {line.row.about}".rstrip(", "), line.row.limit(), *(figure_cell(line, corner) for corner in corners),
              line.status, SOURCES[line.row.name], bench_cell(line.row)] for line in lines]
    text += list_table(header, table, [22, 8, *[8] * len(corners), 8, 16, 8])
    text += [
        "",
        f"Model figures marked as estimates come from the statistical eye at a BER of {corner_model.BER:.0e}, "
        f"with {corner_model.DJ * 1e12:g} ps p-p DJ, {corner_model.RJ * 1e12:g} ps rms RJ and "
        f"{corner_model.NOISE * 1e3:g} mV rms input noise. A transistor lane row gives beside each figure the "
        "bits compared at that corner. A count of 0 errors holds over those bits only and proves no error rate. "
        f"The lane's eye height is taken over the {EYE_BITS}, so that the line's start from rest is left out, "
        "and its cells give no count.",
        "",
        "The tap-1 rows were measured at the tap-1 bench's codes only, those of the summer that the latch under "
        f"test feeds: {codes.text()}. The bench runs no other codes, and the rows say nothing of the loop's "
        "time to spare or of what doubled wires cost at any other.",
        "",
        "Open rows",
        "^^^^^^^^^",
        "",
    ]
    opened = [line for line in lines if line.status == "open"]
    missed = [line for line in lines if line.status == "not met"]
    if opened:
        text += ["These binding rows are not met and stand in ``signoff/pending``, which gives the reason:", ""]
        text += [f"- ``{line.row.name}``: {line.reason}" for line in opened]
    else:
        text += ["No binding row stands open in ``signoff/pending``."]
    if missed:
        text += ["", "These binding rows are not met and are not in ``signoff/pending``, so the run failed: "
                 + ", ".join(f"``{line.row.name}``" for line in missed) + "."]
    return "\n".join(text)


def tap1_codes():
    """The codes at which the tap-1 bench measures, from its deck."""
    try:
        return tap1_bench.deck_codes()
    except (OSError, tap1_bench.Tap1Error) as error:
        raise DatasheetError(f"cannot read the tap-1 bench's codes: {error}") from None


def datasheet(report_path, run, limits=LIMITS, template=TEMPLATE, readme=README):
    """Text of the datasheet from a whole run's report.json and the values.csv beside it."""
    if not run.strip():
        raise DatasheetError("name the run that made the report")
    report = load_report(report_path)
    values = load_values(Path(report_path).parent / "spec" / "values.csv")
    corners, rows = load_limits(limits)
    lines = [judge(row, values, report) for row in rows]
    codes = tap1_codes()

    try:
        readme_text = Path(readme).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {readme}: {error.strerror}") from None
    reset = agree_limit_reset(readme_text)
    if reset != AGREE_LIMIT_RESET:
        raise DatasheetError(f"AGREE_LIMIT resets to {reset} in README.md, and the pre-cursor paragraph is "
                             f"written for {AGREE_LIMIT_RESET}: revise it")
    fills = {
        "@HEADER@": f".. Generated by coast/datasheet.py from signoff's report of {run}; do not edit by hand.",
        "@REGISTERS@": readme_section(readme_text, "### Registers"),
        "@AGREE_LIMIT@": f"{reset} ({reset / AGREE_SCALE:.2g})",
        "@REACH@": (f"tap 1 at {slicer_bench.REACH.tap1} and taps 2 to 5 at "
                    f"{', '.join(str(code) for code in slicer_bench.REACH.taps[:-1])} and {slicer_bench.REACH.taps[-1]}"),
        "@RESULTS@": results(lines, corners, report, run, codes),
    }
    text = Path(template).read_text()
    for token, fill in fills.items():
        if token not in text:
            raise DatasheetError(f"{template} has no {token}")
        text = text.replace(token, fill)
    if leftover := re.findall(r"@[A-Z_]+@", text):
        raise DatasheetError(f"{template} holds unknown fields {leftover}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of a whole signoff run")
    parser.add_argument("--run", required=True, help="the run that made the report, as the datasheet names it")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args()
    print(f"datasheet: reading {arguments.report}", flush=True)
    try:
        text = datasheet(arguments.report, arguments.run, arguments.limits)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"datasheet: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
