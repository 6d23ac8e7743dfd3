import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "cml_cell23.py"
SCHEMATIC = ROOT / "circuits" / "cml_cell23.spice"


@pytest.fixture()
def script():
    spec = importlib.util.spec_from_file_location("cml_cell23_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_devices():
    """Instance name (without its x) to model, nets and parameters."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:].lower()] = (nets[-1], nets[:-1], parameters)
    return devices


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    assert match, f"size {text} is not in um"
    return float(match.group(1))


def test_drawn_transistors_equal_the_schematic(script):
    devices = schematic_devices()
    drawn = script.drawn_sizes()
    transistors = {name for name, (model, _, _) in devices.items() if model == "sg13_lv_nmos"}
    assert set(drawn) == transistors == set(script.TRANSISTORS)
    for name in transistors:
        _, nets, parameters = devices[name]
        drain, gate, source, _, _, _ = script.TRANSISTORS[name]
        assert nets[:3] == [drain, gate, source], name
        total, fingers, length = drawn[name]
        assert total == pytest.approx(microns(parameters["w"])), name
        assert fingers == int(parameters["ng"]), name
        assert length == pytest.approx(microns(parameters["l"])), name


def test_drawn_passives_equal_the_schematic(script):
    devices = schematic_devices()
    resistors = {name for name, (model, _, _) in devices.items() if model in ("rppd", "rhigh")}
    assert resistors == set(script.RESISTORS)
    for name in resistors:
        model, nets, parameters = devices[name]
        kind, top, bottom, w, l = script.RESISTORS[name]
        assert kind == model, name
        assert {top, bottom} == set(nets[:2]), name
        assert (w, l) == pytest.approx((microns(parameters["w"]), microns(parameters["l"]))), name
    capacitors = {name for name, (model, _, _) in devices.items() if model == "cap_cmim"}
    assert capacitors == set(script.CAPACITORS)
    for name in capacitors:
        _, nets, parameters = devices[name]
        top, bottom, w, l = script.CAPACITORS[name]
        assert nets[:2] == [top, bottom], name
        assert (w, l) == pytest.approx((microns(parameters["w"]), microns(parameters["l"]))), name


def test_pairs_and_tails_are_matched(script):
    order = [name for name, _ in script.rows()[0]]
    middle = order.index("mdiode")
    assert order[:middle] == order[middle + 1:][::-1]

    # five fingers a side cannot share one centroid exactly, so their centres may lie a fifth of a finger pitch apart
    pairs = [("min_a_toggle", "min_a_reference"), ("mkeep_a_n", "mkeep_a_p"),
             ("min_b_true", "min_b_complement"), ("mkeep_b_n", "mkeep_b_p"),
             ("min_c_toggle", "min_c_complement"), ("mkeep_c_n", "mkeep_c_p"),
             ("min_d_true", "min_d_complement"), ("mkeep_d_n", "mkeep_d_p"),
             ("min_m_true", "min_m_complement"),
             ("mtrack_a", "mhold_a"), ("mtrack_b", "mhold_b"),
             ("mtrack_c", "mhold_c"), ("mtrack_d", "mhold_d")]
    for first, second in pairs:
        row = next(row for row in script.rows() if any(name == first for name, _ in row))
        positions = {name: [k for k, (other, _) in enumerate(row) if other == name] for name in (first, second)}
        assert len(positions[first]) == len(positions[second]), first
        centres = [sum(positions[name]) / len(positions[name]) for name in (first, second)]
        assert abs(centres[0] - centres[1]) <= 0.2 + 1e-9, (first, second)


def test_every_port_is_labelled_once_on_metal(script, monkeypatch):
    # an empty cell stands for each kit PCell, so the wiring and labels draw without the kit
    def pcell(library, name, **params):
        cell = gdstk.Cell(f"{name}_{len(library.cells)}")
        library.add(cell)
        return cell

    drawing_class = script.Drawing
    original_init = drawing_class.__init__

    def init(self):
        original_init(self)
        monkeypatch.setattr(self.kit, "pcell", pcell)

    monkeypatch.setattr(drawing_class, "__init__", init)
    top = script.draw().top
    metal3 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (30, 0)]
    labels = [label for label in top.labels if (label.layer, label.texttype) == (30, 2)]
    names = [label.text for label in labels]
    for port in script.PORTS:
        assert names.count(port) == 1, port
    assert sorted(names) == sorted(script.PORTS)
    for label in labels:
        assert any(polygon.contain(label.origin) for polygon in metal3), label.text


def test_missing_kit_file_fails_clearly(script, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    drawing = script.Drawing()
    monkeypatch.setattr(drawing.kit, "_pcell_library", None)
    with pytest.raises(drawing.kit.KitError, match="kit file missing"):
        drawing.device("nmos", w=4.0, l=0.26, ng=1)
    with pytest.raises(SystemExit, match="kit file missing"):
        script.main(["--output", str(tmp_path / "cell.gds")])
