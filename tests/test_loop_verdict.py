import json
from pathlib import Path

import numpy as np
import pytest

from tobalo import loop

CASES = Path(__file__).parent / "cases"
SLOW = json.loads((CASES / "settle_tail_slow.json").read_text())
STEP_HZ, RAMP_HZ = SLOW["step_hz"], SLOW["ramp_hz"]
PS_PER_HZ = loop.REF_PERIOD / loop.TARGET_HZ * 1e12


def bang_bang_tail(offset_steps, cycles=loop.SETTLE_TAIL, latency=1, scatter_ps=0.4, seed=3):
    """Phase errors and decisions of a type-II bang-bang loop of the slow gains, whose integrator
    starts offset_steps proportional steps from the needed frequency, with the reference edge
    scattered as the settling run's interpolated ref_clk is."""
    rng = np.random.default_rng(seed)
    error, offset = 0.0, offset_steps * STEP_HZ
    waiting = [0] * latency
    errors, decisions = [], []
    for _ in range(cycles):
        early = int(error + rng.normal(0, scatter_ps) < 0)
        waiting.append(early)
        sign = -1 if waiting.pop(0) else 1
        error -= (offset + sign * STEP_HZ) * PS_PER_HZ
        offset += sign * RAMP_HZ
        errors.append(error)
        decisions.append(early)
    errors = np.array(errors)
    return errors - np.median(errors), decisions


def test_slow_record_of_the_failed_run():
    verdict = loop.settling_verdict(SLOW["errors_ps"], SLOW["decisions"], STEP_HZ, RAMP_HZ, SLOW["drift_hz"])
    assert verdict["early_share"] == pytest.approx(0.35)
    assert verdict["worst_ps"] == pytest.approx(1.025)
    assert verdict["hunt_cycles"] == pytest.approx(400 / 30)
    assert verdict["share_reach"] == pytest.approx(0.3003, abs=1e-4)
    assert verdict["trend_ps"] == pytest.approx(-0.651, abs=1e-3)
    assert verdict["settled"] and not verdict["reasons"]


def test_share_reach_of_the_slow_gains():
    tau = STEP_HZ / RAMP_HZ
    assert tau == pytest.approx(126.7, abs=0.1)
    assert loop.early_share_reach(STEP_HZ, RAMP_HZ, 200) == pytest.approx(0.2514, abs=1e-4)
    # a long tail leaves only the offset's decay over it, a drift adds its lag
    assert loop.early_share_reach(STEP_HZ, RAMP_HZ, 10000) == pytest.approx(0.5 * tau / 10000, rel=1e-6)
    assert loop.early_share_reach(STEP_HZ, RAMP_HZ, 200, 50.0) == pytest.approx(0.2514 + 50 / (2 * RAMP_HZ), abs=1e-4)


@pytest.mark.parametrize("step, ramp, cycles", [(0, 100, 200), (1e4, -1, 200), (1e4, 100, 0), (np.nan, 100, 200)])
def test_share_reach_refuses_broken_gains(step, ramp, cycles):
    with pytest.raises(loop.LoopError):
        loop.early_share_reach(step, ramp, cycles)


@pytest.mark.parametrize("offset_steps", [0.0, 0.5, 0.99, -0.99])
@pytest.mark.parametrize("latency", [1, 2])
def test_locked_loop_settles_from_any_held_offset(offset_steps, latency):
    errors, decisions = bang_bang_tail(offset_steps, latency=latency)
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    assert verdict["settled"], verdict["reasons"]


def test_locked_loop_far_from_half_fails_the_fixed_share_rule():
    errors, decisions = bang_bang_tail(0.99)
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    # the loop is locked, yet its share lies outside 0.40 to 0.60
    assert abs(verdict["early_share"] - 0.5) > 0.2
    assert verdict["settled"]


def test_phase_ramp_fails():
    errors = np.linspace(-4, 4, 200)
    decisions = [0] * 200
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    assert not verdict["settled"]
    assert any("walks" in reason for reason in verdict["reasons"])
    assert any("hunt" in reason for reason in verdict["reasons"])


def test_one_sided_share_with_growing_error_fails():
    cycles = np.arange(200)
    errors = 0.03 * cycles + 0.5 * np.sin(2 * np.pi * cycles / 5)
    decisions = [int(cycle % 5 == 0) for cycle in cycles]
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    assert verdict["early_share"] == pytest.approx(0.2)
    assert not verdict["settled"]
    assert len(verdict["reasons"]) == 2


def test_held_phase_with_a_share_no_locked_loop_gives_fails():
    errors, _ = bang_bang_tail(0.5)
    decisions = [int(cycle % 5 == 0) for cycle in range(200)]
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    assert verdict["reasons"] == [f"the early share 0.200 lies outside 0.5 +- {verdict['share_reach']:.3f}"]


def test_error_past_the_bound_fails():
    errors, decisions = bang_bang_tail(0.0)
    errors[50] = 10.5
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
    assert verdict["reasons"] == ["an error of 10.50 ps lies past 10 ps"]


def test_drift_past_the_integral_step_fails():
    errors, decisions = bang_bang_tail(0.0)
    verdict = loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ, drift_hz=RAMP_HZ)
    assert not verdict["settled"]
    assert "bounds no share" in verdict["reasons"][0]


@pytest.mark.parametrize("errors, decisions", [
    (np.zeros(150), [0, 1] * 75),
    (np.zeros(200), [0, 2] * 100),
    (np.r_[np.zeros(199), np.nan], [0, 1] * 100),
    (np.zeros(200), [0, 1] * 99),
])
def test_verdict_refuses_a_broken_record(errors, decisions):
    with pytest.raises(loop.LoopError):
        loop.settling_verdict(errors, decisions, STEP_HZ, RAMP_HZ)
