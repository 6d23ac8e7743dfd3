import os
from pathlib import Path

import pytest

from tobalo import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def port_list():
    return logic.ports((ROOT / "rtl" / "pll_ctrl.sv").read_text())


def test_ports_of_the_top():
    ports = port_list()
    assert ("input", "ref_clk", 1) in ports and ("output", "prop", 96) in ports
    assert sum(width for direction, _, width in ports if direction == "output") == 32 + 3 + 6 + 6 + 15 + 15 + 96 + 6 + 3


def test_known_count():
    unknown = logic.parse((CASES / "logic_reset_two_unknown.log").read_text(), port_list())
    assert sorted(unknown) == ["adc_ratio[3]", "lock"]


def test_garbled_log_fails():
    with pytest.raises(logic.LogicError, match="bad sample line"):
        logic.parse((CASES / "logic_reset_garbled.log").read_text(), port_list())


def test_log_without_end_fails():
    text = (CASES / "logic_reset_two_unknown.log").read_text().replace("\nend\n", "\n")
    with pytest.raises(logic.LogicError, match="no end line"):
        logic.parse(text, port_list())


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("", port_list())


def test_unparsed_port_fails():
    with pytest.raises(logic.LogicError, match="unparsed port line"):
        logic.ports("module pll_ctrl (\n    input wire clk,\n);\n")


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "reset_unknowns" not in captured.out and "iverilog is not on PATH" in captured.err


def test_reset_leaves_no_unknown(tmp_path):
    assert logic.run(tmp_path) == []
