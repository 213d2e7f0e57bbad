import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.path.join("build", "gds", "orcvi_leaves.gds")
PNG = os.path.join("doc", "orcvi_leaves.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH, HEIGHT = 1200, 500
CAPTION = (235, 5)    # a layer of its own, so the caption can't merge with a label


def build_name():
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "layout", "spice")
    return f"make layout at {commit}{' with uncommitted changes' if changed else ''}"


def main():
    if not os.path.exists(GDS):
        raise SystemExit(f"{GDS} is missing: run make layout first")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()

    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    index = layout.layer(*CAPTION)
    text = f"{top.name}, {build_name()}"
    top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(box.left, box.bottom - 0.08 * box.height()))))
    view.add_missing_layers()
    view.set_config("text-visible", "true")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.05 * box.width(), 0.15 * box.height()))

    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}: {text}")


if __name__ == "__main__":
    sys.exit(main())
