# Tobalo

Tobalo is a 3.2 GHz bang-bang digital PLL for the IHP SG13G2 process at 1.2 V. It clocks the
pipelined ADC of a mixed-signal receiver with a programmable 100 to 400 MHz sample clock near
50% duty. A 100 MHz reference and a feedback division of 32 set an NMOS cross-coupled LC DCO to
3.2 GHz. A second instance of the same divider gives the ADC clock at ratios 8 to 32.

The loop is linearised around a sense-amplifier bang-bang detector and a proportional-integral
filter whose proportional path moves attenuated units of 1/32 of a fine LSB. The integrator's
top fraction bits drive units of 1/16 LSB, so the integral path's quantum stays below the
proportional step at every corner. The dividers are the modular 2/3-cell chain of *A
Programmable Frequency Divider Having a Wide Division Ratio Range, and Close-to-50% Output
Duty-Cycle* (Zhang, 2007, sections 3.1 to 3.3) carried from 0.18 um and 1.8 V to 1.2 V, with a
CML first cell.

## Block diagram

```
 ref_in ──50 Ω── ref_buffer ──ref_clk──┬──────────► bbpd.clk ──► early (retimed on the falling edge)
                                       │                               │
 fb_p, fb_n (100 MHz) ─────────────────┴──────────► bbpd.data          ▼
        ▲                                                 pll_ctrl (SystemVerilog, on ref_clk)
        │                                                              │ coarse, fine, frac, prop
        │                                                              ▼ (one kit buffer a line)
 divider ÷32 ◄── dco_buffer ◄──┬── dco: dco_core, coil, coarse, fine and small banks ◄── bias
                              └── dco_buffer ──► divider ÷8..32 ──► adc_clock_driver ──► adc_clk
```

| block | file | function |
|---|---|---|
| `ref_buffer` | `circuits/ref_buffer.spice` | cap_cmim coupling, self-biased inverter with rhigh feedback on an rppd-fed reservoir, inverter chain |
| `bbpd` | `circuits/bbpd.spice` | StrongARM sense amplifier, latch, kit flip-flop retiming on the falling edge |
| `bias` | `circuits/bias.spice` | two constant-gm references with start-up, one on rppd for the DCO and one mostly on rsil for the CML cells and buffers, current outputs to local mirrors |
| `dco_core` | `circuits/dco_core.spice` | NMOS cross-coupled pair, PMOS tail into the coil's centre tap, tail-gate filter of 330 kohm into 20 pF with a start-up bypass (`tail_bypass`) |
| coil | `models/coil.spice` | centre-tapped pi model, about 1 nH differential, Q of 10 at 3.2 GHz |
| `dco_coarse_bank` | `circuits/dco_coarse_bank.spice` | binary cap_cmim bank with NMOS switches |
| `dco_fine_bank` | `circuits/dco_fine_bank.spice` | MOS varactors, six binary bits and fifteen segments of 64 units |
| `dco_small_bank` | `circuits/dco_small_bank.spice` | 15 frac units of 1/16 LSB and 96 prop units of 1/32 LSB |
| `dco_buffer` | `circuits/dco_buffer.spice` | CML buffer with rppd loads, one for each divider |
| `cml_cell23` | `circuits/cml_cell23.spice` | first 2/3 cell in CML |
| `cml_to_cmos` | `circuits/cml_to_cmos.spice` | level shifter to CMOS |
| `tspc_cell23` | `circuits/tspc_cell23.spice` | 2/3 cell for stages 2 to 4, with a `stop` input that holds a cell off the chain |
| `divider_control` | `circuits/divider_control.spice` | ratio word, half adder of S0 and the toggle, range extension, output select (the toggle flop, or at 15 and 31 the on-edge cell's inverted `mod_out`) |
| `toggle_flop` | `circuits/toggle_flop.spice` | final divide-by-2 with complementary outputs |
| `adc_clock_driver` | `circuits/adc_clock_driver.spice` | buffer chain into the ADC clock input |
| `loop_filter` | `rtl/loop_filter.sv` | proportional-integral filter with two gears, the part of the logic that runs in the loop bench |
| `pll_ctrl` | `rtl/pll_ctrl.sv` and the other modules in `rtl/` | whole control logic: start-up sequencer, band search by counting, fine-step measurement, gain trim, lock detection, reference monitor, registers and the ADC ratio register |

The parents `circuits/dco.spice`, `circuits/divider.spice`, `circuits/code_drivers.spice` and
`circuits/pll.spice` instantiate leaves only. The last two are written by
`python3 -m tobalo.netlists`. The logic is described in `doc/logic.rst`. Only `loop_filter`
runs in the loop bench, through `d_cosim` and the wrapper `rtl/pll_ctrl_cosim.sv`. The whole of
`pll_ctrl` runs in the cycle mode (`tobalo/cycle.py`), which steps the Verilated RTL once a
reference cycle around a phase-domain DCO, divider and detector. The `logic` bench and the
`model` bench use it. The logic is not synthesised yet.

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated
wire loads) or from the model built on schematic block runs, as its row says. The divider's first
two cells, `cml_cell23` and `tspc_cell23`, are drawn and signed off on their extracted netlists
(see Layout), but the loop and ADC clock benches still simulate their schematics, which no longer
carry estimated wire loads (`layout-cells-in-loop` in `signoff/pending`). Jitter and phase noise are estimates from
simulated device noise and sensitivities, since ngspice has no periodic noise analysis and its
devices are silent in transient.

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest DCO frequency (GHz) | 2.901 | 2.790 | 3.021 | at most 3.14 | `dco` bench, schematic, CI run of 5068281 |
| highest DCO frequency (GHz) | 3.559 | 3.451 | 3.673 | at least 3.26 | `dco` bench, schematic, CI run of 5068281 |
| smallest band overlap, fitted pairs net of the fit error (%) | 33.1 | 22.3 | 45.9 | at least 20 | `dco` bench, schematic, CI run of 5068281 |
| largest fine step (kHz) | 32.3 | 31.3 | 41.3 | at most 50 | `dco` bench, schematic, CI run of 5068281 |
| largest fine-bank carry step (LSB, kHz) | 1.03, 22.7 (63 to 64) | 1.11, 24.6 (31 to 32) | 1.20, 26.2 (63 to 64) | for the limit cycle | `dco` bench, lock band |
| small units against the fine LSB (frac, prop) | 1/16.05, 1/32.03 | 1/16.10, 1/32.54 | 1/16.09, 1/31.51 | within 3% over corners | `dco` bench |
| DCO pushing by tail current (MHz/mA) | -3.32 | -2.41 | -5.07 | for the noise model | `dco` bench, band 32 |
| DCO pushing by `vdd_dco` (MHz/V) | -22.7 | -19.3 | -31.1 | for the noise model | `dco` bench, band 32 |
| tail filter time constant (us) | 7.95 | 8.60 | 6.33 | settled before the first count by the bypass | `dco` bench, small-signal sweep of the filter |
| DCO step at the bypass's release (kHz), its first drift (Hz/ns) | -56.5, +7.1 | -37.3, +4.3 | -152.3, +24.1 | | `dco` bench, release run and pushing |
| loop bandwidth after trim (MHz) | 2.28 | 2.07 | 2.25 | 1.5 to 2.5 | `model` bench, seed nearest to leaving the window of five cycle-mode seeds, CI run of 5068281 |
| loop bandwidth over the five seeds (MHz), trimmed Kp | 2.11 to 2.28, 15 to 16 | 1.95 to 2.21, 17 to 19 | 2.25 to 2.26, 14 | | `model` bench |
| closed-loop peaking (dB) | 0.53 | 0.55 | 0.49 | at most 1.5 | `model` bench, CI run of 5068281 |
| integrated jitter 10 kHz to 50 MHz (ps rms, estimate) | 0.12 | 0.13 | 0.13 | at most 1.5 (stretch 1.2) | `model` bench, limit cycle included, CI run of 5068281 |
| limit cycle at the largest fine carry (ps pk-pk) | 0.14 | 0.16 | 0.16 | at most 1 | `model` bench, noiseless narrow gear, CI run of 5068281 |
| reset to lock, with the bypass's release (us) | 405.85 | 405.85 | 405.85 | at most 500 | `model` bench, cycle mode of the RTL, CI run of 5068281 |
| free-running DCO at 1 MHz (dBc/Hz, estimate) | -121.9 | -121.6 | -121.5 | plan -117 | `model` bench, ISF, `.noise` and pushing |
| ADC clock loads breaking the load rule, every period to 2 ps of a whole count, ratios 8 to 32 and 31 to 15 and 15 to 31, each loaded from a lower and a higher one | 5 of 50 | 7 of 50 | 5 of 50 | 0 (not met) | `ratios` bench, schematic, CI run of 81f19a4 |
| largest ADC clock period error, ratios 8 to 32, second period after each load (ps) | 1.01 | 1.58 | 0.33 | at most 1 (project row, not met) | `ratios` bench, schematic, CI run of 81f19a4 |
| ADC clock duty at ratio 8, ten mismatch seeds, worst of three periods (%) | 50.06 to 50.56 | 49.92 to 50.69 | 49.88 to 50.41 | 49 to 51 | `duty` bench, schematic, CI run of 81f19a4 |
| ADC clock duty at ratio 32, ten mismatch seeds, worst of three periods (%) | 49.90 to 50.04 | 49.84 to 50.03 | 49.92 to 50.02 | 49 to 51 | `duty` bench, schematic, CI run of 81f19a4 |
| ADC clock duty at ratio 9, ten mismatch seeds, worst of three periods (%) | 44.53 to 44.99 | 44.16 to 44.82 | 44.56 to 44.84 | 43.94 to 44.94 (stretch) | `duty` bench, schematic, CI run of 81f19a4 |
| ADC clock duty at ratio 15, worst of three periods (%) | 52.18 | 51.90 | 52.63 | 45 to 55 (project row) | `duty` bench, schematic, no mismatch, CI run of 81f19a4 |
| ADC clock duty at ratio 31, worst of three periods (%) | 51.00 | 50.83 | 51.22 | 45 to 55 (project row) | `duty` bench, schematic, no mismatch, CI run of 81f19a4 |
| ADC clock periods missing or wrong at ratios 32, 31, 15 and 8, ss, 1.14 V, -40 C, wcs | | 0 of 12 | | 0 (project row) | `adc_crossing` bench, schematics of the first two cells, CI run of 5068281; the drawn `cml_cell23` gives no ADC clock here (design review K1) |
| the same at ff, 1.14 V, 125 C, bcs | | | 0 of 12 | 0 (project row) | `adc_crossing` bench, schematic, CI run of 5068281 |
| ten cycles on transistors: divided periods of 32 DCO periods | 10 of 10 | 10 of 10 | 10 of 10 | every one | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| ten cycles on transistors: decision changes, each moving the DCO the right way by more than half the narrow step | 1 (+31.8 kHz) | 1 (+31.4 kHz) | 1 (-34.3 kHz) | at least one | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| ten cycles on transistors: corrections of the wrong sign | 0 | 0 | 0 | 0 | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| ten cycles on transistors: phase error about the detector zero (ps) | -0.64 to -0.02 | -0.43 to 0.45 | 0.03 to 0.58 | | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| ten cycles on transistors: DCO drift with the code steps taken out (Hz/ns) | 7 | 7 | 0 | 30 to 40 (design review C1) | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 81f19a4 |
| ten cycles on transistors: `ref_clk` delay drift a cycle (ps) | -0.069 | -0.079 | +0.033 | | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| ten cycles on transistors: largest frequency change between cycles with the decision repeated (kHz) | 0.4 | 0.3 | 0.8 | under half the narrow step (8 kHz) | `loop` bench, in-lock run with the ADC path at ratio 8, CI run of 5068281 |
| `loop.lock_faults` (settling run, ten cycles) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 | `loop` bench, CI run of 81f19a4 |
| settling after a 20 ps reference step, within 2 ps: settling deck, cycle mode (cycles) | 212, 205 | 197, 190 | 357, 361 | | `loop` bench, step stage (schematic blocks, phase-model DCO), CI run of 5068281 |
| `loop.settle_error_pct` | 3.30 | 3.55 | 1.12 | at most 20 | `loop` bench, step stage, CI run of 5068281 |
| `loop.step_record_gap_pct`: largest gap of the two records' 16-cycle means after the step, each about its own lock point | 4.47 | 4.92 | 5.57 | at most 10 (project row) | `loop` bench, step stage, CI run of 5068281 |
| the same within 1 ps: settling deck, cycle mode (cycles), apart (%) | 323, 332, 2.8 | 308, 345, 12.0 | 402, 402, 0.0 | | `loop` bench, step stage, CI run of 5068281 |
| supply power in lock, ADC ratio 8 (mW) | 30.16 | 25.64 | 37.93 | at most 90 (typical) | `loop` bench, ten cycles with the ADC path on transistors, CI run of 81f19a4 |
| failed checks of the logic bench | 0 | | | 0 | `logic` bench, cycle mode of the RTL (no corner) |
| logic outputs unknown after reset | 0 | | | 0 | `logic` bench, Icarus (no corner) |
| detector flip point after the clock edge (ps) | 47.6 | 57.5 | 40.3 | static offset | `bbpd_tb` |
| reference buffer added jitter (fs rms, estimate) | 186 | 238 | 145 | 300 (budget) | `ref_buffer_tb`, driven by a 100 MHz sine of 0.8 V peak to peak from 50 ohm, from `.noise` and the edge slope |
| reference buffer supply current (uA) | 254 | 214 | 355 | 500 (budget) | `ref_buffer_tb` |

Rows that name the CI run of commit 81f19a4 or 5068281 come from `.ci/run` of that commit on a clean clone
with an empty HOME. The five-seed bandwidth row comes from the sign-off run of commit 3f3447d, the `logic` figures from `signoff sim signoff/tobalo.toml logic`, the
`ref_buffer_tb` figures from `signoff sim` of that bench at each corner on this reference buffer,
and the `bbpd_tb` figures from the sign-off run of commit 136b28a, whose detector this tree keeps.
The sign-off run repeats every bench at every corner with the same fixed seeds.
The CI run of 81f19a4 ended in `SIGNOFF FAIL` only because two rows that it met
(`lock_every_corner` and `adc_duty_ratio32`) still stood in `signoff/pending`; they were then taken
off the list (design notes).

The model linearises the bang-bang detector from the rms jitter at its input, which it solves
together with the loop's output jitter and the limit cycle. The reference buffer's share of that
jitter holds for the drive of `ref_buffer_tb`, a 100 MHz sine of 0.8 V peak to peak from 50 ohm.
The DCO's noise comes from an impulse sensitivity function (20 charge kicks in one transient) and
`.noise` at 24 bias points of the cycle, with the tail and bias noise carried through the measured
pushing. Bandwidth, peaking and lock time come from the gains that the logic's trim sets in the
cycle mode of the Verilated RTL, at five seeds, and the figure is the seed nearest to leaving the
window. The trim sets Kp between 14 and 19 prop units over the seeds and corners, and every seed
lands inside the window at every corner. The DCO's tail-gate filter (330 kohm of rhigh into 20 pF,
a corner near 20 kHz) keeps the bias block's noise and the mirror diode's flicker out of the tail,
so the free-running DCO's noise at 1 MHz lies 4.5 to 4.9 dB below the plan's figure. A bypass
across the filter resistor, closed by the sequencer through its 5 us start-up wait, lets the DCO
start in time for the band search. Its release leaves the DCO some 37 to 152 kHz below its settled
frequency, relaxing with the filter's time constant, and the cycle mode carries that step into the
lock time. The `dco` and `model` benches fold the identical units of the small bank and the fine
segments into one instance a control level (`tobalo/fold.py`, from the netlist that the bench
simulates, with a bank left whole and the reason printed under a mismatch corner, with a drawn or
extracted view, or when its units differ), which cuts their CPU time about sevenfold and moves
their figures by the step control's own noise (up to 4e-5 of a band end at fast). The DCO benches
start every transient just after the bypass's release, with the slow nodes built from the operating
point, a small-signal sweep of the filter and a short release run, since six time constants of the
filter would cost hours of transient a corner.

The ADC divider takes a new ratio word at the end of a count. Kit latches hold the word while
`load` is high, and flops clocked from a buffered `modulus1` pass it to the chain. The stage clocks pass the kit's
clock gate, and a stopped `tspc_cell23` holds its nodes through its `stop` input (60 nA at slow,
with counts of 2.99 and 3.00 after the restart, `tspc_hold_tb` by `signoff sim`). At 15 and 31
the ADC clock is the inverse of the on-edge cell's `mod_out`, high for k + 1 of 2k + 1 input
periods (53.3% and 51.6%), and the toggle flop stops low there. Section 3.4 of the divider's
source takes the pulse itself, k/(2k + 1), but that pulse rises four input periods before the
count's end, and a load launched from it took the word one count late (design notes, "ADC
divider rework back in the tree"). The `ratios` bench loads every ratio from 8 to 32 once from a
lower and once from a higher ratio, with `load` launched by a kit flop on the ADC clock as the
logic launches it, and judges the load period (at least the shorter of the two ratios) and the
two periods after it (the new ratio). The period error is read from the second period after each
load, since the first after a switch between the toggle and the pulse output runs 1 to 5 ps off
(design review P1).

The ADC benches place the bias block and drive `dco_buffer` with the tank's swing at the corner,
read in the same bench run from one DCO transient at band 32 started at its operating point (0.81
V differential at typical, 1.2% above a settled start). A project row holds the period error to 1
ps, the deterministic jitter that the specification allows the limit cycle. The duty bench reads
three successive periods and reports the one farthest from the ratio's own duty: 50% at even
ratios, (N + 1)/(2N) at 15 and 31 and (N - 1)/(2N) at the other odd ratios. The `adc_crossing` bench counts
ratios 32, 31, 15 and 8 at two crossings of the operating range, each a project row at one corner.
With a single constant-gm reference the ADC clock stopped at ss, 1.14 V and -40 C with wcs
passives (10 of 12 periods missing or wrong), because the reference gave 63.5 uA there and
`cml_cell23` barely swung (design review M9). The CML cells and buffers now take their current
from a second reference whose source resistor is mostly rsil, 134 uA at typical, 99 uA at slow
and cold and 178 uA at fast and hot, while the DCO's output stays on the rppd reference at 200 to
212 uA (`bias_tb` by `signoff sim`). In the CI run of commit 5068281, on the reworked
divider, the `adc_crossing` bench counted every period of ratios 32, 31, 15 and 8 at both
crossings (`adc_clock_slow_cold` and `adc_clock_fast_hot_low_supply`).

The step stage of the loop bench repeats the settling deck's blocks in the narrow gear, started
at the settled codes, with 0.5 ps rms of white jitter (seed 7) and a 20 ps step put into the
reference source, and runs the cycle mode of the RTL with the same fitted DCO, reference edges
and step. Both records are judged by one rule: the settling time is the first cycle after the
step from which every 16-cycle mean of the error stays within 2 ps (a tenth of the step) of the
median of the last 64 cycles. The same figure within 1 ps is printed beside it, where the
overshoot of about 1 ps lies at the band's edge and the two records part by up to 45%.

The settling run uses the phase model of the DCO and divide-by-32 (`models/dco_phase.spice`),
fitted at the corner to transistor runs of the whole DCO started settled, with the reference
buffer and the detector on transistors and the filter's RTL through `d_cosim`. The ten cycles
that follow have every block on transistors, the ADC divider and its driver at ratio 8 into a kit
buf_8 and 100 fF included, and run in the narrow gear at a 3 ps maximum time step, since the
trapezoidal rule's frequency error follows the step and a varying step moved the DCO by 5 to 45
kHz from cycle to cycle. The DCO starts with its tail settled, from one probe run on the fit's
settled state. While reset is held the deck corrects the integrator's start word twice from the
measured frequency, then places two trial reference edges a period apart against the divided
edges with the detector clocked. Their difference is the phase walk with the codes held, and the
first aligned edge is placed 0.25 ps outside the detector zero's bracket on the side from which
that walk carries it towards the zero, after the start has been moved by the second trial edge's
miss. A decision change must move the DCO by more than
half the narrow step the right way, and a repeated decision must not move it the wrong way.
`loop.settle_faults` counts the settling run's faults and `loop.in_lock_faults` the ten cycles',
and `loop.lock_faults` is their sum. The locked power comes from the ten cycles.

The settling verdict is a lock criterion derived from the loop's gains. With the phase held, the
early share over the last 200 cycles lies half the integrator's offset over the proportional step
away from one half, and that offset decays over Kp / Ki steps (about 127 cycles in the narrow
gear), so a locked loop's share stays within about 0.3 of one half. The verdict also holds every
error of the tail within 10 ps, its walk within 2 ps and at least four hunt periods in it. The
in-lock run starts the DCO's tail gate and coarse nodes where the in-lock deck's own shunts put
them, and places `ctap` from two short trials 1 mV apart where the DCO deck under those options
holds its frequency. In the CI run of commit 81f19a4 the settling run and the ten cycles gave no
fault at any corner, so `lock_typical` and `lock_every_corner` are met (early shares 0.55, 0.35
and 0.53 against reaches of 0.29 to 0.31), the in-lock drift read 7, 7 and 0 Hz/ns, and the
locked power 30.16 mW at typical with every ADC period 8 DCO periods. `loop.settle_error_pct`
reads 3.30, 3.55 and 1.12% and `loop.step_record_gap_pct` 4.47, 4.92 and 5.57% at typical, slow
and fast.

![DCO bands at typical](doc/plots/tuning_typical.png)

![settling run at typical](doc/plots/lock_typical.png)

![phase noise by source at typical, model, estimate](doc/plots/phase_noise_typical.png)

The tuning and settling plots are written by `python3 -m tobalo.plots` (`make plots`) from the
records of `make dco` and `make loop-step` at typical, schematic, at commit 3d40b2e. The phase-noise
plots of each corner (`doc/plots/phase_noise_CORNER.png`) are written by the `model` bench run by
hand (`python3 -m tobalo.model --corner CORNER`) at commit c9a2ba8, from schematic block runs,
and are estimates. Each plot's caption names the commit of its runs.

### Layout

The two cells that run fastest are drawn by short gdstk scripts in `layout/` on the kit's PCells
(`make layout` writes the GDS under `build/layout/`). `cml_cell23` is drawn for matching, with
interdigitated pairs, common-centroid tail mirrors and symmetric load resistors, though the
swallow pair's drain on `out_p` leaves its outputs unequal (design review K11). Each cell has its
own sign-off configuration with KLayout DRC on the kit's deck, LVS by netgen on Magic's
extraction, and one row on the extracted cell.

| cell | size (um) | area (um2) | wiring (fF) | row | typical | slow | fast | run |
|---|---|---|---|---|---|---|---|---|
| `cml_cell23` | 100.52 x 85.81 | 8625.6 | 1148 | static swing against the schematic, every load, at most 10% | 0.028% | 0.011% | 0.047% | `signoff run signoff/cml_cell23.toml`, CI run of 81f19a4 |
| `tspc_cell23` | 29.18 x 23.96 | 699.15 | 109.1 | divides by 2 and 3 into a copy of itself, at least 1.8 GHz | 3.1 GHz | 2.225 GHz | 4.1 GHz | `signoff run signoff/tspc_cell23.toml` on a clean clone of 6411c43, 25 MHz steps |

The planted fault that draws one load resistor of `cml_cell23` 20% short reads 20.5 to 24.9% and is
caught by the swing row. That row is static, and the drawn `cml_cell23` does not yet divide by 2 at
3.2 GHz at slow: its 1148 fF of wiring (about 100 fF on each latch output, against the few fF that
the schematic carried) holds its outputs within 20 mV of each other there, while it divides at
typical and at 2.4 GHz at slow (design review K1, decks on the extracted netlist of 81f19a4). It
also gives no ADC clock at ss, 1.14 V, -40 C with wcs passives, where the same path with its
schematic divides (a deck of the ADC clock path at ratio 8 on the extracted cell). The cell must be
drawn again for speed before it can go back into the loop. The `tspc_cell23` row is met on its
extracted netlist but stays in `signoff/pending`, since its bench drives the cell through
`cml_to_cmos`, `dco_buffer` and the bias block, which are not drawn. The extracted `cml_cell23`
holds 246 devices against its schematic's 45, since each finger is its own device. With both cells
extracted, `divider_tb` found none of its measures at slow, and the first deck of the `ratios`
bench at slow ran 58 against 21.5 minutes (`signoff sim`, on a shared machine), so the loop's
configuration does not list the two layouts yet.

![cml_cell23 as drawn](doc/plots/layout_cml_cell23.png)

![tspc_cell23 as drawn](doc/plots/layout_tspc_cell23.png)

### CPU time

| bench | typical | slow | fast | plan's budget a corner |
|---|---|---|---|---|
| `dco` (28 to 32 transients with the banks folded, a bank deck, a carry deck, a release run and the filter's sweep) | 101 s | 94 s | 83 s | 8 min |
| `model` (DCO fit and lock band, carries, pushing, release, 20 kicks and `.noise` at 24 bias points with the banks folded, reference buffer and detector `.noise`, five cycle-mode seeds) | 166 s | 161 s | 159 s | 15 min |
| `ratios` (50 loads from below and above in four runs, one at a time, every period from the load's edge to two after the irregular one) | 4257 s | 4074 s | 4424 s | 18 min |
| `duty` (one DCO run and one deck a run, ten mismatch seeds at ratios 8, 32 and 9, one run at 15 and 31) | 2663 s in 32 runs | 2130 s in 32 runs | 2807 s in 32 runs | 1 min a run |
| `adc_crossing` (one DCO run and four decks a point at a 12 ps step, one at a time) | | 604 s at -40 C | 598 s at 1.14 V and 125 C | |
| `loop`: DCO fit; settling run beside the reference's start and the detector zero; ctap trials and ten transistor cycles with the ADC path beside the step response | 152, 870, 3118 s | 153, 842, 3220 s | 170, 918, 3204 s | |
| `logic` (37 cycle-mode cases and the Icarus reset test) | 35 s, 48 s with the library build | | | |

The `ratios`, `duty`, `adc_crossing` and `loop` times come from the CI run of commit 81f19a4 and
the `dco` and `model` times from that of 5068281. The sign-off command ran eight jobs at once on
the eight cores, so each figure carries the machine's load. The whole `.ci/run` of 81f19a4 took
87.0 minutes of wall time and 607 CPU minutes (user and system, by `/usr/bin/time`), against the
75 minutes it must stay under (`ci-cpu-time` in `signoff/pending`). The `loop` and `ratios`
benches, the longest jobs, now start first and run 70 to 75 minutes.

## Sign-off

The project needs `signoff` (on PATH as a tested command) for its sign-off. It runs every bench
of `signoff/tobalo.toml` at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. While any row stands in
`signoff/pending` the verdict is `SIGNOFF OPEN`, and that list says what is not met or not
built yet, with its reason.

## Running

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and ngspice, Verilator, Icarus,
Yosys, Magic, Netgen, KLayout and `signoff` must be on PATH. On a fresh machine two commands set up and run the main job
and then the tests:

```
make setup loop
make test
```

`make setup` installs the apt and Python packages (numpy, scipy, matplotlib, gdstk, klayout, pytest).
`make loop` runs the closed loop at `CORNER=typical` (or `slow`, `fast`). `make test` runs
pytest and then `signoff run` on each configuration in `signoff/`, and prints the pending list.

| target | what it does |
|---|---|
| `make tables` | sweeps sg13_lv_nmos and sg13_lv_pmos and writes the gm/ID and gate-delay tables to `tables/` |
| `make loop` | settling run on the fitted phase model, then ten reference cycles on transistors |
| `make loop-step` | the loop bench's DCO fit, settling run and step response against the cycle mode, without the transistor cycles |
| `make dco` | the DCO bench: tuning range, band overlap, fine step, small-unit ratios |
| `make cosim` | builds the d_cosim library of the logic with Verilator |
| `make rtl-lint` | Verilator lint and an Icarus compile of the RTL |
| `make model` | the model bench at every corner, or at `CORNER=`: bandwidth, peaking, jitter (an estimate), limit cycle and lock time |
| `make cycle` | builds the cycle-mode library of the logic with Verilator |
| `make layout` | draws `cml_cell23` and `tspc_cell23` into `build/layout/` |
| `make datasheet` | not built yet, and listed in `signoff/pending` |
