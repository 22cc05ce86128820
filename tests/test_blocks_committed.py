import json

import numpy as np
import pytest

from benches import model_blocks
from benches.model_blocks import BlocksError
from tests import model_synthetic as synthetic

SS_SETTING = {"process": "ss", "temp": 105.0, "vdd": 0.665, "res_scale": 1.15,
              "cap_scale": 1.15, "wire": "1x"}
DIGEST = "5" * 64


def write_header(folder, lines):
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


SIGNOFF_HEADER = [
    "* ss",
    ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm",
    ".option seed=1 ",
    ".temp 105",
    ".param vdd=0.665",
    ".param res_scale=1.15",
    ".param cap_scale=1.15",
    '.include "/work/clone/circuits/wire/1x.sp"',
]


def data_at(setting, check=None):
    shapes = synthetic.tap_shapes([2.0, 10.0, 4.0, 1.0])
    data = synthetic.blocks_dict(shapes, check=check)
    data["format"] = model_blocks.FORMAT
    data["setting"] = dict({"circuits": DIGEST}, **setting)
    return data


# Setting from the header

def test_setting_of_a_signoff_header(tmp_path):
    assert model_blocks.corner_setting(write_header(tmp_path, SIGNOFF_HEADER)) == SS_SETTING


def test_setting_of_a_header_with_one_param_line(tmp_path):
    header = write_header(tmp_path, [
        ".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm",
        ".temp 0",
        ".param vdd=0.735 res_scale=0.85 cap_scale=0.85",
        ".include /work/main/circuits/wire/2x.sp",
    ])
    assert model_blocks.corner_setting(header) == {
        "process": "ff", "temp": 0.0, "vdd": 0.735, "res_scale": 0.85, "cap_scale": 0.85,
        "wire": "2x"}


@pytest.mark.parametrize("drop", [".temp 105", ".param cap_scale=1.15",
                                  '.include "/work/clone/circuits/wire/1x.sp"',
                                  ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm"])
def test_setting_refuses_a_header_that_lacks_a_part(tmp_path, drop):
    with pytest.raises(BlocksError):
        model_blocks.corner_setting(write_header(tmp_path, [line for line in SIGNOFF_HEADER
                                                            if line != drop]))


@pytest.mark.parametrize("extra", [".temp 25", ".include /x/circuits/wire/2x.sp",
                                   ".param vdd=0.7v5"])
def test_setting_refuses_two_values_or_garble(tmp_path, extra):
    lines = SIGNOFF_HEADER + [extra]
    if extra.startswith(".param"):
        lines = [line for line in SIGNOFF_HEADER if not line.startswith(".param vdd")] + [extra]
    with pytest.raises(BlocksError):
        model_blocks.corner_setting(write_header(tmp_path, lines))


def test_setting_of_a_missing_header(tmp_path):
    with pytest.raises(BlocksError):
        model_blocks.corner_setting(tmp_path / "absent.spice")


# Committed data of a setting

CELLS = """* The cells of bench lane
* inverter
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2   $ two fins
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
.subckt buf a y
+ vdd vss
xa a m vdd vss inv
xb m y vdd vss inv
.ends buf
"""

# the same cells as signoff hands them over: no comments, one line a card, other order
CELLS_HANDED_OVER = """.SUBCKT buf a y vdd vss
xa a m vdd vss inv
xb  m y vdd vss inv
.ends buf

.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
"""


def corner_in(tmp_path, lines=SIGNOFF_HEADER, cells=CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return {"name": "ss", "SIGNOFF_HEADER": str(write_header(tmp_path, lines)),
            "SIGNOFF_NETLIST": str(netlist)}


def test_netlist_lines_fold_comments_continuations_case_and_order():
    assert model_blocks.netlist_lines(CELLS) == model_blocks.netlist_lines(CELLS_HANDED_OVER)
    assert model_blocks.netlist_lines(CELLS)[:3] == [".subckt buf a y vdd vss",
                                                      "xa a m vdd vss inv", "xb m y vdd vss inv"]


@pytest.mark.parametrize("text", [".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=2\n",
                                  "+ vdd vss\n.subckt inv a y\n.ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(BlocksError):
        model_blocks.netlist_lines(text)


def test_circuits_digest_sees_a_device_change(tmp_path):
    first, second, third = (tmp_path / name for name in ("a.sp", "b.sp", "c.sp"))
    first.write_text(CELLS)
    second.write_text(CELLS_HANDED_OVER)
    third.write_text(CELLS.replace("nfin=2   $ two fins", "nfin=3"))
    digests = [model_blocks.circuits_digest(path, "1x") for path in (first, second, third)]
    assert digests[0] == digests[1] != digests[2]
    assert digests[0] != model_blocks.circuits_digest(first, "2x")
    with pytest.raises(BlocksError):
        model_blocks.circuits_digest(tmp_path / "absent.sp", "1x")


def setting_of(tmp_path, cells=CELLS):
    return model_blocks.run_setting(corner_in(tmp_path, cells=cells))


def test_committed_data_of_the_same_setting(tmp_path):
    setting = setting_of(tmp_path)
    assert {key: setting[key] for key in SS_SETTING} == SS_SETTING
    (tmp_path / "blocks_ss.json").write_text(json.dumps(data_at(setting, synthetic.CHECK_CODES)))
    data = model_blocks.committed_data(corner_in(tmp_path, cells=CELLS_HANDED_OVER), tmp_path)
    assert data["setting"] == setting


def test_committed_data_made_before_the_check_runs_are_not_taken(tmp_path):
    (tmp_path / "blocks_ss.json").write_text(json.dumps(data_at(setting_of(tmp_path))))
    assert model_blocks.committed_data(corner_in(tmp_path), tmp_path) is None


@pytest.mark.parametrize("key, value", [("wire", "2x"), ("temp", 0.0), ("vdd", 0.7),
                                        ("process", "tt"), ("res_scale", 0.85),
                                        ("circuits", "0" * 64)])
def test_committed_data_of_another_setting_are_not_taken(tmp_path, key, value):
    setting = dict(setting_of(tmp_path), **{key: value})
    (tmp_path / "blocks_ss.json").write_text(json.dumps(data_at(setting)))
    assert model_blocks.committed_data(corner_in(tmp_path), tmp_path) is None


def test_committed_data_of_other_circuits_are_not_taken(tmp_path):
    (tmp_path / "blocks_ss.json").write_text(json.dumps(data_at(setting_of(tmp_path))))
    changed = CELLS.replace("nfin=2   $ two fins", "nfin=4")
    assert model_blocks.committed_data(corner_in(tmp_path, cells=changed), tmp_path) is None


def test_no_committed_file_is_no_data(tmp_path):
    assert model_blocks.committed_data(corner_in(tmp_path), tmp_path) is None


def test_garbled_committed_data_fail(tmp_path):
    path = tmp_path / "blocks_ss.json"
    path.write_text('{"format": "arkpeak-blocks-1", "pulse_runs": [')
    with pytest.raises(BlocksError):
        model_blocks.committed_data(corner_in(tmp_path), tmp_path)
    data = data_at(SS_SETTING)
    del data["setting"]
    path.write_text(json.dumps(data))
    with pytest.raises(BlocksError, match="no setting"):
        model_blocks.committed_data(corner_in(tmp_path), tmp_path)
    data = data_at(SS_SETTING)
    data["setting"]["temp"] = "hot"
    path.write_text(json.dumps(data))
    with pytest.raises(BlocksError):
        model_blocks.committed_data(corner_in(tmp_path), tmp_path)


# Change between committed and fresh data

def test_equal_data_have_no_change():
    data = data_at(SS_SETTING)
    assert model_blocks.data_change(data, synthetic.altered(data, lambda d: None)) == {
        "pulse_change_pct": 0.0, "duty_change_pct": 0.0}


def test_pulse_change_is_a_share_of_the_trace_peak():
    data = data_at(SS_SETTING)
    peak = np.max(np.abs(data["pulse_runs"][1]["far_mv"]))

    def nudge(copy):
        copy["pulse_runs"][1]["far_mv"][40] += 0.02 * peak

    change = model_blocks.data_change(data, synthetic.altered(data, nudge))
    assert change["pulse_change_pct"] == pytest.approx(2.0, rel=0.02)
    assert change["duty_change_pct"] == 0.0


def test_the_largest_change_is_taken_in_either_order():
    data = data_at(SS_SETTING)

    def nudge(first, second):
        def change(copy):
            copy["pulse_runs"][0]["pad_mv"][30] += first
            copy["pulse_runs"][2]["pad_mv"][30] += second
        return change

    peaks = [np.max(np.abs(run["pad_mv"])) for run in data["pulse_runs"]]
    one = model_blocks.data_change(data, synthetic.altered(data, nudge(0.01, 0.3)))
    other = model_blocks.data_change(data, synthetic.altered(data, nudge(0.3, 0.01)))
    assert one["pulse_change_pct"] == pytest.approx(0.3 / peaks[2] * 100, rel=0.05)
    assert other["pulse_change_pct"] == pytest.approx(0.3 / peaks[0] * 100, rel=0.05)


@pytest.mark.parametrize("where", ["trip", "mux", "input"])
def test_duty_change_in_points_of_duty(where):
    data = data_at(SS_SETTING)

    def nudge(copy):
        if where == "trip":
            copy["detector"]["trip_pct"][1] -= 0.04
        elif where == "mux":
            copy["adjuster"]["duty_mux_pct"][3] += 0.04
        else:
            copy["adjuster"]["inputs"][1]["duty_det_pct"] += 0.04

    change = model_blocks.data_change(data, synthetic.altered(data, nudge))
    assert change["duty_change_pct"] == pytest.approx(0.04)
    assert change["pulse_change_pct"] == 0.0


@pytest.mark.parametrize("change", [
    lambda d: d["setting"].update(wire="2x"),
    lambda d: d["pulse_runs"][0]["bits"].reverse(),
    lambda d: d["pulse_runs"][1].update(dt_s=d["pulse_runs"][1]["dt_s"] * 2),
    lambda d: d["pulse_runs"][2]["far_mv"].pop(),
    lambda d: d["adjuster"]["inputs"][0].update(code=31),
    lambda d: d["pulse_runs"][0]["pad_mv"].__setitem__(5, float("nan")),
])
def test_data_that_cannot_be_compared_fail(change):
    data = data_at(SS_SETTING)
    with pytest.raises(BlocksError):
        model_blocks.data_change(data, synthetic.altered(data, change))


# Codes trained on the two data

class _Training:
    def __init__(self, pre, main, post, dcc):
        self.codes = {"pre": pre, "main": main, "post": post}
        self.result = type("Result", (), {"dcc_code": dcc})()


def test_code_change_counts_every_code_either_way():
    from benches import model_bench

    first, second = _Training(0, 44, 19, 32), _Training(2, 42, 19, 35)
    assert model_bench.code_change(first, second) == 7
    assert model_bench.code_change(second, first) == 7
    assert model_bench.code_change(first, _Training(0, 44, 19, 32)) == 0
    assert model_bench.code_change(first, _Training(0, 44, 18, 32)) == 1


LAW = {"pre": [[1, -10.0], [15, -8.0]], "main": [[1, 10.0], [32, 9.0], [63, 8.0]],
       "post": [[1, -10.0], [31, -8.0]]}


@pytest.mark.parametrize("tap, index, step, expected", [
    ("main", 1, 0.18, 0.18 / 10.0 * 100),
    ("pre", 1, 0.4, 0.4 / 10.0 * 100),
])
def test_dc_change_as_a_share_of_the_tap_level(tap, index, step, expected):
    data = dict(data_at(SS_SETTING), dc_levels_mv=LAW)

    def nudge(copy):
        copy["dc_levels_mv"][tap][index][1] += step

    change = model_blocks.data_change(data, synthetic.altered(data, nudge))
    assert change["dc_change_pct"] == pytest.approx(expected, rel=0.05)
    assert change["pulse_change_pct"] == 0.0


def test_dc_change_only_where_both_hold_a_law():
    data = data_at(SS_SETTING)
    assert "dc_change_pct" not in model_blocks.data_change(data, dict(data, dc_levels_mv=LAW))


# Check runs in the comparison

def checked_at(setting):
    return data_at(setting, synthetic.CHECK_CODES)


def test_check_run_change_is_counted():
    data = checked_at(SS_SETTING)
    peak = np.max(np.abs(data["check_runs"][0]["far_mv"]))

    def nudge(copy):
        copy["check_runs"][0]["far_mv"][40] += 0.03 * peak

    change = model_blocks.data_change(data, synthetic.altered(data, nudge))
    assert change["pulse_change_pct"] == pytest.approx(3.0, rel=0.02)
    assert model_blocks.data_change(data, synthetic.altered(data, lambda d: None))[
        "pulse_change_pct"] == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_data_with_and_without_a_check_run_fail(order):
    pair = [data_at(SS_SETTING), checked_at(SS_SETTING)]
    with pytest.raises(BlocksError, match="check_runs"):
        model_blocks.data_change(*pair[order:] + pair[:order])


def test_check_runs_of_other_codes_fail():
    data = checked_at(SS_SETTING)

    def other(copy):
        copy["check_runs"][0]["codes"] = {"pre": 10, "main": 32, "post": 21}

    with pytest.raises(BlocksError, match="codes"):
        model_blocks.data_change(data, synthetic.altered(data, other))
