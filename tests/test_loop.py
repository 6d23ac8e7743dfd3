import argparse
import json
import threading
from pathlib import Path

import numpy as np
import pytest

from tobalo import cosim, loop, spice

CASES = Path(__file__).parent / "cases"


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


def test_flip_bracket_finds_the_zero_between_early_and_late():
    offsets = np.array([41.9, 50.1, 54.3, 56.5, 55.5, 55.1, 55.5]) * 1e-12
    decisions = [1, 1, 1, 0, 0, 1, 0]
    zero, width = loop.flip_bracket(offsets, decisions)
    assert zero == pytest.approx(55.3e-12, abs=1e-16)
    assert width == pytest.approx(0.4e-12, abs=1e-16)


@pytest.mark.parametrize("offsets, decisions", [
    ([40e-12, 60e-12], [0, 1]),
    ([40e-12, 50e-12, 60e-12], [1, 1, 1]),
    ([40e-12, 50e-12, 60e-12], [0, 0, 0]),
    ([40e-12, 50e-12], [1, 0, 0]),
])
def test_flip_bracket_refuses_reversed_or_one_sided_decisions(offsets, decisions):
    with pytest.raises(loop.LoopError):
        loop.flip_bracket(offsets, decisions)


def test_edge_drift_known_slope_and_sign():
    cycles = np.arange(6)
    assert loop.edge_drift(10.29e-9 + 0.5e-12 * cycles) == pytest.approx(0.5e-12, rel=1e-6)
    assert loop.edge_drift(10.29e-9 - 1.1e-12 * cycles) == pytest.approx(-1.1e-12, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.edge_drift([1e-9, 2e-9])
    with pytest.raises(loop.LoopError):
        loop.edge_drift([1e-9, np.nan, 2e-9])


def test_secant_root_of_a_line():
    # ref_clk drift of -1.085 ps a cycle at phase 0 and +0.216 ps at -0.06 rad
    root = loop.secant_root(0.0, -1.085e-12, -0.06, 0.216e-12)
    assert root == pytest.approx(-0.05004, abs=1e-5)
    assert loop.secant_root(-0.06, 0.216e-12, 0.0, -1.085e-12) == pytest.approx(root, abs=1e-12)
    with pytest.raises(loop.LoopError):
        loop.secant_root(0.0, 1e-12, 0.1, 1e-12)


def test_window_frequency_of_known_edges():
    edges = 4e-9 + np.arange(60) / 3.2001e9
    assert loop.window_frequency(edges, 5e-9, 15e-9) == pytest.approx(3.2001e9, rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.window_frequency(edges, 5e-9, 6e-9)


def test_code_drift_takes_the_code_steps_out():
    times = 20e-9 + 10e-9 * np.arange(10)
    steps = 16e3 * np.array([1, -1, -1, 1, 1, -1, 1, -1, 1, 1])
    # 40 Hz a ns of drift under the proportional steps
    frequencies = 3.2e9 + 40 * times * 1e9 + steps
    assert loop.code_drift(times, frequencies, steps) * 1e-9 == pytest.approx(40, rel=1e-3)
    assert loop.code_drift(times, frequencies, -steps) * 1e-9 != pytest.approx(40, rel=0.2)
    with pytest.raises(loop.LoopError):
        loop.code_drift(times[:2], frequencies[:2], steps[:2])


def test_echoed_reads_one_labelled_line():
    log = ("noise\nreference starts at 2.07E-08 s, aligned edge at 3.099E-08 s, release at 3.299E-08 s\n"
           "start word 8.29e+06, moved by -2048\n")
    assert loop.echoed(log, "reference starts at", 3) == [2.07e-8, 3.099e-8, 3.299e-8]
    assert loop.echoed(log, "start word", 2) == [8.29e6, -2048]
    with pytest.raises(loop.LoopError):
        loop.echoed(log, "dco at the start codes", 1)
    with pytest.raises(loop.LoopError):
        loop.echoed(log + log, "start word", 2)
    with pytest.raises(loop.LoopError):
        loop.echoed("start word nan\n", "start word", 2)


def run_control(lines, f0, vdd=1.2):
    """Evaluates the start-word control lines as ngspice would, for the tests."""
    import math
    names = {"f0": f0, "vdd_level": vdd, "floor": math.floor}
    levels = {}
    skip = False
    for line in lines:
        if line.startswith("if "):
            left, operator, right = line[3:].split()
            value = names[left]
            skip = not (value < float(right) if operator == "lt" else value > float(right))
        elif line == "end":
            skip = False
        elif line.strip().startswith("let ") and not skip:
            name, expression = line.strip()[4:].split(" = ")
            names[name] = eval(expression, {}, names)
        elif line.startswith("alter "):
            levels[line.split()[1]] = names["level"]
    return names, levels


@pytest.mark.parametrize("lsb_error", [2.5, -3.25, 0.0])
def test_start_word_moves_by_the_frequency_error(lsb_error):
    lsb, ratio, word = 22.6e3, 16.05, cosim.integ_word(530, 0.25)
    lines = loop.start_word_control(word, lsb, ratio)
    # a dco below the target needs a higher code
    names, levels = run_control(lines, loop.TARGET_HZ - lsb_error * lsb)
    assert names["shift"] == round(lsb_error * ratio) * 1024
    assert names["word"] == word + names["shift"]
    rebuilt = sum(int(round(levels[f"vcfg_integ{bit}"] / 1.2)) << bit for bit in range(24))
    assert rebuilt == names["word"]


def test_start_word_stays_inside_the_integrator():
    lines = loop.start_word_control(1000, 22.6e3, 16.0)
    names, levels = run_control(lines, loop.TARGET_HZ + 1e6)
    assert names["word"] == 0 and all(level == 0 for level in levels.values())


def test_ideal_reference_edges_remove_step_scatter():
    rng = np.random.default_rng(7)
    periods = np.arange(3, 403)
    delay = 293e-12
    measured = periods * loop.REF_PERIOD + delay + rng.uniform(-2e-12, 2e-12, len(periods))
    found, ideal = loop.ideal_reference_edges(measured)
    assert found == pytest.approx(delay, abs=0.3e-12)
    assert ideal - periods * loop.REF_PERIOD == pytest.approx(np.full(len(periods), found), abs=1e-18)


def test_ideal_reference_edges_take_the_delay_from_the_tail():
    periods = np.arange(3, 403)
    # the buffer's delay settles from 350 ps to 290 ps; the tail's delay is the one kept
    delays = 290e-12 + 60e-12 * np.exp(-(periods - 3) / 40.0)
    _, ideal = loop.ideal_reference_edges(periods * loop.REF_PERIOD + delays)
    assert ideal[-1] - periods[-1] * loop.REF_PERIOD == pytest.approx(290e-12, abs=0.1e-12)
    assert ideal[0] - periods[0] * loop.REF_PERIOD == pytest.approx(290e-12, abs=0.1e-12)


@pytest.mark.parametrize("edges", [np.arange(3, 50) * 1e-8, np.array([1e-8, np.nan] * 200)])
def test_ideal_reference_edges_refuse_short_or_broken_lists(edges):
    with pytest.raises(loop.LoopError):
        loop.ideal_reference_edges(edges)


def test_searched_edge_reads_the_echo():
    log = "x\ndivided edge search stopped at 1.6e-08 s, last rising edge 1.4132e-08 s\n"
    assert loop.searched_edge(log) == pytest.approx((1.6e-8, 1.4132e-8))


@pytest.mark.parametrize("log", [
    "divided edge search stopped at 2.6e-08 s, last rising edge -1 s\n",
    "no echo at all\n",
    "divided edge search stopped at 1e-08 s, last rising edge 9e-09 s\n" * 2,
])
def test_searched_edge_refuses_a_missing_edge_or_echo(log):
    with pytest.raises(loop.LoopError):
        loop.searched_edge(log)


def test_last_edge_search_is_bounded_by_count():
    lines = loop.last_edge_search(14e-9)
    assert lines[:2] == ["stop when time > 1.4e-08", "run"]
    assert f"  if tries ge {loop.EDGE_SEARCH_TRIES}" in lines
    assert lines.count("  meas tran fb_last when v(fb_d)=0 rise=LAST") == 1


def test_last_edge_search_takes_only_a_rise_well_after_a_fall():
    # a balanced toggle flop at the operating point settles with a rise and no fall before it
    lines = loop.last_edge_search(14e-9)
    check = f"if fb_fall lt 0 or fb_last lt fb_fall + {loop.EDGE_AFTER_FALL_S:g}"
    assert lines.count(check) == 1 and lines.count("  " + check) == 1
    assert loop.EDGE_AFTER_FALL_S < loop.REF_PERIOD / 2


def control_section(deck):
    return deck.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines()


def test_transistor_deck_sets_no_vector_before_the_first_run():
    # ngspice 45 crashed on a let before the first run of this deck
    config = {field: 0 for field in cosim.CONFIG_FIELDS}
    config.update(coarse_start=33, integ_start=cosim.integ_word(650), narrow_start=1, kp_narrow=20, kp_wide=80)
    fit = dict(lsb_hz=22e3, kfrac=22e3 / 16)
    reference = dict(phase=0.1, delay_s=0.3e-9)
    zero = dict(zero_s=55e-12, bracket_s=0.2e-12, clocked_shift_s=0.0)
    deck = loop.transistor_deck("typical", config, fit, reference, zero, {"vtail": 0.6})
    control = control_section(deck)
    first_run = control.index("run")
    assert not [line for line in control[:first_run] if line.strip().startswith("let ")]
    assert "let vdd_level = 1.2" in control[first_run:]
    assert control.count("run") == 1


SAMPLE_ZERO = dict(zero_s=55e-12, bracket_s=0.2e-12, clocked_shift_s=0.0)


def sample_deck(zero=SAMPLE_ZERO):
    config = {field: 0 for field in cosim.CONFIG_FIELDS}
    config.update(coarse_start=33, integ_start=cosim.integ_word(650), narrow_start=1, kp_narrow=20, kp_wide=80)
    return loop.transistor_deck("typical", config, dict(lsb_hz=22e3, kfrac=22e3 / 16),
                                dict(phase=0.1, delay_s=0.3e-9), zero, {"vtail": 0.6})


def test_transistor_deck_holds_the_step_below_the_error_control():
    deck = sample_deck()
    tran = [line.split() for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and len(tran[0]) == 5
    assert float(tran[0][4]) == loop.MAX_STEP_S < 3.1e-12


def test_step_figures_of_constant_and_mixed_steps():
    even = np.arange(0, 10e-9, 3e-12)
    means, shifts = loop.step_figures(even, [(1e-9, 5e-9), (5e-9, 9e-9)])
    assert means == pytest.approx([3e-12, 3e-12])
    omega_h = 2 * np.pi * loop.TARGET_HZ * 3e-12
    assert shifts == pytest.approx([-loop.TARGET_HZ * omega_h ** 2 / 12] * 2, rel=1e-9)
    # a longer step in the second window lowers the frequency further
    mixed = np.concatenate([np.arange(0, 5e-9, 3e-12), np.arange(5e-9, 10e-9, 4e-12)])
    _, shifts = loop.step_figures(mixed, [(1e-9, 4.9e-9), (5.1e-9, 9e-9)])
    assert shifts[1] < shifts[0] < 0


def test_step_figures_refuse_an_empty_window():
    with pytest.raises(loop.LoopError):
        loop.step_figures(np.arange(0, 1e-9, 3e-12), [(2e-9, 3e-9)])


def test_edge_delays_against_a_periodic_source():
    edges = 4e-9 + np.arange(6) * loop.REF_PERIOD + 0.29e-9 - np.arange(6) * 0.1e-12
    delays = loop.edge_delays(edges, 4e-9)
    assert delays == pytest.approx(0.29e-9 - np.arange(6) * 0.1e-12, abs=1e-18)
    assert loop.edge_drift(delays) == pytest.approx(-0.1e-12, rel=1e-6)


def test_lock_netlist_keeps_every_block():
    text = loop.lock_netlist()
    words = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    placed = [line.split()[0] for line in (loop.ROOT / "circuits" / "pll.spice").read_text().splitlines()
              if line.startswith("x")]
    assert text.count(".subckt") == 1 and ".subckt pll_lock " in text
    assert {"xdiv_adc", "xdrv", "xbuf_adc", "xdiv_fb", "xdco"} <= set(words)
    assert [word for word in words if word.startswith("x")] == placed
    assert words[-1] == ".ends"


def test_transistor_deck_loads_the_adc_clock_with_the_adc_input():
    config = {field: 0 for field in cosim.CONFIG_FIELDS}
    config.update(coarse_start=33, integ_start=cosim.integ_word(650), narrow_start=1, kp_narrow=20, kp_wide=80)
    deck = loop.transistor_deck("typical", config, dict(lsb_hz=22e3, kfrac=22e3 / 16),
                                dict(phase=0.1, delay_s=0.3e-9), dict(zero_s=55e-12, bracket_s=0.2e-12, clocked_shift_s=0.0),
                                {"vtail": 0.6})
    lines, inside = [], False
    for line in deck.replace("\n+", "").splitlines():
        inside = (inside or line.startswith(".subckt")) and not line.startswith(".ends")
        if not inside and not line.startswith(".ends"):
            lines.append(line)
    on_clock = [line.split() for line in lines if "adc_clk" in line.split()[1:-1] and not line.startswith("wrdata")]
    assert sorted(words[0] for words in on_clock) == ["cwire_adc", "xadc", "xpll"]
    assert [words for words in on_clock if words[0] == "xadc"][0][-1] == "sg13g2_buf_8"
    # ratio 8 on the pll's adc_s5 to adc_s0, then its load pin held high
    pll = [words for words in on_clock if words[0] == "xpll"][0]
    first = pll.index("early_logic") + 1
    assert pll[first:first + 7] == ["0", "0", "vdd", "0", "0", "0", "vdd"]
    assert not [line for line in lines if line.startswith(("cdiv_adc", "radc_clk"))]


@pytest.mark.parametrize("changes, faults", [
    (dict(), 0),
    (dict(proportional_flips=0), 1),
    (dict(wrong_counts=2), 2),
    (dict(wrong_signs=1, unshown_flips=1), 2),
    (dict(proportional_flips=0, wrong_counts=1), 2),
])
def test_in_lock_fault_count(changes, faults):
    lock = dict(wrong_counts=0, wrong_signs=0, unshown_flips=0, proportional_flips=1)
    lock.update(changes)
    assert loop.in_lock_fault_count(lock) == faults


# step response

def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines if line.startswith(("vref_delay", "+")))
    words = text.split("pwl(")[1].replace(")", " ").split()
    values = np.array(words, dtype=float)
    return values[0::2], values[1::2]


def test_shifted_reference_holds_each_delay_over_its_own_edge():
    delays = [0.3, -0.4, 20.2, 19.6, 20.5]
    phase, start = -0.05, 1e-9
    times, values = pwl_points(loop.shifted_reference(phase, start, delays))
    for k, delay in enumerate(delays):
        edge = start + (k - phase / (2 * np.pi)) * loop.REF_PERIOD
        # flat for a quarter period either side of the rising crossing
        for at in (edge - 0.2 * loop.REF_PERIOD, edge, edge + 0.2 * loop.REF_PERIOD):
            assert np.interp(at, times, values) == pytest.approx(delay, abs=1e-9)


def test_shifted_reference_source_delays_the_edge():
    lines = loop.shifted_reference(0.0, 0.0, [0.0, 20.0])
    assert "- 2*pi*1e+08*1e-12*v(ref_delay))" in lines[0]
    # a rising crossing where 2 pi f t - 2 pi f d is whole lies d after the undelayed one
    d = 20e-12
    t = loop.REF_PERIOD + d
    assert np.sin(2 * np.pi * loop.REF_HZ * t - 2 * np.pi * loop.REF_HZ * d) == pytest.approx(0.0, abs=1e-12)


def test_reference_delays_repeat_and_step_once():
    jitter, step = loop.reference_delays(600, 51)
    again, _ = loop.reference_delays(600, 51)
    assert np.array_equal(jitter, again)
    assert 0.45 < np.std(jitter) < 0.55
    assert not step[:51].any() and (step[51:] == loop.AGREE_STEP_PS).all()


def test_fitted_dco_matches_the_phase_model():
    fit = dict(c0=3.18e9, c1=22e3, c2=0.25, kfrac=1.4e3, kprop=700.0)
    frequency = loop.fitted_dco(fit)
    assert frequency(33, 512, 6, 48) == pytest.approx(3.18e9 + 512 * 22e3 + 0.25 * 512 ** 2 + 6 * 1.4e3)
    assert frequency(33, 512, 6, 71) - frequency(33, 512, 6, 25) == pytest.approx(46 * 700.0)


def test_cycle_step_run_places_the_step_after_the_lead():
    fit = dict(c0=3.2e9 - 637.25 * 22e3, c1=22e3, c2=0.0, kfrac=1.4e3, kprop=700.0)
    config = dict(kp_narrow=23, ki_narrow=92, coarse_start=33, integ_start=cosim.integ_word(637, 0.25))
    trace, first = loop.cycle_step_run(fit, config, np.zeros(200), loop.AGREE_FIRST_UPDATE + 48)
    record = trace.time_error_ps[first:]
    assert len(record) == 200 - loop.AGREE_FIRST_UPDATE
    assert np.all(np.abs(record[:48]) < 1.0)
    assert record[48] - record[47] == pytest.approx(-loop.AGREE_STEP_PS, abs=0.5)


def test_centred_mean_known_values_and_short_ends():
    values = [0.0, 0.0, 3.0, 0.0, 6.0]
    assert loop.centred_mean(values, 3) == pytest.approx([0.0, 1.0, 1.0, 3.0, 3.0])


def test_record_gap_known_answer():
    lead, window = 48, 16
    first = np.zeros(lead + 300)
    second = np.zeros(lead + 300)
    # sixteen cycles 4 ps off put one running mean 4 ps apart, a fifth of a 20 ps step
    second[lead + 40:lead + 40 + window] = 4.0
    assert loop.record_gap(first, second, lead, window, 20.0) == pytest.approx(20.0)
    # each record is taken about its own lock point, so a constant offset does not count
    assert loop.record_gap(first + 50.0, second, lead, window, 20.0) == pytest.approx(20.0)
    # a difference before the step is left out
    early = np.zeros(lead + 300)
    early[:lead - window] = 9.0
    assert loop.record_gap(early, first, lead, window, 20.0) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [
    (np.zeros(100), np.zeros(100)),
    (np.zeros(400), np.zeros(401)),
    (np.full(400, np.nan), np.zeros(400)),
])
def test_record_gap_refuses_short_unequal_or_broken_records(first, second):
    with pytest.raises(loop.LoopError):
        loop.record_gap(first, second, 48, 16, 20.0)


def test_run_phase_model_repeats_a_collapsed_step_once(monkeypatch, tmp_path):
    steps = []

    def fake_run(deck, folder, name, timeout=1800, may_fail=()):
        steps.append(deck)
        if len(steps) == 1:
            raise spice.SimulationError(f"{folder}/{name}.sp: doAnalyses: TRAN:  Timestep too small; time = 8e-06")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    reason = loop.run_phase_model(lambda max_step: max_step, tmp_path, "settle", 60)
    assert steps == [loop.SETTLE_MAX_STEP, loop.RETRY_MAX_STEP]
    assert "Timestep too small" in reason


def test_run_phase_model_starts_at_the_step_given(monkeypatch, tmp_path):
    steps = []
    monkeypatch.setattr(spice, "run", lambda deck, *args, **kwargs: steps.append(deck) or "")
    first = loop.SETTLE_FIRST_STEP["fast"]
    assert loop.run_phase_model(lambda max_step: max_step, tmp_path, "settle", 60, first_step=first) is None
    assert steps == [first] and first < loop.SETTLE_MAX_STEP
    assert loop.SETTLE_FIRST_STEP.get("typical", loop.SETTLE_MAX_STEP) == loop.SETTLE_MAX_STEP


def test_run_phase_model_passes_other_failures_on(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, timeout=1800, may_fail=()):
        raise spice.SimulationError("settle.sp: exit 1")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        loop.run_phase_model(lambda max_step: max_step, tmp_path, "settle", 60)


def test_aligned_offsets_lie_either_side_of_the_bracket():
    early, late = loop.aligned_offsets(dict(zero_s=40.56e-12, bracket_s=0.2e-12))
    wide_early, wide_late = loop.aligned_offsets(dict(zero_s=40.56e-12, bracket_s=0.6e-12))
    assert early == pytest.approx(40.56e-12 - 0.1e-12 - loop.ALIGN_MARGIN_S, abs=1e-18)
    assert late == pytest.approx(40.56e-12 + 0.1e-12 + loop.ALIGN_MARGIN_S, abs=1e-18)
    assert wide_early == pytest.approx(early - 0.2e-12, abs=1e-18)
    assert wide_late == pytest.approx(late + 0.2e-12, abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.aligned_offsets(dict(zero_s=40.56e-12, bracket_s=float("nan")))
    with pytest.raises(loop.LoopError):
        loop.aligned_offsets(dict(zero_s=40.56e-12, bracket_s=-0.1e-12))


def test_transistor_deck_aims_against_the_trial_walk():
    control = [line.strip() for line in control_section(sample_deck())]
    early, late = loop.aligned_offsets(SAMPLE_ZERO)
    # a late walk keeps the early aim, and an early walk (falling fb - ref) takes the late one
    start = control.index("let walk = (fb_next - ref_next) - (fb_trial - ref_trial)")
    assert control[start + 1:start + 5] == [f"let aim_now = {early:.9g}", "if walk lt 0",
                                            f"let aim_now = {late:.9g}", "end"]
    assert "let miss = fb_next - ref_next - aim_now" in control
    moves = [line for line in control if line.startswith("let t_ref = t_ref + ")]
    assert moves == [f"let t_ref = t_ref + {2 * loop.REF_PERIOD:g} + miss"]


def lock_record(errors, frequencies, decisions=(1, 1, 0, 0), **changes):
    record = dict(phase_errors_ps=list(errors), frequencies_hz=list(frequencies), decisions=list(decisions),
                  f_start_hz=3.2001e9, f_held_hz=3.20002e9, trial_miss_ps=0.4, aligned_edge_s=50e-9,
                  drift_hz_per_ns=-30.0, power_mw=26.0, counts=[32] * 4, wrong_counts=0, wrong_signs=0,
                  unshown_flips=0, proportional_flips=1)
    record.update(changes)
    return record


def test_fold_comparison_of_known_runs(monkeypatch, tmp_path):
    folded = lock_record([-0.3, -0.2, 0.1, 0.0], [3.2e9, 3.20001e9, 3.20002e9, 3.20001e9])
    whole = lock_record([-0.3, -0.25, 0.1, 0.05], [3.2e9, 3.200013e9, 3.20002e9, 3.20001e9],
                        f_held_hz=3.200021e9, drift_hz_per_ns=-35.0, aligned_edge_s=50.0001e-9)
    asked = {}

    def fake_in_lock(work, corner, fit, settling, reference, zero, fold=True):
        asked.update(corner=corner, fit=fit, fold=fold)
        return whole

    monkeypatch.setattr(loop, "in_lock", fake_in_lock)
    summary = dict(fit="fit", settling="settling", reference="reference", zero="zero", in_lock=folded)
    result = loop.fold_comparison(tmp_path, "slow", summary)
    assert asked == dict(corner="slow", fit="fit", fold=False)
    assert result["same_decisions"] and result["cycles"] == 4
    assert result["phase_error_apart_ps"] == pytest.approx(0.05)
    assert result["frequency_apart_hz"] == pytest.approx(3e3, rel=1e-6)
    assert result["held_apart_hz"] == pytest.approx(1e3, rel=1e-3)
    assert result["aligned_edge_apart_ps"] == pytest.approx(0.1, rel=1e-3)
    assert result["drift_hz_per_ns"] == [-35.0, -30.0]
    # the comparison is whole less folded, so swapping the runs turns every sign
    monkeypatch.setattr(loop, "in_lock", lambda *args, **kwargs: folded)
    swapped = loop.fold_comparison(tmp_path, "slow", dict(summary, in_lock=whole))
    assert swapped["held_apart_hz"] == pytest.approx(-1e3, rel=1e-3)
    assert swapped["phase_error_apart_ps"] == pytest.approx(0.05)


def test_fold_comparison_refuses_a_broken_summary(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "in_lock", lambda *args, **kwargs: lock_record([0.1], [3.2e9], decisions=[1]))
    with pytest.raises(loop.LoopError, match="no 'zero'"):
        loop.fold_comparison(tmp_path, "typical", dict(fit=1, settling=1, reference=1, in_lock={}))
    summary = dict(fit=1, settling=1, reference=1, zero=1, in_lock=lock_record([0.1], [3.2e9], decisions=[1]))
    with pytest.raises(loop.LoopError, match="too few"):
        loop.fold_comparison(tmp_path, "typical", summary)


def fake_bands(monkeypatch, folded, whole=None):
    """dco.frequency replaced by band tables for folded and whole runs; returns the calls made."""
    calls = []

    def frequency(settings, work, corner="typical", jobs=1, reference=None, fold=False):
        band = settings[0]["coarse"]
        calls.append((band, fold))
        table = folded if fold else (whole or folded)
        return [table(band)]

    monkeypatch.setattr(loop.dco, "frequency", frequency)
    return calls


def test_search_band_picks_the_nearest_band_on_folded_runs(monkeypatch, tmp_path):
    calls = fake_bands(monkeypatch, lambda band: 2.903e9 + band * 10e6)
    band, seen, whole = loop.search_band(tmp_path, "typical", reference={})
    assert band == 30 and whole == []
    assert seen[29] == pytest.approx(3.193e9) and seen[30] == pytest.approx(3.203e9)
    assert all(fold for _, fold in calls)
    # the same bands a little higher leave band 29 nearer
    monkeypatch.setattr(loop.dco, "frequency", lambda settings, *args, **kwargs: [2.906e9 + settings[0]["coarse"] * 10e6])
    assert loop.search_band(tmp_path, "typical", reference={})[0] == 29


@pytest.mark.parametrize("offset", [-0.1e6, 0.1e6])
def test_search_band_keeps_the_nearest_band_either_side_of_the_target(monkeypatch, tmp_path, offset):
    # band 30 lands just below or just above the target, and is the nearest either way
    calls = fake_bands(monkeypatch, lambda band: 2.9e9 + offset + band * 10e6)
    band, seen, ran_whole = loop.search_band(tmp_path, "typical", reference={})
    assert band == 30 and ran_whole == []
    assert seen[30] == pytest.approx(3.2e9 + offset)
    assert all(fold for _, fold in calls)


def test_search_band_runs_a_neighbour_tie_whole(monkeypatch, tmp_path):
    # bands 29 and 30 lie 5 MHz either side of the target, equal within the margin
    folded = lambda band: 2.905e9 + band * 10e6 + (1e3 if band == 30 else 0.0)
    whole = lambda band: folded(band) + (-2e6 if band == 30 else 0.0)
    fake_bands(monkeypatch, folded, whole)
    band, _, ran_whole = loop.search_band(tmp_path, "typical", reference={})
    assert ran_whole == [29, 30] and band == 30


def test_search_band_whole_when_asked(monkeypatch, tmp_path):
    calls = fake_bands(monkeypatch, lambda band: 2.903e9 + band * 10e6)
    band, _, whole = loop.search_band(tmp_path, "typical", reference={}, fold=False)
    assert band == 30 and not any(fold for _, fold in calls) and 30 in whole


def test_settled_tail_takes_the_release_offset_out():
    reference = dict(gate_offset=-0.004, ctap_share=-0.7, state={"ctap": 0.9}, coarse=32)
    settled = loop.settled_tail(dict(settle_reference=reference))
    assert settled["gate_offset"] == 0.0
    assert settled["ctap_share"] == -0.7 and settled["state"] == {"ctap": 0.9}
    assert reference["gate_offset"] == -0.004


@pytest.mark.parametrize("fit", [{}, dict(settle_reference={}), dict(settle_reference=dict(gate_offset="low"))])
def test_settled_tail_refuses_a_fit_without_its_reference(fit):
    with pytest.raises(loop.LoopError, match="settle reference"):
        loop.settled_tail(fit)


def test_transistor_deck_stops_after_ten_cycles():
    (end,) = [line for line in control_section(sample_deck()) if line.startswith("let t_end = t_release + ")]
    after = float(end.split("+")[1])
    # the aligned edge is 2 ns before the release, so edges 0 to 10 and the read of the tenth
    # decision fall inside, and an eleventh edge does not
    assert loop.IN_LOCK_CYCLES * loop.REF_PERIOD <= after < (loop.IN_LOCK_CYCLES + 1) * loop.REF_PERIOD - loop.RELEASE_AFTER_S
    assert after - loop.IN_LOCK_CYCLES * loop.REF_PERIOD + loop.RELEASE_AFTER_S > 2e-9


# bench order

def judged_settling(summary):
    """The recorded settling run with the verdict's figures of the present rule."""
    settling = summary["settling"]
    errors = np.array(settling["errors_ps"]) - settling["lock_point_ps"]
    verdict = loop.settling_verdict(errors, settling["decisions"], *loop.narrow_steps(settling["config"], summary["fit"]))
    return dict(settling, settled=verdict["settled"], early_share=verdict["early_share"],
                share_reach=verdict["share_reach"], trend_ps=verdict["trend_ps"], hunt_cycles=verdict["hunt_cycles"],
                unsettled_by=verdict["reasons"])


def recorded_stages(monkeypatch, tmp_path, agreement_error=None, in_lock_changes=None):
    """loop.main on the stages of a recorded typical run, each stage replaced by its record.

    The settling run waits for the detector-zero run, which follows the reference's start, and the
    in-lock run waits for the step response, so the bench only finishes when each pair runs side
    by side.
    """
    summary = json.loads((CASES / "loop_summary_typical.json").read_text())
    summary["settling"] = judged_settling(summary)
    # the record predates the shunts' shifts, which are given here
    shifts = {node: -1e-4 for node in ("xcore.gate", "ctap", "xcoarse.p0", "xcoarse.n0")}
    summary["in_lock"] = dict(summary["in_lock"], shunt_shifts_v=shifts, ctap_trial_drifts=[-27.0, -1.0],
                              **(in_lock_changes or {}))
    started = {name: threading.Event() for name in ("reference", "zero", "agreement")}
    calls = []

    def stage(name, value, waits_for=None, marks=None):
        def run(*args, **kwargs):
            calls.append(name)
            if marks:
                started[marks].set()
            if waits_for and not started[waits_for].wait(10):
                raise AssertionError(f"{name} ran without {waits_for} beside it")
            if isinstance(value, Exception):
                raise value
            return value
        return run

    args = argparse.Namespace(corner="typical", jobs=3, whole_against=None)
    monkeypatch.setattr(loop, "bench_start", lambda *a, **k: (args, tmp_path))
    monkeypatch.setattr(loop, "fit_dco", stage("fit", summary["fit"]))
    monkeypatch.setattr(loop, "settle", stage("settle", summary["settling"], waits_for="zero"))
    monkeypatch.setattr(loop, "reference_start", stage("reference", summary["reference"], marks="reference"))
    monkeypatch.setattr(loop, "detector_zero", stage("zero", summary["zero"], marks="zero"))
    monkeypatch.setattr(loop, "in_lock", stage("in_lock", summary["in_lock"], waits_for="agreement"))
    monkeypatch.setattr(loop, "step_agreement", stage("agreement", agreement_error or summary["agreement"],
                                                      marks="agreement"))
    return summary, calls


def test_bench_runs_the_reference_and_the_step_beside_other_stages(monkeypatch, tmp_path, capsys):
    summary, calls = recorded_stages(monkeypatch, tmp_path)
    assert loop.main([]) == 0
    printed = capsys.readouterr().out
    assert sorted(calls) == sorted(["fit", "settle", "reference", "zero", "in_lock", "agreement"])
    assert f"lock_faults = {summary['lock_faults']}" in printed
    assert f"power_mw = {summary['power_mw']:.3f}" in printed
    assert f"step_record_gap_pct = {summary['agreement']['record_gap_pct']:.2f}" in printed
    # the lock figures come before the step response's
    assert printed.index("lock_faults =") < printed.index("step_record_gap_pct =")
    written = json.loads((tmp_path / "loop.json").read_text())
    assert written["agreement"]["record_gap_pct"] == summary["agreement"]["record_gap_pct"]


def test_bench_gives_no_power_off_ratio_eight(monkeypatch, tmp_path, capsys):
    recorded_stages(monkeypatch, tmp_path, in_lock_changes=dict(adc_wrong_counts=2))
    assert loop.main([]) == 0
    printed = capsys.readouterr().out
    assert "power_mw =" not in printed
    assert "no power in lock at adc ratio 8 is given, since 2 of 39 adc clock periods did not hold 8" in printed
    written = json.loads((tmp_path / "loop.json").read_text())
    assert written["power_mw"] is None
    assert written["power_withheld"].startswith("2 of 39")


def test_bench_fails_on_a_failed_step_response(monkeypatch, tmp_path, capsys):
    recorded_stages(monkeypatch, tmp_path, agreement_error=loop.LoopError("no step record"))
    assert loop.main([]) == 1
    captured = capsys.readouterr()
    assert "lock_faults =" in captured.out
    assert "error: step response: no step record" in captured.err


def test_recorded_typical_run_settles_under_the_verdict():
    summary = json.loads((CASES / "loop_summary_typical.json").read_text())
    settling = judged_settling(summary)
    assert settling["settled"] and settling["early_share"] == pytest.approx(0.48)


# power in lock

LOCKED = dict(adc_periods=39, adc_wrong_counts=0, adc_hz=400.00007e6, power_mw=26.02)


def test_locked_power_at_ratio_eight():
    assert loop.ADC_PERIODS_MIN == 39
    assert loop.locked_power(LOCKED) == (26.02, None)


@pytest.mark.parametrize("changes, reason", [
    (dict(adc_wrong_counts=1), "1 of 39 adc clock periods did not hold 8 dco periods"),
    (dict(adc_periods=20), "the adc clock gave 20 periods over the in-lock cycles, fewer than 39"),
    (dict(adc_periods=0, adc_hz=None), "the adc clock gave 0 periods"),
    (dict(adc_hz=None), "the adc clock ran at None Hz"),
    (dict(adc_hz=457.14e6), "the adc clock ran at 457140000.0 Hz"),
    (dict(power_mw=float("nan")), "the supply power read nan mW"),
    (dict(power_mw=None), "the in-lock record lacks"),
])
def test_locked_power_withheld_with_its_reason(changes, reason):
    power, withheld = loop.locked_power(dict(LOCKED, **changes))
    assert power is None
    assert withheld.startswith(reason)


# in-lock start under the shunts

def test_shunt_shifts_and_shunted_state():
    bare = {"xcore.gate": 0.5852, "ctap": 0.4702}
    shunted = {"xcore.gate": 0.5850, "ctap": 0.47019}
    shifts = loop.shunt_shifts(bare, shunted)
    assert shifts["xcore.gate"] == pytest.approx(-2e-4, abs=1e-12)
    assert shifts["ctap"] == pytest.approx(-1e-5, abs=1e-12)
    state = loop.shunted_state({"xcore.gate": 0.5849, "ctap": 0.4701}, shifts)
    # ctap keeps its settled value, not its idle shift
    assert state == pytest.approx({"xcore.gate": 0.5847, "ctap": 0.4701})


@pytest.mark.parametrize("bare, shunted", [
    ({"xcore.gate": 0.585}, {"ctap": 0.47}),
    ({}, {}),
    ({"xcore.gate": 0.585}, {"xcore.gate": 0.575}),
    ({"xcore.gate": 0.585}, {"xcore.gate": float("nan")}),
])
def test_shunt_shifts_refuse_other_nodes_or_a_large_shift(bare, shunted):
    with pytest.raises(loop.LoopError):
        loop.shunt_shifts(bare, shunted)


def test_shunted_state_needs_a_shift_for_every_node():
    with pytest.raises(loop.LoopError):
        loop.shunted_state({"xcore.gate": 0.585, "ctap": 0.47}, {"xcore.gate": -2e-4})


def test_shunt_probe_deck_takes_the_in_lock_options():
    start = loop.dco.setting(33, 683, 2, loop.codes.PROP_CENTRE)
    bare = loop.shunt_probe_deck(start, "slow")
    shunted = loop.shunt_probe_deck(start, "slow", loop.LOCK_OPTIONS)
    assert ".option method=trap\n" in bare and "rshunt" not in bare
    assert f".option {loop.LOCK_OPTIONS}\n" in shunted
    assert bare.replace(".option method=trap\n", f".option {loop.LOCK_OPTIONS}\n") == shunted
    assert "\nop\n" in shunted and "wrdata op.txt" in shunted
    assert "\ntran " not in shunted and "wave.txt" not in shunted


def test_ctap_root_of_a_line():
    # -27.7 and -14.2 Hz a ns at slow from ctap 0 and 0.5 mV above the dco bench's state
    move = loop.ctap_root([-27.7, -14.2], step=0.5e-3)
    assert move == pytest.approx(0.5e-3 * 27.7 / 13.5)


@pytest.mark.parametrize("drifts", [[-27.0, -30.0], [-27.0, -27.0], [-27.0, float("nan")], [-300.0, -290.0]])
def test_ctap_root_refuses_a_wrong_way_or_far_move(drifts):
    with pytest.raises(loop.LoopError):
        loop.ctap_root(drifts)


def test_window_drift_of_a_known_ramp():
    # frequency rising 25 Hz a ns from 3.2 GHz: edges where the phase is whole
    t = np.linspace(0, 200e-9, 2_000_001)
    cycles = 3.2e9 * t + 0.5 * 25e9 * t ** 2
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    assert loop.window_drift(edges, 55e-9, 200e-9, 10e-9) == pytest.approx(25.0, rel=0.02)


def test_window_drift_needs_three_windows():
    with pytest.raises(loop.LoopError):
        loop.window_drift(np.linspace(0, 200e-9, 640), 180e-9, 200e-9, 10e-9)
