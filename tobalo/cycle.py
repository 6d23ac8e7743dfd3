"""Cycle mode: the Verilated control logic stepped once a reference cycle around a phase-domain
DCO, divider and bang-bang detector."""

import ctypes
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional, Sequence

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cycle" / "libpll_ctrl_cycle.so"
BANDS = 64
FINE_CODES = 1023
RESET_CYCLES = 2
BUILD_SECONDS = 600

EVENTS = ("reference", "frequency_step", "phase_step", "write", "read", "reset")

# edge codes and word positions of rtl/pll_ctrl_cycle.cpp
REF_RISE, REF_FALL, FB_RISE, FB_FALL, ADC_RISE, ADC_FALL = range(6)
IN_RST_N, IN_EARLY, IN_WRITE, IN_ADDR, IN_WDATA = range(5)
(OUT_COARSE, OUT_FINE, OUT_FRAC, OUT_PROP, OUT_LOCK, OUT_CAL_FAIL, OUT_ENABLE, OUT_RDATA,
 OUT_STATE, OUT_FILTER_RUN, OUT_NARROW, OUT_GEAR, OUT_WINDOW_OPENED, OUT_KP_WIDE, OUT_KI_WIDE,
 OUT_KP_NARROW, OUT_KI_NARROW, OUT_REF_LOST, OUT_ADC_RATIO, OUT_ADC_LOADS, OUT_ADC_BAD_CHANGES,
 OUT_TRIM_DONE, OUT_RESTARTS, OUT_CORRELATION, OUT_WINDOW_COUNT, OUT_TRIM_SUM, OUT_TAIL_BYPASS) = range(27)
INPUT_COUNT = 5
OUTPUT_COUNT = 27
MAX_EDGES = 256

GEAR_HELD, GEAR_WIDE, GEAR_NARROW = 0, 1, 2


class CycleError(Exception):
    pass


@dataclass
class CycleParams:
    f_ref_hz: float = 100e6
    ratio: int = 32
    band_low_hz: Sequence[float] = ()
    band_high_hz: Sequence[float] = ()
    dco_hz: Optional[Callable[[int, int, int, int], float]] = None
    frac_unit_lsb: float = 1 / 16
    prop_unit_lsb: float = 1 / 32
    jitter_ps: float = 0.3
    # jitter of each cycle's decision in ps, in place of the seeded draw
    jitter_sequence_ps: Optional[Sequence[float]] = None
    loop_delay_cycles: int = 1
    initial_phase_ps: Optional[float] = None
    seed: int = 1
    adc_phase: Optional[float] = None
    stuck_early: Optional[int] = None
    # DCO offset when the tail filter's bypass opens, relaxing as exp(-t / tail_tau_s)
    release_step_hz: float = 0.0
    tail_tau_s: float = 0.0


@dataclass
class CycleTrace:
    time_error_ps: np.ndarray
    early: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    frac: np.ndarray
    prop: np.ndarray
    gear: np.ndarray
    lock: np.ndarray
    cal_fail: np.ndarray
    kp: int
    ki: int
    lock_time_us: Optional[float]
    state: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    frequency_hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ref_lost: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    adc_ratio: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    adc_loads: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    adc_bad_changes: int = 0
    restarts: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    correlation: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    kp_narrow: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    window_count: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    trim_sum: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    tail_bypass: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    window_opened: np.ndarray = field(default_factory=lambda: np.zeros(0, int))
    reads: list = field(default_factory=list)


def check(params):
    """Reject parameters that would make the run meaningless."""
    if not isinstance(params, CycleParams):
        raise CycleError("params must be a CycleParams")
    if not (math.isfinite(params.f_ref_hz) and params.f_ref_hz > 0):
        raise CycleError(f"f_ref_hz must be a positive number, not {params.f_ref_hz!r}")
    if not isinstance(params.ratio, int) or params.ratio < 2:
        raise CycleError(f"ratio must be an integer of 2 or more, not {params.ratio!r}")
    if params.dco_hz is None:
        for name in ("band_low_hz", "band_high_hz"):
            values = list(getattr(params, name))
            if len(values) != BANDS:
                raise CycleError(f"{name} holds {len(values)} values, not {BANDS}")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                       for value in values):
                raise CycleError(f"{name} holds a value that is not a positive number")
        for band, (low, high) in enumerate(zip(params.band_low_hz, params.band_high_hz)):
            if high <= low:
                raise CycleError(f"band {band}: fine code 1023 ({high} Hz) is not above fine code 0 ({low} Hz)")
    elif not callable(params.dco_hz):
        raise CycleError("dco_hz must be callable or None")
    for name in ("frac_unit_lsb", "prop_unit_lsb", "jitter_ps"):
        value = getattr(params, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise CycleError(f"{name} must be a number of 0 or more, not {value!r}")
    step, tau = params.release_step_hz, params.tail_tau_s
    if not (isinstance(step, (int, float)) and math.isfinite(step)):
        raise CycleError(f"release_step_hz must be a finite number, not {step!r}")
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau >= 0):
        raise CycleError(f"tail_tau_s must be a number of 0 or more, not {tau!r}")
    if step and not tau:
        raise CycleError(f"a release step of {step} Hz needs a tail_tau_s above 0")
    if not isinstance(params.loop_delay_cycles, int) or params.loop_delay_cycles < 1:
        raise CycleError(f"loop_delay_cycles must be an integer of 1 or more, not {params.loop_delay_cycles!r}")
    if params.stuck_early not in (None, 0, 1):
        raise CycleError(f"stuck_early must be 0, 1 or None, not {params.stuck_early!r}")
    if params.jitter_sequence_ps is not None:
        try:
            sequence = np.asarray(params.jitter_sequence_ps, dtype=float)
        except (TypeError, ValueError):
            raise CycleError("jitter_sequence_ps must be a sequence of numbers") from None
        if sequence.ndim != 1 or not np.all(np.isfinite(sequence)):
            raise CycleError("jitter_sequence_ps must be a flat sequence of finite numbers")
    for name in ("initial_phase_ps", "adc_phase"):
        value = getattr(params, name)
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CycleError(f"{name} must be a finite number or None")


def schedule(events, cycles):
    """Events grouped by cycle; an unknown name, a cycle outside the run or a bad value fails."""
    by_cycle = {}
    for event in events:
        try:
            cycle, name, value = event
        except (TypeError, ValueError):
            raise CycleError(f"an event is (cycle, name, value), not {event!r}") from None
        if name not in EVENTS:
            raise CycleError(f"unknown event {name!r}; known: {', '.join(EVENTS)}")
        if not isinstance(cycle, int) or not 0 <= cycle < cycles:
            raise CycleError(f"event {name} at cycle {cycle!r} lies outside 0 to {cycles - 1}")
        if name == "write":
            if not (isinstance(value, tuple) and len(value) == 2 and all(isinstance(v, int) for v in value)):
                raise CycleError(f"a write takes (address, data), not {value!r}")
        elif name == "read" or name == "reset":
            if not isinstance(value, int) or value < (0 if name == "read" else 1):
                raise CycleError(f"event {name} takes a count or address, not {value!r}")
        elif not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CycleError(f"event {name} takes a number, not {value!r}")
        by_cycle.setdefault(cycle, []).append((name, value))
    return by_cycle


def build(root=ROOT):
    """Build the shared library from root's rtl/ (make keeps it when it is current)."""
    root = Path(root)
    target = root / LIBRARY.relative_to(ROOT)
    try:
        result = subprocess.run(["make", "--no-print-directory", "-C", str(root), "-f", "rtl/build.mk", "cycle"],
                                capture_output=True, text=True, timeout=BUILD_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CycleError(f"building {target.name} failed: {error}") from None
    if result.returncode != 0 or not target.is_file():
        raise CycleError(f"building {target.name} failed:\n{result.stdout}{result.stderr}")
    return target


_loaded = {}


def library(path=None):
    path = Path(path) if path else build()
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _loaded:
        lib = ctypes.CDLL(str(path))
        lib.pll_cycle_new.restype = ctypes.c_void_p
        lib.pll_cycle_free.argtypes = [ctypes.c_void_p]
        words = ctypes.POINTER(ctypes.c_int32)
        lib.pll_cycle_reference.argtypes = [ctypes.c_void_p, words, ctypes.c_int, words]
        lib.pll_cycle_edges.argtypes = [ctypes.c_void_p, words, ctypes.c_int, words]
        if lib.pll_cycle_inputs() != INPUT_COUNT or lib.pll_cycle_outputs() != OUTPUT_COUNT:
            raise CycleError(f"{path.name} does not match this harness (input or output count)")
        _loaded[key] = lib
    return _loaded[key]


def dco_frequency(params):
    if params.dco_hz is not None:
        return params.dco_hz
    low = list(map(float, params.band_low_hz))
    slope = [(high - start) / FINE_CODES for start, high in zip(low, map(float, params.band_high_hz))]
    frac_unit = params.frac_unit_lsb
    prop_unit = params.prop_unit_lsb

    def frequency(coarse, fine, frac, prop):
        return low[coarse] + slope[coarse] * (fine + frac * frac_unit + prop * prop_unit)

    return frequency


def crossings(start, end, offset, code, edges):
    """Times (as a share of the period) at which a phase in cycles passes whole numbers plus offset."""
    first = math.floor(start - offset) + 1
    last = math.floor(end - offset)
    span = end - start
    for n in range(first, last + 1):
        edges.append(((n + offset - start) / span, code))


def run(params, cycles, events=(), stop_at_lock=False, library_path=None):
    check(params)
    if not isinstance(cycles, int) or cycles < 1:
        raise CycleError(f"cycles must be a positive integer, not {cycles!r}")
    planned = schedule(events, cycles)
    lib = library(library_path)
    frequency_of = dco_frequency(params)

    period = 1.0 / params.f_ref_hz
    ratio = params.ratio
    delay = params.loop_delay_cycles
    # separate streams, so a longer run repeats a shorter one over their common cycles
    jitter = (np.random.default_rng([params.seed, 0]).standard_normal(cycles) * params.jitter_ps).tolist()
    if params.jitter_sequence_ps is not None:
        if len(params.jitter_sequence_ps) < cycles:
            raise CycleError(f"jitter_sequence_ps holds {len(params.jitter_sequence_ps)} values for {cycles} cycles")
        jitter = [float(value) for value in params.jitter_sequence_ps[:cycles]]
    phase_stream = np.random.default_rng([params.seed, 1])
    phase = float(phase_stream.random())
    adc_phase = float(phase_stream.random())
    phase_draws = phase_stream.random(cycles).tolist()
    if params.adc_phase is not None:
        adc_phase = params.adc_phase % 1.0

    inputs = (ctypes.c_int32 * INPUT_COUNT)()
    outputs = (ctypes.c_int32 * OUTPUT_COUNT)()
    edge_words = (ctypes.c_int32 * MAX_EDGES)()

    columns = {name: [] for name in ("time_error_ps", "early", "coarse", "fine", "frac", "prop", "gear",
                                     "lock", "cal_fail", "state", "frequency_hz", "ref_lost", "adc_ratio",
                                     "adc_loads", "restarts", "correlation", "kp_narrow", "window_count",
                                     "trim_sum", "tail_bypass", "window_opened")}
    reads = []
    decisions = []
    offset_hz = 0.0
    reference = True
    reset_until = RESET_CYCLES
    reset_release = RESET_CYCLES
    lock_cycle = None
    filter_was_running = False
    phase_set = False
    last_frequency = 0.0
    bypass_closed = True
    release_cycle = None

    handle = lib.pll_cycle_new()
    try:
        for cycle in range(cycles):
            write = read = address = data = 0
            for name, value in planned.get(cycle, ()):
                if name == "reference":
                    reference = bool(value)
                elif name == "frequency_step":
                    offset_hz += value
                elif name == "write":
                    write = 1
                    address, data = value
                elif name == "read":
                    read = 1
                    address = value
                elif name == "reset":
                    reset_until = cycle + value
                    reset_release = reset_until
                    lock_cycle = None
                    phase_set = False
            in_reset = cycle < reset_until

            # detector at this reference edge
            if cycle and reference and last_frequency > 0:
                divided = ratio / last_frequency
                error_ps = -(phase - math.floor(phase + 0.5)) * divided * 1e12
                decisions.append(1 if error_ps + jitter[cycle] < 0 else 0)
                if params.stuck_early is not None:
                    decisions[-1] = params.stuck_early
            else:
                error_ps = math.nan
                decisions.append(decisions[-1] if decisions else 0)
            early = decisions[cycle - delay] if cycle >= delay else 0

            inputs[IN_RST_N] = 0 if in_reset else 1
            inputs[IN_EARLY] = early
            inputs[IN_WRITE] = write
            inputs[IN_ADDR] = address
            word = data & 0xFFFFFFFF
            inputs[IN_WDATA] = word - 2**32 if word >= 2**31 else word
            lib.pll_cycle_reference(handle, inputs, 1 if reference else 0, outputs)
            if read and reference:
                reads.append((cycle, address, outputs[OUT_RDATA] & 0xFFFFFFFF))

            # a random divider phase at every count window opened while the loop is open
            running = outputs[OUT_FILTER_RUN] == 1
            if outputs[OUT_WINDOW_OPENED] and not running:
                phase = phase_draws[cycle]

            # tail filter, settled while the bypass is closed
            if outputs[OUT_TAIL_BYPASS]:
                release_cycle = None
            elif bypass_closed:
                release_cycle = cycle
            bypass_closed = outputs[OUT_TAIL_BYPASS] == 1
            tail_hz = 0.0
            if release_cycle is not None and params.release_step_hz:
                since = (cycle - release_cycle + 0.5) * period
                tail_hz = params.release_step_hz * math.exp(-since / params.tail_tau_s)

            enable = outputs[OUT_ENABLE]
            frequency = 0.0
            if enable & 2:
                frequency = frequency_of(outputs[OUT_COARSE], outputs[OUT_FINE], outputs[OUT_FRAC],
                                         outputs[OUT_PROP]) + offset_hz + tail_hz
                if not (math.isfinite(frequency) and frequency > 0):
                    raise CycleError(f"cycle {cycle}: DCO frequency {frequency!r} Hz")
            if running and not filter_was_running and not phase_set and params.initial_phase_ps is not None:
                phase = -params.initial_phase_ps * 1e-12 * frequency / ratio
                phase_set = True
            filter_was_running = running

            # edges up to the next reference edge
            edges = []
            if reference:
                edges.append((0.5, REF_FALL))
            # A reference phase step stretches or shortens the period before it. Moving the divided
            # phase at the step instead would drop or repeat an edge that lies near the reference edge.
            stretch_ps = sum(value for name, value in planned.get(cycle + 1, ()) if name == "phase_step")
            if period + stretch_ps * 1e-12 <= 0:
                raise CycleError(f"cycle {cycle + 1}: a phase step of {stretch_ps} ps reaches past the reference period")
            end = phase + frequency * (period + stretch_ps * 1e-12) / ratio
            if enable & 4 and frequency > 0:
                crossings(phase, end, 0.0, FB_RISE, edges)
                crossings(phase, end, 0.5, FB_FALL, edges)
                adc_ratio = max(outputs[OUT_ADC_RATIO], 2)
                adc_end = adc_phase + frequency * period / adc_ratio
                crossings(adc_phase, adc_end, 0.0, ADC_RISE, edges)
                crossings(adc_phase, adc_end, 0.5, ADC_FALL, edges)
                adc_phase = adc_end - math.floor(adc_end)
            edges.sort()
            if len(edges) > MAX_EDGES:
                raise CycleError(f"cycle {cycle}: {len(edges)} edges in one reference period")
            for index, (_, code) in enumerate(edges):
                edge_words[index] = code
            lib.pll_cycle_edges(handle, edge_words, len(edges), outputs)
            phase = end - math.floor(end)
            last_frequency = frequency

            columns["time_error_ps"].append(error_ps)
            columns["early"].append(decisions[cycle])
            columns["coarse"].append(outputs[OUT_COARSE])
            columns["fine"].append(outputs[OUT_FINE])
            columns["frac"].append(outputs[OUT_FRAC])
            columns["prop"].append(outputs[OUT_PROP])
            columns["gear"].append(GEAR_NARROW if outputs[OUT_NARROW] and running
                                   else GEAR_WIDE if running else GEAR_HELD)
            columns["lock"].append(outputs[OUT_LOCK])
            columns["cal_fail"].append(outputs[OUT_CAL_FAIL])
            columns["state"].append(outputs[OUT_STATE])
            columns["frequency_hz"].append(frequency)
            columns["ref_lost"].append(outputs[OUT_REF_LOST])
            columns["adc_ratio"].append(outputs[OUT_ADC_RATIO])
            columns["adc_loads"].append(outputs[OUT_ADC_LOADS])
            columns["restarts"].append(outputs[OUT_RESTARTS])
            columns["correlation"].append(outputs[OUT_CORRELATION])
            columns["kp_narrow"].append(outputs[OUT_KP_NARROW])
            columns["window_count"].append(outputs[OUT_WINDOW_COUNT])
            columns["trim_sum"].append(outputs[OUT_TRIM_SUM])
            columns["tail_bypass"].append(outputs[OUT_TAIL_BYPASS])
            columns["window_opened"].append(outputs[OUT_WINDOW_OPENED])

            if outputs[OUT_LOCK] and lock_cycle is None and not in_reset:
                lock_cycle = cycle
                if stop_at_lock:
                    break

        kp = outputs[OUT_KP_NARROW]
        ki = outputs[OUT_KI_NARROW]
        bad_changes = outputs[OUT_ADC_BAD_CHANGES]
    finally:
        lib.pll_cycle_free(handle)

    arrays = {name: np.array(values, dtype=float if name in ("time_error_ps", "frequency_hz") else int)
              for name, values in columns.items()}
    lock_time = None if lock_cycle is None else (lock_cycle - reset_release) * period * 1e6
    return CycleTrace(kp=kp, ki=ki, lock_time_us=lock_time, adc_bad_changes=bad_changes, reads=reads, **arrays)


def read_params(path, **overrides):
    """CycleParams from a parameter file of tests/cases (name value lines, band rows in GHz)."""
    path = Path(path)
    values = {}
    bands = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        try:
            if words[0] == "band" and len(words) == 4:
                band = int(words[1])
                if band in bands or not 0 <= band < BANDS:
                    raise ValueError
                bands[band] = (float(words[2]) * 1e9, float(words[3]) * 1e9)
            elif words[0] in ("frac_unit_lsb", "prop_unit_lsb", "jitter_ps", "release_step_hz", "tail_tau_s") \
                    and len(words) == 2:
                values[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise CycleError(f"{path.name} line {number}: unparsed: {text}") from None
    if sorted(bands) != list(range(BANDS)):
        raise CycleError(f"{path.name}: {len(bands)} band rows, not {BANDS}")
    values["band_low_hz"] = [bands[band][0] for band in range(BANDS)]
    values["band_high_hz"] = [bands[band][1] for band in range(BANDS)]
    values.update(overrides)
    params = CycleParams(**values)
    check(params)
    return params
