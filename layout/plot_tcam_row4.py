"""Generates layout/tcam_row4.png (committed) from the GDS that layout/tcam_row4.py writes.

    $PYTHON_EXE layout/plot_tcam_row4.py build/layout/tcam_row4.gds layout/tcam_row4.png

Uses the klayout Python module and the kit's layer colours (sg13g2.lyp); only the drawing layers
of the core are shown. The picture is generated: rerun this after any change of the layout.
"""
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (31, 0),
         (8, 25), (10, 25), (30, 25)}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in shown
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "0")
view.save_image(png, 1800, 300)
