# hw_core layout picture

import argparse

import klayout.lay as lay

# layer, colour, stipple; drawn bottom first
STYLE = [
    ((64, 18), 0xd8d8ff, 0), ((64, 20), 0xa0a0ff, 0), ((86, 20), 0xf0e0b0, 0), ((79, 20), 0xf0d0a0, 0),
    ((65, 20), 0x00a000, 0), ((65, 44), 0x60c060, 0), ((66, 20), 0xe00000, 0), ((67, 20), 0xb000b0, 0),
    ((68, 20), 0x0070ff, 0), ((69, 20), 0xff8000, 0), ((70, 20), 0x00b0b0, 0), ((71, 20), 0x909090, 0),
    ((89, 44), 0x604060, 0),
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the hw_core layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=2000)
    args = parser.parse_args()

    # load the layout and style its layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    label = lay.LayerPropertiesNode()
    label.source = "69/5@1"
    label.frame_color = 0x000000
    view.insert_layer(view.end_layers(), label)

    # frame the whole cell and write the picture
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
