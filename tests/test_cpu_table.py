import pytest

from benches import cpu_table


def test_command_cpu_adds_the_chain():
    text = "errors = 0\ncpu_s = 432.0\nchain_cpu_s = 444.5\ncpu_s_per_bit = 1.6\n"
    assert cpu_table.command_cpu(text, "lane") == pytest.approx(876.5)


def test_command_cpu_alone():
    assert cpu_table.command_cpu("failures = 1\ncpu_s = 82.6\n", "logic") == pytest.approx(82.6)


@pytest.mark.parametrize("text", ["", "errors = 0\n", "cpu_s_per_bit = 1.6\n", "cpu_s = -3\n"])
def test_command_cpu_refuses_missing_or_garbled(text):
    with pytest.raises(cpu_table.CpuError):
        cpu_table.command_cpu(text, "bench")


def test_run_table_reads_commands_and_marks_decks(tmp_path):
    (tmp_path / "spec" / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "lane" / "tt" / "command.log").write_text("cpu_s = 10\nchain_cpu_s = 5\n")
    (tmp_path / "spec" / "predriver" / "ss").mkdir(parents=True)
    (tmp_path / "spec" / "predriver" / "ss" / "run.log").write_text("ngspice log\n")
    table = cpu_table.run_table(tmp_path)
    assert table == {"lane": {"tt": 15.0}, "predriver": {"ss": None}}


def test_run_table_refuses_an_empty_or_odd_run(tmp_path):
    with pytest.raises(cpu_table.CpuError):
        cpu_table.run_table(tmp_path)
    (tmp_path / "spec" / "lane" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_table.CpuError):
        cpu_table.run_table(tmp_path)


def test_rst_lists_every_corner():
    text = cpu_table.rst({"lane": {"tt": ("command", 876.5), "ss": ("command", 830.0)},
                          "clk_tree": {"ff": ("deck", 115.0)}}, "a run")
    assert "``lane``" in text and "``clk_tree``" in text
    assert "     - 876" in text and "     - 830" in text and "     - 115" in text
    assert text.count("     - -") == 3
    assert "30 CPU minutes" in text


def test_run_table_times_named_benches_again(tmp_path):
    (tmp_path / "spec" / "deemphasis" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "deemphasis" / "tt" / "command.log").write_text("max_db = 10.2\n")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.run_table(tmp_path)
    assert cpu_table.run_table(tmp_path, {"deemphasis"}) == {"deemphasis": {"tt": None}}


def test_sim_ok_needs_the_figures_line():
    good = "predriver ss: bandwidth_ghz=18.5, peaking_db=0\nrow x, missed\nNot a sign-off. ...\n"
    assert cpu_table.sim_ok(good, "predriver", "ss")
    assert not cpu_table.sim_ok(good, "predriver", "tt")
    assert not cpu_table.sim_ok("predriver ss: bandwidth_ghz=18.5\n", "predriver", "ss")
    assert not cpu_table.sim_ok("SIGNOFF ERROR: no such bench\n", "predriver", "ss")


def test_check_seconds_from_the_report(tmp_path):
    (tmp_path / "report.json").write_text(
        '{"checks": {"spec": {"seconds": 1189.2}, "faults": {"seconds": 165.2}}}')
    assert cpu_table.check_seconds(tmp_path) == {"spec": 1189.2, "faults": 165.2}


@pytest.mark.parametrize("text", [None, "{", '{"checks": {"spec": {"seconds": 1}}}'])
def test_check_seconds_refuses_a_missing_or_garbled_report(tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(cpu_table.CpuError):
        cpu_table.check_seconds(tmp_path)
