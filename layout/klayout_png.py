"""Draws a GDS into a PNG with the klayout module and the kit's layer colours (sg13g2.lyp),
showing only the layers asked for; shared by the layout plot generators (the drawn core's and
the routed wrapper's)."""
import os
import klayout.lay as lay


def save_png(gds, png, shown, width, height):
    """Draw every cell of `gds` (top cell, whole hierarchy) with the layers in `shown` (a set of
    (layer, datatype)) visible, on white, to `png` of width x height pixels."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        p.visible = (p.source_layer, p.source_datatype) in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
