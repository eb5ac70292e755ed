# ==============================================================================
# post.py                 figures of each testbench from its data files
# ==============================================================================
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from . import checks, measure
from .data import read_columns, read_raw, read_records, record
from .errors import BenchError

LOOP_CODE  = 1   # 1.2 V output
START_CODE = 7   # 2.4 V output
TOP_CODE   = 7   # 2.4 V output, the buffer's least balanced input
WINDOW     = (70e-6, 80e-6)   # s, function's averaging window
RIPPLE_MAX = 1e-3             # V peak to peak over that window
TRIM_SUMMARY = "trim search: "             # the trim search's last log line
STEP_SETTLED  = 1.0e-3                      # V, VBG's band at the end of the step bench
STEP_FINAL    = 8e-6                        # s, the step bench's final window
DRIFT_TEMPS   = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)   # C, the drift bench's
DRIFT_MARKER  = "drift: temperatures"       # the drift bench's line before its operating points
DRIFT_SETTLED = 1.0e-3                      # V, VBG's band in a transient's averaging window
# With the shunt's gate held, the self-bias loop (VBG, string, Q4, Q3, MP2,
# MP3, back to VBG) has a DC gain near 2.9, so the opened core has one real
# pole in the right half-plane and the shunt loop must turn once round -1,
# counter-clockwise, to hold VBG.
CORE_UNSTABLE_POLES = 1
R1_NOMINAL = 13e3    # Ohm, five 2.6 kOhm units
NPN_GROUPS = ("q1", "q2", "q3", "q4", "q5", "qw")   # the core's npn13G2 groups, as startup.sp writes them
CASCODES   = ("xmpc1", "xmpc2", "xmp2c", "xmp3c", "xmptc", "xmpbc", "xmpqc", "xmpic")
# every current source and cascode of the core, whose margins core_start prints
HEADROOM   = ("xmpl1", "xmpl2", "xmpc1", "xmpc2", "xmp2", "xmp2c", "xmp3", "xmp3c", "xmpt", "xmptc",
              "xmpb", "xmpbc", "xmpq", "xmpqc", "xmpi", "xmpic", "xmnc1", "xmnc2", "xmnc3", "xmnt", "xmnfs", "xmnv")
# Recovery after a disturbance. A record must run on past its end by more
# than every recovery row's 100 us, so that an output that never comes back
# reads longer than the limit.
RECOVERY_BAND   = 0.005    # share of VOUT's value before the disturbance
RECOVERY_BEFORE = 20e-6    # s of record before it that sets that value
RECOVERY_AFTER  = 120e-6   # s of record after it, at least


def trim_result(folder):
    """VBG before and after the deck's own trim search, both checked."""
    path = folder / "trim.dat"
    records = read_records(path)
    untrimmed, = record(records, "untrimmed", 1, path)
    code, vbg = record(records, "trimmed", 2, path)
    checks.alive(untrimmed)
    return untrimmed, int(code), vbg


def trimmed_core(folder):
    untrimmed, code, vbg = trim_result(folder)
    checks.trimmed(vbg, code)
    return code, vbg


def newton_operating_point(folder):
    """The deck's operating point came from Newton, not from the transient
    fallback (optran), after which the small-signal answers can't be
    believed (the core's loop gain read 0.14 at 10 Hz at slow_cold, at the
    state a transient settles to)."""
    path = folder / "run.log"
    if not path.is_file():
        raise BenchError(f"{path}: missing, so the operating point can't be checked")
    # the trim search's trials come before its summary line, and one of them
    # may take the fallback without touching the deck's own operating point
    log = path.read_text(errors="replace").rsplit(TRIM_SUMMARY, 1)[-1]
    if "Transient op started" in log:
        raise BenchError(f"{path}: the operating point came from the transient fallback (optran)")


def operating_point(folder, code):
    newton_operating_point(folder)
    path = folder / "op.dat"
    vbg, vout = record(read_records(path), "op", 2, path)
    checks.alive(vbg)
    checks.output(vout, code)
    return vbg, vout


def complex_columns(path, names):
    columns = read_columns(path, ["frequency"] + [f"{n}{part}" for n in names for part in ("_re", "_im")])
    freqs = columns[0]
    values = [[complex(re, im) for re, im in zip(columns[1 + 2 * k], columns[2 + 2 * k])]
              for k in range(len(names))]
    return freqs, values


def loop_gain(folder):
    freqs, (v_forward, v_return) = complex_columns(folder / "tian_v.dat", ["vforward", "vreturn"])
    freqs_i, (i_forward, i_return) = complex_columns(folder / "tian_i.dat", ["iforward", "ireturn"])
    if freqs != freqs_i:
        raise BenchError("loop gain: the two injections were swept differently")
    gains = [measure.tian_loop_gain(*values)
             for values in zip(v_forward, v_return, i_forward, i_return)]
    return freqs, gains


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def function(folder):
    """The row's figure is itself the check of the output: a dead or wrong
    core gives a large error and fails it, so it is printed whatever the
    core did. Incomplete or garbled data gives no figure, and so does an
    output that moves by more than RIPPLE_MAX in the averaging window,
    because an oscillation about the code has the right mean."""
    path = folder / "trim.dat"
    records = read_records(path)
    code, vbg = record(records, "trimmed", 2, path)
    path = folder / "function.dat"
    records = read_records(path)
    outputs = {}
    ripples = {}
    margins = {}
    for output_code in checks.CODES:
        vbg_now, vout, margins[output_code] = record(records, f"code{output_code}", 3, path)
        outputs[output_code] = vout
        ripples[output_code] = output_ripple(folder / f"function_code{output_code}.dat", output_code)
    figures = {"trim_code": code, "vbg_trim_v": vbg,
               "vout_pp_mv": max(ripples.values()) * 1e3,
               "pair_margin_mv": min(margins.values()) * 1e3}
    for output_code, vout in outputs.items():
        figures[f"vout_code{output_code}_v"] = vout
        figures[f"err_code{output_code}_mv"] = (vout - checks.code_voltage(output_code)) * 1e3
    figures["worst_err_pct"] = measure.worst_error_pct(outputs)
    return figures


def output_ripple(path, code):
    times, vouts = read_columns(path, ["time", "v(vout)"])
    ripple = measure.peak_to_peak(times, vouts, *WINDOW)
    if ripple > RIPPLE_MAX:
        raise BenchError(f"{path}: VOUT at code {code} moves by {ripple * 1e3:.3g} mV peak to peak "
                         f"in the averaging window, more than {RIPPLE_MAX * 1e3:.0f} mV")
    return ripple


def drift_points(folder):
    """The drift bench's 13 temperatures: VBG alive at each, and where a point
    came from the bench's own transient, VBG within DRIFT_SETTLED over the
    window it was averaged in. Returns the columns, the count of points
    that came from a transient, the bench's own or ngspice's fallback, and
    the least VDS above VDSAT of the buffer's input pair."""
    path = folder / "drift.dat"
    temps, vouts, vbgs, ripples, transients, margins = read_columns(
        path, ["temperature", "vout", "vbg", "vbg_pp", "transient", "pair_margin"])
    if [round(temp) for temp in temps] != list(DRIFT_TEMPS):
        raise BenchError(f"{path}: temperatures {', '.join(f'{temp:g}' for temp in temps)}, "
                         f"not {', '.join(str(temp) for temp in DRIFT_TEMPS)}")
    for temp, vbg, ripple, transient in zip(temps, vbgs, ripples, transients):
        try:
            checks.alive(vbg)
        except BenchError as error:
            raise BenchError(f"{path}: at {temp:g} C: {error}") from None
        if transient and ripple > DRIFT_SETTLED:
            raise BenchError(f"{path}: at {temp:g} C VBG moves by {ripple * 1e3:.3g} mV in the "
                             f"transient's averaging window, more than {DRIFT_SETTLED * 1e3:.0f} mV")
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log}: missing, so the operating points can't be checked")
    text = log.read_text(errors="replace")
    if DRIFT_MARKER not in text:
        raise BenchError(f"{log}: no line shows the temperatures starting")
    fallbacks = text.split(DRIFT_MARKER, 1)[1].count("Transient op started")
    return temps, vouts, vbgs, int(sum(transients)) + fallbacks, min(margins)


def drift(folder):
    code, vbg = trimmed_core(folder)
    output_code = int(record(read_records(folder / "code.dat"), "code", 1, folder / "code.dat")[0])
    temps, vouts, vbgs, transients, pair_margin = drift_points(folder)
    reference = measure.value_at(temps, vouts, 27.0)
    checks.output(reference, output_code)
    return {"trim_code": code,
            "vout_27c_v": reference,
            "vbg_tc_ppm": measure.box_tc_ppm(temps, vbgs, measure.value_at(temps, vbgs, 27.0)),
            "tc_ppm": measure.box_tc_ppm(temps, vouts, reference),
            "transient_points": transients,
            "pair_margin_mv": pair_margin * 1e3}


def psrr(folder):
    """The row's figure at the 1.2 V code, then the rejection at the 2.4 V
    code from a second operating point of the same run, which is checked
    as the first."""
    trimmed_core(folder)
    operating_point(folder, LOOP_CODE)
    freqs, (vout, vbg) = complex_columns(folder / "psrr.dat", ["vout", "vbg"])
    figures = {}
    for label, frequency in (("1k", 1e3), ("100k", 1e5), ("1m", 1e6)):
        figures[f"psrr_vbg_{label}_db"] = measure.rejection_db(measure.gain_at(freqs, vbg, frequency))
        figures[f"psrr_{label}_db"] = measure.rejection_db(measure.gain_at(freqs, vout, frequency))
    path = folder / "op.dat"
    vbg_top, vout_top = record(read_records(path), f"op_code{TOP_CODE}", 2, path)
    checks.alive(vbg_top)
    checks.output(vout_top, TOP_CODE)
    freqs, (vout,) = complex_columns(folder / f"psrr_code{TOP_CODE}.dat", ["vout"])
    figures[f"psrr_code{TOP_CODE}_1k_db"] = measure.rejection_db(measure.gain_at(freqs, vout, 1e3))
    return figures


def stability(folder):
    """Untrimmed, so the live window before trim stands in for the trim, and
    VOUT is judged against its code's value from that VBG."""
    code = int(record(read_records(folder / "code.dat"), "code", 1, folder / "code.dat")[0])
    newton_operating_point(folder)
    path = folder / "op.dat"
    vbg, vout = record(read_records(path), "op", 2, path)
    checks.untrimmed_output(vout, code, vbg)
    freqs, gains = loop_gain(folder)
    return {"loop_gain_100hz_db": -measure.rejection_db(measure.gain_at(freqs, gains, 100.0)),
            "pm_deg": measure.phase_margin(freqs, gains)}


def vbg_step(folder):
    """The damping ratio of VBG's response to the row's current step, from
    the Newton operating point of the untrimmed IP, which must be live and
    give its code's output; VBG must have settled within 1 mV over the last
    8 us, and the step must have moved it by more than that."""
    code = int(record(read_records(folder / "code.dat"), "code", 1, folder / "code.dat")[0])
    newton_operating_point(folder)
    path = folder / "op.dat"
    vbg, vout = record(read_records(path), "op", 2, path)
    checks.untrimmed_output(vout, code, vbg)
    path = folder / "step.dat"
    start, step, _ = record(read_records(path), "step", 3, path)
    times, vbgs = read_columns(folder / "vbg_step.dat", ["time", "v(vbg)"])
    final = measure.final_value(times, vbgs, STEP_FINAL, STEP_SETTLED / 1.2)
    excursion = max(abs(v - final) for t, v in zip(times, vbgs) if t >= start)
    if excursion <= STEP_SETTLED:
        raise BenchError(f"{folder / 'vbg_step.dat'}: a step of {step * 1e6:.3g} uA moved VBG by "
                         f"{excursion * 1e3:.3g} mV, within its settling band of {STEP_SETTLED * 1e3:.0f} mV")
    return {"damping": measure.damping_ratio(times, vbgs, start, final),
            "excursion_mv": excursion * 1e3,
            "shift_mv": (final - vbg) * 1e3}


def core_loop(folder):
    """The margin is printed only when the Nyquist plot turns round -1 as
    often as the opened loop has unstable poles, and the row then fails on
    its missing figure."""
    newton_operating_point(folder)
    path = folder / "op.dat"
    vbg, = record(read_records(path), "vbg", 1, path)
    checks.alive(vbg)
    freqs, gains = loop_gain(folder)
    turns = measure.nyquist_turns(freqs, gains)
    figures = {"a_beta_1k_db": -measure.rejection_db(measure.gain_at(freqs, gains, 1e3)),
               "open_loop_unstable_poles": CORE_UNSTABLE_POLES,
               "nyquist_turns": turns}
    if turns != CORE_UNSTABLE_POLES:
        print(f"core_loop: no margin: the loop turns {turns} times round -1, "
              f"not {CORE_UNSTABLE_POLES}, so it is unstable when closed", file=sys.stderr)
        return figures
    figures["pm_deg"] = measure.phase_margin(freqs, gains, CORE_UNSTABLE_POLES)
    return figures


def startup(folder):
    """Settling of VOUT and the highest VCE of each npn13G2 group of the
    core over the whole run, the supply's ramp included."""
    trimmed_core(folder)
    times, vouts = read_columns(folder / "startup.dat", ["time", "v(vout)"])
    final = measure.final_value(times, vouts, 20e-6, 0.001)
    checks.output(final, START_CODE)
    figures = {"vout_final_v": final,
               "settle_us": measure.settle_time(times, vouts, final, 0.005, 0.0) * 1e6}
    columns = read_columns(folder / "vce.dat", [f"vce_{group}" for group in NPN_GROUPS])
    peaks = {group: max(column) for group, column in zip(NPN_GROUPS, columns)}
    figures.update({f"vce_{group}_v": peak for group, peak in peaks.items()})
    figures["vce_max_v"] = max(peaks.values())
    return figures


def core_start(folder):
    """A core that ends outside the live window has not started, so its
    settling time is the whole run after the ramp, which fails the row."""
    path = folder / "ramp.dat"
    ramp, = record(read_records(path), "ramp", 1, path)
    times, vbgs = read_columns(folder / "core_start.dat", ["time", "v(vbg)"])
    try:
        checks.alive(vbgs[-1])
    except BenchError:
        return {"vbg_final_v": vbgs[-1], "started": 0, "settle_us": (times[-1] - ramp) * 1e6}
    final = measure.final_value(times, vbgs, 20e-6, 0.001)
    checks.alive(final)
    figures = {"vbg_final_v": final, "started": 1,
               "settle_us": measure.settle_time(times, vbgs, final, 0.005, ramp) * 1e6,
               "vbg_peak_v": max(vbgs)}
    figures.update(core_bias(folder))
    return figures


def core_bias(folder):
    """The bias of the core's schematic copy at the end of the run, which
    must have started too: Q5's VCE, what the start-up still injects as a
    share of I (Q3's copy of it), the shunt's current, the upper-state
    guard's current, the least VDS above VDSAT over the PMOS cascodes, the
    same margin of MNC2, whose drain pl also sets the degenerated loads'
    gates, and that margin of every current source and cascode (HEADROOM),
    each by name and the least of them, negative for a device in triode."""
    path = folder / "core_op.dat"
    records = read_records(path)
    checks.alive(record(records, "vbg_copy", 1, path)[0])
    vce, = record(records, "q5_vce", 1, path)
    core_current, = record(records, "core_current", 1, path)
    injection, = record(records, "injection", 1, path)
    shunt, = record(records, "shunt_current", 1, path)
    guard, = record(records, "guard_current", 1, path)
    cascodes = {name[len("cascode_"):]: tuple(record(records, name, 2, path))
                for name in {key for key, values in records if key.startswith("cascode_")}}
    if len(cascodes) != len(CASCODES) or set(cascodes) != set(CASCODES):
        raise BenchError(f"{path}: cascodes {sorted(cascodes)}, expected {sorted(CASCODES)}")
    name, margin = measure.least_headroom(cascodes)
    _, mnc2_margin = measure.least_headroom({"xmnc2": tuple(record(records, "collector_xmnc2", 2, path))})
    devices = {name[len("headroom_"):]: tuple(record(records, name, 2, path))
               for name in {key for key, values in records if key.startswith("headroom_")}}
    if set(devices) != set(HEADROOM):
        raise BenchError(f"{path}: current sources and cascodes {sorted(devices)}, "
                         f"expected {sorted(HEADROOM)}")
    margins = {device: measure.least_headroom({device: devices[device]})[1] for device in HEADROOM}
    figures = {"q5_vce_v": vce,
               "injection_pct": measure.share_pct(injection, core_current),
               "shunt_ua": shunt * 1e6,
               "guard_na": guard * 1e9,
               "cascode_margin_mv": margin * 1e3,
               "mnc2_margin_mv": mnc2_margin * 1e3,
               "headroom_margin_mv": measure.least_headroom(devices)[1] * 1e3}
    figures.update({f"headroom_{device}_mv": margins[device] * 1e3 for device in HEADROOM})
    return figures


def open_loop(folder):
    """Both start-up branches of the opened core, from 0 V to VDD: the least
    surplus below the live point and the least deficit above it, over the
    points where each branch agrees with the comparator. margin_ua is the
    least of them."""
    path = folder / "sweep.dat"
    top, = record(read_records(path), "top", 1, path)
    columns = ["v-sweep", "surplus", "excess", "pullup", "q5"]
    figures = checks.one_live_state(read_columns(folder / "holding.dat", columns),
                                    read_columns(folder / "released.dat", columns), top)
    printed = {name: figures.pop(name) for name in ("live_v", "release_margin", "release_at_v")}
    for name, value in figures.items():
        if value is not None:
            printed[f"{name}_ua"] = value[0] * 1e6
            printed[f"{name}_at_v"] = value[1]
    printed["margin_ua"] = min(value[0] for value in figures.values() if value is not None) * 1e6
    return printed


def disturbance(path, key):
    """Start, turn and end of a disturbance from its record, in order."""
    start, turn, end = record(read_records(path), key, 3, path)
    if not 0 < start < turn < end:
        raise BenchError(f"{path}: {key} at {start}, {turn}, {end} s is out of order")
    return start, turn, end


def recovery(path, times, vouts, vbgs, start, end):
    """VOUT at the 2.4 V code after a disturbance from start to end, against
    its value before, which must be live: VBG in the untrimmed window and
    VOUT within 1 % of twice VBG (code 7 is the ladder's top tap). An output
    outside the band when the record ends has not come back, and its
    recovery time is then the whole record after the end."""
    measure_start = start - RECOVERY_BEFORE
    before = [k for k, t in enumerate(times) if measure_start <= t <= start]
    if len(before) < 2 or times[0] > measure_start or times[-1] < end + RECOVERY_AFTER:
        raise BenchError(f"{path}: {times[0]:.4g} s to {times[-1]:.4g} s does not cover "
                         f"{RECOVERY_BEFORE * 1e6:.0f} us before the disturbance and "
                         f"{RECOVERY_AFTER * 1e6:.0f} us after it")
    vout_before = measure.final_value([times[k] for k in before], [vouts[k] for k in before],
                                      RECOVERY_BEFORE, 0.001)
    vbg_before = sum(vbgs[k] for k in before) / len(before)
    checks.alive(vbg_before)
    if abs(vout_before - 2 * vbg_before) > checks.VOUT_TOL * 2 * vbg_before:
        raise BenchError(f"VOUT {vout_before:.4f} V before the disturbance is more than 1 % from "
                         f"twice VBG ({2 * vbg_before:.4f} V)")
    figures = {"vout_before_v": vout_before,
               "vbg_before_v": vbg_before,
               "vout_end_v": vouts[-1],
               "vbg_end_v": vbgs[-1]}
    if abs(vouts[-1] - vout_before) > RECOVERY_BAND * vout_before:
        figures.update(recovered=0, recover_us=(times[-1] - end) * 1e6)
        return figures
    settle = measure.settle_time(times, vouts, vout_before, RECOVERY_BAND, end)
    figures.update(recovered=1, recover_us=settle * 1e6)
    return figures


def supply_dip(folder):
    """The IP's supply current and the core's current at the dip's bottom."""
    start, bottom, end = disturbance(folder / "dip.dat", "dip")
    path = folder / "supply_dip.dat"
    times, vouts, vbgs, idds, drops = read_columns(path, ["time", "v(vout)", "v(vbg)", "idd", "r1_drop"])
    figures = recovery(path, times, vouts, vbgs, start, end)
    figures["dip_idd_ua"] = measure.value_at(times, idds, bottom) * 1e6
    figures["dip_core_ua"] = measure.value_at(times, drops, bottom) / R1_NOMINAL * 1e6
    return figures


def disturbed(folder, key, name):
    """Recovery from the disturbance of record key, with VBG, VOUT and the
    IP's supply current at its turn."""
    start, turn, end = disturbance(folder / f"{key}.dat", key)
    path = folder / f"{name}.dat"
    times, vouts, vbgs, idds = read_columns(path, ["time", "v(vout)", "v(vbg)", "idd"])
    figures = recovery(path, times, vouts, vbgs, start, end)
    figures[f"{key}_vbg_v"] = measure.value_at(times, vbgs, turn)
    figures[f"{key}_vout_v"] = measure.value_at(times, vouts, turn)
    figures[f"{key}_idd_ua"] = measure.value_at(times, idds, turn) * 1e6
    return figures


def vbg_pull(folder):
    """The turn is the end of the pull's hold, before the probe lets go."""
    return disturbed(folder, "pull", "vbg_pull")


def brownout(folder):
    """The turn is the end of the hold at the low level, before VDD rises."""
    return disturbed(folder, "low", "brownout")


def supply(folder):
    trimmed_core(folder)
    path = folder / "supply.dat"
    records = read_records(path)
    currents = {}
    for code in checks.CODES:
        idd, vout = record(records, f"code{code}", 2, path)
        checks.output(vout, code)
        currents[code] = idd
    figures = {f"idd_code{code}_ua": idd * 1e6 for code, idd in currents.items()}
    figures["idd_ua"] = max(currents.values()) * 1e6
    return figures


def device_noise(vectors):
    """Each device's output density from a .noise summary plot of one point.

    ngspice writes a device's total as onoise_<type>.<instance>.<model> and
    its sources as that name plus _<source>, so a name that extends another
    is a source and is left out."""
    names = {name for name in vectors if name.startswith("onoise_")} - {"onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [k for k, char in enumerate(name) if char == "_" and k > len("onoise")]
        if any(name[:k] in names for k in cuts):
            continue
        parts = name[len("onoise_"):].split(".")
        label = ".".join(parts[1:-1]) if len(parts) > 2 else ".".join(parts)
        if len(vectors[name]) != 1:
            raise BenchError(f"noise split: {name} holds {len(vectors[name])} points, expected 1")
        devices[label] = vectors[name][0]
    return devices


def noise(folder):
    trimmed_core(folder)
    operating_point(folder, START_CODE)
    freqs, densities = read_columns(folder / "noise.dat", ["frequency", "onoise_spectrum"])
    vectors = read_raw(folder / "noise_1hz.raw")
    if vectors.get("frequency") != [1.0] or len(vectors.get("onoise_spectrum", [])) != 1:
        raise BenchError(f"{folder / 'noise_1hz.raw'}: not one point at 1 Hz")
    total = vectors["onoise_spectrum"][0]
    ranked = measure.noise_split(device_noise(vectors), total)
    lines = [f"{'device':40s} {'uV/rtHz':>9s} {'share %':>8s}"]
    lines += [f"{name:40s} {density * 1e6:9.4f} {share:8.2f}" for name, density, share in ranked[:5]]
    (folder / "noise_split.txt").write_text("\n".join(lines) + "\n")
    return {"vpp_uv": measure.noise_vpp(freqs, densities) * 1e6,
            "density_1hz_uv": total * 1e6,
            "largest_share_pct": ranked[0][2]}


BENCHES = {"function": function, "drift": drift, "psrr": psrr, "stability": stability,
           "core_loop": core_loop, "startup": startup, "core_start": core_start,
           "supply": supply, "noise": noise, "open_loop": open_loop,
           "supply_dip": supply_dip, "vbg_pull": vbg_pull, "brownout": brownout,
           "vbg_step": vbg_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one testbench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"{args.bench}: no run folder given", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except BenchError as error:
        print(f"{args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
