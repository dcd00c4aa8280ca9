# Renders a drawn block's GDS to a small PNG with the kit's layer colours.
# Run as: klayout -zz -r tools/layout_png.py -rd gds=build/layout/ota.gds -rd png=doc/layout_ota.png -rd size=600
import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
longest = int(globals().get("size", "600"))

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set with -rd)
view.load_layer_props(kit)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
scale = longest / max(box.width(), box.height())
width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))
view.save_image(png, width, height)  # noqa: F821
print(f"{png}: {width} x {height} px")  # noqa: F821
