"""Step response of the loop bench alone: the dco fit, the settling run, the reference start
and the step against the cycle mode, without the transistor stages."""

import argparse
import json
import os
import sys
from pathlib import Path

from tobalo import cycle, loop, measure, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.bench_corner())
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TOBALO_LOOP_JOBS", "2")))
    args = parser.parse_args(argv)
    try:
        spice.corner(args.corner)
        spice.kit_root()
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not loop.COSIM_LIBRARY.is_file():
        print(f"error: {loop.COSIM_LIBRARY} is missing; run make cosim", file=sys.stderr)
        return 2
    work = Path(args.work) if args.work else spice.work_folder(loop.ROOT / "build" / "loop_step" / args.corner)
    work.mkdir(parents=True, exist_ok=True)

    try:
        fit = loop.fit_dco(work / "dco", args.corner, args.jobs)
        settling = loop.settle(work, args.corner, fit)
        reference = loop.reference_start(work / "reference", args.corner, args.jobs)
        before = loop.child_cpu_seconds()
        agreement = loop.step_agreement(work / "agreement", args.corner, fit, settling, reference)
    except (loop.LoopError, measure.MeasureError, cycle.CycleError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = loop.child_cpu_seconds() - before
    (work / "loop_step.json").write_text(json.dumps(
        dict(corner=args.corner, fit=fit, settling=settling, reference=reference, agreement=agreement,
             agreement_cpu_s=cpu), indent=1))
    print(f"settling run: settled {settling['settled']}, from cycle {settling['settling_cycles']}, "
          f"fine {settling['fine_end']}, frac {settling['frac_end']}, lock point {settling['lock_point_ps']:.2f} ps")
    loop.print_agreement(agreement, cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
