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
