import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import figures  # noqa: E402


def write(run, bench, corner, name, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


# post_lo has the smallest gain, 31.0 / 28.1; the lowest bandwidths (main_hi) give 1.259
WITH_FAI = {"main_lo": 30.8, "main_hi": 13.6, "post_lo": 31.0, "post_hi": 17.0, "pre_lo": 35.0,
            "pre_hi": 24.0}
BARE = {"main_lo": 26.0, "main_hi": 10.8, "post_lo": 28.1, "post_hi": 14.7, "pre_lo": 31.2,
        "pre_hi": 19.7}


def bandwidths(values, order=1):
    cases = list(values)
    return "".join(f"{case}_bandwidth_ghz = {bandwidth}\n"
                   for case, bandwidth in zip(cases[::order], values.values()))


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "lane", "tt", "command.log", "errors = 0\nenergy_pj_bit = 0.883\n")
    write(tmp_path, "lane", "ss", "command.log", "energy_pj_bit = 0.676\n")
    write(tmp_path, "predriver", "ff", "run.log", "i_rx = -8.9e-04 from= 1e-9 to= 2e-9\n")
    write(tmp_path, "predriver", "ff", "post.log",
          bandwidths(WITH_FAI) + "bandwidth_ghz = 13.6\nnote = high\n")
    write(tmp_path, "predriver_bare", "ff", "post.log", bandwidths(BARE) + "bandwidth_ghz = 10.8\n")
    return tmp_path


def test_known_values_by_corner(run):
    rows = figures.table(run, ["lane.energy_pj_bit", "predriver_bare.bandwidth_ghz"])
    assert rows["lane.energy_pj_bit"] == {"tt": 0.883, "ss": 0.676, "ff": None}
    assert rows["predriver_bare.bandwidth_ghz"] == {"tt": None, "ss": None, "ff": 10.8}
    text = figures.format_table(rows)
    assert "0.883" in text.splitlines()[1] and "0.676" in text.splitlines()[1]


@pytest.mark.parametrize("order", [1, -1])
def test_fai_gain_is_the_smallest_ratio_of_one_case(run, order):
    # reversed, the same ratios fall on other cases and the smallest moves to post_hi
    write(run, "predriver", "ff", "post.log", bandwidths(WITH_FAI, order))
    write(run, "predriver_bare", "ff", "post.log", bandwidths(BARE, order))
    rows = figures.table(run, ["predriver.fai_gain_min"])
    assert rows["predriver.fai_gain_min"]["ff"] == pytest.approx(31.0 / 28.1, rel=1e-12)
    assert rows["predriver.fai_gain_min"]["tt"] is None


@pytest.mark.parametrize("bench, text", [
    ("predriver_bare", bandwidths({**BARE, "pre_hi": 0.0})),
    ("predriver_bare", bandwidths(BARE).replace("= 28.1", "= fast")),
    ("predriver_bare", bandwidths(BARE).replace("main_lo_bandwidth_ghz", "main_lo_swing_v")),
    ("predriver", bandwidths({**WITH_FAI, "main_hi": -13.6})),
    ("predriver", bandwidths(WITH_FAI).replace("pre_lo_bandwidth_ghz = 35.0\n", "")),
])
def test_fai_gain_missing_or_garbled_case_fails(run, bench, text):
    write(run, bench, "ff", "post.log", text)
    with pytest.raises(figures.FiguresError, match="predriver.fai_gain_min at ff"):
        figures.table(run, ["predriver.fai_gain_min"])


@pytest.mark.parametrize("bench", ["predriver", "predriver_bare"])
def test_fai_gain_needs_both_benches_at_a_corner(run, bench):
    write(run, bench, "ss", "post.log", bandwidths(WITH_FAI))
    with pytest.raises(figures.FiguresError, match="no run at ss"):
        figures.table(run, ["predriver.fai_gain_min"])


def test_fai_gain_without_any_run_fails(tmp_path):
    write(tmp_path, "lane", "tt", "command.log", "errors = 0\n")
    with pytest.raises(figures.FiguresError, match="no run"):
        figures.table(tmp_path, ["predriver.fai_gain_min"])


def test_measure_lines_with_more_text_are_not_figures(run):
    assert "i_rx" not in figures.read_figures(run / "spec" / "predriver" / "ff")


def test_missing_figure_fails(run):
    with pytest.raises(figures.FiguresError, match="no figure"):
        figures.table(run, ["lane.errors"])


def test_garbled_value_is_no_figure(run):
    with pytest.raises(figures.FiguresError, match="no figure"):
        figures.table(run, ["predriver.note"])


def test_bench_without_runs_fails(run):
    with pytest.raises(figures.FiguresError, match="no run"):
        figures.table(run, ["supply.eye_loss_pct"])


def test_folder_without_log_fails(run):
    (run / "spec" / "deemphasis" / "tt").mkdir(parents=True)
    with pytest.raises(figures.FiguresError, match="no bench log"):
        figures.table(run, ["deemphasis.range_db"])


def test_name_without_bench_fails(run):
    with pytest.raises(figures.FiguresError):
        figures.table(run, ["energy_pj_bit"])


def test_main_exit_codes(run, capsys):
    assert figures.main([str(run), "lane.energy_pj_bit"]) == 0
    assert figures.main([str(run), "lane.eye_height_mv"]) == 1
    assert "no figure" in capsys.readouterr().err
