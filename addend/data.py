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


SWEEP_TEMPS  = range(-40, 126)   # C, every degree that benches/lib/temp_sweep.spice solves
SWEEP_AGREE  = 1e-6              # the two sweeps' shared start, in the probes' units


def read_temperature_sweeps(folder, name, names, log="run.log"):
    """The files NAME_down.dat and NAME_up.dat of temp_sweep.spice, joined into
    one sweep that rises through every degree from -40 C to 125 C, as columns
    of temperature and then of each name. The run's log, in the folder, must
    show that the sweeps started and that no operating point after that came
    from ngspice's transient fallback (optran)."""
    folder = Path(folder)
    check_sweep_log(folder / log, name)
    parts = []
    for side in ("down", "up"):
        path = folder / f"{name}_{side}.dat"
        if path.is_file():
            parts.append((path, read_columns(path, ["temp-sweep", *names])))
    if not parts:
        raise BenchError(f"{folder / name}_down.dat, {name}_up.dat: missing")
    rows = {}
    for path, columns in parts:
        for row in zip(*columns):
            degree = round(row[0])
            if abs(row[0] - degree) > 1e-6:
                raise BenchError(f"{path}: {row[0]:g} C is not a whole degree")
            if degree in rows and any(abs(a - b) > SWEEP_AGREE for a, b in zip(rows[degree][1:], row[1:])):
                raise BenchError(f"{path}: the two sweeps disagree at {degree} C")
            rows[degree] = row
    missing = [degree for degree in SWEEP_TEMPS if degree not in rows]
    if missing:
        raise BenchError(f"{folder / name}: {len(missing)} degrees not solved, from {missing[0]} C")
    outside = sorted(set(rows) - set(SWEEP_TEMPS))
    if outside:
        raise BenchError(f"{folder / name}: a degree outside -40 C to 125 C: {outside[0]} C")
    return [list(column) for column in zip(*(rows[degree] for degree in SWEEP_TEMPS))]


def check_sweep_log(path, name):
    marker = f"temperature sweeps: {name}\n"
    if not path.is_file():
        raise BenchError(f"{path}: missing, so the sweeps of {name} can't be checked")
    log = path.read_text(errors="replace")
    if marker not in log:
        raise BenchError(f"{path}: no line shows the temperature sweeps of {name} starting")
    if "Transient op started" in log.split(marker, 1)[1]:
        raise BenchError(f"{path}: a sweep of {name} started from the transient fallback (optran)")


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
