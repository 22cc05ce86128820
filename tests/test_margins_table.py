from pathlib import Path

import pytest

from benches import margins_table as mt

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run_folder(root, label, report=None, values=None, log=None):
    folder = root / label
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(case("margins_report.json") if report is None else report)
    (folder / "spec" / "values.csv").write_text(case("margins_values.csv") if values is None else values)
    (root / f"{label}.log").write_text(case("margins_run.log") if log is None else log)
    return folder


# margins

def test_share_of_each_kind_of_limit():
    lower = mt.Row("bandwidth", "predriver.bandwidth_ghz", low=12)
    upper = mt.Row("peaking", "predriver.peaking_db", high=3)
    both = mt.Row("skew", "clk_tree.skew_ps", low=-2, high=2)
    assert lower.share(18) == pytest.approx(0.5)
    assert lower.share(6) == pytest.approx(-0.5)
    assert upper.share(1.5) == pytest.approx(0.5)
    assert upper.share(4.5) == pytest.approx(-0.5)
    assert both.share(-1.5) == pytest.approx(0.25)
    assert both.share(1.0) == pytest.approx(0.5)
    assert mt.Row("lower", "bench.negative", low=-4).share(-3) == pytest.approx(0.25)


def test_limit_of_zero_has_no_share():
    errors = mt.Row("errors", "lane.errors", high=0)
    assert errors.share(0) is None
    assert mt.format_share(errors, 0) == "limit 0"
    assert mt.format_share(errors, None) == "-"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_either_order(order):
    lower = mt.Row("bandwidth", "predriver.bandwidth_ghz", low=12)
    upper = mt.Row("peaking", "predriver.peaking_db", high=3)
    assert mt.worst_value(lower, [17.6, 14.4][::order]) == 14.4
    assert mt.worst_value(upper, [0.5, 2.5][::order]) == 2.5
    assert mt.worst_value(lower, []) is None


# configuration

def test_rows_of_the_configuration_and_its_include():
    rows, corners = mt.load_config(CASES / "margins_config.toml")
    assert [row.name for row in rows] == ["bandwidth", "errors", "ber_height", "supply_loss", "skew"]
    assert corners == ["tt", "ss"]
    skew = rows[-1]
    assert (skew.low, skew.high, skew.corners) == (-2, 2, ("tt",))
    assert rows[2].stretch and not rows[0].stretch


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(mt.MarginsError):
        mt.load_config(path)
    path.write_text('[[spec]]\nname = "nameless_figure"\n')
    with pytest.raises(mt.MarginsError):
        mt.load_config(path)


# one run

def test_values_by_row_and_corner():
    values = mt.read_values(case("margins_values.csv"), "case")
    assert values["bandwidth"] == {"tt": [17.6, 14.4], "ss": [11.4]}
    assert values["skew"] == {"tt": [-1.5]}


@pytest.mark.parametrize("text", [
    "",
    "row,value\nbandwidth,17.6\n",
    case("margins_values.csv").replace("17.6", "fast"),
    case("margins_values.csv").replace("17.6", "nan"),
    case("margins_values.csv").replace(",schematic\n", "\n", 1),
])
def test_garbled_values_fail(text):
    with pytest.raises(mt.MarginsError):
        mt.read_values(text, "case")


def test_report_as_signoff_left_it():
    report = mt.read_report(case("margins_report.json"), "case")
    assert report["verdict"] == "OPEN"
    assert report["items"][("spec", "bandwidth")]["pending"] == "listed miss"
    assert report["stretch"] == {"ber_height": "missed on the schematic"}
    assert report["statuses"]["faults"] == "pass"


@pytest.mark.parametrize("text", ["", "{}", '{"verdict": "MAYBE", "checks": {}}',
                                  '{"verdict": "OPEN", "checks": {"spec": {"items": [{"status": "pass"}]}}}'])
def test_garbled_report_fails(text):
    with pytest.raises(mt.MarginsError):
        mt.read_report(text, "case")


def test_run_folder_needs_its_verdict_line(tmp_path):
    folder = run_folder(tmp_path, "1x", log="signoff 1.6c: arkpeak\n")
    with pytest.raises(mt.MarginsError):
        mt.read_run(folder)


def test_run_folder_verdict_must_agree(tmp_path):
    folder = run_folder(tmp_path, "1x", log="SIGNOFF PASS arkpeak: 3 passed\n")
    with pytest.raises(mt.MarginsError):
        mt.read_run(folder)


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_run_folder_missing_file_fails(tmp_path, missing):
    folder = run_folder(tmp_path, "1x")
    (folder / missing).unlink()
    with pytest.raises(mt.MarginsError):
        mt.read_run(folder)


def test_commit_file():
    sha = "f10b2d2596fcc85b49a4e76be991f58041493942"
    assert mt.read_commit(f"{sha}\n M Makefile\n", "case") == (sha, 1)
    assert mt.read_commit(f"{sha}\n", "case") == (sha, 0)
    with pytest.raises(mt.MarginsError):
        mt.read_commit("", "case")


# status words and the table

def test_item_words_as_they_came():
    report = mt.read_report(case("margins_report.json"), "case")
    rows, _ = mt.load_config(CASES / "margins_config.toml")
    words = {row.name: mt.item_word(report, row) for row in rows}
    assert words == {"bandwidth": "fail, on the pending list", "errors": "fail, on the pending list",
                     "ber_height": "stretch, missed on the schematic",
                     "supply_loss": "error, on the pending list", "skew": "pass"}


def test_table_rows_at_each_corner(tmp_path):
    first = mt.read_run(run_folder(tmp_path, "1x"))
    values = case("margins_values.csv").replace("bandwidth,ss,11.4", "bandwidth,ss,10.8")
    second = mt.read_run(run_folder(tmp_path, "2x", values=values))
    rows, corners = mt.load_config(CASES / "margins_config.toml")
    table = {(line[0], line[2]): line for line in mt.margin_rows(rows, corners, [first, second])}
    assert table[("``bandwidth``", "tt")][5:9] == ["14.4", "+20.0 %", "14.4", "+20.0 %"]
    assert table[("``bandwidth``", "ss")][5:9] == ["11.4", "-5.0 %", "10.8", "-10.0 %"]
    assert table[("``errors``", "ss")][5:7] == ["2", "limit 0"]
    assert table[("``skew``", "tt")][6] == "+25.0 %"
    assert table[("``ber_height``", "ss")][1] == "model"
    assert table[("``bandwidth``", "ss")][1] == "schematic"
    assert table[("``supply_loss``", "-")][-2:] == ["error, on the pending list"] * 2


def test_other_checks_listed(tmp_path):
    first = mt.read_run(run_folder(tmp_path, "1x"))
    lines = mt.other_items([first])
    assert ["``faults``", "``post_polarity_swapped``", "pass"] in lines
    assert all(line[0] != "``spec``" for line in lines)


def test_main_writes_the_document(tmp_path):
    run_folder(tmp_path, "1x")
    run_folder(tmp_path, "2x")
    (tmp_path / "commit.txt").write_text("f10b2d2596fcc85b49a4e76be991f58041493942\n")
    output = tmp_path / "margins.rst"
    code = mt.main([str(tmp_path / "1x"), str(tmp_path / "2x"), "--config", "tests/cases/margins_config.toml",
                    "--output", str(output)])
    assert code == 0
    text = output.read_text()
    assert "SIGNOFF OPEN arkpeak" in text and "f10b2d2" in text


def test_main_fails_without_the_commit_file(tmp_path):
    run_folder(tmp_path, "1x")
    run_folder(tmp_path, "2x")
    assert mt.main([str(tmp_path / "1x"), str(tmp_path / "2x"), "--config", "tests/cases/margins_config.toml",
                    "--output", str(tmp_path / "margins.rst")]) == 2


# summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_lists_misses_and_tightest_in_either_order(order):
    rows = [mt.Row("bandwidth", "predriver.bandwidth_ghz", low=12),
            mt.Row("peaking", "predriver.peaking_db", high=3),
            mt.Row("input", "dcc.input_low_pct", high=42),
            mt.Row("errors", "lane.errors", high=0)][::order]
    first = {"values": {"bandwidth": {"tt": [13.8], "ss": [11.4]}, "peaking": {"tt": [0.5]},
                        "input": {"tt": [42.0]}, "errors": {"tt": [0]}}}
    second = {"values": {"bandwidth": {"tt": [13.7], "ss": [12.6]}, "peaking": {"tt": [2.4]},
                         "input": {"tt": [42.0]}, "errors": {"tt": [0]}}}
    text = mt.summary(rows, ["tt", "ss"], [first, second], ["1x", "2x"], tightest=2)
    missed, tightest = text.split("smallest margins")
    assert "``bandwidth`` at ss: 1x -5.0 %, 2x +5.0 %" in missed
    assert "peaking" not in missed and "input" not in text and "errors" not in text
    lines = [line for line in tightest.splitlines() if line.startswith("* ")]
    assert lines == ["* ``bandwidth`` at tt: 1x +15.0 %, 2x +14.2 %",
                     "* ``peaking`` at tt: 1x +83.3 %, 2x +20.0 %"][::1]
