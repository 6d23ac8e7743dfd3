import math

import numpy as np
import pytest

from tobalo import noise

PHASES = np.arange(32) / 32
CHARGE = 1e-15


def test_isf_of_a_sine():
    table = noise.isf(PHASES, 0.02 * np.sin(2 * np.pi * PHASES), CHARGE)
    assert table["rms"] == pytest.approx(0.02 / CHARGE / math.sqrt(2), rel=1e-9)
    assert abs(table["dc"]) < 1e-6 * table["rms"]


def test_isf_keeps_the_sign_of_its_dc():
    shifts = 0.005 + 0.02 * np.sin(2 * np.pi * PHASES)
    assert noise.isf(PHASES, shifts, CHARGE)["dc"] == pytest.approx(0.005 / CHARGE)
    assert noise.isf(PHASES, -shifts, CHARGE)["dc"] == pytest.approx(-0.005 / CHARGE)


def test_isf_sorts_the_kicks_with_their_shifts():
    shifts = np.sin(2 * np.pi * PHASES)
    order = np.random.default_rng(7).permutation(len(PHASES))
    table = noise.isf(PHASES[order], shifts[order], 1.0)
    assert np.allclose(table["h"], shifts)


def test_uneven_kicks_are_weighted_by_their_span():
    phases = np.r_[np.arange(16) / 32, 0.5 + np.arange(8) / 16]
    table = noise.isf(phases, np.ones(len(phases)), 1.0)
    assert table["dc"] == pytest.approx(1.0)
    assert table["weights"].sum() == pytest.approx(1.0)


def test_white_phase_noise_matches_hajimiri_and_lee():
    q_max = 0.5e-12
    density = 4e-23
    table = noise.isf(PHASES, -np.sin(2 * np.pi * PHASES) / q_max * CHARGE, CHARGE)
    c = noise.dco_white(table, PHASES, np.full(len(PHASES), density))
    offset = 1e6
    expected = 0.5 * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert noise.dco_spectrum(c, 0.0)(offset) == pytest.approx(expected, rel=0.02)


def test_flicker_goes_through_the_dc_value():
    density = 1e-16
    h = 2e11 + 1e12 * np.sin(2 * np.pi * PHASES)
    table = noise.isf(PHASES, h * CHARGE, CHARGE)
    c = noise.dco_flicker(table, PHASES, {"m1": np.full(len(PHASES), density)})
    assert c == pytest.approx((2e11) ** 2 * density / (2 * (2 * math.pi) ** 2), rel=1e-6)
    two = noise.dco_flicker(table, PHASES, {"m1": np.full(32, density), "m2": np.full(32, density)})
    assert two == pytest.approx(2 * c)


def test_pushed_tail_noise():
    spectrum = noise.pushed(-3.3e9, lambda f: np.full(np.shape(f), 1e-22))
    assert spectrum(1e6) == pytest.approx(3.3e9 ** 2 * 1e-22 / (2 * 1e12))


def test_jitter_of_a_known_spectrum():
    c = 1e-2
    band = (1e4, 5e7)
    expected = math.sqrt(2 * c * (1 / band[0] - 1 / band[1])) / (2 * math.pi * 3.2e9)
    found = noise.jitter_from_spectrum(lambda f: c / f ** 2, 3.2e9, band, points=20000)
    assert found == pytest.approx(expected, rel=1e-3)


def test_edge_jitter_and_its_floor():
    assert noise.edge_jitter(1e-16, 1e9, 1e10) == pytest.approx(1e-12)
    floor = noise.edge_floor(0.3e-12, 1e8)
    assert noise.dbc(floor) == pytest.approx(10 * math.log10((2 * math.pi * 1e8 * 0.3e-12) ** 2 / 1e8 / 2))


def test_divider_is_marked_not_simulated():
    assert noise.divider_source()["simulated"] is False


@pytest.mark.parametrize("phases, shifts, charge", [
    (PHASES[:8], np.ones(7), CHARGE),
    (PHASES[:8], np.r_[np.ones(7), np.nan], CHARGE),
    (PHASES[:8] + 1, np.ones(8), CHARGE),
    (PHASES[:8], np.ones(8), 0.0),
    (np.zeros(8), np.ones(8), CHARGE),
    (PHASES[:2], np.ones(2), CHARGE),
])
def test_bad_kicks_fail(phases, shifts, charge):
    with pytest.raises(noise.NoiseError):
        noise.isf(phases, shifts, charge)


def test_bad_densities_fail():
    table = noise.isf(PHASES, np.sin(2 * np.pi * PHASES), 1.0)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.dco_white(table, PHASES, -np.ones(32))
    with pytest.raises(noise.NoiseError, match="phases"):
        noise.dco_flicker(table, PHASES, {"m1": np.ones(5)})
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.dco_spectrum(1.0, 0.0)(0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-16, 0.0, 1e9)
