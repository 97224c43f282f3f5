# ==============================================================================
# plot.py  Small PNG of the preamp layout
# ==============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/preamp.gds -rd png=doc/preamp_layout.png

import pya

path = gds  # noqa: F821, set by -rd
image = png  # noqa: F821, set by -rd
size = int(globals().get("pixels", 900))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(path, True)
view.max_hier()

# Layers drawn, as (layer, datatype, colour): wells and active first, metals last.
shown = [
    (31, 0, "#c8c8c8"),   # NWell
    (1, 0, "#20a020"),    # Activ
    (5, 0, "#d02020"),    # GatPoly
    (128, 0, "#a06000"),  # PolyRes
    (8, 0, "#2040ff"),    # Metal1
    (10, 0, "#a040c0"),   # Metal2
    (30, 0, "#00a0a0"),   # Metal3
    (50, 0, "#c08000"),   # Metal4
    (67, 0, "#606060"),   # Metal5
    (126, 0, "#e06000"),  # TopMetal1
]
view.clear_layers()
for layer, datatype, colour in shown:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = {31: 1, 67: 1, 126: 3}.get(layer, 0)
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

bounds = view.cellview(0).layout().top_cell().dbbox()
height = int(size * bounds.height() / bounds.width())
view.zoom_box(bounds.enlarged(2, 2))
view.save_image(image, size, height)
print(f"plot: {image}, {size} x {height} pixels")
