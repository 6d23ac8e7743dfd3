import numpy as np
import pytest

from tobalo import adc_crossing

PERIOD = adc_crossing.INPUT_PERIOD
START = adc_crossing.START_S


def clock(lengths, duty=0.5, first=START + 0.37 * PERIOD):
    """Rising and falling edges of an output whose periods last lengths input periods in turn."""
    rises = [first]
    for length in lengths:
        rises.append(rises[-1] + length * PERIOD)
    rises = np.array(rises)
    falls = rises[:-1] + duty * np.diff(rises)
    inputs = np.arange(0, rises[-1] + 10 * PERIOD, PERIOD)
    return inputs, rises, falls


def test_right_periods_are_counted_with_their_duty():
    inputs, rises, falls = clock([15] * 6, duty=7 / 15)
    result = adc_crossing.tally(inputs, rises, falls, 15)
    assert result["counts"] == [15, 15, 15]
    assert result["duties"] == [pytest.approx(700 / 15)] * 3
    assert result["miscounts"] == 0


def test_left_out_periods_are_not_counted():
    # the first two periods after the start run 20 and 11, and only the next three count
    inputs, rises, falls = clock([20, 11, 31, 31, 31, 31])
    assert adc_crossing.tally(inputs, rises, falls, 31)["counts"] == [31, 31, 31]


def test_a_period_one_long_is_a_miscount():
    inputs, rises, falls = clock([8, 8, 8, 9, 8, 8])
    result = adc_crossing.tally(inputs, rises, falls, 8)
    assert result["counts"] == [8, 9, 8]
    assert result["miscounts"] == 1


def test_a_period_between_counts_is_a_miscount():
    inputs, rises, falls = clock([32, 32, 32, 31.5, 32.5, 32])
    result = adc_crossing.tally(inputs, rises, falls, 32)
    assert result["counts"] == [32, None, None]
    assert result["miscounts"] == 2


def test_a_stopped_clock_gives_every_period_as_a_miscount():
    inputs = np.arange(0, 40e-9, PERIOD)
    result = adc_crossing.tally(inputs, [], [], 32)
    assert result["counts"] == []
    assert result["miscounts"] == adc_crossing.COUNTED


def test_a_clock_that_stops_after_the_first_counted_period():
    inputs, rises, falls = clock([8, 8, 8])
    result = adc_crossing.tally(inputs, rises, falls, 8)
    assert result["counts"] == [8]
    assert result["miscounts"] == adc_crossing.COUNTED - 1


def test_edges_before_the_start_are_not_counted():
    inputs, rises, falls = clock([8] * 6, first=START - 2.8 * 8 * PERIOD)
    result = adc_crossing.tally(inputs, rises, falls, 8)
    assert len(result["counts"]) == 1


def test_a_period_with_two_falls_has_no_duty():
    inputs, rises, falls = clock([8] * 6)
    falls = np.sort(np.append(falls, rises[3] + 0.8 * 8 * PERIOD))
    assert adc_crossing.tally(inputs, rises, falls, 8)["duties"][1] is None


def test_edges_that_do_not_rise_fail():
    inputs, rises, falls = clock([8] * 6)
    with pytest.raises(adc_crossing.CrossingError, match="rising edges"):
        adc_crossing.tally(inputs, rises[::-1], falls, 8)
    with pytest.raises(adc_crossing.CrossingError, match="input edges"):
        adc_crossing.tally(np.array([1e-9, np.nan, 2e-9]), rises, falls, 8)


def test_no_drive_fails():
    _, rises, falls = clock([8] * 6)
    with pytest.raises(adc_crossing.CrossingError, match="tank drive"):
        adc_crossing.tally([], rises, falls, 8)


@pytest.mark.parametrize("duties, worst", [([50.2, 48.9, 50.4], 48.9), ([48.9, 50.2, 50.4], 48.9),
                                           ([51.5, 49.0], 51.5), ([49.0, 51.5], 51.5)])
def test_worst_duty_in_both_orders(duties, worst):
    assert adc_crossing.worst_duty(duties) == worst


def test_worst_duty_of_an_unread_period_is_none():
    assert adc_crossing.worst_duty([50.1, None, 50.2]) is None
    assert adc_crossing.worst_duty([]) is None


def test_deck_holds_the_word_and_the_drive():
    drive = ["* drive stand-in", "vtank_p src_p 0 dc 0.5"]
    text = adc_crossing.deck(15, "typical", drive)
    words = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("vword")}
    assert words == {"vword0": "1.2", "vword1": "1.2", "vword2": "1.2", "vword3": "1.2", "vword4": "0", "vword5": "0"}
    assert "vtank_p src_p 0 dc 0.5" in text
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(START + 6.5 * 15 * PERIOD, rel=1e-5)


def test_ratio_outside_the_range_fails():
    with pytest.raises(adc_crossing.CrossingError, match="outside"):
        adc_crossing.deck(33, "typical", [])
