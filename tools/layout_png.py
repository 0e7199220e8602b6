"""Picture of a drawn cell: python3 tools/layout_png.py LAYOUT.gds OUT.png [WIDTH]."""

import sys

import klayout.lay as lay

LAYERS = {
    (64, 20): 0xb0c4de,  # nwell
    (65, 20): 0x2e8b57,  # diffusion
    (66, 20): 0xd62728,  # poly
    (67, 20): 0x9467bd,  # local interconnect
    (68, 20): 0x1f77b4,  # metal1
    (69, 20): 0xff7f0e,  # metal2
    (70, 20): 0x17becf,  # metal3
    (71, 20): 0x8c564b,  # metal4
    (72, 20): 0xbcbd22,  # metal5
    (89, 44): 0xe377c2,  # mim top plate
}
STIPPLED = {(71, 20), (72, 20), (89, 44)}


def main(argv):
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 420
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    layout = view.active_cellview().layout()
    view.clear_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in LAYERS:
            continue
        props = lay.LayerProperties()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = LAYERS[key]
        props.frame_color = LAYERS[key]
        props.dither_pattern = 1 if key in STIPPLED else 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(target, width, int(width * box.height() / box.width()) + 10)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
