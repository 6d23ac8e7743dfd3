"""Draws the CML 2/3 cell (circuits/cml_cell23.spice) on the kit's PCells."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cml_cell23.gds"
PNG = ROOT / "doc" / "plots" / "layout_cml_cell23.png"
CELL = "cml_cell23"
PORTS = ["clk_p", "clk_n", "mod_in", "p", "out_p", "out_n", "mod_out", "ibias", "vdd", "vss"]

# transistors: drain, gate, source, w, l, fingers
TRANSISTORS = {
    "mdiode": ("ibias", "ibias", "vss", 4.0, 0.26, 1),
    "mtail_a": ("tail_a", "ibias", "vss", 40.0, 0.26, 10),
    "mtail_b": ("tail_b", "ibias", "vss", 40.0, 0.26, 10),
    "mtail_c": ("tail_c", "ibias", "vss", 40.0, 0.26, 10),
    "mtail_d": ("tail_d", "ibias", "vss", 40.0, 0.26, 10),
    "mtrack_a": ("track_a", "clk_p", "tail_a", 30.0, 0.13, 8),
    "mhold_a": ("hold_a", "clk_n", "tail_a", 30.0, 0.13, 8),
    "mtrack_b": ("track_b", "clk_n", "tail_b", 30.0, 0.13, 8),
    "mhold_b": ("hold_b", "clk_p", "tail_b", 30.0, 0.13, 8),
    "mtrack_c": ("track_c", "clk_p", "tail_c", 30.0, 0.13, 8),
    "mhold_c": ("hold_c", "clk_n", "tail_c", 30.0, 0.13, 8),
    "mtrack_d": ("track_d", "clk_n", "tail_d", 30.0, 0.13, 8),
    "mhold_d": ("hold_d", "clk_p", "tail_d", 30.0, 0.13, 8),
    "min_a_toggle": ("out_p", "slave_p", "track_a", 20.0, 0.13, 5),
    "min_a_reference": ("out_n", "reference", "track_a", 20.0, 0.13, 5),
    "mkeep_a_n": ("out_p", "out_n", "hold_a", 20.0, 0.13, 5),
    "mkeep_a_p": ("out_n", "out_p", "hold_a", 20.0, 0.13, 5),
    "mtail_m": ("tail_m", "ibias", "vss", 80.0, 0.26, 20),
    "mprogram_m": ("enabled_m", "p", "tail_m", 20.0, 0.13, 5),
    "mswitch_m": ("track_m", "mod_in", "enabled_m", 20.0, 0.13, 5),
    "min_m_true": ("out_p", "mod_out", "track_m", 40.0, 0.13, 10),
    "min_m_complement": ("vdd", "mod_out_n", "track_m", 40.0, 0.13, 10),
    "min_b_true": ("slave_n", "out_p", "track_b", 20.0, 0.13, 5),
    "min_b_complement": ("slave_p", "out_n", "track_b", 20.0, 0.13, 5),
    "mkeep_b_n": ("slave_n", "slave_p", "hold_b", 20.0, 0.13, 5),
    "mkeep_b_p": ("slave_p", "slave_n", "hold_b", 20.0, 0.13, 5),
    "min_c_toggle": ("dm_n", "slave_p", "track_c", 20.0, 0.13, 5),
    "min_c_complement": ("dm_p", "slave_n", "track_c", 20.0, 0.13, 5),
    "mkeep_c_n": ("dm_n", "dm_p", "hold_c", 20.0, 0.13, 5),
    "mkeep_c_p": ("dm_p", "dm_n", "hold_c", 20.0, 0.13, 5),
    "min_d_true": ("mod_out_n", "dm_p", "track_d", 20.0, 0.13, 5),
    "min_d_complement": ("mod_out", "dm_n", "track_d", 20.0, 0.13, 5),
    "mkeep_d_n": ("mod_out_n", "mod_out", "hold_d", 20.0, 0.13, 5),
    "mkeep_d_p": ("mod_out", "mod_out_n", "hold_d", 20.0, 0.13, 5),
}

# resistors: kind, top end, bottom end, w, l
RESISTORS = {
    "rmean_p": ("rhigh", "reference", "slave_p", 0.5, 10.0),
    "rmean_n": ("rhigh", "reference", "slave_n", 0.5, 10.0),
    "rload_out_n": ("rppd", "vdd", "out_n", 2.0, 2.8),
    "rload_out_p": ("rppd", "vdd", "out_p", 2.0, 2.8),
    "rload_slave_n": ("rppd", "vdd", "slave_n", 2.0, 2.8),
    "rload_slave_p": ("rppd", "vdd", "slave_p", 2.0, 2.8),
    "rload_dm_n": ("rppd", "vdd", "dm_n", 2.0, 2.8),
    "rload_dm_p": ("rppd", "vdd", "dm_p", 2.0, 2.8),
    "rload_mod_out_n": ("rppd", "vdd", "mod_out_n", 2.0, 2.8),
    "rload_mod_out": ("rppd", "vdd", "mod_out", 2.0, 2.8),
}

# top plate, bottom plate, w, l
CAPACITORS = {"creference": ("reference", "vss", 8.0, 8.0)}


def centroid_order(first, second, count):
    """ABBA order of two devices with count fingers each."""
    order = []
    while len(order) < 2 * count:
        order += [first, second, second, first]
    order = order[: 2 * count]
    if order.count(first) != count:
        order = ["" for _ in range(2 * count)]
        order[0::2] = [first] * count
        order[1::2] = [second] * count
    return order


def tail_order():
    """Common-centroid tails, mirrored about the diode, the swallow pair's double tail twice in each group."""
    half = ["mtail_a", "mtail_b", "mtail_m", "mtail_c", "mtail_d", "mtail_m"] * 5
    return half + ["mdiode"] + half[::-1]


def pair(first, second):
    """Interdigitated pair, the first device's gates below, the second's above."""
    count = TRANSISTORS[first][5]
    return [(name, "below" if name == first else "above")
            for name in centroid_order(first, second, count)]


def single(name, side="below"):
    return [(name, side)] * TRANSISTORS[name][5]


# the swallow pair with its tail switches, beside the toggle master
SWALLOW = pair("min_m_true", "min_m_complement") + single("mswitch_m") + single("mprogram_m", "above")


def rows():
    """Transistor rows from the bottom up, each a list of (device, gate side)."""
    return [
        [(name, "below") for name in tail_order()],
        pair("mtrack_a", "mhold_a") + [(n, "above" if s == "below" else "below")
                                       for n, s in pair("mhold_b", "mtrack_b")],
        pair("mtrack_c", "mhold_c") + [(n, "above" if s == "below" else "below")
                                       for n, s in pair("mhold_d", "mtrack_d")],
        pair("min_d_true", "min_d_complement") + pair("mkeep_d_n", "mkeep_d_p"),
        pair("min_a_toggle", "min_a_reference") + pair("mkeep_a_n", "mkeep_a_p") + SWALLOW,
        pair("min_b_true", "min_b_complement") + pair("mkeep_b_n", "mkeep_b_p")
        + pair("min_c_toggle", "min_c_complement") + pair("mkeep_c_n", "mkeep_c_p"),
    ]


def drawn_sizes(plan=None):
    """Total width and finger count of every transistor as the rows draw it."""
    sizes = {}
    for row in plan or rows():
        for name, _ in row:
            drain, gate, source, w, l, fingers = TRANSISTORS[name]
            total, count, length = sizes.get(name, (0.0, 0, l))
            sizes[name] = (round(total + w / fingers, 6), count + 1, length)
    return sizes


# pitches in um
TRACK = 0.48
LANE = 0.7
COLUMN = 0.8
WIRE = 0.26
PAD = 0.29

# layers the common module does not list
UPPER = {"Metal5": (67, 0), "TopMetal1": (126, 0)}


class Drawing:
    def __init__(self):
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        import gdstk
        import kit
        self.gdstk = gdstk
        self.kit = kit
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(CELL)
        self.points = {}

    def device(self, kind, **params):
        return self.kit.pcell(self.library, kind, **params)

    def place(self, cell, x, y):
        self.kit.place(self.top, cell, x, y)

    def box(self, layer, x0, y0, x1, y1):
        if layer in UPPER:
            number, datatype = UPPER[layer]
            self.top.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                              layer=number, datatype=datatype))
        else:
            self.kit.rect(self.top, layer, x0, y0, x1, y1)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        """Metal1 pad on a vertical strip, Metal2 pad on a horizontal wire."""
        self.box("Metal1", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)
        self.square("Via1", x, y, 0.19)
        self.box("Metal2", x - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)

    def via2(self, x, y):
        """Metal2 pad on a horizontal wire, Metal3 pad on a vertical column."""
        self.box("Metal2", x - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)
        self.square("Via2", x, y, 0.19)
        self.box("Metal3", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)

    def label(self, net, x, y):
        self.kit.label(self.top, "Metal3", net, x, y)

    def reach(self, net, y, x_start, x_end=None):
        """A horizontal Metal2 wire at y from x_start, on to the net's column if it has one."""
        self.points.setdefault(net, []).append((y, x_start, x_start if x_end is None else x_end))

    def tap(self, x0, y0, x1, y1):
        self.kit.tap(self.top, "ptap", x0, y0, x1, y1)


def finger_width(length):
    return 0.94 if length > 0.2 else 0.81


def draw_row(drawing, row, y0, x_via):
    """One row of single-finger transistors with Metal2 tracks over the channel."""
    nets = []
    for name, _ in row:
        drain, gate, source = TRANSISTORS[name][:3]
        for net in (source, drain):
            if net not in nets:
                nets.append(net)
    width = max(TRANSISTORS[name][3] / TRANSISTORS[name][5] for name, _ in row)
    if 0.3 + (len(nets) - 1) * TRACK + 0.2 > width:
        raise SystemExit(f"error: {len(nets)} tracks do not fit over {width} um fingers")
    track_y = {net: y0 + 0.3 + TRACK * i for i, net in enumerate(nets)}

    lanes = {"below": [], "above": []}
    for name, side in row:
        gate = TRANSISTORS[name][1]
        if gate not in lanes[side]:
            lanes[side].append(gate)

    def lane_y(side, gate, w):
        k = lanes[side].index(gate)
        return y0 - 0.75 - LANE * k if side == "below" else y0 + w + 0.75 + LANE * k

    x = 0.0
    spans = {}
    first_via = {}
    last_via = {}
    for name, side in row:
        drain, gate, source, w, l, fingers = TRANSISTORS[name]
        finger = w / fingers
        active = finger_width(l)
        drawing.place(drawing.device("nmos", w=round(finger, 2), l=l, ng=1), x, y0)
        for net, strip in ((source, x + 0.15), (drain, x + active - 0.15)):
            drawing.via1(strip, track_y[net])
            first_via.setdefault(net, strip)
            last_via[net] = strip

        # gate stub and contact
        centre = x + 0.34 + l / 2
        y_lane = lane_y(side, gate, width)
        if side == "below":
            drawing.box("GatPoly", centre - l / 2, y0 - 0.18, centre + l / 2, y_lane)
        else:
            drawing.box("GatPoly", centre - l / 2, y0 + finger + 0.18, centre + l / 2, y_lane)
        drawing.square("GatPoly", centre, y_lane, 0.30)
        drawing.square("Cont", centre, y_lane, 0.16)
        low, high = spans.get((side, gate), (centre, centre))
        spans[(side, gate)] = (min(low, centre), max(high, centre))
        x += active + 0.25

    for (side, gate), (low, high) in spans.items():
        y = lane_y(side, gate, width)
        drawing.box("Metal1", low - 0.15, y - WIRE / 2, x_via + 0.15, y + WIRE / 2)
        drawing.via1(x_via, y)
        drawing.reach(gate, y, x_via)
    for net, y in track_y.items():
        drawing.reach(net, y, first_via[net], last_via[net])

    bottom = y0 - 0.75 - LANE * max(len(lanes["below"]) - 1, 0) - 0.5
    top = y0 + width + 0.75 + LANE * max(len(lanes["above"]) - 1, 0) + 0.5
    return x, bottom, top


def draw():
    drawing = Drawing()
    plan = rows()

    # transistor rows
    widest = max(sum(finger_width(TRANSISTORS[n][4]) + 0.25 for n, _ in row) for row in plan)
    x_via = widest + 0.4
    tap_left, tap_right = -2.2, x_via + 0.7
    y = 0.0
    row_bottom = None
    for row in plan:
        below = len({TRANSISTORS[n][1] for n, s in row if s == "below"})
        y0 = y + 0.75 + LANE * max(below - 1, 0) + 0.5
        _, bottom, top = draw_row(drawing, row, y0, x_via)
        if row_bottom is None:
            row_bottom = bottom
        y = top + 0.3
        if row is not plan[-1]:
            # tie between rows keeps every device within the latch-up distance of a tap
            drawing.tap(tap_left + 1.4, y + 0.3, tap_right - 0.4, y + 1.3)
            drawing.box("Metal1", tap_left, y + 0.3, tap_right + 1.0, y + 1.3)
            y += 1.6
    rows_top = y

    # substrate ring
    drawing.tap(tap_left, row_bottom - 1.6, tap_left + 1.0, rows_top + 1.6)
    drawing.tap(tap_right, row_bottom - 1.6, tap_right + 1.0, rows_top + 1.6)
    drawing.tap(tap_left + 1.4, row_bottom - 1.6, tap_right - 0.4, row_bottom - 0.6)
    drawing.tap(tap_left + 1.4, rows_top + 0.6, tap_right - 0.4, rows_top + 1.6)
    drawing.box("Metal1", tap_left, row_bottom - 1.6, tap_right + 1.0, row_bottom - 0.6)
    drawing.box("Metal1", tap_left, rows_top + 0.6, tap_right + 1.0, rows_top + 1.6)
    drawing.via1(tap_right + 0.5, row_bottom - 1.1)
    drawing.reach("vss", row_bottom - 1.1, tap_right + 0.5)

    # resistors, each bottom end on its own lane
    resistors = list(RESISTORS)
    lane_base = rows_top + 2.4
    res_y = lane_base + LANE * len(resistors) + 0.4
    x = 12.0
    top_pads = {}
    for k, name in enumerate(resistors):
        kind, top_net, bottom_net, w, l = RESISTORS[name]
        cell = drawing.device(kind, w=w, l=l, b=0)
        drawing.place(cell, x, res_y)
        centre = x + w / 2
        lane = lane_base + LANE * (len(resistors) - 1 - k)
        drawing.box("Metal1", centre - WIRE / 2, lane, centre + WIRE / 2, res_y - 0.2)
        drawing.via1(centre, lane)
        drawing.reach(bottom_net, lane, centre)
        pad_y = res_y + l + 0.28
        top_pads.setdefault(top_net, []).append((x + 0.02, x + w - 0.02, pad_y))
        x += w + 1.0
    for net, pads in top_pads.items():
        low = min(p[0] for p in pads)
        high = max(p[1] for p in pads)
        pad_y = max(p[2] for p in pads)
        drawing.box("Metal1", low, pad_y - 0.15, high, pad_y + 0.15)
        for left, right, own_y in pads:
            drawing.box("Metal1", (left + right) / 2 - WIRE / 2, own_y, (left + right) / 2 + WIRE / 2, pad_y)
        drawing.via1(high - 0.2, pad_y)
        drawing.reach(net, pad_y, high - 0.2)
    reference_y = top_pads["reference"][0][2]

    # reference capacitor, top plate through a stack to Metal2
    top_plate, bottom_plate, w, l = CAPACITORS["creference"]
    cap_x, cap_y = 0.0, reference_y - l / 2
    drawing.place(drawing.device("cmim", w=w, l=l), cap_x, cap_y)
    stack_top = drawing.device("via_stack", b_layer="Metal2", t_layer="TopMetal1")
    stack_x = cap_x + w + 2.0
    drawing.place(stack_top, stack_x, reference_y)
    drawing.box("TopMetal1", cap_x + w - 2.0, reference_y - 0.82, stack_x, reference_y + 0.82)
    drawing.reach(top_plate, reference_y, stack_x)
    stack_bottom = drawing.device("via_stack", b_layer="Metal2", t_layer="Metal5")
    ground_y = cap_y - 2.0
    drawing.box("Metal5", cap_x - 0.6, ground_y - 0.6, cap_x + 2.0, cap_y)
    drawing.place(stack_bottom, cap_x + 0.7, ground_y)
    drawing.reach(bottom_plate, ground_y, cap_x + 0.7)

    # columns: one Metal3 line for every net reached more than once or a port
    x_column = tap_right + 2.0
    for net in sorted(drawing.points):
        points = drawing.points[net]
        if len(points) < 2 and net not in PORTS:
            y, x_start, x_end = points[0]
            drawing.box("Metal2", x_start - 0.15, y - WIRE / 2, x_end + 0.15, y + WIRE / 2)
            continue
        ys = [p[0] for p in points]
        drawing.box("Metal3", x_column - WIRE / 2, min(ys) - 0.2, x_column + WIRE / 2, max(max(ys), min(ys) + 0.6) + 0.2)
        for y, x_start, _ in points:
            drawing.box("Metal2", x_start - 0.15, y - WIRE / 2, x_column + 0.2, y + WIRE / 2)
            drawing.via2(x_column, y)
        if net in PORTS:
            drawing.label(net, x_column, max(ys))
        x_column += COLUMN
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=GDS)
    parser.add_argument("--plot", type=Path, default=None,
                        help="also write the layout plot (doc/plots/layout_cml_cell23.png)")
    parser.add_argument("--commit", default=None, help="commit named in the plot's title")
    args = parser.parse_args(argv)
    try:
        drawing = draw()
    except RuntimeError as error:
        raise SystemExit(f"error: {error}") from error
    args.output.parent.mkdir(parents=True, exist_ok=True)
    drawing.kit.write(drawing.library, args.output)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    if args.plot:
        title = f"{CELL}, drawn at commit {args.commit}" if args.commit else CELL
        drawing.kit.plot(drawing.top, args.plot, title=title)


if __name__ == "__main__":
    main()
