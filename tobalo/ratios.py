"""Count every ADC clock period at every ratio from 8 to 32, on transistors."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import adc_drive, measure, spice
from tobalo.loop import child_cpu_seconds

ROOT = spice.ROOT

INPUT_HZ = 3.2e9
INPUT_PERIOD = 1 / INPUT_HZ
RATIOS = list(range(8, 33))
BIAS_UA = 100.0
WIRE_FF = 100.0
STEP_PS = 6.0
# the word is loaded once during the supply ramp, and the first boundary is looked for after
# the start-up periods, which run longer than the ratio
LOAD_RELEASE_S = 2e-9
START_S = 8e-9
# After a load two periods are left out and COUNTED periods are counted. At a change into 15
# or 31 the first edge of the pulse output can come while the load is still held (6.1 input
# periods after it, 18 to 15 at slow), and the period after that edge still mixed the old word
# with the new one (11 input periods).
LEFT_OUT = 2
COUNTED = 3
EDGES_PER_RATIO = LEFT_OUT + COUNTED
# The period error leaves out the first counted period too. After a load the periods settle
# over a few nanoseconds (at slow, ratio 8 ran 7.4, 0.8 and 0.2 ps short in turn).
SETTLING = 1
SEARCH_LEAD_S = 0.2e-9
SEARCH_STEP_S = 0.05e-9
SEARCH_TRIES = 400
# no output period is shorter than 8 input periods
GATE = 3
# a period further than this from a whole number of input periods is not counted
COUNT_MARGIN = 0.25
PARTS = 4


class RatioError(RuntimeError):
    pass


def bits(ratio):
    if not 8 <= ratio <= 32:
        raise RatioError(f"ratio {ratio} is outside 8 to 32")
    return [(ratio >> bit) & 1 for bit in range(6)]


def split(ratios, parts=PARTS):
    """Ratios dealt to parts in a snake over descending order, so every part runs about as long."""
    ordered = sorted(ratios, reverse=True)
    groups = [[] for _ in range(min(parts, len(ordered)))]
    for index, ratio in enumerate(ordered):
        lap, place = divmod(index, len(groups))
        groups[place if lap % 2 == 0 else len(groups) - 1 - place].append(ratio)
    return groups


def supply(corner):
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return spice.corner(corner)["vdd"]


def edge_search(level, ratio):
    """Control lines that run on to the next rising edge of adc_clk after e_last.

    The run stops a little before the edge that ratio predicts and then steps on until the last
    rising edge lies more than GATE input periods past e_last; e_last then holds it.
    """
    return [
        f"let t_stop = e_last + {ratio * INPUT_PERIOD:.9g} - {SEARCH_LEAD_S:g}",
        "if t_stop le t_now",
        f"  let t_stop = t_now + {SEARCH_STEP_S:g}",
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
        f"  let t_stop = t_now + {SEARCH_STEP_S:g}",
        "  let tries = tries + 1",
        "end",
        "let e_last = e_found",
    ]


def deck(ratios, corner="typical"):
    """One run that loads each ratio in turn at a period boundary and runs three periods of it."""
    vdd = supply(corner)
    level = vdd / 2
    first = bits(ratios[0])
    longest = START_S + sum((EDGES_PER_RATIO + 1.5) * ratio * INPUT_PERIOD for ratio in ratios)
    lines = [f"ratios {' '.join(map(str, ratios))} at {corner}", spice.prelude(corner).rstrip(),
             spice.parent("divider").rstrip()]
    lines += [
        "",
        *adc_drive.bench_drive(corner),
        "",
        "* supplies ramp from zero, since the divider has no operating point at slow otherwise",
        "vsupply vdd 0 pwl(0 0 1n {vdd})",
        "vground vss 0 0",
        "",
        "* ratio word and load through kit buffers",
    ]
    for bit in range(6):
        lines.append(f"vword{bit} word{bit} 0 dc {first[bit] * vdd:g}")
        lines.append(f"xdrive{bit} s{bit} word{bit} vdd vss sg13g2_buf_1")
    lines += [
        f"vload load_in 0 dc {vdd:g}",
        "xdrive_load load load_in vdd vss sg13g2_buf_1",
        "",
        "xbuffer tank_p tank_n clk_p clk_n ibias_buffer vdd vss dco_buffer",
        "xdivider clk_p clk_n s5 s4 s3 s2 s1 s0 load q q_n ibias_divider vdd vss adc_divider",
        "xdriver q q_n adc_clk vdd vss adc_clock_driver",
        "",
        "* adc clock input",
        "xadc adc_in adc_clk vdd vss sg13g2_buf_8",
        f"cwire adc_clk vss {WIRE_FF:g}f",
        "",
        ".save v(tank_p) v(tank_n) v(adc_clk) v(load)",
        ".option method=trap",
        f".tran {STEP_PS:g}p {longest:.6g} 0 {STEP_PS:g}p",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"stop when time > {LOAD_RELEASE_S:g}",
        "run",
        "alter vload dc = 0",
        "delete all",
        f"stop when time > {START_S:g}",
        "resume",
        f"let t_now = {START_S:g}",
        "let e_last = -1",
        f"meas tran e_last when v(adc_clk)={level:g} rise=LAST",
    ]
    running = ratios[0]
    for ratio in ratios:
        lines += edge_search(level, running)
        lines += [f"alter vword{bit} dc = {value * vdd:g}" for bit, value in enumerate(bits(ratio))]
        lines += [
            f"alter vload dc = {vdd:g}",
            f'echo "load {ratio} at $&e_last s"',
            f"let t_stop = e_last + {0.5 * ratio * INPUT_PERIOD:.9g}",
            "delete all",
            "stop when time > $&t_stop",
            "resume",
            "let t_now = t_stop",
            "alter vload dc = 0",
        ]
        running = ratio
        for _ in range(EDGES_PER_RATIO - 1):
            lines += edge_search(level, ratio)
    lines += edge_search(level, running)
    lines += ['echo "run ends at $&t_now s"', "wrdata ratios.txt v(tank_p) v(tank_n) v(adc_clk)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loads(log):
    """(ratio, time) of every load that the run echoed, in order."""
    found = [(int(ratio), float(at)) for ratio, at in re.findall(r"^load (\d+) at (\S+) s", log, re.M)]
    if not found:
        raise RatioError("the run echoed no load")
    return found


def period_lengths(input_edges, output_edges, loaded):
    """Length in input periods of each counted output period, for every (ratio, boundary) loaded.

    The boundary is the output edge at which the load came. The LEFT_OUT periods from it are left
    out and the next COUNTED periods are measured, each against the mean input period inside it.
    """
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    if len(outputs) < 2 or np.any(np.diff(outputs) <= 0):
        raise RatioError("the output edges must be at least two and rise strictly")
    if len(inputs) < 2 or np.any(np.diff(inputs) <= 0):
        raise RatioError("the input edges must be at least two and rise strictly")
    results = []
    for index, (ratio, boundary) in enumerate(loaded):
        limit = loaded[index + 1][1] if index + 1 < len(loaded) else np.inf
        start = int(np.argmin(np.abs(outputs - boundary)))
        if abs(outputs[start] - boundary) > INPUT_PERIOD:
            raise RatioError(f"no output edge at the load of ratio {ratio} ({boundary:.6e} s)")
        edges = outputs[start + LEFT_OUT:start + LEFT_OUT + 1 + COUNTED]
        if len(edges) < COUNTED + 1 or edges[-1] > limit + INPUT_PERIOD:
            raise RatioError(f"ratio {ratio}: fewer than {COUNTED} periods after the settling periods")
        if edges[0] < inputs[0] or edges[-1] > inputs[-1] + INPUT_PERIOD:
            raise RatioError(f"ratio {ratio}: the input record does not cover the counted periods")
        lengths = []
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = inputs[(inputs >= begin) & (inputs <= end)]
            if len(inside) < 2:
                raise RatioError(f"ratio {ratio}: fewer than two input edges in a counted period")
            period = (inside[-1] - inside[0]) / (len(inside) - 1)
            lengths.append(float((end - begin) / period))
        results.append((ratio, lengths))
    return results


def whole_periods(measured):
    """(ratio, counts) from (ratio, lengths): each length rounded to whole input periods.

    An output edge can sit within a few picoseconds of an input edge, where a count of the input
    edges between two output edges flips by one with any small shift. The length is rounded
    instead, and a length too far from a whole number to round is an error.
    """
    results = []
    for ratio, lengths in measured:
        counts = [int(round(length)) for length in lengths]
        for length, count in zip(lengths, counts):
            if abs(length - count) > COUNT_MARGIN:
                raise RatioError(f"ratio {ratio}: a period of {length:.3f} input periods cannot be counted")
        results.append((ratio, counts))
    return results


def counted_periods(input_edges, output_edges, loaded):
    return whole_periods(period_lengths(input_edges, output_edges, loaded))


def miscounts(results):
    return sum(sum(1 for count in counts if count != ratio) for ratio, counts in results)


def read_part(folder, log, ratios, vdd):
    """(ratio, lengths) of one run from its log and its ratios.txt."""
    t, (tank_p, tank_n, adc_clk) = measure.read_wrdata(Path(folder) / "ratios.txt", 3)
    input_edges = measure.crossings(t, tank_p - tank_n, 0.0, "rise")
    output_edges = measure.crossings(t, adc_clk, vdd / 2, "rise")
    loaded = loads(log)
    if [ratio for ratio, _ in loaded] != list(ratios):
        raise RatioError(f"{folder}: loads {[ratio for ratio, _ in loaded]} where {list(ratios)} were planned")
    return period_lengths(input_edges, output_edges, loaded)


def run_part(ratios, corner, folder):
    log = spice.run(deck(ratios, corner), folder, "ratios", timeout=3600)
    return read_part(folder, log, ratios, supply(corner))


def period_errors(measured, settling=SETTLING):
    """(ratio, error in ps) from (ratio, lengths): the largest distance of a settled period from the ratio.

    A fixed delay through the divider moves every edge alike and leaves no error. A pattern from
    period to period shows as a period longer or shorter than the ratio. The first settling
    lengths of each ratio are left out, and at least two must remain, so that a pattern of two or
    three periods cannot hide.
    """
    results = []
    for ratio, lengths in measured:
        settled = list(lengths)[settling:]
        if len(settled) < 2:
            raise RatioError(f"ratio {ratio}: fewer than two settled periods")
        errors = [abs(length - ratio) * INPUT_PERIOD * 1e12 for length in settled]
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
    parser.add_argument("--ratios", default=None, help="comma-separated subset, for design work")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--jobs", type=int, default=PARTS, help="runs at a time")
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "ratios" / corner)
    ratios = [int(word) for word in args.ratios.split(",")] if args.ratios else RATIOS
    started = time.monotonic()
    try:
        for ratio in ratios:
            bits(ratio)
        groups = split(ratios, args.parts)
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(groups)))) as pool:
            futures = [pool.submit(run_part, group, corner, work / f"part{index}")
                       for index, group in enumerate(groups)]
            measured = sorted(item for future in futures for item in future.result())
        results = whole_periods(measured)
        errors = period_errors(measured)
    except (spice.SimulationError, measure.MeasureError, RatioError, ValueError) as error:
        print(f"ratios bench failed: {error}", file=sys.stderr)
        return 1
    if [ratio for ratio, _ in results] != sorted(ratios):
        print("ratios bench failed: a ratio is missing from the results", file=sys.stderr)
        return 1

    print(f"ratios bench at {corner}, schematic, {len(groups)} runs, {COUNTED} periods a ratio after {LEFT_OUT} left out, "
          f"period error over the last {COUNTED - SETTLING}")
    for (ratio, counts), (_, lengths), (_, error) in zip(results, measured, errors):
        flag = "" if all(count == ratio for count in counts) else "  wrong"
        print(f"ratio {ratio:2d}: {' '.join(str(count) for count in counts)} input periods "
              f"(measured {' '.join(f'{length:.4f}' for length in lengths)}), "
              f"period error {error:.2f} ps{flag}")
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
