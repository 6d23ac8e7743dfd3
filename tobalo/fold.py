"""Folded views of the DCO banks for decks that hold their codes still."""

import re
from pathlib import Path

from tobalo import spice

ROOT = Path(__file__).resolve().parent.parent

# units that fold, by cell: kind of unit, the code bus that switches it, and how many there are
BANKS = {
    "dco_small_bank": {"frac": ("frac", 15), "prop": ("prop", 96)},
    "dco_fine_bank": {"therm": ("fine_therm", 15)},
}
CELL = "dco_small_bank"
PARENT = "dco"
STATES = {1: "on", 0: "off"}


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


def folded_parent(text, cells=(CELL,)):
    """The dco parent with the given banks swapped for their folded views."""
    ports, body = cell_lines(text, PARENT)
    for cell in cells:
        calls = [line for line in body if line.split()[-1] == cell]
        if len(calls) != 1:
            raise FoldError(f"{PARENT} places {cell} {len(calls)} times, not once")
    lines = [f"* generated by tobalo.fold from {PARENT}, with {' and '.join(cells)} folded"]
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


def definitions(level, parent=True, cells=(CELL,)):
    """Folded banks for one setting, and the folded parent that places them, from the hand-written cells."""
    lines = []
    for cell in cells:
        lines += folded_cell(cell_text(cell), level, cell)
    return lines + folded_parent(cell_text(PARENT), cells) if parent else lines
