"""Running ngspice in batch mode on the IHP SG13G2 models."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no ihp-sg13g2 kit under PDK_ROOT={pdk_root}")
    return kit


CORNERS = {
    "typical": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}


def tree_commit():
    """Short hash of the checked-out commit, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"cannot read the tree's commit: {error}") from error
    return commit + (" with local changes" if changed else "")


def corner(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner '{name}', expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def header(name):
    """Model lines for a corner, as a hand-run deck needs them."""
    c = corner(name)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def stdcells():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def write_spiceinit(folder):
    kit = kit_root()
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT/ihp-sg13g2", str(kit))
    text += "\nset num_threads=1\nset ngbehavior=hsa\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="run", timeout=1800, may_fail=()):
    """Run one deck in its own folder; return the log text.

    A measure named in may_fail is one that the control section searches with and checks
    itself, so its out-of-interval error is not fatal.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} timed out after {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    checked = log
    for measure in may_fail:
        checked = re.sub(rf"^Error: measure\s+{re.escape(measure)}\s+when\(WHEN\) : out of interval\s*$", "",
                         checked, flags=re.M | re.I)
    fatal = re.search(r"^.*(Error|error:|fatal|Fatal|aborted|Timestep too small).*$", checked, re.M)
    if done.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {done.returncode}"
        raise SimulationError(f"{path}: {line.strip()}")
    return log


def measures(log, names):
    """Values printed as 'name = number' for each name; a missing one is an error."""
    values = {}
    for key in names:
        found = re.findall(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise SimulationError(f"measure '{key}' is missing from the log")
        values[key] = float(found[-1])
    return values


LEAVES = [
    "ref_buffer", "bbpd", "bias",
    "dco_core", "dco_coarse_bank", "dco_fine_bank", "dco_small_bank",
    "dco_buffer", "cml_cell23", "cml_to_cmos", "tspc_cell23", "divider_control", "toggle_flop",
    "adc_clock_driver",
]


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def bench_corner(default="typical"):
    return os.environ.get("SIGNOFF_CORNER", default)


def work_folder(default):
    return Path(os.environ.get("SIGNOFF_DIR", default))


def prelude(corner="typical"):
    """Models and leaf cells for a deck: signoff's own under a sign-off run, else the kit's."""
    if under_signoff():
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise SimulationError("SIGNOFF_NETLIST is missing under a sign-off run")
        text = f".include {header_path}\n"
        coil = ROOT / "models" / "coil.spice"
        if "coil" not in Path(header_path).read_text():
            text += f".include {coil}\n"
        return text + f".include {netlist}\n"
    lines = [header(corner), f".include {stdcells()}", f".include {ROOT / 'models' / 'coil.spice'}"]
    lines += [f".include {ROOT / 'circuits' / (leaf + '.spice')}" for leaf in LEAVES]
    return "\n".join(lines) + "\n"


def parent(name):
    """Include line for a parent netlist, which instantiates leaves only."""
    return f".include {ROOT / 'circuits' / (name + '.spice')}\n"


def wrap(words, first):
    """A SPICE line of many words, continued at 100 characters."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + "\n"
