import argparse
import os
import sys

import klayout.lay as lay


def main(arguments=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell with the PDK's layer colours")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--size", type=int, default=600, help="pixels a side")
    options = parser.parse_args(arguments)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (options.gds, properties):
        if not os.path.isfile(path):
            print(f"layout_png: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(options.gds)
    view.max_hier()
    view.load_layer_props(properties)
    view.zoom_fit()
    view.save_image(options.output, options.size, options.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
