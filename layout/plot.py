import os
import sys

import klayout.lay as lay

GDS = "build/layout/bunlo_core.gds"
PNG = "doc/bunlo_core.png"
HEIGHT = 640  # pixels; the width follows the cell's aspect


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox()
    width = int(HEIGHT * box.width() / box.height()) + 20
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, HEIGHT)
    print(f"made {png} from {gds} ({width} by {HEIGHT} pixels)")


if __name__ == "__main__":
    args = sys.argv[1:] + [GDS, PNG][len(sys.argv) - 1:]
    main(args[0], args[1])
