# ==============================================================================
# test_benches.py         window checks of function, stability, psrr, supply
# ==============================================================================
import math
import shutil
from pathlib import Path

import pytest

from addend import checks, measure, post
from addend.errors import BenchError
from tian import write_injections

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Function: VOUT's peak to peak over the averaging window
# ------------------------------------------------------------------------------
def write_record(path, level, amplitude, period=0.8e-6):
    """VOUT at level with a sine of amplitude (peak), 20 ns steps to 80 us."""
    lines = ["time v(vout)"]
    for k in range(4001):
        t = k * 20e-9
        swing = amplitude * math.sin(2 * math.pi * t / period)
        lines.append(f"{t:.6e} {level + swing:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_peak_to_peak_of_a_sine():
    times = [k * 1e-8 for k in range(10001)]
    values = [1.0 + 0.5e-3 * math.sin(2 * math.pi * t / 1e-6) for t in times]
    assert measure.peak_to_peak(times, values, 70e-6, 80e-6) == pytest.approx(1e-3, rel=1e-3)
    half = [1.0 + 0.25e-3 * math.sin(2 * math.pi * t / 1e-6) for t in times]
    assert measure.peak_to_peak(times, half, 70e-6, 80e-6) == pytest.approx(0.5e-3, rel=1e-3)


def test_peak_to_peak_needs_the_whole_window():
    times = [k * 1e-6 for k in range(76)]
    with pytest.raises(BenchError, match="does not cover"):
        measure.peak_to_peak(times, [1.0] * len(times), 70e-6, 80e-6)
    with pytest.raises(BenchError):
        measure.peak_to_peak([0.0, 80e-6], [1.0], 70e-6, 80e-6)


def test_oscillating_output_with_the_right_mean_gives_no_figure(tmp_path):
    folder = tmp_path / "function"
    shutil.copytree(CASES / "live", folder)
    assert post.function(folder)["vout_pp_mv"] == pytest.approx(0.0)

    # 2 mVpp about code 3's own value: the mean is unchanged, the window is not
    write_record(folder / "function_code3.dat", 1.5987, 1e-3)
    with pytest.raises(BenchError, match="code 3 moves by 2 mV"):
        post.function(folder)

    # 0.8 mVpp passes and is the figure; a larger swing before the window is not counted
    write_record(folder / "function_code3.dat", 1.5987, 0.4e-3)
    write_record(folder / "function_code6.dat", 2.1983, 0.1e-3)
    figures = post.function(folder)
    assert figures["vout_pp_mv"] == pytest.approx(0.8, rel=1e-3)
    assert figures["worst_err_pct"] == pytest.approx(0.08125, rel=1e-6)
    write_record(folder / "function_code6.dat", 2.1983, 0.1e-3)
    path = folder / "function_code6.dat"
    lines = path.read_text().splitlines()
    early = [f"{line.split()[0]} {float(line.split()[1]) + (0.05 if k < 3000 else 0.0):.9e}"
             for k, line in enumerate(lines[1:])]
    path.write_text("\n".join(lines[:1] + early) + "\n")
    assert post.function(folder)["vout_pp_mv"] == pytest.approx(0.8, rel=1e-3)


def test_missing_or_garbled_output_record_gives_no_figure(tmp_path):
    folder = tmp_path / "function"
    shutil.copytree(CASES / "live", folder)
    path = folder / "function_code5.dat"
    path.write_text(path.read_text().replace("1.998400e+00", "1.99x"))
    with pytest.raises(BenchError, match="not a number"):
        post.function(folder)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        post.function(folder)


# ------------------------------------------------------------------------------
# Stability: the live window before trim
# ------------------------------------------------------------------------------
def test_untrimmed_output_follows_its_own_vbg():
    # VBG 1.25 V at code 7 gives 2.5 V, which is 4 % off the 2.4 V code
    assert checks.untrimmed_output(2.49, 7, 1.25) == 2.49
    with pytest.raises(BenchError, match="from 2.5000 V"):
        checks.untrimmed_output(2.40, 7, 1.25)
    # code 0 is 5 of 12 units, times 2
    assert checks.untrimmed_output(0.95, 0, 1.14) == 0.95
    with pytest.raises(BenchError):
        checks.untrimmed_output(1.0, 0, 1.14)
    with pytest.raises(BenchError, match="outside"):
        checks.untrimmed_output(2.6, 7, 1.30)
    with pytest.raises(BenchError):
        checks.untrimmed_output(1.2, 8, 1.2)


def loop_folder(folder, code, vbg, vout):
    """A stability run folder with a Newton operating point and the injections of
    T = 1e4 / ((1 + s/100)(1 + s/1e6)) at equal impedances."""
    folder.mkdir()
    (folder / "code.dat").write_text(f"code {code}\n")
    (folder / "op.dat").write_text(f"op {vbg} {vout}\n")
    (folder / "run.log").write_text("Circuit: stability\n")
    freqs = [10 ** (2 + k / 20) for k in range(121)]
    write_injections(folder, freqs, lambda f: 1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6)))
    return folder


def test_stability_checks_the_untrimmed_window(tmp_path):
    crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 1e6))
    figures = post.stability(loop_folder(tmp_path / "live", 7, 1.25, 2.4985))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["loop_gain_100hz_db"] == pytest.approx(77.0, abs=0.1)
    # VOUT at the code's nominal value, but not at its value from this VBG
    with pytest.raises(BenchError, match="before trim"):
        post.stability(loop_folder(tmp_path / "stuck", 7, 1.25, 2.40))
    with pytest.raises(BenchError, match="outside"):
        post.stability(loop_folder(tmp_path / "dead", 0, 0.0, 0.0))
    folder = loop_folder(tmp_path / "optran", 0, 1.2, 1.0)
    (folder / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(BenchError, match="optran"):
        post.stability(folder)


# ------------------------------------------------------------------------------
# Psrr at the 2.4 V code
# ------------------------------------------------------------------------------
def test_psrr_at_the_top_code(tmp_path):
    figures = post.psrr(CASES / "psrr" / "live")
    assert figures["psrr_code7_1k_db"] == pytest.approx(53.979, abs=1e-3)
    assert figures["psrr_1k_db"] == pytest.approx(60.0)
    folder = tmp_path / "psrr"
    shutil.copytree(CASES / "psrr" / "live", folder)
    path = folder / "op.dat"
    path.write_text("op 1.2 1.2\nop_code7 1.2 1.2\n")
    with pytest.raises(BenchError, match="at code 7"):
        post.psrr(folder)
    path.write_text("op 1.2 1.2\n")
    with pytest.raises(BenchError, match="op_code7"):
        post.psrr(folder)
    path.write_text("op 1.2 1.2\nop_code7 1.2 2.4\n")
    (folder / "psrr_code7.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.psrr(folder)


# ------------------------------------------------------------------------------
# Supply: one transient over every code
# ------------------------------------------------------------------------------
def supply_folder(folder, currents, vouts):
    folder.mkdir()
    shutil.copy(CASES / "live" / "trim.dat", folder / "trim.dat")
    lines = [f"code{code} {idd} {vout}" for code, (idd, vout) in enumerate(zip(currents, vouts))]
    (folder / "supply.dat").write_text("\n" + "\n".join(lines) + "\n")
    return folder


def test_supply_takes_the_highest_code_in_either_order(tmp_path):
    vouts = [1.0 + 0.2 * code for code in range(8)]
    rising = [100e-6 + 1e-6 * code for code in range(8)]
    for name, currents in (("rising", rising), ("falling", rising[::-1])):
        figures = post.supply(supply_folder(tmp_path / name, currents, vouts))
        assert figures["idd_ua"] == pytest.approx(107.0)
    stuck = vouts[:3] + [1.2] + vouts[4:]
    with pytest.raises(BenchError, match="code 3"):
        post.supply(supply_folder(tmp_path / "stuck", rising, stuck))
    folder = supply_folder(tmp_path / "short", rising, vouts)
    (folder / "supply.dat").write_text("code0 1e-4 1.0\n")
    with pytest.raises(BenchError):
        post.supply(folder)


# ------------------------------------------------------------------------------
# Start-up: settling and each npn13G2 group's highest VCE
# ------------------------------------------------------------------------------
def write_start(folder, vce_columns):
    """A trimmed core, VOUT rising to 2.4 V by 40 us of 200 us, and the VCE
    columns given, on the same 1 us steps."""
    folder.mkdir()
    shutil.copy(CASES / "live" / "trim.dat", folder / "trim.dat")
    times = [k * 1e-6 for k in range(201)]
    vouts = [2.4 * min(t / 40e-6, 1.0) for t in times]
    (folder / "startup.dat").write_text(
        "time v(vout) v(vbg) v(vdd)\n"
        + "".join(f"{t:.6e} {v:.9e} {v / 2:.9e} 3.3\n" for t, v in zip(times, vouts)))
    names = list(vce_columns)
    (folder / "vce.dat").write_text(
        "time " + " ".join(names) + "\n"
        + "".join(f"{t:.6e} " + " ".join(f"{vce_columns[n](t):.9e}" for n in names) + "\n"
                  for t in times))


def test_startup_takes_each_groups_highest_vce_over_the_whole_run(tmp_path):
    # Q3 peaks at 1.75 V at 14 us, during the start, and ends at 1.1 V
    columns = {f"vce_{group}": (lambda t: 0.9) for group in post.NPN_GROUPS}
    columns["vce_q3"] = lambda t: 1.75 if abs(t - 14e-6) < 0.5e-6 else 1.1
    columns["vce_q4"] = lambda t: 0.74
    write_start(tmp_path / "startup", columns)
    figures = post.startup(tmp_path / "startup")
    assert figures["vce_q3_v"] == pytest.approx(1.75)
    assert figures["vce_q4_v"] == pytest.approx(0.74)
    assert figures["vce_qw_v"] == pytest.approx(0.9)
    assert figures["vce_max_v"] == pytest.approx(1.75)
    assert figures["settle_us"] == pytest.approx(40, abs=1.0)


def test_startup_without_a_group_or_its_record_gives_no_figure(tmp_path):
    columns = {f"vce_{group}": (lambda t: 0.9) for group in post.NPN_GROUPS if group != "qw"}
    write_start(tmp_path / "startup", columns)
    with pytest.raises(BenchError, match="no column vce_qw"):
        post.startup(tmp_path / "startup")
    (tmp_path / "startup" / "vce.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.startup(tmp_path / "startup")
