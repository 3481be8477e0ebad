# Layout picture of caparray
# Run from the project folder after make build:
#   klayout -zz -r doc/draw_caparray.py -rd gds=build/sky130/gds/caparray.gds -rd png=doc/caparray.png

import pya

SHOWN = {
    (70, 20): ("met3", 0x4060c0),
    (89, 44): ("capm", 0x40a040),
    (71, 20): ("met4", 0xc08030),
    (72, 20): ("met5", 0xc04040),
    (65, 44): ("tap", 0x808080),
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
layout = view.cellview(0).layout()

# Show the plates and wiring layers alone, each in one colour
for (number, datatype), (name, colour) in SHOWN.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 330)
print(f"draw_caparray: wrote {png}")
