import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tobalo import model, noise

ROOT = Path(__file__).resolve().parent.parent


# detector

def test_detector_gain_of_a_known_sigma():
    assert model.detector_gain(0.5e-12) == pytest.approx(1 / (math.sqrt(2 * math.pi) * 0.5e-12), rel=1e-12)
    assert model.detector_gain(0.25e-12) == pytest.approx(2 * model.detector_gain(0.5e-12))


def test_detector_gain_matches_decisions_of_gaussian_error():
    sigma = 0.4e-12
    offset = 0.02e-12
    errors = np.random.default_rng(3).normal(offset, sigma, 400000)
    mean_decision = np.mean(np.sign(errors))
    assert mean_decision / offset == pytest.approx(2 * model.detector_gain(sigma), rel=0.05)


def test_quantisation_of_gaussian_error():
    sigma = 0.3e-12
    assert model.quantisation_variance(sigma, model.detector_gain(sigma)) == pytest.approx(1 - 2 / math.pi)


@pytest.mark.parametrize("sigma", [0.0, -1e-12, float("nan"), "0.3 ps", None])
def test_detector_gain_refuses_a_bad_sigma(sigma):
    with pytest.raises(model.ModelError):
        model.detector_gain(sigma)


# loop response

def continuous_loop(f_bw=1e6, zeta=1.0):
    """A narrow loop at a high reference, which behaves as the continuous second-order loop."""
    f_ref = 1e10
    wn = 2 * math.pi * f_bw / math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    k_bb = 1e12
    per_hz = 2 * k_bb / (f_ref * 3.2e9)
    kp_hz = 2 * zeta * wn / f_ref / per_hz
    ki_hz = wn ** 2 / f_ref ** 2 / per_hz
    return model.Loop(k_bb=k_bb, kp_hz=kp_hz, ki_hz=ki_hz, f_ref=f_ref, delay_share=0.0)


@pytest.mark.parametrize("zeta", [0.5, 1.0, 2.0])
def test_second_order_bandwidth_and_peaking(zeta):
    loop = continuous_loop(1e6, zeta)
    bandwidth, peaking = model.bandwidth_and_peaking(loop)
    assert bandwidth == pytest.approx(1e6, rel=0.01)
    # peaking of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    x = math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1) / (2 * zeta)
    s = 1j * x
    h = (2 * zeta * s + 1) / (s ** 2 + 2 * zeta * s + 1)
    assert peaking == pytest.approx(20 * math.log10(abs(h)), abs=0.02)


def test_bandwidth_follows_the_proportional_gain():
    loop = model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=5e3, ki_hz=2.0)
    bandwidth, _ = model.bandwidth_and_peaking(loop)
    double, _ = model.bandwidth_and_peaking(model.Loop(k_bb=loop.k_bb, kp_hz=10e3, ki_hz=2.0))
    assert double / bandwidth == pytest.approx(2, rel=0.1)


@pytest.mark.parametrize("kp_hz, ki_hz", [(-15e3, 3.0), (15e3, -3.0), (-15e3, -3.0)])
def test_a_swapped_sign_is_unstable(kp_hz, ki_hz):
    assert model.stable(model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=15e3, ki_hz=3.0))
    loop = model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=kp_hz, ki_hz=ki_hz)
    assert not model.stable(loop)
    with pytest.raises(model.ModelError, match="unstable"):
        model.bandwidth_and_peaking(loop)


def test_too_much_gain_is_unstable():
    loop = model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=400e3, ki_hz=3.0)
    assert not model.stable(loop)
    with pytest.raises(model.ModelError, match="unstable"):
        model.bandwidth_and_peaking(loop)


# gains as the logic computes them

def test_fine_span_and_scaled_gains():
    # 1023 codes of 48.9 kHz move the count by 64 over 4096 cycles, where the registers hold as set
    assert model.fine_span(48.87e3) == 64
    gains = model.scaled_gains(64)
    assert gains == {"kp_wide": 80, "ki_wide": 1606, "kp_narrow": 10, "ki_narrow": 40}
    half = model.scaled_gains(32)
    assert half["kp_narrow"] == model.KP_TRIM_LIMIT == 16 and half["ki_narrow"] == 80


def test_gains_clamp_as_the_rtl_does():
    assert model.scaled_gains(10)["kp_narrow"] == model.KP_TRIM_LIMIT
    assert model.scaled_gains(10)["kp_wide"] == 127
    assert model.divide(1 << 20, 4) == 0xFFFF
    assert model.divide(100, 0) == 0xFFFF


def test_trim_reads_kp_from_the_summed_correlation():
    # five windows summing to S give 5 trim_gain / S, rounded
    assert model.TRIM_GAIN == 22000
    assert model.trimmed_kp(5 * 1000) == 22
    assert model.trimmed_kp(4400) == 25
    assert model.trimmed_kp(4480) == 25
    assert model.trimmed_kp(4490) == 24
    # the sum saturates at 16383, as its register does
    assert model.trimmed_kp(16383) == model.trimmed_kp(10**6) == 7
    # above 32 and up to 48 the request is taken, then clamped
    assert model.trimmed_kp(2750) == 40
    assert model.trimmed_kp(5 * 100) == model.KP_NARROW_LIMIT == 48


def test_trim_sum_at_or_below_zero_fails():
    assert model.trimmed_kp(0) is None and model.trimmed_kp(-300) is None
    assert model.trim_request(0) is None
    assert model.trim_request(2200) == pytest.approx(50.0)


def test_trim_keeps_the_ratio_of_ki_to_kp():
    assert model.trimmed_ki(88, 30, 22) == 120
    assert model.trimmed_ki(88, 11, 22) == 44
    assert model.trimmed_ki(1, 1, 32) == 1


def test_trim_sets_the_loop_gain_of_trim_gain():
    k_bb = model.detector_gain(0.3e-12)
    unit_hz = 1.0e3
    correlation = model.expected_correlation(k_bb, unit_hz, delay_share=0.0)
    gain = 2 * k_bb * model.TRIM_GAIN / correlation * unit_hz / (model.F_REF * model.F_TARGET)
    assert gain == pytest.approx(model.TRIM_GAIN / (model.TRIM_UNITS * 2 * model.TRIM_WINDOW))


# jitter

def test_integrated_jitter_of_a_flat_spectrum():
    level = 1e-14
    band = (1e4, 5e7)
    expected = math.sqrt(2 * level * (band[1] - band[0])) / (2 * math.pi * 3.2e9)
    psd = model.timing_psd(lambda f: np.full(np.shape(f), level))
    assert model.jitter(psd, band) == pytest.approx(expected, rel=1e-3)
    assert noise.jitter_from_spectrum(lambda f: np.full(np.shape(f), level), 3.2e9, band) == \
        pytest.approx(expected, rel=1e-3)


def test_limit_cycle_adds_in_power():
    psd = model.timing_psd(lambda f: np.full(np.shape(f), 1e-14))
    random = model.jitter(psd)
    assert model.jitter(psd, lc_rms_s=random) == pytest.approx(math.sqrt(2) * random)


def test_white_input_noise_reaches_the_output_in_band():
    loop = model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=10e3, ki_hz=2.0)
    sigma = 0.2e-12
    _, output = model.loop_noise(loop, sigma, lambda f: np.zeros(np.shape(f)))
    in_band = output(np.array([1e4]))[0]
    assert in_band == pytest.approx(model.white_psd(sigma) * (1 + model.quantisation_variance(
        0.3e-12, loop.k_bb) / (2 * loop.k_bb * sigma) ** 2), rel=0.02)


def test_dco_noise_is_suppressed_in_band():
    loop = model.Loop(k_bb=model.detector_gain(0.3e-12), kp_hz=10e3, ki_hz=2.0)
    flat = lambda f: np.full(np.shape(f), 1e-30)
    _, output = model.loop_noise(loop, 1e-18, flat)
    _, quiet = model.loop_noise(loop, 1e-18, lambda f: np.zeros(np.shape(f)))
    dco_part = output(np.array([1e4, 4e7])) - quiet(np.array([1e4, 4e7]))
    assert dco_part[0] < 1e-3 * 1e-30
    assert dco_part[1] == pytest.approx(1e-30, rel=0.3)


# limit cycle

def test_limit_cycle_of_a_first_order_bang_bang_loop():
    # With the integrator held and the target midway, the narrow gear is a first-order bang-bang
    # loop of step dt_p and one cycle of delay. The phase runs on for a cycle past each zero, so
    # it spans three steps pk-pk with a period of six cycles.
    lsb = 30e3
    fine = model.fine_map(lsb)
    frac_hz, prop_hz = lsb / 16, lsb / 32
    target = fine[400] + 7 * frac_hz
    word = (400 << model.INTEG_FRACTION_BITS) | (7 << model.FRAC_SHIFT)
    trace = model.narrow_gear(12, 0, (frac_hz, prop_hz), fine, target, word, cycles=5000, delay_share=0.0)
    step = 12 * prop_hz / (model.F_REF * model.F_TARGET)
    pp, _ = model.peak_to_peak(trace)
    assert pp == pytest.approx(3 * step, rel=1e-6)
    tail = trace[-60:]
    assert np.allclose(tail[6:], tail[:-6], atol=1e-6 * step)
    assert not np.allclose(tail[3:], tail[:-3], atol=1e-6 * step)


def test_narrow_gear_limit_cycle_of_a_plain_code_is_small():
    lsb = 32e3
    fine = model.fine_map(lsb)
    target = fine[500] + 0.4 * lsb
    trace = model.narrow_gear(16, 60, (lsb / 16, lsb / 32), fine, target, model.start_word(fine, lsb / 16, target))
    pp, _ = model.peak_to_peak(trace)
    step = 16 * lsb / 32 / (model.F_REF * model.F_TARGET)
    assert step < pp < 8 * step


def test_a_33_lsb_carry_breaks_the_limit_cycle_row():
    lsb = 32e3
    plain, _, _ = model.worst_limit_cycle(16, 60, lsb, (lsb / 16, lsb / 32), (32, 1.0))
    fault, _, _ = model.worst_limit_cycle(16, 60, lsb, (lsb / 16, lsb / 32), (32, 33.0))
    assert plain < 0.5e-12
    assert fault > 1e-12


def test_limit_cycle_refuses_a_short_run():
    with pytest.raises(model.ModelError, match="shorter"):
        model.peak_to_peak(np.zeros(100))


# kicks and printed noise

def sine_wave(period, shifts, starts, stop):
    t = np.arange(0, stop, period / 200)
    phase = 2 * np.pi * t / period
    for start, shift in zip(starts, shifts):
        phase = phase + shift * (t >= start)
    value = 0.4 * np.sin(phase)
    return {"time": t, "v(tank_p)": value, "v(tank_n)": -value}


def test_kick_shifts_of_a_known_wave():
    period = 1 / 3.2e9
    starts = model.kick_times(period, 20)
    shifts = 0.01 * np.sin(2 * np.pi * np.arange(20) / 20 + 0.3)
    wave = sine_wave(period, shifts, starts + 6e-12, starts[-1] + 6 * period)
    phases, found, fitted, spread = model.kick_shifts(wave, starts, period)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert np.allclose(found, shifts, atol=2e-4)
    assert np.all((phases >= 0) & (phases < 1))


def test_kick_shifts_refuse_a_wave_without_crossings():
    period = 1 / 3.2e9
    starts = model.kick_times(period, 20)
    t = np.arange(0, starts[-1] + 6 * period, period / 200)
    wave = {"time": t, "v(tank_p)": np.full(len(t), 0.5), "v(tank_n)": np.zeros(len(t))}
    with pytest.raises(model.ModelError):
        model.kick_shifts(wave, starts, period)


def test_printed_values_are_read_and_garbage_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency = 1.0e+03\nonoise_m1_flicker = 0\nonoise_m1_flicker = 2.0e-10\n")
    values = model.read_printed(good)
    assert values["onoise_m1_flicker"] == pytest.approx(2e-10)
    bad = tmp_path / "bad.txt"
    bad.write_text("no numbers here\n")
    with pytest.raises(model.ModelError):
        model.read_printed(bad)
    with pytest.raises(model.ModelError, match="not written"):
        model.read_printed(tmp_path / "missing.txt")


def test_noise_points_fail_without_flicker(tmp_path):
    (tmp_path / "flicker00.txt").write_text("frequency = 1.0e+03\nonoise_spectrum = 1e-9\n")
    (tmp_path / "white00.txt").write_text("onoise_spectrum = 1e-12\n")
    (tmp_path / "tail00.txt").write_text("1e3 1e-12\n1e4 1e-12\n")
    with pytest.raises(model.ModelError, match="flicker"):
        model.noise_at_points(tmp_path, 1)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "tail00.txt"
    path.write_text("1e3 nan\n1e4 x\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path)


def test_lock_band_and_code():
    bottoms = [3.10e9 + 10e6 * band for band in range(64)]
    tops = [value + 25e6 for value in bottoms]
    band = model.lock_band(bottoms, tops)
    assert model.code_frequency(bottoms[band], tops[band], 512) == pytest.approx(3.2e9, abs=6e6)
    code = model.lock_code(bottoms[band], tops[band])
    assert model.code_frequency(bottoms[band], tops[band], code) == pytest.approx(3.2e9, abs=25e3)


# command line

def test_unknown_corner_fails(capsys):
    assert model.main(["--corner", "nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_make_model_refuses_an_unknown_corner():
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    done = subprocess.run(["make", "-C", str(ROOT), "model", "CORNER=nokit"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


class Trace:
    def __init__(self, lock_time_us):
        self.lock_time_us = lock_time_us


def finals_of(*rows):
    return {seed: {"bandwidth_hz": bandwidth, "peaking_db": peaking, "jitter_s": jitter_s, "lc_pp": lc}
            for seed, (bandwidth, peaking, jitter_s, lc) in enumerate(rows, 1)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_both_orders(order):
    rows = [(1.6e6, 0.2, 0.5e-12, 0.1e-12), (2.9e6, 0.9, 0.7e-12, 0.3e-12)][::order]
    times = [300.0, 450.0][::order]
    traces = {seed: Trace(value) for seed, value in enumerate(times, 1)}
    figures = model.worst_seed(finals_of(*rows), traces)
    assert figures["bandwidth_hz"] == 2.9e6
    assert figures["peaking_db"] == 0.9
    assert figures["jitter_s"] == 0.7e-12
    assert figures["lc_pp"] == 0.3e-12
    assert figures["lock_time_us"] == 450.0
    low = [(1.2e6, 0.2, 0.5e-12, 0.1e-12), (2.6e6, 0.9, 0.7e-12, 0.3e-12)][::order]
    assert model.worst_seed(finals_of(*low), traces)["bandwidth_hz"] == 1.2e6
    # 2.51 MHz lies outside the window and 1.58 MHz inside, though 1.58 is farther from 2 MHz
    edge = [(1.58e6, 0.2, 0.5e-12, 0.1e-12), (2.51e6, 0.9, 0.7e-12, 0.3e-12)][::order]
    assert model.worst_seed(finals_of(*edge), traces)["bandwidth_hz"] == 2.51e6


def test_a_seed_without_lock_leaves_lock_time_unmeasured():
    traces = {1: Trace(300.0), 2: Trace(None)}
    figures = model.worst_seed(finals_of((2e6, 0.1, 0.5e-12, 0.1e-12)), traces)
    assert figures["lock_time_us"] is None


# tail filter settling after the bypass's release

def test_cycle_params_carry_the_release():
    blocks = {"bottoms": [3.0e9 + 1e7 * band for band in range(64)],
              "tops": [3.02e9 + 1e7 * band for band in range(64)],
              "ratios": {"frac": 1 / 16, "prop": 1 / 32},
              "release": {"step_hz": -3e4, "tau_s": 7e-6}}
    params = model.cycle_params(blocks, 0.5e-12, 1)
    assert params.release_step_hz == -3e4 and params.tail_tau_s == 7e-6
