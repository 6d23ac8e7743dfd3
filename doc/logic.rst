Control logic
=============

The control logic (top ``pll_ctrl``) runs on ``ref_clk``, apart from the divided-clock counter and
the reference monitor on ``fb_clk`` and the ADC ratio load on ``adc_clk``. Every output reaches
the analog blocks through a kit buffer cell, and every analog input passes a kit buffer before
the logic. In the SPICE decks these are ``sg13g2_buf_1`` instances: one for each code line in
``code_drivers`` and one each for ``ref_clk`` and ``early`` in ``pll``. Only ``loop_filter`` runs
in ngspice so far, so ``fb_clk`` and ``adc_clk`` are not yet brought out of ``pll`` to the logic.

Loop filter
-----------

The filter is module ``loop_filter``. The decision is +1 when the divided clock was late and -1 when it was
early. The integrator holds ten integer bits (the fine code) and fourteen fraction bits and
saturates at both ends. Its top four fraction bits drive the 15 frac units of 1/16 fine LSB,
so the integral path moves in steps of 1/16 LSB. In the wide gear the proportional path adds
``kp_wide`` fine codes to the integer part. After ``wide_cycles`` updates the proportional gain
halves every ``shift_cycles`` updates, ``shift_steps`` times, with ``ki_wide`` kept, so that the
integrator's offset shrinks before the narrow gear takes over. In the narrow gear the
proportional path moves the 96 prop units of 1/32 fine LSB about their centre of 48, by
``kp_narrow`` units, and the integrator steps by ``ki_narrow``. No gear change steps the
integrator. Every output is registered, so the codes change one clock-to-output delay after the
edge that took the decision.

.. list-table:: Filter registers
   :header-rows: 1

   * - field
     - bits
     - unit
   * - ``kp_wide``
     - 7
     - fine codes
   * - ``ki_wide``, ``ki_narrow``
     - 16 each
     - 2^-14 fine LSB a cycle
   * - ``kp_narrow``
     - 6 (clamped to 48)
     - prop units
   * - ``wide_cycles``
     - 16
     - updates
   * - ``shift_cycles``, ``shift_steps``
     - 12, 3
     - updates, halvings
   * - ``coarse_start``, ``integ_start``, ``narrow_start``
     - 6, 24, 1
     - state loaded by reset

.. list-table:: Filter outputs
   :header-rows: 1

   * - port
     - meaning
   * - ``coarse[5:0]``
     - band, held at ``coarse_start``
   * - ``fine_bin[5:0]``, ``fine_therm[14:0]``
     - fine code, binary low bits and thermometer of the top four bits
   * - ``frac[14:0]``
     - thermometer of the integrator's top four fraction bits
   * - ``prop[95:0]``
     - thermometer of the proportional count
   * - ``narrow``
     - gear flag

In ngspice the filter runs through ``d_cosim`` on a Verilator build (``make cosim``). The
wrapper ``pll_ctrl_cosim`` instantiates ``loop_filter`` alone and carries its inputs and outputs in 32-bit words, because the
co-simulation shim loses bits of wider ports, and ``tobalo/cosim.py`` writes the bridges and
register constants of a deck.

d_cosim drives every output at 0 at the operating point and runs the model first at its first
input event. A deck that must start at the reset state (the ten transistor cycles) therefore
wakes the model with an edge on a spare input bit at 1 ps and holds each output at its reset
level until 0.5 ns, by which time the model drives the same level. The same deck reads
``integ_start`` through input bridges from sources that its control section alters while reset
is held, so the start word can follow the DCO's measured frequency.

Sequence
--------

Every output of the top is reset asynchronously, and each clock domain releases its reset
through two flops. While the sequencer calibrates, it holds the filter in reset and sets the DCO
codes through the filter's start word. The DCO starts during the wait after reset (5 us by
default) with its tail filter bypassed, so every count is made on a settled DCO (see the tail
filter bypass below).

.. list-table:: Sequencer states
   :header-rows: 1

   * - state (status code)
     - action
     - next
   * - startup (0)
     - bias, DCO and both dividers enabled, band 32, fine code 512, wait of ``startup_wait`` cycles
     - search, or manual
   * - search (1)
     - binary over the six coarse bits from band 32, a bit kept while the count over 1024 cycles
       is at most 1024
     - neighbour
   * - neighbour (2)
     - counts over 2048 cycles at the band and at its neighbour on the target's side, the band
       with the count nearer 2048 kept
     - fine low
   * - fine low, fine high (3, 4)
     - counts of both divided-clock edges over 2048 cycles at fine codes 0 and 1023
     - check
   * - check (5)
     - the target must satisfy 1023 (4096 - low) >= 64 span and 1023 (high - 4096) >= 64 span,
       with span = high - low; otherwise the neighbour band on the failing side is measured
       once, then ``cal_fail``
     - scale, fine low or fail
   * - scale (6)
     - five divisions of 17 cycles: each gain register times 64 / span, and the start code
       1023 (4096 - low) / span, clamped to 64 to 959
     - wide
   * - wide (7)
     - filter released at the start code in the wide gear, through its gear ladder, then 2048
       cycles in the narrow gear
     - trim
   * - trim (8)
     - pattern on the spare prop units, five correlation windows of 4096 cycles, then
       ``ki_narrow`` scaled by the trimmed over the untrimmed ``kp_narrow``
     - locking, or fail when the summed correlation is not positive
   * - locking (9)
     - lock windows of 1024 cycles and count windows of 4096 cycles
     - locked, or a restart after ``lock_windows`` windows
   * - locked (10)
     - ``lock`` asserted, count windows of 4096 cycles and lock windows of 1024 cycles
     - search on a slipped count, or after ten failed lock windows in a row
   * - fail (11)
     - ``cal_fail`` asserted, filter held at the last band and fine code 512
     - restart bit or reset
   * - hold (12)
     - reference lost, filter held, enables kept
     - search, or manual, when the reference returns
   * - manual (13)
     - filter started at ``manual_band``, ``manual_integ`` and the gear bit, gains taken unscaled
     - restart bit

Counts of the divided clock are made by ``edge_counter`` on ``fb_clk``, gated by a window flag
that crosses through two flops. The count is read through two flops in the ``ref_clk`` domain
after the echo of the gate has fallen, so a window may be one count long or short at each end.
The target count is the window length, since the feedback ratio is 32. A window that a change
of state cancels is drained and never reported, and the sequencer starts the next one after it.

The fine-step windows count rising and falling edges. The gate is synchronised separately on
each edge, so the two counts open and close half a divided period apart, and their sum over
2048 cycles has the target, the unit and the one-count resolution of a rising-edge count over
4096 cycles. The check and the scaling therefore work on the numbers of a 4096-cycle count,
and the two fine-step counts of a band take 41 us instead of 82 us. The count does not depend
on the duty of ``fb_clk``, since every period holds one edge of each kind. Every other window
counts rising edges only, so the lock rule keeps its 4096-cycle count.

A count over 4096 cycles resolves 0.78 MHz of DCO frequency, so the start code can be some 100
codes (about 3 MHz) off and the phase at release lies anywhere in a divided period. The wide
gear therefore runs 1500 updates before its ladder of five halvings, which acquires from
5 ns and 3 MHz. The loop bench, which starts 2 ns and 64 codes off, sets its own 400 updates.

The trim starts after 2048 cycles in the narrow gear. A window that starts at the gear shift
still carries the wide gear's settling, and its decisions correlate with the pattern about 13%
more than those of later windows, which would set Kp low.

In the trim stage the top 32 prop units are forced on when a pseudo-random bit is 1 and the
bottom 32 are forced off when it is 0. Until the trim ends ``kp_narrow`` stays at 16 or below
(the automatic gains and the Kp set after each window but the last), so the filter never reaches
those units. A bit first shows in the decision that reaches the logic two edges after it is set,
and the decision of the next edge still holds its whole phase step, because the loop answers a
decision one edge after it arrives. Each decision is therefore compared with the bits set two
and three edges before. Later decisions are not used, since the share of the step that they
still hold depends on Kp. Over a window of 4096 cycles the trim counts the agreements A, the
early decisions E and the pattern bits P that were compared (two a cycle), and reads
C = 2 A - 8192 - (E - 2048) (P - 4096) / 1024, rounded to the nearest count. The last term
is the product of the decisions' own imbalance and the pattern's, which the agreements hold as
well. Without it a detector stuck in one sense read the pattern's balance over the windows as a
correlation (+280 stuck late, -258 stuck early at typical), so a stuck-late detector passed the
trim with Kp 48. With it a constant decision reads exactly zero. In a working loop the term is
small. Over seeds 1 to 10 at every corner file, with the files' jitter and the model's, the
summed C moved by at most one count and no trimmed Kp changed. After each window Kp is set to
``trim_gain`` times the number of windows divided by the sum of their C, rounded, and limited to
1 to 16. After the fifth window the same quotient gives the trimmed Kp, limited to 1 to 48, the
whole bank on each side of its centre. Summing the windows averages the correlation's noise with
equal weight. The trim always runs five windows, because a stop on a large early sum would bias
Kp low. ``ki_narrow`` is then scaled by the same factor as Kp, so Ki/Kp keeps the ratio of the
two registers (1/128 of a fine LSB with the defaults).

A sum at or below zero means that the detector did not see the pattern. Kp is then kept as it
was, and a sum that is still not positive after the fifth window sends the sequencer to fail
with ``cal_fail`` at once, without a restart. A detector stuck in either sense ends this way.

The pattern's step sets the signal of C, while its noise is set by the number of decisions, so
32 units give half the relative noise of 16. This matters more than the trim's resolution,
because in the model the bandwidth moves about 2.5 (typical) to 3.5 (fast) times as fast as
Kp. The detector's jitter is mostly the DCO's own noise, which falls as Kp rises.

Lock is asserted at the end of a 1024-cycle window in which the integrator (fine code and top
four fraction bits) stayed within ``lock_window`` sixteenths of an LSB of its first value, the
fine code stayed within 64 to 959, 410 to 614 decisions were early and no run of equal
decisions was longer than 64, provided the last count over 4096 cycles was within one of 4096.
Count windows run from the start of the trim, so the first lock window after the trim can use
the last count made during it.

Once lock is asserted, a count window that misses by more than one restarts the calibration at
once. The lock windows go on with the fine-code, early-share and run-length rules, but a failed
window only counts towards a restart, which follows after ten failed windows in a row. A
bang-bang loop slews through a small step with one sign, so the window or two after a step
fails the early-share or run-length rule although the loop is pulling the step in. At the
model's jitter and every corner file (seeds 1 to 10, either sign), a 20 ps reference step
failed one window and a 200 kHz DCO step up to eight in a row. ``lock`` stays asserted while
windows fail. A 5 ns phase step, which the count does not see, therefore restarts about ten
windows after it. With the corner files' lower jitter the trim sets Kp of only 15 to 20, and
there a 200 kHz step was not pulled in within ten windows at any corner (seeds 1, 2 and 7), so
it restarts 10 090 cycles after the step. A 50 kHz step fails at most two windows there.

The run-length rule is needed because a narrow gear that swings by a nanosecond or more still
reads about half early over a window, and its integrator can stay within ``lock_window``. In
the cycle mode no run in lock was longer than 15 decisions, over seeds 1 to 10 at every corner
and at both the corner files' jitter and the model's.
Loss of lock and a lock attempt that runs out of windows restart at the band search, at most
twice before ``cal_fail``. The band stays fixed in lock, so lock holds only while the DCO's drift
stays inside the locked band's fine range. A temperature change across much of -40 to 125 C after
calibration can carry it past that range, after which the loop loses lock and calibrates again,
spending one of its two restarts, and the ADC clock's frequency moves during the new band search.

The reference monitor divides the reference by four and synchronises it to ``fb_clk``, because
in lock the divided edge sits on the reference edge. It sets ``ref_lost`` after 8 divided cycles
without a change and clears it after four changes. ``lock`` is gated by that flop directly,
since the ``ref_clk`` domain stops with its reference. The bias, DCO and dividers stay enabled
while the sequencer holds, so the monitor keeps its clock and sees the reference return.

Tail filter bypass
------------------

The DCO's tail-gate filter (330 kohm of rhigh into 20 pF) has a time constant of about 7 us at
typical, 5.6 us at fast and 11 us at ss and -40 C. From a cold start it would cover only half its
swing in the 5 us wait, and the first search count would be made on a DCO that is not yet
running. A switch across the filter resistor, closed while ``tail_bypass`` is high, lets the gate
settle within the wait. Six time constants of waiting instead would take 43 to 63 us of the lock
time.

``tail_bypass`` is driven directly by a flop of ``pll_sequencer`` that reset sets to 1, so it
cannot glitch.

.. list-table:: Bypass timing
   :header-rows: 1

   * - event
     - ``tail_bypass``
   * - ``rst_n`` low
     - 1 at once (asynchronous reset), with the bias, DCO and dividers off
   * - start-up wait of ``startup_wait`` cycles
     - 1, with the bias, DCO and dividers enabled from the first cycle
   * - end of the wait
     - 0 on the ``ref_clk`` edge that enters the search (or the manual state)
   * - first search count
     - opens 16 cycles after the release at the earliest (17 in the cycle mode)
   * - restart bit, loss of lock, failed lock attempt, lost reference, ``cal_fail``
     - stays 0, since the DCO keeps running
   * - any later return to start-up, which is entered only from reset
     - 1 again through the wait

Opening the switch is estimated to couple some 50 uV onto the 20 pF, which moves the DCO by 9 to 14 kHz
and relaxes with the filter's time constant at under 3 Hz a ns. A search count over 1024 cycles
resolves 3.1 MHz and a count over 4096 cycles 0.78 MHz, and the step has fallen below 0.1 kHz by
the first fine-step count, so no gap beyond the 16 cycles is needed. In the cycle mode a step of
14 kHz with an 11 us time constant, of either sign, leaves the lock time and the locked codes
unchanged at every corner file.

ADC ratio
---------

The ADC ratio register accepts 8 to 32 (the whole write word is compared) and sets
``ratio_refused`` on any other write. An accepted word waits until the divider side has
acknowledged the last one, then becomes the held word and flips the request toggle. The divider
side loads the held word into ``adc_ratio`` and pulses ``adc_load`` on the ``adc_clk`` edge after
its two-flop synchroniser sees the toggle. Reset sets the held word and ``adc_ratio`` to 32 and
clears both ends of the toggle.

``adc_clk`` is the ADC divider's own output, and both ``adc_ratio`` and ``adc_load`` are flops on
its rising edge. ``adc_load`` therefore rises one clock-to-output delay after a rising ``adc_clk``
edge and falls the same delay after the next one, so it is high for exactly one ADC clock period.
``adc_ratio`` changes on the edge that raises ``adc_load`` and is stable for the whole pulse.

The ADC divider must apply a load by the following rule, as the ADC sees its clock. Periods are
counted from the launching edge, the rising ``adc_clk`` edge that raises ``adc_load``. The first
period may hold the old ratio. At most one irregular period follows, and it is never shorter
than the shorter of the old and new ratios in DCO periods. Every later period holds exactly the
new ratio. A period holds N DCO periods when it lies within 2 ps of N DCO periods. The ``ratios``
bench holds each period to that tolerance without rounding, since its own DCO periods spread by
only 0.10 ps (peak, slow), and an irregular period more than 2 ps short of the shorter ratio is
a runt.

Divider load
~~~~~~~~~~~~

The divider captures ``load`` at one point, a flop (``sampled``) on the word clock, which is
``modulus1`` through a kit buffer. A set-reset latch in front of it holds ``load`` from its rise
until the flop after ``sampled`` has seen it, so that a load while the chain stands still (the
supply ramp, the start of the bias block) is taken once ``modulus1`` runs. The latch samples
nothing. The count after the first high capture is the taking count. The six word flops take
``s5`` to ``s0`` at its end, the taking edge, and the toggle flop skips the ``modulus1`` edge one
count later. Every consumer takes the load from ``sampled``, so a load is taken whole or not at
all. A load held high takes the same word again at every edge.

The skipped edge lies one count after the taking edge because the new p0 reaches the first cell
about 1.3 ns after the taking edge at slow (the word clock buffer, a word flop, the half adder
and the p0 latch into the first cell's switch). At 8 to 10 a count lasts 1.25 to 1.56 ns, so the
count that starts at the taking edge and the one after it may still swallow by the old p0. Both
fall inside the irregular period, which holds three counts. A load captured at the first or the
second ``modulus1`` edge after the launching edge gives one period of the old ratio and then the
irregular period (13.02 DCO periods from 8 to 9 and 14.02 from 9 to 10, ``ratios`` walk 8, 9, 31,
9, 10 at slow, schematic at 52fc073). A load captured at the third edge would give two periods of
the old ratio, so ``adc_load`` must reach the divider inside the window below. At 15 and 31 the
clock comes from the on-edge cell's pulse, whose edge lies at another delay from the DCO edge
than the toggle flop's, so an irregular period that switches between the two is not a whole
number of DCO periods (37.80 from 9 to 31 and 36.19 from 31 to 9 in the same run).

Load window
~~~~~~~~~~~

``adc_load`` must reach the divider inside a window that opens at the launching edge. The
``ratios`` bench's window deck loads 8 to 9 and 9 to 8 from a timed source into a kit buffer,
sweeps the arrival after the launching edge, and judges every load by the rule above.

.. list-table::
   :header-rows: 1

   * - arrival after the launching edge (slow)
     - 8 to 9
     - 9 to 8
   * - 175 to 177 ps
     - kept (irregular period 13.018)
     - kept (11.988)
   * - 377 to 379 ps
     -
     - kept, first capture edge (11.986 or 12.991)
   * - 577 to 1604 ps
     - one old period, 12.001, then 9.015 (4.7 ps long)
     - kept (12.991, then 7.995)
   * - 1629 to 1929 ps
     - two periods of the old ratio
     - kept
   * - from 1954 ps
     - two periods of the old ratio
     - two periods of the old ratio

The count rule holds while ``load`` is captured by the first or the second ``modulus1`` edge
after the launching edge, so at slow its latest arrival is 1604 ps from 8 to 9 and 1929 ps from
9 to 8. A load that the second edge captures from 8 to 9 also runs its first period after the
irregular one 4.7 ps long, which the 2 ps tolerance counts as a miss. Within the tolerance the
window at 8 closes at the first capture edge, between 177 and 577 ps after the launching edge
at slow, so ``adc_load`` must reach the divider within 177 ps of the rising ``adc_clk`` edge.
The ``ratios`` bench's own flop and buffer deliver it 364 ps after that edge at slow, and its
load from 8 to 9 there gives the same 9.015. The figures come from the window deck at slow
(``python3 -m tobalo.ratios --window --corner slow``, schematic at 27ef0c2, 2493 CPU s, and the
same deck with ``--up 1.45,1.475,1.5,1.525,1.55,1.575`` at 137b659, 470 CPU s). The deck at
typical was not run.

Write of the running ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~

A write of the ratio that is already running still loads, and the toggle flop still skips one
edge. The ADC then sees one period of the old ratio and one period a count longer, 1.5 times the
ratio, before the ratio runs on: 12.004 DCO periods at 8 and 48.000 at 32. At 15 and 31 the
toggle flop stands still and the skip moves nothing, so a write of 15 gives no irregular period
(``ratios`` deck of the walk 8, 8, 15, 15, 32, 32 at typical, schematic at 27ef0c2). The logic
accepts such a write, so software that must keep the ADC clock regular must not rewrite the
running ratio.

Registers
---------

Registers are written on ``reg_write`` at word address ``reg_addr``, and ``reg_rdata`` gives the
addressed register one cycle later. Gains are given at a span of 64 counts (a fine LSB of about
49 kHz) and scaled by 64 / span after the fine-step measurement. Bits not listed read 0.

.. list-table:: Register map
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
   * - 0
     - control
     - [0] manual, [1] restart (write 1, reads 0), [2] manual narrow gear
     - 0
   * - 1
     - status (read)
     - [0] lock, [1] cal_fail, [2] ratio refused, [3] ratio pending, [4] reference lost,
       [5] narrow, [6] trim done, [9:8] restarts, [15:12] state
     - 0
   * - 2
     - codes (read)
     - [5:0] band, [25:16] fine code
     - band 32, fine 512
   * - 3
     - span (read)
     - [11:0] counts between fine codes 0 and 1023 over 4096 cycles
     - 0
   * - 4
     - counts (read)
     - [13:0] count at fine 0, [29:16] count at fine 1023
     - 0
   * - 5
     - startup
     - [15:0] wait in reference cycles
     - 500
   * - 6, 7
     - kp_wide, ki_wide
     - [6:0], [15:0]
     - 80, 1606
   * - 8, 9
     - kp_narrow, ki_narrow
     - [5:0], [15:0]
     - 10, 40
   * - 10
     - gear
     - [15:0] wide_cycles, [27:16] shift_cycles, [30:28] shift_steps
     - 1500, 40, 5
   * - 11
     - trim
     - [15:0] trim_gain
     - 22000
   * - 12
     - lock
     - [7:0] lock_window, [15:8] lock_windows
     - 64, 16
   * - 13, 14
     - manual band, manual integrator
     - [5:0], [23:0]
     - 32, 512 x 2^14
   * - 15
     - ADC ratio
     - [5:0] held word
     - 32
   * - 16
     - gains (read)
     - [6:0] kp_wide, [13:8] kp_narrow in use
     - 0
   * - 17
     - integral gains (read)
     - [15:0] ki_wide, [31:16] ki_narrow in use
     - 0

The default ``trim_gain`` of 22000 places the bandwidth of the ``model`` bench's cycle-mode
seeds at 1.79 to 2.25 MHz at typical and 1.72 to 2.18 MHz at slow, about the 1.94 MHz centre
of the 1.5 to 2.5 MHz window (``signoff sim`` of the ``model`` bench at each corner, schematic
blocks). The cycle mode
reads C 5 to 6% below the model's expected C, so the model's own expected reading gives 1.81
to 1.86 MHz at this gain.

Verification
------------

Cycle mode
~~~~~~~~~~

``tobalo/cycle.py`` steps the whole Verilated top once a reference cycle around a phase-domain
DCO, divider and detector. ``make cycle`` builds the top and the shim ``rtl/pll_ctrl_cycle.cpp``
into ``build/cycle/libpll_ctrl_cycle.so``, which the harness loads through ctypes and rebuilds
when a source is newer. Within each reference period the harness gives the model the falling
reference edge and every divided and ADC edge in time order, so the counts, the synchronisers
and the monitor see real edge counts. The DCO frequency is interpolated linearly over the fine,
frac and prop codes between the band's ends at fine codes 0 and 1023. The detector decides on
the time from the reference edge to the nearest divided edge plus Gaussian jitter, and its
decision reaches ``early`` one reference edge later, the retimed path of the detector. A
reference phase step lengthens or shortens the reference period before it, so no divided edge
is lost or counted twice when the step moves the reference edge past one. A new
divider phase is drawn at every count window that opens while the filter is held. The DCO and
both dividers stop whenever their enables are low.

The tail filter is taken as settled while ``tail_bypass`` is high. When it falls, the DCO's
frequency steps by ``release_step_hz`` and relaxes as exp(-t / ``tail_tau_s``), evaluated at the
middle of each reference period. Both default to 0, which leaves the DCO as it was, and a corner
file may give them as ``release_step_hz`` and ``tail_tau_s`` lines. A step with no time constant
is refused. 50 000 cycles take about 1 s of CPU.

Verilator's flops start at zero and its asynchronous resets act on an edge, so the shim clocks
every reset synchroniser high before it drops ``rst_n``. Icarus and the silicon see the level.

Logic bench
~~~~~~~~~~~

``python3 -m tobalo.logic`` runs the cases below with seed 7 (where no other seed is named) and then the Icarus reset test. It
prints every miss and the figures ``failures`` (misses over all cases) and ``reset_unknowns``.
A build failure, a missing simulator or a log that does not parse ends it with an error and no
figure. The corner parameters are in ``tests/cases/cycle_corner_*.txt``: the bands and small
units of the ``dco`` bench at that corner and the reference buffer's estimated jitter (for a
100 MHz sine of 0.8 V peak to peak from 50 ohm) with the detector's 0.05 ps.

.. list-table:: Cases
   :header-rows: 1

   * - case
     - stimulus
     - passes when
   * - ``lock_CORNER``
     - corner parameters from reset, 55 000 cycles
     - start-up of 500 cycles with the enables on, trim within 5 x 4096 + 200 cycles, no
       integrator step of over 4 codes at the gear shift, lock within 500 us and held with the
       fine code in 64 to 959 and the time error under 1 ps in mean and deviation over the last
       2048 cycles, Ki/Kp within 1/512 to 1/128 (5% for rounding), gain registers equal to the
       gains in use
   * - ``fine_lsb_20khz``, ``fine_lsb_50khz``
     - bands 9 MHz apart with that fine LSB
     - lock as above, span register within 2 counts of 1023 x LSB x 4096 / 3.2 GHz
   * - ``proportional_step_spread``
     - the two trimmed proportional steps in hertz
     - within 1.67 : 1 of each other
   * - ``reference_below_every_band``, ``reference_above_every_band``
     - target 20 MHz below band 0 or above band 63
     - ``cal_fail`` asserted and held, state fail, lock never asserted
   * - ``target_past_band_0``, ``target_past_band_63``
     - target 1 MHz past the fine reach of band 0 or 63
     - as above
   * - ``target_at_top_of_band_31``
     - target at the fine-1023 frequency of band 31
     - lock as above
   * - ``neighbour_band_after_check``
     - band 32 ends 0.5 MHz below the target with a fine range of 2 MHz and is picked, band 33
       holds the target at code 310
     - lock as above in band 33 after two fine-step checks
   * - ``neighbour_band_also_out``
     - as above with band 33 starting 1 MHz above the target
     - ``cal_fail`` after two fine-step checks, lock never asserted
   * - ``tail_bypass_startup``
     - typical corner parameters with a release step of 14 kHz and a time constant of 11 us
     - ``tail_bypass`` high from reset to the end of the wait with the DCO running, released on
       the cycle that leaves start-up and before the first count opens, never closed again, lock
       as above
   * - ``tail_bypass_after_reset``
     - as above, with reset held for 3 cycles at cycle 52 000
     - DCO off during reset, ``tail_bypass`` as above from the reset on, lock within 500 us of
       the reset and held
   * - ``release_step_CORNER``
     - corner parameters with a release step of +14 and -14 kHz and a time constant of 11 us
     - lock as above at both signs
   * - ``reference_missing_and_back``
     - reference stopped at cycle 52 000 for 200 cycles
     - lock cleared within 12 cycles and held low, ``ref_lost`` set, DCO kept running, band
       search after the return and lock within 500 us of it, ``tail_bypass`` never closed again
   * - ``loss_of_lock_and_relock``
     - 5 ns reference phase step in lock
     - lock lost within 11 x 1024 + 64 cycles, relock within 500 us, one restart,
       ``tail_bypass`` never closed again
   * - ``frequency_step_in_narrow_gear``
     - 6.25 MHz DCO step in lock
     - lock lost within 2 x (4096 + 64) + 1024 cycles, relock within 500 us
   * - ``lock_at_model_jitter_fast``
     - fast corner parameters with 0.666 ps of jitter, the model bench's figure at fast
     - lock as above, ``kp_narrow`` between 16 and 48 and equal to the trim's request rounded
   * - ``lock_only_on_a_stable_narrow_gear``
     - typical corner parameters with seed 1
     - lock as above, time error within 10 ps and no run of over 64 equal decisions while
       lock is asserted
   * - ``trim_sum_not_positive``, ``trim_detector_stuck_late``
     - detector output held early, or late, from reset
     - the trim's sum at or below zero, state fail straight after the trim with ``cal_fail``
       held, no restart, lock never asserted
   * - ``restart_limit``
     - 5 ns phase steps at cycles 52 000, 104 000 and 156 000
     - locked before each, ``cal_fail`` after the third loss, two restarts, no lock after
   * - ``small_steps_CORNER``, ``small_steps_CORNER_model_jitter``
     - corner parameters, with the corner file's jitter or the model bench's (0.579, 0.583 and
       0.666 ps at typical, slow and fast), a 20 ps reference phase step at cycle 52 000 and a
       50 kHz DCO step at cycle 62 000
     - lock held and no restart through both steps, sequencer locked throughout, time error
       under 1 ps in mean and deviation over the last 2048 cycles
   * - ``ratio_write_sweep``
     - write of 8 and then 32 with the ADC divider at 16 phases across its period
     - two loads, ``adc_ratio`` changes only on a load and takes no other value
   * - ``ratio_write_out_of_range``
     - writes of 7, 33, 0, 72 and 0xFFFFFFFF, then 16
     - each refused, ``adc_ratio`` still 32, then 16 loaded once and the refusal cleared
   * - ``reset_after_two_writes``
     - writes of 8 and 16, reset, then a write of 12
     - 32 after reset in ``adc_ratio`` and the held word, then 12
   * - ``register_access``
     - reads after reset, writes of all ones and of 0x5A5A5A5A
     - reset values and read-back as in the register map, codes and state fields equal to the
       logic's
   * - ``manual_mode``
     - manual band 40 and integrator 300 written during start-up
     - manual state entered with band 40 and fine code 300

The Icarus reset test runs the top with every input driven, samples every output during reset
and 32 cycles after it, and counts the bits that are unknown. ``make rtl-lint`` runs Verilator's
lint on every module as its own top and compiles both tops in Icarus.

Results
~~~~~~~

Run: ``signoff sim signoff/tobalo.toml logic`` on this tree (37 cases and the reset test), cycle
mode on the RTL with DCO parameters from the schematic ``dco`` bench. The bench took 34.8 s of
CPU (user and system) with the library already built, and 47.8 s when it builds the library, on
a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - lock time from reset (us)
     - 405.8
     - 405.8
     - 405.8
   * - ``kp_narrow`` after the trim (prop units)
     - 17
     - 20
     - 15
   * - ``ki_narrow`` after the trim
     - 68
     - 80
     - 62
   * - band and fine code in lock
     - 33, 628
     - 44, 338
     - 21, 404

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``logic.failures``
     - 0
   * - ``logic.reset_unknowns``
     - 0
   * - lock after a second fine-step check (``neighbour_band_after_check``)
     - 447.3 us
   * - trimmed proportional step at fine LSB 20 and 50 kHz
     - 10.6 and 17.2 kHz
   * - ``kp_narrow`` at the model's jitter at fast (``lock_at_model_jitter_fast``)
     - 34 (request 34.1)
   * - the trim's sum with the detector held early or late (``trim_sum_not_positive``,
       ``trim_detector_stuck_late``)
     - 0 and 0, ``cal_fail`` at the end of the trim (394.5 us) in both
   * - lock held through a 20 ps phase step and a 50 kHz DCO step (``small_steps_*``)
     - at every corner file, with its jitter and with the model's, no restart
   * - loss of lock after a 5 ns phase step, after a 6.25 MHz step (cycles)
     - 10 090, 5 020
   * - relock after a 5 ns phase step, after a returning reference, after a 6.25 MHz step (us)
     - 400.8, 400.9, 400.8
   * - ``tail_bypass`` released after reset, first count after the release (cycles)
     - 504 (502 after the reset synchroniser releases), 17
   * - ``tail_bypass`` released after a reset in lock, lock after that reset
     - 505 cycles (reset held 3 cycles), 405.8 us
   * - lock time with a release step of +14 or -14 kHz and 11 us (``release_step_*``)
     - 405.8 us at both signs and every corner file, the same as without the step

Every lock from reset takes the same 405.8 us, since the trim always runs five windows and the
other steps have fixed lengths.

Trim spread
~~~~~~~~~~~

The spread of the trimmed Kp comes from the cycle mode on this tree, seeds 1 to 10 for the range
and seeds 11 to 40 for the relative standard deviation, at the corner files' jitter and at the
white jitter that the ``model`` bench feeds the cycle mode (0.579, 0.583 and 0.666 ps).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - ``kp_narrow``, seeds 1 to 10, corner file
     - 16 to 17
     - 19 to 21
     - 14 to 15
   * - relative standard deviation, seeds 11 to 40, corner file
     - 3.5%
     - 4.0%
     - 2.9%
   * - ``kp_narrow``, seeds 1 to 10, model's jitter
     - 27 to 32
     - 27 to 33
     - 29 to 39
   * - relative standard deviation, seeds 11 to 40, model's jitter
     - 6.1%
     - 6.5%
     - 7.2%
   * - longest run of equal decisions in lock, seeds 1 to 10, either jitter
     - 15
     - 14 (corner file), 15
     - 15
   * - lock time, seeds 1 to 40, either jitter (us)
     - 405.8 to 405.9
     - 405.8 to 405.9
     - 405.8 to 405.9

At fast the ``model`` bench's bandwidth moves by about 10% for each unit of Kp near 2 MHz, so
the window of 1.5 to 2.5 MHz holds Kp of 34 to 38 only, and a spread of 7% in Kp reaches past it.

The planted fault ``tests/faults/narrow_sign.patch`` swaps the proportional sign of the narrow
gear in ``loop_filter``. With it the bench prints ``failures = 68`` (``python3 -m tobalo.logic``
on a patched copy built by ``make cycle``), and every case that must lock from reset misses,
because the run-length rule refuses lock.
