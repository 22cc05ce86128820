from pathlib import Path

import pytest

from benches import margins_table as mt
from benches import results_table as rt

CASES = Path(__file__).parent / "cases"
SHA = "f10b2d2596fcc85b49a4e76be991f58041493942"


def case(name):
    return (CASES / name).read_text()


def run_folder(root, values=None):
    folder = root / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(case("margins_report.json"))
    (folder / "spec" / "values.csv").write_text(case("margins_values.csv") if values is None else values)
    (root / "run.log").write_text(case("margins_run.log"))
    (root / "commit.txt").write_text(f"{SHA}\n")
    return folder


def table(tmp_path, values=None):
    run = mt.read_run(run_folder(tmp_path, values))
    rows, _ = mt.load_config(CASES / "margins_config.toml")
    return {line[0]: line for line in rt.result_rows(rows, run)}


def test_figure_at_each_corner_and_smallest_margin(tmp_path):
    line = table(tmp_path)["``bandwidth``"]
    assert line[1:4] == ["schematic", "at least 12", "GHz"]
    # tt ran twice: the value nearest the limit stands
    assert line[4:7] == ["14.4", "11.4", "-"]
    assert line[7] == "-5.0 %"
    assert line[8] == "fail, on the pending list"


def test_corner_order_does_not_pick_the_worst(tmp_path):
    values = case("margins_values.csv").replace("bandwidth,ss,11.4", "bandwidth,ss,13.2")
    values = values.replace("bandwidth,tt,14.4", "bandwidth,tt,12.6")
    line = table(tmp_path, values)["``bandwidth``"]
    assert line[4:6] == ["12.6", "13.2"]
    assert line[7] == "+5.0 %"


def test_rows_of_each_kind(tmp_path):
    lines = table(tmp_path)
    assert lines["``errors``"][7] == "limit 0"
    assert lines["``ber_height``"][1] == "model"
    assert lines["``ber_height``"][2].endswith("(stretch)")
    assert lines["``supply_loss``"][4:8] == ["-", "-", "-", "-"]
    assert lines["``skew``"][7] == "+25.0 %"


def test_document_names_its_run(tmp_path):
    run_folder(tmp_path)
    output = tmp_path / "results.rst"
    assert rt.main([str(tmp_path / "run"), "--label", "the case run", "--config",
                    "tests/cases/margins_config.toml", "--output", str(output)]) == 0
    text = output.read_text()
    assert "the case run" in text and "f10b2d2" in text and "SIGNOFF OPEN arkpeak" in text


@pytest.mark.parametrize("missing", ["commit.txt", "run.log", "run/report.json"])
def test_missing_input_fails(tmp_path, missing):
    run_folder(tmp_path)
    (tmp_path / missing).unlink()
    assert rt.main([str(tmp_path / "run"), "--label", "x", "--config",
                    "tests/cases/margins_config.toml", "--output", str(tmp_path / "out.rst")]) == 2


def test_garbled_values_fail(tmp_path):
    run_folder(tmp_path, values="row,where,value,unit,netlist\nbandwidth,tt,fast,GHz,schematic\n")
    assert rt.main([str(tmp_path / "run"), "--label", "x", "--config",
                    "tests/cases/margins_config.toml", "--output", str(tmp_path / "out.rst")]) == 2


def test_figures_that_no_row_holds(tmp_path):
    folder = run_folder(tmp_path)
    for corner, value in (("tt", "0.883"), ("ff", "0.951")):
        (folder / "spec" / "lane" / corner).mkdir(parents=True)
        (folder / "spec" / "lane" / corner / "command.log").write_text(
            f"energy_cml_pj_bit = {value}\nerrors = 0\n")
    run = mt.read_run(folder)
    assert rt.figure_rows(run, ["lane.energy_cml_pj_bit"]) == [
        ["``lane.energy_cml_pj_bit``", "0.883", "-", "0.951"]]


def test_figure_missing_from_its_bench_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "lane" / "tt").mkdir(parents=True)
    (folder / "spec" / "lane" / "tt" / "command.log").write_text("errors = 0\n")
    assert rt.main([str(folder), "--label", "x", "--config", "tests/cases/margins_config.toml",
                    "--figures", "lane.energy_cml_pj_bit", "--output", str(tmp_path / "out.rst")]) == 2


def test_source_by_bench():
    assert rt.source(mt.Row("a", "model.eye_height_mv")) == "model"
    assert rt.source(mt.Row("b", "flow.route_violations")) == "routed logic"
    assert rt.source(mt.Row("c", "logic.failures")) == "RTL on the model"
    assert rt.source(mt.Row("d", "lane.errors")) == "schematic"
