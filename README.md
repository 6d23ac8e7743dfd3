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
| `ref_buffer` | `circuits/ref_buffer.spice` | cap_cmim coupling, self-biased inverter with rhigh feedback, inverter chain |
| `bbpd` | `circuits/bbpd.spice` | StrongARM sense amplifier, latch, kit flip-flop retiming on the falling edge |
| `bias` | `circuits/bias.spice` | constant-gm reference on rppd with start-up, current outputs to local mirrors |
| `dco_core` | `circuits/dco_core.spice` | NMOS cross-coupled pair, PMOS tail into the coil's centre tap |
| coil | `models/coil.spice` | centre-tapped pi model, about 1 nH differential, Q of 10 at 3.2 GHz |
| `dco_coarse_bank` | `circuits/dco_coarse_bank.spice` | binary cap_cmim bank with NMOS switches |
| `dco_fine_bank` | `circuits/dco_fine_bank.spice` | MOS varactors, six binary bits and fifteen segments of 64 units |
| `dco_small_bank` | `circuits/dco_small_bank.spice` | 15 frac units of 1/16 LSB and 96 prop units of 1/32 LSB |
| `dco_buffer` | `circuits/dco_buffer.spice` | CML buffer with rppd loads, one for each divider |
| `cml_cell23` | `circuits/cml_cell23.spice` | first 2/3 cell in CML |
| `cml_to_cmos` | `circuits/cml_to_cmos.spice` | level shifter to CMOS |
| `tspc_cell23` | `circuits/tspc_cell23.spice` | 2/3 cell for stages 2 to 4 |
| `divider_control` | `circuits/divider_control.spice` | ratio word, half adder of S0 and the toggle, range extension |
| `toggle_flop` | `circuits/toggle_flop.spice` | final divide-by-2 with complementary outputs |
| `adc_clock_driver` | `circuits/adc_clock_driver.spice` | buffer chain into the ADC clock input |
| `loop_filter` | `rtl/loop_filter.sv` | proportional-integral filter with two gears, the part of the logic that runs in the loop bench |
| `pll_ctrl` | `rtl/pll_ctrl.sv` and the other modules in `rtl/` | whole control logic: start-up sequencer, band search by counting, fine-step measurement, gain trim, lock detection, reference monitor, registers and the ADC ratio register |

The parents `circuits/dco.spice`, `circuits/divider.spice`, `circuits/code_drivers.spice` and
`circuits/pll.spice` instantiate leaves only. The last two are written by
`python3 -m tobalo.netlists`. The logic is described in `doc/logic.rst`. Only `loop_filter`
runs in the loop bench, through `d_cosim` and the wrapper `rtl/pll_ctrl_cosim.sv`. The rest of
`pll_ctrl` lints clean in Verilator and compiles in Icarus, and the `logic` bench runs its
reset test. No bench exercises the sequencer, the band search, the gain trim or lock detection
yet, and the logic is not synthesised.

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated
wire loads). No block is drawn yet, so no figure comes from an extracted layout, and the model
rows of the specification are not built yet.

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest DCO frequency (GHz) | 2.902 | 2.791 | 3.022 | at most 3.14 | `dco` bench, settled start |
| highest DCO frequency (GHz) | 3.561 | 3.453 | 3.676 | at least 3.26 | `dco` bench, settled start |
| smallest band overlap (%) | 45.5 | 39.3 | 51.6 | at least 20 | `dco` bench, settled start |
| largest fine step (kHz) | 32.6 | 31.5 | 41.9 | at most 50 | `dco` bench, settled start |
| small units against the fine LSB (frac, prop) | 1/16.05, 1/32.03 | 1/16.10, 1/32.54 | 1/16.09, 1/31.51 | within 3% over corners | `dco` bench |
| DCO pushing by tail current (MHz/mA) | -3.33 | -2.43 | -5.16 | for the noise model | `dco` bench, band 32 |
| DCO pushing by `vdd_dco` (MHz/V) | -21.7 | -18.8 | -28.1 | for the noise model | `dco` bench, band 32 |
| settling run: first cycle of lock, of 850 | 400 | 402 | 399 | settled | `loop` bench, settling run |
| settling run: span of the last 200 cycles about the lock point (ps) | 0.30 | 1.63 | 0.43 | | `loop` bench, settling run |
| ten cycles on transistors: divided periods of 32 DCO periods | 11 of 11 | 11 of 11 | 11 of 11 | every one | `loop` bench, in-lock run |
| ten cycles on transistors: corrections of the wrong sign | 0 | 0 | 3 | 0 | `loop` bench, in-lock run |
| ten cycles on transistors: decision changes | 0 | 0 | 1 | at least one | `loop` bench, in-lock run |
| ten cycles on transistors: phase error about the detector zero (ps) | -0.28 to -0.05 | -2.45 to -0.93 | -0.42 to 0.46 | | `loop` bench, in-lock run |
| ten cycles on transistors: DCO drift with the code steps taken out (Hz/ns) | -112 | -54 | 214 | 30 to 40 (design review C1) | `loop` bench, in-lock run |
| `loop.lock_faults` | 1 | 1 | 3 | 0 | `loop` bench |
| supply power in lock, ADC ratio 8 (mW) | 26.3 | | | at most 90 (typical) | `loop` bench, in-lock run |
| logic outputs unknown after reset | 0 | | | 0 | `logic` bench (Icarus, no corner) |
| divider count at ratios 32 and 8 | 32, 8 | 32, 8 | 32, 8 | exact | `divider_tb` |
| divider count at ratio 9 | 9 | 8 | 8 | exact | `divider_tb` |
| ADC driver duty at 400 MHz, ten mismatch samples (%) | 49.90 to 50.20 | 49.80 to 50.20 | 49.92 to 50.14 | 49 to 51 (with the divider) | `adc_driver_tb` |
| detector flip point after the clock edge (ps) | 47.6 | 57.5 | 40.3 | static offset | `bbpd_tb` |
| reference buffer added jitter (fs rms, estimate) | 279 | 345 | 236 | 300 (budget) | `ref_buffer_tb`, from .noise and the edge slope |

The DCO figures at all three corners come from `signoff sim signoff/tobalo.toml dco --corner
CORNER` at commit 8860990, whose DCO netlists and bench this tree keeps unchanged, with every
transient started from the settled DCO. The small-unit ratios at typical, the `divider_tb`,
`bbpd_tb`, `ref_buffer_tb` and `adc_driver_tb` figures come from the earlier sign-off run at
commit 136b28a, which these changes do not touch. The slow and fast settling runs come from the
sign-off run of commit 788be3f. The loop figures at typical come from `signoff sim
signoff/tobalo.toml loop --corner typical` on this tree, and the logic figure from `signoff sim
signoff/tobalo.toml logic`. The slow and fast loop figures come from the sign-off run of
commit 788be3f, a clean clone run by `.ci/run` with an empty HOME, whose loop code and
netlists this commit keeps; its typical figures equal those above. The reference buffer's jitter is an estimate from simulated device noise and the
simulated edge slope, since ngspice's devices are silent in transient. The power figure is the
supply power of the analog blocks and the kit buffers only: the logic is not synthesised yet,
so its power is left out.

The settling run uses the phase model of the DCO and divide-by-32 (`models/dco_phase.spice`),
fitted at the corner to transistor runs of the whole DCO started settled, with the reference
buffer and the detector on transistors and the filter's RTL through `d_cosim`. It starts from
the band that a binary search picks, a fine code 64 LSB off and a 2 ns phase error. Its errors
are read at the reference source's own edges plus the buffer's mean delay, since `ref_clk`
interpolated between time steps scatters by 0.3 to 1 ps.

The ten cycles that follow have every block on transistors and run in the narrow gear. The
DCO starts from its settled slow nodes, found by short probes of the DCO alone at the start
codes, and the logic's outputs hold those codes from the operating point on. While reset is
held, the deck reads the DCO's frequency over 36 cycles and moves the integrator's start word
by the error in frac units, reads it again over 26 cycles and corrects the word once more, then
reads the frequency at the corrected codes and waits for a divided edge. From that edge and
that frequency it starts the reference so that an edge two divided periods later meets a
divided edge 0.25 ps early of the detector's zero. That zero is found beforehand on the
transistor divider and detector (55.33 ps after `ref_clk` at typical, against 51.0 ps for the
phase model's lock point).

At typical every divided period held 32 DCO periods and no correction had the wrong sign. The
DCO held 3.200032 GHz after the two corrections, and the first edge came 0.23 ps early of the
zero. The phase then walked late by only 0.018 ps a cycle and closed to 0.05 ps without a
decision change, so `loop.lock_faults` is 1 and `lock_typical` stands in `signoff/pending` with
that figure. Its recorded attempts and their causes are in `doc/design_notes.rst`, which
gives each failure met on the way. At slow the first edge came 2.45 ps early of the zero
against 0.25 ps aimed for, and at fast the decisions changed once but the cycle-to-cycle
frequency scattered by up to 45 kHz, so three corrections read the wrong sign.

![DCO bands at typical](doc/plots/tuning_typical.png)

![settling run at typical](doc/plots/lock_typical.png)

The plots are written by `python3 -m tobalo.plots` (`make plots`) from the records of `make dco`
and `make loop` at typical, schematic, at commit 136b28a.

### CPU time at typical

| bench | CPU time | plan's budget |
|---|---|---|
| `dco` (22 transients from 13 settling probes, one bank deck) | 641 to 803 s | 8 min |
| `loop`: DCO fit (band search and fit, settled) | 208 s | |
| `loop`: settling run (850 cycles) | 359 s | |
| `loop`: reference start (three runs) and detector zero (seven steps) | 240 s | |
| `loop`: DCO probes and ten transistor cycles | 1795 s | |
| `loop` in all | 43 min | 30 min |
| `logic` (Icarus reset test) | under 1 s | |
| `bbpd_tb` | 8.2 min | |
| `divider_tb` | 3.0 min | |
| `filter_tb` (100 cycles with the kit buffers) | 186 s | |
| `cml_tb`, `dco_tb`, `ref_buffer_tb`, `adc_driver_tb`, `bias_tb` | 56 s, 52 s, 27 s, 17 s, 4 s | |

The `loop` times come from the run at typical on this tree named above, with two or three
other ngspice runs sharing the machine's eight cores. The `dco` times come from commit 8860990,
measured while six to eight other runs shared the machine, which made the same settling run
take 570 s against 324 s on a quiet machine. The sign-off run holds the `dco` and `loop` benches
at three corners and the `logic` bench once. The whole `.ci/run` of commit 788be3f on a clean
clone took 52 minutes of wall time and 167.5 CPU minutes (user and system time of every
process) on this machine's eight cores, with two other loop runs sharing them, so it would take
about 85 minutes on two cores. The
`loop` bench is over the plan's budget. Its transistor deck costs about 10 CPU s a simulated
ns, 88% of it in the PSP device equations of its 2115 transistors (design review W4). The
other rows come from the earlier sign-off run at 136b28a.

## Sign-off

The project needs `signoff` (on PATH as a tested command) for its sign-off. It runs every bench
of `signoff/tobalo.toml` at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. While any row stands in
`signoff/pending` the verdict is `SIGNOFF OPEN`, and that list says what is not met or not
built yet, with its reason.

## Running

The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and ngspice, Verilator, Icarus,
Yosys and `signoff` must be on PATH. On a fresh machine two commands set up and run the main job
and then the tests:

```
make setup loop
make test
```

`make setup` installs the apt and Python packages (numpy, scipy, matplotlib, gdstk, pytest).
`make loop` runs the closed loop at `CORNER=typical` (or `slow`, `fast`). `make test` runs
pytest and then `signoff run` on each configuration in `signoff/`, and prints the pending list.

| target | what it does |
|---|---|
| `make tables` | sweeps sg13_lv_nmos and sg13_lv_pmos and writes the gm/ID and gate-delay tables to `tables/` |
| `make loop` | settling run on the fitted phase model, then ten reference cycles on transistors |
| `make dco` | the DCO bench: tuning range, band overlap, fine step, small-unit ratios |
| `make cosim` | builds the d_cosim library of the logic with Verilator |
| `make rtl-lint` | Verilator lint and an Icarus compile of the RTL |
| `make model`, `make layout`, `make datasheet` | not built yet, and listed in `signoff/pending` |
