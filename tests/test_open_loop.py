# ==============================================================================
# test_open_loop.py       both start-up branches of the opened core
# ==============================================================================
import pytest

from addend import checks, post
from addend.errors import BenchError

TOP = 2.7
VOLTS = [k / 100 for k in range(271)]
PULLUP = 0.7e-6                     # MPSU's pull-up with st low


def excess(volt):
    """MND's copy of Q5's excess, rising from 0.7 V so that the comparator's
    gain times it passes the pull-up at 0.7875 V: released from 0.79 V up."""
    return max(0.0, volt - 0.7) * PULLUP / (checks.COMPARATOR_GAIN * 0.0875)


def released_surplus(volt, upper=False):
    if volt < 0.79:
        return -1e-6
    if volt < 1.19:
        return 2e-6 + 10e-6 * (volt - 0.79)
    if volt <= 1.21:
        return 500e-6 * (1.2 - volt)
    if upper and 2.0 <= volt <= 2.5:
        return 5e-6
    return -40e-6


def q5(volt):
    """Q5's current, 4 uA per volt above 0.6 V: 0.76 uA at the release at
    0.79 V and 2.4 uA at the live point, a release margin of 3.16."""
    return max(0.0, volt - 0.6) * 4e-6


def write_branch(path, volts, surplus, excesses, pullups):
    lines = ["v-sweep surplus excess pullup q5"]
    lines += [f"{v:.8e} {s:.8e} {e:.8e} {p:.8e} {q5(v):.8e}"
              for v, s, e, p in zip(volts, surplus, excesses, pullups)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, released=released_surplus, holding=lambda volt: 10e-6,
              excess_of=excess, volts=VOLTS, top=TOP):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.dat").write_text(f"top {top}\n")
    write_branch(folder / "holding.dat", volts, [holding(v) for v in volts],
                 [excess_of(v) for v in volts], [0.0] * len(volts))
    down = volts[::-1]
    write_branch(folder / "released.dat", down, [released(v) for v in down],
                 [excess_of(v) for v in down], [PULLUP] * len(down))
    return folder


def test_one_live_state(tmp_path):
    figures = post.open_loop(write_run(tmp_path))
    assert figures["live_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["holding_surplus_ua"] == pytest.approx(10.0)
    assert figures["released_surplus_ua"] == pytest.approx(2.0)
    assert figures["released_surplus_at_v"] == pytest.approx(0.79)
    assert figures["released_deficit_ua"] == pytest.approx(40.0)
    assert "holding_deficit_ua" not in figures
    assert figures["margin_ua"] == pytest.approx(2.0)
    assert figures["release_at_v"] == pytest.approx(0.79)
    assert figures["release_margin"] == pytest.approx(2.4 / 0.76, rel=1e-6)


def test_the_least_is_found_whatever_the_order(tmp_path):
    thin = post.open_loop(write_run(tmp_path / "holding", holding=lambda v: 10e-6 - 9.5e-6 * (v < 0.3)))
    assert thin["holding_surplus_ua"] == pytest.approx(0.5)
    assert thin["margin_ua"] == pytest.approx(0.5)


def test_upper_state_fails_the_margin(tmp_path):
    figures = post.open_loop(write_run(tmp_path, released=lambda v: released_surplus(v, upper=True)))
    assert figures["released_deficit_ua"] == pytest.approx(-5.0)
    assert figures["released_deficit_at_v"] == pytest.approx(2.0)
    assert figures["margin_ua"] == pytest.approx(-5.0)


def test_held_above_the_live_point_counts_as_a_deficit(tmp_path):
    # the comparator never lets go above 1.5 V, where the held core delivers 10 uA
    figures = post.open_loop(write_run(tmp_path, excess_of=lambda v: excess(v) if v < 1.5 else 0.0))
    assert figures["holding_deficit_ua"] == pytest.approx(-10.0)
    assert figures["margin_ua"] == pytest.approx(-10.0)


def test_a_start_up_that_never_holds(tmp_path):
    with pytest.raises(BenchError, match="does not hold"):
        post.open_loop(write_run(tmp_path, excess_of=lambda v: 1e-6))


def test_a_start_up_that_never_lets_go(tmp_path):
    with pytest.raises(BenchError, match="not released"):
        post.open_loop(write_run(tmp_path, excess_of=lambda v: 0.0))


def test_no_live_point_or_two(tmp_path):
    with pytest.raises(BenchError, match="no single live point"):
        post.open_loop(write_run(tmp_path / "none", released=lambda v: 3e-6))
    twice = lambda v: -40e-6 if 1.16 < v < 1.18 else released_surplus(v)
    with pytest.raises(BenchError, match="no single live point"):
        post.open_loop(write_run(tmp_path / "two", released=twice))


def test_sweeps_that_miss_the_range(tmp_path):
    with pytest.raises(BenchError, match="not 0 V to 2.7 V"):
        post.open_loop(write_run(tmp_path / "short", volts=VOLTS[:200]))
    with pytest.raises(BenchError, match="not 0 V to 3.6 V"):
        post.open_loop(write_run(tmp_path / "low", top=3.6))


def test_garbled_and_missing_files(tmp_path):
    folder = write_run(tmp_path / "garbled")
    text = (folder / "released.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "released.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        post.open_loop(folder)
    folder = write_run(tmp_path / "missing")
    (folder / "holding.dat").unlink()
    with pytest.raises(BenchError):
        post.open_loop(folder)
    folder = write_run(tmp_path / "no_top")
    (folder / "sweep.dat").unlink()
    with pytest.raises(BenchError):
        post.open_loop(folder)
