"""Render a GDS to a PNG: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG [-rd size=PIXELS -rd window=X1,Y1,X2,Y2]"""
import pya

gds = globals().get("gds", "build/layout/micora_core.gds")
png = globals().get("png", "doc/micora_core.png")
size = int(globals().get("size", "1200"))
window = globals().get("window", "")

# sky130 layer, colour
layers = [
    ((64, 20), 0xc0c0ff), ((65, 20), 0x00c000), ((66, 20), 0xff0000), ((67, 20), 0x808080),
    ((68, 20), 0x0000ff), ((69, 20), 0xff00ff), ((70, 20), 0x00c0c0), ((71, 20), 0xc08000),
    ((89, 44), 0x404040), ((72, 20), 0x804080), ((94, 20), 0x000000),
]
view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
box = view.box() if window else view.active_cellview().layout().top_cell().dbbox()
height = int(size * box.height() / box.width())
view.save_image(png, size, max(height, 100))
