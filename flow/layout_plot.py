# =============================================================================
# layout_plot.py: picture of the routed logic from the flow's GDS
# =============================================================================
# Runs under the flow's own Python ($PYTHON_EXE), which carries klayout.

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 700
HEIGHT = 700
# metals M1 to M6 and the die outline; wells, fins and fill hide the wiring
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (235, 0)}
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main(argv):
    if len(argv) != 2:
        print("usage: layout_plot.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"layout_plot: {gds} was not written", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"layout_plot: no layer properties at {LAYER_PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        info = layer.source_layer, layer.source_datatype
        layer.visible = info in SHOWN
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"layout_plot: {png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
