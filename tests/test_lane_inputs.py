import pytest

from benches import lane, spice


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_all_blocks_present(tmp_path):
    text = "".join(f".subckt {block} a b\n.ends {block}\n" for block in lane.LEAF_BLOCKS)
    lane.check_netlist(write(tmp_path, text), lane.LEAF_BLOCKS)


def test_missing_block_named(tmp_path):
    blocks = [block for block in lane.LEAF_BLOCKS if block != "fai"]
    text = "".join(f".subckt {block} a b\n.ends {block}\n" for block in blocks)
    with pytest.raises(lane.LaneError, match="fai"):
        lane.check_netlist(write(tmp_path, text), lane.LEAF_BLOCKS)


def test_missing_netlist(tmp_path):
    with pytest.raises(lane.LaneError, match="missing"):
        lane.check_netlist(tmp_path / "absent.spice", lane.LEAF_BLOCKS)


@pytest.mark.parametrize("text", [
    ".subckt driver a b\n.subckt bias c d\n.ends\n",
    ".ends driver\n",
    ".subckt driver a b\n",
    ".subckt\n.ends\n",
])
def test_garbled_netlist(tmp_path, text):
    with pytest.raises(lane.LaneError):
        lane.check_netlist(write(tmp_path, text), ["driver"])


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "Error: no such vector v(rxp)",
])
def test_abort_lines_are_fatal(line):
    assert spice.FATAL_LOG.search(line)


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "Note: Starting dynamic gmin stepping",
    "No. of Data Rows : 8443",
])
def test_normal_lines_pass(line):
    assert not spice.FATAL_LOG.search(line)


def test_code_bits_lsb_first():
    assert lane.code_bits(32, 6, "vdd_clk") == ["0", "0", "0", "0", "0", "vdd_clk"]
    assert lane.code_bits(18, 5, "vdd_tx") == ["0", "vdd_tx", "0", "0", "vdd_tx"]
    with pytest.raises(lane.LaneError):
        lane.code_bits(16, 4, "vdd_tx")


def test_tap_sum_over_63_refused(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 2, "main": 45, "post": 18, "dcc": 32}
    with pytest.raises(lane.LaneError, match="63"):
        lane.write_deck(corner, [0, 1] * 136, codes, False, tmp_path / "lane.cir")
    codes["pre"] = 0
    lane.write_deck(corner, [0, 1] * 136, codes, False, tmp_path / "lane.cir")
    assert "arkpeak_tx" in (tmp_path / "lane.cir").read_text()


def test_transient_counts(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Total iterations = 15227\nTransient iterations = 14245\n"
                   "Transient timepoints = 4406\nAccepted timepoints = 4405\n")
    assert spice.transient_counts(log) == (14245, 4406)


@pytest.mark.parametrize("text", ["", "Transient iterations = 12\n", "Transient timepoints = x\n"])
def test_transient_counts_missing_fail(tmp_path, text):
    log = tmp_path / "lane.log"
    log.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.transient_counts(log)
    with pytest.raises(spice.SpiceError):
        spice.transient_counts(tmp_path / "absent.log")


def fake_runs(monkeypatch, outcomes):
    """spice.run replaced by a list of outcomes: a CPU figure, or an error to raise."""
    calls = []

    def run(folder, deck):
        calls.append(deck.read_text())
        (folder / (deck.stem + ".log")).write_text(f"run {len(calls)}\n")
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_run_deck_retries_failed_op_on_sparse(tmp_path, monkeypatch):
    deck = tmp_path / "lane.cir"
    deck.write_text("* lane\n" + lane.SOLVER + "\n.tran 1p 1n\n.end\n")
    calls = fake_runs(monkeypatch, [
        spice.SpiceError("ngspice reported: Error: Transient op failed, timestep too small", 3.0),
        5.0])
    assert lane.run_deck(tmp_path, deck) == pytest.approx(8.0)
    assert len(calls) == 2
    assert lane.SOLVER in calls[0] and lane.SOLVER not in calls[1]
    assert (tmp_path / "lane_klu_failed.log").read_text() == "run 1\n"
    assert (tmp_path / "lane.log").read_text() == "run 2\n"


def test_run_deck_keeps_klu_when_it_converges(tmp_path, monkeypatch):
    deck = tmp_path / "lane.cir"
    deck.write_text("* lane\n" + lane.SOLVER + "\n.end\n")
    calls = fake_runs(monkeypatch, [4.0])
    assert lane.run_deck(tmp_path, deck) == pytest.approx(4.0)
    assert len(calls) == 1 and lane.SOLVER in deck.read_text()


def test_run_deck_other_failure_not_retried(tmp_path, monkeypatch):
    deck = tmp_path / "lane.cir"
    deck.write_text("* lane\n" + lane.SOLVER + "\n.end\n")
    calls = fake_runs(monkeypatch, [spice.SpiceError("ngspice reported: unknown subckt", 1.0)])
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        lane.run_deck(tmp_path, deck)
    assert len(calls) == 1


def test_run_deck_failed_op_without_solver_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "lane.cir"
    deck.write_text("* lane\n.end\n")
    fake_runs(monkeypatch, [spice.SpiceError("Error: Transient op failed", 1.0)])
    with pytest.raises(lane.LaneError, match="solver line"):
        lane.run_deck(tmp_path, deck)

