import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["bias", "itrim", "cp"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP_UM = 10.0


def combine(cells):
    # Cells side by side under one top, each read from its own GDS.
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in cells:
        gds = ROOT / f"build/layout/{name}.gds"
        if not gds.is_file():
            sys.exit(f"core.py: {gds} is missing, run make layout first")
        layout.read(str(gds))
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"core.py: {gds} holds no cell {name}")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/plots/core.png"
    layout = combine(CELLS)
    scratch = ROOT / "build/layout/core_plot.gds"
    layout.write(str(scratch))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(scratch), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 1000, 800)
    print(f"core.py: wrote {output} ({output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
