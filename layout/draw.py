# ==============================================================================
# draw.py                 device rows and channel wiring for SG13G2
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PCELL_SCRIPT = Path(__file__).resolve().parent / "pcell.py"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TGO       = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# ------------------------------------------------------------------------------
# Wiring sizes (um)
# ------------------------------------------------------------------------------
CUT        = 0.19     # Via1 to Via4
PAD        = 0.31     # metal square around one cut, 0.06 each side
STACK_PAD  = 0.42
WIRE       = 0.30     # stubs, tracks and trunks, narrow enough to stay out of the wide-metal rules
TRACK      = 0.80     # track and trunk pitch
STUB_SPACE = 0.62     # least distance between two stub centres

TAP_PITCH  = 14.0     # substrate and well ties along a long device, for LU.a and LU.b
MAX_WIDTH  = 24.0     # a wider many-finger MOS is drawn as parts, each between its own taps
TM1_WIDTH  = 1.64
TV1_CUT    = 0.42


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high):
    """Stacked cuts from metal `low` to metal `high` (1 to 5), one cut each.
    A metal that only passes the stack through gets a larger pad for its
    minimum area (Mn.d)."""
    for level in range(low, high):
        square(cell, VIAS[level], x, y, CUT)
    for level in range(low, high + 1):
        square(cell, METALS[level], x, y, PAD if level in (low, high) else STACK_PAD)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
class Library:
    """Kit cells: npn13G2 from the kit's GDS, the rest from KLayout PCells made
    one at a time through the KLayout Python."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}
        self.library = gdstk.Library("bgr_core", unit=1e-6, precision=1e-9)

    def npn(self):
        if "npn13G2" not in self.cells:
            if not KIT_GDS.is_file():
                raise SystemExit(f"layout: {KIT_GDS} missing")
            kit = gdstk.read_gds(str(KIT_GDS))
            cell = next((c for c in kit.cells if c.name == "npn13G2"), None)
            if cell is None:
                raise SystemExit("layout: no npn13G2 in the kit's GDS")
            flat = cell.copy("npn13G2")
            flat.flatten()
            self.library.add(flat)
            self.cells["npn13G2"] = flat
        return self.cells["npn13G2"]

    def pcell(self, pcell, **params):
        name = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        if name not in self.cells:
            out = self.folder / f"{name}.gds"
            if not out.is_file():
                python = os.environ.get("PYTHON_EXE", "python3")
                args = [python, str(PCELL_SCRIPT), str(out), name, pcell]
                args += [f"{k}={v}" for k, v in params.items()]
                # the PCell library writes preprocessed modules to the temp folder,
                # so each run gets its own to keep parallel builds apart
                scratch = self.folder / "tmp"
                scratch.mkdir(exist_ok=True)
                environment = dict(os.environ, TMPDIR=str(scratch))
                done = subprocess.run(args, capture_output=True, text=True, env=environment)
                if done.returncode != 0 or not out.is_file():
                    raise SystemExit(f"layout: PCell {pcell} {params} failed:\n{done.stderr}")
            cell = gdstk.read_gds(str(out)).cells[0]
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


# ------------------------------------------------------------------------------
# Placed devices
# ------------------------------------------------------------------------------
class Pin:
    """A point on one device where a stub starts: level 1 or 2 (metal), or 5
    and 6 for a MIM's bottom and top plate, which leave upwards as strips."""

    def __init__(self, x, y, net, level=1):
        self.x, self.y, self.net, self.level = x, y, net, level


class Device:
    def __init__(self, name, cell, pins, extra=None):
        self.name = name
        self.cell = cell
        self.pins = pins           # in the cell's own coordinates
        self.extra = extra or []   # (layer, x0, y0, x1, y1) drawn beside the cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        for layer, a, b, c, d in self.extra:
            x0, y0, x1, y1 = min(x0, a, c), min(y0, b, d), max(x1, a, c), max(y1, b, d)
        for pin in pins:
            x0, x1 = min(x0, pin.x - PAD), max(x1, pin.x + PAD)
        self.box = (x0, y0, x1, y1)
        self.origin = None


def mos(library, name, kind, w, l, ng, drain, gate, source, bulk):
    """nmosHV or pmosHV with a gate strap below, and its tap on the right:
    a ptap on VSS for NMOS, an ntap in an NWell box for PMOS."""
    cell = library.pcell(kind, w=w, l=l, ng=str(ng))
    bars = sorted(shapes(cell, METAL1), key=lambda b: b[0][0])
    top = max(b[1][1] for b in bars)
    pins = []
    for index, ((x0, y0), (x1, y1)) in enumerate(bars):
        net = source if index % 2 == 0 else drain
        pins.append(Pin((x0 + x1) / 2, y1 - 0.2, net))

    fingers = shapes(cell, GATPOLY)
    left = min(f[0][0] for f in fingers)
    right = max(f[1][0] for f in fingers)
    bottom = min(f[0][1] for f in fingers)
    extra = [(GATPOLY, -1.25, bottom - 0.55, right, bottom + 0.03)]
    gate_x, gate_y = -0.9, bottom - 0.26
    extra += [(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)]
    pins.append(Pin(gate_x, gate_y, gate))

    # taps on both sides keep every diffusion within 20 um of one (LU.a, LU.b)
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    if kind == "pmosHV":
        tap = library.pcell("ntap1", w="1u", l="1u")
        size, margin = 1.0, 1.0
    else:
        tap = library.pcell("ptap1")
        size, margin = 0.78, 0.3
    taps = [(-1.25 - 0.6 - size, 0.0), (cx1 + 0.6, 0.0)]

    # a long channel gets more taps along its upper side, clear of the stubs
    stubs = [pin.x for pin in pins]
    x = taps[0][0] + TAP_PITCH
    while x < taps[1][0] - TAP_PITCH / 2:
        if all(abs(x + size / 2 - stub) > 1.2 for stub in stubs):
            taps.append((x, cy1 + 0.4))
            x += TAP_PITCH
        else:
            x += 0.5
    for tap_x, tap_y in taps:
        pins.append(Pin(tap_x + size / 2, tap_y + size / 2, bulk))
    low_x, high_x = taps[0][0] - margin, taps[1][0] + size + margin
    high_y = max(cy1 + 0.3, max(tap_y for _, tap_y in taps) + size + margin)
    if kind == "pmosHV":
        extra += [(NWELL, low_x, min(bottom - 1.0, -margin), high_x, high_y)]
    extra += [(TGO, low_x, min(bottom - 1.0, -margin), high_x, high_y)]
    device = Device(name, cell, pins, extra)
    device.taps = [(tap, tap_x, tap_y) for tap_x, tap_y in taps]
    return device


def npn(library, name, collector, base, emitter):
    cell = library.npn()
    pins = [Pin(-1.6, -1.14, base), Pin(0.0, 0.0, emitter, level=2), Pin(1.6, 1.13, collector)]
    # the bars are widened to 0.05 um around the contact bars, and run out
    # sideways to the pins
    extra = [(METAL1, -1.75, -1.27, 0.975, -1.01), (METAL1, -0.925, 1.0, 1.75, 1.26)]
    return Device(name, cell, pins, extra)


def rppd(library, name, w, l, low, high):
    cell = library.pcell("rppd", w=w, l=l, b="0")
    bars = sorted(shapes(cell, METAL1), key=lambda b: b[0][1])
    (bx0, by0), (bx1, by1) = bars[0]
    (tx0, ty0), (tx1, ty1) = bars[-1]
    extra = [(METAL1, -0.75, by0, bx0 + 0.2, by1)]
    pins = [Pin(-0.6, (by0 + by1) / 2, low), Pin((tx0 + tx1) / 2, (ty0 + ty1) / 2, high)]
    return Device(name, cell, pins, extra)


def cmim(library, name, w, l, top, bottom):
    """Bottom plate (Metal5) and top plate (TopMetal1) leave as strips from
    the upper edge, to the left and right of the middle."""
    cell = library.pcell("cmim", w=w, l=l)
    (x0, y0), (x1, y1) = shapes(cell, METAL5)[0]
    width = x1 - x0
    pins = [Pin(x0 + 0.25 * width, y1, bottom, level=5), Pin(x0 + 0.75 * width, y1 - 1.0, top, level=6)]
    return Device(name, cell, pins)


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
class Row:
    def __init__(self, devices, gap=2.0):
        self.devices = devices
        self.gap = gap


def pack(intervals):
    """Left-edge channel assignment: [(net, x0, x1)] to {net: track index}."""
    tracks = []
    assigned = {}
    for net, x0, x1 in sorted(intervals, key=lambda item: item[1]):
        for index, end in enumerate(tracks):
            if end + TRACK <= x0:
                tracks[index] = x1
                assigned[net] = index
                break
        else:
            assigned[net] = len(tracks)
            tracks.append(x1)
    return assigned, len(tracks)


class Floorplan:
    def __init__(self, library, top_name, ports):
        self.library = library
        self.top = gdstk.Cell(top_name)
        library.library.add(self.top)
        self.ports = ports
        self.rows = []

    def add_row(self, row):
        self.rows.append(row)

    def build(self, x_start=0.0, y_start=0.0, device_space=1.2):
        top = self.top
        channels = []
        y = y_start
        right_edge = x_start
        for row in self.rows:
            x = x_start
            row_low = min(d.box[1] for d in row.devices)
            row_high = max(d.box[3] for d in row.devices)
            base = y - row_low
            for device in row.devices:
                ox = x - device.box[0]
                device.origin = (ox, base)
                x = ox + device.box[2] + row.gap
            right_edge = max(right_edge, x)
            channels.append((row, base, base + row_high))
            y = base + row_high + 1.0  # channel starts here, height set below
            row.channel_bottom = y
            row.top_y = base + row_high
            y += 0  # placeholder, fixed after routing

        # nets and the rows they appear in
        net_rows = {}
        for index, row in enumerate(self.rows):
            for device in row.devices:
                for pin in device.pins:
                    net_rows.setdefault(pin.net, set()).add(index)
        trunk_nets = sorted(net for net, rows in net_rows.items()
                            if len(rows) > 1 or net in self.ports)
        trunk_x0 = right_edge + 2.0
        trunk_x = {net: trunk_x0 + k * TRACK for k, net in enumerate(trunk_nets)}
        self.width = trunk_x0 + len(trunk_nets) * TRACK + 1.0

        # rows are re-stacked now that each channel's height is known
        y = y_start
        self.track_y = {}
        for index, row in enumerate(self.rows):
            row_low = min(d.box[1] for d in row.devices)
            row_high = max(d.box[3] for d in row.devices)
            base = y - row_low
            intervals = {}
            for device in row.devices:
                ox = device.origin[0]
                device.origin = (ox, base)
                for pin in device.pins:
                    px = ox + pin.x
                    low, high = intervals.get(pin.net, (px, px))
                    intervals[pin.net] = (min(low, px), max(high, px))
            for net in intervals:
                if net in trunk_x:
                    low, high = intervals[net]
                    intervals[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
            assigned, count = pack([(n, a - PAD, b + PAD) for n, (a, b) in intervals.items()])
            channel_y0 = base + row_high + 1.5
            row.tracks = {net: channel_y0 + k * TRACK for net, k in assigned.items()}
            row.spans = intervals
            y = channel_y0 + count * TRACK + 1.5
        self.height = y

        for row in self.rows:
            self._draw_row(row)
        self._draw_trunks(trunk_x)
        return self.top

    def _draw_row(self, row):
        top = self.top
        for device in row.devices:
            ox, oy = device.origin
            top.add(gdstk.Reference(device.cell, (ox, oy)))
            for tap, tap_x, tap_y in getattr(device, "taps", []):
                top.add(gdstk.Reference(tap, (ox + tap_x, oy + tap_y)))
            for layer, a, b, c, d in device.extra:
                rect(top, layer, ox + a, oy + b, ox + c, oy + d)
            for pin in device.pins:
                self._stub(ox + pin.x, oy + pin.y, pin.level, row.tracks[pin.net])
        for net, (x0, x1) in row.spans.items():
            ty = row.tracks[net]
            rect(top, METAL3, x0 - PAD / 2, ty - WIRE / 2, x1 + PAD / 2, ty + WIRE / 2)

    def _stub(self, x, y, level, track_y):
        top = self.top
        if level in (1, 2):
            if level == 1:
                via(top, x, y, 1, 2)
            rect(top, METAL2, x - WIRE / 2, y, x + WIRE / 2, track_y)
            via(top, x, track_y, 2, 3)
        elif level == 5:
            rect(top, METAL5, x - WIRE / 2 - 0.2, y - 0.5, x + WIRE / 2 + 0.2, track_y + PAD / 2)
            via(top, x, track_y, 3, 5)
        elif level == 6:
            rect(top, TOPMETAL1, x - TM1_WIDTH / 2, y - 1.0, x + TM1_WIDTH / 2, track_y + 1.2)
            square(top, TOPVIA1, x, track_y + 0.3, TV1_CUT)
            rect(top, METAL5, x - 0.4, track_y - PAD / 2, x + 0.4, track_y + 0.8)
            via(top, x, track_y, 3, 5)

    def _draw_trunks(self, trunk_x):
        top = self.top
        for net, x in trunk_x.items():
            ys = [row.tracks[net] for row in self.rows if net in row.tracks]
            if not ys:
                continue
            y0, y1 = min(ys), max(ys)
            if net in self.ports:
                y1 = max(y1, self.height)
            y1 = max(y1, y0 + 1.0)
            rect(top, METAL4, x - WIRE / 2, y0 - PAD / 2, x + WIRE / 2, y1 + PAD / 2)
            for ty in ys:
                via(top, x, ty, 3, 4)
            if net in self.ports:
                rect(top, (50, 2), x - WIRE / 2, y1 - 1.0, x + WIRE / 2, y1 + PAD / 2)
                top.add(gdstk.Label(net, (x, y1 - 0.5), layer=50, texttype=25))
