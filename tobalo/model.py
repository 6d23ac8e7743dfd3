"""Phase-domain model of the loop: bandwidth, peaking, jitter (estimate), limit cycle and lock time."""

import argparse
import dataclasses
import math
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from tobalo import codes, cycle, dco, fold as folding, noise, spice

ROOT = Path(__file__).resolve().parent.parent

F_REF = 100e6
RATIO = 32
F_TARGET = F_REF * RATIO
FINE_TOP = 1023
FINE_MID = 512
PROP_CENTRE = codes.PROP_CENTRE

# register reset values (pll_regs) and sequencer constants (pll_sequencer, pll_ctrl)
KP_WIDE_SET = 80
KI_WIDE_SET = 1606
KP_NARROW_SET = 10
KI_NARROW_SET = 40
TRIM_GAIN = 22000
TRIM_UNITS = 32
TRIM_WINDOW = 4096
TRIM_WINDOWS = 5
KP_TRIM_LIMIT = 16
KP_NARROW_LIMIT = 48
COUNT_CYCLES = 4096
GAIN_SPAN = 64
INTEG_FRACTION_BITS = 14
FRAC_SHIFT = 10

# the logic's clock-to-output and the code drivers, taken as 1 ns since no bench measures it yet
LOGIC_DELAY_S = 1e-9

BAND_HZ = noise.JITTER_BAND_HZ
ERROR_BAND_HZ = (100.0, 5 * F_REF)
SIGMA_RANGE_S = (0.05e-12, 20e-12)
SIGMA_GRID = 60

# kick transient
KICKS = 20
KICK_CHARGE_C = 5e-15
KICK_RISE_PS = 2.0
KICK_FLAT_PS = 8.0
KICK_CYCLES = 5
KICK_START_NS = 3.0
KICK_SKIP_NS = 0.5
BIAS_FROM_NS = 2.0
STEPS_PER_CYCLE = 200

# noise at the bias points
BIAS_POINTS = 24
FLICKER_HZ = 1e3
TAIL_SWEEP = (1e3, 1e8)

# detector data edge: 0 to vdd in 75 ps, as in the detector's own bench
DATA_EDGE_PS = 75.0

LIMIT_CYCLES = 12000
LIMIT_TAIL = 4096
LIMIT_POSITIONS = 9
LOCK_CYCLES = 80000
CYCLE_SEEDS = (1, 2, 3, 4, 5)


class ModelError(ValueError):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} must be a number, not {value!r}") from error
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return value


# detector

def detector_gain(sigma_s):
    """K_bb of a bang-bang detector with Gaussian timing error of sigma_s rms: 1 / (sqrt(2 pi) sigma).

    It is the slope of the probability of one decision against the timing error. The loop takes
    +1 or -1 from each decision, so the mean decision moves by 2 K_bb a second of error.
    """
    return 1.0 / (math.sqrt(2 * math.pi) * _positive(sigma_s, "timing error rms"))


def quantisation_variance(sigma_s, k_bb):
    """Variance of the +-1 decision left over by the linear gain 2 K_bb (1 - 2/pi for Gaussian error)."""
    return max(0.0, 1.0 - (2 * k_bb * sigma_s) ** 2)


# loop

@dataclass
class Loop:
    """Narrow-gear loop: detector gain in 1/s, proportional and integral gains in Hz a decision."""
    k_bb: float
    kp_hz: float
    ki_hz: float
    f_ref: float = F_REF
    f_dco: float = F_TARGET
    delay_share: float = LOGIC_DELAY_S * F_REF

    def check(self):
        for name in ("k_bb", "f_ref", "f_dco"):
            _positive(getattr(self, name), name)
        # a negative gain is a swapped sign, which stable() then finds
        for name in ("kp_hz", "ki_hz"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} must be a finite number, not {getattr(self, name)!r}")
        if not 0 <= self.delay_share < 1:
            raise ModelError(f"the delay share of a cycle must lie in [0, 1), not {self.delay_share!r}")
        return self


def open_loop(loop, frequency):
    """G(z) at z = exp(j 2 pi f / f_ref).

    A decision taken at edge k sets the codes at edge k + 1 plus the logic's delay, so the phase
    at edge k + 2 carries (1 - a) of the new frequency and a of the old one.
    """
    loop.check()
    w = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / loop.f_ref)
    period = 1.0 / loop.f_ref
    filter_hz = loop.kp_hz + loop.ki_hz / (1 - w)
    path = (1 - loop.delay_share) * w ** 2 + loop.delay_share * w ** 3
    return 2 * loop.k_bb * period / loop.f_dco * filter_hz * path / (1 - w)


def closed_loop(loop, frequency):
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def error_transfer(loop, frequency):
    return 1 / (1 + open_loop(loop, frequency))


def stable(loop):
    """True when every closed-loop pole lies inside the unit circle."""
    loop.check()
    c = 2 * loop.k_bb / (loop.f_ref * loop.f_dco)
    a = loop.delay_share
    # (1 - w)^2 + c (kp (1 - w) + ki) ((1 - a) w^2 + a w^3), lowest power first
    one_minus = np.array([1.0, -1.0])
    denominator = np.polynomial.polynomial.polymul(one_minus, one_minus)
    filter_poly = np.array([loop.kp_hz + loop.ki_hz, -loop.kp_hz])
    path = np.array([0.0, 0.0, 1 - a, a])
    numerator = c * np.polynomial.polynomial.polymul(filter_poly, path)
    characteristic = np.polynomial.polynomial.polyadd(denominator, numerator)
    roots = np.polynomial.polynomial.polyroots(characteristic)
    return bool(np.all(np.abs(roots) > 1.0))


def bandwidth_and_peaking(loop, points=6000):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop, up to half the reference."""
    if not stable(loop):
        raise ModelError("the closed loop is unstable, so it has no bandwidth")
    frequency = np.geomspace(1.0, loop.f_ref / 2, points)
    magnitude = np.abs(closed_loop(loop, frequency))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("the closed loop does not fall 3 dB below half the reference")
    index = peak + int(below[0])
    level = 20 * np.log10(magnitude[index - 1:index + 1])
    share = (level[0] + 10 * math.log10(2)) / (level[0] - level[1])
    log_f = np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])
    return float(10 ** log_f), float(20 * math.log10(max(1.0, magnitude[peak])))


# gains as the logic computes them

def fine_span(lsb_hz, f_ref=F_REF, ratio=RATIO):
    """Count difference between fine codes 1023 and 0 over a fine-step window, rounded."""
    lsb_hz = _positive(lsb_hz, "fine LSB")
    return int(round(FINE_TOP * lsb_hz * COUNT_CYCLES / (f_ref * ratio)))


def divide(numerator, denominator):
    """seq_divider: the 16-bit quotient, all ones when it would overflow or divide by zero."""
    if denominator <= 0 or (numerator >> 16) >= denominator:
        return 0xFFFF
    return numerator // denominator


def scaled_gains(span):
    """Gains that the fine-step measurement sets, each register times 64 / span."""
    if not isinstance(span, int) or span <= 0:
        raise ModelError(f"the fine-step span must be a positive count, not {span!r}")
    span = min(span, 4095)
    kp_narrow = divide(KP_NARROW_SET * GAIN_SPAN, span)
    return {
        "kp_wide": min(127, divide(KP_WIDE_SET * GAIN_SPAN, span)),
        "ki_wide": divide(KI_WIDE_SET * GAIN_SPAN, span),
        "kp_narrow": min(KP_TRIM_LIMIT, max(1, kp_narrow)),
        "ki_narrow": divide(KI_NARROW_SET * GAIN_SPAN, span),
    }


def trim_request(correlation_sum, windows=TRIM_WINDOWS):
    """Kp that the trim asks for before rounding and clamping, or None for a sum at or below zero."""
    if correlation_sum <= 0:
        return None
    return TRIM_GAIN * windows / min(correlation_sum, 16383)


def trimmed_kp(correlation_sum, windows=TRIM_WINDOWS):
    """Kp that the trim reads from the correlation summed over its windows, rounded as pll_sequencer does.

    A sum at or below zero sets cal_fail in the logic, so it gives None here.
    """
    correlation_sum = int(correlation_sum)
    if correlation_sum <= 0:
        return None
    size = min(correlation_sum, 16383)
    quotient = divide(TRIM_GAIN * windows + size // 2, size)
    if quotient > KP_NARROW_LIMIT:
        return KP_NARROW_LIMIT
    return max(1, quotient)


def trimmed_ki(ki, kp, kp_untrimmed):
    """ki_narrow after the trim, which keeps the ratio of the registers."""
    return max(1, divide(ki * kp, kp_untrimmed))


def expected_correlation(k_bb, prop_unit_hz, delay_share=LOGIC_DELAY_S * F_REF, f_dco=F_TARGET):
    """Mean correlation of one trim window: the pattern's phase steps at the two edges it compares, times 2 K_bb.

    The pattern moves TRIM_UNITS prop units up or down for a cycle. The next edge sees 1 - a of that
    step and the edge after sees all of it, before the loop answers.
    """
    step_s = TRIM_UNITS * prop_unit_hz / (F_REF * f_dco)
    return TRIM_WINDOW * 2 * k_bb * step_s * (2 - delay_share)


# noise through the loop

def white_psd(sigma_s, f_ref=F_REF):
    """One-sided PSD (s^2/Hz) of white timing noise of sigma_s rms an edge, sampled at f_ref."""
    return 2 * sigma_s ** 2 / f_ref


def timing_psd(ratio_spectrum, f_dco=F_TARGET):
    """One-sided timing PSD (s^2/Hz) of a carrier whose L(f) is given as a ratio."""
    def spectrum(frequency):
        return 2 * np.asarray(ratio_spectrum(frequency)) / (2 * math.pi * f_dco) ** 2
    return spectrum


def integrate(spectrum, band, points=3000):
    low, high = band
    frequency = np.geomspace(low, high, points)
    values = np.asarray(spectrum(frequency), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError("a noise spectrum is negative or not finite")
    return float(np.trapezoid(values, frequency))


def loop_noise(loop, white_s, dco_psd, lc_rms_s=0.0):
    """Timing error at the detector and the output timing PSD, both from the linear loop.

    white_s is the rms of every white source an edge (reference, buffer, detector, divider), and
    dco_psd the free-running DCO's timing PSD. The decisions' quantisation noise is referred to the
    input through 2 K_bb. The limit cycle adds its own rms to the error.
    """
    sigma = 1.0 / (math.sqrt(2 * math.pi) * loop.k_bb)
    quantisation = quantisation_variance(sigma, loop.k_bb) / (2 * loop.k_bb) ** 2
    white = white_psd(white_s, loop.f_ref)
    q_psd = white_psd(math.sqrt(quantisation), loop.f_ref)

    def error_psd(frequency):
        e = np.abs(error_transfer(loop, frequency)) ** 2
        h = np.abs(closed_loop(loop, frequency)) ** 2
        inside = np.asarray(frequency) <= loop.f_ref / 2
        return e * dco_psd(frequency) + inside * (e * white + h * q_psd)

    def output_psd(frequency):
        e = np.abs(error_transfer(loop, frequency)) ** 2
        h = np.abs(closed_loop(loop, frequency)) ** 2
        return e * dco_psd(frequency) + h * (white + q_psd)

    variance = integrate(error_psd, ERROR_BAND_HZ) + lc_rms_s ** 2
    return math.sqrt(variance), output_psd


def jitter(output_psd, band=BAND_HZ, lc_rms_s=0.0):
    """Rms output jitter over the band in seconds, with the limit cycle's rms added in power."""
    return math.sqrt(integrate(output_psd, band) + lc_rms_s ** 2)


# limit cycle of the narrow gear

def fine_map(lsb_hz, carry_code=None, carry_lsb=1.0):
    """Frequency of every fine code above code 0, with one step replaced by a carry's step."""
    steps = np.full(FINE_TOP + 1, _positive(lsb_hz, "fine LSB"))
    steps[0] = 0.0
    if carry_code is not None:
        steps[carry_code] = carry_lsb * lsb_hz
    return np.cumsum(steps)


def start_word(fine_hz, frac_hz, target_hz):
    """Integrator word whose fine code and frac units come nearest below the target."""
    level = int(np.clip(np.searchsorted(fine_hz, target_hz, side="right") - 1, 0, FINE_TOP))
    frac = int(np.clip((target_hz - fine_hz[level]) // frac_hz, 0, 15))
    return (level << INTEG_FRACTION_BITS) | (frac << FRAC_SHIFT) | (1 << (FRAC_SHIFT - 1))


def narrow_gear(kp, ki, units_hz, fine_hz, target_hz, start_integ, cycles=LIMIT_CYCLES,
                delay_share=LOGIC_DELAY_S * F_REF, f_dco=F_TARGET):
    """Noiseless narrow-gear loop with the integer arithmetic of loop_filter; time error in s a cycle.

    units_hz gives the frac and prop units in Hz. The error is positive when the divided edge is
    early, which is the decision early = 1. Frequencies are offsets from fine code 0.
    """
    frac_hz, prop_hz = units_hz
    period = 1.0 / F_REF
    integ = int(start_integ)
    top = (1 << 24) - 1
    error = 0.0
    start = fine_hz[integ >> INTEG_FRACTION_BITS] + ((integ >> FRAC_SHIFT) & 0xF) * frac_hz - target_hz
    offsets = [start, start]
    trace = np.empty(cycles)
    for k in range(cycles):
        trace[k] = error
        # the cycle to edge k + 1 runs on the codes of decision k - 1, after the logic's delay
        error += period / f_dco * ((1 - delay_share) * offsets[-1] + delay_share * offsets[-2])
        early = trace[k] > 0
        integ = max(0, integ - ki) if early else min(top, integ + ki)
        level = integ >> INTEG_FRACTION_BITS
        frac = (integ >> FRAC_SHIFT) & 0xF
        prop = PROP_CENTRE - kp if early else PROP_CENTRE + kp
        offsets = [offsets[-1], fine_hz[level] + frac * frac_hz + (prop - PROP_CENTRE) * prop_hz - target_hz]
    return trace


def peak_to_peak(trace, tail=LIMIT_TAIL):
    trace = np.asarray(trace, dtype=float)
    if len(trace) < tail:
        raise ModelError(f"a limit-cycle run of {len(trace)} cycles is shorter than its {tail}-cycle tail")
    tail_values = trace[-tail:]
    return float(tail_values.max() - tail_values.min()), float(np.std(tail_values))


def worst_limit_cycle(kp, ki, lsb_hz, units_hz, carry, positions=LIMIT_POSITIONS):
    """Largest limit cycle with the target swept across the worst carry's step; pk-pk and rms in s."""
    code, step_lsb = carry
    fine_hz = fine_map(lsb_hz, code, step_lsb)
    low = fine_hz[code - 1] - lsb_hz
    high = fine_hz[code] + lsb_hz
    worst = (0.0, 0.0, None)
    for target in np.linspace(min(low, high), max(low, high), positions):
        trace = narrow_gear(kp, ki, units_hz, fine_hz, target, start_word(fine_hz, units_hz[0], target))
        pp, rms = peak_to_peak(trace)
        if pp > worst[0]:
            worst = (pp, rms, float(target - fine_hz[code - 1]))
    return worst


# fixed point of detector gain, trimmed gains, jitter and limit cycle

def settle_sigma(parameters, gains_of):
    """Fixed point of sigma_e for the gains (kp, ki) = gains_of(K_bb).

    The map from an assumed sigma_e to the one the loop then makes is scanned on a grid, and the
    first crossing, where the assumed value starts to exceed the made one, is refined by Brent's
    method. Plain iteration creeps there when Kp sits at its clamp, because a larger error then
    lowers the loop gain and raises the error again. Returns sigma_e with the loop, output PSD
    and limit cycle there.
    """
    lsb = parameters["lsb_hz"]
    frac_hz = parameters["frac_unit"] * lsb
    prop_hz = parameters["prop_unit"] * lsb
    cycles = {}

    def state(sigma):
        k_bb = detector_gain(sigma)
        kp, ki = gains_of(k_bb)
        whole = (int(round(kp)), int(round(ki)))
        if whole not in cycles:
            cycles[whole] = worst_limit_cycle(*whole, lsb, (frac_hz, prop_hz), parameters["carry"])[:2]
        loop = Loop(k_bb=k_bb, kp_hz=kp * prop_hz, ki_hz=ki * lsb / 2 ** INTEG_FRACTION_BITS)
        return loop, cycles[whole]

    def excess(sigma):
        loop, (_, lc_rms) = state(sigma)
        if not stable(loop):
            return math.inf
        made, _ = loop_noise(loop, parameters["white_s"], parameters["dco_psd"], lc_rms)
        return made - sigma

    grid = np.geomspace(SIGMA_RANGE_S[0], SIGMA_RANGE_S[1], SIGMA_GRID)
    values = [excess(sigma) for sigma in grid]
    crossing = next((index for index in range(len(grid) - 1)
                     if math.isfinite(values[index]) and values[index] > 0 and values[index + 1] <= 0), None)
    if crossing is None:
        raise ModelError(f"no timing error from {SIGMA_RANGE_S[0] * 1e12:g} to {SIGMA_RANGE_S[1] * 1e12:g} ps "
                         "is one that the loop reproduces, so the loop holds no lock")
    sigma = optimize.brentq(excess, grid[crossing], grid[crossing + 1], xtol=1e-19, rtol=1e-6)
    loop, (lc_pp, lc_rms) = state(sigma)
    _, output_psd = loop_noise(loop, parameters["white_s"], parameters["dco_psd"], lc_rms)
    return sigma, loop, output_psd, (lc_pp, lc_rms)


def solve(parameters, kp=None, ki=None):
    """Solve sigma_e, K_bb, the trimmed Kp and the limit cycle together.

    parameters holds lsb_hz, frac_unit, prop_unit (in LSB), white_s, dco_psd and carry. Without kp
    the trim's mean reading is found first with a Kp free to take any value, since the integer
    reading can flip between two codes, and then held at its integer value with Ki scaled as the
    trim scales it. With kp and ki given, only sigma_e is solved.
    """
    lsb = parameters["lsb_hz"]
    prop_hz = parameters["prop_unit"] * lsb
    gains = scaled_gains(fine_span(lsb))
    if kp is None:
        def reading(k_bb):
            kp_real = float(np.clip(TRIM_GAIN / expected_correlation(k_bb, prop_hz), 1, KP_NARROW_LIMIT))
            return kp_real, gains["ki_narrow"] * kp_real / gains["kp_narrow"]
        sigma, *_ = settle_sigma(parameters, reading)
        expected_sum = round(TRIM_WINDOWS * expected_correlation(detector_gain(sigma), prop_hz))
        kp = trimmed_kp(expected_sum)
        ki = trimmed_ki(gains["ki_narrow"], kp, gains["kp_narrow"])
        request = trim_request(expected_sum)
    else:
        request = None
    sigma, loop, output_psd, (lc_pp, lc_rms) = settle_sigma(parameters, lambda k_bb: (kp, ki))
    bandwidth, peaking = bandwidth_and_peaking(loop)
    return {
        "sigma_e": sigma, "k_bb": loop.k_bb, "kp": kp, "ki": ki, "gains": gains, "loop": loop, "request": request,
        "bandwidth_hz": bandwidth, "peaking_db": peaking, "lc_pp": lc_pp, "lc_rms": lc_rms,
        "jitter_s": jitter(output_psd, BAND_HZ, lc_rms), "random_s": jitter(output_psd, BAND_HZ),
        "output_psd": output_psd,
    }


# block runs

def lock_band(bottoms, tops, target=F_TARGET):
    """Band whose mid code lies nearest the target, as the band search and neighbour check pick."""
    best, best_error = None, None
    for band, (bottom, top) in enumerate(zip(bottoms, tops)):
        middle = code_frequency(bottom, top, FINE_MID)
        if best_error is None or abs(middle - target) < best_error:
            best, best_error = band, abs(middle - target)
    return best


def code_frequency(bottom, top, code):
    """Frequency at a fine code, with 1/f^2 linear in the code between the band's ends."""
    return (bottom ** -2 - code / FINE_TOP * (bottom ** -2 - top ** -2)) ** -0.5


def lock_code(bottom, top, target=F_TARGET):
    share = (bottom ** -2 - target ** -2) / (bottom ** -2 - top ** -2)
    return int(np.clip(round(share * FINE_TOP), 0, FINE_TOP))


def transient_lines(text, stop_ns, lines):
    """A dco deck at 200 steps a cycle, with extra element lines ahead of its options."""
    step_ps = 1e12 / F_TARGET / STEPS_PER_CYCLE
    old = re.search(r"^tran .*$", text, re.M)
    anchor = ".option method=trap"
    if old is None or anchor not in text:
        raise ModelError("the dco deck has no tran line or no integration option to edit")
    text = text.replace(old.group(0), f"tran {step_ps:.4f}p {stop_ns:.4f}n 0 {step_ps:.4f}p")
    return text.replace(anchor, "\n".join(lines + [anchor]))


def kick_times(period_s, count=KICKS):
    """Kick starts, one every KICK_CYCLES periods plus a 1/count share of a cycle."""
    spacing = KICK_CYCLES * period_s + period_s / count
    return KICK_START_NS * 1e-9 + spacing * np.arange(count)


def kick_source(starts):
    rise = KICK_RISE_PS * 1e-12
    flat = KICK_FLAT_PS * 1e-12
    current = KICK_CHARGE_C / (rise + flat)
    words = ["0", "0"]
    for start in starts:
        for moment, value in ((start, 0), (start + rise, current), (start + rise + flat, current),
                              (start + 2 * rise + flat, 0)):
            words += [f"{moment * 1e12:.4f}p", f"{value:.6g}"]
    return spice.wrap(words, "ikicks tank_n tank_p pwl(").rstrip("\n") + " )"


def crossing_table(wave, start_s):
    """Rising and falling zero crossings of the differential tank voltage after start_s."""
    t = wave["time"]
    differential = wave["v(tank_p)"] - wave["v(tank_n)"]
    rises = dco.fine_crossings(t, differential, "rise")
    falls = dco.fine_crossings(t, differential, "fall")
    return rises[rises >= start_s], falls[falls >= start_s]


def kick_shifts(wave, starts, period_s):
    """Phase shift (rad) and cycle phase of each kick, from lines fitted to the crossings between kicks.

    Every segment between kicks gets its own intercept, all share one period, and the falling
    crossings share one offset from the half period. The crossings within KICK_SKIP_NS of a kick
    are left out while the amplitude recovers.
    """
    rises, falls = crossing_table(wave, BIAS_FROM_NS * 1e-9)
    times = np.r_[rises, falls]
    falling = np.r_[np.zeros(len(rises)), np.ones(len(falls))]
    width = (2 * KICK_RISE_PS + KICK_FLAT_PS) * 1e-12
    bounds = np.r_[BIAS_FROM_NS * 1e-9 - width, starts, np.inf]
    segment = np.searchsorted(bounds, times, side="right") - 1
    skip = np.zeros(len(times), dtype=bool)
    for start in starts:
        skip |= (times >= start) & (times < start + width + KICK_SKIP_NS * 1e-9)
    keep = ~skip
    times, falling, segment = times[keep], falling[keep], segment[keep]
    segments = len(starts) + 1
    counts = np.bincount(segment, minlength=segments)
    if np.any(counts < 3):
        raise ModelError(f"a segment between kicks holds {counts.min()} crossings, too few to fit")
    count = np.round((times - times[0]) / period_s * 2) / 2
    count = count - 0.5 * falling
    columns = np.zeros((len(times), segments + 2))
    columns[np.arange(len(times)), segment] = 1.0
    columns[:, segments] = count
    columns[:, segments + 1] = falling
    fit, residual, *_ = np.linalg.lstsq(columns, times - times[0], rcond=None)
    intercepts = fit[:segments] + times[0]
    period = fit[segments]
    if not (0.9 * period_s < period < 1.1 * period_s):
        raise ModelError(f"the fitted period {period * 1e12:.2f} ps is far from {period_s * 1e12:.2f} ps")
    shifts = (intercepts[:-1] - intercepts[1:]) * 2 * math.pi / period
    centres = np.asarray(starts) + 0.5 * width
    phases = ((centres - intercepts[:-1]) / period) % 1.0
    spread = math.sqrt(float(np.mean((columns @ fit - (times - times[0])) ** 2)))
    return phases, shifts, period, spread


def bias_points(wave, period_s, count=BIAS_POINTS):
    """Tank and centre-tap voltages at count phases of one cycle before the first kick."""
    rises, _ = crossing_table(wave, BIAS_FROM_NS * 1e-9)
    if len(rises) < 2:
        raise ModelError("no whole cycle before the first kick")
    phases = np.arange(count) / count
    moments = rises[0] + phases * (rises[1] - rises[0])
    t = wave["time"]
    return phases, {node: np.interp(moments, t, wave[f"v({name})"])
                    for node, name in (("tank_p", "tank_p"), ("tank_n", "tank_n"), ("ctap", "xdco.ctap"))}


def noise_deck(settings, corner, points, fold=False, tail_ua=0.0):
    """.noise of the DCO's leaves with the tank and centre tap held at each bias point.

    The coil cannot carry a forced differential voltage, so it sits on its own held nodes at the
    tank's common mode, and its noise joins the output through its own sources.
    """
    bias, _, bias_block = dco.bias_lines()
    loads, _ = dco.load_lines(bias_block)
    nets = codes.nets()
    coarse = [net for net in nets if net.startswith("coarse")]
    fine = [net for net in nets if net.startswith("fine")]
    small = [net for net in nets if net.startswith(("frac", "prop"))]
    common = float(np.mean(0.5 * (points["tank_p"] + points["tank_n"])))
    lines = ["dco noise at the bias points of its cycle", spice.prelude(corner).rstrip(),
             "vsupply vdd 0 {vdd}", "vground vss 0 0", f"r_en en vdd {dco.DRIVER_OHM}",
             f"r_bypass tail_bypass vss {dco.DRIVER_OHM}"]
    lines += bias + loads
    if tail_ua:
        lines.append(f"ipush ibias vss {tail_ua:.6g}u")
    lines.append("xcore tank_p tank_n ctap en tail_bypass ibias vdd vss dco_core")
    lines.append(spice.wrap(["tank_p", "tank_n"] + coarse + ["vdd", "vss", "dco_coarse_bank"], "xcoarse").rstrip())
    if fold:
        lines += dco.folded_lines(settings, parent=False)
    cells = {cell: folding.folded_name(cell) if fold and cell in dco.FOLDED_BANKS else cell
             for cell in ("dco_fine_bank", "dco_small_bank")}
    lines.append(spice.wrap(["tank_p", "tank_n"] + fine + ["vdd", "vss", cells["dco_fine_bank"]], "xfine").rstrip())
    lines.append(spice.wrap(["tank_p", "tank_n"] + small + ["vdd", "vss", cells["dco_small_bank"]], "xsmall").rstrip())
    lines += dco.deck_lines(settings, buffers=False, fold=fold)
    lines += [
        "xcoil coil_p coil_n coil_c coil",
        f"vhold_p tank_p 0 dc {points['tank_p'][0]:.6f}",
        f"vhold_n tank_n 0 dc {points['tank_n'][0]:.6f}",
        f"vhold_c ctap 0 dc {points['ctap'][0]:.6f}",
        f"vcoil_p coil_p 0 dc {common:.6f}",
        f"vcoil_n coil_n 0 dc {common:.6f}",
        f"vcoil_c coil_c 0 dc {common:.6f}",
        "vsense sense 0 dc 0 ac 1",
        "rsense sense 0 1k",
        # half the difference of the currents into the held tank nodes, which a kick pair matches
        "hsum1 sum1 0 vhold_p 0.5",
        "hsum2 sum2 sum1 vhold_n -0.5",
        "hsum3 sum3 sum2 vcoil_p 0.5",
        "hsum4 tank_noise sum3 vcoil_n -0.5",
        "htail tail_noise 0 vhold_c 1",
        ".control", "set num_threads=1", "set numdgt=12",
    ]
    for index in range(len(points["tank_p"])):
        lines += [f"alter vhold_p dc = {points['tank_p'][index]:.6f}",
                  f"alter vhold_n dc = {points['tank_n'][index]:.6f}",
                  f"alter vhold_c dc = {points['ctap'][index]:.6f}"]
        lines += [f"noise v(tank_noise) vsense lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g} 1", "setplot noise1",
                  f"print all > flicker{index:02d}.txt", "destroy all"]
        lines += [f"noise v(tank_noise) vsense lin 1 {F_TARGET:g} {F_TARGET:g}", "setplot noise1",
                  f"print onoise_spectrum > white{index:02d}.txt", "destroy all"]
        lines += [f"noise v(tail_noise) vsense dec 4 {TAIL_SWEEP[0]:g} {TAIL_SWEEP[1]:g}", "setplot noise1",
                  f"wrdata tail{index:02d}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(path):
    """name = value lines of an ngspice print, as a dict; a repeated name keeps its largest value."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            value = float(match.group(2))
            values[match.group(1)] = max(value, values.get(match.group(1), value))
    if not values:
        raise ModelError(f"{path} holds no value")
    return values


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds no usable spectrum")
    return data[:, 0], data[:, 1]


def noise_at_points(folder, count):
    """Flicker coefficients a device, white densities and the tail spectrum at each bias point."""
    folder = Path(folder)
    flicker = {}
    white = np.empty(count)
    tail = []
    for index in range(count):
        printed = read_printed(folder / f"flicker{index:02d}.txt")
        for name, value in printed.items():
            if name.endswith("_flicker") or name.endswith("_1overf"):
                device = name[len("onoise_"):].rsplit("_", 1)[0]
                flicker.setdefault(device, np.zeros(count))[index] += value ** 2 * FLICKER_HZ
        white_values = read_printed(folder / f"white{index:02d}.txt")
        if "onoise_spectrum" not in white_values:
            raise ModelError(f"white{index:02d}.txt holds no onoise_spectrum")
        white[index] = white_values["onoise_spectrum"] ** 2
        frequency, density = read_columns(folder / f"tail{index:02d}.txt")
        tail.append(density ** 2)
    if not flicker:
        raise ModelError("the noise runs list no flicker source")
    return flicker, white, frequency, np.mean(tail, axis=0)


def ref_buffer_jitter(corner, folder):
    """Added jitter of the reference buffer an edge, from .noise at its trip point over the edge's slope.

    The figure holds for the bench's drive, a 100 MHz sine of 0.8 V peak to peak from 50 ohm.
    """
    text = (ROOT / "benches" / "ref_buffer_tb.sp").read_text()
    title, body = text.split("\n", 1)
    log = spice.run(f"{title}\n{spice.prelude(corner)}{body}", folder, name="ref_buffer")
    value = spice.measures(log, ["jitter_est_fs"])["jitter_est_fs"]
    return _positive(value, "reference buffer jitter") * 1e-15


def detector_deck(corner):
    """Input-referred noise of the sense amplifier with the clock high and both inputs at mid-supply."""
    return "\n".join([
        "bbpd input noise at its decision point", spice.prelude(corner).rstrip(),
        "vsup vdd 0 {vdd}",
        "vclk clk 0 {vdd}",
        "vdp data_p 0 dc {vdd/2} ac 1",
        "vdn data_n 0 dc {vdd/2}",
        "xdut clk data_p data_n early vdd 0 bbpd",
        "xload early_buffered early vdd 0 sg13g2_buf_1",
        ".control", "set num_threads=1",
        "noise v(xdut.xa, xdut.xb) vdp dec 10 1meg 20g",
        "setplot noise2",
        "let noise_uv = 1e6 * inoise_total",
        'echo "input_noise_uv = $&noise_uv"',
        ".endc", ".end",
    ]) + "\n"


def detector_jitter(corner, folder):
    log = spice.run(detector_deck(corner), folder, name="bbpd")
    volts = _positive(spice.measures(log, ["input_noise_uv"])["input_noise_uv"], "detector noise") * 1e-6
    vdd = spice.corner(corner)["vdd"]
    slew = 2 * vdd / (DATA_EDGE_PS * 1e-12)
    return volts / slew


def dco_noise(settings, state, corner, work, period, note=lambda text: None, tail_ua=0.0):
    """ISF from kicks and .noise at its bias points, for one setting from a settled state."""
    work = Path(work)
    starts = kick_times(period)
    stop_ns = (starts[-1] + KICK_CYCLES * period) * 1e9 + 0.3
    text, _ = dco.deck(settings, corner, stop_ns=stop_ns, state=state, fold=dco.BENCH_FOLD, tail_ua=tail_ua)
    # At the default reltol the trapezoidal start failed to converge with a larger fine unit
    # at some lock codes (timestep too small within a picosecond), and the kicks' phase shifts
    # are fractions of a femtosecond, so this run is held tighter.
    text = transient_lines(text, stop_ns, [kick_source(starts), ".option reltol=1e-4"])
    spice.run(text, work / "kicks", name="kicks")
    wave = dco.read_wave(work / "kicks" / "wave.txt")
    phases, shifts, period, spread = kick_shifts(wave, starts, period)
    table = noise.isf(phases, shifts, KICK_CHARGE_C)
    bias_phases, points = bias_points(wave, period)
    note(f"{KICKS} kicks")

    spice.run(noise_deck(settings, corner, points, fold=dco.BENCH_FOLD, tail_ua=tail_ua), work / "noise", name="noise")
    flicker, white, tail_frequency, tail_density = noise_at_points(work / "noise", BIAS_POINTS)
    note(f".noise at {BIAS_POINTS} bias points")
    return table, spread, bias_phases, white, flicker, tail_frequency, tail_density, period


def run_blocks(corner, work, log):
    """Every block run of the bench at one corner, in one process and one ngspice at a time."""
    work = Path(work)
    started = time.process_time()

    def note(text):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        log(f"{text} (ngspice cpu {usage.ru_utime + usage.ru_stime:.0f} s)")

    # settled start and the bands of the fit
    centre = dco.setting(32, 0)
    state, reference = dco.settle(centre, work / "settle_band32", corner, fold=dco.BENCH_FOLD)
    states = {32: state}
    for band in dco.FIT_CODES:
        if band not in states:
            states[band] = dco.settled_state(dco.setting(band, 0), work / f"settle_band{band:02d}", corner, reference,
                                             fold=dco.BENCH_FOLD)
    simulated = {}
    for band in dco.FIT_CODES:
        for fine in (0, FINE_TOP):
            result = dco.simulate(dco.setting(band, fine), work / f"band{band:02d}_fine{fine}", corner,
                                  state=states[band], fold=dco.BENCH_FOLD)
            simulated.setdefault(band, {})[fine] = result
    fit = {band: {fine: simulated[band][fine]["frequency_hz"] for fine in (0, FINE_TOP)} for band in dco.FIT_CODES}
    bottoms = dco.band_fit(fit, 0)
    tops = dco.band_fit(fit, FINE_TOP)
    note("fit bands simulated")

    # lock band at both fine ends, which set the fine LSB
    band = lock_band(bottoms, tops)
    if band not in simulated:
        states[band] = dco.settled_state(dco.setting(band, 0), work / f"settle_band{band:02d}", corner, reference,
                                         fold=dco.BENCH_FOLD)
        simulated[band] = {fine: dco.simulate(dco.setting(band, fine), work / f"band{band:02d}_fine{fine}", corner,
                                              state=states[band], fold=dco.BENCH_FOLD) for fine in (0, FINE_TOP)}
    for fitted in simulated:
        bottoms[fitted] = simulated[fitted][0]["frequency_hz"]
        tops[fitted] = simulated[fitted][FINE_TOP]["frequency_hz"]
    bottom, top = bottoms[band], tops[band]
    code = lock_code(bottom, top)
    lsb_hz = (top - bottom) / FINE_TOP
    note(f"lock band {band}, fine code {code}")

    # units and carries
    middle = simulated[band][0]
    bank_log = spice.run(dco.small_unit_deck(corner, round(middle["common_mode_v"], 3)), work / "banks", name="banks")
    ratios = dco.small_unit_ratios(bank_log)
    carries = dco.fine_carries(corner, work / "carries", band,
                               {"bottom_hz": bottom, "top_hz": top, "common_mode_v": middle["common_mode_v"]})
    note("bank units and carries")

    # pushing by the tail current at the lock setting
    lock_setting = dco.setting(band, code)
    lock_state = dco.settled_state(lock_setting, work / "settle_lock", corner, reference, fold=dco.BENCH_FOLD)
    high_state = dco.settled_state(lock_setting, work / "settle_tail_high", corner, reference, tail_ua=dco.TAIL_STEP_UA,
                                   fold=dco.BENCH_FOLD)
    low_state = dco.mirrored(lock_state, high_state)
    pushes = {}
    for name, sign, push_state in (("tail_low", -1, low_state), ("tail_high", 1, high_state)):
        pushes[name] = dco.simulate(lock_setting, work / f"push_{name}", corner, state=push_state,
                                    tail_ua=sign * dco.TAIL_STEP_UA, fold=dco.BENCH_FOLD)
    tail_ma = {name: pushes[name]["core_ma"] - sign * dco.TAIL_STEP_UA / 1e3
               for name, sign in (("tail_low", -1), ("tail_high", 1))}
    pushing_hz_per_a = dco.sensitivity((tail_ma["tail_low"] * 1e-3, pushes["tail_low"]["frequency_hz"]),
                                       (tail_ma["tail_high"] * 1e-3, pushes["tail_high"]["frequency_hz"]))
    release = dco.release_settling(reference, pushes)
    note("pushing")

    # kicks and noise at the lock setting
    table, spread, bias_phases, white, flicker, tail_frequency, tail_density, period = dco_noise(
        lock_setting, lock_state, corner, work, 1.0 / code_frequency(bottom, top, code), note)

    ref_jitter = ref_buffer_jitter(corner, work / "ref_buffer")
    det_jitter = detector_jitter(corner, work / "bbpd")
    note("reference buffer and detector noise")

    return {
        "band": band, "code": code, "lsb_hz": lsb_hz, "bottoms": bottoms, "tops": tops,
        "f_lock_hz": 1.0 / period, "ratios": ratios, "carries": carries, "pushing_hz_per_a": pushing_hz_per_a,
        "release": release,
        "isf": table, "kick_spread_s": spread, "bias_phases": bias_phases, "white": white, "flicker": flicker,
        "tail": (tail_frequency, tail_density), "ref_jitter_s": ref_jitter, "det_jitter_s": det_jitter,
        "cpu_s": time.process_time() - started,
    }


# spectra from the block runs

def dco_sources(blocks):
    """L(f) of each DCO source as a ratio: white and flicker through the ISF, tail through pushing."""
    table = blocks["isf"]
    phases = blocks["bias_phases"]
    white_c = noise.dco_white(table, phases, blocks["white"])
    flicker_c = noise.dco_flicker(table, phases, blocks["flicker"])
    frequency, density = blocks["tail"]

    def tail_density(offset):
        return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density)))

    pushed = noise.pushed(blocks["pushing_hz_per_a"], tail_density)
    return {
        "white": lambda f: white_c / np.asarray(f) ** 2,
        "flicker": lambda f: flicker_c / np.asarray(f) ** 3,
        "tail and bias": pushed,
    }, white_c, flicker_c


def model_parameters(blocks):
    sources, white_c, flicker_c = dco_sources(blocks)

    def dco_ratio(frequency):
        return sum(np.asarray(source(frequency)) for source in sources.values())

    divider = noise.divider_source()["jitter_s"]
    white_s = math.sqrt(blocks["ref_jitter_s"] ** 2 + blocks["det_jitter_s"] ** 2 + divider ** 2)
    worst = blocks["carries"]["worst"]
    return {
        "lsb_hz": blocks["lsb_hz"], "frac_unit": blocks["ratios"]["frac"], "prop_unit": blocks["ratios"]["prop"],
        "white_s": white_s, "dco_psd": timing_psd(dco_ratio), "dco_ratio": dco_ratio, "sources": sources,
        "carry": (int(worst["code"]), float(worst["lsb"])), "white_c": white_c, "flicker_c": flicker_c,
        "divider_s": divider,
    }


def cycle_params(blocks, jitter_s, seed):
    """Cycle-mode parameters at the corner, with the tail filter's settling after the release."""
    release = blocks["release"]
    params = cycle.CycleParams(
        f_ref_hz=F_REF, ratio=RATIO, band_low_hz=[float(v) for v in blocks["bottoms"]],
        band_high_hz=[float(v) for v in blocks["tops"]], frac_unit_lsb=float(blocks["ratios"]["frac"]),
        prop_unit_lsb=float(blocks["ratios"]["prop"]), jitter_ps=jitter_s * 1e12, loop_delay_cycles=1,
        initial_phase_ps=None, seed=seed)
    return dataclasses.replace(params, tail_tau_s=release["tau_s"], release_step_hz=release["step_hz"])


def lock_runs(blocks, jitter_s, seeds=CYCLE_SEEDS):
    """Reset to lock in the cycle mode for each seed, with the corner's bands and units and the model's jitter."""
    return {seed: cycle.run(cycle_params(blocks, jitter_s, seed), LOCK_CYCLES, stop_at_lock=True) for seed in seeds}


# the specification's bandwidth window, which the worst seed is measured against
BANDWIDTH_WINDOW_HZ = (1.5e6, 2.5e6)


def worst_seed(finals, traces):
    """The figures of every seed combined: the bandwidth nearest to leaving its window, the
    largest of the rest.

    A seed that never locks leaves the lock time unmeasured.
    """
    low, high = BANDWIDTH_WINDOW_HZ
    bandwidth = min((final["bandwidth_hz"] for final in finals.values()),
                    key=lambda value: min(math.log(value / low), math.log(high / value)))
    times = [trace.lock_time_us for trace in traces.values()]
    return {
        "bandwidth_hz": bandwidth,
        "peaking_db": max(final["peaking_db"] for final in finals.values()),
        "jitter_s": max(final["jitter_s"] for final in finals.values()),
        "lc_pp": max(final["lc_pp"] for final in finals.values()),
        "lock_time_us": None if any(value is None for value in times) else max(times),
    }


def source_jitter(loop, source_psd, band=BAND_HZ, through="error"):
    transfer = error_transfer if through == "error" else closed_loop

    def spectrum(frequency):
        return np.abs(transfer(loop, frequency)) ** 2 * source_psd(frequency)
    return math.sqrt(integrate(spectrum, band))


def plot_sources(path, corner, parameters, solved):
    """Phase noise of each source at the output, and the free-running DCO, at one corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loop = solved["loop"]
    frequency = np.geomspace(BAND_HZ[0], BAND_HZ[1], 400)
    scale = (2 * math.pi * F_TARGET) ** 2 / 2
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.semilogx(frequency, noise.dbc(solved["output_psd"](frequency) * scale), color="0.75", lw=4, label="total")
    axes.semilogx(frequency, noise.dbc(parameters["dco_ratio"](frequency)), color="0.5", lw=1, ls="--",
                  label="DCO free-running")
    e = np.abs(error_transfer(loop, frequency)) ** 2
    h = np.abs(closed_loop(loop, frequency)) ** 2
    for name, source in parameters["sources"].items():
        axes.semilogx(frequency, noise.dbc(e * np.asarray(source(frequency))), lw=1, label=f"DCO {name}")
    white = white_psd(parameters["white_s"])
    axes.semilogx(frequency, noise.dbc(h * white * scale), lw=1, label="reference, detector, divider")
    quantisation = quantisation_variance(solved["sigma_e"], solved["k_bb"]) / (2 * solved["k_bb"]) ** 2
    axes.semilogx(frequency, noise.dbc(h * white_psd(math.sqrt(quantisation)) * scale), lw=1, label="decision quantisation")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.set_title(f"phase noise by source, {corner} (model, estimate)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, loc="upper right")
    figure.text(0.01, 0.005, "generated by python3 -m tobalo.model from simulated device noise, schematic, "
                f"commit {spice.tree_commit()}", fontsize=5)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def report(corner, blocks, parameters, solved, traces, traces_jitter, finals, figures):
    lines = [f"model bench at {corner}, schematic blocks, phase-domain model"]
    lines.append(f"lock band {blocks['band']}, fine code {blocks['code']}, {blocks['f_lock_hz'] / 1e9:.6f} GHz, "
                 f"fine lsb {blocks['lsb_hz'] / 1e3:.2f} kHz from the band's two ends")
    ratios = blocks["ratios"]
    lines.append(f"frac unit 1/{1 / ratios['frac']:.2f} lsb, prop unit 1/{1 / ratios['prop']:.2f} lsb")
    if dco.BENCH_FOLD:
        lines.append("note: the dco transients and .noise fold each group of equal small-bank units and fine segments "
                     "into one unit with m=")
    worst = blocks["carries"]["worst"]
    lines.append("carry steps (lsb): " + ", ".join(f"{row['code']}: {row['lsb']:.3f}" for row in blocks["carries"]["rows"]))
    lines.append(f"largest carry step {worst['lsb']:.3f} lsb into code {worst['code']}")
    lines.append(f"pushing by tail current {blocks['pushing_hz_per_a'] / 1e9:.3f} MHz/mA at the lock setting")
    release = blocks["release"]
    lines.append(f"tail filter {release['tau_s'] * 1e6:.2f} us, bypass release {release['step_hz'] / 1e3:+.2f} kHz "
                 f"from the settled frequency ({release['drift_hz_per_ns']:+.2f} Hz/ns at first), relaxing in the "
                 "cycle mode from the end of the start-up wait")
    table = blocks["isf"]
    lines.append(f"isf from {KICKS} kicks of {KICK_CHARGE_C * 1e15:g} fC: rms {table['rms'] * 1e-12:.4f} rad/pC, "
                 f"dc {table['dc'] * 1e-12:+.4f} rad/pC, crossing fit residual {blocks['kick_spread_s'] * 1e15:.2f} fs")
    f1 = 1e6
    lines.append(f"dco free-running at 1 MHz (estimate): {noise.dbc(parameters['dco_ratio'](f1)):.1f} dBc/Hz "
                 f"(white {noise.dbc(parameters['white_c'] / f1 ** 2):.1f}, flicker "
                 f"{noise.dbc(parameters['flicker_c'] / f1 ** 3):.1f}, tail and bias "
                 f"{noise.dbc(parameters['sources']['tail and bias'](f1)):.1f})")
    lines.append(f"white edge jitter (estimate): reference buffer {blocks['ref_jitter_s'] * 1e15:.0f} fs, detector "
                 f"{blocks['det_jitter_s'] * 1e15:.0f} fs, divider {parameters['divider_s'] * 1e15:.0f} fs (plan budget, "
                 "not simulated)")
    gains = solved["gains"]
    lines.append(f"fine-step span {fine_span(blocks['lsb_hz'])} counts: kp_wide {gains['kp_wide']}, ki_wide "
                 f"{gains['ki_wide']}, kp_narrow {gains['kp_narrow']}, ki_narrow {gains['ki_narrow']}")
    lines.append(f"fixed point, expected trim: sigma_e {solved['sigma_e'] * 1e12:.3f} ps, kp {solved['kp']} "
                 f"(request {solved['request']:.1f}, clamp {KP_NARROW_LIMIT}), bandwidth {solved['bandwidth_hz'] / 1e6:.3f} MHz, "
                 f"peaking {solved['peaking_db']:.2f} dB")
    lines.append(f"cycle mode, reset to lock with white jitter of {traces_jitter * 1e12:.3f} ps an edge, "
                 f"delay 1 cycle; figures with each seed's trimmed gains and logic delay share {LOGIC_DELAY_S * F_REF:.2f}")
    lines.append("seed  trim_sum  request  kp  ki  lock_us  band  fine  sigma_e_ps  bandwidth_mhz  peaking_db  jitter_ps  lc_pp_ps")
    for seed, trace in traces.items():
        lock = f"{trace.lock_time_us:7.1f}" if trace.lock_time_us is not None else "   none"
        total = int(trace.trim_sum[-1]) if len(trace.trim_sum) else 0
        request = trim_request(total)
        asked = f"{total:8d}  {request:7.1f}" if request is not None else f"{total:8d}     none"
        final = finals.get(seed)
        if final is None:
            lines.append(f"{seed:4d}  {asked}  {trace.kp:2d}  {trace.ki:3d}  {lock}  no lock, so no loop figures")
            continue
        lines.append(f"{seed:4d}  {asked}  {trace.kp:2d}  {trace.ki:3d}  {lock}  {int(trace.coarse[-1]):4d}  {int(trace.fine[-1]):4d}"
                     f"  {final['sigma_e'] * 1e12:10.3f}  {final['bandwidth_hz'] / 1e6:13.3f}  {final['peaking_db']:10.2f}"
                     f"  {final['jitter_s'] * 1e12:9.3f}  {final['lc_pp'] * 1e12:8.3f}")
    final = finals[min(finals)]
    loop = final["loop"]
    lines.append(f"jitter by source at seed {min(finals)}, 10 kHz to 50 MHz (estimate): dco "
                 f"{source_jitter(loop, parameters['dco_psd']) * 1e15:.0f} fs, white inputs "
                 f"{source_jitter(loop, lambda f: white_psd(parameters['white_s']) + 0 * f, through='input') * 1e15:.0f} fs, "
                 f"limit cycle {final['lc_rms'] * 1e15:.0f} fs rms, total random {final['random_s'] * 1e15:.0f} fs")
    lines.append(f"limit cycle at the largest carry step (code {worst['code']}, {worst['lsb']:.3f} lsb), worst seed: "
                 f"{figures['lc_pp'] * 1e12:.3f} ps pk-pk")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--plot", default=None, help="phase-noise plot (default doc/plots/phase_noise_CORNER.png, or the work folder under signoff)")
    parser.add_argument("--brief", action="store_true", help="print the figures alone; the report goes to the work folder")
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    try:
        spice.corner(corner)
    except spice.SimulationError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 2
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "model" / corner)
    started = time.time()
    try:
        blocks = run_blocks(corner, work, print)
        parameters = model_parameters(blocks)
        solved = solve(parameters)
        traces_jitter = math.sqrt(max(solved["sigma_e"] ** 2 - solved["lc_rms"] ** 2, 0.0))
        traces = lock_runs(blocks, traces_jitter)
        finals = {seed: solve(parameters, kp=int(trace.kp), ki=int(trace.ki))
                  for seed, trace in traces.items() if trace.lock_time_us is not None}
        if not finals:
            raise ModelError(f"no seed of the cycle mode locked in {LOCK_CYCLES} cycles, so the logic gave no gains")
        figures = worst_seed(finals, traces)
        lines = report(corner, blocks, parameters, solved, traces, traces_jitter, finals, figures)
        # a sign-off run keeps its plot in its own folder, so it never rewrites the tracked one
        plot = args.plot or (work if spice.under_signoff() else ROOT / "doc" / "plots") / f"phase_noise_{corner}.png"
        plot_sources(plot, corner, parameters, finals[min(finals)])
    except (spice.SimulationError, dco.BenchError, noise.NoiseError, ModelError, cycle.CycleError) as error:
        print(f"model failed at {corner}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines.append(f"cpu time {usage.ru_utime + usage.ru_stime:.0f} s in ngspice and {own.ru_utime + own.ru_stime:.0f} s "
                 f"in the model, {time.time() - started:.0f} s wall")
    lines.append("jitter_ps is an estimate from simulated device noise and sensitivities")
    (work / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines[-1:] if args.brief else lines:
        print(line)
    print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.6g}")
    print(f"peaking_db = {figures['peaking_db']:.6g}")
    print(f"jitter_ps = {figures['jitter_s'] * 1e12:.6g}")
    print(f"limit_cycle_pp_ps = {figures['lc_pp'] * 1e12:.6g}")
    if figures["lock_time_us"] is not None:
        print(f"lock_time_us = {figures['lock_time_us']:.6g}")
    else:
        print(f"lock time not measured: a seed did not lock in {LOCK_CYCLES} cycles of the cycle mode", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
