import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tobalo import codes, netlists, spice

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^\s*x\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos)\b", re.I)


def config():
    return tomllib.loads((ROOT / "signoff" / "tobalo.toml").read_text())


def test_library_lists_every_leaf():
    cells = config()["library"]["cells"]
    assert cells[:len(spice.LEAVES)] == spice.LEAVES


def test_every_leaf_is_a_transistor_netlist():
    for leaf in spice.LEAVES:
        text = (ROOT / "circuits" / f"{leaf}.spice").read_text()
        assert f".subckt {leaf}" in text, leaf
        assert "placeholder" not in text, f"{leaf} is still a placeholder"
        assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|sg13g2_\w+)\b", text), f"{leaf} has no kit device"


def cites(lines, number):
    """A device cites its table point on its line or in the nearest comment group above it."""
    citation = re.compile(r"gmid_lv_(n|p)mos|gate_delay")
    if citation.search(lines[number]):
        return True
    above = number - 1
    while above >= 0 and not lines[above].lstrip().startswith("*"):
        above -= 1
    group = []
    while above >= 0 and lines[above].lstrip().startswith("*"):
        group.append(lines[above])
        above -= 1
    return bool(citation.search(" ".join(group)))


def test_every_device_cites_a_table_point():
    missing = []
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            if DEVICE.match(line) and not cites(lines, number):
                missing.append(f"{path.name}:{number + 1}")
    assert not missing, f"devices without a table point: {missing}"


def test_generated_parents_are_current():
    assert (ROOT / "circuits" / "code_drivers.spice").read_text() == netlists.code_drivers()
    assert (ROOT / "circuits" / "pll.spice").read_text() == netlists.pll()


def test_code_levels_of_one_setting():
    level = codes.levels(coarse=37, fine=64 * 3 + 5, frac=4, prop=50)
    assert [level[f"coarse{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [level[f"fine_bin{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert sum(level[f"fine_therm{k}"] for k in range(15)) == 3
    assert level["fine_therm2"] == 1 and level["fine_therm3"] == 0
    assert sum(level[f"frac{k}"] for k in range(15)) == 4
    assert sum(level[f"prop{k}"] for k in range(96)) == 50 and level["prop49"] == 1 and level["prop50"] == 0


@pytest.mark.parametrize("setting", [dict(coarse=64, fine=0, frac=0, prop=0),
                                     dict(coarse=0, fine=1024, frac=0, prop=0),
                                     dict(coarse=0, fine=0, frac=16, prop=0),
                                     dict(coarse=0, fine=0, frac=0, prop=97),
                                     dict(coarse=-1, fine=0, frac=0, prop=0)])
def test_code_levels_refuse_out_of_range(setting):
    with pytest.raises(ValueError):
        codes.levels(**setting)


def run_make(*arguments, environment=None):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_make_loop_refuses_an_unknown_corner():
    done = run_make("loop", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_make_loop_refuses_a_missing_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run_make("loop", environment=environment)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


def test_make_loop_refuses_a_pdk_root_without_the_kit(tmp_path):
    done = run_make("loop", environment=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert done.returncode != 0
    assert "no ihp-sg13g2 kit" in done.stderr


def test_loop_script_refuses_an_unknown_corner():
    done = subprocess.run([sys.executable, "-m", "tobalo.loop", "--corner", "nokit"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "unknown corner 'nokit'" in done.stderr


def test_spice_measures_need_every_name():
    log = "f_low = 3.1e9\nnoise\n  f_high = 3.3e9\n"
    assert spice.measures(log, ["f_low", "f_high"]) == {"f_low": 3.1e9, "f_high": 3.3e9}
    with pytest.raises(spice.SimulationError, match="f_mid"):
        spice.measures(log, ["f_mid"])
