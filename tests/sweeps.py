# ==============================================================================
# sweeps.py               temperature sweep files as temp_sweep.spice writes them
# ==============================================================================
from addend.data import SWEEP_TEMPS


def write_temperature_sweeps(folder, name, probes, start=27, log_head="", log_tail="", log="run.log"):
    """NAME_down.dat and NAME_up.dat from start, in wrdata's columns, with each
    probe a function of temperature, and the sweeps' line added to the log."""
    names = list(probes)
    sides = {"down": range(start, min(SWEEP_TEMPS) - 1, -1), "up": range(start, max(SWEEP_TEMPS) + 1)}
    for side, temps in sides.items():
        if len(temps) < 2:
            continue
        lines = [" temp-sweep " + " ".join(names)]
        lines += [" " + " ".join(f"{value:.8e}" for value in (temp, *(probes[n](temp) for n in names)))
                  for temp in temps]
        (folder / f"{name}_{side}.dat").write_text("\n".join(lines) + "\n")
    path = folder / log
    before = path.read_text() if path.is_file() else ""
    path.write_text(f"{before}{log_head}temperature sweeps: {name}\n{log_tail}")
