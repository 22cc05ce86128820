import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from benches import predriver_edge_post as edge  # noqa: E402
from benches import predriver_post as post  # noqa: E402

STEP = 1e-12


def write_case(folder, name, tau, step=0.3, gain=1.2):
    """A case whose output follows a single pole of tau after a 2 ps input ramp of the given
    size a side, with the matching ac response."""
    t = np.arange(post.T0, post.T0 + 12e-9, STEP)
    ramp = 2e-12
    fall = np.clip((t - post.FALL_EDGE - STEP) / ramp, 0, 1)
    rise = np.clip((t - post.RISE_EDGE - STEP) / ramp, 0, 1)
    into = step * (1 - 2 * fall + 2 * rise)
    out = np.empty_like(into)
    out[0] = gain * into[0]
    alpha = STEP / (tau + STEP)
    for i in range(1, t.size):
        out[i] = out[i - 1] + alpha * (gain * into[i] - out[i - 1])
    rows = np.column_stack([t, 0.5 + out / 2, 0.5 - out / 2, 0.5 + into / 2, 0.5 - into / 2])
    np.savetxt(folder / f"tran_{name}.dat", rows, header="time gp gn inp inn", comments="")
    f = np.logspace(8, 12, 400)
    h = gain / (1 + 2j * math.pi * f * sampled_tau(tau))
    np.savetxt(folder / f"ac_{name}.dat", np.column_stack([f, h.real, h.imag]),
               header="frequency hr hi", comments="")


def sampled_tau(tau):
    """Time constant of the discrete pole that write_case applies."""
    return STEP / math.log(1 + STEP / tau)


def sampled_edge_ps(tau):
    return 1e12 * math.log(9) * sampled_tau(tau)


def test_linear_case_reads_its_pole_on_both_measures(tmp_path):
    write_case(tmp_path, "m_drv_bare", 10e-12, step=0.3)
    result = edge.case_figures(tmp_path, "m_drv_bare")
    assert result["ac_bandwidth_ghz"] == pytest.approx(1e-9 / (2 * math.pi * sampled_tau(10e-12)),
                                                       rel=0.01)
    assert result["edge_to_ac"] == pytest.approx(1.0, abs=0.03)
    assert result["fall_ps"] == pytest.approx(sampled_edge_ps(10e-12), rel=0.03)
    assert result["rise_ps"] == pytest.approx(result["fall_ps"], rel=0.01)
    assert result["input_step_v"] == pytest.approx(0.3, rel=1e-3)
    assert result["output_step_v"] == pytest.approx(0.36, rel=1e-3)


@pytest.mark.parametrize("tau_bare, tau_fai", [(16e-12, 12e-12), (12e-12, 16e-12)])
def test_fai_edge_gain_is_the_edge_ratio(tmp_path, tau_bare, tau_fai):
    results = {}
    for pair in edge.FAI_PAIRS:
        write_case(tmp_path, f"{pair}_bare", tau_bare)
        write_case(tmp_path, f"{pair}_fai", tau_fai)
        results[f"{pair}_bare"] = edge.case_figures(tmp_path, f"{pair}_bare")
        results[f"{pair}_fai"] = edge.case_figures(tmp_path, f"{pair}_fai")
    gains = edge.fai_edge_gains(results)
    expected = sampled_edge_ps(tau_bare) / sampled_edge_ps(tau_fai)
    assert gains["m_drv_fai_edge_gain"] == pytest.approx(expected, rel=0.02)


def test_fai_edge_gain_takes_the_worse_edge():
    results = {f"{pair}_{kind}": {"fall_ps": 20.0, "rise_ps": 20.0}
               for pair in edge.FAI_PAIRS for kind in ("bare", "fai")}
    results["m_c34_bare"] = {"fall_ps": 30.0, "rise_ps": 24.0}
    assert edge.fai_edge_gains(results)["m_c34_fai_edge_gain"] == pytest.approx(1.2)
    results["m_c34_bare"] = {"fall_ps": 24.0, "rise_ps": 30.0}
    assert edge.fai_edge_gains(results)["m_c34_fai_edge_gain"] == pytest.approx(1.2)


def test_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(post.MeasurementError):
        edge.case_figures(tmp_path, "s05_drv")
    write_case(tmp_path, "s05_drv", 10e-12)
    (tmp_path / "ac_s05_drv.dat").write_text("frequency hr hi\n" + "1e9 abc 0\n" * 20)
    with pytest.raises(post.MeasurementError):
        edge.case_figures(tmp_path, "s05_drv")
    with pytest.raises(KeyError):
        edge.fai_edge_gains({})
