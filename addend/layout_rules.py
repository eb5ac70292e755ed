# ==============================================================================
# layout_rules.py         latch-up and wide-metal spacing on a GDS
# ==============================================================================
"""LU.b and the wide-line spacing rules of the SG13G2 layout rules (sections
7.2, 5.16, 5.17 and 5.25), with the layers and derivations of the kit's own
KLayout DRC deck."""
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

from .errors import BenchError

GDS_HEADER = b"\x00\x06\x00\x02"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
LU_B_UM       = 20.0
CIRCLE_POINTS = 512    # inscribed, 0.4 nm short of the circle at 20 um
SEARCH_FACTOR = 10     # least space is looked for out to ten times the rule

# rule     layer        wider than   run above   space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,       1.0,      0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,      0.60),
    ("M2.e",   "Metal2",     0.39,       1.0,      0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,      0.60),
    ("M3.e",   "Metal3",     0.39,       1.0,      0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,      0.60),
    ("M4.e",   "Metal4",     0.39,       1.0,      0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,      0.60),
    ("M5.e",   "Metal5",     0.39,       1.0,      0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,      0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,      5.00),
]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise BenchError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path}: garbled GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise BenchError(f"{path}: no cell named {name}")
    if cell.bbox().empty():
        raise BenchError(f"{path}: cell {name} holds no shapes")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def circle_offset(radius, k):
    angle = 2 * math.pi * k / CIRCLE_POINTS
    return round(radius * math.cos(angle)), round(radius * math.sin(angle))


def grown(ties, radius):
    """ties grown by radius (dbu) in every direction.

    Region.minkowski_sum takes seconds per call on a few npn rings, so the
    ties are cut into boxes, and each box gets its rounded outline built
    directly. Only pieces that are not boxes go through minkowski_sum.
    """
    circle = db.Polygon([db.Point(*circle_offset(radius, k)) for k in range(CIRCLE_POINTS)])
    quarter = CIRCLE_POINTS // 4
    result = db.Region()
    for piece in ties.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            result.insert(piece.minkowski_sum(circle, False))
            continue
        box = piece.bbox()
        corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
        points = []
        for side, (x, y) in enumerate(corners):
            for k in range(side * quarter, (side + 1) * quarter + 1):
                dx, dy = circle_offset(radius, k)
                points.append(db.Point(x + dx, y + dy))
        result.insert(db.Polygon(points))
    return result.merged()


def latchup(layout, cell):
    """N+ areas in PWell and their substrate ties, as the deck derives them.

    The deck flags only N+ polygons lying wholly beyond its octagon-sized
    ties. Here every point of N+ is measured against a true circle, as the
    rule's text (any portion) asks, so this check is the stricter one.
    A tie needs no Cont here, as in the deck (LU.c1 and LU.d1 judge tie
    contacts). The npn13G2 collector Activ carries neither pSD nor the nSD
    block, so it counts as N+ exactly as in the deck.
    """
    def layer(spec):
        return flat(layout, cell, spec)

    dbu = layout.dbu
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    activ = layer(ACTIV)
    psd = layer(PSD)
    n_plus = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    if n_plus.is_empty():
        return {"lub_violations": 0}, [], "no N+ Activ in PWell"
    if ties.is_empty():
        places = [polygon.bbox().center() for polygon in n_plus.merged().each()]
        return {"lub_violations": len(places)}, places, "no substrate tie"

    def beyond(distance):
        return n_plus - grown(ties, distance)

    outside = beyond(round(LU_B_UM / dbu)).merged()
    places = [polygon.bbox().center() for polygon in outside.each()]

    extent = (n_plus + ties).bbox()
    low, high = 0, extent.width() + extent.height()
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return {"lub_violations": len(places), "lub_worst_um": high * dbu}, places, None


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def projection(edge, onto):
    """Length of edge projected onto the edge onto, clipped to it."""
    length = onto.length()
    if length == 0:
        return 0.0
    ux, uy = (onto.p2.x - onto.p1.x) / length, (onto.p2.y - onto.p1.y) / length
    ends = [(point.x - onto.p1.x) * ux + (point.y - onto.p1.y) * uy for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_space(metal, wide, search, run):
    """Spaces below search beside the wide part of a layer, with a wide run above run.

    The deck checks Metal against its wide part with a two-layer sep. A wide
    line's own edges then coincide with those of the wide part and shield
    it, so two wide lines facing each other are never flagged. The layer is
    therefore checked against itself here, and a pair is kept where the part
    of one edge lying on the wide part runs along the other by more than run.
    """
    pairs = metal.space_check(search, metrics=db.Region.Euclidian, min_projection=run)
    wide_edges = wide.edges()
    for pair in pairs.each():
        found = None
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([near]) & wide_edges).each():
                if max(projection(part, far), projection(far, part)) >= run:
                    distance = db.EdgePair(part, far).distance()
                    found = distance if found is None else min(found, distance)
        if found is not None:
            yield found, pair.bbox().center()


def metal_spacing(layout, cell):
    dbu = layout.dbu
    figures, places, alone = {}, [], []
    regions = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    inductor = flat(layout, cell, IND)
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        key = rule.lower().replace(".", "_")
        half = round(width / 2 / dbu)
        body = metal - inductor if layer == "TopMetal2" else metal
        wide = body.sized(-half).sized(half)

        limit = round(space / dbu)
        found = list(wide_space(metal, wide, SEARCH_FACTOR * limit, round(run / dbu) + 1))
        violations = [(rule, layer, place) for distance, place in found if distance < limit]
        figures[f"{key}_violations"] = len(violations)
        places += violations
        if found:
            figures[f"{key}_space_um"] = min(distance for distance, place in found) * dbu
        else:
            alone.append(rule)
    figures["metal_space_violations"] = len(places)
    notes = [f"no wide line with a neighbour within {SEARCH_FACTOR} times the space, "
             f"no least space for {', '.join(alone)}"] if alone else []
    return figures, places, notes


# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
PIN_DATATYPES = (2, 25)   # the kit's pin and text purposes of each metal


def read_ports(path, name):
    """The ports of subcircuit name in a SPICE netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            if not ports:
                raise BenchError(f"{path}: subcircuit {name} has no ports")
            return ports
    raise BenchError(f"{path}: no subcircuit named {name}")


def unlabelled_ports(layout, cell, ports):
    """Ports with no text in the top cell itself that sits on its metal."""
    labelled = set()
    for metal, (layer, datatype) in METALS.items():
        drawn = flat(layout, cell, (layer, datatype))
        for purpose in PIN_DATATYPES:
            index = layout.find_layer(layer, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text_pos
                if not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                    labelled.add(shape.text_string.lower())
    return [port for port in ports if port not in labelled]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def measure(path, name="bgr_core", ports=None):
    """Figures, violation places and notes of one cell; with ports, also the
    ports that have no label on metal in the top cell."""
    layout, cell = read_cell(path, name)
    dbu = layout.dbu

    lub, lub_places, lub_note = latchup(layout, cell)
    metal, metal_places, notes = metal_spacing(layout, cell)
    if ports is not None:
        missing = unlabelled_ports(layout, cell, ports)
        metal["unlabelled_ports"] = len(missing)
        notes += [f"port {port} has no label on metal in {name}" for port in missing]

    places = [("LU.b", "Activ", point) for point in lub_places] + metal_places
    places = [(rule, layer, point.x * dbu, point.y * dbu) for rule, layer, point in places]
    notes = ([f"LU.b: {lub_note}, no worst distance"] if lub_note else []) + notes
    return {**lub, **metal}, places, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of one GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="bgr_core")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuit gives the ports to find labelled "
                             "(default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise BenchError("no netlist given, so the ports can't be checked")
        ports = read_ports(args.netlist, args.cell)
        figures, places, notes = measure(args.gds, args.cell, ports)
    except BenchError as error:
        print(f"layout_rules: no figure: {error}", file=sys.stderr)
        return 1
    for rule, layer, x, y in places:
        print(f"{rule:<7} {layer:<10} at ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    for note in notes:
        print(f"layout_rules: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
