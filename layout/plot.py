"""Draw a block's layout to a PNG for the documents."""
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()

    # size the picture to the block, at most 800 pixels on its longer side
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = 800 / max(box.width(), box.height())
    view.save_image(png, max(120, round(box.width() * scale)), max(120, round(box.height() * scale)))
    print(f"plot: {gds} drawn to {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
