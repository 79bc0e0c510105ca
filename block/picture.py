# ------------------------------------------------------------------------------
# picture.py       PNG of the routed block, drawn by KLayout
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

# kit layers worth seeing at block scale, bottom to top, with colour and stipple
LAYERS = [
    ("nwell",  64, 20, 0xbbbbbb, 1),
    ("diff",   65, 20, 0x00cc66, 0),
    ("tap",    65, 44, 0x66ffcc, 0),
    ("poly",   66, 20, 0xff3333, 0),
    ("li1",    67, 20, 0xcc66ff, 2),
    ("met1",   68, 20, 0x3366ff, 2),
    ("met2",   69, 20, 0xff33aa, 0),
    ("met3",   70, 20, 0x00bbbb, 0),
    ("met4",   71, 20, 0xffaa00, 3),
]


def draw(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, width, max(200, round(width * box.height() / box.width())))


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
