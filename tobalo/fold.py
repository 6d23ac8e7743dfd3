"""Folded views of the DCO banks for decks that hold their codes still."""

import os
import re
import tomllib
from pathlib import Path

from tobalo import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tobalo.toml"

# units that fold, by cell: kind of unit, the code bus that switches it, and how many there are
BANKS = {
    "dco_small_bank": {"frac": ("frac", 15), "prop": ("prop", 96)},
    "dco_fine_bank": {"therm": ("fine_therm", 15)},
}
CELL = "dco_small_bank"
PARENT = "dco"
STATES = {1: "on", 0: "off"}
# keys of a cell in the sign-off configuration that replace its schematic by a drawn or given view
DRAWN_KEYS = ("layout", "parasitics", "extracted", "netlist")
MISMATCH_LIB = re.compile(r"^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", re.I | re.M)


def folded_name(cell):
    return f"{cell}_folded"


FOLDED_CELL = folded_name(CELL)
FOLDED_PARENT = folded_name(PARENT)


class FoldError(RuntimeError):
    pass


def cell_lines(text, name):
    """Ports and device lines of one subcircuit, with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise FoldError(f"a continuation line opens the text: {stripped}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    starts = [index for index, line in enumerate(joined)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise FoldError(f"the text defines {name} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(joined)) if joined[index].lower().split()[0] == ".ends"]
    if not ends:
        raise FoldError(f"{name} has no .ends")
    ports = joined[start].split()[2:]
    if len(set(ports)) != len(ports):
        raise FoldError(f"{name} lists a port twice")
    return ports, joined[start + 1:ends[0]]


def split_device(line):
    """Name, nodes, master and parameters of one subcircuit call of a kit device."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise FoldError(f"not a subcircuit call: {line}")
    keyed = [index for index, word in enumerate(words) if "=" in word]
    first = keyed[0] if keyed else len(words)
    if any("=" not in word for word in words[first:]):
        raise FoldError(f"a bare word follows the parameters: {line}")
    if first < 3:
        raise FoldError(f"no nodes and master in: {line}")
    parameters = words[first:]
    if any(word.split("=", 1)[0].lower() == "m" for word in parameters):
        raise FoldError(f"a device already carries m=: {line}")
    return words[0], words[1:first - 1], words[first - 1], parameters


def unit_tag(name):
    """The unit that a device name ends in (xc1p_frac3 gives frac3), or None."""
    match = re.fullmatch(r"x\w+?_([a-z]+\d+)", name, re.I)
    return match.group(1) if match else None


def template(device, tag, net, fixed):
    """A device with its unit's own names replaced by {unit} and its code net by {net}."""
    name, nodes, master, parameters = device
    suffix = "_" + tag
    shaped = []
    for node in nodes:
        if node == net:
            shaped.append("{net}")
        elif node.endswith(suffix):
            shaped.append(node[:-len(suffix)] + "_{unit}")
        elif node in fixed:
            shaped.append(node)
        else:
            raise FoldError(f"{name} reaches node {node}, which belongs to no unit of its own")
    return (name[:-len(suffix)] + "_{unit}", tuple(shaped), master, tuple(parameters))


def bank_units(text, cell=CELL):
    """Ports, one device template for each kind of unit, and the lines of no foldable unit, after
    checking that every unit of a kind matches its template."""
    kinds = BANKS[cell]
    ports, body = cell_lines(text, cell)
    devices = [split_device(line) for line in body]
    code_ports = [f"{bus}{bit}" for bus, width in kinds.values() for bit in range(width)]
    missing = [net for net in code_ports if net not in ports]
    if missing:
        raise FoldError(f"{cell} has no port {missing[0]}")
    fixed = [port for port in ports if port not in code_ports]
    inner = re.compile(rf"\w+_({'|'.join(kinds)})\d+")
    units, others = {}, []
    for line, device in zip(body, devices):
        tag = unit_tag(device[0])
        kind = re.sub(r"\d+$", "", tag) if tag else None
        if kind not in kinds:
            if any(node in code_ports or inner.fullmatch(node) for node in device[1]):
                raise FoldError(f"{device[0]} reaches a net of a foldable unit but is no such unit")
            others.append(line)
            continue
        bus, width = kinds[kind]
        bit = int(tag[len(kind):])
        if bit >= width:
            raise FoldError(f"device {device[0]} names no code port of {cell}")
        units.setdefault(tag, []).append(template(device, tag, f"{bus}{bit}", fixed))
    if cell == CELL and others:
        raise FoldError(f"{cell} holds a device of no known unit: {others[0].split()[0]}")
    templates = {}
    for kind, (bus, width) in kinds.items():
        tags = [tag for tag in units if re.fullmatch(rf"{kind}\d+", tag)]
        if len(tags) != width:
            raise FoldError(f"{cell} holds {len(tags)} {kind} units, not {width}")
        first = sorted(units[f"{kind}0"])
        for tag in tags:
            if sorted(units[tag]) != first:
                raise FoldError(f"unit {tag} differs from {kind}0, so the {kind} units cannot fold")
        if not any("{net}" in device[1] for device in first):
            raise FoldError(f"no device of the {kind} units reaches its code net")
        templates[kind] = units[f"{kind}0"]
    return ports, templates, others


def small_bank_units(text):
    ports, templates, _ = bank_units(text, CELL)
    return ports, templates


def groups(level, cell=CELL):
    """Units of each kind at each control level, as (kind, state, nets) with the nets in bit order."""
    found = []
    for kind, (bus, width) in BANKS[cell].items():
        for value, state in STATES.items():
            nets = [f"{bus}{bit}" for bit in range(width) if level[f"{bus}{bit}"] == value]
            if nets:
                found.append((kind, state, nets))
    return found


def ties(level, cells=(CELL,)):
    """Multiplier of the tie on each code net that carries a folded unit: the size of its group.
    Every other net of the group is left with its own tie and nothing on it."""
    return {nets[0]: len(nets) for cell in cells for _, _, nets in groups(level, cell)}


def folded_cell(text, level, cell=CELL):
    """Subcircuit text of a bank with each group of equal units folded into one unit with m=."""
    ports, templates, others = bank_units(text, cell)
    name = folded_name(cell)
    lines = [f"* generated by tobalo.fold from {cell}, one unit a group with m= the group's size"]
    lines += spice.wrap(ports, f".subckt {name}").rstrip("\n").split("\n")
    lines += others
    # m= goes on each kit device and never on a unit subcircuit, since ngspice can drop m= on a
    # subcircuit of the project's own without a word
    for kind, state, nets in groups(level, cell):
        unit = f"{kind}_{state}"
        for device, nodes, master, parameters in templates[kind]:
            words = [device.replace("{unit}", unit)]
            words += [node.replace("{net}", nets[0]).replace("{unit}", unit) for node in nodes]
            words += [master, *parameters, f"m={len(nets)}"]
            lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return lines


def whole_cell(text, cell, reason):
    """Subcircuit text of a bank left whole, under the name of its folded view."""
    ports, body = cell_lines(text, cell)
    name = folded_name(cell)
    lines = [f"* generated by tobalo.fold from {cell}, left whole since {reason}"]
    lines += spice.wrap(ports, f".subckt {name}").rstrip("\n").split("\n")
    lines += body
    lines.append(f".ends {name}")
    return lines


def folded_parent(text, cells=(CELL,), whole=()):
    """The dco parent with the given banks swapped for their folded views, or for their whole
    copies where listed in whole."""
    ports, body = cell_lines(text, PARENT)
    for cell in cells:
        calls = [line for line in body if line.split()[-1] == cell]
        if len(calls) != 1:
            raise FoldError(f"{PARENT} places {cell} {len(calls)} times, not once")
    folded = [cell for cell in cells if cell not in whole]
    kept = [cell for cell in cells if cell in whole]
    states = [f"{' and '.join(folded)} folded"] if folded else []
    states += [f"{' and '.join(kept)} whole"] if kept else []
    lines = [f"* generated by tobalo.fold from {PARENT}, with {' and '.join(states)}"]
    lines += spice.wrap(ports, f".subckt {FOLDED_PARENT}").rstrip("\n").split("\n")
    for line in body:
        words = line.split()
        if words[-1] in cells:
            words[-1] = folded_name(words[-1])
        lines += spice.wrap(words[1:], words[0]).rstrip("\n").split("\n")
    lines.append(f".ends {FOLDED_PARENT}")
    return lines


def cell_text(name):
    return (ROOT / "circuits" / f"{name}.spice").read_text()


def netlist_text(cell):
    """Text that defines the cell as the decks simulate it: the netlist that sign-off gives under a
    sign-off run, else the hand-written cell that the decks include."""
    if not spice.under_signoff():
        return cell_text(cell)
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise FoldError("SIGNOFF_NETLIST is not set under a sign-off run")
    return Path(path).read_text()


def mismatch_corner():
    """True when the sign-off header loads a mismatch corner of any kit library."""
    if not spice.under_signoff():
        return False
    return bool(MISMATCH_LIB.search(Path(os.environ["SIGNOFF_HEADER"]).read_text()))


def configuration(path=CONFIG):
    """The sign-off configuration with its included files, as a list of tables."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise FoldError(f"{path} cannot be read: {error}") from error
    tables = [table]
    for name in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
        tables += configuration(ROOT / name)
    return tables


def drawn_view(cell, path=CONFIG):
    """The key and value that give the cell a drawn, extracted or given netlist, or None."""
    found = {}
    for table in configuration(path):
        library = table.get("library", {})
        if cell in library.get("cells", []):
            found.update({key: library[key] for key in DRAWN_KEYS if key in library})
        for entry in table.get("cell", []):
            if entry.get("name") == cell:
                found.update({key: entry[key] for key in DRAWN_KEYS if key in entry})
    for key, value in found.items():
        if value:
            return key, value
    return None


def whole_reasons(cells=(CELL,), path=CONFIG):
    """The banks that must stay whole, each with its reason. The others fold."""
    mismatch = mismatch_corner()
    reasons = {}
    for cell in cells:
        view = drawn_view(cell, path)
        if mismatch:
            reasons[cell] = "the corner draws mismatch, and a folded group would draw one sample for all its units"
        elif view:
            reasons[cell] = f"its sign-off netlist comes from its {view[0]} key ({view[1]}), not from equal units"
        else:
            text = netlist_text(cell)
            try:
                bank_units(text, cell)
            except FoldError as error:
                reasons[cell] = str(error)
    return reasons


def definitions(level, parent=True, cells=(CELL,), whole=None):
    """Folded banks for one setting, and the folded parent that places them, from the netlist that
    the decks simulate. Banks named in whole (by default those that whole_reasons lists) are placed
    whole under their folded names."""
    whole = whole_reasons(cells) if whole is None else whole
    lines = []
    for cell in cells:
        text = netlist_text(cell)
        lines += whole_cell(text, cell, whole[cell]) if cell in whole else folded_cell(text, level, cell)
    return lines + folded_parent(cell_text(PARENT), cells, whole) if parent else lines
