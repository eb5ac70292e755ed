# ==============================================================================
# spice.py                ngspice runs of the command benches
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

from .errors import BenchError

ROOT       = Path(__file__).resolve().parent.parent
SPICEINIT  = ROOT / "sim" / "spiceinit"
NODESETS   = ROOT / "benches" / "lib" / "nodesets.spice"
OP_SET     = ROOT / "benches" / "lib" / "op.spice"
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I | re.M)


def deck_text(template, values):
    """The template with each @KEY@ replaced; a key left over is an error."""
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    return text


def nodesets(prefix, buffer=False, control=False):
    """nodesets.spice for a deck where addend_ref's nodes take prefix in place
    of xdut.xip. (so "" puts the core at xcore); the card of the buffer's
    nodes only with buffer, and op.spice's control block (rshunt and the
    transient fallback) only with control."""
    text = NODESETS.read_text()
    if not buffer:
        text = re.sub(r"\* buffer, at the 1\.2 V code[^\n]*\n\.nodeset[^\n]*\n(?:\+[^\n]*\n)*", "", text)
    if control:
        text += re.search(r"\.control\n.*?\.endc\n", OP_SET.read_text(), re.S).group(0)
    return text.replace("xdut.xip.", prefix)


def run(template, values, folder, name):
    """Writes folder/name.sp from the template and runs it in ngspice, one thread.
    The log is folder/name.log; an error line or a non-zero exit is a BenchError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for key in ("HEADER", "NETLIST"):
        if key in values and not Path(values[key]).is_file():
            raise BenchError(f"{values[key]}: missing")
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / f"{name}.sp").write_text(deck_text(template, {"ROOT": ROOT, **values}))
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    # one stream, line-buffered, so the log keeps the order of events, which
    # the posts read (a transient fallback after a sweep's start, for one)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = ERROR_LINE.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {folder / (name + '.log')}")
    return log
