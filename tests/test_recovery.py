# ==============================================================================
# test_recovery.py        recovery after a VBG pull, brown-out or dip
# ==============================================================================
import math

import pytest

from addend import config, post
from addend.errors import BenchError

STEP = 0.1e-6   # s, every record's grid


def recovery_limit(name):
    """The max of the crossings' row of this name."""
    rows = [row for row in config.load(config.ROOT / "signoff" / "crossings.toml")["spec"]
            if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


def write_wave(path, header, points, row):
    """A wrdata record of points on the grid, row(k) giving the values after time."""
    lines = [" ".join(["time"] + header)]
    for k in range(points):
        lines.append(" ".join(f"{value:.10e}" for value in (k * STEP,) + row(k)))
    path.write_text("\n".join(lines) + "\n")


def write_events(path, key, events):
    path.write_text(f"{key} " + " ".join(f"{t:.6e}" for t in events) + "\n")


def write_run(folder, key, name, events, points, during, after, before):
    """A run folder of one disturbance: VOUT, VBG and the IP's supply current
    hold before up to the start, during up to the end, and then after(x)
    for VOUT and VBG, x seconds from the end."""
    folder.mkdir(parents=True, exist_ok=True)
    start, _, end = events
    write_events(folder / f"{key}.dat", key, [k * STEP for k in events])

    def row(k):
        if k <= start:
            return before + (110e-6,)
        if k < end:
            return during
        return after((k - end) * STEP) + (110e-6,)

    write_wave(folder / f"{name}.dat", ["v(vout)", "v(vbg)", "idd"], points, row)
    return folder


# ------------------------------------------------------------------------------
# VBG pull
# ------------------------------------------------------------------------------
# Pulled from 120 us, held to 220 us and released at 220.1 us, recorded to
# 370.1 us: VOUT 2.4 V and VBG 1.2 V before, VOUT 2.69 V and VBG 2.5 V during,
# then after(x) for VOUT and VBG, x seconds from the release.
PULL_EVENTS = (1200, 2200, 2201)   # grid points
PULL_POINTS = 3702


def write_pull(folder, after, before=(2.4, 1.2), events=PULL_EVENTS, points=PULL_POINTS):
    return write_run(folder, "pull", "vbg_pull", events, points, (2.69, 2.5, 170e-6), after, before)


def settling(x, start=2.69, tau=6e-6):
    """An exponential return from start to 2.4 V, VBG back at 1.2 V."""
    return (2.4 + (start - 2.4) * math.exp(-x / tau), 1.2)


def latched(x):
    return (2.69, 2.5)


def test_pull_recovers_in_its_own_time_from_the_release(tmp_path):
    # 0.29 V with tau = 6 us leaves the 12 mV band at 6 us ln(0.29 / 0.012) =
    # 19.107 us, so the last point outside is 19.1 us after the release; 19.2
    # would be timed from the hold's end, 119.2 from the start, 38.2 a factor of 2
    figures = post.vbg_pull(write_pull(tmp_path / "live", settling))
    assert figures["recover_us"] == pytest.approx(19.1, abs=0.02)
    assert figures["recovered"] == 1
    assert figures["vout_before_v"] == pytest.approx(2.4)
    assert figures["vbg_before_v"] == pytest.approx(1.2)
    assert figures["pull_vbg_v"] == pytest.approx(2.5)
    assert figures["pull_vout_v"] == pytest.approx(2.69)
    assert figures["pull_idd_ua"] == pytest.approx(170.0)
    slow = post.vbg_pull(write_pull(tmp_path / "slow", lambda x: settling(x, tau=12e-6)))
    assert slow["recover_us"] == pytest.approx(38.2, abs=0.02)


def test_pull_that_latches_high_fails_its_row(tmp_path):
    figures = post.vbg_pull(write_pull(tmp_path / "latched", latched))
    assert figures["recovered"] == 0
    assert figures["recover_us"] == pytest.approx(150.0)
    assert figures["recover_us"] > recovery_limit("vbg_pull_high")
    assert figures["vout_end_v"] == pytest.approx(2.69)
    assert figures["vbg_end_v"] == pytest.approx(2.5)


def test_pull_that_oscillates_about_the_value_fails_its_row(tmp_path):
    # 30 mV about 2.4 V with a 10 us period; the sine ends on the value, the
    # cosine 30 mV off it
    limit = recovery_limit("vbg_pull_high")
    for name, wave in (("sine", math.sin), ("cosine", math.cos)):
        figures = post.vbg_pull(write_pull(tmp_path / name,
                                           lambda x: (2.4 + 0.03 * wave(2 * math.pi * x / 10e-6), 1.2)))
        assert figures["recover_us"] > limit
    assert figures["recovered"] == 0


def test_ripple_inside_the_band_is_back(tmp_path):
    figures = post.vbg_pull(write_pull(tmp_path / "ripple",
                                       lambda x: (2.4 + 0.005 * math.sin(2 * math.pi * x / 10e-6), 1.2)))
    assert figures["recover_us"] == 0.0
    assert figures["recovered"] == 1


def test_pull_needs_a_live_value_before(tmp_path):
    with pytest.raises(BenchError, match="outside"):
        post.vbg_pull(write_pull(tmp_path / "dead", settling, before=(1.6, 0.8)))
    with pytest.raises(BenchError, match="outside"):
        post.vbg_pull(write_pull(tmp_path / "upper", settling, before=(2.69, 2.5)))
    with pytest.raises(BenchError, match="twice VBG"):
        post.vbg_pull(write_pull(tmp_path / "off", settling, before=(2.3, 1.2)))


def test_pull_record_must_run_past_the_rows_limit(tmp_path):
    with pytest.raises(BenchError, match="does not cover"):
        post.vbg_pull(write_pull(tmp_path / "short", latched, points=3002))
    with pytest.raises(BenchError, match="does not cover"):
        post.vbg_pull(write_pull(tmp_path / "early", settling, events=(100, 2200, 2201)))


def test_pull_missing_or_garbled_files_give_no_figure(tmp_path):
    folder = write_pull(tmp_path / "garbled", settling)
    path = folder / "vbg_pull.dat"
    text = path.read_text()
    lines = text.splitlines()
    lines[2500] = lines[2500].replace("e+00", "x+00", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a number"):
        post.vbg_pull(folder)
    path.write_text(text.replace("idd", "i(vsup)", 1))
    with pytest.raises(BenchError, match="no column idd"):
        post.vbg_pull(folder)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        post.vbg_pull(folder)

    folder = write_pull(tmp_path / "events", settling)
    path = folder / "pull.dat"
    path.write_text("pull 1.2e-4 2.2e-4\n")
    with pytest.raises(BenchError, match="holds 2 numbers"):
        post.vbg_pull(folder)
    write_events(path, "pull", (2.201e-4, 2.2e-4, 1.2e-4))
    with pytest.raises(BenchError, match="out of order"):
        post.vbg_pull(folder)
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        post.vbg_pull(folder)


# ------------------------------------------------------------------------------
# Brown-out
# ------------------------------------------------------------------------------
# VDD falls from 120 us, holds at 1.8 V from 170 us to 220 us and is back at
# 270 us, recorded to 420 us. VOUT is 1.795 V and VBG 1.66 V from the start
# of the fall to the end of the rise.
LOW_EVENTS = (1200, 2200, 2700)
LOW_POINTS = 4201


def write_brownout(folder, after, before=(2.4, 1.2)):
    return write_run(folder, "low", "brownout", LOW_EVENTS, LOW_POINTS, (1.795, 1.66, 85e-6),
                     after, before)


def test_brownout_recovers_from_the_end_of_the_rise(tmp_path):
    # 0.605 V below with tau = 8 us enters the band after 8 us ln(0.605 / 0.012)
    # = 31.363 us; from the start of the rise it would read 81.3 us
    figures = post.brownout(write_brownout(tmp_path / "live", lambda x: settling(x, 1.795, 8e-6)))
    assert figures["recover_us"] == pytest.approx(31.3, abs=0.02)
    assert figures["recovered"] == 1
    assert figures["low_vbg_v"] == pytest.approx(1.66)
    assert figures["low_vout_v"] == pytest.approx(1.795)
    assert figures["low_idd_ua"] == pytest.approx(85.0)


def test_brownout_that_latches_high_fails_its_row(tmp_path):
    figures = post.brownout(write_brownout(tmp_path / "latched", latched))
    assert figures["recovered"] == 0
    assert figures["recover_us"] == pytest.approx(150.0)
    assert figures["recover_us"] > recovery_limit("brownout")


def test_brownout_needs_a_live_value_and_its_files(tmp_path):
    with pytest.raises(BenchError, match="outside"):
        post.brownout(write_brownout(tmp_path / "dead", settling, before=(0.02, 0.01)))
    folder = write_brownout(tmp_path / "files", settling)
    (folder / "low.dat").write_text("low 1.2e-4 2.2e-4 2.7e-4 3e-4\n")
    with pytest.raises(BenchError, match="holds 4 numbers"):
        post.brownout(folder)
    (folder / "low.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.brownout(folder)


# ------------------------------------------------------------------------------
# Supply dip, on the same measurement
# ------------------------------------------------------------------------------
def test_supply_dip_that_never_comes_back_fails_its_row(tmp_path):
    folder = tmp_path / "dip"
    folder.mkdir()
    write_events(folder / "dip.dat", "dip", (120e-6, 131e-6, 132e-6))
    write_wave(folder / "supply_dip.dat", ["v(vout)", "v(vbg)", "idd", "r1_drop"], 3501,
               lambda k: (2.4, 1.2, 1e-4, 0.054) if k <= 1200 else (2.69, 2.5, 1.7e-4, 0.2))
    figures = post.supply_dip(folder)
    assert figures["recovered"] == 0
    assert figures["recover_us"] == pytest.approx(218.0)
    assert figures["recover_us"] > recovery_limit("supply_dip")
