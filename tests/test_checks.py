# ==============================================================================
# test_checks.py          operating-point checks and bench files
# ==============================================================================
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
                       "core_error_mv": pytest.approx(-0.7)}


def test_post_exit_codes(capsys):
    assert post.main(["function", "--dir", str(CASES / "live")]) == 0
    assert "worst_err_pct = 0.08125" in capsys.readouterr().out
    assert post.main(["function", "--dir", str(CASES / "garbled")]) == 1
    assert post.main(["function", "--dir", str(CASES / "nowhere")]) == 1


def test_open_loop_surplus():
    figures = post.open_loop(CASES / "open_loop" / "live")
    assert figures["min_surplus_ua"] == pytest.approx(4.0)
    assert figures["min_surplus_at_v"] == pytest.approx(1.2)
    with pytest.raises(BenchError, match="false state"):
        post.open_loop(CASES / "open_loop" / "dead")
    with pytest.raises(BenchError):
        post.open_loop(CASES / "open_loop" / "garbled")
    with pytest.raises(BenchError, match="not 0"):
        checks.delivers([0.5, 1.2], [1e-6, 1e-6])


def test_core_start_dead_core_never_settles():
    dead = post.core_start(CASES / "core_start" / "dead")
    assert dead["started"] == 0
    assert dead["settle_us"] == pytest.approx(200.0)
    live = post.core_start(CASES / "core_start" / "live")
    assert live["started"] == 1
    assert live["settle_us"] == pytest.approx(20.0, abs=1.0)
