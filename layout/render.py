import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

# Layers shown, so the image stays readable at a small size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render.py IN.gds OUT.png [WIDTH]")
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"{target}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
