# ==============================================================================
# pcell.py                one SG13G2 PCell written to a GDS file
# ==============================================================================
# Run with the KLayout Python ($PYTHON_EXE):
#   pcell.py OUT.gds CELLNAME PCELL key=value ...
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(argv):
    if len(argv) < 3:
        print("usage: pcell.py OUT.gds CELLNAME PCELL key=value ...", file=sys.stderr)
        return 2
    out, name, pcell = argv[:3]
    params = dict(item.split("=", 1) for item in argv[3:])
    if db.Library.library_by_name("SG13_dev") is None:
        print("pcell: library SG13_dev not found", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        print(f"pcell: {pcell} {params} drew nothing", file=sys.stderr)
        return 1

    # flat copy under the given name, so the gdstk script sees plain shapes
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    layout.write(out, db.SaveLayoutOptions())
    keep = db.Layout()
    keep.read(out)
    target = keep.cell(name)
    if target is None:
        print(f"pcell: {name} missing after write", file=sys.stderr)
        return 1
    for index in [c.cell_index() for c in keep.each_cell() if c.name != name]:
        if keep.is_valid_cell_index(index):
            keep.delete_cell(index)
    keep.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
