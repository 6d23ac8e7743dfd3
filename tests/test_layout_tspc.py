import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402
import tspc_cell23  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "tspc_cell23.spice"
METAL = {(8, 2): (8, 0), (10, 2): (10, 0), (30, 2): (30, 0), (8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}


def schematic():
    text = SCHEMATIC.read_text()
    ports = re.search(r"^\.subckt\s+tspc_cell23\s+(.*)$", text, re.MULTILINE).group(1).split()
    devices = {}
    for line in text.splitlines():
        if not line.lower().startswith("xm"):
            continue
        fields = line.split()
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices[fields[0][2:]] = {
            "kind": fields[5].removeprefix("sg13_lv_"),
            "drain": fields[1], "gate": fields[2], "source": fields[3], "body": fields[4],
            "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")), "ng": int(values["ng"]),
        }
    return ports, devices


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    library, top = tspc_cell23.draw()
    path = kit.write(library, tmp_path_factory.mktemp("layout") / "tspc_cell23.gds")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return cells["tspc_cell23"]


def channels(cell):
    """Gate regions (GatPoly over Activ) of one placed device, as bounding boxes."""
    active = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == kit.LAYERS["Activ"]]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == kit.LAYERS["GatPoly"]]
    return [region.bounding_box() for region in gdstk.boolean(active, poly, "and")]


def test_device_table_matches_schematic():
    _, devices = schematic()
    table = {device["name"]: device for device in tspc_cell23.devices()}
    assert sorted(table) == sorted(devices)
    for name, device in devices.items():
        drawn = table[name]
        for key in ("kind", "drain", "gate", "source", "w", "l", "ng"):
            assert drawn[key] == pytest.approx(device[key]) if key in ("w", "l") else drawn[key] == device[key], (name, key)
        assert device["body"] == ("vdd" if device["kind"] == "pmos" else "vss"), name


def test_drawn_sizes_match_schematic(drawn):
    _, devices = schematic()
    references = [reference for reference in drawn.references if reference.cell.name.startswith(("nmos", "pmos"))]
    table = tspc_cell23.devices()
    assert len(references) == len(table) == len(devices)
    for device, reference in zip(table, references):
        expected = devices[device["name"]]
        assert reference.cell.name.startswith(expected["kind"]), device["name"]
        gates = channels(reference.cell)
        assert len(gates) == expected["ng"], device["name"]
        lengths = {round(x1 - x0, 4) for (x0, _), (x1, _) in gates}
        width = sum(y1 - y0 for (_, y0), (_, y1) in gates)
        assert lengths == {expected["l"]}, device["name"]
        assert width == pytest.approx(expected["w"], abs=1e-3), device["name"]


def test_every_port_labelled_once_on_metal(drawn):
    ports, _ = schematic()
    labels = [label for label in drawn.labels if (label.layer, label.texttype) in METAL]
    texts = [label.text for label in labels]
    for port in ports:
        assert texts.count(port) == 1, f"port {port} has {texts.count(port)} labels"
    assert sorted(texts) == sorted(ports)

    flat = drawn.copy("flat").flatten()
    for label in labels:
        layer = METAL[(label.layer, label.texttype)]
        metal = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        assert any(polygon.contain(label.origin) for polygon in metal), f"label {label.text} is not on metal"


def test_ports_in_configuration_order():
    ports, _ = schematic()
    configuration = (ROOT / "signoff" / "tspc_cell23.toml").read_text()
    listed = re.search(r'^ports\s*=\s*"([^"]*)"', configuration, re.MULTILINE).group(1).split()
    assert listed == ports == tspc_cell23.PORTS


def test_missing_kit_fails_clearly(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")}
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "tspc_cell23.py"), "--gds", str(tmp_path / "out.gds")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 2
    assert "kit file missing" in result.stderr
    assert str(tmp_path / "nokit" / "ihp-sg13g2") in result.stderr
    assert not (tmp_path / "out.gds").exists()
