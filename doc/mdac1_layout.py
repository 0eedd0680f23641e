# ==============================================================================
# mdac1_layout.py - PNG plot of the drawn stage 1
# ==============================================================================
import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawn layers only; the kit's marker and text layers are hidden
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/mdac1.gds")
    parser.add_argument("png", nargs="?", default="doc/mdac1_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    lyp = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(lyp)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.active_cellview().cell
    box = cell.dbbox()
    title = lay.Annotation()
    title.p1 = title.p2 = db.DPoint(box.left, box.top + 4)
    title.fmt = f"{cell.name}: {box.width():.1f} x {box.height():.1f} um, drawn layers"
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(title)
    box = box.enlarged(2, 2)
    box.top += 10
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)
    print(f"{args.png}: {args.width} x {height} px of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
