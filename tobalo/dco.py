"""Tuning range, band overlap, fine step and pushing of the whole DCO on transistors."""

import argparse
import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import codes, fold as folding, measure, spice

ROOT = Path(__file__).resolve().parent.parent

BANDS = 64
FINE_TOP = 1023
FIT_CODES = [0, 1, 2, 4, 8, 16, 32]
CHECK_CODES = [31, 63]
LOCK_HZ = 3.2e9
LOCK_ROUNDS = 4
PROP_CENTRE = codes.PROP_CENTRE
SETTLE_NS = 2.5
WINDOW_NS = 3.0
# runs read for frequency alone, which lies within a few kHz of its settled value by 2 ns
FREQUENCY_SETTLE_NS = 2.0
FREQUENCY_WINDOW_NS = 1.0
STEP_PS = 6.0
KICK_MA = 20.0
KICK_PS = 100.0
DRIVER_OHM = 2000
TANK_LOAD_FF = 15.0
BUFFER_BIAS_UA = 100.0
BIAS_UA = 200.0
OXIDE_LIMITS = {"vgs": 1.65, "vgd": 1.65, "vds": 1.8}
FOLDED_BANKS = ("dco_small_bank", "dco_fine_bank")
# The dco and model benches fold the banks, which cuts their CPU time sevenfold. A folded deck
# takes other 6 ps time steps, so a band end can move by up to 4e-5 (tobalo.fold_check at fast),
# as the whole deck's own does when a start voltage moves by 1 nV. A bank whose netlist cannot
# fold (tobalo.fold.whole_reasons) stays whole, and the bench output says why.
BENCH_FOLD = True

# slow nodes inside the dco instance, and the probes that settle them
SLOW_NODES = ["ctap", "xcore.gate"] + [f"xcoarse.{side}{bit}" for bit in range(6) for side in "pn"]
COARSE_NODES = SLOW_NODES[2:]
FIRST_PROBE_NS = 2.5
PROBE_NS = 4.0
QUICK_PROBE_NS = 3.0
FIT_FROM_NS = 1.5
QUICK_FIT_FROM_NS = 1.0
LATE_NS = 1.0
FIT_CYCLES = 5
CTAP_SHARE_GUESS = -0.75

# start-up bypass released in a short run, and the filter's corner from a small-signal sweep
RELEASE_NS = 2.5
RELEASE_STOP_NS = 4.5
RELEASE_EDGE_PS = 50.0
RELEASE_BEFORE_NS = (1.3, 2.45)
RELEASE_AFTER_NS = (2.8, 4.5)
FILTER_SWEEP_HZ = (10.0, 1e8)

# pushing steps at band 32, fine 0
PUSH_SETTING = (32, 0)
TAIL_STEP_UA = 10.0
CORE_STEP_V = 0.02


class BenchError(RuntimeError):
    pass


def is_placeholder(cell):
    path = ROOT / "circuits" / f"{cell}.spice"
    return "placeholder" in path.read_text()


def setting(coarse, fine, frac=0, prop=PROP_CENTRE):
    return {"coarse": coarse, "fine": fine, "frac": frac, "prop": prop}


def deck_lines(settings, prefix="", buffers=True, fold=False):
    """Lines that set every code net of the DCO for one setting.

    With buffers, each net is driven by its own sg13g2_buf_1 with its input tied to vdd or vss, as
    the logic drives it. Without, each net is tied to its rail through 2 kohm, a little above the
    buffer's own 1.0 to 1.7 kohm at DC, which saves 552 devices in a deck that holds its codes still.
    With fold, the net that carries a folded group of bank units is tied by that many 2 kohm
    resistors in parallel (m=), so it sees the same voltage as each net it stands for.
    """
    if fold and buffers:
        raise BenchError("the banks fold only where their code nets are tied to a rail, not buffered")
    level = codes.levels(settings["coarse"], settings["fine"], settings["frac"], settings["prop"])
    if fold:
        whole = whole_banks()
        ties = folding.ties(level, [cell for cell in FOLDED_BANKS if cell not in whole])
    else:
        ties = {}
    lines = []
    for net in codes.nets():
        rail = "vdd" if level[net] else "vss"
        if buffers:
            lines.append(f"xdrv_{prefix}{net} {prefix}{net} {rail} vdd vss sg13g2_buf_1")
        elif net in ties:
            lines.append(f"r_{prefix}{net} {prefix}{net} {rail} {DRIVER_OHM} m={ties[net]}")
        else:
            lines.append(f"r_{prefix}{net} {prefix}{net} {rail} {DRIVER_OHM}")
    return lines


told_whole = set()
told_lock = threading.Lock()


def whole_banks():
    """Banks that the folded decks keep whole, with the reason. Each reason is printed once."""
    try:
        whole = folding.whole_reasons(FOLDED_BANKS)
    except (folding.FoldError, OSError) as error:
        raise BenchError(f"the banks cannot fold: {error}") from error
    with told_lock:
        for cell, reason in whole.items():
            if (cell, reason) not in told_whole:
                told_whole.add((cell, reason))
                print(f"note: {cell} is simulated whole in the folded decks, since {reason}", flush=True)
    return whole


def folded_lines(settings, parent=True):
    """Folded banks, and the dco parent that places them, for one setting."""
    level = codes.levels(settings["coarse"], settings["fine"], settings["frac"], settings["prop"])
    whole = whole_banks()
    try:
        return folding.definitions(level, parent, FOLDED_BANKS, whole)
    except (folding.FoldError, OSError) as error:
        raise BenchError(f"the banks cannot fold: {error}") from error


def instance_line(prefix="", supply="vdd", master="dco"):
    words = [f"{prefix}tank_p", f"{prefix}tank_n", f"{prefix}en", f"{prefix}tail_bypass", f"{prefix}ibias"]
    words += [prefix + net for net in codes.nets()] + [supply, "vss", master]
    return spice.wrap(words, f"x{prefix}dco").rstrip("\n").split("\n")


def load_lines(bias_block):
    """Tank loads: two dco_buffer inputs, or 15 fF stand-ins while that cell is a placeholder."""
    if is_placeholder("dco_buffer"):
        return [
            f"cload_p tank_p vss {TANK_LOAD_FF}f",
            f"cload_n tank_n vss {TANK_LOAD_FF}f",
        ], "note: dco_buffer is a placeholder, so each tank node is loaded by 15 fF"
    lines = []
    for index in range(2):
        lines += [
            f"xbuf{index} tank_p tank_n out_p{index} out_n{index} ibias_buf{index} vdd vss dco_buffer",
            f"cout_p{index} out_p{index} vss 10f",
            f"cout_n{index} out_n{index} vss 10f",
        ]
        if not bias_block:
            lines.append(f"ibuf{index} vdd ibias_buf{index} {BUFFER_BIAS_UA}u")
    return lines, None


def bias_lines():
    """The DCO's 200 uA from the bias block once it is real, else from an ideal sink."""
    if is_placeholder("bias"):
        return [f"ibias ibias vss {BIAS_UA}u"], \
            "note: bias is a placeholder, so an ideal 200 uA sink feeds ibias", False
    lines = ["xbias vdd vss en ibias ibias_buf0 ibias_buf1 ibias_cml0 ibias_cml1 bias"]
    # the cml outputs feed nmos mirror diodes in the divider; one such diode stands in for each
    for index in range(2):
        lines.append(f"xcml_diode{index} ibias_cml{index} ibias_cml{index} vss vss sg13_lv_nmos "
                     "w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    return lines, None, True


def deck(settings, corner="typical", buffers=False, stop_ns=None, state=None, slow=False,
         tail_ua=0.0, core_offset_v=0.0, operating_point=False, fold=False, release_ns=None):
    """A transient deck of the whole DCO at one setting, started from a tank kick.

    state gives the slow nodes their initial values (see settled_state). tail_ua sinks that much
    more from ibias and core_offset_v moves vdd_core, both for the pushing runs. fold places the
    small bank and the fine segments with each group of equal units folded into one (tobalo.fold).
    tail_bypass is tied low, or with release_ns held high by a kit buffer that lets it fall then.
    """
    bias, bias_note, bias_block = bias_lines()
    loads, load_note = load_lines(bias_block)
    stop_ns = SETTLE_NS + WINDOW_NS if stop_ns is None else stop_ns
    lines = [f"dco at coarse {settings['coarse']} fine {settings['fine']} "
             f"frac {settings['frac']} prop {settings['prop']}"]
    lines.append(spice.prelude(corner).rstrip())
    lines.append(spice.parent("dco").rstrip())
    if fold:
        lines += folded_lines(settings)
    core = "{vdd}" if core_offset_v == 0 else f"{{vdd{core_offset_v:+.6g}}}"
    # the dco has a supply source of its own, since on a vdd shared with the buffers the operating
    # point has settled with the core unpowered
    lines += ["vsupply vdd 0 {vdd}", f"vcore vdd_core 0 {core}", "vground vss 0 0",
              f"r_en en vdd {DRIVER_OHM}"]
    if release_ns is None:
        lines.append(f"r_bypass tail_bypass vss {DRIVER_OHM}")
    else:
        fall = f"{release_ns * 1e3 + RELEASE_EDGE_PS:.1f}p"
        lines += [f"vbypass bypass_in 0 pwl(0 {{vdd}} {release_ns * 1e3:.1f}p {{vdd}} {fall} 0)",
                  "xdrv_bypass tail_bypass bypass_in vdd vss sg13g2_buf_1"]
    lines += bias + loads
    if tail_ua:
        lines.append(f"ipush ibias vss {tail_ua:.6g}u")
    lines += instance_line(supply="vdd_core", master=folding.FOLDED_PARENT if fold else "dco")
    lines += deck_lines(settings, buffers=buffers, fold=fold)
    lines += ["", f"ikick tank_n tank_p pulse(0 {KICK_MA}m 10p 10p 10p {KICK_PS}p 1)"]
    if state:
        lines.append(ic_line(state))
    lines += [".option method=trap"]
    nodes = SLOW_NODES if slow else SLOW_NODES[:2]
    probes = "v(tank_p) v(tank_n) v(vdd_core) i(vcore) " + " ".join(f"v(xdco.{node})" for node in nodes)
    lines += [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames"]
    if operating_point:
        lines += ["op", "wrdata op.txt " + " ".join(f"v(xdco.{node})" for node in SLOW_NODES)]
    lines += [
        f"tran {STEP_PS}p {stop_ns:g}n 0 {STEP_PS}p",
        f"wrdata wave.txt {probes}",
        ".endc",
        ".end",
    ]
    notes = [note for note in (load_note, bias_note) if note]
    return "\n".join(lines) + "\n", notes


def ic_line(state, instance="xdco"):
    """One .ic card that starts every slow node of the dco instance at its settled value."""
    words = []
    for node, volts in state.items():
        if not math.isfinite(volts):
            raise BenchError(f"the settled value of {node} is not a number")
        words.append(f"v({instance}.{node})={volts:.9f}")
    if not words:
        raise BenchError("the settled state holds no node")
    return spice.wrap(words, ".ic").rstrip("\n")


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path} holds no usable waveform")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_operating_point(path):
    """Slow-node voltages from the op.txt that a probe deck writes before its transient."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise BenchError(f"{path} holds {len(rows)} lines, not a header and one row")
    names, values = rows
    if len(values) != len(names):
        raise BenchError(f"{path} has {len(names)} names but {len(values)} values")
    try:
        table = dict(zip(names, (float(value) for value in values)))
    except ValueError as error:
        raise BenchError(f"{path} holds a value that is not a number") from error
    volts = {}
    for node in SLOW_NODES:
        name = f"v(xdco.{node})"
        if name not in table or not math.isfinite(table[name]):
            raise BenchError(f"{path} holds no operating point for {name}")
        volts[node] = table[name]
    return volts


def checked_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise BenchError(f"time and value must be one-dimensional and of equal length, not {t.shape} and {v.shape}")
    if len(t) < 8:
        raise BenchError(f"a waveform of {len(t)} points is too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("time must rise strictly")
    return t, v


def fine_crossings(t, v, edge="rise", order=7):
    """Zero crossings of v, each a root of the polynomial through the order + 1 samples around it.

    Linear interpolation of a 6 ps trapezoidal waveform errs by a fraction of a femtosecond, and
    the crossings sweep through the time grid every few ns, so a fit of those periods shows a
    false drift of kHz a ns. The polynomial brings this down to a few Hz a ns.
    """
    t, v = checked_wave(t, v)
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= 0
    index = np.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    before = (order - 1) // 2
    offsets = np.arange(-before, order + 1 - before)
    index = index[(index - before >= 0) & (index + offsets[-1] < len(t))]
    if len(index) == 0:
        return np.zeros(0)
    scale = t[index + 1] - t[index]
    x = (t[index[:, None] + offsets] - t[index][:, None]) / scale[:, None]
    y = v[index[:, None] + offsets]
    coefficients = np.linalg.solve(x[..., None] ** np.arange(order + 1), y[..., None])[..., 0]
    powers = np.arange(order + 1)
    root = -v[index] / (v[index + 1] - v[index])
    linear = root.copy()
    for _ in range(8):
        value = np.sum(coefficients * root[:, None] ** powers, axis=1)
        slope = np.sum(coefficients[:, 1:] * powers[1:] * root[:, None] ** powers[:-1], axis=1)
        root = root - value / slope
    root = np.where(np.isfinite(root) & (np.abs(root - linear) < 0.5), root, linear)
    return t[index] + root * scale


def cycle_means(t, v, edges):
    """Mean of v between successive edges, from the exact integral of its linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise BenchError("the cycle edges must lie inside the waveform")
    steps = np.diff(t)
    total = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * steps)])
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, len(t) - 2)
    into = edges - t[index]
    rate = (v[index + 1] - v[index]) / steps[index]
    integral = total[index] + v[index] * into + 0.5 * rate * into ** 2
    return np.diff(integral) / np.diff(edges)


def drift_fit(t, v):
    """Drift of the frequency of v and its standard error, both in Hz a ns.

    A frequency that moves along a straight line in time puts the crossings on a parabola in
    their count, so the rising and falling crossings are fitted together by one parabola, with
    an offset of their own for the falling ones to take up an uneven duty cycle.
    """
    rises = fine_crossings(t, v, "rise")
    falls = fine_crossings(t, v, "fall")
    if min(len(rises), len(falls)) < 3:
        raise BenchError("fewer than three rising or falling edges: no drift can be measured")
    half = 0.5 if falls[0] > rises[0] else -0.5
    count = np.concatenate([np.arange(len(rises)), np.arange(len(falls)) + half])
    count = count - count.mean()
    times = np.concatenate([rises, falls])
    times = times - times.mean()
    columns = np.column_stack([np.ones_like(count), np.r_[np.zeros(len(rises)), np.ones(len(falls))],
                               count, count ** 2])
    fit = np.linalg.lstsq(columns, times, rcond=None)[0]
    residual = times - columns @ fit
    variance = np.sum(residual ** 2) / (len(times) - len(fit))
    spread = math.sqrt(variance * np.linalg.inv(columns.T @ columns)[3, 3])
    period = fit[2]
    return float(-2 * fit[3] / period ** 3 * 1e-9), float(2 * spread / period ** 3 * 1e-9)


def frequency_drift(t, v):
    """Drift of the frequency of v in Hz a ns."""
    return drift_fit(t, v)[0]


def tank_figures(wave, settle_ns=SETTLE_NS, drift=True):
    """Frequency, amplitude, common mode and supply current over the window after settling."""
    t = wave["time"]
    keep = t >= settle_ns * 1e-9
    t = t[keep]
    differential = wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep]
    edges = fine_crossings(t, differential, "rise")
    if len(edges) < 2:
        raise BenchError("fewer than two rising edges in the window: no frequency can be measured")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    single = wave["v(tank_p)"][keep]
    figures = {
        "frequency_hz": frequency,
        "amplitude_v": 0.5 * (single.max() - single.min()),
        "common_mode_v": float(np.mean(0.5 * (wave["v(tank_p)"][keep] + wave["v(tank_n)"][keep]))),
        "core_ma": float(-np.mean(wave["i(vcore)"][keep]) * 1e3),
    }
    if "v(xdco.xcore.gate)" in wave:
        figures["gate_v"] = float(np.mean(wave["v(xdco.xcore.gate)"][keep]))
    figures["drift_hz_per_ns"], figures["drift_error_hz_per_ns"] = drift_fit(t, differential) if drift else (None, None)
    return figures


# settled start
# The swing pulls ctap about 120 mV below its operating point within a ns, and Cgd of the tail
# couples that step onto the tail gate. The coarse branch nodes behind 180 kohm shift by about
# 2 mV as the swing builds up and settle in 10 to 300 ns. The tail gate's filter settles in
# about 7 us, far too long for a transient, but it carries no current but leakage, so the gate
# settles at its operating point with ctap held at its oscillating mean. In the part the start-up
# bypass holds the gate there until its release, which moves the gate by the switch's charge and
# by the leakage's drop across the filter resistor, and the gate then relaxes with the filter's
# time constant. Every transient therefore starts these nodes from .ic values that put them at
# that state once the swing is up, and short probes find those values.

def probe(settings, folder, corner, state, stop_ns, fit_from_ns, operating_point=False, **variant):
    """One short transient of the slow nodes, summed up by probe_summary."""
    text, _ = deck(settings, corner, stop_ns=stop_ns, state=state, slow=True,
                   operating_point=operating_point, **variant)
    folder = Path(folder)
    spice.run(text, folder, name="probe")
    wave = read_wave(folder / "wave.txt")
    summary = probe_summary(wave, stop_ns, fit_from_ns)
    if operating_point:
        summary["op"] = read_operating_point(folder / "op.txt")
    return summary


def probe_summary(wave, stop_ns, fit_from_ns=None):
    """Start values, cycle means and late means of the slow nodes, and a line fitted to each.

    Each node's cycle means from fit_from_ns on are fitted by a line in time plus a share of
    ctap's mean. For the gate that share is the coupling through Cgd of the tail. A coarse node
    moves with the swing's amplitude as it settles, and ctap does too, so there the share takes up
    the amplitude's tail, which a line alone would read as a slope.
    """
    t = wave["time"]
    names = {node: f"v(xdco.{node})" for node in SLOW_NODES}
    missing = [name for name in names.values() if name not in wave]
    if missing:
        raise BenchError(f"the probe did not record {missing[0]}")
    every_edge = fine_crossings(t, wave["v(tank_p)"] - wave["v(tank_n)"], "rise")
    first_ns = stop_ns - LATE_NS if fit_from_ns is None else min(stop_ns - LATE_NS, fit_from_ns)
    edges = every_edge[every_edge >= first_ns * 1e-9]
    if len(edges) < 3:
        raise BenchError(f"the probe holds fewer than two whole cycles in its last {LATE_NS} ns")
    middles_ns = 0.5 * (edges[1:] + edges[:-1]) * 1e9
    means = {node: cycle_means(t, wave[name], edges) for node, name in names.items()}
    late = middles_ns >= stop_ns - LATE_NS
    summary = {
        "start": {node: float(wave[name][0]) for node, name in names.items()},
        "time_ns": middles_ns, "means": means,
        "ctap_late": float(np.mean(means["ctap"][late])),
        "gate_late": float(np.mean(means["xcore.gate"][late])),
        "level": {}, "slope": {},
    }
    if fit_from_ns is None:
        return summary

    keep = middles_ns >= fit_from_ns
    fit_means = means
    if np.count_nonzero(keep) < FIT_CYCLES:
        # A low band at a slow corner can leave a short probe with fewer whole cycles than the
        # fit needs after fit_from_ns, so the fit then takes the last FIT_CYCLES cycles from
        # half that time on.
        edges = every_edge[every_edge >= 0.5 * fit_from_ns * 1e-9]
        if len(edges) < FIT_CYCLES + 1:
            raise BenchError(f"the probe holds {len(edges) - 1} whole cycles after {0.5 * fit_from_ns} ns")
        middles_ns = 0.5 * (edges[1:] + edges[:-1]) * 1e9
        fit_means = {node: cycle_means(t, wave[name], edges) for node, name in names.items()}
        keep = np.arange(len(middles_ns)) >= len(middles_ns) - FIT_CYCLES
    time_ns = middles_ns[keep]
    columns = np.column_stack([np.ones_like(time_ns), time_ns, fit_means["ctap"][keep] - summary["ctap_late"]])
    for node in SLOW_NODES[1:]:
        fit = np.linalg.lstsq(columns, fit_means[node][keep], rcond=None)[0]
        summary["level"][node] = float(fit[0])
        summary["slope"][node] = float(fit[1])
        if node == "xcore.gate":
            summary["gate_coupling"] = float(fit[2])
    return summary


def window_mean(summary, node, start_ns, stop_ns):
    keep = (summary["time_ns"] >= start_ns) & (summary["time_ns"] <= stop_ns)
    if not np.any(keep):
        raise BenchError(f"the probe holds no whole cycle from {start_ns} to {stop_ns} ns")
    return float(np.mean(summary["means"][node][keep]))


def coarse_coupling(first, second):
    """Share of a ctap step that reaches each coarse node, from two probes that start ctap apart.

    The two probes are compared over the first's last ns. The share is held between 0 and 1,
    since the node is a capacitive divider from the tank.
    """
    step = ((first["ctap_late"] - first["start"]["ctap"])
            - (second["ctap_late"] - second["start"]["ctap"]))
    if abs(step) < 1e-3:
        raise BenchError("the first two probes start ctap too close together to read the coupling")
    start_ns = FIRST_PROBE_NS - LATE_NS
    coupling = {}
    for node in COARSE_NODES:
        moved = (window_mean(first, node, start_ns, FIRST_PROBE_NS)
                 - window_mean(second, node, start_ns, FIRST_PROBE_NS))
        coupling[node] = float(np.clip(moved / step, 0.0, 1.0))
    return coupling


def shifts(summary, coupling):
    """Step that the build-up alone gives each slow node, without the part coupled from ctap."""
    moved = summary["ctap_late"] - summary["start"]["ctap"]
    shares = dict(coupling, **{"xcore.gate": summary["gate_coupling"]})
    return {node: summary["level"][node] - summary["start"][node] - shares[node] * moved
            for node in SLOW_NODES[1:]}


def secant_root(first, second):
    """Root of the straight line through two (x, y) points."""
    (x0, y0), (x1, y1) = first, second
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
        raise BenchError("a secant point is not finite")
    if y1 == y0:
        raise BenchError("the secant points have equal values, so the line has no root")
    return x1 - y1 * (x1 - x0) / (y1 - y0)


def line_at(times_ns, values, at_ns):
    """Value at at_ns of the straight line fitted to values against times_ns."""
    times_ns = np.asarray(times_ns, dtype=float)
    values = np.asarray(values, dtype=float)
    if times_ns.shape != values.shape or len(times_ns) < 3:
        raise BenchError(f"a line needs at least three points, not {len(times_ns)}")
    slope, offset = np.polyfit(times_ns, values, 1)
    return float(offset + slope * at_ns)


def release_shift(wave, release_ns=RELEASE_NS, before_ns=RELEASE_BEFORE_NS, after_ns=RELEASE_AFTER_NS):
    """Step of the tail gate's cycle mean at the bypass's release, in volts.

    A line is fitted to the gate's cycle means on each side of the release, clear of the edge,
    and the step is the difference of the two lines at the release.
    """
    t = wave["time"]
    name = "v(xdco.xcore.gate)"
    if name not in wave:
        raise BenchError(f"the release run did not record {name}")
    edges = fine_crossings(t, wave["v(tank_p)"] - wave["v(tank_n)"], "rise")
    if len(edges) < 3:
        raise BenchError("the release run holds fewer than two whole cycles")
    middles_ns = 0.5 * (edges[1:] + edges[:-1]) * 1e9
    means = cycle_means(t, wave[name], edges)
    sides = []
    for low, high in (before_ns, after_ns):
        keep = (middles_ns >= low) & (middles_ns <= high)
        if np.count_nonzero(keep) < 3:
            raise BenchError(f"the release run holds {np.count_nonzero(keep)} whole cycles from {low} to {high} ns")
        sides.append(line_at(middles_ns[keep], means[keep], release_ns))
    return sides[1] - sides[0]


def release_run(settings, folder, corner, state, **variant):
    """The gate's move at the bypass's release from its settled level with the bypass open.

    The run starts with the bypass closed and the gate free, so the operating point puts it at
    its closed level, and releases the bypass at RELEASE_NS.
    """
    start = {node: volts for node, volts in state.items() if node != "xcore.gate"}
    text, _ = deck(settings, corner, stop_ns=RELEASE_STOP_NS, state=start, operating_point=True,
                   release_ns=RELEASE_NS, **variant)
    folder = Path(folder)
    spice.run(text, folder, name="release")
    closed = read_operating_point(folder / "op.txt")["xcore.gate"]
    charge = release_shift(read_wave(folder / "wave.txt"))
    return {"closed_v": closed, "charge_v": charge}


def filter_deck(corner, ctap_v):
    """Small-signal deck of the tail gate against the diode node, with the bypass open and the
    tank and ctap held at ctap's oscillating mean."""
    bias, _, _ = bias_lines()
    low, high = FILTER_SWEEP_HZ
    lines = ["dco tail gate filter", spice.prelude(corner).rstrip(), "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"r_en en vdd {DRIVER_OHM}", f"r_bypass tail_bypass vss {DRIVER_OHM}", *bias,
             "xcore tank_p tank_n ctap en tail_bypass ibias vdd vss dco_core",
             f"vhold_p tank_p 0 dc {ctap_v:.4f}", f"vhold_n tank_n 0 dc {ctap_v:.4f}",
             f"vhold_c ctap 0 dc {ctap_v:.4f}", "iprobe vss ibias dc 0 ac 1u",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac dec 20 {low:g} {high:g}",
             "let gain = mag(v(xcore.gate)) / mag(v(ibias))",
             "wrdata filter.txt gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_tau(frequency, gain):
    """Time constant in s of a first-order low pass from its gain over frequency.

    The corner is where the gain falls to 1/sqrt(2) of its value at the lowest frequency, read by
    interpolation in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise BenchError("the filter sweep needs frequencies and gains of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise BenchError("the filter sweep holds a value that is not finite or a frequency out of order")
    if not gain[0] > 0:
        raise BenchError("the filter passes nothing at its lowest frequency")
    level = gain / gain[0]
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the filter's gain does not fall 3 dB inside the sweep")
    index = below[0]
    share = (level[index - 1] - 1 / math.sqrt(2)) / (level[index - 1] - level[index])
    corner = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return 1 / (2 * math.pi * corner)


def measure_filter(corner, folder, ctap_v):
    folder = Path(folder)
    spice.run(filter_deck(corner, ctap_v), folder, name="filter")
    wave = read_wave(folder / "filter.txt")
    names = [name for name in wave if name != "frequency"]
    if "frequency" not in wave or names != ["gain"]:
        raise BenchError(f"{folder / 'filter.txt'} holds no gain against frequency")
    return filter_tau(wave["frequency"], wave["gain"])


def release_settling(reference, pushes):
    """Frequency step at the bypass's release and its drift, from the gate's pull on frequency.

    pushes holds the tank figures of tail_low and tail_high, whose ibias steps move the tail gate
    as the release does. The step relaxes with the filter's time constant.
    """
    try:
        low, high = pushes["tail_low"], pushes["tail_high"]
        points = ((float(low["gate_v"]), float(low["frequency_hz"])),
                  (float(high["gate_v"]), float(high["frequency_hz"])))
        move = float(reference["gate_offset"])
        tau_s = float(reference["tau_ns"]) * 1e-9
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the release settling lacks a figure: {error}") from error
    per_volt = sensitivity(*points)
    if not (math.isfinite(move) and tau_s > 0):
        raise BenchError(f"the gate's release move {move} or time constant {tau_s} s is not usable")
    step = per_volt * move
    return {"hz_per_v": per_volt, "step_hz": step, "tau_s": tau_s, "drift_hz_per_ns": -step / tau_s * 1e-9}


def ctap_share(first, second, fallback):
    """How far ctap's oscillating mean moves for each volt on the tail gate."""
    (gate0, ctap0), (gate1, ctap1) = first, second
    if abs(gate1 - gate0) < 50e-6:
        return fallback
    return (ctap1 - ctap0) / (gate1 - gate0)


def settled_from(summary, op, gate, share, coupling, ctap_offset=0.0):
    """Initial values that put every slow node at its settled level once the swing has built up.

    gate is the settled tail gate and share ctap's movement per volt on the gate. Each coarse node
    settles at its operating point, because its mean current through 180 kohm must vanish.
    """
    step = shifts(summary, coupling)
    ctap = summary["ctap_late"] + share * (gate - summary["gate_late"]) + ctap_offset
    state = {"ctap": ctap, "xcore.gate": gate - step["xcore.gate"]}
    for node in COARSE_NODES:
        state[node] = op[node] - step[node]
    return state


def settle(settings, folder, corner="typical", reference=None, **variant):
    """Settled slow-node state of one setting just after the bypass's release, and what it teaches
    about the others.

    Without a reference, two probes, a release run and a small-signal run of the filter are made.
    The first probe starts from the operating point and gives the operating point and a first
    ctap mean. The second starts ctap there and the coarse nodes at their operating points, and
    the two give the coarse nodes' coupling to ctap. The second's operating point, with ctap held
    at its mean, places the settled gate, and the release run gives the gate's move from it.
    With a reference from another setting, one probe runs from its state, and the gate's offset
    from its operating point, ctap's movement with the gate and the couplings are reused.
    """
    folder = Path(folder)
    if reference is not None:
        return quick_settle(settings, folder, corner, reference, **variant), reference

    first = probe(settings, folder / "probe1", corner, None, FIRST_PROBE_NS, None, **variant)
    op = first["start"]

    state = {"ctap": first["ctap_late"]}
    state.update({node: op[node] for node in COARSE_NODES})
    second = probe(settings, folder / "probe2", corner, state, PROBE_NS, FIT_FROM_NS, operating_point=True,
                   **variant)
    coupling = coarse_coupling(first, second)
    share = ctap_share((first["gate_late"], first["ctap_late"]), (second["gate_late"], second["ctap_late"]),
                       CTAP_SHARE_GUESS)
    held = second["op"]["xcore.gate"]

    release = release_run(settings, folder / "release", corner, settled_from(second, op, held, share, coupling),
                          **variant)
    move = release["closed_v"] + release["charge_v"] - held
    state = settled_from(second, op, held + move, share, coupling)
    tau = measure_filter(corner, folder / "filter", state["ctap"])

    # a quick probe reads ctap a ns earlier than the second, while its build-up tail still lingers
    quick_late = window_mean(second, "ctap", QUICK_PROBE_NS - LATE_NS, QUICK_PROBE_NS)
    reference = {
        "gate_offset": move,
        "release": dict(release, held_v=held),
        "ctap_share": share,
        "ctap_tail": second["ctap_late"] - quick_late,
        "tau_ns": tau * 1e9,
        "coupling": coupling,
        "state": dict(state),
        "coarse": settings["coarse"],
    }
    return state, reference


def by_state(values, reference_coarse, coarse):
    """Values learnt per coarse node at one band, carried to another band.

    A node whose bit is in the same state keeps its own value, and any other takes the mean over
    the reference's nodes in its state, because an open and a closed branch differ.
    """
    means = {}
    for level in (0, 1):
        found = [value for node, value in values.items() if (reference_coarse >> int(node[-1]) & 1) == level]
        means[level] = float(np.mean(found)) if found else float(np.mean(list(values.values())))
    carried = {}
    for node, value in values.items():
        level = coarse >> int(node[-1]) & 1
        carried[node] = value if (reference_coarse >> int(node[-1]) & 1) == level else means[level]
    return carried


def quick_settle(settings, folder, corner, reference, **variant):
    """Settled state from one probe and what the reference setting taught."""
    vdd = spice.corner(corner)["vdd"]
    learnt = reference["state"]
    rails = {node: vdd * (reference["coarse"] >> int(node[-1]) & 1) for node in COARSE_NODES}
    offsets = by_state({node: learnt[node] - rails[node] for node in COARSE_NODES},
                       reference["coarse"], settings["coarse"])
    coupling = by_state(reference["coupling"], reference["coarse"], settings["coarse"])

    # the gate is left to its own operating point, since a pushing step moves it by mV
    state = {"ctap": learnt["ctap"]}
    for node in COARSE_NODES:
        state[node] = vdd * (settings["coarse"] >> int(node[-1]) & 1) + offsets[node]
    summary = probe(settings, folder / "probe", corner, state, QUICK_PROBE_NS, QUICK_FIT_FROM_NS,
                    operating_point=True, **variant)
    op = summary["op"]
    gate = op["xcore.gate"] + reference["gate_offset"]
    return settled_from(summary, op, gate, reference["ctap_share"], coupling, reference["ctap_tail"])


def settled_state(settings, folder, corner="typical", reference=None, **variant):
    """Slow-node voltages inside the dco instance, keyed by node path, for a settled start."""
    return settle(settings, folder, corner, reference, **variant)[0]


def simulate(settings, folder, corner="typical", buffers=False, state=None, reference=None,
             settle_ns=SETTLE_NS, window_ns=WINDOW_NS, drift=True, **variant):
    """Tank figures and core stress of one transient of the whole DCO, from a settled start.

    Without a state, settle finds one first (three probes, or one with a reference). Without
    drift, the run is read for its frequency alone and its drift is None.
    """
    folder = Path(folder)
    if state is None:
        state = settled_state(settings, folder / "settle", corner, reference, **variant)
    text, notes = deck(settings, corner, buffers, stop_ns=settle_ns + window_ns, state=state, **variant)
    spice.run(text, folder, name="dco")
    wave = read_wave(folder / "wave.txt")
    figures = tank_figures(wave, settle_ns, drift)
    figures["stress"] = oxide_stress(wave)
    figures["notes"] = notes
    figures["state"] = state
    return figures


def oxide_stress(wave):
    """Largest |V_GS|, |V_GD| and |V_DS| over the run of the pair and the tail."""
    tank_p, tank_n = wave["v(tank_p)"], wave["v(tank_n)"]
    ctap, gate, vdd = wave["v(xdco.ctap)"], wave["v(xdco.xcore.gate)"], wave["v(vdd_core)"]
    pairs = [(tank_n, tank_p, 0.0), (tank_p, tank_n, 0.0), (gate, ctap, vdd)]
    worst = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
    for g, d, s in pairs:
        worst["vgs"] = max(worst["vgs"], float(np.max(np.abs(g - s))))
        worst["vgd"] = max(worst["vgd"], float(np.max(np.abs(g - d))))
        worst["vds"] = max(worst["vds"], float(np.max(np.abs(d - s))))
    return worst


def frequency(settings, work, corner="typical", jobs=1, reference=None, fold=False):
    """Simulated frequency in Hz of the whole DCO at each setting, in order.

    The first setting is settled by three probes unless a reference is given, and the others by
    one probe each with what it taught.
    """
    work = Path(work)
    for item in settings:
        codes.levels(item["coarse"], item["fine"], item["frac"], item["prop"])
    results = {}
    if reference is None:
        state, reference = settle(settings[0], work / "point000" / "settle", corner, fold=fold)
        results[0] = simulate(settings[0], work / "point000", corner, state=state, fold=fold)["frequency_hz"]

    def one(index):
        return simulate(settings[index], work / f"point{index:03d}", corner, reference=reference,
                        fold=fold)["frequency_hz"]

    rest = [index for index in range(len(settings)) if index not in results]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        results.update(zip(rest, pool.map(one, rest)))
    return [results[index] for index in range(len(settings))]


def sensitivity(low, high):
    """Slope between two (cause, frequency) points."""
    (cause0, frequency0), (cause1, frequency1) = low, high
    values = (cause0, frequency0, cause1, frequency1)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"a pushing point is not a pair of finite numbers: {low}, {high}")
    if cause1 == cause0:
        raise BenchError("the pushing steps do not move their cause")
    return (frequency1 - frequency0) / (cause1 - cause0)


def pushing(runs, tail_step_ua=TAIL_STEP_UA, core_step_v=CORE_STEP_V):
    """Frequency pushing by the tail current (MHz/mA) and by vdd_core (MHz/V).

    runs holds the tank figures of tail_low, tail_high, core_low and core_high, stepped by
    -tail_step_ua, +tail_step_ua, -core_step_v and +core_step_v. The tail current is the core
    supply current less the mirror diode's, and the diode carries the bias current and the step.
    """
    missing = [name for name in ("tail_low", "tail_high", "core_low", "core_high") if name not in runs]
    if missing:
        raise BenchError(f"the pushing run {missing[0]} is missing")
    try:
        tail = {name: float(runs[name]["core_ma"]) - sign * tail_step_ua / 1e3
                for name, sign in (("tail_low", -1), ("tail_high", 1))}
        hertz = {name: float(runs[name]["frequency_hz"]) for name in runs}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"a pushing run lacks its frequency or core current: {error}") from error
    per_ma = sensitivity((tail["tail_low"], hertz["tail_low"]), (tail["tail_high"], hertz["tail_high"]))
    per_v = sensitivity((-core_step_v, hertz["core_low"]), (core_step_v, hertz["core_high"]))
    return {"mhz_per_ma": per_ma / 1e6, "mhz_per_v": per_v / 1e6,
            "tail_span_ma": tail["tail_high"] - tail["tail_low"]}


def mirrored(centre, high):
    """State of a step downward, mirrored about the centre from the state of the step upward.

    The tail gate is left out, so it starts at its own operating point, because the mirror's
    square law bends the gate's step by a few percent, while at typical the gate settles within
    a few uV of its operating point.
    """
    return {node: 2 * centre[node] - high[node] for node in centre if node != "xcore.gate"}


def band_overlaps(bottoms, tops):
    """Overlap of each band with the next as a share of its own span, in percent."""
    bottoms = np.asarray(bottoms, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if bottoms.ndim != 1 or bottoms.shape != tops.shape or len(bottoms) < 2:
        raise BenchError("band edges must be two equal lists of at least two bands")
    try:
        return np.array([measure.band_overlap_pct(bottoms[band:band + 2], tops[band:band + 2])
                         for band in range(len(bottoms) - 1)])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def fitted_overlaps(bottoms, tops, fitted, fit_error):
    """Band overlaps in percent, with the fit error taken off every pair that holds a fitted band.

    The error is fit_error times the lower band's top, as a share of that band's span. It is taken
    once for a pair, since the fit errs the same way at neighbouring bands (its error grows with
    the number of coarse bits set). Returns the overlaps and the share taken off each pair.
    """
    overlaps = band_overlaps(bottoms, tops)
    if fit_error is None or not math.isfinite(fit_error) or fit_error < 0:
        raise BenchError(f"the fit error must be a finite share of zero or more, not {fit_error}")
    fitted = set(fitted)
    if any(not 0 <= band < len(overlaps) + 1 for band in fitted):
        raise BenchError(f"a fitted band lies outside bands 0 to {len(overlaps)}")
    margins = np.zeros(len(overlaps))
    for band in range(len(overlaps)):
        if band in fitted or band + 1 in fitted:
            margins[band] = 100 * fit_error * tops[band] / (tops[band] - bottoms[band])
    return overlaps - margins, margins


def holding_bands(bottoms, tops, fitted, fit_error, target_hz=LOCK_HZ):
    """Bands whose range covers the target, a fitted band widened by the fit error at each end."""
    if len(bottoms) != len(tops) or not len(bottoms):
        raise BenchError("band edges must be two equal lists")
    if fit_error is None or not math.isfinite(fit_error) or fit_error < 0:
        raise BenchError(f"the fit error must be a finite share of zero or more, not {fit_error}")
    found = []
    for band, (bottom, top) in enumerate(zip(bottoms, tops)):
        widen = fit_error if band in fitted else 0.0
        if bottom * (1 - widen) <= target_hz <= top * (1 + widen):
            found.append(band)
    return found


def nearest_bands(bottoms, tops, target_hz=LOCK_HZ):
    """Where no band covers the target, the band reaching highest below it and lowest above it."""
    below = [band for band, top in enumerate(tops) if top < target_hz]
    above = [band for band, bottom in enumerate(bottoms) if bottom > target_hz]
    found = set()
    if below:
        found.add(max(below, key=lambda band: tops[band]))
    if above:
        found.add(min(above, key=lambda band: bottoms[band]))
    return sorted(found)


def neighbourhood(bands, count=BANDS):
    """The given bands with the band on each side."""
    return sorted({near for band in bands for near in (band - 1, band, band + 1) if 0 <= near < count})


def top_fine_step(bottom, top, codes_span=FINE_TOP):
    """Frequency step of one fine code at the top of a band, from its two ends.

    Every code adds the same capacitance, so the step grows as f cubed and is largest at the top.
    """
    if not (math.isfinite(bottom) and math.isfinite(top)) or bottom <= 0 or top <= bottom:
        raise BenchError(f"band ends {bottom} and {top} do not make a band")
    if codes_span <= 0:
        raise BenchError("the code span must be positive")
    unit = (bottom ** -2 - top ** -2) / codes_span
    return 0.5 * top ** 3 * unit


def band_fit(fit, fine_end):
    """Frequency of every band at one fine end, from the bands with one coarse bit set.

    The tank capacitance is the sum of the bit capacitances, so 1/f^2 adds up bit by bit.
    """
    if 0 not in fit:
        raise BenchError("the fit needs band 0")
    base = fit[0][fine_end] ** -2
    steps = {}
    for bit in range(6):
        code = 1 << bit
        if code not in fit:
            raise BenchError(f"the fit needs band {code}")
        steps[bit] = base - fit[code][fine_end] ** -2
    bands = []
    for coarse in range(BANDS):
        value = base - sum(steps[bit] for bit in range(6) if coarse >> bit & 1)
        if value <= 0:
            raise BenchError(f"the fit gives no frequency for band {coarse}")
        bands.append(value ** -0.5)
    return bands


BANK_STEPS = {"fine64": "fine0", "frac15": "small0", "prop96": "small0"}
BANK_STEPS.update({f"bin{bit}": "fine0" for bit in range(6)})


def small_unit_deck(corner, common_mode):
    """Small-signal capacitance of the banks between the tank nodes at their common mode."""
    lines = ["dco bank capacitance", spice.prelude(corner).rstrip(), "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    cases = {"fine0": setting(0, 0, 0, 0), "fine64": setting(0, 64, 0, 0),
             "small0": setting(0, 0, 0, 0), "frac15": setting(0, 0, 15, 0), "prop96": setting(0, 0, 0, 96)}
    cases.update({f"bin{bit}": setting(0, 1 << bit, 0, 0) for bit in range(6)})
    for name, item in cases.items():
        level = codes.levels(item["coarse"], item["fine"], item["frac"], item["prop"])
        bank = "small" if name in ("small0", "frac15", "prop96") else "fine"
        prefixes = ("frac", "prop") if bank == "small" else ("fine",)
        nets = [net for net in codes.nets() if net.startswith(prefixes)]
        lines += [f"vp_{name} {name}_p vss dc {common_mode} ac 0.5",
                  f"vn_{name} {name}_n vss dc {common_mode} ac -0.5"]
        lines.append(f"x{bank}_{name} {name}_p {name}_n " + " ".join(f"{name}_{net}" for net in nets)
                     + f" vdd vss dco_{bank}_bank")
        for net in nets:
            lines.append(f"r_{name}_{net} {name}_{net} {'vdd' if level[net] else 'vss'} {DRIVER_OHM}")
    lines += [".control", "set num_threads=1", "ac lin 1 3.2e9 3.2e9"]
    for name in cases:
        lines.append(f"let c_{name} = imag(i(vp_{name})) / (-2 * pi * 3.2e9)")
    # print differences, since a whole bank printed to six digits hides a unit of a few attofarads
    for name, reference in BANK_STEPS.items():
        lines.append(f"let d_{name} = c_{reference} - c_{name}")
        lines.append(f'echo "d_{name} $&d_{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"




def largest_step_ratio(bit_weights, segment_weight):
    """Largest one-code step of the fine bank as a share of its mean step.

    bit_weights are the six binary bits and segment_weight one thermometer segment of 64 codes,
    all as the capacitance each takes out of the tank.
    """
    weights = [float(value) for value in bit_weights]
    if len(weights) != 6 or not all(math.isfinite(value) for value in weights + [float(segment_weight)]):
        raise BenchError("six binary weights and one segment weight are needed")
    code = np.arange(FINE_TOP + 1)
    total = (code >> 6) * float(segment_weight)
    for bit, weight in enumerate(weights):
        total = total + ((code >> bit) & 1) * weight
    mean = (total[-1] - total[0]) / FINE_TOP
    if not mean > 0:
        raise BenchError("the fine bank does not step the right way")
    return float(np.max(np.diff(total)) / mean)


def small_unit_ratios(log):
    """Bank figures from the bank deck's log: LSB, frac and prop shares, worst fine step."""
    steps = {}
    for name in BANK_STEPS:
        found = [line.split()[1:] for line in log.splitlines() if line.startswith(f"d_{name} ")]
        if len(found) != 1 or len(found[0]) != 1:
            raise BenchError(f"bank step d_{name} is missing")
        try:
            steps[name] = float(found[0][0])
        except ValueError as error:
            raise BenchError(f"bank step d_{name} is not a number") from error
    lsb = steps["fine64"] / 64
    if not lsb > 0:
        raise BenchError("fine code 64 does not lower the bank capacitance")
    frac = steps["frac15"] / 15 / lsb
    prop = steps["prop96"] / 96 / lsb
    step = largest_step_ratio([steps[f"bin{bit}"] for bit in range(6)], steps["fine64"])
    return {"lsb_af": lsb * 1e18, "frac": frac, "prop": prop, "step_ratio": step}


# fine-bank carries
# Every binary carry below 64 and every segment boundary. The binary carries inside a higher
# segment repeat those of segment 0, because the units of the bank add without interaction.
CARRY_CODES = [1 << bit for bit in range(1, 6)] + [64 * segment for segment in range(1, 16)]
CARRY_SEGMENT = 64


def carry_deck(corner, common_mode):
    """Small-signal capacitance of one fine bank at both codes of every carry, and at its two ends.

    One bank is stepped through the codes by altering the rail behind each 2 kohm tie between AC
    runs, because a deck with a bank instance for every code took a minute.
    """
    points = sorted({0, FINE_TOP} | set(CARRY_CODES) | {code - 1 for code in CARRY_CODES})
    nets = [net for net in codes.nets() if net.startswith("fine")]
    lines = ["dco fine bank at every carry", spice.prelude(corner).rstrip(), "vsupply vdd 0 {vdd}",
             "vground vss 0 0", f"vp bank_p vss dc {common_mode} ac 0.5", f"vn bank_n vss dc {common_mode} ac -0.5",
             "xbank bank_p bank_n " + " ".join(nets) + " vdd vss dco_fine_bank"]
    for net in nets:
        lines += [f"r_{net} {net} rail_{net} {DRIVER_OHM}", f"e_{net} rail_{net} vss vdd vss 0"]
    lines += [".control", "set num_threads=1", "set numdgt=15"]
    previous = {net: 0 for net in nets}
    for code in points:
        level = codes.levels(0, code, 0, 0)
        lines += [f"alter e_{net} gain={level[net]}" for net in nets if level[net] != previous[net]]
        previous = {net: level[net] for net in nets}
        lines += ["ac lin 1 3.2e9 3.2e9", f"let carry_c_{code} = imag(i(vp)) / (-2 * pi * 3.2e9)",
                  f"print carry_c_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", points


def carry_capacitance(log, points):
    """Capacitance taken out of the tank at each code against code 0, from the carry deck's log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or not words[0].startswith("carry_c_"):
            continue
        if len(words) != 3 or words[1] != "=":
            raise BenchError(f"garbled carry line: {line.strip()}")
        try:
            code = int(words[0][len("carry_c_"):])
            value = float(words[2])
        except ValueError as error:
            raise BenchError(f"garbled carry line: {line.strip()}") from error
        if code in found:
            raise BenchError(f"fine code {code} is printed twice")
        if not math.isfinite(value):
            raise BenchError(f"the capacitance at fine code {code} is not finite")
        found[code] = value
    missing = [code for code in points if code not in found]
    if missing:
        raise BenchError(f"the carry deck printed no capacitance at fine code {missing[0]}")
    return {code: found[0] - value for code, value in found.items()}


def carry_steps(removed, bottom_hz, top_hz, carries=CARRY_CODES):
    """Signed step at each carry from code - 1 to code, in fine LSB and in Hz, at one band.

    removed gives the capacitance that each code takes out of the tank against code 0, with
    codes 0, 64 and 1023 among them. The LSB is a 64th of segment 0, which no binary bit
    touches. The band's 1/f^2 runs linear in that capacitance between its two simulated ends.
    """
    needed = sorted({0, CARRY_SEGMENT, FINE_TOP} | set(carries) | {code - 1 for code in carries})
    missing = [code for code in needed if code not in removed]
    if missing:
        raise BenchError(f"no capacitance is given at fine code {missing[0]}")
    for value in (bottom_hz, top_hz):
        if value is None or not math.isfinite(value) or value <= 0:
            raise BenchError(f"band end {value} is not a frequency")
    if top_hz <= bottom_hz:
        raise BenchError(f"the band's top {top_hz} does not lie above its bottom {bottom_hz}")
    lsb = (removed[CARRY_SEGMENT] - removed[0]) / CARRY_SEGMENT
    span = removed[FINE_TOP] - removed[0]
    if not lsb > 0 or not span > 0:
        raise BenchError("the fine bank does not lower its capacitance as the code rises")

    def hertz(code):
        share = (removed[code] - removed[0]) / span
        return (bottom_hz ** -2 - share * (bottom_hz ** -2 - top_hz ** -2)) ** -0.5

    rows = []
    for code in carries:
        step = removed[code] - removed[code - 1]
        rows.append({"code": code, "lsb": step / lsb, "hz": hertz(code) - hertz(code - 1)})
    # equal steps (every segment boundary, say) are read to the lowest code
    largest = max(abs(row["lsb"]) for row in rows)
    worst = next(row for row in rows if abs(row["lsb"]) >= largest * (1 - 1e-9))
    return {"rows": rows, "worst": worst, "lsb_af": lsb * 1e18, "span_lsb": span / lsb}


def fine_carries(corner, folder, band=None, ends=None, jobs=1, fold=False):
    """Fine-bank step at every binary and segment carry, in LSB and Hz, at one band of the DCO.

    ends gives the band's frequency at fine 0 and 1023 and its tank common mode, as
    {"bottom_hz", "top_hz", "common_mode_v"}, when the caller has run that band in the same
    bench. Without them, both ends of the band are simulated here from a settled start.
    """
    folder = Path(folder)
    band = PUSH_SETTING[0] if band is None else band
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} lies outside 0 to {BANDS - 1}")
    if ends is None:
        state, _ = settle(setting(band, 0), folder / "settle", corner, fold=fold)
        items = [setting(band, 0), setting(band, FINE_TOP)]
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
            runs = list(pool.map(lambda item: simulate(item, folder / f"fine{item['fine']}", corner, state=state,
                                                       fold=fold),
                                 items))
        ends = {"bottom_hz": runs[0]["frequency_hz"], "top_hz": runs[1]["frequency_hz"],
                "common_mode_v": runs[0]["common_mode_v"]}
    missing = [key for key in ("bottom_hz", "top_hz", "common_mode_v") if key not in ends]
    if missing:
        raise BenchError(f"the band ends lack {missing[0]}")
    text, points = carry_deck(corner, round(ends["common_mode_v"], 3))
    log = spice.run(text, folder / "carries", name="carries")
    steps = carry_steps(carry_capacitance(log, points), ends["bottom_hz"], ends["top_hz"])
    steps.update(band=band, bottom_hz=ends["bottom_hz"], top_hz=ends["top_hz"])
    return steps


PUSH_STEPS = {
    "tail_low": {"tail_ua": -TAIL_STEP_UA}, "tail_high": {"tail_ua": TAIL_STEP_UA},
    "core_low": {"core_offset_v": -CORE_STEP_V}, "core_high": {"core_offset_v": CORE_STEP_V},
}


def band_runs(bands, work, corner, reference, workers, fold=False):
    """Both fine ends of each band, from one quick probe at fine 0 that fine 1023 reuses.

    Fine 0 of the lowest and highest band is read for drift, every other end for its frequency.
    """
    jobs = [(band, setting(band, 0), work / f"settle_band{band:02d}") for band in bands]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        states = dict(zip(bands, pool.map(lambda job: settle(job[1], job[2], corner, reference, fold=fold)[0], jobs)))
    items = [setting(band, fine) for band in bands for fine in (0, FINE_TOP)]

    def one(item):
        folder = work / f"band{item['coarse']:02d}_fine{item['fine']}"
        if item["fine"] == 0 and item["coarse"] in (0, BANDS - 1):
            return simulate(item, folder, corner, state=states[item["coarse"]], fold=fold)
        return simulate(item, folder, corner, state=states[item["coarse"]], fold=fold, settle_ns=FREQUENCY_SETTLE_NS,
                        window_ns=FREQUENCY_WINDOW_NS, drift=False)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, items))
    return list(zip(items, results))


def fit_error_of(simulated, bottoms, tops):
    """Largest relative error of the fit at either end of every simulated band it did not use."""
    checked = sorted(set(simulated) - set(FIT_CODES))
    if not checked:
        raise BenchError("no simulated band is left to check the fit against")
    error = 0.0
    for band in checked:
        for fine, table in ((0, bottoms), (FINE_TOP, tops)):
            error = max(error, abs(table[band] / simulated[band][fine] - 1))
    return error, checked


# tail current noise by part
NOISE_PARTS = {"xbias": "bias block", "xcore.xdiode": "mirror diode", "xcore.xrf": "filter resistor",
               "xcore.xtail": "tail device", "xcore.xbypass": "bypass switch"}
TAIL_NOISE_HZ = 1e6


def tail_noise_deck(corner, ctap_v, offset_hz=TAIL_NOISE_HZ):
    """.noise of the current that the tail drives into ctap, held at its oscillating mean with the tank."""
    bias, _, _ = bias_lines()
    lines = ["dco tail current noise", spice.prelude(corner).rstrip(), "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"r_en en vdd {DRIVER_OHM}", f"r_bypass tail_bypass vss {DRIVER_OHM}", *bias,
             "xcore tank_p tank_n ctap en tail_bypass ibias vdd vss dco_core",
             f"vhold_p tank_p 0 dc {ctap_v:.4f}", f"vhold_n tank_n 0 dc {ctap_v:.4f}", f"vhold_c ctap 0 dc {ctap_v:.4f}",
             "vsense sense 0 dc 0 ac 1", "rsense sense 0 1k", "htail tail_noise 0 vhold_c 1",
             ".control", "set num_threads=1", "set numdgt=8",
             f"noise v(tail_noise) vsense lin 1 {offset_hz:g} {offset_hz:g} 1", "setplot noise1", "print all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_parts(log, parts=NOISE_PARTS):
    """Tail current noise density (A/sqrt(Hz)) in all and by part, from a .noise print of every source.

    A device's own line (the model name or the resistor's body after its instance path) carries its
    total. Devices under one of parts' instance paths add in power, and the rest form "other".
    """
    totals = {}
    device = re.compile(r"^\s*onoise_[a-z]\.(\S+)\.(nsg13_lv_[np]mos|nr1|r1)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    for path, _, value in device.findall(log):
        totals[path] = float(value)
    found = re.findall(r"^\s*onoise_spectrum\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1 or not totals:
        raise BenchError("the noise run printed no total or no device")
    power = {name: 0.0 for name in list(parts.values()) + ["other"]}
    for path, value in totals.items():
        part = next((name for prefix, name in parts.items() if path == prefix or path.startswith(prefix)), "other")
        power[part] += value ** 2
    total = float(found[0])
    if abs(math.sqrt(sum(power.values())) - total) > 0.01 * total:
        raise BenchError("the parts do not add up to the printed total")
    return total, {name: math.sqrt(value) for name, value in power.items()}


def tail_noise(corner, folder, ctap_v):
    log = spice.run(tail_noise_deck(corner, ctap_v), Path(folder), name="tail_noise")
    return noise_parts(log)


def run_bench(corner, work, jobs=1, fold=False):
    work = Path(work)
    centre = setting(*PUSH_SETTING)
    workers = max(1, min(jobs, 3))

    # settled starts
    # three probes at the centre, then one at fine 0 of every other band, which fine 1023 of that
    # band reuses, and one for each upward pushing step
    states = {}
    states[centre["coarse"]], reference = settle(centre, work / f"settle_band{centre['coarse']:02d}", corner, fold=fold)
    quick = [(name, centre, work / f"settle_{name}", PUSH_STEPS[name]) for name in ("tail_high", "core_high")]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda job: settle(job[1], job[2], corner, reference, fold=fold, **job[3])[0], quick))
    states.update({job[0]: state for job, state in zip(quick, found)})
    for name in ("tail_low", "core_low"):
        states[name] = mirrored(states[centre["coarse"]], states[name.replace("low", "high")])

    # fit and check bands, centre fine 0 and pushing
    first = [band for band in FIT_CODES + CHECK_CODES if band != centre["coarse"]]
    runs = band_runs(first, work, corner, reference, workers, fold)
    frequency_only = {"settle_ns": FREQUENCY_SETTLE_NS, "window_ns": FREQUENCY_WINDOW_NS, "drift": False}
    pushes = [(centre, work / f"band{centre['coarse']:02d}_fine0", states[centre["coarse"]], {}),
              (setting(centre["coarse"], FINE_TOP), work / f"band{centre['coarse']:02d}_fine{FINE_TOP}",
               states[centre["coarse"]], frequency_only)]
    pushes += [(centre, work / f"push_{name}", states[name], PUSH_STEPS[name]) for name in PUSH_STEPS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda run: simulate(run[0], run[1], corner, state=run[2], fold=fold, **run[3]), pushes))
    runs += [(pushes[0][0], found[0]), (pushes[1][0], found[1])]
    push = dict(zip(PUSH_STEPS, found[2:]))
    middle = found[0]
    release = release_settling(reference, push)

    simulated = {}
    for item, result in runs:
        simulated.setdefault(item["coarse"], {})[item["fine"]] = result["frequency_hz"]
    fit = {code: simulated[code] for code in FIT_CODES}
    fitted_bottoms = band_fit(fit, 0)
    fitted_tops = band_fit(fit, FINE_TOP)

    # bands that can hold the lock
    # Each round adds the new bands to the fit error, which widens the fitted bands that may
    # cover the target, so a second round can follow.
    for round_number in range(LOCK_ROUNDS + 1):
        fit_error, _ = fit_error_of(simulated, fitted_bottoms, fitted_tops)
        bottoms, tops = list(fitted_bottoms), list(fitted_tops)
        for band, ends in simulated.items():
            bottoms[band], tops[band] = ends[0], ends[FINE_TOP]
        fitted = set(range(BANDS)) - set(simulated)
        holding = holding_bands(bottoms, tops, fitted, fit_error)
        around = holding or nearest_bands(bottoms, tops)
        wanted = [band for band in neighbourhood(around) if band not in simulated]
        if not wanted:
            break
        if round_number == LOCK_ROUNDS:
            raise BenchError(f"the bands that hold {LOCK_HZ / 1e9:g} GHz still grew after {LOCK_ROUNDS} rounds")
        for item, result in band_runs(wanted, work, corner, reference, workers, fold):
            runs.append((item, result))
            simulated.setdefault(item["coarse"], {})[item["fine"]] = result["frequency_hz"]
    if not around:
        raise BenchError(f"no band lies near {LOCK_HZ / 1e9:g} GHz")
    fit_error, checked = fit_error_of(simulated, fitted_bottoms, fitted_tops)

    overlaps, margins = fitted_overlaps(bottoms, tops, fitted, fit_error)
    mean_steps = [top_fine_step(bottom, top) for bottom, top in zip(bottoms, tops)]
    stress = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
    for _, result in runs:
        for key in stress:
            stress[key] = max(stress[key], result["stress"][key])

    bank_log = spice.run(small_unit_deck(corner, round(middle["common_mode_v"], 3)), work / "banks", name="banks")
    ratios = small_unit_ratios(bank_log)
    steps = [step * ratios["step_ratio"] for step in mean_steps]

    # carries at the band centred nearest the target, of those that cover it or, failing that, border it
    lock_band = min(around, key=lambda band: abs(0.5 * (bottoms[band] + tops[band]) - LOCK_HZ))
    lock_ends = {item["fine"]: result for item, result in runs if item["coarse"] == lock_band}
    carries = fine_carries(corner, work / "carries", lock_band,
                           {"bottom_hz": lock_ends[0]["frequency_hz"], "top_hz": lock_ends[FINE_TOP]["frequency_hz"],
                            "common_mode_v": lock_ends[0]["common_mode_v"]})

    runs.sort(key=lambda run: (run[0]["coarse"], run[0]["fine"]))
    notes = sorted({note for _, result in runs for note in result["notes"]})
    transients = [(f"band {item['coarse']} fine {item['fine']}", result) for item, result in runs]
    transients += [(f"band {centre['coarse']} fine {centre['fine']} {name}", result) for name, result in push.items()]
    return {
        "simulated": simulated, "bottoms": bottoms, "tops": tops, "overlaps": overlaps, "margins": margins,
        "steps": steps, "fit_error": fit_error, "checked": checked, "holding": holding, "stress": stress,
        "middle": middle, "ratios": ratios, "notes": notes, "transients": transients, "reference": reference,
        "pushing": pushing(push), "release": release, "carries": carries, "around": around, "fold": fold,
        "whole": whole_banks() if fold else {},
    }


def report(corner, outcome, cpu_seconds):
    transients = outcome["transients"]
    lines = [f"dco bench at {corner}, schematic, {len(transients)} transients from a settled start"]
    lines += outcome["notes"]
    lines.append(f"note: code lines are tied to their rail through {DRIVER_OHM} ohm in place of sg13g2_buf_1")
    whole = outcome.get("whole", {})
    if outcome.get("fold") and not whole:
        lines.append("note: the transients fold each group of equal small-bank units and fine segments into one "
                     "unit with m=")
    elif outcome.get("fold"):
        folded = [cell for cell in FOLDED_BANKS if cell not in whole]
        if folded:
            lines.append(f"note: the transients fold each group of equal units of {' and '.join(folded)} into one "
                         "unit with m=")
        lines += [f"note: {cell} is simulated whole, since {reason}" for cell, reason in whole.items()]
    reference = outcome["reference"]
    lines.append(f"settled start: 2 probes, a release run and a sweep of the tail filter at band {PUSH_SETTING[0]} fine "
                 f"{PUSH_SETTING[1]}, then 1 probe at fine 0 of each other band (reused at fine 1023) and 1 for each "
                 "upward pushing step")
    release = outcome["release"]
    opened = reference["release"]
    lines.append(f"tail filter time constant {reference['tau_ns'] / 1e3:.2f} us from its small-signal corner; ctap moves "
                 f"{reference['ctap_share']:.3f} V/V with the gate")
    lines.append(f"bypass release: the gate starts {reference['gate_offset'] * 1e6:+.1f} uV from its settled level "
                 f"({opened['charge_v'] * 1e6:+.1f} uV of switch charge and coupling, "
                 f"{(opened['closed_v'] - opened['held_v']) * 1e6:+.1f} uV of leakage across the filter resistor), "
                 f"{release['hz_per_v'] / 1e6:.1f} MHz/V on the gate from the tail pushing runs")
    lines.append(f"every transient starts {release['step_hz'] / 1e3:+.2f} kHz from its settled frequency, which it "
                 f"approaches with the filter's time constant, a residual drift of {release['drift_hz_per_ns']:+.2f} Hz/ns "
                 "in the bench's window")
    simulated = sorted(outcome["simulated"])
    if outcome["holding"]:
        lines.append(f"bands that cover {LOCK_HZ / 1e9:g} GHz: " + " ".join(str(band) for band in outcome["holding"]))
    else:
        lines.append(f"no band covers {LOCK_HZ / 1e9:g} GHz. The nearest below and above are "
                     + " and ".join(str(band) for band in outcome["around"]))
    lines.append(f"simulated bands ({len(simulated)}): " + " ".join(str(band) for band in simulated))
    lines.append(f"fit error against simulated bands {' '.join(str(band) for band in outcome['checked'])}: "
                 f"{outcome['fit_error'] * 100:.3f} %")
    margins = outcome["margins"]
    taken = [band for band in range(BANDS - 1) if margins[band] > 0]
    if taken:
        low, high = min(taken, key=lambda band: margins[band]), max(taken, key=lambda band: margins[band])
        lines.append(f"overlap_pct of the {len(taken)} pairs with a fitted band is net of the fit error as a share of "
                     f"the band, {margins[low]:.1f} % (pair {low}/{low + 1}) to {margins[high]:.1f} % "
                     f"(pair {high}/{high + 1})")
    lines.append("band  f_fine0_ghz  f_fine1023_ghz  overlap_pct  source")
    for band in range(BANDS):
        source = "simulated" if band in outcome["simulated"] else "fit"
        overlap = f"{outcome['overlaps'][band]:8.1f}" if band < BANDS - 1 else "       -"
        lines.append(f"{band:4d}  {outcome['bottoms'][band] / 1e9:11.5f}  {outcome['tops'][band] / 1e9:14.5f}"
                     f"  {overlap}     {source}")
    carries = outcome["carries"]
    lines.append(f"fine carries at band {carries['band']} ({carries['bottom_hz'] / 1e9:.5f} to "
                 f"{carries['top_hz'] / 1e9:.5f} GHz), lsb {carries['lsb_af']:.2f} aF as a 64th of segment 0, "
                 f"full range {carries['span_lsb']:.1f} lsb")
    lines.append("from_code  to_code  step_lsb  step_khz")
    for row in carries["rows"]:
        lines.append(f"{row['code'] - 1:9d}  {row['code']:7d}  {row['lsb']:8.2f}  {row['hz'] / 1e3:8.2f}")
    worst = carries["worst"]
    lines.append(f"largest carry step: {abs(worst['lsb']):.2f} lsb ({worst['hz'] / 1e3:+.2f} kHz) from code "
                 f"{worst['code'] - 1} to {worst['code']}")
    lines.append(f"drift from {SETTLE_NS} to {SETTLE_NS + WINDOW_NS} ns with the standard error of its fit, where read; "
                 f"the other runs are read for frequency alone from {FREQUENCY_SETTLE_NS} to "
                 f"{FREQUENCY_SETTLE_NS + FREQUENCY_WINDOW_NS} ns")
    lines.append("transient                          f_ghz   drift_hz_per_ns   error")
    for name, result in transients:
        if result["drift_hz_per_ns"] is None:
            drift = f"{'-':>12s}  {'-':>7s}"
        else:
            drift = f"{result['drift_hz_per_ns']:12.0f}  {result['drift_error_hz_per_ns']:7.0f}"
        lines.append(f"{name:28s}  {result['frequency_hz'] / 1e9:12.7f}  {drift}")
    middle = outcome["middle"]
    lines.append(f"band 32 fine 0: core supply {middle['core_ma']:.2f} mA, tank amplitude {middle['amplitude_v']:.3f} V "
                 f"single-ended, common mode {middle['common_mode_v']:.3f} V")
    push = outcome["pushing"]
    lines.append(f"pushing at band {PUSH_SETTING[0]} fine {PUSH_SETTING[1]}: ibias stepped by +-{TAIL_STEP_UA:g} uA moves the "
                 f"tail by {push['tail_span_ma']:.3f} mA, vdd_core stepped by +-{CORE_STEP_V * 1e3:g} mV")
    ratios = outcome["ratios"]
    lines.append(f"fine lsb {ratios['lsb_af']:.2f} aF differential, frac unit {ratios['frac']:.4f} lsb "
                 f"(1/{1 / ratios['frac']:.2f}), prop unit {ratios['prop']:.4f} lsb (1/{1 / ratios['prop']:.2f}), "
                 f"largest fine step {ratios['step_ratio']:.3f} of the mean step")
    stress = outcome["stress"]
    lines.append(f"core stress: |vgs| {stress['vgs']:.3f} V, |vgd| {stress['vgd']:.3f} V, |vds| {stress['vds']:.3f} V "
                 f"(limits {OXIDE_LIMITS['vgs']}, {OXIDE_LIMITS['vgd']}, {OXIDE_LIMITS['vds']} V)")
    lines.append(f"cpu time {cpu_seconds:.0f} s in ngspice")
    drifts = [result["drift_hz_per_ns"] for _, result in transients if result["drift_hz_per_ns"] is not None]
    figures = {
        "f_low_ghz": min(min(outcome["bottoms"]), min(outcome["tops"])) / 1e9,
        "f_high_ghz": max(max(outcome["bottoms"]), max(outcome["tops"])) / 1e9,
        "overlap_min_pct": float(np.min(outcome["overlaps"])),
        "fine_step_khz": max(outcome["steps"]) / 1e3,
        "drift_hz_per_ns": max(drifts, key=abs),
        "pushing_mhz_per_ma": push["mhz_per_ma"],
        "pushing_mhz_per_v": push["mhz_per_v"],
        "release_step_khz": outcome["release"]["step_hz"] / 1e3,
        "release_drift_hz_per_ns": outcome["release"]["drift_hz_per_ns"],
        "tail_tau_us": outcome["reference"]["tau_ns"] / 1e3,
        "bands_simulated": len(outcome["simulated"]),
        "lock_bands": len(outcome["holding"]),
        "carry_step_max_lsb": abs(carries["worst"]["lsb"]),
        "carry_step_max_code": carries["worst"]["code"],
        "carry_step_max_khz": abs(carries["worst"]["hz"]) / 1e3,
    }
    return lines, figures


# tail current sweep, run by hand
SWEEP_BANDS = FIT_CODES + [BANDS - 1]


def sweep_point(corner, work, tail_ua):
    """Core current, swing, pushing, band-63 fit error and phase noise at 1 MHz with ibias moved by tail_ua.

    The mirror keeps its ratio, so the tail follows ibias. The phase noise is the model's estimate
    from kicks, .noise at the cycle's bias points and the tail noise through the pushing.
    """
    from tobalo import model

    work = Path(work)
    centre = setting(*PUSH_SETTING)
    state, reference = settle(centre, work / "settle", corner, fold=BENCH_FOLD, tail_ua=tail_ua)
    middle = simulate(centre, work / "centre", corner, state=state, fold=BENCH_FOLD, tail_ua=tail_ua)
    pushes = {}
    for name, sign in (("tail_low", -1), ("tail_high", 1)):
        step = tail_ua + sign * TAIL_STEP_UA
        start = settled_state(centre, work / f"settle_{name}", corner, reference, fold=BENCH_FOLD, tail_ua=step)
        pushes[name] = simulate(centre, work / name, corner, state=start, fold=BENCH_FOLD, tail_ua=step,
                                settle_ns=FREQUENCY_SETTLE_NS, window_ns=FREQUENCY_WINDOW_NS, drift=False)
    tail_ma = {name: pushes[name]["core_ma"] - sign * TAIL_STEP_UA / 1e3 for name, sign in (("tail_low", -1),
                                                                                            ("tail_high", 1))}
    per_amp = sensitivity((tail_ma["tail_low"] * 1e-3, pushes["tail_low"]["frequency_hz"]),
                          (tail_ma["tail_high"] * 1e-3, pushes["tail_high"]["frequency_hz"]))

    ends = {}
    for band in SWEEP_BANDS:
        start = state if band == centre["coarse"] else settled_state(setting(band, 0), work / f"settle_band{band:02d}",
                                                                     corner, reference, fold=BENCH_FOLD,
                                                                     tail_ua=tail_ua)
        ends[band] = {fine: simulate(setting(band, fine), work / f"band{band:02d}_fine{fine}", corner, state=start,
                                     fold=BENCH_FOLD, tail_ua=tail_ua, settle_ns=FREQUENCY_SETTLE_NS,
                                     window_ns=FREQUENCY_WINDOW_NS, drift=False)["frequency_hz"]
                      for fine in (0, FINE_TOP)}
    fit = {band: ends[band] for band in FIT_CODES}
    top = BANDS - 1
    error = max(abs(band_fit(fit, fine)[top] / ends[top][fine] - 1) for fine in (0, FINE_TOP))

    table, _, phases, white, flicker, frequency, density, _ = model.dco_noise(
        centre, state, corner, work / "noise", 1.0 / middle["frequency_hz"], tail_ua=tail_ua)
    sources, _, _ = model.dco_sources({"isf": table, "bias_phases": phases, "white": white, "flicker": flicker,
                                       "tail": (frequency, density), "pushing_hz_per_a": per_amp})
    spectrum = {name: float(source(1e6)) for name, source in sources.items()}
    return {"tail_ua": tail_ua, "core_ma": middle["core_ma"], "amplitude_v": middle["amplitude_v"],
            "common_mode_v": middle["common_mode_v"], "frequency_hz": middle["frequency_hz"],
            "mhz_per_ma": per_amp / 1e9, "fit_error": error, "stress": middle["stress"],
            "dbc": {name: 10 * math.log10(value) for name, value in spectrum.items()},
            "total_dbc": 10 * math.log10(sum(spectrum.values()))}


def sweep_lines(corner, points):
    lines = [f"tail current sweep at {corner}, schematic, band {PUSH_SETTING[0]} fine {PUSH_SETTING[1]}, ibias stepped "
             "with the mirror ratio kept; phase noise is an estimate from simulated device noise",
             "ibias_step_ua  core_ma  swing_v  common_mode_v  f_ghz  pushing_mhz_per_ma  band63_fit_error_pct  "
             "white_dbc  flicker_dbc  tail_dbc  total_dbc_1mhz  vgs_max_v"]
    for point in points:
        dbc = point["dbc"]
        lines.append(f"{point['tail_ua']:13.0f}  {point['core_ma']:7.2f}  {point['amplitude_v']:7.3f}  "
                     f"{point['common_mode_v']:13.3f}  {point['frequency_hz'] / 1e9:.5f}  {point['mhz_per_ma']:18.2f}  "
                     f"{point['fit_error'] * 100:20.3f}  {dbc['white']:9.1f}  {dbc['flicker']:11.1f}  "
                     f"{dbc['tail and bias']:8.1f}  {point['total_dbc']:14.1f}  {point['stress']['vgs']:9.3f}")
    return lines


# start-up with the bypass closed, run by hand
START_UP_NS = 1500.0
START_KICK_FC = 20.0
START_KICK_NS = 50.0
START_LATE_NS = 10.0
START_SPAN_NS = 100.0


def start_up_deck(settings, corner, temp_c, stop_ns=START_UP_NS):
    """The whole DCO enabled at 1 ns with the bypass closed.

    A balanced deck never starts by itself, since its devices are silent in transient, so a 20 fC
    kick every 50 ns stands in for the noise that starts the part.
    """
    bias, _, bias_block = bias_lines()
    loads, _ = load_lines(bias_block)
    lines = [f"dco start-up at {corner} and {temp_c:g} C", spice.prelude(corner).rstrip(), f".temp {temp_c:g}",
             spice.parent("dco").rstrip(), *folded_lines(settings),
             "vsupply vdd 0 {vdd}", "vcore vdd_core 0 {vdd}", "vground vss 0 0",
             "ven en_in 0 pwl(0 0 1n 0 1.05n {vdd})", "xdrv_en en en_in vdd vss sg13g2_buf_1",
             f"r_bypass tail_bypass vdd {DRIVER_OHM}", *bias, *loads,
             *instance_line(supply="vdd_core", master=folding.FOLDED_PARENT),
             *deck_lines(settings, buffers=False, fold=True),
             f"ikick tank_n tank_p pulse(0 {START_KICK_FC / 100:g}m 2n 10p 10p 100p {START_KICK_NS:g}n)",
             "* as in the model's kick run, the default reltol stopped the start within a picosecond",
             ".option method=trap reltol=1e-4", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP_PS}p {stop_ns:g}n 0 {STEP_PS}p",
             "wrdata wave.txt v(tank_p) v(tank_n) v(xdco.ctap) v(xdco.xcore.gate) v(ibias)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_up_figures(wave, share=0.9):
    """Time at which the swing first reaches share of its final value, the gate's distance from
    the diode node over the last 10 ns, and the time constant of that distance over the last 100 ns."""
    t = wave["time"]
    swing = np.abs(wave["v(tank_p)"] - wave["v(tank_n)"])
    late = t >= t[-1] - START_LATE_NS * 1e-9
    final = float(np.max(swing[late]))
    if not final > 0.05:
        raise BenchError(f"the dco did not start: {final:.3f} V of swing at the end")
    reached = t[np.nonzero(swing >= share * final)[0][0]]
    gap = wave["v(xdco.xcore.gate)"] - wave["v(ibias)"]
    offset = float(np.mean(gap[late]))
    early = (t >= t[-1] - (START_SPAN_NS + START_LATE_NS) * 1e-9) & (t <= t[-1] - START_SPAN_NS * 1e-9)
    before = float(np.mean(gap[early]))
    tau = START_SPAN_NS / math.log(before / offset) if before > offset > 0 else math.nan
    return {"start_ns": reached * 1e9, "swing_v": final, "gate_offset_v": offset, "gate_tau_ns": tau}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--tail-noise", action="store_true",
                        help="print the tail current's noise at 1 MHz by part, and nothing else")
    parser.add_argument("--sweep-tail", default=None, metavar="UA,UA,...",
                        help="steps of ibias in uA for a sweep of the core current, run alone")
    parser.add_argument("--start-up", type=float, default=None, metavar="CELSIUS",
                        help="start the lowest band from an enable edge with the bypass closed, at this temperature")
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "dco" / f"bench_{corner}")
    if args.tail_noise or args.sweep_tail or args.start_up is not None:
        return hand_run(args, corner, work)
    try:
        outcome = run_bench(corner, work, args.jobs, fold=BENCH_FOLD)
    except (spice.SimulationError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines, figures = report(corner, outcome, usage.ru_utime + usage.ru_stime)
    (work / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def hand_run(args, corner, work):
    try:
        if args.tail_noise:
            state, _ = settle(setting(*PUSH_SETTING), work / "settle", corner, fold=BENCH_FOLD)
            total, parts = tail_noise(corner, work / "tail_noise", state["ctap"])
            lines = [f"tail current noise at {TAIL_NOISE_HZ / 1e6:g} MHz at {corner}, schematic, ctap held at "
                     f"{state['ctap']:.4f} V: {total * 1e9:.3f} nA/sqrt(Hz)"]
            lines += [f"{name:16s} {value * 1e9:7.3f} nA/sqrt(Hz)" for name, value in parts.items()]
        elif args.start_up is not None:
            item = setting(0, 0)
            spice.run(start_up_deck(item, corner, args.start_up), work / "start_up", name="start_up")
            found = start_up_figures(read_wave(work / "start_up" / "wave.txt"))
            lines = [f"dco start-up at {corner} and {args.start_up:g} C, band 0 fine 0, bypass closed: 90% of the "
                     f"final swing at {found['start_ns']:.1f} ns, {found['swing_v']:.3f} V differential peak, gate "
                     f"{found['gate_offset_v'] * 1e6:+.1f} uV from the diode node over the last 10 ns, closing with "
                     f"a time constant of {found['gate_tau_ns']:.0f} ns"]
        else:
            steps = [float(word) for word in args.sweep_tail.split(",")]
            lines = sweep_lines(corner, [sweep_point(corner, work / f"sweep{step:+.0f}", step) for step in steps])
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"dco hand run failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
