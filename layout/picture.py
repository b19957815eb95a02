# Layout picture

import pya

WIDTH = 900
LAYERS = {
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "capm": (89, 44),
    "met4": (71, 20),
    "nwell": (64, 20),
    "poly": (66, 20),
}
COLOURS = {
    "nwell": 0x9b9b9b,
    "poly": 0xd03030,
    "li1": 0x8040c0,
    "met1": 0x3060ff,
    "met2": 0x20a050,
    "met3": 0xe09020,
    "capm": 0xc02080,
    "met4": 0x20b0c0,
}

# Load the layout and draw each layer as a hatched outline
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
for name, (layer, datatype) in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = COLOURS[name]
    properties.frame_color = COLOURS[name]
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

# Write the picture at the layout's own aspect ratio
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"picture: wrote {png}, {WIDTH} x {height} pixels")
