Design review
=============

The plan was reviewed before design work from the specification and the plan alone. Each
row below is a fault that was shown with a concrete case, its fix in the plan, and the test
or run that covers it. A row whose covering part is not built yet is marked open, and its
part is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - A band search on 64- or 128-cycle counts (25 to 50 MHz a count) keeps a band that the
       fine bank cannot reach in about half the starts, and repeated restarts miss the lock time.
     - Every search decision counts 1024 cycles, then the chosen band is compared with its
       neighbour on the target's side over 2048 cycles each.
     - ``lock_time`` row (model cycle mode, random divider phase at every window) and a logic
       bench case with the target at a band edge.
     - covered: ``lock_time`` met at every corner (model bench) and the logic bench's
       ``target_at_top_of_band_31`` and neighbour-band cases pass
   * - R2
     - high
     - The spread of the detector's input jitter (0.2 to 0.5 ps) alone moves the bandwidth by
       2.5:1, more than the 1.67:1 that the bandwidth row allows.
     - Proportional units of 1/32 fine LSB and a background refinement of Kp in narrow gear.
     - ``loop_bandwidth`` and ``loop_peaking`` rows at every corner, and logic bench cases at
       fine LSB of 20 and 50 kHz.
     - partly: ``loop_peaking`` met at every corner and ``loop_bandwidth`` at typical and
       slow; fast is pending (``loop_bandwidth``); the fine-LSB cases pass
   * - R3
     - high
     - With a 10 kHz proportional step and a 50 kHz fine LSB the integrator's rounding toggles
       the fine code, which gives 1.15 ps pk-pk of limit cycle.
     - The top four fraction bits of the integrator drive 15 units of 1/16 fine LSB.
     - The small bank and the filter's frac output are built and run in the ``loop`` bench.
       The ``limit_cycle`` row and the ratio report at every corner follow with the model.
     - covered: ``limit_cycle`` met at every corner (model bench)
   * - R4
     - high
     - A target just past band 0 or band 63 drives the fine code to its end, lock pulses every
       190 us and ``cal_fail`` is never set.
     - Lock also needs the fine code 64 codes from either end and 40% to 60% early decisions,
       the fine-step counts must bracket the target, and at most two restarts are allowed.
     - Logic bench cases with the reference outside every band and just past band 0 and 63.
     - covered: the logic bench's cases with the reference outside every band, past band 0 and
       63, and ``restart_limit`` pass
   * - R5
     - high
     - A reference lost in lock freezes the logic with lock asserted.
     - A monitor on the divided clock clears lock after 8 divided cycles with no reference edge.
     - Logic bench case with a missing and a returning reference.
     - covered: ``reference_missing_and_back`` passes in the logic bench
   * - R6
     - medium
     - At the fast corner the detector's latch changes 0.1 to 0.2 ns after the reference edge,
       so the logic's capture races it and the loop delay is 0 or 1 cycle at random.
     - A kit flip-flop beside the detector retimes the decision on the falling reference edge.
     - Built in ``bbpd``. The ten transistor cycles of the ``loop`` bench check each correction
       one cycle after its decision, but they show no correction yet (``lock_typical`` is
       pending). Flow hold and setup rows and the fast corner follow.
     - partly: in the ten transistor cycles at typical and slow a decision change moves the DCO
       the right way one cycle later; at fast no decision changes (``lock_every_corner``
       pending); the flow's hold and setup rows are pending
   * - R7
     - medium
     - At ratios 15 and 31 the half adder changes the number of active cells and the added
       cell enters mid-cycle, giving 11 and 23 DCO periods.
     - Section 3.4's output from the cell on the edge for those ratios, combined as in section
       3.5.
     - A count check at every ratio 8 to 32 on the divider's transistors, with the duty at 15
       and 31 in the datasheet.
     - covered: ``adc_ratio_counts`` (``ratios`` bench at every corner)
   * - R8
     - medium
     - A ratio write while locked can load half old and half new bits through skew.
     - The word is held in the reference domain and loaded at a divider period boundary by a
       toggle synchronised on the divider's output. Writes outside 8 to 32 are refused.
     - Logic bench case sweeping the write instant across a divider period, and a write out of
       range.
     - covered: ``ratio_write_sweep`` and ``ratio_write_out_of_range`` pass in the logic bench
   * - R9
     - medium
     - A behavioural 3.2 GHz oscillator behind XSPICE bridges adds up to 6.25 ps to every
       divided edge and takes 35 to 69 minutes a corner.
     - The oscillator and its divide-by-32 are one continuous-time phase model that emits only
       the divided edge, with no bridge on it.
     - Built: ``models/dco_phase.spice`` in the settling run of the ``loop`` bench, whose CPU
       time is recorded. The ``model_agreement`` row follows with the model.
     - covered: ``model_agreement`` met at every corner (``loop`` bench)
   * - R10
     - medium
     - A fault planted on coarse bit 0 or 1 can leave the overlap row passing.
     - The planted fault halves coarse bit 3, whose halved step leaves a gap at every corner.
     - The ``[[fault]]`` entry that fails ``spec:dco_band_overlap``.
     - covered: the faults check catches it at every sign-off run

Second review
-------------

A second reading of the plan found the cases below. Nothing was simulated for them, because
each sits in a part that is not built yet (the sequencer, the monitor, lock detection, gain
trim and the ADC divider's word register). The rule that each fix adds is written into the
description of that part in :doc:`logic`, and each case stands in ``signoff/pending`` until
its part and its bench case exist.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - After a lost reference the monitor holds the sequencer in reset, the sequencer turns the
       bias off, the divided clock stops, and the monitor has no clock to see the reference
       return. A bench that keeps the divided clock running hides it.
     - The bias, DCO and feedback divider stay enabled while the monitor holds the sequencer,
       which restarts at the band search. The logic bench stops its divided clock whenever the
       bias is disabled.
     - Logic bench case ``reference_missing_and_back`` (passes).
   * - S2
     - high
     - A loop 6.25 MHz off in narrow gear slips one cycle in 512, so every lock condition still
       holds while the ADC clock is 0.2% off for tens of milliseconds.
     - Lock also needs the divided count over 4096 reference cycles to match the reference
       count within one, both to assert lock and to keep it.
     - Logic bench case ``frequency_step_in_narrow_gear`` (passes).
   * - S3
     - medium
     - The share of equal successive decisions depends on the mix of white and accumulated
       jitter, so a fixed target cannot hold the bandwidth in 1.5 to 2.5 MHz.
     - Measure the detector gain directly: a small known pattern on spare proportional units
       is correlated with the decisions, and Kp is set from the result.
     - ``loop_bandwidth`` row at every corner (met at typical and slow, pending at fast).
   * - S4
     - high
     - The ADC divider loads its word only on a toggle made by a new write, so a reset after
       two writes leaves the old ratio, and a power-up word with no output edges blocks every
       later write.
     - The held word resets asynchronously to the register's reset value, and both ends of the
       toggle reset together. The feedback divider's word is hard-wired to 32.
     - The feedback word is tied to 32 in ``pll``. Logic bench case with writes then reset
       (``reset_after_two_writes`` passes).
   * - S5
     - medium
     - The lock-time budget has no time for the second gain-trim stage, and lock does not wait
       for it, so the bandwidth row is measured after lock while lock time passes.
     - Lock is asserted only after the second trim stage, whose steps are sized from the
       measured error so that it ends within five 4096-cycle windows, and the budget grows by
       that time.
     - ``lock_time`` row (met at every corner).

Review of the first loop
------------------------

The first loop on transistors was reviewed from its netlists, benches, scripts, logic and
sign-off run, with the waveforms of the DCO bench, the settling runs and the ten transistor
cycles read at every corner, and an independent count of the ADC divider at every ratio.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - The ADC clock counts wrong at 30 of 75 ratio and corner pairs: 15 gives 11 and 31 gives
       23 at typical, and every odd ratio is one period short at slow and fast.
     - Move the swallow and carry timing of every cell away from its sampling edge, and build
       the output of section 3.4 for 15 and 31.
     - ``adc_ratio_counts`` row (``ratios`` bench, every ratio 8 to 32 at every corner).
     - done: ``adc_ratio_counts`` met, 0 miscounts at every corner
   * - L2
     - high
     - The DCO is read before its tail bias settles. The tail gate recovers with about 80 ns
       from a step that the start-up couples onto it, so each bench frequency rises by tens of
       kHz a ns and the ten transistor cycles drift past the narrow gear's step.
     - Start every DCO and loop transient from the settled DCO, run the ten cycles in the narrow
       gear, and align them to the detector's zero as the transistor divider presents it.
     - ``lock_typical`` and ``lock_every_corner``, with the drift printed by the ``dco`` and
       ``loop`` benches.
     - partly: ``lock_typical`` met (``lock_faults`` 0 at typical and slow); 1 at fast, where
       every decision stayed late
   * - L3
     - medium
     - The settling run's last 200 cycles span 1.38 ps at typical with a period-4 pattern and
       4.1 ps at slow, above what the narrow proportional step can make.
     - Find whether the reference edge carries the time step or the loop is not settled.
     - ``limit_cycle`` and ``model_agreement`` rows.
     - found: the interpolated ``ref_clk`` edge carried the time step; read at the source's
       edges the same runs span 0.30, 1.63 and 0.43 ps (design notes); ``limit_cycle`` met,
       ``model_agreement`` not built
   * - L4
     - medium
     - The planned model fault (a reference-buffer resistor ten times too small) moves no
       model row, because the inverter's gain divides it.
     - Plant fine binary bit 5 drawn with 64 units instead.
     - ``[[fault]]`` on ``spec:limit_cycle``.
     - done: the fault is in the faults check
   * - L5
     - low
     - 55 of 64 bands' overlaps come from a fit whose error is not taken off the reported
       overlap.
     - Take the fit error off each fitted pair, and simulate every band that can hold the lock.
     - ``dco`` bench report and ``dco_band_overlap``.
     - done: fitted pairs net of the fit error, bands that cover 3.2 GHz simulated with their
       neighbours
   * - L6
     - low
     - CI took 46 minutes, 37 of them the ``loop`` bench at each corner.
     - Start settled, use 50 steps a DCO cycle in the transistor cycles, and spread the new
       benches over the free cores.
     - CI time in the README.
     - open: the CI run of bb665a9 took 95.6 minutes of wall time and 589 CPU minutes
       (``ci-cpu-time`` in ``signoff/pending``)

Review of the changes to the plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1
     - high
     - A drift bound of 1 kHz a ns adds 10 kHz a cycle against a narrow proportional step of
       about 16 kHz, so the decisions stay on one side after two or three cycles.
     - The drift over the ten cycles changes the frequency by under a quarter of the narrow
       step, about 30 to 40 Hz a ns.
     - ``lock_typical`` and ``lock_every_corner``, with the drift printed.
     - partly: -37 and -30 Hz a ns at typical and slow, -57 at fast (in-lock deck folded, shorter schedule)
   * - C2
     - medium
     - A start-up bypass of the tail filter injects about 1 fC when released, a 40 kHz step
       that relaxes over 100 to 200 ns.
     - No bypass. Benches set the slow nodes to their settled oscillating values, found within
       the same bench run.
     - Drift figures of the ``dco`` and ``loop`` benches.
     - done: no bypass, settled starts
   * - C3
     - medium
     - Fine bit 5 drawn with 64 units fails the limit cycle only where the lock code falls into
       a gap it opens, about half the time.
     - Take ``limit_cycle_pp_ps`` at the largest step magnitude over every carry of the fine
       bank, and print the code.
     - The fine-bit-5 ``[[fault]]`` on ``spec:limit_cycle``.
     - done: the model bench takes the largest carry step and prints its code
   * - C4
     - medium
     - Counting every ratio in its own run costs about 40 CPU minutes a corner.
     - Step through the ratios by the load path in one run, two periods after one settling
       period at each, over four processes.
     - CPU table in the README and ``adc_ratio_counts``.
     - done: four processes, 795 to 1022 CPU s a corner

Review of the whole-loop landing
--------------------------------

The landing that completes the whole loop at typical was reviewed from its loop bench, the
transistor deck's control section, the logic added in ``rtl/`` and the runs of this landing:
the loop bench at typical by ``signoff sim`` (six complete runs, three of them with the
first edge aimed 0.5, 0.1 and 0 ps early of the zero), the sign-off run of commit 788be3f at
every corner, a CPU study of the transistor deck
over a 3 ns window with each block removed in turn, a detector-zero study with a reworked
divider netlist that is not part of this tree, and the ratios count of that netlist at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W1
     - high
     - ngspice 45 crashed before the operating point of the transistor deck whenever the deck's
       text gave a certain heap layout, because a vector was set with ``let`` before the first
       run. The hand benches ``bbpd_tb``, ``cml_tb``, ``divider_tb`` and ``filter_tb`` still
       set vectors before their first analysis.
     - Set no vector before the first analysis in any deck.
     - A pytest case on the transistor deck; the hand benches have none.
     - done: every hand bench sets its vectors after its first analysis
   * - W2
     - high
     - The per-cycle DCO frequency of the transistor deck moves by up to 16 kHz from cycle to
       cycle while the decisions repeat (changes of -16.4 to +15.8 kHz at typical, up to
       45 kHz at fast), against a wrong-sign tolerance of 8 kHz, so noise alone counts as a
       wrong correction. With the first edge aimed at the zero the decisions changed three
       times at typical and every change moved the frequency the right way by 21 to 25 kHz,
       but two repeated decisions read the wrong sign (10.6 and 11.2 kHz). At slow the same
       changes stay within 2 kHz.
     - Find whether the scatter is numerical (the XSPICE devices force ``trtol`` to 1 and a mean
       step of 4.2 ps) or comes from the circuit, and read the frequency where it is quiet.
     - ``lock_typical`` and ``lock_every_corner``.
     - done: numerical; a 3 ps maximum step, largest change 0.8 to 1.0 kHz
   * - W3
     - medium
     - In every run at typical the phase walked late over the ten cycles: 0.25 ps a cycle with
       the DCO read 67 kHz low, but also 0.015 to 0.018 ps a cycle with it read 32 to 36 kHz
       high and every decision early. That points to a slow delay drift in the divider or its
       ``dco_buffer`` rather than to the DCO.
     - Start the divider's and buffers' bias nodes settled, as the DCO's are, and print the
       divided edge's drift against the tank's.
     - ``lock_every_corner``.
     - open: ``ref_clk`` drifts 0.07 to 0.08 ps a cycle in the whole deck only
   * - W4
     - medium
     - The transistor deck costs about 10.4 CPU s a simulated ns, 88% of it in the PSP device
       equations of 2115 transistors: 552 in the 138 code-line kit buffers, 465 in the ADC path,
       440 in the feedback divider and 551 in the DCO. Solver options (``noinit``, ``interp``,
       ``.save``) change nothing. The loop bench takes about 43 CPU minutes a corner.
     - Measure the ADC path's supply power in a deck of its own so that the loop deck can
       drop it, and keep the code-line buffers, which the plan requires.
     - CI CPU time in the README.
     - partly: the ADC path runs on its own; the 3 ps step of W2 costs more than that saves
   * - W5
     - medium
     - A reworked divider (p0 held in a kit latch, the swallow enable driven directly, an output
       mux for 15 and 31) counts every ratio at typical and fast and every one but 31 at slow
       (32 and 30 in successive periods), at 900 CPU s a corner over four processes. In the loop
       its output mux adds 102 ps to the divided edge and moves the detector zero by 9.6 ps, and
       its toggle flop can start balanced at the operating point.
     - Take the feedback output from the toggle flop directly, fix 31 at slow, then run the
       loop at every corner with it and bring the ratios bench into the sign-off run inside the
       CPU budget.
     - ``adc_ratio_counts``.
     - done: feedback straight from the toggle flop, every ratio counted right at every corner
   * - W6
     - low
     - The control logic beyond the filter (sequencer, band search, gain trim, lock detection,
       monitor, registers) is written and lints clean but no bench runs it. The filter loads its
       start values from inputs through its asynchronous reset, which the kit's reset-only
       flip-flops cannot build as written.
     - The self-checking logic bench around the model's cycle mode, and the logic through the
       flow.
     - ``logic_bench`` and the flow rows.
     - partly: ``logic_bench`` met; the filter's asynchronous load waits for synthesis
   * - W7
     - medium
     - At slow the first aligned edge came 2.45 ps early of the detector zero against 0.25 ps
       aimed for (0.02 ps off at typical). The zero is found on a deck that drives the divider
       from a sine at the fitted tank amplitude, and at slow it does not hold for the whole
       loop's divider and detector.
     - Find the zero on the whole transistor deck itself, or check the zero deck's tank drive
       against the DCO's waveform at slow.
     - ``lock_every_corner``.
     - partly: a trial edge places the first edge within 0.22 ps of its aim; the
       zero itself comes from the zero deck, bracketed to 0.63 ps at fast

Review of the calibrated-loop landing
-------------------------------------

The landing that reworks the divider and adds the ``ratios``, ``duty`` and ``model`` benches, the
fitted-overlap error of the ``dco`` bench, the logic's cycle mode and bench, and the loop bench's
3 ps step was reviewed from its netlists (``cml_cell23``, ``divider``, ``adc_divider``,
``divider_control``, ``pll``), the ``duty`` deck, the ``ratios``, ``dco``, ``loop``, ``cycle``,
``logic`` and ``model`` scripts, the RTL, the three fault patches and the reports of the runs that
made the landing's figures. The following were run on a copy of the landing's tree, all on the
schematic: pytest over ``tests/``, the ``duty`` bench at typical and ratio 8 with ten mismatch
seeds, ``divider_tb`` at typical and ``bias_tb`` at slow (each by ``signoff sim``), ``bias_tb`` at
slow and -40 C by hand, copies of the ``duty`` deck with nominal devices over 6 to 12 ADC periods
(ratios 8, 15, 20, 31 and 32 at typical, ratio 8 at slow and fast, ratios 8 and 32 at slow and -40
C with the bias block's current there, and ratio 32 at fast, 125 C and 1.14 V), the logic's cycle
mode at the corner files' parameters, at the model's detector jitter and with the narrow-sign
fault applied, and the ``logic`` bench on a copy with that fault. The ``dco``, ``loop``,
``ratios`` and ``model`` benches were not run, because each costs 7 to 53 CPU minutes a corner, so
their figures below are taken from the reports of their own runs and checked against the code.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - X1
     - high
     - The ADC clock carries a fixed period pattern. At typical and ratio 8 every third rising
       edge of ``adc_clk`` comes 4.95 ps late (periods of 8.0159, 7.9842 and 7.9999 input
       periods), which is 2.33 ps rms of edge error. At ratio 8 slow gives 7.0 ps (3.41 ps rms)
       and fast 3.7 ps (1.69 ps rms), and typical gives 5.2 ps at ratio 20, 8.7 ps at 15 and 4.6 ps at 31 (copies of the
       ``duty`` deck, nominal devices). Sampled at 400 MHz, a 199.8 MHz input with the typical
       ratio-8 pattern shows a tone at -53.7 dBc (66.4 MHz), as large as the whole noise that
       the specification's 1.5 ps rms allows at that input (SNR 54.5 dB). A cell beyond the
       last active one keeps its word bit as p and divides by 3, so its output toggles out of
       step with ``adc_clk`` beside the output select, and at 15 and 31 the toggle flop keeps
       toggling behind it. Tying the idle cell's p low removed the pattern at ratio 8 in hand
       runs of the ``ratios`` deck. No bench can see it, because ``ratios`` rounds each period and stops only
       at a quarter input period (78 ps), and ``duty`` reads one period.
     - Stop every idle cell, and the toggle flop and fourth cell at 15 and 31, so that nothing
       toggles beside the selected path. Gating p2 with (p3 or p4) and p3 with p4 removed the
       pattern at every toggle-based ratio at all three corners in those hand runs, but left
       31 and made 15 worse (12.9 ps). Then print the largest period error in ps.
     - ``ratios`` bench with the period error as a figure at every corner, and a locked row
       that bounds it.
     - done: every stage off the selected path has its clock held low, the ``ratios`` bench
       prints ``period_error_ps`` (0.23 ps at most over the corners), and a project row
       holds it to 1 ps
   * - X2
     - high
     - Both dividers stop at the slow, -40 C crossing. There the bias block gives 63.5 uA to
       each CML output (``bias_tb`` at ss, 1.14 V, -40 C, wcs passives, 110.8 uA at slow). With
       63.5 uA into the divider, ``cml_cell23`` swings only -0.17 to +0.13 V differential,
       ``cml_to_cmos`` stays between 1.12 and 1.16 V, and ``adc_clk`` never toggles (copy of
       the ``duty`` deck at the same crossing, ratio 8, tank driven at 0.45 V). The same deck
       divides with 72 uA and with 100 uA, and a 63.5 uA ``dco_buffer`` alone does not stop
       it. The DCO's own bias falls to 123 uA there (211 uA at slow), so the real tank swing is
       smaller still. Ratio 32, the feedback divider's word, stops the same way, so the loop
       cannot lock at that crossing.
     - Give the CML cells a bias that holds their swing over the crossings (a larger mirror
       ratio or a current that tracks the load resistor), and check ``cml_to_cmos`` at the
       smallest swing.
     - The crossing runs of ``cml_tb`` and ``divider_tb`` with the bias block's current, kept as
       a row or listed.
     - open (``crossings`` pending)
   * - X3
     - high
     - The DCO's tail and bias noise sets the loop's detector jitter. The free-running DCO is
       -104.5, -105.4 and -102.3 dBc/Hz at 1 MHz at typical, slow and fast (``model`` bench,
       estimate), 11.6 to 14.7 dB above the plan's -117, while the tank's white noise gives
       -122 to -123. At typical 3.33 MHz/mA of tail pushing times 2.5 nA/sqrt(Hz) of tail current noise
       is 8.3 Hz/sqrt(Hz), which is -104.6 dBc/Hz. The DCO adds 432 fs of the 451 fs of random
       jitter at typical and 804 fs of 817 fs at fast against a budget of 150 fs, and it raises
       the detector's jitter from the 264 to 376 fs of reference buffer, detector and divider to
       0.55, 0.58 and 0.87 ps. At fast this takes ``loop_bandwidth`` to 1.29 MHz (X4). The
       jitter row holds (0.46, 0.44 and 0.82 ps, estimate).
     - Lower the tail noise that reaches the tank (a longer tail device, or a filter between
       the tail and the centre tap), or the pushing, so that the detector's jitter comes back
       near the 0.3 ps the loop was planned for.
     - ``loop_bandwidth`` and ``jitter``, with the DCO's L(1 MHz) printed by the ``model``
       bench.
     - open
   * - X4
     - high
     - The Kp trim cannot hold the bandwidth. With the landed logic every seed at every corner
       ends at the clamp of 32 prop units, which gives 2.09, 1.95 and 1.29 MHz at typical, slow
       and fast (``model`` bench), so fast misses 1.5 MHz. At typical and slow the row is met
       by the clamp, not by the trim. The cycle mode at the model's detector jitter (0.547 ps
       at typical, 0.577 ps at slow) reads window sums of 2284 and 1776 at seeds 1 and 2 at
       typical and 2116 at slow, so the trim asks for Kp 36, 46 and 39, and the model bench on
       the previous trim logic put Kp 39 at 2.91 MHz at typical and Kp 40 at 2.70 MHz at slow.
       The trim therefore aims above 2.5 MHz, and the clamp leaves no room for the Kp of about
       50 that fast needs at its present jitter (32 times 2.0 over 1.29 MHz). The logic bench's corner files carry 0.283, 0.349 and 0.241 ps of
       jitter, about a third to a half of the model's, so its trim lands at 20 to 25 and never
       reaches the clamp.
     - Aim ``trim_gain`` at the loop gain that the model closes at 2 MHz (about 12800 instead of
       16475), leave Kp room above 32 after X3 (fewer trim units or more prop units), and take
       the logic bench's jitter from the model's fixed point.
     - ``loop_bandwidth`` at every corner with the trim's unclamped request printed, and a
       logic bench case at the model's jitter.
     - partly: the trim aims at about 2 MHz (``trim_gain`` 22000 with a 32-unit pattern),
       Kp may reach 48 after the trim, the ``model`` bench prints each seed's sum and
       unclamped request, and the logic bench runs a case at the model's jitter at fast;
       ``loop_bandwidth`` is met at typical and slow and missed at fast (1.44 MHz), from the
       trim's noise and X3 (``loop_bandwidth`` pending)
   * - X5
     - high
     - The ten transistor cycles pass with a dead proportional path. The one decision change of
       each run is set by the start 0.25 ps early and by the ref_clk drift of 0.071 to 0.084 ps
       a cycle (equal to a 23 to 27 kHz offset, above the 16 kHz narrow step), so it comes
       within four cycles whatever the loop does. The phase then walked late to +0.45 ps at
       typical and +0.54 ps at fast with every later decision late. At slow the first edge
       came 0.07 ps early of the zero, every decision read late and no change came
       (``lock_faults`` 1), so pass or fail turns on a placement within 0.1 ps, not on the
       loop. ``correction_signs`` counts a change within half a step as no sign, and decisions
       1, 0, 0, ... with a flat frequency record give 0 wrong signs and one change, so
       ``lock_faults`` 0.
     - Count a decision change as a fault unless its frequency change is twice the narrow step
       within 50% and of the right sign. Find the cause of the ref_clk drift (W3) before the
       ten cycles are taken as evidence of closure.
     - A known-answer test with a flat record, then ``lock_typical`` and ``lock_every_corner``.
     - done: a decision change must move the frequency the right way by more than
       half the narrow step (``measure.unshown_flips``), and each one that does not is a fault
   * - X6
     - high
     - From the recorded bench times a sign-off run costs about 355 CPU minutes against the
       plan's 200: ``loop`` 159 (3158, 3165 and 3211 s at typical, slow and fast),
       ``ratios`` 45, ``model`` 38, ``duty`` 27, ``dco`` 21, the coarse-bit-3 fault on ``dco``
       27, the fine-bit-5 fault on ``model`` about 38, and the logic bench and its fault 1. The
       in-lock run of ``loop`` alone takes 37 CPU minutes in one ngspice process after a
       6-minute settling run, so CI cannot finish within 30 minutes on any number of cores.
     - Cut the transistor deck's 50 ns before release and its step count, run the stretch ratio
       9 at one seed (9 CPU minutes of ``duty`` gate nothing), and put the budget of every bench
       and fault in the README's CPU table from one sign-off run.
     - CPU table in the README from a ``.ci/run`` of the landing.
     - partly: the ``dco`` and ``model`` benches fold identical bank units (about seven
       times less CPU), but the ``loop`` and ``ratios`` benches keep the run over 200 CPU
       minutes (``ci-cpu-time`` pending)
   * - X7
     - medium
     - The lock detector accepts an unstable narrow gear. With ``narrow_sign.patch`` at typical,
       seed 1, the phase relaxes between -1450 and +1546 ps, the window that spans the zero
       crossing reads about 42% early, and lock is asserted at 456.9 us for 1024 cycles while the
       divided edge is 732 to 1546 ps late and the DCO 164 to 344 kHz low. The count rule
       passes, since 344 kHz over 4096 cycles is 0.44 counts. In a sound loop the longest run of
       equal decisions in lock is 10 at every corner. The bench's case
       ``frequency_step_in_narrow_gear`` passes on the faulty copy. The trim also gives Kp 32
       with no flag when its correlation sum is zero or negative.
     - Refuse lock when any run of equal decisions in the window exceeds 64 (or when any
       128-cycle part of it is outside 25% to 75% early), and set ``cal_fail`` when the trim's
       sum is at or below zero instead of taking the clamp.
     - Logic bench case with the narrow-sign fault applied that expects no lock, and a case for
       a trim sum of zero.
     - done: lock needs no run of over 64 equal decisions in the window, a trim sum at or
       below zero ends in ``cal_fail``, and the narrow-sign fault now fails every lock case
   * - X8
     - medium
     - The lock figures of this landing (``lock_faults`` 0 at typical and fast, 1 at slow) come
       from runs on the committed divider netlists, not on the landed ones. The landed ``divider`` takes its
       output from the toggle flop, 80 ps earlier than through the select (``divider_tb`` at
       ratio 32, typical, 560 ps from tank edge to ``out_p``), and the ADC stand-in of 187 fF a
       side was found on the old divider at typical only. With the ADC divider out of the deck,
       the in-lock run can no longer show it pulling the tank.
     - Run the ``loop`` bench on the landed tree at every corner before ``lock_typical`` and
       ``lock_every_corner`` leave ``signoff/pending``, and find the stand-in load at slow and
       fast.
     - ``lock_typical`` and ``lock_every_corner``.
     - done: the loop figures come from runs on the landed divider
   * - X9
     - medium
     - At 15 and 31 the ADC clock is high for 76.1% and 76.8% of the period (typical, nominal
       devices), because the select passes ``pulse_out``. That gives a pipelined ADC 1.1 ns for
       its short phase at 213 MHz instead of 2.35 ns. No row or document states it.
     - Print the duty at 15 and 31 from the ``duty`` bench and state it in the datasheet with the
       ADC's phase requirement, or leave 15 and 31 out of the ratio register.
     - ``duty`` bench at 15 and 31, and the datasheet.
     - open
   * - X10
     - medium
     - The ``model`` bench prints the seed whose bandwidth lies farthest from 2 MHz on a log
       scale, but the row's window is not centred there (1.5 MHz is 0.288 below in the natural
       log and 2.5 MHz 0.223 above). With seeds at 2.51 and 1.58 MHz, ``worst_seed`` returns
       1.58 MHz and the row passes while one seed misses it.
     - Take the distance from the window's geometric centre (1.936 MHz), or print the lowest
       and highest bandwidth over the seeds as two figures.
     - ``loop_bandwidth``, with a known-answer test on the two seeds above.
     - done: the worst seed is the one nearest to leaving the 1.5 to 2.5 MHz window
   * - X11
     - low
     - The ``dco`` bench reads the DCO unsettled at slow and says nothing. Its drift is
       19157 Hz/ns at band 63 fine 0, 12930 at band 0 and 4062 at band 32, against the plan's
       30 to 40 Hz/ns for every bench, while band ends are read from 2 to 3 ns. Adjacent ends
       drift alike, so the overlap moves little, but ``drift_hz_per_ns`` has no bound.
     - Fail the bench above a stated drift, or start every band from its own settled nodes.
     - ``dco`` bench at slow.
     - open
   * - X12
     - low
     - The slow overlap of 21.6% at the fitted pair 15/16 is net of band 63's fit error
       (0.122%, 20.4% of a band), while bands 42 to 46 err by 0.039% to 0.065%. The raw fitted
       overlap is 42% and the simulated pair 31/32 reads 39.3%, so a crossing run can fail the
       row on the fit alone.
     - Simulate band 15 at both fine ends (band 16 is already simulated), and bands 7 and 47.
     - ``dco_band_overlap``.
     - open
   * - X13
     - low
     - The ``duty`` bench reads one period of X1's three-period pattern. At typical and ratio 8
       the three periods read 50.17, 50.27 and 50.27%, and the one read depends on the operating
       point, so the figure is not the worst.
     - Read three successive periods and report the one farthest from 50%.
     - ``adc_duty_ratio8`` and ``adc_duty_ratio32``.
     - done: the ``duty`` bench reads three successive periods and reports the one
       farthest from 50%

These checks were made and found to hold:

- pytest over ``tests/`` passes on the landing's tree (379 passed, 41 CPU s).
- No deck in ``benches/`` sets a vector before its first analysis, and the generated decks of
  ``loop`` and ``ratios`` set theirs after their first ``run``.
- ``adc_deck`` and ``pll.spice`` place ``adc_divider`` on the ADC path, and ``divider`` takes
  ``fb_p`` and ``fb_n`` straight from the toggle flop. At ratio 32, where every cell is active,
  the ``adc_clk`` edges stay within 0.13 ps over six periods (copy of the ``duty`` deck,
  typical), so the feedback divider at 32 carries no pattern of the kind in X1.
- At the fast, 125 C, 1.14 V crossing with the bias block's 157.6 uA there, ratio 32 counts 32 periods
  every time and reads 50.05% (copy of the ``duty`` deck, nominal devices), so the TSPC cells'
  dynamic nodes hold there.
- The 3 ps step's trapezoidal shift, f (omega h)^2 / 12, is 0.97 MHz at 3.2 GHz, as the loop
  bench prints.
- The fitted-overlap margin at slow, 0.122% of 3.2 GHz over the band's span, is the 20.4% taken
  off.
- The model's 1 ns for the logic and drivers is longer than the 261 ps that ``filter_tb``
  records at typical from clock to code line, so its loop delay errs on the safe side.
- The counting echo, the OR of ``counting_rise`` and ``counting_fall``, changes once each way a
  window and cannot glitch, since windows last at least 1024 cycles. A CDC waiver is still
  needed for the flow.
- Each fault patch begins by saying that it is a deliberate test bug. With the narrow-sign
  patch on a copy, the ``logic`` bench reports ``failures = 15`` (25 CPU s), as recorded.
- The ``duty`` bench at typical and ratio 8 gives 49.92 to 50.30% over ten seeds, as reported.

.. Files created or changed: /work/handoff/review.md only. Scratch decks, copies and logs of the
   runs above are under /work/h_review/build/review/ and are not project files.

Review of the step-response landing
-----------------------------------

The landing that folds the DCO banks in the ``dco`` and ``model`` benches, runs the model
bench's kick transient at a reltol of 1e-4 with a short-probe fallback, moves the Kp trim to a
32-unit pattern with a run-length rule for lock, adds the loop bench's step stage and stops the
ADC divider's idle stages was reviewed from ``tobalo.fold``, ``tobalo.fold_check``, the ``dco``,
``model``, ``loop``, ``loop_step``, ``measure``, ``ratios``, ``cycle`` and ``logic`` scripts,
the RTL, the ``divider``, ``divider_control`` and ``tspc_cell23`` netlists, the ``duty`` deck,
the three fault patches, the sign-off configuration, the pending list, the README and the design
notes. The following were run on a copy of the tree: pytest over the changed test files (400
passed), the ``logic`` bench at typical by ``signoff sim`` (no failure), ``tobalo.fold_check``
at typical, the ``dco`` bench with the coarse-bit-3 fault and the ``model`` bench with the
fine-bit-5 fault at typical by ``signoff sim``, the logic's cycle mode with phase and frequency
steps in lock on this tree and on the previous landing and with a stuck detector, the step
stage's cycle-mode run and settling rule with a made-up DCO fit (fine LSB 30 kHz, Kp 17, Ki 68),
a hand deck of one ``tspc_cell23`` with its clock held low at typical and slow, and the
``ratios`` deck loading 8, 16, 8 and 32 at every corner, with and without the stopped cells'
floating nodes pulled to half the supply. The ``loop``, ``ratios`` and ``duty`` benches were not
run, so their figures below are taken from the README and the design notes.

These checks were made and hold:

- The fold is exact as a circuit where it is used. Every unit of a kind is compared with unit 0
  device by device before it folds, the binary fine bits stay as drawn, ``m=`` goes on kit
  devices only, and the tie of the net that carries a group has the same ``m=``. At typical five
  fresh settings agree to 4.1e-10 in frequency and 5.9e-8 in core current. The one settled start
  that differs (band 63, fine 1023, 6.9e-6) differs less than the whole deck with ``ctap``
  started 1 nV higher (8.4e-6), and the total flicker noise agrees exactly.
- The step stage compares its records on equal terms. The cycle mode adds its jitter sequence to
  the divided edge's error, so the turned sign makes a late reference edge in both. The step
  falls on the same reference edge, which is record index 48 in both. The ``ref_clk`` drift is
  given to both loops as reference and removed from both records, and both are judged by one
  window, band and tail. The deck's code path adds 260 ps to each 10 ns update against the cycle
  mode's one-cycle delay.
- The trim pattern never drives a unit that the filter drives. While it runs Kp is at most 16,
  so the filter uses units 32 to 63, and the pattern sets 64 to 95 and clears 0 to 31. The final
  Kp is written on the edge on which ``trim_run`` falls, and the pattern clears on the next edge,
  on which the filter's registered ``prop`` takes the new Kp. The filter clamps Kp to 48, so its
  count stays within 0 to 96.
- The stage enables and the control word are latched by the same ``load``, and the word is held
  still from the toggle to the acknowledge, so a ratio's enables agree with its word once
  ``load`` falls. A stopped cell's modulus output reaches the chain only through gates that
  ``upper_b`` and ``p4_b`` force (``p4`` is 0 at 16 to 30, since ``carry0`` needs ``select_b``),
  and a 2/3 cell is set again on every clock, so no path holds a stuck state across a change.
- The planted faults still plant real slips and are caught at typical. Coarse bit 3 at half size
  gives an overlap of -166.46% in the ``dco`` bench. Fine bit 5 at 64 units now gives the
  ``model`` bench's figures, with a 35.51 ps limit cycle. The narrow-sign fault fails the logic
  bench's lock cases (pytest).
- A trim sum at or below zero ends in ``cal_fail``. A detector stuck early gives a sum of -258
  and ``cal_fail`` at 394.5 us with no restart.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Y1
     - high
     - A small disturbance in lock restarts the whole calibration. In the cycle mode at the
       typical and fast corner files (seed 7, Kp 17 and 15), a reference phase step of 5, 10 or
       20 ps of either sign and a DCO frequency step of 20 to 200 kHz each drop lock at the end
       of the lock window, 874 cycles later, and restart at the band search (restarts 1), and
       lock returns 400.8 us after the loss (5 ps at typical). At the model's jitter at fast
       (0.666 ps, Kp 34) steps of 5 to 20 ps and 50 kHz do the same, and 20 kHz holds. A 20 kHz
       step is 0.9 mV on ``vdd_dco`` at the typical pushing of -21.7 MHz/V. A bang-bang loop
       slews through a step at one sign, so the lock window's early count falls outside 410 to
       614, or the longest run of equal decisions (47 to 333 here) passes the new limit of 64.
       The early-count rule did this before this landing too (the previous landing restarts on
       the same phase steps at the model's jitter at fast, on +5 to +20 ps at the typical corner
       file, and from 50 kHz on at both corner files), and the run-length rule, which also
       applies in lock, adds the cases that the early count let pass: at the fast corner file
       the previous landing held lock through every phase step and 20 kHz. The step stage of the
       ``loop`` bench runs in the manual mode, where a lost lock only clears the flag, so no
       bench shows the restart.
     - Keep the run-length and early-count rules for asserting lock. In lock, restart only on a
       slipped count, or when the rules fail in several successive windows, so that a step the
       loop corrects within a few windows does not restart the calibration.
     - Logic bench cases at every corner file and at the model's jitter with a 20 ps phase step
       and a 50 kHz frequency step in lock that expect lock held and no restart, beside the
       narrow-sign case, which must still fail.
     - fixed: in lock a slipped count restarts at once and failed lock
       windows only after ten in a row; the ``small_steps`` cases of the ``logic`` bench pass
       at every corner file and at the model's jitter, and the narrow-sign fault gives 59
       failures
   * - Y2
     - high
     - A change to a higher ratio miscounts at slow, and the ``ratios`` bench cannot see it,
       because its four runs only ever load a lower ratio than the one running (32, 25, 24, 17,
       16, 9, 8 and the like), so no stopped stage is ever restarted. In the ``ratios`` deck at
       slow loading 8, 16, 8 and 32, the periods from the load of 32 on were 7.979, 16.003,
       24.001 and then 32.000 input periods, so the bench's first counted period read 24.0012, a
       miscount by its own rule. At typical the same deck counted right, but with the stopped
       cells' floating nodes at half the supply, as a long stop leaves them (Y3), it read
       24.0007. At fast both versions counted right. The bench now also leaves two periods out
       of the counts and a third out of the period error. In the runs that set those numbers
       (design notes, "Ratio 15 miscounted at slow after a load") the first edge came 6.12 input
       periods after a load from 18 into 15, the next period ran 11.05, and the third period
       after a load was 11.7 ps short at 15 and 7.4 ps short at 8. A 6.12-period interval is 1.9
       ns, under the ADC's 2.5 ns period at 400 MHz. The README says the periods hold within a
       quarter of a picosecond once two periods after a load have passed, which the third period
       contradicts. The stage enables switch at the rise of ``load``, with no relation to
       ``clock2`` and ``clock3``, so a cell that starts or stops can also receive a short clock
       pulse.
     - Change a stage enable only while its gated clock is low (a latch opened by the inverted
       cell clock after the ``load`` latch, as in a clock-gating cell), start a cell that
       rejoins the chain from a known state (Y3), and load each ratio from both a lower and a
       higher one in the ``ratios`` bench. Count from the first period after every load, and
       report the periods that are wrong after a change as a figure with a limit.
     - ``ratios`` bench with upward and downward changes, counting from the first period after
       every load at every corner (``adc_ratio_counts``).
     - open: the ``ratios`` bench loads every ratio from both sides; 0 of 48 loads broke the rule
       at typical (before the word flops' clock buffer), 3 at slow (8 to 9, 9 to 31 and 9 to 10
       took the word one count late) and 0 at fast, ``signoff sim`` of the ``ratios`` bench,
       schematic
   * - Y3
     - medium
     - A stopped TSPC cell leaves ``q``, ``retimed_b`` and ``modulus_b`` floating, and its own
       inverters read them, against the design notes' statement that only gates forced by their
       other input read those nodes. In a hand deck of one ``tspc_cell23`` clocked eight times
       and then held low, ``q`` rose from 0.13 V to 0.32 V after 40 us and 0.61 V after 400 us
       at typical, where the cell drew 228 uA, and at slow it reached 0.57 V after 40 us with a
       peak of 175 uA at 46 us. At ratios 8 to 14 the third and fourth cells are both stopped,
       and the third cell's ``pulse2`` is then the selected input of ``xpulse`` (``word4`` is
       0), so ``pulse`` and ``pulse_b`` follow a drifting node as well. A restart from that
       state miscounts (Y2). The ``ratios`` and ``duty`` benches read a stage at most tens of
       nanoseconds after it stops, so they cannot see the current.
     - Give a stopped cell a static state, for example a device on each floating node that the
       stage enable turns on to a rail, and repeat the restart runs with those nodes started at
       half the supply.
     - A block bench of a held ``tspc_cell23`` with its supply current after 400 us as a figure,
       and ``ratios`` runs with the stopped nodes started at half the supply, counted by
       ``adc_ratio_counts``.
     - fixed: the ``stop`` input holds the nodes, and ``tspc_hold_tb`` at slow (nodes started at
       half the supply) gives 60.3 nA while stopped and counts of 2.99 and 3.00 after the restart
   * - Y4
     - medium
     - ``loop.settle_error_pct`` meets its 20% only with a band chosen after the results. Within
       1 ps the step stage gives 45.5% at typical and 30.9% at slow (README). The settling time
       is the last exit from a band, so it jumps by the length of the overshoot whenever the
       overshoot crosses the band, and it measures where the overshoot sits against the band
       more than how far apart the records are. Through the step stage's own cycle-mode run and
       settling rule (made-up fit, Kp 17, Ki 68), doubling Ki moves the 2 ps settling time from
       194 to 361 cycles (+86%) and leaves the 1 ps one at 375, and a cycle-mode loop delay of
       two cycles moves them by +65.5% and +0.8%. The design notes say the two records agree
       within 1 ps at every cycle, but the bench prints no figure for it.
     - Print the records' own agreement, the largest difference of their 16-cycle means after
       the step as a share of the step, and hold it to a limit fixed before it is run, beside
       ``settle_error_pct``.
     - ``loop`` bench step stage at every corner.
     - partly: ``step_record_agreement`` (project row, at most 10%, fixed
       before its first run) reads 2.61, 4.69 and 2.76%; ``settle_error_pct`` still rests on
       the 2 ps band
   * - Y5
     - low
     - ``tobalo.fold_check``, the run behind the fold's exactness, exits 1 at typical. The
       settled start at band 63, fine 1023 differs by 6.878e-6 in frequency and 5.818e-4 in core
       current, over its tolerances of 1e-6 and 1e-4, while the whole deck with ``ctap`` started
       1 nV higher differs by 8.389e-6 and 6.355e-4. The ``.noise`` lines ``flicker_small``
       (4.234e-5) and ``flicker_fine`` (1.180e-5) fail a tolerance of 1e-6 on bank flicker that
       is 6.7e-30 and 3.7e-29 of the total. The check fails whenever it is run, so it cannot
       tell a fold fault from the step control's own noise.
     - Judge each folded difference against the nudged whole run's difference at the same
       setting (for example at most three times it, with a floor of 1e-9), and judge bank
       flicker as a share of the total flicker only.
     - ``tobalo.fold_check`` passing at every corner, with its output recorded.
     - partly: judged against three nudged whole runs; passes at typical and
       slow, one line of 18 misses at fast (band 20, fine 512, a 6 ps step effect that a 2 ps
       step removes), listed in ``signoff/pending``
   * - Y6
     - low
     - The fold reads the hand-written cells, not the netlist that sign-off simulates, and
       ``BENCH_FOLD`` is a constant. The two netlists are equal today, but once a bank has
       parasitics or a layout, the ``dco`` and ``model`` benches will still place its schematic
       units while their rows name the drawn cell. A planted fault in one unit or segment makes
       the fold refuse and the bench stop, which a fault run counts as no catch. A folded group
       also draws one mismatch sample, and the kit's ``cap_cmim`` scales its area mismatch by
       1/sqrt(l w) without ``m``, so a group of N units would spread as one unit, sqrt(N) too
       much (6.9 times for 48 prop units), with no spread inside the group.
     - Build the folded view from the netlist that sign-off gives, and leave a cell whole, with
       the reason printed, when it has parasitics, a layout, a mismatch corner or units that
       differ.
     - A pytest case that folds a bank whose units differ and expects it left whole with a
       reason, not a bench error.
     - fixed: the fold reads ``$SIGNOFF_NETLIST`` and leaves a bank whole with
       its reason under a mismatch corner, a drawn or extracted view, or units that differ
       (``tests/test_fold.py``)
   * - Y7
     - low
     - The ``duty`` bench reports the period farthest from 50%. At ratio 9 every period lies
       below 50%, so that is the lowest one, while the stretch row ``adc_duty_ratio9`` (44.4%
       within 0.5%) is missed on the high side at slow (45.06%). Periods of 44.30, 45.10 and
       44.50% would be reported as 44.30%, inside the window. With the stages stopped the three
       periods agree within 0.001% at typical and ratio 8, so no run has shown it yet.
     - Report the period farthest from the ratio's own target ((N - 1)/(2N) at odd ratios, 50%
       at even ones), or both the lowest and the highest of the three.
     - ``duty`` bench.
     - fixed: the ``duty`` deck reports the period farthest from 50% at even ratios, from
       (N + 1)/(2N) at 15 and 31 and from (N - 1)/(2N) at the other odd ratios (tests of the
       deck's control section on stand-in sources, both orders)
   * - Y8
     - low
     - The rule for a trim without a reading catches a stuck detector in one sense only. Stuck
       late, the detector gives the trim a sum of +280 and Kp 48 with no flag, and ``cal_fail``
       comes at 1668.3 us after two restarts, against 394.5 us with no restart when it is stuck
       early (sum -258) (cycle mode, typical). A constant detector's sum is the pattern's own
       imbalance over the windows, so the correlation also carries a bias of that size scaled by
       the imbalance of the decisions.
     - Remove the pattern's imbalance from the correlation in each window, so that a stuck
       detector reads about zero in either sense and the trim fails at once.
     - Logic bench case with the detector stuck late that expects ``cal_fail`` from the trim.
     - fixed: each window takes off the product of the decisions' and the
       pattern's imbalances, so a stuck detector reads zero in either sense;
       ``trim_detector_stuck_late`` passes
   * - Y9
     - low
     - The README's power in lock (26.39 mW at typical, 5.79 mW in the ADC divider and driver)
       comes from ``loop`` runs on the divider netlist before the stages were stopped, which the
       README states for the CPU times only. The gated ``adc_divider`` adds three latches, eight
       gates and two buf_8 clock drivers, and stops up to two cells, each of which can draw 0.23
       mA at typical once it has been stopped for 400 us (Y3).
     - Rerun the ``loop`` bench's ADC path on this tree, and name the netlist of the power
       figure in the results table until then.
     - ``power`` row, ``loop`` bench.
     - partly: the ``loop`` bench's ADC path in ``.ci/run`` of eeea3de ran on
       the gated divider (26.45, 24.86 and 30.44 mW); the current of cells stopped for 400 us
       waits for Y3

Review of the lock-repair landing
---------------------------------

The landing that keeps lock through failed lock windows, takes the imbalance product out of the
trim's correlation, folds the in-lock deck's proportional units and judges the fold check
against nudged whole runs was reviewed from its RTL, scripts, documents and recorded runs. The
``logic`` bench was run by ``signoff sim`` (0 failures in 32 cases), and the cycle mode of the
RTL was run at the typical and fast corner files with phase steps of 20 ps to 5 ns and DCO steps
of 50 kHz to 9 MHz in lock, at the files' jitter and the model's. The fold groups were checked
against the filter's proportional mapping for every Kp. The ``loop``, ``ratios``, ``duty``,
``dco`` and ``model`` benches and ``tobalo.fold_check`` were not run, and their figures below
are the ones recorded for the landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Z1
     - high
     - Lock stays asserted through ten failed lock windows while the loop is far from lock. In
       the cycle mode of the RTL at the typical corner file (seed 1), a 5 ns reference phase step keeps ``lock``
       for 10 090 cycles (100.9 us) before the restart. Meanwhile the DCO's 1024-cycle mean is
       up to 510 kHz (160 ppm) low and the divided edge swings from -5000 to +4338 ps, which is
       1.7 periods of a 400 MHz ADC clock. Steps of 500 ps, 1 ns and 2 ns do the same with 43,
       65 and 97 ppm. The count rule cannot see these, since one count in 4096 is 244 ppm. The
       ``logic`` bench passes the design because ``loss_of_lock_and_relock`` accepts a loss up
       to 11 x 1024 + 64 cycles after the step, and no case checks the frequency or the phase
       while ``lock`` is asserted.
     - Keep the calibration through ten failed windows, but clear ``lock`` on the third failed
       window in a row and assert it again on the next window that passes with a fresh count.
       The landing's own records show at most one failed window after a 20 ps step and two
       after a 50 kHz step. The logic document must then say that ``lock`` can drop for some
       windows without a restart.
     - Logic bench case with a 5 ns phase step that expects ``lock`` cleared within
       3 x 1024 + 64 cycles of the step. A check added to every step case that fails when
       ``lock`` is asserted in a 1024-cycle stretch whose mean DCO error exceeds 10 ppm. The
       20 ps and 50 kHz steps give 1.9 to 2.9 ppm at the typical and fast corner files.
     - open
   * - Z2
     - medium
     - Whether a step restarts the calibration depends on the detector's jitter, and the ten
       windows were chosen after the results. A 500 ps step is pulled in at the model's jitter
       (longest run 2304 at typical, 2121 at fast) but restarts at the corner files' jitter
       (3223 and 3427). A 200 kHz step holds at the model's jitter and restarts at the files'
       (``logic-lock-200khz-low-jitter`` in pending). The comment beside ``LOSS_WINDOWS`` cites
       a worst case of eight failed windows, so the margin is two windows at one jitter.
     - State the largest phase and frequency step that lock must ride through as a
       requirement, and size the rule from the narrow gear's slew rate at the lowest Kp the
       trim can set (15 at fast in the logic bench) rather than from observed runs.
     - Logic bench cases at that step size at every corner file and at the model's jitter,
       with seeds 1 to 10.
     - open
   * - Z3
     - medium
     - The fold check's bound, three times the largest of three nudged whole runs, hides a fold
       fault of about one fine LSB at 6 of its 39 frequency lines (``python3 -m
       tobalo.fold_check`` at each corner on this landing's code). At fast the bounds are 2.5e-4
       at the settled start of band 63, fine 1023 (920 kHz), 4.4e-5 and 4.0e-5 at the fresh
       starts 20/512 and 45/700, and 3.2e-5 and 2.1e-5 at the settled 45/700 and 32/1023. At
       typical the settled 63/1023 gets 2.5e-5. A 28-unit proportional group whose ``m=`` is
       lost moves the DCO by about 19 kHz (6e-6), and one unit by about 3e-7, so
       neither fails at those lines. Taking the largest of three nudges widens the bound
       further. The same decks at a 2 ps step agree to 3e-12 in frequency, so the fold itself
       can be judged far more tightly.
     - Run the fold check at a 2 ps step ceiling with fixed bounds (1e-8 in frequency), where
       the step control no longer moves the result, and keep the nudged runs only as a
       printed reference.
     - A planted fold fault (one folded group with ``m=`` one unit short) that the fold check
       must fail at every corner.
     - open
   * - Z4
     - medium
     - The analog side of the in-lock fold is checked by nothing. The post-run check compares
       the logic's bits (``lg_prop*``), which the filter derives from one count and which are
       therefore equal by construction. It fails only if the deck's Kp differs from the
       groups' Kp. A folded buffer or unit with a wrong ``m=``, a lost wire load or a wrong
       tie is not seen. No whole-against-folded run of the in-lock deck is recorded, and the
       fitted drift moved from -30, -25 and -42 to -37, -30 and -57 Hz/ns at typical, slow and
       fast when the fold and the shorter schedule landed together, which leaves the cause
       unknown and fast outside the 30 to 40 Hz/ns of C1.
     - Run the in-lock deck whole and folded once at each corner with the same schedule, and
       compare the divided edges, the code-step frequencies and the drift.
     - A recorded whole-against-folded in-lock run at each corner, with its differences in the
       design notes.
     - partly: ``python3 -m tobalo.loop --whole-against LOOP_JSON`` runs the in-lock deck whole
       from a bench run's inputs and prints the differences, but no such run is recorded yet
   * - Z5
     - medium
     - ``tobalo.lock_fold`` folds the hand-written ``dco_small_bank`` (``fold.cell_text``) and
       never asks ``fold.whole_reasons``. Under a sign-off run the in-lock deck therefore
       places schematic units in place of the small bank in ``$SIGNOFF_NETLIST``, and it would
       still fold a small bank that has a layout or extracted netlist, or a mismatch corner,
       which the ``dco`` and ``model`` decks now leave whole.
     - Read the bank through ``fold.netlist_text`` and leave it whole, with the reason
       printed, wherever ``fold.whole_reasons`` names it.
     - Tests of ``lock_fold.definitions`` with a netlist in place of the cell, with a layout
       key, and with a mismatch header.
     - done: the bank is read from the sign-off netlist, and the deck stays whole with the
       reason printed where ``fold.whole_reasons`` names it
   * - Z6
     - medium
     - Status cells claim more than the runs show. R6 says every correction comes one cycle
       after its decision with the right sign at every corner, but the fast run had no decision
       change, fast is the corner R6 is about, and ``lock_every_corner`` is pending there with
       ``lock_faults`` 1. R9 is marked covered by ``model_agreement``, whose 20% is met only in
       the 2 ps band chosen after the results (Y4 pending, 45.5% and 30.9% apart within 1 ps
       at typical and slow). S2 is marked covered, but Z1 shows a held lock with the ADC clock
       160 ppm off. The README still counts 25 logic cases where the bench now runs 32.
     - Set R6 and R9 to partly, naming the fast corner and Y4, set S2 to partly with a
       reference to Z1, and correct the case count.
     - This review.
     - open
   * - Z7
     - low
     - In the cycle mode a reference phase step now stretches the feedback divider's period
       but not the ADC divider's (``adc_end`` uses ``period`` without ``stretch_ps``). After
       each step the ADC clock edges slip against the DCO by the step, for example 5 ns after
       the 5 ns step. No present case reads the ADC clock after a phase step, so nothing
       fails yet.
     - Advance the ADC divider over the same stretched period.
     - Cycle-mode test with a phase step at ratio 9 that checks the ADC edge count against
       the DCO cycles.
     - open

These checks were made and hold:

- The imbalance term is right in sign and scale. With the decisions and pattern bits as plus or
  minus one, 2 A - 8192 is the sum of the decision times the two compared bits, and the
  subtracted (E - 2048) (P - 4096) / 1024 is the product of their sums over the 4096 cycles, so
  the correlation becomes 4096 times their covariance. A constant decision reads exactly zero,
  and every width holds its range (the product reaches 2048 x 4096, and the result stays
  inside 15 bits because a covariance of such values is at most 8192 counts).
- The term cannot bias the trim by more than rounding. Its expected value is the sum of the
  loop's response over all lags, of order one count, against several hundred counts a window.
  The pattern restarts from seed 1, and in its first window the compared bits hold 3892 ones of 8192, 204 short of half (the
  other windows within 40), so that window's term is at most a fifth of the decisions' own imbalance.
  The logic document records at most one count of change in the summed correlation and no
  change of Kp over seeds 1 to 10 at every corner file.
- The fold groups match the filter's proportional mapping for every Kp from 0 to 48, which is
  every Kp the trim can set (``KP_NARROW_LIMIT``). Above 48 the filter clamps and
  ``prop_groups`` stops the bench, which fails rather than passes. The idle code nets carry no
  device in the folded bank, the folded buffer's devices and the wire load scale with the
  group, and the 1 Mohm ties carry no current at equal levels.
- The bit check can fail. A Kp one above or below the groups' value splits a group at the
  first decision of either sign, and the split lasts a whole cycle at full swing, so half the
  supply is a sound threshold. A missing echo or an unreadable value stops the bench.
- ``record_gap`` compares the records on equal terms. Both are relative to the same jitter-free
  reference with the measured ``ref_clk`` drift removed, the step falls on index 48 of both,
  both use 16-cycle means from the step on, each is taken about its own lock point, and
  unequal lengths or a non-finite value stop the bench. Taking each record about its own lock
  point leaves a static offset between deck and model outside the row, as its description
  says.
- The ``logic`` bench passes at this commit (0 failures in 32 cases), including the stuck-early
  and stuck-late trim cases (sum 0, ``cal_fail`` at cycle 39 453) and the six small-step
  cases.
- The R1, R3 and S5 cells rest on model-bench runs of this RTL (``lock_time`` 405.8 us and
  ``limit_cycle`` 0.28 to 0.35 ps at every corner).

Review of the calibrated loop
-----------------------------

The landing of the lock repairs was reviewed from every netlist in ``circuits/``, the
``ref_buffer``, ``bbpd`` and ``dco`` benches, the RTL and ``doc/logic.rst``, the cycle mode, the
``logic``, ``model``, ``ratios``, ``duty`` and ``loop`` benches, the sign-off configuration, the
fault patches, the pending list and this document. The sign-off run was repeated on a clean
clone of 48fcb92. The DCO's tail noise was taken apart by part with ``.noise`` at typical, three
logic modules were synthesised with the kit's slow Liberty and timed with OpenSTA, and the cycle
mode of the RTL was run with reference steps, a lost reference, a reference outside every band
and a reset in lock at every corner file.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - high
     - The DCO's noise at 1 MHz (-104.5 dBc/Hz at typical) lies some 20 dB above its tank. The
       tail-gate filter's corner sat near 2.4 MHz, so the bias block's noise and the mirror
       diode's flicker, mirrored 35 times, reached the tail unfiltered.
     - 330 kohm of rhigh into 20 pF of cap_cmim to ``vdd`` (a time constant of 6.3 to 8.6 us),
       with a start-up bypass across the resistor.
     - ``model`` bench: free-running DCO at 1 MHz and jitter at every corner.
     - fixed: -121.9, -121.6 and -121.5 dBc/Hz at typical, slow and fast (estimate, ``model``
       bench by ``signoff sim``); the tail current's noise at
       1 MHz fell from 2.51 to 0.15 nA/rtHz at typical
   * - M2
     - high
     - At ratios 15 and 31 the ADC clock had about 75% duty, because the pulse output ORed the
       on-edge cell's ``out`` with its ``mod_out``.
     - The ADC clock at 15 and 31 is the inverse of the on-edge cell's ``mod_out`` (section 3.4 of
       the divider's source gives the cell's ``mod_out`` itself), so that it rises after the
       count's end, and the output select changes one count after the chain.
     - Project rows ``adc_duty_ratio15`` and ``adc_duty_ratio31`` (45% to 55%), which the
       ``duty`` bench runs at every corner.
     - fixed: 52.06, 51.55 and 52.47% at 15 and 50.93, 50.64 and 51.12% at 31 at typical, slow
       and fast (``duty`` bench by ``signoff sim``, one run without mismatch, schematic)
   * - M3
     - medium
     - The core current was taken to be voltage-limited, with about half of it buying no
       amplitude.
     - Sweep the tail current and set the core at the edge of the current-limited regime.
     - ``python3 -m tobalo.dco --sweep-tail`` at typical, recorded in the design notes.
     - open: the swing still grows by 0.037 V a mA at 7.3 mA and the noise is flat from 5.3 to
       8.4 mA, but a lower current raises the band fit's error and takes the slow corner's
       overlap below 20% (``dco-core-current`` in pending); a third attempt 2.5% lower gave
       18.5% at slow
   * - M4
     - high
     - ``lock`` stays asserted for 94 to 103 us after a 200 ppm step or a 5 ns phase step, and
       three disturbances months apart end in ``cal_fail``.
     - Clear lock within a few us of an error a locked loop cannot have, relock without a new
       search, and clear the restart count after a long lock (thresholds in F2).
     - Logic bench cases of the lock rules.
     - open: the logic's lock rules are not changed yet (``review-z1-lock-held-off-frequency``)
   * - M5
     - high
     - A reset does not load the ADC divider, so the register reads 32 while the divider keeps
       the last word written.
     - Reset ``load`` to 1 or the held word to 32, and model the divider's latches in the
       cycle mode.
     - Logic bench case with a random start word.
     - open
   * - M6
     - high
     - The gain trim reads the loop at a Kp it never runs at, and the model bench's cycle mode
       carries the DCO's noise as white detector jitter.
     - Trim windows at the converging Kp with pattern units of their own, and the DCO's noise
       in its frequency in the cycle mode.
     - ``loop_bandwidth`` and ``loop_peaking`` at every corner from five seeds.
     - open: with M1 the worst seed gives 2.13, 1.82 and 2.17 MHz at typical, slow and fast
       (``model`` bench by ``signoff sim``), but the trim is
       unchanged
   * - M7
     - high
     - The half-cycle paths from ``early`` miss timing at slow by up to 4.8 ns, and the filter's
       variable start word leaves unmapped flops.
     - Register the trim's terms, let ``early`` drive only the filter's last select, and load
       the start word synchronously.
     - ``flow_setup_slack``.
     - open: the flow is not built
   * - M8
     - medium
     - Status reads freeze while the reference is missing, and nothing records why lock was
       lost.
     - Sticky ``ref_lost`` and ``lock_lost`` bits on a synchronised read path that runs without
       the reference.
     - Logic bench case after a 200-cycle outage.
     - open
   * - M9
     - high
     - At ss, 1.14 V and -40 C with wcs passives the bias block gave 63.5 uA, ``cml_cell23``
       barely swung and the ADC clock stopped, while the ADC benches fed ideal 100 uA sources
       and a fixed sine.
     - The ``ratios``, ``duty`` and ``adc_crossing`` benches place the bias block and drive
       the buffer with the tank's swing at the corner. A second reference for the CML cells and
       buffers, with more current when hot, and the DCO left on the constant-gm core.
     - The project rows ``adc_clock_slow_cold`` and ``adc_clock_fast_hot_low_supply`` on the
       ``adc_crossing`` bench.
     - covered: a second constant-gm core with 65% rsil feeds the CML cells and buffers and the
       DCO keeps the rppd core; both crossing rows count every period and the ``dco`` bench's
       overlap holds at every corner (design notes, "Second reference for the CML cells and
       buffers")
   * - M10
     - high
     - ``adc_ratio_counts`` passed only because every load came from a higher ratio. 8 to 32
       gave 24 input periods after the load, 31 to 15 a runt, idle TSPC cells floated, and the
       stage gates could cut a runt pulse.
     - The word reaches the chain at a count's end, the toggle flop skips that edge, stopped
       cells are held by a ``stop`` port, and stage clocks pass ``sg13g2_lgcp_1``. The
       ``ratios`` bench loads each ratio from below and from above as the logic pulses
       ``load``.
     - ``adc_ratio_counts`` with loads both ways, and ``tspc_hold_tb`` at slow.
     - open: the rework is in the tree with the clock at 15 and 31 moved after the count's end;
       the ``ratios`` bench gave 0, 3 and 0 loads breaking the rule at typical, slow and fast in
       the CI run of bb665a9 (at slow loads from 8 and 9 took the word one count late), at 3319,
       3065 and 3344 CPU s (``tobalo:spec:adc_ratio_counts`` and ``ratios-bench-cpu`` in pending)
   * - M11
     - medium
     - The in-lock deck replaced the ADC divider and its driver by fitted capacitors and a
       resistor.
     - The in-lock deck keeps ``adc_divider`` at ratio 8 and ``adc_clock_driver`` on
       transistors, and the locked power comes from that run.
     - ``lock_typical``, ``lock_every_corner`` and ``power``.
     - fixed in the ``loop`` bench: the in-lock run holds the ADC path at ratio 8 and every ADC
       period held 8 DCO periods at every corner; the in-lock stage costs about twice its
       former CPU (``loop-bench-cpu``)
   * - M12
     - medium
     - The loop delay, the feedback divider's jitter and the detector's data edge are fixed
       numbers in the model.
     - Measure each in the model bench at each corner.
     - ``jitter``, ``limit_cycle`` and ``loop_bandwidth`` with the inputs printed.
     - open
   * - M13
     - medium
     - The reference buffer's current followed its supply: 640 uA at fast and 345 fs at slow.
     - The input inverter runs from a 2.4 pF reservoir fed through about 400 ohm of rppd, which
       sets its current, and is 1.5 times wider. Starving it from the bias block was tried twice
       and missed the jitter budget.
     - ``ref_buffer_tb`` at every corner against both budgets.
     - fixed: 254, 214 and 355 uA and 186, 238 and 145 fs (estimate) at typical, slow and fast,
       and within both budgets at the four crossing points run (``ref_buffer_tb`` by ``signoff
       sim`` and hand runs); the current is limited by the resistor, not referenced

Review of the changes for M1 to M13
-----------------------------------

The changes that the plan took for M1 to M13 were worked through from the specification, the
plan, the netlists and the RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - high
     - With a 7 us tail filter the DCO is not running at the band search's first count, and a
       wait of six time constants leaves the lock time no room.
     - A bypass across the filter resistor, closed from reset through the 5 us wait by the
       sequencer's ``tail_bypass`` flop and released at the wait's end. The cycle mode applies
       the measured release step and relaxes it with the measured time constant.
     - ``lock_time`` at every corner with the release, and logic bench cases of the bypass.
     - fixed: 405.85 us at every corner with release steps of -56, -44 and -122 kHz (``model``
       bench by ``signoff sim``); the logic bench's five bypass
       cases pass
   * - F2
     - medium
     - The lock-loss rules first written for M4 false-trigger on a 20 ps step and on the
       count's random plus or minus one.
     - A run limit near 512 cycles, a slip of two counts from the value at lock entry, and
       the restart count cleared after 1 ms of lock.
     - Logic bench cases of the lock rules.
     - open
   * - F3
     - high
     - Trim windows at the converging Kp with the pattern on the proportional units have no
       fixed point above a Kp of about 25.
     - Pattern units of their own in ``dco_small_bank``.
     - ``loop_bandwidth`` from five seeds with each seed's Kp.
     - open
   * - F4
     - medium
     - Six time constants of the new filter on transistors cost 5 to 8 CPU hours a corner, and
       the settled-start fit rejected a time constant above 1 us.
     - The gate's settled level from its operating point, the time constant from a small-signal
       sweep of the filter, and the release step from a 4.5 ns run that opens the bypass.
       Benches start just after the release.
     - The ``dco`` bench's drift figures and CPU time.
     - fixed: the ``dco`` bench prints a residual drift of +7, +4 and +24 Hz/ns at typical,
       slow and fast and takes 92 to 110 CPU s a corner

Reading of the quiet-DCO landing
--------------------------------

This landing's change was read once before it was submitted: the netlists of the DCO core, bias
block and reference buffer, ``tobalo.adc_drive``, the loop bench's in-lock netlist and aim, the
model's release wiring, the cycle mode's release, the pending list and the sign-off run of commit
3f3447d, which was stopped after 41 minutes with its ``dco``, ``model`` and ``duty`` benches done.
The tree as submitted has had no whole sign-off run. These findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - N1
     - high
     - The DCO's band overlap holds only in a narrow window of tail current. With the bias
       block's DCO output 13% lower at slow the ``dco`` bench gave 6.2% at slow, and with the
       mirror 15% wider it gave -21.9% at fast (design notes, "Bias block with rsil taken back
       out"). The crossings move that current far more (123 uA at ss, -40 C, 310 uA at ff,
       125 C, 1.14 V), and no DCO bench runs there.
     - Find what limits the overlap at both ends (the band fit at a low swing, the settled start
       at a high current), and run the ``dco`` bench at the crossings.
     - The ``dco`` bench at the four crossing points.
     - open: at ff, 1.14 V, 125 C the ``dco`` bench gave a fit error of 0.823% and a smallest
       overlap of -100.3% with the landed DCO output, and at ss, 1.14 V, -40 C it stopped in
       its first settling probe (design notes, "DCO at the crossings")
   * - N2
     - high
     - The whole sign-off run outgrew its time. The in-lock stage with the ADC path doubled to
       about 2100 CPU s a corner, the ``duty`` runs each carry a DCO run and take about 100 s,
       and the loop bench starts only after the ``duty`` and ``ratios`` rows, so it ran at under
       half a core for most of its time.
     - Cut the in-lock deck's and the ``duty`` deck's cost, and keep the loop bench's own CPU
       under about 40 minutes a corner.
     - The CPU table in the README and ``ci-cpu-time``.
     - partly: the band search folds its runs, the in-lock run stops after ten cycles, the
       ``duty`` deck stops at the fourth clock edge at a 20 ps step, the ``ratios`` and
       ``adc_crossing`` benches run one deck at a time, and the loop bench runs its reference
       start and step response beside other stages; the CI run of bb665a9 still took 95.6
       minutes and 589 CPU minutes, the loop bench 3976 to 4272 CPU s a corner with the reworked
       ADC divider in its in-lock run (``ci-cpu-time``, ``loop-bench-cpu``, design review P3)
   * - N3
     - medium
     - In the ``duty`` bench at slow three of ten seeds at ratio 9 gave a period other than 9 with
       the reworked divider (sign-off run of 3f3447d), and one gave 46.3%. The landed divider
       was not run at slow with the new drive at ratio 9.
     - Count ratio 9 at slow with the settled drive on the landed divider and on the rework.
     - ``adc_duty_ratio9`` (stretch) and ``adc_ratio_counts``.
     - open: in the CI run of bb665a9 sample 6 at slow counted 10 input periods for 9 in
       every period read, the other nine seeds gave 44.81 to 45.19%, and the ``ratios`` bench at
       slow took the word one count late on three loads from 8 and 9 (``adc_ratio_counts``)
   * - N4
     - low
     - The ADC benches read the tank's swing at band 32 from a start at the operating point,
       1.2% above a settled start at typical, not at the corner's lock band.
     - Read it at the lock band from a settled start once the bench's CPU allows.
     - The ``duty`` and ``ratios`` benches' printed swing.
     - open

Reading of the ADC divider, second reference and loop-time landing
------------------------------------------------------------------

This landing's change was read once before it was submitted: the netlists of the ADC divider,
``divider_control``, ``tspc_cell23`` and the bias block, the ``ratios``, ``duty``,
``adc_crossing`` and loop benches' code, the pending list, and the CI run of commit bb665a9,
which ended in ``SIGNOFF FAIL`` on a ``duty`` sample without an operating point and a voided
loop run at fast (design notes). The tree as submitted has had no whole CI run since. These
findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 22 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - medium
     - The first ADC clock period after a switch between the toggle flop's output and the pulse
       output at 15 and 31 runs 1 to 10 ps off its ratio (5.17 ps for 15 to 16 at typical in the
       ``ratios`` bench, -4.2 and -10.3 ps in two runs of a walk deck). The cause is not found, and the period error is read from the second
       period after each load, so the ``adc_period_error`` row does not see it.
     - Find the edge that moves (the mux's two paths differ by 6 ps at 15 to 16) and balance it,
       or hold the row on the first period as well.
     - ``ratios.period_error_ps`` and the printed first-period figure.
     - open
   * - P2
     - medium
     - At 15 and 31 the ADC clock is the inverse of section 3.4's pulse, high for k + 1 of
       2k + 1 input periods (53.3% and 51.6%), because the pulse itself rises four input
       periods before the count's end and a load launched from it arrived one count late. The
       duty rows hold 45 to 55%, but the duty the source gives at these ratios is k/(2k + 1).
     - Keep the inverse and state it in the datasheet, or take the word at an edge that the
       load cannot miss and go back to the pulse.
     - ``adc_duty_ratio15`` and ``adc_duty_ratio31``.
     - open
   * - P3
     - high
     - The in-lock run costs about 54 ms a time point with the reworked ADC divider (1114
       transistors, against 600 in the feedback divider and 187 in the folded DCO), 2942 CPU s
       at typical, and it is the sign-off run's longest path.
     - Cut the time before the release (20 547 points over 61 ns at typical) or the divider's
       standard cells that only hold the word.
     - ``loop-bench-cpu`` and ``ci-cpu-time``.
     - open
   * - P4
     - low
     - Every ``duty`` run prints "Too many iterations without convergence" at its first resume
       after a stop. Without KLU the run goes on and its figures agree with a run that was not
       stopped, but with KLU at fast and ratio 31 the control section's vectors were lost and
       the run gave no duty.
     - Find the node that fails at the resume (the operating point is found with source
       stepping and 1 nA shunts) and stop there no more.
     - The ``duty`` bench's log.
     - open
   * - P5
     - low
     - The feedback divider's edge moved by -18, -4 and -24 ps at typical, slow and fast with the
       second reference and by +5 ps at typical with the rework (``divider_tb``), while the model
       still takes that edge as a fixed number (design review M12), so the model bench's loop
       delay is off by up to that much.
     - Measure the edge in the model bench at each corner (M12).
     - ``divider_tb`` and the model bench.
     - open
   * - P6
     - medium
     - The detector-zero search from its fixed 60 ps guess ended with brackets of 0.76, 0.58 and
       0.62 ps at typical, slow and fast, against 0.45, 0.16 and 0.28 ps from the settling run's
       lock point (CI runs of 5068281 and bb665a9), because its last halving steps all fell on
       one side. The first in-lock edge then lies up to 0.64 ps from the zero, and the decision
       changed at the fifth, fourth and seventh of the ten cycles, so a wider bracket at fast
       could leave the ten cycles without a change.
     - Halve towards the zero from both sides until the bracket is under a stated width, or
       start the aim from the bracket's middle once it is under that width.
     - ``lock_every_corner`` and the printed bracket.
     - open

Review of the ADC clock and in-lock landing
-------------------------------------------

An independent review of the landing that answered M1 to M13 and F1 to F4 found the following.
The full failing cases and the runs that show them are in the design review document under the
same ids. Each stands open in ``signoff/pending`` for the next work on the ADC divider, which
comes before its first two cells are drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 34 8

   * - Id
     - Severity
     - Failing case
     - Covered by
     - Status
   * - T1
     - high
     - At ratios 8 and 9 the toggle's skip, the ``arrived`` flop and the word flops sample
       ``load`` apart, so a load that reaches the divider 216 to 270 ps later than the
       ``ratios`` bench's own breaks the load rule at typical, and nothing bounds that delay.
     - ``ratios`` bench with the load delayed and swept through the capture point.
     - load taken once, window open
   * - T2
     - high
     - At ratio 9 the first cell swallows twice on mismatch samples (sample 6 at slow, samples 6
       and 9 at ss, 1.14 V, -40 C with wcs passives), with ``load`` held, and no gating row runs
       mismatch at an odd ratio.
     - Counts at 9, 11, 15 and 31 over ten mismatch samples at slow and at the cold crossing.
     - fixed
   * - T3
     - low
     - The logic's documents and release cases give the bypass release as 9 to 14 kHz, against
       -37 to -152 kHz from the ``dco`` bench.
     - Logic bench release cases at the measured step.
     - open
   * - T4
     - low
     - P1 understated the first period after a switch (-10.3 ps recorded); P1 now gives it.
     - ``ratios`` first-period figure.
     - fixed
   * - T5
     - low
     - The load rule takes floor(length + 0.25), so a load period 78 ps short of the shorter
       ratio passes.
     - A test in which 7.9 input periods for 31 to 8 is a runt.
     - fixed
   * - T6
     - low
     - A write of the running ratio stretches one ADC period by half a count, stated nowhere.
     - Logic bench case with a repeated write.
     - stated
   * - T7
     - low
     - The README's ten-cycle rows came from a tree before the ADC path.
     - README table, now from the CI run of 5068281.
     - fixed
   * - T8
     - low
     - The logic bench's reset case passes on the M5 failure, since the divider keeps its word.
     - Logic bench reset case with the divider's word modelled.
     - open

Review of the ADC clock and quiet DCO
-------------------------------------

The landing that mended the ADC clock path, the DCO's tail noise, the reference buffer and the
in-lock deck was reviewed from its netlists, benches, logs and plots and by a clean CI run. The
full failing cases are in the design review document under the same ids. They were taken up with
the drawing of the divider's first two cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 34 8

   * - Id
     - Severity
     - Failing case
     - Covered by
     - Status
   * - V1
     - medium
     - The ``ratios`` walk never loaded 31 to 15 or 15 to 31, the change that the rebuilt output
       select was made for.
     - ``adc_ratio_counts`` with both loads in the walk at every corner.
     - in the walk, 15 to 31 breaks the rule at slow
   * - V2
     - medium
     - The in-lock deck's ``rshunt=1e9`` pulls the DCO's tail gate about 0.2 mV off the level
       its ``.ic`` gives, so the DCO relaxes by 20 to 70 kHz inside the ten cycles and adds to
       the fitted drift.
     - The in-lock run's drift figure at every corner.
     - fixed
   * - V3
     - low
     - ``loop.power_mw`` was printed whatever the ADC path did in the in-lock run.
     - ``power`` printed only when every ADC period of the run is 8 DCO periods.
     - fixed
   * - V4
     - high
     - ``adc_ratio_counts`` at slow (three loads that touch 9 a count late) and the double
       swallow at 9 on mismatch samples were left pending, in the cell about to be drawn.
     - ``adc_ratio_counts`` at slow and the ``duty`` bench's count at 9 over ten samples at every
       corner.
     - 9 fixed, loads open
   * - V5
     - medium
     - One ``duty`` sample at fast found no operating point by source stepping, so
       ``adc_duty_ratio32`` had no figure there.
     - ``adc_duty_ratio32`` at fast over ten samples.
     - fixed
   * - V6
     - high
     - The settling verdict's early share of 0.40 to 0.60 over 200 cycles cannot tell a locked
       loop tracking a drift from an unsettled one.
     - ``lock_every_corner`` at slow and the verdict's tests on recorded tails.
     - fixed
   * - V7
     - medium
     - CI took 90.5 minutes, with the longest benches started behind the duty runs.
     - The CI run's wall and CPU time in the README.
     - open
   * - V8
     - low
     - The committed plots predated the DCO's tail filter.
     - The plots' captions, each naming the commit of its run.
     - fixed

In the CI run of 81f19a4 the in-lock run's drift with the code steps taken out read 7 / 7 / 0 Hz a
ns at typical / slow / fast, inside the plan's bound (V2), and ``lock_every_corner`` was met at every
corner under the verdict from the loop's gains (V6). Every duty sample gave its figure and ratio 9
counted 9 on every sample at every corner (V4, V5), while ``adc_ratio_counts`` read 5 / 7 / 5 loads
under the 2 ps rule and stays pending (V1, V4). The run took 87.0 minutes of wall time (V7).

Reading of the layout landing
-----------------------------

This landing's change was read once before it was submitted, from the netlists, layout scripts,
benches, tests, documents and pending list of commit 81f19a4, with short hand decks on the
extracted ``cml_cell23`` that CI wrote for that commit (about 8 CPU minutes). The layout scripts
of ``tspc_cell23``, most of the common kit module, the plot scripts and the tests of the loop and
the duty bench were not read in full. These findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 34 8

   * - Id
     - Severity
     - Failing case
     - Covered by
     - Status
   * - K1
     - high
     - The drawn ``cml_cell23`` does not divide by 2 at 3.2 GHz at slow. In ``cml_tb``'s
       topology its outputs stay at 0.938 to 0.955 V, where the schematic swings 0.811 to
       1.058 V and counts 2. With an ideal clock it toggles at 2.4 GHz and not at 2.8 GHz. It
       divides at typical, and by 3 at slow. Each latch output carries about 100 fF of wiring.
       At ss, 1.14 V, -40 C with wcs passives the ADC clock path gives no clock with it.
     - A dynamic row on the extracted cell, counts and swing at 3.2 GHz and the DCO's top
       frequency at every corner, and ``divider_tb`` at slow with the layouts listed.
     - open
   * - K2
     - high
     - The drawn cell's only row is static, and its bench holds ``mod_in`` and ``p`` low, so
       neither K1 nor the swallow pair is seen. The ``tspc_cell23`` figures in the README
       came from a configuration that did not yet list the drawn first cell.
     - K1's row with ``p`` high in one instance, and ``tspc_cell23`` run as landed.
     - open
   * - K3
     - high
     - The ratios, duty and loop figures given for V2, V4, V5 and V6 came from branches that
       held one half of the landing each, and the in-lock start with ``ctap`` placed by two
       trials had no bench run.
     - The CI run of 81f19a4.
     - fixed
   * - K4
     - medium
     - The swallow pair adds its current to ``out_p`` instead of steering the master's own,
       so ``out_p`` falls to 0.40 V against 0.79 V on ``out_n`` at slow, and the edge after
       a swallow comes 8.4 ps later than a plain one (schematic, ideal clock). The pair adds
       1.38 mA at slow that the power row at ratio 8 never includes.
     - The first cell's edge delay in swallow and plain cycles at every corner, and P1 before
       and after a repair.
     - open
   * - K5
     - medium
     - The ratios bench's rule passes a load taken one count late with no irregular period
       (9 to 31 as 9, 9, 31, 31) and a dropped output edge (8 to 9 as 8, 18, 9, 9), since
       the irregular period has no upper bound and may equal the old ratio.
     - Unit cases on those periods, each expected to fail.
     - open
   * - K6
     - medium
     - The RTL resets ``load`` to 0, and the divider's word, capture flops and ``load``
       latch have no reset, so after reset the ADC clock runs on an arbitrary word until
       the first write. The ratios bench's ``load`` is high through reset, which the RTL
       never gives (extends T8).
     - A start with ``load`` low through reset, and a logic bench reset case that reads the
       divider's word.
     - open
   * - K7
     - medium
     - The new settling verdict passes a tail whose integrator starts a whole proportional
       step off (share 0.755 against a reach of 0.278 in the tests' own model), since the
       reach takes the worst start, not the offset the run shows.
     - A tail started 0.8 to 1.0 step off that must fail.
     - open
   * - K8
     - low
     - The hunt guard measures the decisions' chatter (13.3 cycles on the slow record), not
       the slow cycle, so four periods of it can hold two or three slow cycles.
     - A case on the slow record.
     - open
   * - K9
     - low
     - The verdict takes the drift as zero, while the in-lock drift (+34 and -67 Hz a ns) is
       past what the narrow gear's integrator can follow, and the drift row does not say so.
     - The in-lock drift at every corner against the integrator's ramp.
     - open
   * - K10
     - medium
     - The extracted ``cml_cell23`` holds ten floating nodes at its resistors, tied only by
       1e15 ohm, and the resistor row lies outside the cell's substrate ring.
     - A check that the extraction has no floating node, and a tap ring around the row.
     - open
   * - K11
     - low
     - ``out_p`` carries the swallow drain and 103.4 fF of wiring against 92.1 fF on
       ``out_n``, so the outputs are not symmetric as the README says.
     - Output duty and skew at /2 on the extracted cell.
     - open
   * - K12
     - low
     - The ``adc_duty_ratio32`` pending row still gave sample 2 no figure while V5 read fixed.
     - The CI run of 81f19a4.
     - fixed
   * - K13
     - low
     - The only row with mismatch at an odd ratio is the stretch row at 9, so a miscount at 9
       on mismatch gates nothing.
     - A gating count at 9 over the ten samples.
     - open
   * - K14
     - low
     - The README's layout table held a placeholder for the area, and ``kit.label``'s
       docstring promises a text layer that it does not draw.
     - A read.
     - fixed
