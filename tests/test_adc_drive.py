import math
import re
from pathlib import Path

import numpy as np
import pytest

from tobalo import adc_drive

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def tank(amplitude=0.4, common=0.47, frequency=3.19e9, stop=4e-9, step=6e-12, positive_gain=1.0):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * t
    return {"time": t,
            "v(tank_p)": common + positive_gain * amplitude * np.sin(phase),
            "v(tank_n)": common - amplitude * np.sin(phase)}


# tank swing

def test_swing_of_a_known_tank():
    figures = adc_drive.swing_figures(tank(), 1.5e-9)
    assert figures["differential_v"] == pytest.approx(0.8, rel=3e-3)
    assert figures["amplitude_v"] == pytest.approx(0.4, rel=3e-3)
    assert figures["common_mode_v"] == pytest.approx(0.47, abs=1e-4)
    assert figures["frequency_hz"] == pytest.approx(3.19e9, rel=1e-4)


def test_swing_with_the_nodes_swapped_is_the_same():
    wave = tank(amplitude=0.3, common=0.5)
    swapped = dict(wave, **{"v(tank_p)": wave["v(tank_n)"], "v(tank_n)": wave["v(tank_p)"]})
    assert adc_drive.swing_figures(swapped, 1e-9)["amplitude_v"] == pytest.approx(0.3, rel=3e-3)
    assert adc_drive.swing_figures(swapped, 1e-9)["common_mode_v"] == pytest.approx(0.5, abs=1e-4)


def test_unequal_sides_give_their_mean_swing_and_a_shifted_common_mode():
    # tank_p swings 0.5 V and tank_n 0.3 V: the differential is 0.8 V, and the common mode
    # carries half the difference as a sine, which averages out over whole cycles
    figures = adc_drive.swing_figures(tank(amplitude=0.3, positive_gain=0.5 / 0.3), 1e-9)
    assert figures["differential_v"] == pytest.approx(0.8, rel=3e-3)
    assert figures["common_mode_v"] == pytest.approx(0.47, abs=2e-3)


def test_swing_is_read_after_the_start_only():
    wave = tank(amplitude=0.4)
    early = wave["time"] < 1e-9
    wave["v(tank_p)"][early] = 0.47 + 2 * (wave["v(tank_p)"][early] - 0.47)
    wave["v(tank_n)"][early] = 0.47 + 2 * (wave["v(tank_n)"][early] - 0.47)
    assert adc_drive.swing_figures(wave, 1.2e-9)["amplitude_v"] == pytest.approx(0.4, rel=3e-3)
    assert adc_drive.swing_figures(wave, 0.0)["amplitude_v"] > 0.45


def test_a_missing_node_fails():
    wave = tank()
    del wave["v(tank_n)"]
    with pytest.raises(adc_drive.DriveError, match="tank_n"):
        adc_drive.swing_figures(wave, 1e-9)


def test_a_value_that_is_not_a_number_fails():
    wave = tank()
    wave["v(tank_p)"][400] = np.nan
    with pytest.raises(adc_drive.DriveError, match="not a number"):
        adc_drive.swing_figures(wave, 1e-9)


def test_a_stopped_tank_fails():
    wave = tank()
    wave["v(tank_p)"] = np.full_like(wave["time"], 0.47)
    wave["v(tank_n)"] = np.full_like(wave["time"], 0.47)
    with pytest.raises(adc_drive.DriveError, match="fewer than two"):
        adc_drive.swing_figures(wave, 1e-9)


# source resistance

def test_source_resistance_of_a_known_coil_half():
    quality = 2 * math.pi * 3.2e9 * 1e-9 / 2
    assert adc_drive.source_resistance(CASES / "coil_half.spice") == pytest.approx(2 * (1 + quality ** 2))


def test_source_resistance_of_the_project_coil_is_its_quality_ten_half():
    # 0.5 nh with 1.005 ohm: q of 10.0 at 3.2 ghz, so about 101.5 ohm
    assert adc_drive.source_resistance() == pytest.approx(101.5, abs=0.3)


def test_a_coil_without_its_resistor_fails():
    with pytest.raises(adc_drive.DriveError, match="no rp line"):
        adc_drive.source_resistance(CASES / "coil_without_rp.spice")


def test_a_garbled_resistor_value_fails():
    with pytest.raises(adc_drive.DriveError, match="not a SPICE number"):
        adc_drive.source_resistance(CASES / "coil_garbled_rp.spice")


def test_a_missing_coil_file_fails(tmp_path):
    with pytest.raises(adc_drive.DriveError, match="cannot be read"):
        adc_drive.source_resistance(tmp_path / "coil.spice")


@pytest.mark.parametrize("text, value", [("0.5n", 0.5e-9), ("1.005", 1.005), ("2meg", 2e6), ("10f", 1e-14),
                                         ("3e-3", 3e-3), ("20fF", 20e-15)])
def test_spice_numbers(text, value):
    assert adc_drive.spice_number(text) == pytest.approx(value)


# deck lines

SWING = {"differential_v": 0.8, "amplitude_v": 0.4, "common_mode_v": 0.467, "frequency_hz": 3.19e9}


def test_drive_gives_each_side_half_the_differential_in_antiphase():
    lines = adc_drive.drive_lines(SWING, 101.5)
    sources = {line.split()[0]: line for line in lines if line.startswith("vtank")}
    assert "sin(0.467000 0.400000 3.2e+09 0 0 0)" in sources["vtank_p"]
    assert "sin(0.467000 0.400000 3.2e+09 0 0 180)" in sources["vtank_n"]
    assert "rsource_p src_p tank_p 101.5000" in lines
    assert "rsource_n src_n tank_n 101.5000" in lines


def test_drive_refuses_a_dead_swing():
    with pytest.raises(adc_drive.DriveError, match="no drive"):
        adc_drive.drive_lines(dict(SWING, amplitude_v=0.0), 101.5)


def test_bias_outputs_go_where_the_pll_places_them():
    ports = re.search(r"\.subckt bias\s*\n\+([^\n]*)", (ROOT / "circuits" / "bias.spice").read_text()).group(1).split()
    placed = next(line for line in adc_drive.bias_lines("to_buffer", "to_divider") if line.startswith("xbias"))
    nets = placed.split()[1:-1]
    assert len(nets) == len(ports)
    assert nets[ports.index("ibias_buf1")] == "to_buffer"
    assert nets[ports.index("ibias_cml1")] == "to_divider"
    assert nets[ports.index("en")] == "en"
    loaded = " ".join(adc_drive.bias_lines())
    for net in (nets[ports.index("ibias_dco")], nets[ports.index("ibias_buf0")], nets[ports.index("ibias_cml0")]):
        assert re.search(rf"xdiode_\w+ {net} {net} ", loaded)


def test_bench_deck_places_the_body_after_the_models(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\n.include adc_drive.spice\n.tran 1p 1n\n.end\n")
    text = adc_drive.bench_deck(template, "typical", ratio=15)
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert ".param ratio=15" in lines
    assert lines.index(".include adc_drive.spice") > lines.index(".param ratio=15")
    assert any(line.endswith("divider.spice") for line in lines)


def test_bench_deck_without_the_drive_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\nvtank tank 0 sin(0.55 0.45 3.2g)\n.end\n")
    with pytest.raises(adc_drive.DriveError, match="does not include"):
        adc_drive.bench_deck(template, "typical")


def test_figures_are_read_from_a_log():
    log = "Note: no output\nduty_pct = 5.036800e+01\nfirst_cycles = 8.000000e+00\nt_counted = 6.48e-09\n"
    assert adc_drive.figures(log) == [("duty_pct", 50.368), ("first_cycles", 8.0), ("t_counted", 6.48e-9)]


# operating point

def test_a_failed_operating_point_is_read_from_its_log():
    found, reason = adc_drive.operating_point((CASES / "duty_op_failed.log").read_text())
    assert not found
    assert reason == "Transient solution failed -"


def test_a_found_operating_point_is_read_from_its_log():
    assert adc_drive.operating_point((CASES / "duty_op_found.log").read_text()) == (True, "")


def test_a_log_without_an_operating_point_report_fails():
    with pytest.raises(adc_drive.DriveError, match="neither"):
        adc_drive.operating_point((CASES / "duty_op_neither.log").read_text())


def recorded_runs(monkeypatch, cases):
    """spice.run replaced by runs that leave each recorded log in turn, failing as spice.run does on an error line."""
    calls = []

    def run(text, folder, name="run", timeout=1800, may_fail=()):
        log = (CASES / cases[len(calls)]).read_text()
        calls.append((text, Path(folder)))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(log)
        checked = log
        for measure in may_fail:
            checked = re.sub(rf"^Error: measure\s+{measure}\s+when\(WHEN\) : out of interval\s*$", "", checked,
                             flags=re.M)
        fatal = re.search(r"^.*(Error|Timestep too small).*$", checked, re.M)
        if fatal:
            raise adc_drive.spice.SimulationError(f"{folder}: {fatal.group(0).strip()}")
        return log

    monkeypatch.setattr(adc_drive.spice, "run", run)
    return calls


DECK = "duty\n.include adc_drive.spice\n.option method=trap gminsteps=0 rshunt=1e9\n.end\n"
MAY_FAIL = ("t_counted", "rise4")


def test_a_failed_operating_point_runs_again_with_gmin_stepping(monkeypatch, tmp_path, capsys):
    (tmp_path / adc_drive.DRIVE_FILE).write_text("* drive\n")
    calls = recorded_runs(monkeypatch, ["duty_op_failed.log", "duty_op_found.log"])
    log, start = adc_drive.run_deck(DECK, tmp_path, "duty", MAY_FAIL)
    assert "duty_pct = 4.998085e+01" in log
    assert start.startswith("gmin stepping")
    assert "runs again with gmin stepping" in capsys.readouterr().out
    assert [folder for _, folder in calls] == [tmp_path, tmp_path / "gmin"]
    assert "gminsteps=0" in calls[0][0]
    assert ".option method=trap rshunt=1e9\n" in calls[1][0]
    assert (tmp_path / "gmin" / adc_drive.DRIVE_FILE).read_text() == "* drive\n"


def test_a_found_operating_point_runs_once(monkeypatch, tmp_path, capsys):
    calls = recorded_runs(monkeypatch, ["duty_op_found.log"])
    log, start = adc_drive.run_deck(DECK, tmp_path, "duty", MAY_FAIL)
    assert start == "source stepping"
    assert len(calls) == 1
    assert "gmin" not in capsys.readouterr().out


def test_a_log_that_is_neither_fails_without_a_second_run(monkeypatch, tmp_path):
    calls = recorded_runs(monkeypatch, ["duty_op_neither.log", "duty_op_found.log"])
    with pytest.raises(adc_drive.DriveError, match="neither an initial transient solution nor a failed operating point"):
        adc_drive.run_deck(DECK, tmp_path, "duty", MAY_FAIL)
    assert len(calls) == 1


def test_another_error_after_a_found_operating_point_is_not_run_again(monkeypatch, tmp_path):
    calls = recorded_runs(monkeypatch, ["duty_op_found.log", "duty_op_found.log"])
    with pytest.raises(adc_drive.spice.SimulationError, match="t_counted"):
        adc_drive.run_deck(DECK, tmp_path, "duty", ("rise4",))
    assert len(calls) == 1


def test_a_second_failed_operating_point_fails_with_its_reason(monkeypatch, tmp_path):
    calls = recorded_runs(monkeypatch, ["duty_op_failed.log", "duty_op_failed.log"])
    with pytest.raises(adc_drive.DriveError, match="gmin stepping either \\(Transient solution failed"):
        adc_drive.run_deck(DECK, tmp_path, "duty", MAY_FAIL)
    assert len(calls) == 2


def test_a_deck_that_already_steps_gmin_is_not_run_again(monkeypatch, tmp_path):
    calls = recorded_runs(monkeypatch, ["duty_op_failed.log", "duty_op_found.log"])
    with pytest.raises(adc_drive.DriveError, match="no 'gminsteps=0' option"):
        adc_drive.run_deck(DECK.replace(" gminsteps=0", ""), tmp_path, "duty", MAY_FAIL)
    assert len(calls) == 1


def test_the_duty_deck_skips_gmin_stepping_where_the_retry_drops_it():
    text = (ROOT / "benches" / "duty_tb.sp").read_text()
    assert adc_drive.GMIN_OFF.search(text)
    assert "gminsteps" not in adc_drive.GMIN_OFF.sub(r"\1", text, count=1)
