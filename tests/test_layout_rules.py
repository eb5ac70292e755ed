# ==============================================================================
# test_layout_rules.py    LU.b and wide-metal spacing on small GDS cases
# ==============================================================================
import os
from pathlib import Path

import klayout.db as db
import pytest

from addend import layout_rules
from addend.errors import BenchError

ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 10)), (PSD, (0, 0, 1, 10))]


def write_gds(folder, shapes, child=(), offset=(0, 0), name="case.gds"):
    """shapes and child are lists of (layer, (x1, y1, x2, y2)) in um; child is placed at offset."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bgr_core")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("child")
        for (layer, datatype), box in child:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def figures(folder, shapes, **placing):
    return layout_rules.measure(write_gds(folder, shapes, **placing))[0]


def metal_violations(result, **expected):
    """Every rule's count, zero unless named."""
    for rule, layer, width, run, space in layout_rules.WIDE_RULES:
        key = rule.lower().replace(".", "_")
        assert result[f"{key}_violations"] == expected.get(key, 0), key
    assert result["metal_space_violations"] == sum(expected.values())


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.22, 0)])
def test_metal1_wide_beside_narrow(tmp_path, space, count):
    result = figures(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1 + space, 0, 1.2 + space, 5))])
    metal_violations(result, m1_e=count)
    assert result["m1_e_space_um"] == pytest.approx(space)
    assert "m1_f_space_um" not in result


@pytest.mark.parametrize("space, count", [(0.23, 1), (0.24, 0)])
def test_metal3_wide_beside_narrow(tmp_path, space, count):
    result = figures(tmp_path, [(METAL3, (0, 0, 1, 5)), (METAL3, (1 + space, 0, 1.2 + space, 5))])
    metal_violations(result, m3_e=count)
    assert result["m3_e_space_um"] == pytest.approx(space)
    assert "m1_e_space_um" not in result


def test_two_wide_lines_facing(tmp_path):
    """The kit's own deck misses this pair, because its wide lines shield each other."""
    result = figures(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1.21, 0, 2.21, 5))])
    metal_violations(result, m1_e=1)
    assert result["m1_e_space_um"] == pytest.approx(0.21)


@pytest.mark.parametrize("space, count", [(0.5, 1), (0.6, 0)])
def test_ten_micron_lines(tmp_path, space, count):
    result = figures(tmp_path, [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + space, 0, 24 + space, 12))])
    metal_violations(result, m1_f=count)
    assert result["m1_f_space_um"] == pytest.approx(space)
    assert result["m1_e_space_um"] == pytest.approx(space)


def test_ten_micron_run_exactly(tmp_path):
    result = figures(tmp_path, [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 2, 24.5, 22))])
    metal_violations(result)
    assert "m1_f_space_um" not in result


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.0, 0)])
def test_topmetal2_lines(tmp_path, space, count):
    result = figures(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + space, 0, 12 + space, 60))])
    metal_violations(result, tm2_br=count)
    assert result["tm2_br_space_um"] == pytest.approx(space)


@pytest.mark.parametrize("width, length", [(5.0, 60), (6.0, 50)])
def test_topmetal2_at_width_or_run_limit(tmp_path, width, length):
    result = figures(tmp_path, [(TOPMETAL2, (0, 0, width, length)),
                                (TOPMETAL2, (width + 4.9, 0, 2 * width + 4.9, length))])
    metal_violations(result)
    assert "tm2_br_space_um" not in result


def test_topmetal2_inside_inductor(tmp_path):
    result = figures(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 16.9, 60)),
                                (IND, (-1, -1, 18, 61))])
    metal_violations(result)


@pytest.mark.parametrize("layer, key, width, count", [(METAL1, "m1_e", 0.30, 0), (METAL1, "m1_e", 0.31, 1),
                                                    (METAL3, "m3_e", 0.39, 0), (METAL3, "m3_e", 0.40, 1)])
def test_line_width_threshold(tmp_path, layer, key, width, count):
    result = figures(tmp_path, [(layer, (0, 0, width, 5)), (layer, (width + 0.2, 0, 2 * width + 0.2, 5))])
    metal_violations(result, **{key: count})
    assert (f"{key}_space_um" in result) == bool(count)


@pytest.mark.parametrize("start, count", [(4.0, 0), (3.999, 1)])
def test_run_of_one_micron(tmp_path, start, count):
    result = figures(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1.21, start, 1.41, 8))])
    metal_violations(result, m1_e=count)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("far, count", [(20.0, 0), (22.0, 1)])
def test_n_plus_from_tie(tmp_path, far, count):
    result = figures(tmp_path, TIE + [(ACTIV, (15, 0, far, 10))])
    assert result["lub_violations"] == count
    assert result["lub_worst_um"] == pytest.approx(far - 1)


def test_n_plus_corner_from_tie(tmp_path):
    passing = figures(tmp_path, TIE + [(ACTIV, (9, 21, 10, 22))], name="pass.gds")
    assert passing["lub_violations"] == 0
    assert passing["lub_worst_um"] == pytest.approx(15.0, abs=0.002)
    failing = figures(tmp_path, TIE + [(ACTIV, (13, 26, 14, 27))], name="fail.gds")
    assert failing["lub_violations"] == 1
    assert failing["lub_worst_um"] == pytest.approx(21.401, abs=0.002)


def test_n_plus_partly_beyond(tmp_path):
    """The kit's own deck passes this area, since part of it lies within reach."""
    result = figures(tmp_path, TIE + [(ACTIV, (5, 0, 22, 10))])
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(21.0)


def test_tie_in_a_placed_cell(tmp_path):
    result = figures(tmp_path, [(ACTIV, (15, 0, 22, 10))], child=TIE, offset=(2, 0))
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(19.0)


def test_n_plus_in_nwell_not_judged(tmp_path):
    result = figures(tmp_path, TIE + [(ACTIV, (30, 0, 40, 10)), (NWELL, (29, -1, 41, 11))])
    assert result["lub_violations"] == 0
    assert "lub_worst_um" not in result


def test_tie_in_nwell_is_no_tie(tmp_path):
    result = figures(tmp_path, TIE + [(NWELL, (-1, -1, 2, 11)), (ACTIV, (15, 0, 20, 10))])
    assert result["lub_violations"] == 1
    assert "lub_worst_um" not in result


def test_blocked_and_p_plus_activ_not_judged(tmp_path):
    result = figures(tmp_path, TIE + [(ACTIV, (15, 0, 20, 10)),
                                      (ACTIV, (30, 0, 40, 10)), (NSD_BLOCK, (30, 0, 40, 10)),
                                      (ACTIV, (50, 0, 60, 10)), (PSD, (50, 0, 60, 10))])
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(19.0)


@pytest.mark.parametrize("radius", [1, 700, 20000])
def test_grown_ties_match_minkowski_sum(radius):
    ring = db.Polygon(db.Box(0, 0, 6000, 6000))
    ring.insert_hole(db.Box(1000, 1000, 5000, 5000))
    triangle = db.Polygon([db.Point(8000, 0), db.Point(12000, 0), db.Point(8000, 3000)])
    ties = db.Region([ring, triangle])
    circle = db.Polygon([db.Point(*layout_rules.circle_offset(radius, k))
                         for k in range(layout_rules.CIRCLE_POINTS)])
    assert (layout_rules.grown(ties, radius) ^ ties.minkowski_sum(circle).merged()).is_empty()


def test_npn13g2_collector_counts():
    """The kit's npn13G2: its collector Activ is N+, 2.1 um from its own tie ring."""
    library = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    result = layout_rules.measure(library, "npn13G2")[0]
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(2.1)


# ------------------------------------------------------------------------------
# Bad input and the command line
# ------------------------------------------------------------------------------
def test_bad_files_give_no_figure(tmp_path, capsys):
    good = write_gds(tmp_path, [(METAL1, (0, 0, 1, 5))])
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:len(good.read_bytes()) // 2])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40] + bytes(range(256)) * 4)
    text = tmp_path / "text.gds"
    text.write_text("bgr_core\n")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("bgr_core")
    layout.write(str(empty))

    cases = [(tmp_path / "missing.gds", "missing"), (truncated, "garbled"),
             (garbled, "garbled"), (text, "not a GDS"), (empty, "no shapes")]
    for path, reason in cases:
        with pytest.raises(BenchError, match=reason):
            layout_rules.measure(path)
        assert layout_rules.main([str(path)]) == 1
    with pytest.raises(BenchError, match="no cell named"):
        layout_rules.measure(good, "nocell")
    assert layout_rules.main([str(good), "--cell", "nocell"]) == 1
    assert capsys.readouterr().out == ""


def test_command_line(tmp_path, capsys):
    path = write_gds(tmp_path, TIE + [(ACTIV, (15, 0, 22, 10)),
                                      (METAL1, (0, 20, 12, 32)), (METAL1, (12.5, 20, 24.5, 32))])
    ports = tmp_path / "cells.spice"
    ports.write_text(".subckt bgr_core vdd\n.ends\n")
    assert layout_rules.main([str(path), "--netlist", str(ports)]) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert "unlabelled_ports = 1" in lines
    assert "lub_violations = 1" in lines
    assert "lub_worst_um = 21" in lines
    assert "m1_f_violations = 1" in lines
    assert "metal_space_violations = 1" in lines
    assert all(" = " in line for line in lines)
    assert "LU.b    Activ      at (21.500, 5.000) um" in output.err
    assert "M1.f    Metal1     at (12.250, 26.000) um" in output.err


# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
METAL4_PIN = (50, 2)
METAL4     = (50, 0)


def labelled_gds(folder, labels):
    """A Metal4 strip with texts (name, x) at y = 0.5 um on the pin purpose."""
    path = write_gds(folder, [(METAL4, (0, 0, 10, 1)), (METAL4_PIN, (0, 0, 10, 1))])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bgr_core")
    for name, x in labels:
        top.shapes(layout.layer(*METAL4_PIN)).insert(db.DText(name, db.DTrans(db.DVector(x, 0.5))))
    layout.write(str(path))
    return path


def netlist(folder, text=".subckt bgr_core vdd vss\n+ vbg\n.ends\n"):
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def test_every_port_labelled_on_metal(tmp_path):
    ports = layout_rules.read_ports(netlist(tmp_path), "bgr_core")
    assert ports == ["vdd", "vss", "vbg"]
    path = labelled_gds(tmp_path, [("VDD", 1), ("vss", 2), ("vbg", 3)])
    assert layout_rules.measure(path, ports=ports)[0]["unlabelled_ports"] == 0


def test_a_port_without_label_or_off_metal(tmp_path):
    ports = layout_rules.read_ports(netlist(tmp_path), "bgr_core")
    path = labelled_gds(tmp_path, [("vdd", 1), ("vss", 2)])
    result, places, notes = layout_rules.measure(path, ports=ports)
    assert result["unlabelled_ports"] == 1
    assert any("vbg" in note for note in notes)
    path = labelled_gds(tmp_path, [("vdd", 1), ("vss", 2), ("vbg", 12)])
    assert layout_rules.measure(path, ports=ports)[0]["unlabelled_ports"] == 1


def test_ports_need_a_readable_netlist(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        layout_rules.read_ports(tmp_path / "none.spice", "bgr_core")
    with pytest.raises(BenchError, match="no subcircuit"):
        layout_rules.read_ports(netlist(tmp_path, ".subckt other a b\n.ends\n"), "bgr_core")
    path = labelled_gds(tmp_path, [("vdd", 1)])
    assert layout_rules.main([str(path), "--netlist", str(tmp_path / "none.spice")]) == 1
