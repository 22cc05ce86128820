"""Lane model on synthetic pulse runs with known pulses and channels."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel_run, measure, prbs  # noqa: E402
from model import channel, lane_model  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from tests import model_synthetic as synthetic  # noqa: E402

TAPS = synthetic.TAPS
ONE_POLE_HZ = 8e9


def _unity(frequency):
    return np.ones(np.shape(frequency), dtype=complex)


def _one_pole(frequency):
    return 1 / (1 + 1j * np.asarray(frequency) / ONE_POLE_HZ)


unity = lane_model.Bench(_unity)
one_pole = lane_model.Bench(_one_pole)


def raised_cosine(tau, centre, width=1.0):
    x = (tau - centre) / width
    return np.where(np.abs(x) < 1, 0.5 * (1 + np.cos(np.pi * x)), 0.0)


SMOOTH_CURSORS = {-1: 0.1, 0: 1.0, 1: 0.3}


def smooth_shapes(cursors=SMOOTH_CURSORS, odd_tail=0.4, ripple=0.02):
    """Main cursors (x10 mV a unit) on raised cosines of 1 UI, pre and post inverted one UI
    either side, a slow bump on odd bits only, and clock ripple on the all-zero level."""
    def pulse(tap, parity, tau):
        shift = {"pre": -1.0, "main": 0.0, "post": 1.0}[tap]
        sign = 1.0 if tap == "main" else -1.0
        delay = synthetic.LATENCY_UI + shift
        value = sum(10 * cursor * raised_cosine(tau, delay + j) for j, cursor in cursors.items())
        if parity:
            value = value + odd_tail * raised_cosine(tau, delay + 9, 2.0)
        return sign * value

    def level(tap, phase):
        sign = 1.0 if tap == "main" else -1.0
        # Minus half the mean of all ones, the odd bump counting on every second bit
        return sign * -(5.0 * sum(cursors.values()) + 0.5 * odd_tail) + synthetic.ripple(phase, ripple)

    return synthetic.Shapes(pulse, level)


@pytest.fixture(scope="module")
def shapes():
    return smooth_shapes()


@pytest.fixture(scope="module")
def model(shapes):
    return lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)


def _pulse_time(model):
    return lane_model.PULSE_WINDOW_UI[0] + np.arange(model.pad_unit.shape[2]) / model.samples_per_ui


# Pulses from the runs


def test_per_unit_pulses_come_back(model, shapes):
    tau = _pulse_time(model)
    for parity in (0, 1):
        for index, tap in enumerate(TAPS):
            known = shapes.pulse(tap, parity, tau)
            assert np.max(np.abs(model.pad_unit[parity, index] - known)) < 1e-9, (tap, parity)
    phase = np.arange(2 * model.samples_per_ui) / model.samples_per_ui
    for index, tap in enumerate(TAPS):
        assert np.allclose(model.far_level_unit[index], shapes.level(tap, phase), atol=1e-9)
    assert max(model.pad_residual_pct()) < 1e-9
    assert max(model.far_end_mismatch_pct()) < 1e-9


@pytest.mark.parametrize("drift, largest", [
    (lambda tau: 0.02 * (tau - 40) + 0.001 * (tau - 40) ** 2, 1e-9),
    (lambda tau: 6.0 * np.exp(-(tau - 25) / 20), 0.002)])
def test_start_up_drift_is_taken_off(shapes, drift, largest):
    # A drift of every run's pad left over from its start-up, quadratic (fitted exactly) or
    # a decay from 6 mV with a 20 UI time constant, against pulses of 10 mV a unit. The far
    # end is left without it, because there the start-up is taken as earlier bits.
    data = synthetic.blocks_dict(shapes, drift=drift, far=shapes.waveform)
    model = lane_model.LaneModel(data, bench=unity)
    tau = _pulse_time(model)
    for parity in (0, 1):
        for index, tap in enumerate(TAPS):
            known = shapes.pulse(tap, parity, tau)
            assert np.max(np.abs(model.pad_unit[parity, index] - known)) < largest * 10, (tap, parity)
    assert max(model.far_end_mismatch_pct()) < 100 * largest


def test_pulse_is_linear_in_the_codes(model, shapes):
    codes = {"pre": 3, "main": 45, "post": 15}
    t_s, v_mv = model.pulse(codes, 1, side="pad")
    tau = t_s / synthetic.UI
    known = sum(codes[tap] * shapes.pulse(tap, 1, tau) for tap in TAPS)
    assert np.max(np.abs(v_mv - known)) < 1e-8


def test_runs_off_the_model_grid(shapes):
    # A run that starts between grid points is interpolated onto it
    data = synthetic.blocks_dict(shapes, start_ui=synthetic.DATA_FROM_UI + 0.5 / synthetic.SAMPLES_PER_UI)
    model = lane_model.LaneModel(data, bench=unity)
    tau = _pulse_time(model)
    known = shapes.pulse("main", 0, tau)
    assert np.max(np.abs(model.pad_unit[0, 1] - known)) < 0.02 * np.max(known)


def test_far_end_through_a_known_one_pole(shapes):
    tau_s = 1 / (2 * math.pi * ONE_POLE_HZ)
    sub = 8
    step = synthetic.DT / sub

    def far(codes, bits, tau):
        # RK4 on the analytic pad waveform, started 20 UI early on the all-zero level
        fine = tau[0] - 20 + np.arange((20 * synthetic.SAMPLES_PER_UI + tau.size - 1) * sub + 1) / (
            synthetic.SAMPLES_PER_UI * sub)
        x = shapes.waveform(codes, bits, fine)
        middle = shapes.waveform(codes, bits, fine + 0.5 / (synthetic.SAMPLES_PER_UI * sub))
        y = np.empty_like(x)
        y[0] = x[0]
        for i in range(x.size - 1):
            k1 = (x[i] - y[i]) / tau_s
            k2 = (middle[i] - y[i] - step / 2 * k1) / tau_s
            k3 = (middle[i] - y[i] - step / 2 * k2) / tau_s
            k4 = (x[i + 1] - y[i] - step * k3) / tau_s
            y[i + 1] = y[i] + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        return y[20 * synthetic.SAMPLES_PER_UI * sub::sub]

    data = synthetic.blocks_dict(shapes, far=far)
    assert max(lane_model.LaneModel(data, bench=one_pole).far_end_mismatch_pct()) < 0.05

    # The same runs taken through no channel miss by the pole's droop
    assert min(lane_model.LaneModel(data, bench=unity).far_end_mismatch_pct()) > 10


def test_pad_tail_beyond_the_window(shapes):
    # A short current into a pad whose admittance has a slow branch (500 ohm and 20 pF,
    # about 170 UI) gives pad pulses with a 5 % tail that runs far past the window
    def admittance(frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return 1 / 25.0 + 1j * omega * 20e-12 / (1 + 1j * omega * 500.0 * 20e-12)

    points = 1 << 16
    step = synthetic.DT
    tau = np.arange(points) / synthetic.SAMPLES_PER_UI
    frequency = np.fft.rfftfreq(points, step)
    current = {(tap, parity): np.fft.rfft(shapes.pulse(tap, parity, tau) / 25.0)
               for tap in TAPS for parity in (0, 1)}
    long_pulses = {key: np.fft.irfft(value / admittance(frequency), points)
                   for key, value in current.items()}
    pad = synthetic.Shapes(lambda tap, parity, t: np.interp(t, tau, long_pulses[tap, parity]),
                           shapes.level)
    data = synthetic.blocks_dict(pad)

    codes = {"pre": 0, "main": 63, "post": 0}
    known = 63 * long_pulses["main", 0]
    offset = lane_model.PULSE_WINDOW_UI[0] * synthetic.SAMPLES_PER_UI
    for bench, largest in ((lane_model.Bench(_unity, admittance), 0.001), (unity, None)):
        model = lane_model.LaneModel(data, bench=bench)
        _, v_mv = model.pulse(codes, 0, side="pad")
        span = min(v_mv.size, known.size - offset)
        error = np.max(np.abs(v_mv[:span] - known[offset:offset + span])) / np.max(known)
        area = abs(v_mv.sum() / known.sum() - 1)
        if largest:
            assert error < largest and area < 0.002
        else:
            assert area > 0.02


def test_mismatch_figure_scales(shapes):
    # Far-end pulses 10 % larger than the pad's on the same level: 0.1 / 1.1 of the peak,
    # less the share that the start-up fit takes up (3 to 6 % of it on these shapes)
    def far(codes, bits, tau):
        level = shapes.waveform(codes, np.zeros_like(bits), tau)
        return level + 1.1 * (shapes.waveform(codes, bits, tau) - level)
    data = synthetic.blocks_dict(shapes, far=far)
    figures = lane_model.LaneModel(data, bench=unity).far_end_mismatch_pct()
    for figure in figures:
        assert 0.9 * 100 * 0.1 / 1.1 < figure < 100 * 0.1 / 1.1


def test_runs_that_cannot_be_solved(shapes):
    # The only even one's window runs off the end of the data
    bits = synthetic.run_bits()
    bits[[synthetic.EVEN_ONE, 44]] = 0, 1
    with pytest.raises(ModelError, match=r"pulse_runs\[0\]: its bits and span"):
        lane_model.LaneModel(synthetic.blocks_dict(shapes, bits=bits), bench=unity)

    # Odd bits are sent at only two code sets
    def even_only(data):
        bits = data["pulse_runs"][2]["bits"]
        bits[synthetic.ODD_ONE] = 0
    data = synthetic.altered(synthetic.blocks_dict(shapes), even_only)
    with pytest.raises(ModelError, match="odd bits"):
        lane_model.LaneModel(data, bench=unity)

    # One run starts its bits a UI late against clk8
    data = synthetic.altered(synthetic.blocks_dict(shapes),
                             lambda d: d["pulse_runs"][1].update(t0_s=synthetic.T0 + synthetic.UI))
    with pytest.raises(ModelError, match="t0_s"):
        lane_model.LaneModel(data, bench=unity)


# Waveform and eye


@pytest.mark.parametrize("history", [None, [0], [1], [1, 1, 0]])
def test_waveform_is_the_superposition(model, shapes, history):
    codes = {"pre": 2, "main": 47, "post": 14}
    bits = prbs.prbs7(40)
    t_s, v_mv = model.waveform(codes, bits, history=history)

    # The history repeated over a whole number of level periods, long enough for the pulses
    pattern = bits[:8] if history is None else np.asarray(history)
    earlier = np.tile(pattern, 64 // len(pattern) * 8)
    tau = (t_s - synthetic.T0) / synthetic.UI + earlier.size
    known = shapes.waveform(codes, np.concatenate((earlier, bits)), tau)
    assert np.max(np.abs(v_mv - known)) < 1e-8
    assert t_s[0] == pytest.approx(synthetic.T0)
    assert t_s[-1] > synthetic.T0 + (40 + lane_model.MAX_LATENCY_UI) * synthetic.UI


def test_eye_matches_the_measurement_of_the_known_waveform(model, shapes):
    codes = {"pre": 4, "main": 44, "post": 15}
    bits = prbs.prbs7(lane_model.LEAD_IN_BITS + lane_model.COMPARED_BITS)
    t_s, _ = model.waveform(codes, bits, history=[0])
    v = shapes.waveform(codes, bits, (t_s - synthetic.T0) / synthetic.UI) * 1e-3
    window = dict(first_bit=16, n_bits=256)
    alignment = measure.align_bits(t_s, v, bits, synthetic.UI, t0=synthetic.T0, max_latency_ui=24,
                                   **window)
    height = measure.eye_height_mv(t_s, v, bits, synthetic.UI, alignment, **window)
    width = measure.eye_width_ui(t_s, v, bits, synthetic.UI, alignment, **window)
    eye = model.eye(codes, history=[0])
    assert eye.height_mv == pytest.approx(height, abs=1e-6)
    assert eye.width_ui == pytest.approx(width, abs=1e-9)
    assert 100 < eye.height_mv < 600 and 0.3 < eye.width_ui < 1


def test_codes_out_of_range_fail(model):
    for codes in ({"pre": 16, "main": 40, "post": 0}, {"pre": 0, "main": 64, "post": 0},
                  {"pre": 0, "main": 40, "post": 32}, {"pre": 10, "main": 40, "post": 20},
                  {"pre": -1, "main": 40, "post": 0}, {"pre": 0, "main": 40.0, "post": 0},
                  {"main": 40, "post": 0}):
        for call in (model.eye, model.peak_distortion, model.budget):
            with pytest.raises(ModelError):
                call(codes)
        with pytest.raises(ModelError):
            model.waveform(codes, [0, 1, 1, 0])
    with pytest.raises(ModelError, match="bits"):
        model.waveform({"pre": 0, "main": 40, "post": 0}, [0, 2, 1])


# Peak distortion and budget


@pytest.fixture(scope="module")
def knot_model():
    # Cursors 0.1, 1, 0.4, -0.1 (x10 mV a unit), straight between whole UIs, centred level
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0])
    return lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)


def test_peak_distortion_of_a_hand_computed_pulse(knot_model):
    # Height 63 * (10 - 1 - 4 - 1) mV at the main cursor. The height falls by 1.0 a UI
    # sampling later (zero at 0.4 UI) and by 0.9 sampling earlier, then by 1.9 once the
    # second post-cursor changes sign at 0.2 UI (zero at 0.3 UI), so the width is 0.7 UI.
    eye = knot_model.peak_distortion({"pre": 0, "main": 63, "post": 0})
    assert eye.height_mv == pytest.approx(252.0, abs=1e-9)
    assert eye.width_ui == pytest.approx(0.7, abs=1e-9)


def test_peak_distortion_takes_the_worse_parity():
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0], odd_scale=0.8)
    model = lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)
    even, odd = 10 - 1 - 4 - 1, 0.8 * (10 - 1 - 4 - 1)
    # Odd bits are decided against even neighbours and the reverse, and the levels of
    # the two patterns differ, so the worse parity bounds the eye from above
    height = model.peak_distortion({"pre": 0, "main": 63, "post": 0}).height_mv
    assert height <= 63 * odd + 1e-9
    assert height < 63 * even - 1


def test_budget_adds_up(knot_model, model):
    for source, codes in ((knot_model, {"pre": 0, "main": 63, "post": 0}),
                          (model, {"pre": 3, "main": 44, "post": 16})):
        terms = source.budget(codes)
        height = sum(value for name, value in terms.items()
                     if name.endswith("_mv") and name != "eye_height_mv")
        width = sum(value for name, value in terms.items()
                    if name.endswith("_ui") and name != "eye_width_ui")
        eye = source.eye(codes)
        assert height == pytest.approx(eye.height_mv, abs=1e-9)
        assert width == pytest.approx(eye.width_ui, abs=1e-9)
        assert terms["eye_height_mv"] == eye.height_mv

    terms = knot_model.budget({"pre": 0, "main": 63, "post": 0})
    assert terms["main_cursor_mv"] == pytest.approx(630.0)
    assert terms["precursor_isi_mv"] == pytest.approx(-63.0)
    assert terms["postcursor_isi_mv"] == pytest.approx(-315.0)
    assert terms["even_odd_mv"] == pytest.approx(0.0, abs=1e-9)
    assert terms["isi_ui"] == pytest.approx(-0.3, abs=1e-9)
    assert terms["offset_ui"] == pytest.approx(0.0, abs=1e-9)


def test_budget_names_the_pre_and_post_sides():
    # A pulse with only a pre-cursor must not book it as post-cursor ISI
    shapes = synthetic.tap_shapes([2.0, 10.0])
    model = lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)
    terms = model.budget({"pre": 0, "main": 63, "post": 0})
    assert terms["precursor_isi_mv"] == pytest.approx(-126.0)
    assert terms["postcursor_isi_mv"] == pytest.approx(0.0, abs=1e-9)


# Search


# With positive cursors only, every set that does not over-equalise gives the same height,
# so a second post-cursor is added to make the optimum unique (pre 5, main 45, post 13).
PLANTED_CURSORS = {-1: 0.12, 0: 1.0, 1: 0.35, 2: 0.1}


def _cursor_height(codes, cursors=PLANTED_CURSORS):
    """Worst-case height in mV at the main cursor of the smooth shapes, by hand."""
    total = {}
    for j, value in cursors.items():
        for offset, units in ((0, codes["main"]), (-1, -codes["pre"]), (1, -codes["post"])):
            total[j + offset] = total.get(j + offset, 0.0) + units * value
    return 10 * (total[0] - sum(abs(value) for j, value in total.items() if j))


def test_search_finds_the_planted_optimum(monkeypatch):
    shapes = smooth_shapes(PLANTED_CURSORS, odd_tail=0.0, ripple=0.0)
    model = lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)
    sets = [{"pre": r, "main": 63 - r - s, "post": s} for r in range(16) for s in range(32)]
    ranked = sorted(sets, key=_cursor_height, reverse=True)
    assert ranked[0] == {"pre": 5, "main": 45, "post": 13}
    assert _cursor_height(ranked[0]) - _cursor_height(ranked[1]) > 0.5

    seen = []
    measured = lane_model.LaneModel.eye

    def recording(self, codes, *args, **kwargs):
        seen.append(dict(codes))
        return measured(self, codes, *args, **kwargs)

    monkeypatch.setattr(lane_model.LaneModel, "eye", recording)
    codes, eye = model.search()
    assert codes == ranked[0]
    # The lane's phase scan may miss the pulse peak by up to 1/256 UI
    assert eye.height_mv == pytest.approx(_cursor_height(codes), abs=0.2)
    assert seen and all(sum(item.values()) == 63 for item in seen)


def test_search_never_returns_more_than_63_units(model):
    codes, eye = model.search()
    assert sum(codes.values()) == 63
    assert 0 <= codes["pre"] <= 15 and 0 <= codes["post"] <= 31
    assert eye == model.eye(codes)


def test_height_bound_holds(model):
    rng = np.random.default_rng(7)
    sets = [{"pre": int(r), "main": 63 - int(r) - int(s), "post": int(s)}
            for r, s in zip(rng.integers(0, 16, 12), rng.integers(0, 32, 12))]
    sets.append({"pre": 15, "main": 17, "post": 31})
    bounds = model._height_bounds(sets)
    for codes, bound in zip(sets, bounds):
        assert model.eye(codes).height_mv <= bound + 1e-9


# Partner's figure


@pytest.mark.parametrize("eye, figure", [
    (0.0, 128), (1.9, 128), (2.0, 129), (-0.1, 127), (-2.0, 127), (60.0, 158),
    (253.9, 254), (254.0, 255), (400.0, 255), (-255.9, 0), (-256.0, 0), (-1000.0, 0)])
def test_fom(eye, figure):
    assert lane_model.fom(eye) == figure


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "60", None, True])
def test_fom_refuses_garbage(bad):
    with pytest.raises(ModelError):
        lane_model.fom(bad)


# Channel transfer


def test_far_end_transfer_against_s21():
    # With a plain 50 ohm far end, S21 = 2 T Zin / (Zin + 50) for a 50 ohm source
    frequency = np.array([0.0, 1e8, 2e9, 8e9, 16e9])
    transfer = channel.far_end_transfer(frequency, capacitance=0.0)
    lad = channel.ladder()
    load = 50.0
    omega = 2 * math.pi * frequency
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)
    for k, node in enumerate(lad.shunts):
        if k > 0:
            z = channel._series_impedance(lad.series[k - 1], omega, "odd")
            b, d = a * z + b, c * z + d
        y = channel._shunt_admittance(node, omega, "odd")
        a, c = a + b * y, c + d * y
    z_in = (a * load + b) / (c * load + d)
    assert np.allclose(channel.s21(frequency), 2 * transfer * z_in / (z_in + 50), rtol=1e-9)
    assert np.allclose(channel.input_admittance(frequency, capacitance=0.0), 1 / z_in, rtol=1e-9)
    assert transfer[0].real == pytest.approx(50 / 54, rel=1e-9)
    assert channel.input_admittance(0.0)[0].real == pytest.approx(1 / 54, rel=1e-9)


def test_far_end_capacitance_lowers_the_top():
    loaded = np.abs(channel.far_end_transfer([8e9, 16e9]))
    bare = np.abs(channel.far_end_transfer([8e9, 16e9], capacitance=0.0))
    assert np.all(loaded < bare)
    with pytest.raises(ValueError):
        channel.far_end_transfer([1e9], resistance=0.0)


FAR_END_DECK = """far end of the loaded channel
.include {netlist}
vp sp 0 pulse(0 0.3 50p 10p 10p 52.5p 1)
vn sn 0 pulse(0 -0.3 50p 10p 10p 52.5p 1)
rsp sp inp 50
rsn sn inn 50
cpp inp 0 150f
cpn inn 0 150f
xchannel inp inn outp outn 0 channel
rfp outp vterm 50
rfn outn vterm 50
cfp outp 0 150f
cfn outn 0 150f
vterm vterm 0 0.7
.tran 1p 8n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let pad = v(inp)-v(inn)
let far = v(outp)-v(outn)
wrdata far.txt pad far
.endc
.end
"""


def test_far_end_transfer_against_ngspice(tmp_path):
    # One bit into the channel netlist with the lane's far end. T(f) on the pad waveform,
    # on the model's grid, must give ngspice's far end to 0.3 % of its peak (0.08 % seen,
    # the rest is trapezoidal integration at 1 ps).
    channel_run.run_deck(FAR_END_DECK.format(netlist=channel_run.NETLIST), tmp_path)
    table = channel_run.read_table(tmp_path / "far.txt", ["time", "pad", "far"])
    assert table["time"][-1] >= 8e-9 * (1 - 1e-9)
    step = synthetic.UI / 16
    grid = np.arange(0, 8e-9, step)
    pad = np.interp(grid, table["time"], table["pad"])
    far = np.interp(grid, table["time"], table["far"])
    points = 1 << math.ceil(math.log2(4 * grid.size))
    frequency = np.fft.rfftfreq(points, step)

    def miss(transfer, shift=0.0):
        model = np.fft.irfft(np.fft.rfft(pad, points) * transfer, points)[:grid.size]
        return np.max(np.abs(np.interp(grid - shift, grid, model) - far)) / np.max(np.abs(far))

    assert miss(channel.far_end_transfer(frequency)) < 0.003
    assert miss(channel.far_end_transfer(frequency, capacitance=0.0)) > 0.03
    assert miss(channel.far_end_transfer(frequency), shift=1e-12) > 0.01


# Check runs, which the solve never sees

def test_check_run_of_superposed_taps_agrees(shapes):
    data = synthetic.blocks_dict(shapes, check=synthetic.CHECK_CODES)
    model = lane_model.LaneModel(data, bench=unity)
    reference = lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)
    assert np.array_equal(model.far_unit, reference.far_unit)
    assert max(model.check_pulse_error_pct()) < 1e-9


def test_check_error_scales(shapes):
    # A check run whose pulses are 10 % larger than the taps' sum, as in the mismatch figure
    def far(codes, bits, tau):
        level = shapes.waveform(codes, np.zeros_like(bits), tau)
        return level + 1.1 * (shapes.waveform(codes, bits, tau) - level)

    data = synthetic.blocks_dict(shapes, check=synthetic.CHECK_CODES, check_far=far)
    model = lane_model.LaneModel(data, bench=unity)
    assert max(model.far_end_mismatch_pct()) < 1e-9
    # the start-up fit moves the figure by under 5 % of itself on these shapes
    [figure] = model.check_pulse_error_pct()
    assert figure == pytest.approx(100 * 0.1 / 1.1, rel=0.05)


def test_check_error_needs_a_check_run(model):
    with pytest.raises(ModelError, match="no check run"):
        model.check_pulse_error_pct()
