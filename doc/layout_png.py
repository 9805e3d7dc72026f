"""Picture of a drawn cell, from the GDS that `make layout` writes (run with $PYTHON_EXE)."""
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1:3]
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
# the longer side at 800 pixels
scale = 800 / max(box.width(), box.height())
view.save_image(png, round(scale * box.width()), round(scale * box.height()))
print(f"wrote {png}")
