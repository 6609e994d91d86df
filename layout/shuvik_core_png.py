# ============================================================================
# shuvik_core_png.py    picture of the drawn core
# ============================================================================
import pya

gds = globals().get("gds") or "build/gds/shuvik_core.gds"
png = globals().get("png") or "doc/shuvik_core_layout.png"
width = int(globals().get("width") or 300)
window = globals().get("window")

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
if window:
    box = pya.DBox(*[float(value) for value in window.split(",")])
else:
    box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
