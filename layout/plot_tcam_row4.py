"""Generates layout/tcam_row4.png (committed) from the GDS that layout/tcam_row4.py writes.

    $PYTHON_EXE layout/plot_tcam_row4.py build/layout/tcam_row4.gds layout/tcam_row4.png

Top: the whole row. Below, 2.2 times larger: mlsa, the keeper with mlpre, and ternary cell 0.
Uses the klayout Python module and the kit's layer colours (sg13g2.lyp); only the drawing layers
of the core and the port texts are shown. The picture is generated: rerun this (`make layout-png`)
after any change of the layout.
"""
import os
import sys
import tempfile
import klayout.db as db
from klayout_png import save_png

gds, png = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
row = ly.top_cell()
bb = row.dbbox()
zoom = ly.clip(row.cell_index(), db.DBox(bb.left, bb.bottom, 21.26, bb.top).to_itype(ly.dbu))
sheet = ly.create_cell("sheet")
sheet.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, 0)))
sheet.insert(db.DCellInstArray(zoom, db.DCplxTrans(2.2, 0, False, 0, bb.bottom - 1.0 - 2.2 * bb.top)))
tmp = os.path.join(tempfile.mkdtemp(), "sheet.gds")
opts = db.SaveLayoutOptions()
opts.add_cell(sheet.cell_index())
ly.write(tmp, opts)

shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (31, 0),
         (8, 25), (10, 25), (30, 25)}
save_png(tmp, png, shown, 1400, 420)
