# ==============================================================================
# test_trim_search.py     trim search of trim.spice on a stub core
# ==============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from addend import trim
from addend.errors import BenchError

ROOT   = Path(__file__).resolve().parent.parent
STUB   = ROOT / "tests" / "cases" / "trim_search" / "core_stub.spice"
DEAD   = ROOT / "tests" / "cases" / "trim_search" / "core_stub_dead_op.spice"
TARGET = 1.2


def search(folder, v32, step, bow=0.0, stub=STUB):
    """Runs the search in ngspice on a core whose VBG is known at every code."""
    deck = folder / "stub.sp"
    deck.write_text("trim search on a stub core\n"
                    f".param v32={v32!r} step={step!r} bow={bow!r}\n"
                    f".include {stub}\n"
                    f".include {ROOT / 'benches' / 'lib' / 'pins.spice'}\n"
                    f".include {ROOT / 'benches' / 'lib' / 'trim.spice'}\n"
                    ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    trials = re.search(r"trim search: .*, (\d+) trials, (\d+) of them transients", log)
    return folder / "trim.dat", int(trials.group(1)) if trials else None, log


def stub_vbg(code, v32, step, bow=0.0):
    return v32 + step * (code - 32) + bow * (code - 32) ** 2


def expected(v32, step, bow=0.0):
    """What a successive approximation over six bits finds, and the nearer code."""
    low = 0
    for bit in range(5, -1, -1):
        if stub_vbg(low + 2 ** bit, v32, step, bow) <= TARGET:
            low += 2 ** bit
    high = min(low + 1, 63)
    vbg_low, vbg_high = stub_vbg(low, v32, step, bow), stub_vbg(high, v32, step, bow)
    code = high if abs(vbg_high - TARGET) < abs(vbg_low - TARGET) else low
    return code, low, vbg_low, vbg_high


@pytest.mark.parametrize("v32, step, bow", [
    (1.2000, 2.0e-3, 0.0),       # nominal
    (1.2231, 2.05e-3, 0.0),      # high, codes below 32
    (1.1740, 1.67e-3, 0.0),      # low, small step (slow_cold)
    (1.1650, 2.93e-3, 0.0),      # low, large step (fast_hot)
    (1.2013, 2.0e-3, 2.0e-5),    # bowed
    (1.2609, 1.9e-3, 0.0),       # near the top of the window
])
def test_search_brackets_as_a_successive_approximation(tmp_path, v32, step, bow):
    path, trials, log = search(tmp_path, v32, step, bow)
    code, low, vbg_low, vbg_high = expected(v32, step, bow)
    figures = trim.result(path)
    assert figures["trim_code"] == code, log
    assert figures["spread_mv"] == pytest.approx((v32 - TARGET) * 1e3, abs=1e-3)
    assert figures["core_error_mv"] == pytest.approx((stub_vbg(code, v32, step, bow) - TARGET) * 1e3,
                                                     abs=1e-3)
    assert figures["step_mv"] == pytest.approx((vbg_high - vbg_low) * 1e3, abs=1e-3)
    assert f"bracket {low} " in path.read_text()
    assert trials <= 5


def test_search_ends_at_code_zero_and_code_63(tmp_path):
    # every code above 1.200 V: code 0, with code 1 for the step
    path, trials, _ = search(tmp_path, 1.262, 1.8e-3)
    figures = trim.result(path)
    assert figures["trim_code"] == 0
    assert path.read_text().splitlines()[2].split()[1] == "0"
    assert figures["step_mv"] == pytest.approx(1.8, abs=1e-3)
    assert trials == 3
    # every code below: code 63, and no step
    path, trials, _ = search(tmp_path, 1.136, 1.8e-3)
    figures = trim.result(path)
    assert figures["trim_code"] == 63
    assert figures["core_error_mv"] == pytest.approx((1.136 + 31 * 1.8e-3 - TARGET) * 1e3, abs=1e-3)
    assert "step_mv" not in figures
    assert trials == 2


@pytest.mark.parametrize("v32", [1.19, 1.21])
def test_search_refuses_a_falling_core(tmp_path, v32):
    # VBG falls with the code, on either side of the target
    path, trials, log = search(tmp_path, v32, -2.0e-3)
    assert trials is None
    assert "trim search: VBG does not rise" in log
    with pytest.raises(BenchError, match="missing"):
        trim.result(path)


def test_operating_points_search_and_a_dead_one_falls_back_to_a_transient(tmp_path):
    # an operating point that finds the live stub needs no transient
    _, _, log = search(tmp_path, 1.2231, 2.05e-3)
    assert ", 0 of them transients" in log
    # one that finds it at 0 V has each trial run again from the supply ramp
    path, trials, log = search(tmp_path, 1.2231, 2.05e-3, stub=DEAD)
    code, low, vbg_low, vbg_high = expected(1.2231, 2.05e-3)
    assert trim.result(path)["trim_code"] == code
    assert f", {trials} trials, {trials} of them transients" in log
