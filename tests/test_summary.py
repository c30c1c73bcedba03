import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("summary", ROOT / "sweeps" / "summary.py")
summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(summary)

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ss_cold_passives_low"

[[spec]]
name = "ripple"
figure = "regulation.ripple_mv"
max = 60

[[spec]]
name = "power"
figure = "regulation.supply_uw"
max = 150
corners = ["tt"]
"""


def write_run(spec_dir, bench, folder, figures, log="post.log"):
    path = spec_dir / bench / folder
    path.mkdir(parents=True)
    (path / log).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text(CONFIG)
    return summary.load_config(path)


# FOLDER NAMES

def test_longest_corner_name_wins():
    corners = ["ss_cold", "ss_cold_passives_low"]
    assert summary.split_folder("ss_cold_passives_low_iload_20u", corners) == (
        "ss_cold_passives_low", "iload_20u", None)
    assert summary.split_folder("ss_cold_iload_0_sample_12", corners) == ("ss_cold", "iload_0", 12)


def test_unknown_corner_fails():
    with pytest.raises(summary.SweepError):
        summary.split_folder("nokit_hot", ["tt"])


# MISMATCH

@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_statistics_and_worst_sample(tmp_path, config, order):
    values = [-1.21, -1.19, -1.235, -1.165][::order]
    for sample, value in enumerate(values, start=1):
        write_run(tmp_path, "regulation", f"tt_iload_0_sample_{sample}", {"vbb_mean": value})

    (line,) = summary.mismatch(tmp_path, config, "regulation", "vbb_mean", -1.2)
    corner, load, count, missing, average, sigma, low, high, worst, sample = line
    assert (corner, load, count, missing) == ("tt", "iload = 0", 4, 0)
    assert average == pytest.approx(-1.2)
    assert sigma == pytest.approx(math.sqrt((0.01**2 * 2 + 0.035**2 * 2) / 3))
    assert low == pytest.approx(-1.2 - 3 * sigma)
    assert high == pytest.approx(-1.2 + 3 * sigma)
    assert worst == pytest.approx(-1.235)
    assert values[sample - 1] == pytest.approx(-1.235)


def test_mismatch_counts_failed_samples(tmp_path, config):
    write_run(tmp_path, "regulation", "tt_iload_0_sample_1", {"vbb_mean": -1.2})
    write_run(tmp_path, "regulation", "tt_iload_0_sample_2", {"vbb_mean": -1.22})
    write_run(tmp_path, "regulation", "tt_iload_0_sample_3", {"ripple_mv": 20})
    (line,) = summary.mismatch(tmp_path, config, "regulation", "vbb_mean", -1.2)
    assert line[2:4] == (2, 1)


def test_mismatch_without_samples_fails(tmp_path, config):
    write_run(tmp_path, "regulation", "tt_iload_0_sample_1", {"ripple_mv": 20})
    with pytest.raises(summary.SweepError):
        summary.mismatch(tmp_path, config, "regulation", "vbb_mean", -1.2)


def test_missing_bench_fails(tmp_path, config):
    with pytest.raises(summary.SweepError):
        summary.mismatch(tmp_path, config, "regulation", "vbb_mean", -1.2)


# CROSSINGS

def test_crossings_judge_rows_and_skip_corner_rows(tmp_path, config):
    write_run(tmp_path, "regulation", "ss_cold_iload_20u", {"ripple_mv": 61.0, "supply_uw": 400})
    write_run(tmp_path, "regulation", "tt_iload_20u", {"ripple_mv": 30.0})
    lines, misses = summary.crossings(tmp_path, config, {})
    assert [(line[0], line[1], line[4]) for line in lines] == [
        ("ss_cold (iload = 20u)", "ripple", "missed"),
        ("tt (iload = 20u)", "ripple", "met"),
    ]
    assert misses == 1


def test_crossings_missing_figure_is_not_met(tmp_path, config):
    write_run(tmp_path, "regulation", "tt", {"supply_uw": 40})
    lines, misses = summary.crossings(tmp_path, config, {})
    assert lines[0][2:] == ("none", "at most 60", "no value")
    assert misses == 1


def test_measure_lines_with_their_time_are_read(tmp_path):
    run = tmp_path / "pump" / "tt_vstart_0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(
        "n3_below_vbb_v      =  1.737211e-01 at=  3.711150e-08\n"
        "ivref_avg           = -1.003400e-06 from=  1.000000e-07 to=  4.000000e-07\n"
        "hyst_mv = 13.43\n"
        "slow_off = 1e-7 garbage\n"
    )
    figures = summary.read_figures(run)
    assert figures == {"n3_below_vbb_v": pytest.approx(0.1737211), "ivref_avg": pytest.approx(-1.0034e-6), "hyst_mv": 13.43}
