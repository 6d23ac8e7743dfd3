import argparse
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"error: no git commit to name in the title ({error})")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "layout"], capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="PNG of a drawn cell from its GDS")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args()
    gds = arguments.gds or Path(f"build/layout/{arguments.cell}.gds")
    png = arguments.png or Path(f"doc/plots/layout_{arguments.cell}.png")
    if not gds.exists():
        print(f"error: {gds} missing; run make layout first", file=sys.stderr)
        return 2
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if arguments.cell not in cells:
        print(f"error: no cell {arguments.cell} in {gds}", file=sys.stderr)
        return 2
    cell = cells[arguments.cell]
    (x0, y0), (x1, y1) = cell.bounding_box()

    # a "+" after the commit marks a drawing with uncommitted changes under layout/
    title = f"{arguments.cell}, {x1 - x0:.2f} x {y1 - y0:.2f} um, GDS drawn at commit {commit()}"
    kit.plot(cell, png, title)
    print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
