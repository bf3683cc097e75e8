# Picture of a layout for the docs

import os
import sys

import pya

NAME = "render_png"
GENERATOR = "layout/render_png.py"

# The kit's layer properties, under PDK_ROOT
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Picture width, px; the height follows the layout's shape
WIDTH = 1000
HEIGHT_RANGE = (500, 2000)

# Layers that only clutter the view at this scale: labels and marker layers
HIDDEN = {"TEXT.drawing", "Substrate.drawing", "HeatTrans.drawing", "HeatRes.drawing", "EXTBlock.drawing"}


def fail(message):
    print(f"{NAME}: {message}", file=sys.stderr)
    sys.exit(2)


def reason(error):
    """The first line of a KLayout error, without the method that raised it."""
    return str(error).splitlines()[0].split(" in LayoutViewBase.")[0]


def hidden(node):
    return node.name.endswith(".text") or node.name in HIDDEN


def main():
    gds = globals().get("gds")
    out = globals().get("out")
    if not gds or not out:
        fail(f"usage: klayout -zz -rd gds=FILE.gds -rd out=FILE.png -r {GENERATOR}")
    if not out.lower().endswith(".png"):
        fail(f"the out path {out} does not end in .png")
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}; run make layout first")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    lyp = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.isfile(lyp):
        fail(f"no layer properties file at {lyp}")

    print(f"{NAME}: reading {gds}")
    view = pya.LayoutView()
    try:
        view.load_layout(gds, False)
    except Exception as error:
        fail(f"cannot read {gds}: {reason(error)}")
    cell = view.active_cellview().cell
    if cell is None:
        fail(f"{gds} holds no top cell")
    box = cell.dbbox()
    if box.empty():
        fail(f"the top cell {cell.name} of {gds} is empty")
    view.max_hier()

    print(f"{NAME}: layer properties from {lyp}")
    try:
        view.load_layer_props(lyp)
    except Exception as error:
        fail(f"cannot read the layer properties {lyp}: {reason(error)}")
    count = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if hidden(node) and node.visible:
            node.visible = False
            count += 1
        layers.next()
    print(f"{NAME}: hiding {count} text and marker layers")

    # White background, no grid and no labels, with the scale bar kept
    view.set_config("background-color", "#ffffff")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("grid-show-ruler", "true")
    view.set_config("text-visible", "false")
    height = max(HEIGHT_RANGE[0], min(HEIGHT_RANGE[1], round(WIDTH * box.height() / box.width())))
    view.resize(WIDTH, height)
    view.zoom_fit()
    image = view.get_image_with_options(WIDTH, height, 1, 1, 0, view.box(), False)

    # Name the generator and its source in the PNG's text chunks
    image.setText("Title", f"layout of {cell.name}")
    image.setText("Software", f"{GENERATOR}, {pya.Application.instance().version()}")
    image.setText("Source", gds)

    # Write beside the target and rename, so a failed write leaves no picture
    partial = out + ".part"
    if not image.save(partial, "PNG", 0):
        if os.path.exists(partial):
            os.remove(partial)
        fail(f"cannot write {out}")
    os.replace(partial, out)
    print(f"{NAME}: wrote {out}, {WIDTH} by {height} px, {os.path.getsize(out) // 1024} kB, "
          f"{cell.name} of {box.width():.1f} by {box.height():.1f} um")


main()
