"""Logic bench: cases of the control logic in the cycle mode, then the Icarus reset test."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from tobalo import cycle

ROOT = Path(__file__).resolve().parent.parent
TOP = "pll_ctrl"
SOURCES = ["pll_ctrl_pkg", "synchroniser", "reset_sync", "edge_counter", "count_window", "ref_monitor",
           "seq_divider", "adc_ratio", "lock_detect", "gain_trim", "pll_regs", "pll_sequencer",
           "loop_filter", "pll_ctrl"]
RUN_DIR = ROOT / "build" / "logic"
CLOCKS = {"ref_clk": 5.0, "fb_clk": 5.2, "adc_clk": 1.25}
RESET_CYCLES = 8
SAMPLE_CYCLES = 32
SIMULATION_SECONDS = 300

_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")
_SAMPLE = re.compile(r"^sample (during|after) (\w+) ([01xzXZ]+)$")


class LogicError(Exception):
    pass


def ports(source):
    """(direction, name, width) of every port of the top, in order; an unread line fails."""
    match = re.search(rf"^module {TOP}\b.*?\(\n(.*?)^\);", source, re.S | re.M)
    if not match:
        raise LogicError(f"no port list of module {TOP}")
    found = []
    for line in match.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        port = _PORT.match(line)
        if not port:
            raise LogicError(f"unparsed port line: {line.strip()}")
        direction, high, low, name = port.groups()
        width = int(high) - int(low) + 1 if high else 1
        found.append((direction, name, width))
    return found


def bench(port_list):
    """Testbench that drives every input, holds reset, releases it and prints every output."""
    lines = ["`timescale 1ns / 1ps", "module reset_tb;"]
    for direction, name, width in port_list:
        lines.append(f"    logic [{width - 1}:0] {name};")
    connections = ", ".join(f".{name}({name})" for _, name, _ in port_list)
    lines.append(f"    {TOP} dut ({connections});")
    inputs = [name for direction, name, _ in port_list if direction == "input"]
    outputs = [(name, width) for direction, name, width in port_list if direction == "output"]
    unknown_clocks = [name for name in CLOCKS if name not in inputs]
    if unknown_clocks:
        raise LogicError(f"clock inputs {unknown_clocks} are not ports of {TOP}")
    for name, half in CLOCKS.items():
        lines.append(f"    always #{half} {name} = !{name};")
    lines.append("    task automatic show(input string label);")
    for name, _ in outputs:
        lines.append(f'        $display("sample %s {name} %b", label, {name});')
    lines.append("    endtask")
    lines.append("    initial begin")
    for name in inputs:
        lines.append(f"        {name} = '0;")
    lines.append(f"        repeat ({RESET_CYCLES}) @(posedge ref_clk);")
    lines.append('        #1 show("during");')
    lines.append("        rst_n = 1'b1;")
    lines.append(f"        repeat ({SAMPLE_CYCLES}) @(posedge ref_clk);")
    lines.append('        #1 show("after");')
    lines.append('        $display("end");')
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse(log, port_list):
    """Output bits that are x or z during or after reset; a log that is not whole fails."""
    outputs = {name: width for direction, name, width in port_list if direction == "output"}
    seen = {"during": {}, "after": {}}
    ended = False
    for line in log.splitlines():
        if not line.strip() or line.startswith(("VCD", "WARNING")) or "$finish called" in line:
            continue
        if line.strip() == "end":
            ended = True
            continue
        sample = _SAMPLE.match(line.strip())
        if not sample or ended:
            raise LogicError(f"unparsed log line: {line.strip()}")
        label, name, bits = sample.groups()
        if name not in outputs or len(bits) != outputs[name] or name in seen[label]:
            raise LogicError(f"bad sample line: {line.strip()}")
        seen[label][name] = bits.lower()
    if not ended:
        raise LogicError("the log has no end line")
    for label, values in seen.items():
        missing = sorted(set(outputs) - set(values))
        if missing:
            raise LogicError(f"no {label}-reset sample of {missing}")
    unknown = []
    for name, width in outputs.items():
        for bit in range(width):
            if any(values[name][width - 1 - bit] in "xz" for values in seen.values()):
                unknown.append(name if width == 1 else f"{name}[{bit}]")
    return unknown


def run(work=RUN_DIR):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    port_list = ports((ROOT / "rtl" / f"{TOP}.sv").read_text())
    (work / "reset_tb.sv").write_text(bench(port_list))
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(work / "reset_tb.vvp"),
                                  *map(str, sources), str(work / "reset_tb.sv")],
                                 capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(work / "reset_tb.vvp")],
                                capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    (work / "reset_tb.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"vvp failed:\n{simulation.stderr}")
    return parse(simulation.stdout, port_list)


# cycle-mode cases

CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")
SEED = 7
LOCK_LIMIT_US = 500.0
LOCK_CYCLES = 55000
EVENT_CYCLE = 52000
AFTER_CYCLES = 60000
TRIM_LIMIT_CYCLES = 5 * 4096 + 200
GEAR_STEP_CODES = 4
HELD_ERROR_PS = 1.0
MONITOR_CYCLES = 12
# lock windows that must fail in a row before a locked loop restarts (pll_sequencer LOSS_WINDOWS)
LOSS_WINDOWS = 10
UNLOCK_CYCLES = (LOSS_WINDOWS + 1) * 1024 + 64
SMALL_PHASE_STEP_PS = 20.0
SMALL_FREQUENCY_STEP_HZ = 50e3
STEP_GAP_CYCLES = 10000
SLIP_CYCLES = 2 * (4096 + 64) + 1024
RATIO_PHASES = 16
SPAN_TOLERANCE = 2
STEP_RATIO = 1.67
# Ki/Kp in fine LSB, 1/512 to 1/128 with 5% for the rounding of the two divisions
KI_OVER_KP = (1 / 512, 1.05 / 128)

STATE_STARTUP, STATE_SEARCH, STATE_CHECK, STATE_TRIM, STATE_FAIL, STATE_MANUAL = 0, 1, 5, 8, 11, 13
# longest run of equal decisions that lock_detect accepts, and the largest time error while locked
RUN_LIMIT = 64
LOCKED_ERROR_PS = 10.0
STABLE_SEED = 1
# white jitter an edge that the model bench feeds the cycle mode, from its fixed point on the
# schematic blocks, two to three times that of the corner files
MODEL_JITTER_PS = {"typical": 0.579, "slow": 0.583, "fast": 0.666}
STATE_LOCKED = 10
KP_TRIM_LIMIT = 16
KP_NARROW_LIMIT = 48
TRIM_GAIN = 22000
TRIM_WINDOWS = 5
STARTUP_CYCLES = 500
# the largest release step of the tail filter's bypass and the slowest filter expected (ss at -40 C)
RELEASE_STEP_HZ = 14e3
TAIL_TAU_S = 11e-6
RESET_HOLD_CYCLES = 3
FINE_GUARD = (64, 959)
STATUS_LOCK, STATUS_REFUSED, STATUS_PENDING = 1 << 0, 1 << 2, 1 << 3
REG_CONTROL, REG_STATUS, REG_CODES, REG_SPAN = 0, 1, 2, 3
REG_MANUAL_BAND, REG_MANUAL_INTEG, REG_ADC_RATIO, REG_GAINS, REG_KI_GAINS = 13, 14, 15, 16, 17

# reset value and writable mask of every register
REGISTERS = {
    0: (0, 0x5), 1: (0, 0), 2: (512 << 16 | 32, 0), 3: (0, 0), 4: (0, 0), 5: (500, 0xFFFF),
    6: (80, 0x7F), 7: (1606, 0xFFFF), 8: (10, 0x3F), 9: (40, 0xFFFF),
    10: (1500 | 40 << 16 | 5 << 28, 0x7FFFFFFF), 11: (22000, 0xFFFF), 12: (64 | 16 << 8, 0xFFFF),
    13: (32, 0x3F), 14: (512 << 14, 0xFFFFFF), 15: (32, 0), 16: (0, 0), 17: (0, 0),
}


# a library built elsewhere (a patched copy) replaces the one built from rtl/
LIBRARY = None


def simulate(params, cycles, events=()):
    return cycle.run(params, cycles, events=events, library_path=LIBRARY)


class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
        return bool(condition)


def corner_params(corner, **overrides):
    return cycle.read_params(CASES / f"cycle_corner_{corner}.txt", seed=SEED, **overrides)


def first(flags, start=0):
    hits = np.flatnonzero(np.asarray(flags)[start:])
    return int(hits[0]) + start if len(hits) else None


def lock_cycle_after(trace, start):
    return first(trace.lock, start)


def check_lock(case, trace, label="lock"):
    """Lock within the limit, held to the end, trimmed first and without a gear-shift step."""
    lock_at = lock_cycle_after(trace, 0)
    if not case.expect(lock_at is not None, f"{label}: lock never asserted"):
        return None
    case.expect(trace.lock_time_us <= LOCK_LIMIT_US,
                f"{label}: lock after {trace.lock_time_us:.1f} us, over {LOCK_LIMIT_US:.0f} us")
    dropped = first(trace.lock == 0, lock_at)
    case.expect(dropped is None, f"{label}: lock dropped at cycle {dropped}")
    case.expect(not trace.cal_fail.any(), f"{label}: cal_fail asserted")
    trimming = int(np.count_nonzero(trace.state[:lock_at] == STATE_TRIM))
    case.expect(0 < trimming <= TRIM_LIMIT_CYCLES, f"{label}: trim took {trimming} cycles before lock")
    narrow_at = first(trace.gear == cycle.GEAR_NARROW)
    if case.expect(narrow_at is not None and narrow_at < lock_at, f"{label}: no narrow gear before lock"):
        level = trace.fine + trace.frac / 16
        step = abs(level[narrow_at] - level[narrow_at - 1])
        case.expect(step <= GEAR_STEP_CODES, f"{label}: integrator step of {step:.2f} codes at the gear shift")
    fine = trace.fine[-1]
    case.expect(FINE_GUARD[0] <= fine <= FINE_GUARD[1], f"{label}: fine code {fine} in lock lies inside the guard")
    held = trace.time_error_ps[-2048:]
    case.expect(np.all(np.isfinite(held)) and abs(np.mean(held)) < HELD_ERROR_PS and np.std(held) < HELD_ERROR_PS,
                f"{label}: time error over the last 2048 cycles is {np.mean(held):.2f} +- {np.std(held):.2f} ps")
    return lock_at


def case_lock(corner):
    case = Case(f"lock_{corner}")
    trace = simulate(corner_params(corner), LOCK_CYCLES,
                      events=[(LOCK_CYCLES - 2, "read", REG_GAINS), (LOCK_CYCLES - 1, "read", REG_KI_GAINS)])
    if check_lock(case, trace) is not None:
        case.notes.append(f"lock after {trace.lock_time_us:.1f} us, kp_narrow {trace.kp}, ki_narrow {trace.ki}, "
                          f"band {trace.coarse[-1]}, fine {trace.fine[-1]}")
    ratio = trace.ki / max(trace.kp, 1) * 32 / 2**14
    case.expect(KI_OVER_KP[0] <= ratio <= KI_OVER_KP[1], f"Ki/Kp of 1/{1 / ratio:.0f} after the trim")
    startup = np.flatnonzero(trace.state[cycle.RESET_CYCLES:] != STATE_STARTUP)[0]
    case.expect(STARTUP_CYCLES <= startup <= STARTUP_CYCLES + 4, f"start-up took {startup} cycles")
    enabled = trace.frequency_hz[cycle.RESET_CYCLES + 4:] > 0
    case.expect(enabled.all(), "bias, DCO or divider not enabled from the end of reset on")
    gains = {address: data for _, address, data in trace.reads}
    case.expect(gains.get(REG_GAINS, -1) >> 8 & 0x3F == trace.kp, "gains register does not read the kp_narrow in use")
    case.expect(gains.get(REG_KI_GAINS, -1) >> 16 == trace.ki, "integral gains register does not read the ki_narrow in use")
    return case


def lsb_bands(lsb_hz):
    low = [2.92e9 + 9e6 * band for band in range(cycle.BANDS)]
    return low, [start + cycle.FINE_CODES * lsb_hz for start in low]


def case_fine_lsb(lsb_hz, steps):
    case = Case(f"fine_lsb_{lsb_hz / 1e3:.0f}khz")
    low, high = lsb_bands(lsb_hz)
    params = corner_params("typical", band_low_hz=low, band_high_hz=high, frac_unit_lsb=1 / 16, prop_unit_lsb=1 / 32)
    trace = simulate(params, LOCK_CYCLES, events=[(LOCK_CYCLES - 1, "read", REG_SPAN)])
    check_lock(case, trace)
    span = {address: data for _, address, data in trace.reads}.get(REG_SPAN)
    expected = cycle.FINE_CODES * lsb_hz * 4096 / (params.f_ref_hz * params.ratio)
    case.expect(span is not None and abs(span - expected) <= SPAN_TOLERANCE,
                f"span reads {span}, expected {expected:.1f} counts")
    steps[lsb_hz] = trace.kp * lsb_hz / 32
    case.notes.append(f"kp_narrow {trace.kp} ({steps[lsb_hz] / 1e3:.1f} kHz a decision), span {span}")
    return case


def case_step_spread(steps):
    case = Case("proportional_step_spread")
    values = sorted(steps.values())
    if case.expect(len(values) == 2 and values[0] > 0, "a fine-LSB case gave no proportional step"):
        case.expect(values[1] / values[0] <= STEP_RATIO,
                    f"trimmed steps {values[0] / 1e3:.1f} and {values[1] / 1e3:.1f} kHz differ by more than {STEP_RATIO}:1")
    return case


def case_no_band(name, target_hz):
    case = Case(name)
    params = corner_params("typical")
    params.f_ref_hz = target_hz / params.ratio
    trace = simulate(params, 30000)
    case.expect(not trace.lock.any(), "lock asserted")
    fail_at = first(trace.cal_fail)
    if case.expect(fail_at is not None, "cal_fail never asserted"):
        case.expect(trace.cal_fail[fail_at:].all(), "cal_fail cleared again")
        case.expect(trace.state[-1] == STATE_FAIL, f"sequencer ends in state {trace.state[-1]}")
        case.notes.append(f"cal_fail at cycle {fail_at}, band {trace.coarse[-1]}")
    return case


def case_band_edge():
    case = Case("target_at_top_of_band_31")
    params = corner_params("typical")
    params.f_ref_hz = params.band_high_hz[31] / params.ratio
    trace = simulate(params, LOCK_CYCLES)
    if check_lock(case, trace) is not None:
        case.notes.append(f"lock after {trace.lock_time_us:.1f} us in band {trace.coarse[-1]}, fine {trace.fine[-1]}, "
                          f"{checks(trace)} fine-step checks")
    return case


def neighbour_bands(next_low_hz):
    """Band 32 ends 0.5 MHz below the target and is picked; band 33 starts at next_low_hz."""
    target = 3.2e9
    low = [target - 25e6 - (31 - band) * 9e6 for band in range(32)]
    low += [target - 2.5e6, next_low_hz]
    low += [target + 15e6 + (band - 34) * 9e6 for band in range(34, cycle.BANDS)]
    high = [start + cycle.FINE_CODES * 20e3 for start in low]
    high[32] = target - 0.5e6
    return low, high


def checks(trace):
    return int(np.count_nonzero((trace.state[1:] == STATE_CHECK) & (trace.state[:-1] != STATE_CHECK)))


def case_neighbour_after_check():
    case = Case("neighbour_band_after_check")
    low, high = neighbour_bands(3.2e9 - 6.2e6)
    trace = simulate(corner_params("typical", band_low_hz=low, band_high_hz=high), LOCK_CYCLES)
    if check_lock(case, trace) is not None:
        case.expect(trace.coarse[-1] == 33, f"lock in band {trace.coarse[-1]}, not 33")
        case.expect(checks(trace) == 2, f"{checks(trace)} fine-step checks, not 2")
        case.notes.append(f"lock after {trace.lock_time_us:.1f} us in band {trace.coarse[-1]}, fine {trace.fine[-1]}")
    return case


def case_neighbour_also_out():
    case = Case("neighbour_band_also_out")
    low, high = neighbour_bands(3.2e9 + 1e6)
    trace = simulate(corner_params("typical", band_low_hz=low, band_high_hz=high), 30000)
    case.expect(not trace.lock.any(), "lock asserted")
    case.expect(trace.cal_fail[-1] == 1, "cal_fail not asserted")
    case.expect(checks(trace) == 2, f"{checks(trace)} fine-step checks, not 2")
    return case


def case_reference():
    case = Case("reference_missing_and_back")
    stop, back = EVENT_CYCLE, EVENT_CYCLE + 200
    trace = simulate(corner_params("typical"), back + AFTER_CYCLES,
                      events=[(stop, "reference", 0), (back, "reference", 1)])
    case.expect(trace.lock[stop - 1], "not locked when the reference stops")
    cleared = first(trace.lock == 0, stop)
    case.expect(cleared is not None and cleared - stop <= MONITOR_CYCLES,
                f"lock cleared {None if cleared is None else cleared - stop} cycles after the reference stopped")
    case.expect(not trace.lock[stop + MONITOR_CYCLES:back].any(), "lock asserted while the reference is missing")
    case.expect(trace.ref_lost[stop + MONITOR_CYCLES:back].all(), "ref_lost not held while the reference is missing")
    case.expect(trace.frequency_hz[stop:back].min() > 0, "DCO or dividers disabled while the reference is missing")
    search = first(trace.state == STATE_SEARCH, back)
    case.expect(search is not None, "no band search after the reference returned")
    again = lock_cycle_after(trace, back)
    if case.expect(again is not None, "no lock after the reference returned"):
        relock_us = (again - back) / 100.0
        case.expect(relock_us <= LOCK_LIMIT_US, f"relock {relock_us:.1f} us after the reference returned")
        case.notes.append(f"lock cleared {cleared - stop} cycles after the reference stopped, "
                          f"relock {relock_us:.1f} us after it returned")
    case.expect(not trace.cal_fail.any(), "cal_fail asserted")
    check_bypass(case, trace, 0, "reference lost with the DCO running")
    return case


def relock(case, trace, event, unlock_limit, label):
    case.expect(trace.lock[event - 1], f"{label}: not locked before the event")
    lost = first(trace.lock == 0, event)
    if not case.expect(lost is not None and lost - event <= unlock_limit,
                       f"{label}: lock lost {None if lost is None else lost - event} cycles after the event"):
        return
    again = lock_cycle_after(trace, lost)
    if case.expect(again is not None, f"{label}: no relock"):
        relock_us = (again - lost) / 100.0
        case.expect(relock_us <= LOCK_LIMIT_US, f"{label}: relock {relock_us:.1f} us after the loss")
        case.notes.append(f"{label}: lock lost {lost - event} cycles after the event, relock after {relock_us:.1f} us")


def case_relock():
    case = Case("loss_of_lock_and_relock")
    trace = simulate(corner_params("typical"), EVENT_CYCLE + AFTER_CYCLES, events=[(EVENT_CYCLE, "phase_step", 5000.0)])
    relock(case, trace, EVENT_CYCLE, UNLOCK_CYCLES, "5 ns reference phase step")
    case.expect(trace.restarts[-1] == 1, f"restarts reads {trace.restarts[-1]}, not 1")
    case.expect(not trace.cal_fail.any(), "cal_fail asserted")
    check_bypass(case, trace, 0, "restart with the DCO running")
    return case


def longest_run(decisions):
    decisions = np.asarray(decisions)
    if not len(decisions):
        return 0
    edges = np.flatnonzero(np.diff(decisions) != 0)
    bounds = np.concatenate(([-1], edges, [len(decisions) - 1]))
    return int(np.max(np.diff(bounds)))


def case_stable_narrow_gear():
    # With the narrow gear's proportional sign swapped this run swings by a nanosecond and more
    # while its window still reads half early, so lock must never be asserted there.
    case = Case("lock_only_on_a_stable_narrow_gear")
    params = cycle.read_params(CASES / "cycle_corner_typical.txt", seed=STABLE_SEED)
    trace = simulate(params, LOCK_CYCLES)
    lock_at = check_lock(case, trace)
    if lock_at is None:
        return case
    locked = trace.lock == 1
    error = np.abs(trace.time_error_ps[locked])
    largest = float(np.nanmax(error)) if len(error) else 0.0
    case.expect(np.all(np.isfinite(error)) and largest <= LOCKED_ERROR_PS,
                f"time error reaches {largest:.1f} ps while lock is asserted")
    run = longest_run(trace.early[lock_at:])
    case.expect(run <= RUN_LIMIT, f"{run} equal decisions in a row while lock is asserted")
    case.notes.append(f"lock after {trace.lock_time_us:.1f} us, largest time error in lock {largest:.2f} ps, "
                      f"longest run of equal decisions {run}")
    return case


def case_model_jitter():
    case = Case("lock_at_model_jitter_fast")
    trace = simulate(corner_params("fast", jitter_ps=MODEL_JITTER_PS["fast"]), LOCK_CYCLES)
    if check_lock(case, trace) is None:
        return case
    total = int(trace.trim_sum[-1])
    if case.expect(total > 0, f"the trim's sum reads {total}"):
        request = TRIM_GAIN * TRIM_WINDOWS / total
        case.expect(KP_TRIM_LIMIT < trace.kp < KP_NARROW_LIMIT,
                    f"kp_narrow {trace.kp} is not between the trim's limits of {KP_TRIM_LIMIT} and {KP_NARROW_LIMIT}")
        case.expect(trace.kp == int(request + 0.5), f"kp_narrow {trace.kp} is not the request of {request:.1f} rounded")
        case.notes.append(f"trim sum {total}, request {request:.1f}, kp_narrow {trace.kp}, ki_narrow {trace.ki}")
    return case


def case_trim_sum_not_positive(stuck=1):
    # A stuck detector leaves the pattern unseen, and the trim takes the pattern's own balance
    # out of each window, so the sum must read zero in either sense.
    case = Case("trim_sum_not_positive" if stuck else "trim_detector_stuck_late")
    trace = simulate(corner_params("typical", stuck_early=stuck), LOCK_CYCLES)
    case.expect(not trace.lock.any(), "lock asserted")
    trimmed = np.flatnonzero(trace.state == STATE_TRIM)
    if not case.expect(len(trimmed) > 0, "the trim never ran"):
        return case
    end = int(trimmed[-1])
    total = int(trace.trim_sum[end])
    case.expect(total <= 0, f"the trim's sum reads {total}, so this case does not test a sum at or below zero")
    after = end + 1
    case.expect(after < len(trace.state) and trace.state[after] == STATE_FAIL,
                "the sequencer does not go from the trim to its fail state")
    case.expect(after < len(trace.state) and trace.cal_fail[after:].all(), "cal_fail not asserted after the trim")
    case.expect(trace.restarts[-1] == 0, f"restarts reads {trace.restarts[-1]}, not 0")
    case.notes.append(f"trim sum {total}, cal_fail at cycle {after}")
    return case


def case_small_steps(corner, model_jitter):
    # Both steps are pulled in within a few lock windows, so neither may restart the calibration.
    name = f"small_steps_{corner}" + ("_model_jitter" if model_jitter else "")
    case = Case(name)
    params = corner_params(corner, jitter_ps=MODEL_JITTER_PS[corner]) if model_jitter else corner_params(corner)
    phase_at = EVENT_CYCLE
    frequency_at = EVENT_CYCLE + STEP_GAP_CYCLES
    trace = simulate(params, frequency_at + STEP_GAP_CYCLES,
                     events=[(phase_at, "phase_step", SMALL_PHASE_STEP_PS),
                             (frequency_at, "frequency_step", SMALL_FREQUENCY_STEP_HZ)])
    for label, start, end in ((f"{SMALL_PHASE_STEP_PS:g} ps phase step", phase_at, frequency_at),
                              (f"{SMALL_FREQUENCY_STEP_HZ / 1e3:g} kHz frequency step", frequency_at, len(trace.lock))):
        if not case.expect(trace.lock[start - 1], f"{label}: not locked before it"):
            continue
        dropped = first(trace.lock[:end] == 0, start)
        case.expect(dropped is None, f"{label}: lock dropped {None if dropped is None else dropped - start} cycles after it")
        restarted = first(trace.restarts[:end] != 0, start)
        case.expect(restarted is None, f"{label}: restart {None if restarted is None else restarted - start} cycles after it")
    case.expect(np.all(trace.state[phase_at:] == STATE_LOCKED), "sequencer left the locked state")
    case.expect(not trace.cal_fail.any(), "cal_fail asserted")
    held = trace.time_error_ps[-2048:]
    case.expect(abs(np.mean(held)) < HELD_ERROR_PS and np.std(held) < HELD_ERROR_PS,
                f"time error over the last 2048 cycles is {np.mean(held):.2f} +- {np.std(held):.2f} ps")
    case.notes.append(f"kp_narrow {trace.kp}, jitter {params.jitter_ps:.3f} ps, longest run of equal decisions "
                      f"after the steps {longest_run(trace.early[phase_at:])}")
    return case


def case_narrow_frequency_step():
    case = Case("frequency_step_in_narrow_gear")
    trace = simulate(corner_params("typical"), EVENT_CYCLE + AFTER_CYCLES,
                      events=[(EVENT_CYCLE, "frequency_step", 6.25e6)])
    case.expect(trace.gear[EVENT_CYCLE - 1] == cycle.GEAR_NARROW, "not in the narrow gear at the step")
    relock(case, trace, EVENT_CYCLE, SLIP_CYCLES, "6.25 MHz step")
    return case


def case_restart_limit():
    case = Case("restart_limit")
    steps = [EVENT_CYCLE * (index + 1) for index in range(3)]
    trace = simulate(corner_params("typical"), steps[-1] + UNLOCK_CYCLES + 2000,
                     events=[(at, "phase_step", 5000.0) for at in steps])
    for index, at in enumerate(steps):
        case.expect(trace.lock[at - 1], f"not locked before phase step {index + 1}")
    fail_at = first(trace.cal_fail)
    if case.expect(fail_at is not None and fail_at > steps[-1], "cal_fail not asserted after the third loss of lock"):
        case.expect(not trace.lock[fail_at:].any(), "lock asserted after cal_fail")
    case.expect(trace.restarts[-1] == 2, f"restarts reads {trace.restarts[-1]}, not 2")
    return case


def ratio_run(events, cycles=1500, **overrides):
    return simulate(corner_params("typical", **overrides), cycles, events=events)


def case_ratio_sweep():
    case = Case("ratio_write_sweep")
    wrong = []
    for index in range(RATIO_PHASES):
        trace = ratio_run([(600, "write", (REG_ADC_RATIO, 8)), (603, "read", REG_ADC_RATIO),
                           (1000, "write", (REG_ADC_RATIO, 32))], adc_phase=index / RATIO_PHASES)
        held = {address: data for _, address, data in trace.reads}.get(REG_ADC_RATIO)
        if (trace.adc_loads[-1] != 2 or trace.adc_bad_changes or trace.adc_ratio[900] != 8
                or trace.adc_ratio[-1] != 32 or held != 8 or set(trace.adc_ratio[600:]) - {8, 32}):
            wrong.append(f"{index}/{RATIO_PHASES}")
    case.expect(not wrong, f"ratio 32 to 8 and back went wrong at divider phases {', '.join(wrong)}")
    return case


def case_ratio_refused():
    case = Case("ratio_write_out_of_range")
    illegal = [7, 33, 0, 72, 0xFFFFFFFF]
    events = []
    for index, word in enumerate(illegal):
        events += [(600 + 10 * index, "write", (REG_ADC_RATIO, word)), (602 + 10 * index, "read", REG_STATUS)]
    events += [(700, "write", (REG_ADC_RATIO, 16)), (702, "read", REG_STATUS), (900, "read", REG_ADC_RATIO)]
    trace = ratio_run(events, cycles=1000)
    status = {at: data for at, address, data in trace.reads if address == REG_STATUS}
    for index, word in enumerate(illegal):
        case.expect(status.get(602 + 10 * index, 0) & STATUS_REFUSED, f"write of {word} not refused")
    case.expect(not status.get(702, STATUS_REFUSED) & STATUS_REFUSED, "refusal not cleared by a legal write")
    case.expect(set(trace.adc_ratio[:700]) == {32}, "adc_ratio moved on a refused write")
    case.expect(trace.adc_ratio[-1] == 16 and trace.adc_loads[-1] == 1, "legal write after refusals not loaded once")
    return case


def check_bypass(case, trace, start, label):
    """Bypass closed from a reset at cycle start through the wait, opened as the search starts and
    before its first count, then left open; the cycle of the release or None."""
    release = first(trace.tail_bypass == 0, start)
    if not case.expect(release is not None, f"{label}: tail_bypass never released"):
        return None
    case.expect(trace.tail_bypass[start:release].all(), f"{label}: tail_bypass open before cycle {release}")
    search = first(trace.state != STATE_STARTUP, start + RESET_HOLD_CYCLES)
    case.expect(search == release, f"{label}: tail_bypass released at cycle {release}, the wait ended at {search}")
    case.expect(release - start >= STARTUP_CYCLES, f"{label}: tail_bypass released {release - start} cycles after reset")
    running = trace.frequency_hz[start + cycle.RESET_CYCLES + 4:release] > 0
    case.expect(running.all(), f"{label}: DCO not running while the bypass is closed")
    count = first(trace.window_opened, start)
    case.expect(count is not None and count > release,
                f"{label}: first count opened at cycle {count}, tail_bypass released at {release}")
    reclosed = first(trace.tail_bypass, release)
    case.expect(reclosed is None, f"{label}: tail_bypass closed again at cycle {reclosed} with the DCO running")
    return release


def bypass_params(corner="typical", sign=1):
    return corner_params(corner, release_step_hz=sign * RELEASE_STEP_HZ, tail_tau_s=TAIL_TAU_S)


def case_bypass_startup():
    case = Case("tail_bypass_startup")
    trace = simulate(bypass_params(), LOCK_CYCLES)
    release = check_bypass(case, trace, 0, "from reset")
    if check_lock(case, trace) is not None and release is not None:
        count = first(trace.window_opened, release)
        case.notes.append(f"released at cycle {release}, first count {count - release} cycles later, "
                          f"lock after {trace.lock_time_us:.1f} us")
    return case


def case_bypass_after_reset():
    # a reset in lock turns the DCO off, so the tail starts again from the bypass
    case = Case("tail_bypass_after_reset")
    trace = simulate(bypass_params(), EVENT_CYCLE + LOCK_CYCLES, events=[(EVENT_CYCLE, "reset", RESET_HOLD_CYCLES)])
    case.expect(trace.lock[EVENT_CYCLE - 1], "not locked before the reset")
    off = trace.frequency_hz[EVENT_CYCLE:EVENT_CYCLE + RESET_HOLD_CYCLES]
    case.expect(not off.any(), "DCO still running while reset is held")
    release = check_bypass(case, trace, EVENT_CYCLE, "after the reset")
    again = lock_cycle_after(trace, EVENT_CYCLE + RESET_HOLD_CYCLES)
    if case.expect(again is not None, "no lock after the reset"):
        case.expect(trace.lock_time_us <= LOCK_LIMIT_US, f"lock {trace.lock_time_us:.1f} us after the reset")
        case.expect(trace.lock[again:].all(), "lock dropped after the relock")
        if release is not None:
            case.notes.append(f"released {release - EVENT_CYCLE} cycles after the reset, "
                              f"lock {trace.lock_time_us:.1f} us after it")
    return case


def case_release_step(corner):
    # either sign of the step could be the slower to lock, so both are run
    case = Case(f"release_step_{corner}")
    times = []
    for sign in (1, -1):
        trace = simulate(bypass_params(corner, sign), LOCK_CYCLES)
        label = f"{sign * RELEASE_STEP_HZ / 1e3:+g} kHz"
        if check_lock(case, trace, label) is not None:
            times.append(f"{trace.lock_time_us:.1f} us at {label}")
    if times:
        case.notes.append(f"lock after {', '.join(times)}, tau {TAIL_TAU_S * 1e6:g} us")
    return case


def case_reset_after_writes():
    case = Case("reset_after_two_writes")
    trace = ratio_run([(600, "write", (REG_ADC_RATIO, 8)), (602, "write", (REG_ADC_RATIO, 16)),
                       (606, "reset", 3), (700, "read", REG_ADC_RATIO), (800, "write", (REG_ADC_RATIO, 12))])
    held = {address: data for _, address, data in trace.reads}.get(REG_ADC_RATIO)
    case.expect(trace.adc_ratio[650] == 32 and held == 32, f"after reset adc_ratio {trace.adc_ratio[650]}, held word {held}")
    case.expect(trace.adc_ratio[-1] == 12, f"write after reset gave adc_ratio {trace.adc_ratio[-1]}")
    case.expect(trace.adc_bad_changes == 0, "adc_ratio changed without a load")
    return case


def case_registers():
    case = Case("register_access")
    addresses = sorted(REGISTERS)
    events = [(10 + address, "read", address) for address in addresses]
    at = 100
    for pattern in (0xFFFFFFFF, 0x5A5A5A5A):
        for address in addresses:
            if REGISTERS[address][1] and address not in (REG_CONTROL, 5):
                events += [(at, "write", (address, pattern)), (at + 1, "read", address)]
                at += 2
    events += [(at + 10, "read", REG_CODES), (at + 11, "read", REG_STATUS)]
    trace = simulate(corner_params("typical"), at + 20, events=events)
    reads = {cycle_at: (address, data) for cycle_at, address, data in trace.reads}
    for address in addresses:
        data = reads.get(10 + address, (address, None))[1]
        case.expect(data == REGISTERS[address][0], f"register {address} resets to {data}, not {REGISTERS[address][0]}")
    for cycle_at, (address, data) in reads.items():
        if cycle_at > 100 and address not in (REG_CODES, REG_STATUS):
            written = next(value for when, name, value in events if name == "write" and when == cycle_at - 1)[1]
            expected = written & REGISTERS[address][1]
            case.expect(data == expected, f"register {address} reads {data:#x} after writing {written:#x}, not {expected:#x}")
    codes = reads.get(at + 10, (0, None))[1]
    expected = trace.fine[at + 9] << 16 | trace.coarse[at + 9]
    case.expect(codes == expected, f"codes register reads {codes}, trace holds {expected}")
    status = reads.get(at + 11, (0, None))[1]
    case.expect(status is not None and status >> 12 & 0xF == trace.state[at + 10], "status state field differs from the sequencer")
    return case


def case_manual():
    case = Case("manual_mode")
    trace = simulate(corner_params("typical"), 1200,
                      events=[(10, "write", (REG_MANUAL_BAND, 40)), (12, "write", (REG_MANUAL_INTEG, 300 << 14)),
                              (14, "write", (REG_CONTROL, 1))])
    entered = first(trace.state == STATE_MANUAL)
    if case.expect(entered is not None, "manual state never entered"):
        case.expect(trace.coarse[entered + 1] == 40, f"manual band gives coarse {trace.coarse[entered + 1]}")
        case.expect(abs(trace.fine[entered + 1] - 300) <= 3, f"manual integrator gives fine {trace.fine[entered + 1]}")
    return case


def run_cases():
    """Run every case, print each miss, and return the number of misses."""
    steps = {}
    planned = [lambda corner=corner: case_lock(corner) for corner in CORNERS]
    planned += [lambda lsb=lsb: case_fine_lsb(lsb, steps) for lsb in (20e3, 50e3)]
    planned += [lambda: case_step_spread(steps)]
    typical = corner_params("typical")
    low, high = typical.band_low_hz, typical.band_high_hz
    planned += [lambda: case_no_band("reference_below_every_band", low[0] - 20e6),
                lambda: case_no_band("reference_above_every_band", high[-1] + 20e6),
                lambda: case_no_band("target_past_band_0", low[0] - 1e6),
                lambda: case_no_band("target_past_band_63", high[-1] + 1e6),
                case_band_edge, case_neighbour_after_check, case_neighbour_also_out]
    planned += [case_model_jitter, case_stable_narrow_gear, case_trim_sum_not_positive,
                lambda: case_trim_sum_not_positive(stuck=0)]
    planned += [lambda corner=corner, model=model: case_small_steps(corner, model)
                for corner in CORNERS for model in (False, True)]
    planned += [case_bypass_startup, case_bypass_after_reset]
    planned += [lambda corner=corner: case_release_step(corner) for corner in CORNERS]
    planned += [case_reference, case_relock, case_narrow_frequency_step, case_restart_limit,
                case_ratio_sweep, case_ratio_refused, case_reset_after_writes, case_registers, case_manual]
    misses = 0
    for make in planned:
        case = make()
        misses += len(case.misses)
        print(f"case {case.name}: {'pass' if not case.misses else f'{len(case.misses)} missed'}")
        for note in case.notes:
            print(f"    {note}")
        for miss in case.misses:
            print(f"    miss: {miss}")
    return misses


def main():
    try:
        misses = run_cases()
    except (cycle.CycleError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: cycle cases: {error}", file=sys.stderr)
        return 1
    try:
        unknown = run()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: reset test: {error}", file=sys.stderr)
        return 1
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"failures = {misses}")
    print(f"reset_unknowns = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
