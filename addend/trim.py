# ==============================================================================
# trim.py                 core trim search, one mismatch sample
# ==============================================================================
"""Runs benches/trim_core.sp on the netlist and models that signoff hands over."""
import argparse
import os
import sys
from pathlib import Path

from . import checks, spice
from .data import read_records, record
from .errors import BenchError

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "trim_core.sp"


def run(header, netlist, folder):
    folder = Path(folder)
    (folder / "trim.dat").unlink(missing_ok=True)
    spice.run(TEMPLATE, {"HEADER": header, "NETLIST": netlist, "NODESETS": spice.nodesets("")},
              folder, "trim")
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
