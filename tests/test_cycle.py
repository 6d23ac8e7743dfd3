from pathlib import Path

import numpy as np
import pytest

from tobalo import cycle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TARGET_HZ = 3.2e9
STATE_SEARCH, STATE_FINE_LOW, STATE_FINE_HIGH, STATE_WIDE, STATE_TRIM, STATE_MANUAL = 1, 3, 4, 7, 8, 13
TRIM_GAIN = 22000
KP_TRIM_LIMIT = 16
KP_NARROW_LIMIT = 48


def typical(**overrides):
    return cycle.read_params(CASES / "cycle_corner_typical.txt", seed=3, **overrides)


def fixed(offset_hz):
    return typical(dco_hz=lambda coarse, fine, frac, prop: TARGET_HZ + offset_hz)


def entry(trace, state):
    return int(np.flatnonzero(trace.state == state)[0])


def test_count_over_4096_cycles():
    # five counts high: 5 / 4096 of 3.2 GHz
    trace = cycle.run(fixed(5 / 4096 * TARGET_HZ), 16000)
    count = trace.window_count[entry(trace, STATE_FINE_HIGH)]
    assert 4100 <= count <= 4102


def test_fine_step_count_takes_both_edges_over_2048_cycles():
    # one count high; rising edges alone over 2048 cycles could only give even counts
    counts = []
    for seed in (1, 2, 3, 4):
        params = fixed(1 / 4096 * TARGET_HZ)
        params.seed = seed
        trace = cycle.run(params, 16000)
        low, high = entry(trace, STATE_FINE_LOW), entry(trace, STATE_FINE_HIGH)
        assert 2048 < high - low <= 2048 + 64
        counts.append(int(trace.window_count[high]))
    assert all(4096 <= count <= 4098 for count in counts)
    assert 4097 in counts


def test_search_starts_after_the_startup_wait():
    trace = cycle.run(typical(), 1000)
    assert entry(trace, STATE_SEARCH) in (504, 505)


def test_lock_time_and_code_at_typical():
    params = typical()
    trace = cycle.run(params, 50000, stop_at_lock=True)
    calibration_us = (500 + 6 * 1024 + 2 * 2048 + 2 * 2048 + 1700 + 2048 + 5 * 4096 + 1024) / 100
    assert calibration_us <= trace.lock_time_us <= 500
    low, high = params.band_low_hz[33], params.band_high_hz[33]
    code = (TARGET_HZ - low) / (high - low) * 1023 - 48 * params.prop_unit_lsb
    assert trace.coarse[-1] == 33
    assert abs(trace.fine[-1] + trace.frac[-1] * params.frac_unit_lsb - code) <= 3


def window_results(trace, start):
    changes = np.flatnonzero(np.diff(trace.correlation[start:]) != 0) + start + 1
    return [int(trace.correlation[at]) for at in changes]


def test_kp_from_the_summed_correlation():
    trace = cycle.run(typical(), 50000, stop_at_lock=True)
    trim = entry(trace, STATE_TRIM)
    results = window_results(trace, trim)
    assert len(results) == 5
    total = sum(results)
    assert trace.kp == min(KP_NARROW_LIMIT, (TRIM_GAIN * 5 + total // 2) // total)


def test_kp_stays_clear_of_the_pattern_until_the_trim_ends():
    # at twice the corner's jitter the trim asks for more than the 16 units allowed while it runs
    params = typical()
    params.jitter_ps *= 2
    trace = cycle.run(params, 50000, stop_at_lock=True)
    trimming = np.flatnonzero(trace.state == STATE_TRIM)
    over = trimming[trace.kp_narrow[trimming] > KP_TRIM_LIMIT]
    # only the final Kp, during the Ki division that ends the trim
    assert len(over) and over[-1] == trimming[-1] and over[-1] - over[0] < 40
    assert KP_TRIM_LIMIT < trace.kp <= KP_NARROW_LIMIT
    total = int(trace.trim_sum[-1])
    assert trace.kp == min(KP_NARROW_LIMIT, (TRIM_GAIN * 5 + total // 2) // total)


def test_stuck_detector_gives_one_decision():
    trace = cycle.run(typical(stuck_early=1), 3000)
    assert trace.early[10:].all()


def test_trim_starts_after_2048_narrow_cycles():
    trace = cycle.run(typical(), 50000, stop_at_lock=True)
    narrow = int(np.flatnonzero(trace.gear == cycle.GEAR_NARROW)[0])
    trim = entry(trace, STATE_TRIM)
    assert 2048 <= trim - narrow <= 2048 + 4
    assert (trace.state[narrow:trim] == STATE_WIDE).all()


def manual_narrow(offset_hz, delay):
    # released 1 ns off on the side that the offset keeps, so every decision is the same
    params = fixed(offset_hz)
    params.loop_delay_cycles = delay
    params.initial_phase_ps = -1000.0 if offset_hz > 0 else 1000.0
    return cycle.run(params, 800, events=[(10, "write", (0, 0b101))])


def level(trace, at):
    return trace.fine[at] + trace.frac[at] / 16


@pytest.mark.parametrize("delay", [1, 2])
def test_narrow_sign_and_delay(delay):
    trace = manual_narrow(2e6, delay)
    start = entry(trace, STATE_MANUAL) + delay + 2
    early = trace.early[start - delay:-delay]
    assert early.all()
    assert np.array_equal(trace.prop[start:], np.where(early, 48 - 10, 48 + 10))
    assert level(trace, -1) < level(trace, start)


def test_late_decisions_raise_the_code():
    trace = manual_narrow(-2e6, 1)
    start = entry(trace, STATE_MANUAL) + 3
    assert not trace.early[start:].any()
    assert (trace.prop[start:] == 58).all() and level(trace, -1) > level(trace, start)


def test_frequency_and_phase_events():
    trace = cycle.run(fixed(0.0), 700, events=[(600, "frequency_step", 1e6), (650, "phase_step", 20.0)])
    assert trace.frequency_hz[599] == TARGET_HZ and trace.frequency_hz[600] == TARGET_HZ + 1e6
    assert trace.time_error_ps[650] - trace.time_error_ps[649] == pytest.approx(-20.0 - 3.125, abs=0.01)


def test_same_seed_repeats_and_prefix_holds():
    first = cycle.run(typical(), 3000)
    second = cycle.run(typical(), 5000)
    assert np.array_equal(first.early, second.early[:3000])
    assert np.array_equal(first.fine, second.fine[:3000])


def test_missing_reference_gives_no_decision():
    trace = cycle.run(fixed(0.0), 700, events=[(600, "reference", 0)])
    assert np.isnan(trace.time_error_ps[600:]).all() and trace.ref_lost[-1] == 1


def test_given_jitter_sequence_repeats_the_seeded_draw():
    params = typical()
    drawn = cycle.run(params, 3000)
    sequence = np.random.default_rng([params.seed, 0]).standard_normal(3000) * params.jitter_ps
    given = cycle.run(typical(jitter_sequence_ps=sequence), 3000)
    assert np.array_equal(drawn.early, given.early)
    assert np.array_equal(drawn.fine, given.fine)


def test_given_jitter_moves_the_decision_against_the_error():
    # the phase sits 1 ps late of the zero, so jitter of -2 ps at cycle 600 alone turns that decision early
    sequence = np.zeros(700)
    sequence[600] = -2.0
    params = fixed(0.0)
    params.initial_phase_ps = 1.0
    params.jitter_sequence_ps = sequence
    trace = cycle.run(params, 700, events=[(10, "write", (0, 0b101))])
    start = entry(trace, STATE_MANUAL) + 2
    assert start < 590
    assert trace.time_error_ps[start:690] == pytest.approx(np.full(690 - start, 1.0))
    assert trace.early[600] == 1 and not trace.early[start:600].any() and not trace.early[601:690].any()


@pytest.mark.parametrize("change, message", [
    (dict(band_low_hz=[3e9] * 63), "63 values"),
    (dict(band_high_hz=[1e9] * 64), "is not above"),
    (dict(loop_delay_cycles=0), "loop_delay_cycles"),
    (dict(jitter_ps=float("nan")), "jitter_ps"),
    (dict(stuck_early=2), "stuck_early"),
    (dict(jitter_sequence_ps=[0.1] * 9), "9 values for 10 cycles"),
    (dict(jitter_sequence_ps=[0.1, float("nan")] * 5), "finite"),
    (dict(jitter_sequence_ps=[[0.1]] * 10), "flat"),
    (dict(jitter_sequence_ps=["a"] * 10), "sequence of numbers"),
])
def test_bad_params_fail(change, message):
    params = typical()
    for name, value in change.items():
        setattr(params, name, value)
    with pytest.raises(cycle.CycleError, match=message):
        cycle.run(params, 10)


@pytest.mark.parametrize("events, message", [
    ([(5, "refrence", 0)], "unknown event"),
    ([(50, "reset", 1)], "outside"),
    ([(5, "write", 15)], "address, data"),
    ([(5, "phase_step", "x")], "a number"),
])
def test_bad_events_fail(events, message):
    with pytest.raises(cycle.CycleError, match=message):
        cycle.run(typical(), 20, events=events)


def test_dco_callable_returning_nan_fails():
    with pytest.raises(cycle.CycleError, match="DCO frequency nan"):
        cycle.run(typical(dco_hz=lambda coarse, fine, frac, prop: float("nan")), 20)


def test_garbled_parameter_file_fails(tmp_path):
    text = (CASES / "cycle_corner_typical.txt").read_text().replace("band 17 ", "band seventeen ")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    with pytest.raises(cycle.CycleError, match="unparsed: band seventeen"):
        cycle.read_params(garbled)


def test_missing_band_row_fails(tmp_path):
    lines = (CASES / "cycle_corner_typical.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("band 63 ")) + "\n")
    with pytest.raises(cycle.CycleError, match="63 band rows"):
        cycle.read_params(short)


def test_phase_step_keeps_every_divided_edge():
    # the divided edge sits 1 ps after the reference edge and 19 ps before it after the step, so
    # the window over the step takes one edge more and the next one is back to 4096
    params = fixed(0.0)
    params.initial_phase_ps = 1.0
    trace = cycle.run(params, 20000, events=[(10, "write", (0, 0b101)), (10000, "phase_step", 20.0)])
    changes = np.flatnonzero(np.diff(trace.window_count) != 0) + 1
    assert [int(trace.window_count[at]) for at in changes] == [4096, 4097, 4096]
    assert trace.time_error_ps[10000] == pytest.approx(-19.0)


def test_phase_step_past_the_reference_period_fails():
    with pytest.raises(cycle.CycleError, match="reaches past the reference period"):
        cycle.run(fixed(0.0), 20, events=[(10, "phase_step", -10000.0)])


def released(trace, start=0):
    return int(np.flatnonzero(trace.tail_bypass[start:] == 0)[0]) + start


@pytest.mark.parametrize("step_hz", [100e3, -40e3])
def test_release_step_relaxes_from_the_bypass_release(step_hz):
    params = fixed(0.0)
    params.release_step_hz, params.tail_tau_s = step_hz, 1e-6
    trace = cycle.run(params, 800)
    release = released(trace)
    assert release == entry(trace, STATE_SEARCH) and trace.tail_bypass[:release].all()
    assert trace.frequency_hz[release - 1] == TARGET_HZ
    # 100 cycles of 10 ns are one time constant; each cycle takes the offset at its middle
    assert trace.frequency_hz[release] - TARGET_HZ == pytest.approx(step_hz * np.exp(-0.005), rel=1e-6)
    assert trace.frequency_hz[release + 100] - TARGET_HZ == pytest.approx(step_hz * np.exp(-1.005), rel=1e-6)


def test_reset_closes_the_bypass_and_steps_again():
    params = fixed(0.0)
    params.release_step_hz, params.tail_tau_s = 100e3, 1e-6
    trace = cycle.run(params, 1400, events=[(700, "reset", 3)])
    first = released(trace)
    assert not trace.tail_bypass[first:700].any()
    assert (trace.frequency_hz[700:703] == 0).all()
    again = released(trace, 700)
    assert trace.tail_bypass[700:again].all() and again - 703 == first - cycle.RESET_CYCLES
    assert trace.frequency_hz[again] - trace.frequency_hz[again - 1] == pytest.approx(100e3 * np.exp(-0.005), rel=1e-6)


def test_no_release_step_by_default():
    trace = cycle.run(fixed(0.0), 800)
    running = trace.frequency_hz[10:]
    assert typical().release_step_hz == 0 and (running == TARGET_HZ).all()


@pytest.mark.parametrize("change, message", [
    (dict(release_step_hz=float("nan"), tail_tau_s=1e-6), "release_step_hz must be a finite number"),
    (dict(tail_tau_s=-1e-6), "tail_tau_s must be a number of 0 or more"),
    (dict(release_step_hz=14e3), "needs a tail_tau_s above 0"),
])
def test_bad_release_params_fail(change, message):
    with pytest.raises(cycle.CycleError, match=message):
        cycle.run(typical(**change), 10)


def test_parameter_file_gives_the_release(tmp_path):
    text = (CASES / "cycle_corner_typical.txt").read_text()
    given = tmp_path / "release.txt"
    given.write_text(text + "release_step_hz -14000\ntail_tau_s 11e-6\n")
    params = cycle.read_params(given)
    assert params.release_step_hz == -14e3 and params.tail_tau_s == 11e-6
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text + "tail_tau_s eleven\n")
    with pytest.raises(cycle.CycleError, match="unparsed: tail_tau_s eleven"):
        cycle.read_params(garbled)
