import re
from pathlib import Path

import pytest

from benches import crossed_table as ct

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner names

def test_crossed_name_gives_its_conditions():
    assert ct.conditions_of("ss_t0_v665_r85_c115") == ct.Conditions("ss", 0.0, 0.665, 0.85, 1.15)
    assert ct.conditions_of("ff_t105_v735_r115_c85") == ct.Conditions("ff", 105.0, 0.735, 1.15, 0.85)
    assert ct.conditions_of("ss") == ct.Conditions("ss", 105.0, 0.665, 1.15, 1.15)


@pytest.mark.parametrize("name", ["tf", "ss_t0_v665_r85", "ss-t0-v665-r85-c85", ""])
def test_unknown_corner_name_fails(name):
    with pytest.raises(ct.CrossedError):
        ct.conditions_of(name)


def test_thirty_two_distinct_crossings():
    names = ct.crossed_corners()
    assert len(set(names)) == 32
    assert {ct.conditions_of(name).process for name in names} == {"ss", "ff"}
    assert sum(ct.conditions_of(name).temp == 0 for name in names) == 16


# signoff's printed lines

def test_met_and_missed_rows_as_printed():
    rows, failure = ct.read_log(case("crossed_driver_op.log"), "driver_op", "ss_t0_v665_r85_c85", "case")
    assert failure == ""
    low, low_66 = rows
    assert (low.name, low.status, low.value, low.unit, low.low, low.high) == \
        ("driver_output_low", "met on the schematic", pytest.approx(0.3589711), "V", 0.32, None)
    assert low_66.status == "missed on the schematic"
    assert low_66.value == pytest.approx(0.311312)


def test_failed_run_keeps_signoff_words():
    rows, failure = ct.read_log(case("crossed_failed.log"), "divider_reset", "ff_t105_v735_r115_c115", "case")
    assert failure.startswith("the command of bench divider_reset exited with 2")
    assert rows[0].status == "not measured" and rows[0].value is None
    assert "no clk2 edge" in rows[0].fault


def test_two_sided_limits_read():
    rows, _ = ct.read_log(case("crossed_two_sided.log"), "clk_tree", "tt", "case")
    skew = rows[1]
    assert (skew.low, skew.high, skew.value) == (-2.0, 2.0, -2.5)
    assert skew.margin(-2.5) == pytest.approx(-0.5)
    assert skew.margin(1.5) == pytest.approx(0.5)


@pytest.mark.parametrize("text", [
    "",
    case("crossed_driver_op.log").replace("Not a sign-off.", "Still running."),
    case("crossed_driver_op.log").replace("met on the schematic", "judged"),
    case("crossed_driver_op.log").replace("0.3589711 V (at least 0.32)", "V"),
    case("crossed_driver_op.log").replace("driver_op ss_t0_v665_r85_c85:", "driver_op ss:"),
])
def test_garbled_or_unfinished_log_fails(text):
    with pytest.raises(ct.CrossedError):
        ct.read_log(text, "driver_op", "ss_t0_v665_r85_c85", "case")


def test_configuration_error_is_a_failed_run():
    rows, failure = ct.read_log("SIGNOFF ERROR: there is no corner ss_t5\n", "driver_op", "ss_t5", "case")
    assert rows == [] and failure == "there is no corner ss_t5"


# header and figures

def test_header_conditions():
    assert ct.read_header(case("crossed_header.spice"), "case") == ct.Conditions("ss", 0.0, 0.665, 0.85, 0.85)


def test_header_repeated_alike_is_one_setting():
    text = case("crossed_header.spice") + ".param vdd=0.665\n.param res_scale=0.85\n"
    assert ct.read_header(text, "case").vdd == 0.665


@pytest.mark.parametrize("text", [
    case("crossed_header.spice").replace(".temp 0\n", ""),
    case("crossed_header.spice") + ".param vdd=0.735\n",
    case("crossed_header.spice").replace("7nm_SS.pm", "nokit.pm"),
    case("crossed_header.spice").replace("res_scale=0.85", "res_scale=low"),
])
def test_header_missing_or_contradicting_fails(text):
    with pytest.raises(ct.CrossedError):
        ct.read_header(text, "case")


def test_figures_from_the_run_log():
    figures = ct.read_figures(case("crossed_run.log"))
    assert figures["output_low_v"] == [pytest.approx(0.35897113736)]
    assert figures["tail_main_v"] == [pytest.approx(0.12225316638), 0.13]
    assert figures["f_low"] == [pytest.approx(4.411427e8)]
    assert "temp" not in figures and "tnom" not in figures


def test_cpu_line():
    assert ct.read_cpu("cpu_s = 70.25 1.5\n", "case") == pytest.approx(71.75)
    with pytest.raises(ct.CrossedError):
        ct.read_cpu("Command terminated by signal 9\n", "case")


# one run folder as make crossed leaves it

def write_run(root, bench, corner, log, header, figures, exit_code=0):
    base = root / bench
    run_dir = base / corner / "spec" / bench / corner
    run_dir.mkdir(parents=True)
    (base / f"{corner}.log").write_text(log)
    (base / f"{corner}.time").write_text("cpu_s = 2.5 0.5\n")
    (base / f"{corner}.exit").write_text(f"exit = {exit_code}\n")
    (run_dir / "run.sp").write_text(header)
    (run_dir / "run.log").write_text(figures)


def test_read_run_from_its_folder(tmp_path):
    write_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85", case("crossed_driver_op.log"),
              case("crossed_header.spice"), case("crossed_run.log"), exit_code=1)
    run = ct.read_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85")
    assert run.cpu_s == pytest.approx(3.0)
    assert run.failed and run.failure == ""
    assert run.figures["swing_mvppd"] == [pytest.approx(608.40978451)]


def test_read_run_refuses_a_header_of_another_corner(tmp_path):
    header = case("crossed_header.spice").replace(".temp 0", ".temp 105")
    write_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85", case("crossed_driver_op.log"), header,
              case("crossed_run.log"))
    with pytest.raises(ct.CrossedError):
        ct.read_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85")


@pytest.mark.parametrize("missing", ["log", "time", "exit"])
def test_read_run_needs_every_file(tmp_path, missing):
    write_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85", case("crossed_driver_op.log"),
              case("crossed_header.spice"), case("crossed_run.log"))
    (tmp_path / "driver_op" / f"ss_t0_v665_r85_c85.{missing}").unlink()
    with pytest.raises(ct.CrossedError):
        ct.read_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85")


def test_exit_code_without_a_miss_is_a_failure(tmp_path):
    log = case("crossed_driver_op.log").replace("missed on the schematic: 0.311312",
                                                "met on the schematic: 0.331312")
    write_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85", log, case("crossed_header.spice"),
              case("crossed_run.log"), exit_code=1)
    run = ct.read_run(tmp_path, "driver_op", "ss_t0_v665_r85_c85")
    assert run.failure == "signoff exited 1 with every row met"


# worst of a row and temperature pairs

def make_run(corner, value, low=None, high=None, figures=None):
    row = ct.RowResult("row", "met on the schematic", value, "V", low, high)
    return ct.Run("bench", corner, ct.conditions_of(corner), [row], figures or {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_either_order(order):
    runs = [make_run("ss_t0_v665_r85_c85", 0.12, low=0.1), make_run("ss_t105_v665_r85_c85", 0.17, low=0.1)]
    run, row = ct.worst(runs[::order], "row")
    assert run.corner == "ss_t0_v665_r85_c85" and row.value == 0.12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_either_order(order):
    runs = [make_run("ff_t0_v735_r85_c85", 11.0, high=15), make_run("ff_t105_v735_r85_c85", 14.0, high=15)]
    run, _ = ct.worst(runs[::order], "row")
    assert run.corner == "ff_t105_v735_r85_c85"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_sided_limits_either_order(order):
    runs = [make_run("ss_t0_v665_r85_c85", -1.9, low=-2, high=2),
            make_run("ss_t0_v735_r85_c85", 1.5, low=-2, high=2)]
    run, _ = ct.worst(runs[::order], "row")
    assert run.corner == "ss_t0_v665_r85_c85"


def test_worst_of_an_absent_row_is_none():
    assert ct.worst([make_run("ss_t0_v665_r85_c85", 0.12, low=0.1)], "other") is None


def test_temperature_pairs_match_conditions():
    runs = [make_run("ss_t0_v665_r115_c115", 0, figures={"delay_ps": [30.0]}),
            make_run("ss_t105_v665_r115_c115", 0, figures={"delay_ps": [25.0]}),
            make_run("ss_t105_v735_r115_c115", 0, figures={"delay_ps": [21.0]}),
            make_run("ff_t0_v665_r115_c115", 0, figures={"delay_ps": [11.0]}),
            make_run("ss", 0, figures={"delay_ps": [26.0]})]
    assert ct.temperature_pairs(runs, "delay_ps") == [((0.665, 1.15, 1.15), 30.0, 25.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_figure_either_order(order):
    runs = [make_run("ss_t0_v665_r85_c85", 0, figures={"tail_min_v": [0.09, 0.12]}),
            make_run("ss_t105_v665_r85_c85", 0, figures={"tail_min_v": [0.11]})]
    assert ct.lowest(runs[::order], "tail_min_v") == (0.09, "ss_t0_v665_r85_c85")
    assert ct.lowest(runs, "other") is None


def test_document_names_failures_and_missing_benches():
    runs = []
    for corner in ["ss"] + ct.crossed_corners():
        run = make_run(corner, 0.09 if corner == "ss_t0_v665_r85_c85" else 0.12, low=0.1,
                       figures={"tail_main_v": [0.12]})
        if corner == "ss_t0_v665_r85_c85":
            run.rows[0].status = "missed on the schematic"
        run.cpu_s, run.finished, run.commit = 1.0, "2026-01-01 00:00", ("f10b2d2" + "0" * 33, 2)
        runs.append(run)
    text = ct.document("build/crossed", {"driver_op": runs}, "benches/design.toml")
    words = " ".join(text.split())
    assert ("* ``driver_op``: row ``row`` missed on the schematic at 1 of 33 runs "
            "(``ss_t0_v665_r85_c85``), worst 0.09 V at ``ss_t0_v665_r85_c85`` (at least 0.1).") in words
    assert "``predriver`` is not in this file" in words
    assert "no crossed runs yet" in words and "``predriver_bare``" in words
    assert "f10b2d2 and 2 changed files" in words


def header_of(corner):
    c = ct.conditions_of(corner)
    return (f"* {corner}\n.include models/7nm_{c.process.upper()}.pm\n.temp {c.temp:g}\n"
            f".param vdd={c.vdd}\n.param res_scale={c.res_scale}\n.param cap_scale={c.cap_scale}\n")


def test_unfinished_bench_fails_unless_partial(tmp_path):
    corners = ["tt"] + ct.crossed_corners()
    for bench, count in (("decap_q", len(corners)), ("driver_op", 5)):
        (tmp_path / bench).mkdir()
        (tmp_path / bench / "commit.txt").write_text("f10b2d2596fcc85b49a4e76be991f58041493942\n")
        for corner in corners[:count]:
            log = (f"{bench} {corner}: q=1.5\n"
                   f"row decap_package_q, met on the schematic: 1.5 (at most 2) at {corner}\nNot a sign-off.\n")
            write_run(tmp_path, bench, corner, log, header_of(corner), "q = 1.5\n")
    with pytest.raises(ct.CrossedError):
        ct.read_all(tmp_path, ["decap_q", "driver_op"], ["tt"])
    runs, incomplete = ct.read_all(tmp_path, ["decap_q", "driver_op"], ["tt"], partial=True)
    assert len(runs["decap_q"]) == 33 and len(runs["driver_op"]) == 5
    assert incomplete == {"driver_op": (5, 33)}
    text = ct.document(tmp_path, runs, "benches/design.toml", incomplete)
    assert "Only 5 of the 33 runs of ``driver_op`` had ended" in " ".join(text.split())


@pytest.mark.parametrize("order", [1, -1])
def test_failure_line_names_the_worst_miss_either_order(order):
    runs = [make_run("ss_t0_v665_r85_c85", 0.07, low=0.1), make_run("ss_t105_v665_r85_c85", 0.09, low=0.1),
            make_run("ss_t105_v665_r115_c115", 0.15, low=0.1)]
    for run in runs[:2]:
        run.rows[0].status = "missed on the schematic"
    lines = ct.failure_lines({"predriver": runs[::order]}, pending={"row"})
    assert len(lines) == 1
    assert "at 2 of 3 runs" in lines[0] and "worst 0.07 V at ``ss_t0_v665_r85_c85``" in lines[0]
    assert lines[0].endswith("a row on the pending list.")


def test_failed_run_line_drops_its_folders():
    run = make_run("ss_t0_v735_r85_c85", 0.12, low=0.1)
    run.failure = ("the command of bench cmos_path exited with 2: timestep too small; "
                   "see /a/b.log; see /a/c.log")
    lines = ct.failure_lines({"cmos_path": [run]})
    assert lines == ["* ``cmos_path`` at ``ss_t0_v735_r85_c85``: the run failed "
                     "(the command of bench cmos_path exited with 2: timestep too small)."]


def test_pending_rows_read():
    text = ("arkpeak:spec:predriver_edge_ac_high    listed miss: the edge\n"
            "flow                                  not built yet\n"
            "arkpeak:spec:flow_period              the logic and its flow are not built yet\n")
    assert ct.read_pending(text) == {"predriver_edge_ac_high", "flow_period"}


def test_makefile_sweeps_every_bench_of_the_table():
    makefile = (Path(__file__).resolve().parents[1] / "Makefile").read_text()
    line = re.search(r"^CROSSED_BENCHES := (.*)$", makefile, re.MULTILINE)
    assert line is not None
    assert sorted(line.group(1).split()) == sorted(ct.BENCHES)
