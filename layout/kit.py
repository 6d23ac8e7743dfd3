import os
import sys
import tempfile
from pathlib import Path

import gdstk

# layer and datatype in the IHP SG13G2 GDS map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}

# layers of a PCell that are markers or pins of its own, not copied: the device's
# pins would become ports in Magic, and 40/0 on a pmos drain reads as substrate
SKIPPED = {(5, 2), (8, 2), (31, 2), (40, 0), (51, 0), (63, 0)}

# rules used by the helpers (um)
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19}
CUT_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}
ENCLOSURE = 0.05
POLY_ENCLOSURE = 0.07
TAP_ENCLOSURE = 0.07
SD_ENCLOSURE = 0.03
WELL_ENCLOSURE = 0.31


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


_pcell_library = None


def _pcells():
    global _pcell_library
    if _pcell_library is not None:
        return _pcell_library
    python = kit_file("libs.tech", "klayout", "python")
    kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "__init__.py")
    api = kit_file("libs.tech", "klayout", "python", "pycell4klayout-api", "source", "python")
    try:
        import klayout.db as db
    except ImportError as error:
        raise KitError(f"python module klayout missing ({error}); run with an interpreter that has it") from error

    # The kit writes preprocessed PCell sources under the temporary folder by module name,
    # so parallel runs on one machine would overwrite each other's. Give each run its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="ihp_pcells_")
    sys.path[:0] = [str(python), str(api)]
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise KitError(f"kit PCell library sg13g2_pycell_lib did not load: {error}") from error
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("kit PCell library SG13_dev is not registered after loading sg13g2_pycell_lib")
    _pcell_library = (db, db.Layout())
    return _pcell_library


def _to_gdstk(layout, source, name):
    cell = gdstk.Cell(name)
    scale = layout.dbu
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key in SKIPPED:
            continue
        for shape in source.each_shape(index):
            if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            polygon = shape.polygon
            points = [(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, layer=key[0], datatype=key[1]))
    return cell


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def pcell(library, name, **params):
    """A kit PCell (nmos, pmos, rppd, ...) as a gdstk cell in library, one cell per parameter set."""
    text = "_".join(f"{key}{_number(value) if isinstance(value, float) else value}" for key, value in sorted(params.items()))
    cell_name = f"{name}_{text}".replace(".", "p")
    for cell in library.cells:
        if cell.name == cell_name:
            return cell
    db, layout = _pcells()
    values = {key: (f"{_number(value)}u" if isinstance(value, float) else value) for key, value in params.items()}
    source = layout.create_cell(name, "SG13_dev", values)
    if source is None:
        raise KitError(f"kit PCell {name} not found in SG13_dev")
    source = layout.cell(layout.convert_cell_to_static(source.cell_index()))
    source.flatten(True)
    cell = _to_gdstk(layout, source, cell_name)
    library.add(cell)
    return cell


def kit_cell(library, gds, name):
    """A cell of one of the kit's GDS files (gds relative to ihp-sg13g2), with its subcells."""
    path = kit_file(gds)
    source = gdstk.read_rawcells(str(path))
    if name not in source:
        raise KitError(f"cell {name} not found in {path}")
    cell = source[name]
    for dependency in [cell, *cell.dependencies(True)]:
        if all(existing.name != dependency.name for existing in library.cells):
            library.add(dependency)
    return cell


def place(top, cell, x, y, rotation=0.0, mirror=False):
    reference = gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror)
    top.add(reference)
    return reference


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=datatype))


def wire(cell, layer, points, width):
    """Manhattan wire through points, square ends half a width past the last points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer} from {(x0, y0)} to {(x1, y1)} is not manhattan")
        half = width / 2
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cut_array(cell, layer, x0, y0, x1, y1, enclosure):
    """As many cuts as fit in the box, less the enclosure on each side, centred."""
    size = CUT[layer]
    pitch = size + CUT_SPACE[layer]
    across = max(1, int((x1 - x0 - 2 * enclosure - size) / pitch + 1e-9) + 1)
    up = max(1, int((y1 - y0 - 2 * enclosure - size) / pitch + 1e-9) + 1)
    left = (x0 + x1) / 2 - ((across - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((up - 1) * pitch + size) / 2
    for column in range(across):
        for row in range(up):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x, y, bottom="Metal1", top="Metal2", pad=0.29):
    """Single cuts from bottom to top metal centred on (x, y), each metal a pad square."""
    first, last = METALS.index(bottom), METALS.index(top)
    if last <= first:
        raise ValueError(f"via from {bottom} to {top}")
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut = VIAS[(lower, upper)]
        half = CUT[cut] / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def poly_contact(cell, x, y, width=0.29, height=0.35):
    """GatPoly to Metal1 contact centred on (x, y)."""
    half = CUT["Cont"] / 2 + POLY_ENCLOSURE
    rect(cell, "GatPoly", x - half, y - half, x + half, y + half)
    rect(cell, "Cont", x - CUT["Cont"] / 2, y - CUT["Cont"] / 2, x + CUT["Cont"] / 2, y + CUT["Cont"] / 2)
    rect(cell, "Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def well(cell, x0, y0, x1, y1):
    rect(cell, "NWell", x0, y0, x1, y1)


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (ptap) or well (ntap) tap strip with contacts and Metal1 over it.

    An ntap needs NWell around it at the well enclosure, which well() draws."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"tap kind {kind}")
    rect(cell, "Activ", x0, y0, x1, y1)
    cut_array(cell, "Cont", x0, y0, x1, y1, TAP_ENCLOSURE)
    rect(cell, "Metal1", x0, y0, x1, y1)
    if kind == "ptap":
        rect(cell, "pSD", x0 - SD_ENCLOSURE, y0 - SD_ENCLOSURE, x1 + SD_ENCLOSURE, y1 + SD_ENCLOSURE)


def label(cell, metal, text, x, y, size=0.2):
    """Port label on a metal's pin layer, over a small pin box at (x, y)."""
    pin = f"{metal}.pin"
    rect(cell, pin, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    number, datatype = LAYERS[pin]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def plot(cell, path, title=None):
    """PNG of the flattened cell's diffusion, poly, metals and well."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    styles = [
        ("NWell", "#d9d9d9", 0.5),
        ("Activ", "#2ca02c", 0.6),
        ("pSD", "#ffbb78", 0.25),
        ("GatPoly", "#d62728", 0.7),
        ("Metal1", "#1f77b4", 0.45),
        ("Metal2", "#9467bd", 0.4),
        ("Metal3", "#8c564b", 0.4),
    ]
    flat = cell.copy(f"{cell.name}_plot").flatten()
    figure, axes = plt.subplots(figsize=(7, 7 * max(0.3, min(2.0, _aspect(flat)))))
    for layer, colour, alpha in styles:
        number, datatype = LAYERS[layer]
        shapes = [polygon.points for polygon in flat.polygons if polygon.layer == number and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=layer))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    if title:
        axes.set_title(title)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def _aspect(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (y1 - y0) / max(x1 - x0, 1e-9)
