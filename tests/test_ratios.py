from pathlib import Path

import numpy as np
import pytest

from tobalo import measure, ratios, spice

PERIOD = ratios.INPUT_PERIOD
DELAY = 0.41 * PERIOD
CASES = Path(__file__).resolve().parent / "cases"


def record(plan, start=10, delay=DELAY):
    """Input edges and the output edges of a divider that runs each (ratio, periods) in turn."""
    edges, loaded, index = [], [], start
    for ratio, periods in plan:
        loaded.append((ratio, index * PERIOD + delay))
        for _ in range(periods):
            edges.append(index * PERIOD + delay)
            index += ratio
    edges.append(index * PERIOD + delay)
    inputs = np.arange(index + 20) * PERIOD
    return inputs, np.array(edges), loaded


def test_counts_every_ratio_in_input_periods():
    inputs, outputs, loaded = record([(8, 5), (9, 5), (32, 5), (31, 5)])
    results = ratios.counted_periods(inputs, outputs, loaded)
    assert results == [(8, [8, 8, 8]), (9, [9, 9, 9]), (32, [32, 32, 32]), (31, [31, 31, 31])]
    assert ratios.miscounts(results) == 0


def test_edge_beside_an_input_edge_counts_right():
    # ratio 31 at slow: the output edge alternates 2.4 ps after and 3.6 ps before an input edge
    inputs, outputs, loaded = record([(31, 5)], delay=0.0)
    outputs = outputs + np.array([2.4e-12, -3.6e-12, 2.4e-12, -3.6e-12, 2.4e-12, -3.6e-12])
    assert list(measure.counts_between(inputs, outputs[2:])) == [30, 32, 30]
    assert ratios.counted_periods(inputs, outputs, loaded) == [(31, [31, 31, 31])]


def test_settling_periods_are_left_out():
    inputs, outputs, loaded = record([(16, 5), (10, 5)])
    # the period that the second load opens runs 13 cycles, between the old ratio and the new
    outputs[6:] -= 3 * PERIOD
    inputs = inputs[inputs < outputs[-1] + 5 * PERIOD]
    results = ratios.counted_periods(inputs, outputs, loaded[:1] + [(10, outputs[5])])
    assert results == [(16, [16, 16, 16]), (10, [10, 10, 10])]


def test_early_edge_while_the_load_is_held_is_left_out():
    # 18 to 15 at slow: the pulse output's first edge came 6.12 input periods after the load,
    # and the next period mixed the two words and ran 11.05
    inputs, outputs, loaded = record([(15, 5)])
    outputs[1:] -= 8.88 * PERIOD
    outputs[2:] -= 3.95 * PERIOD
    assert ratios.counted_periods(inputs, outputs, loaded) == [(15, [15, 15, 15])]


def test_one_period_long_or_short_is_a_miscount():
    inputs, outputs, loaded = record([(12, 5)])
    outputs[3:] += PERIOD
    assert ratios.counted_periods(inputs, outputs, loaded) == [(12, [13, 12, 12])]
    outputs[4:] -= 2 * PERIOD
    assert ratios.counted_periods(inputs, outputs, loaded) == [(12, [13, 10, 12])]


def test_half_rate_and_wrong_counts_are_caught():
    inputs, outputs, loaded = record([(16, 5), (12, 5)])
    results = ratios.counted_periods(inputs, outputs, [(32, loaded[0][1]), (12, loaded[1][1])])
    assert results[0] == (32, [16, 16, 16])
    assert ratios.miscounts(results) == 3


def test_falling_edges_in_place_of_rising_are_caught():
    inputs, outputs, loaded = record([(9, 5)])
    # falling edges of a 9 clock come 4 cycles after the rises, so an edge set that mixes them miscounts
    mixed = np.sort(np.concatenate([outputs[:3], outputs[2:3] + 4 * PERIOD, outputs[3:]]))
    results = ratios.counted_periods(inputs, mixed, loaded)
    assert results == [(9, [4, 5, 9])]
    assert ratios.miscounts(results) == 2


def test_half_period_cannot_be_counted():
    inputs, outputs, loaded = record([(9, 5)])
    outputs[3:] += 0.5 * PERIOD
    with pytest.raises(ratios.RatioError, match="cannot be counted"):
        ratios.counted_periods(inputs, outputs, loaded)


def test_pattern_of_three_periods_gives_its_period_error():
    # every third edge 4.95 ps late, as ratio 8 at typical showed with the idle cell running
    inputs, outputs, loaded = record([(8, 7)])
    outputs[3::3] += 4.95e-12
    measured = ratios.period_lengths(inputs, outputs, loaded)
    assert ratios.whole_periods(measured) == [(8, [8, 8, 8])]
    [(ratio, error)] = ratios.period_errors(measured)
    assert ratio == 8
    assert error == pytest.approx(4.95, abs=1e-6)


def test_pattern_is_seen_whichever_period_comes_first():
    # a three-period pattern has one period on time, so two settled periods always show it
    for shift in range(3):
        inputs, outputs, loaded = record([(8, 7)])
        outputs[1 + shift::3] += 4.95e-12
        measured = ratios.period_lengths(inputs, outputs, loaded)
        assert ratios.period_errors(measured)[0][1] == pytest.approx(4.95, abs=1e-6)


def test_fixed_delay_is_no_period_error():
    inputs, outputs, loaded = record([(20, 5)], delay=DELAY + 30e-12)
    measured = ratios.period_lengths(inputs, outputs, loaded)
    assert ratios.period_errors(measured)[0][1] == pytest.approx(0.0, abs=1e-6)


def test_settling_period_is_left_out_of_the_error():
    period = PERIOD * 1e12
    assert ratios.period_errors([(15, [15 + 4.5 / period, 15.0, 15.0])]) == [(15, pytest.approx(0.0))]
    assert ratios.period_errors([(15, [15.0, 15 + 4.5 / period, 15.0])]) == [(15, pytest.approx(4.5))]


def test_worst_error_in_either_order():
    period = PERIOD * 1e12
    early = [(9, [9.0, 9 - 2.0 / period, 9.0]), (31, [31.0, 31.0, 31 + 7.6 / period])]
    assert ratios.worst_error(ratios.period_errors(early)) == (31, pytest.approx(7.6))
    assert ratios.worst_error(ratios.period_errors(early[::-1])) == (31, pytest.approx(7.6))
    late = [(8, [8.0, 8 + 5.0 / period, 8 - 5.0 / period]), (20, [20.0, 20.0, 20 - 1.0 / period])]
    assert ratios.worst_error(ratios.period_errors(late)) == (8, pytest.approx(5.0))
    assert ratios.worst_error(ratios.period_errors(late[::-1])) == (8, pytest.approx(5.0))


def test_short_or_garbled_lengths_have_no_period_error():
    with pytest.raises(ratios.RatioError, match="fewer than two settled"):
        ratios.period_errors([(8, [8.0, 8.0])])
    with pytest.raises(ratios.RatioError, match="fewer than two settled"):
        ratios.period_errors([(8, [])])
    with pytest.raises(ratios.RatioError, match="not a number"):
        ratios.period_errors([(8, [8.0, float("nan"), 8.0])])
    with pytest.raises(ratios.RatioError, match="no ratio"):
        ratios.period_errors([])


def test_miscounts_in_either_period():
    assert ratios.miscounts([(10, [11, 10]), (31, [31, 31])]) == 1
    assert ratios.miscounts([(31, [31, 31]), (10, [10, 11])]) == 1
    assert ratios.miscounts([(15, [14, 16])]) == 2


def test_too_few_periods_fail():
    inputs, outputs, loaded = record([(8, 5), (9, 5)])
    with pytest.raises(ratios.RatioError, match="fewer than"):
        ratios.counted_periods(inputs, outputs[:-2], loaded)


def test_short_input_record_fails():
    inputs, outputs, loaded = record([(20, 5)])
    with pytest.raises(ratios.RatioError, match="does not cover"):
        ratios.counted_periods(inputs[:30], outputs, loaded)


def test_load_away_from_any_edge_fails():
    inputs, outputs, loaded = record([(8, 5)])
    with pytest.raises(ratios.RatioError, match="no output edge"):
        ratios.counted_periods(inputs, outputs, [(8, loaded[0][1] + 4 * PERIOD)])


def test_garbled_edges_fail():
    inputs, outputs, loaded = record([(8, 5)])
    with pytest.raises(ratios.RatioError, match="rise strictly"):
        ratios.counted_periods(inputs, outputs[::-1], loaded)


def test_log_without_loads_fails():
    with pytest.raises(ratios.RatioError, match="no load"):
        ratios.loads("ngspice: simulation interrupted\n")


def test_loads_are_read_in_order():
    log = "load 32 at 1.37095E-08 s\nother\nload 25 at 4.37092E-08 s\n"
    assert ratios.loads(log) == [(32, 1.37095e-08), (25, 4.37092e-08)]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        ratios.read_part(tmp_path, "load 8 at 1e-08 s\n", [8], 1.2)


def test_waveform_without_the_clock_column_fails(tmp_path):
    (tmp_path / "ratios.txt").write_text((CASES / "ratios_missing_column.txt").read_text())
    with pytest.raises(measure.MeasureError, match="line 3: 4 columns where 6 are expected"):
        ratios.read_part(tmp_path, "load 8 at 1e-08 s\n", [8], 1.2)


def test_loads_other_than_planned_fail(tmp_path):
    (tmp_path / "ratios.txt").write_text((CASES / "ratios_short_run.txt").read_text())
    with pytest.raises(ratios.RatioError, match="were planned"):
        ratios.read_part(tmp_path, "load 9 at 1e-08 s\n", [8], 1.2)


def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def failed(group, corner, folder):
        raise spice.SimulationError("ratios.sp: Timestep too small")
    monkeypatch.setattr(ratios, "run_part", failed)
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--ratios", "8,9"]) == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_uncountable_period_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ratios, "run_part", lambda group, corner, folder: [(ratio, [ratio + 0.5, ratio])
                                                                          for ratio in group])
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--ratios", "8,9"]) == 1
    assert "cannot be counted" in capsys.readouterr().err


def test_counts_are_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ratios, "run_part", lambda group, corner, folder: [(ratio, [ratio + 0.5, ratio + 0.03, ratio + 1.0])
                                                                          for ratio in group])
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--ratios", "8,9,31"]) == 1
    assert "cannot be counted" in capsys.readouterr().err
    monkeypatch.setattr(ratios, "run_part", lambda group, corner, folder: [(ratio, [ratio + 0.2, ratio + 0.03, ratio + 1.0])
                                                                          for ratio in group])
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--ratios", "8,9,31"]) == 0
    out = capsys.readouterr().out
    assert "ratio 31: 31 31 32 input periods" in out
    assert "miscounts = 3" in out
    assert "period_error_ps = 312.50" in out


def test_period_error_is_printed(monkeypatch, tmp_path, capsys):
    period = PERIOD * 1e12
    lengths = {8: [8.0, 8 + 4.95 / period, 8 - 4.95 / period], 31: [31 + 9.0 / period, 31.0, 31.0]}
    monkeypatch.setattr(ratios, "run_part", lambda group, corner, folder: [(ratio, lengths[ratio]) for ratio in group])
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--ratios", "8,31"]) == 0
    out = capsys.readouterr().out
    assert "ratio  8: 8 8 8 input periods" in out
    assert "period error 4.95 ps" in out
    assert "period error 0.00 ps" in out
    assert "largest period error 4.95 ps at ratio 8" in out
    assert "miscounts = 0" in out
    assert "period_error_ps = 4.95" in out


def test_split_keeps_parts_even():
    groups = ratios.split(ratios.RATIOS)
    assert sorted(sum(groups, [])) == ratios.RATIOS
    sums = [sum(group) for group in groups]
    assert max(sums) - min(sums) <= 10


def test_ratio_outside_range_is_refused():
    with pytest.raises(ratios.RatioError):
        ratios.bits(33)
