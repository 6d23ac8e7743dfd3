"""SPICE lines for pll_ctrl under d_cosim (library built by `make cosim`)."""

import re

# (lsb, width) of each field in the flat vectors of rtl/pll_ctrl_cosim.sv.
# d_cosim pin j carries bit (width - 1 - j), so the instance lists bits from the top.
INPUT_WIDTH = 128
OUTPUT_WIDTH = 160

INPUTS = {
    "clk": (0, 1),
    "rst_n": (1, 1),
    "early": (2, 1),
    "narrow_start": (3, 1),
    "kp_wide": (4, 7),
    "kp_narrow": (11, 6),
    "coarse_start": (17, 6),
    "ki_wide": (23, 16),
    "ki_narrow": (39, 16),
    "wide_cycles": (55, 16),
    "integ_start": (71, 24),
    "shift_cycles": (95, 12),
    "shift_steps": (107, 3),
}

OUTPUTS = {
    "coarse": (0, 6),
    "fine_bin": (6, 6),
    "fine_therm": (12, 15),
    "frac": (27, 15),
    "prop": (42, 96),
    "narrow": (138, 1),
}

ANALOG_INPUTS = ("clk", "rst_n", "early")
CONFIG_FIELDS = tuple(field for field in INPUTS if field not in ANALOG_INPUTS)

# a spare input bit that the wrapper ignores; an edge on it makes d_cosim evaluate the model
WAKE_BIT = 110

# kp_narrow beyond half the prop bank would run the count past 0 or 96 units
CONFIG_MAX = {field: (1 << INPUTS[field][1]) - 1 for field in CONFIG_FIELDS}
CONFIG_MAX["kp_narrow"] = 48

FRACTION_BITS = 14

# clock-to-q of sg13g2_dfrbp_1 at light load in the typical Liberty
OUTPUT_DELAY = 200e-12
OUTPUT_EDGE = 30e-12
INPUT_DELAY = 1e-12

_NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def integ_word(fine, fraction=0.0):
    """Integrator word for a fine code plus a fraction of one fine LSB."""
    if isinstance(fine, bool) or not isinstance(fine, int) or not 0 <= fine <= 1023:
        raise ValueError(f"fine code {fine!r} is outside 0 to 1023")
    if not 0.0 <= fraction < 1.0:
        raise ValueError(f"fraction {fraction!r} is outside [0, 1)")
    return (fine << FRACTION_BITS) + int(fraction * (1 << FRACTION_BITS))


def _check_node(label, node):
    if not isinstance(node, str) or not _NODE.match(node):
        raise ValueError(f"{label} {node!r} is not a usable node name")


def _check_config(config):
    if not isinstance(config, dict):
        raise TypeError("config must be a dict of register fields")
    missing = [field for field in CONFIG_FIELDS if field not in config]
    unknown = [field for field in config if field not in CONFIG_FIELDS]
    if missing or unknown:
        raise ValueError(f"config fields missing {missing}, unknown {unknown}")
    for field in CONFIG_FIELDS:
        value = config[field]
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"{field} must be an int, not {value!r}")
        if not 0 <= value <= CONFIG_MAX[field]:
            raise ValueError(f"{field} = {value} is outside 0 to {CONFIG_MAX[field]}")


def bit_name(field, bit):
    """Node suffix of one bit: the field alone when it is a single bit."""
    width = {**INPUTS, **OUTPUTS}[field][1]
    return field if width == 1 else f"{field}{bit}"


def _pins(width, names, per_line=8):
    order = [names[bit] for bit in range(width - 1, -1, -1)]
    rows = [" ".join(order[start:start + per_line]) for start in range(0, width, per_line)]
    return "\n+ ".join(rows)


def config_node(field, bit, name="ctrl"):
    """Analog node that carries one bit of a register field given in analog_fields."""
    return f"{name}_cfg_{bit_name(field, bit)}"


def instance_lines(library_path, clock_node, reset_node, early_node, config, out_prefix,
                   name="ctrl", output_delay=OUTPUT_DELAY, output_edge=OUTPUT_EDGE,
                   wake_node=None, analog_fields=(), held_levels=None, hold_s=None):
    """Lines of one d_cosim instance of pll_ctrl with its bridges and register fields.

    Output bit k of field f drives the analog node {out_prefix}{f}{k}, or
    {out_prefix}narrow for the gear flag. The deck defines the parameter vdd and
    places a kit buffer on every output node.

    A field named in analog_fields is read through input bridges from the nodes
    config_node(field, bit), which the deck drives, so that a control section can
    alter it while reset is held. A wake node, when given, reaches a spare input
    bit, so that an edge on it makes d_cosim present the reset state before the
    first clock edge.

    d_cosim drives every output at 0 at the operating point. With held_levels (0 or
    1 for output nodes named as above, without the prefix) each of those outputs
    is held at its level until hold_s, by which time the woken model drives the
    same reset state, so the operating point already sees the codes that reset
    loads.
    """
    if not isinstance(library_path, str) or not library_path or re.search(r'[\s"]', library_path):
        raise ValueError(f"library path {library_path!r} is not usable in a .model line")
    for label, node in (("clock node", clock_node), ("reset node", reset_node),
                        ("early node", early_node), ("instance name", name)):
        _check_node(label, node)
    _check_node("output prefix", out_prefix)
    if wake_node is not None:
        _check_node("wake node", wake_node)
    unknown = [field for field in analog_fields if field not in CONFIG_FIELDS]
    if unknown:
        raise ValueError(f"analog fields {unknown} are not register fields")
    held_levels = held_levels or {}
    if held_levels:
        if wake_node is None or isinstance(hold_s, bool) or not isinstance(hold_s, (int, float)) \
                or not output_delay < hold_s <= 1e-8:
            raise ValueError("held outputs need a wake node and a hold time after the output delay, up to 10 ns")
        names = {bit_name(field, bit) for field, (_, width) in OUTPUTS.items() for bit in range(width)}
        strange = [node for node, level in held_levels.items() if node not in names or level not in (0, 1)]
        if strange:
            raise ValueError(f"held levels {strange[:4]} are not output nodes at 0 or 1")
    for label, value in (("output delay", output_delay), ("output edge", output_edge)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1e-12 <= value <= 1e-9:
            raise ValueError(f"{label} {value!r} is outside 1 ps to 1 ns")
    _check_config(config)

    lines = [
        f".model {name}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g}",
        f".model {name}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={output_edge:g} t_fall={output_edge:g}",
        f".model {name}_one d_pullup",
        f".model {name}_zero d_pulldown",
        f'.model {name}_logic d_cosim simulation="{library_path}" delay={output_delay:g}',
    ]

    inputs = {}
    for field, node in zip(ANALOG_INPUTS, (clock_node, reset_node, early_node)):
        digital = f"{name}_d_{field}"
        inputs[INPUTS[field][0]] = digital
        lines.append(f"a{name}_{field} [{node}] [{digital}] {name}_in")

    for field in CONFIG_FIELDS:
        lsb, width = INPUTS[field]
        for bit in range(width):
            digital = f"{name}_d_{bit_name(field, bit)}"
            inputs[lsb + bit] = digital
            if field in analog_fields:
                lines.append(f"a{name}_{bit_name(field, bit)} [{config_node(field, bit, name)}] [{digital}] {name}_in")
                continue
            level = "one" if (config[field] >> bit) & 1 else "zero"
            lines.append(f"a{name}_{bit_name(field, bit)} {digital} {name}_{level}")

    if wake_node is not None:
        inputs[WAKE_BIT] = f"{name}_d_wake"
        lines.append(f"a{name}_wake [{wake_node}] [{name}_d_wake] {name}_in")

    for bit in range(INPUT_WIDTH):
        if bit not in inputs:
            inputs[bit] = f"{name}_d_spare_in{bit}"
            lines.append(f"a{name}_spare_in{bit} {inputs[bit]} {name}_zero")

    outputs = {}
    bridges = []
    for field, (lsb, width) in OUTPUTS.items():
        for bit in range(width):
            node = bit_name(field, bit)
            outputs[lsb + bit] = f"{name}_d_{node}"
            if node in held_levels:
                bridges.append(f"a{name}_{node} [{name}_d_{node}] [{name}_free_{node}] {name}_out")
                level = "{vdd}" if held_levels[node] else "0"
                bridges.append(f"b{name}_hold_{node} {out_prefix}{node} 0 v = time < {hold_s:g} ? "
                               f"{level} : v({name}_free_{node})")
                continue
            bridges.append(f"a{name}_{node} [{name}_d_{node}] [{out_prefix}{node}] {name}_out")
    for bit in range(OUTPUT_WIDTH):
        outputs.setdefault(bit, f"{name}_d_spare_out{bit}")

    instance = f"a{name} [{_pins(INPUT_WIDTH, inputs)}]\n+ [{_pins(OUTPUT_WIDTH, outputs)}] {name}_logic"
    return lines + instance.split("\n") + bridges
