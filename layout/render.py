import os
import sys

import klayout.lay as lay

# Metal and MIM layers only; the devices below them are too fine to read at this size.
SHOWN = {"67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44", "64/18", "65/20", "66/20"}


def main(gds, png, title):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.save_image(png, 900, 700)
    print(f"{png}: {title}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
