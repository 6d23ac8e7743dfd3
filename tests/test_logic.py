import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tobalo import cycle, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def port_list():
    return logic.ports((ROOT / "rtl" / "pll_ctrl.sv").read_text())


def test_ports_of_the_top():
    ports = port_list()
    assert ("input", "ref_clk", 1) in ports and ("output", "prop", 96) in ports
    assert sum(width for direction, _, width in ports if direction == "output") == 32 + 4 + 6 + 6 + 15 + 15 + 96 + 6 + 3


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
    monkeypatch.setattr(logic, "run_cases", lambda: 0)
    monkeypatch.setenv("PATH", "/nonexistent")
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "reset_unknowns" not in captured.out and "failures" not in captured.out
    assert "iverilog is not on PATH" in captured.err


def test_failed_build_fails(monkeypatch, capsys):
    def broken(root=None):
        raise cycle.CycleError("building libpll_ctrl_cycle.so failed")
    monkeypatch.setattr(cycle, "build", broken)
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "building libpll_ctrl_cycle.so failed" in captured.err


def test_reset_leaves_no_unknown(tmp_path):
    assert logic.run(tmp_path) == []
    # the bench samples 32 cycles after reset, inside the start-up wait
    log = (tmp_path / "reset_tb.log").read_text().splitlines()
    assert "sample during tail_bypass 1" in log and "sample after tail_bypass 1" in log
    assert "sample during dco_en 0" in log and "sample after dco_en 1" in log


@pytest.mark.parametrize("corner", logic.CORNERS)
def test_corner_files(corner):
    params = logic.corner_params(corner)
    assert len(params.band_low_hz) == 64 and all(np.diff(params.band_low_hz) > 0)
    assert params.band_low_hz[0] < 3.2e9 < params.band_high_hz[-1]
    assert params.frac_unit_lsb == pytest.approx(1 / 16, rel=0.03)
    assert params.prop_unit_lsb == pytest.approx(1 / 32, rel=0.03)
    assert 0.2 <= params.jitter_ps <= 0.5


def test_lock_case_at_typical():
    case = logic.case_lock("typical")
    assert case.misses == [] and case.notes[0].startswith("lock after ")


def test_small_steps_keep_lock_at_typical():
    case = logic.case_small_steps("typical", model_jitter=True)
    assert case.misses == [] and "jitter 0.579 ps" in case.notes[0]


def test_target_past_band_0_ends_in_cal_fail():
    params = logic.corner_params("typical")
    case = logic.case_no_band("past_band_0", params.band_low_hz[0] - 1e6)
    assert case.misses == []


def bypass_trace(release, count, reclose=None, wait_end=None, length=700):
    cycles = np.arange(length)
    tail = (cycles < release).astype(int)
    if reclose is not None:
        tail[reclose:] = 1
    ended = release if wait_end is None else wait_end
    state = np.where(cycles < ended, logic.STATE_STARTUP, logic.STATE_SEARCH)
    frequency = np.where(cycles < cycle.RESET_CYCLES, 0.0, 3.2e9)
    opened = (cycles == count).astype(int)
    return SimpleNamespace(tail_bypass=tail, state=state, frequency_hz=frequency, window_opened=opened)


def bypass_misses(trace):
    case = logic.Case("bypass")
    return logic.check_bypass(case, trace, 0, "start"), case.misses


def test_bypass_released_as_the_wait_ends_and_before_the_count():
    assert bypass_misses(bypass_trace(504, 521)) == (504, [])


@pytest.mark.parametrize("trace, expected", [
    (bypass_trace(504, 500), "start: first count opened at cycle 500, tail_bypass released at 504"),
    (bypass_trace(504, 504), "start: first count opened at cycle 504, tail_bypass released at 504"),
    (bypass_trace(504, 521, reclose=600), "start: tail_bypass closed again at cycle 600 with the DCO running"),
    (bypass_trace(300, 521, wait_end=504), "start: tail_bypass released at cycle 300, the wait ended at 504"),
    (bypass_trace(520, 521, wait_end=504), "start: tail_bypass released at cycle 520, the wait ended at 504"),
])
def test_bypass_misses(trace, expected):
    assert expected in bypass_misses(trace)[1]


def test_bypass_never_released():
    assert bypass_misses(bypass_trace(700, 521)) == (None, ["start: tail_bypass never released"])


def test_bypass_closed_with_the_dco_off():
    trace = bypass_trace(504, 521)
    trace.frequency_hz[100] = 0.0
    assert bypass_misses(trace)[1] == ["start: DCO not running while the bypass is closed"]


def test_bypass_cases_at_typical():
    startup = logic.case_bypass_startup()
    assert startup.misses == [] and startup.notes[0].startswith("released at cycle 504, first count 17 cycles later")
    after_reset = logic.case_bypass_after_reset()
    assert after_reset.misses == [] and after_reset.notes[0].startswith("released 505 cycles after the reset")


def test_release_step_case_runs_both_signs():
    case = logic.case_release_step("slow")
    assert case.misses == [] and "at +14 kHz" in case.notes[0] and "at -14 kHz" in case.notes[0]


def test_longest_run_of_equal_decisions():
    assert logic.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert logic.longest_run([0]) == 1 and logic.longest_run([]) == 0


@pytest.mark.parametrize("stuck", [1, 0])
def test_stuck_detector_reads_zero_and_fails_the_trim(stuck):
    case = logic.case_trim_sum_not_positive(stuck=stuck)
    assert case.misses == [] and case.notes[0].startswith("trim sum 0,")


def test_case_counts_a_miss():
    case = logic.Case("example")
    assert case.expect(True, "not kept") and not case.expect(False, "kept")
    assert case.misses == ["kept"]


TRIM_BENCH = """`timescale 1ns / 1ps
module trim_tb;
    logic clk = 1'b0, rst_n = 1'b0, run = 1'b0, start = 1'b0, plus_last = 1'b0;
    logic plus, minus, busy, done;
    logic signed [14:0] correlation;
    gain_trim dut (.clk(clk), .rst_n(rst_n), .run(run), .start(start), .early(plus_last), .plus(plus),
                   .minus(minus), .busy(busy), .done(done), .correlation(correlation));
    always #5 clk = !clk;
    always @(posedge clk) plus_last <= plus;
    initial begin
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) run = 1'b1;
        repeat (5) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk) $display("correlation %0d", correlation);
        $finish;
    end
endmodule
"""


def trim_correlation_model():
    """The bench above edge by edge: the decision is the pattern bit of two edges before."""
    lfsr, pattern, last, older, plus, tb_last = 1, 0, 0, 0, 0, 0
    busy, cycle_index, agree, early_ones, pattern_ones = False, 0, 0, 0, 0
    for edge_time in range(15, 100000, 10):
        run, start, early = edge_time > 20, edge_time == 75, tb_last
        new_bit = (lfsr >> 14 ^ lfsr >> 13) & 1
        tb_last = plus
        if busy:
            agree += (early == last) + (early == older)
            early_ones += early
            pattern_ones += last + older
            cycle_index += 1
            if cycle_index == 4096:
                bias = ((early_ones - 2048) * (pattern_ones - 4096) + 512) >> 10
                return 2 * agree - 8192 - bias
        elif run and start:
            busy, cycle_index, agree, early_ones, pattern_ones = True, 0, 0, 0, 0
        if run:
            lfsr, pattern, last, older, plus = (lfsr << 1 | new_bit) & 0x7FFF, new_bit, pattern, last, new_bit
    raise AssertionError("model window never ended")


def test_trim_correlates_two_lags(tmp_path):
    (tmp_path / "trim_tb.sv").write_text(TRIM_BENCH)
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "trim_tb", "-o", str(tmp_path / "trim.vvp"),
                                  str(ROOT / "rtl" / "gain_trim.sv"), str(tmp_path / "trim_tb.sv")],
                                 capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    simulation = subprocess.run(["vvp", "-n", str(tmp_path / "trim.vvp")], capture_output=True, text=True)
    lines = [line for line in simulation.stdout.splitlines() if line.startswith("correlation ")]
    assert len(lines) == 1, simulation.stdout
    expected = trim_correlation_model()
    # the first lag always agrees, the second about half the time
    assert 4096 - 400 < expected < 4096 + 400
    assert int(lines[0].split()[1]) == expected


@pytest.mark.parametrize("level", ["1'b0", "1'b1"])
def test_trim_reads_zero_on_a_constant_decision(tmp_path, level):
    (tmp_path / "trim_tb.sv").write_text(TRIM_BENCH.replace(".early(plus_last)", f".early({level})"))
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "trim_tb", "-o", str(tmp_path / "trim.vvp"),
                                  str(ROOT / "rtl" / "gain_trim.sv"), str(tmp_path / "trim_tb.sv")],
                                 capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    simulation = subprocess.run(["vvp", "-n", str(tmp_path / "trim.vvp")], capture_output=True, text=True)
    assert [line for line in simulation.stdout.splitlines() if line.startswith("correlation ")] == ["correlation 0"]


def test_fault_patch_says_deliberate():
    first = (ROOT / "tests" / "faults" / "narrow_sign.patch").read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")


def test_narrow_sign_fault_fails_the_lock_case(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "narrow_sign.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    monkeypatch.setattr(logic, "LIBRARY", cycle.build(tmp_path))
    case = logic.case_lock("typical")
    assert any(miss == "lock: lock never asserted" or miss.startswith("lock: lock dropped") for miss in case.misses)
    stable = logic.case_stable_narrow_gear()
    assert any(miss == "lock: lock never asserted" or miss.startswith("time error reaches") for miss in stable.misses)
