# ==============================================================================
# test_nyquist.py         encirclements of -1 by known loop gains
# ==============================================================================
import math

import pytest

from addend import measure, post
from addend.errors import BenchError
from tian import write_injections

FREQS = [10 ** (1 + k / 20) for k in range(141)]   # 10 Hz to 100 MHz, as core_loop


def two_pole(f):
    """Stable open loop, stable closed loop: no turn."""
    s = 2j * math.pi * f
    return 1e4 / ((1 + s / (2 * math.pi * 100)) * (1 + s / (2 * math.pi * 1e6)))


def unstable_pole(f, gain=2.0, lag=1e5):
    """One open-loop pole at +1e4 rad/s and a double pole at -lag rad/s:
    closed-loop poles all in the left half-plane for lag = 1e5, two in the
    right half-plane for lag = 1e4."""
    s = 2j * math.pi * f
    return gain / ((s / 1e4 - 1) * (1 + s / lag) ** 2)


def test_stable_loop_turns_zero_times():
    assert measure.nyquist_turns(FREQS, [two_pole(f) for f in FREQS]) == 0


def test_unstable_pole_held_by_the_loop_turns_once_counter_clockwise():
    gains = [unstable_pole(f) for f in FREQS]
    assert measure.nyquist_turns(FREQS, gains) == 1
    assert measure.phase_margin(FREQS, gains, 1) > 0


def test_unstable_pole_lost_by_the_loop_turns_the_wrong_way():
    # closed-loop poles at +4196 +- 6063j rad/s: one clockwise turn, P - Z = 1 - 2
    gains = [unstable_pole(f, lag=1e4) for f in FREQS]
    assert measure.nyquist_turns(FREQS, gains) == -1


def test_a_single_pole_round_minus_one():
    # T = 2 / (s/p - 1) is the circle of radius 1 about -1: one turn; with a
    # gain of 0.5 it misses -1, no turn, and the closed loop keeps the pole
    freqs = [10 ** (k / 20) for k in range(161)]
    assert measure.nyquist_turns(freqs, [2 / (1j * f / 1e3 - 1) for f in freqs]) == 1
    assert measure.nyquist_turns(freqs, [0.5 / (1j * f / 1e3 - 1) for f in freqs]) == 0


def test_either_order_of_the_frequencies():
    for loop, turns in ((two_pole, 0), (unstable_pole, 1)):
        gains = [loop(f) for f in FREQS]
        assert measure.nyquist_turns(FREQS[::-1], gains[::-1]) == turns
    falling = [unstable_pole(f, lag=1e4) for f in FREQS]
    assert measure.nyquist_turns(FREQS[::-1], falling[::-1]) == -1


def test_open_ends_give_no_count():
    # starts at 10 kHz, where the phase is far from its DC value
    late = [f for f in FREQS if f >= 1e4]
    with pytest.raises(BenchError, match="low enough"):
        measure.nyquist_turns(late, [unstable_pole(f) for f in late])
    # stops at 10 kHz, where |T| is still above 1
    early = [f for f in FREQS if f <= 1e4]
    with pytest.raises(BenchError, match="high enough"):
        measure.nyquist_turns(early, [two_pole(f) for f in early])
    # DC gain near -1: the closure can't tell on which side of -1 it crosses
    with pytest.raises(BenchError, match="low enough"):
        measure.nyquist_turns(FREQS, [unstable_pole(f, gain=1.02) * (1 + 0.3j) for f in FREQS])


def test_coarse_or_garbled_sweeps_give_no_count():
    sparse = [10.0, 1e3, 1e5, 1e7, 1e8]
    with pytest.raises(BenchError, match="too coarse"):
        measure.nyquist_turns(sparse, [unstable_pole(f) for f in sparse])
    gains = [two_pole(f) for f in FREQS]
    with pytest.raises(BenchError):
        measure.nyquist_turns(FREQS[:-1], gains)
    with pytest.raises(BenchError, match="not finite"):
        measure.nyquist_turns(FREQS, gains[:5] + [complex(math.nan, 0)] + gains[6:])
    with pytest.raises(BenchError, match="in order"):
        measure.nyquist_turns(FREQS[:5] + [FREQS[3]] + FREQS[6:], gains)
    with pytest.raises(BenchError):
        measure.nyquist_turns([10.0], [two_pole(10.0)])


# ------------------------------------------------------------------------------
# core_loop: the margin only with the right count
# ------------------------------------------------------------------------------
def loop_folder(folder, loop):
    """A core_loop run folder whose injections give T = loop(f) at equal impedances."""
    folder.mkdir()
    (folder / "op.dat").write_text("vbg 1.2\n")
    (folder / "run.log").write_text("Circuit: core_loop\n")
    write_injections(folder, FREQS, loop)
    return folder


def test_core_loop_prints_the_margin_only_for_the_right_count(tmp_path, capsys):
    figures = post.core_loop(loop_folder(tmp_path / "held", unstable_pole))
    assert figures["nyquist_turns"] == 1
    assert figures["open_loop_unstable_poles"] == 1
    assert figures["pm_deg"] == pytest.approx(measure.phase_margin(
        FREQS, [unstable_pole(f) for f in FREQS], 1), abs=1e-6)

    figures = post.core_loop(loop_folder(tmp_path / "lost", lambda f: unstable_pole(f, lag=1e4)))
    assert figures["nyquist_turns"] == -1
    assert "pm_deg" not in figures
    assert "no margin" in capsys.readouterr().err

    figures = post.core_loop(loop_folder(tmp_path / "plain", two_pole))
    assert figures["nyquist_turns"] == 0
    assert "pm_deg" not in figures
