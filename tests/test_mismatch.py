import math
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch
from benches.mismatch import MismatchError

CELLS = """
* two-level test netlist
.subckt leaf a b vss size=5
Rload a b {1k/size}
Nin a b vss vss nmos_lvt l=20n nfin={26*size}  $ comment
Ntail b
+ a vss vss nmos_lvt l=20n nfin={size}
.ends leaf
.subckt top a b vss size=5
Xleaf a b vss leaf size={size}
Nalone a a vss vss pmos_lvt l=20n nfin=4
.ends top
"""


# Netlist copies

def test_fins_are_evaluated_per_instance():
    cells = mismatch.parse_subckts(CELLS)
    out, devices = [], []
    mismatch.copy_cell(cells, "top", "mm_small", {"size": 2.0}, "", devices, out)
    assert devices == [(".xleaf.nin", 52, "nmos_lvt"), (".xleaf.ntail", 2, "nmos_lvt"),
                       (".nalone", 4, "pmos_lvt")]
    text = "\n".join(out)
    assert ".subckt mm_small_xleaf a b vss size=2.0" in text
    assert "Xleaf a b vss mm_small_xleaf size={size}" in text
    assert "Nin a b vss vss nmos_lvt l=20n nfin=52 delvtrand=0" in text
    assert "Ntail b a vss vss nmos_lvt l=20n nfin=2 delvtrand=0" in text


def test_default_size_applies_without_a_parameter():
    cells = mismatch.parse_subckts(CELLS)
    devices = []
    mismatch.copy_cell(cells, "top", "mm_default", {}, "", devices, [])
    assert devices[0][1] == 130


def test_bench_instances_cover_the_driver_cells():
    text = "\n".join((mismatch.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in mismatch.CELLS)
    cells = mismatch.parse_subckts(text + "\n" + mismatch.TAP_SLICE.read_text())
    _, devices = mismatch.instance_copies(cells)
    by_path = {(instance, path): fins for instance, path, fins, _ in devices}
    # the mux data pair is 52 fins a size unit in each slice
    assert by_path[("slice_main", "xmux.nde")] == 260
    assert by_path[("slice_post", "xmux.nde")] == 156
    assert by_path[("slice_pre", "xmux.nde")] == 104
    assert by_path[("driver", "nmainp")] == 819
    assert {instance for instance, *_ in devices} == set(mismatch.INSTANCES)


@pytest.mark.parametrize("line, message", [
    ("Nbad a b vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01", "already has a delvtrand"),
    ("Nbad a b vss vss nmos_lvt l=20n", "without nfin"),
    ("Nbad a b vss vss nmos_lvt l=20n nfin={2*width}", "no parameter width"),
    ("Nbad a b vss vss nmos_lvt l=20n nfin={size/3}", "whole number"),
])
def test_bad_transistors_fail(line, message):
    cells = mismatch.parse_subckts(f".subckt bad a b vss size=5\n{line}\n.ends bad\n")
    with pytest.raises(MismatchError, match=message):
        mismatch.copy_cell(cells, "bad", "mm_bad", {}, "", [], [])


def test_missing_cell_and_unknown_parameter_fail():
    cells = mismatch.parse_subckts(CELLS)
    with pytest.raises(MismatchError, match="no cell"):
        mismatch.copy_cell(cells, "absent", "mm_absent", {}, "", [], [])
    with pytest.raises(MismatchError, match="no parameter"):
        mismatch.copy_cell(cells, "top", "mm_top", {"width": 2.0}, "", [], [])


def test_unclosed_subcircuit_fails():
    with pytest.raises(MismatchError, match="no .ends"):
        mismatch.parse_subckts(".subckt open a b\nRa a b 1k\n")


@pytest.mark.parametrize("expression, value", [("{26*size}", 130.0), ("{size/2+1}", 3.5), ("12", 12.0),
                                               ("{-(size-7)**2}", -4.0)])
def test_evaluate_known_answers(expression, value):
    assert mismatch.evaluate(expression, {"size": "5"}) == pytest.approx(value)


@pytest.mark.parametrize("expression", ["{26*}", "{__import__('os')}", "{sqrt(size)}", "{size}"])
def test_evaluate_refuses_what_it_can_not_read(expression):
    with pytest.raises(MismatchError):
        mismatch.evaluate(expression, {})


# Seeds

DEVICES = [("bias", "nta", 2, "nmos_lvt"), ("bias", "ntb", 8, "nmos_lvt"), ("driver", "nmainp", 756, "nmos_lvt")]


def test_seed_shifts_follow_the_stated_streams():
    shifts = mismatch.seed_shifts(DEVICES, 3)
    bias = np.random.default_rng((3, list(mismatch.INSTANCES).index("bias")))
    driver = np.random.default_rng((3, list(mismatch.INSTANCES).index("driver")))
    assert shifts[0] == bias.normal(0.0, 0.025 / math.sqrt(2))
    assert shifts[1] == bias.normal(0.0, 0.025 / math.sqrt(8))
    assert shifts[2] == driver.normal(0.0, 0.025 / math.sqrt(756))
    assert mismatch.seed_shifts(DEVICES, 3) == shifts
    assert mismatch.seed_shifts(DEVICES, 4) != shifts


def test_a_block_keeps_its_draws_when_another_changes():
    fewer = [device for device in DEVICES if device[0] != "bias"]
    assert mismatch.seed_shifts(fewer, 5)[0] == mismatch.seed_shifts(DEVICES, 5)[2]


def test_sigma_falls_with_the_root_of_the_fins():
    assert mismatch.sigma_of(1) == pytest.approx(0.025)
    assert mismatch.sigma_of(4) == pytest.approx(0.0125)


def test_seed_spread_matches_sigma():
    many = [("driver", f"n{k}", 4, "nmos_lvt") for k in range(4000)]
    shifts = np.array(mismatch.seed_shifts(many, 1))
    assert np.std(shifts) == pytest.approx(0.0125, rel=0.05)


# Run log

def run_log(cases, end=True):
    lines = ["Circuit: Mismatch of the driver's cells at DC", ""]
    for name, values in cases:
        lines.append(f"case {name}")
        lines += [f"{key} = {value}" for key, value in values]
        lines.append("")
    if end:
        lines.append("case end")
    return "\n".join(lines) + "\n"


NAMES = ["v(txp_q0s)", "i(vi_main_q0s)", "@n.xdrv_q0s.nmainp[ids]"]
GOOD = [("nominal", [("v(txp_q0s)", "6.912e-01"), ("i(vi_main_q0s)", "1.2e-02"),
                     ("@n.xdrv_q0s.nmainp[ids]", "1.19e-02")]),
        ("d0", [("v(txp_q0s)", "6.900e-01"), ("i(vi_main_q0s)", "1.21e-02"),
                ("@n.xdrv_q0s.nmainp[ids]", "1.2e-02")])]


def test_parse_cases_reads_every_case():
    cases = mismatch.parse_cases(run_log(GOOD), NAMES)
    assert cases["nominal"]["v(txp_q0s)"] == pytest.approx(0.6912)
    assert cases["d0"]["@n.xdrv_q0s.nmainp[ids]"] == pytest.approx(0.012)


def test_parse_cases_reads_the_committed_log():
    text = (mismatch.ROOT / "tests" / "cases" / "mismatch_run.log").read_text()
    cases = mismatch.parse_cases(text, NAMES)
    assert set(cases) == {"nominal", "d0"}
    assert cases["d0"]["i(vi_main_q0s)"] == pytest.approx(0.0121, rel=1e-6)


def test_missing_value_fails():
    cases = [GOOD[0], ("d0", GOOD[1][1][:2])]
    with pytest.raises(MismatchError, match="d0 lacks"):
        mismatch.parse_cases(run_log(cases), NAMES)


@pytest.mark.parametrize("value", ["nan", "garbled", "inf"])
def test_garbled_value_fails(value):
    cases = [GOOD[0], ("d0", [("v(txp_q0s)", value)] + GOOD[1][1][1:])]
    with pytest.raises(MismatchError):
        mismatch.parse_cases(run_log(cases), NAMES)


def test_run_cut_short_fails():
    with pytest.raises(MismatchError, match="stopped"):
        mismatch.parse_cases(run_log(GOOD, end=False), NAMES)


def test_ngspice_error_inside_a_case_fails():
    text = run_log(GOOD).replace("case d0\n", "case d0\nError: no such vector v(txp_q0s)\n")
    with pytest.raises(MismatchError, match="case d0"):
        mismatch.parse_cases(text, NAMES)


def test_case_printed_twice_fails():
    with pytest.raises(MismatchError, match="twice"):
        mismatch.parse_cases(run_log(GOOD + GOOD[:1]), NAMES)


# Figures

UNIT = 0.0048


def ideal_values(unit=UNIT, vdd=0.7, tail=0.18, steering=(0.999, 0.995, 0.99), swing=(0.33, 0.35)):
    """Probe values of a perfect DAC and driver: 12.5 ohm a unit of differential level, the
    same in both clock phases."""
    values = {}
    for state in mismatch.states():
        name = state["name"]

        def sign(tap):
            return 1 if state[f"{tap}_data"] == 1 else -1

        level = (state["main"] * sign("main") - state["post"] * sign("post") - state["pre"] * sign("pre")) * unit
        values[f"txn_{name}"] = vdd - 0.3 - min(level, 0.0)
        values[f"txp_{name}"] = vdd - 0.3 + max(level, 0.0)
    for name in mismatch.FULL_MAIN_STATES:
        values[f"tail_main_{name}"] = tail
    values["i_main"] = 63 * 190.5e-6
    for tap, share in zip(("main", "post", "pre"), steering):
        on, off = mismatch.PAIRS[tap]
        for name in mismatch.STEERING_STATES[tap]:
            values[f"{on}_{name}"] = share * 1e-3
            values[f"{off}_{name}"] = (1 - share) * 1e-3
    values.update({f"{key}{mismatch.ODD}": value for key, value in list(values.items())})
    for tag in mismatch.PHASE_TAG.values():
        for tap in ("main", "post", "pre"):
            for stage, amount in zip(("mux", "pre"), swing):
                values[f"{stage}_p_{tap}1{tag}"], values[f"{stage}_n_{tap}1{tag}"] = vdd, vdd - amount
                values[f"{stage}_p_{tap}0{tag}"], values[f"{stage}_n_{tap}0{tag}"] = vdd - amount, vdd
    return values


def test_figures_of_an_ideal_dac():
    result = mismatch.figures(ideal_values())
    assert result["db_0"] == pytest.approx(0.0, abs=1e-9)
    assert result["db_21"] == pytest.approx(9.5424, abs=1e-3)
    assert result["db_22"] == pytest.approx(10.412, abs=1e-3)
    assert result["step_0"] == pytest.approx(0.2803, abs=1e-3)
    assert result["i_main_ma"] == pytest.approx(12.0015)
    assert result["output_low_v"] == pytest.approx(0.4)
    assert result["steering_main_q0s"] == pytest.approx(99.9)
    assert result["steering_post_q22t"] == pytest.approx(99.5)
    assert result["steering_pre_r15"] == pytest.approx(99.0)
    assert result["mux_swing_post_p"] == pytest.approx(0.33)
    assert result["pre_swing_pre_n"] == pytest.approx(0.35)


def test_swapped_pair_still_reads_its_steering():
    values = ideal_values()
    on, off = mismatch.PAIRS["main"]
    values[f"{on}_q0s"], values[f"{off}_q0s"] = values[f"{off}_q0s"], values[f"{on}_q0s"]
    assert mismatch.figures(values)["steering_main_q0s"] == pytest.approx(99.9)


def test_output_low_follows_the_lower_pad():
    values = ideal_values()
    values["txp_q0s"] -= 0.05
    values["txn_q0s"] -= 0.05
    assert mismatch.figures(values)["output_low_v"] == pytest.approx(0.35)


def test_negative_level_fails():
    values = ideal_values()
    values["txp_q0s"], values["txn_q0s"] = values["txn_q0s"], values["txp_q0s"]
    with pytest.raises(MismatchError):
        mismatch.figures(values)


def test_swing_sides_are_taken_apart():
    values = ideal_values()
    values["mux_n_main0"] = 0.68
    result = mismatch.figures(values)
    assert result["mux_swing_main_p"] == pytest.approx(0.33)
    assert result["mux_swing_main_n"] == pytest.approx(0.31)


def test_missing_probe_fails():
    values = ideal_values()
    del values["txp_q7t"]
    with pytest.raises(KeyError):
        mismatch.figures(values)


@pytest.mark.parametrize("transition, steady", [(0.0, 0.1), (0.2, -0.1), (float("nan"), 0.1)])
def test_bad_levels_fail(transition, steady):
    with pytest.raises(MismatchError):
        mismatch.deemphasis_db(transition, steady)


def test_factor_of_two_is_six_db():
    assert mismatch.deemphasis_db(0.6, 0.3) == pytest.approx(6.0206, abs=1e-4)


def test_steering_needs_a_tail():
    with pytest.raises(MismatchError):
        mismatch.steering_pct(0.0, 0.0)


# Sensitivity and seeds

def test_sensitivity_is_the_root_sum_of_squares():
    nominal = {"a": 1.0, "b": 2.0}
    shifted = {0: {"a": 1.3, "b": 2.0}, 1: {"a": 0.6, "b": 2.1}}
    sigma = mismatch.sensitivity(nominal, shifted)
    assert sigma["a"] == pytest.approx(0.5)
    assert sigma["b"] == pytest.approx(0.1)


def test_sensitivity_needs_a_device():
    with pytest.raises(MismatchError):
        mismatch.sensitivity({"a": 1.0}, {})


def test_three_sigma_widens_each_figure_the_way_that_hurts():
    nominal = mismatch.figures(ideal_values())
    sigma = {key: 0.0 for key in nominal}
    sigma["step_0"] = 0.1
    sigma["step_20"] = 0.05
    sigma["tail_main_v"] = 0.01
    sigma["i_main_ma"] = 0.12
    sigma["mux_swing_pre_n"] = 0.01
    sigma["steering_post_q22s"] = 0.5
    spread = mismatch.three_sigma(nominal, sigma)
    assert spread["smallest_step_db"] == pytest.approx(nominal["step_0"] - 0.3)
    assert spread["largest_step_db"] == pytest.approx(
        max(nominal["step_21"], nominal["step_20"] + 0.15))
    assert spread["tail_main_v"] == pytest.approx(0.15)
    assert spread["main_current_pct"] == pytest.approx(300 * 0.12 / nominal["i_main_ma"])
    assert spread["mux_swing_v"] == pytest.approx(0.30)
    assert spread["steering_post_pct"] == pytest.approx(99.5 - 1.5)
    assert spread["steering_main_pct"] == pytest.approx(99.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_either_order(order):
    nominal = mismatch.figures(ideal_values())
    low_tail = mismatch.figures(ideal_values(tail=0.12, steering=(0.97, 0.995, 0.99)))
    weak_swing = mismatch.figures(ideal_values(swing=(0.29, 0.35), unit=UNIT * 1.05))
    seeds = dict(list({1: low_tail, 2: weak_swing}.items())[::order])
    worst, which, _ = mismatch.worst_seed(nominal, seeds)
    assert worst["tail_main_v"] == pytest.approx(0.12)
    assert which["tail_main_v"] == 1
    assert worst["steering_main_pct"] == pytest.approx(97.0)
    assert worst["mux_swing_v"] == pytest.approx(0.29)
    assert which["mux_swing_v"] == 2
    assert worst["main_current_pct"] == pytest.approx(0.0)


def test_worst_seed_takes_the_largest_current_deviation_either_way():
    nominal = mismatch.figures(ideal_values())
    high = ideal_values()
    high["i_main"] *= 1.04
    low = ideal_values()
    low["i_main"] *= 0.93
    worst, which, _ = mismatch.worst_seed(nominal, {1: mismatch.figures(high), 2: mismatch.figures(low)})
    assert worst["main_current_pct"] == pytest.approx(7.0)
    assert which["main_current_pct"] == 2


def test_worst_seed_needs_seeds_with_every_figure():
    nominal = mismatch.figures(ideal_values())
    with pytest.raises(MismatchError):
        mismatch.worst_seed(nominal, {})
    partial = dict(nominal)
    del partial["db_3"]
    with pytest.raises(MismatchError, match="lacks"):
        mismatch.worst_seed(nominal, {1: partial})


def test_deck_undoes_each_shift_before_the_next_case():
    devices = [("bias", "nta", 2, "nmos_lvt"), ("driver", "nmainp", 756, "nmos_lvt")]
    group = {"states": mismatch.states()[:2], "slices": [(tap, data, "even") for tap, data in mismatch.slice_states()]}
    text = mismatch.deck(["* header"], "cells.sp", devices,
                         [("nominal", {}), ("d0", {0: 0.01}), ("d1", {1: 0.002})], group)
    control = text[text.index(".control"):]
    first = control.index("alter @n.xbias.nta[delvtrand]=1.000000e-02")
    undo = control.index("alter @n.xbias.nta[delvtrand]=0.000000e+00")
    second = control.index("echo case d1")
    assert first < control.index("echo case d0") < undo < second
    # a driver device is shifted in the driver of every state of the deck
    assert control.count("[delvtrand]=2.000000e-03") == 2


def test_nodesets_and_dump_are_written():
    group = mismatch.groups()[3]
    text = mismatch.deck(["* header"], "cells.sp", [], [("nominal", {})], group,
                         nodesets={"xbias.tamp": 0.25}, dump="nodes.txt")
    assert ".nodeset v(xbias.tamp)=2.500000000e-01" in text
    assert "print all > nodes.txt" in text


def test_groups_hold_every_state_once_and_the_slices_they_need():
    decks = mismatch.groups()
    names = [state["name"] for group in decks for state in group["states"]]
    assert sorted(names) == sorted(state["name"] for state in mismatch.states())
    assert decks[0] == {"states": [], "slices": mismatch.slice_copies()}
    assert len(decks[0]["slices"]) == 12
    for group in decks[1:]:
        (state,) = group["states"]
        assert sorted(group["slices"]) == sorted((tap, state[f"{tap}_data"], "even") for tap in ("main", "post", "pre"))
    assert all(phase == "odd" for group in mismatch.groups("odd")[1:] for _, _, phase in group["slices"])


def test_both_data_states_of_main_and_pre_are_judged():
    by_name = {state["name"]: state for state in mismatch.states()}
    assert (by_name["q0s"]["main_data"], by_name["q0n"]["main_data"]) == (1, 0)
    assert by_name["q0s"]["main"] == by_name["q0n"]["main"] == 63
    assert (by_name["r15"]["pre_data"], by_name["r15n"]["pre_data"]) == (1, 0)
    assert mismatch.STEERING_STATES["main"] == ["q0s", "q0n"]
    assert mismatch.STEERING_STATES["pre"] == ["r15", "r15n"]


def test_output_low_and_tail_take_the_worse_data_state():
    values = ideal_values()
    values["txp_q0n"] -= 0.02
    values["tail_main_q0n"] = 0.17
    result = mismatch.figures(values)
    assert result["output_low_v_q0n"] == pytest.approx(0.38)
    assert result["output_low_v"] == pytest.approx(0.4)
    zero = {key: 0.0 for key in result}
    assert mismatch.summary(result, zero)["output_low_v"] == pytest.approx(0.38)
    assert mismatch.summary(result, zero)["tail_main_v"] == pytest.approx(0.17)


@pytest.mark.parametrize("odd", [True, False])
def test_the_worse_clock_phase_is_judged_either_way(odd):
    values = ideal_values()
    suffix = mismatch.ODD if odd else ""
    tag = "o" if odd else ""
    values[f"tail_main_q0s{suffix}"] = 0.16
    values[f"mux_n_post0{tag}"] = 0.69
    on, off = mismatch.PAIRS["pre"]
    values[f"{on}_r15n{suffix}"], values[f"{off}_r15n{suffix}"] = 0.9e-3, 0.1e-3
    result = mismatch.figures(values)
    row = mismatch.summary(result, {key: 0.0 for key in result})
    assert row["tail_main_v"] == pytest.approx(0.16)
    assert row["mux_swing_v"] == pytest.approx(0.32)
    assert row["steering_pre_pct"] == pytest.approx(90.0)
    assert row["steering_main_pct"] == pytest.approx(99.9)


@pytest.mark.parametrize("odd", [True, False])
def test_the_range_is_that_of_the_worse_phase(odd):
    values = ideal_values()
    suffix = mismatch.ODD if odd else ""
    for post in mismatch.POST_CODES:
        values[f"txp_q{post}t{suffix}"] -= 0.15 * (values[f"txp_q{post}t{suffix}"] - values[f"txn_q{post}t{suffix}"])
    result = mismatch.figures(values)
    assert result[f"db_22{suffix}"] == pytest.approx(9.0, abs=0.02)
    zero = {key: 0.0 for key in result}
    assert mismatch.summary(result, zero)["max_db"] == pytest.approx(result[f"db_22{suffix}"])
    worst, _, _ = mismatch.worst_seed(result, {1: result})
    assert worst["max_db"] == pytest.approx(result[f"db_22{suffix}"])


def test_lane_output_low_moves_with_the_dc_drop():
    # lane 0.38 V below a 0.7 V supply against a DC drop of 0.30 V: a DC drop 10 % larger
    # takes the lane 38 mV lower
    assert mismatch.lane_output_low(0.32, 0.40, 0.37, 0.70) == pytest.approx(0.70 - 0.38 * 1.1)
    assert mismatch.lane_output_low(0.32, 0.40, 0.40, 0.70) == pytest.approx(0.32)
    assert mismatch.lane_output_low(0.32, 0.40, 0.43, 0.70) == pytest.approx(0.70 - 0.38 * 0.9)
    with pytest.raises(MismatchError):
        mismatch.lane_output_low(0.42, 0.40, 0.37, 0.70)
    with pytest.raises(MismatchError):
        mismatch.lane_output_low(0.32, 0.40, 0.71, 0.70)


def test_a_missing_odd_phase_probe_fails():
    values = ideal_values()
    del values[f"txp_q3t{mismatch.ODD}"]
    with pytest.raises(KeyError):
        mismatch.figures(values)
    values = ideal_values()
    del values["pre_p_main1o"]
    with pytest.raises(KeyError):
        mismatch.figures(values)


def test_main_current_spread_takes_the_worse_phase():
    nominal = mismatch.figures(ideal_values())
    sigma = {key: 0.0 for key in nominal}
    sigma["i_main_ma"], sigma[f"i_main_ma{mismatch.ODD}"] = 0.1, 0.2
    assert mismatch.three_sigma(nominal, sigma)["main_current_pct"] == pytest.approx(60 / nominal["i_main_ma"])
    high = ideal_values()
    high[f"i_main{mismatch.ODD}"] *= 1.05
    worst, _, _ = mismatch.worst_seed(nominal, {1: mismatch.figures(high)})
    assert worst["main_current_pct"] == pytest.approx(5.0)


def test_odd_copies_cross_their_clocks_and_gated_decks_reach_the_driver_through_sources():
    lines, _ = mismatch.bias_and_slices([("main", 1, "even"), ("main", 1, "odd")])
    assert "Xsl_main1 d1 db1 d1 db1 ck ckb s_main1_p s_main1_n vbn_mux vbn_pd vbn_fai vdd 0 mm_slice_main" in lines
    assert "Xsl_main1o d1 db1 d1 db1 ckb ck s_main1o_p s_main1o_n vbn_mux vbn_pd vbn_fai vdd 0 mm_slice_main" in lines
    assert not any(line.startswith("Vg_") for line in lines)
    gated, _ = mismatch.bias_and_slices([("post", 0, "even")], gated=True)
    assert "Vg_post0_p g_post0_p s_post0_p 0" in gated
    assert "Vg_post0_n g_post0_n s_post0_n 0" in gated
    group = mismatch.groups()[1]
    text = mismatch.deck(["* header"], "cells.sp", [], [("nominal", {})] + mismatch.gate_cases(group), group)
    control = text[text.index(".control"):]
    assert control.index("alter vg_main1_p dc=1.000000e-03") < control.index("echo case g_main1_p")
    assert control.index("alter vg_main1_p dc=0.000000e+00") < control.index("echo case g_main1_n")


def test_device_index_reads_device_cases_only():
    assert mismatch.device_index("d12") == 12
    assert mismatch.device_index("nominal") is None
    assert mismatch.device_index("g_main1_p") is None
    assert mismatch.device_index("s3") is None


def test_chain_known_answer_from_a_base():
    run = {"nominal": {"a": 1.0, "b": 2.0}, "x": {"a": 1.002, "b": 2.0}, "y": {"a": 1.0, "b": 1.999}}
    chained = mismatch.chain(run, {"x": 1e-3, "y": 1e-3}, {"c": {"x": 0.004, "y": -0.002}},
                             base={"c": {"a": 5.0, "b": 7.0}})
    assert chained["c"]["a"] == pytest.approx(5.008)
    assert chained["c"]["b"] == pytest.approx(7.002)
    plain = mismatch.chain(run, {"x": 2e-3}, {"c": {"x": 0.004}})
    assert plain["c"]["a"] == pytest.approx(1.004)
    with pytest.raises(MismatchError, match="no case z"):
        mismatch.chain(run, {"z": 1e-3}, {"c": {"z": 0.001}})


def slices_run_of(even, odd):
    """A slices deck's run whose gates of every copy sit at `even` (odd copies at `odd`) in
    case c, and at 0.5 V nominal."""
    nominal, case = {}, {}
    for tap, data, phase in mismatch.slice_copies():
        for side in "pn":
            key = mismatch.gate_probe(tap, data, side, phase)
            nominal[key] = 0.5
            case[key] = even if phase == "even" else odd
    return {"nominal": nominal, "c": case}


def test_slice_devices_and_the_other_phase_chain_through_the_gates():
    group = mismatch.groups()[1]
    nominal = {"level": 0.1}
    run = {"nominal": nominal, **{name: dict(nominal) for name, _ in mismatch.gate_cases(group)}}
    run["g_main1_p"] = {"level": 0.1 + 2e-3}
    run["g_main1_n"] = {"level": 0.1 - 2e-3}
    slices_run = slices_run_of(0.503, 0.501)
    through = mismatch.chain_slices(run, slices_run, group, ["c"], "even")
    # every gate 3 mV up: the p and n gates of main cancel, the others have no slope
    assert through["c"]["level"] == pytest.approx(0.1)
    slices_run["c"][mismatch.gate_probe("main", 1, "n", "even")] = 0.5
    through = mismatch.chain_slices(run, slices_run, group, ["c"], "even")
    assert through["c"]["level"] == pytest.approx(0.1 + 2 * 0.003)
    run["c"] = {"level": 0.2}
    crossed = mismatch.other_phase(run, slices_run, group, ["c", "nominal"], "even", "odd")
    # main p is 2 mV lower in the odd phase, main n 1 mV higher
    assert crossed["c"]["level"] == pytest.approx(0.2 - 2 * 0.002 - 2 * 0.001)
    assert crossed["nominal"]["level"] == pytest.approx(0.1)
    back = mismatch.other_phase(run, slices_run, group, ["c"], "odd", "even")
    assert back["c"]["level"] == pytest.approx(0.2 + 2 * 0.002 + 2 * 0.001)


def test_only_a_device_idle_in_every_copy_is_skipped():
    currents = {0: [2e-10, -5e-10], 1: [3e-3], 2: [1e-12, 4e-6], 3: [-2e-3]}
    assert mismatch.idle_devices(currents) == {0}
    assert mismatch.idle_devices(currents, limit=1e-5) == {0, 2}


def test_a_device_without_a_copy_fails():
    with pytest.raises(MismatchError):
        mismatch.idle_devices({0: []})


def test_current_probes_name_every_copy():
    devices = [("bias", "nta", 2, "nmos_lvt"), ("dac_post", "ncell3", 128, "nmos_lvt")]
    group = mismatch.groups()[5]
    probes = mismatch.current_probes(devices, group)
    name = group["states"][0]["name"]
    assert probes == {0: ["@n.xbias.nta[ids]"], 1: [f"@n.xdac_post_{name}.ncell3[ids]"]}


def test_parse_nodes_keeps_node_voltages_only():
    text = "vbn = 5.4e-01\nvsupply#branch = -1.2e-02\nxbias.tamp = 2.5e-01\n@n.x[ids] = 1e-3\n"
    assert mismatch.parse_nodes(text) == {"vbn": 0.54, "xbias.tamp": 0.25}
    with pytest.raises(MismatchError):
        mismatch.parse_nodes("vbn = nan\n")
    with pytest.raises(MismatchError):
        mismatch.parse_nodes("")


def test_chain_bias_known_answer():
    nominal = {"a": 1.0, "b": 2.0}
    run = {"nominal": nominal, "l_vbn_mux": {"a": 1.001, "b": 2.0},
           "l_vbn_pd": {"a": 1.0, "b": 1.998}, "l_vbn_fai": dict(nominal), "l_vbn_dac": dict(nominal)}
    shifts = {5: {"vbn_mux": 0.002, "vbn_pd": 0.001, "vbn_fai": 0.004, "vbn_dac": -0.003}}
    chained = mismatch.chain_bias(run, shifts)
    assert chained["d5"]["a"] == pytest.approx(1.002)
    assert chained["d5"]["b"] == pytest.approx(1.998)


def test_chain_bias_needs_a_step_of_every_line():
    nominal = {"a": 1.0}
    run = {"nominal": nominal, "l_vbn_mux": nominal, "l_vbn_pd": nominal, "l_vbn_fai": nominal}
    with pytest.raises(MismatchError, match="vbn_dac"):
        mismatch.chain_bias(run, {0: {line: 0.0 for line in mismatch.BIAS_LINES}})


def test_deck_steps_a_line_through_its_source_and_undoes_it():
    devices = [("bias", "nta", 2, "nmos_lvt"), ("driver", "nmainp", 756, "nmos_lvt")]
    group = {"states": mismatch.states()[:1], "slices": [("main", 1, "even")]}
    cases = [("nominal", {})] + mismatch.line_cases()[:1] + [("d1", {1: 0.002})]
    text = mismatch.deck(["* header"], "cells.sp", devices, cases, group)
    assert "Vl_vbn_mux vbn_mux vbn_mux_b 0" in text
    assert "Xbias vdd vbn_mux_b vbn_pd_b vbn_fai_b vbn_dac_b vdd 0 mm_bias" in text
    control = text[text.index(".control"):]
    step = control.index("alter vl_vbn_mux dc=1.000000e-03")
    undo = control.index("alter vl_vbn_mux dc=0.000000e+00")
    assert step < control.index("echo case l_vbn_mux") < undo < control.index("echo case d1")


def test_bias_deck_prints_the_lines_and_shifts_the_bias():
    devices = [("bias", "nmrep", 128, "nmos_lvt")]
    text = mismatch.bias_deck(["* header"], "cells.sp", devices,
                              [("nominal", {}), ("d0", {0: 0.0022})])
    assert "Xbias vdd vbn_mux vbn_pd vbn_fai vbn_dac vdd 0 mm_bias" in text
    assert "alter @n.xbias.nmrep[delvtrand]=2.200000e-03" in text
    assert "print v(vbn_mux) v(vbn_pd) v(vbn_fai) v(vbn_dac)" in text


def test_bias_run_needs_a_bias_device(tmp_path):
    with pytest.raises(MismatchError, match="bias"):
        mismatch.run_bias(tmp_path, ["* header"], "cells.sp", [("driver", "nmainp", 756, "nmos_lvt")])


def test_run_deck_falls_back_to_sparse_on_a_lost_operating_point(tmp_path, monkeypatch):
    deck = tmp_path / "nominal.sp"
    deck.write_text("title\n" + mismatch.KLU_OPTIONS + "\n.end\n")
    seen = []

    def fake_run(folder, path):
        text = Path(path).read_text()
        seen.append(text)
        if "klu" in text:
            (Path(folder) / "nominal.log").write_text("Error: Transient op failed, timestep too small\n")
            raise mismatch.spice.SpiceError("ngspice exited 1")
        (Path(folder) / "nominal.log").write_text("log\n")
        return 1.0

    monkeypatch.setattr(mismatch.spice, "run", fake_run)
    mismatch.run_deck(tmp_path, deck)
    assert len(seen) == 2 and "klu" not in seen[1] and ".options rshunt=1e12" in seen[1]
    assert (tmp_path / "nominal_klu_failed.log").is_file()


def test_run_deck_keeps_other_failures(tmp_path, monkeypatch):
    deck = tmp_path / "nominal.sp"
    deck.write_text("title\n" + mismatch.KLU_OPTIONS + "\n.end\n")

    def fake_run(folder, path):
        (Path(folder) / "nominal.log").write_text("Error: unknown subckt x\n")
        raise mismatch.spice.SpiceError("ngspice reported: unknown subckt")

    monkeypatch.setattr(mismatch.spice, "run", fake_run)
    with pytest.raises(mismatch.spice.SpiceError, match="unknown subckt"):
        mismatch.run_deck(tmp_path, deck)
