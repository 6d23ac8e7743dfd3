"""Folded against whole banks: the same settings simulated both ways at one corner."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import dco, model, spice

ROOT = Path(__file__).resolve().parent.parent

# mixed settings, so that every kind of group is folded at several sizes, the empty ones included
SETTINGS = [
    dco.setting(32, 0, 0, 48),
    dco.setting(20, 512, 7, 48),
    dco.setting(0, 1023, 15, 96),
    dco.setting(63, 0, 3, 0),
    dco.setting(45, 700, 11, 30),
]
# settled starts at the band ends, as the dco bench reads them
SETTLED = [
    dco.setting(32, 0), dco.setting(32, 1023), dco.setting(0, 0), dco.setting(0, 1023),
    dco.setting(63, 0), dco.setting(63, 1023), dco.setting(20, 512, 7, 48), dco.setting(45, 700, 11, 30),
]
# Whole runs from starts nudged by amounts that carry no physics show how far the whole deck moves
# by its own time steps (ctap in V, the tank kick in mA). The largest of three is taken, because
# one nudge often leaves the step sequence as it was where the folded deck's differs.
SETTLED_NUDGES = [("ctap", 1e-9), ("ctap", -1e-9), ("kick", 1e-6)]
KICK_NUDGES = [("kick", 1e-6), ("kick", -1e-6), ("kick", 2e-6)]
# A folded difference may reach this many times the nudged whole run's at the same setting.
NUDGE_RATIO = 3.0
# Floors at 1e-4 of the smallest figure that each reading feeds: a 22.8 kHz carry step of 3.2 GHz
# for frequency, and the 10 uA tail step of the pushing runs on 7.8 mA for core current.
FREQUENCY_FLOOR = 1e-9
CURRENT_FLOOR = 1e-7
NOISE_TOLERANCE = 1e-6
NOISE_SETTING = 1
STOP_NS = dco.FREQUENCY_SETTLE_NS + dco.FREQUENCY_WINDOW_NS


def bound(nudged, floor):
    return max(NUDGE_RATIO * abs(nudged), floor)


def outside(row):
    """True when the folded run's frequency or core current leaves its bound."""
    return not (abs(row["f_folded"]) <= bound(row["f_nudged"], FREQUENCY_FLOOR)
                and abs(row["i_folded"]) <= bound(row["i_nudged"], CURRENT_FLOOR))


def nudged_kick(text, step_ma):
    kick = f"ikick tank_n tank_p pulse(0 {dco.KICK_MA}m "
    if text.count(kick) != 1:
        raise dco.BenchError("the deck holds no single tank kick to nudge")
    return text.replace(kick, f"ikick tank_n tank_p pulse(0 {dco.KICK_MA + step_ma:.9f}m ")


def one_run(item, folder, corner, fold, state=None, nudge=None):
    if nudge and nudge[0] == "ctap":
        state = dict(state, ctap=state["ctap"] + nudge[1])
    text, _ = dco.deck(item, corner, stop_ns=STOP_NS, fold=fold, state=state)
    if nudge and nudge[0] == "kick":
        text = nudged_kick(text, nudge[1])
    clock = time.time()
    spice.run(text, folder, name="dco")
    wave = dco.read_wave(Path(folder) / "wave.txt")
    figures = dco.tank_figures(wave, dco.FREQUENCY_SETTLE_NS, drift=False)
    figures["wall_s"] = time.time() - clock
    return figures


def compared(whole, folded, nudged):
    """Relative differences from the whole run: the folded run's, and the largest of the nudged runs'."""
    row = {"f_whole": whole["frequency_hz"], "i_whole": whole["core_ma"]}
    for quantity, key in (("f", "frequency_hz"), ("i", "core_ma")):
        row[f"{quantity}_folded"] = folded[key] / whole[key] - 1
        row[f"{quantity}_nudged"] = max((run[key] / whole[key] - 1 for run in nudged), key=abs)
    return row


def nudge_names(nudges):
    return ", ".join(f"{name} {'+' if step > 0 else '-'}{abs(step) * (1e9 if name == 'ctap' else 1e6):g} "
                     f"{'nV' if name == 'ctap' else 'nA'}" for name, step in nudges)


def noise_figures(folder):
    flicker, white, frequency, tail = model.noise_at_points(folder, model.BIAS_POINTS)
    banks = {name: np.zeros(model.BIAS_POINTS) for name in ("small", "fine", "total")}
    for device, values in flicker.items():
        banks["total"] += values
        for name in ("small", "fine"):
            if f"x{name}." in device:
                banks[name] += values
    return {"white": white, "tail": tail, "flicker_total": banks["total"], "flicker_small": banks["small"],
            "flicker_fine": banks["fine"]}


def noise_check(work, corner, item, wave_folder, jobs=2):
    """.noise at the bias points of one folded transient, with the banks whole and folded.

    Folding leaves fewer flicker sources, each m times as strong, so the flicker is compared as
    the sum over the devices of each bank and over the whole deck. A bank's flicker is judged as a
    share of the total, since its own is some 1e-29 of it and carries only rounding.
    """
    wave = dco.read_wave(Path(wave_folder) / "wave.txt")
    rises = dco.fine_crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], "rise")
    period = float(np.mean(np.diff(rises[rises >= model.BIAS_FROM_NS * 1e-9])))
    _, points = model.bias_points(wave, period)

    def job(fold):
        folder = work / f"noise_{'folded' if fold else 'whole'}"
        spice.run(model.noise_deck(item, corner, points, fold=fold), folder, name="noise")
        return noise_figures(folder)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        whole, folded = pool.map(job, (False, True))
    errors = {}
    for name in ("white", "tail", "flicker_total"):
        scale = np.max(np.abs(whole[name]))
        if not scale > 0:
            raise dco.BenchError(f"the whole deck gives no {name} noise")
        errors[name] = float(np.max(np.abs(folded[name] - whole[name])) / scale)
    total = np.abs(whole["flicker_total"])
    if not np.all(total > 0):
        raise dco.BenchError("the whole deck gives no flicker noise at a bias point")
    for name in ("small", "fine"):
        errors[f"flicker_{name}_of_total"] = float(np.max(np.abs(folded[f"flicker_{name}"] - whole[f"flicker_{name}"])
                                                          / total))
    return errors


def settled_check(work, corner, jobs=2):
    """Whole, folded and nudged whole runs of each settled setting, all from one folded settle."""
    state, reference = dco.settle(SETTLED[0], work / "settled" / "settle_first", corner, fold=True)
    states = [state] + [dco.settled_state(item, work / "settled" / f"settle{index}", corner, reference, fold=True)
                        for index, item in enumerate(SETTLED) if index]
    runs = []
    for index, (item, start) in enumerate(zip(SETTLED, states)):
        runs += [(index, "whole", item, False, start, None), (index, "folded", item, True, start, None)]
        runs += [(index, f"nudged{number}", item, False, start, nudge) for number, nudge in enumerate(SETTLED_NUDGES)]

    def job(run):
        index, name, item, fold, start, nudge = run
        return one_run(item, work / "settled" / f"setting{index}_{name}", corner, fold, start, nudge)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        found = {(run[0], run[1]): result for run, result in zip(runs, pool.map(job, runs))}
    return [compared(found[(index, "whole")], found[(index, "folded")],
                     [found[(index, f"nudged{number}")] for number in range(len(SETTLED_NUDGES))])
            for index in range(len(SETTLED))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--work", default=str(ROOT / "build" / "fold_check"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.work)
    names = ["whole", "folded"] + [f"nudged{number}" for number in range(len(KICK_NUDGES))]
    runs = [(index, name) for index in range(len(SETTINGS)) for name in names]

    def job(run):
        index, name = run
        nudge = KICK_NUDGES[int(name[6:])] if name.startswith("nudged") else None
        return one_run(SETTINGS[index], work / f"setting{index}_{name}", args.corner, name == "folded", nudge=nudge)

    try:
        whole_banks = dco.whole_banks()
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = dict(zip(runs, pool.map(job, runs)))
    except (spice.SimulationError, dco.BenchError) as error:
        print(f"fold check failed: {error}", file=sys.stderr)
        return 1
    folded_banks = [cell for cell in dco.FOLDED_BANKS if cell not in whole_banks]
    print(f"fold check at {args.corner}, {len(SETTINGS)} settings, {STOP_NS:g} ns from a tank kick, "
          f"read from {dco.FREQUENCY_SETTLE_NS:g} ns")
    print(f"banks folded: {', '.join(folded_banks) or 'none'}; banks whole: {', '.join(whole_banks) or 'none'}")
    print(f"a folded difference must stay within {NUDGE_RATIO:g} times the largest of the nudged whole runs', "
          f"or within {FREQUENCY_FLOOR:g} in frequency and {CURRENT_FLOOR:g} in core current")
    print(f"nudged runs: the whole deck with the kick moved by {nudge_names(KICK_NUDGES)}")
    print("coarse  fine  frac  prop  f_whole_ghz     f_folded_error  f_nudged_most   core_ma_whole  core_folded_error"
          "  core_nudged_most   wall_whole_s  wall_folded_s")
    failures = 0
    for index, item in enumerate(SETTINGS):
        whole, folded = results[(index, "whole")], results[(index, "folded")]
        row = compared(whole, folded, [results[(index, name)] for name in names[2:]])
        bad = outside(row)
        failures += bad
        print(f"{item['coarse']:6d}  {item['fine']:4d}  {item['frac']:4d}  {item['prop']:4d}  "
              f"{whole['frequency_hz'] / 1e9:11.8f}  {row['f_folded']:+14.3e}  {row['f_nudged']:+14.3e}  "
              f"{whole['core_ma']:13.6f}  {row['i_folded']:+17.3e}  {row['i_nudged']:+17.3e}  "
              f"{whole['wall_s']:12.1f}  {folded['wall_s']:13.1f}" + ("  FAIL" if bad else ""))
    print(f"settings outside their bounds: {failures}")

    try:
        settled = settled_check(work, args.corner, args.jobs)
    except (spice.SimulationError, dco.BenchError) as error:
        print(f"fold check failed: {error}", file=sys.stderr)
        return 1
    print(f"settled starts, read from {dco.FREQUENCY_SETTLE_NS:g} to {STOP_NS:g} ns as the dco bench reads its band "
          f"ends, nudged runs with {nudge_names(SETTLED_NUDGES)}")
    print("coarse  fine  frac  prop  f_whole_ghz     f_folded_error  f_nudged_most   core_folded_error  core_nudged_most")
    misses = 0
    for item, row in zip(SETTLED, settled):
        bad = outside(row)
        misses += bad
        print(f"{item['coarse']:6d}  {item['fine']:4d}  {item['frac']:4d}  {item['prop']:4d}  {row['f_whole'] / 1e9:11.8f}  "
              f"{row['f_folded']:+14.3e}  {row['f_nudged']:+14.3e}  {row['i_folded']:+17.3e}  {row['i_nudged']:+17.3e}"
              + ("  FAIL" if bad else ""))
    print(f"settled starts outside their bounds: {misses}")
    failures += misses

    item = SETTINGS[NOISE_SETTING]
    try:
        errors = noise_check(work, args.corner, item, work / f"setting{NOISE_SETTING}_folded", args.jobs)
    except (spice.SimulationError, dco.BenchError, model.ModelError) as error:
        print(f"fold noise check failed: {error}", file=sys.stderr)
        return 1
    print(f".noise at {model.BIAS_POINTS} bias points of coarse {item['coarse']} fine {item['fine']} "
          f"frac {item['frac']} prop {item['prop']}, largest difference as a share of the whole deck's largest value, "
          f"and a bank's flicker difference as a share of the whole deck's total flicker (of_total), "
          f"each within {NOISE_TOLERANCE:g}:")
    misses = 0
    for name, error in errors.items():
        bad = not error <= NOISE_TOLERANCE
        misses += bad
        print(f"{name:23s}  {error:.3e}" + ("  FAIL" if bad else ""))
    print(f"noise lines outside {NOISE_TOLERANCE:g}: {misses}")
    failures += misses
    print(f"fold check {'failed' if failures else 'passed'} at {args.corner}: {failures} of "
          f"{len(SETTINGS) + len(SETTLED) + len(errors)} lines outside their bounds")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
