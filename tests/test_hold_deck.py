import re
from pathlib import Path

import pytest

from tobalo import spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "tspc_hold_tb.sp"
VDD = 1.2
PERIOD = 800e-12
RESTART = 20e-9
EDGE = 20e-12


def pulses(times, high=PERIOD / 2):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + EDGE:.6e} {VDD}", f"{time + high:.6e} {VDD}",
                   f"{time + high + EDGE:.6e} 0"]
    return " ".join(points)


def bench(tmp_path, current_na, out_clocks, nodes=(0.0, VDD, VDD)):
    """The hold deck's parameters and control section around stand-in sources.

    The cell clock restarts 0.2 ns after restart and out rises at the clocks given, counted from
    the first restarted clock edge. The stopped cell draws current_na from vcell.
    """
    text = DECK.read_text()
    header = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    control = text[text.index(".control"):]
    first = RESTART + 0.2e-9
    clock = [first + index * PERIOD for index in range(14)]
    out = [first + clocks * PERIOD for clocks in out_clocks]
    q, retimed_b, modulus_b = nodes
    lines = ["hold deck on stand-in sources", f".param vdd={VDD}", *header,
             f"vsupply vdd 0 {VDD}",
             f"vcell vdd_cell 0 {VDD}",
             f"icell vdd_cell 0 {current_na}n",
             ".subckt stand_in",
             f"vq q 0 {q}", f"vretimed retimed_b 0 {retimed_b}", f"vmodulus modulus_b 0 {modulus_b}",
             "rq q 0 1meg", "rretimed retimed_b 0 1meg", "rmodulus modulus_b 0 1meg",
             ".ends",
             "xcell stand_in",
             f"vclock cell_clock 0 pwl({pulses(clock)})",
             f"vout out 0 pwl({pulses(out, PERIOD)})",
             f".tran 10p {RESTART + 12 * PERIOD:.6e} 0 10p",
             control]
    return spice.run("\n".join(lines) + "\n", tmp_path, "hold")


def printed(log, name):
    """The value of name that the deck printed last; the measure prints it first."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert found, f"{name} was not printed"
    return float(found[-1])


@pytest.mark.parametrize("current_na", [60.0, 120.0])
def test_stopped_current_is_read(tmp_path, current_na):
    log = bench(tmp_path, current_na, [0.5, 3.5, 6.5])
    assert printed(log, "stopped_current_na") == pytest.approx(current_na, rel=1e-3)


def test_held_nodes_are_read(tmp_path):
    log = bench(tmp_path, 60.0, [0.5, 3.5, 6.5], nodes=(0.01, 1.14, 0.6))
    assert printed(log, "q_stopped") == pytest.approx(0.01, abs=1e-6)
    assert printed(log, "retimed_b_stopped") == pytest.approx(1.14, abs=1e-6)
    assert printed(log, "modulus_b_stopped") == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("out_clocks, first, counts", [
    ([0.5, 3.5, 6.5], 0.5, (3, 3)),
    ([1.5, 3.5, 6.5], 1.5, (2, 3)),
    ([0.5, 3.5, 5.5], 0.5, (3, 2)),
])
def test_first_counts_after_restart_are_read(tmp_path, out_clocks, first, counts):
    log = bench(tmp_path, 60.0, out_clocks)
    assert printed(log, "first_edge_clocks") == pytest.approx(first, abs=0.01)
    assert printed(log, "first_count") == pytest.approx(counts[0], abs=0.01)
    assert printed(log, "second_count") == pytest.approx(counts[1], abs=0.01)


def test_cell_that_never_restarts_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="out"):
        bench(tmp_path, 60.0, [])
