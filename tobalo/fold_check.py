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
# a start value nudged by this much shows how far the whole deck moves by its own time steps
NUDGE_V = 1e-9
FREQUENCY_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-4
NOISE_TOLERANCE = 1e-6
NOISE_SETTING = 1
STOP_NS = dco.FREQUENCY_SETTLE_NS + dco.FREQUENCY_WINDOW_NS


def one_run(item, folder, corner, fold, state=None):
    text, _ = dco.deck(item, corner, stop_ns=STOP_NS, fold=fold, state=state)
    clock = time.time()
    spice.run(text, folder, name="dco")
    wave = dco.read_wave(Path(folder) / "wave.txt")
    figures = dco.tank_figures(wave, dco.FREQUENCY_SETTLE_NS, drift=False)
    figures["wall_s"] = time.time() - clock
    return figures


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
    the sum over the devices of each bank and over the whole deck.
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
    for name in whole:
        scale = np.max(np.abs(whole[name]))
        if not scale > 0:
            raise dco.BenchError(f"the whole deck gives no {name} noise")
        errors[name] = float(np.max(np.abs(folded[name] - whole[name])) / scale)
    total = np.abs(whole["flicker_total"])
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
        nudged = dict(start, ctap=start["ctap"] + NUDGE_V)
        runs += [(index, "whole", item, False, start), (index, "folded", item, True, start),
                 (index, "nudged", item, False, nudged)]

    def job(run):
        index, name, item, fold, start = run
        return one_run(item, work / "settled" / f"setting{index}_{name}", corner, fold, start)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        found = {(run[0], run[1]): result for run, result in zip(runs, pool.map(job, runs))}
    rows = []
    for index in range(len(SETTLED)):
        whole = found[(index, "whole")]
        row = {"f_whole": whole["frequency_hz"]}
        for name in ("folded", "nudged"):
            row[f"f_{name}"] = found[(index, name)]["frequency_hz"] / whole["frequency_hz"] - 1
            row[f"i_{name}"] = found[(index, name)]["core_ma"] / whole["core_ma"] - 1
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--work", default=str(ROOT / "build" / "fold_check"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.work)
    runs = [(index, fold) for index in range(len(SETTINGS)) for fold in (False, True)]

    def job(run):
        index, fold = run
        folder = work / f"setting{index}_{'folded' if fold else 'whole'}"
        return one_run(SETTINGS[index], folder, args.corner, fold)

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = dict(zip(runs, pool.map(job, runs)))
    except (spice.SimulationError, dco.BenchError) as error:
        print(f"fold check failed: {error}", file=sys.stderr)
        return 1
    failures = 0
    print(f"fold check at {args.corner}, {len(SETTINGS)} settings, {STOP_NS:g} ns from a tank kick, "
          f"read from {dco.FREQUENCY_SETTLE_NS:g} ns")
    print("coarse  fine  frac  prop  f_whole_ghz     f_rel_error  core_ma_whole  core_rel_error  wall_whole_s  wall_folded_s")
    for index, item in enumerate(SETTINGS):
        whole, folded = results[(index, False)], results[(index, True)]
        f_error = folded["frequency_hz"] / whole["frequency_hz"] - 1
        i_error = folded["core_ma"] / whole["core_ma"] - 1
        bad = abs(f_error) > FREQUENCY_TOLERANCE or abs(i_error) > CURRENT_TOLERANCE
        failures += bad
        print(f"{item['coarse']:6d}  {item['fine']:4d}  {item['frac']:4d}  {item['prop']:4d}  "
              f"{whole['frequency_hz'] / 1e9:11.8f}  {f_error:+14.3e}  {whole['core_ma']:13.6f}  {i_error:+14.3e}  "
              f"{whole['wall_s']:12.1f}  {folded['wall_s']:13.1f}" + ("  FAIL" if bad else ""))
    print(f"settings outside {FREQUENCY_TOLERANCE:g} in frequency or {CURRENT_TOLERANCE:g} in core current: {failures}")

    try:
        settled = settled_check(work, args.corner, args.jobs)
    except (spice.SimulationError, dco.BenchError) as error:
        print(f"fold check failed: {error}", file=sys.stderr)
        return 1
    print(f"settled starts, read from {dco.FREQUENCY_SETTLE_NS:g} to {STOP_NS:g} ns as the dco bench reads its band "
          f"ends; the nudged run is the whole deck with ctap started {NUDGE_V * 1e9:g} nV higher")
    print("coarse  fine  frac  prop  f_whole_ghz     f_folded_error  f_nudged_error  core_folded_error  core_nudged_error")
    misses = 0
    for item, row in zip(SETTLED, settled):
        bad = abs(row["f_folded"]) > FREQUENCY_TOLERANCE or abs(row["i_folded"]) > CURRENT_TOLERANCE
        misses += bad
        print(f"{item['coarse']:6d}  {item['fine']:4d}  {item['frac']:4d}  {item['prop']:4d}  {row['f_whole'] / 1e9:11.8f}  "
              f"{row['f_folded']:+14.3e}  {row['f_nudged']:+14.3e}  {row['i_folded']:+17.3e}  {row['i_nudged']:+17.3e}"
              + ("  FAIL" if bad else ""))
    print(f"settled starts outside {FREQUENCY_TOLERANCE:g} in frequency or {CURRENT_TOLERANCE:g} in core current: {misses}")
    failures += misses

    item = SETTINGS[NOISE_SETTING]
    try:
        errors = noise_check(work, args.corner, item, work / f"setting{NOISE_SETTING}_folded", args.jobs)
    except (spice.SimulationError, dco.BenchError, model.ModelError) as error:
        print(f"fold noise check failed: {error}", file=sys.stderr)
        return 1
    print(f".noise at {model.BIAS_POINTS} bias points of coarse {item['coarse']} fine {item['fine']} "
          f"frac {item['frac']} prop {item['prop']}, largest difference as a share of the whole deck's largest value "
          "(of_total: a bank's flicker difference as a share of the whole deck's total flicker):")
    for name, error in errors.items():
        bad = error > NOISE_TOLERANCE
        failures += bad
        print(f"{name:23s}  {error:.3e}" + ("  FAIL" if bad else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
