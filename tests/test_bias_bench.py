import math
from pathlib import Path

import numpy as np
import pytest

from benches import bias
from benches.measure import MeasureError

STEP = 5e-12


# Settling

@pytest.mark.parametrize("final", [0.45, -0.3])
def test_settle_time_of_an_exponential(final):
    tau = 4e-9
    t = np.arange(0, 100e-9, STEP)
    v = final * (1 - np.exp(-t / tau))
    assert bias.settle_time(t, v, final, 90e-9) == pytest.approx(tau * math.log(50), abs=2 * STEP)


def test_settle_time_ignores_what_follows_the_stop():
    t = np.arange(0, 100e-9, STEP)
    v = np.where(t < 10e-9, 0.0, 0.5)
    v[t > 60e-9] = 0.8
    assert bias.settle_time(t, v, 0.5, 50e-9) == pytest.approx(10e-9, abs=STEP)


def test_settle_time_fails_when_not_settled():
    t = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasureError, match="off its settled value"):
        bias.settle_time(t, 0.4 * (1 - np.exp(-t / 40e-9)), 0.4, 90e-9)


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_settle_time_needs_a_settled_value(final):
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasureError):
        bias.settle_time(t, np.zeros(t.size), final, 5e-9)


# Amplifier room and tail gain

@pytest.mark.parametrize("out, common, vdd, margin", [
    (0.30, 0.10, 0.70, 0.20),
    (0.62, 0.10, 0.70, 0.08),
    (0.12, 0.10, 0.70, 0.02),
])
def test_amplifier_margin_takes_the_nearer_rail(out, common, vdd, margin):
    assert bias.amplifier_margin(out, common, vdd) == pytest.approx(margin)


def test_amplifier_margin_of_a_railed_output_is_negative():
    assert bias.amplifier_margin(0.05, 0.10, 0.70) == pytest.approx(-0.05)


def test_gain_ratio():
    assert bias.gain_ratio(2e-3, 5e-4) == pytest.approx(4.0)
    for gm, gds in ((2e-3, 0.0), (-1e-3, 1e-4), (float("nan"), 1e-4)):
        with pytest.raises(MeasureError):
            bias.gain_ratio(gm, gds)


# Log and kicks

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bias\nvdd_v = 7.000000e-01\n  vbn_mux_v = 4.5e-01\nnoise = 3\n")
    assert bias.read_figures(log, ["vdd_v", "vbn_mux_v"]) == {"vdd_v": 0.7, "vbn_mux_v": 0.45}


@pytest.mark.parametrize("text", [
    "vdd_v = 7.0e-01\n",
    "vdd_v = 7.0e-01\nvbn_mux_v = 4.5e-01\nvbn_mux_v = 4.6e-01\n",
    "vdd_v = 7.0e-01\nvbn_mux_v = garbled\n",
])
def test_read_figures_fails_on_a_missing_repeated_or_garbled_value(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        bias.read_figures(log, ["vdd_v", "vbn_mux_v"])


def test_read_figures_needs_the_log(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bias.read_figures(tmp_path / "absent.log", ["vdd_v"])


def test_kicks_leave_room_for_the_late_window():
    times = [kick for index in range(len(bias.LINES)) for kick in bias.kick_times(index)]
    assert times == sorted(times)
    assert np.all(np.diff(times) >= 1.5e-9 + 0.2e-9)
    assert bias.run_stop() >= times[-1] + 1.5e-9
    with pytest.raises(bias.BenchError):
        bias.kick_times(len(bias.LINES))


def test_kick_source_pushes_both_signs_into_its_line():
    line = bias.kick_source(1, "vbn_pd")
    assert line.startswith("Ikick_vbn_pd 0 vbn_pd pwl(")
    values = [float(value) for value in line[line.index("(") + 1:-1].split()[1::2]]
    assert max(values) == pytest.approx(bias.KICK_CURRENT)
    assert min(values) == pytest.approx(-bias.KICK_CURRENT)
    assert values.index(max(values)) < values.index(min(values))


def test_dac_line_takes_four_times_the_kick():
    values = {}
    for index, name in enumerate(("vbn_pd", "vbn_dac")):
        line = bias.kick_source(index, name)
        values[name] = max(float(value) for value in line[line.index("(") + 1:-1].split()[1::2])
    assert values["vbn_pd"] == pytest.approx(50e-6)
    assert values["vbn_dac"] == pytest.approx(200e-6)


# Whole analysis on written files

def synthetic_run(folder, ring=0.0):
    """op figures and a transient with a settling start and decaying kicks on every line."""
    names = bias.op_names() + bias.sensitivity_names(["nma", "ndrep"])
    values = {name: 0.5 for name in names}
    values.update({"vdd_v": 0.7, "tail_main_ma": 12.0,
                   "shift_nma_main_current": 12.0 * 1.01, "shift_ndrep_main_current": 12.0 * 0.98})
    for loop in bias.LOOPS:
        values[f"{loop}_amp_out_v"] = 0.35
        values[f"{loop}_amp_common_v"] = 0.12
    values["dac_amp_out_v"] = 0.64
    for prefix, _, _ in bias.tail_devices():
        values[f"{prefix}_tail_gm"] = 4e-3
        values[f"{prefix}_tail_gds"] = 1e-3
    values["main_mux_tail_gds"] = 2e-3
    for bit in bias.DAC_BITS:
        values[f"dac_cell{bit}_gm"] = 3e-3
        values[f"dac_cell{bit}_gds"] = 1e-3
    values["dac_cell4_gds"] = 0.6e-3
    values["dac_cell2_gds"] = 1.5e-3
    (folder / "bias.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))

    t = np.arange(0, bias.run_stop() + 1e-9, 10e-12)
    columns = {}
    for index, line in enumerate(bias.LINES):
        v = 0.5 * (1 - np.exp(-t / (2e-9 * (index + 1))))
        for sign, kick in zip((1, -1), bias.kick_times(index)):
            after = t - kick - bias.KICK_EDGE
            late = np.maximum(after, 0)
            decay = np.exp(-late / 0.1e-9) + ring * np.sin(2 * math.pi * late / 1e-9)
            v = v + np.where(after >= 0, sign * 0.01 * decay, 0.0)
        columns[f"v({line})"] = v
    columns["i(vimain)"] = 12e-3 * (1 - np.exp(-t / 5e-9))
    header = "time " + " ".join(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "bias_tran.txt", table, header=header, comments="")
    return names, ["v(" + line + ")" for line in bias.LINES] + ["i(vimain)"]


def test_analyse_known_run(tmp_path):
    names, vectors = synthetic_run(tmp_path)
    figures = bias.analyse(tmp_path, [tmp_path / "bias.log"], names, vectors)
    assert figures["tail_gm_gds_min"] == pytest.approx(2.0)
    assert figures["dac_cell_gm_gds_min"] == pytest.approx(2.0)
    assert figures["dac_cell4_gm_gds"] == pytest.approx(5.0)
    assert figures["main_pd_tail_gm_gds"] == pytest.approx(4.0)
    assert figures["amp_margin_min_v"] == pytest.approx(0.06)
    assert figures["vbn_dac_settle_ns"] == pytest.approx(8 * math.log(50), rel=0.01)
    assert figures["tail_main_settle_ns"] == pytest.approx(5 * math.log(50), rel=0.01)
    assert figures["settle_ns"] == figures["vbn_dac_settle_ns"]
    assert figures["ring_ratio"] < 1e-3
    assert figures["main_current_3sigma_pct"] == pytest.approx(300 * math.hypot(0.01, 0.02))
    assert figures["main_current_largest_ndrep_pct"] == pytest.approx(-2.0)
    assert figures["mux_swing_3sigma_pct"] == 0.0


def test_analyse_sees_a_ringing_line(tmp_path):
    names, vectors = synthetic_run(tmp_path, ring=0.3)
    figures = bias.analyse(tmp_path, [tmp_path / "bias.log"], names, vectors)
    assert 0.2 < figures["ring_ratio"] < 0.4


def test_analyse_fails_on_a_short_run(tmp_path):
    names, vectors = synthetic_run(tmp_path)
    path = tmp_path / "bias_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises((bias.BenchError, MeasureError)):
        bias.analyse(tmp_path, [tmp_path / "bias.log"], names, vectors)


# Threshold spread

@pytest.mark.parametrize("order", [1, -1])
def test_spread_sums_in_quadrature_and_names_the_largest(order):
    shifted = dict(list({"nma": 1.03, "nmb": 0.96, "nmrep": 1.0}.items())[::order])
    spread, largest = bias.spread_3sigma(1.0, shifted)
    assert spread == pytest.approx(300 * math.hypot(0.03, 0.04))
    assert largest == "nmb"


def test_spread_needs_a_nominal_and_runs():
    with pytest.raises(MeasureError):
        bias.spread_3sigma(0.0, {"nma": 1.0})
    with pytest.raises(MeasureError):
        bias.spread_3sigma(1.0, {})
    with pytest.raises(MeasureError):
        bias.spread_3sigma(1.0, {"nma": float("nan")})


def test_bias_devices_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\nNx a a 0 0 nmos_lvt l=20n nfin=9\n.ends other\n"
                       ".subckt bias a b\nNma a b c 0 nmos_lvt l=20n nfin=64 $ pair\n"
                       "Rx a b 1k\nNmsrc b a 0 0 pmos_lvt nfin=40 l=20n\n.ends bias\n"
                       "Ny a a 0 0 nmos_lvt l=20n nfin=3\n")
    assert bias.bias_devices(netlist) == {"nma": 64, "nmsrc": 40}


def test_bias_devices_need_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\nNx a a 0 0 nmos_lvt l=20n nfin=9\n.ends other\n")
    with pytest.raises(bias.BenchError):
        bias.bias_devices(netlist)
    with pytest.raises(bias.BenchError):
        bias.bias_devices(tmp_path / "absent.spice")


def test_analyse_reads_the_figures_from_both_logs(tmp_path):
    names, vectors = synthetic_run(tmp_path)
    log = tmp_path / "bias.log"
    lines = log.read_text().splitlines(keepends=True)
    shifts = [line for line in lines if line.startswith("shift_")]
    log.write_text("".join(line for line in lines if not line.startswith("shift_")))
    (tmp_path / "bias_shift.log").write_text("".join(shifts))
    figures = bias.analyse(tmp_path, [log, tmp_path / "bias_shift.log"], names, vectors)
    assert figures["main_current_largest_ndrep_pct"] == pytest.approx(-2.0)
    with pytest.raises(MeasureError, match="shift_"):
        bias.analyse(tmp_path, [log], names, vectors)


def test_read_nodes_for_the_nodeset(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vdd = 7.000000e-01\nvbn_mux = 3.5e-01\nxbias.mamp = 4.5e-01\n"
                    "vsupply#branch = -1.2e-02\n")
    assert bias.read_nodes(path) == {"vdd": 0.7, "vbn_mux": 0.35, "xbias.mamp": 0.45}
    path.write_text("vdd = 7.000000e-01\nvbn_mux = garbled\n")
    with pytest.raises(MeasureError):
        bias.read_nodes(path)
    path.write_text("vdd = 7.000000e-01\n")
    with pytest.raises(MeasureError):
        bias.read_nodes(path)


def test_shift_deck_moves_one_device_at_a_time(tmp_path):
    corner = {"header": ["* header"], "vdd": 0.7}
    path = tmp_path / "shift.cir"
    names = bias.write_shift_deck(corner, path, {"nma": 64, "ndrep": 16}, {"vbn_mux": 0.35})
    text = path.read_text()
    assert ".nodeset v(vbn_mux)=0.35" in text
    assert "alter @n.xbias.nma[delvtrand] = 0.003125" in text
    assert "alter @n.xbias.ndrep[delvtrand] = 0.00625" in text
    assert text.index("alter @n.xbias.nma[delvtrand] = 0\n") < text.index("alter @n.xbias.ndrep")
    assert names == bias.sensitivity_names(["nma", "ndrep"])


def test_code_deck_sweeps_the_codes_from_63_down(tmp_path):
    corner = {"header": ["* header"], "vdd": 0.7}
    path = tmp_path / "codes.cir"
    bias.write_code_deck(corner, path, {"vbn_dac": 0.25})
    text = path.read_text()
    assert "Xdac_main code0 code1 code2 code3 code4 code5 dac_main" in text
    assert ".nodeset v(vbn_dac)=0.25" in text
    assert f"dc vcodeindex 0 {len(bias.CODES) - 1} {1 / bias.CODE_SUBSTEPS:g}" in text
    table = bias.code_table().split(", ")
    assert table[:4] == ["0", "63", "1", "50"] and table[-2:] == [str(len(bias.CODES) - 1), "10"]
    assert bias.code_table(5).split(", ")[:6] == ["0", "1", "1", "1", "2", "1"]
    assert "Bcode5 code5 0 v={vdd}*pwl(v(codeindex), 0, 1, 1, 1, 2, 1" in text


def test_code_bits_of_the_sweep():
    order = sorted(bias.CODES, reverse=True)
    bits = [[int(value) for value in bias.code_table(bit).split(", ")[1::2]]
            for bit in range(bias.CODE_BITS)]
    for index, code in enumerate(order):
        assert sum(bits[bit][index] << bit for bit in range(bias.CODE_BITS)) == code


def write_code_file(path, currents):
    """Rows at each whole index and a point between, as the ramped sweep writes them."""
    rows = ""
    for index, (code, current) in enumerate(currents.items()):
        rows += f"{index:.8e} {code:.8e} {current:.8e}\n"
        rows += f"{index + 0.2:.8e} {code - 0.6:.8e} {current * 0.9:.8e}\n"
    path.write_text(" v-sweep v(code) main_ma\n" + rows)


def test_read_code_currents(tmp_path):
    path = tmp_path / "codes.txt"
    currents = {code: 0.19 * code for code in sorted(bias.CODES, reverse=True)}
    write_code_file(path, currents)
    assert bias.read_code_currents(path) == pytest.approx(currents)
    write_code_file(path, {code: current for code, current in currents.items() if code != 42})
    with pytest.raises(MeasureError, match="against"):
        bias.read_code_currents(path)
    write_code_file(path, {**currents, 42: float("nan")})
    with pytest.raises(MeasureError):
        bias.read_code_currents(path)
    path.write_text(" v-sweep main_ma\n0 12\n")
    with pytest.raises(MeasureError, match="columns"):
        bias.read_code_currents(path)
    with pytest.raises(MeasureError, match="missing"):
        bias.read_code_currents(tmp_path / "absent.txt")


# Unit current against code

@pytest.mark.parametrize("order", [1, -1])
def test_unit_deviation_takes_the_largest_of_either_sign(order):
    currents = dict(list({10: 2.2, 31: 6.2 * 0.97, 63: 12.6}.items())[::order])
    deviation, code = bias.unit_deviation(currents)
    assert code == 10
    assert deviation == pytest.approx(10.0)
    currents[31] = 6.2 * 0.85
    deviation, code = bias.unit_deviation(currents)
    assert (code, deviation) == (31, pytest.approx(-15.0))


def test_unit_deviation_fails_on_a_missing_or_garbled_current():
    with pytest.raises(MeasureError):
        bias.unit_deviation({})
    with pytest.raises(MeasureError):
        bias.unit_deviation({10: 2.0, 63: 0.0})
    with pytest.raises(MeasureError):
        bias.unit_deviation({10: float("nan"), 63: 12.6})


# Loop gain

def poles(gain, order, pole=1e6):
    frequency = np.logspace(0, 10, 2001)
    response = gain / (1 + 1j * frequency / pole) ** order
    return frequency, response.real, response.imag


@pytest.mark.parametrize("gain, order, margin", [(2.0, 2, 90.0), (4.0, 2, 60.0), (8.0, 3, 0.0),
                                                 (100.0, 1, 180 - math.degrees(math.atan(math.sqrt(9999))))])
def test_loop_response_of_known_poles(gain, order, margin):
    dc_db, phase_margin = bias.loop_response(*poles(gain, order))
    assert dc_db == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert phase_margin == pytest.approx(margin, abs=0.5)


def test_loop_response_below_unity_has_no_margin():
    dc_db, phase_margin = bias.loop_response(*poles(0.3, 2))
    assert dc_db == pytest.approx(20 * math.log10(0.3), abs=1e-3)
    assert phase_margin is None


def test_loop_response_fails_on_a_bad_sweep():
    frequency, real, imag = poles(1e6, 1)
    with pytest.raises(MeasureError, match="still"):
        bias.loop_response(frequency, real, imag)
    frequency, real, imag = poles(10, 1)
    with pytest.raises(MeasureError, match="not positive"):
        bias.loop_response(frequency, -real, -imag)
    with pytest.raises(MeasureError):
        bias.loop_response(frequency[::-1], real, imag)
    with pytest.raises(MeasureError):
        bias.loop_response(frequency, np.where(frequency > 1e5, np.nan, real), imag)


def write_loop_file(path, frequency, real, imag):
    rows = "".join(f"{f:.10e} {r:.10e} {i:.10e}\n" for f, r, i in zip(frequency, real, imag))
    path.write_text(" frequency gain_re gain_im\n" + rows)


def test_read_loop_gain(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop_file(path, *poles(10, 1))
    frequency, real, imag = bias.read_loop_gain(path)
    assert real[0] == pytest.approx(10, rel=1e-6)
    path.write_text(" frequency gain\n1 2\n2 3\n")
    with pytest.raises(MeasureError, match="columns"):
        bias.read_loop_gain(path)
    path.write_text(" frequency gain_re gain_im\n1 2 0\n2 x 0\n")
    with pytest.raises(MeasureError, match="numeric"):
        bias.read_loop_gain(path)
    with pytest.raises(MeasureError, match="missing"):
        bias.read_loop_gain(tmp_path / "absent.txt")


def test_loop_figures_from_files(tmp_path):
    gains = {"mux": 40.0, "pd": 30.0, "fai": 0.5, "dac": 20.0}
    for loop, gain in gains.items():
        write_loop_file(tmp_path / bias.LOOP_FILE.format(loop=loop), *poles(gain, 1))
    currents = {code: 0.19 * code for code in bias.CODES}
    currents[10] = 0.19 * 10 * 1.05
    op = {}
    errors = {"mux": 0.5, "pd": -2.5, "fai": 1.0, "dac": 2.0}
    drops = {"mux": 0.3, "pd": 0.25, "fai": 0.12, "dac": 0.4}
    for loop in bias.LOOPS:
        op[f"{loop}_loop_error_mv"] = errors[loop]
        op[f"{loop}_source_drop_v"] = drops[loop]
    figures = bias.loop_figures(tmp_path, op, currents)
    assert figures["loop_gain_min_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["pd_loop_gain_db"] == pytest.approx(20 * math.log10(30), abs=1e-3)
    assert "fai_phase_margin_deg" not in figures
    assert figures["phase_margin_min_deg"] == pytest.approx(
        180 - math.degrees(math.atan(math.sqrt(40 ** 2 - 1))), abs=0.5)
    assert figures["loop_error_max_mv"] == pytest.approx(2.5)
    assert figures["source_drop_min_v"] == pytest.approx(0.12)
    assert figures["main_unit_deviation_pct"] == pytest.approx(5.0)
    assert figures["main_unit_ua_code63"] == pytest.approx(190.0)
    (tmp_path / bias.LOOP_FILE.format(loop="dac")).unlink()
    with pytest.raises(MeasureError, match="missing"):
        bias.loop_figures(tmp_path, op, currents)


# Loop break

BIAS_TEXT = """.subckt other a
Nx a a 0 0 nmos_lvt l=20n nfin=9
.ends other
.subckt bias bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd vss
Nmb mamp mtap mcom vss nmos_lvt l=20n nfin=256 $ pair
Nmoff mamp bias_en vdd vdd pmos_lvt l=20n nfin=2
Nmsrc vbn_mux mamp vdd vdd pmos_lvt l=20n nfin=1792 $ source
Npsrc vbn_pd pamp vdd vdd pmos_lvt l=20n nfin=1792
Ntsrc vbn_fai tamp vdd vdd pmos_lvt l=20n nfin=256
Ndsrc vbn_dac damp vdd vdd pmos_lvt l=20n nfin=1536
Cmcomp mamp vdd {5p*cap_scale}
.ends bias
"""


def test_open_loop_subckt_breaks_each_source_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_TEXT)
    text = bias.open_loop_subckt(netlist)
    lines = text.splitlines()
    assert lines[0] == (".subckt bias_open bias_en vbn_mux vbn_pd vbn_fai vbn_dac vdd vss "
                        "inj_mux inj_pd inj_fai inj_dac")
    assert lines[-1] == ".ends bias_open"
    assert "Nmsrc vbn_mux mamp_open vdd vdd pmos_lvt l=20n nfin=1792" in lines
    assert "Nmoff mamp bias_en vdd vdd pmos_lvt l=20n nfin=2" in lines
    assert "Nmb mamp mtap mcom vss nmos_lvt l=20n nfin=256" in lines
    assert "Cmcomp mamp vdd {5p*cap_scale}" in lines
    assert "Lopen_dac damp damp_open 1G" in lines
    assert "Copen_dac damp_open inj_dac 1" in lines
    assert "Nx" not in text


def test_open_loop_subckt_needs_every_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_TEXT.replace("Ntsrc vbn_fai tamp", "Ntsrc vbn_fai vdd"))
    with pytest.raises(bias.BenchError, match="tamp"):
        bias.open_loop_subckt(netlist)
    netlist.write_text(BIAS_TEXT.replace(".ends bias\n", ""))
    with pytest.raises(bias.BenchError):
        bias.open_loop_subckt(netlist)
    with pytest.raises(bias.BenchError):
        bias.open_loop_subckt(tmp_path / "absent.spice")


def test_loop_deck_injects_one_loop_at_a_time(tmp_path):
    corner = {"header": ["* header"], "vdd": 0.7}
    path = tmp_path / "loop.cir"
    bias.write_loop_deck(corner, path, tmp_path / "bias_open.sp", {"vbn_dac": 0.3})
    text = path.read_text()
    assert "bias_open" in text and "Vinj_dac inj_dac 0 dc 0 ac 0" in text
    assert ".nodeset v(vbn_dac)=0.3" in text
    for loop in bias.LOOPS:
        on = text.index(f"alter @vinj_{loop}[acmag] = 1")
        off = text.index(f"alter @vinj_{loop}[acmag] = 0")
        assert on < text.index(bias.LOOP_FILE.format(loop=loop)) < off
    assert "Xdac_main vdd vdd vdd vdd vdd vdd dac_main" in text


def test_code_sweep_runs_again_without_the_nodeset(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, deck):
        text = Path(deck).read_text()
        decks.append(text)
        (Path(folder) / "bias_codes.log").write_text("log\n")
        if ".nodeset" in text:
            raise bias.spice.SpiceError("ngspice reported: Transient op failed", cpu_s=2.0)
        return 3.0

    monkeypatch.setattr(bias.spice, "run", fake_run)
    corner = {"header": ["* header"], "vdd": 0.7}
    assert bias.run_code_deck(corner, tmp_path, {"vbn_dac": 0.25}) == pytest.approx(5.0)
    assert len(decks) == 2 and ".nodeset" not in decks[1]
    assert (tmp_path / "bias_codes_nodeset_failed.log").is_file()


def test_code_sweep_from_the_nodeset_runs_once(tmp_path, monkeypatch):
    monkeypatch.setattr(bias.spice, "run", lambda folder, deck: 3.0)
    assert bias.run_code_deck({"header": ["* header"], "vdd": 0.7}, tmp_path, {"vbn_dac": 0.25}) == 3.0
