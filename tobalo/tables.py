"""gm/ID and gate-delay tables of the sg13_lv devices, written to tables/."""

import argparse
import csv
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import spice

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]
GM_ID_POINTS = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22]
FANOUTS = [1, 2, 4, 8]
KIT_CELLS = {
    # cell: (input pin order template, input pin, output pin)
    "sg13g2_inv_1": "{y} {a} vdd 0",
    "sg13g2_inv_4": "{y} {a} vdd 0",
    "sg13g2_buf_1": "{y} {a} vdd 0",
    "sg13g2_buf_4": "{y} {a} vdd 0",
    "sg13g2_buf_8": "{y} {a} vdd 0",
    "sg13g2_nand2_1": "{y} {a} vdd vdd 0",
    "sg13g2_nor2_1": "{y} {a} 0 vdd 0",
    "sg13g2_xor2_1": "{y} {a} 0 vdd 0",
}
LOAD_PINS = {
    "sg13g2_inv_1": "nc{i} {n} vdd 0",
    "sg13g2_inv_4": "nc{i} {n} vdd 0",
    "sg13g2_buf_1": "nc{i} {n} vdd 0",
    "sg13g2_buf_4": "nc{i} {n} vdd 0",
    "sg13g2_buf_8": "nc{i} {n} vdd 0",
    "sg13g2_nand2_1": "nc{i} {n} vdd vdd 0",
    "sg13g2_nor2_1": "nc{i} {n} 0 vdd 0",
    "sg13g2_xor2_1": "nc{i} {n} 0 vdd 0",
}


def gmid_deck(device, length):
    sign = -1 if device == "pmos" else 1
    name = f"n.xm.nsg13_lv_{device}"
    return f"""gm/id sweep sg13_lv_{device} l={length}u
{spice.header('typical')}
xm d g 0 0 sg13_lv_{device} w=1u l={length}u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vd d 0 {sign * 0.6}
vg g 0 0
.control
save v(g) @{name}[ids] @{name}[gm] @{name}[gds] @{name}[cgg] @{name}[fug]
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata sweep.txt abs(v(g)) abs(@{name}[ids]) @{name}[gm] @{name}[gds] @{name}[cgg] @{name}[fug]
.endc
.end
"""


def gmid_table(job):
    device, length, folder = job
    work = Path(folder) / f"gmid_{device}_{length}"
    spice.run(gmid_deck(device, length), work)
    data = np.loadtxt(work / "sweep.txt")
    vgs, ids, gm, gds, cgg, fug = (data[:, k] for k in (1, 3, 5, 7, 9, 11))
    ok = ids > 1e-12
    vgs, ids, gm, gds, cgg, fug = (x[ok] for x in (vgs, ids, gm, gds, cgg, fug))
    gm_id = gm / ids
    peak = int(np.argmax(gm_id))
    # strong side of the curve, where gm/id falls monotonically with vgs
    vgs, ids, gm, gds, cgg, fug, gm_id = (x[peak:] for x in (vgs, ids, gm, gds, cgg, fug, gm_id))
    order = np.argsort(gm_id)
    rows = []
    for point in GM_ID_POINTS:
        if point > gm_id.max() or point < gm_id.min():
            continue
        pick = lambda x: float(np.interp(point, gm_id[order], x[order]))
        rows.append(dict(device=f"sg13_lv_{device}", l_um=length, gm_id=point,
                         vgs_v=round(pick(vgs), 4),
                         id_ua_per_um=round(pick(ids) * 1e6, 3),
                         gm_gds=round(pick(gm / gds), 2),
                         ft_ghz=round(pick(fug) / 1e9, 2),
                         cgg_ff_per_um=round(pick(cgg) * 1e15, 3)))
    return rows


def own_inverter(name, a, y):
    # unit inverter of the tables, Wn 1 um and Wp 2 um at minimum length
    return (f"xn{name} {y} {a} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            f"xp{name} {y} {a} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n")


def delay_deck(corner):
    lines = [f"gate delay against fan-out at {corner}", spice.header(corner),
             f".include {spice.stdcells()}",
             "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)"]
    measures = []
    cells = ["inv"] + list(KIT_CELLS)
    for cell in cells:
        for fanout in FANOUTS:
            tag = f"{cell.replace('sg13g2_', '')}_fo{fanout}"
            shaper = f"s_{tag}"
            # two shaping stages give the device under test a real edge
            lines.append(own_inverter(f"sa_{tag}", "in", f"{shaper}a"))
            lines.append(own_inverter(f"sb_{tag}", f"{shaper}a", shaper))
            if cell == "inv":
                lines.append(own_inverter(f"dut_{tag}", shaper, f"y_{tag}"))
                for i in range(fanout):
                    lines.append(own_inverter(f"l{i}_{tag}", f"y_{tag}", f"nc_{tag}_{i}"))
            else:
                lines.append(f"xdut_{tag} " + KIT_CELLS[cell].format(y=f"y_{tag}", a=shaper) + f" {cell}")
                for i in range(fanout):
                    lines.append(f"xl{i}_{tag} " + LOAD_PINS[cell].format(i=f"_{tag}_{i}", n=f"y_{tag}") + f" {cell}")
            inverting = cell in ("inv", "sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_1", "sg13g2_nor2_1")
            out_first, out_second = ("fall", "rise") if inverting else ("rise", "fall")
            measures.append((cell, fanout, tag, out_first, out_second))
    vdd = spice.corner(corner)["vdd"]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines.append(".tran 2p 5n")
    lines.append(".control\nrun")
    for cell, fanout, tag, first, second in measures:
        lines.append(f"meas tran tr_{tag} trig v(s_{tag}) val={half} rise=1 targ v(y_{tag}) val={half} {first}=1")
        lines.append(f"meas tran tf_{tag} trig v(s_{tag}) val={half} fall=1 targ v(y_{tag}) val={half} {second}=1")
        lines.append(f"meas tran sr_{tag} trig v(y_{tag}) val={low} rise=1 targ v(y_{tag}) val={high} rise=1")
        lines.append(f"meas tran sf_{tag} trig v(y_{tag}) val={high} fall=1 targ v(y_{tag}) val={low} fall=1")
    lines.append(".endc\n.end\n")
    return "\n".join(lines), measures


def delay_table(job):
    corner, folder = job
    deck, measures = delay_deck(corner)
    log = spice.run(deck, Path(folder) / f"delay_{corner}")
    rows = []
    for cell, fanout, tag, first, second in measures:
        keys = [f"tr_{tag}", f"tf_{tag}", f"sr_{tag}", f"sf_{tag}"]
        value = spice.measures(log, keys)
        # a rising input gives the first output edge
        rise, fall = (value[keys[1]], value[keys[0]]) if first == "fall" else (value[keys[0]], value[keys[1]])
        rows.append(dict(corner=corner, cell=cell if cell != "inv" else "inv_unit_wn1_wp2",
                         fanout=fanout, tpd_out_rise_ps=round(rise * 1e12, 2),
                         tpd_out_fall_ps=round(fall * 1e12, 2),
                         slew_rise_ps=round(value[keys[2]] * 1e12, 2),
                         slew_fall_ps=round(value[keys[3]] * 1e12, 2)))
    return rows


def write(path, rows, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    gmid_jobs = [(d, l, args.work) for d in ("nmos", "pmos") for l in LENGTHS_UM]
    delay_jobs = [(c, args.work) for c in spice.CORNERS]
    with ProcessPoolExecutor(args.jobs) as pool:
        gmid = list(pool.map(gmid_table, gmid_jobs))
        delays = list(pool.map(delay_table, delay_jobs))
    generated = "generated by python3 -m tobalo.tables (make tables); do not edit"
    for index, device in enumerate(("nmos", "pmos")):
        rows = [row for part in gmid[index * len(LENGTHS_UM):(index + 1) * len(LENGTHS_UM)] for row in part]
        write(out / f"gmid_lv_{device}.csv", rows,
              f"{generated}; typical corner, |vds| 0.6 V, vsb 0, w 1 um, ng 1")
    write(out / "gate_delay.csv", [row for part in delays for row in part],
          f"{generated}; fan-out of the same cell, input from two unit inverters")


if __name__ == "__main__":
    main()
