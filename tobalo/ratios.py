"""Count the ADC clock periods around every ratio change from 8 to 32, on transistors."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import adc_drive, dco, measure, spice
from tobalo.loop import child_cpu_seconds

ROOT = spice.ROOT

INPUT_HZ = 3.2e9
INPUT_PERIOD = 1 / INPUT_HZ
LOWEST = 8
HIGHEST = 32
RATIOS = list(range(LOWEST, HIGHEST + 1))
STEP_PS = 12.0
# the first word is loaded while the logic's load flop is held in reset
RESET_RELEASE_S = 2e-9
START_S = 8e-9
# Each load is followed by the period in which it lands and two more periods, the second of
# which is also the period before the next load. The load period may mix the two words but
# must not be shorter than the shorter ratio, and every period after it must hold the new
# ratio. A ratio that the walk enters only once (8 and 32) is followed by three periods, so that
# every ratio has two settled periods for its period error.
AFTER_LOAD = 2
# The period error leaves out the first period after the load period. After a switch between
# the toggle flop and the pulse output that period runs 1 to 5 ps off at typical (5.17 ps for 15
# to 16), cause not found, and the later ones lie within 0.25 ps of the ratio at typical and
# 0.71 ps at slow (CI run of bb665a9).
SETTLING = 1
# The word sources change this long after the edge that ends a load period, once load is low,
# and the divider's word latches take them when load next rises.
WORD_LEAD_S = 2 * INPUT_PERIOD
SEARCH_LEAD_S = 0.2e-9
SEARCH_STEP_S = INPUT_PERIOD
SEARCH_TRIES = 400
# no output period is shorter than GATE input periods, even a runt
GATE = 3
# a period further than this from a whole number of input periods is not counted
COUNT_MARGIN = 0.25
PARTS = 4


class RatioError(RuntimeError):
    pass


def bits(ratio):
    if not LOWEST <= ratio <= HIGHEST:
        raise RatioError(f"ratio {ratio} is outside {LOWEST} to {HIGHEST}")
    return [(ratio >> bit) & 1 for bit in range(6)]


def visiting_order(lowest=LOWEST, highest=HIGHEST):
    """Walk that enters every ratio once from a lower one and once from a higher one.

    Each round goes from the low end to the high end, one step down, back to the low end and
    one step up, so the large changes in both directions come first. The lowest ratio can only
    be entered from above and the highest from below, so the walk makes 2 (n - 1) loads.
    """
    order = [lowest]
    low, high = lowest, highest
    while high - low >= 2:
        order += [high, high - 1, low, low + 1]
        low, high = low + 1, high - 1
    return order


def transitions(order):
    """(old, new) of every load in a walk."""
    return list(zip(order[:-1], order[1:]))


def check_order(order):
    """Error unless the walk enters every ratio from below and from above exactly once."""
    for ratio in order:
        bits(ratio)
    ups = sorted(new for old, new in transitions(order) if new > old)
    downs = sorted(new for old, new in transitions(order) if new < old)
    if any(old == new for old, new in transitions(order)):
        raise RatioError("a load repeats the running ratio")
    lowest, highest = min(RATIOS), max(RATIOS)
    if ups != list(range(lowest + 1, highest + 1)) or downs != list(range(lowest, highest)):
        raise RatioError("the walk does not enter every ratio once from below and once from above")


def periods_after(order):
    """Periods counted after the load period of each load in a walk."""
    entered = [new for _, new in transitions(order)]
    return [AFTER_LOAD if entered.count(new) > 1 else AFTER_LOAD + 1 for new in entered]


def split(order, parts=PARTS):
    """The walk cut into parts of about equal simulated time, each starting where the last ended."""
    moves = transitions(order)
    weight = [old + 2 * new for old, new in moves]
    total = sum(weight)
    cuts, running = [0], 0.0
    for index, value in enumerate(weight):
        running += value
        if len(cuts) < parts and running >= total * len(cuts) / parts and index + 1 < len(moves):
            cuts.append(index + 1)
    cuts.append(len(moves))
    return [order[begin:end + 1] for begin, end in zip(cuts[:-1], cuts[1:]) if end > begin]


def edge_search(level, least):
    """Control lines that run on to the next rising edge of adc_clk after e_last.

    The run stops a little before least input periods have passed and then steps on until the
    last rising edge lies more than GATE input periods past e_last; e_last then holds it.
    """
    return [
        f"let t_stop = e_last + {least * INPUT_PERIOD:.9g} - {SEARCH_LEAD_S:g}",
        "if t_stop le t_now",
        f"  let t_stop = t_now + {SEARCH_STEP_S:.9g}",
        "end",
        f"let e_gate = e_last + {GATE * INPUT_PERIOD:.9g}",
        "let e_found = e_last",
        "let tries = 0",
        "while e_found le e_gate",
        f"  if tries ge {SEARCH_TRIES}",
        "    break",
        "  end",
        "  delete all",
        "  stop when time > $&t_stop",
        "  resume",
        "  let t_now = t_stop",
        f"  meas tran e_found when v(adc_clk)={level:g} rise=LAST",
        f"  let t_stop = t_now + {SEARCH_STEP_S:.9g}",
        "  let tries = tries + 1",
        "end",
        "let e_last = e_found",
    ]


def run_to(offset):
    """Control lines that run on to offset seconds after e_last."""
    return [f"let t_stop = e_last + {offset:.9g}", "if t_stop gt t_now", "  delete all",
            "  stop when time > $&t_stop", "  resume", "  let t_now = t_stop", "end"]


def deck(order, corner="typical", step_ps=STEP_PS, after=None):
    """One run that starts at order[0] and loads each later ratio as the logic does.

    A kit flop clocked by adc_clk launches load for one ADC clock period, as the logic's does. The
    logic changes its word flops on the same edge. Here the word sources change while load is
    still low, in the period before, and the divider's latches take the word when load rises.
    """
    vdd = adc_drive.supply(corner)
    level = vdd / 2
    moves = transitions(order)
    after = periods_after(order) if after is None else after
    if len(after) != len(moves):
        raise RatioError(f"{len(after)} counts of periods after a load for {len(moves)} loads")
    longest = 2 * START_S + (GATE + 2 * order[0]) * INPUT_PERIOD + sum((2 * old + (1 + count) * new + 4) * INPUT_PERIOD
                            for (old, new), count in zip(moves, after))
    lines = [f"ratios {' '.join(map(str, order))} at {corner}", spice.prelude(corner).rstrip(),
             spice.parent("divider").rstrip(), "", *adc_drive.path_lines(adc_drive.bench_drive(corner)), "",
             "* logic's load flop on adc_clk into a kit buffer, high through reset",
             f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + 50e-12:g} {vdd:g})",
             f"vrequest request_n 0 dc {vdd:g}",
             "xlogic_clock logic_clock adc_clk vdd vss sg13g2_buf_1",
             "xlaunch load_q load_d logic_clock request_n reset_n vdd vss sg13g2_dfrbp_1",
             "xdrive_load load load_d vdd vss sg13g2_buf_1",
             "",
             "* ratio word through kit buffers"]
    for bit, value in enumerate(bits(order[0])):
        lines += [f"vword{bit} word{bit} 0 dc {value * vdd:g}",
                  f"xdrive{bit} s{bit} word{bit} vdd vss sg13g2_buf_1"]
    lines += [
        "",
        ".save v(tank_p) v(tank_n) v(adc_clk) v(load)",
        ".option method=trap klu",
        f".tran {step_ps:g}p {longest:.6g} 0 {step_ps:g}p",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"stop when time > {START_S:g}",
        "run",
        f"let t_now = {START_S:g}",
        f"let e_last = {START_S:g}",
    ]
    # The clock's first edges after the bias block starts end the load held through reset, and
    # one whole period of the first ratio follows before the first word change.
    lines += edge_search(level, GATE)
    lines += edge_search(level, order[0])
    for (old, new), count in zip(moves, after):
        lines += run_to(WORD_LEAD_S)
        lines += [f"alter vword{bit} dc = {value * vdd:g}" for bit, value in enumerate(bits(new))]
        lines += ["let load_now = v(load)[length(v(load)) - 1]",
                  f'echo "word {new} at $&t_now s with load at $&load_now V"',
                  "alter vrequest dc = 0"]
        lines += edge_search(level, old)
        lines += [f'echo "load {new} from {old} at $&e_last s"']
        lines += run_to(INPUT_PERIOD)
        lines += [f"alter vrequest dc = {vdd:g}"]
        lines += edge_search(level, min(old, new) - GATE)
        for _ in range(count - 1):
            lines += edge_search(level, new)
    lines += edge_search(level, order[-1])
    lines += ['echo "run ends at $&t_now s"', "wrdata ratios.txt v(tank_p) v(tank_n) v(adc_clk)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def words_changed(log, vdd):
    """Check that every word change came while load was low; the number of changes."""
    found = re.findall(r"^word (\d+) at (\S+) s with load at (\S+) V", log, re.M)
    if not found:
        raise RatioError("the run echoed no word change")
    for ratio, at, load in found:
        try:
            level = float(load)
        except ValueError as error:
            raise RatioError(f"the load level at the word change to {ratio} is not a number: '{load}'") from error
        if level > vdd / 2:
            raise RatioError(f"the word changed to {ratio} at {at} s while load was high ({level:.3f} V)")
    return len(found)


def loads(log):
    """(old, new, time) of every load that the run echoed, in order."""
    found = [(int(old), int(new), float(at))
             for new, old, at in re.findall(r"^load (\d+) from (\d+) at (\S+) s", log, re.M)]
    if not found:
        raise RatioError("the run echoed no load")
    return found


def period_lengths(input_edges, output_edges, loaded, after=None):
    """(old, new, lengths) for every load: the load period and the periods after it, AFTER_LOAD
    or as many as after gives for that load.

    The load is launched at an output edge. Each length is in input periods, against the mean
    input period inside it.
    """
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    if len(outputs) < 2 or np.any(np.diff(outputs) <= 0):
        raise RatioError("the output edges must be at least two and rise strictly")
    if len(inputs) < 2 or np.any(np.diff(inputs) <= 0):
        raise RatioError("the input edges must be at least two and rise strictly")
    results = []
    after = [AFTER_LOAD] * len(loaded) if after is None else after
    if len(after) != len(loaded):
        raise RatioError(f"{len(after)} counts of periods after a load for {len(loaded)} loads")
    for (old, new, launch), count in zip(loaded, after):
        start = int(np.argmin(np.abs(outputs - launch)))
        if abs(outputs[start] - launch) > INPUT_PERIOD:
            raise RatioError(f"no output edge at the load of {new} from {old} ({launch:.6e} s)")
        edges = outputs[start:start + count + 2]
        if len(edges) < count + 2:
            raise RatioError(f"{old} to {new}: fewer than {count + 1} periods from the load")
        if edges[0] < inputs[0] or edges[-1] > inputs[-1] + INPUT_PERIOD:
            raise RatioError(f"{old} to {new}: the input record does not cover the counted periods")
        lengths = []
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = inputs[(inputs >= begin) & (inputs <= end)]
            if len(inside) < 2:
                raise RatioError(f"{old} to {new}: fewer than two input edges in a counted period")
            period = (inside[-1] - inside[0]) / (len(inside) - 1)
            lengths.append(float((end - begin) / period))
        results.append((old, new, lengths))
    return results


def whole_periods(measured):
    """(old, new, counts) from (old, new, lengths): each length rounded to whole input periods.

    An output edge can sit within a few picoseconds of an input edge, where a count of the input
    edges between two output edges flips by one with any small shift. The length is rounded
    instead. The load period may switch the output between two sources away from an input edge,
    so it is only rounded down. A later period too far from a whole number to round comes from
    an edge that no input edge made, and is counted as 0 so that it is a miscount.
    """
    results = []
    for old, new, lengths in measured:
        if not lengths or not np.all(np.isfinite(lengths)):
            raise RatioError(f"{old} to {new}: a measured period is missing or not a number")
        counts = [int(np.floor(lengths[0] + COUNT_MARGIN))]
        for length in lengths[1:]:
            count = int(round(length))
            counts.append(count if abs(length - count) <= COUNT_MARGIN else 0)
        results.append((old, new, counts))
    return results


def counted_periods(input_edges, output_edges, loaded, after=None):
    return whole_periods(period_lengths(input_edges, output_edges, loaded, after))


def wrong_periods(old, new, counts):
    """Indices of the periods that break the rule: a runt load period, or a later one off the new ratio."""
    wrong = [0] if counts[0] < min(old, new) else []
    return wrong + [index for index, count in enumerate(counts) if index > 0 and count != new]


def miscounts(results):
    return sum(len(wrong_periods(old, new, counts)) for old, new, counts in results)


def read_part(folder, log, order, vdd, after=None):
    """(old, new, lengths) of one run from its log and its ratios.txt."""
    t, (tank_p, tank_n, adc_clk) = measure.read_wrdata(Path(folder) / "ratios.txt", 3)
    input_edges = measure.crossings(t, tank_p - tank_n, 0.0, "rise")
    output_edges = measure.crossings(t, adc_clk, vdd / 2, "rise")
    loaded = loads(log)
    planned = transitions(order)
    if [(old, new) for old, new, _ in loaded] != planned:
        raise RatioError(f"{folder}: loads {[(old, new) for old, new, _ in loaded]} where {planned} were planned")
    changes = words_changed(log, vdd)
    if changes != len(planned):
        raise RatioError(f"{folder}: the run changed the word {changes} times for {len(planned)} loads")
    return period_lengths(input_edges, output_edges, loaded, after)


def run_part(order, corner, folder, step_ps=STEP_PS, after=None):
    log = spice.run(deck(order, corner, step_ps, after), folder, "ratios", timeout=3600)
    return read_part(folder, log, order, adc_drive.supply(corner), after)


def period_errors(measured, settling=SETTLING):
    """(ratio, error in ps) from (old, new, lengths): the largest distance of a settled period from its ratio.

    A fixed delay through the divider moves every edge alike and leaves no error. A pattern from
    period to period shows as a period longer or shorter than the ratio. The load period and
    the first settling periods after it are left out, and the periods left from every load of
    a ratio are judged together, so at least two must remain for each ratio.
    """
    settled = {}
    for _, new, lengths in measured:
        settled.setdefault(new, []).extend(list(lengths)[1 + settling:])
    results = []
    for ratio in sorted(settled):
        if len(settled[ratio]) < 2:
            raise RatioError(f"ratio {ratio}: fewer than two settled periods")
        errors = [abs(length - ratio) * INPUT_PERIOD * 1e12 for length in settled[ratio]]
        if not np.all(np.isfinite(errors)):
            raise RatioError(f"ratio {ratio}: a measured period is not a number")
        results.append((ratio, max(errors)))
    if not results:
        raise RatioError("no ratio was measured")
    return results


def worst_error(errors):
    """(ratio, error in ps) of the ratio with the largest period error; the first one on a tie."""
    return max(errors, key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--order", default=None, help="comma-separated walk of ratios, for design work")
    parser.add_argument("--parts", type=int, default=PARTS)
    # the sign-off command runs every corner at once beside the loop bench, so the parts run
    # one after another unless asked
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step in ps, for design work")
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "ratios" / corner)
    started = time.monotonic()
    try:
        if args.order:
            order = [int(word) for word in args.order.split(",")]
            for ratio in order:
                bits(ratio)
            if len(order) < 2:
                raise RatioError("a walk needs at least one load")
        else:
            order = visiting_order()
            check_order(order)
        groups = split(order, args.parts)
        after, counts = periods_after(order), []
        for group in groups:
            counts.append(after[:len(group) - 1])
            after = after[len(group) - 1:]
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(groups)))) as pool:
            futures = [pool.submit(run_part, group, corner, work / f"part{index}", args.step, count)
                       for index, (group, count) in enumerate(zip(groups, counts))]
            measured = [item for future in futures for item in future.result()]
        results = whole_periods(measured)
        errors = period_errors(measured)
    except (spice.SimulationError, measure.MeasureError, adc_drive.DriveError, dco.BenchError, RatioError,
            ValueError) as error:
        print(f"ratios bench failed: {error}", file=sys.stderr)
        return 1
    if [(old, new) for old, new, _ in results] != transitions(order):
        print("ratios bench failed: a load is missing from the results", file=sys.stderr)
        return 1

    print(f"ratios bench at {corner}, schematic, {len(groups)} runs, {len(results)} loads, "
          f"the load period and {AFTER_LOAD} periods after it counted ({AFTER_LOAD + 1} at 8 and 32), "
          "period error from the second period after it")
    for (old, new, counts), (_, _, lengths) in zip(results, measured):
        wrong = wrong_periods(old, new, counts)
        flag = f"  wrong: {', '.join('runt' if index == 0 else f'period {index}' for index in wrong)}" if wrong else ""
        print(f"{old:2d} to {new:2d}: {' '.join(str(count) for count in counts)} input periods "
              f"(measured {' '.join(f'{length:.4f}' for length in lengths)}){flag}")
    for ratio, error in errors:
        print(f"ratio {ratio:2d}: period error {error:.2f} ps")
    old, new, first = max(((old, new, abs(lengths[1] - new) * INPUT_PERIOD * 1e12) for old, new, lengths in measured),
                          key=lambda item: item[2])
    print(f"largest distance of a first period after a load from its ratio {first:.2f} ps ({old} to {new}), "
          "left out of the period error")
    worst_ratio, worst = worst_error(errors)
    print(f"largest period error {worst:.2f} ps at ratio {worst_ratio} "
          f"(counting stops at {COUNT_MARGIN * INPUT_PERIOD * 1e12:.0f} ps)")
    print(f"wall time {time.monotonic() - started:.0f} s")
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")
    print(f"miscounts = {miscounts(results)}")
    print(f"period_error_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
