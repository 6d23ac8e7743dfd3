import re

import pytest

from tobalo import codes, fold, lock_fold, loop, spice


def kit_present():
    try:
        spice.kit_root()
    except spice.SimulationError:
        return False
    return True


needs_kit = pytest.mark.skipif(not kit_present(), reason="the kit's standard cells are needed")


def test_prop_groups_of_the_typical_gain():
    groups = lock_fold.prop_groups(23)
    assert [(nets[0], len(nets)) for nets in groups] == [("prop0", 25), ("prop25", 23), ("prop48", 23), ("prop71", 25)]
    assert sum(len(nets) for nets in groups) == 96
    assert all(nets == [f"prop{bit}" for bit in range(int(nets[0][4:]), int(nets[0][4:]) + len(nets))]
               for nets in groups)


def test_prop_groups_leave_single_units_alone():
    # kp of 47 leaves one unit below and one above the toggled ones, which fold into nothing
    groups = lock_fold.prop_groups(47)
    assert [(nets[0], len(nets)) for nets in groups] == [("prop1", 47), ("prop48", 47)]


@pytest.mark.parametrize("kp", [49, 60])
def test_prop_groups_refuse_a_count_past_the_bank(kp):
    with pytest.raises(lock_fold.LockFoldError):
        lock_fold.prop_groups(kp)


def devices(lines):
    return [line.split() for line in lines if line and line[0] in "xXrRcC"]


def test_small_bank_keeps_frac_units_and_folds_prop_groups():
    groups = lock_fold.prop_groups(23)
    lines = lock_fold.small_bank(groups)
    assert lines[1].startswith(f".subckt {fold.folded_name('dco_small_bank')} ")
    found = devices(lines)
    # eight devices a unit: fifteen frac units and one prop unit a group
    assert len(found) == 8 * (15 + len(groups))
    for nets in groups:
        unit = [words for words in found if words[0].endswith(f"_{nets[0]}_group")]
        assert len(unit) == 8
        assert all(words[-1] == f"m={len(nets)}" for words in unit)
        assert any(nets[0] in words[1:-1] for words in unit)
    assert not [words for words in found if re.search(r"_frac\d+$", words[0]) and words[-1].startswith("m=")]


@needs_kit
def test_code_drivers_fold_each_group_into_one_buffer():
    groups = lock_fold.prop_groups(23)
    lines = lock_fold.code_drivers(groups)
    found = devices(lines)
    buffers = [words for words in found if words[-1] == lock_fold.DRIVER_CELL]
    assert len(buffers) == len(codes.nets()) - 96
    for nets in groups:
        driver = [words for words in found if words[0].endswith(f"_{nets[0]}") and words[0][:2] in ("XN", "XP")]
        assert len(driver) == 4
        assert all(f"m={len(nets)}" in words for words in driver)
        wire = [words for words in found if words[0] == f"cwire_{nets[0]}"]
        assert float(wire[0][3]) == pytest.approx(6e-15 * len(nets))
        ties = [words for words in found if words[0].startswith("r_idle_") and words[2] == nets[0]]
        assert len(ties) == len(nets) - 1


def test_check_lines_compare_every_folded_bit_with_its_driver():
    groups = [["prop25", "prop26", "prop27"], ["prop48", "prop49"]]
    lines = lock_fold.check_lines(groups)
    assert sum(line.startswith("let fold_gap") for line in lines) == 3
    assert "v(lg_prop27) - v(lg_prop25)" in lines[2]


def check_log(gaps):
    return "\n".join(f"fold check {net} against {driver}: {gap} V" for net, driver, gap in gaps)


def test_checked_finds_a_bit_that_moved_apart():
    groups = [["prop25", "prop26", "prop27"]]
    log = check_log([("prop26", "prop25", "0.00000e+00"), ("prop27", "prop25", "1.2")])
    assert lock_fold.checked(log, groups, 1.2) == ["prop27"]
    log = check_log([("prop26", "prop25", "0.00000e+00"), ("prop27", "prop25", "0")])
    assert lock_fold.checked(log, groups, 1.2) == []


@pytest.mark.parametrize("log", [
    "fold check prop26 against prop25: 0 V",
    "fold check prop26 against prop25: 0 V\nfold check prop27 against prop25: nan V",
    "fold check prop26 against prop25: 0 V\nfold check prop27 against prop25: garbled V",
])
def test_checked_fails_a_missing_or_unreadable_check(log):
    groups = [["prop25", "prop26", "prop27"]]
    if "nan" in log:
        assert lock_fold.checked(log, groups, 1.2) == ["prop27"]
    else:
        with pytest.raises(lock_fold.LockFoldError):
            lock_fold.checked(log, groups, 1.2)


def test_lock_netlist_places_the_folded_masters_once():
    text = loop.lock_netlist(lock_fold.masters())
    joined = re.sub(r"\n\+", "", text)
    masters = {line.split()[0]: line.split()[-1] for line in joined.splitlines() if line.startswith("x")}
    assert masters["xdco"] == fold.FOLDED_PARENT
    assert masters["xcodes"] == lock_fold.FOLDED_DRIVERS
    assert loop.lock_netlist().count(" dco\n") == 1


def test_lock_netlist_refuses_a_master_it_does_not_place():
    with pytest.raises(loop.LoopError):
        loop.lock_netlist({"no_such_cell": "other"})


@pytest.fixture
def signoff_netlist(tmp_path, monkeypatch):
    """Writes a sign-off header and netlist for the deck and points the environment at them."""
    def place(text, mismatch=False):
        corner = "mos_tt_mismatch" if mismatch else "mos_tt"
        header = tmp_path / "header.spice"
        header.write_text(f".lib /kit/models/cornerMOSlv.lib {corner}\n.temp 27\n")
        cells = tmp_path / "cells.spice"
        cells.write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return place


def small_bank_text(edit=lambda text: text):
    return edit(fold.cell_text(lock_fold.SMALL_BANK))


@needs_kit
def test_definitions_read_the_signoff_netlist(signoff_netlist):
    groups = lock_fold.prop_groups(23)
    hand = lock_fold.definitions(groups)
    signoff_netlist(small_bank_text(lambda text: text.replace("w=0.525u", "w=0.5251u")))
    changed = lock_fold.definitions(groups)
    assert any("w=0.5251u" in line and line.split()[0].endswith("_group") for line in changed)
    assert not any("w=0.5251u" in line for line in hand)
    assert lock_fold.lock_groups(23) == (groups, None)


def test_mismatch_corner_keeps_the_small_bank_whole(signoff_netlist):
    signoff_netlist(small_bank_text(), mismatch=True)
    groups, reason = lock_fold.lock_groups(23)
    assert groups == [] and "mismatch" in reason
    with pytest.raises(lock_fold.LockFoldError, match="mismatch"):
        lock_fold.definitions(lock_fold.prop_groups(23))


def test_layout_key_keeps_the_small_bank_whole(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "dco_small_bank"\nlayout = "gds/dco_small_bank.gds"\n')
    groups, reason = lock_fold.lock_groups(23, config)
    assert groups == [] and "layout key" in reason
    with pytest.raises(lock_fold.LockFoldError, match="layout key"):
        lock_fold.definitions(lock_fold.prop_groups(23), config)


def test_odd_unit_in_the_netlist_keeps_the_small_bank_whole(signoff_netlist):
    line = next(line for line in fold.cell_text(lock_fold.SMALL_BANK).splitlines() if line.startswith("xc1p_prop7 "))
    signoff_netlist(small_bank_text(lambda text: text.replace(line, line.replace("w=", "w=1", 1))))
    groups, reason = lock_fold.lock_groups(23)
    assert groups == [] and "prop7 differs" in reason


def test_missing_signoff_netlist_stops_the_fold(signoff_netlist, monkeypatch):
    signoff_netlist(small_bank_text())
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(lock_fold.LockFoldError, match="SIGNOFF_NETLIST"):
        lock_fold.lock_groups(23)
