"""Static output swing of the drawn cml_cell23 against its schematic, load by load."""

import argparse
import os
import re
import sys
from pathlib import Path

from tobalo import spice

ROOT = spice.ROOT
SCHEMATIC = ROOT / "circuits" / "cml_cell23.spice"
EXTRACTED = ROOT / "build" / "signoff" / "cml_cell23" / "netlists" / "cml_cell23.spice"
PORTS = "clk_p clk_n mod_in p out_p out_n mod_out ibias vdd vss"

# load resistor, the net it pulls up, its partner and the clock phase in which its latch holds
LOADS = [
    ("rload_out_n", "out_n", "out_p", "clk_n"),
    ("rload_out_p", "out_p", "out_n", "clk_n"),
    ("rload_slave_p", "slave_p", "slave_n", "clk_p"),
    ("rload_slave_n", "slave_n", "slave_p", "clk_p"),
    ("rload_dm_p", "dm_p", "dm_n", "clk_n"),
    ("rload_dm_n", "dm_n", "dm_p", "clk_n"),
    ("rload_mod_out", "mod_out", "mod_out_n", "clk_p"),
    ("rload_mod_out_n", "mod_out_n", "mod_out", "clk_p"),
]
VIEWS = ("drawn", "schematic")
PHASES = ("clk_p", "clk_n")
STATES = (0, 1)

# bias and drive
IBIAS = 100e-6
CLOCK_SWING = 0.45
LOW_GUESS = 0.45
STEP = "10p"
SETTLE = "5n"


class SwingError(RuntimeError):
    pass


def instance(view, phase, state):
    return f"x{view}_{phase}_{state}"


def schematic_copy(text):
    """The schematic under another subcircuit name, so the sign-off leaves it in place."""
    renamed, count = re.subn(r"^\.subckt\s+cml_cell23\b", ".subckt cml_cell23_schematic", text,
                             flags=re.M | re.I)
    if count != 1:
        raise SwingError(f"{SCHEMATIC}: expected one .subckt cml_cell23, found {count}")
    return renamed


def subckt_body(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist, re.M | re.I | re.S)
    if not match:
        raise SwingError(f"no subcircuit {name} in the netlist under test")
    return match.group(0)


def check_drawn(netlist):
    """The cell under test must be an extraction: devices plus wiring capacitance."""
    body = subckt_body(netlist, "cml_cell23")
    capacitors = len(re.findall(r"^\s*c\S*\s", body, re.M | re.I))
    if capacitors == 0:
        raise SwingError("the cml_cell23 under test has no wiring capacitance, so it is not the "
                         "extracted layout; this bench compares the drawn cell with its schematic")
    return capacitors


def deck(prelude, vdd):
    lines = ["cml_cell23 static swing, drawn against schematic", prelude,
             ".include cml_cell23_schematic.spice",
             f"vsupply vdd 0 {vdd}",
             "vlow low 0 0",
             f"vclock_high clock_high 0 {vdd}",
             f"vclock_low clock_low 0 {vdd - CLOCK_SWING:.4f}"]
    nodesets = []
    for view in VIEWS:
        subckt = "cml_cell23" if view == "drawn" else "cml_cell23_schematic"
        for phase in PHASES:
            clk_p, clk_n = ("clock_high", "clock_low") if phase == "clk_p" else ("clock_low", "clock_high")
            for state in STATES:
                name = instance(view, phase, state)
                # own bias current for every copy, as from the bias block's mirror
                lines.append(f"i{name[1:]} vdd ibias_{name[1:]} {IBIAS}")
                lines.append(f"{name} {clk_p} {clk_n} low low out_p_{name[1:]} out_n_{name[1:]} "
                             f"mod_out_{name[1:]} ibias_{name[1:]} vdd 0 {subckt}")
                for _, net, partner, hold in LOADS:
                    if hold != phase or not net.endswith(("_p", "mod_out")):
                        continue
                    high, low = (net, partner) if state == 0 else (partner, net)
                    nodesets.append(f"v({node(name, high)})={vdd}")
                    nodesets.append(f"v({node(name, low)})={vdd - LOW_GUESS:.4f}")
    # the set state is held at the start and released, then the latches settle on their own
    lines.append(spice.wrap(nodesets, ".ic").rstrip())
    probes = sorted({node(instance(v, p, s), net) for v in VIEWS for p in PHASES for s in STATES
                     for _, net, _, _ in LOADS})
    lines += [".control", "set num_threads=1", f"tran {STEP} {SETTLE}"]
    for index, probe in enumerate(probes):
        lines.append(f"meas tran level{index} find v({probe}) at={SETTLE}")
        lines.append(f"echo \"node {probe} $&level{index}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node(name, net):
    """An inner net of an instance, or the bench net wired to a port."""
    if net in ("out_p", "out_n", "mod_out"):
        return f"{net}_{name[1:]}"
    return f"{name}.{net}"


def parse(log):
    values = {}
    for match in re.finditer(r"^node\s+(\S+)\s+([-+0-9.eE]+)\s*$", log, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def swings(values):
    """Swing of every load on each view: its net's level with the latch in one state less the other.

    Each latch must hold the state it was set to, or the figure would compare two
    undecided cells."""
    result = {}
    for resistor, net, partner, phase in LOADS:
        for view in VIEWS:
            levels = {}
            for state in STATES:
                name = instance(view, phase, state)
                try:
                    own, other = values[node(name, net).lower()], values[node(name, partner).lower()]
                except KeyError as error:
                    raise SwingError(f"no level for {error.args[0]} in the log") from error
                levels[state] = (own, other)
            high_state = 0 if net.endswith(("_p", "mod_out")) else 1
            high, high_partner = levels[high_state]
            low, low_partner = levels[1 - high_state]
            if high - high_partner < 0.1 or low_partner - low < 0.1:
                raise SwingError(f"{view} {resistor}: the latch did not hold its state "
                                 f"({high:.3f} against {high_partner:.3f} V, {low:.3f} against "
                                 f"{low_partner:.3f} V)")
            result.setdefault(resistor, {})[view] = high - low
    return result


def errors(result):
    """Per load, the drawn swing's distance from the schematic's in percent; and the worst load."""
    table = {}
    for resistor, views in result.items():
        drawn, schematic = views["drawn"], views["schematic"]
        if not schematic > 0:
            raise SwingError(f"{resistor}: schematic swing {schematic} is not positive")
        table[resistor] = 100.0 * abs(drawn - schematic) / schematic
    if not table:
        raise SwingError("no load was measured")
    worst = max(table, key=table.get)
    return table, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED,
                        help="extracted cml_cell23 for a hand run (a sign-off run gives its own)")
    args = parser.parse_args(argv)
    folder = spice.work_folder(ROOT / "build" / "cml_swing")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if spice.under_signoff():
            netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
            prelude = f".include {os.environ['SIGNOFF_HEADER']}\n.include {netlist_path}\n"
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            corner = args.corner or "typical"
            netlist_path = args.netlist
            if not netlist_path.is_file():
                raise SwingError(f"{netlist_path} is missing; run signoff extract first")
            prelude = spice.header(corner) + f".include {netlist_path}\n"
            vdd = spice.corner(corner)["vdd"]
        capacitors = check_drawn(netlist_path.read_text())
        (folder / "cml_cell23_schematic.spice").write_text(schematic_copy(SCHEMATIC.read_text()))
        log = spice.run(deck(prelude, vdd), folder, name="swing")
        result = swings(parse(log))
        table, worst = errors(result)
    except (SwingError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drawn cell: {netlist_path} ({capacitors} wiring capacitors)")
    for resistor, views in result.items():
        print(f"{resistor}: drawn {1000 * views['drawn']:.1f} mV, schematic "
              f"{1000 * views['schematic']:.1f} mV, apart {table[resistor]:.3f} %")
    print(f"worst load: {worst}")
    print(f"swing_error_pct = {table[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
