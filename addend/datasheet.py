# ==============================================================================
# datasheet.py            datasheet plots and results table
# ==============================================================================
import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
from PIL import Image, PngImagePlugin

from . import model as output_model
from . import post
from .crossings import rst_table
from .data import number, read_columns
from .errors import BenchError

CORNERS     = ("tt", "slow_cold", "fast_hot")
CORNER_TEXT = "tt, slow_cold and fast_hot"
COLOURS     = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE        = (6.0, 3.5)   # inches
DPI         = 100
NOMINAL     = 1.2          # V at the 1.2 V code
WORST_TOL   = 1e-4         # table.md prints five significant digits
COLOURS_PNG = 64           # palette of the saved plots, which keeps each near 15 kB
SOFTWARE    = "addend/datasheet.py"

README_BEGIN  = "<!-- results: begin, written by make datasheet -->"
README_END    = "<!-- results: end -->"

PLOTS         = ("vout_temperature.png", "psrr.png", "noise_density.png", "startup.png")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit")



# ------------------------------------------------------------------------------
# Bench data
# ------------------------------------------------------------------------------
def curves(path, names):
    """Named columns of a wrdata-style file as arrays, the first strictly rising."""
    columns = [np.array(column) for column in read_columns(path, names)]
    if not np.all(np.diff(columns[0]) > 0):
        raise BenchError(f"{path}: {names[0]} does not rise from row to row")
    return columns


def positive(path, name, values):
    if not np.all(values > 0):
        raise BenchError(f"{path}: {name} is not positive everywhere, so it has no log scale")


def drift(folder):
    temps, vouts, _, _, _ = post.drift_points(folder)
    return np.array(temps), np.array(vouts)


def model(folder):
    temps, transistors, predicted = curves(folder / "model.dat", ["temp", "vout_transistors", "vout_model"])
    return temps, predicted


def rejection_db(real, imaginary, path):
    """-20 log10 |VOUT/VDD| from the real and imaginary parts of a response
    to a 1 V supply source."""
    gains = np.hypot(real, imaginary)
    if not np.all(gains > 0):
        raise BenchError(f"{path}: zero gain from the supply, circuit dead")
    return -20 * np.log10(gains)


def psrr(folder):
    path = folder / "psrr.dat"
    freqs, vout_re, vout_im, vbg_re, vbg_im = curves(
        path, ["frequency", "vout_re", "vout_im", "vbg_re", "vbg_im"])
    positive(path, "frequency", freqs)
    return freqs, rejection_db(vout_re, vout_im, path), rejection_db(vbg_re, vbg_im, path)


def noise(folder):
    path = folder / "noise.dat"
    freqs, densities = curves(path, ["frequency", "onoise_spectrum"])
    positive(path, "frequency", freqs)
    positive(path, "onoise_spectrum", densities)
    return freqs, densities


def startup(folder):
    return curves(folder / "startup.dat", ["time", "v(vout)", "v(vdd)"])


def read_inputs(run):
    spec = Path(run) / "spec"
    readers = {"drift": drift, "model": model, "psrr": psrr, "noise": noise, "startup": startup}
    return {bench: {corner: reader(spec / bench / corner) for corner in CORNERS}
            for bench, reader in readers.items()}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def new_axes(title, xlabel, ylabel):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    return figure, axes


def legend(axes, styles=(), location="best"):
    """One entry per corner by colour, then one per line style."""
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.4", linestyle=style, label=label) for label, style in styles]
    axes.legend(handles=handles, fontsize=8, loc=location, framealpha=0.9)


def plain_log_ticks(axis):
    axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def save(figure, path):
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SOFTWARE)
    image.quantize(colors=COLOURS_PNG, method=Image.Quantize.MEDIANCUT).save(path, pnginfo=info, optimize=True)


def plot_temperature(drifts, models, path):
    figure, axes = new_axes(f"VOUT at the 1.2 V code over temperature, {CORNER_TEXT}",
                            "temperature (°C)", "VOUT − 1.200 V (mV)")
    for corner in CORNERS:
        temps, vouts = drifts[corner]
        axes.plot(temps, (vouts - NOMINAL) * 1e3, color=COLOURS[corner], marker=".", linewidth=1.2)
        temps, predicted = models[corner]
        axes.plot(temps, (predicted - NOMINAL) * 1e3, color=COLOURS[corner], linestyle="--", linewidth=1.0)
    legend(axes, (("transistors", "-"), ("model", "--")))
    save(figure, path)


def plot_psrr(responses, path):
    figure, axes = new_axes(f"Supply rejection at the 1.2 V code, {CORNER_TEXT}",
                            "frequency (Hz)", "rejection (dB)")
    for corner in CORNERS:
        freqs, vout_db, vbg_db = responses[corner]
        axes.semilogx(freqs, vout_db, color=COLOURS[corner], linewidth=1.2)
        axes.semilogx(freqs, vbg_db, color=COLOURS[corner], linestyle="--", linewidth=1.0)
    legend(axes, (("VOUT", "-"), ("VBG", "--")), "lower left")
    save(figure, path)


def plot_noise(densities, path):
    figure, axes = new_axes(f"Output noise density at the 2.4 V code, {CORNER_TEXT}",
                            "frequency (Hz)", "noise density (µV/√Hz)")
    for corner in CORNERS:
        freqs, values = densities[corner]
        axes.loglog(freqs, values * 1e6, color=COLOURS[corner], linewidth=1.2)
    plain_log_ticks(axes.xaxis)
    plain_log_ticks(axes.yaxis)
    legend(axes)
    save(figure, path)


def plot_startup(waves, path):
    figure, axes = new_axes(f"Start-up at the 2.4 V code with 200 pF, {CORNER_TEXT}",
                            "time (µs)", "voltage (V)")
    for corner in CORNERS:
        times, vouts, vdds = waves[corner]
        axes.plot(times * 1e6, vouts, color=COLOURS[corner], linewidth=1.2)
        axes.plot(times * 1e6, vdds, color=COLOURS[corner], linestyle="--", linewidth=1.0)
    axes.set_ylim(bottom=0.0)
    legend(axes, (("VOUT", "-"), ("VDD", "--")), "lower right")
    save(figure, path)


def draw(inputs, out):
    plot_temperature(inputs["drift"], inputs["model"], out / "vout_temperature.png")
    plot_psrr(inputs["psrr"], out / "psrr.png")
    plot_noise(inputs["noise"], out / "noise_density.png")
    plot_startup(inputs["startup"], out / "startup.png")
    return [out / name for name in PLOTS]


# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------
def markdown_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise BenchError(f"{where}: not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """The rows of signoff's table.md as dicts by column name."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: no rows")
    header = markdown_cells(lines[0], f"{path}:1")
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if not all(set(cell) <= set("-:") and cell for cell in markdown_cells(lines[1], f"{path}:2")):
        raise BenchError(f"{path}:2: not the rule under the header")
    rows = []
    for line_number, line in enumerate(lines[2:], 3):
        cells = markdown_cells(line, f"{path}:{line_number}")
        if len(cells) != len(header):
            raise BenchError(f"{path}:{line_number}: {len(cells)} cells, header has {len(header)}")
        row = dict(zip(header, cells))
        if row["Worst"]:
            number(row["Worst"], f"{path}:{line_number}")
        rows.append(row)
    return rows


def read_values(path):
    """Every figure in signoff's values.csv as (row, where, value, unit)."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    values = []
    for line_number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise BenchError(f"{where}: {len(fields)} fields, header has {len(header)}")
        entry = dict(zip(header, fields))
        values.append((entry["row"], entry["where"], number(entry["value"], where), entry["unit"]))
    if not values:
        raise BenchError(f"{path}: no figures")
    return values


def match_rows(table, values, table_path, values_path):
    """The values.csv row behind each table row with a worst figure.

    table.md gives no row names, so each is found by its worst figure, where
    and unit; a name that fits two rows is settled once the other row has a
    single fit (function_typ and function_corners share their tt figure)."""
    fits = {}
    for index, row in enumerate(table):
        if not row["Worst"]:
            continue
        worst = float(row["Worst"])
        fits[index] = {name for name, where, value, unit in values
                       if where == row["Where"] and unit == row["Unit"]
                       and math.isclose(value, worst, rel_tol=WORST_TOL, abs_tol=1e-12)}
    names = {}
    settling = True
    while settling:
        settling = False
        for index, found in fits.items():
            left = found - set(names.values())
            if index not in names and len(left) == 1:
                names[index] = left.pop()
                settling = True
    for index in fits:
        if index not in names:
            raise BenchError(f"{values_path}: no single row holds the worst figure {table[index]['Worst']} "
                             f"{table[index]['Unit']} at {table[index]['Where']!r} of {table_path}")
    stray = sorted({name for name, *rest in values} - set(names.values()))
    if stray:
        raise BenchError(f"{values_path}: row {', '.join(stray)} has no line in {table_path}")
    return names


def results(spec):
    """(row, limit, worst, unit, where, status) of every row, in table.md's order."""
    table_path, values_path = spec / "table.md", spec / "values.csv"
    table = read_table(table_path)
    match_rows(table, read_values(values_path), table_path, values_path)
    return [tuple(row[name] for name in TABLE_COLUMNS) for row in table]


def run_description(path):
    """Configuration, tool version, verdict and time of a sign-off run.
    report.json holds no date, so the run is dated by the file's modification
    time, which a copy without preserved times moves."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(key), str)
                                               for key in ("name", "version", "verdict")):
        raise BenchError(f"{path}: no name, version or verdict")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report, stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit_description():
    """The checkout's commit, and whether files differed from it."""
    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def rst_cell(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def results_text(run):
    run = Path(run)
    lines = results(run / "spec")
    report, stamp = run_description(run / "report.json")
    cells = [tuple(rst_cell(cell) for cell in line) for line in lines]
    text = [
        f".. Generated by {SOFTWARE} from {run}; do not edit by hand, run make datasheet instead.",
        "",
        f"The figures come from the sign-off run of configuration {report['name']} in {run}",
        f"(signoff {report['version']}, verdict {report['verdict']}), whose report.json was written on {stamp},",
        f"at {commit_description()}.",
        "",
        rst_table(TABLE_COLUMNS, cells),
    ]
    return "\n".join(text) + "\n"


def markdown_escape(text):
    return text.replace("|", "\\|")


def readme_text(run):
    """The results table as Markdown, with the same rows and run as results.rst."""
    run = Path(run)
    lines = results(run / "spec")
    report, stamp = run_description(run / "report.json")
    text = [
        f"This table is generated by `make datasheet` ({SOFTWARE}) from the sign-off run of",
        f"configuration {report['name']} in {run} (signoff {report['version']}, verdict",
        f"{report['verdict']}), whose report.json was written on {stamp}, at {commit_description()}.",
        "Do not edit it by hand.",
        "",
        "| " + " | ".join(TABLE_COLUMNS) + " |",
        "|" + "---|" * len(TABLE_COLUMNS),
    ]
    text += ["| " + " | ".join(markdown_escape(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def between_markers(text, block, path):
    """text with everything between its one README_BEGIN line and its one
    README_END line replaced by block."""
    lines = text.splitlines(keepends=True)
    begins = [k for k, line in enumerate(lines) if line.strip() == README_BEGIN]
    ends = [k for k, line in enumerate(lines) if line.strip() == README_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise BenchError(f"{path}: {len(begins)} lines {README_BEGIN!r} and {len(ends)} lines "
                         f"{README_END!r}, expected one of each in that order")
    return "".join(lines[:begins[0] + 1]) + block + "".join(lines[ends[0]:])


def model_text(run):
    run = Path(run)
    header, lines = output_model.report(run / "spec" / "model")
    report, stamp = run_description(run / "report.json")
    text = [
        f".. Generated by {SOFTWARE} from {run}; do not edit by hand, run make datasheet instead.",
        "",
        f"The model's figures come from the bench model of the sign-off run of configuration {report['name']}",
        f"in {run}, written on {stamp}, at {commit_description()}.",
        "",
        rst_table(header, [tuple(rst_cell(cell) for cell in line) for line in lines]),
    ]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from a sign-off run.")
    parser.add_argument("--run", required=True, help="signoff run folder, such as build/signoff/core")
    parser.add_argument("--out", required=True, help="folder for the plots and results.rst")
    parser.add_argument("--readme", help="file whose results block is rewritten, such as README.md")
    args = parser.parse_args(argv)

    # every input is read before anything is drawn, so a bad file leaves no partial set
    try:
        inputs = read_inputs(args.run)
        text = results_text(args.run)
        budget_text = model_text(args.run)
        readme = None
        if args.readme:
            path = Path(args.readme)
            if not path.is_file():
                raise BenchError(f"{path}: missing")
            readme = between_markers(path.read_text(), readme_text(args.run), path)
    except BenchError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = draw(inputs, out)
    (out / "results.rst").write_text(text)
    (out / "model.rst").write_text(budget_text)
    written += [out / "results.rst", out / "model.rst"]
    if readme is not None:
        Path(args.readme).write_text(readme)
        written.append(Path(args.readme))
    for path in written:
        print(f"{path} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
