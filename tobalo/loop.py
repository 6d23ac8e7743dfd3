"""Closed-loop bench: a settling run on the phase model, then ten reference cycles on transistors."""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from tobalo import codes, cosim, dco, measure, spice

TARGET_HZ = 3.2e9
REF_HZ = 1e8
RATIO = 32
REF_PERIOD = 1 / REF_HZ

# settling run
START_FINE_OFFSET = 64
START_PHASE_ERROR = -2e-9
SETTLE_CYCLES = 850
WIDE_CYCLES = 400
SHIFT_CYCLES = 40
SHIFT_STEPS = 5
SETTLE_TAIL = 200
SETTLE_BOUND_PS = 10.0
# wide-gear gains as timing steps: 7 ps a cycle from the proportional path, 0.015 ps a cycle
# squared from the integrator, and at least 80 codes so that it outruns the 64-code start
WIDE_STEP_PS = 7.0
WIDE_RAMP_PS = 0.015
KP_WIDE_MIN = 80
NARROW_STEP_HZ = 16e3
KI_OVER_KP = 1 / 128
SETTLE_MAX_STEP = 50e-12
# sg13g2_buf_1 at a fan-out of one to four, typical (gate_delay)
DRIVER_DELAY = 60e-12

# transistor run
ALIGN_S = 14e-9
RELEASE_S = 17e-9
IN_LOCK_CYCLES = 10
ADC_RATIO = 8

ROOT = spice.ROOT
COSIM_LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"


class LoopError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# block runs

def search_band(work, corner, jobs):
    """Band that the logic's search would pick: binary over the six bits, then the neighbour."""
    def at_mid(band):
        return dco.frequency([dict(coarse=band, fine=512, frac=0, prop=codes.PROP_CENTRE)],
                             work / f"band{band}", corner)[0]

    band, seen = 0, {}
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        seen[trial] = at_mid(trial)
        if seen[trial] <= TARGET_HZ:
            band = trial
    if band not in seen:
        seen[band] = at_mid(band)
    neighbour = band + 1 if seen[band] < TARGET_HZ else band - 1
    if 0 <= neighbour < 64:
        if neighbour not in seen:
            seen[neighbour] = at_mid(neighbour)
        if abs(seen[neighbour] - TARGET_HZ) < abs(seen[band] - TARGET_HZ):
            band = neighbour
    return band, seen


def fit_dco(work, corner, jobs):
    """Phase-model coefficients of the chosen band from transistor runs of the whole DCO.

    The fine curve comes from transient runs at fine codes 0, 512 and 1023. The small units are
    too fine for a transient's frequency, so their weights come from the dco bench's bank deck,
    which gives each as a share of the fine LSB.
    """
    band, searched = search_band(work, corner, jobs)
    settings = [dict(coarse=band, fine=fine, frac=0, prop=codes.PROP_CENTRE) for fine in (0, 512, 1023)]
    runs = [dco.simulate(item, work / f"fit{item['fine']}", corner) for item in settings]
    f = [run["frequency_hz"] for run in runs]
    c2, c1, c0 = np.polyfit([0, 512, 1023], f, 2)
    lsb = c1 + 2 * c2 * 512
    bank_log = spice.run(dco.small_unit_deck(corner, round(runs[1]["common_mode_v"], 3)), work / "banks", "banks")
    ratios = dco.small_unit_ratios(bank_log)
    fit = dict(band=band, searched={str(k): v for k, v in searched.items()},
               c0=float(c0), c1=float(c1), c2=float(c2), lsb_hz=float(lsb),
               kfrac=float(ratios["frac"] * lsb), kprop=float(ratios["prop"] * lsb),
               f_fine0=float(f[0]), f_fine1023=float(f[2]),
               amplitude_v=runs[1]["amplitude_v"], common_mode_v=runs[1]["common_mode_v"])
    roots = np.roots([c2, c1, c0 - TARGET_HZ])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 1023.5]
    if not real:
        raise LoopError(f"band {band} does not reach {TARGET_HZ / 1e9} GHz "
                        f"({f[0] / 1e9:.4f} to {f[2] / 1e9:.4f} GHz)")
    fit["lock_code"] = float(real[0])
    return fit


def reference_source(phase_deg=0.0):
    # 100 MHz sine, 0.8 Vpp at the pin, from a 50 ohm source into the pad
    return (f"vref ref_src 0 sin(0 0.4 {REF_HZ:g} 0 0 {phase_deg:.6f})\n"
            "rref ref_src ref_in 50\n"
            "cpad ref_in 0 300f\n")


# settling run on the phase model

def gains(fit):
    unit = fit["kprop"] if fit["kprop"] > 0 else fit["lsb_hz"] / 32
    kp_narrow = int(min(48, max(1, round(NARROW_STEP_HZ / unit))))
    ki_narrow = max(1, round(kp_narrow / 32 * KI_OVER_KP * (1 << cosim.FRACTION_BITS)))
    code_ps = fit["lsb_hz"] / (TARGET_HZ * REF_HZ) * 1e12
    kp_wide = int(min(127, max(KP_WIDE_MIN, round(WIDE_STEP_PS / code_ps))))
    ki_wide = int(min(65535, round(WIDE_RAMP_PS / code_ps * (1 << cosim.FRACTION_BITS))))
    return dict(kp_wide=kp_wide, ki_wide=ki_wide, kp_narrow=kp_narrow, ki_narrow=ki_narrow,
                wide_cycles=WIDE_CYCLES, shift_cycles=SHIFT_CYCLES, shift_steps=SHIFT_STEPS)


def settling_deck(corner, fit, config, phase0, stop):
    lines = [f"settling run at {corner}, phase model of the dco and divider",
             spice.prelude(corner),
             f".include {ROOT / 'models' / 'dco_phase.spice'}",
             ".option method=trap",
             f"vdd vdd 0 {spice.corner(corner)['vdd']}",
             f".param vdd={spice.corner(corner)['vdd']}",
             reference_source(),
             "xref ref_in ref_clk vdd 0 ref_buffer",
             "xbbpd ref_clk fb_p fb_n early vdd 0 bbpd",
             "xb_ref_clk ref_clk_logic ref_clk vdd 0 sg13g2_buf_1",
             "xb_early early_logic early vdd 0 sg13g2_buf_1",
             f"vrst rst_src 0 pwl(0 0 {2 * REF_PERIOD + 3e-9:g} 0 {2 * REF_PERIOD + 3.1e-9:g} "
             f"{spice.corner(corner)['vdd']})",
             "xb_rst rst_logic rst_src vdd 0 sg13g2_buf_1"]
    # The bank drivers are folded into the bridges' delay here, because the phase model reads
    # only the control levels and 552 more transistors would slow the run tenfold.
    lines += cosim.instance_lines(str(COSIM_LIBRARY), "ref_clk_logic", "rst_logic", "early_logic",
                                  config, "lg_", output_delay=cosim.OUTPUT_DELAY + DRIVER_DELAY)
    lines.append(spice.wrap(codes.nets("lg_") + ["fb_p", "fb_n", "vdd", "0", "dco_phase"], "xdco"))
    lines.append(f"+ c0={fit['c0']:.9g} c1={fit['c1']:.9g} c2={fit['c2']:.9g} "
                 f"kfrac={fit['kfrac']:.9g} kprop={fit['kprop']:.9g} fref={REF_HZ:g} ratio={RATIO}")
    lines.append(f".ic v(xdco.phase)={phase0:.9g}")
    lines.append(f".tran 1n {stop:g} 0 {SETTLE_MAX_STEP:g}")
    lines.append(".control\nset num_threads=1\nset numdgt=15\nrun\n"
                 "wrdata settle.txt v(ref_clk) v(xdco.phase) v(early_logic) v(ref_clk_logic) "
                 "v(xdco.n_fine) v(xdco.n_frac) v(xdco.n_prop)\n.endc\n.end\n")
    return "\n".join(lines)


def ref_buffer_phase(work, corner):
    """Delay of ref_clk's rising edge after the source's rising zero crossing, modulo a period."""
    vdd = spice.corner(corner)["vdd"]
    deck = "\n".join([
        f"reference buffer delay at {corner}", spice.prelude(corner),
        f"vdd vdd 0 {vdd}", reference_source(),
        "xref ref_in ref_clk vdd 0 ref_buffer",
        "xbbpd ref_clk vss vdd early vdd 0 bbpd",
        "vss vss 0 0",
        "xb_ref_clk ref_clk_logic ref_clk vdd 0 sg13g2_buf_1",
        ".option method=trap",
        f".tran 5p {8 * REF_PERIOD:g}",
        ".control\nset num_threads=1\nset numdgt=15\nrun\nwrdata ref.txt v(ref_clk)\n.endc\n.end\n"])
    spice.run(deck, work, "ref_buffer")
    t, (v,) = measure.read_wrdata(work / "ref.txt", 1)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges > 3 * REF_PERIOD]
    if len(edges) < 3:
        raise LoopError("the reference buffer gave fewer than three clock edges")
    return float(np.mean(np.mod(edges, REF_PERIOD)))


def divided_edge_errors(t, phase, ref_edges):
    """Phase model's divided edge less each reference edge, from the model's own phase state.

    The model's edge is due where fref t + phase is whole. Reading it from the state, not from
    the interpolated waveform, keeps the time step out of the figure.
    """
    total = REF_HZ * ref_edges + np.interp(ref_edges, t, phase)
    lead = (np.round(total) - total) / REF_HZ
    for _ in range(2):
        at = ref_edges + lead
        total = REF_HZ * at + np.interp(at, t, phase)
        lead += (np.round(total) - total) / REF_HZ
    return lead


def settle(work, corner, fit):
    config = dict(gains(fit), narrow_start=0, coarse_start=fit["band"],
                  integ_start=cosim.integ_word(int(round(fit["lock_code"])) + START_FINE_OFFSET, 0.5))
    delay = ref_buffer_phase(work / "ref", corner)
    # the divided edge is due when fref t + phase is whole; start it 2 ns early of ref_clk
    phase0 = -(delay + START_PHASE_ERROR) * REF_HZ
    stop = SETTLE_CYCLES * REF_PERIOD + 2e-9
    spice.run(settling_deck(corner, fit, config, phase0, stop), work / "settle", "settle", timeout=3 * 3600)
    t, (ref_clk, phase, early, clock, n_fine, n_frac, n_prop) = measure.read_wrdata(work / "settle" / "settle.txt", 7)
    vdd = spice.corner(corner)["vdd"]
    ref_edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > 3 * REF_PERIOD) & (ref_edges < t[-1] - REF_PERIOD)]
    errors = divided_edge_errors(t, phase, ref_edges)
    # the decision of reference edge j is the retimed output seen at edge j + 1
    logic_edges = measure.crossings(t, clock, vdd / 2, "rise")
    sample = [np.interp(logic_edges[np.searchsorted(logic_edges, edge) + 1], t, early) for edge in ref_edges]
    decisions = (np.array(sample) > vdd / 2).astype(int)
    # The detector locks where its aperture centres on the divided edge, some tens of ps after
    # ref_clk's mid-swing crossing, so errors are judged about the tail's median, the lock point.
    lock_point = float(np.median(errors[-SETTLE_TAIL:]))
    result = measure.settled((errors - lock_point) * 1e12, decisions, SETTLE_TAIL, SETTLE_BOUND_PS)
    agree = np.mean((errors < lock_point) == (decisions == 1))
    end = t[-1] - 1e-9
    fine = int(round(np.interp(end, t, n_fine)))
    frac = int(round(np.interp(end, t, n_frac)))
    return dict(config=config, ref_delay_s=delay, lock_point_ps=lock_point * 1e12, settled=result.settled, worst_ps=result.worst_ps,
                early_share=result.early_share, settling_cycles=result.settling_cycles,
                decision_agreement=float(agree), fine_end=fine, frac_end=frac,
                prop_end=float(np.interp(end, t, n_prop)),
                errors_ps=(errors * 1e12).round(3).tolist(), decisions=decisions.tolist())


# ten reference cycles on transistors

def transistor_deck(corner, config, lock_point):
    """Every block on transistors, started at the locked codes and brought into phase mid-run.

    The run stops at ALIGN_S with the logic held in reset, reads how far the first divided edges
    sit from the detector's lock point, shifts the reference's phase by that much and resumes.
    The reset is released at RELEASE_S, and ten reference cycles follow.
    """
    vdd = spice.corner(corner)["vdd"]
    adc = [(ADC_RATIO >> bit) & 1 for bit in range(5, -1, -1)]
    stop = RELEASE_S + (IN_LOCK_CYCLES + 1.5) * REF_PERIOD
    lines = [f"ten reference cycles on transistors at {corner}",
             spice.prelude(corner),
             spice.parent("dco"), spice.parent("divider"), spice.parent("code_drivers"), spice.parent("pll"),
             ".option method=trap",
             f"vdd vdd 0 {vdd}",
             f"vdd_dco vdd_dco 0 {vdd}",
             f".param vdd={vdd}",
             "* reference whose phase the alignment step sets, 0.8 Vpp at the pin through 50 ohm",
             "vphase ref_phase 0 dc 0",
             f"bref ref_src 0 v = 0.4*sin(2*pi*{REF_HZ:g}*time + v(ref_phase))",
             "rref ref_src ref_in 50",
             "cpad ref_in 0 300f",
             f"vrst rst_src 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 0.1e-9:g} {vdd})",
             "xb_rst rst_logic rst_src vdd 0 sg13g2_buf_1",
             "* adc clock input: a kit buf_8 and its wire",
             "xadc adc_load_out adc_clk vdd 0 sg13g2_buf_8",
             "cwire_adc adc_clk 0 100f",
             "* the same differential charge kick as the dco bench starts the tank near its amplitude",
             f"ikick xpll.tank_n xpll.tank_p pulse(0 {dco.KICK_MA}m 10p 10p 10p {dco.KICK_PS}p 1)"]
    lines += cosim.instance_lines(str(COSIM_LIBRARY), "ref_clk_logic", "rst_logic", "early_logic",
                                  config, "lg_")
    ports = (["ref_in", "adc_clk", "vdd", "ref_clk_logic", "early_logic"]
             + ["vdd" if bit else "0" for bit in adc] + ["vdd"] + codes.nets("lg_") + ["vdd_dco", "vdd", "0", "pll"])
    lines.append(spice.wrap(ports, "xpll"))
    # d_cosim drives every code at 0 at the operating point, and the open coarse branches charge
    # through their bias resistors for hundreds of ns once the start codes arrive, so their
    # nodes start at the level that the start band holds them at
    band = config["coarse_start"]
    for bit in range(6):
        level = vdd if (band >> bit) & 1 else 0.0
        lines.append(f".ic v(xpll.xdco.xcoarse.p{bit})={level} v(xpll.xdco.xcoarse.n{bit})={level}")
    half = vdd / 2
    lines.append(f".tran 5p {stop:g}")
    lines.append(f""".control
set num_threads=1
set numdgt=15
stop when time > {ALIGN_S:g}
run
meas tran fb_edge when v(xpll.fb_p)={half} rise=LAST
meas tran ref_edge when v(xpll.ref_clk)={half} rise=LAST
let lead = fb_edge - ref_edge - {lock_point:.6g}
let lead = lead - {REF_PERIOD:g} * floor(lead / {REF_PERIOD:g} + 0.5)
let shift = -2 * pi * {REF_HZ:g} * lead
echo "alignment lead $&lead s, phase shift $&shift rad"
alter vphase dc = $&shift
delete all
resume
wrdata pll.txt v(xpll.tank_p)-v(xpll.tank_n) v(xpll.fb_p)-v(xpll.fb_n) v(early_logic) v(ref_clk_logic) v(xpll.ref_clk) i(vdd)+i(vdd_dco) v(adc_clk)
.endc
.end
""")
    return "\n".join(lines)


def read_transistor_run(path, vdd):
    t, (tank, fb, early, clock, ref_clk, supply, adc_clk) = measure.read_wrdata(path, 7)
    return dict(t=t, tank=tank, fb=fb, early=early, clock=clock, ref_clk=ref_clk, supply=supply,
                adc_clk=adc_clk, dco_edges=measure.crossings(t, tank, 0.0, "rise"),
                fb_edges=measure.crossings(t, fb, 0.0, "rise"),
                ref_edges=measure.crossings(t, ref_clk, vdd / 2, "rise"),
                logic_edges=measure.crossings(t, clock, vdd / 2, "rise"))


def in_lock(work, corner, fit, settled_run):
    vdd = spice.corner(corner)["vdd"]
    # The ten cycles run in the wide gear. After its start-up kick the transistor DCO still drifts
    # by tens of kHz a ns, which the narrow gear's 16 kHz step cannot hold for ten cycles, while
    # the wide gear's step of about 2 MHz holds it and shows each correction well above the drift.
    config = dict(settled_run["config"], narrow_start=0, wide_cycles=(1 << 16) - 1,
                  integ_start=cosim.integ_word(settled_run["fine_end"], settled_run["frac_end"] / 16 + 1 / 32))
    lock_point = settled_run["lock_point_ps"] * 1e-12
    log = spice.run(transistor_deck(corner, config, lock_point), work / "lock", "pll", timeout=4 * 3600)
    if "alignment lead" not in log or "no such variable" in log:
        raise LoopError("the alignment step found no divided or reference edge")
    run = read_transistor_run(work / "lock" / "pll.txt", vdd)

    # every divided period of the in-lock cycles holds 32 dco periods
    fb_edges = run["fb_edges"][run["fb_edges"] > RELEASE_S - REF_PERIOD]
    counts = measure.counts_between(run["dco_edges"], fb_edges)
    wrong_counts = int(np.count_nonzero(counts != RATIO))

    # decision of each reference edge after release, and the dco frequency of the cycle after it
    ref_edges = run["ref_edges"][run["ref_edges"] > RELEASE_S]
    logic = run["logic_edges"]
    decisions, frequencies, errors = [], [], []
    for edge in ref_edges[:-1]:
        following = logic[logic > edge + 1e-9]
        if len(following) == 0:
            break
        decisions.append(int(np.interp(following[0], run["t"], run["early"]) > vdd / 2))
        window = run["dco_edges"][(run["dco_edges"] > edge + 1.5e-9) & (run["dco_edges"] < edge + REF_PERIOD)]
        if len(window) < 10:
            raise LoopError(f"too few dco edges in the reference cycle from {edge:.3e} s")
        slope = np.polyfit(np.arange(len(window)), window, 1)[0]
        frequencies.append(1 / slope)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        errors.append((nearest - edge - lock_point) * 1e12)
    decisions = np.array(decisions)
    frequencies = np.array(frequencies)
    tolerance = 0.5 * config["kp_wide"] * fit["lsb_hz"]
    wrong_signs = measure.correction_signs(decisions, frequencies, delay=1, tolerance_hz=tolerance)
    flips = int(np.count_nonzero(np.diff(decisions) != 0))

    window = (run["t"] >= RELEASE_S) & (run["t"] <= RELEASE_S + IN_LOCK_CYCLES * REF_PERIOD)
    current = -np.trapezoid(run["supply"][window], run["t"][window]) / (run["t"][window][-1] - run["t"][window][0])
    adc_edges = measure.crossings(run["t"], run["adc_clk"], vdd / 2, "rise")
    adc_edges = adc_edges[adc_edges > ALIGN_S]
    return dict(config=config, counts=counts.tolist(), wrong_counts=wrong_counts,
                cycles=len(decisions), decisions=decisions.tolist(),
                frequencies_hz=frequencies.tolist(), phase_errors_ps=errors,
                tolerance_hz=tolerance, proportional_flips=flips, wrong_signs=wrong_signs,
                supply_ma=current * 1e3, power_mw=current * vdd * 1e3,
                adc_frequency_hz=float((len(adc_edges) - 1) / (adc_edges[-1] - adc_edges[0]))
                if len(adc_edges) > 2 else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.bench_corner())
    parser.add_argument("--work", default=None)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        spice.corner(args.corner)
        spice.kit_root()
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not COSIM_LIBRARY.is_file():
        print(f"error: {COSIM_LIBRARY} is missing; run make cosim", file=sys.stderr)
        return 2
    work = Path(args.work) if args.work else spice.work_folder(ROOT / "build" / "loop" / args.corner)
    work.mkdir(parents=True, exist_ok=True)

    started = time.time()
    fit = fit_dco(work / "dco", args.corner, args.jobs)
    fit_cpu = child_cpu_seconds()
    settling = settle(work, args.corner, fit)
    settle_cpu = child_cpu_seconds() - fit_cpu
    lock = in_lock(work, args.corner, fit, settling)
    lock_cpu = child_cpu_seconds() - fit_cpu - settle_cpu

    # a run whose decisions never change shows no correction at all, which counts as a fault
    shown = int(lock["proportional_flips"] == 0)
    faults = int(not settling["settled"]) + lock["wrong_counts"] + lock["wrong_signs"] + shown
    summary = dict(corner=args.corner, fit=fit, settling=settling, in_lock=lock,
                   cpu_s=dict(fit=fit_cpu, settling=settle_cpu, in_lock=lock_cpu),
                   wall_s=time.time() - started, lock_faults=faults)
    (work / "loop.json").write_text(json.dumps(summary, indent=1))

    print(f"band {fit['band']}, fine LSB {fit['lsb_hz'] / 1e3:.2f} kHz, lock code {fit['lock_code']:.1f}, "
          f"prop unit {fit['kprop']:.0f} Hz, frac unit {fit['kfrac']:.0f} Hz")
    print(f"settling run: settled {settling['settled']}, from cycle {settling['settling_cycles']}, "
          f"worst {settling['worst_ps']:.2f} ps in the last {SETTLE_TAIL} cycles, "
          f"early share {settling['early_share']:.2f}")
    print(f"in-lock run: {lock['cycles']} cycles, counts {lock['counts']}, decisions {lock['decisions']}, "
          f"{lock['proportional_flips']} proportional flips, {lock['wrong_signs']} of wrong sign")
    print(f"cpu seconds: fit {fit_cpu:.0f}, settling {settle_cpu:.0f}, in-lock {lock_cpu:.0f}")
    print(f"lock_faults = {faults}")
    print(f"power_mw = {lock['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
