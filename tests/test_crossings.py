# ==============================================================================
# test_crossings.py       crossing headers, decks, marks and document
# ==============================================================================
from pathlib import Path

import pytest

from addend import config, crossings
from addend.errors import BenchError

CASES   = Path(__file__).resolve().parent / "cases"
SIGNOFF = CASES / "configuration"
ROOT    = crossings.ROOT


def small_config():
    return config.load(SIGNOFF / "core.toml", root=SIGNOFF)


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------
def test_every_crossing_header_reads_as_its_name():
    expected = {
        "ff_bcs_125c_2v7": ("ff", "bcs", "125", "2.7"),
        "ss_wcs_125c_3v6": ("ss", "wcs", "125", "3.6"),
        "ss_bcs_m40c_2v7": ("ss", "bcs", "-40", "2.7"),
        "ff_wcs_125c_2v7": ("ff", "wcs", "125", "2.7"),
    }
    assert set(crossings.CROSSINGS) == set(expected)
    for name, (process, passives, temp, vdd) in expected.items():
        corner = crossings.describe(crossings.HEADERS / f"{name}.spice")
        assert corner == {"process": process, "res": passives, "cap": passives,
                          "hbt": passives, "temp": temp, "vdd": vdd}


def test_signoff_corners_read_the_same_as_the_locked_file():
    locked = {corner["name"]: corner for corner in config.load()["corner"]}
    for name in ("slow_cold", "fast_hot"):
        corner = crossings.describe(crossings.HEADERS / f"{name}.spice")
        assert corner["process"] == locked[name]["process"]
        assert corner["res"] == locked[name]["res"]
        assert float(corner["temp"]) == locked[name]["temp"]
        assert float(corner["vdd"]) == locked[name]["vdd"]


def test_corner_label():
    corner = {"process": "ss", "res": "bcs", "cap": "bcs", "hbt": "bcs", "temp": "-40", "vdd": "2.7"}
    assert crossings.corner_label(corner) == "ss, bcs, -40 C, 2.7 V"
    corner["cap"] = "wcs"
    assert crossings.corner_label(corner) == "ss, rppd bcs cmim wcs hbt bcs, -40 C, 2.7 V"


def test_header_reader_refuses_missing_garbled_and_unknown(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        crossings.describe(tmp_path / "none.spice")
    with pytest.raises(BenchError, match="sets no hbt"):
        crossings.describe(CASES / "crossings" / "no_hbt.spice")
    with pytest.raises(BenchError, match="not a number"):
        crossings.describe(CASES / "crossings" / "garbled.spice")
    with pytest.raises(BenchError, match="unread line"):
        crossings.describe(CASES / "crossings" / "extra.spice")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def test_header_text_carries_kit_options_and_parameters():
    text = crossings.header_text("ss_bcs_m40c_2v7", "method=gear reltol=1e-4",
                                 {"cload": "200p", "code": 7}, "/kit")
    assert "$PDK_ROOT" not in text
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in text
    assert text.splitlines()[-3:] == [".option method=gear reltol=1e-4",
                                      ".param cload=200p", ".param code=7"]


def test_deck_keeps_its_title_first_and_drops_its_own_cells():
    files = [ROOT / "spice" / "bgr_core.spice", ROOT / "spice" / "ladder.spice"]
    lines = crossings.deck_text(CASES / "crossings" / "deck.sp", files).splitlines()
    assert lines[0] == "* deck.sp: title line of a small bench"
    assert lines[1:3] == [".include header.spice", ".include netlist.spice"]
    assert f".include {ROOT}/spice/addend_ref.spice" in lines
    assert f".include {ROOT}/benches/lib/pins.spice" in lines
    assert not any("ladder.spice" in line for line in lines)
    assert crossings.netlist_text(files) == "".join(f".include {path}\n" for path in files)


def test_cell_files_take_the_extraction_where_named():
    entry = {"library": {"cells": ["bgr_core", "ladder"], "schematic": "spice/{cell}.spice"},
             "vars": {"core_netlist": "tests/cases/crossings/bgr_core_extracted.spice"},
             "cell": [{"name": "bgr_core", "extracted": "$core_netlist"}]}
    assert crossings.cell_files(entry) == [ROOT / "tests/cases/crossings/bgr_core_extracted.spice",
                                           ROOT / "spice" / "ladder.spice"]
    entry["vars"]["core_netlist"] = "tests/cases/crossings/missing.spice"
    with pytest.raises(BenchError, match="missing netlist"):
        crossings.cell_files(entry)


def test_cell_files_need_every_schematic():
    entry = {"library": {"cells": ["bgr_core", "ladder"], "schematic": "spice/{cell}.spice"}}
    assert crossings.cell_files(entry)[0] == ROOT / "spice" / "bgr_core.spice"
    with pytest.raises(BenchError, match="missing netlist"):
        crossings.cell_files({"library": {"cells": ["nothing"], "schematic": "spice/{cell}.spice"}})
    with pytest.raises(BenchError):
        crossings.cell_files({})


# ------------------------------------------------------------------------------
# Marks
# ------------------------------------------------------------------------------
def names(rows):
    return [row["name"] for row in rows]


def test_rows_that_hold_at_a_crossing():
    loaded = small_config()
    assert names(crossings.applicable_rows(loaded, "function", {})) == ["function_corners"]
    assert names(crossings.applicable_rows(loaded, "trim", {})) == ["core_trim"]
    assert names(crossings.applicable_rows(loaded, "stability", {"cload": "200p", "code": 7})) == \
        ["buffer_pm"]
    assert crossings.applicable_rows(loaded, "stability", {"cload": "100p", "code": 7}) == []
    assert crossings.applicable_rows(loaded, "stability", {"cload": "200p", "code": 3}) == []
    assert names(crossings.applicable_rows(loaded, "core_start", {"ramp": "10u"})) == ["core_start"]


def test_rows_of_the_project_for_every_crossing_bench():
    loaded = config.load()
    found = [names(crossings.applicable_rows(loaded, bench, conditions))
             for bench, conditions in crossings.BENCHES]
    assert found == [["core_start"], ["core_trim"], ["function_corners"], ["buffer_pm"],
                     ["buffer_pm"], ["startup", "npn_vce"], ["psrr"]]


def test_marks_against_both_bounds():
    window = {"min": -3.0, "max": 3.0}
    assert crossings.mark(window, -3.0) == "met"
    assert crossings.mark(window, 3.0) == "met"
    assert crossings.mark(window, -3.01) == "missed"
    assert crossings.mark(window, 3.01) == "missed"
    assert crossings.mark({"min": 50}, 49.9) == "missed"
    assert crossings.mark({"min": 50}, 71.5) == "met"
    assert crossings.mark({"max": 100}, 100.1) == "missed"
    assert crossings.mark({"max": 100}, -5.0) == "met"
    assert crossings.mark({}, 1.0) == "measured"


def test_limit_text():
    assert crossings.limit_text({"min": -3.0, "max": 3.0}) == "-3 to 3"
    assert crossings.limit_text({"min": 46}) == "at least 46"
    assert crossings.limit_text({"max": 40, "stretch": True}) == "at most 40, stretch"
    assert crossings.limit_text({}) == "no limit"


# ------------------------------------------------------------------------------
# Table and document
# ------------------------------------------------------------------------------
def runs_with_one_failure_and_one_miss():
    good = crossings.Run("ff_bcs_125c_2v7", "psrr", {}, {"psrr_1k_db": 60.93, "psrr_vbg_1k_db": 71.0})
    low = crossings.Run("ss_wcs_125c_3v6", "stability", {"cload": "200p", "code": 7},
                        {"pm_deg": 42.0})
    dead = crossings.Run("ss_bcs_m40c_2v7", "core_start", {"ramp": "10u"},
                         reason="VBG 0.0062 V outside 1.136 V to 1.262 V")
    labels = {"ff_bcs_125c_2v7": "ff, bcs, 125 C, 2.7 V", "ss_wcs_125c_3v6": "ss, wcs, 125 C, 3.6 V",
              "ss_bcs_m40c_2v7": "ss, bcs, -40 C, 2.7 V"}
    return [good, low, dead], labels


def test_table_lines_mark_and_fail():
    runs, labels = runs_with_one_failure_and_one_miss()
    lines = crossings.table_lines(runs, small_config(), labels)
    assert lines == [
        ("ff, bcs, 125 C, 2.7 V", "psrr", "psrr", "60.93", "at least 46 dB", "met"),
        ("ss, wcs, 125 C, 3.6 V", "stability (cload 200p, code 7)", "buffer_pm", "42",
         "at least 50 deg", "missed"),
        ("ss, bcs, -40 C, 2.7 V", "core_start (ramp 10u)", "core_start", "none",
         "at most 50 us", "failed"),
    ]


def test_table_lines_fail_a_run_without_its_figure_or_row():
    quiet = crossings.Run("ff_bcs_125c_2v7", "psrr", {}, {"psrr_vbg_1k_db": 71.0})
    lines = crossings.table_lines([quiet], small_config(), {"ff_bcs_125c_2v7": "ff"})
    assert lines[0][3:] == ("none", "at least 46 dB", "failed")
    assert "no psrr_1k_db" in quiet.reason
    with pytest.raises(BenchError, match="no row"):
        crossings.table_lines([crossings.Run("ff_bcs_125c_2v7", "stability", {"cload": "1n"})],
                              small_config(), {"ff_bcs_125c_2v7": "ff"})


def test_document_names_its_generator_and_lists_each_failing_case():
    runs, labels = runs_with_one_failure_and_one_miss()
    lines = crossings.table_lines(runs, small_config(), labels)
    text = crossings.document(lines, runs, labels, "2026-12-25", "python3 -m addend.crossings --doc x")
    head = text.splitlines()[:5]
    assert "Generated by addend/crossings.py" in head[3] and "2026-12-25" in head[3]
    assert "python3 -m addend.crossings --doc x" in head[4]
    assert "schematic" in text
    assert "2 of 3 figures fail at a crossing:" in text
    assert "- At ss, wcs, 125 C, 3.6 V, stability (cload 200p, code 7) gives buffer_pm of 42, " \
           "against at least 50 deg." in text
    assert "- At ss, bcs, -40 C, 2.7 V, core_start (ramp 10u) gave no figure for core_start " \
           "(VBG 0.0062 V outside 1.136 V to 1.262 V)." in text
    clean = crossings.document(lines[:1], runs[:1], labels, "2026-12-25", "x")
    assert "every figure meets its row" in clean
    assert "fail" not in clean.split("specification.", 1)[1]
