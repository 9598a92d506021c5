"""PNG of a built GDS with the kit's layer colours: klayout -zz -r layout/picture.py -rd gds=... -rd png=..."""
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 800, 800)  # noqa: F821
