import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import figures  # noqa: E402


def write(run, bench, corner, name, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "lane", "tt", "command.log", "errors = 0\nenergy_pj_bit = 0.883\n")
    write(tmp_path, "lane", "ss", "command.log", "energy_pj_bit = 0.676\n")
    write(tmp_path, "predriver", "ff", "run.log", "i_rx = -8.9e-04 from= 1e-9 to= 2e-9\n")
    write(tmp_path, "predriver", "ff", "post.log", "fai_gain_min = 1.209\nnote = high\n")
    return tmp_path


def test_known_values_by_corner(run):
    rows = figures.table(run, ["lane.energy_pj_bit", "predriver.fai_gain_min"])
    assert rows["lane.energy_pj_bit"] == {"tt": 0.883, "ss": 0.676, "ff": None}
    assert rows["predriver.fai_gain_min"] == {"tt": None, "ss": None, "ff": 1.209}
    text = figures.format_table(rows)
    assert "0.883" in text.splitlines()[1] and "0.676" in text.splitlines()[1]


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
