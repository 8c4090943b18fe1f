"""Layout pictures"""

import klayout.lay as lay


def save_picture(gds, png, layers, size, texts=False):
    """Draw every level of a GDS with the given layers into a PNG of the given width."""
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")

    # show the listed layers only
    view.clear_layers()
    for layer, datatype, colour, dither, name in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # fit the whole cell and save
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), size, round(size * box.height() / box.width()))
