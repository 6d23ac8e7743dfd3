"""Icarus reset test of the whole logic top."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "pll_ctrl"
SOURCES = ["pll_ctrl_pkg", "synchroniser", "reset_sync", "edge_counter", "count_window", "ref_monitor",
           "seq_divider", "adc_ratio", "lock_detect", "gain_trim", "pll_regs", "pll_sequencer",
           "loop_filter", "pll_ctrl"]
RUN_DIR = ROOT / "build" / "logic"
CLOCKS = {"ref_clk": 5.0, "fb_clk": 5.2, "adc_clk": 1.25}
RESET_CYCLES = 8
AFTER_CYCLES = 32
SIMULATION_SECONDS = 300

_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")
_SAMPLE = re.compile(r"^sample (during|after) (\w+) ([01xzXZ]+)$")


class LogicError(Exception):
    pass


def ports(source):
    """(direction, name, width) of every port of the top, in order; an unread line fails."""
    match = re.search(rf"^module {TOP}\b.*?\(\n(.*?)^\);", source, re.S | re.M)
    if not match:
        raise LogicError(f"no port list of module {TOP}")
    found = []
    for line in match.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        port = _PORT.match(line)
        if not port:
            raise LogicError(f"unparsed port line: {line.strip()}")
        direction, high, low, name = port.groups()
        width = int(high) - int(low) + 1 if high else 1
        found.append((direction, name, width))
    return found


def bench(port_list):
    """Testbench that drives every input, holds reset, releases it and prints every output."""
    lines = ["`timescale 1ns / 1ps", "module reset_tb;"]
    for direction, name, width in port_list:
        lines.append(f"    logic [{width - 1}:0] {name};")
    connections = ", ".join(f".{name}({name})" for _, name, _ in port_list)
    lines.append(f"    {TOP} dut ({connections});")
    inputs = [name for direction, name, _ in port_list if direction == "input"]
    outputs = [(name, width) for direction, name, width in port_list if direction == "output"]
    unknown_clocks = [name for name in CLOCKS if name not in inputs]
    if unknown_clocks:
        raise LogicError(f"clock inputs {unknown_clocks} are not ports of {TOP}")
    for name, half in CLOCKS.items():
        lines.append(f"    always #{half} {name} = !{name};")
    lines.append("    task automatic show(input string label);")
    for name, _ in outputs:
        lines.append(f'        $display("sample %s {name} %b", label, {name});')
    lines.append("    endtask")
    lines.append("    initial begin")
    for name in inputs:
        lines.append(f"        {name} = '0;")
    lines.append(f"        repeat ({RESET_CYCLES}) @(posedge ref_clk);")
    lines.append('        #1 show("during");')
    lines.append("        rst_n = 1'b1;")
    lines.append(f"        repeat ({AFTER_CYCLES}) @(posedge ref_clk);")
    lines.append('        #1 show("after");')
    lines.append('        $display("end");')
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse(log, port_list):
    """Output bits that are x or z during or after reset; a log that is not whole fails."""
    outputs = {name: width for direction, name, width in port_list if direction == "output"}
    seen = {"during": {}, "after": {}}
    ended = False
    for line in log.splitlines():
        if not line.strip() or line.startswith(("VCD", "WARNING")) or "$finish called" in line:
            continue
        if line.strip() == "end":
            ended = True
            continue
        sample = _SAMPLE.match(line.strip())
        if not sample or ended:
            raise LogicError(f"unparsed log line: {line.strip()}")
        label, name, bits = sample.groups()
        if name not in outputs or len(bits) != outputs[name] or name in seen[label]:
            raise LogicError(f"bad sample line: {line.strip()}")
        seen[label][name] = bits.lower()
    if not ended:
        raise LogicError("the log has no end line")
    for label, values in seen.items():
        missing = sorted(set(outputs) - set(values))
        if missing:
            raise LogicError(f"no {label}-reset sample of {missing}")
    unknown = []
    for name, width in outputs.items():
        for bit in range(width):
            if any(values[name][width - 1 - bit] in "xz" for values in seen.values()):
                unknown.append(name if width == 1 else f"{name}[{bit}]")
    return unknown


def run(work=RUN_DIR):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    port_list = ports((ROOT / "rtl" / f"{TOP}.sv").read_text())
    (work / "reset_tb.sv").write_text(bench(port_list))
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(work / "reset_tb.vvp"),
                                  *map(str, sources), str(work / "reset_tb.sv")],
                                 capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(work / "reset_tb.vvp")],
                                capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    (work / "reset_tb.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"vvp failed:\n{simulation.stderr}")
    return parse(simulation.stdout, port_list)


def main():
    try:
        unknown = run()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: reset test: {error}", file=sys.stderr)
        return 1
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"reset_unknowns = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
