# ==============================================================================
# corners.py              every row's bench at the corners, seeded starts
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import config as configuration
from .data import number as number_of
from .errors import BenchError

ROOT           = configuration.ROOT
OUT            = ROOT / "build" / "corners"
CORNERS        = ("slow_cold", "fast_hot")
RECORD_BENCH   = "function"
RECORD_CORNER  = "tt"
RECORD_SAMPLES = 10
SEED_CONFIG    = ROOT / "sim" / "seeds.toml"
CROSSING_TOML  = ROOT / "signoff" / "crossings.toml"
SEEDS          = 10
CROSSINGS      = ("ff_bcs_125c_2v7", "ss_wcs_125c_3v6", "ss_bcs_m40c_2v7",
                  "ff_wcs_125c_2v7", "ff_bcs_m40c_3v6", "ss_bcs_125c_2v7")
# core.toml already runs drift with its ten seeds at slow_cold and fast_hot
SEEDED         = (("core_start", CORNERS + CROSSINGS),
                  ("drift",      CROSSINGS))
# VBG pulls beyond the rows' own: label, pulls, target_high
PULLS          = (("high", "5u,1m", "1"),
                  ("low",  "100u",  "0"))
PULL_CORNERS   = ("tt",) + CORNERS
JOBS           = os.cpu_count() or 2
FIGURE_LINE    = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
CODE_ERROR     = "err_code{}_mv"
PLAIN_NUMBER   = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Job:
    bench:   str
    corner:  str
    samples: int                       # 0 leaves --samples out
    runs:    list                      # (conditions, sample or None)
    figures: list
    log:     str                       # post.log for a deck, command.log for a command
    out:     Path = None
    status:  int = None
    seconds: float = 0.0
    config:  Path = None               # None runs the main configuration
    at:      dict = None               # --at NAME=VALUES beyond the rows' own

    def __post_init__(self):
        if self.out is None:
            self.out = OUT / "runs" / f"{self.bench}.{self.corner}"

    def command(self, config_path):
        words = ["signoff", "sim", relative(self.config or config_path), self.bench,
                 "--corner", self.corner,
                 "-j", "1", "--out", relative(self.out)]
        for name, values in (self.at or {}).items():
            words += ["--at", f"{name}={values}"]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words

    def folder(self, conditions, sample):
        return self.out / "spec" / self.bench / run_name(self.corner, conditions, sample)


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def run_name(corner, conditions, sample):
    """The folder that signoff sim gives one run (tt_ramp_10u, tt_temp_27_vdd_3.3_sample_2),
    with the conditions in the order of their names, as signoff sim takes them."""
    parts = [corner]
    for key, value in sorted(conditions.items()):
        parts += [key, str(value)]
    if sample is not None:
        parts += ["sample", str(sample)]
    return "_".join(parts)


def sim_value(word):
    """A value of --at as signoff sim reads it: a plain number becomes a float."""
    return float(word) if PLAIN_NUMBER.fullmatch(word) else word


def expected_runs(rows, samples, at=None):
    """A nominal run where a row has no samples, and samples 1 to N where asked.
    at holds --at's NAME=VALUES, which replace the rows' own values of NAME.
    Where some rows have samples and others not, as signoff sim runs them,
    the samples go with the conditions of the rows that have them and a
    nominal run with those of the rows that have none."""
    given = {name: [sim_value(word) for word in values.split(",")] for name, values in (at or {}).items()}
    def combos_of(chosen):
        combos = []
        for row in chosen:
            for combo in configuration.combinations({**row.get("at", {}), **given}):
                if combo not in combos:
                    combos.append(combo)
        return combos
    sampled = [row for row in rows if "samples" in row]
    plain = [row for row in rows if "samples" not in row]
    if not sampled:
        return [run for combo in combos_of(rows)
                for run in [(combo, None)] + [(combo, sample) for sample in range(1, samples + 1)]]
    plain_combos = combos_of(plain)
    runs = []
    for combo in combos_of(rows):
        if combo in plain_combos:
            runs.append((combo, None))
        if combo in combos_of(sampled):
            runs += [(combo, sample) for sample in range(1, samples + 1)]
    return runs


def make_job(config, bench_name, corner, samples=None, out=None, at=None):
    """samples None takes the rows' own count, as --samples N where a row has samples."""
    entry = configuration.bench(config, bench_name)
    rows = configuration.rows(config, bench_name)
    if not rows:
        raise BenchError(f"no row is judged on bench {bench_name!r}")
    if samples is None:
        samples = max((row.get("samples", 0) for row in rows), default=0)
    log = "command.log" if "command" in entry else "post.log"
    return Job(bench_name, corner, samples, expected_runs(rows, samples, at),
               configuration.figure_names(rows), log, out, at=at)


def seeded_plan(config, seeded=SEEDED, samples=SEEDS, path=SEED_CONFIG):
    """Every seed of the start and drift benches at each corner that they name."""
    jobs = []
    for bench_name, corner_names in seeded:
        for name in corner_names:
            configuration.corner(config, name)
            job = make_job(config, bench_name, name, samples,
                           out=OUT / "runs" / f"{bench_name}.{name}.seeds")
            job.config = Path(path)
            jobs.append(job)
    return jobs


def pull_plan(config, crossing, crossing_path=CROSSING_TOML, pulls=PULLS):
    """The VBG pulls beyond the rows' own at the three corners and every crossing."""
    jobs = []
    for source, path, corner_names in ((config, None, PULL_CORNERS),
                                       (crossing, crossing_path, CROSSINGS)):
        for name in corner_names:
            configuration.corner(source, name)
            for label, pull, target_high in pulls:
                job = make_job(source, "vbg_pull", name, 0, out=OUT / "runs" / f"vbg_pull.{name}.{label}",
                               at={"pull": pull, "target_high": target_high})
                if path:
                    job.config = Path(path)
                jobs.append(job)
    return jobs


def plan(config, corners=CORNERS):
    """Corner jobs for every row's bench, and the rows that name no bench."""
    for name in corners:
        configuration.corner(config, name)
    bench_names = [entry["name"] for entry in config.get("bench", [])]
    jobs, orphans = [], []
    for row in config.get("spec", []):
        bench_name = row["figure"].split(".", 1)[0]
        if bench_name not in bench_names:
            orphans.append(row)
    for bench_name in bench_names:
        if configuration.rows(config, bench_name):
            jobs += [make_job(config, bench_name, corner) for corner in corners]
    return jobs, orphans


# ------------------------------------------------------------------------------
# Figures from the run logs
# ------------------------------------------------------------------------------
def read_figures(path):
    """Every 'name = number' line of a post or command log, as printed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{relative(path)}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}:{number}: {line}")
        name, text = match.groups()
        number_of(text, f"{path.name}:{number}: {name}")
        if name in figures:
            raise BenchError(f"{path.name}:{number}: {name} printed twice")
        figures[name] = text
    if not figures:
        raise BenchError(f"{relative(path)}: empty")
    return figures


def run_figures(job, conditions, sample, names):
    """The named figures of one run, or the reason it has none."""
    path = job.folder(conditions, sample) / job.log
    figures = read_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{relative(path)}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise BenchError("no errors to compare")
    return max(errors, key=abs)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def conditions_text(conditions):
    return " ".join(f"{key}={value}" for key, value in conditions.items()) or "-"


def sample_text(sample):
    return "nominal" if sample is None else str(sample)


def summary_lines(jobs, orphans=()):
    """(bench, corner, at, sample, figure, value) for every run, and whether any failed."""
    lines, failed = [], False
    for job in jobs:
        if job.status not in (None, 0):
            lines.append((job.bench, job.corner, "-", "-", "signoff sim", f"failed: exit {job.status}"))
            failed = True
        for conditions, sample in job.runs:
            try:
                values = run_figures(job, conditions, sample, job.figures)
            except BenchError as error:
                values = {name: f"failed: {error}" for name in job.figures}
                failed = True
            for name in job.figures:
                lines.append((job.bench, job.corner, conditions_text(conditions),
                              sample_text(sample), name, values[name]))
    for row in orphans:
        bench_name, name = row["figure"].split(".", 1)
        lines.append((bench_name, "-", "-", "-", name,
                      f"failed: no bench {bench_name!r} for row {row['name']}"))
        failed = True
    return lines, failed


def record_lines(job):
    """Per-code output error in mV for each run of the record, with its worst."""
    names = [CODE_ERROR.format(code) for code in range(8)]
    lines, failed = [], False
    for conditions, sample in job.runs:
        try:
            values = run_figures(job, conditions, sample, names)
            errors = [float(values[name]) for name in names]
            lines.append((sample_text(sample), f"{worst_error(errors):.3f}")
                         + tuple(f"{error:.3f}" for error in errors))
        except BenchError as error:
            lines.append((sample_text(sample), f"failed: {error}") + ("",) * 8)
            failed = True
    if job.status not in (None, 0):
        lines.append(("-", f"failed: signoff sim exit {job.status}") + ("",) * 8)
        failed = True
    return lines, failed


def format_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("-" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(f"{str(cell):<{width}}" for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


SUMMARY_HEADER = ("bench", "corner", "at", "sample", "figure", "value")
RECORD_HEADER  = ("sample", "worst") + tuple(f"code {code}" for code in range(8))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def execute(job, config_path):
    logs = OUT / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(logs / f"{job.out.name}.log", "w") as log:
        done = subprocess.run(job.command(config_path), cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    job.status = done.returncode
    job.seconds = time.monotonic() - start
    return job


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every row's bench at slow_cold and fast_hot, "
                                                 "the seeded start and drift runs, and the VBG pulls.")
    parser.add_argument("--config", default=str(configuration.CONFIG))
    parser.add_argument("--seeds", default=str(SEED_CONFIG))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    try:
        config = configuration.load(args.config)
        jobs, orphans = plan(config)
        jobs += seeded_plan(configuration.load(args.seeds), path=args.seeds)
        jobs += pull_plan(config, configuration.load(CROSSING_TOML))
        record = make_job(config, RECORD_BENCH, RECORD_CORNER, RECORD_SAMPLES)
    except BenchError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2

    # longest first, so the slots end together
    queue = sorted(jobs + [record], key=lambda job: -len(job.runs))
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(execute, job, args.config) for job in queue]
        for count, future in enumerate(as_completed(futures), 1):
            job = future.result()
            print(f"[{count}/{len(queue)}] {job.bench} at {job.corner}: exit {job.status}, "
                  f"{len(job.runs)} runs, {job.seconds:.0f} s", flush=True)
    wall = time.monotonic() - start

    lines, record_failed = record_lines(record)
    record_text = (f"Output error (mV) of {RECORD_BENCH} at {RECORD_CORNER}, "
                   f"{RECORD_SAMPLES} fixed seeds, buffer offset included\n"
                   + format_table(RECORD_HEADER, lines))
    (OUT / "function_tt.txt").write_text(record_text)

    lines, summary_failed = summary_lines(jobs, orphans)
    summary_text = format_table(SUMMARY_HEADER, lines)
    (OUT / "summary.txt").write_text(summary_text)

    print()
    print(record_text)
    print(f"{len(queue)} runs of signoff sim, {args.jobs} at a time, one ngspice thread each: "
          f"{wall:.0f} s")
    print(summary_text, end="")
    if record_failed or summary_failed:
        print("corners: at least one run failed or gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
