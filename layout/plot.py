import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer, fill colour and whether it is drawn hatched
layers = [
    ((64, 20), 0xa0c0ff, False, "nwell"),
    ((65, 20), 0x40c040, False, "diff"),
    ((65, 44), 0x80e080, False, "tap"),
    ((66, 20), 0xe03030, False, "poly"),
    ((67, 20), 0xc080ff, True, "li"),
    ((68, 20), 0x4060ff, True, "met1"),
    ((69, 20), 0xff80c0, True, "met2"),
    ((70, 20), 0x40c0c0, True, "met3"),
    ((89, 44), 0xffd040, False, "capm"),
    ((71, 20), 0xc0c040, True, "met4"),
]

for cell, width in (("ota", 1000), ("cmfb", 600)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(root, "build", "gds", cell + ".gds"), True)
    view.clear_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    for (layer, datatype), colour, hatched, name in layers:
        properties = pya.LayerPropertiesNode()
        properties.source = "%d/%d@1" % (layer, datatype)
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if hatched else 0
        properties.transparent = hatched
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(os.path.join(root, "doc", "layout-" + cell + ".png"), width, height)
