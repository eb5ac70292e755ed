# ==============================================================================
# crossings.py            shortest benches at the corner crossings
# ==============================================================================
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import config as configuration
from . import post, trim
from .errors import BenchError

ROOT      = configuration.ROOT
OUT       = ROOT / "build" / "crossings"
HEADERS   = ROOT / "sim" / "corners"
SPICEINIT = ROOT / "sim" / "spiceinit"
JOBS      = 2      # default workers; the machine is shared

CROSSINGS = ("ff_bcs_125c_2v7", "ss_wcs_125c_3v6", "ss_bcs_m40c_2v7", "ff_wcs_125c_2v7")

BENCHES = (
    ("core_start", {"ramp": "10u"}),
    ("trim",       {}),
    ("function",   {}),
    ("stability",  {"cload": "200p", "code": 0}),
    ("stability",  {"cload": "200p", "code": 7}),
    ("startup",    {}),
    ("psrr",       {}),
)

LIB_LINE   = re.compile(r"^\.lib\s+\S*corner(MOShv|RES|CAP|HBT)\.lib\s+([a-z]+)_([a-z]+)\s*$", re.I)
TEMP_LINE  = re.compile(r"^\.temp\s+(\S+)\s*$", re.I)
VDD_LINE   = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I)
LIB_KEYS   = {"moshv": "process", "res": "res", "cap": "cap", "hbt": "hbt"}


@dataclass
class Run:
    crossing:   str
    bench:      str
    conditions: dict
    figures:    dict = field(default_factory=dict)
    reason:     str = ""
    seconds:    float = 0.0

    @property
    def folder(self):
        parts = [self.bench] + [f"{key}_{value}" for key, value in self.conditions.items()]
        return OUT / self.crossing / "_".join(parts)

    @property
    def label(self):
        if not self.conditions:
            return self.bench
        return f"{self.bench} ({', '.join(f'{key} {value}' for key, value in self.conditions.items())})"


def tidy(text):
    return str(text).replace(f"{ROOT}/", "")


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------
def describe(path):
    """Process, passives, temperature and supply that a corner header sets."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{tidy(path)}: missing")
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if match := LIB_LINE.match(line):
            kind, prefix, corner = match.groups()
            key = LIB_KEYS[kind.lower()]
        elif match := TEMP_LINE.match(line):
            key, corner = "temp", match.group(1)
        elif match := VDD_LINE.match(line):
            key, corner = "vdd", match.group(1)
        else:
            raise BenchError(f"{tidy(path)}: unread line: {line}")
        if key in found:
            raise BenchError(f"{tidy(path)}: {key} set twice")
        found[key] = corner
    missing = [key for key in ("process", "res", "cap", "hbt", "temp", "vdd") if key not in found]
    if missing:
        raise BenchError(f"{tidy(path)}: sets no {', '.join(missing)}")
    for key in ("temp", "vdd"):
        try:
            float(found[key])
        except ValueError:
            raise BenchError(f"{tidy(path)}: {key} is not a number: {found[key]!r}") from None
    return found


def corner_label(corner):
    passives = {corner["res"], corner["cap"], corner["hbt"]}
    if len(passives) == 1:
        passives = corner["res"]
    else:
        passives = f"rppd {corner['res']} cmim {corner['cap']} hbt {corner['hbt']}"
    return f"{corner['process']}, {passives}, {corner['temp']} C, {corner['vdd']} V"


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value or not Path(value, "ihp-sg13g2").is_dir():
        raise BenchError(f"the ihp-sg13g2 kit is not under PDK_ROOT ({value or 'unset'})")
    return value


def cell_files(config):
    """Each cell's netlist as signoff simulates it: the extraction a [[cell]]
    entry names (make extract writes it), else the schematic."""
    library = config.get("library", {})
    cells, pattern = library.get("cells"), library.get("schematic")
    if not cells or not pattern:
        raise BenchError("the configuration lists no cells or no schematic path")
    variables = config.get("vars", {})
    files = []
    for cell in cells:
        entry = next((c for c in config.get("cell", []) if c.get("name") == cell), {})
        extracted = entry.get("extracted", "")
        for key, value in variables.items():
            extracted = extracted.replace(f"${key}", value)
        files.append(ROOT / (extracted or pattern.format(cell=cell)))
    missing = [tidy(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing netlist {', '.join(missing)}")
    return files


def header_text(crossing, options, conditions, kit):
    text = (HEADERS / f"{crossing}.spice").read_text().replace("$PDK_ROOT", kit)
    lines = [text.rstrip("\n")]
    if options:
        lines.append(f".option {options}")
    lines += [f".param {key}={value}" for key, value in conditions.items()]
    return "\n".join(lines) + "\n"


def netlist_text(files):
    return "".join(f".include {path}\n" for path in files)


def deck_text(deck, files):
    """The bench with its own copies of the cells dropped, headed by the
    crossing's header and the schematic netlist, as signoff would run it."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise BenchError(f"{tidy(deck)}: empty")
    cells = {str(path) for path in files}
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in cells:
            continue
        body.append(line)
    return "\n".join([lines[0], ".include header.spice", ".include netlist.spice"] + body) + "\n"


def prepare(run, config, kit):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    files = cell_files(config)
    options = config.get("spice", {}).get("options", "")
    (run.folder / ".spiceinit").write_text(SPICEINIT.read_text().replace("$PDK_ROOT", kit))
    (run.folder / "header.spice").write_text(header_text(run.crossing, options, run.conditions, kit))
    (run.folder / "netlist.spice").write_text(netlist_text(files))
    return files


def simulate(run, config, kit):
    """Figures of one run, from the project's own post or trim code."""
    files = prepare(run, config, kit)
    entry = configuration.bench(config, run.bench)
    if run.bench == "trim":
        return trim.run(run.folder / "header.spice", run.folder / "netlist.spice", run.folder)
    if run.bench not in post.BENCHES or "deck" not in entry:
        raise BenchError(f"bench {run.bench!r} has no deck and post here")

    (run.folder / "run.sp").write_text(deck_text(ROOT / entry["deck"], files))
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    with open(run.folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    found = trim.ERROR_LINE.search((run.folder / "run.log").read_text())
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {tidy(run.folder / 'run.log')}")
    return post.BENCHES[run.bench](run.folder)


def execute(run, config, kit):
    start = time.monotonic()
    try:
        run.figures = simulate(run, config, kit)
    except BenchError as error:
        run.reason = tidy(error)
    except OSError as error:
        run.reason = f"could not run: {error}"
    run.seconds = time.monotonic() - start
    return run


# ------------------------------------------------------------------------------
# Marks against the rows
# ------------------------------------------------------------------------------
def applicable_rows(config, bench_name, conditions):
    """Rows of the bench that hold at every corner and at these conditions.
    A row with a statistic needs samples, which a crossing does not run."""
    every_corner = {corner["name"] for corner in config.get("corner", [])}
    found = []
    for row in configuration.rows(config, bench_name):
        if "statistic" in row:
            continue
        if "corners" in row and not every_corner <= set(row["corners"]):
            continue
        at = row.get("at", {})
        allowed = {key: [str(value) for value in (at[key] if isinstance(at[key], list) else [at[key]])]
                   for key in at}
        if any(key in allowed and str(value) not in allowed[key] for key, value in conditions.items()):
            continue
        found.append(row)
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "no limit"
    if row.get("stretch"):
        text += ", stretch"
    return text


def mark(row, value):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "measured"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def table_lines(runs, config, labels):
    """(crossing, testbench, row, value, limit, result) for every run and row."""
    lines = []
    for run in runs:
        rows = applicable_rows(config, run.bench, run.conditions)
        if not rows:
            raise BenchError(f"no row judges {run.label}")
        for row in rows:
            unit = row.get("unit", "")
            name = row["figure"].split(".", 1)[1]
            limit = f"{limit_text(row)} {unit}".strip()
            if run.reason:
                value, result = "none", "failed"
            elif name not in run.figures:
                value, result = "none", "failed"
                run.reason = f"the post printed no {name}"
            else:
                value, result = f"{run.figures[name]:.4g}", mark(row, run.figures[name])
            lines.append((labels[run.crossing], run.label, row["name"], value, limit, result))
    return lines


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out)


def document(lines, runs, labels, date, command,
             source="the schematic netlist of every block"):
    title = "Corner crossings"
    failing = [line for line in lines if line[5] != "met" and line[5] != "measured"]
    text = [
        ".. " + "=" * 78,
        ".. crossings.rst           shortest benches at the corner crossings",
        ".. " + "=" * 78,
        f".. Generated by addend/crossings.py (make crossings) on {date}, with the command",
        f".. '{command}'. Do not edit, run it again instead.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Results",
        "=========",
        "",
        f"The table gives the figures of each block's shortest testbench from one run of",
        f"``make crossings`` on {date}, on {source} at four crossings of",
        "process, passives, temperature and supply, each marked against its row of the",
        "specification.",
        "",
        rst_table(("Crossing", "Testbench", "Row", "Value", "Limit", "Result"), lines),
        "",
    ]
    if not failing:
        text.append("Every run gave its figures, and every figure meets its row.")
    else:
        text.append(f"{len(failing)} of {len(lines)} figures fail at a crossing:")
        text.append("")
        reasons = {(labels[run.crossing], run.label): run.reason for run in runs}
        for crossing, bench_label, row, value, limit, result in failing:
            if result == "failed":
                why = reasons.get((crossing, bench_label)) or "no reason given"
                text.append(f"- At {crossing}, {bench_label} gave no figure for {row} ({why}).")
            else:
                text.append(f"- At {crossing}, {bench_label} gives {row} of {value}, against {limit}.")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest benches at the corner crossings.")
    parser.add_argument("--doc", required=True, help="document to write")
    parser.add_argument("--jobs", type=int, default=JOBS, help="parallel runs, one ngspice thread each")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3 -m addend.crossings"] + words)

    try:
        config = configuration.load()
        kit = pdk_root()
        labels = {crossing: corner_label(describe(HEADERS / f"{crossing}.spice"))
                  for crossing in CROSSINGS}
    except BenchError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    runs = [Run(crossing, bench_name, dict(conditions))
            for crossing in CROSSINGS for bench_name, conditions in BENCHES]
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(execute, run, config, kit) for run in runs]
        for count, future in enumerate(as_completed(futures), 1):
            run = future.result()
            state = run.reason or "done"
            print(f"[{count}/{len(runs)}] {run.label} at {run.crossing}: {state}, "
                  f"{run.seconds:.0f} s", flush=True)
    wall = time.monotonic() - start

    try:
        lines = table_lines(runs, config, labels)
    except BenchError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    date = datetime.date.today().isoformat()
    netlists = cell_files(config)
    drawn = [tidy(path) for path in netlists if "extracted" in str(path)]
    source = ("the extracted bgr_core (" + ", ".join(drawn) + ") and the other blocks' schematics"
              if drawn else "the schematic netlist of every block")
    Path(args.doc).write_text(document(lines, runs, labels, date, command, source))
    print(f"{len(runs)} runs, {args.jobs} at a time, one ngspice thread each: {wall:.0f} s")
    print(rst_table(("Crossing", "Testbench", "Row", "Value", "Limit", "Result"), lines))
    return 1 if any(run.reason for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
