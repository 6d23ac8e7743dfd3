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
     - open: band search, model
   * - R2
     - high
     - The spread of the detector's input jitter (0.2 to 0.5 ps) alone moves the bandwidth by
       2.5:1, more than the 1.67:1 that the bandwidth row allows.
     - Proportional units of 1/32 fine LSB and a background refinement of Kp in narrow gear.
     - ``loop_bandwidth`` and ``loop_peaking`` rows at every corner, and logic bench cases at
       fine LSB of 20 and 50 kHz.
     - open: model, gain trim
   * - R3
     - high
     - With a 10 kHz proportional step and a 50 kHz fine LSB the integrator's rounding toggles
       the fine code, which gives 1.15 ps pk-pk of limit cycle.
     - The top four fraction bits of the integrator drive 15 units of 1/16 fine LSB.
     - The small bank and the filter's frac output are built and run in the ``loop`` bench.
       The ``limit_cycle`` row and the ratio report at every corner follow with the model.
     - built (bank and filter); row open
   * - R4
     - high
     - A target just past band 0 or band 63 drives the fine code to its end, lock pulses every
       190 us and ``cal_fail`` is never set.
     - Lock also needs the fine code 64 codes from either end and 40% to 60% early decisions,
       the fine-step counts must bracket the target, and at most two restarts are allowed.
     - Logic bench cases with the reference outside every band and just past band 0 and 63.
     - open: logic
   * - R5
     - high
     - A reference lost in lock freezes the logic with lock asserted.
     - A monitor on the divided clock clears lock after 8 divided cycles with no reference edge.
     - Logic bench case with a missing and a returning reference.
     - open: logic
   * - R6
     - medium
     - At the fast corner the detector's latch changes 0.1 to 0.2 ns after the reference edge,
       so the logic's capture races it and the loop delay is 0 or 1 cycle at random.
     - A kit flip-flop beside the detector retimes the decision on the falling reference edge.
     - Built in ``bbpd``. The ten transistor cycles of the ``loop`` bench check each correction
       one cycle after its decision, but they show no correction yet (``lock_typical`` is
       pending). Flow hold and setup rows and the fast corner follow.
     - built; run open
   * - R7
     - medium
     - At ratios 15 and 31 the half adder changes the number of active cells and the added
       cell enters mid-cycle, giving 11 and 23 DCO periods.
     - Section 3.4's output from the cell on the edge for those ratios, combined as in section
       3.5.
     - A count check at every ratio 8 to 32 on the divider's transistors, with the duty at 15
       and 31 in the datasheet.
     - open: ratio sweep
   * - R8
     - medium
     - A ratio write while locked can load half old and half new bits through skew.
     - The word is held in the reference domain and loaded at a divider period boundary by a
       toggle synchronised on the divider's output. Writes outside 8 to 32 are refused.
     - Logic bench case sweeping the write instant across a divider period, and a write out of
       range.
     - open: logic
   * - R9
     - medium
     - A behavioural 3.2 GHz oscillator behind XSPICE bridges adds up to 6.25 ps to every
       divided edge and takes 35 to 69 minutes a corner.
     - The oscillator and its divide-by-32 are one continuous-time phase model that emits only
       the divided edge, with no bridge on it.
     - Built: ``models/dco_phase.spice`` in the settling run of the ``loop`` bench, whose CPU
       time is recorded. The ``model_agreement`` row follows with the model.
     - built; row open
   * - R10
     - medium
     - A fault planted on coarse bit 0 or 1 can leave the overlap row passing.
     - The planted fault halves coarse bit 3, whose halved step leaves a gap at every corner.
     - The ``[[fault]]`` entry that fails ``spec:dco_band_overlap``.
     - open: fault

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
     - Logic bench case with a returning reference (open).
   * - S2
     - high
     - A loop 6.25 MHz off in narrow gear slips one cycle in 512, so every lock condition still
       holds while the ADC clock is 0.2% off for tens of milliseconds.
     - Lock also needs the divided count over 4096 reference cycles to match the reference
       count within one, both to assert lock and to keep it.
     - Logic bench case with a frequency step in narrow gear (open).
   * - S3
     - medium
     - The share of equal successive decisions depends on the mix of white and accumulated
       jitter, so a fixed target cannot hold the bandwidth in 1.5 to 2.5 MHz.
     - Measure the detector gain directly: a small known pattern on spare proportional units
       is correlated with the decisions, and Kp is set from the result.
     - ``loop_bandwidth`` row at every corner (open).
   * - S4
     - high
     - The ADC divider loads its word only on a toggle made by a new write, so a reset after
       two writes leaves the old ratio, and a power-up word with no output edges blocks every
       later write.
     - The held word resets asynchronously to the register's reset value, and both ends of the
       toggle reset together. The feedback divider's word is hard-wired to 32.
     - The feedback word is tied to 32 in ``pll``. Logic bench case with writes then reset
       (open).
   * - S5
     - medium
     - The lock-time budget has no time for the second gain-trim stage, and lock does not wait
       for it, so the bandwidth row is measured after lock while lock time passes.
     - Lock is asserted only after the second trim stage, whose steps are sized from the
       measured error so that it ends within five 4096-cycle windows, and the budget grows by
       that time.
     - ``lock_time`` row (open).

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
     - open: ratios bench, divider timing
   * - L2
     - high
     - The DCO is read before its tail bias settles. The tail gate recovers with about 80 ns
       from a step that the start-up couples onto it, so each bench frequency rises by tens of
       kHz a ns and the ten transistor cycles drift past the narrow gear's step.
     - Start every DCO and loop transient from the settled DCO, run the ten cycles in the narrow
       gear, and align them to the detector's zero as the transistor divider presents it.
     - ``lock_typical`` and ``lock_every_corner``, with the drift printed by the ``dco`` and
       ``loop`` benches.
     - open: settled starts done; ``lock_typical`` not met (``lock_faults`` 1, no decision
       change in ten cycles, W2 and W3)
   * - L3
     - medium
     - The settling run's last 200 cycles span 1.38 ps at typical with a period-4 pattern and
       4.1 ps at slow, above what the narrow proportional step can make.
     - Find whether the reference edge carries the time step or the loop is not settled.
     - ``limit_cycle`` and ``model_agreement`` rows.
     - found: the interpolated ``ref_clk`` edge carried the time step; read at the source's
       edges the same runs span 0.30, 1.63 and 0.43 ps (design notes); the rows wait for the
       model
   * - L4
     - medium
     - The planned model fault (a reference-buffer resistor ten times too small) moves no
       model row, because the inverter's gain divides it.
     - Plant fine binary bit 5 drawn with 64 units instead.
     - ``[[fault]]`` on ``spec:limit_cycle``.
     - open: model
   * - L5
     - low
     - 55 of 64 bands' overlaps come from a fit whose error is not taken off the reported
       overlap.
     - Take the fit error off each fitted pair, and simulate every band that can hold the lock.
     - ``dco`` bench report and ``dco_band_overlap``.
     - open
   * - L6
     - low
     - CI took 46 minutes, 37 of them the ``loop`` bench at each corner.
     - Start settled, use 50 steps a DCO cycle in the transistor cycles, and spread the new
       benches over the free cores.
     - CI time in the README.
     - open: the ``loop`` bench is over its budget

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
     - open: -112 Hz a ns at typical over the ten cycles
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
     - open: model
   * - C4
     - medium
     - Counting every ratio in its own run costs about 40 CPU minutes a corner.
     - Step through the ratios by the load path in one run, two periods after one settling
       period at each, over four processes.
     - CPU table in the README and ``adc_ratio_counts``.
     - open: ratios bench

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
     - done in the loop bench, open in the hand benches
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
     - open
   * - W3
     - medium
     - In every run at typical the phase walked late over the ten cycles: 0.25 ps a cycle with
       the DCO read 67 kHz low, but also 0.015 to 0.018 ps a cycle with it read 32 to 36 kHz
       high and every decision early. That points to a slow delay drift in the divider or its
       ``dco_buffer`` rather than to the DCO.
     - Start the divider's and buffers' bias nodes settled, as the DCO's are, and print the
       divided edge's drift against the tank's.
     - ``lock_every_corner``.
     - open
   * - W4
     - medium
     - The transistor deck costs about 10.4 CPU s a simulated ns, 88% of it in the PSP device
       equations of 2115 transistors: 552 in the 138 code-line kit buffers, 465 in the ADC path,
       440 in the feedback divider and 551 in the DCO. Solver options (``noinit``, ``interp``,
       ``.save``) change nothing. The loop bench takes about 43 CPU minutes a corner.
     - Measure the ADC path's supply power in a deck of its own so that the loop deck can
       drop it, and keep the code-line buffers, which the plan requires.
     - CI CPU time in the README.
     - open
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
     - open
   * - W6
     - low
     - The control logic beyond the filter (sequencer, band search, gain trim, lock detection,
       monitor, registers) is written and lints clean but no bench runs it. The filter loads its
       start values from inputs through its asynchronous reset, which the kit's reset-only
       flip-flops cannot build as written.
     - The self-checking logic bench around the model's cycle mode, and the logic through the
       flow.
     - ``logic_bench`` and the flow rows.
     - open
   * - W7
     - medium
     - At slow the first aligned edge came 2.45 ps early of the detector zero against 0.25 ps
       aimed for (0.02 ps off at typical). The zero is found on a deck that drives the divider
       from a sine at the fitted tank amplitude, and at slow it does not hold for the whole
       loop's divider and detector.
     - Find the zero on the whole transistor deck itself, or check the zero deck's tank drive
       against the DCO's waveform at slow.
     - ``lock_every_corner``.
     - open
