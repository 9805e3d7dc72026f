"""Picture of the drawn OTA, from the GDS that `make layout` writes (run with $PYTHON_EXE)."""
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"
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
width = 800
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"wrote {png}")
