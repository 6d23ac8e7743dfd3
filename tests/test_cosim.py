import re
from pathlib import Path

import pytest

from tobalo import cosim

ROOT = Path(__file__).resolve().parent.parent

CONFIG = dict(kp_wide=5, kp_narrow=12, ki_wide=5120, ki_narrow=1536, wide_cycles=40, shift_cycles=25, shift_steps=3,
              coarse_start=37, integ_start=cosim.integ_word(511, 0.875), narrow_start=1)


def instance_pins(lines):
    text = "\n".join(lines).replace("\n+ ", " ")
    match = re.search(r"^actrl \[([^\]]*)\] \[([^\]]*)\] ctrl_logic$", text, re.M)
    assert match, "no d_cosim instance in the lines"
    return match.group(1).split(), match.group(2).split()


def constant_levels(lines):
    levels = {}
    for line in lines:
        match = re.match(r"^actrl_\S+ (ctrl_d_\S+) ctrl_(one|zero)$", line)
        if match:
            levels[match.group(1)] = 1 if match.group(2) == "one" else 0
    return levels


def tiles(fields, width):
    spans = sorted(fields.values())
    position = 0
    for lsb, size in spans:
        assert size > 0
        assert lsb == position, f"gap or overlap at bit {position}"
        position += size
    assert position <= width
    return position


def test_vectors_have_no_gap_or_overlap():
    assert tiles(cosim.INPUTS, cosim.INPUT_WIDTH) == 110
    assert tiles(cosim.OUTPUTS, cosim.OUTPUT_WIDTH) == 139
    assert cosim.INPUT_WIDTH % 32 == 0 and cosim.OUTPUT_WIDTH % 32 == 0


def test_layout_matches_wrapper():
    source = (ROOT / "rtl" / "pll_ctrl_cosim.sv").read_text()
    found = {}
    for port, vector, high, low in re.findall(r"\.(\w+)\s*\((inputs|running)\[(\d+)(?::(\d+))?\]\)", source):
        vector = "outputs" if vector == "running" else vector
        low = int(low) if low else int(high)
        found[port] = (vector, low, int(high) - low + 1)
    expected = {field: ("inputs", *span) for field, span in cosim.INPUTS.items()}
    expected.update({field: ("outputs", *span) for field, span in cosim.OUTPUTS.items()})
    assert found == expected


def test_instance_names_every_bit_in_order():
    lines = cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_")
    inputs, outputs = instance_pins(lines)
    assert len(inputs) == cosim.INPUT_WIDTH and len(outputs) == cosim.OUTPUT_WIDTH
    assert len(set(inputs)) == len(inputs) and len(set(outputs)) == len(outputs)

    for field, (lsb, width) in cosim.INPUTS.items():
        for bit in range(width):
            assert inputs[cosim.INPUT_WIDTH - 1 - lsb - bit] == f"ctrl_d_{cosim.bit_name(field, bit)}"

    bridges = {}
    for line in lines:
        match = re.match(r"^actrl_\S+ \[(ctrl_d_\S+)\] \[(\S+)\] ctrl_out$", line)
        if match:
            bridges[match.group(1)] = match.group(2)
    for field, (lsb, width) in cosim.OUTPUTS.items():
        for bit in range(width):
            node = cosim.bit_name(field, bit)
            assert outputs[cosim.OUTPUT_WIDTH - 1 - lsb - bit] == f"ctrl_d_{node}"
            assert bridges[f"ctrl_d_{node}"] == f"drv_{node}"
    assert len(bridges) == 139
    assert bridges["ctrl_d_prop17"] == "drv_prop17" and bridges["ctrl_d_narrow"] == "drv_narrow"

    for node in ("clk_b", "rst_b", "early_b"):
        assert sum(line.startswith("actrl_") and f"[{node}]" in line for line in lines) == 1


def test_constant_sources_carry_the_config():
    config = dict(CONFIG, kp_wide=1, kp_narrow=32, coarse_start=62)
    lines = cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", config, "drv_")
    levels = constant_levels(lines)
    assert len(levels) == 107 + 18
    for field in cosim.CONFIG_FIELDS:
        width = cosim.INPUTS[field][1]
        value = sum(levels[f"ctrl_d_{cosim.bit_name(field, bit)}"] << bit for bit in range(width))
        assert value == config[field], field
    assert levels["ctrl_d_spare_in110"] == 0 and levels["ctrl_d_spare_in127"] == 0


def test_delays_are_set():
    lines = cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_")
    text = "\n".join(lines)
    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert "t_rise=3e-11 t_fall=3e-11" in text
    assert 'simulation="lib.so" delay=2e-10' in text


def test_integ_word():
    assert cosim.integ_word(511, 0.875) == 511 * 16384 + 14336
    assert cosim.integ_word(1023, 0.5) == (1 << 24) - 8192
    with pytest.raises(ValueError):
        cosim.integ_word(1024)
    with pytest.raises(ValueError):
        cosim.integ_word(3, 1.0)


@pytest.mark.parametrize("change", [
    dict(kp_narrow=49), dict(kp_wide=128), dict(shift_steps=8), dict(shift_cycles=1 << 12), dict(ki_wide=1 << 16), dict(ki_narrow=-1),
    dict(wide_cycles=1 << 16), dict(coarse_start=64), dict(integ_start=1 << 24),
    dict(narrow_start=2), dict(ki_wide=5120.0), dict(narrow_start=True), dict(gain=3),
])
def test_bad_config_raises(change):
    with pytest.raises((ValueError, TypeError)):
        cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", dict(CONFIG, **change), "drv_")


def test_missing_field_raises():
    config = dict(CONFIG)
    del config["wide_cycles"]
    with pytest.raises(ValueError):
        cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", config, "drv_")


@pytest.mark.parametrize("arguments", [
    ('lib "x".so', "clk_b", "rst_b", "early_b"),
    ("", "clk_b", "rst_b", "early_b"),
    ("lib.so", "clk b", "rst_b", "early_b"),
    ("lib.so", "clk_b", "", "early_b"),
    ("lib.so", "clk_b", "rst_b", None),
])
def test_bad_nodes_raise(arguments):
    with pytest.raises(ValueError):
        cosim.instance_lines(*arguments, CONFIG, "drv_")


def test_bad_delay_raises():
    with pytest.raises(ValueError):
        cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_", output_delay=0)


def test_filter_tb_uses_the_generated_lines():
    deck = (ROOT / "benches" / "filter_tb.sp").read_text()
    params = dict(re.findall(r"\b(\w+)=(\d+)\b", " ".join(re.findall(r"^\.param (.*)$", deck, re.M))))
    config = {field: int(params[field]) for field in cosim.CONFIG_FIELDS}
    lines = cosim.instance_lines("$ROOT/build/cosim/pll_ctrl_cosim.so", "clk_b", "rst_b", "early_b",
                                 config, "drv_")
    assert "\n".join(lines) in deck
    for field, (lsb, width) in cosim.OUTPUTS.items():
        for bit in range(width):
            node = cosim.bit_name(field, bit)
            assert re.search(rf"^x\w+ {node} drv_{node} vdd 0 sg13g2_buf_1$", deck, re.M), node


def test_wake_and_analog_fields():
    lines = cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_",
                                 wake_node="wake_b", analog_fields=("integ_start",))
    inputs, _ = instance_pins(lines)
    assert inputs[cosim.INPUT_WIDTH - 1 - cosim.WAKE_BIT] == "ctrl_d_wake"
    assert "actrl_wake [wake_b] [ctrl_d_wake] ctrl_in" in lines
    levels = constant_levels(lines)
    for bit in range(24):
        node = f"ctrl_d_integ_start{bit}"
        assert node not in levels
        assert f"actrl_integ_start{bit} [{cosim.config_node('integ_start', bit)}] [{node}] ctrl_in" in lines
    assert levels["ctrl_d_kp_wide0"] == CONFIG["kp_wide"] & 1
    assert cosim.WAKE_BIT >= sum(width for _, width in cosim.INPUTS.values())


def test_unknown_analog_field_raises():
    with pytest.raises(ValueError):
        cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_", analog_fields=("early",))
    with pytest.raises(ValueError):
        cosim.instance_lines("lib.so", "clk_b", "rst_b", "early_b", CONFIG, "drv_", wake_node="wake b")
