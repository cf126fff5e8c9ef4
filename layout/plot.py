import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# implant, marker and text layers hide the devices at this size
HIDDEN = {(14, 0), (7, 0), (40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0), (128, 0)}


def main(gds, png, size=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    scale = size / max(box.width(), box.height())
    width, height = max(1, int(box.width() * scale)), max(1, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
