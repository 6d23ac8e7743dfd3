import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import kit  # noqa: E402


def shapes(cell, layer):
    number, datatype = kit.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


@pytest.fixture
def no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kit, "_pcell_library", None)
    return tmp_path


def test_empty_kit_folder_fails(no_kit):
    with pytest.raises(kit.KitError, match="kit file missing: .*ihp-sg13g2/libs.tech/klayout/python"):
        kit.pcell(gdstk.Library(), "nmos", w=1.0, l=0.13, ng=1)


def test_missing_kit_gds_fails(no_kit):
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.kit_cell(gdstk.Library(), "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "sg13g2_inv_1")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "_pcell_library", None)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_wire_is_manhattan():
    cell = gdstk.Cell("wire")
    kit.wire(cell, "Metal2", [(0, 0), (2, 0), (2, 3)], 0.2)
    boxes = sorted(tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1]) for polygon in shapes(cell, "Metal2"))
    assert boxes[0] == pytest.approx((-0.1, -0.1, 2.1, 0.1))
    assert boxes[1] == pytest.approx((1.9, -0.1, 2.1, 3.1))
    with pytest.raises(ValueError, match="not manhattan"):
        kit.wire(cell, "Metal2", [(0, 0), (1, 1)], 0.2)


def test_cut_array_keeps_enclosure_and_spacing():
    cell = gdstk.Cell("cuts")
    kit.cut_array(cell, "Cont", 0, 0, 2.0, 0.5, kit.TAP_ENCLOSURE)
    cuts = sorted(polygon.bounding_box() for polygon in shapes(cell, "Cont"))
    assert len(cuts) == 6
    for (x0, y0), (x1, y1) in cuts:
        assert x1 - x0 == pytest.approx(kit.CUT["Cont"])
        assert x0 >= kit.TAP_ENCLOSURE - 1e-9 and x1 <= 2.0 - kit.TAP_ENCLOSURE + 1e-9
        assert y0 >= kit.TAP_ENCLOSURE - 1e-9 and y1 <= 0.5 - kit.TAP_ENCLOSURE + 1e-9
    for (left, right) in zip(cuts, cuts[1:]):
        assert right[0][0] - left[1][0] >= kit.CUT_SPACE["Cont"] - 1e-9


def test_via_stack_and_pads():
    cell = gdstk.Cell("via")
    kit.via(cell, 1.0, 1.0, "Metal1", "Metal3", 0.29)
    assert len(shapes(cell, "Via1")) == len(shapes(cell, "Via2")) == 1
    for metal in ("Metal1", "Metal2", "Metal3"):
        ((x0, y0), (x1, y1)), = [polygon.bounding_box() for polygon in shapes(cell, metal)]
        assert (x1 - x0, y1 - y0) == pytest.approx((0.29, 0.29))
    for cut in ("Via1", "Via2"):
        ((x0, y0), (x1, y1)), = [polygon.bounding_box() for polygon in shapes(cell, cut)]
        assert x0 - (1.0 - 0.145) >= kit.ENCLOSURE - 1e-9
    with pytest.raises(ValueError):
        kit.via(cell, 0, 0, "Metal2", "Metal1")


def test_label_on_pin_layer():
    cell = gdstk.Cell("label")
    kit.label(cell, "Metal2", "clk", 1.0, 2.0)
    (label,) = cell.labels
    assert (label.text, label.layer, label.texttype) == ("clk", 10, 2)
    assert label.origin == pytest.approx((1.0, 2.0))
    assert len(shapes(cell, "Metal2.pin")) == 1


def test_tap_kinds():
    cell = gdstk.Cell("tap")
    kit.tap(cell, "ptap", 0, 0, 2, 0.5)
    assert shapes(cell, "pSD") and shapes(cell, "Activ") and shapes(cell, "Cont")
    with pytest.raises(ValueError, match="tap kind"):
        kit.tap(cell, "deep", 0, 0, 1, 1)


def test_pcell_from_kit_is_cached(tmp_path):
    library = gdstk.Library()
    first = kit.pcell(library, "nmos", w=2.0, l=0.13, ng=1)
    again = kit.pcell(library, "nmos", w=2.0, l=0.13, ng=1)
    assert first is again
    assert shapes(first, "Activ") and shapes(first, "GatPoly") and shapes(first, "Cont")
    for key in kit.SKIPPED:
        assert not [polygon for polygon in first.polygons if (polygon.layer, polygon.datatype) == key]
