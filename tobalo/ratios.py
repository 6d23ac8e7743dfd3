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
# Counted from the edge that launches it, a load may give one period of the old ratio, then
# one irregular period no shorter than the shorter ratio, and then only periods of the new ratio.
# Each load is followed by two periods after the irregular one, the second of which is also the
# period before the next load. A ratio that the walk enters only once (8 and 32) is followed by
# three, so that every ratio has two settled periods for its period error.
AFTER_LOAD = 2
# A period is a whole number of input periods when it lies within TOLERANCE_PS of it. The input's
# own periods in the deck spread by 0.10 ps peak at slow and 0.14 ps at typical at the 12 ps step
# (measured by every run and held to half the tolerance), so 2 ps leaves room for the output
# edge's own interpolation and still catches an edge that is off the input grid by a few ps. A
# runt is an irregular period shorter than the shorter ratio by more than the same tolerance.
TOLERANCE_PS = 2.0
# The period error leaves out the first period after the load period. After a switch between
# the toggle flop and the pulse output that period runs 1 to 5 ps off at typical (5.17 ps for 15
# to 16), cause not found, and the later ones lie within 0.25 ps of the ratio at typical and
# 0.71 ps at slow (CI run of bb665a9).
SETTLING = 1
# The word sources change this long after the edge that ends a load period, once load is low,
# and the divider's word latches take them when load next rises.
WORD_LEAD_S = 2 * INPUT_PERIOD
# timed load of the window decks
LOAD_EDGE_S = 30e-12
MAX_DELAY_S = 4e-9
SEARCH_LEAD_S = 0.2e-9
SEARCH_STEP_S = INPUT_PERIOD
SEARCH_TRIES = 400
# no output period is shorter than GATE input periods, even a runt
GATE = 3
# The deck searches one more edge when the load period lies this close to the old ratio. This
# only sets how long the run goes on; the periods are judged against TOLERANCE_PS.
COUNT_MARGIN = 0.25
PARTS = 4


class RatioError(RuntimeError):
    pass


def bits(ratio):
    if not LOWEST <= ratio <= HIGHEST:
        raise RatioError(f"ratio {ratio} is outside {LOWEST} to {HIGHEST}")
    return [(ratio >> bit) & 1 for bit in range(6)]


def visiting_order():
    """Walk that enters every ratio from a lower one and from a higher one, with 31 to 15 and
    15 to 31 among its loads.

    Each round goes from the low end to the high end, one step down, back to the low end and
    one step up, so the large changes in both directions come first. The lowest ratio can only
    be entered from above and the highest from below. After 24 to 15 the walk turns through 31
    and back, where the output select moves between the two on-edge cells while it stays on.
    """
    order = [LOWEST]
    low, high = LOWEST, HIGHEST
    while high - low >= 2:
        order += [high, high - 1, low, low + 1]
        low, high = low + 1, high - 1
    turn = transitions(order).index((24, 15)) + 2
    return order[:turn] + [31, 15] + order[turn:]


REQUIRED_LOADS = [(31, 15), (15, 31)]


def transitions(order):
    """(old, new) of every load in a walk."""
    return list(zip(order[:-1], order[1:]))


def check_order(order):
    """Error unless the walk enters every ratio from below and from above and holds REQUIRED_LOADS."""
    for ratio in order:
        bits(ratio)
    ups = sorted(new for old, new in transitions(order) if new > old)
    downs = sorted(new for old, new in transitions(order) if new < old)
    if any(old == new for old, new in transitions(order)):
        raise RatioError("a load repeats the running ratio")
    lowest, highest = min(RATIOS), max(RATIOS)
    if sorted(set(ups)) != list(range(lowest + 1, highest + 1)) or sorted(set(downs)) != list(range(lowest, highest)):
        raise RatioError("the walk does not enter every ratio from below and from above")
    missing = [move for move in REQUIRED_LOADS if move not in transitions(order)]
    if missing:
        raise RatioError(f"the walk leaves out {', '.join(f'{old} to {new}' for old, new in missing)}")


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


def load_lines(vdd, delays=None):
    """Lines that drive the divider's load through a kit buffer.

    Without delays a kit flop clocked by adc_clk launches it, as the logic's does. With delays a
    pulse source stands for the logic's output, held high through the start and then set at each
    load, so that the load's delay from its launching edge is swept within one run.
    """
    if delays is None:
        return ["* logic's load flop on adc_clk into a kit buffer, high through reset",
                f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + 50e-12:g} {vdd:g})",
                f"vrequest request_n 0 dc {vdd:g}",
                "xlogic_clock logic_clock adc_clk vdd vss sg13g2_buf_1",
                "xlaunch load_q load_d logic_clock request_n reset_n vdd vss sg13g2_dfrbp_1",
                "xdrive_load load load_d vdd vss sg13g2_buf_1"]
    if any(not 0 < delay <= MAX_DELAY_S for delay in delays):
        raise RatioError(f"a load delay lies outside 0 to {MAX_DELAY_S * 1e9:g} ns")
    return ["* timed load into a kit buffer, high through the start",
            f"vload load_d 0 pulse(0 {vdd:g} 0 {LOAD_EDGE_S:g} {LOAD_EDGE_S:g} {START_S - 2e-9:g} 1)",
            "xdrive_load load load_d vdd vss sg13g2_buf_1"]


def deck(order, corner="typical", step_ps=STEP_PS, after=None, delays=None):
    """One run that starts at order[0] and loads each later ratio as the logic does.

    Load is high for one ADC clock period, launched by a kit flop on adc_clk or, with delays, set
    to rise that many seconds after the launching edge. The logic changes its word flops on the
    launching edge. Here the word sources change while load is still low, in the period before.
    A load period of exactly the old ratio gets one more period, which may be the irregular one.
    """
    vdd = adc_drive.supply(corner)
    level = vdd / 2
    moves = transitions(order)
    after = periods_after(order) if after is None else after
    if len(after) != len(moves):
        raise RatioError(f"{len(after)} counts of periods after a load for {len(moves)} loads")
    longest = 2 * START_S + (GATE + 2 * order[0]) * INPUT_PERIOD + sum((3 * old + (2 + count) * new + 4) * INPUT_PERIOD
                            for (old, new), count in zip(moves, after))
    if delays is not None:
        if len(delays) != len(moves):
            raise RatioError(f"{len(delays)} load delays for {len(moves)} loads")
        longest += sum(delays)
    lines = [f"ratios {' '.join(map(str, order))} at {corner}", spice.prelude(corner).rstrip(),
             spice.parent("divider").rstrip(), "", *adc_drive.path_lines(adc_drive.bench_drive(corner)), "",
             *load_lines(vdd, delays),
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
    for index, ((old, new), count) in enumerate(zip(moves, after)):
        lines += run_to(WORD_LEAD_S)
        lines += [f"alter vword{bit} dc = {value * vdd:g}" for bit, value in enumerate(bits(new))]
        lines += ["let load_now = v(load)[length(v(load)) - 1]",
                  f'echo "word {new} at $&t_now s with load at $&load_now V"']
        if delays is None:
            lines += ["alter vrequest dc = 0"]
        else:
            # the launching edge is taken one settled period of the old ratio after the last edge
            width = old * INPUT_PERIOD - LOAD_EDGE_S
            lines += [f"let t_rise = e_last + {old * INPUT_PERIOD + delays[index] - LOAD_EDGE_S / 2:.9g}",
                      f"alter @vload[pulse] = [ 0 {vdd:g} $&t_rise {LOAD_EDGE_S:g} {LOAD_EDGE_S:g} {width:.9g} 1 ]"]
        lines += edge_search(level, old)
        lines += [f'echo "load {new} from {old} at $&e_last s"', "let e_launch = e_last"]
        if delays is None:
            lines += run_to(INPUT_PERIOD)
            lines += [f"alter vrequest dc = {vdd:g}"]
        lines += edge_search(level, min(old, new) - GATE)
        lines += [f"let load_length = (e_last - e_launch) / {INPUT_PERIOD:.9g}",
                  f"if abs(load_length - {old}) le {COUNT_MARGIN:g}"]
        lines += ["  " + line for line in edge_search(level, min(old, new) - GATE)]
        lines += ["end"]
        for _ in range(count - 1):
            lines += edge_search(level, new)
        lines += [f"meas tran load_rise when v(load)={level:g} rise=LAST", 'echo "rise of load at $&load_rise s"']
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


def arrivals(log, loaded):
    """Delay in seconds from each launching edge to the rise of load at the divider."""
    found = [float(at) for at in re.findall(r"^rise of load at (\S+) s", log, re.M)]
    if len(found) != len(loaded):
        raise RatioError(f"{len(found)} rises of load echoed for {len(loaded)} loads")
    delays = [rise - launch for rise, (_, _, launch) in zip(found, loaded)]
    for delay, (old, new, _) in zip(delays, loaded):
        if not 0 < delay < old * INPUT_PERIOD + 5e-9:
            raise RatioError(f"{old} to {new}: load rose {delay * 1e12:.0f} ps from its launching edge")
    return delays


def loads(log):
    """(old, new, time) of every load that the run echoed, in order."""
    found = [(int(old), int(new), float(at))
             for new, old, at in re.findall(r"^load (\d+) from (\d+) at (\S+) s", log, re.M)]
    if not found:
        raise RatioError("the run echoed no load")
    return found


def period_lengths(input_edges, output_edges, loaded):
    """(old, new, lengths) for every load: each output period from its launching edge to the next
    load's launching edge, or to the last output edge after the last load.

    Each length is in input periods, against the mean input period inside it.
    """
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    if len(outputs) < 2 or np.any(np.diff(outputs) <= 0):
        raise RatioError("the output edges must be at least two and rise strictly")
    if len(inputs) < 2 or np.any(np.diff(inputs) <= 0):
        raise RatioError("the input edges must be at least two and rise strictly")
    starts = []
    for old, new, launch in loaded:
        start = int(np.argmin(np.abs(outputs - launch)))
        if abs(outputs[start] - launch) > INPUT_PERIOD:
            raise RatioError(f"no output edge at the load of {new} from {old} ({launch:.6e} s)")
        if starts and start <= starts[-1]:
            raise RatioError(f"the load of {new} from {old} is launched no later than the load before it")
        starts.append(start)
    results = []
    for (old, new, _), start, stop in zip(loaded, starts, starts[1:] + [len(outputs) - 1]):
        edges = outputs[start:stop + 1]
        if len(edges) < 2:
            raise RatioError(f"{old} to {new}: no period from the load")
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


def matches(length, ratio, tolerance_ps=TOLERANCE_PS):
    """True where a length in input periods is ratio input periods within tolerance_ps."""
    return bool(abs(length - ratio) * INPUT_PERIOD * 1e12 <= tolerance_ps)


def check_lengths(old, new, lengths):
    if not len(lengths) or not np.all(np.isfinite(lengths)):
        raise RatioError(f"{old} to {new}: a measured period is missing or not a number")


def irregular_period(old, new, lengths):
    """(irregular, first) of one load: the index of its irregular period or None, and the index
    of the first period that the load rule holds to the new ratio.

    The first period may be one of the old ratio, and the next one that is not of the new ratio is
    the irregular period.
    """
    check_lengths(old, new, lengths)
    index = 1 if matches(lengths[0], old) else 0
    if index < len(lengths) and not matches(lengths[index], new):
        return index, index + 1
    return None, index


def judge(old, new, lengths, after=AFTER_LOAD):
    """(wrong, irregular) of one load: the indices of the periods that break the load rule, and
    the index of its irregular period or None.

    Counted from the launching edge, the rule allows one period of the old ratio, then one
    irregular period no shorter than the shorter ratio, and then only periods of the new ratio.
    Fewer than after periods past the irregular one cannot show that and fail.
    """
    irregular, first = irregular_period(old, new, lengths)
    if len(lengths) - first < after:
        raise RatioError(f"{old} to {new}: {len(lengths) - first} periods after the irregular one, "
                         f"fewer than {after}")
    shortest = min(old, new) - TOLERANCE_PS / (INPUT_PERIOD * 1e12)
    wrong = [index for index, length in enumerate(lengths)
             if length < shortest or (index >= first and not matches(length, new))]
    return wrong, irregular


def input_jitter(input_edges):
    """Peak distance in ps of the deck's input periods from their mean."""
    periods = np.diff(np.asarray(input_edges, dtype=float))
    if len(periods) < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise RatioError("the input edges must be at least three and rise strictly")
    return float(np.max(np.abs(periods - periods.mean())) * 1e12)


def check_jitter(jitter_ps):
    """Error unless the input's own jitter lies within half of TOLERANCE_PS."""
    if not jitter_ps <= TOLERANCE_PS / 2:
        raise RatioError(f"the input periods spread by {jitter_ps:.2f} ps, more than half of the "
                         f"{TOLERANCE_PS:g} ps that a period is judged to")


def miscounts(measured, after=None):
    after = [AFTER_LOAD] * len(measured) if after is None else after
    if len(after) != len(measured):
        raise RatioError(f"{len(after)} counts of periods after a load for {len(measured)} loads")
    return sum(len(judge(old, new, lengths, count)[0]) for (old, new, lengths), count in zip(measured, after))


def read_part(folder, log, order, vdd):
    """(measured, jitter) of one run from its log and its ratios.txt: (old, new, lengths) of each
    load, and the peak distance in ps of the input periods from their mean."""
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
    return period_lengths(input_edges, output_edges, loaded), input_jitter(input_edges)


def run_part(order, corner, folder, step_ps=STEP_PS, after=None):
    log = spice.run(deck(order, corner, step_ps, after), folder, "ratios", timeout=3600)
    return read_part(folder, log, order, adc_drive.supply(corner))


def period_errors(measured, settling=SETTLING):
    """(ratio, error in ps) from (old, new, lengths): the largest distance of a settled period from its ratio.

    A fixed delay through the divider moves every edge alike and leaves no error. A pattern from
    period to period shows as a period longer or shorter than the ratio. The periods up to the
    irregular one and the first settling periods after it are left out, and the periods left from
    every load of a ratio are judged together, so at least two must remain for each ratio.
    """
    settled = {}
    for old, new, lengths in measured:
        _, first = irregular_period(old, new, lengths)
        settled.setdefault(new, []).extend(list(lengths)[first + settling:])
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


def report(measured, after):
    """Print every load's periods and the period errors; (miscounts, worst period error in ps)."""
    for (old, new, lengths), count in zip(measured, after):
        wrong, irregular = judge(old, new, lengths, count)
        flag = f"  wrong: {', '.join(f'period {index}' for index in wrong)}" if wrong else ""
        shape = ("no irregular period" if irregular is None else
                 f"irregular period {irregular}: {lengths[irregular]:.3f} input periods "
                 f"({lengths[irregular] * INPUT_PERIOD * 1e12:.0f} ps)")
        print(f"{old:2d} to {new:2d}: {' '.join(f'{length:.3f}' for length in lengths)} input periods, {shape}{flag}")
    errors = period_errors(measured)
    for ratio, error in errors:
        print(f"ratio {ratio:2d}: period error {error:.2f} ps")
    firsts = []
    for old, new, lengths in measured:
        _, first = irregular_period(old, new, lengths)
        if first < len(lengths):
            firsts.append((old, new, abs(lengths[first] - new) * INPUT_PERIOD * 1e12))
    if firsts:
        old, new, first = max(firsts, key=lambda item: item[2])
        print(f"largest distance of a first period after the irregular one from its ratio {first:.2f} ps "
              f"({old} to {new}), left out of the period error")
    worst_ratio, worst = worst_error(errors)
    print(f"largest period error {worst:.2f} ps at ratio {worst_ratio} "
          f"(a period is judged whole within {TOLERANCE_PS:g} ps)")
    return miscounts(measured, after), worst


# The window deck loads 8 to 9 and 9 to 8, whose counts are the shortest. A load captured by the
# second modulus1 edge after its launching edge still gives one old period and then the
# irregular one, and a load captured later gives two old periods. The fine steps run through that
# second edge for each direction, at typical and slow, and the coarse ones sweep the delays before.
WINDOW_UP_NS = [round(1.55 + 0.025 * step, 3) for step in range(31)]
WINDOW_DOWN_NS = [round(1.85 + 0.025 * step, 3) for step in range(31)]
WINDOW_COARSE_NS = [0.1, 0.5, 0.9, 1.3]
# Two periods after the irregular one, so that a load taken a count late (two old periods) still
# leaves the next launching edge one settled period after the last edge searched.
WINDOW_AFTER = AFTER_LOAD


def window_walk(up=WINDOW_UP_NS, down=WINDOW_DOWN_NS, coarse=WINDOW_COARSE_NS):
    """(order, delays in s): 8 to 9 and 9 to 8 at each coarse delay, then at each fine one."""
    if len(up) != len(down):
        raise RatioError("the fine delays of the two directions differ in number")
    delays = [delay for delay in coarse for _ in range(2)]
    delays += [delay for pair in zip(up, down) for delay in pair]
    order = [8 + (index % 2) for index in range(len(delays) + 1)]
    return order, [delay * 1e-9 for delay in delays]


def window(corner, folder, step_ps, walk=None):
    """Run the window deck; (old, new, arrival in s, lengths, irregular, wrong) of every load."""
    order, delays = walk or window_walk()
    after = [WINDOW_AFTER] * len(delays)
    log = spice.run(deck(order, corner, step_ps, after, delays), folder, "ratios", timeout=7200)
    measured, jitter = read_part(folder, log, order, adc_drive.supply(corner))
    check_jitter(jitter)
    rows = []
    for (old, new, lengths), count, arrival in zip(measured, after, arrivals(log, loads(log))):
        wrong, irregular = judge(old, new, lengths, count)
        rows.append((old, new, arrival, lengths, irregular, wrong))
    return rows


def widest(rows):
    """(earliest, latest, first late failure or None) in s: the arrivals, from the earliest on, at
    which every load kept the rule, and the earliest arrival after them that broke it."""
    ordered = sorted(rows, key=lambda row: row[2])
    if not ordered or ordered[0][-1]:
        raise RatioError("the earliest load delay broke the rule")
    kept = []
    for row in ordered:
        if row[-1]:
            return kept[0], kept[-1], row[2]
        kept.append(row[2])
    return kept[0], kept[-1], None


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
    parser.add_argument("--window", action="store_true", help="sweep the load's delay from its launching edge")
    parser.add_argument("--up", default=None, help="comma-separated delays in ns of the window's loads from 8 to 9")
    parser.add_argument("--down", default=None, help="the same from 9 to 8, as many")
    parser.add_argument("--coarse", default=None, help="comma-separated delays in ns of loads both ways")
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "ratios" / corner)
    started = time.monotonic()
    if args.window:
        try:
            walk = None
            if args.up or args.down or args.coarse:
                def listed(text):
                    return [float(word) for word in text.split(",")] if text else []
                walk = window_walk(listed(args.up), listed(args.down), listed(args.coarse))
            rows = window(corner, work / "window", args.step, walk)
            earliest, latest, broken = widest(rows)
        except (spice.SimulationError, measure.MeasureError, adc_drive.DriveError, dco.BenchError, RatioError,
                ValueError) as error:
            print(f"ratios window failed: {error}", file=sys.stderr)
            return 1
        print(f"ratios window at {corner}, schematic, {len(rows)} loads between 8 and 9")
        for old, new, arrival, lengths, irregular, wrong in rows:
            print(f"{old:2d} to {new:2d}, load at the divider {arrival * 1e12:5.0f} ps after its edge: "
                  f"{' '.join(f'{length:.3f}' for length in lengths)} input periods, irregular period "
                  f"{'none' if irregular is None else irregular}"
                  f"{', wrong: ' + ', '.join(f'period {index}' for index in wrong) if wrong else ''}")
        print(f"wall time {time.monotonic() - started:.0f} s")
        print(f"cpu_seconds = {child_cpu_seconds():.0f}")
        print(f"window_earliest_ps = {earliest * 1e12:.0f}")
        print(f"window_latest_ps = {latest * 1e12:.0f}")
        print(f"window_broken_ps = {'none' if broken is None else f'{broken * 1e12:.0f}'}")
        return 0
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
            parts = [future.result() for future in futures]
        measured = [item for part, _ in parts for item in part]
        jitter = max(part_jitter for _, part_jitter in parts)
        if [(old, new) for old, new, _ in measured] != transitions(order):
            raise RatioError("a load is missing from the results")
        print(f"ratios bench at {corner}, schematic, {len(groups)} runs, {len(measured)} loads, every period "
              f"from the load's edge, {AFTER_LOAD} after the irregular one ({AFTER_LOAD + 1} at 8 and 32), "
              "period error from the second period after it")
        print(f"input periods within {jitter:.2f} ps of their mean")
        check_jitter(jitter)
        wrong, worst = report(measured, periods_after(order))
    except (spice.SimulationError, measure.MeasureError, adc_drive.DriveError, dco.BenchError, RatioError,
            ValueError) as error:
        print(f"ratios bench failed: {error}", file=sys.stderr)
        return 1
    print(f"wall time {time.monotonic() - started:.0f} s")
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")
    print(f"miscounts = {wrong}")
    print(f"period_error_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
