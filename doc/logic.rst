Control logic
=============

The control logic (top ``pll_ctrl``) runs on ``ref_clk``, apart from the divided-clock counter and the reference monitor on ``fb_clk`` and the ADC ratio load on ``adc_clk``. Every output reaches the analog blocks through a kit
buffer cell, and every analog input passes a kit buffer before the logic.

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
codes through the filter's start word.

.. list-table:: Sequencer states
   :header-rows: 1

   * - state (status code)
     - action
     - next
   * - startup (0)
     - bias, DCO and both dividers enabled, fine code 512, wait of ``startup_wait`` cycles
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
     - counts over 4096 cycles at fine codes 0 and 1023
     - check
   * - check (5)
     - the target must satisfy 1023 (4096 - low) >= 64 span and 1023 (high - 4096) >= 64 span,
       with span = high - low; otherwise the neighbour band is measured once, then ``cal_fail``
     - scale, fine low or fail
   * - scale (6)
     - five divisions of 17 cycles: each gain register times 64 / span, and the start code
       1023 (4096 - low) / span
     - wide
   * - wide (7)
     - filter released at the start code in the wide gear, through its gear ladder
     - trim at the narrow gear
   * - trim (8)
     - pattern on the spare prop units, up to five correlation windows of 4096 cycles
     - locking
   * - locking (9)
     - lock windows of 1024 cycles and count windows of 4096 cycles
     - locked, or a restart after ``lock_windows`` windows
   * - locked (10)
     - ``lock`` asserted
     - search on loss of lock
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
The target count is the window length, since the feedback ratio is 32.

In the trim stage the top eight prop units are forced on when a pseudo-random bit is 1 and the
bottom eight are forced off when it is 0. The automatic gains keep ``kp_narrow`` at 40 or below
to leave those units free. The decision at each edge is compared with the bit set two edges
before, and the correlation C = 2 agreements - 4096 over a window gives the measured Kp as
``trim_gain`` / C (40 when C is not positive). Kp moves by the whole error after the first
window, half after the second and a quarter after the rest. The trim ends after five windows, or
earlier when the error is one unit or less.

Lock is asserted at the end of a 1024-cycle window in which the integrator (fine code and top
four fraction bits) stayed within ``lock_window`` sixteenths of an LSB of its first value, the
fine code stayed within 64 to 959, and 410 to 614 decisions were early, provided the last count
over 4096 cycles was within one of 4096. Lock is lost when a count window misses by more than
one or a lock window fails the fine-code or early-share rule. Loss of lock and a lock attempt
that runs out of windows restart at the band search, at most twice before ``cal_fail``.

The reference monitor divides the reference by four and synchronises it to ``fb_clk``, because
in lock the divided edge sits on the reference edge. It sets ``ref_lost`` after 8 divided cycles
without a change and clears it after four changes. ``lock`` is gated by that flop directly,
since the ``ref_clk`` domain stops with its reference.

The ADC ratio register accepts 8 to 32 (the whole write word is compared) and sets
``ratio_refused`` on any other write. An accepted word waits until the divider side has
acknowledged the last one, then becomes the held word and flips the request toggle. The divider
side loads the held word into ``adc_ratio`` and pulses ``adc_load`` on the ``adc_clk`` edge after
its two-flop synchroniser sees the toggle. Reset sets the held word and ``adc_ratio`` to 32 and
clears both ends of the toggle.

Registers
---------

Registers are written on ``reg_write`` at word address ``reg_addr``, and ``reg_rdata`` gives the
addressed register one cycle later. Gains are given at a span of 64 counts (a fine LSB of about
49 kHz) and scaled by 64 / span after the fine-step measurement.

.. list-table:: Register map
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
   * - 0
     - control
     - [0] manual, [1] restart (write 1), [2] manual narrow gear
     - 0
   * - 1
     - status (read)
     - [0] lock, [1] cal_fail, [2] ratio refused, [3] ratio pending, [4] reference lost,
       [5] narrow, [6] trim done, [9:8] restarts, [15:12] state
     - 0
   * - 2
     - codes (read)
     - [5:0] band, [25:16] fine code
     -
   * - 3
     - span (read)
     - [11:0] measured LSB as counts over 1023 codes in 4096 cycles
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
     - 400, 40, 5
   * - 11
     - trim
     - [15:0] trim_gain
     - 4118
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

The default ``trim_gain`` is 0.1257 x 8 x 4096, the product of detector gain and proportional
step that gives 2 MHz at 100 MHz, times the pattern's eight units and the window.

Verification
------------

``python3 -m tobalo.logic`` runs the top in Icarus with every input driven, samples every output
during reset and 32 cycles after it, and prints ``reset_unknowns``. A missing simulator, a
compile error or a log that does not parse ends it with an error. ``make rtl-lint`` runs
Verilator's lint on every module as its own top and compiles both tops in Icarus.
