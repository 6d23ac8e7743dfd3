from pathlib import Path

import numpy as np
import pytest

from tobalo import codes, dco, fold, fold_check, model

CASES = Path(__file__).resolve().parent / "cases"
CELL_TEXT = fold.cell_text(fold.CELL)


def levels(frac, prop, coarse=32, fine=0):
    return codes.levels(coarse, fine, frac, prop)


def folded_devices(lines):
    return [line for line in lines if line.startswith("x")]


def multiplier(line):
    found = [word for word in line.split() if word.startswith("m=")]
    assert len(found) == 1
    return int(found[0][2:])


def test_units_of_the_cell():
    ports, templates = fold.small_bank_units(CELL_TEXT)
    assert set(templates) == {"frac", "prop"}
    assert len(templates["frac"]) == 8
    assert len(templates["prop"]) == 8
    assert ports[:2] == ["tank_p", "tank_n"] and ports[-2:] == ["vdd", "vss"]
    assert len(ports) == 2 + 15 + 96 + 2


def test_units_stand_for_every_device_of_the_cell():
    _, body = fold.cell_lines(CELL_TEXT, fold.CELL)
    _, templates = fold.small_bank_units(CELL_TEXT)
    assert len(body) == 15 * len(templates["frac"]) + 96 * len(templates["prop"])


@pytest.mark.parametrize("frac", [0, 1, 7, 15])
def test_groups_at_the_lock_prop(frac):
    found = {(kind, state): nets for kind, state, nets in fold.groups(levels(frac, 48))}
    assert found[("prop", "on")] == [f"prop{bit}" for bit in range(48)]
    assert found[("prop", "off")] == [f"prop{bit}" for bit in range(48, 96)]
    assert len(found.get(("frac", "on"), [])) == frac
    assert len(found.get(("frac", "off"), [])) == 15 - frac
    assert ("frac", "on") in found if frac else ("frac", "on") not in found
    assert ("frac", "off") in found if frac < 15 else ("frac", "off") not in found


def test_mixed_setting_folds_into_its_groups():
    lines = fold.folded_cell(CELL_TEXT, levels(11, 30, coarse=45, fine=700))
    devices = folded_devices(lines)
    sizes = {}
    for line in devices:
        unit = line.split()[0].split("_", 1)[1]
        sizes.setdefault(unit, set()).add(multiplier(line))
    assert sizes == {"frac_on": {11}, "frac_off": {4}, "prop_on": {30}, "prop_off": {66}}
    assert len(devices) == 4 * 8
    control = {line.split()[0]: line.split()[1] for line in devices if line.startswith("xvp_")}
    assert control == {"xvp_frac_on": "frac0", "xvp_frac_off": "frac11", "xvp_prop_on": "prop0",
                       "xvp_prop_off": "prop30"}


def test_folded_units_keep_the_cell_sizes():
    _, templates = fold.small_bank_units(CELL_TEXT)
    lines = fold.folded_cell(CELL_TEXT, levels(3, 48))
    for line in folded_devices(lines):
        kind = line.split("_")[1]
        role = line.split("_")[0]
        template = next(device for device in templates[kind] if device[0].startswith(role + "_"))
        assert line.split()[-len(template[3]) - 1:-1] == list(template[3])


def test_ties_cover_every_folded_unit():
    level = levels(5, 48, fine=700)
    assert fold.ties(level) == {"frac0": 5, "frac5": 10, "prop0": 48, "prop48": 48}
    assert fold.ties(level, fold.BANKS) == {"frac0": 5, "frac5": 10, "prop0": 48, "prop48": 48,
                                            "fine_therm0": 10, "fine_therm10": 5}
    lines = dco.deck_lines(dco.setting(32, 700, 5, 48), buffers=False, fold=True)
    assert sum(1 for line in lines if " m=" in line) == 6
    assert "r_prop48 prop48 vss 2000 m=48" in lines
    assert "r_prop49 prop49 vss 2000" in lines
    assert "r_fine_therm10 fine_therm10 vss 2000 m=5" in lines
    assert len(lines) == len(codes.nets())


def test_fine_bank_folds_its_segments_only():
    cell = "dco_fine_bank"
    text = fold.cell_text(cell)
    _, body = fold.cell_lines(text, cell)
    ports, templates, others = fold.bank_units(text, cell)
    assert set(templates) == {"therm"}
    assert len(templates["therm"]) == 8
    assert len(others) == 6 * 8
    assert len(body) == len(others) + 15 * 8
    lines = fold.folded_cell(text, levels(0, 48, fine=700), cell)
    assert [line for line in lines if line.startswith("x") and "_bin" in line] == others
    sizes = {line.split()[0]: multiplier(line) for line in lines if line.startswith("xvp_therm")}
    assert sizes == {"xvp_therm_on": 10, "xvp_therm_off": 5}


def test_fine_bank_with_one_odd_segment_fails():
    text = fold.cell_text("dco_fine_bank")
    line = next(line for line in text.splitlines() if line.startswith("xc1p_therm9 "))
    with pytest.raises(fold.FoldError, match="therm9 differs"):
        fold.bank_units(text.replace(line, line.replace("w=", "w=1", 1)), "dco_fine_bank")


def test_folded_deck_places_the_folded_parent():
    text, _ = dco.deck(dco.setting(20, 512, 7, 48), stop_ns=2.0, fold=True)
    instance = [line for line in text.splitlines() if line.startswith(("xdco", "+"))]
    assert any(line.split()[-1] == fold.FOLDED_PARENT for line in instance)
    assert f".subckt {fold.FOLDED_CELL}" in text
    assert f".subckt {fold.FOLDED_PARENT}" in text
    cards = [line for line in text.splitlines() if not line.startswith("*")]
    assert sum(line.count(" m=") for line in cards) == (4 + 2) * 8 + 6


def test_unfolded_deck_is_untouched():
    text, _ = dco.deck(dco.setting(20, 512, 7, 48), stop_ns=2.0)
    assert " m=" not in text
    assert fold.FOLDED_CELL not in text


def test_buffered_deck_refuses_to_fold():
    with pytest.raises(dco.BenchError):
        dco.deck(dco.setting(32, 0), buffers=True, fold=True)
    with pytest.raises(dco.BenchError):
        dco.deck_lines(dco.setting(32, 0), buffers=True, fold=True)


@pytest.mark.parametrize("name, message", [
    ("fold_no_ends.spice", "no .ends"),
    ("fold_leading_continuation.spice", "continuation"),
    ("fold_bare_word.spice", "bare word"),
    ("fold_resistor_line.spice", "not a subcircuit call"),
])
def test_garbled_cell_files_fail(name, message):
    with pytest.raises(fold.FoldError, match=message):
        fold.small_bank_units((CASES / name).read_text())


def edited(old, new, count=1):
    assert old in CELL_TEXT
    return CELL_TEXT.replace(old, new, count)


@pytest.mark.parametrize("text, message", [
    (edited("xbn_prop17 xn_prop17 vss vdd vdd sg13_lv_pmos w=0.525u",
            "xbn_prop17 xn_prop17 vss vdd vdd sg13_lv_pmos w=0.6u"), "prop17 differs"),
    (edited("xc2n_frac4 xn_frac4 vss", "xc2n_frac4 xn_frac5 vss"), "belongs to no unit"),
    (edited("xc2n_frac4 xn_frac4 vss cap_cmim w=2.005u l=2.005u",
            "xc2n_frac4 xn_frac4 vss cap_cmim w=2.005u l=2.005u m=2"), "already carries m="),
    (edited(".subckt dco_small_bank", ".subckt dco_other_bank"), "0 times"),
    (CELL_TEXT + "\n" + CELL_TEXT, "2 times"),
    (edited("xc1p_prop95 tank_p", "xc1p_prop96 tank_p"), "names no code port"),
])
def test_garbled_cell_text_fails(text, message):
    with pytest.raises(fold.FoldError, match=message):
        fold.small_bank_units(text)


def test_binary_bit_on_a_segment_node_fails():
    text = fold.cell_text("dco_fine_bank")
    line = next(line for line in text.splitlines() if line.startswith("xc2p_bin3 "))
    with pytest.raises(fold.FoldError, match="no such unit"):
        fold.bank_units(text.replace(line, line.replace("xc2p_bin3 xp_bin3", "xc2p_bin3 xp_therm2", 1)),
                        "dco_fine_bank")


def test_missing_unit_fails():
    start = CELL_TEXT.index("* frac 14")
    stop = CELL_TEXT.index("* prop 0")
    with pytest.raises(fold.FoldError, match="14 frac units"):
        fold.small_bank_units(CELL_TEXT[:start] + CELL_TEXT[stop:])


def test_parent_with_two_banks_fails():
    parent = fold.cell_text("dco")
    _, body = fold.cell_lines(parent, "dco")
    line = next(line for line in body if line.startswith("xsmall"))
    with pytest.raises(fold.FoldError, match="2 times"):
        fold.folded_parent(parent.replace(".ends", line.replace("xsmall", "xsmall2", 1) + "\n.ends"))


def test_folded_parent_swaps_only_the_small_bank():
    _, body = fold.cell_lines("\n".join(fold.folded_parent(fold.cell_text("dco"))), fold.FOLDED_PARENT)
    masters = [line.split()[-1] for line in body if line.startswith("x")]
    assert masters == ["coil", "dco_core", "dco_coarse_bank", "dco_fine_bank", fold.FOLDED_CELL]
    _, body = fold.cell_lines("\n".join(fold.folded_parent(fold.cell_text("dco"), fold.BANKS)), fold.FOLDED_PARENT)
    masters = [line.split()[-1] for line in body if line.startswith("x")]
    assert masters == ["coil", "dco_core", "dco_coarse_bank", "dco_fine_bank_folded", fold.FOLDED_CELL]


def netlist(edit=None):
    """The leaf cells as one netlist, written as sign-off writes it: a comment line and joined lines a cell."""
    parts = []
    for leaf in ("dco_core", "dco_coarse_bank", "dco_fine_bank", "dco_small_bank"):
        ports, body = fold.cell_lines(fold.cell_text(leaf), leaf)
        parts += [f"* {leaf}", " ".join([".subckt", leaf, *ports]), *body, f".ends {leaf}", ""]
    text = "\n".join(parts)
    return edit(text) if edit else text


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """Sign-off's header and netlist for a deck, written to files; returns a function that sets them."""
    monkeypatch.setattr(dco, "told_whole", set())

    def place(text, mismatch=False):
        corner = "mos_tt_mismatch" if mismatch else "mos_tt"
        header = tmp_path / "header.spice"
        header.write_text(f"* typical\n.lib /kit/models/cornerMOSlv.lib {corner}\n.temp 27\n.param vdd=1.2\n")
        cells = tmp_path / "cells.spice"
        cells.write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return place


def odd_segment(text):
    line = next(line for line in text.splitlines() if line.startswith("xc1p_therm9 "))
    return text.replace(line, line.replace("w=", "w=1", 1))


def test_present_cells_fold_whole_nowhere():
    assert fold.whole_reasons(dco.FOLDED_BANKS) == {}


def test_fold_reads_the_signoff_netlist(signoff_run):
    level = levels(7, 48, coarse=20, fine=512)
    hand = fold.definitions(level, True, dco.FOLDED_BANKS)
    signoff_run(netlist())
    assert fold.definitions(level, True, dco.FOLDED_BANKS) == hand
    signoff_run(netlist(lambda text: text.replace("w=0.525u", "w=0.5251u")))
    changed = fold.definitions(level, True, dco.FOLDED_BANKS)
    assert any("w=0.5251u" in line for line in changed)
    assert not any("w=0.5251u" in line for line in hand)


def test_bank_with_odd_units_is_left_whole(signoff_run, capsys):
    signoff_run(netlist(odd_segment))
    item = dco.setting(32, 700, 5, 48)
    text, _ = dco.deck(item, stop_ns=2.0, fold=True)
    out = capsys.readouterr().out
    assert "note: dco_fine_bank is simulated whole" in out and "therm9 differs" in out
    _, body = fold.cell_lines(text, "dco_fine_bank_folded")
    assert len(body) == 21 * 8 and not any(" m=" in line for line in body)
    assert any(line.startswith("xc1p_therm9 ") and "w=110.705u" in line for line in body)
    _, body = fold.cell_lines(text, fold.FOLDED_CELL)
    assert sum(" m=" in line for line in body) == 4 * 8
    lines = dco.deck_lines(item, buffers=False, fold=True)
    assert "r_fine_therm0 fine_therm0 vdd 2000" in lines
    assert "r_prop0 prop0 vdd 2000 m=48" in lines
    assert "with dco_small_bank folded and dco_fine_bank whole" in text
    assert out.count("note:") == 1


def test_noise_deck_places_a_whole_bank_under_its_folded_name(signoff_run):
    signoff_run(netlist(odd_segment))
    points = {name: np.full(model.BIAS_POINTS, 0.6) for name in ("tank_p", "tank_n", "ctap")}
    text = model.noise_deck(dco.setting(20, 512, 7, 48), "typical", points, fold=True)
    _, body = fold.cell_lines(text, "dco_fine_bank_folded")
    assert len(body) == 21 * 8
    assert "r_fine_therm0 fine_therm0 vdd 2000\n" in text


def test_mismatch_corner_leaves_every_bank_whole(signoff_run):
    signoff_run(netlist(), mismatch=True)
    reasons = fold.whole_reasons(dco.FOLDED_BANKS)
    assert set(reasons) == set(dco.FOLDED_BANKS)
    assert all("mismatch" in reason for reason in reasons.values())
    assert not any(" m=" in line for line in dco.deck_lines(dco.setting(32, 700, 5, 48), buffers=False, fold=True))


def test_parasitic_element_leaves_its_bank_whole(signoff_run):
    signoff_run(netlist(lambda text: text.replace(".ends dco_small_bank", "c_wire1 tank_p vss 0.2f\n.ends dco_small_bank")))
    reasons = fold.whole_reasons(dco.FOLDED_BANKS)
    assert list(reasons) == ["dco_small_bank"]
    assert "not a subcircuit call" in reasons["dco_small_bank"]


@pytest.mark.parametrize("table, key", [
    ('[[cell]]\nname = "dco_fine_bank"\nlayout = "gds/dco_fine_bank.gds"\n', "layout"),
    ('[library]\ncells = ["dco_fine_bank"]\nparasitics = "c"\n', "parasitics"),
    ('[[cell]]\nname = "dco_fine_bank"\nnetlist = "build/{corner}/dco_fine_bank.sp"\n', "netlist"),
])
def test_drawn_bank_stays_whole(tmp_path, table, key):
    config = tmp_path / "config.toml"
    config.write_text(table)
    reasons = fold.whole_reasons(dco.FOLDED_BANKS, config)
    assert list(reasons) == ["dco_fine_bank"]
    assert f"its {key} key" in reasons["dco_fine_bank"]


def test_drawn_bank_with_an_empty_layout_folds(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "dco_fine_bank"\nlayout = ""\n')
    assert fold.whole_reasons(dco.FOLDED_BANKS, config) == {}


def test_missing_netlist_stops_the_bench(signoff_run, monkeypatch):
    signoff_run(netlist())
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(dco.BenchError, match="SIGNOFF_NETLIST"):
        dco.whole_banks()
    with pytest.raises(dco.BenchError, match="SIGNOFF_NETLIST"):
        dco.folded_lines(dco.setting(32, 0))


@pytest.mark.parametrize("folded, nudged, passes", [
    (6.878e-6, 8.389e-6, True),
    (5e-10, 1e-12, True),
    (3e-7, 1e-12, False),
    (2.6e-5, 8.389e-6, False),
    (float("nan"), 1e-12, False),
])
def test_fold_check_bounds_frequency_by_the_nudged_run(folded, nudged, passes):
    row = {"f_folded": folded, "f_nudged": nudged, "i_folded": 0.0, "i_nudged": 0.0}
    assert fold_check.outside(row) is not passes


def test_fold_check_nudges_one_kick():
    text, _ = dco.deck(dco.setting(32, 0), stop_ns=2.0, fold=True)
    nudged = fold_check.nudged_kick(text, -1e-6)
    assert "pulse(0 19.999999000m " in nudged and nudged.count("\n") == text.count("\n")
    with pytest.raises(dco.BenchError):
        fold_check.nudged_kick(text + text, 1e-6)


def test_fold_check_takes_the_largest_nudge():
    whole = {"frequency_hz": 3.2e9, "core_ma": 8.0}
    folded = {"frequency_hz": 3.2e9 * (1 + 2e-6), "core_ma": 8.0}
    nudged = [{"frequency_hz": 3.2e9 * (1 + 1e-12), "core_ma": 8.0},
              {"frequency_hz": 3.2e9 * (1 - 1e-6), "core_ma": 8.0 * (1 + 1e-9)}]
    row = fold_check.compared(whole, folded, nudged)
    assert row["f_nudged"] == pytest.approx(-1e-6, rel=1e-6)
    assert row["i_nudged"] == pytest.approx(1e-9, rel=1e-5)
    assert not fold_check.outside(row)
    assert fold_check.outside(fold_check.compared(whole, folded, nudged[:1]))
