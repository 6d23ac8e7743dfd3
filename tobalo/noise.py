"""Noise sources of the phase-domain model: DCO phase noise, reference buffer, detector and divider.

Every jitter figure here is an estimate from simulated sensitivities and device noise, since
ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import math

import numpy as np

F_REF = 1e8
DIVIDER_JITTER_S = 0.10e-12
JITTER_BAND_HZ = (1e4, 5e7)


class NoiseError(ValueError):
    pass


def _finite(values, name, minimum=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} must be numbers") from error
    if values.ndim != 1 or len(values) < minimum:
        raise NoiseError(f"{name} must be a list of at least {minimum} numbers")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return values


def _positive(value, name):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# impulse sensitivity

def isf(phases, shifts, charge):
    """Phase shift per unit charge at each kick phase, with its rms and DC value.

    phases are the kick instants as a share of the cycle (0 to 1), shifts the phase steps in
    radians that each kick of charge coulombs caused. A positive shift is an advanced phase.
    Samples are weighted by the span of the cycle each one stands for, so an uneven spread of
    kicks does not bias the rms or the DC value.
    """
    phases = _finite(phases, "kick phases", 4)
    shifts = _finite(shifts, "phase shifts", 4)
    charge = _positive(charge, "kick charge")
    if phases.shape != shifts.shape:
        raise NoiseError(f"{len(phases)} kick phases against {len(shifts)} phase shifts")
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("kick phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, shifts = phases[order], shifts[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two kicks share one phase")
    sensitivity = shifts / charge
    weights = cycle_weights(phases)
    return {"phase": phases, "h": sensitivity,
            "rms": float(math.sqrt(np.sum(weights * sensitivity ** 2))),
            "dc": float(np.sum(weights * sensitivity)),
            "weights": weights}


def cycle_weights(phases):
    """Share of the cycle nearer to each phase than to its neighbours, wrapping round."""
    previous = np.roll(phases, 1) - np.r_[1.0, np.zeros(len(phases) - 1)]
    following = np.roll(phases, -1) + np.r_[np.zeros(len(phases) - 1), 1.0]
    return 0.5 * (following - previous)


def at_phases(table, phases):
    """ISF samples carried to other phases by periodic linear interpolation."""
    phases = _finite(phases, "phases") % 1.0
    return np.interp(phases, table["phase"], table["h"], period=1.0)


# dco phase noise

def dco_white(table, phases, white):
    """Single-sideband L(f) coefficient of the white noise into the tank, in dBc/Hz at f as c / f^2.

    white is the single-sided noise current density (A^2/Hz) into the tank at each phase, as
    .noise gives it with the tank held at that instant's voltages. It returns c, with
    L(f) = c / f^2 as a ratio (Hajimiri and Lee, cyclostationary form).
    """
    phases = _finite(phases, "bias phases", 2)
    white = _finite(white, "white densities", 2)
    if phases.shape != white.shape:
        raise NoiseError(f"{len(phases)} bias phases against {len(white)} white densities")
    if np.any(white < 0):
        raise NoiseError("a noise density is negative")
    h = at_phases(table, phases)
    weights = cycle_weights(np.sort(phases % 1.0))[np.argsort(np.argsort(phases % 1.0))]
    effective = float(np.sum(weights * h ** 2 * white))
    return effective / (2 * (2 * math.pi) ** 2)


def dco_flicker(table, phases, devices):
    """L(f) coefficient c of the flicker part, with L(f) = c / f^3.

    devices maps each device to its flicker coefficient K (A^2, density K / f) at each phase.
    A device's flicker is one slow source modulated over the cycle, so it reaches the phase
    through the DC value of the ISF weighted by its own root density. Devices add in power.
    """
    phases = _finite(phases, "bias phases", 2)
    if not devices:
        raise NoiseError("no flicker source was given")
    h = at_phases(table, phases)
    weights = cycle_weights(np.sort(phases % 1.0))[np.argsort(np.argsort(phases % 1.0))]
    total = 0.0
    for name, coefficients in devices.items():
        coefficients = _finite(coefficients, f"flicker of {name}", 2)
        if coefficients.shape != phases.shape:
            raise NoiseError(f"flicker of {name} has {len(coefficients)} values for {len(phases)} phases")
        if np.any(coefficients < 0):
            raise NoiseError(f"flicker of {name} is negative")
        total += float(np.sum(weights * h * np.sqrt(coefficients))) ** 2
    return total / (2 * (2 * math.pi) ** 2)


def pushed(pushing_hz_per_a, tail_density):
    """L(f) of tail current noise carried by pushing, as a function of offset.

    tail_density(f) is the single-sided tail current density in A^2/Hz. The tail noise
    modulates the frequency, so S_phi = K^2 S_i / f^2 and L = S_phi / 2.
    """
    if not (isinstance(pushing_hz_per_a, (int, float)) and math.isfinite(pushing_hz_per_a)):
        raise NoiseError(f"pushing must be a finite number, not {pushing_hz_per_a!r}")

    def spectrum(offset):
        offset = np.asarray(offset, dtype=float)
        return pushing_hz_per_a ** 2 * np.asarray(tail_density(offset)) / (2 * offset ** 2)
    return spectrum


def dco_spectrum(white_c, flicker_c, tail=None):
    """L(f) of the DCO as a ratio, from the white and flicker coefficients and the pushed tail."""
    if white_c < 0 or flicker_c < 0:
        raise NoiseError("phase-noise coefficients must not be negative")

    def spectrum(offset):
        offset = np.asarray(offset, dtype=float)
        if np.any(offset <= 0):
            raise NoiseError("offsets must be positive")
        value = white_c / offset ** 2 + flicker_c / offset ** 3
        return value + tail(offset) if tail else value
    return spectrum


def dbc(ratio):
    return 10 * np.log10(ratio)


# jitter

def jitter_from_spectrum(spectrum, carrier_hz, band=JITTER_BAND_HZ, points=2000):
    """Rms jitter in seconds of a carrier whose single-sideband L(f) is given as a ratio.

    Both sidebands count, so the phase variance is twice the integral of L over the band.
    """
    carrier_hz = _positive(carrier_hz, "carrier frequency")
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the band {band} is not a range of positive offsets")
    offsets = np.geomspace(low, high, points)
    values = _finite(spectrum(offsets), "the spectrum", points)
    if np.any(values < 0):
        raise NoiseError("the spectrum is negative")
    variance = 2 * np.trapezoid(values, offsets)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def edge_jitter(voltage_density, slew, bandwidth_hz):
    """Rms timing noise of an edge: the rms noise voltage at the switching point over the slew.

    voltage_density is the single-sided output noise density (V^2/Hz) at the switching point,
    taken as white over bandwidth_hz (the noise bandwidth of that node).
    """
    voltage_density = _positive(voltage_density, "noise density")
    slew = _positive(abs(slew) if isinstance(slew, (int, float)) else slew, "slew")
    bandwidth_hz = _positive(bandwidth_hz, "noise bandwidth")
    return math.sqrt(voltage_density * bandwidth_hz) / slew


def edge_floor(jitter_s, edge_hz):
    """In-band phase-noise floor (ratio) of white edge jitter sampled once a cycle.

    White timing noise of sigma seconds at rate f_edge gives S_phi = (2 pi f_c sigma)^2 / f_edge
    at the carrier f_c; referred to the reference itself (f_c = f_edge) and halved for L.
    """
    jitter_s = _positive(jitter_s, "edge jitter")
    edge_hz = _positive(edge_hz, "edge rate")
    return (2 * math.pi * edge_hz * jitter_s) ** 2 / edge_hz / 2


def divider_source():
    """The divider's added jitter, not simulated: the plan's budget, carried as white edge noise."""
    return {"jitter_s": DIVIDER_JITTER_S, "floor": edge_floor(DIVIDER_JITTER_S, F_REF), "simulated": False}
