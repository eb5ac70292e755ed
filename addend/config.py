# ==============================================================================
# config.py               benches, rows and corners from signoff TOML
# ==============================================================================
import itertools
import tomllib
from pathlib import Path

from .errors import BenchError

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "core.toml"


def load(path=CONFIG, root=ROOT):
    """A configuration with every file it includes, their lists joined.
    Included paths are relative to the project's root, as signoff reads them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None

    include = data.pop("include", [])
    merged = {}
    for name in [include] if isinstance(include, str) else include:
        join(merged, load(Path(root) / name, root))
    return join(merged, data)


def join(merged, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def bench(config, name):
    found = [entry for entry in config.get("bench", []) if entry.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} benches named {name!r} in the configuration")
    return found[0]


def rows(config, bench_name):
    """The specification rows judged on a figure of this bench."""
    found = []
    for row in config.get("spec", []):
        figure = row.get("figure", "")
        if "." not in figure:
            raise BenchError(f"row {row.get('name')!r}: figure {figure!r} is not BENCH.NAME")
        if figure.split(".", 1)[0] == bench_name:
            found.append(row)
    return found


def figure_names(rows_of_bench):
    names = []
    for row in rows_of_bench:
        name = row["figure"].split(".", 1)[1]
        if name not in names:
            names.append(name)
    return names


def combinations(at):
    """Every combination of an 'at' table, in the order its keys are written."""
    if not at:
        return [{}]
    keys = list(at)
    values = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [dict(zip(keys, chosen)) for chosen in itertools.product(*values)]


def corner(config, name):
    found = [entry for entry in config.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} corners named {name!r} in the configuration")
    return found[0]
