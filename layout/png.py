# ----------------------------------------------------------------------------
# png.py : draws a layout GDS in the kit's layer colours
# ----------------------------------------------------------------------------

import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# gds, png and an optional width are set by klayout -rd
view = pya.LayoutView()
view.load_layout(gds, False)            # noqa: F821 (set by -rd)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
size = int(globals().get("width", 900))
box = view.active_cellview().cell.dbbox()
view.save_image(png, size, int(size * box.height() / box.width()))   # noqa: F821
print(f"{png}: {box.width():.2f} x {box.height():.2f} um")           # noqa: F821
