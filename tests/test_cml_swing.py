import pytest

from tobalo import cml_swing

HIGH = 1.2
SCHEMATIC_SWING = 0.40


def levels(drawn_swing, schematic_swing=SCHEMATIC_SWING):
    """Settled levels of every probed node, each latch holding the state it was set to."""
    values = {}
    for _, net, partner, phase in cml_swing.LOADS:
        for view, swing in (("drawn", drawn_swing), ("schematic", schematic_swing)):
            for state in cml_swing.STATES:
                name = cml_swing.instance(view, phase, state)
                high_first = net.endswith(("_p", "mod_out")) == (state == 0)
                own, other = (HIGH, HIGH - swing) if high_first else (HIGH - swing, HIGH)
                values[cml_swing.node(name, net).lower()] = own
                values[cml_swing.node(name, partner).lower()] = other
    return values


def log_of(values):
    return "".join(f"node {probe} {value:.6e}\n" for probe, value in sorted(values.items()))


def test_known_swing_error():
    values = levels(drawn_swing=0.38)
    result = cml_swing.swings(cml_swing.parse(log_of(values)))
    table, worst = cml_swing.errors(result)
    assert set(table) == {load[0] for load in cml_swing.LOADS}
    assert result["rload_out_p"]["drawn"] == pytest.approx(0.38)
    assert result["rload_out_p"]["schematic"] == pytest.approx(0.40)
    assert table[worst] == pytest.approx(5.0)


def test_one_short_load_is_the_worst():
    values = levels(drawn_swing=0.40)
    phase = next(load[3] for load in cml_swing.LOADS if load[0] == "rload_out_p")
    for state in cml_swing.STATES:
        name = cml_swing.instance("drawn", phase, state)
        probe = cml_swing.node(name, "out_p").lower()
        if values[probe] < HIGH:
            values[probe] = HIGH - 0.32
    table, worst = cml_swing.errors(cml_swing.swings(cml_swing.parse(log_of(values))))
    assert worst == "rload_out_p"
    assert table[worst] == pytest.approx(20.0)
    assert table["rload_slave_n"] == pytest.approx(0.0)


def test_missing_output_fails():
    with pytest.raises(cml_swing.SwingError, match="no level"):
        cml_swing.swings(cml_swing.parse(""))


def test_garbled_line_fails():
    values = levels(drawn_swing=0.38)
    text = log_of(values)
    probe = sorted(values)[3]
    text = text.replace(f"node {probe} {values[probe]:.6e}", f"node {probe} 1.2e-0x")
    with pytest.raises(cml_swing.SwingError, match="no level"):
        cml_swing.swings(cml_swing.parse(text))


def test_a_failed_measure_value_fails():
    values = levels(drawn_swing=0.38)
    text = log_of(values)
    probe = sorted(values)[0]
    text = text.replace(f"node {probe} {values[probe]:.6e}", f"node {probe} $&level0")
    with pytest.raises(cml_swing.SwingError):
        cml_swing.swings(cml_swing.parse(text))


def test_undecided_latch_fails():
    values = levels(drawn_swing=0.38)
    for probe in values:
        if probe.startswith("xschematic_clk_n_0."):
            values[probe] = HIGH - 0.2
    with pytest.raises(cml_swing.SwingError, match="did not hold"):
        cml_swing.swings(cml_swing.parse(log_of(values)))


def test_schematic_without_the_cell_fails():
    with pytest.raises(cml_swing.SwingError, match="expected one"):
        cml_swing.schematic_copy(".subckt other a b\n.ends\n")


def test_netlist_without_wiring_capacitance_is_not_the_drawn_cell():
    text = cml_swing.SCHEMATIC.read_text()
    with pytest.raises(cml_swing.SwingError, match="not the extracted layout"):
        cml_swing.check_drawn(text)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cml_swing.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err
