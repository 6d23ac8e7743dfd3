import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tobalo import dco, measure, plots

CASES = Path(__file__).parent / "cases"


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


def chirp(rate_hz_per_ns, f0=3.0e9, span_ns=3.0, step_ps=6.0, start_ns=2.5):
    t = start_ns * 1e-9 + np.arange(0, span_ns * 1e-9, step_ps * 1e-12)
    rate = rate_hz_per_ns * 1e9
    phase = 2 * math.pi * (f0 * t + 0.5 * rate * (t - start_ns * 1e-9) ** 2)
    # a third harmonic, as the tank's differential swing carries one
    return t, 0.7 * np.sin(phase) + 0.02 * np.sin(3 * phase + 0.4)


@pytest.mark.parametrize("rate", [20e3, 2e3, -20e3])
def test_drift_of_a_chirp(rate):
    t, v = chirp(rate)
    assert dco.frequency_drift(t, v) == pytest.approx(rate, rel=0.05)


def test_drift_of_a_steady_tone_is_zero():
    t, v = chirp(0.0)
    assert abs(dco.frequency_drift(t, v)) < 20.0


def test_drift_sign_follows_the_chirp():
    assert dco.frequency_drift(*chirp(5e3)) > 0
    assert dco.frequency_drift(*chirp(-5e3)) < 0


def test_fine_crossings_of_a_sine():
    t = np.arange(0, 3e-9, 6e-12) + 1e-12
    v = 0.7 * np.sin(2 * math.pi * 3.0e9 * t)
    crossings = dco.fine_crossings(t, v, "rise")
    exact = np.round(crossings * 3.0e9) / 3.0e9
    assert len(crossings) == 8
    assert np.max(np.abs(crossings - exact)) < 1e-18
    linear = measure.crossings(t, v, 0.0, "rise")
    assert np.max(np.abs(linear - exact)) > 1e-16


@pytest.mark.parametrize("t, v", [
    (np.arange(5) * 1e-12, np.zeros(5)),
    (np.arange(100) * 6e-12, np.full(100, 0.3)),
    (np.arange(100) * 6e-12, np.where(np.arange(100) == 50, np.nan, np.sin(np.arange(100)))),
    (np.arange(100)[::-1] * 6e-12, np.sin(np.arange(100))),
    (np.arange(100) * 6e-12, np.sin(np.arange(99))),
])
def test_drift_bad_waveform(t, v):
    with pytest.raises(dco.BenchError):
        dco.frequency_drift(t, v)


def test_cycle_means_of_an_offset_sine():
    t = np.arange(0, 3e-9, 6e-12)
    v = 0.47 + 0.1 * np.sin(2 * math.pi * 6.0e9 * t) + 1e-6 * t / 1e-9
    edges = np.array([0.5, 1.0, 1.5, 2.0]) * 1e-9
    means = dco.cycle_means(t, v, edges)
    assert means == pytest.approx(0.47 + 1e-6 * np.array([0.75, 1.25, 1.75]), abs=2e-7)


def test_secant_on_a_linear_gate():
    target, tau = 0.58489, 95.0
    points = [(level, (target - level) / tau) for level in (0.5844, 0.58512)]
    assert dco.secant_root(*points) == pytest.approx(target, abs=1e-12)


def low_pass(tau_s, points=120):
    frequency = np.geomspace(10.0, 1e8, points)
    return frequency, 0.98 / np.sqrt(1 + (2 * math.pi * frequency * tau_s) ** 2)


@pytest.mark.parametrize("tau_s", [7.8e-6, 0.4e-6])
def test_filter_tau_of_a_first_order_low_pass(tau_s):
    assert dco.filter_tau(*low_pass(tau_s)) == pytest.approx(tau_s, rel=0.01)


def test_filter_tau_needs_its_corner_inside_the_sweep():
    frequency, gain = low_pass(1e-9)
    with pytest.raises(dco.BenchError):
        dco.filter_tau(frequency, gain)
    with pytest.raises(dco.BenchError):
        dco.filter_tau(frequency[::-1], gain[::-1])
    with pytest.raises(dco.BenchError):
        dco.filter_tau(frequency, np.where(frequency > 1e5, np.nan, gain))


def release_wave(step_v, release_ns=dco.RELEASE_NS, before_slope=-4e-6, after_slope=1e-8):
    t, v = chirp(0.0, f0=3.2e9, span_ns=dco.RELEASE_STOP_NS, start_ns=0.0, step_ps=2.0)
    t_ns = t * 1e9
    gate = 0.585 + np.where(t_ns < release_ns, before_slope * (t_ns - release_ns),
                            step_v + after_slope * (t_ns - release_ns))
    return {"time": t, "v(tank_p)": 0.5 + v / 2, "v(tank_n)": 0.5 - v / 2, "v(xdco.xcore.gate)": gate}


@pytest.mark.parametrize("step_v", [9e-6, -20e-6])
def test_release_shift_reads_the_step_across_a_drifting_gate(step_v):
    assert dco.release_shift(release_wave(step_v)) == pytest.approx(step_v, abs=1e-7)


def test_release_shift_needs_the_gate_and_cycles_on_both_sides():
    wave = release_wave(1e-5)
    with pytest.raises(dco.BenchError):
        dco.release_shift({key: value for key, value in wave.items() if key != "v(xdco.xcore.gate)"})
    with pytest.raises(dco.BenchError):
        dco.release_shift(wave, release_ns=4.4, after_ns=(4.45, 4.5))


def test_release_settling_known_answer():
    pushes = {"tail_low": {"gate_v": 0.5855, "frequency_hz": 3.2001e9},
              "tail_high": {"gate_v": 0.5845, "frequency_hz": 3.1999e9}}
    reference = {"gate_offset": -300e-6, "tau_ns": 7500.0}
    release = dco.release_settling(reference, pushes)
    assert release["hz_per_v"] == pytest.approx(200e6)
    assert release["step_hz"] == pytest.approx(-60e3)
    assert release["tau_s"] == pytest.approx(7.5e-6)
    assert release["drift_hz_per_ns"] == pytest.approx(8.0)
    swapped = dco.release_settling(reference, {"tail_low": pushes["tail_high"], "tail_high": pushes["tail_low"]})
    assert swapped["step_hz"] == pytest.approx(release["step_hz"])


def test_release_settling_needs_the_gate_of_both_runs():
    pushes = {"tail_low": {"frequency_hz": 3.2001e9}, "tail_high": {"gate_v": 0.5845, "frequency_hz": 3.1999e9}}
    with pytest.raises(dco.BenchError):
        dco.release_settling({"gate_offset": 1e-4, "tau_ns": 7500.0}, pushes)
    pushes["tail_low"]["gate_v"] = 0.5855
    with pytest.raises(dco.BenchError):
        dco.release_settling({"gate_offset": 1e-4, "tau_ns": 0.0}, pushes)


def test_noise_parts_of_a_printed_noise_run():
    total, parts = dco.noise_parts((CASES / "tail_noise_print.log").read_text())
    assert total == pytest.approx(2.5e-9)
    assert parts["bias block"] == pytest.approx(math.hypot(2.0e-9, 1.0e-9))
    assert parts["mirror diode"] == pytest.approx(0.5e-9)
    assert parts["filter resistor"] == pytest.approx(1.0e-9)
    assert parts["tail device"] == pytest.approx(0.1e-9)
    assert parts["other"] == pytest.approx(0.2e-9)


def test_noise_parts_that_do_not_add_up_fail():
    text = (CASES / "tail_noise_print.log").read_text().replace("onoise_spectrum = 2.5", "onoise_spectrum = 5.0")
    with pytest.raises(dco.BenchError):
        dco.noise_parts(text)
    with pytest.raises(dco.BenchError):
        dco.noise_parts("onoise_spectrum = 2.5e-09\n")


def test_secant_needs_two_slopes():
    with pytest.raises(dco.BenchError):
        dco.secant_root((0.1, 1.0), (0.2, 1.0))
    with pytest.raises(dco.BenchError):
        dco.secant_root((0.1, float("nan")), (0.2, 1.0))


def test_ctap_share_between_probes():
    assert dco.ctap_share((0.576, 0.4765), (0.5848, 0.4701), -0.75) == pytest.approx(-0.7273, rel=1e-3)
    assert dco.ctap_share((0.5848, 0.4701), (0.58481, 0.4700), -0.75) == -0.75


def linear_probe(state, truth):
    """What a probe of a linear circuit reads: each node's level after the build-up.

    ctap follows the gate's level, and the gate takes kappa of ctap's move from its start.
    """
    kappa, share = truth["kappa"], truth["share"]
    gate = (state["xcore.gate"] + truth["step"]["xcore.gate"]
            + kappa * (truth["ctap"] - share * truth["gate"] - state["ctap"])) / (1 - kappa * share)
    moved = truth["ctap"] + share * (gate - truth["gate"]) - state["ctap"]
    level = {"xcore.gate": gate}
    for node in dco.COARSE_NODES:
        level[node] = state[node] + truth["step"][node] + truth["coupling"][node] * moved
    return {"start": dict(state), "level": level, "gate_coupling": truth["kappa"],
            "ctap_late": state["ctap"] + moved, "gate_late": level["xcore.gate"]}


def test_fixed_point_reaches_the_settled_state_in_one_step():
    op = {"ctap": 0.588, "xcore.gate": 0.58489}
    op.update({node: (1.2 if int(node[-1]) % 2 else 0.0) for node in dco.COARSE_NODES})
    truth = {"ctap": 0.4696, "gate": 0.58489, "share": -0.7, "kappa": 0.08,
             "step": {node: -0.002 for node in dco.SLOW_NODES[1:]},
             "coupling": {node: 0.6 for node in dco.COARSE_NODES}}
    truth["step"]["xcore.gate"] = 1e-5
    start = dict(op, ctap=0.476)
    first = linear_probe(start, truth)
    state = dco.settled_from(first, op, truth["gate"], truth["share"], truth["coupling"])
    second = linear_probe(state, truth)
    assert state["ctap"] == pytest.approx(truth["ctap"], abs=1e-9)
    assert second["ctap_late"] == pytest.approx(state["ctap"], abs=1e-9)
    assert second["level"]["xcore.gate"] == pytest.approx(truth["gate"], abs=1e-9)
    for node in dco.COARSE_NODES:
        assert second["level"][node] == pytest.approx(op[node], abs=1e-9)


def test_mirrored_state_leaves_the_gate_free():
    low = dco.mirrored({"ctap": 0.47, "xcore.gate": 0.585, "xcoarse.p0": 0.002},
                       {"ctap": 0.472, "xcore.gate": 0.59, "xcoarse.p0": 0.0025})
    assert low == pytest.approx({"ctap": 0.468, "xcoarse.p0": 0.0015})


def test_by_state_carries_values_to_the_same_branch_state():
    values = {node: (0.7 if node.endswith("5") else 0.5) for node in dco.COARSE_NODES}
    carried = dco.by_state(values, 32, 33)
    assert carried["xcoarse.p5"] == 0.7 and carried["xcoarse.p1"] == 0.5
    assert carried["xcoarse.p0"] == pytest.approx(0.7)


def push_runs(tail_mhz_per_ma=5.0, core_mhz_per_v=50.0):
    runs = {}
    for name, sign in (("tail_low", -1), ("tail_high", 1)):
        tail_ma = 7.0 + sign * 0.175
        runs[name] = {"core_ma": tail_ma + 0.2 + sign * dco.TAIL_STEP_UA / 1e3,
                      "frequency_hz": (3000.0 + tail_mhz_per_ma * (tail_ma - 7.0)) * 1e6}
    for name, sign in (("core_low", -1), ("core_high", 1)):
        runs[name] = {"core_ma": 7.2, "frequency_hz": (3000.0 + core_mhz_per_v * sign * dco.CORE_STEP_V) * 1e6}
    return runs


def test_pushing_known_answer():
    figures = dco.pushing(push_runs())
    assert figures["mhz_per_ma"] == pytest.approx(5.0)
    assert figures["mhz_per_v"] == pytest.approx(50.0)
    assert figures["tail_span_ma"] == pytest.approx(0.35)


def test_pushing_keeps_its_sign():
    figures = dco.pushing(push_runs(-3.0, -20.0))
    assert figures["mhz_per_ma"] == pytest.approx(-3.0)
    assert figures["mhz_per_v"] == pytest.approx(-20.0)


def test_pushing_bad_runs():
    runs = push_runs()
    del runs["core_low"]
    with pytest.raises(dco.BenchError):
        dco.pushing(runs)
    runs = push_runs()
    runs["tail_high"]["frequency_hz"] = "3.0e9 Hz"
    with pytest.raises(dco.BenchError):
        dco.pushing(runs)
    runs = push_runs()
    runs["tail_high"] = dict(runs["tail_low"])
    runs["tail_high"]["core_ma"] += 2 * dco.TAIL_STEP_UA / 1e3
    with pytest.raises(dco.BenchError):
        dco.pushing(runs)


def test_ic_line():
    line = dco.ic_line({"ctap": 0.4696, "xcore.gate": 0.58489}, "xpll.xdco")
    assert line.startswith(".ic v(xpll.xdco.ctap)=0.469600000 v(xpll.xdco.xcore.gate)=0.584890000")
    with pytest.raises(dco.BenchError):
        dco.ic_line({"ctap": float("nan")})
    with pytest.raises(dco.BenchError):
        dco.ic_line({})


def test_read_operating_point(tmp_path):
    names = [f"v(xdco.{node})" for node in dco.SLOW_NODES]
    path = tmp_path / "op.txt"
    path.write_text(" ".join(["v-sweep"] + names) + "\n" + " ".join(["0"] + ["0.5"] * len(names)) + "\n")
    volts = dco.read_operating_point(path)
    assert volts["xcoarse.n5"] == 0.5 and len(volts) == len(dco.SLOW_NODES)
    path.write_text(" ".join(["v-sweep"] + names) + "\n" + " ".join(["0"] + ["0.5"] * (len(names) - 1)) + "\n")
    with pytest.raises(dco.BenchError):
        dco.read_operating_point(path)
    path.write_text(" ".join(["v-sweep"] + names) + "\n" + " ".join(["0"] + ["oops"] * len(names)) + "\n")
    with pytest.raises(dco.BenchError):
        dco.read_operating_point(path)
    with pytest.raises(dco.BenchError):
        dco.read_operating_point(tmp_path / "missing.txt")


def test_probe_summary_needs_every_slow_node():
    t, v = chirp(0.0, span_ns=4.0, start_ns=0.0)
    wave = {"time": t, "v(tank_p)": 0.5 + v / 2, "v(tank_n)": 0.5 - v / 2}
    wave.update({f"v(xdco.{node})": np.full_like(t, 0.5) for node in dco.SLOW_NODES[:-1]})
    with pytest.raises(dco.BenchError):
        dco.probe_summary(wave, 4.0, 1.5)


def test_fitted_overlap_takes_the_error_off_once():
    bottoms, tops = [1.0, 1.8], [2.0, 2.6]
    overlaps, margins = dco.fitted_overlaps(bottoms, tops, set(), 0.01)
    assert overlaps == pytest.approx([20.0]) and margins == pytest.approx([0.0])
    for fitted in ({0}, {1}, {0, 1}):
        overlaps, margins = dco.fitted_overlaps(bottoms, tops, fitted, 0.01)
        assert margins == pytest.approx([2.0])
        assert overlaps == pytest.approx([18.0])


def test_fitted_overlap_never_raises_the_overlap():
    overlaps, _ = dco.fitted_overlaps([1.0, 2.1], [2.0, 3.0], {0, 1}, 0.005)
    assert overlaps == pytest.approx([-11.0])


def test_fitted_overlap_worst_in_both_orders():
    bottoms, tops = [1.0, 1.7, 2.4, 3.1], [2.0, 2.7, 3.4, 4.1]
    overlaps, _ = dco.fitted_overlaps(bottoms, tops, {3}, 0.02)
    assert overlaps == pytest.approx([30.0, 30.0, 30.0 - 100 * 0.02 * 3.4])
    assert int(np.argmin(overlaps)) == 2
    overlaps, _ = dco.fitted_overlaps(bottoms, tops, {0}, 0.02)
    assert overlaps == pytest.approx([30.0 - 100 * 0.02 * 2.0, 30.0, 30.0])
    assert int(np.argmin(overlaps)) == 0


@pytest.mark.parametrize("fitted, error", [({0}, None), ({0}, float("nan")), ({0}, -0.01), ({5}, 0.01)])
def test_fitted_overlap_bad_input(fitted, error):
    with pytest.raises(dco.BenchError):
        dco.fitted_overlaps([1.0, 1.8], [2.0, 2.6], fitted, error)


def test_holding_bands_widen_only_fitted_bands():
    bottoms, tops = [3.00e9, 3.10e9, 3.201e9], [3.15e9, 3.199e9, 3.30e9]
    assert dco.holding_bands(bottoms, tops, set(), 0.001) == []
    assert dco.holding_bands(bottoms, tops, {1}, 0.001) == [1]
    assert dco.holding_bands(bottoms, tops, {1, 2}, 0.001) == [1, 2]
    assert dco.neighbourhood([1, 2], 3) == [0, 1, 2]
    assert dco.neighbourhood([0, 63]) == [0, 1, 62, 63]


def test_nearest_bands_around_a_gap():
    bottoms, tops = [3.00e9, 3.21e9, 3.05e9, 3.30e9], [3.10e9, 3.25e9, 3.15e9, 3.40e9]
    assert dco.holding_bands(bottoms, tops, set(), 0.0) == []
    assert dco.nearest_bands(bottoms, tops) == [1, 2]
    assert dco.nearest_bands(bottoms[:1], tops[:1]) == [0]


def carry_bank(bit_units=(1, 2, 4, 8, 16, 32), segment_units=64, unit=50e-18):
    removed = {}
    for code in range(dco.FINE_TOP + 1):
        units = (code >> 6) * segment_units + sum(weight for bit, weight in enumerate(bit_units) if code >> bit & 1)
        removed[code] = units * unit
    return removed


def test_carry_steps_of_an_ideal_bank():
    bottom, top = 3.15e9, 3.18e9
    steps = dco.carry_steps(carry_bank(), bottom, top)
    assert [row["code"] for row in steps["rows"]] == dco.CARRY_CODES
    assert [row["lsb"] for row in steps["rows"]] == pytest.approx([1.0] * len(dco.CARRY_CODES))
    assert steps["lsb_af"] == pytest.approx(50.0)
    assert steps["span_lsb"] == pytest.approx(1023.0)
    unit = (bottom ** -2 - top ** -2) / 1023

    def f(code):
        return (bottom ** -2 - code * unit) ** -0.5

    for row in steps["rows"]:
        assert row["hz"] == pytest.approx(f(row["code"]) - f(row["code"] - 1), rel=1e-6)
    assert steps["rows"][-1]["hz"] == pytest.approx(0.5 * f(960) ** 3 * unit, rel=1e-2)


def test_carry_steps_of_bit5_drawn_with_64_units():
    steps = dco.carry_steps(carry_bank(bit_units=(1, 2, 4, 8, 16, 64)), 3.15e9, 3.18e9)
    rows = {row["code"]: row for row in steps["rows"]}
    assert rows[32]["lsb"] == pytest.approx(33.0)
    assert rows[64]["lsb"] == pytest.approx(-31.0)
    assert rows[64]["hz"] < 0 < rows[32]["hz"]
    assert steps["worst"]["code"] == 32 and steps["worst"]["lsb"] == pytest.approx(33.0)


def test_carry_steps_pick_a_negative_step_by_its_size():
    steps = dco.carry_steps(carry_bank(bit_units=(1, 2, 4, 8, 40, 40)), 3.15e9, 3.18e9)
    rows = {row["code"]: row for row in steps["rows"]}
    assert rows[16]["lsb"] == pytest.approx(25.0)
    assert rows[32]["lsb"] == pytest.approx(-15.0)
    assert rows[64]["lsb"] == pytest.approx(-31.0)
    assert rows[128]["lsb"] == pytest.approx(-31.0)
    assert steps["worst"]["code"] == 64 and steps["worst"]["lsb"] == pytest.approx(-31.0)
    assert steps["worst"]["hz"] < 0


def test_carry_steps_bad_input():
    removed = carry_bank()
    with pytest.raises(dco.BenchError):
        dco.carry_steps({code: value for code, value in removed.items() if code != 63}, 3.15e9, 3.18e9)
    with pytest.raises(dco.BenchError):
        dco.carry_steps(removed, 3.18e9, 3.15e9)
    with pytest.raises(dco.BenchError):
        dco.carry_steps(removed, None, 3.18e9)
    with pytest.raises(dco.BenchError):
        dco.carry_steps({code: -value for code, value in removed.items()}, 3.15e9, 3.18e9)


def test_carry_capacitance_reads_the_log():
    points = [0, 31, 32, 63, 64, 1023]
    log = "\n".join(f"carry_c_{code} = {1e-12 - code * 5e-17:.15e}" for code in points) + "\n"
    removed = dco.carry_capacitance(log, points)
    assert removed[0] == 0.0
    assert removed[64] == pytest.approx(64 * 5e-17, rel=1e-9)
    assert removed[31] < removed[32]
    with pytest.raises(dco.BenchError):
        dco.carry_capacitance(log.replace("carry_c_31 ", "carry_c_30 "), points)
    with pytest.raises(dco.BenchError):
        dco.carry_capacitance(log.replace("carry_c_32 = ", "carry_c_32 = oops "), points)
    with pytest.raises(dco.BenchError):
        dco.carry_capacitance(log + "carry_c_64 = 1e-15\n", points)


def applied(tmp_path, name):
    root = Path(dco.ROOT)
    shutil.copytree(root / "circuits", tmp_path / "circuits")
    patch = root / "tests" / "faults" / name
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "circuits"


def plate_area(text, device):
    line = next(line for line in text.splitlines() if line.startswith(device + " "))
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return float(words["w"].rstrip("u")) * float(words["l"].rstrip("u"))


def test_coarse_bit3_fault_halves_the_plates(tmp_path):
    before = (Path(dco.ROOT) / "circuits" / "dco_coarse_bank.spice").read_text()
    after = (applied(tmp_path, "coarse_bit3_half.patch") / "dco_coarse_bank.spice").read_text()
    for device in ("xcp3", "xcn3"):
        assert plate_area(after, device) / plate_area(before, device) == pytest.approx(0.5, rel=1e-3)
    for device in ("xcp2", "xcn4", "xcp5"):
        assert plate_area(after, device) == plate_area(before, device)


def test_fine_bit5_fault_copies_a_segment(tmp_path):
    after = (applied(tmp_path, "fine_bit5_64_units.patch") / "dco_fine_bank.spice").read_text()
    lines = after.splitlines()
    for side in "pn":
        for part in (f"xc1{side}", f"xc2{side}", f"xv{side}", f"xb{side}"):
            bit = next(line for line in lines if line.startswith(f"{part}_bin5 ")).split()
            segment = next(line for line in lines if line.startswith(f"{part}_therm0 ")).split()
            assert [word for word in bit if "=" in word] == [word for word in segment if "=" in word]


def test_report_band_rows_stay_readable_by_the_plots():
    bottoms = [3.0e9 + 1e7 * band for band in range(64)]
    tops = [bottom + 2.2e7 for bottom in bottoms]
    overlaps, margins = dco.fitted_overlaps(bottoms, tops, set(range(64)) - {0, 32, 63}, 0.0009)
    run = {"frequency_hz": 3.2e9, "drift_hz_per_ns": 10.0, "drift_error_hz_per_ns": 1.0}
    short = dict(run, drift_hz_per_ns=None, drift_error_hz_per_ns=None)
    carry = {"code": 64, "lsb": 1.03, "hz": 22.8e3}
    outcome = {
        "transients": [("band 0 fine 0", run), ("band 0 fine 1023", short)], "notes": [],
        "reference": {"gate_offset": -2.6e-4, "tau_ns": 7800.0, "ctap_share": -1.0,
                      "release": {"closed_v": 0.58488, "charge_v": 1e-5, "held_v": 0.58515}},
        "release": {"hz_per_v": 8e7, "step_hz": -2.1e4, "tau_s": 7.8e-6, "drift_hz_per_ns": 2.7},
        "simulated": {0: {}, 32: {}, 63: {}}, "holding": [], "around": [19, 20], "checked": [63],
        "fit_error": 0.0009, "bottoms": bottoms, "tops": tops, "overlaps": overlaps, "margins": margins,
        "carries": {"band": 20, "bottom_hz": 3.2e9, "top_hz": 3.222e9, "lsb_af": 34.0, "span_lsb": 1023.0,
                    "rows": [carry], "worst": carry},
        "middle": {"core_ma": 7.3, "amplitude_v": 0.4, "common_mode_v": 0.47},
        "pushing": {"tail_span_ma": 0.65, "mhz_per_ma": -3.3, "mhz_per_v": -21.7},
        "ratios": {"lsb_af": 34.0, "frac": 1 / 16, "prop": 1 / 32, "step_ratio": 1.03},
        "stress": {"vgs": 0.9, "vgd": 0.9, "vds": 0.9}, "steps": [3.0e4],
    }
    lines, figures = dco.report("typical", outcome, 1.0)
    assert len([line for line in lines if plots.BAND_ROW.match(line)]) == 64
    assert figures["lock_bands"] == 0 and figures["drift_hz_per_ns"] == 10.0
    assert figures["overlap_min_pct"] == pytest.approx(min(overlaps))
    assert figures["carry_step_max_code"] == 64


def slow_probe_wave(frequency_hz, span_ns=3.0, slope_v_per_ns=0.002):
    t, v = chirp(0.0, f0=frequency_hz, span_ns=span_ns, start_ns=0.0, step_ps=2.0)
    wave = {"time": t, "v(tank_p)": 0.5 + v / 2, "v(tank_n)": 0.5 - v / 2}
    wave.update({f"v(xdco.{node})": 0.5 + slope_v_per_ns * t * 1e9 for node in dco.SLOW_NODES[1:]})
    wave["v(xdco.ctap)"] = np.full_like(t, 0.47)
    return wave


def test_short_probe_of_a_low_band_fits_the_last_cycles():
    # 3 GHz with edges on whole periods leaves four whole cycles between 1 and 3 ns
    wave = slow_probe_wave(3.0e9)
    summary = dco.probe_summary(wave, 3.0, 1.0)
    assert summary["slope"]["xcore.gate"] == pytest.approx(0.002, rel=1e-3)
    assert summary["level"]["xcoarse.p5"] == pytest.approx(0.5, abs=1e-4)


def test_probe_with_too_few_cycles_fails():
    wave = slow_probe_wave(2.9e9, span_ns=1.6)
    with pytest.raises(dco.BenchError):
        dco.probe_summary(wave, 1.6, 1.0)


def start_up_wave(grow_ns=20.0, final=0.8, gate_offset=2e-2, gate_tau_ns=300.0):
    t = np.arange(0, 200e-9, 5e-12)
    envelope = final * (1 - np.exp(-t / (grow_ns * 1e-9)))
    v = envelope * np.sin(2 * math.pi * 3.0e9 * t)
    return {"time": t, "v(tank_p)": 0.47 + v / 2, "v(tank_n)": 0.47 - v / 2,
            "v(xdco.xcore.gate)": 0.585 + gate_offset * np.exp(-t / (gate_tau_ns * 1e-9)),
            "v(ibias)": np.full_like(t, 0.585)}


@pytest.mark.parametrize("grow_ns", [10.0, 20.0])
def test_start_up_time_of_a_growing_swing(grow_ns):
    found = dco.start_up_figures(start_up_wave(grow_ns))
    assert found["start_ns"] == pytest.approx(grow_ns * math.log(10), rel=0.03)
    assert found["swing_v"] == pytest.approx(0.8, rel=0.01)
    assert found["gate_offset_v"] == pytest.approx(2e-2 * math.exp(-195 / 300), rel=0.01)
    assert found["gate_tau_ns"] == pytest.approx(300.0, rel=0.01)


def test_start_up_of_a_dead_oscillator_fails():
    with pytest.raises(dco.BenchError):
        dco.start_up_figures(start_up_wave(final=0.01))


def noise_log(devices, total):
    lines = [f"onoise_{kind}.{path}.{model} = {value:.6e}" for kind, path, model, value in devices]
    if total is not None:
        lines.append(f"onoise_spectrum = {total:.6e}")
    return "\n".join(lines) + "\n"


def test_noise_parts_add_in_power():
    devices = [("m", "xcore.xtail.m1", "nsg13_lv_nmos", 3e-12), ("m", "xcore.xtail.m2", "nsg13_lv_nmos", 4e-12),
               ("m", "xbias.xmirror", "nsg13_lv_pmos", 1e-12), ("r", "xcore.xrf.xbody", "r1", 2e-12),
               ("m", "xcore.xother", "nsg13_lv_nmos", 0.5e-12)]
    total = math.sqrt(3 ** 2 + 4 ** 2 + 1 + 2 ** 2 + 0.25) * 1e-12
    printed, parts = dco.noise_parts(noise_log(devices, total))
    assert printed == pytest.approx(total)
    assert parts["tail device"] == pytest.approx(5e-12)
    assert parts["bias block"] == pytest.approx(1e-12)
    assert parts["filter resistor"] == pytest.approx(2e-12)
    assert parts["other"] == pytest.approx(0.5e-12)
    assert parts["mirror diode"] == 0.0


def test_noise_parts_refuse_a_total_they_do_not_add_to():
    devices = [("m", "xcore.xtail.m1", "nsg13_lv_nmos", 3e-12)]
    with pytest.raises(dco.BenchError, match="add up"):
        dco.noise_parts(noise_log(devices, 6e-12))


@pytest.mark.parametrize("log", [noise_log([("m", "xcore.xtail.m1", "nsg13_lv_nmos", 3e-12)], None),
                                 noise_log([], 3e-12), "onoise_spectrum = garbled\n"])
def test_noise_parts_refuse_a_missing_total_or_device(log):
    with pytest.raises(dco.BenchError, match="no total or no device"):
        dco.noise_parts(log)
