# ==============================================================================
# sweeps.py               temperature records as the benches write them
# ==============================================================================
from addend import post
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


def vout_at(temp, code=1):
    """A bow of 1.5 mV with its top at 27 C, on the code's output."""
    return 1.0 + 0.2 * code - 1.5e-3 * ((temp - 27) / 98) ** 2


def write_drift(folder, temps=post.DRIFT_TEMPS, vbg=None, transient=(), ripple=0.2e-3,
                log_head="", log_tail="", code=1, vout_code=None, margin=lambda temp: 0.4):
    """trim.dat, code.dat, drift.dat and run.log as the bench writes them; the
    points at the temperatures in transient came from its own transient,
    VOUT is that of vout_code, which is the bench's code unless given, and
    margin gives the buffer pair's VDS above VDSAT."""
    vout_code = code if vout_code is None else vout_code
    (folder / "trim.dat").write_text("untrimmed 1.1974\ntrimmed 33 1.19944\nbracket 33 1.19944 1.20143\n")
    (folder / "code.dat").write_text(f"code {code}\n")
    lines = [" temperature vout vbg vbg_pp transient pair_margin"]
    for temp in temps:
        vbg_now = vbg(temp) if vbg else vout_at(temp) + 1e-5
        pp, flag = (ripple, 1) if temp in transient else (0, 0)
        lines.append(f" {temp:.8e} {vout_at(temp, vout_code):.8e} {vbg_now:.8e} {pp:.8e} {flag:.8e}"
                     f" {margin(temp):.8e}")
    (folder / "drift.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"{log_head}trim search: code 33, VBG 1.19944 V\n"
                                    f"{post.DRIFT_MARKER}\n{log_tail}")
