"""Tank drive and bias of the ADC clock benches, from the DCO and the bias block."""

import argparse
import math
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from tobalo import dco, measure, spice
from tobalo.loop import bias_loads, child_cpu_seconds

ROOT = spice.ROOT
TANK_HZ = 3.2e9
COIL = ROOT / "models" / "coil.spice"
# The swing is read at the middle band, within about ten bands of the lock band at every
# corner, from one run started at the operating point. From 2.5 ns on it reads 0.8095 V
# differential at typical against 0.7998 V from the settled start, 1.2% high, while a settled
# start costs four runs, each with whole banks where a sample draws mismatch.
SWING_SETTING = dco.setting(32, 512)
SWING_SETTLE_NS = 2.5
SWING_WINDOW_NS = 1.5
DRIVE_FILE = "adc_drive.spice"
WIRE_FF = 100.0
TIGHT_RELTOL = 1e-4
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DriveError(RuntimeError):
    pass


def supply(corner):
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return spice.corner(corner)["vdd"]


# tank swing

def tank_swing(folder, corner):
    """Swing and common mode of the DCO at SWING_SETTING, from a run started at its operating point.

    At ss and -40 C the start stops within 2 ps at a fine-bank cap_cmim node at the default
    reltol, so a run that stops so is repeated at TIGHT_RELTOL.
    """
    folder = Path(folder)
    text, _ = dco.deck(SWING_SETTING, corner, stop_ns=SWING_SETTLE_NS + SWING_WINDOW_NS, fold=True)
    try:
        spice.run(text, folder, name="dco")
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: the dco start from its operating point stopped at the default reltol, so it runs again "
              f"at a reltol of {TIGHT_RELTOL:g}", flush=True)
        if ".option method=trap\n" not in text:
            raise DriveError("the dco deck has no '.option method=trap' line to tighten") from error
        text = text.replace(".option method=trap\n", f".option method=trap reltol={TIGHT_RELTOL:g}\n", 1)
        folder = folder / "tight"
        spice.run(text, folder, name="dco")
    return swing_figures(dco.read_wave(folder / "wave.txt"), SWING_SETTLE_NS * 1e-9)


def swing_figures(wave, start_s):
    """Differential amplitude, amplitude a side, common mode and frequency over whole tank cycles.

    The amplitude is the mean over cycles of half the differential peak-to-peak, and the common
    mode is the time average of the two nodes' mean, both from start_s on.
    """
    missing = [name for name in ("time", "v(tank_p)", "v(tank_n)") if name not in wave]
    if missing:
        raise DriveError(f"the tank record has no {missing[0]}")
    t = np.asarray(wave["time"], dtype=float)
    keep = t >= start_s
    t = t[keep]
    positive = np.asarray(wave["v(tank_p)"], dtype=float)[keep]
    negative = np.asarray(wave["v(tank_n)"], dtype=float)[keep]
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise DriveError("the tank record holds a value that is not a number")
    differential = positive - negative
    try:
        rises = measure.crossings(t, differential, 0.0, "rise")
    except measure.MeasureError as error:
        raise DriveError(f"the tank record cannot be read: {error}") from error
    if len(rises) < 3:
        raise DriveError(f"the tank record holds {max(len(rises) - 1, 0)} whole cycles after "
                         f"{start_s * 1e9:g} ns, fewer than two")

    halves = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = differential[(t >= begin) & (t <= end)]
        if len(inside) < 8:
            raise DriveError(f"the tank cycle from {begin:.6e} s holds {len(inside)} points, fewer than 8")
        halves.append(0.5 * (inside.max() - inside.min()))
    whole = (t >= rises[0]) & (t <= rises[-1])
    common = 0.5 * (positive + negative)
    span = t[whole][-1] - t[whole][0]
    differential_v = float(np.mean(halves))
    return {
        "differential_v": differential_v,
        "amplitude_v": 0.5 * differential_v,
        "common_mode_v": float(np.trapezoid(common[whole], t[whole]) / span),
        "frequency_hz": float((len(rises) - 1) / (rises[-1] - rises[0])),
    }


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise DriveError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def source_resistance(path=COIL, frequency_hz=TANK_HZ):
    """Parallel loss of one coil half at frequency_hz, the source resistance of each tank node.

    The half is read from the coil subcircuit's lp and rp lines.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DriveError(f"{path} cannot be read ({error.strerror or error})") from error
    values, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "coil"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() in ("lp", "rp"):
            if len(words) < 4:
                raise DriveError(f"{path}: '{line.strip()}' has no value")
            values[words[0].lower()] = spice_number(words[3])
    missing = [name for name in ("lp", "rp") if name not in values]
    if missing:
        raise DriveError(f"{path}: the coil subcircuit has no {missing[0]} line")
    if values["lp"] <= 0 or values["rp"] <= 0:
        raise DriveError(f"{path}: the coil half needs a positive inductance and resistance")
    quality = 2 * math.pi * frequency_hz * values["lp"] / values["rp"]
    return values["rp"] * (1 + quality ** 2)


# deck lines

def drive_lines(swing, resistance):
    """The tank nodes driven at TANK_HZ with the swing read, each through resistance."""
    amplitude, common = swing["amplitude_v"], swing["common_mode_v"]
    if not (amplitude > 0 and math.isfinite(common) and resistance > 0):
        raise DriveError(f"no drive from an amplitude of {amplitude} V, a common mode of {common} V "
                         f"and {resistance} ohm")
    return [
        f"* tank swing from the dco: {swing['differential_v']:.4f} V differential, "
        f"common mode {common:.4f} V, {swing['frequency_hz'] / 1e9:.4f} GHz at band "
        f"{SWING_SETTING['coarse']} fine {SWING_SETTING['fine']}",
        "* each node through the parallel loss of its coil half",
        f"vtank_p src_p 0 sin({common:.6f} {amplitude:.6f} {TANK_HZ:g} 0 0 0)",
        f"vtank_n src_n 0 sin({common:.6f} {amplitude:.6f} {TANK_HZ:g} 0 0 180)",
        f"rsource_p src_p tank_p {resistance:.4f}",
        f"rsource_n src_n tank_n {resistance:.4f}",
    ]


def bias_lines(buffer_net="ibias_buffer", divider_net="ibias_divider"):
    """The bias block as the part places it, enabled, with the outputs the ADC path does not use loaded.

    ibias_buf1 feeds the ADC's dco_buffer and ibias_cml1 the ADC divider. The DCO's output and
    the feedback path's two go into stand-ins of their mirror diodes.
    """
    dco_diode, cml_diode = bias_loads()
    return [
        "* bias block, enabled",
        "xenable en vdd vss sg13g2_tiehi",
        f"xbias vdd vss en ibias_dco ibias_fb_buffer {buffer_net} ibias_fb_divider {divider_net} bias",
        dco_diode,
        cml_diode.replace("ibias_cml1", "ibias_fb_buffer").replace("xdiode_cml1", "xdiode_fb_buffer"),
        cml_diode.replace("ibias_cml1", "ibias_fb_divider").replace("xdiode_cml1", "xdiode_fb_divider"),
    ]


swings = {}
swings_lock = threading.Lock()


def bench_drive(corner):
    """Drive and bias lines for the decks of one bench run, the DCO simulated once for all of them."""
    with swings_lock:
        if corner not in swings:
            folder = spice.work_folder(ROOT / "build" / "adc_drive" / corner) / "tank"
            swings[corner] = tank_swing(folder, corner)
        swing = swings[corner]
    return drive_lines(swing, source_resistance()) + bias_lines()


def path_lines(drive, wire_ff=WIRE_FF):
    """The ADC clock path on the drive and bias lines given: supplies, buffer, divider, driver and the ADC's clock input.

    The divider's word comes in on s5 to s0 and its load on load, which the deck drives.
    """
    return [
        *drive,
        "",
        "* supplies ramp from zero, since the divider has no operating point at slow otherwise",
        "vsupply vdd 0 pwl(0 0 1n {vdd})",
        "vground vss 0 0",
        "",
        "xbuffer tank_p tank_n clk_p clk_n ibias_buffer vdd vss dco_buffer",
        "xdivider clk_p clk_n s5 s4 s3 s2 s1 s0 load q q_n ibias_divider vdd vss adc_divider",
        "xdriver q q_n adc_clk vdd vss adc_clock_driver",
        "",
        "* adc clock input and its wire",
        "xadc adc_in adc_clk vdd vss sg13g2_buf_8",
        f"cwire adc_clk vss {wire_ff:g}f",
    ]


# a deck with the drive

def bench_deck(template, corner, ratio=None):
    """A deck from template: its title, the models and cells, the divider, then its body.

    The template places the drive by including DRIVE_FILE, which the run writes beside it.
    """
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise DriveError(f"{template} has no title line")
    body = lines[1:]
    if not any(line.split()[:2] == [".include", DRIVE_FILE] for line in body if line.strip()):
        raise DriveError(f"{template} does not include {DRIVE_FILE}")
    head = [lines[0], spice.prelude(corner).rstrip(), spice.parent("divider").rstrip()]
    if ratio is not None and not spice.under_signoff():
        head.append(f".param ratio={ratio}")
    return "\n".join(head + body) + "\n"


# operating point

FOUND = "Initial Transient Solution"
FAILED = ("Transient solution failed", "Transient op failed", "operating point could not be simulated")
GMIN_OFF = re.compile(r"^(\.option\b.*?)\s+gminsteps=0\b", re.I | re.M)


def operating_point(log):
    """(True, '') where the log reports the transient operating point found, (False, reason) where it failed.

    A failure counts even where the log later reports a solution, because a resume after a failed
    run starts the analysis again from a broken state.
    """
    for line in log.splitlines():
        if any(words in line for words in FAILED):
            return False, line.strip()
    if FOUND in log:
        return True, ""
    raise DriveError("the log reports neither an initial transient solution nor a failed operating point")


def attempt(text, folder, name, may_fail):
    """Log, simulator error (or None), and whether and why not the operating point was found, for one run."""
    log_path = Path(folder) / f"{name}.log"
    log_path.unlink(missing_ok=True)
    try:
        log, error = spice.run(text, folder, name, timeout=3600, may_fail=may_fail), None
    except spice.SimulationError as failure:
        if not log_path.is_file():
            raise
        log, error = log_path.read_text(errors="replace"), failure
    try:
        found, reason = operating_point(log)
    except DriveError as unread:
        stopped = f", and the run stopped on {error}" if error else ""
        raise DriveError(f"{log_path}: {unread}{stopped}") from error
    return log, error, found, reason


def run_deck(text, folder, name, may_fail=()):
    """Log of a deck written by bench_deck and how its operating point was found.

    The decks skip gmin stepping, which fails on most samples and costs 30 to 60 s before source
    stepping takes over. A run whose operating point fails by source stepping alone runs once
    more, in its own folder, with gmin stepping allowed.
    """
    folder = Path(folder)
    log, error, found, reason = attempt(text, folder, name, may_fail)
    if found:
        if error:
            raise error
        return log, "source stepping"
    if not GMIN_OFF.search(text):
        raise DriveError(f"{name} found no operating point ({reason}), and its deck has no "
                         f"'gminsteps=0' option to drop for a second run")

    print(f"note: source stepping alone found no operating point for {name}, so the deck runs again "
          f"with gmin stepping allowed", flush=True)
    again = folder / "gmin"
    again.mkdir(parents=True, exist_ok=True)
    if (folder / DRIVE_FILE).is_file():
        (again / DRIVE_FILE).write_text((folder / DRIVE_FILE).read_text())
    log, error, found, reason = attempt(GMIN_OFF.sub(r"\1", text, count=1), again, name, may_fail)
    if not found:
        raise DriveError(f"{name} found no operating point with gmin stepping either ({reason})")
    if error:
        raise error
    return log, "gmin stepping, after source stepping alone found none"


FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def figures(log):
    """Every 'name = number' line that a deck printed, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(log)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck with the tank drive and bias")
    parser.add_argument("deck")
    parser.add_argument("--figure", required=True, help="the figure that the deck must print")
    parser.add_argument("--may-fail", action="append", default=[], help="measure searched and checked by the deck")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--ratio", type=int, default=None)
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    ratio = args.ratio if args.ratio is not None else os.environ.get("SIGNOFF_RATIO")
    name = Path(args.deck).stem
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / name / corner)
    started = time.monotonic()
    try:
        swing = tank_swing(work / "tank", corner)
        resistance = source_resistance()
        run = work / "deck"
        run.mkdir(parents=True, exist_ok=True)
        (run / DRIVE_FILE).write_text("\n".join(drive_lines(swing, resistance) + bias_lines()) + "\n")
        log, start = run_deck(bench_deck(args.deck, corner, ratio), run, name, args.may_fail)
    except (spice.SimulationError, dco.BenchError, measure.MeasureError, DriveError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1

    print(f"{name} at {corner}, schematic, tank swing from the dco started at its operating point, band "
          f"{SWING_SETTING['coarse']} fine {SWING_SETTING['fine']} through {resistance:.1f} ohm a side")
    print(f"operating point of the deck by {start}")
    print(f"tank_differential_v = {swing['differential_v']:.4f}")
    print(f"tank_common_mode_v = {swing['common_mode_v']:.4f}")
    print(f"tank_frequency_ghz = {swing['frequency_hz'] / 1e9:.4f}")
    printed = figures(log)
    for key, value in printed:
        print(f"{key} = {value:.6g}")
    for line in log.splitlines():
        if line.startswith("no "):
            print(line)
    print(f"wall time {time.monotonic() - started:.0f} s")
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")
    if args.figure not in [key for key, _ in printed]:
        print(f"{name} failed: the deck printed no {args.figure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
