# ==============================================================================
# model.py                output error and noise model, one corner
# ==============================================================================
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from . import checks, measure, spice
from .crossings import rst_table
from .data import number, read_columns, read_records, read_temperature_sweeps, record
from .errors import BenchError

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "model"

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
TEMPS        = (-40, -20, 0, 27, 45, 65, 85, 105, 125)   # C
T_TRIM       = 27.0                                      # C
SWEEPS       = ("core", "buffer_low", "buffer_high", "ip")  # the block runs' temperature sweeps
BUFFER_RUNS  = (("buffer_low", "0.60"), ("buffer_high", "0.65"))  # held input (V), a session each
KELVIN       = 273.15
CODE         = 1                                         # the 1.2 V code
TAP          = 6 / 12                                    # ideal VSEL/VBG at CODE
GAIN         = 2.0                                       # ideal buffer gain
PSRR_HZ      = 1e3
PEAK         = measure.CREST_FACTOR / 2                  # peak over rms, one side
SILICON_EG   = 1.12                                      # eV
BOLTZMANN_EV = 8.617333e-5                               # eV/K
TERMS        = ("trim", "rejection", "curvature", "ladder", "gain", "offset", "noise")


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------
def budget(terms):
    """Worst-case sum and root-sum-square of error terms (scalars or arrays
    over temperature): sum |e_k| and sqrt(sum e_k^2)."""
    if not terms:
        raise BenchError("error budget: no terms")
    values = []
    for name, value in terms.items():
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)):
            raise BenchError(f"error budget: term {name!r} is not finite")
        values.append(value)
    values = np.broadcast_arrays(*values)
    worst = sum(np.abs(value) for value in values)
    rss = np.sqrt(sum(value * value for value in values))
    return worst, rss


# ------------------------------------------------------------------------------
# Fits over temperature
# ------------------------------------------------------------------------------
def _least_squares(basis, values, what):
    basis = np.asarray(basis, dtype=float)
    values = np.asarray(values, dtype=float)
    if basis.shape[0] != values.size or values.size <= basis.shape[1]:
        raise BenchError(f"{what}: {values.size} points for {basis.shape[1]} coefficients")
    coefficients, *_ = scipy.linalg.lstsq(basis, values)
    return coefficients


def leakage(temps):
    """Junction leakage against its value at T0, (T/T0)^3 exp(-Eg/k (1/T - 1/T0)).
    It lifts VBG and the tap by a fraction of a mV near 125 C."""
    kelvin = np.atleast_1d(np.asarray(temps, dtype=float)) + KELVIN
    t0 = T_TRIM + KELVIN
    return (kelvin / t0) ** 3 * np.exp(-SILICON_EG / BOLTZMANN_EV * (1 / kelvin - 1 / t0))


def core_basis(temps):
    """VBG(T) = c0 + c1 T + c2 T ln(T/T0) + c3 leak(T), T in kelvin. T ln T is
    the curvature of VBE."""
    kelvin = np.atleast_1d(np.asarray(temps, dtype=float)) + KELVIN
    t0 = T_TRIM + KELVIN
    return np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin / t0),
                            leakage(temps)])


def smooth_basis(temps):
    """y(T) = c0 + c1 (T - T0) + c2 (T - T0)^2 + c3 leak(T), T in C."""
    delta = np.atleast_1d(np.asarray(temps, dtype=float)) - T_TRIM
    return np.column_stack([np.ones_like(delta), delta, delta ** 2, leakage(temps)])


@dataclass
class Fit:
    basis: object
    coefficients: np.ndarray

    @classmethod
    def least_squares(cls, basis, temps, values, what):
        return cls(basis, _least_squares(basis(temps), values, what))

    def __call__(self, temps):
        return self.basis(temps) @ self.coefficients


# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------
@dataclass
class Core:
    trim_code: int
    vbg_trim: float           # 27 C, 3.3 V, V
    step: float               # between the two final trim codes, V
    vbg_line: float           # 27 C, corner supply, V
    vbg: Fit                  # corner supply
    residual: float           # largest fit residual, V
    freqs: np.ndarray
    supply_gain: np.ndarray   # VBG per volt of VDD, complex
    noise_freqs: np.ndarray
    noise: np.ndarray         # V/sqrt(Hz) at VBG


@dataclass
class Buffer:
    gain: Fit                 # VOUT/VSEL, closed loop
    offset: Fit               # referred to the input, V
    residual: float           # largest fit residual at the output, V
    freqs: np.ndarray
    supply_gain: np.ndarray   # VOUT per volt of VDD, input held
    noise_freqs: np.ndarray
    noise: np.ndarray         # V/sqrt(Hz) at VOUT, input through the tap resistance


def _sweep(records, key, width, path):
    rows = [values for name, values in records if name == key]
    if len(rows) < 5:
        raise BenchError(f"{path}: {len(rows)} {key!r} records, a fit needs at least 5")
    for values in rows:
        if len(values) != width:
            raise BenchError(f"{path}: {key!r} holds {len(values)} numbers, expected {width}")
    sweep = np.array(rows)
    if np.any(np.diff(sweep[:, 0]) <= 0):
        raise BenchError(f"{path}: temperatures do not rise")
    return sweep


def _at_temps(folder, name, probes, log):
    """A block run's every-degree sweeps (benches/lib/temp_sweep.spice) at the
    model's temperatures, as an array of rows: temperature, then each probe."""
    columns = np.array(read_temperature_sweeps(folder, name, probes, log))
    rows = columns.T[np.isin(np.round(columns[0]), TEMPS)]
    if len(rows) != len(TEMPS):
        raise BenchError(f"{Path(folder) / name}: not every one of the model's temperatures")
    return rows


def _spectrum(path, names):
    columns = read_columns(path, ["frequency", *names])
    return np.array(columns[0]), [np.array(column) for column in columns[1:]]


def core_trim_code(folder):
    """The searched code, once the core is known to have started and trimmed."""
    path = Path(folder) / "trim.dat"
    records = read_records(path)
    untrimmed, = record(records, "untrimmed", 1, path)
    code, vbg_trim = record(records, "trimmed", 2, path)
    try:
        checks.alive(untrimmed)
        checks.trimmed(vbg_trim, code)
    except BenchError as error:
        raise BenchError(f"{error}; the model's trim term reads "
                         f"{(vbg_trim - checks.VBG_TARGET) * GAIN * TAP * 1e3:.1f} mV") from None
    return int(code)


def core_parameters(folder, corner_temp):
    folder = Path(folder)
    code = core_trim_code(folder)
    path = folder / "trim.dat"
    records = read_records(path)
    _, vbg_trim = record(records, "trimmed", 2, path)
    _, vbg_low, vbg_high = record(records, "bracket", 3, path)

    path = folder / "core"
    temps, vbg = _at_temps(folder, "core", ["v(vbg)"], "core.log").T
    if T_TRIM not in temps:
        raise BenchError(f"{path}: no point at {T_TRIM} C")
    for value in vbg:
        checks.alive(value)

    # the small-signal run's own operating point, the same state as the sweep's
    path = folder / "core_op.dat"
    vbg_op, = record(read_records(path), "op", 1, path)
    vbg_op = checks.VBG_TARGET + vbg_op * 1e-6
    vbg_corner = np.interp(corner_temp, temps, vbg)
    if abs(vbg_op - vbg_corner) > 1e-3:
        raise BenchError(f"{path}: operating point VBG {vbg_op:.4f} V, sweep {vbg_corner:.4f} V")

    fit = Fit.least_squares(core_basis, temps, vbg, "core fit")
    freqs, (real, imaginary) = _spectrum(folder / "core_ac.dat", ["vbg_re", "vbg_im"])
    noise_freqs, (noise,) = _spectrum(folder / "core_noise.dat", ["onoise_spectrum"])
    return Core(trim_code=int(code), vbg_trim=vbg_trim, step=vbg_high - vbg_low,
                vbg_line=float(vbg[np.flatnonzero(temps == T_TRIM)[0]]), vbg=fit,
                residual=float(np.max(np.abs(fit(temps) - vbg))),
                freqs=freqs, supply_gain=real + 1j * imaginary,
                noise_freqs=noise_freqs, noise=noise)


def ladder_parameters(folder):
    path = Path(folder) / "ladder.dat"
    temps, ratio = (np.array(column) for column in read_columns(path, ["temp-sweep", "ratio"]))
    if np.any(np.abs(ratio - TAP) > 0.01 * TAP):
        raise BenchError(f"{path}: tap ratio {ratio.min():.5f} to {ratio.max():.5f}, not {TAP:.4f}")
    return Fit.least_squares(smooth_basis, temps, ratio, "ladder fit")


def buffer_parameters(folder):
    folder = Path(folder)
    path = folder / "buffer"
    temps, vsel_low, vout_low = _at_temps(folder, "buffer_low", ["v(vsel)", "v(vout)"], "buffer_low.log").T
    _, vsel_high, vout_high = _at_temps(folder, "buffer_high", ["v(vsel)", "v(vout)"], "buffer_high.log").T
    if np.any(vsel_high - vsel_low < 0.01):
        raise BenchError(f"{path}: the input step is missing")
    gain = (vout_high - vout_low) / (vsel_high - vsel_low)
    if np.any(np.abs(gain - GAIN) > 0.01 * GAIN):
        raise BenchError(f"{path}: closed-loop gain {gain.min():.4f} to {gain.max():.4f}, not {GAIN}")
    offset = vout_low / gain - vsel_low
    path = folder / "buffer_op.dat"
    vbg_op, vout_op = record(read_records(path), "op", 2, path)
    checks.alive(checks.VBG_TARGET + vbg_op * 1e-6)
    checks.output(1.2 + vout_op * 1e-6, CODE)

    gain_fit = Fit.least_squares(smooth_basis, temps, gain, "buffer gain fit")
    offset_fit = Fit.least_squares(smooth_basis, temps, offset, "buffer offset fit")
    vout_fit = gain_fit(temps) * (vsel_low + offset_fit(temps))
    freqs, (real, imaginary) = _spectrum(folder / "buffer_ac.dat", ["vout_re", "vout_im"])
    noise_freqs, (noise,) = _spectrum(folder / "buffer_noise.dat", ["onoise_spectrum"])
    return Buffer(gain=gain_fit, offset=offset_fit,
                  residual=float(np.max(np.abs(vout_fit - vout_low))),
                  freqs=freqs, supply_gain=real + 1j * imaginary,
                  noise_freqs=noise_freqs, noise=noise)


def transistor_output(folder):
    temps, vout, vbg, _ = _at_temps(folder, "ip", ["v(vout)", "v(vbg)", "v(xdut.xip.vsel)"], "ip.log").T
    for value in vbg:
        checks.alive(value)
    for value in vout:
        checks.output(value, CODE)
    return temps, vout


# ------------------------------------------------------------------------------
# Output model
# ------------------------------------------------------------------------------
@dataclass
class Model:
    core: Core
    ladder: Fit
    buffer: Buffer
    temp: float               # the corner's, for rejection and noise

    def vout(self, temps):
        """VOUT(T) = A(T) (r(T) VBG(T) + Vos(T))"""
        return self.buffer.gain(temps) * (self.ladder(temps) * self.core.vbg(temps)
                                          + self.buffer.offset(temps))

    def terms(self, temps):
        """Output error terms at each temperature, V. All but noise are signed
        and add up to VOUT(T) - 1.200 V."""
        vbg = self.core.vbg(temps)
        ratio = self.ladder(temps)
        gain = self.buffer.gain(temps)
        ideal = GAIN * TAP
        flat = np.ones_like(vbg)
        return {
            "trim":      ideal * (self.core.vbg_trim - checks.VBG_TARGET) * flat,
            "rejection": ideal * (self.core.vbg_line - self.core.vbg_trim) * flat,
            "curvature": ideal * (vbg - self.core.vbg_line),
            "ladder":    GAIN * (ratio - TAP) * vbg,
            "gain":      (gain - GAIN) * ratio * vbg,
            "offset":    gain * self.buffer.offset(temps),
            "noise":     PEAK * self.noise_rms() * flat,
        }

    def output_noise(self):
        """Output density: (A r)^2 S_vbg + S_buffer, at the corner's temperature."""
        if not np.allclose(self.core.noise_freqs, self.buffer.noise_freqs, rtol=1e-6):
            raise BenchError("core and buffer noise runs have different frequencies")
        to_output = self.buffer.gain(self.temp) * self.ladder(self.temp)
        density = np.sqrt((to_output * self.core.noise) ** 2 + self.buffer.noise ** 2)
        return self.core.noise_freqs, density

    def noise_rms(self):
        freqs, density = self.output_noise()
        return measure.noise_vpp(list(freqs), list(density)) / measure.CREST_FACTOR

    def supply_rejection_db(self, frequency=PSRR_HZ):
        """VOUT/VDD = A r (VBG/VDD) + (VOUT/VDD with the input held)."""
        if not np.allclose(self.core.freqs, self.buffer.freqs, rtol=1e-6):
            raise BenchError("core and buffer ac runs have different frequencies")
        to_output = self.buffer.gain(self.temp) * self.ladder(self.temp)
        total = to_output * self.core.supply_gain + self.buffer.supply_gain
        return measure.rejection_db(measure.gain_at(list(self.core.freqs), list(total), frequency))


def figures(model, temps, vout_transistors):
    """The model's figures at one corner, and its budget table over temperature."""
    vout_model = model.vout(temps)
    terms = model.terms(temps)
    worst, rss = budget(terms)
    peak = {name: float(np.max(np.abs(value))) for name, value in terms.items()}
    values = {
        "max_err_mv":   float(np.max(np.abs(vout_model - vout_transistors))) * 1e3,
        "worst_mv":     float(np.max(worst)) * 1e3,
        "rss_mv":       float(np.max(rss)) * 1e3,
        "trim_code":    model.core.trim_code,
        "trim_step_mv": model.core.step * 1e3,
        **{f"{name}_mv": value * 1e3 for name, value in peak.items()},
        "noise_uvpp":   measure.CREST_FACTOR * model.noise_rms() * 1e6,
        "psrr_db":      model.supply_rejection_db(),
        "drift_ppm":    measure.box_tc_ppm(list(temps), list(vout_model), checks.code_voltage(CODE)),
        "core_fit_uv":  model.core.residual * 1e6,
        "buffer_fit_uv": model.buffer.residual * 1e6,
    }
    table = np.column_stack([temps, *(terms[name] * 1e3 for name in TERMS), worst * 1e3, rss * 1e3])
    return values, vout_model, table


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def small_signal(template, values, folder, name):
    """An ac and noise run, whose operating point must come from Newton: after
    the transient fallback (optran) the small-signal answers can't be believed."""
    log = spice.run(template, values, folder, name)
    if "Transient op started" in log:
        raise BenchError(f"{Path(folder) / (name + '.log')}: the operating point came "
                         "from the transient fallback (optran)")


def run(header, netlist, folder, corner_temp):
    folder = Path(folder)
    shared = {"HEADER": header, "NETLIST": netlist}
    for name in ("trim", "core_op", "ladder", "buffer_op",
                 *(f"{sweep}_{side}" for sweep in SWEEPS for side in ("down", "up"))):
        (folder / f"{name}.dat").unlink(missing_ok=True)

    spice.run(BENCHES / "core.sp", {**shared, "NODESETS": spice.nodesets("")}, folder, "core")
    trim_select = f"{core_trim_code(folder) + 0.5}"
    small = {**shared, "NODESETS": spice.nodesets("", control=True), "TRIM_SELECT": trim_select,
             "CORNER_TEMP": corner_temp}
    small_signal(BENCHES / "core_ac.sp", small, folder, "core_ac")
    core = core_parameters(folder, corner_temp)

    vbg_corner = float(core.vbg(corner_temp)[0])
    spice.run(BENCHES / "ladder.sp", {**shared, "VBG": f"{vbg_corner:.7f}"}, folder, "ladder")
    ladder = ladder_parameters(folder)

    for sweep, vin in BUFFER_RUNS:
        spice.run(BENCHES / "buffer.sp", {**shared, "TRIM_SELECT": trim_select, "CORNER_TEMP": corner_temp,
                                          "VIN": vin, "SWEEP": sweep,
                                          "NODESETS": spice.nodesets("", buffer=True)}, folder, sweep)
    small_signal(BENCHES / "buffer_ac.sp", {**small, "NODESETS": spice.nodesets("", buffer=True, control=True)},
                 folder, "buffer_ac")
    buffer = buffer_parameters(folder)

    spice.run(BENCHES / "ip.sp", {**shared, "TRIM_SELECT": trim_select, "CORNER_TEMP": corner_temp,
                                  "NODESETS": spice.nodesets("xdut.xip.", buffer=True)},
              folder, "ip")
    temps, vout = transistor_output(folder)
    return Model(core, ladder, buffer, corner_temp), temps, vout


def write(folder, temps, vout_transistors, vout_model, table, values):
    folder = Path(folder)
    with open(folder / "model.dat", "w") as out:
        out.write("temp vout_transistors vout_model\n")
        for row in zip(temps, vout_transistors, vout_model):
            out.write(f"{row[0]:g} {row[1]:.7f} {row[2]:.7f}\n")
    with open(folder / "budget.dat", "w") as out:
        out.write(" ".join(("temp", *TERMS, "worst", "rss")) + "\n")
        for row in table:
            out.write(" ".join(f"{value:.4f}" for value in row) + "\n")
    with open(folder / "figures.txt", "w") as out:
        for name, value in values.items():
            out.write(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n")


# ------------------------------------------------------------------------------
# Budget table over the corners
# ------------------------------------------------------------------------------
CORNERS = ("tt", "slow_cold", "fast_hot")
REPORT  = (("trim_mv", "trim"), ("rejection_mv", "rejection"), ("curvature_mv", "curvature"),
           ("ladder_mv", "ladder"), ("gain_mv", "gain"), ("offset_mv", "offset"),
           ("noise_mv", "noise (peak)"), ("worst_mv", "worst-case sum"),
           ("rss_mv", "root-sum-square"), ("max_err_mv", "model against transistors"))


def read_figures(folder):
    path = Path(folder) / "figures.txt"
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, text = line.partition("=")
        if not equals:
            raise BenchError(f"{path}:{line_number}: not 'name = value': {line!r}")
        values[name.strip()] = number(text.strip(), f"{path}:{line_number}")
    missing = [name for name, _ in REPORT if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def report(folder):
    """Each term's largest magnitude over temperature at every corner, mV."""
    figures_by_corner = {corner: read_figures(Path(folder) / corner) for corner in CORNERS}
    header = ("term, mV", *CORNERS)
    lines = [(label, *(f"{figures_by_corner[corner][name]:.{4 if name == 'max_err_mv' else 3}f}"
                       for corner in CORNERS))
             for name, label in REPORT]
    lines.append(("noise, uVpp", *(f"{figures_by_corner[corner]['noise_uvpp']:.1f}"
                                   for corner in CORNERS)))
    lines.append(("PSRR at 1 kHz, dB", *(f"{figures_by_corner[corner]['psrr_db']:.1f}"
                                         for corner in CORNERS)))
    return header, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the output model at one corner and "
                                                 "compare it with the whole IP.")
    parser.add_argument("--report", metavar="FOLDER",
                        help="print the budget of the runs in FOLDER/CORNER and stop")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    if args.report:
        try:
            header, lines = report(args.report)
        except BenchError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(rst_table(header, lines))
        return 0
    if not (args.header and args.netlist and args.dir and args.temp):
        print("model: header, netlist, run folder and temperature are all needed", file=sys.stderr)
        return 2
    try:
        model, temps, vout = run(args.header, args.netlist, args.dir, float(args.temp))
        values, vout_model, table = figures(model, temps, vout)
        write(args.dir, temps, vout, vout_model, table, values)
    except (BenchError, ValueError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1
    print((Path(args.dir) / "figures.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
