# ==============================================================================
# test_drift.py           the drift bench's post on its 13 operating points
# ==============================================================================
import pytest

from addend import post
from addend.errors import BenchError
from sweeps import vout_at, write_drift


def test_box_drift_over_the_13_temperatures(tmp_path):
    write_drift(tmp_path)
    figures = post.drift(tmp_path)
    span = vout_at(27) - vout_at(125)
    assert figures["trim_code"] == 33
    assert figures["vout_27c_v"] == pytest.approx(1.2)
    assert figures["tc_ppm"] == pytest.approx(span / (1.2 * 165) * 1e6, rel=1e-6)
    assert figures["transient_points"] == 0


def test_the_code_of_the_run_sets_the_output(tmp_path):
    write_drift(tmp_path, code=0)
    figures = post.drift(tmp_path)
    span = vout_at(27, 0) - vout_at(125, 0)
    assert figures["vout_27c_v"] == pytest.approx(1.0)
    assert figures["tc_ppm"] == pytest.approx(span / (1.0 * 165) * 1e6, rel=1e-6)


def test_an_output_of_another_code_gives_no_figure(tmp_path):
    write_drift(tmp_path, code=0, vout_code=1)
    with pytest.raises(BenchError, match="at code 0"):
        post.drift(tmp_path)
    write_drift(tmp_path, code=1, vout_code=0)
    with pytest.raises(BenchError, match="at code 1"):
        post.drift(tmp_path)
    (tmp_path / "code.dat").unlink()
    with pytest.raises(BenchError, match="code.dat"):
        post.drift(tmp_path)


def test_the_pair_margin_is_the_least_over_temperature(tmp_path):
    # a pair in triode at 125 C gives a negative margin, not a missing one
    write_drift(tmp_path, margin=lambda temp: -0.07 if temp == 125 else 0.3 - temp * 1e-3)
    assert post.drift(tmp_path)["pair_margin_mv"] == pytest.approx(-70.0)
    write_drift(tmp_path, margin=lambda temp: 0.3 - temp * 1e-3)
    assert post.drift(tmp_path)["pair_margin_mv"] == pytest.approx(300.0 - 125.0)


def test_points_from_a_transient_are_counted(tmp_path):
    # two of the bench's own, one of ngspice's fallback; one in the trim is not counted
    write_drift(tmp_path, transient=(-40, 110), log_head="Note: Transient op started\n",
                log_tail="Note: Transient op started\n")
    assert post.drift(tmp_path)["transient_points"] == 3


def test_an_unsettled_transient_gives_no_figure(tmp_path):
    write_drift(tmp_path, transient=(110,), ripple=1.5e-3)
    with pytest.raises(BenchError, match="at 110 C VBG moves by 1.5 mV"):
        post.drift(tmp_path)


def test_a_missing_temperature_or_log_gives_no_figure(tmp_path):
    write_drift(tmp_path, temps=[temp for temp in post.DRIFT_TEMPS if temp != 50])
    with pytest.raises(BenchError, match="not -40, -25"):
        post.drift(tmp_path)
    write_drift(tmp_path)
    (tmp_path / "run.log").write_text("trim search: code 33, VBG 1.19944 V\n")
    with pytest.raises(BenchError, match="no line shows the temperatures"):
        post.drift(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(BenchError, match="run.log: missing"):
        post.drift(tmp_path)


def test_a_dead_point_gives_no_figure(tmp_path):
    write_drift(tmp_path, vbg=lambda t: 0.0 if t == -40 else vout_at(t))
    with pytest.raises(BenchError, match="at -40 C: VBG 0.0000 V"):
        post.drift(tmp_path)
