# ==============================================================================
# bgr_core.py             bgr_core layout, written as GDS by gdstk
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw      # noqa: E402
import netlist   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "spice" / "bgr_core.spice"]
VSS = "vss"

# ------------------------------------------------------------------------------
# npn array
# ------------------------------------------------------------------------------
# Nine units of ten instances in a 3 x 3 common-centroid grid, Q2 in the
# centre. Each unit fills 5 columns by 2 rows; the array gets a ring of
# dummies whose terminals all sit on VSS.
UNIT_GRID = [["XQ1_1", "XQ1_2", "XQ1_3"],
             ["XQ1_8", "XQ2",   "XQ1_4"],
             ["XQ1_7", "XQ1_6", "XQ1_5"]]
UNIT_COLUMNS, UNIT_ROWS = 5, 2
TAP_EVERY = 3          # a substrate tie after every third npn, for LU.b

# ------------------------------------------------------------------------------
# Named groups, one row each, bottom to top
# ------------------------------------------------------------------------------
# Every device must match one group: an unplaced device stops the script.
# Q5 and QW sit with Q4 and Q3 because their currents are copies of Q4's,
# with their cascodes, so that c5 and cw stay in that row's channel: routed
# through the start-up row, c5 had 41 fF to VDD and rose to 1.36 V with the
# supply's ramp while Q5 was still off. RW is interleaved with the string
# because its ratio to R1 sets the release threshold; the rest of the
# start-up shares one row. The bias string sits beside the mirror that it
# biases.
ROWS = [
    ("side npn",     [r"XQ4_\d+", r"XQ3_\d+", r"XQ5_\d+", r"XQW_\d+", r"XMNC5", r"XMNCW"]),
    ("string",       [r"XRA\d+", r"XR1_\d+", r"XR0_\d+", r"XRW_\d+"]),
    ("rb",           [r"XRB\d+"]),
    ("trim",         [r"XRTF_\d+", r"XRT\d_\d+"]),
    ("switches a",   [r"XMS[012]$"]),
    ("switches b",   [r"XMS[345]$"]),
    ("trim drivers", [r"XMTN\d", r"XMTP\d", r"XMRT"]),
    ("amplifier",    [r"XMNC[12]$", r"XMNT\w*", r"XMNF", r"XMNFS", r"XMX", r"XMXG"]),
    ("degeneration", [r"XRL[12]_\d+"]),
    ("loads",        [r"XMPL\d", r"XMPC[12]$"]),
    ("mirror",       [r"XMP2$", r"XMP3$", r"XMPT$", r"XMPB$", r"XMPQ$", r"XMPI$",
                      r"XMP2C", r"XMP3C", r"XMPTC", r"XMPBC", r"XMPQC", r"XMPIC", r"XMRF"]),
    ("bias",         [r"XRV\d+", r"XRVL\d+", r"XMPV", r"XMN7", r"XMNV", r"XMNB", r"XMPF", r"XMNC3"]),
    ("start-up",     [r"XMPS\w*", r"XMPW", r"XMPK\w*", r"XMPR\w*", r"XMND\w*", r"XMNS\w*",
                      r"XMPSU\w*", r"XMNI\w*", r"XMNG\w*", r"XMST\w*", r"XMNH\w*", r"XMPH\w*",
                      r"XRST\w*", r"XCST\w*"]),
    ("caps",         [r"XC\w+"]),
]

# Resistor rows drawn as interleaved units, each group spread evenly and
# mirrored about the row's centre, with a dummy at each end
INTERDIGITATED = {
    "string":       (r"XRA\d+", r"XR1_\d+", r"XR0_\d+", r"XRW_\d+"),
    "degeneration": (r"XRL1_\d+", r"XRL2_\d+"),
}
DUMMY_ENDS = ("string", "rb", "trim", "degeneration")


# ------------------------------------------------------------------------------
# Matched MOS groups
# ------------------------------------------------------------------------------
# Each device is drawn as its single fingers, and the fingers of a group are
# interleaved about the group's centre. LVS merges the parallel fingers.
MATCHED = [("XMP2", "XMP3", "XMPT", "XMPB", "XMPQ", "XMPI"),
           ("XMPL1", "XMPL2")]


def spread(groups):
    """Members of several groups in one line, each group spread evenly and
    mirrored about the centre."""
    units = []
    for order, members in enumerate(groups):
        count = len(members)
        half = (count + 1) // 2
        for k, member in enumerate(members):
            slot = k if k < half else count - 1 - k
            units.append(((slot + 0.5) / half, order, k < half, member))
    left = sorted((u for u in units if u[2]), key=lambda u: (u[0], u[1]))
    right = sorted((u for u in units if not u[2]), key=lambda u: (u[0], u[1]))
    return [u[3] for u in reversed(left)] + [u[3] for u in right]


def interleaved(devices):
    """Unit fingers of devices, spread evenly and mirrored about the centre."""
    return spread([[device] * int(device.params.get("ng", "1")) for device in devices])


def fingers(library, devices):
    parts = []
    counts = {}
    for device in interleaved(devices):
        count = int(device.params.get("ng", "1"))
        index = counts[device.name] = counts.get(device.name, 0) + 1
        width = netlist.microns(device.params["w"]) / count
        unit = netlist.Device(f"{device.name}_{index}", device.model, device.nets,
                              dict(device.params, w=f"{width:g}u", ng="1"))
        parts.append(drawn(library, unit))
    return parts


def in_parts(library, device):
    """A many-finger MOS wider than draw.MAX_WIDTH as equal parallel parts."""
    if not device.model.startswith("sg13_hv_"):
        return [drawn(library, device)]
    count = int(device.params.get("ng", "1"))
    pitch = netlist.microns(device.params["l"]) + 0.38
    pieces = 1
    while pieces < count and (count % pieces or count // pieces * pitch > draw.MAX_WIDTH):
        pieces += 1
    if pieces == 1 or count % pieces:
        return [drawn(library, device)]
    width = netlist.microns(device.params["w"]) / pieces
    return [drawn(library, netlist.Device(f"{device.name}_{k + 1}", device.model, device.nets,
                                          dict(device.params, w=f"{width:g}u",
                                               ng=str(count // pieces))))
            for k in range(pieces)]


def unit_name(device):
    """XQ1_3_7 belongs to unit XQ1_3, XQ2_4 to unit XQ2."""
    match = re.fullmatch(r"(XQ1_\d+|XQ2)_\d+", device.name)
    return match.group(1) if match else None


def drawn(library, device):
    model, nets, params = device.model, device.nets, device.params
    if model == "npn13G2":
        collector, base, emitter, substrate = nets
        if substrate != VSS:
            raise SystemExit(f"layout: {device.name} substrate on {substrate}, not {VSS}")
        return draw.npn(library, device.name, collector, base, emitter)
    if model == "rppd":
        low, high, body = nets
        if body != VSS:
            raise SystemExit(f"layout: {device.name} body on {body}, not {VSS}")
        return draw.rppd(library, device.name, params["w"], params["l"], high, low)
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        drain, gate, source, bulk = nets
        kind = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
        if kind == "nmosHV" and bulk != VSS:
            raise SystemExit(f"layout: {device.name} bulk on {bulk}, not {VSS}")
        return draw.mos(library, device.name, kind, params["w"], params["l"],
                        int(params.get("ng", "1")), drain, gate, source, bulk)
    if model == "cap_cmim":
        top, bottom = nets
        return draw.cmim(library, device.name, params["w"], params["l"], top, bottom)
    raise SystemExit(f"layout: {device.name}: no drawing for {model}")


def dummy_npn(library, name):
    return draw.npn(library, name, VSS, VSS, VSS)


def dummy_rppd(library, name, w, l):
    return draw.rppd(library, name, w, l, VSS, VSS)


def tap(library, name):
    cell = library.pcell("ptap1")
    return draw.Device(name, cell, [draw.Pin(0.39, 0.39, VSS)])


def with_taps(library, devices, prefix):
    row = []
    for index, device in enumerate(devices):
        if index % TAP_EVERY == 0:
            row.append(tap(library, f"{prefix}_tap{index}"))
        row.append(device)
    row.append(tap(library, f"{prefix}_tap_end"))
    return row


def npn_array(library, devices):
    units = {}
    for device in devices:
        name = unit_name(device)
        if name:
            units.setdefault(name, []).append(device)
    width = 3 * UNIT_COLUMNS + 2
    grid = [[None] * width for _ in range(3 * UNIT_ROWS + 2)]
    for grid_row, names in enumerate(UNIT_GRID):
        for grid_column, name in enumerate(names):
            members = sorted(units.get(name, []), key=lambda d: int(d.name.rsplit("_", 1)[1]))
            for index, device in enumerate(members):
                row = 1 + grid_row * UNIT_ROWS + index // UNIT_COLUMNS
                column = 1 + grid_column * UNIT_COLUMNS + index % UNIT_COLUMNS
                grid[row][column] = drawn(library, device)
    rows = []
    for row_index, cells in enumerate(grid):
        row = [cell or dummy_npn(library, f"DQ_{row_index}_{column}")
               for column, cell in enumerate(cells)]
        rows.append(draw.Row(with_taps(library, row, f"array{row_index}")))
    placed = {d.name for d in devices if unit_name(d)}
    return rows, placed


def build(out, schematic=SCHEMATIC, pcell_folder=None, overrides=None):
    ports, devices = netlist.flatten(schematic, "bgr_core", ignore=("cw_",))
    for name, nets in (overrides or {}).items():
        device = next(d for d in devices if d.name == name)
        device.nets = nets
    library = draw.Library(pcell_folder or Path(out).parent / "pcells")
    plan = draw.Floorplan(library, "bgr_core", ports)

    array_rows, placed = npn_array(library, devices)
    rows = []
    for title, patterns in ROWS:
        members = [d for d in devices if d.name not in placed
                   and any(re.fullmatch(p, d.name) for p in patterns)]
        placed |= {d.name for d in members}
        rows.append((title, members))
    left = [d.name for d in devices if d.name not in placed]
    if left:
        raise SystemExit(f"layout: no group for {', '.join(left)}")

    for title, members in rows[:1]:
        plan.add_row(draw.Row(with_taps(library, [drawn(library, d) for d in members], title)))
    for row in array_rows:
        plan.add_row(row)
    for title, members in rows[1:]:
        if not members:
            continue
        parts = []
        done = set()
        for device in members:
            if device.name in done:
                continue
            group = next((g for g in MATCHED if device.name in g), None)
            if group:
                group_devices = [d for d in members if d.name in group]
                parts += fingers(library, group_devices)
                done |= {d.name for d in group_devices}
            else:
                parts += in_parts(library, device)
        if title in INTERDIGITATED:
            groups = [[d for d in members if re.fullmatch(p, d.name)]
                      for p in INTERDIGITATED[title]]
            parts = [drawn(library, d) for d in spread(groups)]
        if title in DUMMY_ENDS:
            first = members[0].params
            parts = ([dummy_rppd(library, f"DR_{title}_0", first["w"], first["l"])] + parts
                     + [dummy_rppd(library, f"DR_{title}_1", first["w"], first["l"])])
        plan.add_row(draw.Row(parts))

    plan.build()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.library.write_gds(str(out))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bgr_core GDS.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "bgr_core.gds"))
    args = parser.parse_args(argv)
    plan = build(Path(args.out))
    print(f"bgr_core: {plan.width:.1f} um x {plan.height:.1f} um, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
