# ==============================================================================
# test_datasheet.py       datasheet plots and results table
# ==============================================================================
import datetime
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from addend import datasheet
from addend.errors import BenchError
from sweeps import write_drift

CASES   = Path(__file__).resolve().parent / "cases" / "datasheet"
BENCHES = ("model", "psrr", "noise", "startup")


def synthetic_run(tmp_path):
    """A run folder with the same case files at every corner."""
    run = tmp_path / "run"
    for bench in BENCHES:
        for corner in datasheet.CORNERS:
            shutil.copytree(CASES / bench, run / "spec" / bench / corner)
    # the drift bench's points: VOUT 1.2 V at 27 C with a bow of 1.5 mV
    for corner in datasheet.CORNERS:
        folder = run / "spec" / "drift" / corner
        folder.mkdir(parents=True)
        write_drift(folder)
    for name in ("table.md", "values.csv"):
        shutil.copy(CASES / name, run / "spec" / name)
    shutil.copy(CASES / "report.json", run / "report.json")
    return run


# ------------------------------------------------------------------------------
# Bench data
# ------------------------------------------------------------------------------
def test_missing_drift_fails(tmp_path):
    with pytest.raises(BenchError, match="drift.dat: missing"):
        datasheet.drift(tmp_path)


def test_garbled_or_short_psrr_line_fails():
    with pytest.raises(BenchError, match=r"psrr.dat:3: not a number"):
        datasheet.psrr(CASES / "psrr_garbled")
    with pytest.raises(BenchError, match=r"psrr.dat:3: 4 fields, header has 5"):
        datasheet.psrr(CASES / "psrr_short")


def test_psrr_of_a_known_gain():
    # |VOUT/VDD| = 0.01 and |VBG/VDD| = 0.001 at every point, in four quadrants
    freqs, vout_db, vbg_db = datasheet.psrr(CASES / "psrr")
    assert list(freqs) == [1e1, 1e2, 1e3, 1e4, 1e5]
    assert vout_db == pytest.approx([40.0] * 5, abs=1e-9)
    assert vbg_db == pytest.approx([60.0] * 5, abs=1e-9)
    with pytest.raises(BenchError, match="dead"):
        datasheet.rejection_db(np.array([0.01, 0.0]), np.array([0.0, 0.0]), "psrr.dat")


def test_one_point_or_falling_sweep_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("temp vout_transistors vout_model\n27 1.2 1.2\n")
    with pytest.raises(BenchError, match="fewer than two rows"):
        datasheet.model(tmp_path)
    path.write_text("temp vout_transistors vout_model\n27 1.2 1.2\n-40 1.2 1.2\n")
    with pytest.raises(BenchError, match="does not rise"):
        datasheet.model(tmp_path)


def test_noise_density_must_be_positive(tmp_path):
    assert datasheet.noise(CASES / "noise")[1] == pytest.approx([3e-5, 1e-5, 3e-6])
    (tmp_path / "noise.dat").write_text("frequency onoise_spectrum\n1 1e-5\n10 0\n")
    with pytest.raises(BenchError, match="not positive"):
        datasheet.noise(tmp_path)


def test_startup_reads_the_supply_with_the_output(tmp_path):
    times, vouts, vdds = datasheet.startup(CASES / "startup")
    assert times * 1e6 == pytest.approx([0, 5, 10, 20, 40, 200])
    assert vdds == pytest.approx([0.0, 1.65, 3.3, 3.3, 3.3, 3.3])
    assert vouts[-1] == pytest.approx(2.4)

    folder = tmp_path / "startup"
    folder.mkdir()
    text = (CASES / "startup" / "startup.dat").read_text()
    (folder / "startup.dat").write_text(text.replace("v(vdd)", "v(vx)"))
    with pytest.raises(BenchError):
        datasheet.startup(folder)


# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------
def test_results_follow_table_md_whatever_the_order_of_values():
    assert datasheet.results(CASES) == [
        ("Output drift at the 1.2 V code", "at most 60", "20.125", "ppm/C", "fast_hot", "met on the schematic"),
        ("Supply rejection at 1 kHz", "at least 46", "50.25", "dB", "slow_cold", "met on the schematic"),
        ("Model against transistors", "at most 1", "", "mV", "", "not measured"),
    ]


def test_results_refuse_values_that_disagree_with_the_table(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    values = (CASES / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(values.replace("drift,fast_hot,20.125", "drift,fast_hot,20.5"))
    with pytest.raises(BenchError, match="worst figure 20.125"):
        datasheet.results(tmp_path)
    (tmp_path / "values.csv").write_text(values + "supply_current,tt,102.5,uA,schematic\n")
    with pytest.raises(BenchError, match="row supply_current has no line"):
        datasheet.results(tmp_path)
    (tmp_path / "values.csv").write_text(values.replace("psrr,tt,55.5,dB,schematic", "psrr,tt,55.5,dB"))
    with pytest.raises(BenchError, match="values.csv:2: 4 fields"):
        datasheet.results(tmp_path)


def test_results_settle_a_figure_shared_by_two_rows(tmp_path):
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| Typical | at most 0.25 | 0.0055556 | % | tt | 0.0055556 | 0.0055556 | met |\n"
        "| Corners | at most 1 | 0.20792 | % | fast_hot | 0.0055556 | 0.20792 | met |\n")
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "typical,tt,0.00555556,%,schematic\n"
        "corners,tt,0.00555556,%,schematic\n"
        "corners,fast_hot,0.207917,%,schematic\n")
    assert [line[0] for line in datasheet.results(tmp_path)] == ["Typical", "Corners"]


def test_results_text_names_its_run_and_time(tmp_path):
    run = synthetic_run(tmp_path)
    stamp = datetime.datetime(2026, 3, 4, 5, 6, tzinfo=datetime.timezone.utc).timestamp()
    os.utime(run / "report.json", (stamp, stamp))
    lines = datasheet.results_text(run).splitlines()
    assert lines[0].startswith(".. Generated by addend/datasheet.py")
    assert "do not edit by hand" in lines[0]
    assert "configuration core" in lines[2]
    assert "2026-03-04 05:06 UTC" in lines[3]
    assert any(line.startswith("Output drift at the 1.2 V code") and "20.125" in line for line in lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_whole_run_writes_every_plot_and_the_table(tmp_path):
    run = synthetic_run(tmp_path)
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(run), "--out", str(out)]) == 0
    for name in datasheet.PLOTS:
        assert (out / name).stat().st_size < 60 * 1024
        with Image.open(out / name) as image:
            assert image.size == (600, 350)
    assert "Supply rejection at 1 kHz" in (out / "results.rst").read_text()
    rows = [line.split() for line in (out / "model.rst").read_text().splitlines()]
    assert ["root-sum-square", "2.029", "2.029", "2.029"] in rows


def test_missing_model_fails_and_draws_nothing(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    (run / "spec" / "model" / "fast_hot" / "model.dat").unlink()
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(run), "--out", str(out)]) == 1
    assert "model/fast_hot/model.dat: missing" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# README results block
# ------------------------------------------------------------------------------
def readme(path, block="| old | table |\n"):
    path.write_text("# addend-ref\n\n## 3 Results\n\n" + datasheet.README_BEGIN + "\n" + block
                    + datasheet.README_END + "\n\nText after the table.\n")
    return path


def test_readme_block_is_rewritten_between_its_markers(tmp_path):
    run = synthetic_run(tmp_path)
    path = readme(tmp_path / "README.md")
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(run), "--out", str(out), "--readme", str(path)]) == 0
    text = path.read_text()
    assert "| old | table |" not in text
    assert text.startswith("# addend-ref\n\n## 3 Results\n\n" + datasheet.README_BEGIN + "\n")
    assert text.endswith(datasheet.README_END + "\n\nText after the table.\n")
    assert "generated by `make datasheet` (addend/datasheet.py)" in text
    assert f"configuration core in {run}" in text
    assert "| Output drift at the 1.2 V code | at most 60 | 20.125 | ppm/C | fast_hot | met on the schematic |" \
        in text.splitlines()
    # the same rows as results.rst, in the same order
    rows = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines()
            if line.startswith("| ") and "---" not in line][1:]
    assert rows == [line[0] for line in datasheet.results(run / "spec")]
    # a second run gives the same file
    assert datasheet.main(["--run", str(run), "--out", str(out), "--readme", str(path)]) == 0
    assert path.read_text() == text


def test_readme_without_one_pair_of_markers_fails_and_writes_nothing(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    out = tmp_path / "out"
    path = tmp_path / "README.md"
    for text in ("# addend-ref\n",
                 datasheet.README_END + "\n" + datasheet.README_BEGIN + "\n",
                 (datasheet.README_BEGIN + "\n" + datasheet.README_END + "\n") * 2):
        path.write_text(text)
        assert datasheet.main(["--run", str(run), "--out", str(out), "--readme", str(path)]) == 1
        assert "expected one of each" in capsys.readouterr().err
        assert path.read_text() == text
        assert not out.exists()
    assert datasheet.main(["--run", str(run), "--out", str(out), "--readme", str(tmp_path / "no.md")]) == 1
    assert "no.md: missing" in capsys.readouterr().err
