import os
import sys

import importlib

import klayout.db as db

OUT = os.path.join("build", "gds")
GAP = 10.0    # between leaves on the sheet

# Leaves left to right, each drawn by the module of its own name
LEAVES = ["orcvi_ota2", "orcvi_pseudor", "orcvi_mirror", "orcvi_bias", "orcvi_trimdac", "orcvi_refbuf",
          "orcvi_sf", "orcvi_ota1", "orcvi_mux", "orcvi_rnet"]
SHEET = "orcvi_leaves"


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(SHEET)

    x = 0.0
    for name in LEAVES:
        cell = importlib.import_module(name).draw(layout)
        if cell.name != name:
            raise SystemExit(f"leaf {name} drew a cell named {cell.name}")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        write(layout, cell, os.path.join(OUT, f"{name}.gds"))
        x += box.width() + GAP

    write(layout, top, os.path.join(OUT, f"{SHEET}.gds"))
    print(f"wrote {OUT}/{SHEET}.gds with {', '.join(LEAVES)}")


if __name__ == "__main__":
    sys.exit(main())
