"""Routed layout of rx_logic as a PNG"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metal layers of the asap7 GDS (layer, datatype) and their colours, lowest first
METALS = [
    ("M1", 19, 0x6f8fbf),
    ("M2", 20, 0x3fa34d),
    ("M3", 30, 0xd9822b),
    ("M4", 40, 0xb03a8f),
    ("M5", 50, 0x2b9bd9),
    ("M6", 60, 0xc9b52a),
    ("M7", 70, 0xd94d3a),
]
TITLE_LAYER = (1000, 0)


def add_title(layout, top, text):
    """Write text as polygons above the cell, as wide as the cell at most."""
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    unit = generator.text(text, layout.dbu, 1.0).bbox()
    scale = min(0.05 * box.width() / (unit.height() * layout.dbu), box.width() / (unit.width() * layout.dbu))
    region = generator.text(text, layout.dbu, scale)
    bounds = region.bbox()
    gap = 0.03 * box.height()
    shift = db.Vector(round(box.left / layout.dbu) - bounds.left, round((box.top + gap) / layout.dbu) - bounds.bottom)
    top.shapes(layout.layer(*TITLE_LAYER)).insert(region.moved(shift))


def run_name(folder, command):
    """Title naming the command, the commit and the state of the RTL of a run."""
    lines = (Path(folder) / "rtl_state.txt").read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{folder}/rtl_state.txt names no commit")
    edited = " with edited RTL" if len(lines) > 1 else ""
    return f"rx_logic routed, {command} on {lines[0].strip()[:7]}{edited}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="command that made the run")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    # Load the final GDS and label it
    gds = Path(arguments.run_folder) / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"
    title = run_name(arguments.run_folder, arguments.run)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        print(f"layout plot: {gds} has no single top cell", file=sys.stderr)
        return 1
    print(f"layout plot: {top.name} from {gds}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um",
          flush=True)
    add_title(layout, top, title)

    # Show the metals and the title only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for name, number, color in METALS + [("title", TITLE_LAYER[0], 0x202020)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@{index + 1}"
        properties.name = name
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Render
    box = view.box()
    height = int(arguments.width * box.height() / box.width())
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.out, arguments.width, height)
    print(f"layout plot: wrote {arguments.out}, {Path(arguments.out).stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
