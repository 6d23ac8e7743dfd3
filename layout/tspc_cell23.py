import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

NAME = "tspc_cell23"
PORTS = ["clk", "mod_in", "p", "out", "mod_out", "stop", "vdd", "vss"]
GDS = Path("build/layout/tspc_cell23.gds")

# drawn devices, left to right in each row: name, kind, w, l, ng, drain, gate, source
DEVICES = """
toggle_clock          pmos 3   0.13 1 toggle_p1  clk        vdd
toggle_q              pmos 3   0.13 1 toggle_p2  q          toggle_p1
toggle_retimed        pmos 3   0.13 1 toggle_x   retimed    toggle_p2
toggle_modulus        pmos 3   0.13 1 toggle_x   mod_in     toggle_p2
toggle_program        pmos 3   0.13 1 toggle_x   p          toggle_p2
toggle_precharge      pmos 2   0.13 1 toggle_y   clk        vdd
toggle_out_up         pmos 2   0.13 1 q          toggle_y   vdd
q_up                  pmos 2   0.13 1 q_b        q          vdd
out_up                pmos 8   0.13 1 out        q_b        vdd
retime_clock          pmos 2   0.13 1 retime_p1  clk        vdd
retime_q              pmos 2   0.13 1 retime_x   q          retime_p1
retime_precharge      pmos 2   0.13 1 retime_y   clk        vdd
retime_out_up         pmos 2   0.13 1 retimed_b  retime_y   vdd
stop_retimed          pmos 0.5 0.13 1 retimed_b  stop_b     vdd
retimed_up            pmos 2   0.13 1 retimed    retimed_b  vdd
modulus_clock         pmos 3   0.13 1 modulus_p1 clk        vdd
modulus_in            pmos 3   0.13 1 modulus_x  mod_in     modulus_p1
modulus_retimed       pmos 3   0.13 1 modulus_x  retimed    modulus_p1
modulus_precharge     pmos 2   0.13 1 modulus_y  clk        vdd
modulus_out_up        pmos 2   0.13 1 modulus_b  modulus_y  vdd
stop_modulus          pmos 0.5 0.13 1 modulus_b  stop_b     vdd
modulus_up            pmos 8   0.13 1 mod_out    modulus_b  vdd
stop_b_up             pmos 1   0.13 1 stop_b     stop       vdd
toggle_q_down         nmos 1   0.13 1 toggle_x   q          vss
toggle_retimed_down   nmos 3   0.13 1 toggle_m1  retimed    vss
toggle_modulus_down   nmos 3   0.13 1 toggle_m2  mod_in     toggle_m1
toggle_program_down   nmos 3   0.13 1 toggle_x   p          toggle_m2
toggle_evaluate       nmos 2   0.13 1 toggle_y   toggle_x   toggle_e
toggle_evaluate_clock nmos 2   0.13 1 toggle_e   clk        vss
toggle_out_down       nmos 2   0.13 1 q          toggle_y   toggle_f
toggle_out_clock      nmos 2   0.13 1 toggle_f   clk        vss
stop_q                nmos 0.5 0.13 1 q          stop       vss
q_down                nmos 1   0.13 1 q_b        q          vss
out_down              nmos 4   0.13 1 out        q_b        vss
retime_q_down         nmos 1   0.13 1 retime_x   q          vss
retime_evaluate       nmos 2   0.13 1 retime_y   retime_x   retime_e
retime_evaluate_clock nmos 2   0.13 1 retime_e   clk        vss
retime_out_down       nmos 2   0.13 1 retimed_b  retime_y   retime_f
retime_out_clock      nmos 2   0.13 1 retime_f   clk        vss
retimed_down          nmos 1   0.13 1 retimed    retimed_b  vss
modulus_in_down       nmos 2   0.13 1 modulus_m  mod_in     vss
modulus_retimed_down  nmos 2   0.13 1 modulus_x  retimed    modulus_m
modulus_evaluate      nmos 2   0.13 1 modulus_y  modulus_x  modulus_e
modulus_evaluate_clock nmos 2  0.13 1 modulus_e  clk        vss
modulus_out_down      nmos 2   0.13 1 modulus_b  modulus_y  modulus_f
modulus_out_clock     nmos 2   0.13 1 modulus_f  clk        vss
modulus_down          nmos 4   0.13 1 mod_out    modulus_b  vss
stop_b_down           nmos 0.5 0.13 1 stop_b     stop       vss
"""

# placement (um)
PITCH = 1.1
NMOS_OFFSET = 0.55
GATE_X = 0.405
STRIP_X = {"source": 0.15, "drain": 0.66}
TRACK_PITCH = 0.6
PAD = 0.29
# tracks as wide as the via pads, so two pads of one net closer than the spacing leave no notch
TRACK_WIDTH = PAD
# clear space kept between two nets' segments on one track, beyond their pads
SEGMENT_GAP = 0.3
RAIL_WIDTH = 0.8
# from the last track to diffusion, so a poly contact or via pad stays off the device
CHANNEL_MARGIN = 0.75
# M1 strips are 0.16 wide and a via pad is 0.29, so a strip gets the pad and no more
STRIP_WIDTH = 0.16
LEFT = 0.6
# gate contact beyond the poly end cap, clear of the diffusion; the stub to the track is Metal1
CONTACT_CLEARANCE = 0.25


def devices():
    table = []
    for line in DEVICES.strip().splitlines():
        name, kind, width, length, fingers, drain, gate, source = line.split()
        table.append({
            "name": name, "kind": kind, "w": float(width), "l": float(length), "ng": int(fingers),
            "drain": drain, "gate": gate, "source": source,
        })
    return table


def pack(segments):
    """Tracks for (net, x0, x1) segments, nets on one track kept apart by their pads and a gap."""
    tracks = []
    for net, x0, x1 in sorted(segments, key=lambda item: item[1]):
        for index, occupied in enumerate(tracks):
            if occupied[-1][2] + PAD + SEGMENT_GAP <= x0:
                occupied.append((net, x0, x1))
                break
        else:
            tracks.append([(net, x0, x1)])
    return {net: index for index, occupied in enumerate(tracks) for net, _, _ in occupied}, len(tracks)


def draw(pcell=kit.pcell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(NAME)
    table = devices()
    pmos = [device for device in table if device["kind"] == "pmos"]
    nmos = [device for device in table if device["kind"] == "nmos"]

    # columns
    for index, device in enumerate(pmos):
        device["x"] = LEFT + index * PITCH
    for index, device in enumerate(nmos):
        device["x"] = LEFT + NMOS_OFFSET + index * PITCH

    # pins by channel: upper (pmos diffusion), middle (gates), lower (nmos diffusion)
    pins = {"upper": {}, "middle": {}, "lower": {}}
    for device in table:
        side = "upper" if device["kind"] == "pmos" else "lower"
        rail = "vdd" if device["kind"] == "pmos" else "vss"
        for terminal in ("source", "drain"):
            net = device[terminal]
            if net != rail:
                pins[side].setdefault(net, []).append(device["x"] + STRIP_X[terminal])
        pins["middle"].setdefault(device["gate"], []).append(device["x"] + GATE_X)

    # one metal3 riser for each net in more than one channel, on a free gate column
    columns = sorted({device["x"] + GATE_X for device in table})
    free = list(columns)
    risers = {}
    spanning = sorted({net for channel in pins.values() for net in channel
                       if sum(net in channel for channel in pins.values()) > 1})
    for net in sorted(spanning, key=lambda net: len(set().union(*[pins[c].get(net, []) for c in pins]))):
        xs = [x for channel in pins.values() for x in channel.get(net, [])]
        middle = sorted(xs)[len(xs) // 2]
        choice = min(free, key=lambda x: abs(x - middle))
        free.remove(choice)
        risers[net] = choice

    tracks = {}
    counts = {}
    for channel, nets in pins.items():
        segments = []
        for net, xs in nets.items():
            xs = xs + ([risers[net]] if net in risers else [])
            segments.append((net, min(xs), max(xs)))
        tracks[channel], counts[channel] = pack(segments)

    # rows and channels from the bottom
    pmos_tallest = max(device["w"] for device in pmos)
    nmos_tallest = max(device["w"] for device in nmos)
    vss_rail = (0.0, RAIL_WIDTH)
    lower_first = RAIL_WIDTH + 0.6
    nmos_bottom = lower_first + (counts["lower"] - 1) * TRACK_PITCH + CHANNEL_MARGIN
    middle_first = nmos_bottom + nmos_tallest + CHANNEL_MARGIN
    pmos_bottom = middle_first + (counts["middle"] - 1) * TRACK_PITCH + CHANNEL_MARGIN
    pmos_top = pmos_bottom + pmos_tallest
    upper_first = pmos_top + CHANNEL_MARGIN
    vdd_rail_bottom = upper_first + (counts["upper"] - 1) * TRACK_PITCH + 0.6
    vdd_rail = (vdd_rail_bottom, vdd_rail_bottom + RAIL_WIDTH)
    first = {"lower": lower_first, "middle": middle_first, "upper": upper_first}

    def track_y(channel, net):
        return first[channel] + tracks[channel][net] * TRACK_PITCH

    right = max(device["x"] for device in table) + 0.81 + LEFT

    # devices, strips and gates
    for device in table:
        cell = pcell(library, device["kind"], w=device["w"], l=device["l"], ng=device["ng"])
        x = device["x"]
        if device["kind"] == "pmos":
            bottom = pmos_top - device["w"]
            kit.place(top, cell, x, bottom)
            edge, rail_y, channel, rail = pmos_top, vdd_rail[0], "upper", "vdd"
            gate_edge = bottom - 0.18
        else:
            bottom = nmos_bottom
            kit.place(top, cell, x, bottom)
            edge, rail_y, channel, rail = nmos_bottom, vss_rail[1], "lower", "vss"
            gate_edge = bottom + device["w"] + 0.18
        for terminal in ("source", "drain"):
            net = device[terminal]
            strip = x + STRIP_X[terminal]
            target = rail_y if net == rail else track_y(channel, net)
            kit.rect(top, "Metal1", strip - STRIP_WIDTH / 2, min(edge, target), strip + STRIP_WIDTH / 2, max(edge, target))
            if net != rail:
                kit.via(top, strip, target, "Metal1", "Metal2", PAD)
        gate = x + GATE_X
        target = track_y("middle", device["gate"])
        contact = gate_edge + (CONTACT_CLEARANCE if device["kind"] == "nmos" else -CONTACT_CLEARANCE)
        kit.rect(top, "GatPoly", gate - 0.065, min(gate_edge, contact), gate + 0.065, max(gate_edge, contact))
        kit.poly_contact(top, gate, contact)
        kit.rect(top, "Metal1", gate - STRIP_WIDTH / 2, min(contact, target), gate + STRIP_WIDTH / 2, max(contact, target))
        kit.via(top, gate, target, "Metal1", "Metal2", PAD)

    # tracks
    for channel, nets in pins.items():
        for net, xs in nets.items():
            xs = xs + ([risers[net]] if net in risers else [])
            y = track_y(channel, net)
            kit.wire(top, "Metal2", [(min(xs), y), (max(xs), y)], TRACK_WIDTH)

    # risers
    for net, x in risers.items():
        ys = [track_y(channel, net) for channel in pins if net in pins[channel]]
        kit.wire(top, "Metal3", [(x, min(ys)), (x, max(ys))], TRACK_WIDTH)
        for y in ys:
            kit.via(top, x, y, "Metal2", "Metal3", PAD)

    # rails, taps and well
    kit.rect(top, "Metal1", 0, vss_rail[0], right, vss_rail[1])
    kit.rect(top, "Metal1", 0, vdd_rail[0], right, vdd_rail[1])
    kit.tap(top, "ptap", 0.2, vss_rail[0] + 0.15, right - 0.2, vss_rail[1] - 0.15)
    kit.tap(top, "ntap", 0.2, vdd_rail[0] + 0.15, right - 0.2, vdd_rail[1] - 0.15)
    pmos_lowest = min(pmos_top - device["w"] for device in pmos)
    kit.well(top, -0.11, pmos_lowest - kit.WELL_ENCLOSURE, right + 0.11, vdd_rail[1] + 0.16)

    # ports
    for net in PORTS:
        if net in ("vdd", "vss"):
            rail = vdd_rail if net == "vdd" else vss_rail
            kit.label(top, "Metal1", net, right / 2, (rail[0] + rail[1]) / 2)
        elif net in risers:
            ys = [track_y(channel, net) for channel in pins if net in pins[channel]]
            kit.label(top, "Metal3", net, risers[net], (min(ys) + max(ys)) / 2)
        else:
            channel = next(channel for channel in pins if net in pins[channel])
            xs = pins[channel][net]
            kit.label(top, "Metal2", net, (min(xs) + max(xs)) / 2, track_y(channel, net))
    return library, top


def main():
    parser = argparse.ArgumentParser(description=f"draw {NAME}")
    parser.add_argument("--gds", type=Path, default=GDS)
    arguments = parser.parse_args()
    try:
        library, top = draw()
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    kit.write(library, arguments.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{NAME}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(devices())} devices, {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
