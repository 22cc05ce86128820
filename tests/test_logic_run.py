import copy
import shutil

import pytest

from benches import logic_run

RAW = {
    "state": "READY", "fault": None, "dcc_code": 41, "dcc_done": True, "dcc_fail": False,
    "codes": {"pre": 1, "main": 46, "post": 16}, "train_done": True, "train_fail": False,
    "train_trace": [{"index": 0, "codes": {"pre": 0, "main": 45, "post": 18}, "fom": 170,
                     "kept": True},
                    {"index": 1, "codes": {"pre": 0, "main": 44, "post": 19}, "fom": 168,
                     "kept": False}],
    "d8_words": [127, 32], "finished": True, "taps_ports": {"pre": 1, "main": 46, "post": 16},
    "dcc_register": 41, "decisions": [[32, 0, 0], [33, 0, 1]], "best_fom": 172,
    "codes_moved": False, "bias_en": 1, "div_rst": 0, "cycles": 700, "id": 0,
}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="Icarus is not installed")


def test_result_fields():
    result = logic_run.result_of(RAW)
    assert result.state == "READY" and result.dcc_code == 41
    assert result.codes == {"pre": 1, "main": 46, "post": 16}
    assert result.train_trace[1] == (1, {"pre": 0, "main": 44, "post": 19}, 168, False)
    assert result.d8_words == [127, 32]
    assert result.decisions == [(32, 0, 0), (33, 0, 1)]


@pytest.mark.parametrize("key", ["state", "dcc_code", "train_trace", "d8_words", "codes"])
def test_result_missing_key_raises(key):
    raw = copy.deepcopy(RAW)
    del raw[key]
    with pytest.raises(logic_run.LogicRunError):
        logic_run.result_of(raw)


def test_result_garbled_values_raise():
    raw = copy.deepcopy(RAW)
    raw["dcc_code"] = "forty-one"
    with pytest.raises(logic_run.LogicRunError):
        logic_run.result_of(raw)
    raw = copy.deepcopy(RAW)
    raw["train_trace"] = [{"index": 0}]
    with pytest.raises(logic_run.LogicRunError):
        logic_run.result_of(raw)
    with pytest.raises(logic_run.LogicRunError, match="job 3"):
        logic_run.result_of({"id": 3, "error": "RuntimeError: x"})


def test_xml_verdicts(tmp_path):
    xml = tmp_path / "results.xml"
    log = tmp_path / "sim.log"
    with pytest.raises(logic_run.LogicRunError, match="no results.xml"):
        logic_run._check_xml(xml, log)
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(logic_run.LogicRunError, match="does not parse"):
        logic_run._check_xml(xml, log)
    xml.write_text("<testsuites><testsuite></testsuite></testsuites>")
    with pytest.raises(logic_run.LogicRunError, match="no test"):
        logic_run._check_xml(xml, log)
    xml.write_text('<testsuites><testsuite><testcase name="run_jobs"><failure/></testcase>'
                   "</testsuite></testsuites>")
    with pytest.raises(logic_run.LogicRunError, match="failed"):
        logic_run._check_xml(xml, log)
    xml.write_text('<testsuites><testsuite><testcase name="run_jobs"/></testsuite></testsuites>')
    logic_run._check_xml(xml, log)


def test_job_arguments():
    job = logic_run.bring_up_job(5, train=False, partner_latency_cycles=(3, 9), settle=12)
    assert job["id"] == 5 and job["latency"] == [3, 9] and job["settle"] == 12
    with pytest.raises(logic_run.LogicRunError):
        logic_run.bring_up_job(0, partner_latency_cycles=(9, 3))
    with pytest.raises(logic_run.LogicRunError):
        logic_run.run_jobs([], "unused")


class Plant:
    """Duty 40 % + 0.5 % a code at the detector, comparator trips at 49.3 and 50.9 %."""

    def __init__(self, bad=False):
        self.bad = bad

    def decision(self, code, chop):
        if self.bad:
            return 2
        duty = 40.0 + 0.5 * code
        return int(duty > (49.3, 50.9)[chop]) ^ chop


@needs_icarus
def test_clock_held_low_faults(tmp_path):
    result = logic_run.bring_up(Plant(), None, tmp_path, train=False, words=0, clk2g="low")
    assert result.state == "FAULT_CLOCK" and result.fault == "CLOCK"
    assert result.taps_ports == {"pre": 0, "main": 0, "post": 0}
    assert result.decisions == []


@needs_icarus
def test_dcc_loop_and_bad_plant(tmp_path):
    # trip codes 18.6 and 21.8, searched as 18.5 and 21.5; their mean, 20, gives 50 %
    result = logic_run.dcc_loop(Plant(), tmp_path / "good")
    assert result.state == "READY" and result.dcc_done
    assert result.dcc_code == 20 and result.dcc_register == 20
    with pytest.raises(logic_run.LogicRunError, match="not 0 or 1"):
        logic_run.dcc_loop(Plant(bad=True), tmp_path / "bad")


class TripPlant:
    """Duty 40 % + 0.5 % a code, with the comparator's trip point given for each chop phase."""

    def __init__(self, low, high):
        self.trips = (low, high)

    def decision(self, code, chop):
        duty = 40.0 + 0.5 * code
        return int(duty > self.trips[chop]) ^ chop


@needs_icarus
def test_dcc_loop_bends_distant_trip_codes(tmp_path):
    # Trip codes 30 and 62 load 46 without the bend term and 47 with it. Trip codes 1 and 33,
    # mirrored about code 32, load 17 without it and 16 with it.
    plants = {0: TripPlant(55.2, 71.2), 1: TripPlant(40.7, 56.7)}
    jobs = [logic_run.bring_up_job(index, train=False, words=0) for index in plants]
    raws = logic_run.run_jobs(jobs, tmp_path, {index: {"plant": plant}
                                               for index, plant in plants.items()})
    results = [logic_run.result_of(raw) for raw in raws]
    assert [result.state for result in results] == ["READY", "READY"]
    assert [result.dcc_code for result in results] == [47, 16]
    assert [result.dcc_register for result in results] == [47, 16]
