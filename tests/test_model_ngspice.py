"""The model against ngspice, on a linear current-mode driver into the channel netlist.

The driver is ideal current sources into the 50 ohm terminations and pads. It stands in
for no block of the lane: it gives pulse runs and PRBS runs whose far ends superposition
must reproduce.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel_run, measure, prbs  # noqa: E402
from model import lane_model  # noqa: E402
from tests import model_synthetic as synthetic  # noqa: E402

UI = synthetic.UI
T0 = synthetic.T0
UNIT_CURRENT = 190.5e-6
EDGE = 15e-12
LATENCY_UI = 13
ODD_SKEW = 1.5e-12
CODES = {"pre": 0, "main": 45, "post": 18}

# What the driver sends before the pulse pattern, as a lane's serialiser would after power-up
START_UP = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1]


def tap_levels(bits, tap, before):
    """1 while the tap's current sits on txn (txp high). Pre carries b[n+1] and post b[n-1],
    both inverted."""
    padded = np.concatenate(([before], bits, [0]))
    n = np.arange(len(bits)) + 1
    if tap == "main":
        return padded[n]
    if tap == "pre":
        return 1 - padded[n + 1]
    return 1 - padded[n - 1]


def current_pwl(levels, current, first):
    """PWL of a current that follows the levels, bit m of them leaving d8 at first + m."""
    points = [(0.0, current * levels[0])]
    for m in range(1, len(levels)):
        if levels[m] != levels[m - 1]:
            n = first + m
            edge = T0 + (n + LATENCY_UI) * UI + (ODD_SKEW if n % 2 else 0.0)
            points += [(edge - EDGE / 2, current * levels[m - 1]), (edge + EDGE / 2, current * levels[m])]
    return " ".join(f"{time:.12g} {value:.9g}" for time, value in points)


def simulate(folder, codes, bits, first, stop):
    """Pad and far-end differential of the driver sending bits from bit number first on.
    The operating point holds the first bit, as if it had been sent for ever."""
    bits = np.asarray(bits)
    lines = ["linear driver into the channel", f".include {channel_run.NETLIST}",
             "vdd vdd 0 0.7", "rtp vdd txp 50", "rtn vdd txn 50", "cpp txp 0 150f", "cpn txn 0 150f"]
    for tap in ("pre", "main", "post"):
        if codes[tap]:
            levels = tap_levels(bits, tap, bits[0])
            current = codes[tap] * UNIT_CURRENT
            lines.append(f"in_{tap} txn 0 PWL({current_pwl(levels, current, first)})")
            lines.append(f"ip_{tap} txp 0 PWL({current_pwl(1 - levels, current, first)})")
    lines += ["xchannel txp txn rxp rxn 0 channel", "rfp rxp vterm 50", "rfn rxn vterm 50",
              "cfp rxp 0 150f", "cfn rxn 0 150f", "vterm vterm 0 0.7",
              f".tran 1p {stop:.12g} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let pad = v(txp)-v(txn)", "let far = v(rxp)-v(rxn)", "wrdata out.txt pad far",
              ".endc", ".end"]
    channel_run.run_deck("\n".join(lines) + "\n", folder)
    table = channel_run.read_table(Path(folder) / "out.txt", ["time", "pad", "far"])
    if table["time"][-1] < stop * (1 - 1e-9):
        raise AssertionError(f"ngspice stopped at {table['time'][-1]:g} s of {stop:g} s")
    return table


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    runs = []
    bits = synthetic.run_bits()
    sent = np.concatenate((START_UP, bits))
    start = T0 + synthetic.DATA_FROM_UI * UI
    grid = start + synthetic.DT * np.arange(
        (synthetic.DATA_TO_UI - synthetic.DATA_FROM_UI) * synthetic.SAMPLES_PER_UI + 1)
    for index, codes in enumerate(synthetic.RUN_CODES):
        folder = tmp_path_factory.mktemp(f"pulse{index}")
        table = simulate(folder, codes, sent, -len(START_UP), grid[-1])
        runs.append({"codes": codes, "dcc_code": 32, "bits": bits.tolist(), "t0_s": T0,
                     "dt_s": synthetic.DT, "start_s": start,
                     "pad_mv": (1e3 * np.interp(grid, table["time"], table["pad"])).tolist(),
                     "far_mv": (1e3 * np.interp(grid, table["time"], table["far"])).tolist()})
    data = synthetic.blocks_dict(synthetic.tap_shapes([10.0]))
    data["pulse_runs"] = runs
    return lane_model.LaneModel(data)


def test_pulse_runs_agree(model):
    assert max(model.far_end_mismatch_pct()) < 0.5


@pytest.fixture(scope="module")
def lanes(tmp_path_factory):
    bits = prbs.prbs7(lane_model.LEAD_IN_BITS + lane_model.COMPARED_BITS)
    stop = T0 + (bits.size + lane_model.MAX_LATENCY_UI) * UI
    result = {}
    for before in (0, 1):
        sent = np.concatenate(([before] * 8, bits))
        table = simulate(tmp_path_factory.mktemp(f"lane{before}"), CODES, sent, -8, stop)
        window = dict(first_bit=lane_model.LEAD_IN_BITS, n_bits=lane_model.COMPARED_BITS)
        alignment = measure.align_bits(table["time"], table["far"], bits, UI, t0=T0,
                                       max_latency_ui=lane_model.MAX_LATENCY_UI, **window)
        eye = lane_model.Eye(
            measure.eye_height_mv(table["time"], table["far"], bits, UI, alignment, **window),
            measure.eye_width_ui(table["time"], table["far"], bits, UI, alignment, **window))
        result[before] = (table, eye)
    return bits, result


@pytest.mark.parametrize("before", [0, 1])
def test_prbs_eye_agrees(model, lanes, before):
    bits, result = lanes
    table, spice_eye = result[before]
    eye = model.eye(CODES, history=[before])
    assert eye.height_mv == pytest.approx(spice_eye.height_mv, abs=0.5)
    assert eye.width_ui == pytest.approx(spice_eye.width_ui, abs=0.01)

    t_s, v_mv = model.waveform(CODES, bits, history=[before])
    span = (t_s > T0) & (t_s < table["time"][-1])
    difference = np.abs(np.interp(t_s[span], table["time"], table["far"]) * 1e3 - v_mv[span])
    assert difference.max() < 1.0


def test_the_history_shows(model, lanes):
    # The channel's slow tail still carries the state before the data at bit 16, so a
    # model with the wrong history misses
    _, result = lanes
    assert abs(result[1][1].height_mv - result[0][1].height_mv) > 3
    assert abs(model.eye(CODES, history=[0]).height_mv - result[1][1].height_mv) > 3
