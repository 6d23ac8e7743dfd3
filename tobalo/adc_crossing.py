"""ADC clock at a few ratios with the bias block and the tank's own swing, for the crossing corners."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import adc_drive, dco, measure, ratios, spice
from tobalo.loop import child_cpu_seconds

ROOT = spice.ROOT
INPUT_PERIOD = 1 / adc_drive.TANK_HZ
RATIOS = (32, 31, 15, 8)
# the ratios bench counts periods at this step too
STEP_PS = 12.0
# The word is loaded during the supply ramp. Counting starts late, since from a supply ramp the
# bias block took 14 ns at slow before the ADC clock ran (a gap from 1.3 to 15.2 ns at ratio 8).
LOAD_RELEASE_S = 2e-9
START_S = 20e-9
LEFT_OUT = 2
COUNTED = 3
# a period further than this from a whole number of input periods is counted wrong
COUNT_MARGIN = 0.25
# one deck at a time, since the sign-off command runs both crossings beside the loop bench
JOBS = 1


class CrossingError(RuntimeError):
    pass


def bits(ratio):
    try:
        return ratios.bits(ratio)
    except ratios.RatioError as error:
        raise CrossingError(str(error)) from error


def deck(ratio, corner, drive):
    """The ADC path at one ratio, its word loaded once during the supply ramp."""
    vdd = adc_drive.supply(corner)
    stop = START_S + (LEFT_OUT + COUNTED + 1.5) * ratio * INPUT_PERIOD
    lines = [f"adc clock at ratio {ratio} at {corner}", spice.prelude(corner).rstrip(),
             spice.parent("divider").rstrip(), "", *adc_drive.path_lines(drive), "",
             "* ratio word and load through kit buffers"]
    for bit, value in enumerate(bits(ratio)):
        lines += [f"vword{bit} word{bit} 0 dc {value * vdd:g}",
                  f"xdrive{bit} s{bit} word{bit} vdd vss sg13g2_buf_1"]
    lines += [
        f"vload load_in 0 pwl(0 {vdd:g} {LOAD_RELEASE_S:g} {vdd:g} {LOAD_RELEASE_S + 20e-12:g} 0)",
        "xdrive_load load load_in vdd vss sg13g2_buf_1",
        "",
        ".save v(tank_p) v(tank_n) v(adc_clk)",
        ".option method=trap klu",
        f".tran {STEP_PS:g}p {stop:.6g} 0 {STEP_PS:g}p",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "run",
        "wrdata crossing.txt v(tank_p) v(tank_n) v(adc_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tally(input_edges, rises, falls, ratio, start_s=START_S):
    """Counts and duties of the COUNTED periods after LEFT_OUT from start_s, and the miscounts.

    A period is counted in input periods, each against the mean input period inside it. A period
    that does not round to a whole count within COUNT_MARGIN, or that the record does not hold, is
    a miscount. A stopped clock therefore gives COUNTED miscounts.
    """
    inputs, rises, falls = (np.asarray(edges, dtype=float) for edges in (input_edges, rises, falls))
    for name, edges in (("input", inputs), ("rising", rises), ("falling", falls)):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise CrossingError(f"the {name} edges must be numbers that rise strictly")
    if len(inputs) < 2:
        raise CrossingError("fewer than two input edges: the tank drive did not run")
    edges = rises[rises >= start_s][LEFT_OUT:LEFT_OUT + COUNTED + 1]
    counts, duties, lengths = [], [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = inputs[(inputs >= begin) & (inputs <= end)]
        if len(inside) < 2:
            counts.append(None)
            duties.append(None)
            lengths.append(None)
            continue
        length = (end - begin) / ((inside[-1] - inside[0]) / (len(inside) - 1))
        lengths.append(float(length))
        count = int(round(length))
        counts.append(count if abs(length - count) <= COUNT_MARGIN else None)
        fall = falls[(falls > begin) & (falls < end)]
        duties.append(100 * (fall[0] - begin) / (end - begin) if len(fall) == 1 else None)
    wrong = sum(1 for count in counts if count != ratio) + COUNTED - len(counts)
    return {"counts": counts, "duties": duties, "lengths": lengths, "miscounts": wrong,
            "edges_after_start": int(np.count_nonzero(rises >= start_s))}


def worst_duty(duties):
    """The duty farthest from 50%, or None when a period has none; the first one on a tie."""
    if not duties or any(duty is None for duty in duties):
        return None
    return max(duties, key=lambda duty: abs(duty - 50))


def run_ratio(ratio, corner, drive, folder):
    vdd = adc_drive.supply(corner)
    spice.run(deck(ratio, corner, drive), folder, "crossing", timeout=3600)
    t, (tank_p, tank_n, adc_clk) = measure.read_wrdata(Path(folder) / "crossing.txt", 3)
    inputs = measure.crossings(t, tank_p - tank_n, 0.0, "rise")
    rises = measure.crossings(t, adc_clk, vdd / 2, "rise")
    falls = measure.crossings(t, adc_clk, vdd / 2, "fall")
    result = tally(inputs, rises, falls, ratio)
    result["swing_v"] = (float(adc_clk[t >= START_S].min()), float(adc_clk[t >= START_S].max()))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "adc_crossing" / corner)
    started = time.monotonic()
    try:
        swing = adc_drive.tank_swing(work / "tank", corner)
        drive = adc_drive.drive_lines(swing, adc_drive.source_resistance()) + adc_drive.bias_lines()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {ratio: pool.submit(run_ratio, ratio, corner, drive, work / f"ratio{ratio}")
                       for ratio in RATIOS}
            results = {ratio: future.result() for ratio, future in futures.items()}
    except (spice.SimulationError, dco.BenchError, measure.MeasureError, adc_drive.DriveError,
            CrossingError, OSError) as error:
        print(f"adc_crossing bench failed: {error}", file=sys.stderr)
        return 1

    where = " ".join(f"{key} {os.environ[f'SIGNOFF_{key.upper()}']}" for key in ("vdd", "temp")
                     if f"SIGNOFF_{key.upper()}" in os.environ)
    print(f"adc_crossing bench at {corner} {where}, schematic, {COUNTED} periods a ratio after {LEFT_OUT} left out")
    print(f"tank swing {swing['differential_v']:.4f} V differential, common mode {swing['common_mode_v']:.4f} V, "
          f"{swing['frequency_hz'] / 1e9:.4f} GHz")
    for ratio in RATIOS:
        result = results[ratio]
        counts = " ".join("?" if count is None else str(count) for count in result["counts"]) or "none"
        duties = " ".join("?" if duty is None else f"{duty:.2f}" for duty in result["duties"]) or "none"
        lengths = " ".join("?" if length is None else f"{length:.3f}" for length in result["lengths"]) or "none"
        low, high = result["swing_v"]
        print(f"ratio {ratio:2d}: counts {counts} (measured {lengths}), duty {duties} %, "
              f"{result['edges_after_start']} rising edges after {START_S * 1e9:g} ns, "
              f"adc_clk from {low:.3f} to {high:.3f} V, {result['miscounts']} wrong")
        worst = worst_duty(result["duties"])
        if worst is not None and len(result["duties"]) == COUNTED:
            print(f"duty_ratio{ratio}_pct = {worst:.2f}")
    print(f"wall time {time.monotonic() - started:.0f} s")
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")
    print(f"tank_differential_v = {swing['differential_v']:.4f}")
    print(f"miscounts = {sum(result['miscounts'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
