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
| `pll_ctrl` | `rtl/pll_ctrl.sv` | loop filter with two gears (band search, trim and lock detection are not built yet) |

The parents `circuits/dco.spice`, `circuits/divider.spice`, `circuits/code_drivers.spice` and
`circuits/pll.spice` instantiate leaves only. The last two are written by
`python3 -m tobalo.netlists`. The logic is described in `doc/logic.rst`.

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
| settling run: first cycle of lock, of 850 | see CI | 396 | 400 | settled | `loop` bench, settling run |
| ten cycles on transistors: divided periods of 32 DCO periods | 11 of 11 | see CI | see CI | every one | `loop` bench, in-lock run |
| ten cycles on transistors: corrections of the wrong sign | 0 | see CI | see CI | 0 | `loop` bench, in-lock run |
| ten cycles on transistors: decision changes | 1 | see CI | see CI | at least one | `loop` bench, in-lock run |
| ten cycles on transistors: phase error about the detector zero (ps) | -0.09 to 0.76 | see CI | see CI | | `loop` bench, in-lock run |
| ten cycles on transistors: DCO drift with the code steps taken out (Hz/ns) | 66 | see CI | see CI | 30 to 40 (design review C1) | `loop` bench, in-lock run |
| `loop.lock_faults` | 0 | see CI | see CI | 0 | `loop` bench |
| supply power in lock, ADC ratio 8 (mW) | 26.3 | | | at most 90 (typical) | `loop` bench, in-lock run |
| divider count at ratios 32 and 8 | 32, 8 | 32, 8 | 32, 8 | exact | `divider_tb` |
| divider count at ratio 9 | 9 | 8 | 8 | exact | `divider_tb` |
| ADC driver duty at 400 MHz, ten mismatch samples (%) | 49.90 to 50.20 | 49.80 to 50.20 | 49.92 to 50.14 | 49 to 51 (with the divider) | `adc_driver_tb` |
| detector flip point after the clock edge (ps) | 47.6 | 57.5 | 40.3 | static offset | `bbpd_tb` |
| reference buffer added jitter (fs rms, estimate) | 279 | 345 | 236 | 300 (budget) | `ref_buffer_tb`, from .noise and the edge slope |

The DCO figures at all three corners come from `signoff sim signoff/tobalo.toml dco --corner
CORNER` on this tree, with every transient started from the settled DCO. The small-unit ratios
at typical, the `divider_tb`, `bbpd_tb`, `ref_buffer_tb` and `adc_driver_tb` figures, and the
slow and fast settling runs come from the earlier sign-off run at commit 136b28a, which these
changes do not touch. The loop figures at typical come from the loop bench's steps run one by
one at typical on this machine before the sign-off run, with the code committed here except
that its transistor deck then ran to a fixed end, had no node shunts, searched the detector
zero in nine steps and aligned to the zero itself (the committed bench stops 1.2 cycles after
the tenth, shunts every node by 1 Gohm, takes seven steps and aligns 0.25 ps early). "see CI" marks figures that only the sign-off run of this commit
gives. The reference buffer's jitter is an estimate from simulated device noise and the
simulated edge slope, since ngspice's devices are silent in transient. The power figure is the
supply power of the analog blocks and the kit buffers only: the logic is not synthesised yet,
so its power is left out.

The settling run uses the phase model of the DCO and divide-by-32 (`models/dco_phase.spice`),
fitted at the corner to transistor runs of the whole DCO started settled, with the reference
buffer and the detector on transistors and the filter's RTL through `d_cosim`. It starts from
the band that a binary search picks, a fine code 64 LSB off and a 2 ns phase error.

The ten cycles that follow have every block on transistors and run in the narrow gear. The
DCO starts from its settled slow nodes, found by short probes of the DCO alone at the start
codes, and the logic's outputs hold those codes from the operating point on. While reset is
held, the deck reads the DCO's frequency, moves the integrator's start word by the error in
frac units, and starts the reference so that an edge meets a divided edge 0.25 ps early of the
detector's zero. That zero is found beforehand on the transistor divider and detector (55.4 ps after
`ref_clk` at typical, against 50.9 ps for the phase model's lock point). At typical every
divided period held 32 DCO periods, the decisions changed once and no correction had the wrong
sign, so `loop.lock_faults` is 0 and `lock_typical` is met. The phase error walked late by
about 0.08 ps a cycle, more than the narrow gear's proportional step corrects in a cycle, and
its source (the reference edge or the divider's delay) is not found yet. `doc/design_notes.rst`
gives each failure met on the way.

![DCO bands at typical](doc/plots/tuning_typical.png)

![settling run at typical](doc/plots/lock_typical.png)

The plots are written by `python3 -m tobalo.plots` (`make plots`) from the records of `make dco`
and `make loop` at typical, schematic, at commit 136b28a.

### CPU time at typical

| bench | CPU time | plan's budget |
|---|---|---|
| `dco` (22 transients from 13 settling probes, one bank deck) | 641 to 803 s | 8 min |
| `loop`: DCO fit (band search and fit, settled) | about 520 s | |
| `loop`: settling run (850 cycles) | about 570 s | |
| `loop`: reference start (three runs) and detector zero (nine cycles) | about 510 s | |
| `loop`: DCO probes and ten transistor cycles | 2700 s | |
| `loop` in all | 72 min | 30 min |
| `bbpd_tb` | 8.2 min | |
| `divider_tb` | 3.0 min | |
| `filter_tb` (100 cycles with the kit buffers) | 186 s | |
| `cml_tb`, `dco_tb`, `ref_buffer_tb`, `adc_driver_tb`, `bias_tb` | 56 s, 52 s, 27 s, 17 s, 4 s | |

The `dco` and `loop` times above were measured here while six to eight other ngspice runs
shared the machine's eight cores, which made the same settling run take 570 s against 324 s
on a quiet machine, so they overstate a quiet run by up to that ratio. The `loop` bench is over
the plan's budget. Its transistor deck takes about 70 ms a time point, and the DCO fit now
settles every run. The other rows come from the earlier sign-off run at 136b28a.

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
