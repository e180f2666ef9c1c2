import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # layer: (name, fill colour)
    (1, 0): ("Activ", 0x00ff00),
    (5, 0): ("GatPoly", 0xbf4026),
    (8, 0): ("Metal1", 0x39bfff),
    (10, 0): ("Metal2", 0xccccd9),
    (30, 0): ("Metal3", 0xd80000),
    (50, 0): ("Metal4", 0x93e837),
    (67, 0): ("Metal5", 0xdcd146),
    (126, 0): ("TopMetal1", 0xffe6bf),
    (31, 0): ("NWell", 0x268c6b),
    (128, 0): ("PolyRes", 0x806040),
    (36, 0): ("MIM", 0x268c6b),
}


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (number, datatype), (name, colour) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
