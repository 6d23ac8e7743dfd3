from pathlib import Path

import numpy as np
import pytest

from tobalo import measure
from tobalo.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(frequency_hz, cycles, points_per_cycle=200, delay_s=0.0, start_s=0.0):
    t = start_s + np.arange(int(cycles * points_per_cycle) + 1) / (frequency_hz * points_per_cycle)
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * frequency_hz * (t - delay_s))


def square(period_s, high_s, edge_s, cycles, step_s):
    # trapezoid that rises from 0 to 1.2 V starting at each multiple of period_s
    t = np.arange(round(cycles * period_s / step_s)) * step_s
    phase = np.mod(t, period_s)
    v = np.clip(phase / edge_s, 0, 1) - np.clip((phase - high_s) / edge_s, 0, 1)
    return t, 1.2 * v


# crossings

def test_crossings_rise_and_fall_of_a_sine():
    t, v = sine(1e9, 5, delay_s=0.1e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    np.testing.assert_allclose(rises, 0.1e-9 + np.arange(5) * 1e-9, atol=1e-14)
    np.testing.assert_allclose(falls, 0.6e-9 + np.arange(5) * 1e-9, atol=1e-14)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9])


def test_crossings_rise_and_fall_of_a_square_are_not_swapped():
    t, v = square(10e-9, 3e-9, 0.1e-9, 3, 0.01e-9)
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "rise")[:2], [0.05e-9, 10.05e-9], atol=1e-14)
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "fall")[:2], [3.05e-9, 13.05e-9], atol=1e-14)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "equal length"),
    (np.zeros((2, 2)), np.zeros((2, 2)), "one-dimensional"),
    ([0.0], [0.0], "at least two points"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "not finite"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "increase strictly"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "increase strictly"),
])
def test_crossings_refuse_a_garbled_waveform(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_refuse_an_unknown_edge_and_a_bad_level():
    with pytest.raises(MeasureError, match="'rise' or 'fall'"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
    with pytest.raises(MeasureError, match="level must be finite"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], float("nan"))


# periods and frequency

def test_periods_of_the_dco_sine():
    t, v = sine(3.2e9, 20)
    np.testing.assert_allclose(measure.periods(t, v, 0.6), 312.5e-12, rtol=1e-6)
    np.testing.assert_allclose(measure.periods(t, v, 0.6, "fall"), 312.5e-12, rtol=1e-6)


def test_periods_follow_a_frequency_step():
    t, v = square(10e-9, 5e-9, 0.1e-9, 2, 0.005e-9)
    t2, v2 = square(5e-9, 2.5e-9, 0.1e-9, 2, 0.005e-9)
    t = np.concatenate([t, t2 + 20e-9])
    v = np.concatenate([v, v2])
    np.testing.assert_allclose(measure.periods(t, v, 0.6), [10e-9, 10e-9, 5e-9], rtol=1e-6)


def test_frequency_of_the_dco_and_the_reference():
    t, v = sine(3.2e9, 20, delay_s=37e-12)
    assert measure.frequency(t, v, 0.6) == pytest.approx(3.2e9, rel=1e-6)
    t, v = square(10e-9, 3e-9, 0.1e-9, 6, 0.01e-9)
    assert measure.frequency(t, v, 0.6, "fall") == pytest.approx(100e6, rel=1e-6)


@pytest.mark.parametrize("function", [measure.periods, measure.frequency])
def test_period_and_frequency_need_two_edges(function):
    t, v = sine(1e9, 1.0, delay_s=0.2e-9)
    with pytest.raises(MeasureError, match="fewer than two rise edges"):
        function(t, v, 0.6)
    with pytest.raises(MeasureError, match="fewer than two"):
        function(t, np.full_like(t, 0.6), 0.9)


# duty

@pytest.mark.parametrize("high_s, expected", [(3e-9, 0.3), (7e-9, 0.7)])
def test_duty_of_a_square(high_s, expected):
    t, v = square(10e-9, high_s, 0.1e-9, 5, 0.01e-9)
    assert measure.duty(t, v, 0.6) == pytest.approx(expected, abs=1e-5)


def test_duty_of_the_inverted_square_is_the_complement():
    t, v = square(10e-9, 3e-9, 0.1e-9, 5, 0.01e-9)
    assert measure.duty(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=1e-5)


def test_duty_of_a_sine_above_its_middle():
    t, v = sine(400e6, 10)
    level = 0.6 + 0.6 * np.sin(2 * np.pi * 0.05)
    assert measure.duty(t, v, level) == pytest.approx(0.4, abs=1e-4)


def test_duty_refuses_a_glitch_and_a_flat_line():
    t, v = square(10e-9, 5e-9, 0.1e-9, 3, 0.01e-9)
    v[(t > 12e-9) & (t < 12.5e-9)] = 0.0
    with pytest.raises(MeasureError, match="runt"):
        measure.duty(t, v, 0.6)
    with pytest.raises(MeasureError, match="fewer than two rising edges"):
        measure.duty(t, np.zeros_like(t), 0.6)


# read_wrdata

def test_read_wrdata_keeps_the_vectors_apart():
    time, (first, second) = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    np.testing.assert_allclose(time, np.arange(6) * 50e-12)
    np.testing.assert_allclose(first, [0.6, 1.2, 0.6, 0.0, 0.6, 1.2], atol=1e-8)
    np.testing.assert_allclose(second, -0.25 * np.arange(6))


def test_read_wrdata_feeds_the_crossings():
    time, (first, _) = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert measure.crossings(time, first, 0.3, "fall") == pytest.approx([125e-12])


@pytest.mark.parametrize("name, count, message", [
    ("wrdata_missing.txt", 2, "cannot be read"),
    ("wrdata_empty.txt", 2, "holds no data"),
    ("wrdata_short_row.txt", 2, "line 4: 3 columns where 4 are expected"),
    ("wrdata_two_vectors.txt", 1, "line 1: 4 columns where 2 are expected"),
    ("wrdata_names.txt", 2, "line 1: not a number"),
    ("wrdata_split_time.txt", 2, "vector 2 differs"),
    ("wrdata_repeated_time.txt", 2, "line 2: time does not rise"),
    ("wrdata_two_vectors.txt", 0, "positive integer"),
])
def test_read_wrdata_names_the_file_it_refuses(name, count, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_wrdata(CASES / name, count)
    assert name in str(error.value)


def test_read_wrdata_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError, match="wrdata_nan.txt, line 2: a value is not finite"):
        measure.read_wrdata(CASES / "wrdata_nan.txt", 1)


# largest_step

@pytest.mark.parametrize("values", [[0.0, 2.0, -3.0, -1.0], [-1.0, -3.0, 2.0, 0.0]])
def test_largest_step_in_both_orders(values):
    assert measure.largest_step(values) == pytest.approx(5.0)


def test_largest_step_of_a_fine_sweep():
    codes = np.arange(1024)
    frequencies = 3.19e9 + 40e3 * codes
    frequencies[512:] += 15e3
    assert measure.largest_step(frequencies) == pytest.approx(55e3, abs=1e-3)


@pytest.mark.parametrize("values, message", [
    ([1.0], "at least 2"),
    ([], "at least 2"),
    ([[1.0, 2.0]], "one-dimensional"),
    ([1.0, np.nan], "not finite"),
    (["a", "b"], "numbers"),
])
def test_largest_step_refuses_a_garbled_sequence(values, message):
    with pytest.raises(MeasureError, match=message):
        measure.largest_step(values)


# band_overlap_pct

def test_band_overlap_of_even_bands():
    bottoms = 3.00e9 + 10e6 * np.arange(4)
    tops = bottoms + 25e6
    assert measure.band_overlap_pct(bottoms, tops) == pytest.approx(60.0)


def test_band_overlap_is_a_share_of_the_lower_band():
    assert measure.band_overlap_pct([0.0, 10.0], [20.0, 50.0]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([0.0, 30.0], [40.0, 50.0]) == pytest.approx(25.0)


@pytest.mark.parametrize("bottoms, tops", [
    ([0.0, 10.0, 30.0], [25.0, 35.0, 55.0]),
    ([0.0, 20.0, 30.0], [25.0, 45.0, 55.0]),
])
def test_band_overlap_is_the_smaller_pair_in_both_orders(bottoms, tops):
    assert measure.band_overlap_pct(bottoms, tops) == pytest.approx(20.0)


def test_band_overlap_of_a_gap_is_negative():
    assert measure.band_overlap_pct([0.0, 30.0, 40.0], [25.0, 55.0, 65.0]) == pytest.approx(-20.0)


def test_band_overlap_sees_a_band_out_of_code_order():
    # coarse bit 3 at half weight puts band 8 below band 7
    bottoms = [60.0, 70.0, 40.0, 50.0]
    tops = [85.0, 95.0, 65.0, 75.0]
    assert measure.band_overlap_pct(bottoms, tops) == pytest.approx(-120.0)
    assert measure.band_overlap_pct([70.0, 68.0], [95.0, 93.0]) == pytest.approx(-8.0)


def test_band_overlap_of_bands_that_fall_with_the_code_fails():
    bottoms = 3.03e9 - 10e6 * np.arange(4)
    assert measure.band_overlap_pct(bottoms, bottoms + 25e6) == pytest.approx(-40.0)


@pytest.mark.parametrize("bottoms, tops, message", [
    ([0.0, 10.0], [25.0], "2 band bottoms against 1 tops"),
    ([0.0], [25.0], "at least two bands"),
    ([0.0, 10.0], [25.0, 10.0], "band 1 has its top at or below its bottom"),
    ([0.0, 10.0], [-5.0, 35.0], "band 0 has its top"),
    ([0.0, np.nan], [25.0, 35.0], "not finite"),
])
def test_band_overlap_refuses_garbled_bands(bottoms, tops, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_overlap_pct(bottoms, tops)


# counts_between

def test_counts_between_divided_edges_hold_32_dco_periods():
    dco = 3e-12 + np.arange(32 * 10 + 5) * 312.5e-12
    divided = 1e-12 + np.arange(11) * 10e-9
    np.testing.assert_array_equal(measure.counts_between(dco, divided), np.full(10, 32))


def test_counts_between_see_a_missing_and_an_extra_edge():
    dco = list(3e-12 + np.arange(32 * 3 + 5) * 312.5e-12)
    del dco[40]
    dco.append(25e-9)
    divided = 1e-12 + np.arange(4) * 10e-9
    np.testing.assert_array_equal(measure.counts_between(sorted(dco), divided), [32, 31, 33])


def test_counts_between_take_the_start_of_an_interval_and_not_its_end():
    np.testing.assert_array_equal(measure.counts_between([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 4.0]), [2, 2])
    np.testing.assert_array_equal(measure.counts_between([], [0.0, 2.0]), [0])


@pytest.mark.parametrize("fast, slow, message", [
    ([0.0, 1.0], [0.0], "slow edges needs at least 2"),
    ([0.0, 1.0], [2.0, 1.0], "slow edges must rise"),
    ([1.0, 0.0], [0.0, 2.0], "fast edges must rise"),
    ([0.0, np.nan], [0.0, 2.0], "not finite"),
])
def test_counts_between_refuse_garbled_edges(fast, slow, message):
    with pytest.raises(MeasureError, match=message):
        measure.counts_between(fast, slow)


# correction_signs

def loop_run(decisions, step_hz, delay):
    # frequency of each reference cycle when every decision moves the dco by step_hz after delay cycles
    frequencies = np.full(len(decisions), 3.2e9)
    for k, decision in enumerate(decisions):
        if k + delay < len(decisions):
            frequencies[k + delay:] += -step_hz if decision else step_hz
    return frequencies


def test_correction_signs_of_a_right_loop():
    decisions = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1]
    assert measure.correction_signs(decisions, loop_run(decisions, 20e3, 1)) == 0
    assert measure.correction_signs(decisions, loop_run(decisions, 20e3, 2), delay=2) == 0


def test_unshown_flips_of_a_right_proportional_loop():
    decisions = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1]
    frequencies = [3.2e9 + (-16e3 if decision else 16e3) for decision in [0] + decisions[:-1]]
    assert measure.unshown_flips(decisions, frequencies, tolerance_hz=8e3) == 0


def test_unshown_flips_of_a_dead_proportional_path():
    decisions = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1]
    flat = [3.2e9] * len(decisions)
    assert measure.correction_signs(decisions, flat, tolerance_hz=8e3) == 0
    # the change after the last decision falls outside the record
    assert measure.unshown_flips(decisions, flat, tolerance_hz=8e3) == 5


def test_unshown_flips_of_a_swapped_or_halved_step():
    decisions = [1, 0, 1, 1]
    right = [3.2e9, 3.2e9 - 16e3, 3.2e9 + 16e3, 3.2e9 - 16e3]
    assert measure.unshown_flips(decisions, right, tolerance_hz=8e3) == 0
    swapped = [3.2e9, 3.2e9 + 16e3, 3.2e9 - 16e3, 3.2e9 + 16e3]
    assert measure.unshown_flips(decisions, swapped, tolerance_hz=8e3) == 2
    small = [3.2e9, 3.2e9 - 3e3, 3.2e9 + 3e3, 3.2e9 - 3e3]
    assert measure.unshown_flips(decisions, small, tolerance_hz=8e3) == 2


def test_unshown_flips_refuses_a_garbled_record():
    with pytest.raises(measure.MeasureError):
        measure.unshown_flips([1, 0, 1], [3.2e9, 3.2e9], tolerance_hz=8e3)
    with pytest.raises(measure.MeasureError):
        measure.unshown_flips([1, 0], [3.2e9, 3.2e9], delay=0)


def test_correction_signs_of_a_swapped_loop():
    decisions = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1]
    assert measure.correction_signs(decisions, loop_run(decisions, -20e3, 1)) == 9
    assert measure.correction_signs(decisions, loop_run(decisions, -20e3, 2), delay=2) == 8


def test_correction_signs_an_early_decision_that_raises_the_frequency():
    assert measure.correction_signs([1, 1], [3.2e9, 3.2e9 + 1e3]) == 1
    assert measure.correction_signs([1, 1], [3.2e9, 3.2e9 - 1e3]) == 0


def test_correction_signs_a_late_decision_that_lowers_the_frequency():
    assert measure.correction_signs([0, 0], [3.2e9, 3.2e9 - 1e3]) == 1
    assert measure.correction_signs([0, 0], [3.2e9, 3.2e9 + 1e3]) == 0


def test_correction_signs_use_the_loop_delay():
    # right at one cycle of delay, wrong when read as an immediate update
    decisions = [1, 0, 1, 0]
    frequencies = [3.2e9, 3.2e9 - 1e3, 3.2e9, 3.2e9 - 1e3]
    assert measure.correction_signs(decisions, frequencies, delay=1) == 0
    assert measure.correction_signs(decisions, frequencies, delay=0) == 3


def test_correction_signs_ignore_a_change_within_the_tolerance():
    frequencies = [3.2e9, 3.2e9 + 10.0, 3.2e9 + 2e3]
    assert measure.correction_signs([1, 1, 1], frequencies) == 2
    assert measure.correction_signs([1, 1, 1], frequencies, tolerance_hz=100.0) == 1


@pytest.mark.parametrize("decisions, frequencies, keywords, message", [
    ([1, 0, 1], [3.2e9, 3.2e9], {}, "3 decisions against 2 frequencies"),
    ([1, 2], [3.2e9, 3.2e9], {}, "1 \\(early\\) or 0 \\(late\\)"),
    ([1, np.nan], [3.2e9, 3.2e9], {}, "not finite"),
    ([1, 0], [3.2e9, -3.2e9], {}, "positive"),
    ([1, 0], [3.2e9, 3.2e9], {"delay": 2}, "no decision"),
    ([1, 0], [3.2e9, 3.2e9], {"delay": 0.5}, "whole number"),
    ([1, 0], [3.2e9, 3.2e9], {"tolerance_hz": -1.0}, "not be negative"),
])
def test_correction_signs_refuse_garbled_input(decisions, frequencies, keywords, message):
    with pytest.raises(MeasureError, match=message):
        measure.correction_signs(decisions, frequencies, **keywords)


# settled

def test_settled_after_a_phase_step():
    errors = [2000.0, -300.0, 40.0, 6.0, -4.0, 3.0, -2.0, 2.0, -1.0, 1.5]
    decisions = [0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    result = measure.settled(errors, decisions, tail=6, bound_ps=5.0)
    assert result.settled
    assert result.worst_ps == pytest.approx(4.0)
    assert result.early_share == pytest.approx(0.5)
    assert result.settling_cycles == 4


def test_settled_of_an_exponential_settling():
    cycles = np.arange(200)
    errors = 2000.0 * 0.9 ** cycles * np.where(cycles % 2, -1, 1)
    decisions = cycles % 2
    result = measure.settled(errors, decisions, tail=100, bound_ps=5.0)
    assert result.settling_cycles == 57
    assert result.settled


@pytest.mark.parametrize("tail_errors", [[3.0, -4.5, 1.0, 2.0], [2.0, 1.0, -4.5, 3.0], [-1.0, 4.5, -3.0, 2.0]])
def test_settled_worst_error_in_every_order(tail_errors):
    result = measure.settled([100.0] + tail_errors, [1, 1, 0, 1, 0], tail=4, bound_ps=5.0)
    assert result.worst_ps == pytest.approx(4.5)
    assert result.settled


def test_settled_error_beyond_the_bound_on_either_side():
    for sign in (1, -1):
        result = measure.settled([0.0, 1.0, sign * 6.0, 1.0], [1, 0, 1, 0], tail=3, bound_ps=5.0)
        assert not result.settled
        assert result.worst_ps == pytest.approx(6.0)
        assert result.settling_cycles == 3


def test_settled_error_that_leaves_the_bound_again():
    result = measure.settled([1.0, 10.0, 1.0, 1.0], [1, 0, 1, 0], tail=2, bound_ps=5.0)
    assert result.settled
    assert result.settling_cycles == 2
    last = measure.settled([1.0, 1.0, 1.0, 8.0], [1, 0, 1, 0], tail=2, bound_ps=5.0)
    assert not last.settled
    assert last.settling_cycles is None


@pytest.mark.parametrize("decisions, share, expected", [
    ([1, 1, 0, 0, 0, 0, 0, 1, 1, 0], 0.4, True),
    ([1, 1, 1, 0, 0, 0, 1, 1, 1, 0], 0.6, True),
    ([1, 1, 0, 0, 0, 0, 0, 0, 1, 0], 0.3, False),
    ([1, 1, 1, 1, 0, 1, 1, 1, 0, 0], 0.7, False),
    ([0, 0, 1, 1, 1, 1, 1, 1, 1, 1], 0.8, False),
])
def test_settled_needs_a_balanced_share_of_early_decisions(decisions, share, expected):
    result = measure.settled(np.zeros(10), decisions, tail=10, bound_ps=5.0)
    assert result.early_share == pytest.approx(share)
    assert result.settled is expected


def test_settled_early_share_counts_the_tail_only():
    decisions = [1, 1, 1, 1, 1, 1, 0, 1, 0, 1]
    assert measure.settled(np.zeros(10), decisions, tail=4, bound_ps=5.0).early_share == pytest.approx(0.5)


@pytest.mark.parametrize("errors, decisions, tail, bound, message", [
    ([1.0, 2.0], [1, 0, 1], 2, 5.0, "2 phase errors against 3 decisions"),
    ([1.0, 2.0], [1, 0], 0, 5.0, "tail must be a count from 1 to 2"),
    ([1.0, 2.0], [1, 0], 3, 5.0, "tail must be a count"),
    ([1.0, 2.0], [1, 0], 2, 0.0, "bound_ps must be positive"),
    ([1.0, np.nan], [1, 0], 2, 5.0, "not finite"),
    ([1.0, 2.0], [1, -1], 2, 5.0, "early"),
    ([], [], 1, 5.0, "at least 1"),
])
def test_settled_refuses_garbled_input(errors, decisions, tail, bound, message):
    with pytest.raises(MeasureError, match=message):
        measure.settled(errors, decisions, tail, bound)


# phase_errors

def test_phase_errors_of_a_late_divided_clock():
    ref = 0.5e-9 + np.arange(20) * 10e-9
    errors = measure.phase_errors(ref, ref + 3e-12)
    np.testing.assert_allclose(errors, 3e-12, atol=1e-18)


def test_phase_errors_of_an_early_divided_clock():
    ref = 0.5e-9 + np.arange(20) * 10e-9
    np.testing.assert_allclose(measure.phase_errors(ref, ref - 2e-9), -2e-9, rtol=1e-9)


def test_phase_errors_take_the_nearest_edge():
    ref = 0.5e-9 + np.arange(20) * 10e-9
    np.testing.assert_allclose(measure.phase_errors(ref, ref - 4e-9), -4e-9, rtol=1e-9)
    np.testing.assert_allclose(measure.phase_errors(ref, ref + 4e-9), 4e-9, rtol=1e-9)


def test_phase_errors_of_two_sines():
    t, reference = sine(100e6, 12.5, points_per_cycle=2000)
    _, divided = sine(100e6, 12.5, points_per_cycle=2000, delay_s=25e-12)
    ref = measure.crossings(t, reference, 0.6)
    fb = measure.crossings(t, divided, 0.6)
    np.testing.assert_allclose(measure.phase_errors(ref, fb), 25e-12, atol=0.01e-12)


def test_phase_errors_ignore_divided_edges_outside_the_record():
    ref = 50e-9 + np.arange(10) * 10e-9
    fb = np.arange(30) * 10e-9 + 1e-12
    np.testing.assert_allclose(measure.phase_errors(ref, fb), 1e-12, atol=1e-18)


def test_phase_errors_refuse_a_missing_divided_edge():
    ref = np.arange(10) * 10e-9
    fb = np.delete(ref + 1e-12, 4)
    with pytest.raises(MeasureError, match="reference edge 4 at .* no divided edge"):
        measure.phase_errors(ref, fb)


def test_phase_errors_refuse_a_doubled_divided_edge():
    ref = np.arange(10) * 10e-9
    fb = np.sort(np.append(ref + 1e-12, 45e-9))
    with pytest.raises(MeasureError, match="divided edge 5 at .* no reference edge"):
        measure.phase_errors(ref, fb)


def test_phase_errors_refuse_a_slip_past_half_a_period():
    ref = np.arange(10) * 10e-9
    with pytest.raises(MeasureError, match="no divided edge within half a period"):
        measure.phase_errors(ref, ref + 6e-9)


@pytest.mark.parametrize("ref, fb, message", [
    ([0.0], [0.0], "reference edges needs at least 2"),
    ([0.0, 10e-9], [], "divided edges needs at least 1"),
    ([10e-9, 0.0], [0.0, 10e-9], "reference edges must rise"),
    ([0.0, 10e-9], [10e-9, 0.0], "divided edges must rise"),
    ([0.0, np.nan], [0.0, 10e-9], "not finite"),
])
def test_phase_errors_refuse_garbled_edges(ref, fb, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_errors(ref, fb)


# settling after a phase step

def ramp_record(lock_ps=50.0, step=40, size_ps=-20.0, slope_ps=0.2, length=300):
    # flat at the lock point, then a step of size_ps that returns along a straight line
    errors = np.full(length, lock_ps)
    cycles = np.arange(length - step)
    errors[step:] = lock_ps + np.sign(size_ps) * np.maximum(abs(size_ps) - slope_ps * cycles, 0.0)
    return errors


@pytest.mark.parametrize("size", [-20.0, 20.0])
def test_step_settling_of_a_ramp_in_both_directions(size):
    # the 16-cycle mean of the ramp comes within 1 ps once it starts 88 cycles after the step
    cycles, lock_point = measure.step_settling(ramp_record(size_ps=size), 40, 16, 1.0, 64)
    assert cycles == 88
    assert lock_point == pytest.approx(50.0)


def test_step_settling_scales_with_the_slope():
    cycles, _ = measure.step_settling(ramp_record(slope_ps=0.1, length=400), 40, 16, 1.0, 64)
    assert 180 <= cycles <= 184


def test_step_settling_waits_for_a_late_excursion():
    errors = ramp_record()
    errors[200:210] += 3.0
    # a window that holds six of the raised cycles has a mean 1.1 ps high, one with five does not
    cycles, _ = measure.step_settling(errors, 40, 16, 1.0, 64)
    assert cycles == 205 - 40


def test_step_settling_judges_the_mean_and_not_single_cycles():
    errors = ramp_record()
    errors[150:] += np.where(np.arange(150) % 2 == 0, 2.0, -2.0)
    cycles, _ = measure.step_settling(errors, 40, 16, 1.0, 64)
    assert cycles == 88


def test_step_settling_refuses_a_record_that_never_settles():
    # still on its ramp at the end, the last mean lies 1.2 ps above the tail's median
    errors = ramp_record(slope_ps=0.05)
    with pytest.raises(MeasureError, match="never settles"):
        measure.step_settling(errors, 40, 16, 1.0, 64)


def test_step_settling_refuses_a_record_that_ends_too_soon():
    errors = ramp_record(length=200)
    with pytest.raises(MeasureError, match="too late"):
        measure.step_settling(errors, 40, 16, 1.0, 64)


@pytest.mark.parametrize("errors, step, window, band, tail, message", [
    ([1.0, np.nan] * 100, 10, 16, 1.0, 64, "not finite"),
    (np.zeros((10, 20)), 1, 16, 1.0, 64, "one-dimensional"),
    (["a"] * 200, 10, 16, 1.0, 64, "numbers"),
    (np.zeros(60), 10, 16, 1.0, 64, "fewer than"),
    (np.zeros(200), -1, 16, 1.0, 64, "cycle index"),
    (np.zeros(200), 10, 0, 1.0, 64, "window"),
    (np.zeros(200), 10, 16, 0.0, 64, "band_ps"),
    (np.zeros(200), 10, 16, 1.0, 2.5, "tail"),
])
def test_step_settling_refuses_garbled_input(errors, step, window, band, tail, message):
    with pytest.raises(MeasureError, match=message):
        measure.step_settling(errors, step, window, band, tail)
