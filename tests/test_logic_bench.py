import copy

import pytest

from benches import logic
from benches.logic_check import CheckError


class Plant:
    """Detector duty 30 % + 0.5 % a code; trip points give trip codes low and high."""

    def __init__(self, low, high):
        self.low, self.high = low, high

    def duty_det_pct(self, code):
        return 30.0 + 0.5 * code

    duty_mux_pct = duty_det_pct

    def trip_codes(self):
        return (self.low, self.high)


def dcc_raw(state, code, ports=None):
    return {"state": state, "dcc_done": state == "READY", "dcc_fail": state == "FAULT_DCC",
            "dcc_code": code, "decisions": [[32, 0, 0]] * 5,
            "taps_ports": ports or {"pre": 0, "main": 0, "post": 0}}


def test_dcc_judge_ready_within_one_lsb():
    judge = logic.dcc_judge(Plant(38.5, 41.5), 0.5)
    assert "code 40" in judge(dcc_raw("READY", 40), {})
    assert "code 41" in judge(dcc_raw("READY", 41), {})
    assert "code 39" in judge(dcc_raw("READY", 39), {})
    for code in (38, 42):
        with pytest.raises(CheckError, match="more than one LSB"):
            judge(dcc_raw("READY", code), {})
    with pytest.raises(CheckError, match="expected READY"):
        judge(dcc_raw("FAULT_DCC", 32), {})


def test_dcc_judge_expects_fault_beyond_range():
    for trips in ((-2.0, 30.0), (30.0, 64.5)):
        judge = logic.dcc_judge(Plant(*trips), 0.5)
        assert "FAULT_DCC" in judge(dcc_raw("FAULT_DCC", 32), {})
        with pytest.raises(CheckError, match="expected FAULT_DCC"):
            judge(dcc_raw("READY", 40), {})
        with pytest.raises(CheckError, match="driver"):
            judge(dcc_raw("FAULT_DCC", 32, {"pre": 0, "main": 45, "post": 18}), {})


def taps_raw():
    defaults = dict(logic.DEFAULT_TAPS)
    accepted = {"pre": 1, "main": 44, "post": 18}
    return {"state": "READY", "steps": [
        {"written": {"pre": 15, "main": 63, "post": 6}, "register": dict(defaults),
         "taps_invalid": True, "ports": dict(defaults)},
        {"written": {"pre": 1, "main": 45, "post": 18}, "register": dict(defaults),
         "taps_invalid": True, "ports": dict(defaults)},
        {"written": accepted, "register": dict(accepted), "taps_invalid": False,
         "ports": dict(accepted)}]}


def test_taps_write_judge():
    assert "refused" in logic.judge_taps_write(taps_raw(), {})
    taken = taps_raw()
    taken["steps"][0]["register"] = {"pre": 15, "main": 63, "post": 6}
    with pytest.raises(CheckError):
        logic.judge_taps_write(taken, {})
    flag = taps_raw()
    flag["steps"][2]["taps_invalid"] = True
    with pytest.raises(CheckError):
        logic.judge_taps_write(flag, {})
    with pytest.raises((KeyError, ValueError)):
        logic.judge_taps_write({"state": "READY", "steps": []}, {})


def test_reset_judge():
    assert "no unknown" in logic.judge_reset({"unknown_outputs": 0, "output_bits": 69,
                                              "state": "READY"}, {})
    with pytest.raises(CheckError, match="2 of 69"):
        logic.judge_reset({"unknown_outputs": 2, "output_bits": 69, "state": "READY"}, {})
    with pytest.raises(KeyError):
        logic.judge_reset({"state": "READY"}, {})


def trained(figures, kept):
    codes = [{"pre": 0, "main": 45, "post": 18 + k % 2} for k in range(len(figures))]
    codes = [dict(item, main=63 - item["pre"] - item["post"]) for item in codes]
    return {"state": "READY", "train_done": True, "codes_moved": False,
            "codes": codes[0],
            "train_trace": [{"index": k, "codes": codes[k], "fom": figures[k], "kept": kept[k],
                             "latency_cycles": 5 + k} for k in range(len(figures))]}


def test_partner_judge_compares_with_prompt_partner():
    prompt = trained([170, 168, 169], [True, False, False])
    judge = logic.partner_judge("prompt")
    assert "same 3 proposals" in judge(copy.deepcopy(prompt), {"prompt": prompt})
    # a partner one proposal late hands each figure to the next proposal
    late = copy.deepcopy(prompt)
    for entry, figure in zip(late["train_trace"], [0, 170, 168]):
        entry["fom"] = figure
    late["train_trace"][1]["kept"] = True
    with pytest.raises(CheckError, match="differ"):
        judge(late, {"prompt": prompt})
    wrong_rule = copy.deepcopy(prompt)
    wrong_rule["train_trace"][2]["kept"] = True
    with pytest.raises(CheckError, match="against the rule"):
        judge(wrong_rule, {"prompt": prompt})
