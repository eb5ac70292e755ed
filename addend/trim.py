# ==============================================================================
# trim.py                 core trim search, one mismatch sample
# ==============================================================================
"""Runs benches/trim_core.sp on the netlist and models that signoff hands over."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import checks
from .data import read_records, record
from .errors import BenchError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_core.sp"
SPICEINIT = ROOT / "sim" / "spiceinit"
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I | re.M)


def deck_text(header, netlist):
    text = TEMPLATE.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
        text = text.replace(key, str(value))
    return text


def run(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: missing")
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "trim.sp").write_text(deck_text(header, netlist))
    (folder / "trim.dat").unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    found = ERROR_LINE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {folder / 'trim.log'}")
    return result(folder / "trim.dat")


def result(path):
    records = read_records(path)
    untrimmed, = record(records, "untrimmed", 1, path)
    code, vbg = record(records, "trimmed", 2, path)
    low_code, vbg_low, vbg_high = record(records, "bracket", 3, path)
    checks.alive(untrimmed)
    for value in (code, low_code):
        if int(value) != value or int(value) not in checks.TRIM_CODES:
            raise BenchError(f"{path}: trim code {value} is not 0 to 63")
    if int(code) not in (int(low_code), int(low_code) + 1):
        raise BenchError(f"{path}: trimmed code {int(code)} is not {int(low_code)} or the one above")
    figures = {"trim_code": int(code),
               "spread_mv": (untrimmed - checks.VBG_TARGET) * 1e3,
               "core_error_mv": (vbg - checks.VBG_TARGET) * 1e3}
    # at code 63 the search has no code above to measure a step against
    if low_code < max(checks.TRIM_CODES):
        figures["step_mv"] = (vbg_high - vbg_low) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search TRIM for one core sample.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("trim: header, netlist and run folder are all needed", file=sys.stderr)
        return 2
    try:
        figures = run(args.header, args.netlist, args.dir)
    except BenchError as error:
        print(f"trim: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
