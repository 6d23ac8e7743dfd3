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

RESULTS_TABLE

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
