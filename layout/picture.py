#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2"}


def main(argv):
    source, target = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = properties.name.split(".")[0] in SHOWN and properties.name.endswith("drawing")
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 640, 720)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
