"""Closed-loop bench: a settling run on the phase model, then ten reference cycles on transistors."""

import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import codes, cosim, cycle, dco, lock_fold, measure, spice

TARGET_HZ = 3.2e9
REF_HZ = 1e8
RATIO = 32
REF_PERIOD = 1 / REF_HZ

# band search on folded runs, with close calls run again whole
SEARCH_MARGIN = 2e-4

# settling run
START_FINE_OFFSET = 64
START_PHASE_ERROR = -2e-9
SETTLE_CYCLES = 850
WIDE_CYCLES = 400
SHIFT_CYCLES = 40
SHIFT_STEPS = 5
SETTLE_TAIL = 200
SETTLE_BOUND_PS = 10.0
# A held phase does not walk, and one that walks 2 ps over the tail leaves the bound above within
# a thousand cycles.
SETTLE_TREND_PS = 2.0
# The phase model's frequency is a function of the codes alone, so the settling run has no dco
# drift for the integrator to follow.
PHASE_MODEL_DRIFT_HZ = 0.0
# a tail that holds fewer hunt periods than this is a walk, not a hunt about the lock point
HUNT_PERIODS_MIN = 4
# a decision is seen at the next reference edge and reaches the banks in the cycle after
DECISION_LATENCY = 2
# wide-gear gains as timing steps: 7 ps a cycle from the proportional path, 0.015 ps a cycle
# squared from the integrator, and at least 80 codes so that it outruns the 64-code start
WIDE_STEP_PS = 7.0
WIDE_RAMP_PS = 0.015
KP_WIDE_MIN = 80
NARROW_STEP_HZ = 16e3
KI_OVER_KP = 1 / 128
SETTLE_MAX_STEP = 50e-12
# A phase-model deck can stop on "Timestep too small" with no cause that ngspice records, as the
# settling run at fast did at 8.2 us once the fit moved by 2e-9. Such a run is repeated once with
# this ceiling, and the repeat is reported.
RETRY_MAX_STEP = 40e-12
# The sign-off voids a bench run that printed a simulator error, repeat or not. At fast the
# settling run's step collapsed at 4.5 us under the 50 ps ceiling in the CI run of bb665a9, and
# its repeat at 40 ps ran clean, so the settling run at fast starts there.
SETTLE_FIRST_STEP = {"fast": 40e-12}
# sg13g2_buf_1 at a fan-out of one to four, typical (gate_delay)
DRIVER_DELAY = 60e-12

# reference start
REF_AMPLITUDE = 0.4
START_PHASES = (0.0, -0.05)
PROBE_START_S = 1e-9
PROBE_CYCLES = 7

# detector zero with the transistor divider
ZERO_ALIGN_S = 14e-9
# The search starts from a fixed guess, so that it needs no settling run and runs beside it. The
# zeros lay at 55.5, 80.7 and 40.6 ps at typical, slow and fast (CI run of bb665a9), and eight
# halving steps from 32 ps reach 63.75 ps either side of the guess and end at the 0.25 ps step
# that the seven from 16 ps ended at.
ZERO_GUESS_S = 60e-12
ZERO_STEPS = 8
ZERO_FIRST_STEP = 32e-12
# the retimed decision is read this long after the reference edge, past the falling edge
DECISION_READ_S = 7e-9

# The divider's first rising edge after the operating point can come later than the planned
# stop, so the control section extends that stop by EDGE_SEARCH_S at most EDGE_SEARCH_TRIES times.
EDGE_SEARCH_S = 2e-9
EDGE_SEARCH_TRIES = 6
EDGE_AFTER_FALL_S = 2.5e-9

# transistor run
STEP_S = 6.25e-12
# Trapezoidal integration lowers the tank frequency by about (omega h)^2 / 12, 2.5 MHz at the
# 4.5 ps mean step that the error control chose, so a step mix that changed from cycle to cycle
# moved the DCO by 10 to 16 kHz. A ceiling below the error control's own steps holds them near
# constant.
MAX_STEP_S = 3e-12
# the start codes are read over 26 cycles from 2 ns, and first moved at ALIGN_S
ALIGN_S = 11e-9
MEASURE_FROM_S = 2e-9
MEASURE_CYCLES = 26
START_MARGIN_S = 0.3e-9
# the logic's outputs are held at the reset state until the woken model drives it
HOLD_S = 0.5e-9
# the new start code reaches the banks after d_cosim's delay and a kit buffer
SWITCH_DELAY_S = 0.3e-9
RELEASE_AFTER_S = 2e-9
# The fine bank's segments and binary bits do not add up exactly, so a move of tens of codes
# misses by a few LSB; the frequency is read again after the move and corrected once more.
RECHECK_SETTLE_S = 1e-9
RECHECK_CYCLES = 26
# The reference is placed from the last divided edge after the first move, on the frequency that
# the second move aims at. The trial edges below take up what that misses, so the corrected codes
# need no read of their own.
EDGE_WAIT_TRIES = 6
# The phase walks after the reference's held start, since ref_clk's delay after its source drifts
# by a few hundredths of a ps a cycle and the held codes leave a small frequency error. The late
# decisions' proportional step (0.05 ps a cycle) does not outrun a late walk, nor the early one an
# early walk, so a first edge on the side the walk leads away from never crosses. ref_clk came
# about 0.07 ps earlier every cycle at typical, but 0.03 ps later at fast with the tail settled.
# Two trial edges a period apart therefore read the walk with the codes held, and the first
# aligned edge is placed ALIGN_MARGIN_S outside the zero's bracket on the side the walk carries
# towards the zero: early of it when the phase walks late, late of it when it walks early.
ALIGN_MARGIN_S = 0.25e-12
# Once the detector is clocked the divided edge moves from where the idle deck put it, by 2 ps
# more at slow than the detector-zero deck shows. The start is therefore moved by the second
# trial edge's measured miss before the aligned edge.
TRIAL_READ_S = 1e-9
TRIAL_EDGES = 2
IN_LOCK_CYCLES = 10
# The run stops half a ns after the release's tenth period. The aligned edge comes 2 ns before
# the release, so the last counted edge and the logic edge that reads its decision are inside.
IN_LOCK_TAIL = 0.05

# step response against the cycle mode
AGREE_LEAD_CYCLES = 48
AGREE_AFTER_CYCLES = 520
AGREE_STEP_PS = 20.0
AGREE_JITTER_PS = 0.5
AGREE_SEED = 7
AGREE_START_S = 1e-9
AGREE_WINDOW = 16
# settled within a tenth of the step; half that band is given as well, since the overshoot
# of about 1 ps sits at its edge and moves its settling time by a hundred cycles
AGREE_BAND_PS = 2.0
AGREE_NARROW_BAND_PS = 1.0
AGREE_TAIL = 64
# ref_clk's own slow drift is read as a centred mean of this many edges
AGREE_DRIFT_WINDOW = 17
# the first loop update comes at this reference edge, the first after the reset's release
AGREE_FIRST_UPDATE = 3
# the reference phase moves to its next value over this time at each negative peak of the sine
AGREE_RAMP_S = 0.5e-9

# The in-lock deck's shunts load every node, and the dco's slow nodes, fed through hundreds of
# kohm, settle lower there than in the dco bench's decks, whose settled state starts them. The gate
# and the coarse nodes are started at that state moved by the shift that the shunts give their
# operating point.
LOCK_OPTIONS = "method=trap klu rshunt=1e9"
# a shunt shift past this is no leakage through a filter but a different operating point
SHUNT_SHIFT_LIMIT_V = 5e-3
# The dco bench's settled ctap left its deck under these options drifting by -27.7 Hz a ns from 55
# to 200 ns (slow, band 44, codes held, run by hand), and 1 mV more took that to -1.0. ctap is
# therefore placed where two such runs, 1 mV apart, put the drift to zero.
CTAP_TRIAL_NS = 200.0
CTAP_FIT_FROM_NS = 55.0
CTAP_WINDOW_NS = 10.0
CTAP_STEP_V = 1e-3
CTAP_MOVE_LIMIT_V = 5e-3

# adc divider ratio in the in-lock run, and the adc's clock input: a kit buf_8 and its wire
ADC_RATIO = 8
ADC_WIRE_F = 100e-15
# The power in lock is given only when the adc clock ran at ratio 8 through the in-lock cycles: a
# period for each of its rising edges inside them, less one, and a locked dco within a few ppm.
ADC_HZ = TARGET_HZ / ADC_RATIO
ADC_PERIODS_MIN = round(IN_LOCK_CYCLES * REF_PERIOD * ADC_HZ) - 1
ADC_HZ_TOLERANCE = 1e-4

ROOT = spice.ROOT
COSIM_LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"


class LoopError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# block runs

def search_band(work, corner, reference, fold=dco.BENCH_FOLD):
    """Band that the logic's search would pick: binary over the six bits, then the neighbour.

    The search's runs fold the banks. A folded run can sit up to 4e-5 of the frequency from the
    whole one (tobalo.fold_check at fast), which moves the binary steps but not the nearest band
    that the neighbour's comparison settles on, unless the two lie within SEARCH_MARGIN of an
    equal distance from the target. Both are then run again whole and the whole figures decide.
    """
    seen, whole = {}, set()

    def at_mid(band, folded=fold):
        folder = work / (f"band{band}" if folded else f"band{band}_whole")
        return dco.frequency([dco.setting(band, 512)], folder, corner, reference=reference, fold=folded)[0]

    def near(first, second):
        return abs(first - second) < SEARCH_MARGIN * TARGET_HZ

    def run_whole(band):
        if band not in whole:
            seen[band] = at_mid(band, folded=False)
            whole.add(band)

    def measured(band):
        if band not in seen:
            seen[band] = at_mid(band)
            if not fold:
                whole.add(band)
        return seen[band]

    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        if measured(trial) <= TARGET_HZ:
            band = trial
    neighbour = band + 1 if measured(band) < TARGET_HZ else band - 1
    if 0 <= neighbour < 64:
        measured(neighbour)
        if near(abs(seen[neighbour] - TARGET_HZ), abs(seen[band] - TARGET_HZ)):
            run_whole(band)
            run_whole(neighbour)
        if abs(seen[neighbour] - TARGET_HZ) < abs(seen[band] - TARGET_HZ):
            band = neighbour
    return band, seen, sorted(whole)


def fit_dco(work, corner, jobs):
    """Phase-model coefficients of the chosen band from transistor runs of the whole DCO.

    Every run starts from a settled DCO. The slow nodes are settled by three probes at the
    middle band, and every other setting by one probe with what those taught. The fine curve
    comes from transient runs at fine codes 0, 512 and 1023. The small units are too fine for a
    transient's frequency, so their weights come from the dco bench's bank deck, which gives
    each as a share of the fine LSB.

    The band search folds the banks, but the three fit runs do not. The fold moves the fit by
    2e-9 to 8e-9, and the settling run's verdict follows the fit at that level: the early share of
    its tail fell from 0.415 to 0.275 at slow (0.40 to 0.60 is settled), and at fast its time step
    collapsed at 8.2 us. The settle reference is kept for the in-lock run's start.
    """
    _, reference = dco.settle(dco.setting(32, 512), work / "settle", corner)
    band, searched, whole = search_band(work, corner, reference)
    settings = [dco.setting(band, fine) for fine in (0, 512, 1023)]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        runs = list(pool.map(lambda item: dco.simulate(item, work / f"fit{item['fine']}", corner, reference=reference),
                             settings))
    f = [run["frequency_hz"] for run in runs]
    c2, c1, c0 = np.polyfit([0, 512, 1023], f, 2)
    lsb = c1 + 2 * c2 * 512
    bank_log = spice.run(dco.small_unit_deck(corner, round(runs[1]["common_mode_v"], 3)), work / "banks", "banks")
    ratios = dco.small_unit_ratios(bank_log)
    fit = dict(band=band, searched={str(k): v for k, v in searched.items()}, searched_whole=whole,
               c0=float(c0), c1=float(c1), c2=float(c2), lsb_hz=float(lsb),
               kfrac=float(ratios["frac"] * lsb), kprop=float(ratios["prop"] * lsb),
               f_fine0=float(f[0]), f_fine1023=float(f[2]),
               amplitude_v=runs[1]["amplitude_v"], common_mode_v=runs[1]["common_mode_v"],
               settle_reference=reference)
    roots = np.roots([c2, c1, c0 - TARGET_HZ])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 1023.5]
    if not real:
        raise LoopError(f"band {band} does not reach {TARGET_HZ / 1e9} GHz "
                        f"({f[0] / 1e9:.4f} to {f[2] / 1e9:.4f} GHz)")
    fit["lock_code"] = float(real[0])
    return fit


def reference_source(phase_deg=0.0):
    # 100 MHz sine, 0.8 Vpp at the pin, from a 50 ohm source into the pad
    return (f"vref ref_src 0 sin(0 {REF_AMPLITUDE} {REF_HZ:g} 0 0 {phase_deg:.6f})\n"
            "rref ref_src ref_in 50\n"
            "cpad ref_in 0 300f\n")


def held_reference(phase, start_node="ref_start"):
    """Reference held at its first value until the time on start_node, then a sine from phase.

    The buffer's coupling capacitor and its 200 kohm feedback resistor settle over about a
    microsecond, so a sine started at an arbitrary phase moves every ref_clk edge by about a
    picosecond a cycle for hundreds of cycles. Started at the phase that suits the buffer's own
    operating point it runs without that drift, and the start time sets the alignment instead.
    """
    return [f"bref ref_src 0 v = {REF_AMPLITUDE}*sin(2*pi*{REF_HZ:g}*max(time - v({start_node}), 0) + {phase:.9f})",
            "rref ref_src ref_in 50",
            "cpad ref_in 0 300f"]


def reference_probe(phase, folder, corner):
    """Delays of the ref_clk rising edges after the start of a held reference."""
    vdd = spice.corner(corner)["vdd"]
    stop = PROBE_START_S + PROBE_CYCLES * REF_PERIOD
    deck = "\n".join([
        f"reference start at {corner}", spice.prelude(corner),
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vstart ref_start 0 dc {PROBE_START_S:g}",
        *held_reference(phase),
        "xref ref_in ref_clk vdd 0 ref_buffer",
        "xbbpd ref_clk vss vdd early vdd 0 bbpd",
        "xb_ref_clk ref_clk_logic ref_clk vdd 0 sg13g2_buf_1",
        ".option method=trap",
        f".tran 5p {stop:g}",
        ".control\nset num_threads=1\nset numdgt=15\nrun\nwrdata ref.txt v(ref_clk)\n.endc\n.end\n"])
    spice.run(deck, folder, "ref_buffer")
    t, (v,) = measure.read_wrdata(Path(folder) / "ref.txt", 1)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > PROBE_START_S + 0.5 * REF_PERIOD]
    if len(edges) < 4:
        raise LoopError(f"the reference buffer gave {len(edges)} rising edges in {PROBE_CYCLES} cycles")
    return edges - PROBE_START_S - REF_PERIOD * np.round((edges - PROBE_START_S) / REF_PERIOD)


def edge_drift(delays):
    """Drift of successive edge delays in seconds a reference cycle, by a straight-line fit."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 3 or not np.all(np.isfinite(delays)):
        raise LoopError("an edge drift needs at least three finite delays")
    return float(np.polyfit(np.arange(len(delays)), delays, 1)[0])


def secant_root(x0, y0, x1, y1):
    """Zero of the straight line through two points."""
    if y1 == y0:
        raise LoopError(f"the probes at {x0} and {x1} gave the same drift, so no root can be found")
    return x1 - y1 * (x1 - x0) / (y1 - y0)


def reference_start(work, corner, jobs=2):
    """Start phase at which ref_clk does not drift, and ref_clk's delay after the start."""
    work = Path(work)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        first = list(pool.map(lambda item: reference_probe(item[1], work / f"probe{item[0]}", corner),
                              enumerate(START_PHASES)))
    drifts = [edge_drift(delays) for delays in first]
    phase = secant_root(START_PHASES[0], drifts[0], START_PHASES[1], drifts[1])
    delays = reference_probe(phase, work / "probe_start", corner)
    drift = edge_drift(delays)
    return dict(phase=phase, delay_s=float(np.mean(delays[-3:])), drift_s_per_cycle=drift,
                probe_drifts_s_per_cycle=drifts)


def bias_loads():
    """Stand-ins for the blocks that the bias outputs feed outside a deck's own cells."""
    return ["xdiode_dco ibias_dco ibias_dco vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 "
            "as=6.36p ad=4.56p ps=38.12u pd=25.52u",
            "xdiode_cml1 ibias_cml1 ibias_cml1 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 "
            "as=1.36p ad=1.36p ps=8.68u pd=8.68u"]


def zero_deck(corner, fit, reference, guess):
    """The feedback divider on transistors, clocked by a 3.2 GHz tank swing, into the detector.

    The reference starts once the divider's edges are known, with one of its edges at the
    guessed zero, and each later edge is moved by a halving step towards the detector's flip.
    """
    vdd = spice.corner(corner)["vdd"]
    half = vdd / 2
    stop = ZERO_ALIGN_S + EDGE_SEARCH_S * EDGE_SEARCH_TRIES + (ZERO_STEPS + 3) * REF_PERIOD
    amplitude, common = fit["amplitude_v"], fit["common_mode_v"]
    lines = [f"detector zero at {corner}", spice.prelude(corner), spice.parent("divider"),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "ven en 0 dc {vdd}".replace("{vdd}", str(vdd)),
             f".param vdd={vdd}",
             "* tank swing at its locked frequency, amplitude and common mode",
             f"vtank_p tank_src_p 0 sin({common:.6f} {amplitude:.6f} {TARGET_HZ:g} 0 0 0)",
             f"vtank_n tank_src_n 0 sin({common:.6f} {amplitude:.6f} {TARGET_HZ:g} 0 0 180)",
             "rtank_p tank_src_p tank_p 50", "rtank_n tank_src_n tank_n 50",
             "xbias vdd vss en ibias_dco ibias_buf0 ibias_buf1 ibias_cml0 ibias_cml1 bias",
             *bias_loads(),
             "xbuf_fb tank_p tank_n fbclk_p fbclk_n ibias_buf0 vdd vss dco_buffer",
             "xbuf_adc tank_p tank_n adcclk_p adcclk_n ibias_buf1 vdd vss dco_buffer",
             "cadc_p adcclk_p vss 10f", "cadc_n adcclk_n vss 10f",
             "xdiv_fb fbclk_p fbclk_n vdd vss vss vss vss vss vdd fb_p fb_n ibias_cml0 vdd vss divider",
             "vstart ref_start 0 dc 1",
             *held_reference(reference["phase"]),
             "xref ref_in ref_clk vdd vss ref_buffer",
             "xbbpd ref_clk fb_p fb_n early vdd vss bbpd",
             "xb_ref_clk ref_clk_logic ref_clk vdd vss sg13g2_buf_1",
             "xb_early early_logic early vdd vss sg13g2_buf_1",
             "bfb fb_d 0 v = v(fb_p) - v(fb_n)",
             "* the same shunts as the transistor deck, for the operating point of the divider's latches",
             ".option method=trap klu rshunt=1e9",
             f".tran 5p {stop:g}"]
    lead = START_MARGIN_S + reference["delay_s"] + REF_PERIOD + guess
    search = "\n".join(last_edge_search(ZERO_ALIGN_S))
    control = f"""
.control
set num_threads=1
set numdgt=15
{search}
let edges = ceil((t_align + {lead:.9g} - fb_last) / {REF_PERIOD:g})
let t_ref = fb_last + edges * {REF_PERIOD:g} - {guess:.9g}
let t_start = t_ref - {reference['delay_s'] + REF_PERIOD:.9g}
alter vstart dc = $&t_start
let step = {ZERO_FIRST_STEP:g}
let k = 0
while k < {ZERO_STEPS}
  let t_check = t_ref + k * {REF_PERIOD:g} + {DECISION_READ_S:g}
  delete all
  stop when time > $&t_check
  resume
  meas tran decision find v(early_logic) at=$&t_check
  if decision gt {half}
    let t_start = t_start - step
  else
    let t_start = t_start + step
  end
  alter vstart dc = $&t_start
  let step = step / 2
  let k = k + 1
end
let t_end = t_ref + {ZERO_STEPS + 1} * {REF_PERIOD:g}
delete all
stop when time > $&t_end
resume
echo "reference aligned at $&t_ref s"
wrdata zero.txt v(fb_d) v(ref_clk) v(early_logic)
.endc
.end
"""
    return "\n".join(lines) + control


def last_edge_search(first_stop):
    """Control lines that run to first_stop, and on until a rising divided edge has been seen.

    They leave t_align at the time the run stopped and fb_last at the last rising edge of
    v(fb_d), or at -1 if none came within the search.
    """
    # The toggle flop can start at its balanced operating point, and v(fb_d) then crosses zero
    # as it settles. Only a rise that comes a quarter of a divided period or more after a fall
    # is taken as an edge of the divided clock.
    return [f"stop when time > {first_stop:g}", "run",
            f"let t_align = {first_stop:g}",
            "let fb_last = -1",
            "let fb_fall = -1",
            "meas tran fb_last when v(fb_d)=0 rise=LAST",
            "meas tran fb_fall when v(fb_d)=0 fall=LAST",
            f"if fb_fall lt 0 or fb_last lt fb_fall + {EDGE_AFTER_FALL_S:g}",
            "  let fb_last = -1",
            "end",
            "let tries = 0",
            "while fb_last lt 0",
            f"  if tries ge {EDGE_SEARCH_TRIES}",
            "    break",
            "  end",
            f"  let t_align = t_align + {EDGE_SEARCH_S:g}",
            "  let tries = tries + 1",
            "  delete all",
            "  stop when time > $&t_align",
            "  resume",
            "  meas tran fb_last when v(fb_d)=0 rise=LAST",
            "  meas tran fb_fall when v(fb_d)=0 fall=LAST",
            f"  if fb_fall lt 0 or fb_last lt fb_fall + {EDGE_AFTER_FALL_S:g}",
            "    let fb_last = -1",
            "  end",
            "end",
            'echo "divided edge search stopped at $&t_align s, last rising edge $&fb_last s"']


def searched_edge(log):
    """Stop time and last rising divided edge that last_edge_search echoed."""
    found = re.findall(r"^divided edge search stopped at (\S+) s, last rising edge (\S+) s", log, re.M)
    if len(found) != 1:
        raise LoopError(f"the divided edge search echoed {len(found)} times")
    t_align, fb_last = (float(value) for value in found[0])
    if fb_last < 0:
        raise LoopError(f"no rising divided edge by {t_align * 1e9:.1f} ns")
    return t_align, fb_last


def flip_bracket(offsets, decisions):
    """Detector zero from offsets of the divided edge after ref_clk and their decisions.

    An early decision means that the divided edge came before the detector's zero, so the zero
    lies above every early offset and below every late one. Returns the middle of that bracket
    and its width.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.shape != decisions.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise LoopError("a detector zero needs equal lists of at least two offsets and decisions")
    early = offsets[decisions == 1]
    late = offsets[decisions == 0]
    if len(early) == 0 or len(late) == 0:
        raise LoopError(f"every decision was {'early' if len(late) == 0 else 'late'}, so the zero was not crossed")
    low, high = float(np.max(early)), float(np.min(late))
    if low >= high:
        raise LoopError(f"early at {low * 1e12:.3f} ps but late at {high * 1e12:.3f} ps: the detector is not monotonic")
    return 0.5 * (low + high), high - low


def reference_and_zero(work, corner, fit, jobs=1):
    """The reference's start, then the detector's zero found from it."""
    reference = reference_start(work / "reference", corner, jobs)
    return reference, detector_zero(work / "zero", corner, fit, reference, ZERO_GUESS_S)


def detector_zero(work, corner, fit, reference, guess):
    """Offset of the divided edge after ref_clk at which the detector flips, on transistors."""
    vdd = spice.corner(corner)["vdd"]
    log = spice.run(zero_deck(corner, fit, reference, guess), work, "zero", may_fail=("fb_last", "fb_fall"))
    _, idle = searched_edge(log)
    if "reference aligned at" not in log:
        raise LoopError("the detector-zero deck found no divided edge to align to")
    t, (fb, ref_clk, early) = measure.read_wrdata(Path(work) / "zero.txt", 3)
    fb_edges = measure.crossings(t, fb, 0.0, "rise")
    ref_edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > ZERO_ALIGN_S) & (ref_edges < t[-1] - DECISION_READ_S)]
    offsets, decisions = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        offsets.append(nearest - edge)
        decisions.append(int(np.interp(edge + DECISION_READ_S, t, early) > vdd / 2))
    zero, width = flip_bracket(offsets, decisions)

    # The detector's input load changes once it is clocked, which moves the divided edge from
    # where the idle run put it. The shift is taken over the last edges, nearest the zero.
    active = fb_edges[fb_edges > ref_edges[0] - 0.5 * REF_PERIOD][-4:]
    shifts = active - idle - REF_PERIOD * np.round((active - idle) / REF_PERIOD)
    return dict(zero_s=zero, bracket_s=width, clocked_shift_s=float(np.mean(shifts)),
                offsets_ps=[x * 1e12 for x in offsets], decisions=decisions)


# settling run on the phase model

def gains(fit):
    unit = fit["kprop"] if fit["kprop"] > 0 else fit["lsb_hz"] / 32
    kp_narrow = int(min(48, max(1, round(NARROW_STEP_HZ / unit))))
    ki_narrow = max(1, round(kp_narrow / 32 * KI_OVER_KP * (1 << cosim.FRACTION_BITS)))
    code_ps = fit["lsb_hz"] / (TARGET_HZ * REF_HZ) * 1e12
    kp_wide = int(min(127, max(KP_WIDE_MIN, round(WIDE_STEP_PS / code_ps))))
    ki_wide = int(min(65535, round(WIDE_RAMP_PS / code_ps * (1 << cosim.FRACTION_BITS))))
    return dict(kp_wide=kp_wide, ki_wide=ki_wide, kp_narrow=kp_narrow, ki_narrow=ki_narrow,
                wide_cycles=WIDE_CYCLES, shift_cycles=SHIFT_CYCLES, shift_steps=SHIFT_STEPS)


def narrow_steps(config, fit):
    """Proportional step and integral step a cycle of the narrow gear, in Hz."""
    # the frac bank takes the integrator's bits 13 to 10, so one frac unit is 1024 counts
    return config["kp_narrow"] * fit["kprop"], config["ki_narrow"] / 1024 * fit["kfrac"]


def early_share_reach(step_hz, ramp_hz, cycles, drift_hz=0.0):
    """Largest distance of the early share from one half over the last cycles of a locked run,
    before the detector's hunt is added.

    With the phase held, the decisions' mean proportional step cancels the integrator's offset
    from the needed frequency, so the share lies that offset over twice the step from one half.
    The integrator moves by ramp_hz a cycle towards the needed frequency on that mean, so the
    offset decays with step_hz / ramp_hz cycles (127 at every corner, since the frac unit is
    about twice the prop unit and ki is four times kp). The offset is at most one step at the
    tail's start, or the phase would not be held, which bounds the share over the tail. A drift
    of the needed frequency by drift_hz a cycle holds the integrator drift_hz / ramp_hz steps'
    worth over two behind, and a drift of ramp_hz or more cannot be followed at all.
    """
    values = np.array([step_hz, ramp_hz, cycles, drift_hz], dtype=float)
    if not np.all(np.isfinite(values)) or step_hz <= 0 or ramp_hz <= 0 or cycles < 1:
        raise LoopError(f"no share reach for a step of {step_hz} Hz, a ramp of {ramp_hz} Hz and {cycles} cycles")
    tau = step_hz / ramp_hz
    return float(0.5 * tau / cycles * (1 - np.exp(-cycles / tau)) + abs(drift_hz) / (2 * ramp_hz))


def hunt_period(decisions):
    """Mean period of the decisions' hunt about the lock point, in cycles."""
    choices = np.asarray(decisions)
    return float(2 * len(choices) / (1 + np.count_nonzero(np.diff(choices))))


def settling_verdict(errors_ps, decisions, step_hz, ramp_hz, drift_hz=PHASE_MODEL_DRIFT_HZ, tail=SETTLE_TAIL,
                     bound_ps=SETTLE_BOUND_PS, trend_ps=SETTLE_TREND_PS):
    """Lock criterion of a settling run in the narrow gear, from its phase errors about the lock
    point and its decisions (1 early).

    The run has settled when every error of the last tail cycles is within bound_ps, the straight
    line through them moves by at most trend_ps, the decisions change sides at least
    2 * HUNT_PERIODS_MIN times, and the early share lies within the reach of a locked loop.

    Over any window the phase moves by the sum of the integrator's offsets and the proportional
    steps, so the share's distance from one half is the mean offset over twice the step, which
    early_share_reach bounds, plus the window's phase change in steps over twice its cycles, which
    is nothing over whole hunt periods. The decisions act DECISION_LATENCY cycles late, so the
    phase change that they make is the tail's own from first to last error, give or take
    2 * DECISION_LATENCY + 1 cycles of at most two steps each.
    """
    try:
        errors = np.asarray(errors_ps, dtype=float)
        choices = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise LoopError(f"the settling record is not numeric ({error})") from error
    if errors.ndim != 1 or choices.shape != errors.shape:
        raise LoopError(f"{errors.shape} phase errors against {choices.shape} decisions")
    if len(errors) < tail:
        raise LoopError(f"the settling record holds {len(errors)} cycles, fewer than the tail of {tail}")
    if not np.all(np.isfinite(errors)) or not np.all((choices == 0) | (choices == 1)):
        raise LoopError("the settling record holds an error that is not finite or a decision that is not 0 or 1")
    try:
        basis = measure.settled(errors, choices.astype(int), tail, bound_ps)
    except measure.MeasureError as error:
        raise LoopError(str(error)) from error

    last = errors[-tail:]
    trend = edge_drift(last) * (tail - 1)
    period = hunt_period(choices[-tail:])
    step_ps = step_hz / TARGET_HZ * REF_PERIOD * 1e12
    reach = (early_share_reach(step_hz, ramp_hz, tail, drift_hz) + abs(last[-1] - last[0]) / (2 * tail * step_ps)
             + (2 * DECISION_LATENCY + 1) / tail)
    reasons = []
    if basis.worst_ps > bound_ps:
        reasons.append(f"an error of {basis.worst_ps:.2f} ps lies past {bound_ps:g} ps")
    if abs(trend) > trend_ps:
        reasons.append(f"the error walks {trend:+.2f} ps over the tail, past {trend_ps:g} ps")
    if period > tail / HUNT_PERIODS_MIN:
        reasons.append(f"the decisions hunt with a period of {period:.0f} cycles, fewer than "
                       f"{HUNT_PERIODS_MIN} periods in the tail")
    elif reach >= 0.5:
        reasons.append(f"the share reach {reach:.3f} bounds no share, from a drift past the integral step "
                       "or a phase that moved over the tail")
    elif abs(basis.early_share - 0.5) > reach:
        reasons.append(f"the early share {basis.early_share:.3f} lies outside 0.5 +- {reach:.3f}")
    return dict(settled=not reasons, worst_ps=basis.worst_ps, early_share=basis.early_share, share_reach=float(reach),
                trend_ps=float(trend), hunt_cycles=period, settling_cycles=basis.settling_cycles, reasons=reasons)


def tail_case(fit, settling, corner, tail=SETTLE_TAIL):
    """The part of a settling run that its verdict reads, as a test case."""
    step_hz, ramp_hz = narrow_steps(settling["config"], fit)
    errors = np.array(settling["errors_ps"][-tail:]) - settling["lock_point_ps"]
    return dict(generated_by="tobalo.loop.tail_case (python3 -m tobalo.loop_step --tail-case)", corner=corner,
                step_hz=step_hz, ramp_hz=ramp_hz, drift_hz=PHASE_MODEL_DRIFT_HZ,
                kp_narrow=settling["config"]["kp_narrow"], ki_narrow=settling["config"]["ki_narrow"],
                kprop_hz=fit["kprop"], kfrac_hz=fit["kfrac"], lock_point_ps=settling["lock_point_ps"],
                errors_ps=errors.round(3).tolist(), decisions=settling["decisions"][-tail:])


def settling_deck(corner, fit, config, phase0, stop, max_step=SETTLE_MAX_STEP):
    return phase_model_deck(f"settling run at {corner}, phase model of the dco and divider", corner, fit,
                            config, phase0, stop, [reference_source()], "settle.txt", max_step)


def phase_model_deck(title, corner, fit, config, phase0, stop, reference_lines, record, max_step=SETTLE_MAX_STEP):
    """The reference buffer and detector on transistors, the filter's RTL through d_cosim and the
    phase model of the dco and divider, recording the loop's state in the file named by record."""
    vdd = spice.corner(corner)["vdd"]
    lines = [title,
             spice.prelude(corner),
             f".include {ROOT / 'models' / 'dco_phase.spice'}",
             ".option method=trap",
             f"vdd vdd 0 {vdd}",
             f".param vdd={vdd}",
             *reference_lines,
             "xref ref_in ref_clk vdd 0 ref_buffer",
             "xbbpd ref_clk fb_p fb_n early vdd 0 bbpd",
             "xb_ref_clk ref_clk_logic ref_clk vdd 0 sg13g2_buf_1",
             "xb_early early_logic early vdd 0 sg13g2_buf_1",
             f"vrst rst_src 0 pwl(0 0 {2 * REF_PERIOD + 3e-9:g} 0 {2 * REF_PERIOD + 3.1e-9:g} {vdd})",
             "xb_rst rst_logic rst_src vdd 0 sg13g2_buf_1"]
    # The bank drivers are folded into the bridges' delay here, because the phase model reads
    # only the control levels and 552 more transistors would slow the run tenfold.
    lines += cosim.instance_lines(str(COSIM_LIBRARY), "ref_clk_logic", "rst_logic", "early_logic",
                                  config, "lg_", output_delay=cosim.OUTPUT_DELAY + DRIVER_DELAY)
    lines.append(spice.wrap(codes.nets("lg_") + ["fb_p", "fb_n", "vdd", "0", "dco_phase"], "xdco"))
    lines.append(f"+ c0={fit['c0']:.9g} c1={fit['c1']:.9g} c2={fit['c2']:.9g} "
                 f"kfrac={fit['kfrac']:.9g} kprop={fit['kprop']:.9g} fref={REF_HZ:g} ratio={RATIO}")
    lines.append(f".ic v(xdco.phase)={phase0:.9g}")
    lines.append(f".tran 1n {stop:g} 0 {max_step:g}")
    lines.append(".control\nset num_threads=1\nset numdgt=15\nrun\n"
                 f"wrdata {record} v(ref_clk) v(xdco.phase) v(early_logic) v(ref_clk_logic) "
                 "v(xdco.n_fine) v(xdco.n_frac) v(xdco.n_prop)\n.endc\n.end\n")
    return "\n".join(lines)


def run_phase_model(deck, folder, name, timeout, first_step=SETTLE_MAX_STEP):
    """Run a phase-model deck built by deck(max_step), once more at RETRY_MAX_STEP if its time step
    collapsed. Returns the reason of the repeat, or None."""
    try:
        spice.run(deck(first_step), folder, name, timeout=timeout)
        return None
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        reason = str(error).split(": ", 1)[-1]
    spice.run(deck(RETRY_MAX_STEP), folder, name, timeout=timeout)
    return reason


def ref_buffer_phase(work, corner):
    """Delay of ref_clk's rising edge after the source's rising zero crossing, modulo a period."""
    vdd = spice.corner(corner)["vdd"]
    deck = "\n".join([
        f"reference buffer delay at {corner}", spice.prelude(corner),
        f"vdd vdd 0 {vdd}", reference_source(),
        "xref ref_in ref_clk vdd 0 ref_buffer",
        "xbbpd ref_clk vss vdd early vdd 0 bbpd",
        "vss vss 0 0",
        "xb_ref_clk ref_clk_logic ref_clk vdd 0 sg13g2_buf_1",
        ".option method=trap",
        f".tran 5p {8 * REF_PERIOD:g}",
        ".control\nset num_threads=1\nset numdgt=15\nrun\nwrdata ref.txt v(ref_clk)\n.endc\n.end\n"])
    spice.run(deck, work, "ref_buffer")
    t, (v,) = measure.read_wrdata(work / "ref.txt", 1)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > 3 * REF_PERIOD]
    if len(edges) < 3:
        raise LoopError("the reference buffer gave fewer than three clock edges")
    return float(np.mean(np.mod(edges, REF_PERIOD)))


def divided_edge_errors(t, phase, ref_edges):
    """Phase model's divided edge less each reference edge, from the model's own phase state.

    The model's edge is due where fref t + phase is whole. Reading it from the state, not from
    the interpolated waveform, keeps the time step out of the figure.
    """
    total = REF_HZ * ref_edges + np.interp(ref_edges, t, phase)
    lead = (np.round(total) - total) / REF_HZ
    for _ in range(2):
        at = ref_edges + lead
        total = REF_HZ * at + np.interp(at, t, phase)
        lead += (np.round(total) - total) / REF_HZ
    return lead


def ideal_reference_edges(edges, tail=SETTLE_TAIL):
    """Reference edges at the source's rising zero crossings plus ref_clk's delay over the tail.

    The source's rising crossings fall on whole reference periods, so each measured edge is
    replaced by its period plus the mean delay of the last edges.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < tail or not np.all(np.isfinite(edges)):
        raise LoopError(f"the settling run gave {len(edges)} reference edges, fewer than the tail of {tail}")
    periods = np.round(edges / REF_PERIOD)
    delay = float(np.mean(edges[-tail:] - periods[-tail:] * REF_PERIOD))
    ideal = np.round((edges - delay) / REF_PERIOD) * REF_PERIOD + delay
    return delay, ideal


def settle(work, corner, fit):
    config = dict(gains(fit), narrow_start=0, coarse_start=fit["band"],
                  integ_start=cosim.integ_word(int(round(fit["lock_code"])) + START_FINE_OFFSET, 0.5))
    delay = ref_buffer_phase(work / "ref", corner)
    # the divided edge is due when fref t + phase is whole; start it 2 ns early of ref_clk
    phase0 = -(delay + START_PHASE_ERROR) * REF_HZ
    stop = SETTLE_CYCLES * REF_PERIOD + 2e-9
    retried = run_phase_model(lambda max_step: settling_deck(corner, fit, config, phase0, stop, max_step),
                              work / "settle", "settle", 3 * 3600,
                              first_step=SETTLE_FIRST_STEP.get(corner, SETTLE_MAX_STEP))
    t, (ref_clk, phase, early, clock, n_fine, n_frac, n_prop) = measure.read_wrdata(work / "settle" / "settle.txt", 7)
    vdd = spice.corner(corner)["vdd"]
    ref_edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > 3 * REF_PERIOD) & (ref_edges < t[-1] - REF_PERIOD)]
    # An edge interpolated from steps of up to SETTLE_MAX_STEP moves by a picosecond or two from
    # cycle to cycle, so errors are read at the source's own edges plus the buffer's settled delay.
    settled_delay, ideal_edges = ideal_reference_edges(ref_edges)
    errors = divided_edge_errors(t, phase, ideal_edges)
    # the decision of reference edge j is the retimed output seen at edge j + 1
    logic_edges = measure.crossings(t, clock, vdd / 2, "rise")
    sample = [np.interp(logic_edges[np.searchsorted(logic_edges, edge) + 1], t, early) for edge in ref_edges]
    decisions = (np.array(sample) > vdd / 2).astype(int)
    # The detector locks where its aperture centres on the divided edge, some tens of ps after
    # ref_clk's mid-swing crossing, so errors are judged about the tail's median, the lock point.
    lock_point = float(np.median(errors[-SETTLE_TAIL:]))
    result = settling_verdict((errors - lock_point) * 1e12, decisions, *narrow_steps(config, fit))
    agree = np.mean((errors < lock_point) == (decisions == 1))
    end = t[-1] - 1e-9
    fine = int(round(np.interp(end, t, n_fine)))
    frac = int(round(np.interp(end, t, n_frac)))
    return dict(config=config, ref_delay_s=delay, settled_ref_delay_s=settled_delay, repeated=retried,
                ref_edge_scatter_ps=float(np.std((ref_edges - ideal_edges)[-SETTLE_TAIL:]) * 1e12),
                lock_point_ps=lock_point * 1e12, settled=result["settled"], worst_ps=result["worst_ps"],
                early_share=result["early_share"], share_reach=result["share_reach"], trend_ps=result["trend_ps"],
                hunt_cycles=result["hunt_cycles"], unsettled_by=result["reasons"], settling_cycles=result["settling_cycles"],
                decision_agreement=float(agree), fine_end=fine, frac_end=frac,
                prop_end=float(np.interp(end, t, n_prop)),
                errors_ps=(errors * 1e12).round(3).tolist(), decisions=decisions.tolist())


# ten reference cycles on transistors

def start_word_control(word, lsb_hz, fit_ratio, measured="f0", label="start word"):
    """Control lines that move the integrator's start word by the measured frequency error.

    The vector named by measured holds the DCO's frequency at the present codes, read before
    release. The word moves in frac units (1/16 of a fine LSB, 1024 integrator counts), and
    every bit source of integ_start is set to the new word.
    """
    top = (1 << cosim.INPUTS["integ_start"][1]) - 1
    lines = [f"let shift = floor(({TARGET_HZ:g} - {measured}) / {lsb_hz:.9g} * {fit_ratio:.6g} + 0.5) * 1024",
             f"let word = {word} + shift",
             "if word lt 0", "  let word = 0", "end",
             f"if word gt {top}", f"  let word = {top}", "end",
             f'echo "{label} $&word, moved by $&shift"']
    for bit in range(cosim.INPUTS["integ_start"][1]):
        lines.append(f"let level = (floor(word / {1 << bit}) - 2 * floor(word / {1 << (bit + 1)})) * vdd_level")
        lines.append(f"alter vcfg_integ{bit} dc = $&level")
    return lines


def lock_netlist(masters=None):
    """The pll netlist as subcircuit pll_lock, with the subcircuits it places renamed by masters
    for the folded deck."""
    masters = masters or {}
    placed = dict.fromkeys(masters, 0)
    lines = []
    for line in (ROOT / "circuits" / "pll.spice").read_text().splitlines():
        for master, renamed in masters.items():
            line, found = re.subn(rf" {master}$", f" {renamed}", line)
            placed[master] += found
        words = line.split()
        if words[:1] == [".subckt"]:
            if words[1] != "pll":
                raise LoopError(f"circuits/pll.spice defines {words[1]}, not pll")
            line = line.replace(".subckt pll ", ".subckt pll_lock ", 1)
        if words[:1] == [".ends"]:
            line = ".ends pll_lock"
        lines.append(line)
    if not any(line.startswith(".ends pll_lock") for line in lines):
        raise LoopError("circuits/pll.spice has no .ends line")
    for master, count in placed.items():
        if count != 1:
            raise LoopError(f"circuits/pll.spice places {master} {count} times, not once")
    return "\n".join(lines) + "\n"


def transistor_deck(corner, config, fit, reference, zero, dco_state, groups=()):
    """Every block on transistors, started at the locked codes from a settled DCO, with the adc
    divider at ADC_RATIO driving the adc's clock input.

    The reference is held while the DCO runs at the settling run's codes. At ALIGN_S the
    control section moves the start word by the frequency error read so far, reads the
    frequency again and corrects the word once more. It then starts the reference from the last
    divided edge, so that its second edge, the first of two trials, meets a later divided edge
    just early of the detector's zero. The two trials give the phase walk with the codes held,
    which picks the side of the zero to aim at, and the start is moved by the second trial's
    miss. The reset is released just after the next edge, and ten reference cycles follow in the
    narrow gear.

    Each of groups is a list of prop nets whose units and drivers are folded into one
    (tobalo.lock_fold), and the control section echoes how far their logic bits moved apart.
    """
    vdd = spice.corner(corner)["vdd"]
    adc = [(ADC_RATIO >> bit) & 1 for bit in range(5, -1, -1)]
    stop = (ALIGN_S + RECHECK_SETTLE_S + (RECHECK_CYCLES + 1.5) / TARGET_HZ + 2 * SWITCH_DELAY_S
            + EDGE_SEARCH_S * EDGE_WAIT_TRIES + START_MARGIN_S + (3 + TRIAL_EDGES) * REF_PERIOD + RELEASE_AFTER_S
            + (IN_LOCK_CYCLES + IN_LOCK_TAIL + 0.3) * REF_PERIOD)
    lines = [f"ten reference cycles on transistors at {corner}",
             spice.prelude(corner),
             spice.parent("dco"), spice.parent("divider"), spice.parent("code_drivers"),
             *(lock_fold.definitions(groups) if groups else []),
             lock_netlist(lock_fold.masters() if groups else None),
             "* KLU takes about 30% off this deck's time and moved no dco edge by more than 0.06 ps;",
             "* the shunts let the operating point converge at slow, where it otherwise fails",
             f".option {LOCK_OPTIONS}",
             f"vdd vdd 0 {vdd}",
             f"vdd_dco vdd_dco 0 {vdd}",
             f".param vdd={vdd}",
             "* reference, held until the control section sets its start",
             "vstart ref_start 0 dc 1",
             *held_reference(reference["phase"]),
             "vrst rst_src 0 dc 0",
             "xb_rst rst_logic rst_src vdd 0 sg13g2_buf_1",
             "* an edge at 1 ps makes d_cosim present the start codes at once",
             f"vwake wake 0 pwl(0 0 1p {vdd})",
             "* the same differential charge kick as the dco bench starts the tank at its amplitude",
             f"ikick xpll.tank_n xpll.tank_p pulse(0 {dco.KICK_MA}m 10p 10p 10p {dco.KICK_PS}p 1)",
             "* probes",
             "btank tank_d 0 v = v(xpll.tank_p) - v(xpll.tank_n)",
             "bfb fb_d 0 v = v(xpll.fb_p) - v(xpll.fb_n)",
             "* adc clock input",
             "xadc adc_load_out adc_clk vdd 0 sg13g2_buf_8",
             f"cwire_adc adc_clk 0 {ADC_WIRE_F:g}"]
    for bit in range(cosim.INPUTS["integ_start"][1]):
        level = vdd if (config["integ_start"] >> bit) & 1 else 0.0
        lines.append(f"vcfg_integ{bit} {cosim.config_node('integ_start', bit)} 0 dc {level}")
    start = codes.levels(config["coarse_start"], config["integ_start"] >> cosim.FRACTION_BITS,
                         (config["integ_start"] >> (cosim.FRACTION_BITS - 4)) & 15, codes.PROP_CENTRE)
    lines += cosim.instance_lines(str(COSIM_LIBRARY), "ref_clk_logic", "rst_logic", "early_logic",
                                  config, "lg_", wake_node="wake", analog_fields=("integ_start",),
                                  held_levels=start, hold_s=HOLD_S)
    ports = (["ref_in", "adc_clk", "vdd", "0", "ref_clk_logic", "early_logic"]
             + ["vdd" if bit else "0" for bit in adc] + ["vdd"] + codes.nets("lg_") + ["vdd_dco", "vdd", "0", "pll_lock"])
    lines.append(spice.wrap(ports, "xpll"))

    # d_cosim drives every code at 0 at the operating point, and the open coarse branches charge
    # through their bias resistors for hundreds of ns once the start codes arrive, so their
    # nodes start at the level that the start band holds them at
    band = config["coarse_start"]
    for bit in range(6):
        for side in "pn":
            node = f"xcoarse.{side}{bit}"
            if node not in dco_state:
                level = vdd if (band >> bit) & 1 else 0.0
                lines.append(f".ic v(xpll.xdco.{node})={level}")
    lines.append(dco.ic_line(dco_state, "xpll.xdco"))
    # Every node kept took about 85 kB a time point, some 4.6 GB a run; the control section reads
    # these alone.
    kept = ["v(tank_d)", "v(fb_d)", "v(early_logic)", "v(ref_clk_logic)", "v(xpll.ref_clk)", "v(adc_clk)",
            "i(vdd)", "i(vdd_dco)"] + [f"v(lg_{net})" for nets in groups for net in nets]
    lines += [(".save " if start == 0 else "+ ") + " ".join(kept[start:start + 8]) for start in range(0, len(kept), 8)]
    lines.append(f".tran {STEP_S:g} {stop:g} 0 {MAX_STEP_S:g}")

    half = vdd / 2
    first_edge = reference["delay_s"] + REF_PERIOD
    early, late = aligned_offsets(zero)
    # ngspice 45 reads an unset structure when a vector is set before the first run of a loaded
    # circuit, and crashed on it here, so every let follows the first run
    control = ["set num_threads=1", "set numdgt=15",
               f"stop when time > {ALIGN_S:g}", "run",
               f"let t_align = {ALIGN_S:g}",
               f"let vdd_level = {vdd}",
               f"meas tran t_first when v(tank_d)=0 rise=1 td={MEASURE_FROM_S:g}",
               f"meas tran t_last when v(tank_d)=0 rise={MEASURE_CYCLES + 1} td={MEASURE_FROM_S:g}",
               f"let f0 = {MEASURE_CYCLES} / (t_last - t_first)",
               'echo "dco at the start codes $&f0 Hz"']
    fit_ratio = fit["lsb_hz"] / fit["kfrac"]
    control += start_word_control(config["integ_start"], fit["lsb_hz"], fit_ratio)
    control += [
        f"let t_switch = t_align + {SWITCH_DELAY_S:g}",
        f"let t_check = t_switch + {RECHECK_SETTLE_S:g}",
        f"let t_recheck = t_check + {(RECHECK_CYCLES + 1.5) / TARGET_HZ:g}",
        "delete all", "stop when time > $&t_recheck", "resume",
        "meas tran t1_first when v(tank_d)=0 rise=1 td=$&t_check",
        f"meas tran t1_last when v(tank_d)=0 rise={RECHECK_CYCLES + 1} td=$&t_check",
        f"let f1 = {RECHECK_CYCLES} / (t1_last - t1_first)",
        'echo "dco after the first move $&f1 Hz"']
    control += start_word_control("word", fit["lsb_hz"], fit_ratio, measured="f1", label="corrected start word")
    control += [
        f"let t_switch2 = t_recheck + {SWITCH_DELAY_S:g}",
        f"let f_aim = f1 + shift / 1024 * {fit['kfrac']:.9g}",
        "* last divided edge with the first move settled",
        "let t_seen = t_recheck",
        "let fb_seen = -1",
        "meas tran fb_seen when v(fb_d)=0 rise=LAST",
        "if fb_seen lt t_check", "  let fb_seen = -1", "end",
        "let tries = 0",
        "while fb_seen lt 0",
        f"  if tries ge {EDGE_WAIT_TRIES}", "    break", "  end",
        f"  let t_seen = t_seen + {EDGE_SEARCH_S:g}",
        "  let tries = tries + 1",
        "  delete all", "  stop when time > $&t_seen", "  resume",
        "  meas tran fb_seen when v(fb_d)=0 rise=LAST",
        "  if fb_seen lt t_check", "    let fb_seen = -1", "  end",
        "end",
        'echo "divided edge after the first move $&fb_seen s, seen by $&t_seen s, aim $&f_aim Hz"',
        f"let period = {RATIO} / f_aim",
        f"let edges = ceil((t_seen + {START_MARGIN_S + first_edge:.9g} - fb_seen) / period)",
        f"let t_ref = fb_seen + edges * period + {zero['clocked_shift_s']:.9g} - {early:.9g}",
        f"let t_start = t_ref - {first_edge:.9g}",
        "alter vstart dc = $&t_start",
        "* two trial edges with the detector clocked and the codes held",
        f"let t_trial = t_ref + {TRIAL_READ_S:g}",
        f"let t_before = t_ref - {TRIAL_READ_S:g}",
        "delete all", "stop when time > $&t_trial", "resume",
        f"meas tran ref_trial when v(xpll.ref_clk)={half} rise=1 td=$&t_before",
        "meas tran fb_trial when v(fb_d)=0 rise=1 td=$&t_before",
        f"let t_trial = t_trial + {REF_PERIOD:g}",
        f"let t_before = t_before + {REF_PERIOD:g}",
        "delete all", "stop when time > $&t_trial", "resume",
        f"meas tran ref_next when v(xpll.ref_clk)={half} rise=1 td=$&t_before",
        "meas tran fb_next when v(fb_d)=0 rise=1 td=$&t_before",
        "let walk = (fb_next - ref_next) - (fb_trial - ref_trial)",
        f"let aim_now = {early:.9g}",
        "if walk lt 0",
        f"  let aim_now = {late:.9g}",
        "end",
        "let miss = fb_next - ref_next - aim_now",
        "let t_start = t_start + miss",
        "alter vstart dc = $&t_start",
        f"let t_ref = t_ref + {TRIAL_EDGES * REF_PERIOD:g} + miss",
        'echo "trial edges at $&ref_trial and $&ref_next s, phase walk $&walk s, aim $&aim_now s, missed by $&miss s"',
        f"let t_release = t_ref + {RELEASE_AFTER_S:g}",
        'echo "reference starts at $&t_start s, aligned edge at $&t_ref s, release at $&t_release s, '
        'corrected codes from $&t_switch2 s"',
        "delete all", "stop when time > $&t_release", "resume",
        f"alter vrst dc = {vdd}",
        f"let t_end = t_release + {(IN_LOCK_CYCLES + IN_LOCK_TAIL) * REF_PERIOD:g}",
        "delete all", "stop when time > $&t_end", "resume",
        "wrdata pll.txt v(tank_d) v(fb_d) v(early_logic) v(ref_clk_logic) v(xpll.ref_clk) v(adc_clk) "
        "i(vdd)+i(vdd_dco)"]
    control += lock_fold.check_lines(groups)
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def aligned_offsets(zero):
    """Offsets of the divided edge after ref_clk that the first aligned edge aims at, early and
    late of the detector zero's bracket."""
    if not zero["bracket_s"] >= 0:
        raise LoopError(f"the detector zero's bracket is {zero['bracket_s']} s")
    reach = 0.5 * zero["bracket_s"] + ALIGN_MARGIN_S
    return zero["zero_s"] - reach, zero["zero_s"] + reach


def read_transistor_run(path, vdd):
    t, (tank, fb, early, clock, ref_clk, adc_clk, supply) = measure.read_wrdata(path, 7)
    return dict(t=t, tank=tank, fb=fb, early=early, clock=clock, ref_clk=ref_clk, supply=supply,
                dco_edges=measure.crossings(t, tank, 0.0, "rise"),
                adc_edges=measure.crossings(t, adc_clk, vdd / 2, "rise"),
                fb_edges=measure.crossings(t, fb, 0.0, "rise"),
                ref_edges=measure.crossings(t, ref_clk, vdd / 2, "rise"),
                logic_edges=measure.crossings(t, clock, vdd / 2, "rise"))


def echoed(log, label, count):
    """Numbers of the one line that the control section echoed with a label."""
    found = [line for line in log.splitlines() if line.startswith(label)]
    if len(found) != 1:
        raise LoopError(f"the transistor run echoed '{label}' {len(found)} times")
    numbers = re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", found[0][len(label):])
    if len(numbers) != count:
        raise LoopError(f"expected {count} numbers after '{label}' in: {found[0]}")
    return [float(number) for number in numbers]


def window_frequency(dco_edges, start, stop):
    """Mean DCO frequency from a straight-line fit of its rising edges inside a window."""
    window = dco_edges[(dco_edges > start) & (dco_edges < stop)]
    if len(window) < 10:
        raise LoopError(f"too few dco edges between {start:.4e} and {stop:.4e} s")
    return 1 / np.polyfit(np.arange(len(window)), window, 1)[0]


def step_figures(t, windows):
    """Mean time step and the trapezoidal frequency shift of a tank at TARGET_HZ in each window.

    The shift is -f (omega h)^2 / 12 weighted by step length, so a change of it from one window
    to the next is the numerical part of the change of the DCO frequency.
    """
    t = np.asarray(t, dtype=float)
    steps = np.diff(t)
    omega = 2 * np.pi * TARGET_HZ
    means, shifts = [], []
    for start, stop in windows:
        inside = steps[(t[:-1] >= start) & (t[1:] <= stop)]
        if len(inside) < 10:
            raise LoopError(f"too few time points between {start:.4e} and {stop:.4e} s")
        means.append(float(np.mean(inside)))
        shifts.append(float(-TARGET_HZ * omega ** 2 / 12 * np.sum(inside ** 3) / np.sum(inside)))
    return means, shifts


def edge_delays(edges, sources, period=REF_PERIOD):
    """Delay of each edge after the latest source edge before it, with sources on a fixed period.

    sources is the first source edge; later ones follow every period.
    """
    edges = np.asarray(edges, dtype=float)
    delays = edges - sources - period * np.floor((edges - sources) / period)
    return delays


def code_drift(times, frequencies, steps):
    """Drift in Hz a second of frequencies once the known code steps are taken out."""
    times = np.asarray(times, dtype=float)
    residual = np.asarray(frequencies, dtype=float) - np.asarray(steps, dtype=float)
    if times.shape != residual.shape or len(times) < 3:
        raise LoopError("a drift needs at least three frequencies with their times and code steps")
    return float(np.polyfit(times, residual, 1)[0])


def settled_tail(fit):
    """The fit's settle reference with the tail gate's release offset taken out.

    A quick settle from it starts the gate at its settled level rather than just after the
    bypass's release, whose relaxation drifts the DCO by up to +24 Hz a ns (fast) over the
    in-lock cycles.
    """
    try:
        reference = fit["settle_reference"]
        float(reference["gate_offset"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the fit holds no settle reference with a gate offset ({error})") from error
    return dict(reference, gate_offset=0.0)


def with_options(text, options):
    """A dco deck with options in place of its own .option line."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".option"]]
    if len(found) != 1:
        raise LoopError(f"the dco deck holds {len(found)} .option lines, not one")
    lines[found[0]] = f".option {options}"
    return "\n".join(lines) + "\n"


def shunt_probe_deck(start, corner, options=None):
    """The dco bench's deck at one setting for its operating point alone, with the in-lock deck's
    options in place of its own when options are given."""
    text, _ = dco.deck(start, corner, slow=True, operating_point=True, fold=dco.BENCH_FOLD)
    if options is not None:
        text = with_options(text, options)
    lines = text.splitlines()
    # The transient after the operating point is dropped, since it reads nothing here and at
    # typical its first ps stopped on a time step too small.
    transient = [index for index, line in enumerate(lines) if line.split()[:1] in (["tran"], ["wrdata"])
                 and "op.txt" not in line]
    if len(transient) != 2:
        raise LoopError(f"the dco deck holds {len(transient)} transient lines, not two")
    return "\n".join(line for index, line in enumerate(lines) if index not in transient) + "\n"


def window_drift(edges, start_s, stop_s, window_s):
    """Slope of the dco's frequency over windows from start_s to stop_s, in Hz a ns."""
    lows = np.arange(start_s, stop_s - window_s * 0.999, window_s)
    if len(lows) < 3:
        raise LoopError(f"fewer than three {window_s * 1e9:g} ns windows from {start_s:.3e} to {stop_s:.3e} s")
    frequencies = [window_frequency(edges, low, low + window_s) for low in lows]
    return float(np.polyfit(lows + window_s / 2, frequencies, 1)[0] * 1e-9)


def ctap_trial(start, folder, corner, state):
    """Drift of the dco deck under the in-lock options, codes held, from a state."""
    text, _ = dco.deck(start, corner, stop_ns=CTAP_TRIAL_NS, state=state, slow=True, fold=dco.BENCH_FOLD)
    spice.run(with_options(text, LOCK_OPTIONS), folder, "dco", timeout=3600)
    try:
        wave = dco.read_wave(Path(folder) / "wave.txt")
    except dco.BenchError as error:
        raise LoopError(str(error)) from error
    edges = dco.fine_crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], "rise")
    return window_drift(edges, CTAP_FIT_FROM_NS * 1e-9, CTAP_TRIAL_NS * 1e-9, CTAP_WINDOW_NS * 1e-9)


def ctap_root(drifts, step=CTAP_STEP_V, limit=CTAP_MOVE_LIMIT_V):
    """Move of ctap that puts the drift to zero, from the drifts at no move and at step."""
    first, second = (float(value) for value in drifts)
    slope = (second - first) / step
    if not np.isfinite(slope) or slope <= 0:
        raise LoopError(f"ctap moved by {step * 1e3:g} mV took the drift from {first:.1f} to {second:.1f} Hz a ns, "
                        "not upwards")
    move = -first / slope
    if abs(move) > limit:
        raise LoopError(f"ctap would move by {move * 1e3:.2f} mV to hold the drift, past {limit * 1e3:g} mV")
    return move


def shunt_shifts(bare, shunted, limit=SHUNT_SHIFT_LIMIT_V):
    """Shift of each slow node's operating point under the in-lock deck's options."""
    if set(bare) != set(shunted) or not bare:
        raise LoopError(f"the operating points name different nodes: {sorted(bare)} and {sorted(shunted)}")
    shifts = {}
    for node in bare:
        shift = float(shunted[node]) - float(bare[node])
        if not np.isfinite(shift) or abs(shift) > limit:
            raise LoopError(f"the shunts move {node} by {shift} V, past {limit} V")
        shifts[node] = shift
    return shifts


def shunted_state(state, shifts):
    """A settled state with the gate and the coarse nodes moved by the shunts' shifts.

    ctap keeps its settled value, since it sits at the swing's mean once the dco runs, not where the
    idle operating point puts it. Moved by its share of the gate's shift (+1.95 mV at slow, band 44),
    it turned the drift of the dco bench's deck under the in-lock options, codes held, from -27.7
    to +24.3 Hz a ns over 55 to 200 ns, while the gate and coarse shifts alone gave -27.4.
    """
    missing = sorted(set(state) - set(shifts))
    if missing:
        raise LoopError(f"no shunt shift for {', '.join(missing)}")
    return {node: volts if node == "ctap" else volts + shifts[node] for node, volts in state.items()}


def lock_dco_state(start, folder, corner, fit):
    """Settled slow-node state of the dco for the in-lock deck: the gate and coarse nodes moved by
    the shifts that its shunts give, and ctap placed where the deck under its options holds still.
    Also the moves from the dco bench's state and the two ctap trials' drifts in Hz a ns."""
    folder = Path(folder)
    reference = settled_tail(fit)
    state = dco.settled_state(start, folder, corner, reference, fold=dco.BENCH_FOLD)
    points = {}
    for name, options in (("bare", None), ("shunted", LOCK_OPTIONS)):
        spice.run(shunt_probe_deck(start, corner, options), folder / f"op_{name}", "op")
        try:
            points[name] = dco.read_operating_point(folder / f"op_{name}" / "op.txt")
        except dco.BenchError as error:
            raise LoopError(str(error)) from error
    shifts = shunt_shifts(points["bare"], points["shunted"])
    moved = shunted_state(state, shifts)
    drifts = [ctap_trial(start, folder / f"ctap{index}", corner, dict(moved, ctap=moved["ctap"] + index * CTAP_STEP_V))
              for index in (0, 1)]
    moved["ctap"] += ctap_root(drifts)
    return moved, {node: moved[node] - state[node] for node in state}, drifts


def in_lock(work, corner, fit, settled_run, reference, zero, fold=True):
    vdd = spice.corner(corner)["vdd"]
    config = dict(settled_run["config"], narrow_start=1,
                  integ_start=cosim.integ_word(settled_run["fine_end"], settled_run["frac_end"] / 16 + 1 / 32))
    start = dco.setting(config["coarse_start"], settled_run["fine_end"], settled_run["frac_end"], codes.PROP_CENTRE)
    dco_state, shifts, ctap_drifts = lock_dco_state(start, Path(work) / "dco_state", corner, fit)
    try:
        groups, whole = lock_fold.lock_groups(config["kp_narrow"]) if fold else ([], "the run was asked for whole")
    except lock_fold.LockFoldError as error:
        raise LoopError(str(error)) from error
    if whole:
        print(f"note: the in-lock run places {lock_fold.SMALL_BANK} whole, since {whole}", flush=True)
    log = spice.run(transistor_deck(corner, config, fit, reference, zero, dco_state, groups), Path(work) / "lock",
                    "pll", timeout=4 * 3600, may_fail=("fb_seen",))
    (f_start,) = echoed(log, "dco at the start codes", 1)
    _, shift = echoed(log, "start word", 2)
    (f_moved,) = echoed(log, "dco after the first move", 1)
    word, correction = echoed(log, "corrected start word", 2)
    fb_seen, _, f_aim = echoed(log, "divided edge after the first move", 3)
    if fb_seen < 0:
        raise LoopError("no divided edge came after the first move settled")
    trial_edge, _, walk, aim, trial_miss = echoed(log, "trial edges at", 5)
    _, t_ref, release, t_switch2 = echoed(log, "reference starts at", 4)
    try:
        apart = lock_fold.checked(log, groups, vdd)
    except lock_fold.LockFoldError as error:
        raise LoopError(str(error)) from error
    if apart:
        raise LoopError(f"prop bits {', '.join(apart)} moved apart from the bit that drives their folded group")
    run = read_transistor_run(Path(work) / "lock" / "pll.txt", vdd)

    # every divided period of the in-lock cycles holds 32 dco periods
    fb_edges = run["fb_edges"][run["fb_edges"] > release - REF_PERIOD]
    counts = measure.counts_between(run["dco_edges"], fb_edges)
    wrong_counts = int(np.count_nonzero(counts != RATIO))

    # decision of each reference edge from the aligned one, and the dco frequency of the cycle after it
    ref_edges = run["ref_edges"][run["ref_edges"] > t_ref - 1e-9]
    logic = run["logic_edges"]
    decisions, frequencies, errors, times = [], [], [], []
    for edge in ref_edges[:-1]:
        following = logic[logic > edge + 1e-9]
        if len(following) == 0:
            break
        decisions.append(int(np.interp(following[0], run["t"], run["early"]) > vdd / 2))
        frequencies.append(window_frequency(run["dco_edges"], edge + 1.5e-9, edge + REF_PERIOD))
        times.append(edge + 0.5 * REF_PERIOD)
        nearest = run["fb_edges"][np.argmin(np.abs(run["fb_edges"] - edge))]
        errors.append((nearest - edge - zero["zero_s"]) * 1e12)
    decisions = np.array(decisions)
    frequencies = np.array(frequencies)
    step_hz = config["kp_narrow"] * fit["kprop"]
    tolerance = 0.5 * step_hz
    wrong_signs = measure.correction_signs(decisions, frequencies, delay=1, tolerance_hz=tolerance)
    flips = int(np.count_nonzero(np.diff(decisions) != 0))
    unshown = measure.unshown_flips(decisions, frequencies, delay=1, tolerance_hz=tolerance)

    # drift: the codes are held between the aligned edge and release, and after release the
    # proportional step of decision k - 1 is taken out of cycle k's frequency
    held = window_frequency(run["dco_edges"], t_switch2 + RECHECK_SETTLE_S, t_ref)
    steps = [0.0] + [step_hz if decision == 0 else -step_hz for decision in decisions[:-1]]
    drift = code_drift(times[1:], frequencies[1:], steps[1:]) if len(times) > 3 else None

    # time steps, and the edge delays that a phase walk can come from besides the tank
    windows = [(edge + 1.5e-9, edge + REF_PERIOD) for edge in ref_edges[:len(frequencies)]]
    mean_steps, trap_shifts = step_figures(run["t"], windows)
    source_edges = ref_edges[:len(frequencies) + 1]
    ref_delays = edge_delays(source_edges, t_ref - reference["delay_s"])
    divider_delays = []
    for edge in run["fb_edges"][(run["fb_edges"] > t_ref - 1e-9) & (run["fb_edges"] < ref_edges[-1])]:
        divider_delays.append(edge - run["dco_edges"][run["dco_edges"] < edge][-1])

    # time points on each side of the release
    points_before = int(np.count_nonzero(run["t"] < release))
    points_after = len(run["t"]) - points_before

    # adc clock periods and supply power over the in-lock cycles
    window = (run["t"] >= release) & (run["t"] <= release + IN_LOCK_CYCLES * REF_PERIOD)
    current = -np.trapezoid(run["supply"][window], run["t"][window]) / (run["t"][window][-1] - run["t"][window][0])
    adc_edges = run["adc_edges"][(run["adc_edges"] >= release) & (run["adc_edges"] <= release + IN_LOCK_CYCLES * REF_PERIOD)]
    adc_counts = measure.counts_between(run["dco_edges"], adc_edges) if len(adc_edges) >= 2 else np.array([], dtype=int)
    adc_hz = float((len(adc_edges) - 1) / (adc_edges[-1] - adc_edges[0])) if len(adc_edges) >= 2 else None
    return dict(config=config, dco_state=dco_state, shunt_shifts_v=shifts, ctap_trial_drifts=ctap_drifts, f_start_hz=f_start, start_word=int(word), word_shift=shift,
                f_moved_hz=f_moved, word_correction=correction, f_aim_hz=f_aim, placing_edge_s=fb_seen,
                folded_groups=[[nets[0], len(nets)] for nets in groups], whole_reason=whole,
                f_held_hz=held, trial_edge_s=trial_edge, trial_miss_ps=trial_miss * 1e12,
                trial_walk_ps=walk * 1e12, aim_from_zero_ps=(aim - zero["zero_s"]) * 1e12,
                aligned_edge_s=t_ref, release_s=release,
                counts=counts.tolist(), wrong_counts=wrong_counts,
                cycles=len(decisions), decisions=decisions.tolist(),
                frequencies_hz=frequencies.tolist(), phase_errors_ps=errors,
                step_hz=step_hz, tolerance_hz=tolerance, proportional_flips=flips, wrong_signs=wrong_signs,
                unshown_flips=unshown,
                drift_hz_per_ns=None if drift is None else drift * 1e-9,
                mean_steps_ps=[step * 1e12 for step in mean_steps],
                points_before_release=points_before, points_after_release=points_after,
                simulated_before_release_ns=(release - run["t"][0]) * 1e9,
                simulated_after_release_ns=(run["t"][-1] - release) * 1e9,
                trap_shifts_hz=trap_shifts,
                ref_clk_drift_ps=edge_drift(ref_delays) * 1e12 if len(ref_delays) >= 3 else None,
                divider_drift_ps=edge_drift(divider_delays) * 1e12 if len(divider_delays) >= 3 else None,
                adc_periods=len(adc_counts), adc_wrong_counts=int(np.count_nonzero(adc_counts != ADC_RATIO)),
                adc_hz=adc_hz,
                supply_ma=current * 1e3, power_mw=current * vdd * 1e3)


def locked_power(lock):
    """Supply power of the in-lock run, and None, when every adc period of its cycles holds
    ADC_RATIO dco periods at ADC_HZ; otherwise None and the reason."""
    try:
        periods, wrong, frequency = int(lock["adc_periods"]), int(lock["adc_wrong_counts"]), lock["adc_hz"]
        power = float(lock["power_mw"])
    except (KeyError, TypeError, ValueError) as error:
        return None, f"the in-lock record lacks its adc clock or power ({error!r})"
    if not np.isfinite(power) or power <= 0:
        return None, f"the supply power read {power} mW"
    if periods < ADC_PERIODS_MIN:
        return None, f"the adc clock gave {periods} periods over the in-lock cycles, fewer than {ADC_PERIODS_MIN}"
    if wrong:
        return None, f"{wrong} of {periods} adc clock periods did not hold {ADC_RATIO} dco periods"
    if frequency is None or not abs(float(frequency) / ADC_HZ - 1) <= ADC_HZ_TOLERANCE:
        return None, f"the adc clock ran at {frequency} Hz, not within {ADC_HZ_TOLERANCE:g} of {ADC_HZ:g} Hz"
    return power, None


# step response against the cycle mode

def shifted_reference(phase, start_s, delays_ps):
    """Held reference whose rising edge k comes delays_ps[k] late, started at start_s.

    Each delay is set over AGREE_RAMP_S about the negative peak before its edge, where the sine
    is flat, so the change moves that edge alone and leaves no step in the waveform.
    """
    points = [f"0 {delays_ps[0]:.6f}"]
    for k in range(1, len(delays_ps)):
        middle = start_s + (k - 0.25 - phase / (2 * np.pi)) * REF_PERIOD
        points.append(f"{middle - 0.5 * AGREE_RAMP_S:.12g} {delays_ps[k - 1]:.6f}")
        points.append(f"{middle + 0.5 * AGREE_RAMP_S:.12g} {delays_ps[k]:.6f}")
    return ([f"bref ref_src 0 v = {REF_AMPLITUDE}*sin(2*pi*{REF_HZ:g}*max(time - {start_s:g}, 0) {phase:+.9f}"
             f" - 2*pi*{REF_HZ:g}*1e-12*v(ref_delay))"]
            + spice.wrap(points, "vref_delay ref_delay 0 pwl(").rstrip("\n").split("\n")
            + ["+ )", "rref ref_src ref_in 50", "cpad ref_in 0 300f"])


def step_deck(corner, fit, config, reference, phase0, delays_ps, stop, max_step=SETTLE_MAX_STEP):
    return phase_model_deck(f"step response at {corner}, phase model of the dco and divider", corner, fit,
                            config, phase0, stop, shifted_reference(reference["phase"], AGREE_START_S, delays_ps),
                            "step.txt", max_step)


def reference_delays(count, step_at):
    """Seeded white jitter of each reference edge, with the step from edge step_at on, in ps."""
    jitter = np.random.default_rng(AGREE_SEED).standard_normal(count) * AGREE_JITTER_PS
    step = np.where(np.arange(count) >= step_at, AGREE_STEP_PS, 0.0)
    return jitter, step


def fitted_dco(fit):
    """Frequency of the phase model's band at a setting, as models/dco_phase.spice forms it."""
    def frequency(coarse, fine, frac, prop):
        return (fit["c0"] + fit["c1"] * fine + fit["c2"] * fine * fine + fit["kfrac"] * frac
                + fit["kprop"] * (prop - codes.PROP_CENTRE))
    return frequency


# register writes that start the cycle mode's filter in the narrow gear at given codes
REG_CONTROL, REG_STARTUP, REG_KP_NARROW, REG_KI_NARROW, REG_MANUAL_BAND, REG_MANUAL_INTEG = 0, 5, 8, 9, 13, 14
MANUAL_NARROW = 0b101
CYCLE_WRITE_FROM = 10
CYCLE_STARTUP_WAIT = 30


def cycle_step_run(fit, config, offsets_ps, step_at):
    """The cycle mode with the same codes, gains, reference edges and step, aligned on the first
    loop update.

    offsets_ps holds how late each reference edge of the deck comes, the step left out. Its
    sign is turned for the detector, since a late reference edge makes the divided edge early.
    Returns the trace and the cycle of the first update.
    """
    writes = [(REG_STARTUP, CYCLE_STARTUP_WAIT), (REG_KP_NARROW, config["kp_narrow"]),
              (REG_KI_NARROW, config["ki_narrow"]), (REG_MANUAL_BAND, config["coarse_start"]),
              (REG_MANUAL_INTEG, config["integ_start"]), (REG_CONTROL, MANUAL_NARROW)]
    events = [(CYCLE_WRITE_FROM + k, "write", write) for k, write in enumerate(writes)]
    params = dict(dco_hz=fitted_dco(fit), f_ref_hz=REF_HZ, ratio=RATIO, jitter_ps=AGREE_JITTER_PS,
                  loop_delay_cycles=1, initial_phase_ps=0.0, seed=AGREE_SEED)

    # a first run finds the cycle at which the filter starts
    probe = cycle.run(cycle.CycleParams(**params, jitter_sequence_ps=np.zeros(100)), 100, events=events)
    running = np.flatnonzero(probe.gear == cycle.GEAR_NARROW)
    if len(running) == 0:
        raise LoopError("the cycle mode's filter did not start in the narrow gear")
    shift = int(running[0]) + 1 - AGREE_FIRST_UPDATE
    count = shift + len(offsets_ps)
    sequence = np.zeros(count)
    sequence[shift:] = -np.asarray(offsets_ps)
    events.append((shift + step_at, "phase_step", AGREE_STEP_PS))
    trace = cycle.run(cycle.CycleParams(**params, jitter_sequence_ps=sequence), count, events=events)
    return trace, shift + AGREE_FIRST_UPDATE


def centred_mean(values, window):
    """Mean of each value's neighbourhood of window values, shortened at the ends."""
    values = np.asarray(values, dtype=float)
    kernel = np.ones(window)
    return np.convolve(values, kernel, "same") / np.convolve(np.ones(len(values)), kernel, "same")


def record_gap(first, second, step, window, step_ps):
    """Largest distance between two records' running means after a step, as a share of the step.

    Each record is taken about its own lock point, the median of its last AGREE_TAIL errors, as
    the settling rule takes it, and the means are those of every window cycles from step on.
    """
    means = []
    for values in (first, second):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < step + window + AGREE_TAIL or not np.all(np.isfinite(values)):
            raise LoopError(f"a record of {len(values)} errors is too short or not finite for a gap "
                            f"after cycle {step}")
        running = np.convolve(values, np.ones(window) / window, mode="valid")
        means.append(running[step:] - np.median(values[-AGREE_TAIL:]))
    if len(means[0]) != len(means[1]):
        raise LoopError(f"the records hold {len(first)} and {len(second)} errors, not the same count")
    return float(100 * np.max(np.abs(means[0] - means[1])) / step_ps)


def step_agreement(work, corner, fit, settling, reference):
    """Settling after a 20 ps reference phase step, on the settling deck's blocks and in the cycle mode."""
    work = Path(work)
    vdd = spice.corner(corner)["vdd"]
    config = dict(settling["config"], narrow_start=1,
                  integ_start=cosim.integ_word(settling["fine_end"], settling["frac_end"] / 16 + 1 / 32))
    step_at = AGREE_FIRST_UPDATE + AGREE_LEAD_CYCLES
    edges = step_at + AGREE_AFTER_CYCLES + 1
    jitter, step = reference_delays(edges + 1, step_at)
    # the divided edge starts at the first run's lock point after ref_clk
    phase0 = -(AGREE_START_S + reference["delay_s"] + settling["lock_point_ps"] * 1e-12) * REF_HZ
    stop = AGREE_START_S + edges * REF_PERIOD + 2e-9
    retried = run_phase_model(lambda max_step: step_deck(corner, fit, config, reference, phase0, jitter + step,
                                                         stop, max_step), work, "step", 3600)
    t, (ref_clk, phase, early, clock, n_fine, n_frac, n_prop) = measure.read_wrdata(work / "step.txt", 7)

    # After the held start ref_clk comes earlier by about 6 ps over its first 200 edges. That
    # drift is read from the measured edges, less the jitter and step put into the source, and
    # both loops are given it as part of their reference, so the errors are judged against the
    # reference that the detector sees.
    ideal = AGREE_START_S + reference["delay_s"] + np.arange(edges) * REF_PERIOD
    measured = measure.crossings(t, ref_clk, vdd / 2, "rise")
    measured = measured[measured > AGREE_START_S + 0.5 * REF_PERIOD]
    index = np.round((measured - AGREE_START_S - reference["delay_s"]) / REF_PERIOD).astype(int)
    measured, index = measured[index < edges], index[index < edges]
    if not np.array_equal(index, np.arange(1, edges)):
        raise LoopError(f"ref_clk gave {len(index)} rising edges where {edges - 1} were due, or out of order")
    residual = (measured - ideal[index]) * 1e12 - jitter[index] - step[index]
    drift = centred_mean(residual, AGREE_DRIFT_WINDOW)
    drift = np.concatenate([drift[:1], drift])
    errors = divided_edge_errors(t, phase, ideal + (step[:edges] + drift) * 1e-12) * 1e12

    record = errors[AGREE_FIRST_UPDATE:]
    trace, first = cycle_step_run(fit, config, jitter[:edges] + drift, step_at)
    model_record = trace.time_error_ps[first:] - drift[AGREE_FIRST_UPDATE:]
    spice_cycles, spice_point = measure.step_settling(record, AGREE_LEAD_CYCLES, AGREE_WINDOW,
                                                      AGREE_BAND_PS, AGREE_TAIL)
    cycle_cycles, cycle_point = measure.step_settling(model_record, AGREE_LEAD_CYCLES, AGREE_WINDOW,
                                                      AGREE_BAND_PS, AGREE_TAIL)
    if spice_cycles == 0:
        raise LoopError("the settling deck's running mean never left the band, so the step was not seen")
    error_pct = 100 * abs(cycle_cycles - spice_cycles) / spice_cycles
    gap_pct = record_gap(record, model_record, AGREE_LEAD_CYCLES, AGREE_WINDOW, AGREE_STEP_PS)
    narrow = {}
    try:
        for name, values in (("spice", record), ("cycle", model_record)):
            narrow[name] = measure.step_settling(values, AGREE_LEAD_CYCLES, AGREE_WINDOW,
                                                 AGREE_NARROW_BAND_PS, AGREE_TAIL)[0]
        narrow["error_pct"] = 100 * abs(narrow["cycle"] - narrow["spice"]) / narrow["spice"]
    except (measure.MeasureError, ZeroDivisionError) as error:
        narrow["failed"] = str(error)
    lead = slice(AGREE_LEAD_CYCLES // 2, AGREE_LEAD_CYCLES)
    return dict(config=config, step_ps=AGREE_STEP_PS, jitter_ps=AGREE_JITTER_PS, seed=AGREE_SEED, repeated=retried,
                step_edge=step_at, band_ps=AGREE_BAND_PS, window=AGREE_WINDOW, tail=AGREE_TAIL,
                jitter_rms_ps=float(np.std(jitter[:edges])),
                spice_cycles=spice_cycles, cycle_cycles=cycle_cycles,
                spice_us=spice_cycles * REF_PERIOD * 1e6, cycle_us=cycle_cycles * REF_PERIOD * 1e6,
                settle_error_pct=error_pct, record_gap_pct=gap_pct,
                narrow_band_ps=AGREE_NARROW_BAND_PS, narrow_band=narrow,
                spice_lock_point_ps=spice_point, cycle_lock_point_ps=cycle_point,
                spice_lead_ps=float(np.mean(record[lead]) - spice_point),
                cycle_lead_ps=float(np.mean(model_record[lead]) - cycle_point),
                ref_clk_drift_ps=float(drift[-1] - drift[1]),
                ref_clk_scatter_ps=float(np.std(residual - drift[1:])),
                errors_ps=record.round(3).tolist(), cycle_errors_ps=model_record.round(3).tolist(),
                fine_end=int(round(np.interp(t[-1] - 1e-9, t, n_fine))),
                frac_end=int(round(np.interp(t[-1] - 1e-9, t, n_frac))))


def fold_comparison(work, corner, summary):
    """The in-lock run with every prop unit whole, from the inputs that a bench run recorded in its
    summary, against that run's folded in-lock run."""
    try:
        inputs = [summary[key] for key in ("fit", "settling", "reference", "zero")]
        folded = summary["in_lock"]
    except KeyError as error:
        raise LoopError(f"the bench summary holds no {error}") from error
    whole = in_lock(work, corner, *inputs, fold=False)
    cycles = min(len(whole["phase_errors_ps"]), len(folded["phase_errors_ps"]))
    if cycles < 3:
        raise LoopError(f"the runs hold {cycles} in-lock cycles in common, too few to compare")

    def apart(key, scale=1.0):
        return float(np.max(np.abs(np.subtract(whole[key][:cycles], folded[key][:cycles]))) * scale)

    def gap(key, scale=1.0):
        if whole[key] is None or folded[key] is None:
            return None
        return float((whole[key] - folded[key]) * scale)

    return dict(cycles=cycles, whole=whole,
                same_decisions=whole["decisions"][:cycles] == folded["decisions"][:cycles],
                phase_error_apart_ps=apart("phase_errors_ps"), frequency_apart_hz=apart("frequencies_hz"),
                start_apart_hz=gap("f_start_hz"), held_apart_hz=gap("f_held_hz"),
                trial_miss_apart_ps=gap("trial_miss_ps"), aligned_edge_apart_ps=gap("aligned_edge_s", 1e12),
                drift_hz_per_ns=[whole["drift_hz_per_ns"], folded["drift_hz_per_ns"]],
                power_apart_mw=gap("power_mw"))


def in_lock_fault_count(lock):
    """Wrong divided counts, wrong-sign corrections and unshown decision changes of the in-lock
    run, and one more when its decisions never change, since such a run shows no correction."""
    return (lock["wrong_counts"] + lock["wrong_signs"] + lock["unshown_flips"]
            + int(lock["proportional_flips"] == 0))


def bench_start(argv, description, folder, jobs, comparison=False, tail_case=False):
    """Arguments, checks and work folder of a loop bench command; None when it cannot start."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=spice.bench_corner())
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TOBALO_LOOP_JOBS", str(jobs))))
    if comparison:
        parser.add_argument("--whole-against", metavar="LOOP_JSON", default=None,
                            help="run only the in-lock deck, whole, from the inputs of the bench run that "
                                 "wrote LOOP_JSON at the same corner, and compare it with that run's folded deck")
    if tail_case:
        parser.add_argument("--tail-case", metavar="JSON", default=None,
                            help="write the settling run's tail, as its verdict reads it, to JSON")
    args = parser.parse_args(argv)
    try:
        spice.corner(args.corner)
        spice.kit_root()
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return None, None
    if not COSIM_LIBRARY.is_file():
        print(f"error: {COSIM_LIBRARY} is missing; run make cosim", file=sys.stderr)
        return None, None
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / folder / args.corner)
    work.mkdir(parents=True, exist_ok=True)
    return args, work


def main(argv=None):
    args, work = bench_start(argv, __doc__, "loop", 3, comparison=True)
    if args is None:
        return 2

    if args.whole_against:
        return compare_main(args, work)

    started = time.time()
    fit = fit_dco(work / "dco", args.corner, args.jobs)
    fit_cpu = child_cpu_seconds()

    # The reference's start and the detector's zero do not need the settling run, and the step
    # response needs no transistor run, so each runs beside the stage before it. Their CPU is
    # counted with it.
    side = ThreadPoolExecutor(max_workers=1)
    reference_job = side.submit(reference_and_zero, work, args.corner, fit, max(1, args.jobs - 1))
    settling = settle(work, args.corner, fit)
    reference, zero = reference_job.result()
    settle_cpu = child_cpu_seconds() - fit_cpu
    agreement_job = side.submit(step_agreement, work / "agreement", args.corner, fit, settling, reference)
    lock = in_lock(work, args.corner, fit, settling, reference, zero)
    power, unpowered = locked_power(lock)

    settle_faults = int(not settling["settled"])
    in_lock_faults = in_lock_fault_count(lock)
    faults = settle_faults + in_lock_faults
    summary = dict(corner=args.corner, fit=fit, settling=settling, reference=reference, zero=zero, in_lock=lock,
                   power_mw=power, power_withheld=unpowered,
                   cpu_s=dict(fit=fit_cpu, settling_reference_and_zero=settle_cpu),
                   wall_s=time.time() - started, settle_faults=settle_faults, in_lock_faults=in_lock_faults,
                   lock_faults=faults)
    (work / "loop.json").write_text(json.dumps(summary, indent=1))

    tail = np.array(settling["errors_ps"][-SETTLE_TAIL:]) - settling["lock_point_ps"]
    print(f"band {fit['band']}, fine LSB {fit['lsb_hz'] / 1e3:.2f} kHz, lock code {fit['lock_code']:.1f}, "
          f"prop unit {fit['kprop']:.0f} Hz, frac unit {fit['kfrac']:.0f} Hz")
    print(f"settling run: settled {settling['settled']}, from cycle {settling['settling_cycles']}, "
          f"worst {settling['worst_ps']:.2f} ps in the last {SETTLE_TAIL} cycles, "
          f"early share {settling['early_share']:.3f} against 0.5 +- {settling['share_reach']:.3f} for a locked loop, "
          f"hunt period {settling['hunt_cycles']:.1f} cycles, walk {settling['trend_ps']:+.2f} ps, span {np.ptp(tail):.2f} ps and standard deviation "
          f"{np.std(tail):.2f} ps about the lock point, interpolated ref_clk scatters "
          f"{settling['ref_edge_scatter_ps']:.2f} ps about the source's edges")
    if settling["unsettled_by"]:
        print("settling run not settled, since " + "; ".join(settling["unsettled_by"]))
    if settling["repeated"]:
        print(f"note: the settling run was repeated at a {RETRY_MAX_STEP * 1e12:.0f} ps step ceiling after: "
              f"{settling['repeated']}")
    print(f"reference start phase {reference['phase']:.5f} rad, ref_clk drift "
          f"{reference['drift_s_per_cycle'] * 1e12:.4f} ps a cycle")
    print(f"detector zero {zero['zero_s'] * 1e12:.2f} ps after ref_clk (bracket {zero['bracket_s'] * 1e12:.2f} ps), "
          f"divided edge {zero['clocked_shift_s'] * 1e12:.2f} ps from its idle place once the detector is clocked")
    print(f"transistor dco at the start codes {lock['f_start_hz'] / 1e9:.6f} GHz, start word moved by "
          f"{lock['word_shift'] / 1024:.0f} frac units to {lock['f_moved_hz'] / 1e9:.6f} GHz, then by "
          f"{lock['word_correction'] / 1024:.0f}, held codes {lock['f_held_hz'] / 1e9:.6f} GHz, "
          f"phase walk {lock['trial_walk_ps']:.3f} ps over the trial cycle, first edge aimed "
          f"{lock['aim_from_zero_ps']:.2f} ps from the zero, second trial edge {lock['trial_miss_ps']:.2f} ps off it")
    shifts = lock["shunt_shifts_v"]
    coarse = [volts for node, volts in shifts.items() if node.startswith("xcoarse.")]
    coarse = f"{min(coarse) * 1e3:+.3f} to {max(coarse) * 1e3:+.3f} mV" if coarse else "none"
    print(f"dco slow nodes started moved by the in-lock deck's shunts: tail gate {shifts['xcore.gate'] * 1e3:+.3f} mV, "
          f"coarse nodes {coarse}; ctap moved {shifts['ctap'] * 1e3:+.3f} mV, where the dco deck under the "
          f"in-lock options drifted {lock['ctap_trial_drifts'][0]:+.1f} Hz a ns unmoved and "
          f"{lock['ctap_trial_drifts'][1]:+.1f} at {CTAP_STEP_V * 1e3:g} mV more")
    if lock["folded_groups"]:
        print("prop units folded for the in-lock run (first net, units): "
              + ", ".join(f"{net} {size}" for net, size in lock["folded_groups"]))
    drift = "not measured" if lock["drift_hz_per_ns"] is None else f"{lock['drift_hz_per_ns']:.0f} Hz a ns"
    print(f"in-lock run (narrow gear): {lock['cycles']} cycles, counts {lock['counts']}, "
          f"decisions {lock['decisions']}, {lock['proportional_flips']} decision changes, "
          f"{lock['wrong_signs']} of wrong sign, {lock['unshown_flips']} changes that did not move the frequency "
          f"the right way by more than {lock['tolerance_hz'] / 1e3:.1f} kHz, drift {drift}")
    print("phase error about the detector zero (ps): " + " ".join(f"{error:.2f}" for error in lock["phase_errors_ps"]))
    steps = np.array(lock["mean_steps_ps"])
    shifts = np.array(lock["trap_shifts_hz"])
    print(f"mean time step a cycle {np.mean(steps):.3f} ps (standard deviation {np.std(steps) * 1e3:.1f} fs), "
          f"trapezoidal frequency shift {np.mean(shifts) / 1e6:.3f} MHz, its scatter {np.std(shifts) / 1e3:.1f} kHz "
          f"(largest change {np.max(np.abs(np.diff(shifts))) / 1e3:.1f} kHz)")
    print(f"time points of the in-lock run: {lock['points_before_release']} over "
          f"{lock['simulated_before_release_ns']:.1f} ns before the release, {lock['points_after_release']} over "
          f"{lock['simulated_after_release_ns']:.1f} ns after it")
    drifts = [("ref_clk after its source", lock["ref_clk_drift_ps"]),
              ("divided edge after its tank edge", lock["divider_drift_ps"])]
    print("edge drift a cycle: " + ", ".join(f"{name} {'not measured' if value is None else f'{value:.4f} ps'}"
                                             for name, value in drifts))
    adc_mhz = "no frequency" if lock["adc_hz"] is None else f"{lock['adc_hz'] / 1e6:.3f} MHz"
    print(f"adc clock at ratio {ADC_RATIO} in the in-lock run: {adc_mhz}, "
          f"{lock['adc_periods']} periods, {lock['adc_wrong_counts']} not of {ADC_RATIO} dco periods")
    print("settle_faults (settling run, phase-model dco) and in_lock_faults (in-lock run, every block on "
          "transistors) add up to lock_faults")
    print(f"settle_faults = {settle_faults}")
    print(f"in_lock_faults = {in_lock_faults}")
    print(f"lock_faults = {faults}")
    if unpowered:
        print(f"no power in lock at adc ratio {ADC_RATIO} is given, since {unpowered}")
    else:
        print(f"power in lock at adc ratio {ADC_RATIO}, every block in the in-lock run: {power:.3f} mW")
        print(f"power_mw = {power:.3f}")
    sys.stdout.flush()

    # the step response stands apart from the lock figures above, which are already printed
    try:
        agreement = agreement_job.result()
    except (LoopError, measure.MeasureError, cycle.CycleError, spice.SimulationError) as error:
        print(f"error: step response: {error}", file=sys.stderr)
        return 1
    finally:
        side.shutdown()
    rest_cpu = child_cpu_seconds() - fit_cpu - settle_cpu
    summary["agreement"] = agreement
    summary["cpu_s"]["in_lock_and_step"] = rest_cpu
    (work / "loop.json").write_text(json.dumps(summary, indent=1))
    print_agreement(agreement)
    print(f"cpu seconds: fit {fit_cpu:.0f}, settling run beside the reference's start and the detector zero "
          f"{settle_cpu:.0f}, in-lock run beside the step response {rest_cpu:.0f}")
    return 0


def compare_main(args, work):
    try:
        summary = json.loads(Path(args.whole_against).read_text())
        if summary.get("corner") != args.corner:
            raise LoopError(f"{args.whole_against} holds a run at {summary.get('corner')}, not at {args.corner}")
        before = child_cpu_seconds()
        comparison = fold_comparison(work / "whole", args.corner, summary)
    except (OSError, ValueError, LoopError, measure.MeasureError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    comparison["cpu_s"] = child_cpu_seconds() - before
    (work / "fold_comparison.json").write_text(json.dumps(comparison, indent=1))
    whole = comparison["whole"]
    print(f"in-lock run with the prop units whole against the folded run of {args.whole_against} "
          f"at {args.corner}, over {comparison['cycles']} cycles")
    print(f"whole run: decisions {whole['decisions']}, counts {whole['counts']}, "
          f"faults {in_lock_fault_count(whole)}, {comparison['cpu_s']:.0f} cpu seconds")
    print(f"same decisions: {comparison['same_decisions']}")
    print(f"largest distance of the phase errors {comparison['phase_error_apart_ps']:.3f} ps, of the cycle "
          f"frequencies {comparison['frequency_apart_hz'] / 1e3:.3f} kHz")
    print(f"whole less folded: start codes {comparison['start_apart_hz'] / 1e3:.3f} kHz, held codes "
          f"{comparison['held_apart_hz'] / 1e3:.3f} kHz, trial miss {comparison['trial_miss_apart_ps']:.3f} ps, "
          f"aligned edge {comparison['aligned_edge_apart_ps']:.3f} ps, power {comparison['power_apart_mw']:.3f} mW")
    drifts = ", ".join("not measured" if value is None else f"{value:.1f} Hz a ns"
                       for value in comparison["drift_hz_per_ns"])
    print(f"drift with the code steps taken out, whole and folded: {drifts}")
    return 0


def print_agreement(agreement):
    print(f"step response (settling deck blocks and phase-model dco, against the cycle mode): "
          f"{agreement['step_ps']:.0f} ps reference step at edge {agreement['step_edge']}, white reference jitter "
          f"{agreement['jitter_ps']} ps rms (seed {agreement['seed']}, {agreement['jitter_rms_ps']:.3f} ps drawn), "
          f"settled when the {agreement['window']}-cycle mean stays within {agreement['band_ps']} ps of the "
          f"median of the last {agreement['tail']} cycles")
    print(f"settling after the step: settling deck {agreement['spice_cycles']} cycles "
          f"({agreement['spice_us']:.2f} us), cycle mode {agreement['cycle_cycles']} cycles "
          f"({agreement['cycle_us']:.2f} us), ref_clk drift {agreement['ref_clk_drift_ps']:.2f} ps over the run "
          f"(given to both loops), {agreement['ref_clk_scatter_ps']:.3f} ps scatter about it")
    if agreement["repeated"]:
        print(f"note: the step deck was repeated at a {RETRY_MAX_STEP * 1e12:.0f} ps step ceiling after: "
              f"{agreement['repeated']}")
    narrow = agreement["narrow_band"]
    if "failed" in narrow:
        print(f"within {agreement['narrow_band_ps']} ps: not measured ({narrow['failed']})")
    else:
        print(f"within {agreement['narrow_band_ps']} ps: settling deck {narrow['spice']} cycles, cycle mode "
              f"{narrow['cycle']} cycles, {narrow['error_pct']:.1f} % apart")
    print(f"largest distance of the two records' {agreement['window']}-cycle means after the step, each about "
          f"its own lock point: {agreement['record_gap_pct'] * agreement['step_ps'] / 100:.2f} ps")
    print(f"settle_error_pct = {agreement['settle_error_pct']:.2f}")
    print(f"step_record_gap_pct = {agreement['record_gap_pct']:.2f}")


if __name__ == "__main__":
    sys.exit(main())
