# Layout picture

import os
import sys

import pya


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def render(gds, png, width=1600, height=1000):
    if not os.path.isfile(gds):
        fail(f"no layout {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        fail(f"no layer properties {layers}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


# Take the paths from klayout -rd gds=FILE -rd png=FILE
if "gds" not in globals() or "png" not in globals():
    fail("give -rd gds=FILE -rd png=FILE")
render(gds, png)
