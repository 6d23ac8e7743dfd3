import numpy as np
import pytest

from tobalo import loop


def phase_state(lead_s, drift_hz=0.0):
    """Phase model state whose divided edge leads each reference edge by lead_s."""
    t = np.linspace(0, 200e-9, 20001)
    phase = loop.REF_HZ * lead_s + drift_hz * t / loop.RATIO
    return t, phase


@pytest.mark.parametrize("lead", [3e-12, -3e-12, 250e-12, -1.7e-9])
def test_divided_edge_errors_known_lead(lead):
    t, phase = phase_state(lead)
    ref_edges = np.arange(3, 18) * loop.REF_PERIOD
    errors = loop.divided_edge_errors(t, phase, ref_edges)
    # a phase ahead by lead puts the divided edge lead seconds before the reference edge
    assert errors == pytest.approx(np.full(len(ref_edges), -lead), abs=1e-16)


def test_divided_edge_errors_follow_a_frequency_offset():
    t, phase = phase_state(0.0, drift_hz=3.2e6)
    ref_edges = np.arange(3, 18) * loop.REF_PERIOD
    errors = loop.divided_edge_errors(t, phase, ref_edges)
    # 100 kHz of divided offset moves the edge 10 ps earlier every reference cycle
    assert np.diff(errors) == pytest.approx(np.full(len(errors) - 1, -1e-11), rel=1e-3)


def test_gains_scale_with_the_measured_lsb():
    narrow = loop.gains(dict(lsb_hz=22.5e3, kprop=703.0))
    coarse = loop.gains(dict(lsb_hz=45e3, kprop=1406.0))
    assert narrow["kp_narrow"] == 23 and coarse["kp_narrow"] == 11
    assert narrow["kp_wide"] == 100 and coarse["kp_wide"] == loop.KP_WIDE_MIN
    assert narrow["ki_wide"] == pytest.approx(2 * coarse["ki_wide"], rel=0.01)
    assert narrow["ki_narrow"] == round(23 / 32 / 128 * 16384)
