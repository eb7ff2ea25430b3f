import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    source, image = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit("no layout: %s" % source)
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit("no layer properties: %s" % LAYER_PROPERTIES)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # marker layers of the kit hide the devices at this scale
    hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (28, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        layers.next()

    os.makedirs(os.path.dirname(os.path.abspath(image)), exist_ok=True)
    view.save_image(image, 900, 1000)


if __name__ == "__main__":
    main()
