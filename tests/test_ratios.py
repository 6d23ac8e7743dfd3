from pathlib import Path

import numpy as np
import pytest

from tobalo import measure, ratios, spice

PERIOD = ratios.INPUT_PERIOD
DELAY = 0.41 * PERIOD
CASES = Path(__file__).resolve().parent / "cases"


def record(start, plan, delay=DELAY, before=3):
    """Input edges, output edges and loads of a divider that runs start, then each (new, lengths) in turn.

    lengths holds the load period and the periods after it, in input periods.
    """
    edges, loaded, index = [], [], 10
    for _ in range(before):
        edges.append(index)
        index += start
    old = start
    for new, lengths in plan:
        loaded.append((old, new, index * PERIOD + delay))
        for length in lengths:
            edges.append(index)
            index += length
        old = new
    edges.append(index)
    inputs = np.arange(int(np.ceil(index)) + 20) * PERIOD
    return inputs, np.array(edges, dtype=float) * PERIOD + delay, loaded


def counted(inputs, outputs, loaded):
    return [(old, new, [round(length, 6) for length in lengths])
            for old, new, lengths in ratios.period_lengths(inputs, outputs, loaded)]


def test_counts_changes_in_both_directions():
    inputs, outputs, loaded = record(8, [(32, [20, 32, 32]), (31, [32, 47, 31, 31]), (8, [19, 8, 8])])
    measured = ratios.period_lengths(inputs, outputs, loaded)
    assert counted(inputs, outputs, loaded) == [(8, 32, [20, 32, 32]), (32, 31, [32, 47, 31, 31]),
                                                (31, 8, [19, 8, 8])]
    assert ratios.miscounts(measured) == 0


def test_periods_run_to_the_next_launching_edge():
    inputs, outputs, loaded = record(8, [(9, [8, 12, 9, 9]), (8, [9, 8, 8])])
    measured = ratios.period_lengths(inputs, outputs, loaded)
    assert [len(lengths) for _, _, lengths in measured] == [4, 3]
    with pytest.raises(ratios.RatioError, match="no later than the load before it"):
        ratios.period_lengths(inputs, outputs, loaded[::-1])


def test_rule_takes_one_old_period_then_one_irregular():
    assert ratios.judge(8, 9, [12.0, 9.0, 9.0]) == ([], 0)
    assert ratios.judge(8, 9, [8.0, 12.0, 9.0, 9.0]) == ([], 1)
    assert ratios.judge(8, 9, [8.0, 9.0, 9.0]) == ([], None)
    assert ratios.judge(8, 9, [9.0, 9.0, 9.0]) == ([], None)
    assert ratios.judge(9, 8, [9.0, 13.0, 8.0, 8.0]) == ([], 1)
    # a long irregular period breaks no rule
    assert ratios.judge(8, 32, [44.0, 32.0, 32.0]) == ([], 0)


def test_second_old_period_is_a_miscount():
    # a load taken one count late: two old periods, then the irregular one
    assert ratios.judge(8, 9, [8.0, 8.0, 12.0, 9.0, 9.0], 2) == ([2], 1)
    assert ratios.judge(9, 8, [9.0, 9.0, 13.0, 8.0, 8.0], 2) == ([2], 1)
    # a load never taken
    assert ratios.judge(8, 9, [8.0, 8.0, 8.0, 8.0]) == ([2, 3], 1)


def test_period_after_the_irregular_one_off_the_new_ratio_is_a_miscount():
    # twice the new ratio, half of it, and a swap of old and new
    assert ratios.judge(8, 32, [20.0, 64.0, 32.0]) == ([1], 0)
    assert ratios.judge(8, 32, [20.0, 32.0, 16.0]) == ([2], 0)
    assert ratios.judge(32, 9, [32.0, 25.0, 32.0, 9.0]) == ([2], 1)
    # 15 to 25 at typical: the output select moved inside the period after the irregular one
    assert ratios.judge(15, 25, [15.0, 40.0, 31.429, 25.0]) == ([2], 1)


def test_runt_is_not_rounded_up():
    # 7.75 input periods is 78 ps short of 8, which the load rule once rounded up
    assert ratios.judge(31, 8, [7.75, 8.0, 8.0]) == ([0], 0)
    assert ratios.judge(31, 8, [31.0, 7.75, 8.0, 8.0]) == ([1], 1)
    assert ratios.judge(8, 31, [31.0 - 78e-12 / PERIOD, 31.0, 31.0]) == ([], 0)
    assert ratios.judge(32, 31, [31.0 - 78e-12 / PERIOD, 31.0, 31.0]) == ([0], 0)
    # 7.9 input periods is 31 ps short of 8
    assert ratios.judge(31, 8, [7.9, 8.0, 8.0]) == ([0], 0)
    assert ratios.judge(8, 31, [7.9, 31.0, 31.0]) == ([0], 0)
    assert ratios.judge(31, 8, [31.0, 7.9, 8.0, 8.0]) == ([1], 1)
    assert ratios.judge(31, 8, [31.0, 7.7, 8.0, 8.0]) == ([1], 1)
    # 31 to 15 gave 7 input periods before
    assert ratios.judge(31, 15, [7.0, 15.0, 15.0]) == ([0], 0)
    assert ratios.judge(15, 31, [14.0, 31.0, 31.0]) == ([0], 0)
    # within the 2 ps tolerance, and 3.1 ps past it
    assert ratios.judge(31, 8, [7.998, 8.0, 8.0]) == ([], None)
    assert ratios.judge(31, 8, [8.0 - 1.9e-12 / PERIOD, 8.0, 8.0]) == ([], None)
    assert ratios.judge(31, 8, [8.0 - 2.1e-12 / PERIOD, 8.0, 8.0]) == ([0], 0)
    assert ratios.judge(31, 15, [31.0, 14.998, 15.0, 15.0]) == ([], None)
    assert ratios.judge(31, 15, [31.0, 14.99, 15.0, 15.0]) == ([1], 1)
    assert ratios.judge(9, 8, [9.0, 7.99, 8.0, 8.0]) == ([1], 1)
    assert ratios.judge(8, 9, [8.0, 12.0, 9.0, 7.99]) == ([3], 1)


def test_miscounts_in_either_order():
    first = (8, 10, [8.0, 14.0, 11.0, 10.0])
    second = (10, 31, [20.0, 31.0, 31.0])
    assert ratios.miscounts([first, second]) == 1
    assert ratios.miscounts([second, first]) == 1
    assert ratios.miscounts([(31, 15, [6.0, 14.0, 14.0])]) == 3
    with pytest.raises(ratios.RatioError, match="1 counts of periods after a load for 2 loads"):
        ratios.miscounts([first, second], [2])


def test_short_or_garbled_record_fails():
    with pytest.raises(ratios.RatioError, match="1 periods after the irregular one, fewer than 2"):
        ratios.judge(8, 9, [8.0, 12.0, 9.0])
    with pytest.raises(ratios.RatioError, match="2 periods after the irregular one, fewer than 3"):
        ratios.judge(9, 8, [13.0, 8.0, 8.0], 3)
    with pytest.raises(ratios.RatioError, match="missing or not a number"):
        ratios.judge(8, 9, [])
    with pytest.raises(ratios.RatioError, match="missing or not a number"):
        ratios.judge(8, 9, [12.0, float("nan"), 9.0])


def test_edge_beside_an_input_edge_counts_right():
    # ratio 31 at slow: the output edge 3.6 ps before an input edge
    inputs, outputs, loaded = record(30, [(31, [31, 31, 31])], delay=-3.6e-12)
    assert counted(inputs, outputs, loaded) == [(30, 31, [31, 31, 31])]
    assert ratios.miscounts(ratios.period_lengths(inputs, outputs, loaded)) == 0


def test_period_a_few_ps_off_the_new_ratio_is_a_miscount():
    period = PERIOD * 1e12
    assert ratios.judge(16, 15, [16.0, 23.0, 15 + 1.5 / period, 15.0]) == ([], 1)
    assert ratios.judge(15, 16, [15.0, 24.0, 16 + 5.17 / period, 16.0]) == ([2], 1)
    assert ratios.judge(15, 16, [15.0, 24.0, 16.0, 16 - 2.5 / period]) == ([3], 1)


def test_falling_edges_in_place_of_rising_are_caught():
    inputs, outputs, loaded = record(8, [(9, [9, 9, 9])])
    # the falls of a 9 clock come 4 cycles after the rises, so an edge set that mixes them miscounts
    mixed = np.sort(np.concatenate([outputs, outputs[4:5] + 4 * PERIOD]))
    measured = ratios.period_lengths(inputs, mixed, loaded)
    assert counted(inputs, mixed, loaded) == [(8, 9, [9, 4, 5, 9])]
    assert ratios.miscounts(measured) == 2


def test_match_is_within_the_tolerance_only():
    period = PERIOD * 1e12
    assert ratios.matches(21.0, 21)
    assert ratios.matches(21 + 1.99 / period, 21) and ratios.matches(21 - 1.99 / period, 21)
    assert not ratios.matches(21 + 2.01 / period, 21) and not ratios.matches(21 - 2.01 / period, 21)
    assert not ratios.matches(21.1, 21) and not ratios.matches(20.8, 21)


def test_input_jitter_is_the_peak_distance_from_the_mean_period():
    edges = np.arange(50) * PERIOD
    assert ratios.input_jitter(edges) == pytest.approx(0.0, abs=1e-9)
    edges[20] += 0.3e-12
    assert ratios.input_jitter(edges) == pytest.approx(0.3, abs=1e-3)
    ratios.check_jitter(0.3)
    ratios.check_jitter(ratios.TOLERANCE_PS / 2)
    with pytest.raises(ratios.RatioError, match="spread by 1.20 ps"):
        ratios.check_jitter(1.2)
    with pytest.raises(ratios.RatioError, match="spread by nan"):
        ratios.check_jitter(float("nan"))
    with pytest.raises(ratios.RatioError, match="at least three and rise strictly"):
        ratios.input_jitter(edges[::-1])


def test_fixed_delay_is_no_period_error():
    inputs, outputs, loaded = record(20, [(21, [20, 21, 21]), (20, [21, 20, 20])] * 2, delay=DELAY + 30e-12)
    measured = ratios.period_lengths(inputs, outputs, loaded)
    assert [error for _, error in ratios.period_errors(measured)] == pytest.approx([0.0, 0.0], abs=1e-6)


def test_load_and_settling_periods_are_left_out_of_the_error():
    period = PERIOD * 1e12
    late = 4.5 / period
    settled = [15.0] * ratios.SETTLING
    measured = [(14, 15, [20 + late] + [15 + late] * ratios.SETTLING + [15.0] * (ratios.AFTER_LOAD - ratios.SETTLING)),
                (16, 15, [15.0] * (1 + ratios.AFTER_LOAD))]
    assert ratios.period_errors(measured) == [(15, pytest.approx(0.0))]
    measured = [(14, 15, [20.0] + settled + [15 + late] * (ratios.AFTER_LOAD - ratios.SETTLING)),
                (16, 15, [15.0] * (1 + ratios.AFTER_LOAD))]
    assert ratios.period_errors(measured) == [(15, pytest.approx(4.5))]


def test_periods_of_both_loads_of_a_ratio_are_judged_together():
    period = PERIOD * 1e12
    tail = [0.0] * ratios.SETTLING
    up = (8, 9, [8.0] + [9 + x for x in tail] + [9 + 2.0 / period] * (ratios.AFTER_LOAD - ratios.SETTLING))
    down = (10, 9, [9.0] + [9 + x for x in tail] + [9 - 3.0 / period] * (ratios.AFTER_LOAD - ratios.SETTLING))
    assert ratios.period_errors([up, down]) == [(9, pytest.approx(3.0))]
    assert ratios.period_errors([down, up]) == [(9, pytest.approx(3.0))]


def test_worst_error_in_either_order():
    assert ratios.worst_error([(9, 2.0), (31, 7.6)]) == (31, 7.6)
    assert ratios.worst_error([(31, 7.6), (9, 2.0)]) == (31, 7.6)


def test_short_or_garbled_lengths_have_no_period_error():
    whole = [9.0] * (1 + ratios.AFTER_LOAD)
    with pytest.raises(ratios.RatioError, match="fewer than two settled"):
        ratios.period_errors([(8, 9, [9.0] * (1 + ratios.SETTLING))])
    with pytest.raises(ratios.RatioError, match="not a number"):
        ratios.period_errors([(8, 9, whole[:-1] + [float("nan")]), (10, 9, whole)])
    with pytest.raises(ratios.RatioError, match="no ratio"):
        ratios.period_errors([])


def test_too_few_periods_fail():
    inputs, outputs, loaded = record(8, [(9, [12, 9, 9])])
    measured = ratios.period_lengths(inputs, outputs[:-1], loaded)
    with pytest.raises(ratios.RatioError, match="fewer than 2"):
        ratios.miscounts(measured)
    with pytest.raises(ratios.RatioError, match="no period from the load"):
        ratios.period_lengths(inputs, outputs[:4], loaded)


def test_short_input_record_fails():
    inputs, outputs, loaded = record(20, [(21, [21, 21, 21])])
    with pytest.raises(ratios.RatioError, match="does not cover"):
        ratios.period_lengths(inputs[:30], outputs, loaded)


def test_load_away_from_any_edge_fails():
    inputs, outputs, loaded = record(8, [(9, [9, 9])])
    old, new, at = loaded[0]
    with pytest.raises(ratios.RatioError, match="no output edge"):
        ratios.period_lengths(inputs, outputs, [(old, new, at + 4 * PERIOD)])


def test_garbled_edges_fail():
    inputs, outputs, loaded = record(8, [(9, [9, 9])])
    with pytest.raises(ratios.RatioError, match="rise strictly"):
        ratios.period_lengths(inputs, outputs[::-1], loaded)


def test_walk_enters_every_ratio_from_both_sides():
    order = ratios.visiting_order()
    ratios.check_order(order)
    moves = ratios.transitions(order)
    assert len(moves) == 2 * (len(ratios.RATIOS) - 1) + 2
    assert (8, 32) in moves and (31, 15) in moves and (15, 31) in moves
    # the loads at 9 that took the word late at slow before
    assert (8, 9) in moves and (9, 31) in moves and (9, 10) in moves
    assert sorted(set(new for old, new in moves if new > old)) == list(range(9, 33))
    assert sorted(set(new for old, new in moves if new < old)) == list(range(8, 32))


def rounds_walk():
    """The walk in rounds from both ends, without the turn through 31 at 15."""
    order = [8]
    low, high = 8, 32
    while high - low >= 2:
        order += [high, high - 1, low, low + 1]
        low, high = low + 1, high - 1
    return order


def test_walk_keeps_the_loads_of_the_rounds():
    rounds = rounds_walk()
    moves = ratios.transitions(ratios.visiting_order())
    assert set(ratios.transitions(rounds)) < set(moves)
    assert len(moves) == len(ratios.transitions(rounds)) + 2


def test_ratios_entered_once_get_three_periods_after():
    order = ratios.visiting_order()
    after = dict(zip([new for _, new in ratios.transitions(order)], ratios.periods_after(order)))
    assert after[8] == 3 and after[32] == 3
    assert {after[ratio] for ratio in range(9, 32)} == {2}
    assert ratios.periods_after([8, 9, 8, 9]) == [2, 3, 2]
    assert ratios.periods_after([9, 8, 9, 8]) == [2, 3, 2]


def test_walk_with_a_side_missing_is_refused():
    with pytest.raises(ratios.RatioError, match="from below and from above"):
        ratios.check_order([8, 9, 10])
    with pytest.raises(ratios.RatioError, match="repeats"):
        ratios.check_order([8, 8])
    with pytest.raises(ratios.RatioError):
        ratios.check_order([8, 33])


def test_walk_without_the_switch_between_on_edge_cells_is_refused():
    with pytest.raises(ratios.RatioError, match="leaves out 31 to 15, 15 to 31"):
        ratios.check_order(rounds_walk())


def test_split_keeps_the_walk_and_parts_even():
    order = ratios.visiting_order()
    groups = ratios.split(order)
    assert len(groups) == ratios.PARTS
    assert [move for group in groups for move in ratios.transitions(group)] == ratios.transitions(order)
    weights = [sum(old + 2 * new for old, new in ratios.transitions(group)) for group in groups]
    assert max(weights) < 1.3 * min(weights)


def test_deck_launches_every_load_from_a_flop_on_adc_clk(monkeypatch):
    monkeypatch.setattr(ratios.adc_drive, "bench_drive", lambda corner: ["* drive"])
    text = ratios.deck([8, 32, 31], "typical")
    assert text.count('echo "load ') == 2
    assert 'echo "load 32 from 8 at' in text and 'echo "load 31 from 32 at' in text
    assert "sg13g2_dfrbp_1" in text and "logic_clock adc_clk" in text
    assert "xdivider clk_p clk_n s5 s4 s3 s2 s1 s0 load q q_n" in text
    # 8 sets bit 3 alone, 32 bit 5 alone, and 31 the five low bits
    assert "vword3 word3 0 dc 1.2" in text and "vword5 word5 0 dc 0" in text
    first, second = text.split('echo "word 32')[1], text.split('echo "word 31')[1]
    assert "alter vword5 dc = 1.2" in text.split('echo "word 32')[0]
    assert "alter vword0 dc = 1.2" in text.split('echo "word 31')[0].split('echo "word 32')[1]
    assert first and second
    assert ".option method=trap klu" in text


def test_word_changes_while_load_is_low_pass():
    log = "word 32 at 9.1e-09 s with load at 0.000231 V\nword 31 at 2.1e-08 s with load at -0.0012 V\n"
    assert ratios.words_changed(log, 1.2) == 2


def test_word_change_while_load_is_high_fails():
    log = "word 32 at 9.1e-09 s with load at 0.0002 V\nword 31 at 2.1e-08 s with load at 1.19 V\n"
    with pytest.raises(ratios.RatioError, match="to 31 at 2.1e-08 s while load was high"):
        ratios.words_changed(log, 1.2)
    with pytest.raises(ratios.RatioError, match="echoed no word change"):
        ratios.words_changed("load 32 from 8 at 1e-8 s\n", 1.2)
    with pytest.raises(ratios.RatioError, match="not a number"):
        ratios.words_changed("word 32 at 9.1e-09 s with load at nan_x V\n", 1.2)


def test_log_without_loads_fails():
    with pytest.raises(ratios.RatioError, match="no load"):
        ratios.loads("ngspice: simulation interrupted\n")


def test_loads_are_read_in_order():
    log = "load 32 from 8 at 1.37095E-08 s\nother\nload 25 from 32 at 4.37092E-08 s\n"
    assert ratios.loads(log) == [(8, 32, 1.37095e-08), (32, 25, 4.37092e-08)]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        ratios.read_part(tmp_path, "load 9 from 8 at 1e-08 s\n", [8, 9], 1.2)


def test_waveform_without_the_clock_column_fails(tmp_path):
    (tmp_path / "ratios.txt").write_text((CASES / "ratios_missing_column.txt").read_text())
    with pytest.raises(measure.MeasureError, match="line 3: 4 columns where 6 are expected"):
        ratios.read_part(tmp_path, "load 9 from 8 at 1e-08 s\n", [8, 9], 1.2)


def test_loads_other_than_planned_fail(tmp_path):
    (tmp_path / "ratios.txt").write_text((CASES / "ratios_short_run.txt").read_text())
    with pytest.raises(ratios.RatioError, match="were planned"):
        ratios.read_part(tmp_path, "load 9 from 10 at 1e-08 s\n", [8, 9], 1.2)


def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def failed(order, corner, folder, *rest):
        raise spice.SimulationError("ratios.sp: Timestep too small")
    monkeypatch.setattr(ratios, "run_part", failed)
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--order", "8,9"]) == 1
    assert "Timestep too small" in capsys.readouterr().err


def fake_run(lengths, jitter=0.2):
    def run(order, corner, folder, step_ps, after):
        return [(old, new, lengths(old, new)[:2 + count])
                for (old, new), count in zip(ratios.transitions(order), after)], jitter
    return run


def test_garbled_period_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ratios, "run_part", fake_run(lambda old, new: [old, float("nan"), new]))
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--order", "8,9,8"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_counts_and_errors_are_printed(monkeypatch, tmp_path, capsys):
    period = PERIOD * 1e12

    def lengths(old, new):
        after = [new + 4.95 / period if new == 8 else new] * 4
        return [6.0 if new == 15 else float(old), 12.0 if new == 8 else float(new)] + after
    monkeypatch.setattr(ratios, "run_part", fake_run(lengths))
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--order", "8,15,8,15"]) == 0
    out = capsys.readouterr().out
    assert " 8 to 15: 6.000 15.000 15.000 15.000 input periods, irregular period 0: 6.000 input periods (1875 ps)" in out
    assert "wrong: period 0" in out
    assert "15 to  8: 15.000 12.000 8.016 8.016 8.016 input periods, irregular period 1: 12.000 input periods" in out
    assert "input periods within 0.20 ps of their mean" in out
    assert "largest period error 4.95 ps at ratio 8" in out
    assert "first period after the irregular one from its ratio 4.95 ps (15 to 8)" in out
    # each 8 to 15 has its runt, and 15 to 8 has three periods 4.95 ps long
    assert "miscounts = 5" in out
    assert "period_error_ps = 4.95" in out


def test_jittery_input_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ratios, "run_part", fake_run(lambda old, new: [float(old), 12.0, 9.0, 9.0], jitter=1.5))
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path), "--order", "8,9"]) == 1
    assert "spread by 1.50 ps" in capsys.readouterr().err


def test_whole_walk_is_run_without_an_order(monkeypatch, tmp_path, capsys):
    seen = []

    def run(order, corner, folder, step_ps, after):
        seen.append((order, after))
        return [(old, new, [float(max(old, new))] + [float(new)] * count)
                for (old, new), count in zip(ratios.transitions(order), after)], 0.1
    monkeypatch.setattr(ratios, "run_part", run)
    assert ratios.main(["--corner", "typical", "--work", str(tmp_path)]) == 0
    assert len(seen) == ratios.PARTS
    assert [count for _, after in seen for count in after] == ratios.periods_after(ratios.visiting_order())
    out = capsys.readouterr().out
    assert "50 loads" in out and "miscounts = 0" in out


def test_ratio_outside_range_is_refused():
    with pytest.raises(ratios.RatioError):
        ratios.bits(33)
    with pytest.raises(ratios.RatioError):
        ratios.bits(7)


def test_window_walk_loads_both_ways_at_every_delay():
    order, delays = ratios.window_walk([1.6, 1.625], [1.9, 1.925], [0.5])
    assert order == [8, 9, 8, 9, 8, 9, 8]
    assert delays == pytest.approx([0.5e-9, 0.5e-9, 1.6e-9, 1.9e-9, 1.625e-9, 1.925e-9])
    order, delays = ratios.window_walk()
    assert len(delays) == len(order) - 1
    for fine in (ratios.WINDOW_UP_NS, ratios.WINDOW_DOWN_NS):
        assert max(np.diff(fine)) <= 0.025 + 1e-9
    with pytest.raises(ratios.RatioError, match="differ in number"):
        ratios.window_walk([1.6], [1.9, 1.925])


def test_timed_load_is_set_at_every_load(monkeypatch):
    monkeypatch.setattr(ratios.adc_drive, "bench_drive", lambda corner: ["* drive"])
    text = ratios.deck([8, 9, 8], "typical", delays=[0.5e-9, 1.0e-9])
    assert "vload load_d 0 pulse(0 1.2 0 3e-11 3e-11 6e-09 1)" in text
    assert text.count("alter @vload[pulse]") == 2
    assert "let t_rise = e_last + 2.985e-09" in text and "let t_rise = e_last + 3.7975e-09" in text
    assert "sg13g2_dfrbp_1" not in text and "vrequest" not in text
    with pytest.raises(ratios.RatioError, match="1 load delays for 2 loads"):
        ratios.deck([8, 9, 8], "typical", delays=[0.5e-9])
    with pytest.raises(ratios.RatioError, match="outside 0 to 4 ns"):
        ratios.deck([8, 9], "typical", delays=[4.5e-9])


def test_window_is_the_run_of_kept_arrivals_from_the_earliest():
    rows = [(8, 9, 0.3e-9, [], 0, []), (9, 8, 0.1e-9, [], 0, []), (8, 9, 3.6e-9, [], 1, [2]),
            (9, 8, 3.9e-9, [], 0, []), (8, 9, 2.0e-9, [], 0, [])]
    assert ratios.widest(rows) == (0.1e-9, 2.0e-9, 3.6e-9)
    assert ratios.widest(rows[:2]) == (0.1e-9, 0.3e-9, None)
    with pytest.raises(ratios.RatioError, match="earliest load delay broke"):
        ratios.widest([(8, 9, 0.1e-9, [], 1, [2])] + rows)
