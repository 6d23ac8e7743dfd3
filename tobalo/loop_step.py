"""Step response of the loop bench alone: the dco fit, the settling run, the reference start
and the step against the cycle mode, without the transistor stages."""

import json
import sys
from pathlib import Path

from tobalo import cycle, loop, measure, spice


def main(argv=None):
    args, work = loop.bench_start(argv, __doc__, "loop_step", 2, tail_case=True)
    if args is None:
        return 2

    try:
        fit = loop.fit_dco(work / "dco", args.corner, args.jobs)
        settling = loop.settle(work, args.corner, fit)
        if args.tail_case:
            Path(args.tail_case).write_text(json.dumps(loop.tail_case(fit, settling, args.corner), indent=1) + "\n")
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
    loop.print_agreement(agreement)
    print(f"step response {cpu:.0f} cpu seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
