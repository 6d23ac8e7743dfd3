import re
from pathlib import Path

import pytest

from tobalo import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias_tb.sp"
CASE = ROOT / "tests" / "cases" / "bias_outputs.spice"


def stand_in_deck(outputs=CASE, **values):
    """bias_tb with its block and loads replaced by the stand-in outputs, control section unchanged."""
    text = BENCH.read_text()
    head, control = text.split("\n.control\n", 1)
    title, body = head.split("\nxdut ", 1)[0].split("\n", 1)
    # signoff's header gives the supply in a bench run
    head = f"{title}\n.param vdd=1.2\n{body}"
    circuit = outputs.read_text()
    for name, value in values.items():
        circuit = re.sub(rf"\b{name}=\S+", f"{name}={value}", circuit)
    return f"{head}\n{circuit}\n.control\n{control}"


def printed(log):
    return {name: float(value) for name, value in
            re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", log, re.M)}


def test_start_times_of_both_references(tmp_path):
    figures = printed(spice.run(stand_in_deck(), tmp_path, "bias"))
    # dco sink 10 ns and cml outputs 5 ns after en's middle, each ramping over 10 ns
    assert figures["t_start_en_ns"] == pytest.approx(19.0, abs=0.05)
    assert figures["t_start_cml_en_ns"] == pytest.approx(14.0, abs=0.05)
    assert figures["i_dco_ua"] == pytest.approx(200, rel=1e-3)
    assert figures["i_buf0_ua"] == pytest.approx(115, rel=1e-3)
    # en's middle at 26 us and the supply at 90% at 46 us in the ramp run, read at its 20 ns step
    assert figures["t_start_ramp_us"] == pytest.approx(26.019 - 46, abs=0.03)
    assert figures["t_start_cml_ramp_us"] == pytest.approx(26.014 - 46, abs=0.03)


def test_slower_cml_reference_reads_later_than_the_dco(tmp_path):
    deck = stand_in_deck(cml_delay="12n", dco_delay="3n")
    figures = printed(spice.run(deck, tmp_path, "bias"))
    assert figures["t_start_cml_en_ns"] == pytest.approx(21.0, abs=0.05)
    assert figures["t_start_en_ns"] == pytest.approx(12.0, abs=0.05)


def test_cml_reference_that_never_starts_fails(tmp_path):
    deck = stand_in_deck(cml_delay="10u")
    with pytest.raises(spice.SimulationError, match="t_start_cml"):
        spice.run(deck, tmp_path, "bias")


def test_stand_in_without_the_first_cml_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(stand_in_deck(outputs=ROOT / "tests" / "cases" / "bias_outputs_no_buf0.spice"), tmp_path, "bias")
