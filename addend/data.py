# ==============================================================================
# data.py                 reader for bench data files
# ==============================================================================
import math
from pathlib import Path

from .errors import BenchError


def number(text, where):
    """A finite float from text, or a BenchError that names where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: not finite: {text!r}")
    return value


def read_records(path):
    """Lines of 'key value value ...' as a list of (key, [floats])."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    records = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        records.append((fields[0], [number(field, f"{path}:{line_number}") for field in fields[1:]]))
    if not records:
        raise BenchError(f"{path}: empty")
    return records


def record(records, key, count, path="data"):
    """The values of the one record named key, which must hold count numbers."""
    found = [values for name, values in records if name == key]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} records named {key!r}, expected 1")
    if len(found[0]) != count:
        raise BenchError(f"{path}: {key!r} holds {len(found[0])} numbers, expected {count}")
    return found[0]


def read_columns(path, names):
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale, as named columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    header = lines[0]
    columns = {name: [] for name in header}
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{line_number}: {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            columns[name].append(number(field, f"{path}:{line_number}"))
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return [columns[name] for name in names]


def read_raw(path):
    """An ngspice ascii raw file of real vectors as {name: [values]}, first plot only."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    start = None
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            names = [field.split()[1] for field in lines[index + 1:index + 1 + count]
                     if len(field.split()) >= 2]
        elif line.startswith("Values:"):
            start = index + 1
            break
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    if start is None or not names:
        raise BenchError(f"{path}: no variables or values")
    if "complex" in header.get("Flags", ""):
        raise BenchError(f"{path}: complex vectors are not read here")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no point count") from None
    fields = " ".join(lines[start:]).split()
    width = len(names) + 1
    if points < 1 or len(fields) < points * width:
        raise BenchError(f"{path}: {len(fields)} values for {points} points of {len(names)} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = fields[point * width:(point + 1) * width]
        for name, field in zip(names, row[1:]):
            vectors[name].append(number(field, path))
    return vectors
