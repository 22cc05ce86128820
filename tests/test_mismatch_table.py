import pytest

from benches import mismatch_table
from benches.mismatch_table import TableError


def write_run(folder, stem, figures, status=0, cpu="12.5 1.5"):
    (folder / f"{stem}.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (folder / f"{stem}.exit").write_text(f"exit = {status}\n")
    (folder / f"{stem}.time").write_text(f"cpu_s = {cpu}\n")


def test_read_figures_takes_name_value_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("mismatch: note\nseeds = 32\nthree_sigma_max_db = 9.73\nnot a figure\n")
    assert mismatch_table.read_figures(path) == {"seeds": 32.0, "three_sigma_max_db": 9.73}


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("seeds = 8\nseeds = 32\n")
    with pytest.raises(TableError, match="twice"):
        mismatch_table.read_figures(path)


def test_garbled_exit_fails(tmp_path):
    (tmp_path / "run.exit").write_text("exit = maybe\n")
    with pytest.raises(TableError):
        mismatch_table.read_exit(tmp_path / "run.exit")


def test_failed_run_is_recorded_with_its_message(tmp_path):
    write_run(tmp_path, "mismatch_ss", {"seeds": 32}, status=2)
    (tmp_path / "mismatch_ss.log").write_text("mismatch: MismatchError: group3: ngspice exited 1\n")
    status, _, cpu, message = mismatch_table.run_record(tmp_path, "mismatch_ss")
    assert status == "failed (exit 2)"
    assert cpu == pytest.approx(14.0)
    assert "ngspice exited 1" in message
    assert mismatch_table.run_record(tmp_path, "mismatch_ff")[0] == "not run"


def test_section_reports_each_corner_and_the_seed_spread(tmp_path):
    (tmp_path / "commit.txt").write_text("0123456789abcdef\n")
    figures = {"three_sigma_max_db": 9.7, "seed_max_db": 9.9, "seed_number_max_db": 7, "seeds": 3,
               "nominal_i_main_ma": 12.0, "sigma_i_main_ma": 1.0}
    for seed, value in enumerate((11.0, 12.0, 13.0), start=1):
        figures[f"s{seed}_i_main_ma"] = value
        figures[f"s{seed}_i_main_ma_linear"] = value + 0.5 * (seed == 2)
    write_run(tmp_path, "mismatch_tt", figures)
    write_run(tmp_path, "mismatch_ss", {}, status=2)
    text = "\n".join(mismatch_table.section(tmp_path, ["tt", "ss"], 0))
    assert "commit 0123456" in text
    assert "9.700 / 9.900 (7)" in text
    # sample deviation of 11, 12 and 13 is 1, and seed 2 is 0.5 off its prediction
    assert "12.0000, 1.0000, 1.0000, 0.5000" in text
    assert "failed (exit 2)" in text


def test_figures_less_a_dip_name_the_seed_of_their_figure(tmp_path):
    (tmp_path / "commit.txt").write_text("0123456789abcdef\n")
    figures = {"three_sigma_output_low_edges_v": 0.3501, "seed_output_low_edges_v": 0.3602,
               "seed_number_output_low_v": 4, "three_sigma_tail_headroom_v": 0.1201,
               "seed_tail_headroom_v": 0.1302, "seed_number_tail_main_v": 6}
    write_run(tmp_path, "mismatch_tt", figures)
    text = "\n".join(mismatch_table.section(tmp_path, ["tt"], 0))
    assert "0.3501 / 0.3602 (4)" in text
    assert "0.1201 / 0.1302 (6)" in text


def test_missing_commit_fails(tmp_path):
    with pytest.raises(TableError, match="commit.txt"):
        mismatch_table.section(tmp_path, ["tt"], 0)


def test_generated_section_replaces_the_old_one():
    text = "Title\n=====\n\nDesign.\n\nSeeded runs\n-----------\n\nold table\n"
    new = mismatch_table.replace_section(text, ["Seeded runs", "-----------", "", "new table"])
    assert new == "Title\n=====\n\nDesign.\n\nSeeded runs\n-----------\n\nnew table\n"
    appended = mismatch_table.replace_section("Title\n=====\n", ["Seeded runs", "-----------"])
    assert appended == "Title\n=====\n\nSeeded runs\n-----------\n"
