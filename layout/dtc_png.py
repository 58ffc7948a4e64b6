# ==============================================================================================================
# dtc_png.py: the drawn DTC as a small PNG (doc/img/dtc_layout.png), from build/layout/dtc.gds (make layout-png)
# ==============================================================================================================
# Run by KLayout: klayout -zz -rd gds=... -rd lyp=... -rd png=... -r layout/dtc_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds, lyp, png come from -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 480)  # noqa: F821
