# ------------------------------------------------------------------------------
# picture.py    PNG of a drawn cell with the kit's layer colours
# ------------------------------------------------------------------------------
# Run by KLayout: klayout -zz -r picture.py -rd gds=FILE -rd png=FILE [-rd width=N]

import os

import pya

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
pixels = int(globals().get("width", 900))  # noqa: F821  set by -rd

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821  set by -rd
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Image shaped like the cell, with a small margin
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(pixels * box.height() / box.width()))
view.resize(pixels, height)
view.zoom_box(box)
view.save_image(png, pixels, height)  # noqa: F821  set by -rd
