import math

import numpy as np
import pytest

from tobalo import dco


def test_overlap_known_answer():
    overlaps = dco.band_overlaps([1.0, 1.8], [2.0, 2.6])
    assert overlaps == pytest.approx([20.0])


def test_overlap_gap_is_negative():
    overlaps = dco.band_overlaps([1.0, 2.1], [2.0, 3.0])
    assert overlaps == pytest.approx([-10.0])


def test_overlap_worst_in_both_orders():
    bottoms = [1.0, 1.5, 2.4]
    tops = [2.0, 2.5, 3.4]
    first = dco.band_overlaps(bottoms, tops)
    assert first == pytest.approx([50.0, 10.0])
    assert min(first) == pytest.approx(10.0)
    second = dco.band_overlaps([1.0, 1.9, 2.4], [2.0, 2.9, 3.4])
    assert second == pytest.approx([10.0, 50.0])
    assert min(second) == pytest.approx(10.0)


@pytest.mark.parametrize("bottoms, tops", [
    ([1.0, 2.0], [0.5, 3.0]),
    ([1.0, 2.0], [2.0]),
    ([1.0], [2.0]),
    ([1.0, float("nan")], [2.0, 3.0]),
])
def test_overlap_bad_input(bottoms, tops):
    with pytest.raises(dco.BenchError):
        dco.band_overlaps(bottoms, tops)


def test_fine_step_matches_explicit_codes():
    bottom, top = 3.0e9, 3.03e9
    step = dco.top_fine_step(bottom, top)
    unit = (bottom ** -2 - top ** -2) / 1023

    def f(code):
        return (bottom ** -2 - code * unit) ** -0.5

    assert step == pytest.approx(f(1023) - f(1022), rel=1e-3)
    assert step == pytest.approx(29.76e3, rel=1e-2)
    assert step > (top - bottom) / 1023


@pytest.mark.parametrize("bottom, top", [(3.03e9, 3.0e9), (3.0e9, 3.0e9), (float("nan"), 3.0e9), (-1.0, 3.0e9)])
def test_fine_step_bad_band(bottom, top):
    with pytest.raises(dco.BenchError):
        dco.top_fine_step(bottom, top)


def test_step_ratio_ideal_bank():
    assert dco.largest_step_ratio([1, 2, 4, 8, 16, 32], 64) == pytest.approx(1.0)


def test_step_ratio_heavy_segment():
    ratio = dco.largest_step_ratio([1, 2, 4, 8, 16, 32], 66)
    assert ratio == pytest.approx(3 / (1053 / 1023))


def test_step_ratio_heavy_top_bit():
    ratio = dco.largest_step_ratio([1, 2, 4, 8, 16, 33], 64)
    assert ratio == pytest.approx(2 / (1024 / 1023))


@pytest.mark.parametrize("bits, segment", [
    ([1, 2, 4, 8, 16], 64),
    ([1, 2, 4, 8, 16, float("nan")], 64),
    ([-1, -2, -4, -8, -16, -32], -64),
])
def test_step_ratio_bad_input(bits, segment):
    with pytest.raises(dco.BenchError):
        dco.largest_step_ratio(bits, segment)


def test_band_fit_adds_bit_capacitance():
    base = 3.0e9 ** -2
    bit_steps = [0.004 * base * (1 << bit) for bit in range(6)]

    def f(coarse):
        return (base - sum(step for bit, step in enumerate(bit_steps) if coarse >> bit & 1)) ** -0.5

    fit = {code: {0: f(code)} for code in dco.FIT_CODES}
    bands = dco.band_fit(fit, 0)
    assert len(bands) == 64
    assert bands[0] == pytest.approx(3.0e9)
    assert bands[63] == pytest.approx(f(63), rel=1e-9)
    assert bands[42] == pytest.approx(f(42), rel=1e-9)


def test_band_fit_needs_every_bit():
    fit = {code: {0: 3.0e9 + code * 1e7} for code in dco.FIT_CODES if code != 8}
    with pytest.raises(dco.BenchError):
        dco.band_fit(fit, 0)


def bank_log(step=0.05e-15, frac_share=1 / 16, prop_share=1 / 32, segment=64):
    steps = {"fine64": segment * step, "frac15": 15 * frac_share * step, "prop96": 96 * prop_share * step}
    for bit in range(6):
        steps[f"bin{bit}"] = (1 << bit) * step
    return "\n".join(f"d_{name} {value:.6e}" for name, value in steps.items()) + "\n"


def test_small_unit_ratios_known_answer():
    ratios = dco.small_unit_ratios(bank_log())
    assert ratios["lsb_af"] == pytest.approx(50.0)
    assert ratios["frac"] == pytest.approx(1 / 16)
    assert ratios["prop"] == pytest.approx(1 / 32)
    assert ratios["step_ratio"] == pytest.approx(1.0)


def test_small_unit_ratios_double_prop():
    ratios = dco.small_unit_ratios(bank_log(prop_share=1 / 16))
    assert ratios["prop"] == pytest.approx(1 / 16)


def test_small_unit_ratios_missing_line():
    log = "\n".join(line for line in bank_log().splitlines() if not line.startswith("d_frac15"))
    with pytest.raises(dco.BenchError):
        dco.small_unit_ratios(log)


def test_small_unit_ratios_garbled_line():
    log = bank_log().replace("d_prop96 ", "d_prop96 nan-ish ")
    with pytest.raises(dco.BenchError):
        dco.small_unit_ratios(log)


def test_small_unit_ratios_wrong_sign():
    with pytest.raises(dco.BenchError):
        dco.small_unit_ratios(bank_log(step=-0.05e-15))


def test_tank_figures_of_a_sine():
    t = np.arange(0, 12e-9, 2e-12)
    phase = 2 * math.pi * 3.2e9 * t
    wave = {
        "time": t,
        "v(tank_p)": 0.5 + 0.45 * np.sin(phase),
        "v(tank_n)": 0.5 - 0.45 * np.sin(phase),
        "i(vcore)": np.full_like(t, -7e-3),
    }
    figures = dco.tank_figures(wave)
    assert figures["frequency_hz"] == pytest.approx(3.2e9, rel=1e-5)
    assert figures["amplitude_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["common_mode_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["core_ma"] == pytest.approx(7.0)


def test_read_wave_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(tank_p)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(dco.BenchError):
        dco.read_wave(path)
    with pytest.raises(dco.BenchError):
        dco.read_wave(tmp_path / "missing.txt")


def test_deck_lines_follow_the_code():
    lines = dco.deck_lines(dco.setting(5, 65, 2, 48))
    driven = {line.split()[1]: line.split()[2] for line in lines}
    assert driven["coarse0"] == "vdd" and driven["coarse1"] == "vss" and driven["coarse2"] == "vdd"
    assert driven["fine_bin0"] == "vdd" and driven["fine_bin1"] == "vss"
    assert driven["fine_therm0"] == "vdd" and driven["fine_therm1"] == "vss"
    assert driven["frac1"] == "vdd" and driven["frac2"] == "vss"
    assert driven["prop47"] == "vdd" and driven["prop48"] == "vss"
    assert all(line.endswith("sg13g2_buf_1") for line in lines)


def test_deck_lines_reject_out_of_range():
    with pytest.raises(ValueError):
        dco.deck_lines(dco.setting(64, 0))
    with pytest.raises(ValueError):
        dco.deck_lines(dco.setting(0, 1024))
