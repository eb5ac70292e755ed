# ==============================================================================
# test_corners.py         corner runs: plan, figures and tables
# ==============================================================================
from pathlib import Path

import pytest

from addend import config, corners
from addend.errors import BenchError

CASES   = Path(__file__).resolve().parent / "cases"
SIGNOFF = CASES / "configuration"
RUNS    = CASES / "corners"


def small_config():
    return config.load(SIGNOFF / "core.toml", root=SIGNOFF)


def job(name, corner, samples=None):
    return corners.make_job(small_config(), name, corner, samples,
                            out=RUNS / f"{name}.{corner}")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_load_joins_the_included_rows_and_corners():
    loaded = small_config()
    assert [corner["name"] for corner in loaded["corner"]] == ["tt", "slow_cold", "fast_hot"]
    assert len(loaded["spec"]) == 9
    assert [row["name"] for row in config.rows(loaded, "function")] == \
        ["function_typ", "function_corners"]
    assert config.figure_names(config.rows(loaded, "trim")) == ["core_error_mv", "spread_mv"]


def test_load_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        config.load(tmp_path / "none.toml", root=tmp_path)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(BenchError):
        config.load(garbled, root=tmp_path)
    including = tmp_path / "including.toml"
    including.write_text('include = "gone.toml"\n')
    with pytest.raises(BenchError, match="missing"):
        config.load(including, root=tmp_path)


def test_combinations_in_written_order():
    assert config.combinations(None) == [{}]
    assert config.combinations({"cload": ["0", "200p"], "code": [0, 7]}) == [
        {"cload": "0", "code": 0}, {"cload": "0", "code": 7},
        {"cload": "200p", "code": 0}, {"cload": "200p", "code": 7}]
    assert config.combinations({"temp": 27, "vdd": 3.3}) == [{"temp": 27, "vdd": 3.3}]


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def test_run_names_follow_signoff_sim():
    assert corners.run_name("tt", {"ramp": "10u"}, None) == "tt_ramp_10u"
    assert corners.run_name("tt", {"temp": 27, "vdd": 3.3}, 2) == "tt_temp_27_vdd_3.3_sample_2"
    assert corners.run_name("slow_cold", {}, None) == "slow_cold"
    assert corners.run_name("fast_hot", {"cload": "2.2p", "code": 7}, None) == \
        "fast_hot_cload_2.2p_code_7"
    assert corners.run_name("tt", {"target_high": 1, "pull": "100u"}, None) == \
        "tt_pull_100u_target_high_1"
    assert corners.run_name("tt", {"pull": "5u", "target_high": corners.sim_value("1")}, None) == \
        "tt_pull_5u_target_high_1.0"


def test_expected_runs_nominal_and_samples():
    trim = job("trim", "fast_hot")
    assert trim.samples == 2
    assert trim.runs == [({"temp": 27, "vdd": 3.3}, 1), ({"temp": 27, "vdd": 3.3}, 2)]
    record = job("function", "tt", 3)
    assert record.runs == [({}, None), ({}, 1), ({}, 2), ({}, 3)]
    assert job("core_start", "slow_cold").runs == [({"ramp": "10u"}, None), ({"ramp": "1m"}, None)]
    assert job("stability", "slow_cold").samples == 0


def test_expected_runs_of_a_seeded_row_beside_a_plain_one():
    seeded = {"name": "drift_seeds", "samples": 10}
    plain = {"name": "drift_1v0", "at": {"code": [0]}}
    runs = corners.expected_runs([seeded, plain], 2)
    assert runs == [({}, 1), ({}, 2), ({"code": 0}, None)]
    assert corners.expected_runs([plain, seeded], 2) == [({"code": 0}, None), ({}, 1), ({}, 2)]


def test_commands_keep_one_thread_and_own_folder():
    words = job("trim", "fast_hot").command(SIGNOFF / "core.toml")
    assert words[:6] == ["signoff", "sim", words[2], "trim", "--corner", "fast_hot"]
    assert words[words.index("-j") + 1] == "1"
    assert words[-2:] == ["--samples", "2"]
    assert "--samples" not in job("psrr", "slow_cold").command(SIGNOFF / "core.toml")
    assert job("trim", "fast_hot").log == "command.log"
    assert job("psrr", "fast_hot").log == "post.log"


def test_plan_covers_every_row_and_lists_a_row_with_no_bench():
    jobs, orphans = corners.plan(small_config())
    assert [(one.bench, one.corner) for one in jobs][:4] == [
        ("trim", "slow_cold"), ("trim", "fast_hot"),
        ("core_start", "slow_cold"), ("core_start", "fast_hot")]
    assert len(jobs) == 12
    assert [row["name"] for row in orphans] == ["model_match"]
    with pytest.raises(BenchError, match="corners named"):
        corners.plan(small_config(), corners=("slow_hot",))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_read_figures_keeps_the_printed_text():
    figures = corners.read_figures(RUNS / "psrr.slow_cold/spec/psrr/slow_cold/post.log")
    assert figures == {"psrr_vbg_1k_db": "71.008", "psrr_1k_db": "60.9318"}


def test_read_figures_refuses_missing_garbled_repeated_and_unparsed(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        corners.read_figures(tmp_path / "post.log")
    with pytest.raises(BenchError, match="not a number"):
        corners.read_figures(RUNS / "psrr.fast_hot/spec/psrr/fast_hot/post.log")
    with pytest.raises(BenchError, match="printed twice"):
        corners.read_figures(RUNS / "function.tt/spec/function/tt_sample_2/post.log")
    with pytest.raises(BenchError, match="no figure"):
        corners.read_figures(RUNS / "core_start.slow_cold/spec/core_start/slow_cold_ramp_1m/post.log")
    empty = tmp_path / "empty.log"
    empty.write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        corners.read_figures(empty)
    infinite = tmp_path / "inf.log"
    infinite.write_text("pm_deg = nan\n")
    with pytest.raises(BenchError, match="not finite"):
        corners.read_figures(infinite)


def test_worst_error_keeps_the_sign_in_either_order():
    assert corners.worst_error([1.5, -2.25, 2.2]) == -2.25
    assert corners.worst_error([2.2, -2.25, 1.5]) == -2.25
    assert corners.worst_error([-1.0, 3.0]) == 3.0
    assert corners.worst_error([3.0, -1.0]) == 3.0
    with pytest.raises(BenchError):
        corners.worst_error([])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_summary_shows_every_run_and_each_failure():
    jobs = [job("core_start", "slow_cold"), job("psrr", "slow_cold"), job("psrr", "fast_hot"),
            job("trim", "fast_hot")]
    for one in jobs:
        one.status = 0
    lines, failed = corners.summary_lines(jobs, [{"name": "model_match", "figure": "model.max_err_mv"}])
    assert failed
    assert lines[0] == ("core_start", "slow_cold", "ramp=10u", "nominal", "settle_us", "11.0921")
    assert lines[1][:5] == ("core_start", "slow_cold", "ramp=1m", "nominal", "settle_us")
    assert lines[1][5].startswith("failed: post.log:1: core_start: no figure")
    assert lines[2] == ("psrr", "slow_cold", "-", "nominal", "psrr_1k_db", "60.9318")
    assert lines[3][5].startswith("failed:") and "not a number" in lines[3][5]
    assert lines[4] == ("trim", "fast_hot", "temp=27 vdd=3.3", "1", "core_error_mv", "-1.06")
    assert lines[5] == ("trim", "fast_hot", "temp=27 vdd=3.3", "1", "spread_mv", "3.31")
    assert lines[6][3] == "2" and "missing" in lines[6][5]
    assert lines[-1][4:] == ("max_err_mv", "failed: no bench 'model' for row model_match")
    assert len(lines) == 9


def test_summary_passes_only_when_every_run_gave_its_figure():
    good = job("psrr", "slow_cold")
    good.status = 0
    assert corners.summary_lines([good]) == (
        [("psrr", "slow_cold", "-", "nominal", "psrr_1k_db", "60.9318")], False)
    good.status = 1
    lines, failed = corners.summary_lines([good])
    assert failed and lines[0][4:] == ("signoff sim", "failed: exit 1")


def test_record_gives_each_sample_worst_and_codes():
    record = job("function", "tt", 3)
    record.status = 0
    lines, failed = corners.record_lines(record)
    assert failed
    assert lines[0] == ("nominal", "0.610", "-0.440", "-0.520", "0.310", "-0.200",
                        "0.100", "0.000", "0.610", "-0.600")
    assert lines[1][:2] == ("1", "-2.250")
    assert lines[2][0] == "2" and "printed twice" in lines[2][1]
    assert lines[3][0] == "3" and "missing" in lines[3][1]


def test_format_table_aligns_columns():
    text = corners.format_table(("bench", "value"), [("psrr", "60.9"), ("stability", "71.5")])
    rows = text.splitlines()
    assert rows[0] == "---------  -----"
    assert rows[1] == "bench      value"
    assert rows[3] == "psrr       60.9"
    assert rows[4] == "stability  71.5"


# ------------------------------------------------------------------------------
# Seeded runs
# ------------------------------------------------------------------------------
def test_load_takes_a_list_of_includes_in_order():
    loaded = config.load(SIGNOFF / "seeds.toml", root=SIGNOFF)
    assert [corner["name"] for corner in loaded["corner"]] == \
        ["tt", "slow_cold", "fast_hot", "ss_bcs_m40c_2v7"]
    assert loaded["spec"][-1]["name"] == "core_start_seeds"


def test_seeded_plan_runs_every_seed_from_its_own_configuration():
    loaded = config.load(SIGNOFF / "seeds.toml", root=SIGNOFF)
    seeds = SIGNOFF / "seeds.toml"
    jobs = corners.seeded_plan(loaded, (("core_start", ("slow_cold", "ss_bcs_m40c_2v7")),),
                               samples=10, path=seeds)
    assert [(one.bench, one.corner, one.samples) for one in jobs] == [
        ("core_start", "slow_cold", 10), ("core_start", "ss_bcs_m40c_2v7", 10)]
    words = jobs[1].command(SIGNOFF / "core.toml")
    assert words[2] == corners.relative(seeds)
    assert words[-2:] == ["--samples", "10"]
    assert jobs[1].out.name == "core_start.ss_bcs_m40c_2v7.seeds"
    # the samples go with the seeded row's ramp alone, the nominal runs with
    # both ramps of the plain row, as signoff sim ran the drift rows of
    # sim/seeds.toml (make corners, 2026-12-27)
    seeded = [run for run in jobs[1].runs if run[1] is not None]
    assert [sample for _, sample in seeded][:3] == [1, 2, 3] and len(seeded) == 10
    assert {run[0]["ramp"] for run in seeded} == {"10u"}
    assert [run[0] for run in jobs[1].runs if run[1] is None] == [{"ramp": "10u"}, {"ramp": "1m"}]
    with pytest.raises(BenchError, match="corners named"):
        corners.seeded_plan(loaded, (("core_start", ("nokit_corner",)),), path=seeds)


# ------------------------------------------------------------------------------
# VBG pulls
# ------------------------------------------------------------------------------
def pull_jobs():
    return corners.pull_plan(config.load(), config.load(corners.CROSSING_TOML))


def test_pull_plan_covers_the_corners_and_crossings():
    jobs = pull_jobs()
    assert len(jobs) == 18
    assert {one.corner for one in jobs} == set(corners.PULL_CORNERS + corners.CROSSINGS)
    assert len({one.out for one in jobs}) == 18
    high = jobs[0]
    assert (high.corner, high.out.name, high.config) == ("tt", "vbg_pull.tt.high", None)
    assert [corners.run_name(high.corner, *run) for run in high.runs] == \
        ["tt_pull_5u_target_high_1.0", "tt_pull_1m_target_high_1.0"]
    assert high.figures == ["recover_us"]
    low = jobs[-1]
    assert (low.corner, low.out.name) == ("ss_bcs_125c_2v7", "vbg_pull.ss_bcs_125c_2v7.low")
    assert [corners.run_name(low.corner, *run) for run in low.runs] == \
        ["ss_bcs_125c_2v7_pull_100u_target_high_0.0"]


def test_pull_commands_name_their_configuration_and_pulls():
    jobs = pull_jobs()
    words = jobs[0].command(config.CONFIG)
    assert words[2] == "signoff/core.toml"
    assert words[words.index("-j") + 1] == "1"
    assert words[-4:] == ["--at", "pull=5u,1m", "--at", "target_high=1"]
    assert "--samples" not in words
    words = jobs[-1].command(config.CONFIG)
    assert words[2] == "signoff/crossings.toml"
    assert words[-4:] == ["--at", "pull=100u", "--at", "target_high=0"]
    crossing = config.load(corners.CROSSING_TOML)
    with pytest.raises(BenchError, match="benches named 'vbg_pull'"):
        corners.pull_plan(small_config(), crossing)
    with pytest.raises(BenchError, match="corners named 'tt'"):
        corners.pull_plan(crossing, crossing)


def test_pull_figures_land_in_the_summary(tmp_path):
    high = pull_jobs()[0]
    high.out = tmp_path / high.out.name
    high.status = 0
    folder = high.folder(*high.runs[0])
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("recovered = 1\nrecover_us = 12.5\n")
    folder = high.folder(*high.runs[1])
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vbg_pull: no figure: VBG 2.5259 V outside 1.136 V to 1.262 V\n")
    lines, failed = corners.summary_lines([high])
    assert failed
    assert lines[0] == ("vbg_pull", "tt", "pull=5u target_high=1.0", "nominal", "recover_us", "12.5")
    assert lines[1][:5] == ("vbg_pull", "tt", "pull=1m target_high=1.0", "nominal", "recover_us")
    assert lines[1][5].startswith("failed: post.log:1: vbg_pull: no figure")
    assert len(lines) == 2
