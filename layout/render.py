# Layout picture

import os
import sys

import pya


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def render(gds, png, width=1600, height=1000, labels=True):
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
    view.set_config("text-visible", "true" if labels else "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


# Take the paths from klayout -rd gds=FILE -rd png=FILE
# Optional: -rd width=PIXELS -rd height=PIXELS, and -rd labels=0 to leave the labels out.
if "gds" not in globals() or "png" not in globals():
    fail("give -rd gds=FILE -rd png=FILE")
options = {}
for name in ("width", "height"):
    if name in globals():
        try:
            options[name] = int(globals()[name])
        except ValueError:
            fail(f"{name} is not a whole number of pixels: {globals()[name]!r}")
        if options[name] <= 0:
            fail(f"{name} must be positive")
if "labels" in globals():
    if globals()["labels"] not in ("0", "1"):
        fail(f"labels must be 0 or 1, not {globals()['labels']!r}")
    options["labels"] = globals()["labels"] == "1"
render(gds, png, **options)
