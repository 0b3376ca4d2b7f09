"""Picture of the routed sear_ctrl: python3 flow_image.py LAYOUT.gds LAYERS.lyp OUT.png"""
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: flow_image.py LAYOUT.gds LAYERS.lyp OUT.png")
gds, layers, out = sys.argv[1:]

# routing metals only, solid, so that the picture shows the wiring and stays small
shown = {"M2 drawing": 0x3060c0, "M3 drawing": 0xc03030, "M4 drawing": 0x30a040,
         "M5 drawing": 0xc08020, "M6 drawing": 0x8040b0, "M7 drawing": 0x208080}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
entry = view.begin_layers()
while not entry.at_end():
    props = entry.current()
    name = props.name.split(None, 3)[-1] if props.name else ""
    props.visible = name in shown
    if props.visible:
        props.fill_color = shown[name]
        props.frame_color = shown[name]
        props.dither_pattern = 0
    view.set_layer_properties(entry, props)
    entry.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 480, 480)
