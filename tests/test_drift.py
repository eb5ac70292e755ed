# ==============================================================================
# test_drift.py           the drift bench's post on its temperature sweeps
# ==============================================================================
import pytest

from addend import post
from addend.errors import BenchError
from sweeps import write_temperature_sweeps


def vout_at(temp):
    """A bow of 1.5 mV with its top at 27 C."""
    return 1.2 - 1.5e-3 * ((temp - 27) / 98) ** 2


def write_run(folder, vbg=None, start=27, log_head="", log_tail=""):
    """trim.dat, the two sweeps and run.log as the bench writes them."""
    (folder / "trim.dat").write_text("untrimmed 1.1974\ntrimmed 33 1.19944\nbracket 33 1.19944 1.20143\n")
    probes = {"v(vout)": vout_at, "v(vbg)": vbg or (lambda t: vout_at(t) + 1e-5)}
    write_temperature_sweeps(folder, "drift", probes, start,
                             "trim search: code 33, VBG 1.19944 V\n" + log_head, log_tail)


@pytest.mark.parametrize("start", [27, -40, 125])
def test_box_drift_over_every_degree(tmp_path, start):
    write_run(tmp_path, start=start)
    figures = post.drift(tmp_path)
    span = vout_at(27) - vout_at(125)
    assert figures["trim_code"] == 33
    assert figures["vout_27c_v"] == pytest.approx(1.2)
    assert figures["tc_ppm"] == pytest.approx(span / (1.2 * 165) * 1e6, rel=1e-6)


def test_a_sweep_started_by_the_transient_fallback_gives_no_figure(tmp_path):
    write_run(tmp_path, log_tail="Note: Transient op started\n")
    with pytest.raises(BenchError, match="transient fallback"):
        post.drift(tmp_path)


def test_a_transient_in_the_trim_alone_is_not_refused(tmp_path):
    write_run(tmp_path, log_head="Note: Transient op started\n")
    assert post.drift(tmp_path)["trim_code"] == 33


def test_sweeps_that_never_started_give_no_figure(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("trim search: code 33, VBG 1.19944 V\n")
    with pytest.raises(BenchError, match="no line shows the temperature sweeps of drift"):
        post.drift(tmp_path)


def test_an_unsolved_degree_gives_no_figure(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "drift_up.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:75]) + "\n")
    with pytest.raises(BenchError, match="25 degrees not solved, from 101 C"):
        post.drift(tmp_path)
    (tmp_path / "drift_up.dat").unlink()
    (tmp_path / "drift_down.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.drift(tmp_path)


def test_sweeps_that_disagree_at_their_start_give_no_figure(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "drift_up.dat"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[2] = f"{float(fields[2]) + 1e-5:.8e}"
    path.write_text("\n".join([lines[0], " " + " ".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(BenchError, match="disagree at 27 C"):
        post.drift(tmp_path)


def test_a_jump_onto_another_state_gives_no_figure(tmp_path):
    write_run(tmp_path, vbg=lambda t: vout_at(t) + (2e-3 if t >= 90 else 0))
    with pytest.raises(BenchError, match=r"jumps by 1\.98 mV at 90 C"):
        post.drift(tmp_path)


def test_a_dead_degree_gives_no_figure(tmp_path):
    write_run(tmp_path, vbg=lambda t: 0.0 if t == -40 else vout_at(t))
    with pytest.raises(BenchError, match="at -40 C: VBG 0.0000 V"):
        post.drift(tmp_path)
