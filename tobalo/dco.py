"""Tuning range, band overlap and fine step of the whole DCO on transistors."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tobalo import codes, measure, spice

ROOT = Path(__file__).resolve().parent.parent

BANDS = 64
FINE_TOP = 1023
FIT_CODES = [0, 1, 2, 4, 8, 16, 32]
CHECK_CODES = [31, 63]
PROP_CENTRE = codes.PROP_CENTRE
SETTLE_NS = 2.5
WINDOW_NS = 3.0
STEP_PS = 6.0
KICK_MA = 20.0
KICK_PS = 100.0
DRIVER_OHM = 2000
TANK_LOAD_FF = 15.0
BUFFER_BIAS_UA = 100.0
BIAS_UA = 200.0
OXIDE_LIMITS = {"vgs": 1.65, "vgd": 1.65, "vds": 1.8}


class BenchError(RuntimeError):
    pass


def is_placeholder(cell):
    path = ROOT / "circuits" / f"{cell}.spice"
    return "placeholder" in path.read_text()


def setting(coarse, fine, frac=0, prop=PROP_CENTRE):
    return {"coarse": coarse, "fine": fine, "frac": frac, "prop": prop}


def deck_lines(settings, prefix="", buffers=True):
    """Lines that set every code net of the DCO for one setting.

    With buffers, each net is driven by its own sg13g2_buf_1 with its input tied to vdd or vss, as
    the logic drives it. Without, each net is tied to its rail through 2 kohm, a little above the
    buffer's own 1.0 to 1.7 kohm at DC, which saves 552 devices in a deck that holds its codes still.
    """
    level = codes.levels(settings["coarse"], settings["fine"], settings["frac"], settings["prop"])
    lines = []
    for net in codes.nets():
        rail = "vdd" if level[net] else "vss"
        if buffers:
            lines.append(f"xdrv_{prefix}{net} {prefix}{net} {rail} vdd vss sg13g2_buf_1")
        else:
            lines.append(f"r_{prefix}{net} {prefix}{net} {rail} {DRIVER_OHM}")
    return lines


def instance_line(prefix="", supply="vdd"):
    words = [f"{prefix}tank_p", f"{prefix}tank_n", f"{prefix}en", f"{prefix}ibias"]
    words += [prefix + net for net in codes.nets()] + [supply, "vss", "dco"]
    return spice.wrap(words, f"x{prefix}dco").rstrip("\n").split("\n")


def load_lines(bias_block):
    """Tank loads: two dco_buffer inputs, or 15 fF stand-ins while that cell is a placeholder."""
    if is_placeholder("dco_buffer"):
        return [
            f"cload_p tank_p vss {TANK_LOAD_FF}f",
            f"cload_n tank_n vss {TANK_LOAD_FF}f",
        ], "note: dco_buffer is a placeholder, so each tank node is loaded by 15 fF"
    lines = []
    for index in range(2):
        lines += [
            f"xbuf{index} tank_p tank_n out_p{index} out_n{index} ibias_buf{index} vdd vss dco_buffer",
            f"cout_p{index} out_p{index} vss 10f",
            f"cout_n{index} out_n{index} vss 10f",
        ]
        if not bias_block:
            lines.append(f"ibuf{index} vdd ibias_buf{index} {BUFFER_BIAS_UA}u")
    return lines, None


def bias_lines():
    """The DCO's 200 uA from the bias block once it is real, else from an ideal sink."""
    if is_placeholder("bias"):
        return [f"ibias ibias vss {BIAS_UA}u"], \
            "note: bias is a placeholder, so an ideal 200 uA sink feeds ibias", False
    lines = ["xbias vdd vss en ibias ibias_buf0 ibias_buf1 ibias_cml0 ibias_cml1 bias"]
    # the cml outputs feed nmos mirror diodes in the divider; one such diode stands in for each
    for index in range(2):
        lines.append(f"xcml_diode{index} ibias_cml{index} ibias_cml{index} vss vss sg13_lv_nmos "
                     "w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    return lines, None, True


def deck(settings, corner="typical", buffers=False):
    """A transient deck of the whole DCO at one setting, started from a tank kick."""
    bias, bias_note, bias_block = bias_lines()
    loads, load_note = load_lines(bias_block)
    stop_ns = SETTLE_NS + WINDOW_NS
    lines = [f"dco at coarse {settings['coarse']} fine {settings['fine']} "
             f"frac {settings['frac']} prop {settings['prop']}"]
    lines.append(spice.prelude(corner).rstrip())
    lines.append(spice.parent("dco").rstrip())
    # the dco has a supply source of its own, since on a vdd shared with the buffers the operating
    # point has settled with the core unpowered
    lines += ["vsupply vdd 0 {vdd}", "vcore vdd_core 0 {vdd}", "vground vss 0 0",
              f"r_en en vdd {DRIVER_OHM}"]
    lines += bias + loads
    lines += instance_line(supply="vdd_core")
    lines += deck_lines(settings, buffers=buffers)
    lines += ["", f"ikick tank_n tank_p pulse(0 {KICK_MA}m 10p 10p 10p {KICK_PS}p 1)"]
    lines += [".option method=trap"]
    probes = "v(tank_p) v(tank_n) v(xdco.ctap) v(xdco.xcore.gate) v(vdd_core) i(vcore)"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
        f"wrdata wave.txt {probes}",
        ".endc",
        ".end",
    ]
    notes = [note for note in (load_note, bias_note) if note]
    return "\n".join(lines) + "\n", notes


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path} holds no usable waveform")
    return {name: data[:, index] for index, name in enumerate(names)}


def tank_figures(wave):
    """Frequency, amplitude, common mode and supply current over the window after settling."""
    t = wave["time"]
    keep = t >= SETTLE_NS * 1e-9
    t = t[keep]
    differential = wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep]
    frequency = measure.frequency(t, differential, 0.0, "rise")
    single = wave["v(tank_p)"][keep]
    return {
        "frequency_hz": frequency,
        "amplitude_v": 0.5 * (single.max() - single.min()),
        "common_mode_v": float(np.mean(0.5 * (wave["v(tank_p)"][keep] + wave["v(tank_n)"][keep]))),
        "core_ma": float(-np.mean(wave["i(vcore)"][keep]) * 1e3),
    }


def simulate(settings, folder, corner="typical", buffers=False):
    """Tank figures and core stress of one transient of the whole DCO."""
    text, notes = deck(settings, corner, buffers)
    spice.run(text, folder, name="dco")
    wave = read_wave(Path(folder) / "wave.txt")
    figures = tank_figures(wave)
    figures["stress"] = oxide_stress(wave)
    figures["notes"] = notes
    return figures


def oxide_stress(wave):
    """Largest |V_GS|, |V_GD| and |V_DS| over the run of the pair and the tail."""
    tank_p, tank_n = wave["v(tank_p)"], wave["v(tank_n)"]
    ctap, gate, vdd = wave["v(xdco.ctap)"], wave["v(xdco.xcore.gate)"], wave["v(vdd_core)"]
    pairs = [(tank_n, tank_p, 0.0), (tank_p, tank_n, 0.0), (gate, ctap, vdd)]
    worst = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
    for g, d, s in pairs:
        worst["vgs"] = max(worst["vgs"], float(np.max(np.abs(g - s))))
        worst["vgd"] = max(worst["vgd"], float(np.max(np.abs(g - d))))
        worst["vds"] = max(worst["vds"], float(np.max(np.abs(d - s))))
    return worst


def frequency(settings, work, corner="typical", jobs=1):
    """Simulated frequency in Hz of the whole DCO at each setting, in order."""
    work = Path(work)
    for item in settings:
        codes.levels(item["coarse"], item["fine"], item["frac"], item["prop"])

    def one(index):
        return simulate(settings[index], work / f"point{index:03d}", corner)["frequency_hz"]

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        return list(pool.map(one, range(len(settings))))


def band_overlaps(bottoms, tops):
    """Overlap of each band with the next as a share of its own span, in percent."""
    bottoms = np.asarray(bottoms, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if bottoms.ndim != 1 or bottoms.shape != tops.shape or len(bottoms) < 2:
        raise BenchError("band edges must be two equal lists of at least two bands")
    try:
        return np.array([measure.band_overlap_pct(bottoms[band:band + 2], tops[band:band + 2])
                         for band in range(len(bottoms) - 1)])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def top_fine_step(bottom, top, codes_span=FINE_TOP):
    """Frequency step of one fine code at the top of a band, from its two ends.

    Every code adds the same capacitance, so the step grows as f cubed and is largest at the top.
    """
    if not (math.isfinite(bottom) and math.isfinite(top)) or bottom <= 0 or top <= bottom:
        raise BenchError(f"band ends {bottom} and {top} do not make a band")
    if codes_span <= 0:
        raise BenchError("the code span must be positive")
    unit = (bottom ** -2 - top ** -2) / codes_span
    return 0.5 * top ** 3 * unit


def band_fit(fit, fine_end):
    """Frequency of every band at one fine end, from the bands with one coarse bit set.

    The tank capacitance is the sum of the bit capacitances, so 1/f^2 adds up bit by bit.
    """
    if 0 not in fit:
        raise BenchError("the fit needs band 0")
    base = fit[0][fine_end] ** -2
    steps = {}
    for bit in range(6):
        code = 1 << bit
        if code not in fit:
            raise BenchError(f"the fit needs band {code}")
        steps[bit] = base - fit[code][fine_end] ** -2
    bands = []
    for coarse in range(BANDS):
        value = base - sum(steps[bit] for bit in range(6) if coarse >> bit & 1)
        if value <= 0:
            raise BenchError(f"the fit gives no frequency for band {coarse}")
        bands.append(value ** -0.5)
    return bands


BANK_STEPS = {"fine64": "fine0", "frac15": "small0", "prop96": "small0"}
BANK_STEPS.update({f"bin{bit}": "fine0" for bit in range(6)})


def small_unit_deck(corner, common_mode):
    """Small-signal capacitance of the banks between the tank nodes at their common mode."""
    lines = ["dco bank capacitance", spice.prelude(corner).rstrip(), "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    cases = {"fine0": setting(0, 0, 0, 0), "fine64": setting(0, 64, 0, 0),
             "small0": setting(0, 0, 0, 0), "frac15": setting(0, 0, 15, 0), "prop96": setting(0, 0, 0, 96)}
    cases.update({f"bin{bit}": setting(0, 1 << bit, 0, 0) for bit in range(6)})
    for name, item in cases.items():
        level = codes.levels(item["coarse"], item["fine"], item["frac"], item["prop"])
        bank = "small" if name in ("small0", "frac15", "prop96") else "fine"
        prefixes = ("frac", "prop") if bank == "small" else ("fine",)
        nets = [net for net in codes.nets() if net.startswith(prefixes)]
        lines += [f"vp_{name} {name}_p vss dc {common_mode} ac 0.5",
                  f"vn_{name} {name}_n vss dc {common_mode} ac -0.5"]
        lines.append(f"x{bank}_{name} {name}_p {name}_n " + " ".join(f"{name}_{net}" for net in nets)
                     + f" vdd vss dco_{bank}_bank")
        for net in nets:
            lines.append(f"r_{name}_{net} {name}_{net} {'vdd' if level[net] else 'vss'} {DRIVER_OHM}")
    lines += [".control", "set num_threads=1", "ac lin 1 3.2e9 3.2e9"]
    for name in cases:
        lines.append(f"let c_{name} = imag(i(vp_{name})) / (-2 * pi * 3.2e9)")
    # print differences, since a whole bank printed to six digits hides a unit of a few attofarads
    for name, reference in BANK_STEPS.items():
        lines.append(f"let d_{name} = c_{reference} - c_{name}")
        lines.append(f'echo "d_{name} $&d_{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"




def largest_step_ratio(bit_weights, segment_weight):
    """Largest one-code step of the fine bank as a share of its mean step.

    bit_weights are the six binary bits and segment_weight one thermometer segment of 64 codes,
    all as the capacitance each takes out of the tank.
    """
    weights = [float(value) for value in bit_weights]
    if len(weights) != 6 or not all(math.isfinite(value) for value in weights + [float(segment_weight)]):
        raise BenchError("six binary weights and one segment weight are needed")
    code = np.arange(FINE_TOP + 1)
    total = (code >> 6) * float(segment_weight)
    for bit, weight in enumerate(weights):
        total = total + ((code >> bit) & 1) * weight
    mean = (total[-1] - total[0]) / FINE_TOP
    if not mean > 0:
        raise BenchError("the fine bank does not step the right way")
    return float(np.max(np.diff(total)) / mean)


def small_unit_ratios(log):
    """Bank figures from the bank deck's log: LSB, frac and prop shares, worst fine step."""
    steps = {}
    for name in BANK_STEPS:
        found = [line.split()[1:] for line in log.splitlines() if line.startswith(f"d_{name} ")]
        if len(found) != 1 or len(found[0]) != 1:
            raise BenchError(f"bank step d_{name} is missing")
        try:
            steps[name] = float(found[0][0])
        except ValueError as error:
            raise BenchError(f"bank step d_{name} is not a number") from error
    lsb = steps["fine64"] / 64
    if not lsb > 0:
        raise BenchError("fine code 64 does not lower the bank capacitance")
    frac = steps["frac15"] / 15 / lsb
    prop = steps["prop96"] / 96 / lsb
    step = largest_step_ratio([steps[f"bin{bit}"] for bit in range(6)], steps["fine64"])
    return {"lsb_af": lsb * 1e18, "frac": frac, "prop": prop, "step_ratio": step}


def run_bench(corner, work, jobs=3):
    work = Path(work)
    points = []
    for coarse in FIT_CODES + CHECK_CODES:
        for fine in (0, FINE_TOP):
            points.append(setting(coarse, fine))

    def one(index):
        return simulate(points[index], work / f"band{index:02d}", corner)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        results = list(pool.map(one, range(len(points))))

    simulated = {}
    for item, result in zip(points, results):
        simulated.setdefault(item["coarse"], {})[item["fine"]] = result["frequency_hz"]
    fit = {code: simulated[code] for code in FIT_CODES}
    bottoms = band_fit(fit, 0)
    tops = band_fit(fit, FINE_TOP)
    fit_error = 0.0
    for code in CHECK_CODES:
        for fine, table in ((0, bottoms), (FINE_TOP, tops)):
            fit_error = max(fit_error, abs(table[code] / simulated[code][fine] - 1))
    for code, ends in simulated.items():
        bottoms[code], tops[code] = ends[0], ends[FINE_TOP]

    overlaps = band_overlaps(bottoms, tops)
    mean_steps = [top_fine_step(bottom, top) for bottom, top in zip(bottoms, tops)]
    stress = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
    for result in results:
        for key in stress:
            stress[key] = max(stress[key], result["stress"][key])

    middle = results[points.index(setting(32, 0))]
    bank_log = spice.run(small_unit_deck(corner, round(middle["common_mode_v"], 3)), work / "banks", name="banks")
    ratios = small_unit_ratios(bank_log)
    steps = [step * ratios["step_ratio"] for step in mean_steps]
    notes = sorted({note for result in results for note in result["notes"]})
    return {
        "simulated": simulated, "bottoms": bottoms, "tops": tops, "overlaps": overlaps,
        "steps": steps, "fit_error": fit_error, "stress": stress, "middle": middle,
        "ratios": ratios, "notes": notes,
    }


def report(corner, outcome, cpu_seconds):
    lines = [f"dco bench at {corner}, schematic, {len(outcome['simulated']) * 2} transients"]
    lines += outcome["notes"]
    lines.append(f"note: code lines are tied to their rail through {DRIVER_OHM} ohm in place of sg13g2_buf_1")
    lines.append("band  f_fine0_ghz  f_fine1023_ghz  overlap_pct  source")
    for band in range(BANDS):
        source = "simulated" if band in outcome["simulated"] else "fit"
        overlap = f"{outcome['overlaps'][band]:8.1f}" if band < BANDS - 1 else "       -"
        lines.append(f"{band:4d}  {outcome['bottoms'][band] / 1e9:11.5f}  {outcome['tops'][band] / 1e9:14.5f}"
                     f"  {overlap}     {source}")
    lines.append(f"fit error against simulated bands 31 and 63: {outcome['fit_error'] * 100:.3f} %")
    middle = outcome["middle"]
    lines.append(f"band 32 fine 0: core supply {middle['core_ma']:.2f} mA, tank amplitude {middle['amplitude_v']:.3f} V "
                 f"single-ended, common mode {middle['common_mode_v']:.3f} V")
    ratios = outcome["ratios"]
    lines.append(f"fine lsb {ratios['lsb_af']:.2f} aF differential, frac unit {ratios['frac']:.4f} lsb "
                 f"(1/{1 / ratios['frac']:.2f}), prop unit {ratios['prop']:.4f} lsb (1/{1 / ratios['prop']:.2f}), "
                 f"largest fine step {ratios['step_ratio']:.3f} of the mean step")
    stress = outcome["stress"]
    lines.append(f"core stress: |vgs| {stress['vgs']:.3f} V, |vgd| {stress['vgd']:.3f} V, |vds| {stress['vds']:.3f} V "
                 f"(limits {OXIDE_LIMITS['vgs']}, {OXIDE_LIMITS['vgd']}, {OXIDE_LIMITS['vds']} V)")
    lines.append(f"cpu time {cpu_seconds:.0f} s in ngspice")
    figures = {
        "f_low_ghz": min(min(outcome["bottoms"]), min(outcome["tops"])) / 1e9,
        "f_high_ghz": max(max(outcome["bottoms"]), max(outcome["tops"])) / 1e9,
        "overlap_min_pct": float(np.min(outcome["overlaps"])),
        "fine_step_khz": max(outcome["steps"]) / 1e3,
    }
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corner = args.corner or spice.bench_corner()
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "dco" / f"bench_{corner}")
    try:
        outcome = run_bench(corner, work, args.jobs)
    except (spice.SimulationError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines, figures = report(corner, outcome, usage.ru_utime + usage.ru_stime)
    (work / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
