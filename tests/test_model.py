# ==============================================================================
# test_model.py           output model against known answers
# ==============================================================================
import math

import numpy as np
import pytest

from addend import model
from addend.errors import BenchError
from sweeps import write_temperature_sweeps


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------
# trim residual 1.0 mV, curvature 2.0 mV, ladder 1.5 mV, buffer offset 2.0 mV
VECTOR = {"trim": 1.0, "curvature": 2.0, "ladder": 1.5, "offset": 2.0}


def test_budget_of_the_test_vector():
    worst, rss = model.budget(VECTOR)
    assert worst == pytest.approx(6.5, abs=1e-9)
    assert rss == pytest.approx(3.354, abs=5e-4)


def test_budget_is_the_same_in_either_order():
    forward = model.budget(VECTOR)
    backward = model.budget(dict(reversed(list(VECTOR.items()))))
    assert backward[0] == pytest.approx(forward[0])
    assert backward[1] == pytest.approx(forward[1])


def test_budget_adds_magnitudes_whatever_the_sign():
    flipped = {name: -value if name in ("trim", "ladder") else value
               for name, value in VECTOR.items()}
    worst, rss = model.budget(flipped)
    assert worst == pytest.approx(6.5)
    assert rss == pytest.approx(math.sqrt(11.25))


def test_budget_over_temperature_is_taken_point_by_point():
    worst, rss = model.budget({"trim": 1.0, "curvature": np.array([0.0, -2.0, 3.0])})
    assert list(worst) == pytest.approx([1.0, 3.0, 4.0])
    assert list(rss) == pytest.approx([1.0, math.sqrt(5.0), math.sqrt(10.0)])


def test_budget_refuses_no_terms_or_a_broken_term():
    with pytest.raises(BenchError):
        model.budget({})
    with pytest.raises(BenchError):
        model.budget({"trim": 1.0, "ladder": float("nan")})


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_core_fit_recovers_a_bandgap_bow():
    temps = np.array(model.TEMPS, dtype=float)
    known = np.array([1.21, -2e-4, 1.5e-3, 3e-4])
    vbg = model.core_basis(temps) @ known
    fit = model.Fit.least_squares(model.core_basis, temps, vbg, "test")
    assert np.max(np.abs(fit(temps) - vbg)) < 1e-9
    assert fit(27.0)[0] == pytest.approx(vbg[list(model.TEMPS).index(27)])


def test_leakage_is_one_at_27_c_and_doubles_about_every_8_c_when_hot():
    assert model.leakage(27.0)[0] == pytest.approx(1.0)
    assert model.leakage(125.0)[0] / model.leakage(117.0)[0] == pytest.approx(2.0, rel=0.1)


def test_smooth_fit_and_too_few_points():
    temps = np.array([-40.0, 0.0, 27.0, 85.0, 105.0, 125.0])
    values = 0.5 + 1e-6 * (temps - 27) - 2e-9 * (temps - 27) ** 2 + 1e-7 * model.leakage(temps)
    fit = model.Fit.least_squares(model.smooth_basis, temps, values, "test")
    assert list(fit.coefficients) == pytest.approx([0.5, 1e-6, -2e-9, 1e-7], rel=1e-5)
    with pytest.raises(BenchError):
        model.Fit.least_squares(model.smooth_basis, temps[:4], values[:4], "test")


# ------------------------------------------------------------------------------
# Whole model from synthetic block runs
# ------------------------------------------------------------------------------
TEMPS = model.TEMPS
FREQS = [0.1 * 10 ** (k / 10) for k in range(21)]          # 0.1 Hz to 10 Hz
AC    = [10 * 10 ** (k / 10) for k in range(41)]           # 10 Hz to 100 kHz


# a bow of about 1 mV in the core's own basis, 0.4 mV trim residual at 27 C
BOW = model.Fit.least_squares(
    model.core_basis, np.array(TEMPS, dtype=float),
    1.2004 - 1e-3 * ((np.array(TEMPS) - 42.5) / 82.5) ** 2 + 1e-3 * ((27 - 42.5) / 82.5) ** 2, "bow")


def vbg_of(temp):
    return float(BOW(temp)[0]) - float(BOW(27.0)[0]) + 1.2004


def columns(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n"
                                           for row in rows))


def write_runs(folder, vout_shift=0.0, ladder_ratio=0.5, trimmed=1.2004):
    (folder / "trim.dat").write_text(f"untrimmed 1.213\ntrimmed 31 {trimmed}\n"
                                     f"bracket 31 {trimmed} {trimmed + 2.05e-3}\n")
    write_temperature_sweeps(folder, "core", {"v(vbg)": vbg_of}, log="core.log")
    (folder / "core_op.dat").write_text(f"op {(vbg_of(27) - 1.2) * 1e6 + 100:.4f}\n")
    columns(folder / "core_ac.dat", "frequency vbg_re vbg_im", [(f, 1e-3, 0) for f in AC])
    columns(folder / "core_noise.dat", "frequency onoise_spectrum", [(f, 1e-6) for f in FREQS])
    columns(folder / "ladder.dat", "temp-sweep ratio", [(t, ladder_ratio) for t in range(-40, 130, 5)])
    gain, offset = 1.999, 0.2e-3
    for name, vsel in (("buffer_low", 0.6), ("buffer_high", 0.65)):
        write_temperature_sweeps(folder, name, {"v(vsel)": lambda t, v=vsel: v,
                                                "v(vout)": lambda t, v=vsel: gain * (v + offset)},
                                 log=f"{name}.log")
    (folder / "buffer_op.dat").write_text(f"op 100 {(gain * (0.6 + offset) - 1.2) * 1e6:.4f}\n")
    columns(folder / "buffer_ac.dat", "frequency vout_re vout_im", [(f, 0, 0) for f in AC])
    columns(folder / "buffer_noise.dat", "frequency onoise_spectrum", [(f, 0) for f in FREQS])
    write_temperature_sweeps(folder, "ip", {
        "v(vout)": lambda t: gain * (ladder_ratio * vbg_of(t) + offset) + vout_shift,
        "v(vbg)": vbg_of, "v(xdut.xip.vsel)": lambda t: 0.6}, log="ip.log")


def build(folder):
    core = model.core_parameters(folder, 27.0)
    ladder = model.ladder_parameters(folder)
    buffer = model.buffer_parameters(folder)
    temps, vout = model.transistor_output(folder)
    return model.Model(core, ladder, buffer, 27.0), temps, vout


def test_model_matches_its_own_transistors(tmp_path):
    write_runs(tmp_path)
    values, vout_model, table = model.figures(*build(tmp_path))
    assert values["max_err_mv"] < 1e-3
    assert values["trim_mv"] == pytest.approx(0.4, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(1.999 * 0.2, rel=1e-6)
    assert values["gain_mv"] == pytest.approx(1e-3 * 0.5 * vbg_of(-40) * 1e3, rel=1e-3)
    bow = max(abs(vbg_of(t) - vbg_of(27)) for t in TEMPS) * 1e3
    assert 0.8 < bow < 1.2
    assert values["curvature_mv"] == pytest.approx(bow, rel=1e-4)
    # 1 uV/sqrt(Hz) at VBG, times A r = 0.9995, over 9.9 Hz
    assert values["noise_uvpp"] == pytest.approx(6.6 * 0.9995 * math.sqrt(9.9), rel=1e-3)
    # VBG/VDD of -60 dB, times A r
    assert values["psrr_db"] == pytest.approx(60 - 20 * math.log10(0.9995), abs=1e-3)


def test_model_terms_add_up_to_the_output_error(tmp_path):
    write_runs(tmp_path)
    fitted, temps, _ = build(tmp_path)
    terms = fitted.terms(temps)
    signed = sum(value for name, value in terms.items() if name != "noise")
    assert np.max(np.abs(signed - (fitted.vout(temps) - 1.2))) < 1e-12


def test_model_error_follows_a_shifted_output(tmp_path):
    write_runs(tmp_path, vout_shift=0.5e-3)
    assert model.figures(*build(tmp_path))[0]["max_err_mv"] == pytest.approx(0.5, abs=1e-3)
    write_runs(tmp_path, vout_shift=-0.8e-3)
    assert model.figures(*build(tmp_path))[0]["max_err_mv"] == pytest.approx(0.8, abs=1e-3)


def test_ladder_error_has_its_sign(tmp_path):
    write_runs(tmp_path, ladder_ratio=0.5005)
    fitted, temps, _ = build(tmp_path)
    assert np.all(fitted.terms(temps)["ladder"] > 0)
    assert fitted.terms(temps)["ladder"][0] == pytest.approx(2 * 0.0005 * vbg_of(-40))


def test_model_refuses_a_core_out_of_trim(tmp_path):
    write_runs(tmp_path, trimmed=1.1)
    with pytest.raises(BenchError, match="trim term reads -100.0 mV"):
        build(tmp_path)


@pytest.mark.parametrize("name", ["core_up.dat", "core_op.dat", "ladder.dat", "buffer_low_down.dat",
                                  "buffer_op.dat", "ip_up.dat", "core_noise.dat", "ip.log"])
def test_model_refuses_a_missing_run(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError):
        model.figures(*build(tmp_path))


def test_model_refuses_a_garbled_line(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "buffer_high_up.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a number"):
        build(tmp_path)


def test_model_refuses_a_dead_output(tmp_path):
    write_runs(tmp_path)
    write_temperature_sweeps(tmp_path, "ip", {"v(vout)": lambda t: 0.012 if t == 0 else 1.2,
                                              "v(vbg)": lambda t: 0.05 if t == 0 else 1.2,
                                              "v(xdut.xip.vsel)": lambda t: 0.6}, log="ip.log")
    with pytest.raises(BenchError, match="outside"):
        build(tmp_path)


@pytest.mark.parametrize("name", ["buffer_low", "buffer_high"])
def test_model_refuses_a_sweep_from_the_transient_fallback(tmp_path, name):
    write_runs(tmp_path)
    path = tmp_path / f"{name}.log"
    path.write_text(path.read_text() + "Note: Transient op started\n")
    with pytest.raises(BenchError, match=f"{name}.log: a sweep of {name} started from"):
        build(tmp_path)


# ------------------------------------------------------------------------------
# Budget table over the corners
# ------------------------------------------------------------------------------
def write_corners(folder):
    (folder / "runs").mkdir()
    write_runs(folder / "runs")
    fitted, temps, vout = build(folder / "runs")
    values, vout_model, table = model.figures(fitted, temps, vout)
    for corner in model.CORNERS:
        (folder / corner).mkdir()
        model.write(folder / corner, temps, vout, vout_model, table, values)
    return values


def test_report_lists_every_term_at_every_corner(tmp_path):
    values = write_corners(tmp_path)
    header, lines = model.report(tmp_path)
    assert header == ("term, mV", "tt", "slow_cold", "fast_hot")
    rows = {line[0]: line[1:] for line in lines}
    assert rows["trim"] == (f"{values['trim_mv']:.3f}",) * 3
    assert float(rows["worst-case sum"][0]) == pytest.approx(values["worst_mv"], abs=1e-3)


def test_report_refuses_a_missing_corner_or_a_garbled_line(tmp_path):
    write_corners(tmp_path)
    path = tmp_path / "fast_hot" / "figures.txt"
    path.write_text(path.read_text().replace("rss_mv =", "rss_mv :"))
    with pytest.raises(BenchError):
        model.report(tmp_path)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        model.report(tmp_path)
