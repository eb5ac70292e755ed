# ==============================================================================
# test_checks.py          operating-point checks and bench files
# ==============================================================================
import math
import shutil
from pathlib import Path

import pytest

from addend import checks, post, trim
from addend.errors import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_alive_window():
    assert checks.alive(1.2) == 1.2
    for vbg in (0.0, 0.8, 1.135, 1.263):
        with pytest.raises(BenchError):
            checks.alive(vbg)


def test_trimmed_window_and_code():
    assert checks.trimmed(1.2029, 37) == 1.2029
    with pytest.raises(BenchError):
        checks.trimmed(1.2031, 37)
    with pytest.raises(BenchError):
        checks.trimmed(1.1969, 37)
    with pytest.raises(BenchError):
        checks.trimmed(1.2, 64)


def test_output_window_per_code():
    assert checks.output(2.4239, 7) == 2.4239
    with pytest.raises(BenchError):
        checks.output(2.4241, 7)
    with pytest.raises(BenchError):
        checks.output(1.2, 7)
    with pytest.raises(BenchError):
        checks.output(1.0, 8)


def test_live_function_case():
    figures = post.function(CASES / "live")
    assert figures["trim_code"] == 55
    assert figures["worst_err_pct"] == pytest.approx(0.08125, rel=1e-6)   # code 3
    assert figures["pair_margin_mv"] == pytest.approx(520.0)                # code 0


def test_function_pair_margin_is_the_least_over_the_codes(tmp_path):
    folder = tmp_path / "triode"
    shutil.copytree(CASES / "live", folder)
    path = folder / "function.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " -0.03"
    path.write_text("\n".join(lines) + "\n")
    assert post.function(folder)["pair_margin_mv"] == pytest.approx(-30.0)     # code 5
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="'code5' holds 2 numbers"):
        post.function(folder)


def test_dead_circuit_gives_no_figure_or_a_failing_one():
    assert post.function(CASES / "dead")["worst_err_pct"] == pytest.approx(100.0)
    with pytest.raises(BenchError, match="dead"):
        trim.result(CASES / "dead" / "trim.dat")


def test_garbled_and_missing_files_give_no_figure():
    with pytest.raises(BenchError, match="not a number"):
        trim.result(CASES / "garbled" / "trim.dat")
    with pytest.raises(BenchError):
        post.function(CASES / "garbled")
    with pytest.raises(BenchError, match="missing"):
        post.drift(CASES / "live")


def test_trim_figures():
    figures = trim.result(CASES / "live" / "trim.dat")
    assert figures == {"trim_code": 55,
                       "spread_mv": pytest.approx(-46.7),
                       "core_error_mv": pytest.approx(-0.7),
                       "step_mv": pytest.approx(2.0)}


def test_trim_step_keeps_its_sign_and_needs_its_bracket(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text("untrimmed 1.1533\ntrimmed 56 1.2013\nbracket 55 1.2013 1.1993\n")
    assert trim.result(path)["step_mv"] == pytest.approx(-2.0)
    path.write_text("untrimmed 1.1533\ntrimmed 55 1.1993\n")
    with pytest.raises(BenchError, match="bracket"):
        trim.result(path)
    path.write_text("untrimmed 1.1533\ntrimmed 57 1.1993\nbracket 55 1.1993 1.2013\n")
    with pytest.raises(BenchError, match="not 55"):
        trim.result(path)
    path.write_text("untrimmed 1.1533\ntrimmed 55 1.1993\nbracket 55 1.1993\n")
    with pytest.raises(BenchError):
        trim.result(path)


def test_trim_step_left_out_at_the_top_code():
    figures = trim.result(CASES / "trim_top" / "trim.dat")
    assert figures["trim_code"] == 63
    assert "step_mv" not in figures


def test_post_exit_codes(capsys):
    assert post.main(["function", "--dir", str(CASES / "live")]) == 0
    assert "worst_err_pct = 0.08125" in capsys.readouterr().out
    assert post.main(["function", "--dir", str(CASES / "garbled")]) == 1
    assert post.main(["function", "--dir", str(CASES / "nowhere")]) == 1


# core_start's VBG record, made here: 0 us to 210 us in 1 us steps. A live
# core ramps at 40 mV/us to 1.2 V and stays there; a dead one sits near
# 2.4 uV with a 7 us ripple, as a core that never started.
def write_core_start(folder, live):
    lines = [" time            v(vbg)         "]
    for step in range(211):
        vbg = min(0.04 * step, 1.2) if live else (2.34 + 0.02 * (step % 7)) * 1e-6
        lines.append(f" {step * 1e-6:.8e}  {vbg:.8e} ")
    (folder / "core_start.dat").write_text("\n".join(lines) + "\n")


def core_start_case(tmp_path, kind):
    folder = tmp_path / kind
    shutil.copytree(CASES / "core_start" / kind, folder)
    write_core_start(folder, kind == "live")
    return folder


def test_core_start_dead_core_never_settles(tmp_path):
    dead = post.core_start(core_start_case(tmp_path, "dead"))
    assert dead["started"] == 0
    assert dead["settle_us"] == pytest.approx(200.0)
    live = post.core_start(core_start_case(tmp_path, "live"))
    assert live["started"] == 1
    assert live["settle_us"] == pytest.approx(20.0, abs=1.0)


def test_core_start_bias_figures(tmp_path):
    folder = core_start_case(tmp_path, "live")
    live = post.core_start(folder)
    assert live["q5_vce_v"] == pytest.approx(1.079)
    assert live["injection_pct"] == pytest.approx(0.5)
    assert live["shunt_ua"] == pytest.approx(13.5)
    assert live["guard_na"] == pytest.approx(54.0)
    assert live["cascode_margin_mv"] == pytest.approx(130.0)   # xmpbc
    assert live["mnc2_margin_mv"] == pytest.approx(340.0)
    # the tail in triode, 89 mV short, names the least of the twenty-two
    assert live["headroom_margin_mv"] == pytest.approx(-89.0)
    assert live["headroom_xmnt_mv"] == pytest.approx(-89.0)
    assert live["headroom_xmpl1_mv"] == pytest.approx(-20.0)
    assert live["headroom_xmnv_mv"] == pytest.approx(1650.0)
    assert live["headroom_xmpqc_mv"] == pytest.approx(230.0)
    assert live["vbg_peak_v"] == pytest.approx(1.2)
    record = folder / "core_start.dat"
    rows = record.read_text().splitlines()
    rows[26] = f" {25e-6:.8e}  {1.31:.8e} "
    record.write_text("\n".join(rows) + "\n")
    assert post.core_start(folder)["vbg_peak_v"] == pytest.approx(1.31)
    write_core_start(folder, True)

    path = folder / "core_op.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("cascode_xmpic")) + "\n")
    with pytest.raises(BenchError, match="cascodes"):
        post.core_start(folder)
    path.write_text("\n".join(line for line in lines if not line.startswith("guard_current")) + "\n")
    with pytest.raises(BenchError, match="guard_current"):
        post.core_start(folder)
    path.write_text("\n".join(line for line in lines if not line.startswith("collector_xmnc2")) + "\n")
    with pytest.raises(BenchError, match="collector_xmnc2"):
        post.core_start(folder)
    path.write_text("\n".join(line for line in lines if not line.startswith("headroom_xmnt")) + "\n")
    with pytest.raises(BenchError, match="current sources and cascodes"):
        post.core_start(folder)
    path.write_text("\n".join(lines).replace("core_current 4.2e-06", "core_current 0") + "\n")
    with pytest.raises(BenchError, match="not positive"):
        post.core_start(folder)
    path.write_text("\n".join(lines).replace("shunt_current 1.35e-05", "shunt_current 1.3x-05") + "\n")
    with pytest.raises(BenchError, match="not a number"):
        post.core_start(folder)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        post.core_start(folder)


# The 1 Hz noise summary that ngspice writes as an ASCII raw file, made here
# from typed-in densities (V/sqrt(Hz)): the total, then each device's
# contribution and its drain or collector part.
NOISE_1HZ = [
    ("onoise_spectrum", 5e-06),
    ("onoise_m.xdut.xa.pmos", 4e-06),
    ("onoise_m.xdut.xa.pmos_id", 4e-06),
    ("onoise_m.xdut.xb.pmos", 3e-06),
    ("onoise_m.xdut.xb.pmos_id", 3e-06),
    ("onoise_q.xdut.xq.npn", 1e-08),
    ("onoise_q.xdut.xq.npn_ic", 1e-08),
]


def write_noise_1hz(folder, vectors=NOISE_1HZ):
    names = ["\t0\tfrequency\tfrequency"]
    names += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(vectors, 1)]
    values = [" 0\t1.000000000000000e+00"] + [f"\t{value:.15e}" for _, value in vectors]
    text = ["Title: noise split test case", "Date: none",
            "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:",
            *names, "Values:", *values]
    path = folder / "noise_1hz.raw"
    path.write_text("\n".join(text) + "\n")
    return path


def noise_case(tmp_path):
    folder = tmp_path / "noise"
    shutil.copytree(CASES / "noise" / "live", folder)
    write_noise_1hz(folder)
    return folder


def test_noise_split_by_device(tmp_path):
    folder = noise_case(tmp_path)
    figures = post.noise(folder)
    # flat 1 uV/rtHz from 0.1 Hz to 10 Hz, times the crest factor
    assert figures["vpp_uv"] == pytest.approx(6.6 * math.sqrt(9.9), rel=1e-6)
    assert figures["density_1hz_uv"] == pytest.approx(5.0)
    assert figures["largest_share_pct"] == pytest.approx(64.0)
    table = (folder / "noise_split.txt").read_text().splitlines()
    assert [line.split()[0] for line in table[1:]] == ["xdut.xa", "xdut.xb", "xdut.xq"]
    assert float(table[2].split()[2]) == pytest.approx(36.0)


def test_noise_split_refuses_a_garbled_or_missing_summary(tmp_path):
    folder = noise_case(tmp_path)
    path = folder / "noise_1hz.raw"
    text = path.read_text()
    path.write_text(text.replace("3.000000000000000e-06\n\t3.000000000000000e-06",
                                 "3.000000000000000e-06\n\tnan"))
    with pytest.raises(BenchError):
        post.noise(folder)
    path.write_text(text.replace("\t4.000000000000000e-06\n", "\t6.000000000000000e-06\n"))
    with pytest.raises(BenchError, match="add up"):
        post.noise(folder)
    path.write_text(text.split("Values:")[0])
    with pytest.raises(BenchError):
        post.noise(folder)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        post.noise(folder)


def test_psrr_at_three_frequencies(tmp_path):
    figures = post.psrr(CASES / "psrr" / "live")
    assert figures["psrr_1k_db"] == pytest.approx(60.0)
    assert figures["psrr_vbg_1k_db"] == pytest.approx(80.0)
    assert figures["psrr_100k_db"] == pytest.approx(20.0)
    assert figures["psrr_vbg_100k_db"] == pytest.approx(40.0)
    assert figures["psrr_1m_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["psrr_vbg_1m_db"] == pytest.approx(20.0)
    folder = tmp_path / "psrr"
    shutil.copytree(CASES / "psrr" / "live", folder)
    path = folder / "psrr.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(BenchError, match="outside"):
        post.psrr(folder)


def test_operating_point_from_the_transient_fallback_gives_no_figure(tmp_path):
    folder = tmp_path / "psrr"
    shutil.copytree(CASES / "psrr" / "live", folder)
    log = folder / "run.log"
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(BenchError, match="optran"):
        post.psrr(folder)
    log.unlink()
    with pytest.raises(BenchError, match="run.log"):
        post.psrr(folder)


def test_a_transient_in_the_trim_search_alone_is_not_refused(tmp_path):
    folder = tmp_path / "psrr"
    shutil.copytree(CASES / "psrr" / "live", folder)
    log = folder / "run.log"
    trim_search = ("Note: Transient op started\n"
                   "trim search: code 37, VBG 1.2 V, 2 trials, 1 of them transients\n")
    log.write_text(trim_search + log.read_text())
    assert post.psrr(folder)["psrr_1k_db"] > 0
    log.write_text(trim_search + "Note: Transient op started\n")
    with pytest.raises(BenchError, match="optran"):
        post.psrr(folder)


# ------------------------------------------------------------------------------
# Supply dip
# ------------------------------------------------------------------------------
def write_supply_dip(folder, vbg=1.2, vout=2.4, dip=(120e-6, 131e-6, 132e-6)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dip.dat").write_text("dip " + " ".join(f"{t:.6e}" for t in dip) + "\n")
    lines = [" time            v(vout)         v(vbg)          idd             r1_drop        "]
    for step in range(351):
        low = 121 <= step < 150
        idd, drop = (1e-6, 0.013) if step == 131 else (1e-4, 0.054)
        lines.append(f" {step * 1e-6:.8e}  {vout - 0.1 * low:.8e}  {vbg:.8e}  {idd:.8e}  {drop:.8e} ")
    (folder / "supply_dip.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_supply_dip_recovery(tmp_path):
    figures = post.supply_dip(write_supply_dip(tmp_path / "live"))
    assert figures["recover_us"] == pytest.approx(17.0)
    assert figures["vout_before_v"] == pytest.approx(2.4)
    assert figures["dip_idd_ua"] == pytest.approx(1.0)
    assert figures["dip_core_ua"] == pytest.approx(1.0)


def test_supply_dip_needs_a_live_state_before_the_dip(tmp_path):
    with pytest.raises(BenchError, match="outside"):
        post.supply_dip(write_supply_dip(tmp_path / "dead", vbg=0.8, vout=1.6))
    with pytest.raises(BenchError, match="twice VBG"):
        post.supply_dip(write_supply_dip(tmp_path / "low", vout=2.3))
    with pytest.raises(BenchError, match="out of order"):
        post.supply_dip(write_supply_dip(tmp_path / "order", dip=(132e-6, 131e-6, 120e-6)))
    folder = write_supply_dip(tmp_path / "garbled")
    (folder / "dip.dat").write_text("dip 1.2e-4 1.31e-4\n")
    with pytest.raises(BenchError, match="holds 2 numbers"):
        post.supply_dip(folder)


# ------------------------------------------------------------------------------
# VBG step
# ------------------------------------------------------------------------------
def write_vbg_step(folder, zeta=0.5, amplitude=4e-3, vbg=1.1975,
                   log="Note: Dynamic gmin stepping completed\n"):
    """The step bench's files at code 7, VBG ringing from 2 us about its operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "code.dat").write_text("code 7\n")
    (folder / "op.dat").write_text(f"op {vbg} {vbg * 2}\n")
    (folder / "step.dat").write_text("step 2e-6 5e-07 2e-12\n")
    (folder / "run.log").write_text(log)
    w0 = 2 * math.pi * 3e5
    wd = w0 * math.sqrt(1 - zeta ** 2)
    lines = [" time v(vbg)"]
    for k in range(2201):
        t = k * 10e-9
        ring = amplitude * math.exp(-zeta * w0 * (t - 2e-6)) * math.sin(wd * (t - 2e-6)) if t >= 2e-6 else 0.0
        lines.append(f" {t:.10e} {vbg + ring:.10e}")
    (folder / "vbg_step.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_vbg_step_damping(tmp_path):
    figures = post.vbg_step(write_vbg_step(tmp_path / "ring"))
    assert figures["damping"] == pytest.approx(0.5, rel=0.01)
    # the first peak of exp(-zeta w0 t) sin(wd t), at wd t = acos(zeta)
    peak = 4.0 * math.exp(-0.5 * math.acos(0.5) / math.sqrt(0.75)) * math.sin(math.acos(0.5))
    assert figures["excursion_mv"] == pytest.approx(peak, rel=0.01)


def test_vbg_step_refuses_what_it_cannot_judge(tmp_path):
    with pytest.raises(BenchError, match="transient fallback"):
        post.vbg_step(write_vbg_step(tmp_path / "optran", log="Note: Transient op started\n"))
    with pytest.raises(BenchError, match="within its settling band"):
        post.vbg_step(write_vbg_step(tmp_path / "small", amplitude=0.5e-3))
    with pytest.raises(BenchError, match="not settled"):
        post.vbg_step(write_vbg_step(tmp_path / "ringing", zeta=0.01))
    with pytest.raises(BenchError, match="outside"):
        post.vbg_step(write_vbg_step(tmp_path / "dead", vbg=0.05))
