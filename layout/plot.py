# ==============================================================================
# plot.py                 PNG of the bgr_core layout for the docs
# ==============================================================================
# Run with the KLayout Python ($PYTHON_EXE): plot.py GDS PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [((1, 0), "#2e8b57", "Activ"), ((5, 0), "#d62728", "GatPoly"),
          ((128, 0), "#ff9896", "rppd body"), ((31, 0), "#c7c7c7", "NWell"),
          ((8, 0), "#1f77b4", "Metal1"), ((10, 0), "#9467bd", "Metal2"),
          ((30, 0), "#17becf", "Metal3"), ((50, 0), "#bcbd22", "Metal4"),
          ((67, 0), "#8c564b", "Metal5"), ((126, 0), "#7f7f7f", "TopMetal1")]


def main(argv):
    if len(argv) != 2:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        return 2
    source, target = argv
    if not os.path.isfile(source):
        print(f"plot: {source} missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0 if layer in (31, 126) else 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
