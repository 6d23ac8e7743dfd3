"""Digital code fields that the logic drives into the DCO, in port order."""

FIELDS = [("coarse", 6), ("fine_bin", 6), ("fine_therm", 15), ("frac", 15), ("prop", 96)]
PROP_CENTRE = 48


def nets(prefix=""):
    """Every code net, each bus from its high bit down, as the DCO's ports list them."""
    return [f"{prefix}{name}{bit}" for name, width in FIELDS for bit in range(width - 1, -1, -1)]


def levels(coarse, fine, frac, prop):
    """Logic level of every code net for one setting, keyed by net name."""
    if not 0 <= coarse < 64 or not 0 <= fine < 1024 or not 0 <= frac <= 15 or not 0 <= prop <= 96:
        raise ValueError(f"code out of range: coarse {coarse}, fine {fine}, frac {frac}, prop {prop}")
    value = {}
    for bit in range(6):
        value[f"coarse{bit}"] = (coarse >> bit) & 1
        value[f"fine_bin{bit}"] = (fine >> bit) & 1
    for segment in range(15):
        value[f"fine_therm{segment}"] = int((fine >> 6) > segment)
        value[f"frac{segment}"] = int(frac > segment)
    for unit in range(96):
        value[f"prop{unit}"] = int(prop > unit)
    return value
