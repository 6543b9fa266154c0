"""Generates doc/plots/flow_layout.png (committed) from the routed wrapper's GDS that the
stock OpenROAD flow writes (flow/run.sh, build/flow/results/ihp-sg13g2/tcam_wrap/base/6_final.gds).

    $PYTHON_EXE flow/plot_layout.py build/flow/results/ihp-sg13g2/tcam_wrap/base/6_final.gds doc/plots/flow_layout.png

Uses the klayout Python module and the kit's layer colours (sg13g2.lyp); shows Activ, GatPoly,
Metal1 to Metal5 and TopMetal1 to TopMetal2 (the power ring and stripes). The picture is
generated: rerun this (`make flow-png`) after the flow has run again.
"""
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from klayout_png import save_png  # noqa: E402  (the layout folder's shared drawing code)

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py FINAL.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot_layout.py: no GDS at {gds}")

# Activ, GatPoly, Metal1..Metal5, TopMetal1, TopMetal2
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
save_png(gds, png, shown, 720, 720)
print(f"plot_layout.py: wrote {png}")
