# Picture of a routed block: klayout -zz -r block/png.py -rd gds=X.gds -rd lyp=LAYERS.lyp -rd out=X.png [-rd px=800]
# (KLayout's own Python; `gds`, `lyp`, `out`, `px` are set by -rd.)
import pya

view = pya.LayoutView()
view.load_layout(gds, True)          # noqa: F821 (set by -rd)
view.load_layer_props(lyp)           # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-text-font", "0")
view.set_config("cell-box-visible", "false")
view.zoom_fit()
size = int(globals().get("px", 800))
view.save_image(out, size, size)     # noqa: F821
print("PNG_WRITTEN", out)            # noqa: F821
