"""Plots for the documentation, from the records of make dco and make loop."""

import argparse
import json
import re
from pathlib import Path

from tobalo import spice

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python3 -m tobalo.plots (make plots)"
BAND_ROW = re.compile(r"^\s*(\d+)\s+([0-9.]+)\s+([0-9.]+)\s+(\S+)\s+(simulated|fit)\s*$")


def band_table(report):
    rows = [BAND_ROW.match(line) for line in Path(report).read_text().splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 64:
        raise SystemExit(f"{report} holds {len(rows)} band rows, not 64")
    return [(int(r[1]), float(r[2]), float(r[3]), r[5]) for r in rows]


def tuning(report, out, corner, commit):
    bands = band_table(report)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for band, low, high, source in bands:
        axis.plot([0, 1023], [low, high], color="tab:blue" if source == "simulated" else "0.6", lw=0.9)
    axis.axhspan(3.14, 3.26, color="tab:green", alpha=0.12, label="3.14 to 3.26 GHz")
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"DCO bands at {corner}, schematic (blue simulated, grey fitted), commit {commit}", fontsize=8)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": GENERATOR})
    plt.close(figure)


def lock(record, out, commit):
    data = json.loads(Path(record).read_text())
    errors = data["settling"]["errors_ps"]
    lock_point = data["settling"]["lock_point_ps"]
    wide = data["settling"]["config"]["wide_cycles"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=110, sharex=True,
                                         gridspec_kw=dict(height_ratios=[2, 1]))
    top.plot([error - lock_point for error in errors], lw=0.8)
    top.axvline(wide, color="0.5", ls="--", lw=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"settling run at {data['corner']}: phase model of the DCO, transistor detector, "
                  f"RTL filter, commit {commit}", fontsize=8)
    bottom.plot([error - lock_point for error in errors], lw=0.8)
    bottom.set_ylim(-20, 20)
    bottom.axvline(wide, color="0.5", ls="--", lw=0.8)
    bottom.set_ylabel("zoom (ps)")
    bottom.set_xlabel("reference cycle (the gear ladder starts at the dashed line)")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": GENERATOR})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--commit", default=None, help="commit of the runs (default: the checked-out one)")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = args.commit or spice.tree_commit()
    tuning(ROOT / "build" / "dco" / f"bench_{args.corner}" / "report.txt", out / f"tuning_{args.corner}.png",
           args.corner, commit)
    # the settling record of make loop, or of make loop-step, which runs the same settling run
    record = ROOT / "build" / "loop" / args.corner / "loop.json"
    if not record.is_file():
        record = ROOT / "build" / "loop_step" / args.corner / "loop_step.json"
    lock(record, out / f"lock_{args.corner}.png", commit)


if __name__ == "__main__":
    main()
