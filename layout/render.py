import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = ROOT / "doc" / "img" / "core_layout.png"
CELLS = ["dt_loopfilter", "dt_preamp", "dt_latch", "dt_chopper"]
GAP = 20.0

# layer, datatype, colour, shown drawn layers of sky130 only
LAYERS = [
    (64, 20, 0x805040, "nwell"),
    (65, 20, 0x30c030, "diff"),
    (66, 20, 0xd04040, "poly"),
    (68, 20, 0x3060e0, "met1"),
    (69, 20, 0xc040c0, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (89, 44, 0xe0a020, "capm"),
    (71, 20, 0x606060, "met4"),
]


def merged_layout():
    """The leaves side by side in one layout, each read from its own GDS."""
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = GDS / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make layout")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            raise ValueError(f"{path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        offset = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(offset)))
        x += box.width() + GAP
    return layout, top


def render(layout, top, path, width=1200, height=500):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, True)
    view.active_cellview().cell_name = top.name
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def main():
    layout, top = merged_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    render(layout, top, OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError) as error:
        sys.stderr.write(f"{error}\n")
        sys.exit(1)
